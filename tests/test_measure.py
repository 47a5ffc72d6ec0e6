import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, signal

from measure import MeasureError, loop, netlist, response, step, stress, wrdata
from measure.post import read_list

ROOT = Path(__file__).resolve().parents[1]


def analog(b, a, f):
    return signal.freqs(b, a, worN=2 * np.pi * f)[1]


def crossing(function, low, high):
    return optimize.brentq(function, low, high, xtol=1e-12 * high, rtol=1e-14)


def second_order(q, fn):
    wn = 2 * np.pi * fn
    return [wn**2], [1, wn / q, wn**2]


# FREQUENCY RESPONSE

@pytest.mark.parametrize("order", [2, 3])
def test_butterworth_bandwidth(order):
    wc = 2 * np.pi * 5e9
    f = np.logspace(7, 11, 801)
    bw = response.bandwidth(f, analog(*signal.butter(order, wc, analog=True), f), 1e8)
    assert bw == pytest.approx(wc / (2 * np.pi), rel=0.01)
    assert bw == pytest.approx(wc / (2 * np.pi) * (10**0.3 - 1) ** (1 / (2 * order)), rel=1e-3)


def test_bessel_bandwidth():
    wc = 2 * np.pi * 3e9
    b, a = signal.bessel(4, wc, analog=True, norm="mag")
    f = np.logspace(7, 11, 801)
    level = lambda x: 20 * np.log10(abs(analog(b, a, np.array([x]))[0]))
    expected = crossing(lambda x: level(x) - level(1e8) + 3, 1e9, 1e10)
    bw = response.bandwidth(f, analog(b, a, f), 1e8)
    assert bw == pytest.approx(wc / (2 * np.pi), rel=0.01)
    assert bw == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("q", [1.0, 2.0])
def test_peaking_of_second_order(q):
    fn = 4e9
    f = np.logspace(6, 11, 1001)
    peak_db, peak_hz = response.peaking(f, analog(*second_order(q, fn), f), 1e7)
    assert peak_db == pytest.approx(20 * np.log10(q / math.sqrt(1 - 1 / (4 * q**2))), abs=0.01)
    assert peak_hz == pytest.approx(fn * math.sqrt(1 - 1 / (2 * q**2)), rel=0.005)


def test_butterworth_has_no_peaking():
    f = np.logspace(6, 11, 1001)
    h = analog(*signal.butter(2, 2 * np.pi * 4e9, analog=True), f)
    assert response.peaking(f, h, 1e7) == (0.0, 1e7)


def offset_loop_hump(fu, ratio):
    """1/(1 + T) for an integrator crossing unity at fu with an extra pole at ratio fu, and its peak.

    With a = wu p, |S|^2 is largest at w^2 = (a + sqrt(a^2 + 2 a p^2))/2.
    """
    wu, p = 2 * np.pi * fu, 2 * np.pi * fu * ratio
    a = wu * p

    def h(x):
        s = 2j * np.pi * np.asarray(x)
        return s * (s + p) / (s**2 + s * p + a)

    w_peak = math.sqrt((a + math.sqrt(a**2 + 2 * a * p**2)) / 2)
    return h, w_peak / (2 * np.pi)


@pytest.mark.parametrize("ratio", [3.0, 7.0])
def test_peaking_below_reference(ratio):
    h, f_peak = offset_loop_hump(5e6, ratio)
    b, a = second_order(1 / math.sqrt(2), 10e9)
    f = np.logspace(5, 11, 1201)
    expected = 20 * np.log10(abs(h(f_peak)) / abs(h(1e8)))
    assert expected > 0.5
    peak_db, peak_hz = response.peaking(f, h(f) * analog(b, a, f), 1e8)
    assert peak_db == pytest.approx(expected, abs=0.01)
    assert peak_hz == pytest.approx(f_peak, rel=0.005)


@pytest.mark.parametrize("ratio, q", [(3.0, 1.0), (7.0, 2.0)])
def test_peaking_picks_the_higher_side(ratio, q):
    h, f_low = offset_loop_hump(5e6, ratio)
    fn = 6e9
    f_high = fn * math.sqrt(1 - 1 / (2 * q**2))
    f = np.logspace(5, 11, 1201)
    b, a = second_order(q, fn)
    zt = h(f) * analog(b, a, f)

    # the loop term is 1 at f_high and the second-order term 1 at f_low, within 1e-4 dB
    low_db = 20 * np.log10(abs(h(f_low)) / abs(h(1e8)))
    high_db = 20 * np.log10(q / math.sqrt(1 - 1 / (4 * q**2)) / abs(h(1e8)))
    assert abs(low_db - high_db) > 0.3
    peak_db, peak_hz = response.peaking(f, zt, 1e8)
    assert peak_db == pytest.approx(max(low_db, high_db), abs=0.01)
    assert peak_hz == pytest.approx(f_low if low_db > high_db else f_high, rel=0.005)


def test_level_and_low_cutoff():
    fl, fh, gain = 1e5, 1e10, 2000.0

    def h(x):
        s = 2j * np.pi * np.asarray(x)
        return gain * (s / (2 * np.pi * fl)) / (1 + s / (2 * np.pi * fl)) / (1 + s / (2 * np.pi * fh))

    f = np.logspace(3, 11, 1601)
    ref = 20 * np.log10(abs(h(1e8)))
    expected = crossing(lambda x: 20 * np.log10(abs(h(x))) - ref + 3, 1e4, 1e7)
    assert response.level_db(f, h(f), 1e8) == pytest.approx(20 * np.log10(gain), abs=1e-3)
    assert response.low_cutoff(f, h(f), 1e8) == pytest.approx(fl, rel=0.01)
    assert response.low_cutoff(f, h(f), 1e8) == pytest.approx(expected, rel=1e-3)


def test_response_crossing_outside_sweep_raises():
    f = np.logspace(7, 9, 201)
    h = analog(*signal.butter(2, 2 * np.pi * 5e9, analog=True), f)
    with pytest.raises(MeasureError):
        response.bandwidth(f, h, 1e8)
    with pytest.raises(MeasureError):
        response.low_cutoff(f, h, 1e8)
    with pytest.raises(MeasureError):
        response.level_db(f, h, 1e10)


# STEP RESPONSE

def test_overshoot_of_second_order():
    t = np.linspace(0, 30, 6001)
    _, y = signal.step(([1], [1, 1, 1]), T=t)
    assert step.overshoot_pct(t, y, 0, 1, 0, 30) == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), abs=0.05)
    assert step.overshoot_pct(t, 1 - y, 1, 0, 0, 30) == pytest.approx(16.30, abs=0.05)


def test_overshoot_of_third_order_butterworth():
    t = np.linspace(0, 30, 6001)
    _, y = signal.step(signal.butter(3, 1, analog=True), T=t)
    assert step.overshoot_pct(t, y, 0, 1, 0, 30) == pytest.approx(8.15, abs=0.05)
    assert step.overshoot_pct(t, 2 - 3 * y, 2, -1, 0, 30) == pytest.approx(8.15, abs=0.05)


def test_first_order_step():
    tau = 1e-9
    t = np.linspace(0, 10 * tau, 10001)
    y = 1 - np.exp(-t / tau)
    assert step.overshoot_pct(t, y, 0, 1, 0, t[-1]) == 0
    assert step.overshoot_pct(t, -y, 0, -1, 0, t[-1]) == 0
    assert step.settling_time(t, y, 1, 0.01, 0) == pytest.approx(tau * math.log(100), rel=1e-3)
    assert step.settling_time(t + 2e-9, y, 1, 0.01, 2e-9) == pytest.approx(tau * math.log(100), rel=1e-3)
    with pytest.raises(MeasureError):
        step.settling_time(t[:3000], y[:3000], 1, 0.01, 0)


def test_window_mean():
    t = np.linspace(0, 1, 101)
    assert step.window_mean(t, 3 * t, 0.2, 0.6) == pytest.approx(1.2)
    assert step.window_mean(t, np.sin(2 * np.pi * t), 0, 1) == pytest.approx(0, abs=1e-12)
    for window in [(-0.1, 0.5), (0.5, 1.2), (0.5, 0.5), (0.501, 0.509)]:
        with pytest.raises(MeasureError):
            step.window_mean(t, t, *window)


def offset_loop_step(t, t_step, height, tau=None, zeta=None, fn=None):
    """Output after a step of DC input that a first-order (tau) or second-order (zeta, fn) loop removes."""
    x = np.clip(t - t_step, 0, None)
    if tau is not None:
        y = np.exp(-x / tau)
    else:
        sigma, wd = zeta * 2 * np.pi * fn, 2 * np.pi * fn * math.sqrt(1 - zeta**2)
        y = np.exp(-sigma * x) * (np.cos(wd * x) - sigma / wd * np.sin(wd * x))
    return np.where(t > t_step, height * y, 0.0)


@pytest.mark.parametrize("height", [0.02, -0.02])
def test_loop_decay_first_order(height):
    t = np.linspace(0, 1.1e-6, 110001)
    tau, undershoot, step_height = step.loop_decay(t, 1e-3 + offset_loop_step(t, 100e-9, height, tau=30e-9), 100e-9, t[-1])
    assert tau == pytest.approx(30e-9, rel=1e-3)
    assert undershoot == pytest.approx(0, abs=1e-6)
    assert step_height == pytest.approx(height, rel=1e-3)


@pytest.mark.parametrize("zeta", [0.5, 0.7])
def test_loop_decay_second_order(zeta):
    # the first minimum of exp(-sigma t)(cos wd t - sigma/wd sin wd t) is -exp(-2 zeta acos(zeta)/sqrt(1 - zeta^2))
    t = np.linspace(0, 1.6e-6, 160001)
    y = 1e-3 + offset_loop_step(t, 100e-9, -0.02, zeta=zeta, fn=5e6)
    _, undershoot, height = step.loop_decay(t, y, 100e-9, t[-1])
    assert undershoot == pytest.approx(100 * math.exp(-2 * zeta * math.acos(zeta) / math.sqrt(1 - zeta**2)), abs=0.05)
    assert height == pytest.approx(-0.02, rel=1e-3)


def test_loop_decay_without_decay_raises():
    t = np.linspace(0, 1.1e-6, 11001)
    with pytest.raises(MeasureError):
        step.loop_decay(t, np.zeros_like(t), 100e-9, t[-1])
    with pytest.raises(MeasureError):
        step.loop_decay(t, offset_loop_step(t, 100e-9, 0.02, tau=3e-6), 100e-9, t[-1])
    with pytest.raises(MeasureError):
        step.loop_decay(t, offset_loop_step(t, 100e-9, 0.02, tau=30e-9), 100e-9, 2e-6)


# LOOP GAIN

def test_two_pole_phase_margin():
    gain, f1, f2 = 100, 1e6, 1e8
    f = np.logspace(3, 11, 1601)
    T = gain / ((1 + 1j * f / f1) * (1 + 1j * f / f2))
    fc = crossing(lambda x: gain / math.hypot(1, x / f1) / math.hypot(1, x / f2) - 1, 1e6, 1e9)
    margin, frequency = loop.phase_margin(f, T)
    assert margin == pytest.approx(180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2)), abs=0.05)
    assert frequency == pytest.approx(fc, rel=1e-3)
    assert loop.unity_gain_frequency(f, T) == pytest.approx(fc, rel=1e-3)


def three_crossings(phase):
    """|T| falls through 1 at 10 Hz, rises at 100 Hz and falls again at 1 kHz."""
    x = np.linspace(0, 4, 2001)
    db = -40 * (x - 1) * (x - 2) * (x - 3)
    return 10**x, 10 ** (db / 20) * np.exp(1j * np.radians(phase(x)))


def test_worst_margin_at_last_crossing():
    f, T = three_crossings(lambda x: -50 * x)
    crossings = loop.phase_margins(f, T)
    assert [frequency for frequency, _ in crossings] == pytest.approx([10, 1000], rel=1e-4)
    assert [margin for _, margin in crossings] == pytest.approx([130, 30], abs=0.01)
    assert loop.phase_margin(f, T) == pytest.approx((30, 1000), rel=1e-4)
    assert loop.phase_margin(f, T, f_max=100) == pytest.approx((130, 10), rel=1e-4)
    assert loop.unity_gain_frequency(f, T) == pytest.approx(10, rel=1e-4)


def test_worst_margin_at_first_crossing():
    f, T = three_crossings(lambda x: -150 * np.exp(-(((x - 1) / 0.3) ** 2)) - 110 * np.exp(-(((x - 3) / 0.3) ** 2)))
    assert loop.phase_margin(f, T) == pytest.approx((30, 10), rel=1e-3)
    assert loop.phase_margin(f, T, f_min=100) == pytest.approx((70, 1000), rel=1e-3)


def test_loop_without_crossing_or_with_wrong_sign_raises():
    f = np.logspace(3, 9, 601)
    with pytest.raises(MeasureError):
        loop.phase_margin(f, 0.5 / (1 + 1j * f / 1e6))
    with pytest.raises(MeasureError):
        loop.phase_margin(f, -100 / (1 + 1j * f / 1e6))


def ladder_loop(f):
    """Return ratio of the TIA loop with the photodiode ladder C1, L, C2 at its input."""
    c1, inductance, c2, rf, gain = 227e-15, 0.8e-9, 100e-15, 630.0, 9.0
    s = 2j * np.pi * f
    amplifier = gain / ((1 + s / (2 * np.pi * 30e9)) * (1 + s / (2 * np.pi * 150e9)))
    z_in = 1 / (s * c2 + 1 / (s * inductance + 1 / (s * c1)))
    closed_form = amplifier * (1 + s**2 * inductance * c1) / (
        1 + s * rf * (c1 + c2) + s**2 * inductance * c1 + s**3 * rf * inductance * c1 * c2)
    T = amplifier * z_in / (rf + z_in)
    assert np.allclose(T, closed_form, rtol=1e-9)
    return T


def test_ladder_loop_margin():
    # By hand at 28.97 GHz: the ladder term 5.017/(5.017 + j31.50) gives 0.1573 at -80.95 deg and the
    # amplifier 6.357 at -54.92 deg, so |T| = 1 at -135.87 deg. The series L-C1 notch at 11.8 GHz
    # first takes |T| below 1 at 5.63 GHz (83.7 deg), and the parallel resonance at 21.4 GHz lifts it above 1 again.
    f = np.logspace(8, 12, 1601)
    T = ladder_loop(f)
    crossings = loop.phase_margins(f, T)
    assert len(crossings) == 2
    assert crossings[0] == pytest.approx((5.63e9, 83.7), rel=2e-3)
    assert loop.phase_margin(f, T) == pytest.approx((44.1, 28.97e9), rel=2e-3)


@pytest.mark.xfail(strict=True, reason="design review finding R3 estimated 38 deg near 34 GHz; the ladder gives 44.1 deg at 29.0 GHz")
def test_ladder_loop_margin_of_review_estimate():
    f = np.logspace(8, 12, 1601)
    margin, frequency = loop.phase_margin(f, ladder_loop(f))
    assert margin == pytest.approx(38, abs=3)
    assert frequency == pytest.approx(34e9, rel=0.05)


# LISTING AND STRESS

LISTING = """\
     1 : pulse check
  1371 : q.xdut.xtia.xq1.qnpn13g2 xdut.tout in xdut.e1 xdut.xtia.xq1.s1 xdut.xtia.xq1.t xdut.xtia.xq1:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1
  1372 : .model xdut.xtia.xq1:npn13g2_nx_vbic npn level=9 vbe_max=1.6 vbc_max=5.1 vce_max=1.6 tnom=27
  1373 : r.xdut.xtia.xq1.rsub xdut.xtia.xq1.s1 0 r=   5.000000000000000e+02
  1371 : q.xdut.xtia.xq2.qnpn13g2 vdd xdut.tout xdut.e2 xdut.xtia.xq2.s1 xdut.xtia.xq2.t xdut.xtia.xq2:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1
   820 : n.xdut.xtia.msink.nsg13_hv_nmos xdut.e2 vbn 0 0 xdut.xtia.msink:sg13g2_hv_nmos_psp w=    1.0e-05     l=    1.0e-06
   821 : n.xdut.xbias.mref.nsg13_hv_nmos xdut.ref vbn 0 0 xdut.xbias.mref:sg13g2_hv_nmos_psp w=    1.0e-05     l=    1.0e-06
   945 : n.xdut.xbias.mp.nsg13_hv_pmos 0 xdut.ref vdd vdd xdut.xbias.mp:sg13g2_hv_pmos_psp w=    1.0e-05     l=    1.0e-06
  1857 : r.xdut.xtia.r1 vdd xdut.tout 1k
"""


def test_parse_listing():
    devices = netlist.parse_listing(LISTING)
    assert devices.npn == (netlist.Npn("xdut.xtia.xq1", "xdut.tout", "in", "xdut.e1", "xdut.xtia.xq1.s1"),
                           netlist.Npn("xdut.xtia.xq2", "vdd", "xdut.tout", "xdut.e2", "xdut.xtia.xq2.s1"))
    assert [(device.path, device.drain, device.gate, device.source, device.kind) for device in devices.mos] == [
        ("xdut.xtia.msink", "xdut.e2", "vbn", "0", "nmos"),
        ("xdut.xbias.mref", "xdut.ref", "vbn", "0", "nmos"),
        ("xdut.xbias.mp", "0", "xdut.ref", "vdd", "pmos")]
    assert netlist.parse_listing(LISTING + LISTING) == devices
    with pytest.raises(MeasureError):
        netlist.parse_listing(LISTING + LISTING.replace("xdut.tout in", "xdut.tout in2"))


NODES = {
    "xdut.tout": np.array([1.9, 2.1, 1.9, 1.9]),
    "v(in)": np.array([0.8, 0.8, 0.8, 0.8]),
    "xdut.e1": np.array([0.3, 0.3, 0.3, 0.3]),
    "vdd": np.array([2.5, 2.5, 2.5, 2.5]),
    "xdut.e2": np.array([0.6, 0.6, 0.45, 0.6]),
    "xdut.ref": np.array([0.8, 0.9, 0.8, 0.8]),
    "vbn": np.array([0.9, 0.9, 0.9, 0.9]),
}


@pytest.mark.parametrize("order", [1, -1])
def test_vce_stress(order):
    devices = netlist.parse_listing(LISTING)
    npns = devices.npn[::order]
    q1, q2 = "xdut.xtia.xq1", "xdut.xtia.xq2"
    assert stress.vce_stress(npns, NODES) == ((pytest.approx(2.05), q2), (pytest.approx(2.05), q2))
    assert stress.vce_stress(npns, NODES, [q2]) == ((pytest.approx(2.05), q2), (pytest.approx(1.8), q1))
    swapped = NODES | {"xdut.e1": NODES["xdut.e1"] - 0.5}
    assert stress.vce_stress(npns, swapped, [q1]) == ((pytest.approx(2.3), q1), (pytest.approx(2.05), q2))


@pytest.mark.parametrize("order", [1, -1])
def test_vce_stress_by_base_net(order):
    npns = netlist.parse_listing(LISTING).npn[::order]
    q1, q2 = "xdut.xtia.xq1", "xdut.xtia.xq2"
    assert stress.vce_stress(npns, NODES, ["base xdut.tout"]) == ((pytest.approx(2.05), q2), (pytest.approx(1.8), q1))
    assert stress.vce_stress(npns, NODES, ["base in"]) == ((pytest.approx(2.05), q2), (pytest.approx(2.05), q2))
    with pytest.raises(MeasureError):
        stress.vce_stress(npns, NODES, ["base xdut.e1"])
    with pytest.raises(MeasureError):
        stress.vce_stress(npns, NODES, ["base in", "base xdut.tout"])
    with pytest.raises(MeasureError):
        stress.vce_stress(npns, NODES, ["bases in"])


# The TIA pair's npn13G2 as the pulse deck lists them on the extracted pair
# (typical corner, 0.8 nH); extraction renames the parallel halves x7 to x16.
EXTRACTED_LISTING = """\
  1471 : q.xdut.xch.xtia.x10.qnpn13g2 xdut.xch.vtia xdut.xch.tout xdut.xch.xtia.m_e2 xdut.xch.xtia.x10.s1 xdut.xch.xtia.x10.t xdut.xch.xtia.x10:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1
  1471 : q.xdut.xch.xtia.x11.qnpn13g2 xdut.xch.xtia.d_c1 xdut.din 0 xdut.xch.xtia.x11.s1 xdut.xch.xtia.x11.t xdut.xch.xtia.x11:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1
  1471 : q.xdut.xch.xtia.x12.qnpn13g2 xdut.xch.xtia.d_c1 xdut.din 0 xdut.xch.xtia.x12.s1 xdut.xch.xtia.x12.t xdut.xch.xtia.x12:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1
  1471 : q.xdut.xch.xtia.x15.qnpn13g2 xdut.xch.xtia.m_c1 in 0 xdut.xch.xtia.x15.s1 xdut.xch.xtia.x15.t xdut.xch.xtia.x15:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1
  1471 : q.xdut.xch.xtia.x16.qnpn13g2 xdut.xch.xtia.m_c1 in 0 xdut.xch.xtia.x16.s1 xdut.xch.xtia.x16.t xdut.xch.xtia.x16:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1
  1471 : q.xdut.xch.xtia.x7.qnpn13g2 xdut.xch.vtia xdut.xch.tref xdut.xch.xtia.d_e2 xdut.xch.xtia.x7.s1 xdut.xch.xtia.x7.t xdut.xch.xtia.x7:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1
  1471 : q.xdut.xch.xtia.x8.qnpn13g2 xdut.xch.vtia xdut.xch.tref xdut.xch.xtia.d_e2 xdut.xch.xtia.x8.s1 xdut.xch.xtia.x8.t xdut.xch.xtia.x8:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1
  1471 : q.xdut.xch.xtia.x9.qnpn13g2 xdut.xch.vtia xdut.xch.tout xdut.xch.xtia.m_e2 xdut.xch.xtia.x9.s1 xdut.xch.xtia.x9.t xdut.xch.xtia.x9:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1
  1471 : q.xdut.xch.xtia.xd1c.qnpn13g2 xdut.xch.tref xdut.xch.vcas xdut.xch.xtia.d_c1 xdut.xch.xtia.xd1c.s1 xdut.xch.xtia.xd1c.t xdut.xch.xtia.xd1c:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1
  1471 : q.xdut.xch.xtia.xq1c.qnpn13g2 xdut.xch.tout xdut.xch.vcas xdut.xch.xtia.m_c1 xdut.xch.xtia.xq1c.s1 xdut.xch.xtia.xq1c.t xdut.xch.xtia.xq1c:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1
"""


def test_extracted_tia_pair_classified_by_base_net():
    npns = netlist.parse_listing(EXTRACTED_LISTING).npn
    bases = [entry for entry in read_list(ROOT / "benches" / "npn_lowz.txt") if entry.startswith("base ")]
    low = stress.low_impedance_paths(npns, bases)
    assert len(npns) == 10
    assert low == {npn.path for npn in npns} - {"xdut.xch.xtia.xq1c", "xdut.xch.xtia.xd1c"}
    assert {npn.base for npn in npns if npn.path in low} == {"in", "xdut.din", "xdut.xch.tout", "xdut.xch.tref"}


@pytest.mark.parametrize("order", [1, -1])
def test_sink_vds(order):
    mos = netlist.parse_listing(LISTING).mos[::order]
    assert stress.vds_min(mos, NODES) == (pytest.approx(0.45), "xdut.xtia.msink")
    assert stress.vds_min(mos, NODES, ["xdut.xbias.mref"]) == (pytest.approx(0.8), "xdut.xbias.mref")
    lowered = NODES | {"xdut.ref": NODES["xdut.ref"] - 0.5}
    assert stress.vds_min(mos, lowered) == (pytest.approx(0.3), "xdut.xbias.mref")


@pytest.mark.parametrize("order", [1, -1])
def test_sink_vds_between_nets(order):
    # an extracted finger with drain and source exchanged is read the same way
    swapped = LISTING.replace("msink.nsg13_hv_nmos xdut.e2 vbn 0 0", "msink.nsg13_hv_nmos 0 vbn xdut.e2 0")
    for text in (LISTING, swapped):
        mos = netlist.parse_listing(text).mos[::order]
        assert stress.vds_min(mos, NODES, ["between xdut.e2 0"]) == (pytest.approx(0.45), "xdut.xtia.msink")
        assert stress.vds_min(mos, NODES, ["between xdut.ref 0", "between xdut.e2 0"]) == (
            pytest.approx(0.45), "xdut.xtia.msink")
        assert stress.vds_min(mos, NODES, ["between xdut.ref 0"]) == (pytest.approx(0.8), "xdut.xbias.mref")


def test_stress_errors():
    devices = netlist.parse_listing(LISTING)
    with pytest.raises(MeasureError):
        stress.vce_stress(devices.npn, NODES, ["xdut.xtia.xq9"])
    with pytest.raises(MeasureError):
        stress.vce_stress(devices.npn, NODES, ["xdut.xtia.xq1", "xdut.xtia.xq2"])
    with pytest.raises(MeasureError):
        stress.vce_stress(devices.npn, {name: value for name, value in NODES.items() if name != "xdut.e2"})
    with pytest.raises(MeasureError):
        stress.vds_min(devices.mos, NODES, ["xdut.xbias.mp"])
    with pytest.raises(MeasureError):
        stress.vds_min(devices.mos, NODES, ["between xdut.e2 vdd"])
    with pytest.raises(MeasureError):
        stress.vds_min(devices.mos, NODES, ["between xdut.e2"])


# WRDATA FILES

GOOD = """\
 frequency       zt              zt              v(a)            frequency       frequency
 1.00000000e+08  9.83262827e+01 -1.29789712e+01  9.84078320e+01  1.00000000e+08  0.00000000e+00
 3.16227766e+08  8.54086188e+01 -3.57782242e+01  8.61195027e+01  3.16227766e+08  0.00000000e+00
"""


def test_read_good_file(tmp_path):
    (tmp_path / "ac.txt").write_text(GOOD)
    f, vectors = wrdata.read(tmp_path / "ac.txt", ["zt", "v(a)"], scale="frequency")
    assert f == pytest.approx([1e8, 3.16227766e8])
    assert sorted(vectors) == ["v(a)", "zt"]
    assert vectors["zt"] == pytest.approx([98.3262827 - 12.9789712j, 85.4086188 - 35.7782242j])
    assert vectors["v(a)"].dtype.kind == "f"
    assert vectors["v(a)"] == pytest.approx([98.4078320, 86.1195027])


@pytest.mark.parametrize("text", [
    "",
    " frequency zt zt\n",
    GOOD.replace("8.54086188e+01", "8.54O86188e+01"),
    GOOD.replace(" 8.61195027e+01", ""),
    GOOD.replace("9.84078320e+01", "nan"),
    GOOD.replace("3.16227766e+08", "1.00000000e+08"),
    GOOD.replace("v(a)  ", "zt    "),
    GOOD.replace(" 3.16227766e+08  0.00000000e+00", " 3.16227766e+08  1.00000000e+00"),
])
def test_read_bad_file(tmp_path, text):
    (tmp_path / "ac.txt").write_text(text)
    with pytest.raises(MeasureError):
        wrdata.read(tmp_path / "ac.txt")


def test_read_missing_file_or_vector(tmp_path):
    with pytest.raises(MeasureError):
        wrdata.read(tmp_path / "ac.txt")
    (tmp_path / "ac.txt").write_text(GOOD)
    with pytest.raises(MeasureError):
        wrdata.read(tmp_path / "ac.txt", ["vdiff"])
    with pytest.raises(MeasureError):
        wrdata.read(tmp_path / "ac.txt", scale="time")


# POST SCRIPTS

def write_table(path, names, columns):
    header = "".join(f" {name:<15}" for name in names)
    rows = ["".join(f" {value: .8e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join([header, *rows]) + "\n")


def write_complex(path, f, vectors):
    names, columns = ["frequency"], [f]
    for name, value in vectors.items():
        names += [name, name]
        columns += [value.real, value.imag]
    write_table(path, names, columns)


@pytest.fixture
def project(tmp_path):
    """A copy of the package and post scripts, so the low-impedance list can be the test's own."""
    root = tmp_path / "root"
    shutil.copytree(ROOT / "measure", root / "measure", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "benches" / "post", root / "benches" / "post", ignore=shutil.ignore_patterns("__pycache__"))
    (root / "benches" / "npn_lowz.txt").write_text("# driven from the TIA output\nxdut.xtia.xq2  # follower\n")
    (root / "benches" / "sinks.txt").write_text("xdut.xtia.msink\nxdut.xbias.mref  # reference\n")
    (tmp_path / "run").mkdir()
    return root, tmp_path / "run"


def post(root, folder, script):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, f"benches/post/{script}"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done, figures


def test_post_ac(project):
    root, folder = project
    f = np.logspace(3, 11, 1601)
    b, a = second_order(1.0, 8e9)
    zt = 2000 * analog(b, a, f) * (1j * f / 1e5) / (1 + 1j * f / 1e5)
    write_complex(folder / "ac.txt", f, {"zt": zt})
    done, figures = post(root, folder, "ac.py")
    assert done.returncode == 0, done.stderr
    assert figures["zt_dbohm"] == pytest.approx(66.02, abs=0.01)
    assert figures["bw_ghz"] == pytest.approx(8 * math.sqrt((1 + math.sqrt(4 * 10**0.3 - 3)) / 2), rel=1e-3)
    assert figures["peak_db"] == pytest.approx(1.249, abs=0.01)
    assert figures["peak_ghz"] == pytest.approx(8 / math.sqrt(2), rel=0.005)
    assert figures["fl_mhz"] == pytest.approx(0.1, rel=0.01)


def test_post_ac_low_hump(project):
    root, folder = project
    h, f_peak = offset_loop_hump(5e6, 3.0)
    f = np.logspace(4, 11, 1401)
    write_complex(folder / "ac.txt", f, {"zt": 2000 * h(f) * analog(*second_order(1 / math.sqrt(2), 10e9), f)})
    done, figures = post(root, folder, "ac.py")
    assert done.returncode == 0, done.stderr
    assert figures["peak_db"] == pytest.approx(20 * np.log10(abs(h(f_peak)) / abs(h(1e8))), abs=0.01)
    assert figures["peak_ghz"] == pytest.approx(f_peak / 1e9, rel=0.005)


def step_response(t):
    """Unit step of a second-order system with zeta = 0.5 at 20 GHz, zero before t = 0."""
    zeta, wn = 0.5, 2 * np.pi * 20e9
    wd = wn * math.sqrt(1 - zeta**2)
    y = 1 - np.exp(-zeta * wn * t) / math.sqrt(1 - zeta**2) * np.sin(wd * t + math.acos(zeta))
    return np.where(t > 0, y, 0.0)


def test_post_pulse(project):
    root, folder = project
    t = np.linspace(0, 5e-9, 10001)
    times = {"t_on50": 1.01e-9, "t_off50": 1.51e-9, "t_on5": 4.01e-9, "t_off5": 4.51e-9}
    shelf = 0.0015 * ((t > 3.3e-9) & (t < 3.7e-9))  # 1.5% of the 50 uA level, only around 2 ns after its fall
    vdiff = (0.005 + 0.100 * (step_response(t - times["t_on50"]) - step_response(t - times["t_off50"]))
             + 0.009 * (step_response(t - times["t_on5"]) - step_response(t - times["t_off5"])) + shelf)
    write_table(folder / "pulse.txt", ["time", "vdiff"], [t, vdiff])

    bump = np.exp(-(((t - 2e-9) / 50e-12) ** 2))
    nodes = {"xdut.tout": 1.9 + 0.2 * bump, "in": 0.8 + 0 * t, "xdut.e1": 0.3 + 0 * t, "vdd": 2.5 + 0 * t,
             "xdut.e2": 0.6 - 0.15 * bump, "xdut.ref": 0.8 + 0 * t, "vbn": 0.9 + 0 * t}
    write_table(folder / "nodes.txt", ["time", *nodes, "time", "vdd#branch"], [t, *nodes.values(), t, -0.01 + 0 * t])
    echoes = "".join(f'{name} = {value}\n' for name, value in times.items())
    (folder / "run.log").write_text("Circuit: pulse check\n" + LISTING + "Doing analysis at TEMP = 27\n" + echoes)

    done, figures = post(root, folder, "pulse.py")
    assert done.returncode == 0, done.stderr
    assert figures["level_mv"] == pytest.approx(100, abs=0.01)
    assert figures["overshoot_pct"] == pytest.approx(16.30, abs=0.05)
    assert figures["tail_pct"] == pytest.approx(1.5, abs=0.01)
    assert figures["level5_mv"] == pytest.approx(9, abs=0.01)
    assert figures["gain_ratio_db"] == pytest.approx(20 * math.log10(10 / 9), abs=0.01)
    assert figures["vce_max_v"] == pytest.approx(2.05, abs=1e-3)
    assert figures["vce_highz_max_v"] == pytest.approx(1.8, abs=1e-3)
    assert figures["sink_vds_min_v"] == pytest.approx(0.45, abs=1e-3)
    assert "# vce_highz_max_v at xdut.xtia.xq1" in done.stdout

    (root / "benches" / "sinks.txt").write_text("xdut.xbias.mref\n")
    assert post(root, folder, "pulse.py")[1]["sink_vds_min_v"] == pytest.approx(0.8, abs=1e-3)
    (root / "benches" / "sinks.txt").write_text("xdut.xtia.msink\nxdut.xtia.mgone\n")
    assert post(root, folder, "pulse.py")[0].returncode != 0

    (root / "benches" / "sinks.txt").write_text("xdut.xtia.msink\n")
    (root / "benches" / "npn_lowz.txt").write_text("xdut.xtia.xq7\n")
    assert post(root, folder, "pulse.py")[0].returncode != 0


def test_post_pulse_tail_overlaps_small_pulse(project):
    root, folder = project
    t = np.linspace(0, 4.5e-9, 9001)
    times = {"t_on50": 1.01e-9, "t_off50": 1.51e-9, "t_on5": 3.01e-9, "t_off5": 3.51e-9}
    vdiff = 0.1 * (step_response(t - times["t_on50"]) - step_response(t - times["t_off50"]))
    write_table(folder / "pulse.txt", ["time", "vdiff"], [t, vdiff + 0.01 * (step_response(t - times["t_on5"]))])
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in times.items()))
    done, figures = post(root, folder, "pulse.py")
    assert done.returncode != 0 and not figures
    assert "tail window" in done.stderr


def test_modulus_margin_known_answer():
    # the least |1 + T| of a two-pole loop, against a brute-force search on a dense grid
    f = np.logspace(6, 11, 5001)
    T = 0.5 / (1 + 1j * f / 1e9) ** 2
    margin, frequency = loop.modulus_margin(f, T)
    dense = np.logspace(6, 11, 500001)
    exact = np.abs(1 + 0.5 / (1 + 1j * dense / 1e9) ** 2)
    assert margin == pytest.approx(exact.min(), abs=1e-4)
    assert frequency == pytest.approx(dense[exact.argmin()], rel=0.01)
    # a unity crossing with 45 degrees of phase margin lies 2 sin(22.5 deg) from -1
    assert loop.modulus_margin([1e9, 2e9], np.array([0.1, np.exp(-1j * np.radians(135))]))[0] == pytest.approx(
        2 * math.sin(math.radians(22.5)), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_post_local_loop_picks_the_worst(project, order):
    root, folder = project
    f = np.logspace(8, 11, 601)
    loops = {"t_stage1": 0.3 / (1 + 1j * f / 3e10) ** 2, "t_stage2": 0.7 / (1 + 1j * f / 1e10) ** 3}
    write_complex(folder / "loop.txt", f, dict(list(loops.items())[::order]))
    done, figures = post(root, folder, "local_loop.py")
    assert done.returncode == 0, done.stderr
    weak, strong = (np.abs(1 + value).min() for value in loops.values())
    assert strong < weak
    assert figures["modulus_margin"] == pytest.approx(strong, abs=2e-3)
    assert figures["modulus_t_stage1"] == pytest.approx(weak, abs=2e-3)
    assert figures["gain_max_t_stage2_db"] == pytest.approx(20 * math.log10(0.7), abs=0.01)
    assert "# modulus_margin from t_stage2" in done.stdout


def test_post_loop(project):
    root, folder = project
    f = np.logspace(7, 11, 801)
    loops = {"t_main": 100 / ((1 + 1j * f / 1e7) * (1 + 1j * f / 3e9)),
             "t_dummy": 100 / ((1 + 1j * f / 1e7) * (1 + 1j * f / 1e9))}
    write_complex(folder / "loop.txt", f, loops)
    done, figures = post(root, folder, "loop.py")
    assert done.returncode == 0, done.stderr

    def expected(f2):
        fc = crossing(lambda x: 100 / math.hypot(1, x / 1e7) / math.hypot(1, x / f2) - 1, 1e8, 1e10)
        return fc, 180 - math.degrees(math.atan(fc / 1e7) + math.atan(fc / f2))

    main_fc, main_pm = expected(3e9)
    dummy_fc, dummy_pm = expected(1e9)
    assert figures["pm_t_main_deg"] == pytest.approx(main_pm, abs=0.05)
    assert figures["pm_t_dummy_deg"] == pytest.approx(dummy_pm, abs=0.05)
    assert figures["pm_deg"] == pytest.approx(dummy_pm, abs=0.05)
    assert figures["pm_freq_hz"] == pytest.approx(dummy_fc, rel=1e-3)
    assert figures["ugf_mhz"] == pytest.approx(main_fc / 1e6, rel=1e-3)


def test_post_offset(project):
    root, folder = project
    t = np.linspace(0, 3e-6, 6001)
    # settled at -3 mV by 1 us, then +2 mV after LOWGAIN rises and -1 mV after it falls
    vdiff = np.select([t < 1.01e-6, t < 2.01e-6], [-0.003 + 0.05 * np.exp(-t / 20e-9), 0.002], -0.001)
    write_table(folder / "offset.txt", ["time", "vdiff", "vint", "vgm"],
                [t, vdiff, 1.2 + 0.1 * np.exp(-t / 50e-9), 1e-3 * t / 1e-6])
    times = "t_settled = 1e-6\nt_lowgain_up = 1e-6\nt_lowgain_down = 2e-6\n"
    (folder / "run.log").write_text("ia_ua = 30\nit_ua = 100\n" + times)
    done, figures = post(root, folder, "offset.py")
    assert done.returncode == 0, done.stderr
    assert figures == pytest.approx({"offset_mv": 3, "vint_v": 1.2, "vgm_mv": 0.95, "range_share_pct": 40,
                                     "lowgain_offset_mv": 2, "highgain_offset_mv": 1}, abs=1e-4)
    # the reads come 1 us after each change, so a log with the changes swapped misses the run's end
    (folder / "run.log").write_text("ia_ua = 30\nit_ua = 100\nt_settled = 1e-6\nt_lowgain_up = 2.5e-6\nt_lowgain_down = 2e-6\n")
    assert post(root, folder, "offset.py")[0].returncode != 0
    (folder / "run.log").write_text("ia_ua = 30\nit_ua = 100\n")
    assert post(root, folder, "offset.py")[0].returncode != 0


def test_post_offset_run_that_ends_before_the_lowgain_reads(project):
    root, folder = project
    t = np.linspace(0, 1e-6, 2001)
    write_table(folder / "offset.txt", ["time", "vdiff", "vint", "vgm"],
                [t, -0.003 + 0.05 * np.exp(-t / 20e-9), 1.2 + 0.1 * np.exp(-t / 50e-9), 1e-3 * t / 1e-6])
    (folder / "run.log").write_text("ia_ua = 30\nit_ua = 100\nt_settled = 1e-6\nt_lowgain_up = 1e-6\nt_lowgain_down = 2e-6\n")
    done, figures = post(root, folder, "offset.py")
    assert done.returncode == 0, done.stderr
    assert figures == pytest.approx({"offset_mv": 3, "vint_v": 1.2, "vgm_mv": 0.95, "range_share_pct": 40}, abs=1e-4)
    assert "before the reads after the LOWGAIN changes" in done.stdout


def test_post_startup(project):
    root, folder = project
    t = np.unique(np.round(np.r_[np.linspace(0, 30e-6, 30001), np.linspace(28.99e-6, 29.01e-6, 2001)], 15))
    vsup = 2.5 * np.clip(t / 10e-6, 0, 1)
    # from VDD at 95% (9.5 us) the current enters its 1% band after 0.5 us ln 50 and the output after 1 us
    idd = 0.02 * (1 + 0.5 * np.exp(-np.clip(t - 9.5e-6, 0, None) / 0.5e-6))
    idd = np.where(t < 9.5e-6, 0.03 * t / 9.5e-6, idd)
    pulse = 0.1 * ((t > 29.00006e-6) & (t < 29.00056e-6))  # 50 ps behind the input
    vdiff = 0.002 + 0.05 * (t < 10.5e-6) + pulse
    write_table(folder / "startup.txt", ["time", "idd", "vsup", "vdiff"], [t, idd, vsup, vdiff])
    (folder / "run.log").write_text("t_on50 = 2.900001e-05\nt_off50 = 2.900051e-05\n")
    done, figures = post(root, folder, "startup.py")
    assert done.returncode == 0, done.stderr
    assert figures["settle_us"] == pytest.approx(0.5 * np.log(50), abs=0.005)
    assert figures["power_mw"] == pytest.approx(50, rel=1e-3)
    assert figures["idd_ma"] == pytest.approx(20, rel=1e-3)
    assert figures["level_mv"] == pytest.approx(100, rel=1e-3)


def test_post_startup_dead_channel(project):
    root, folder = project
    t = np.unique(np.round(np.r_[np.linspace(0, 30e-6, 3001), np.linspace(28.99e-6, 29.01e-6, 2001)], 15))
    write_table(folder / "startup.txt", ["time", "idd", "vsup", "vdiff"],
                [t, 1e-6 * np.ones_like(t), 2.5 * np.clip(t / 10e-6, 0, 1), np.zeros_like(t)])
    (folder / "run.log").write_text("t_on50 = 2.900001e-05\nt_off50 = 2.900051e-05\n")
    done, figures = post(root, folder, "startup.py")
    assert done.returncode == 0, done.stderr
    assert figures["settle_us"] == 0 and figures["level_mv"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("zeta", [None, 0.5])
def test_post_dc_loop_step(project, zeta):
    root, folder = project
    t = np.linspace(0, 1.1e-6, 11001)
    if zeta is None:
        vdiff = offset_loop_step(t, 100e-9, 0.017, tau=1 / (2 * np.pi * 5e6))
    else:
        vdiff = offset_loop_step(t, 100e-9, 0.017, zeta=zeta, fn=5e6)
    write_table(folder / "step.txt", ["time", "vdiff", "vint"], [t, 2e-4 + vdiff, 1.3 + 0 * t])
    (folder / "run.log").write_text("Circuit: offset loop step\nt_step = 1e-07\n")
    done, figures = post(root, folder, "dc_loop_step.py")
    assert done.returncode == 0, done.stderr
    assert figures["step_mv"] == pytest.approx(17, rel=0.01)
    assert figures["drift_pct"] == pytest.approx(0, abs=0.01)
    if zeta is None:
        assert figures["fl_mhz"] == pytest.approx(5, rel=0.01)
        assert figures["undershoot_pct"] == pytest.approx(0, abs=1e-6)
    else:
        assert figures["undershoot_pct"] == pytest.approx(29.84, rel=0.02)


def test_post_dc_loop_step_garbled(project):
    root, folder = project
    t = np.linspace(0, 1.1e-6, 2201)
    write_table(folder / "step.txt", ["time", "vdiff"], [t, offset_loop_step(t, 100e-9, 0.017, tau=30e-9)])
    assert post(root, folder, "dc_loop_step.py")[0].returncode != 0
    (folder / "run.log").write_text("t_step = 1e-07\n")
    assert post(root, folder, "dc_loop_step.py")[0].returncode == 0
    (folder / "step.txt").write_text((folder / "step.txt").read_text().replace("e-09", "e-O9", 1))
    assert post(root, folder, "dc_loop_step.py")[0].returncode != 0
    write_table(folder / "step.txt", ["time", "vdiff"], [t, 0 * t])
    assert post(root, folder, "dc_loop_step.py")[0].returncode != 0
    (folder / "run.log").write_text("t_step = 1e-09\n")
    write_table(folder / "step.txt", ["time", "vdiff"], [t, offset_loop_step(t, 1e-9, 0.017, tau=30e-9)])
    assert post(root, folder, "dc_loop_step.py")[0].returncode != 0


@pytest.mark.parametrize("script", ["ac.py", "pulse.py", "loop.py", "local_loop.py", "offset.py", "startup.py", "dc_loop_step.py"])
def test_post_missing_file(project, script):
    root, folder = project
    done, figures = post(root, folder, script)
    assert done.returncode != 0 and not figures
    assert "no such file" in done.stderr


def test_post_without_signoff_dir(project):
    done, figures = post(project[0], None, "ac.py")
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


def hold_record(folder, settles=True):
    """HOLD high 5-15 us and 16-18 us, a return at 16.5 us and one with HOLD low at 19 us."""
    t = np.unique(np.round(np.r_[np.linspace(4e-6, 19.5e-6, 15501), np.linspace(16.49e-6, 16.52e-6, 30001),
                                 np.linspace(18.99e-6, 19.02e-6, 30001)], 13))
    vhold = 2.5 * (((t > 5e-6) & (t < 15e-6)) | ((t > 16e-6) & (t < 18e-6)))
    vdiff = 0.001 * ((t > 5e-6) & (t < 15e-6))  # 1 mV while held
    for start in (16.5e-6, 19e-6):
        after = t - start - 0.5e-9
        # 20 mV left at the end of the return, decaying with 1 ns, so it is within 3.56 mV after ln(20/3.56) ns
        vdiff = vdiff + np.where(after >= 0, 0.02 * np.exp(-np.clip(after, 0, None) / 1e-9), 0.0)
    if not settles:
        vdiff = vdiff + 0.01 * ((t > 16.6e-6) & (t < 18e-6))
    write_table(folder / "hold.txt", ["time", "vdiff", "vint", "vhold"], [t, vdiff, np.full(t.size, 1.3), vhold])
    (folder / "run.log").write_text("t_return_hold = 1.650001e-05\nt_return_run = 1.900001e-05\n")


def test_post_hold(project):
    root, folder = project
    hold_record(folder)
    done, figures = post(root, folder, "hold.py")
    assert done.returncode == 0, done.stderr
    assert figures["shift_mv"] == pytest.approx(1.0, rel=1e-3)
    # from the pulse's end as the log gives it, 10 ps after the decay starts
    expected_ns = np.log(0.02 / (0.02 * 0.178)) - 0.01
    assert figures["recovery_hold_ns"] == pytest.approx(expected_ns, abs=0.02)
    assert figures["recovery_run_ns"] == pytest.approx(expected_ns, abs=0.02)


def test_post_hold_without_a_recovery_still_gives_the_shift(project):
    root, folder = project
    hold_record(folder, settles=False)
    done, figures = post(root, folder, "hold.py")
    assert done.returncode == 0, done.stderr
    assert "recovery_hold_ns" not in figures and figures["shift_mv"] == pytest.approx(1.0, rel=1e-3)
    assert "# no recovery_hold_ns" in done.stdout
