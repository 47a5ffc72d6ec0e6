import math

import numpy as np
import pytest

from measure import MeasureError, hold

VDD = 2.5


def pin(t, windows, edge=1e-9):
    """A pin at VDD inside each (rise, fall) window, with linear edges that start at the given times."""
    v = np.zeros_like(t)
    for rise, fall in windows:
        v = v + VDD * (np.clip((t - rise) / edge, 0, 1) - np.clip((t - fall) / edge, 0, 1))
    return v


# PIN WINDOWS

def test_windows_at_half_height_of_each_edge():
    edges = np.array([5e-6, 15e-6, 16e-6, 18e-6])
    t = np.unique(np.r_[np.linspace(0, 20e-6, 2001), edges, edges + 1e-9])
    found = hold.pin_windows(t, pin(t, [(5e-6, 15e-6), (16e-6, 18e-6)]), VDD / 2)
    assert np.ravel(found) == pytest.approx(edges + 0.5e-9, abs=1e-15)


def test_inverted_pin_fails():
    t = np.linspace(0, 20e-6, 20001)
    with pytest.raises(MeasureError, match="start and end below"):
        hold.pin_windows(t, VDD - pin(t, [(5e-6, 15e-6)]), VDD / 2)


def test_pin_left_high_fails():
    t = np.linspace(0, 20e-6, 20001)
    with pytest.raises(MeasureError, match="start and end below"):
        hold.pin_windows(t, pin(t, [(5e-6, 25e-6)]), VDD / 2)


def test_pin_without_windows_gives_none():
    t = np.linspace(0, 20e-6, 2001)
    assert hold.pin_windows(t, np.zeros_like(t), VDD / 2) == []


# LARGEST DEVIATION

@pytest.mark.parametrize("sign", [1, -1])
def test_largest_deviation_keeps_its_sign_in_either_order(sign):
    t = np.linspace(0, 1e-6, 10001)
    bumps = 3e-3 * np.exp(-(((t - 0.3e-6) / 20e-9) ** 2)) - 2e-3 * np.exp(-(((t - 0.6e-6) / 20e-9) ** 2))
    y = 0.01 + sign * bumps
    assert hold.largest_deviation(t, y, 0.01, 0, 1e-6) == pytest.approx(sign * 3e-3, rel=1e-6)
    assert hold.largest_deviation(t, y, 0.01, 0.5e-6, 1e-6) == pytest.approx(-sign * 2e-3, rel=1e-6)


def test_largest_deviation_is_taken_from_the_baseline():
    t = np.linspace(0, 1e-6, 1001)
    y = np.full_like(t, 5e-3)
    assert hold.largest_deviation(t, y, 4e-3, 0, 1e-6) == pytest.approx(1e-3)
    assert hold.largest_deviation(t, y, 6e-3, 0, 1e-6) == pytest.approx(-1e-3)


def test_largest_deviation_interpolates_the_window_ends():
    t = np.array([0.0, 1e-6, 2e-6])
    y = np.array([0.0, 0.0, 2e-3])
    assert hold.largest_deviation(t, y, 0, 0, 1.5e-6) == pytest.approx(1e-3)


def test_deviation_window_outside_the_run_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="not inside the run"):
        hold.largest_deviation(t, np.zeros_like(t), 0, 0.5e-6, 1.5e-6)
    with pytest.raises(MeasureError, match="empty"):
        hold.largest_deviation(t, np.zeros_like(t), 0, 0.6e-6, 0.5e-6)


# RECOVERY

@pytest.mark.parametrize("height", [20e-3, -20e-3])
def test_recovery_of_an_exponential(height):
    t = np.linspace(0, 100e-9, 100001)
    tau, band = 5e-9, 3.56e-3
    y = 0.002 + height * np.exp(-np.clip(t - 10e-9, 0, None) / tau)
    assert hold.recovery_time(t, y, 0.002, band, 10e-9, 100e-9) == pytest.approx(tau * math.log(20e-3 / band), rel=1e-4)


def test_recovery_waits_for_a_late_bump():
    t = np.linspace(0, 100e-9, 100001)
    y = np.where(t < 20e-9, 10e-3, 0.0) + 4e-3 * np.exp(-(((t - 40e-9) / 5e-9) ** 2))
    late = 40e-9 + 5e-9 * math.sqrt(math.log(4 / 3.56))
    assert hold.recovery_time(t, y, 0, 3.56e-3, 10e-9, 100e-9) == pytest.approx(late - 10e-9, rel=1e-3)


def test_recovery_ignores_what_follows_the_window():
    t = np.linspace(0, 100e-9, 10001)
    y = np.where(t > 80e-9, 10e-3, 0.0)
    assert hold.recovery_time(t, y, 0, 3.56e-3, 10e-9, 70e-9) == 0


def test_no_recovery_in_the_window_fails():
    t = np.linspace(0, 100e-9, 10001)
    with pytest.raises(MeasureError, match="not within"):
        hold.recovery_time(t, np.full_like(t, 10e-3), 0, 3.56e-3, 10e-9, 70e-9)


# BASELINES

def test_baselines_before_each_start():
    t = np.linspace(0, 5e-6, 50001)
    y = 1e-3 * np.floor(t / 1e-6)
    found = hold.baselines(t, y, [1.5e-6, 2.5e-6, 4.5e-6], 50e-9, 10e-9)
    assert found == pytest.approx([1e-3, 2e-3, 4e-3])


def test_baseline_before_the_run_fails():
    t = np.linspace(0, 5e-6, 501)
    with pytest.raises(MeasureError):
        hold.baselines(t, np.zeros_like(t), [20e-9], 50e-9, 10e-9)
    with pytest.raises(MeasureError, match="not a window"):
        hold.baselines(t, np.zeros_like(t), [1e-6], 0, 10e-9)


def test_garbled_waveforms_fail():
    t = np.linspace(0, 1e-6, 101)
    y = np.zeros_like(t)
    y[40] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        hold.largest_deviation(t, y, 0, 0, 1e-6)
    with pytest.raises(MeasureError, match="matching"):
        hold.recovery_time(t, np.zeros(50), 0, 1e-3, 0, 1e-6)
    with pytest.raises(MeasureError, match="increasing"):
        hold.pin_windows(t[::-1], np.zeros_like(t), 1.25)
