"""Linearity of the channel from the fitted model, with the transistors at a few photocurrents.

Usage: python doc/plots/linearity.py MODEL_RUN CHECK_RUNS RUNS_FOLDER OUT.png TITLE
MODEL_RUN is the model bench's run folder (header.spice, model_params.sp), CHECK_RUNS the folder of
the linearity_check runs that signoff sim leaves (CORNER_ipk_VALUE, each with linearity_check.txt and
run.log), and RUNS_FOLDER where the model decks run.
"""
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).absolute().parents[2]))
sys.path.insert(0, str(Path(__file__).absolute().parent))
import model_runs  # noqa: E402
from measure import MeasureError, post, pulses, wrdata  # noqa: E402

CURRENTS = sorted(set(np.round(np.logspace(-6, -3, 13), 10)) | {50e-6})
CHECKED = (1e-6, 50e-6, 1e-3)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    found = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def response(folder, waveform, log):
    """{level, peak, gain, settling to 1% and 2% of the peak, width at half peak} of one run."""
    times = post.echoed(post.read_text(folder / log), ["t_on", "t_off"])
    t, vectors = wrdata.read(folder / waveform, ["vout"], scale="time")
    vout = vectors["vout"]
    base, level, peak, settling = pulses.single(t, vout, times["t_on"], times["t_off"])
    return {
        "level": level,
        "peak": peak,
        "settling": settling,
        "settling_2pct": pulses.single(t, vout, times["t_on"], times["t_off"], tolerance=0.02)[3],
        "half_width": pulses.half_width(t, vout, base, peak, times["t_on"] - pulses.BASELINE_S),
    }


def transistor_runs(folder):
    runs = {}
    for path in sorted(Path(folder).glob("*_ipk_*")):
        runs[spice_number(path.name.split("_ipk_", 1)[1])] = path
    missing = [current for current in CHECKED if not any(np.isclose(current, found, rtol=1e-6) for found in runs)]
    if missing:
        raise MeasureError(f"{folder}: no linearity_check run at {', '.join(f'{current:g} A' for current in missing)}")
    return {current: response(path, "linearity_check.txt", "run.log") for current, path in runs.items()}


def model_runs_at(model_run, folder):
    found = {}
    for current in CURRENTS:
        run = Path(folder) / f"ipk_{current:.4g}"
        model_runs.simulate("model_linearity.sp", model_run, run, {"ipk": f"{current:.6g}"})
        found[current] = response(run, "model_linearity.txt", "model_linearity.log")
    return found


def main(model_run, check_runs, folder, out, title):
    transistors = transistor_runs(check_runs)
    model = model_runs_at(model_run, folder)
    small = pulses.gain_dbohm(model[CURRENTS[0]]["level"], CURRENTS[0])

    # TABLE
    columns = ["photocurrent_ua", "level_mv", "peak_mv", "gain_dbohm", "compression_db", "half_width_ps",
               "settling_2pct_ns", "settling_ns"]
    print("model  " + "  ".join(columns))
    for current in CURRENTS:
        found = model[current]
        gain = pulses.gain_dbohm(found["level"], current)
        found["gain"] = gain
        values = [current * 1e6, found["level"] * 1e3, found["peak"] * 1e3, gain, gain - small,
                  found["half_width"] * 1e12, found["settling_2pct"] * 1e9, found["settling"] * 1e9]
        print("model  " + "  ".join(f"{value:.4g}" for value in values))
    print("transistors  " + "  ".join(columns) + "  level_error_pct")
    small = pulses.gain_dbohm(transistors[min(transistors)]["level"], min(transistors))
    for current, found in sorted(transistors.items()):
        reference = next((model[c] for c in model if np.isclose(c, current, rtol=1e-6)), None)
        if reference is None:
            raise MeasureError(f"no model run at {current:g} A to compare with the transistors")
        gain = pulses.gain_dbohm(found["level"], current)
        found["gain"] = gain
        values = [current * 1e6, found["level"] * 1e3, found["peak"] * 1e3, gain, gain - small,
                  found["half_width"] * 1e12, found["settling_2pct"] * 1e9, found["settling"] * 1e9,
                  100 * (reference["level"] - found["level"]) / found["level"]]
        print("transistors  " + "  ".join(f"{value:.4g}" for value in values))

    # PLOT
    figure, rows = plt.subplots(3, 1, figsize=(6.4, 7.2), dpi=100, sharex=True)
    panels = [("gain", 1, "level / photocurrent (dBohm)"), ("half_width", 1e12, "width at half peak (ps)"),
              ("settling", 1e9, "settling to 1% of peak (ns)")]
    for axes, (key, scale, text) in zip(rows, panels):
        axes.semilogx([c * 1e6 for c in CURRENTS], [model[c][key] * scale for c in CURRENTS], "o-", label="model")
        axes.semilogx([c * 1e6 for c in sorted(transistors)], [transistors[c][key] * scale for c in sorted(transistors)],
                      "s", markerfacecolor="none", markersize=9, label="transistors")
        axes.set_ylabel(text, fontsize=8)
        axes.grid(True, which="both", alpha=0.3)
    rows[0].legend(fontsize=8, loc="lower left")
    rows[-1].set_xlabel("photocurrent (uA)")
    rows[0].set_title(textwrap.fill(title, 90), fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 6:
        raise SystemExit("usage: linearity.py MODEL_RUN CHECK_RUNS RUNS_FOLDER OUT.png TITLE")
    try:
        main(*sys.argv[1:])
    except MeasureError as error:
        raise SystemExit(f"linearity.py: {error}")
