import numpy as np

from measure.errors import MeasureError

GROUND = ("0", "gnd")


def node_voltage(voltages, node):
    """The waveform of a node from {name: array}, as name or v(name); ground reads 0."""
    if node in GROUND:
        return 0.0
    for name in (node, f"v({node})"):
        if name in voltages:
            return np.asarray(voltages[name], dtype=float)
    raise MeasureError(f"no voltage for node {node}")


def vce_peaks(npns, voltages):
    """{path: highest collector-emitter voltage over the run} for every npn."""
    return {npn.path: float(np.max(node_voltage(voltages, npn.collector) - node_voltage(voltages, npn.emitter)))
            for npn in npns}


def vce_stress(npns, voltages, low_impedance=()):
    """((Vce, path) of the worst npn, (Vce, path) of the worst npn whose base is not driven from low impedance).

    Each low_impedance entry is a device path, or 'base NET' for every npn whose base is on NET; an
    extracted layout renames devices that share all three nets, but keeps the nets.
    """
    peaks = vce_peaks(npns, voltages)
    if not peaks:
        raise MeasureError("there is no npn13G2 to judge")
    low = low_impedance_paths(npns, low_impedance)
    high = {path: value for path, value in peaks.items() if path not in low}
    if not high:
        raise MeasureError("every npn13G2 is on the low-impedance list, so none is left to judge at the high-impedance limit")
    return _worst(peaks, max), _worst(high, max)


def low_impedance_paths(npns, entries):
    """The paths of the npns that entries name, by path or as 'base NET'; every entry must name one."""
    paths, bases = _split_entries(entries)
    unknown = sorted(paths - {npn.path for npn in npns})
    if unknown:
        raise MeasureError(f"the low-impedance list names {', '.join(unknown)}, which the listing does not hold")
    unused = sorted(bases - {npn.base for npn in npns})
    if unused:
        raise MeasureError(f"the low-impedance list names base {', '.join(unused)}, which no npn13G2 of the listing has")
    return {npn.path for npn in npns if npn.path in paths or npn.base in bases}


def _split_entries(entries):
    paths, bases = set(), set()
    for entry in entries:
        words = entry.split()
        if len(words) == 1:
            paths.add(words[0])
        elif len(words) == 2 and words[0] == "base":
            bases.add(words[1])
        else:
            raise MeasureError(f"the low-impedance entry '{entry}' is neither a device path nor 'base NET'")
    return paths, bases


def vds_min(devices, voltages, names=None):
    """(Vds, path) of the HV NMOS with the lowest drain-source voltage over the run, among names if given."""
    nmos = {device.path: device for device in devices if device.kind == "nmos"}
    if names is not None:
        unknown = sorted(set(names) - set(nmos))
        if unknown:
            raise MeasureError(f"no HV NMOS {', '.join(unknown)} in the listing")
        nmos = {path: nmos[path] for path in names}
    if not nmos:
        raise MeasureError("there is no HV NMOS to judge")
    lows = {path: float(np.min(node_voltage(voltages, device.drain) - node_voltage(voltages, device.source)))
            for path, device in nmos.items()}
    return _worst(lows, min)


def _worst(values, pick):
    path = pick(values, key=values.get)
    return values[path], path
