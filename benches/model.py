import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT))  # run by path, so the root is not on sys.path

import numpy as np  # noqa: E402

from measure import channel, post, response, wrdata  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

BENCHES = ROOT / "benches"
CHANNEL_TOP = "../cells/colbond_rx.sp"
NOISE_BAND_HZ = 6e9 - 10e6  # of the noise row
COMPARED = (50e-6, 100e-6, 300e-6, 500e-6)  # pulse levels printed against the transistors'


# DECKS

def localize(deck, folder, header):
    """The text of a bench deck for the run folder: header after the title, includes made absolute.

    The channel top is replaced by the sign-off netlist and the top's own text without
    its block includes, because those blocks come from the netlist (the TIA pair from its
    layout). Parameters that the header sets are dropped from the deck, as signoff does.
    """
    lines = (BENCHES / deck).read_text().splitlines()
    header_text = Path(header).read_text()
    set_by_header = set(re.findall(r"(?im)^\.param\s+(\w+)\s*=", header_text))
    body = [lines[0], f".include {header}"]
    for line in lines[1:]:
        include = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        param = re.match(r"(?i)^\.param\s+(\w+)\s*=", line)
        if include and include.group(1) == CHANNEL_TOP:
            body += [f".include {os.environ['SIGNOFF_NETLIST']}", f".include {folder / 'channel.sp'}"]
        elif include and (BENCHES / include.group(1)).is_file():
            body.append(f".include {(BENCHES / include.group(1)).resolve()}")
        elif param and param.group(1).lower() in {name.lower() for name in set_by_header}:
            continue
        else:
            body.append(line)
    return "\n".join(body) + "\n"


def simulate(deck, folder, header, name):
    """Run one deck in the run folder and return its log; any ngspice error fails the bench."""
    path = folder / f"{name}.sp"
    path.write_text(localize(deck, folder, header))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"(?i)^\s*(error|fatal)\b", line)]
    if status or errors:
        raise MeasureError(f"{name}: ngspice {'exited with ' + str(status) if status else 'reported errors'}: "
                           f"{(errors or ['see ' + str(log)])[0]}")
    return text


# FITS

def fit_model(folder, log):
    op = post.echoed(log, ["vin0_v", "vcm_v", "viref_v", "idd_ma", "corr_ia0_ua", "corr_ia50_ua", "corr_it_ua"])
    f, ac = wrdata.read(folder / "blocks_ac.txt", ["v(in)", "vfb", "vout"], scale="frequency")
    f_out, zout = wrdata.read(folder / "blocks_zout.txt", ["zout"], scale="frequency")
    t, tran = wrdata.read(folder / "blocks_tran.txt", ["v(in)", "vfb", "vout"], scale="time")
    return channel.fit_channel(
        op, (f, ac["v(in)"], ac["vfb"], ac["vout"]), (f_out, zout["zout"]),
        (t, tran["v(in)"], tran["vfb"], tran["vout"]), float(os.environ["SIGNOFF_TEMP"]))


def model_card(params):
    values = " ".join(f"{name}={value:.8g}" for name, value in params.items())
    return f".model colbond_fit colbond_rx {values}\n"


# COMPARISON

def measure(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not os.environ.get("SIGNOFF_NETLIST"):
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the sign-off header and netlist")
    top = [line for line in (BENCHES / CHANNEL_TOP).read_text().splitlines() if not re.match(r"(?i)^\.include\b", line)]
    (folder / "channel.sp").write_text("\n".join(top) + "\n")

    log = simulate("model_blocks.sp", folder, header, "blocks")
    params, figures, out_levels = fit_model(folder, log)
    channel_ac = simulate("ac.sp", folder, header, "channel_ac")
    noise_log = simulate("noise.sp", folder, header, "channel_noise")
    channel_noise = post.echoed(noise_log, ["in_rms_ua"])["in_rms_ua"]

    # The white input noise is sized so that the model gives the channel's noise row.
    # Noise power is linear in it, so one model run sets it exactly.
    params["in_density"] = channel_noise * 1e-6 / np.sqrt(NOISE_BAND_HZ)
    (folder / "model_params.sp").write_text(model_card(params))
    model_noise = post.echoed(simulate("model_ac.sp", folder, header, "model_ac"), ["in_rms_ua"])["in_rms_ua"]
    params["in_density"] *= channel_noise / model_noise
    (folder / "model_params.sp").write_text(model_card(params))
    simulate("model_pulse.sp", folder, header, "model_pulse")

    op_error = max(post.echoed(text, ["op_error_mv"])["op_error_mv"]
                   for text in (log, channel_ac, noise_log))

    f, model = wrdata.read(folder / "model_ac.txt", ["zt"], scale="frequency")
    f_t, transistors = wrdata.read(folder / "ac.txt", ["zt"], scale="frequency")
    reference = channel.REFERENCE_HZ
    bw = response.bandwidth(f, model["zt"], reference)
    bw_transistors = response.bandwidth(f_t, transistors["zt"], reference)
    fl = response.low_cutoff(f, model["zt"], reference)
    fl_transistors = response.low_cutoff(f_t, transistors["zt"], reference)

    t, pulse = wrdata.read(folder / "model_pulse.txt", ["vout"], scale="time")
    model_levels = channel.plateaus(t, pulse["vout"])
    pulses = {}
    for amplitude in COMPARED:
        name = f"pulse{amplitude * 1e6:.0f}"
        pulses[f"{name}_mv"] = model_levels[amplitude] * 1e3
        pulses[f"{name}_error_pct"] = 100 * (model_levels[amplitude] - out_levels[amplitude]) / out_levels[amplitude]

    return {
        **figures,
        "zt_dbohm": response.level_db(f, model["zt"], reference),
        "zt_transistor_dbohm": response.level_db(f_t, transistors["zt"], reference),
        "in_density_pa": params["in_density"] * 1e12,
        "noise_transistor_ua": channel_noise,
        "op_error_mv": op_error,
        **pulses,
        "model_fl_mhz": fl / 1e6,
        "fl_transistor_mhz": fl_transistors / 1e6,
        "fl_error_pct": 100 * (fl - fl_transistors) / fl_transistors,
        "bw_ghz": bw / 1e9,
        "bw_transistor_ghz": bw_transistors / 1e9,
        "bw_error_pct": 100 * abs(bw - bw_transistors) / bw_transistors,
    }, []


post.run(measure)
