import numpy as np
import pytest

from measure import MeasureError, modes, netlist, stress

T = np.linspace(0, 10e-6, 10001)


def test_supply_power():
    current = np.where(T < 5e-6, 26e-3, 0.2e-3)
    voltage = np.full(T.size, 2.5)
    assert modes.supply_power_mw(T, current, voltage, 6e-6, 8e-6) == pytest.approx(0.5)
    assert modes.supply_power_mw(T, current, voltage, 1e-6, 3e-6) == pytest.approx(65.0)
    with pytest.raises(MeasureError):
        modes.supply_power_mw(T, current, voltage[:-1], 6e-6, 8e-6)


def test_wake_time_skips_the_test_pulse():
    # exponential return to 1.3 V with 100 ns, from 0 at 2 us, and a pulse at 5 us
    y = np.where(T < 2e-6, 0.0, 1.3 * (1 - np.exp(-(T - 2e-6) / 100e-9)))
    y[(T >= 5e-6) & (T < 5.5e-6)] += 0.1
    expected = 100e-9 * np.log(1.3 / 5e-3)
    assert modes.wake_time(T, y, 1.3, 5e-3, 2e-6, [(5e-6, 5.6e-6)]) == pytest.approx(expected, rel=1e-2)
    # without the skip, the pulse is taken for the end of the wake-up
    assert modes.wake_time(T, y, 1.3, 5e-3, 2e-6) == pytest.approx(3.5e-6, rel=1e-2)
    # a falling return is measured the same way
    assert modes.wake_time(T, 2.6 - y, 1.3, 5e-3, 2e-6, [(5e-6, 5.6e-6)]) == pytest.approx(expected, rel=1e-2)


def test_wake_time_failures():
    y = np.where(T < 2e-6, 0.0, 1.3 * (1 - np.exp(-(T - 2e-6) / 100e-9)))
    with pytest.raises(MeasureError):
        modes.wake_time(T, y, 1.4, 5e-3, 2e-6)  # never settles
    with pytest.raises(MeasureError):
        modes.wake_time(T, y, 1.3, 5e-3, 2e-6, [(6e-6, 5e-6)])
    with pytest.raises(MeasureError):
        modes.wake_time(T, y, 1.3, 5e-3, 2e-6, [(1.9e-6, 10e-6)])
    with pytest.raises(MeasureError):
        modes.wake_time(T, y[:-1], 1.3, 5e-3, 2e-6)


def test_level_error():
    assert modes.level_error_pct(0.175, 0.178) == pytest.approx(-1.6854, rel=1e-4)
    assert modes.level_error_pct(0.178, 0.175) == pytest.approx(1.7143, rel=1e-4)
    assert modes.level_error_pct(-0.18, -0.2) == pytest.approx(-10)
    with pytest.raises(MeasureError):
        modes.level_error_pct(0.1, 0)
    with pytest.raises(MeasureError):
        modes.level_error_pct(-0.1, 0.1)


# DRIVEN BASES

LISTING = """\
  1371 : q.xdut.xq1.qnpn13g2 c1 in e1 s1 t xdut.xq1:npn13g2_nx_vbic m=1
  1372 : q.xdut.xq2.qnpn13g2 vdd c1 e2 s2 t xdut.xq2:npn13g2_nx_vbic m=1
"""
# Q1 peaks at 1.9 V at the second sample and Q2 at 1.7 V at the third;
# the driver of Q1 stops after the first two samples
NODES = {
    "c1": np.array([1.5, 2.2, 1.6, 1.5]),
    "in": np.array([0.8, 0.8, 0.8, 0.8]),
    "e1": np.array([0.3, 0.3, 0.3, 0.3]),
    "vdd": np.array([2.5, 2.5, 2.5, 2.5]),
    "e2": np.array([1.2, 1.1, 0.8, 1.2]),
}
DRIVER = {"idrv": np.array([1e-3, -1e-3, 1e-6, 0.0])}


@pytest.mark.parametrize("order", [1, -1])
def test_driven_bases(order):
    npns = netlist.parse_listing(LISTING).npn[::order]
    q1, q2 = "xdut.xq1", "xdut.xq2"
    # Q1 driven while the driver runs: its 1.9 V peak is excused, its 1.3 V later is not
    assert stress.vce_stress_driven(npns, NODES, ["xdut.xq1 idrv"], DRIVER, 26e-6) == (
        (pytest.approx(1.9), q1), (pytest.approx(1.7), q2))
    assert stress.vce_stress_driven(npns, NODES, ["xdut.xq1 idrv", "xdut.xq2 rail"], DRIVER, 26e-6) == (
        (pytest.approx(1.9), q1), (pytest.approx(1.3), q1))
    # a driver that never stops, and one that never starts
    assert stress.vce_stress_driven(npns, NODES, ["base in rail"], DRIVER, 26e-6)[1] == (pytest.approx(1.7), q2)
    assert stress.vce_stress_driven(npns, NODES, ["xdut.xq1 idrv"], DRIVER, 2e-3)[1] == (pytest.approx(1.9), q1)


def test_driven_bases_errors():
    npns = netlist.parse_listing(LISTING).npn
    with pytest.raises(MeasureError):
        stress.vce_stress_driven(npns, NODES, ["xdut.xq1 inone"], DRIVER, 26e-6)
    with pytest.raises(MeasureError):
        stress.vce_stress_driven(npns, NODES, ["idrv"], DRIVER, 26e-6)
    with pytest.raises(MeasureError):
        stress.vce_stress_driven(npns, NODES, ["xdut.xq9 idrv"], DRIVER, 26e-6)
    with pytest.raises(MeasureError):
        stress.vce_stress_driven(npns, NODES, ["xdut.xq1 rail", "xdut.xq2 rail"], DRIVER, 26e-6)
    with pytest.raises(MeasureError):
        stress.vce_stress_driven(npns, NODES, ["xdut.xq1 idrv"], DRIVER, 0)
