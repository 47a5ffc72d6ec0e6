import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT))  # run by path, so the root is not on sys.path

import numpy as np  # noqa: E402

from measure import channel, decks, noise, post, recovery, response, wrdata  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

CHANNEL_TOP = "../cells/colbond_rx.sp"
COMPARED = (50e-6, 100e-6, 300e-6, 500e-6)  # pulse levels printed against the transistors'
LOW_GAIN_COMPARED = 200e-6  # the low-gain level held against the transistors'


# DECKS

def simulate(deck, folder, header, name, low_gain=False):
    """Run one bench deck in the run folder, with the sign-off netlist in place of the channel's blocks.

    The channel top's own text comes without its block includes, because the netlist
    holds those blocks (the TIA pair from its layout). With low_gain, LOWGAIN is held high.
    """
    channel_top = [f".include {os.environ['SIGNOFF_NETLIST']}", f".include {folder / 'channel.sp'}"]
    card = [f".include {folder / 'model_params.sp'}"]
    replace = {CHANNEL_TOP: channel_top, "model_params.sp": card}
    if low_gain:
        replace["pins.sp"] = [f".include {decks.BENCHES / 'pins.sp'}", ".param lowgain=1"]
    text = decks.localize(deck, header, replace)
    return decks.run(text, folder, name)




# FITS

def fit_model(folder, log):
    op = post.echoed(log, ["vin0_v", "vcm_v", "viref_v", "idd_ma", "corr_ia0_ua", "corr_ia50_ua", "corr_it_ua"])
    f, ac = wrdata.read(folder / "blocks_ac.txt", ["v(in)", "vfb", "vout"], scale="frequency")
    f_out, zout = wrdata.read(folder / "blocks_zout.txt", ["zout"], scale="frequency")
    t, tran = wrdata.read(folder / "blocks_tran.txt", ["v(in)", "vfb", "vout"], scale="time")
    return channel.fit_channel(
        op, (f, ac["v(in)"], ac["vfb"], ac["vout"]), (f_out, zout["zout"]),
        (t, tran["v(in)"], tran["vfb"], tran["vout"]), float(os.environ["SIGNOFF_TEMP"]))


def fit_low_gain(folder, r_out):
    f, ac = wrdata.read(folder / "blocks_lowgain_ac.txt", ["vfb", "vout"], scale="frequency")
    t, tran = wrdata.read(folder / "blocks_lowgain_tran.txt", ["vfb", "vout"], scale="time")
    return channel.fit_low_gain((f, ac["vfb"], ac["vout"]), (t, tran["vfb"], tran["vout"]), r_out)


def model_card(params):
    values = " ".join(f"{name}={value:.8g}" for name, value in params.items())
    return f".model colbond_fit colbond_rx {values}\n"


# COMPARISON

def settling(folder, waveform, log):
    times = post.echoed(log, ["t_on", "t_off"])
    t, vectors = wrdata.read(folder / waveform, ["vout"], scale="time")
    return recovery.settling(t, vectors["vout"], times["t_on"], times["t_off"])


def bandwidths(model, transistors, suffix=""):
    """Bandwidths of the model and the transistors, each (f, zt), and the model's error, as named figures."""
    bw, bw_transistors = (response.bandwidth(*model, channel.REFERENCE_HZ),
                          response.bandwidth(*transistors, channel.REFERENCE_HZ))
    return {f"bw{suffix}_ghz": bw / 1e9, f"bw{suffix}_transistor_ghz": bw_transistors / 1e9,
            f"bw{suffix}_error_pct": 100 * abs(bw - bw_transistors) / bw_transistors}


def in_rms(path):
    f, vectors = wrdata.read(path, ["inoise_spectrum"], scale="frequency")
    return noise.integrated_rms(f, vectors["inoise_spectrum"], noise.ROW_BAND)


def measure(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not os.environ.get("SIGNOFF_NETLIST"):
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the sign-off header and netlist")
    top = [line for line in (decks.BENCHES / CHANNEL_TOP).read_text().splitlines() if not re.match(r"(?i)^\.include\b", line)]
    (folder / "channel.sp").write_text("\n".join(top) + "\n")

    log = simulate("model_blocks.sp", folder, header, "blocks")
    params, figures, out_levels = fit_model(folder, log)
    simulate("model_lowgain.sp", folder, header, "blocks_lowgain")
    params_low, figures_low, out_levels_low = fit_low_gain(folder, params["r_out"])
    params.update(params_low)
    simulate("model_channel_lowgain.sp", folder, header, "channel_ac_lowgain")
    channel_ac = simulate("ac.sp", folder, header, "channel_ac")
    noise_log = simulate("noise.sp", folder, header, "channel_noise")
    recovery_log = simulate("model_recovery_channel.sp", folder, header, "recovery_channel")
    channel_noise = in_rms(folder / "noise_density.txt")

    # The white input noise is sized so that the model gives the channel's noise row.
    # Noise power is linear in it, so one model run sets it exactly.
    params["in_density"] = channel_noise / np.sqrt(noise.ROW_BAND[1] - noise.ROW_BAND[0])
    (folder / "model_params.sp").write_text(model_card(params))
    simulate("model_ac.sp", folder, header, "model_ac")
    model_noise = in_rms(folder / "model_noise.txt")
    params["in_density"] *= channel_noise / model_noise
    (folder / "model_params.sp").write_text(model_card(params))
    simulate("model_pulse.sp", folder, header, "model_pulse")
    model_recovery_log = simulate("model_recovery.sp", folder, header, "recovery_model")

    op_error = max(post.echoed(text, ["op_error_mv"])["op_error_mv"]
                   for text in (log, channel_ac, noise_log))

    f, model = wrdata.read(folder / "model_ac.txt", ["zt"], scale="frequency")
    f_t, transistors = wrdata.read(folder / "ac.txt", ["zt"], scale="frequency")
    reference = channel.REFERENCE_HZ
    # A circuit far from the design, such as a planted fault, can have no edge
    # inside the sweep. Its other figures are still printed, and the rows on the
    # missing ones then have no value and fail.
    compared, notes = {}, []
    try:
        compared.update(bandwidths((f, model["zt"]), (f_t, transistors["zt"])))
    except MeasureError as error:
        notes.append(f"no bandwidth figures: {error}")
    try:
        fl, fl_transistors = (response.low_cutoff(f, model["zt"], reference),
                              response.low_cutoff(f_t, transistors["zt"], reference))
        compared.update(model_fl_mhz=fl / 1e6, fl_transistor_mhz=fl_transistors / 1e6,
                        fl_error_pct=100 * (fl - fl_transistors) / fl_transistors)
    except MeasureError as error:
        notes.append(f"no low cut-off figures: {error}")

    t, pulse = wrdata.read(folder / "model_pulse.txt", ["vout"], scale="time")
    model_levels = channel.plateaus(t, pulse["vout"])
    pulses = {}
    for amplitude in COMPARED:
        name = f"pulse{amplitude * 1e6:.0f}"
        pulses[f"{name}_mv"] = model_levels[amplitude] * 1e3
        pulses[f"{name}_error_pct"] = 100 * (model_levels[amplitude] - out_levels[amplitude]) / out_levels[amplitude]

    # A record that does not settle leaves the settling row without a value,
    # and the other figures are still printed
    try:
        settle_model = settling(folder, "recovery_model.txt", model_recovery_log)
        settle_transistors = settling(folder, "recovery_channel.txt", recovery_log)
        compared.update(settle_1ma_ns=settle_model * 1e9, settle_1ma_transistor_ns=settle_transistors * 1e9,
                        settle_1ma_ratio=recovery.settling_ratio(settle_model, settle_transistors))
    except MeasureError as error:
        notes.append(f"no settling figures: {error}")

    # LOW GAIN
    # The model's decks write the files of the high-gain runs again, which are read above.
    simulate("model_ac.sp", folder, header, "model_ac_lowgain", low_gain=True)
    simulate("model_pulse.sp", folder, header, "model_pulse_lowgain", low_gain=True)
    f_low, model_low = wrdata.read(folder / "model_ac.txt", ["zt"], scale="frequency")
    f_low_t, transistors_low = wrdata.read(folder / "ac_lowgain.txt", ["zt"], scale="frequency")
    low = {"zt_lowgain_dbohm": response.level_db(f_low, model_low["zt"], reference),
           "zt_lowgain_transistor_dbohm": response.level_db(f_low_t, transistors_low["zt"], reference)}
    try:
        low.update(bandwidths((f_low, model_low["zt"]), (f_low_t, transistors_low["zt"]), "_lowgain"))
    except MeasureError as error:
        notes.append(f"no low-gain bandwidth figures: {error}")
    t_low, pulse_low = wrdata.read(folder / "model_pulse.txt", ["vout"], scale="time")
    level = channel.plateaus(t_low, pulse_low["vout"])[LOW_GAIN_COMPARED]
    low.update(pulse200_lowgain_mv=level * 1e3,
               pulse200_lowgain_error_pct=100 * (level - out_levels_low[LOW_GAIN_COMPARED]) / out_levels_low[LOW_GAIN_COMPARED])
    figures_low["fit_error_db"] = max(figures["fit_error_db"], figures_low.pop("fit_error_lg_db"))
    figures_low["fit_error_deg"] = max(figures["fit_error_deg"], figures_low.pop("fit_error_lg_deg"))
    figures_low["out_limit_error_pct"] = max(figures["out_limit_error_pct"], figures_low.pop("out_limit_error_lg_pct"))

    return {
        **figures,
        **figures_low,
        **low,
        "zt_dbohm": response.level_db(f, model["zt"], reference),
        "zt_transistor_dbohm": response.level_db(f_t, transistors["zt"], reference),
        "in_density_pa": params["in_density"] * 1e12,
        "noise_transistor_ua": channel_noise * 1e6,
        "op_error_mv": op_error,
        **pulses,
        **compared,
    }, notes


post.run(measure)
