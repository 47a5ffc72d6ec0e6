import numpy as np

from measure import step
from measure.errors import MeasureError, paired


def supply_power_mw(t, current, voltage, t0, t1):
    """Mean of current x voltage over [t0, t1], in mW."""
    t, current = paired(t, current, "supply current")
    _, voltage = paired(t, voltage, "supply voltage")
    return step.window_mean(t, current * voltage, t0, t1) * 1e3


def wake_time(t, y, settled, tolerance, t_wake, skip=()):
    """Time from t_wake after which y stays within settled +- tolerance, leaving out the (t0, t1) windows in skip.

    A window holds a stimulus of the bench's own, such as a test pulse, which is not part of the wake-up.
    """
    t, y = paired(t, y, "waveform")
    keep = np.ones(t.shape, dtype=bool)
    for t0, t1 in skip:
        if not t0 < t1:
            raise MeasureError(f"the skipped window {t0:.4g} to {t1:.4g} s is empty")
        keep &= ~((t >= t0) & (t <= t1))
    if np.count_nonzero(keep & (t >= t_wake)) < 2:
        raise MeasureError(f"fewer than two samples after {t_wake:.4g} s lie outside the skipped windows")
    return step.settling_time(t[keep], y[keep], settled, tolerance, t_wake)


def level_error_pct(level, reference):
    """level against reference, in % of reference."""
    if not reference:
        raise MeasureError("the reference level is zero")
    if np.sign(level) != np.sign(reference):
        raise MeasureError(f"the level {level:.4g} and its reference {reference:.4g} have opposite signs")
    return float(100 * (level / reference - 1))
