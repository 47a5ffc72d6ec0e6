from measure import pulses
from measure.errors import MeasureError

HOLD_S = 5e-9  # time within the band before the run ends that counts as settled


def settling(t, y, t_on, t_off, share=0.02, hold=HOLD_S):
    """Time from t_off, the pulse's end at half height, after which y stays within share of its peak.

    The band is taken about the baseline before t_on. The run must go on for hold or
    more after that time, or a later excursion could lie beyond its end.
    """
    _, _, peak, settled = pulses.single(t, y, t_on, t_off, tolerance=share)
    left = t[-1] - t_off - settled
    if left < hold:
        raise MeasureError(f"the run ends {left:.4g} s after the output settles, under the {hold:.4g} s that show it held")
    return settled


def settling_ratio(model_s, transistor_s):
    """Settling time of the model over the transistors'."""
    if not (model_s >= 0 and transistor_s > 0):
        raise MeasureError(f"settling times of {model_s:.4g} s (model) and {transistor_s:.4g} s (transistors) give no ratio")
    return model_s / transistor_s
