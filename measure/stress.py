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


def vce_stress_driven(npns, voltages, entries, currents, threshold):
    """((Vce, path) of the worst npn, (Vce, path) of the worst npn while its base is not driven from low impedance).

    Each entry is 'DEVICE DRIVER' or 'base NET DRIVER'. Its npns count as driven from low
    impedance only while the current vector currents[DRIVER] exceeds threshold in magnitude,
    or always where DRIVER is 'rail'.
    """
    if not npns:
        raise MeasureError("there is no npn13G2 to judge")
    if not threshold > 0:
        raise MeasureError("the driver current threshold must be positive")
    driven = {}
    for entry in entries:
        *words, driver = entry.split()
        if not words:
            raise MeasureError(f"the standby entry '{entry}' names no driver")
        if driver == "rail":
            on = True
        elif driver in currents:
            on = np.abs(np.asarray(currents[driver], dtype=float)) > threshold
        else:
            raise MeasureError(f"the standby entry '{entry}' names the driver {driver}, which has no current")
        for path in low_impedance_paths(npns, [" ".join(words)]):
            driven[path] = driven.get(path, False) | on
    peaks, high = {}, {}
    for npn in npns:
        vce = np.asarray(node_voltage(voltages, npn.collector) - node_voltage(voltages, npn.emitter))
        peaks[npn.path] = float(np.max(vce))
        loose = ~np.broadcast_to(driven.get(npn.path, False), vce.shape)
        if np.any(loose):
            high[npn.path] = float(np.max(vce[loose]))
    if not high:
        raise MeasureError("every npn13G2 is driven from low impedance throughout, so none is judged at the high-impedance limit")
    return _worst(peaks, max), _worst(high, max)


def vds_min(devices, voltages, entries=None):
    """(Vds, path) of the HV NMOS with the lowest drain-source voltage over the run, among entries if given.

    An entry is a device path, or 'between DRAIN SOURCE' for every HV NMOS whose channel joins those
    two nets in either order, read as V(DRAIN) - V(SOURCE); an extracted layout renames the fingers
    of a device and may list a finger with its drain and source exchanged, but keeps the nets.
    """
    nmos = {device.path: device for device in devices if device.kind == "nmos"}
    if entries is None:
        chosen = {path: (device.drain, device.source) for path, device in nmos.items()}
    else:
        chosen = {}
        for entry in entries:
            words = entry.split()
            if len(words) == 1:
                if words[0] not in nmos:
                    raise MeasureError(f"no HV NMOS {words[0]} in the listing")
                chosen[words[0]] = (nmos[words[0]].drain, nmos[words[0]].source)
            elif len(words) == 3 and words[0] == "between":
                drain, source = words[1:]
                found = {path: (drain, source) for path, device in nmos.items()
                         if {device.drain, device.source} == {drain, source}}
                if not found:
                    raise MeasureError(f"no HV NMOS between {drain} and {source} in the listing")
                chosen.update(found)
            else:
                raise MeasureError(f"the sink entry '{entry}' is neither a device path nor 'between DRAIN SOURCE'")
    if not chosen:
        raise MeasureError("there is no HV NMOS to judge")
    lows = {path: float(np.min(node_voltage(voltages, drain) - node_voltage(voltages, source)))
            for path, (drain, source) in chosen.items()}
    return _worst(lows, min)


def _worst(values, pick):
    path = pick(values, key=values.get)
    return values[path], path
