import numpy as np
from scipy import integrate

from measure.errors import MeasureError, paired

ROW_BAND = (10e6, 6e9)  # of the input-referred noise row


def integrated_rms(f, density, band):
    """The rms of a spectral density (per root hertz) integrated in linear frequency over band.

    The sweep must cover the band; points outside it are left out, and the band's edges
    are interpolated.
    """
    f, density = paired(f, density, "noise density")
    low, high = band
    if not low < high:
        raise MeasureError(f"the band {low:.4g} to {high:.4g} Hz is empty")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the sweep {f[0]:.4g} to {f[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    if np.any(density < 0):
        raise MeasureError("the noise density is negative at some frequency")
    inside = (f > low) & (f < high)
    grid = np.r_[low, f[inside], high]
    power = np.interp(grid, f, density ** 2)
    return float(np.sqrt(integrate.trapezoid(power, grid)))
