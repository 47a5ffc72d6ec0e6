import math

import numpy as np

from measure import step
from measure.errors import MeasureError, paired

BASELINE_S = 200e-12
PLATEAU_S = 150e-12


def single(t, y, t_on, t_off, tolerance=0.01):
    """(baseline, settled level, peak, settling time) of one pulse from t_on to t_off, both at half height.

    The baseline is the mean over BASELINE_S before t_on, the level the mean over the last PLATEAU_S
    before t_off less the baseline, and the peak the largest excursion from the baseline after t_on.
    The settling time runs from t_off until y stays within tolerance times the peak of the baseline.
    """
    t, y = paired(t, y, "waveform")
    if not t_on + PLATEAU_S <= t_off:
        raise MeasureError(f"a pulse from {t_on:.4g} to {t_off:.4g} s is shorter than the {PLATEAU_S:.4g} s plateau window")
    base = step.window_mean(t, y, t_on - BASELINE_S, t_on)
    level = step.window_mean(t, y, t_off - PLATEAU_S, t_off) - base

    excursion = y[t >= t_on] - base
    peak = float(excursion[np.argmax(np.abs(excursion))])
    if peak == 0 or level == 0:
        raise MeasureError("the output does not move during the pulse")
    if math.copysign(1, peak) != math.copysign(1, level):
        raise MeasureError(f"the pulse settles at {level:.4g} but peaks at {peak:.4g}, of the other sign")
    settling = step.settling_time(t, y, base, tolerance * abs(peak), t_off)
    return base, level, peak, settling


def gain_dbohm(level, current):
    """Transimpedance of a settled level in V for a photocurrent in A, in dBohm."""
    if not level / current > 0:
        raise MeasureError(f"a level of {level:.4g} V for {current:.4g} A is not a positive transimpedance")
    return 20 * math.log10(level / current)


def train(t, y, starts, width):
    """(quiet baseline, baselines, levels, peaks) of a train of pulses of one width starting at starts.

    The quiet baseline is the one before the first pulse. The baseline of each pulse is the mean
    over BASELINE_S before it, its level the mean over the last PLATEAU_S of it less the quiet
    baseline, which is what a fixed threshold sees, and its peak the largest excursion from the
    quiet baseline while it lasts.
    """
    t, y = paired(t, y, "waveform")
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size < 2:
        raise MeasureError("a train needs two pulses or more")
    if not width >= PLATEAU_S:
        raise MeasureError(f"pulses of {width:.4g} s are shorter than the {PLATEAU_S:.4g} s plateau window")
    if np.any(np.diff(starts) <= width + BASELINE_S):
        raise MeasureError("the pulses overlap or leave no baseline between them")

    bases = np.array([step.window_mean(t, y, start - BASELINE_S, start) for start in starts])
    tops = np.array([step.window_mean(t, y, start + width - PLATEAU_S, start + width) for start in starts])
    quiet = bases[0]
    levels = tops - quiet
    if levels[0] == 0:
        raise MeasureError("the first pulse of the train does not move the output")
    peaks = []
    for start in starts:
        excursion = y[(t >= start) & (t <= start + width)] - quiet
        peaks.append(excursion[np.argmax(np.abs(excursion))])
    return float(quiet), bases, levels, np.array(peaks)


def tilt_pct(levels, peaks):
    """The largest fall of a pulse from its peak to its level by its end, in % of the peak."""
    levels, peaks = np.asarray(levels, dtype=float), np.asarray(peaks, dtype=float)
    if levels.shape != peaks.shape or not levels.size:
        raise MeasureError("a tilt needs a peak for every level")
    if np.any(peaks == 0) or np.any(levels / peaks <= 0):
        raise MeasureError("a pulse has no peak or a level of the other sign than its peak")
    return float(np.max(100 * (1 - levels / peaks)))


def baseline_shift(quiet, bases):
    """The baseline before any pulse that lies farthest from the quiet one, as a signed difference."""
    shifts = np.asarray(bases, dtype=float) - quiet
    return float(shifts[np.argmax(np.abs(shifts))])


def droop_pct(levels):
    """The largest fall of a pulse's level below the first pulse's, in % of it; a rise gives a negative droop."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 2 or levels[0] == 0:
        raise MeasureError("a droop needs two levels or more and a first level that is not zero")
    share = levels / levels[0]
    if np.any(share <= 0):
        raise MeasureError("a pulse of the train has a level of the other sign than the first")
    return float(100 * (1 - np.min(share[1:])))


def half_width(t, y, base, peak, t_start):
    """Time from the first rise of y - base through half of peak after t_start to its next fall through it."""
    t, y = paired(t, y, "waveform")
    if peak == 0:
        raise MeasureError("a pulse without a peak has no width")
    share = (y - base) / peak
    after = np.nonzero(t >= t_start)[0]
    above = after[share[after] >= 0.5]
    if not above.size:
        raise MeasureError(f"the output never reaches half of its peak of {peak:.4g} after {t_start:.4g} s")
    rise = above[0]
    below = np.nonzero((np.arange(t.size) > rise) & (share < 0.5))[0]
    if not below.size:
        raise MeasureError("the output does not fall back through half of its peak before the end of the run")
    fall = below[0]
    return float(_through_half(t, share, fall) - _through_half(t, share, rise))


def _through_half(t, share, k):
    if k == 0:
        return t[0]
    return t[k - 1] + (0.5 - share[k - 1]) / (share[k] - share[k - 1]) * (t[k] - t[k - 1])


# OVERLOAD

OVERLOAD_WINDOW_S = 200e-9
OVERLOAD_GUARD_S = 100e-9


def recovery(t, y, t_on, t_off, band):
    """(baseline, level, recovery time) of an overload applied from t_on to t_off, both at half height.

    The baseline is the mean over OVERLOAD_WINDOW_S that ends OVERLOAD_GUARD_S before t_on, and the
    level the mean over the same window before t_off, less the baseline. The recovery time runs from
    t_off until y stays within band of the baseline.
    """
    t, y = paired(t, y, "waveform")
    if not t_on + OVERLOAD_WINDOW_S + OVERLOAD_GUARD_S <= t_off:
        raise MeasureError(f"an overload from {t_on:.4g} to {t_off:.4g} s is too short for its level window")
    if not band > 0:
        raise MeasureError("the recovery band must be positive")
    lead = OVERLOAD_WINDOW_S + OVERLOAD_GUARD_S
    base = step.window_mean(t, y, t_on - lead, t_on - OVERLOAD_GUARD_S)
    level = step.window_mean(t, y, t_off - lead, t_off - OVERLOAD_GUARD_S) - base
    if not abs(level) > band:
        raise MeasureError(f"the overload moves the output by {level:.4g} V, which is not beyond the {band:.4g} V band")
    return base, level, step.settling_time(t, y, base, band, t_off)
