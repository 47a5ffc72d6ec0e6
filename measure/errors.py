import numpy as np


class MeasureError(ValueError):
    """A result file or waveform that cannot give a trustworthy figure."""


def paired(x, y, what, dtype=float):
    """x and y as matching 1-D arrays of finite values, two points or more, with x increasing."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=dtype)
    if x.ndim != 1 or y.shape != x.shape or x.size < 2:
        raise MeasureError(f"a {what} needs matching 1-D arrays of two points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"the {what} holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"the {what} must have an increasing scale")
    return x, y
