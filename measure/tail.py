from measure import step
from measure.errors import MeasureError


def tail_pct(t, y, base, level, t_off, delay, width):
    """Mean of y - base over a window of the given width centred delay after t_off, in % of level."""
    if level == 0:
        raise MeasureError("the pulse has no height, so its tail has no share")
    if not 0 < width / 2 < delay:
        raise MeasureError(f"a {width:.4g} s window centred {delay:.4g} s after the edge would start before it")
    centre = t_off + delay
    mean = step.window_mean(t, y, centre - width / 2, centre + width / 2)
    return (mean - base) / level * 100
