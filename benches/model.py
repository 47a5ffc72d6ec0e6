import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT))  # run by path, so the root is not on sys.path

import numpy as np  # noqa: E402

from measure import fit, post, response, step, wrdata  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

BENCHES = ROOT / "benches"
CHANNEL_TOP = "../cells/colbond_rx.sp"
REFERENCE_HZ = 100e6
LOAD_OHM = 100  # the fixture's differential load
IREF_A = 100e-6  # the fixture's reference current at full supply
PULSES = {5e-6: 1e-9, 50e-6: 4e-9, 200e-6: 7e-9, 500e-6: 10e-9, 1e-3: 13e-9}  # amplitude: start, as model_pulses.sp
PULSE_WIDTH = 0.5e-9
PLATEAU = 0.15e-9  # the last part of each pulse, averaged for its level
NOISE_BAND_HZ = 6e9 - 10e6  # of the noise row

# Bands and orders of the block fits. The core's gain falls by about a fifth
# between 100 MHz and 1 GHz, which a pole and a zero near 150 MHz carry, and it
# has a right half-plane zero from its collector-base feedthrough. The post
# amplifier's active-feedback stages give two pole pairs. Its stage 2 emitter
# zero lies far above the band unless the degeneration is large, so a second
# zero is fitted only where one is not enough. Both fits start above the
# offset loop.
CORE_FIT = dict(poles=3, zeros=2, band=(100e6, 60e9), max_error_db=0.2, max_error_deg=3.0)
POST_FIT = dict(poles=1, pairs=2, band=(300e6, 30e9), max_error_db=0.2, max_error_deg=3.0)
POST_ZEROS = (1, 2)
FAR_ZERO_HZ = 1e15
INPUT_BAND = (1e9, 30e9)
ZOUT_BAND = (100e6, 1e9)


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

def plateaus(t, v):
    """{amplitude: level of v over the end of that pulse less its level just before it}."""
    return {amplitude: step.window_mean(t, v, start + PULSE_WIDTH - PLATEAU, start + PULSE_WIDTH)
            - step.window_mean(t, v, start - 0.3e-9, start) for amplitude, start in PULSES.items()}


def fit_post_amp(f, gain):
    for zeros in POST_ZEROS:
        try:
            return fit.fit_poles(f, gain, zeros=zeros, **POST_FIT)
        except MeasureError as error:
            miss = error
    raise miss


def fit_model(folder, log):
    """The model's parameters from the block runs, with the figures that describe them."""
    op = post.echoed(log, ["vin0_v", "vcm_v", "viref_v", "idd_ma"])
    f, ac = wrdata.read(folder / "blocks_ac.txt", ["v(in)", "vfb", "vout"], scale="frequency")
    v_in, v_fb, v_out = ac["v(in)"], ac["vfb"], ac["vout"]  # per ampere into IN

    core = fit.fit_poles(f, v_fb / v_in, **CORE_FIT)
    r_f, c_in, r_b = fit.fit_input(f, 1 / v_in, v_fb / v_in, INPUT_BAND)
    post_amp = fit_post_amp(f, v_out / v_fb)

    f_out, zout = wrdata.read(folder / "blocks_zout.txt", ["zout"], scale="frequency")
    band = (f_out >= ZOUT_BAND[0]) & (f_out <= ZOUT_BAND[1])
    r_out = fit.follower_resistance(zout["zout"][band], LOAD_OHM)
    load = LOAD_OHM / (LOAD_OHM + 2 * r_out)

    t, tran = wrdata.read(folder / "blocks_tran.txt", ["vfb", "vout"], scale="time")
    fb_levels, out_levels = plateaus(t, tran["vfb"]), plateaus(t, tran["vout"])
    drive = np.array([post_amp.gain * fb_levels[a] for a in PULSES])
    v_sat, n_sat = fit.fit_limit(drive, np.array([out_levels[a] for a in PULSES]))

    zt_ref = abs(np.interp(np.log10(REFERENCE_HZ), np.log10(f), v_out))
    fl = response.low_cutoff(f, v_out, REFERENCE_HZ)

    step_pole, *core_poles = core.poles
    step_zero, core_zero = sorted(core.zeros, key=abs)
    a_core = -core.gain * step_pole / step_zero
    post_zeros = sorted(post_amp.zeros, key=abs) + [FAR_ZERO_HZ] * (2 - len(post_amp.zeros))
    (f_q1, q_q1), (f_q2, q_q2) = sorted(post_amp.pairs)
    params = {
        "vin0": op["vin0_v"], "r_f": r_f, "c_in": c_in, "r_b": r_b, "a0": -core.gain,
        "f_sz": step_zero, "f_sp": step_pole, "f_c1": core_poles[0], "f_c2": core_poles[1], "f_cz": core_zero, "in_density": 0.0,
        "g0": -post_amp.gain / load, "f_p1": post_amp.poles[0], "f_q1": f_q1, "q_q1": q_q1,
        "f_q2": f_q2, "q_q2": q_q2, "f_pz1": post_zeros[0], "f_pz2": post_zeros[1],
        "v_sat": v_sat / load, "n_sat": n_sat, "r_out": r_out, "vcm": op["vcm_v"],
        "k_int": 2 * np.pi * fl / zt_ref,
        "viref": op["viref_v"], "iref0": IREF_A, "idd0": op["idd_ma"] * 1e-3,
    }
    figures = {
        "a_core": a_core, "r_f_ohm": r_f, "r_in_ohm": r_f / (1 + a_core), "c_in_ff": c_in * 1e15, "r_b_ohm": r_b,
        "core_p1_ghz": core_poles[0] / 1e9, "core_p2_ghz": core_poles[1] / 1e9,
        "post_gain_db": 20 * np.log10(-post_amp.gain), "post_q1_ghz": f_q1 / 1e9, "post_q2_ghz": f_q2 / 1e9,
        "out_limit_mv": v_sat * 1e3, "r_out_ohm": r_out, "fl_mhz": fl / 1e6,
        "idd_ma": op["idd_ma"],
        "core_fit_db": core.error_db, "post_fit_db": post_amp.error_db,
    }
    return params, figures, out_levels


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
    f_t, channel = wrdata.read(folder / "ac.txt", ["zt"], scale="frequency")
    bw = response.bandwidth(f, model["zt"], REFERENCE_HZ)
    bw_channel = response.bandwidth(f_t, channel["zt"], REFERENCE_HZ)

    t, pulse = wrdata.read(folder / "model_pulse.txt", ["vout"], scale="time")
    model_levels = plateaus(t, pulse["vout"])
    pulse_errors = {a: 100 * (model_levels[a] - out_levels[a]) / out_levels[a] for a in (50e-6, 500e-6)}

    return {
        **figures,
        "zt_dbohm": response.level_db(f, model["zt"], REFERENCE_HZ),
        "zt_transistor_dbohm": response.level_db(f_t, channel["zt"], REFERENCE_HZ),
        "in_density_pa": params["in_density"] * 1e12,
        "noise_transistor_ua": channel_noise,
        "op_error_mv": op_error,
        "pulse50_mv": model_levels[50e-6] * 1e3,
        "pulse50_error_pct": pulse_errors[50e-6],
        "pulse500_mv": model_levels[500e-6] * 1e3,
        "pulse500_error_pct": pulse_errors[500e-6],
        "bw_ghz": bw / 1e9,
        "bw_transistor_ghz": bw_channel / 1e9,
        "bw_error_pct": 100 * abs(bw - bw_channel) / bw_channel,
    }, []


post.run(measure)
