"""Recovery of the channel after a DC photocurrent overload, on the fitted model and on the transistors.

Usage: python doc/plots/overload.py MODEL_RUN CHECK_RUNS RUNS_FOLDER OUT.png TITLE
MODEL_RUN is the model bench's run folder (header.spice, model_params.sp), CHECK_RUNS the folder of
the overload_check run that signoff sim leaves (one run folder with overload_check.txt and run.log),
and RUNS_FOLDER where the model deck runs.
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

BAND_V = 10e-3
ZOOM_V = 50e-3


def response(folder, waveform, log):
    times = post.echoed(post.read_text(Path(folder) / log), ["t_on", "t_off"])
    t, vectors = wrdata.read(Path(folder) / waveform, ["vout"], scale="time")
    vout = vectors["vout"]
    base, level, recovery = pulses.recovery(t, vout, times["t_on"], times["t_off"], BAND_V)
    found = {
        "held_us": (times["t_off"] - times["t_on"]) * 1e6,
        "baseline_mv": base * 1e3,
        "level_mv": level * 1e3,
        "recovery_ns": recovery * 1e9,
    }
    return found, (t - times["t_off"], vout - base)


def transistor_run(folder):
    runs = [path.parent for path in sorted(Path(folder).glob("*/overload_check.txt"))]
    if len(runs) != 1:
        raise MeasureError(f"{folder}: {len(runs)} overload_check runs, where one is expected")
    return response(runs[0], "overload_check.txt", "run.log")


def model_run(model_folder, folder):
    model_runs.simulate("model_overload.sp", model_folder, folder)
    return response(folder, "model_overload.txt", "model_overload.log")


def main(model_folder, check_runs, folder, out, title):
    results = {"transistors": transistor_run(check_runs), "model": model_run(model_folder, Path(folder))}
    for name in ("model", "transistors"):
        for key, value in results[name][0].items():
            print(f"{name}.{key} = {value:.6g}")
    if not results["transistors"][0]["recovery_ns"] > 0:
        raise MeasureError("the transistors recover at once, so the model's recovery has nothing to compare with")
    ratio = results["model"][0]["recovery_ns"] / results["transistors"][0]["recovery_ns"]
    print(f"model_over_transistors = {ratio:.4g}")

    # PLOT
    figure, rows = plt.subplots(2, 2, figsize=(9.6, 6.4), dpi=100)
    for column, name in enumerate(("model", "transistors")):
        found, (t, deviation) = results[name]
        end = max(4 * found["recovery_ns"] * 1e-9, 1e-6)
        view = (t >= -2e-6) & (t <= end)
        for row, limit in ((0, None), (1, ZOOM_V)):
            axes = rows[row][column]
            axes.plot(t[view] * 1e6, deviation[view] * 1e3)
            axes.axhline(BAND_V * 1e3, color="grey", linestyle="--", linewidth=0.8)
            axes.axhline(-BAND_V * 1e3, color="grey", linestyle="--", linewidth=0.8)
            axes.axvline(found["recovery_ns"] * 1e-3, color="tab:red", linewidth=0.8)
            if limit:
                axes.set_ylim(-limit * 1e3, limit * 1e3)
            axes.set_xlabel("time from the release (us)")
            axes.set_ylabel("output - baseline (mV)")
            axes.grid(True, alpha=0.3)
        rows[0][column].set_title(f"{name}: 1 mA held {found['held_us']:.3g} us, back within 10 mV "
                                  f"{found['recovery_ns']:.4g} ns after the release", fontsize=8)
    figure.suptitle(textwrap.fill(title, 130), fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 6:
        raise SystemExit("usage: overload.py MODEL_RUN CHECK_RUNS RUNS_FOLDER OUT.png TITLE")
    try:
        main(*sys.argv[1:])
    except MeasureError as error:
        raise SystemExit(f"overload.py: {error}")
