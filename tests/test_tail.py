import math

import numpy as np
import pytest

from measure import MeasureError, tail

T_OFF = 1.5e-9


def pulse_with_tail(t, base, level, share, tau):
    """A flat pulse from 1 to 1.5 ns, then an exponential tail that starts at share times the level."""
    after = t >= T_OFF
    y = np.where((t >= 1e-9) & ~after, level, 0.0)
    y = y + np.where(after, share * level * np.exp(-np.clip(t - T_OFF, 0, None) / tau), 0.0)
    return base + y


def expected_pct(share, tau, delay=2e-9, width=200e-12):
    start, stop = delay - width / 2, delay + width / 2
    return 100 * share * tau / width * (math.exp(-start / tau) - math.exp(-stop / tau))


@pytest.mark.parametrize("level", [0.18, -0.18])
@pytest.mark.parametrize("share", [0.012, -0.004])
def test_exponential_tail(level, share):
    t = np.linspace(0, 5e-9, 5001)
    y = pulse_with_tail(t, 0.003, level, share, 3e-9)
    result = tail.tail_pct(t, y, 0.003, level, T_OFF, 2e-9, 200e-12)
    assert result == pytest.approx(expected_pct(share, 3e-9), rel=1e-4)
    # 2 ns into a 3 ns decay leaves about half of the starting share
    assert result == pytest.approx(100 * share * math.exp(-2 / 3), rel=0.01)


def test_tail_window_follows_the_delay():
    t = np.linspace(0, 6e-9, 6001)
    y = pulse_with_tail(t, 0, 0.1, 0.02, 1e-9)
    early = tail.tail_pct(t, y, 0, 0.1, T_OFF, 1e-9, 200e-12)
    late = tail.tail_pct(t, y, 0, 0.1, T_OFF, 3e-9, 200e-12)
    assert early == pytest.approx(expected_pct(0.02, 1e-9, delay=1e-9), rel=1e-4)
    assert late == pytest.approx(expected_pct(0.02, 1e-9, delay=3e-9), rel=1e-4)
    assert early > 5 * late


def test_tail_without_pulse_or_window_raises():
    t = np.linspace(0, 5e-9, 5001)
    y = pulse_with_tail(t, 0, 0.1, 0.01, 3e-9)
    with pytest.raises(MeasureError):
        tail.tail_pct(t, y, 0, 0, T_OFF, 2e-9, 200e-12)
    with pytest.raises(MeasureError):
        tail.tail_pct(t, y, 0, 0.1, T_OFF, 4e-9, 200e-12)
    with pytest.raises(MeasureError):
        tail.tail_pct(t, y, 0, 0.1, T_OFF, 50e-12, 200e-12)
    with pytest.raises(MeasureError):
        tail.tail_pct(t, np.where(t > 3e-9, np.nan, y), 0, 0.1, T_OFF, 2e-9, 200e-12)
    with pytest.raises(MeasureError):
        tail.tail_pct(t[:10], y, 0, 0.1, T_OFF, 2e-9, 200e-12)
