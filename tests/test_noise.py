import numpy as np
import pytest

from measure import noise
from measure.errors import MeasureError

F = np.linspace(10e6, 6e9, 600)


def test_white_density_integrates_to_density_times_root_bandwidth():
    rms = noise.integrated_rms(F, np.full(F.size, 12e-12), (10e6, 6e9))
    assert rms == pytest.approx(12e-12 * np.sqrt(6e9 - 10e6), rel=1e-9)


def test_a_rising_density_weighs_the_top_of_the_band():
    # density^2 = k f integrates to k (f2^2 - f1^2)/2
    k = 4e-32
    rms = noise.integrated_rms(F, np.sqrt(k * F), (10e6, 6e9))
    assert rms == pytest.approx(np.sqrt(k * (6e9**2 - 10e6**2) / 2), rel=1e-6)
    upper = noise.integrated_rms(F, np.sqrt(k * F), (3e9, 6e9))
    lower = noise.integrated_rms(F, np.sqrt(k * F), (10e6, 3e9))
    assert upper > lower
    assert upper**2 + lower**2 == pytest.approx(rms**2, rel=1e-6)


def test_a_sweep_short_of_the_band_or_garbled_fails():
    with pytest.raises(MeasureError, match="does not cover"):
        noise.integrated_rms(F[:-1], np.full(F.size - 1, 1e-11), (10e6, 6e9))
    with pytest.raises(MeasureError, match="does not cover"):
        noise.integrated_rms(F[1:], np.full(F.size - 1, 1e-11), (10e6, 6e9))
    broken = np.full(F.size, 1e-11)
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        noise.integrated_rms(F, broken, (10e6, 6e9))
    with pytest.raises(MeasureError, match="negative"):
        noise.integrated_rms(F, -np.full(F.size, 1e-11), (10e6, 6e9))
    with pytest.raises(MeasureError):
        noise.integrated_rms(F[::-1], np.full(F.size, 1e-11), (10e6, 6e9))
