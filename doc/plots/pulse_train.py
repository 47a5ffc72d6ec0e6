"""Baseline shift and amplitude droop of the fitted model under lidar pulse trains.

Usage: python doc/plots/pulse_train.py MODEL_RUN RUNS_FOLDER OUT.png TITLE
MODEL_RUN is the model bench's run folder (header.spice, model_params.sp), RUNS_FOLDER where the
train decks run.
"""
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

DECKS = {"train": "model_train.sp", "burst": "model_burst.sp"}
VIEW_S = (-2e-9, 18e-9)  # around the first and last pulse


def figures(model_run, folder, deck):
    log = model_runs.simulate(deck, model_run, folder)
    train = post.echoed(log, ["t_first", "period", "count", "width"])
    count = int(train["count"])
    if count != train["count"] or count < 2:
        raise MeasureError(f"{deck} echoes a count of {train['count']} pulses")
    starts = train["t_first"] + train["period"] * np.arange(count)
    t, vectors = wrdata.read(Path(folder) / deck.replace(".sp", ".txt"), ["vout"], scale="time")
    vout = vectors["vout"]

    quiet, bases, levels, peaks = pulses.train(t, vout, starts, train["width"])
    found = {
        "pulses": count,
        "period_ns": train["period"] * 1e9,
        "width_ns": train["width"] * 1e9,
        "first_level_mv": levels[0] * 1e3,
        "last_level_mv": levels[-1] * 1e3,
        "baseline_shift_mv": pulses.baseline_shift(quiet, bases) * 1e3,
        "droop_pct": pulses.droop_pct(levels),
        "tilt_pct": pulses.tilt_pct(levels, peaks),
        "undershoot_mv": float(np.min(vout[t >= starts[0]]) - quiet) * 1e3,
    }
    return found, (t, vout, starts, quiet, bases, levels)


def draw(row, name, found, waveform):
    t, vout, starts, quiet, bases, levels = waveform
    left, right = row
    for index, which in ((0, "first pulse"), (len(starts) - 1, "last pulse")):
        view = (t >= starts[index] + VIEW_S[0]) & (t <= starts[index] + VIEW_S[1])
        left.plot((t[view] - starts[index]) * 1e9, (vout[view] - quiet) * 1e3, label=which)
    left.set_xlabel("time from the pulse's start (ns)")
    left.set_ylabel("output - quiet baseline (mV)")
    left.set_title(f"{name}: {found['pulses']} pulses of {found['width_ns']:.3g} ns every {found['period_ns']:.4g} ns", fontsize=8)
    left.legend(fontsize=7)
    number = np.arange(1, len(starts) + 1)
    right.plot(number, (bases - quiet) * 1e3, "o-", markersize=3, label="baseline before the pulse (mV)")
    right.plot(number, 100 * (levels / levels[0] - 1), "s-", markersize=3, label="level against the first (%)")
    right.set_xlabel("pulse")
    right.legend(fontsize=7)
    for axes in row:
        axes.grid(True, alpha=0.3)


def main(model_run, folder, out, title):
    figure, rows = plt.subplots(len(DECKS), 2, figsize=(9.6, 6.4), dpi=100)
    for row, (name, deck) in zip(rows, DECKS.items()):
        found, waveform = figures(model_run, Path(folder) / name, deck)
        for key, value in found.items():
            print(f"{name}.{key} = {value:.6g}")
        draw(row, name, found, waveform)
    figure.suptitle(textwrap.fill(title, 130), fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: pulse_train.py MODEL_RUN RUNS_FOLDER OUT.png TITLE")
    try:
        main(*sys.argv[1:])
    except MeasureError as error:
        raise SystemExit(f"pulse_train.py: {error}")
