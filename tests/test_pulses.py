import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from measure import MeasureError, pulses

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import model_runs  # noqa: E402

T_ON, T_OFF = 1e-9, 1.5e-9
TAU = 30e-12


def single_pulse(t, base, level, undershoot=0.0, loop_tau=10e-9):
    """A first-order pulse from T_ON to T_OFF, then a loop undershoot of the given share of the level."""
    rise = level * (1 - np.exp(-np.clip(t - T_ON, 0, None) / TAU))
    top = level * (1 - math.exp(-(T_OFF - T_ON) / TAU))
    after = t >= T_OFF
    fall = top * np.exp(-np.clip(t - T_OFF, 0, None) / TAU) - undershoot * level * np.exp(-np.clip(t - T_OFF, 0, None) / loop_tau)
    return base + np.where(after, fall, np.where(t >= T_ON, rise, 0.0))


# ONE PULSE

@pytest.mark.parametrize("level", [0.18, -0.18])
def test_level_peak_and_settling_of_a_first_order_pulse(level):
    t = np.linspace(0, 5e-9, 50001)
    base, found, peak, settling = pulses.single(t, single_pulse(t, 0.004, level), T_ON, T_OFF)
    assert base == pytest.approx(0.004, abs=1e-9)
    assert found == pytest.approx(level, rel=1e-5)
    assert peak == pytest.approx(level, rel=1e-5)
    assert settling == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settling_follows_the_loop_undershoot():
    t = np.linspace(0, 60e-9, 600001)
    level, share, loop_tau = 0.2, 0.015, 10e-9
    y = single_pulse(t, 0.0, level, undershoot=share, loop_tau=loop_tau)
    _, _, peak, settling = pulses.single(t, y, T_ON, T_OFF)

    def excess(x):
        return share * level * math.exp(-x / loop_tau) - level * math.exp(-x / TAU) - 0.01 * abs(peak)

    assert settling == pytest.approx(optimize.brentq(excess, 1e-9, 50e-9), rel=1e-4)
    assert settling == pytest.approx(loop_tau * math.log(1.5), rel=0.01)


def test_settling_tolerance_is_a_share_of_the_peak():
    t = np.linspace(0, 5e-9, 50001)
    y = single_pulse(t, 0.0, 0.1)
    assert pulses.single(t, y, T_ON, T_OFF, tolerance=0.1)[3] == pytest.approx(TAU * math.log(10), rel=1e-3)


def test_garbled_pulses_fail():
    t = np.linspace(0, 5e-9, 50001)
    y = single_pulse(t, 0.0, 0.1)
    with pytest.raises(MeasureError):
        pulses.single(t, y, T_OFF, T_ON)  # edges swapped
    with pytest.raises(MeasureError):
        pulses.single(t, np.zeros_like(t), T_ON, T_OFF)
    with pytest.raises(MeasureError):
        pulses.single(t, np.where(t > 3e-9, np.nan, y), T_ON, T_OFF)
    with pytest.raises(MeasureError):
        pulses.single(t[t < 1.4e-9], y[t < 1.4e-9], T_ON, T_OFF)  # run ends inside the pulse
    with pytest.raises(MeasureError):
        pulses.single(t[t < 1.6e-9], y[t < 1.6e-9], T_ON, T_OFF)  # not settled at the end
    with pytest.raises(MeasureError):
        pulses.single(t, y - 3 * np.where(t > 2e-9, 0.1, 0.0), T_ON, T_OFF)  # peak of the other sign


def test_gain_in_dbohm():
    assert pulses.gain_dbohm(0.1, 50e-6) == pytest.approx(66.0206, abs=1e-4)
    assert pulses.gain_dbohm(-0.1, -50e-6) == pytest.approx(66.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        pulses.gain_dbohm(-0.1, 50e-6)
    with pytest.raises(MeasureError):
        pulses.gain_dbohm(0.0, 50e-6)


# PULSE TRAIN

def pulse_train(t, starts, width, bases, levels):
    """Flat pulses of the given levels above the quiet baseline, each after its own baseline.

    The edges fall on whole picoseconds, so that no sample straddles them.
    """
    step_ps = np.rint(t * 1e12)
    y = np.full_like(t, bases[0])
    for index, start in enumerate(np.rint(np.asarray(starts) * 1e12)):
        end = start + round(width * 1e12)
        y = np.where(step_ps >= start - 1000, bases[index], y)
        y = np.where((step_ps > start) & (step_ps <= end), bases[0] + levels[index], y)
    return y


STARTS = np.array([10e-9, 30e-9, 50e-9, 70e-9])
WIDTH = 2e-9


@pytest.mark.parametrize("order", [1, -1])
def test_train_baselines_levels_and_worst_figures(order):
    t = np.arange(80001) * 1e-12
    bases = [0.002] + [0.0017, 0.0008, 0.0015][::order]
    levels = [0.18] + [0.178, 0.171, 0.175][::order]
    y = pulse_train(t, STARTS, WIDTH, bases, levels)

    quiet, found_bases, found_levels, peaks = pulses.train(t, y, STARTS, WIDTH)
    assert peaks == pytest.approx(levels, rel=1e-9)
    assert quiet == pytest.approx(0.002, abs=1e-9)
    assert found_bases == pytest.approx(bases, abs=1e-9)
    assert found_levels == pytest.approx(levels, rel=1e-6)
    assert pulses.baseline_shift(quiet, found_bases) == pytest.approx(-0.0012, abs=1e-9)
    assert pulses.droop_pct(found_levels) == pytest.approx(100 * (1 - 0.171 / 0.18), rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_tilt_of_pulses_that_fall_while_they_last(order):
    t = np.arange(80001) * 1e-12
    tilts = [0.02, 0.05, 0.01, 0.03][::order]
    step_ps = np.arange(80001)
    y = np.zeros_like(t)
    for start, tilt in zip(np.rint(STARTS * 1e12), tilts):
        inside = (step_ps > start) & (step_ps <= start + 2000)
        y = np.where(inside, 0.2 * (1 - tilt * (step_ps - start) / 2000), y)
    _, _, levels, peaks = pulses.train(t, y, STARTS, WIDTH)
    assert peaks == pytest.approx(0.2, rel=1e-3)
    assert pulses.tilt_pct(levels, peaks) == pytest.approx(100 * 0.05 * (1 - 75e-12 / WIDTH), rel=1e-3)
    assert pulses.tilt_pct(-levels, -peaks) == pytest.approx(pulses.tilt_pct(levels, peaks), rel=1e-12)
    with pytest.raises(MeasureError):
        pulses.tilt_pct(levels, peaks[:2])
    with pytest.raises(MeasureError):
        pulses.tilt_pct(levels, -peaks)


@pytest.mark.parametrize("shifts", [(0.0004, -0.0009), (-0.0009, 0.0004), (0.0009, -0.0004)])
def test_baseline_shift_keeps_the_sign_of_the_largest(shifts):
    bases = np.array([0.001, 0.001 + shifts[0], 0.001 + shifts[1]])
    largest = max(shifts, key=abs)
    assert pulses.baseline_shift(0.001, bases) == pytest.approx(largest, abs=1e-12)


def test_droop_of_negative_pulses_and_of_a_rise():
    assert pulses.droop_pct([-0.2, -0.19, -0.195]) == pytest.approx(5.0, rel=1e-9)
    assert pulses.droop_pct([-0.19, -0.195, -0.2]) == pytest.approx(-100 * 0.005 / 0.19, rel=1e-9)
    assert pulses.droop_pct([0.1, 0.12]) == pytest.approx(-20.0, rel=1e-9)


def test_garbled_trains_fail():
    t = np.arange(80001) * 1e-12
    y = pulse_train(t, STARTS, WIDTH, [0.0] * 4, [0.1] * 4)
    with pytest.raises(MeasureError):
        pulses.train(t, y, STARTS[:1], WIDTH)
    with pytest.raises(MeasureError):
        pulses.train(t, y, STARTS[::-1], WIDTH)
    with pytest.raises(MeasureError):
        pulses.train(t, y, [10e-9, 11e-9], WIDTH)  # overlapping
    with pytest.raises(MeasureError):
        pulses.train(t, y, [10e-9, 90e-9], WIDTH)  # past the run
    with pytest.raises(MeasureError):
        pulses.train(t, np.zeros_like(t), STARTS, WIDTH)
    with pytest.raises(MeasureError):
        pulses.droop_pct([0.1])
    with pytest.raises(MeasureError):
        pulses.droop_pct([0.1, -0.05])
    with pytest.raises(MeasureError):
        pulses.droop_pct([0.0, 0.1])


# MODEL DECKS

def write_model_run(folder):
    folder.mkdir()
    (folder / "header.spice").write_text("* tt lbw=0.8n\n.temp 27\n.param vdd=2.5\n.param lbw=0.8n\n")
    (folder / "model_params.sp").write_text(".model colbond_fit colbond_rx r_f=550\n")
    return folder


def test_model_deck_takes_the_run_header_card_and_values(tmp_path):
    run = write_model_run(tmp_path / "model")
    text = model_runs.localize("model_linearity.sp", run, {"ipk": "1e-3"})
    lines = text.splitlines()
    assert lines[1] == f".include {run.absolute() / 'header.spice'}"
    assert f".include {run.absolute() / 'model_params.sp'}" in lines
    assert f".include {(ROOT / 'benches' / 'photodiode.sp').resolve()}" in lines
    assert ".param ipk=1e-3" in lines
    assert not any(line.startswith(".param lbw") for line in lines)


def test_model_deck_without_run_or_with_unknown_value_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_runs.localize("model_linearity.sp", tmp_path, {"ipk": "1e-3"})
    run = write_model_run(tmp_path / "model")
    with pytest.raises(MeasureError):
        model_runs.localize("model_linearity.sp", run, {"iamp": "1e-3"})


@pytest.mark.parametrize("level", [0.2, -0.2])
def test_half_width_of_a_first_order_pulse(level):
    t = np.linspace(0, 5e-9, 50001)
    y = single_pulse(t, 0.01, level)
    # both edges pass half height tau ln 2 after the input's
    assert pulses.half_width(t, y, 0.01, level, 0.0) == pytest.approx(T_OFF - T_ON, rel=1e-4)


def test_half_width_of_a_stretched_pulse():
    t = np.linspace(0, 5e-9, 50001)
    y = np.where((t > 1e-9) & (t < 1.5e-9), 0.3, 0.0) + np.where((t >= 1.5e-9) & (t < 2.2e-9), 0.16, 0.0)
    assert pulses.half_width(t, y, 0.0, 0.3, 0.0) == pytest.approx(1.2e-9, abs=2e-13)
    assert pulses.half_width(t, y, 0.0, 0.34, 0.0) == pytest.approx(0.5e-9, abs=2e-13)


def test_half_width_without_a_pulse_fails():
    t = np.linspace(0, 5e-9, 50001)
    y = single_pulse(t, 0.0, 0.1)
    with pytest.raises(MeasureError):
        pulses.half_width(t, y, 0.0, 0.0, 0.0)
    with pytest.raises(MeasureError):
        pulses.half_width(t, y, 0.0, -0.1, 0.0)
    with pytest.raises(MeasureError):
        pulses.half_width(t, y, 0.0, 0.1, 2e-9)
    with pytest.raises(MeasureError):
        pulses.half_width(t[t < 1.4e-9], y[t < 1.4e-9], 0.0, 0.1, 0.0)


# OVERLOAD

OVERLOAD_ON, OVERLOAD_OFF = 1e-6, 6e-6


def overload(t, base, level, tau, undershoot=0.0, tail_tau=2e-6):
    """A flat overload from OVERLOAD_ON to OVERLOAD_OFF, then a decay of tau and a slow undershoot."""
    after = np.clip(t - OVERLOAD_OFF, 0, None)
    release = level * np.exp(-after / tau) - undershoot * np.exp(-after / tail_tau)
    inside = (t >= OVERLOAD_ON) & (t < OVERLOAD_OFF)
    return base + np.where(t >= OVERLOAD_OFF, release, np.where(inside, level, 0.0))


@pytest.mark.parametrize("level", [0.3, -0.3])
def test_recovery_of_an_exponential_release(level):
    t = np.arange(16001) * 1e-9
    base, found, recovery = pulses.recovery(t, overload(t, 0.002, level, 100e-9), OVERLOAD_ON, OVERLOAD_OFF, 0.01)
    assert base == pytest.approx(0.002, abs=1e-9)
    assert found == pytest.approx(level, rel=1e-9)
    assert recovery == pytest.approx(100e-9 * math.log(30), rel=1e-3)


def test_recovery_waits_for_an_undershoot_past_the_band():
    t = np.arange(16001) * 1e-9
    y = overload(t, 0.0, 0.3, 100e-9, undershoot=0.03)
    recovery = pulses.recovery(t, y, OVERLOAD_ON, OVERLOAD_OFF, 0.01)[2]

    def excess(x):
        return 0.03 * math.exp(-x / 2e-6) - 0.3 * math.exp(-x / 100e-9) - 0.01

    assert recovery == pytest.approx(optimize.brentq(excess, 1e-6, 8e-6), rel=1e-4)
    assert recovery == pytest.approx(2e-6 * math.log(3), rel=0.01)


def test_garbled_overloads_fail():
    t = np.arange(16001) * 1e-9
    y = overload(t, 0.0, 0.3, 100e-9)
    with pytest.raises(MeasureError):
        pulses.recovery(t, y, OVERLOAD_OFF, OVERLOAD_ON, 0.01)  # edges swapped
    with pytest.raises(MeasureError):
        pulses.recovery(t, np.zeros_like(t), OVERLOAD_ON, OVERLOAD_OFF, 0.01)  # output does not move
    with pytest.raises(MeasureError):
        pulses.recovery(t, np.where(t > 7e-6, np.nan, y), OVERLOAD_ON, OVERLOAD_OFF, 0.01)
    with pytest.raises(MeasureError):
        pulses.recovery(t[t < 6.2e-6], y[t < 6.2e-6], OVERLOAD_ON, OVERLOAD_OFF, 0.01)  # not back at the end
    with pytest.raises(MeasureError):
        pulses.recovery(t[t > 0.8e-6], y[t > 0.8e-6], OVERLOAD_ON, OVERLOAD_OFF, 0.01)  # no baseline window
    with pytest.raises(MeasureError):
        pulses.recovery(t, y, OVERLOAD_ON, OVERLOAD_OFF, 0.0)


def write_overload_run(folder, y, t):
    folder.mkdir(parents=True)
    rows = "\n".join(f"{time:.9e} {value:.9e}" for time, value in zip(t, y))
    (folder / "overload_check.txt").write_text(f"time vout\n{rows}\n")
    (folder / "run.log").write_text(f"t_on = {OVERLOAD_ON:g}\nt_off = {OVERLOAD_OFF:g}\n")


def test_overload_record_reads_the_transistor_run(tmp_path):
    import overload as record

    t = np.arange(16001) * 1e-9
    write_overload_run(tmp_path / "tt", overload(t, 0.001, 0.34, 200e-9), t)
    found, _ = record.transistor_run(tmp_path)
    assert found["held_us"] == pytest.approx(5.0, rel=1e-9)
    assert found["baseline_mv"] == pytest.approx(1.0, abs=1e-6)
    assert found["level_mv"] == pytest.approx(340.0, rel=1e-6)
    assert found["recovery_ns"] == pytest.approx(200 * math.log(34), rel=1e-3)


def test_overload_record_without_one_run_or_with_a_garbled_log_fails(tmp_path):
    import overload as record

    t = np.arange(16001) * 1e-9
    with pytest.raises(MeasureError):
        record.transistor_run(tmp_path)
    write_overload_run(tmp_path / "tt", overload(t, 0.0, 0.34, 200e-9), t)
    (tmp_path / "tt" / "run.log").write_text("t_on = 1e-06\nt_off = six\n")
    with pytest.raises(MeasureError):
        record.transistor_run(tmp_path)
    write_overload_run(tmp_path / "ff_cold", overload(t, 0.0, 0.34, 200e-9), t)
    with pytest.raises(MeasureError):
        record.transistor_run(tmp_path)
