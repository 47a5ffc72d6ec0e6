import numpy as np

from measure import step
from measure.errors import MeasureError, paired


def pin_windows(t, v, threshold):
    """(rise, fall) times of every high window of a pin, interpolated at its threshold.

    The pin must start and end low, so each rise has its fall.
    """
    t, v = paired(t, v, "pin waveform")
    high = v > threshold
    if high[0] or high[-1]:
        raise MeasureError("the pin must start and end below its threshold")
    k = np.nonzero(high[1:] != high[:-1])[0]
    crossings = t[k] + (threshold - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    return [(float(rise), float(fall)) for rise, fall in zip(crossings[0::2], crossings[1::2])]


def largest_deviation(t, y, base, t0, t1):
    """y - base of the largest magnitude over [t0, t1], with its sign; the ends are interpolated."""
    t, y = paired(t, y, "waveform")
    step._check_window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    values = np.r_[np.interp(t0, t, y), y[inside], np.interp(t1, t, y)] - base
    return float(values[np.argmax(np.abs(values))])


def recovery_time(t, y, base, band, t_start, t_end):
    """Time from t_start after which y stays within base +- band up to t_end."""
    t, y = paired(t, y, "waveform")
    step._check_window(t, t_start, t_end)
    inside = t < t_end
    times = np.r_[t[inside], t_end]
    values = np.r_[y[inside], np.interp(t_end, t, y)]
    return step.settling_time(times, values, base, band, t_start)


def baselines(t, y, starts, span, gap):
    """Mean of y over span, ending gap before each start."""
    if not span > 0 or gap < 0:
        raise MeasureError(f"a baseline of {span:.4g} s ending {gap:.4g} s early is not a window")
    return np.array([step.window_mean(t, y, start - gap - span, start - gap) for start in starts])
