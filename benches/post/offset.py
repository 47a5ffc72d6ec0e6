# Levels are means over the last 10% of offset.txt; ia_ua and it_ua are lines 'name = number' echoed into run.log.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).absolute().parents[2]))  # run by path, so the root is not on sys.path

from measure import MeasureError, post, step, wrdata  # noqa: E402


def measure(folder):
    t, vectors = wrdata.read(folder / "offset.txt", ["vdiff", "vint", "vgm"], scale="time")
    start = t[-1] - 0.1 * (t[-1] - t[0])
    settled = {name: step.window_mean(t, vectors[name], start, t[-1]) for name in ("vdiff", "vint", "vgm")}

    currents = post.echoed(post.read_text(folder / "run.log"), ["ia_ua", "it_ua"])
    if currents["it_ua"] == 0:
        raise MeasureError("run.log gives it_ua = 0, so the range share is undefined")
    return {
        "offset_mv": abs(settled["vdiff"]) * 1e3,
        "vint_v": settled["vint"],
        "vgm_mv": settled["vgm"] * 1e3,
        "range_share_pct": 100 * abs(2 * currents["ia_ua"] / currents["it_ua"] - 1),
    }, []


post.run(measure)
