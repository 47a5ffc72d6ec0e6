import math

import numpy as np
import pytest

from measure import MeasureError, recovery

T_ON, T_OFF = 1e-9, 1.5e-9
T = np.linspace(0, 12e-9, 12001)


def pulse(tau, level=0.34, base=0.002, edge=10e-12):
    """Fast rise, then a fall of time constant tau from the pulse's end."""
    rise = 1 - np.exp(-np.clip(T - T_ON, 0, None) / edge)
    top = 1 - math.exp(-(T_OFF - T_ON) / edge)
    fall = top * np.exp(-np.clip(T - T_OFF, 0, None) / tau)
    return base + level * np.where(T >= T_OFF, fall, np.where(T >= T_ON, rise, 0.0))


def test_a_first_order_fall_settles_at_its_known_time():
    for level in (0.34, -0.34):
        assert recovery.settling(T, pulse(0.4e-9, level), T_ON, T_OFF) == pytest.approx(0.4e-9 * math.log(50), rel=1e-3)
    assert recovery.settling(T, pulse(0.4e-9), T_ON, T_OFF, share=0.01) == pytest.approx(0.4e-9 * math.log(100), rel=1e-3)


def test_a_model_twice_as_slow_gives_twice_the_time():
    fast = recovery.settling(T, pulse(0.3e-9), T_ON, T_OFF)
    slow = recovery.settling(T, pulse(0.6e-9), T_ON, T_OFF)
    assert recovery.settling_ratio(slow, fast) == pytest.approx(2.0, rel=1e-3)
    assert recovery.settling_ratio(fast, slow) == pytest.approx(0.5, rel=1e-3)


def test_a_run_too_short_to_show_the_settling_fails():
    y = pulse(0.4e-9)
    keep = T < T_OFF + 0.4e-9 * math.log(50) + 3e-9
    with pytest.raises(MeasureError, match="ends"):
        recovery.settling(T[keep], y[keep], T_ON, T_OFF)
    keep = T < T_OFF + 1e-9
    with pytest.raises(MeasureError):
        recovery.settling(T[keep], y[keep], T_ON, T_OFF)


def test_missing_or_garbled_inputs_fail():
    y = pulse(0.4e-9)
    broken = y.copy()
    broken[5000] = np.nan
    with pytest.raises(MeasureError):
        recovery.settling(T, broken, T_ON, T_OFF)
    with pytest.raises(MeasureError):
        recovery.settling(T, y[:-1], T_ON, T_OFF)
    with pytest.raises(MeasureError):
        recovery.settling(T, np.full(T.size, 0.002), T_ON, T_OFF)
    for model_s, transistor_s in ((1e-9, 0.0), (1e-9, math.nan), (-1e-9, 1e-9)):
        with pytest.raises(MeasureError):
            recovery.settling_ratio(model_s, transistor_s)
