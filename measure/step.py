import numpy as np

from measure.errors import MeasureError, paired


def window_mean(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1], trapezoidal, with the edges interpolated."""
    t, y = paired(t, y, "waveform")
    _check_window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    if np.count_nonzero((t >= t0) & (t <= t1)) < 2:
        raise MeasureError(f"the window {t0:.4g} to {t1:.4g} s holds fewer than two samples")
    times = np.r_[t0, t[inside], t1]
    values = np.r_[np.interp(t0, t, y), y[inside], np.interp(t1, t, y)]
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (t1 - t0))


def overshoot_pct(t, y, base, settled, t0, t1):
    """Largest excursion beyond settled in the direction of the step, in % of settled - base, over [t0, t1]."""
    t, y = paired(t, y, "waveform")
    _check_window(t, t0, t1)
    swing = settled - base
    if swing == 0:
        raise MeasureError("the step has no height, so overshoot is undefined")
    window = (t >= t0) & (t <= t1)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"the window {t0:.4g} to {t1:.4g} s holds fewer than two samples")
    beyond = np.max(np.sign(swing) * (y[window] - settled))
    return float(max(beyond, 0.0) / abs(swing) * 100)


def settling_time(t, y, final, tolerance, t_start):
    """Time from t_start after which y stays within final +- tolerance."""
    t, y = paired(t, y, "waveform")
    if not tolerance > 0:
        raise MeasureError("the settling tolerance must be positive")
    if not t[0] <= t_start < t[-1]:
        raise MeasureError(f"the start {t_start:.4g} s lies outside the run")
    outside = np.nonzero((t >= t_start) & (np.abs(y - final) > tolerance))[0]
    if not outside.size:
        return 0.0
    k = outside[-1]
    if k == len(t) - 1:
        raise MeasureError(f"the waveform is not within {tolerance:.4g} of {final:.4g} at the end of the run")
    edge = final + np.sign(y[k] - final) * tolerance
    share = (edge - y[k]) / (y[k + 1] - y[k])
    return float(t[k] + share * (t[k + 1] - t[k]) - t_start)


def _check_window(t, t0, t1):
    if not t0 < t1:
        raise MeasureError(f"the window {t0:.4g} to {t1:.4g} s is empty")
    # ngspice's last time point can differ from tstop in the last printed digit
    slack = 1e-9 * (t[-1] - t[0])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasureError(f"the window {t0:.4g} to {t1:.4g} s is not inside the run {t[0]:.4g} to {t[-1]:.4g} s")


def loop_decay(t, y, t_step, t_end, settled_share=0.1):
    """(tau, undershoot in %, step height) of a step that a high-pass loop pulls back to its final value.

    The final value is the mean over the last settled_share of [t_step, t_end]. The step height is the
    largest deviation from it after t_step, tau the slope of a least-squares line through ln|deviation|
    while it falls from 80% to 20% of that height, and the undershoot the largest excursion past the
    final value, in % of the height. The run must go on for 10 tau after the step.
    """
    t, y = paired(t, y, "waveform")
    _check_window(t, t_step, t_end)
    final = window_mean(t, y, t_end - settled_share * (t_end - t_step), t_end)

    window = (t > t_step) & (t <= t_end)
    times, deviation = t[window], y[window] - final
    k_peak = int(np.argmax(np.abs(deviation)))
    height = deviation[k_peak]
    if height == 0:
        raise MeasureError("the output does not move after the step")
    share = deviation / height

    # FALL FROM 80% TO 20%
    after = np.arange(share.size) >= k_peak
    below_high = np.nonzero(after & (share < 0.8))[0]
    below_low = np.nonzero(after & (share < 0.2))[0]
    if not below_low.size:
        raise MeasureError(f"the output never falls to 20% of its step of {height:.4g} before {t_end:.4g} s")
    fit = np.arange(below_high[0], below_low[0])
    if fit.size < 3:
        raise MeasureError(f"only {fit.size} samples between 80% and 20% of the step")
    slope = np.polyfit(times[fit], np.log(share[fit]), 1)[0]
    if not slope < 0:
        raise MeasureError("the output does not decay between 80% and 20% of the step")
    if t_end - t_step < 10 / -slope:
        raise MeasureError(f"the run ends {t_end - t_step:.4g} s after the step, under 10 time constants of {-1 / slope:.4g} s")

    undershoot = max(-np.min(share[after]), 0.0) * 100
    return float(-1 / slope), float(undershoot), float(height)
