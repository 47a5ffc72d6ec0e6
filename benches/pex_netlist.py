"""The netlist that the benches simulate for a drawn block (make pex).

Magic extracts every finger of a multi-finger MOS as a device of its own,
which multiplies the simulation time of every channel bench. Fingers that
share gate, bulk, length and the pair of channel nets become one device with
their widths, finger counts and junction areas added, as the schematic gives
them to the kit's subcircuit. Each device that is the only one of its kind on
its nets, in the layout and in the schematic, then takes its schematic name,
so that the benches' probes and alters find it. Every other line is kept.
"""
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, {param: text}) of an HV MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "xX" or words[5].lower() not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{words[0]}: '{word}' after the model is not a parameter")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    return (words[0], *words[1:5], words[5].lower(), params)


def merge(text):
    """The netlist text with the parallel fingers of each MOS merged into one device."""
    groups, out = {}, []
    for line in joined_lines(text):
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = device
        if "w" not in params or "l" not in params:
            raise NetlistError(f"{name} has no w or no l")
        fixed = tuple(sorted((key, value) for key, value in params.items() if key not in SUMMED))
        key = (model, gate, bulk, frozenset((drain, source)), fixed)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                           "model": model, "fixed": fixed, "sums": dict.fromkeys(SUMMED, 0.0)}
            out.append(key)
        group = groups[key]
        sums = group["sums"]
        flipped = drain != group["drain"]
        sums["w"] += number(params["w"])
        sums["ng"] += number(params.get("ng", "1"))
        for ours, theirs in (("ad", "as"), ("pd", "ps")):
            near, far = (theirs, ours) if flipped else (ours, theirs)
            sums[ours] += number(params.get(near, "0"))
            sums[theirs] += number(params.get(far, "0"))
    if not groups:
        return text if text.endswith("\n") else text + "\n"
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        sums = group["sums"]
        params = [f"w={sums['w']:.6g}", f"ng={int(round(sums['ng']))}"]
        params += [f"{key}={sums[key]:.6g}" for key in ("ad", "as", "pd", "ps")]
        params += [f"{key}={value}" for key, value in group["fixed"]]
        lines.append(" ".join([group["name"], group["drain"], group["gate"], group["source"], group["bulk"],
                               group["model"], *params]))
    return "\n".join(lines) + "\n"


def device_key(words):
    """(model, nets as the device sees them) of an instance line, with the MOS channel unordered, or None."""
    positional = [word.lower() for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        return None
    model, nets = positional[-1], positional[:-1]
    if model in MOS_MODELS and len(nets) == 4:
        return model, (nets[1], nets[3], frozenset((nets[0], nets[2])))
    if model in ("rppd", "rsil", "rhigh") and len(nets) == 3:
        return model, (frozenset(nets[:2]), nets[2])
    return model, tuple(nets)


def schematic_devices(text, cell):
    """{name: key} of the devices in the subcircuit cell of a schematic."""
    devices, inside = {}, False
    for line in joined_lines(text):
        words = line.split(";", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            key = device_key(words)
            if key:
                devices[words[0].lower()] = key
    if not devices:
        raise NetlistError(f"the schematic holds no device of {cell}")
    return devices


def renamed(text, schematic):
    """The netlist text with each device that alone has its nets, there and in the schematic, under its schematic name."""
    lines = text.splitlines()
    found = {}
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0][0] in "xX" and (key := device_key(words)):
            found.setdefault(key, []).append(index)
    by_key = {}
    for name, key in schematic.items():
        by_key.setdefault(key, []).append(name)
    taken = {line.split()[0].lower() for line in lines if line.split() and line.split()[0][0] in "xX"}
    for key, indices in found.items():
        names = by_key.get(key, [])
        if len(indices) != 1 or len(names) != 1 or names[0] in taken:
            continue
        words = lines[indices[0]].split()
        taken.add(names[0])
        lines[indices[0]] = " ".join(["X" + names[0][1:], *words[1:]])
    return "\n".join(lines) + "\n"


def main(source, schematic, cell, target):
    for name in (source, schematic):
        if not Path(name).is_file():
            raise NetlistError(f"{name}: no such file")
    merged = merge(Path(source).read_text())
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(renamed(merged, schematic_devices(Path(schematic).read_text(), cell)))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: pex_netlist.py EXTRACTED.spice SCHEMATIC.sp CELL OUT.spice")
    try:
        main(*sys.argv[1:])
    except NetlistError as error:
        raise SystemExit(f"pex_netlist.py: {error}")
