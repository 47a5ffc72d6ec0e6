import numpy as np
import pytest

from measure import channel
from measure.errors import MeasureError

F = np.geomspace(1e4, 1e11, 141)
T = np.arange(0, 22e-9, 2e-12)
OP = {"vin0_v": 0.827, "vcm_v": 1.24, "viref_v": 0.9177, "idd_ma": 26.05,
      "corr_ia0_ua": 42.0, "corr_ia50_ua": 68.0, "corr_it_ua": 107.0}
LOADED = 100 / (100 + 2 * 14.0)  # follower resistance 14 ohm into the 100 ohm load


def pair(jf, f0, q):
    return 1 + jf / (q * f0) + (jf / f0) ** 2


def core(f):
    jf = 1j * f
    return (-5.9 * (1 + jf / 14e6) * (1 + jf / 150e6) * (1 - jf / 155e9)
            / ((1 + jf / 20e6) * (1 + jf / 120e6) * (1 + jf / 45e9) * (1 + jf / 85e9)))


def post_amp(f):
    jf = 1j * f
    return -7.5 * (1 - jf / 80e9) / ((1 + jf / 56e9) * pair(jf, 21e9, 0.7) * pair(jf, 37e9, 0.82))


def small_signal(fl=1e6):
    w = 2 * np.pi * F
    y_in = (1 - core(F)) / 548 + 1j * w * 73e-15 / (1 + 1j * w * 73e-15 * 11)
    v_in = 1 / y_in
    v_fb = core(F) * v_in
    v_out = post_amp(F) * v_fb * (1j * F / fl) / (1 + 1j * F / fl)
    return F, v_in, v_fb, v_out


def output_impedance():
    f = np.geomspace(1e8, 3e10, 26)
    return f, np.full(f.size, 1 / (1 / 28.0 + 1 / 100), dtype=complex)


def limit(x, level, n):
    return x / (1 + np.abs(x / level) ** n) ** (1 / n)


def pulses(in_rise_1ma=0.147, core_limit=0.28):
    v_in, v_fb, v_out = (np.zeros(T.size) for _ in range(3))
    for amplitude, start in channel.PULSES.items():
        on = (T >= start) & (T <= start + channel.PULSE_WIDTH)
        fb = limit(-478.0 * amplitude, core_limit, 6.0) if core_limit else -478.0 * amplitude
        v_fb[on] = fb
        v_out[on] = limit(7.5 * -fb, 0.34, 5.0)
        v_in[on] = in_rise_1ma if amplitude == 1e-3 else 76.0 * amplitude
    return T, v_in, v_fb, v_out


def fitted(**changes):
    parts = dict(op=OP, ac=small_signal(), zout=output_impedance(), tran=pulses(), temp_c=27.0)
    parts.update(changes)
    return channel.fit_channel(**parts)


@pytest.fixture(scope="module")
def nominal():
    return fitted()


def test_core_input_and_post_amplifier_come_back(nominal):
    params, figures, _ = nominal
    assert params["a0"] == pytest.approx(5.9, rel=1e-3)
    assert [params[name] for name in ("f_s1z", "f_s1p", "f_s2z", "f_s2p")] == pytest.approx(
        [14e6, 20e6, 150e6, 120e6], rel=1e-2)
    assert (params["f_c1"], params["f_c2"], params["f_cz"]) == pytest.approx((45e9, 85e9, -155e9), rel=1e-2)
    assert (params["r_f"], params["c_in"], params["r_b"]) == pytest.approx((548, 73e-15, 11), rel=1e-3)
    assert params["r_out"] == pytest.approx(14.0, rel=1e-6)
    # the model's post amplifier is open-circuit, so the loaded gain and limit are scaled up
    assert params["g0"] == pytest.approx(7.5 / LOADED, rel=2e-3)
    assert params["v_sat"] == pytest.approx(0.34 / LOADED, rel=2e-2)
    # the gain steps carry the core output up to the swing that takes the output to its limit
    assert params["v_step"] == pytest.approx(0.34 / 7.5, rel=2e-2)
    assert (params["f_q1"], params["q_q1"], params["f_q2"], params["q_q2"]) == pytest.approx(
        (21e9, 0.7, 37e9, 0.82), rel=2e-2)
    assert figures["a_core"] == pytest.approx(abs(core(np.array([1e9]))[0]), rel=1e-3)


def test_limits_junction_and_supply(nominal):
    params, _, _ = nominal
    assert params["v_core"] == pytest.approx(0.28, rel=3e-2)
    # at 1 mA the core output stops near 0.28 V and IN rises 147 mV
    v_t = 8.617333e-5 * 300.15
    x = 0.147 / v_t
    expected = (1e-3 - (0.147 + 0.28) / 548) / (np.expm1(x) - x)
    assert params["i_be"] == pytest.approx(expected, rel=5e-2)
    # 26 uA more on the IN side for 50 uA, and 65 uA left to take
    assert params["i_range"] == pytest.approx(125e-6, rel=1e-9)
    assert params["idd0"] == pytest.approx(26.05e-3 - 100e-6, rel=1e-9)
    assert params["iref0"] == pytest.approx(100e-6 - 0.9177e-6, rel=1e-9)
    assert (params["vin0"], params["vcm"], params["viref"]) == (0.827, 1.24, 0.9177)


def test_integrator_rate_follows_the_low_cut_off(nominal):
    fast, _, _ = fitted(ac=small_signal(fl=2e6))
    assert fast["k_int"] / nominal[0]["k_int"] == pytest.approx(2.0, rel=0.1)


def test_fit_errors_are_figures():
    _, figures, _ = fitted()
    assert figures["fit_error_db"] < 0.01 and figures["fit_error_deg"] < 0.2
    assert figures["out_limit_error_pct"] < 1 and figures["core_limit_error_pct"] < 1
    # a post amplifier of higher order than the fit is measured, not refused
    f, v_in, v_fb, v_out = small_signal()
    jf = 1j * f
    _, worse, _ = fitted(ac=(f, v_in, v_fb, v_out / ((1 + jf / 9e9) * (1 + jf / 12e9))))
    assert worse["fit_error_db"] > 0.2


def test_a_pair_with_no_range_fails():
    for ia0, ia50 in ((42.0, 42.0), (42.0, 30.0), (110.0, 120.0)):
        with pytest.raises(MeasureError, match="no range"):
            fitted(op={**OP, "corr_ia0_ua": ia0, "corr_ia50_ua": ia50})


def test_a_pulse_record_that_stops_early_fails():
    t, v_in, v_fb, v_out = pulses()
    keep = t < 15e-9
    with pytest.raises(MeasureError):
        fitted(tran=(t[keep], v_in[keep], v_fb[keep], v_out[keep]))


# LOW GAIN

def post_amp_low(f):
    jf = 1j * f
    return -1.9 * (1 - jf / 90e9) / ((1 + jf / 60e9) * pair(jf, 24e9, 0.75) * pair(jf, 40e9, 0.8))


def low_gain_runs(fl=1e6):
    f, _, v_fb, _ = small_signal()
    t, _, fb, _ = pulses()
    loop = (1j * f / fl) / (1 + 1j * f / fl)
    return (f, v_fb, post_amp_low(f) * v_fb * loop), (t, fb, limit(1.9 * -fb, 0.34, 5.0))


def test_low_gain_post_amplifier_comes_back():
    params, figures, levels = channel.fit_low_gain(*low_gain_runs(), 14.0)
    assert params["g0_lg"] == pytest.approx(1.9 / LOADED, rel=2e-3)
    assert (params["f_q1_lg"], params["q_q1_lg"], params["f_q2_lg"], params["q_q2_lg"]) == pytest.approx(
        (24e9, 0.75, 40e9, 0.8), rel=2e-2)
    assert params["v_sat_lg"] == pytest.approx(0.34 / LOADED, rel=2e-2)
    assert figures["post_gain_lg_db"] == pytest.approx(20 * np.log10(1.9), abs=0.01)
    assert figures["fit_error_lg_db"] < 0.01 and figures["out_limit_error_lg_pct"] < 1
    assert levels[200e-6] == pytest.approx(limit(-1.9 * limit(-478.0 * 200e-6, 0.28, 6.0), 0.34, 5.0), rel=1e-2)
    assert not any(name in params for name in ("g0", "v_sat", "f_q1"))


def test_low_gain_integrator_rate_follows_its_low_cut_off():
    slow, figures, _ = channel.fit_low_gain(*low_gain_runs(fl=1e6), 14.0)
    fast, _, _ = channel.fit_low_gain(*low_gain_runs(fl=3e6), 14.0)
    # the core's gain steps below 1 GHz move the -3 dB point by a few percent
    assert figures["fl_lg_mhz"] == pytest.approx(1.0, rel=0.1)
    assert fast["k_int_lg"] / slow["k_int_lg"] == pytest.approx(3.0, rel=0.1)


def test_low_gain_follows_the_load():
    # a follower resistance twice as high needs a higher open-circuit gain for the same output
    low, _, _ = channel.fit_low_gain(*low_gain_runs(), 14.0)
    high, _, _ = channel.fit_low_gain(*low_gain_runs(), 28.0)
    assert high["g0_lg"] / low["g0_lg"] == pytest.approx((100 + 56) / (100 + 28), rel=1e-6)


def test_a_low_gain_record_that_stops_early_fails():
    ac, (t, fb, out) = low_gain_runs()
    keep = t < 15e-9
    with pytest.raises(MeasureError):
        channel.fit_low_gain(ac, (t[keep], fb[keep], out[keep]), 14.0)
