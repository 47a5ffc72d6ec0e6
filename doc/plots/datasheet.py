import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).absolute().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))
from measure import MeasureError, hold, post, response, wrdata  # noqa: E402
from results_table import netlist_label  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
WIRES = ("0.72n", "0.8n", "0.88n")
TYPICAL_WIRE = "0.8n"
MODEL_CORNERS = ("tt", "ss_hot")
MODEL_WIRES = ("0.72n", "0.88n")
REFERENCE_HZ = 100e6  # as the ac and model benches
ZT_BAND = (100e3, 30e9)
NOISE_BAND = (10e6, 6e9)
BASELINE_S = 0.2e-9  # shown ahead of each pulse

COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
STYLES = {"0.72n": ":", "0.8n": "-", "0.88n": "--"}
SIZE = (6.4, 4.2)
DPI = 100


# INPUTS

def wire_text(wire):
    return f"{float(wire[:-1]):g} nH"


def run_folder(spec, bench, corner, wire):
    return Path(spec) / bench / f"{corner}_lbw_{wire}"


def covering(path, f, band):
    if f.size < 2:
        raise MeasureError(f"{path}: a sweep of one point")
    if f[0] > band[0] * (1 + 1e-6) or f[-1] < band[1] * (1 - 1e-6):
        raise MeasureError(f"{path}: the sweep runs from {f[0]:.4g} to {f[-1]:.4g} Hz, "
                           f"short of {band[0]:.4g} to {band[1]:.4g} Hz")


def transimpedance(path):
    f, vectors = wrdata.read(path, ["zt"], scale="frequency")
    covering(path, f, ZT_BAND)
    if not np.iscomplexobj(vectors["zt"]):
        raise MeasureError(f"{path}: zt is real, so the file is not an ac sweep")
    return f, vectors["zt"]


def noise_density(path):
    f, vectors = wrdata.read(path, ["inoise_spectrum"], scale="frequency")
    covering(path, f, NOISE_BAND)
    density = vectors["inoise_spectrum"]
    if np.iscomplexobj(density) or np.any(density <= 0):
        raise MeasureError(f"{path}: inoise_spectrum must be real and positive")
    return f, density


def pulses(folder):
    times = post.echoed(post.read_text(folder / "run.log"), ["t_on50", "t_off50", "t_on5", "t_off5"])
    t, vectors = wrdata.read(folder / "pulse.txt", ["vdiff"], scale="time")
    if not (t[0] <= times["t_on50"] - BASELINE_S and times["t_off5"] < t[-1]):
        raise MeasureError(f"{folder / 'pulse.txt'}: the record from {t[0]:.4g} to {t[-1]:.4g} s "
                           "does not hold both pulses")
    return t, vectors["vdiff"], times


def low_gain_folder(spec, corner, wire):
    """The ac run of a corner and wire length with LOWGAIN high; there must be exactly one."""
    found = sorted((Path(spec) / "ac").glob(f"{corner}_lbw_{wire}_lowgain_1*"))
    if len(found) != 1:
        raise MeasureError(f"{Path(spec) / 'ac'}: {len(found)} low-gain runs at {corner} with {wire}, not one")
    return found[0]


def hold_run(spec):
    folder = Path(spec) / "hold" / "tt"
    times = post.echoed(post.read_text(folder / "run.log"), ["t_return_hold"])
    t, vectors = wrdata.read(folder / "hold.txt", ["vdiff", "vhold"], scale="time")
    return t, vectors["vdiff"], vectors["vhold"], times["t_return_hold"]


def standby_run(spec):
    folder = Path(spec) / "standby" / "tt"
    times = post.echoed(post.read_text(folder / "run.log"), ["t_standby_on", "t_standby_off", "t_pulse_after"])
    t, vectors = wrdata.read(folder / "standby.txt", ["vp", "vn", "idd"], scale="time")
    return t, vectors["vp"], vectors["vn"], vectors["idd"], times


def load(spec):
    data = {"zt": {}, "noise": {}, "model": {}, "gains": {}}
    for corner in CORNERS:
        for wire in WIRES:
            data["zt"][corner, wire] = transimpedance(run_folder(spec, "ac", corner, wire) / "ac.txt")
        data["gains"][corner] = transimpedance(low_gain_folder(spec, corner, TYPICAL_WIRE) / "ac.txt")
        data["noise"][corner] = noise_density(run_folder(spec, "noise", corner, TYPICAL_WIRE) / "noise_density.txt")
    data["hold"] = hold_run(spec)
    data["standby"] = standby_run(spec)
    data["pulse"] = pulses(run_folder(spec, "pulse", "tt", TYPICAL_WIRE))
    for corner in MODEL_CORNERS:
        for wire in MODEL_WIRES:
            folder = run_folder(spec, "model", corner, wire)
            model, channel = transimpedance(folder / "model_ac.txt"), transimpedance(folder / "ac.txt")
            data["model"][corner, wire] = {
                "model": (*model, response.bandwidth(*model, REFERENCE_HZ)),
                "transistors": (*channel, response.bandwidth(*channel, REFERENCE_HZ)),
            }
    return data


# PLOTS

def footnote(figure, label, detail):
    figure.text(0.01, 0.01, f"{label}\n{detail}", fontsize=6.5, color="0.3", va="bottom", linespacing=1.3)
    figure.tight_layout(rect=(0, 0.06, 1, 1))


def save(figure, out):
    # a palette of 64 colours keeps each picture well under 80 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(out, optimize=True)


def dbohm(zt):
    return 20 * np.log10(np.abs(zt))


def plot_zt(data, out, label, source):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for (corner, wire), (f, zt) in data["zt"].items():
        axes.semilogx(f, dbohm(zt), color=COLOURS[corner], linestyle=STYLES[wire], linewidth=1)
    axes.set_xlim(*ZT_BAND)
    top = max(dbohm(zt).max() for _, zt in data["zt"].values())
    axes.set_ylim(top - 30, top + 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBohm)")
    axes.set_title("Differential transimpedance, every corner and wire length", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="0.4", linestyle=STYLES[wire], label=wire_text(wire)) for wire in WIRES]
    axes.legend(handles=handles, fontsize=7, loc="lower center", ncol=2)
    footnote(figure, label, f"ac bench, {source}")
    save(figure, out)


def plot_pulse(data, out, label, source):
    t, vdiff, times = data["pulse"]
    windows = [("50 uA pulse", times["t_on50"], times["t_off50"], times["t_on5"] - BASELINE_S),
               ("5 uA pulse", times["t_on5"], times["t_off5"], t[-1])]
    figure, panels = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, gridspec_kw={"width_ratios": [2.5, 1]})
    for axes, (name, start, stop, end) in zip(panels, windows):
        shown = (t >= start - BASELINE_S) & (t <= end)
        axes.plot((t[shown] - start) * 1e9, vdiff[shown] * 1e3, color="black", linewidth=1)
        for edge in (0, stop - start):
            axes.axvline(edge * 1e9, color="0.6", linestyle=":", linewidth=0.8)
        axes.set_title(name, fontsize=9)
        axes.set_xlabel("time from its start (ns)")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("differential output (mV)")
    figure.suptitle(f"Pulse response, tt, {wire_text(TYPICAL_WIRE)}", fontsize=9)
    footnote(figure, label, f"pulse bench, {source}")
    save(figure, out)


def plot_noise(data, out, label, source):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, (f, density) in data["noise"].items():
        axes.semilogx(f, density * 1e12, color=COLOURS[corner], linewidth=1, label=corner)
    axes.set_xlim(*NOISE_BAND)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise density (pA/sqrt(Hz))")
    axes.set_title(f"Input-referred noise density, {wire_text(TYPICAL_WIRE)}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    footnote(figure, label, f"noise bench, {source}")
    save(figure, out)


def plot_model(data, out, label, source):
    figure, panels = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    top = max(dbohm(curves["transistors"][1]).max() for curves in data["model"].values())
    for axes, wire in zip(panels, MODEL_WIRES):
        for corner in MODEL_CORNERS:
            curves = data["model"][corner, wire]
            for kind, style in (("transistors", "-"), ("model", "--")):
                f, zt, bandwidth = curves[kind]
                axes.semilogx(f, dbohm(zt), color=COLOURS[corner], linestyle=style, linewidth=1,
                              label=f"{corner} {kind}, {bandwidth / 1e9:.2f} GHz")
        axes.set_xlim(*ZT_BAND)
        axes.set_ylim(top - 30, top + 3)
        axes.set_title(wire_text(wire), fontsize=9)
        axes.set_xlabel("frequency (Hz)")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=6.5, loc="lower center", title="-3 dB bandwidth", title_fontsize=6.5)
    panels[0].set_ylabel("transimpedance (dBohm)")
    figure.suptitle("Verilog-A model against the transistor channel", fontsize=9)
    footnote(figure, label, f"model bench, dashed: fitted Verilog-A model, solid: {source}")
    save(figure, out)


def plot_gains(data, out, label, source):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        for curve, style in ((data["zt"][corner, TYPICAL_WIRE], "-"), (data["gains"][corner], "--")):
            f, zt = curve
            axes.semilogx(f, dbohm(zt), color=COLOURS[corner], linestyle=style, linewidth=1)
    axes.set_xlim(*ZT_BAND)
    top = max(dbohm(zt).max() for _, zt in data["zt"].values())
    axes.set_ylim(top - 45, top + 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBohm)")
    axes.set_title(f"Transimpedance in high gain and with LOWGAIN high, {wire_text(TYPICAL_WIRE)}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="0.4", linestyle="-", label="high gain"),
                Line2D([], [], color="0.4", linestyle="--", label="low gain")]
    axes.legend(handles=handles, fontsize=7, loc="lower center", ncol=2)
    footnote(figure, label, f"ac bench, {source}")
    save(figure, out)


def plot_transitions(data, out, label, source):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)

    # HOLD window with a 1 mA return, and the release
    t, vdiff, vhold, t_return = data["hold"]
    rise, fall = hold.pin_windows(t, vhold, vhold.max() / 2)[-1]
    shown = (t >= rise - 0.3e-6) & (t <= fall + 0.6e-6)
    left.plot((t[shown] - rise) * 1e6, vdiff[shown] * 1e3, color="black", linewidth=0.8)
    left.axvspan(0, (fall - rise) * 1e6, color="tab:blue", alpha=0.1, label="HOLD high")
    left.axvline((t_return - rise) * 1e6, color="tab:red", linestyle=":", linewidth=0.8, label="1 mA return")
    left.set_ylim(-5, 5)
    left.set_xlabel("time from HOLD rising (us)")
    left.set_ylabel("differential output (mV)")
    left.set_title("HOLD, last of two windows", fontsize=9)
    left.legend(fontsize=6.5, loc="lower left")
    left.grid(True, alpha=0.3)

    # wake-up from STANDBY and the test pulse 1 us later
    t, vp, vn, idd, times = data["standby"]
    start = times["t_standby_off"] - 0.3e-6
    shown = (t >= start) & (t <= times["t_pulse_after"] + 0.3e-6)
    right.plot((t[shown] - start) * 1e6, vp[shown], color="black", linewidth=0.8, label="OUTP")
    right.plot((t[shown] - start) * 1e6, vn[shown], color="0.5", linewidth=0.8, label="OUTN")
    right.axvspan(0, 0.3, color="tab:blue", alpha=0.1, label="STANDBY high")
    right.set_xlabel("time (us)")
    right.set_ylabel("output (V)")
    current = right.twinx()
    current.plot((t[shown] - start) * 1e6, idd[shown] * 1e3, color="tab:orange", linewidth=0.8)
    current.set_ylabel("supply current (mA)", color="tab:orange")
    right.set_title("Wake-up, then a 50 uA pulse", fontsize=9)
    right.legend(fontsize=6.5, loc="center right")
    right.grid(True, alpha=0.3)
    figure.suptitle("Mode transitions, tt, 0.8 nH", fontsize=9)
    footnote(figure, label, f"hold and standby benches, {source}")
    save(figure, out)


def main(spec, label, out, config="signoff/colbond.toml"):
    source = f"transistor channel ({netlist_label(config)})"
    try:
        data = load(spec)
    except MeasureError as error:
        raise SystemExit(f"datasheet.py: {error}") from None
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    plot_zt(data, out / "zt_corners.png", label, source)
    plot_pulse(data, out / "pulse.png", label, source)
    plot_noise(data, out / "noise_density.png", label, source)
    plot_model(data, out / "model_vs_transistors.png", label, source)
    plot_gains(data, out / "zt_gains.png", label, source)
    plot_transitions(data, out / "modes.png", label, source)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit("usage: datasheet.py SPEC_FOLDER RUN_LABEL OUT_FOLDER [CONFIG]")
    main(*sys.argv[1:])
