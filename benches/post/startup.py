# Reads startup.txt (time, idd, vsup, vdiff); the 50 uA pulse times are echoed into run.log like the pulse bench's.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).absolute().parents[2]))  # run by path, so the root is not on sys.path

from measure import MeasureError, post, step, wrdata  # noqa: E402

FINAL_S = 2e-6
GAP_S = 200e-12
SETTLED_S = 150e-12


def measure(folder):
    times = post.echoed(post.read_text(folder / "run.log"), ["t_on50", "t_off50"])
    t, vectors = wrdata.read(folder / "startup.txt", ["idd", "vsup", "vdiff"], scale="time")
    idd, vsup, vdiff = vectors["idd"], vectors["vsup"], vectors["vdiff"]

    # FINAL STATE, BEFORE THE PULSE
    quiet = t < times["t_on50"] - GAP_S
    end = t[quiet][-1]
    idd_final = step.window_mean(t, idd, end - FINAL_S, end)
    vdiff_final = step.window_mean(t, vdiff, end - FINAL_S, end)
    power = step.window_mean(t, vsup * idd, end - FINAL_S, end)
    if idd_final <= 0:
        raise MeasureError(f"the supply current settles at {idd_final:.4g} A")

    # SETTLING FROM VDD AT 95%
    reached = t[vsup >= 0.95 * vsup[quiet][-1]]
    if not reached.size:
        raise MeasureError("VDD never reaches 95% of its final value")
    settle_idd = step.settling_time(t[quiet], idd[quiet], idd_final, 0.01 * idd_final, reached[0])
    settle_out = step.settling_time(t[quiet], vdiff[quiet], vdiff_final, 5e-3, reached[0])

    # PULSE AFTER START-UP
    level = step.window_mean(t, vdiff, times["t_off50"] - SETTLED_S, times["t_off50"]) - vdiff_final
    return {
        "settle_us": max(settle_idd, settle_out) * 1e6,
        "power_mw": power * 1e3,
        "idd_ma": idd_final * 1e3,
        "level_mv": level * 1e3,
    }, [f"supply current settles {settle_idd * 1e6:.3g} us and output {settle_out * 1e6:.3g} us after VDD reaches 95%"]


post.run(measure)
