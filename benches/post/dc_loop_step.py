# Reads step.txt (time, vdiff, vint); the step time is echoed into run.log as t_step.
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).absolute().parents[2]))  # run by path, so the root is not on sys.path

from measure import MeasureError, post, step, wrdata  # noqa: E402

SETTLED_S = 50e-9
GAP_S = 1e-9


def measure(folder):
    t_step = post.echoed(post.read_text(folder / "run.log"), ["t_step"])["t_step"]
    t, vectors = wrdata.read(folder / "step.txt", ["vdiff"], scale="time")
    vdiff = vectors["vdiff"]
    if not t[0] <= t_step - GAP_S - SETTLED_S:
        raise MeasureError(f"the run holds less than {SETTLED_S + GAP_S:.3g} s before the step at {t_step:.4g} s")

    tau, undershoot, height = step.loop_decay(t, vdiff, t_step, t[-1])
    before = step.window_mean(t, vdiff, t_step - GAP_S - SETTLED_S, t_step - GAP_S)
    after = step.window_mean(t, vdiff, t[-1] - SETTLED_S, t[-1])
    return {
        "fl_mhz": 1 / (2 * math.pi * tau) / 1e6,
        "tau_ns": tau * 1e9,
        "undershoot_pct": undershoot,
        "step_mv": height * 1e3,
        "drift_pct": 100 * abs(after - before) / abs(height),
    }, []


post.run(measure)
