# hold.txt or, with the argument train, hold_train.txt (time, vdiff, vint, vhold); return times are echoed into run.log.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).absolute().parents[2]))  # run by path, so the root is not on sys.path

from measure import MeasureError, hold, post, step, wrdata  # noqa: E402

BAND_V = 0.02 * 0.178  # 2% of the output level of a 50 uA pulse
WIDTH_S = 500e-12
BASELINE_S = 200e-9
GAP_S = 10e-9
RELEASE_S = 500e-9
TAIL_S = 2e-9
PERIODS = 20
TRAIN_BASELINE_S = 50e-9
TRAIN_RELEASE_S = 100e-9


def read(folder, name):
    t, vectors = wrdata.read(folder / name, ["vdiff", "vint", "vhold"], scale="time")
    vdd = max(vectors["vhold"])
    if not vdd > 1:
        raise MeasureError(f"{name}: HOLD never rises above 1 V")
    return t, vectors["vdiff"], vectors["vint"], hold.pin_windows(t, vectors["vhold"], vdd / 2)


def measure(folder):
    times = post.echoed(post.read_text(folder / "run.log"), ["t_return_hold", "t_return_run"])
    t, vdiff, vint, windows = read(folder, "hold.txt")
    if len(windows) != 2:
        raise MeasureError(f"HOLD is high {len(windows)} times, not twice")
    (rise_long, fall_long), (rise, fall) = windows
    t_hit, t_run = times["t_return_hold"], times["t_return_run"]
    if not rise + BASELINE_S < t_hit < fall - WIDTH_S:
        raise MeasureError(f"the return at {t_hit:.4g} s is not inside the second HOLD window")
    if not fall + RELEASE_S + BASELINE_S < t_run:
        raise MeasureError(f"the return at {t_run:.4g} s with HOLD low comes too soon after HOLD falls")

    # HOLD WITHOUT A RETURN
    base = step.window_mean(t, vdiff, rise_long - GAP_S - BASELINE_S, rise_long - GAP_S)
    shift = hold.largest_deviation(t, vdiff, base, rise_long, fall_long)
    quiet_release = hold.largest_deviation(t, vdiff, base, fall_long, fall_long + RELEASE_S)
    vint_base = step.window_mean(t, vint, rise_long - GAP_S - BASELINE_S, rise_long - GAP_S)
    vint_start = step.window_mean(t, vint, rise_long + GAP_S, rise_long + GAP_S + BASELINE_S)
    vint_end = step.window_mean(t, vint, fall_long - GAP_S - BASELINE_S, fall_long - GAP_S)

    # RETURN INSIDE HOLD
    base = step.window_mean(t, vdiff, rise - GAP_S - BASELINE_S, rise - GAP_S)
    release = hold.largest_deviation(t, vdiff, base, fall, fall + RELEASE_S)
    tail = hold.largest_deviation(t, vdiff, base, t_hit + WIDTH_S + TAIL_S, fall)
    figures = {
        "shift_mv": abs(shift) * 1e3,
        "release_mv": abs(release) * 1e3,
        "quiet_release_mv": abs(quiet_release) * 1e3,
        "tail_hold_mv": abs(tail) * 1e3,
        "vint_step_mv": (vint_start - vint_base) * 1e3,
        "vint_droop_mv": (vint_end - vint_start) * 1e3,
    }
    notes = [f"largest output deviation over the 10 us window {shift * 1e3:.4g} mV, after the return window {release * 1e3:.4g} mV"]

    # A recovery that never comes within the band leaves its row without a
    # value, which fails it, and the other figures are still printed.
    base_run = step.window_mean(t, vdiff, t_run - GAP_S - BASELINE_S, t_run - GAP_S)
    for name, start, end, level in (("recovery_hold_ns", t_hit, fall, base), ("recovery_run_ns", t_run, t[-1], base_run)):
        try:
            figures[name] = hold.recovery_time(t, vdiff, level, BAND_V, start + WIDTH_S, end) * 1e9
        except MeasureError as error:
            notes.append(f"no {name}: {error}")
    return figures, notes


def measure_train(folder):
    t, vdiff, _, windows = read(folder, "hold_train.txt")
    if len(windows) < PERIODS + 1:
        raise MeasureError(f"HOLD is high {len(windows)} times, fewer than {PERIODS + 1}")
    windows = windows[: PERIODS + 1]
    levels = hold.baselines(t, vdiff, [rise for rise, _ in windows], TRAIN_BASELINE_S, GAP_S)
    releases = [hold.largest_deviation(t, vdiff, level, fall, fall + TRAIN_RELEASE_S) for level, (_, fall) in zip(levels, windows)]
    return {
        "drift_mv": (levels[-1] - levels[0]) * 1e3,
        "drift_max_mv": max(abs(levels - levels[0])) * 1e3,
        "release_max_mv": max(abs(value) for value in releases) * 1e3,
        "baseline_mv": levels[0] * 1e3,
    }, [f"baselines over {TRAIN_BASELINE_S * 1e9:.3g} ns before each of {PERIODS + 1} HOLD windows"]


post.run(measure_train if sys.argv[1:] == ["train"] else measure)
