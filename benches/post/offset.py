# Levels are means over the last 10% of the run up to t_settled, and over the 50 ns before each read 1 us after a LOWGAIN change where the run reaches it; the times, ia_ua and it_ua are lines 'name = number' echoed into run.log.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).absolute().parents[2]))  # run by path, so the root is not on sys.path

from measure import MeasureError, post, step, wrdata  # noqa: E402

READ_DELAY_S = 1e-6
READ_WINDOW_S = 50e-9


def measure(folder):
    t, vectors = wrdata.read(folder / "offset.txt", ["vdiff", "vint", "vgm"], scale="time")
    log = post.read_text(folder / "run.log")
    times = post.echoed(log, ["t_settled", "t_lowgain_up", "t_lowgain_down"])
    end = times["t_settled"]
    start = end - 0.1 * (end - t[0])
    settled = {name: step.window_mean(t, vectors[name], start, end) for name in ("vdiff", "vint", "vgm")}

    currents = post.echoed(log, ["ia_ua", "it_ua"])
    if currents["it_ua"] == 0:
        raise MeasureError("run.log gives it_ua = 0, so the range share is undefined")
    figures = {
        "offset_mv": abs(settled["vdiff"]) * 1e3,
        "vint_v": settled["vint"],
        "vgm_mv": settled["vgm"] * 1e3,
        "range_share_pct": 100 * abs(2 * currents["ia_ua"] / currents["it_ua"] - 1),
    }

    # A run that ends before the reads after the LOWGAIN changes prints no
    # figure for them, so a row on those figures has no value and fails.
    if t[-1] < times["t_lowgain_down"] + READ_DELAY_S * (1 - 1e-6):
        return figures, [f"the run ends at {t[-1]:.4g} s, before the reads after the LOWGAIN changes"]
    for name, change in (("lowgain_offset_mv", "t_lowgain_up"), ("highgain_offset_mv", "t_lowgain_down")):
        read = times[change] + READ_DELAY_S
        figures[name] = abs(step.window_mean(t, vectors["vdiff"], read - READ_WINDOW_S, read)) * 1e3
    return figures, []


post.run(measure)
