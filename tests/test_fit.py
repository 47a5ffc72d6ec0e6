import numpy as np
import pytest

from measure import fit
from measure.errors import MeasureError

F = np.geomspace(1e8, 1e11, 200)


def core(f):
    jf = 1j * f
    return -6.2 * (1 - jf / 150e9) / ((1 + jf / 43e9) * (1 + jf / 90e9))


def post_amp(f):
    jf = 1j * f
    pair = lambda f0, q: 1 + jf / (q * f0) + (jf / f0) ** 2  # noqa: E731
    return -7.5 * (1 - jf / 75e9) / ((1 + jf / 35e9) * pair(22e9, 0.75) * pair(44e9, 0.8))


# POLE FITS

def test_two_poles_and_a_right_half_plane_zero_come_back():
    result = fit.fit_poles(F, core(F), poles=2, zeros=1, band=(1e9, 60e9))
    assert result.gain == pytest.approx(-6.2, rel=1e-4)
    assert result.poles == pytest.approx((43e9, 90e9), rel=1e-3)
    assert result.zeros == pytest.approx((-150e9,), rel=1e-3)
    assert result.error_db < 1e-3 and result.error_deg < 1e-2


def test_pole_pairs_come_back_with_their_q():
    result = fit.fit_poles(F, post_amp(F), poles=1, pairs=2, zeros=1, band=(3e8, 40e9))
    assert result.gain == pytest.approx(-7.5, rel=1e-4)
    assert result.poles == pytest.approx((35e9,), rel=1e-3)
    (f1, q1), (f2, q2) = sorted(result.pairs)
    assert (f1, q1, f2, q2) == pytest.approx((22e9, 0.75, 44e9, 0.8), rel=1e-3)
    assert result.zeros == pytest.approx((-75e9,), rel=1e-3)


def test_the_fitted_response_matches_the_data():
    result = fit.fit_poles(F, core(F), poles=2, zeros=1, band=(1e9, 60e9))
    assert np.allclose(result.response(F), core(F), rtol=1e-3)


def test_a_gain_of_positive_sign_stays_positive():
    result = fit.fit_poles(F, -core(F), poles=2, zeros=1, band=(1e9, 60e9))
    assert result.gain == pytest.approx(6.2, rel=1e-4)


def wide_core(f):
    jf = 1j * f
    return (-5.9 * (1 + jf / 14e6) * (1 + jf / 150e6) * (1 - jf / 155e9)
            / ((1 + jf / 20e6) * (1 + jf / 120e6) * (1 + jf / 45e9) * (1 + jf / 85e9)))


def test_a_response_perturbed_in_its_last_digits_gives_the_same_fit():
    f = np.geomspace(1e4, 1e11, 141)
    rng = np.random.default_rng(20)
    fits = []
    for _ in range(6):
        wobble = 1e-9 * (rng.standard_normal(f.size) + 1j * rng.standard_normal(f.size))
        fits.append(fit.fit_poles(f, wide_core(f) * (1 + wobble), poles=4, zeros=3, band=(1e6, 60e9)))
        wobble = 1e-9 * (rng.standard_normal(F.size) + 1j * rng.standard_normal(F.size))
        result = fit.fit_poles(F, post_amp(F) * (1 + wobble), poles=1, pairs=2, zeros=1, band=(3e8, 40e9))
        assert result.poles == pytest.approx((35e9,), rel=1e-3)
        assert np.ravel(sorted(result.pairs)) == pytest.approx((22e9, 0.75, 44e9, 0.8), rel=1e-3)
        assert result.zeros == pytest.approx((-75e9,), rel=1e-3)
    for result in fits:
        assert result.gain == pytest.approx(-5.9, rel=1e-4)
        assert result.poles == pytest.approx((20e6, 120e6, 45e9, 85e9), rel=1e-3)
        assert sorted(result.zeros) == pytest.approx((-155e9, 14e6, 150e6), rel=1e-3)
        assert result.error_db < 1e-3 and result.error_deg < 1e-2
        assert result.poles == pytest.approx(fits[0].poles, rel=1e-6)


def test_too_low_an_order_is_refused():
    with pytest.raises(MeasureError, match="miss the response"):
        fit.fit_poles(F, post_amp(F), poles=1, band=(3e8, 40e9))


def test_too_low_an_order_gives_its_error_when_not_strict():
    result = fit.fit_poles(F, post_amp(F), poles=1, band=(3e8, 40e9), strict=False)
    assert result.error_db > 1 and result.error_deg > 10


def test_garbled_responses_fail():
    h = core(F)
    broken = h.copy()
    broken[50] = np.nan
    with pytest.raises(MeasureError):
        fit.fit_poles(F, broken, poles=2, zeros=1)
    with pytest.raises(MeasureError):
        fit.fit_poles(F[::-1], h, poles=2, zeros=1)
    with pytest.raises(MeasureError):
        fit.fit_poles(F[:100], h, poles=2, zeros=1)
    with pytest.raises(MeasureError, match="outside the sweep"):
        fit.fit_poles(F, h, poles=2, band=(1e9, 1e12))
    with pytest.raises(MeasureError, match="too few"):
        fit.fit_poles(F[:5], h[:5], poles=2, zeros=1)
    with pytest.raises(MeasureError):
        fit.fit_poles(F, h, poles=0)


# INPUT, OUTPUT AND LIMIT

def input_admittance(f, r_f=550.0, c_in=73e-15, r_b=11.0):
    w = 2 * np.pi * f
    return (1 - core(f)) / r_f + 1j * w * c_in / (1 + 1j * w * c_in * r_b)


def test_input_resistance_capacitance_and_base_resistance_come_back():
    r_f, c_in, r_b = fit.fit_input(F, input_admittance(F), core(F), (1e9, 30e9))
    assert (r_f, c_in, r_b) == pytest.approx((550.0, 73e-15, 11.0), rel=1e-4)


def test_an_input_that_is_not_a_shunt_feedback_input_fails():
    y = input_admittance(F) + 1 / (50 + 1j * 2 * np.pi * F * 1e-9)  # an inductive branch the fit has no term for
    with pytest.raises(MeasureError, match="input fit"):
        fit.fit_input(F, y, core(F), (1e9, 30e9))
    with pytest.raises(MeasureError):
        fit.fit_input(F, input_admittance(F)[:-1], core(F), (1e9, 30e9))


def test_follower_resistance_from_the_loaded_impedance():
    z = 1 / (1 / (2 * 7.0) + 1 / 100)
    assert fit.follower_resistance(np.full(5, z), 100) == pytest.approx(7.0, rel=1e-9)
    with pytest.raises(MeasureError):
        fit.follower_resistance(np.full(5, 120.0), 100)
    with pytest.raises(MeasureError):
        fit.follower_resistance(np.array([np.nan]), 100)


def limited(drive, v_sat=0.35, n=5.0):
    return drive / (1 + (np.abs(drive) / v_sat) ** n) ** (1 / n)


def test_the_output_limit_comes_back():
    drive = np.array([0.018, 0.18, 0.72, 1.8, 2.1])
    assert fit.fit_limit(drive, limited(drive))[:2] == pytest.approx((0.35, 5.0), rel=1e-4)
    assert fit.fit_limit(-drive, limited(-drive))[:2] == pytest.approx((0.35, 5.0), rel=1e-4)
    assert fit.fit_limit(drive, limited(drive))[2] < 1e-6


def test_a_limit_outside_the_data_or_of_the_wrong_sign_fails():
    drive = np.array([0.01, 0.02, 0.05])
    with pytest.raises(MeasureError, match="not compressed"):
        fit.fit_limit(drive, limited(drive))
    drive = np.array([0.018, 0.18, 0.72, 1.8])
    with pytest.raises(MeasureError, match="own sign"):
        fit.fit_limit(drive, -limited(drive))
    with pytest.raises(MeasureError):
        fit.fit_limit(drive, limited(drive)[:-1])
    garbled = np.minimum(drive, 0.35) * np.array([1.0, 1.0, 0.7, 1.0])
    with pytest.raises(MeasureError, match="misses a level"):
        fit.fit_limit(drive, garbled)
    assert fit.fit_limit(drive, garbled, strict=False)[2] > 0.03

