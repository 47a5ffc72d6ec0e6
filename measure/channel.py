import numpy as np

from measure import fit, response, step
from measure.errors import MeasureError

REFERENCE_HZ = 100e6
LOAD_OHM = 100  # differential load of the fixture
FIXTURE_IREF_A = 100e-6  # the fixture's reference source at full supply
FIXTURE_RIREF_OHM = 1e6  # and its shunt at IREF

# amplitude: start, as the pulse list of the block deck; each 500 ps wide
PULSES = {5e-6: 1e-9, 50e-6: 4e-9, 100e-6: 7e-9, 200e-6: 10e-9, 300e-6: 13e-9, 500e-6: 16e-9, 1e-3: 19e-9}
FITTED = (5e-6, 50e-6, 200e-6, 500e-6, 1e-3)  # the limits are fitted to these; 100 and 300 uA are compared only
PULSE_WIDTH = 0.5e-9
PLATEAU = 0.15e-9  # the end of each pulse, averaged for its level

# Bands and orders of the block fits. Below 1 GHz the core's gain rises from
# its DC value near 6 to a hump near 100 MHz and falls again, which two gain
# steps carry; it has a right half-plane zero from the collector-base
# feedthrough. The post amplifier's active-feedback stages give two pole
# pairs. Its stage 2 emitter zero lies far above the band unless the
# degeneration is large, so a second zero is fitted only where one is not
# enough. The post amplifier is fitted above the offset loop.
# The gain steps carry the core output only up to the swing that takes the
# output to its limit, which keeps an overload from charging them.
# The fits and limits always give the model; their errors are figures that
# rows hold to the bounds, so that a circuit the model fits badly is
# measured and fails a row rather than stopping the bench.
FIT_BOUNDS = dict(max_error_db=0.2, max_error_deg=3.0)
CORE_FIT = dict(poles=4, zeros=3, band=(1e6, 60e9), **FIT_BOUNDS, strict=False)
POST_FIT = dict(poles=1, pairs=2, band=(300e6, 30e9), **FIT_BOUNDS, strict=False)
POST_ZEROS = (1, 2)
FAR_ZERO_HZ = 1e15
INPUT_BAND = (1e9, 30e9)
ZOUT_BAND = (100e6, 1e9)
CORRECTION_STEP_A = 50e-6  # DC photocurrent of the second operating point


def plateaus(t, v):
    """{amplitude: level of v over the end of that pulse less its level just before it}."""
    return {amplitude: step.window_mean(t, v, start + PULSE_WIDTH - PLATEAU, start + PULSE_WIDTH)
            - step.window_mean(t, v, start - 0.3e-9, start) for amplitude, start in PULSES.items()}


def within(result):
    return result.error_db <= FIT_BOUNDS["max_error_db"] and result.error_deg <= FIT_BOUNDS["max_error_deg"]


def fit_post_amp(f, gain):
    """The first order in POST_ZEROS that fits within the bounds, else the one that misses least."""
    fits = []
    for zeros in POST_ZEROS:
        fits.append(fit.fit_poles(f, gain, zeros=zeros, **POST_FIT))
        if within(fits[-1]):
            return fits[-1]
    return min(fits, key=lambda result: result.error_db)


def correction_range(ia0, ia50, total):
    """DC photocurrent at which the IN side of the steered pair takes its whole tail.

    ia0 and ia50 are the IN side's current at 0 and 50 uA of DC photocurrent, total the
    pair's tail; the IN side's share grows in proportion to the photocurrent.
    """
    slope = (ia50 - ia0) / CORRECTION_STEP_A
    if not (0 <= ia0 < total) or not slope > 0:
        raise MeasureError(f"the correction pair carries {ia0:.4g} of {total:.4g} A on the IN side, "
                           f"rising by {slope:.4g} A/A with photocurrent, so it has no range")
    return float((total - ia0) / slope)


def post_params(post_amp, load, v_sat, n_sat, suffix=""):
    """The model's post amplifier parameters, open-circuit, from its fit and limit into the load."""
    zeros = sorted(post_amp.zeros, key=abs) + [FAR_ZERO_HZ] * (2 - len(post_amp.zeros))
    (f_q1, q_q1), (f_q2, q_q2) = sorted(post_amp.pairs)
    params = {"g0": -post_amp.gain / load, "f_p1": post_amp.poles[0], "f_q1": f_q1, "q_q1": q_q1,
              "f_q2": f_q2, "q_q2": q_q2, "f_pz1": zeros[0], "f_pz2": zeros[1],
              "v_sat": v_sat / load, "n_sat": n_sat}
    return {name + suffix: value for name, value in params.items()}


def fit_low_gain(ac, tran, r_out):
    """The low-gain post amplifier's parameters from block runs with LOWGAIN high, and their figures.

    ac: (f, v_fb, v_out) per ampere into IN; tran: (t, v_fb, v_out) over the pulses;
    r_out: the followers' source resistance from the high-gain fit.
    """
    f, v_fb, v_out = ac
    post_amp = fit_post_amp(f, v_out / v_fb)
    load = LOAD_OHM / (LOAD_OHM + 2 * r_out)
    t, tran_fb, tran_out = tran
    fb_levels, out_levels = plateaus(t, tran_fb), plateaus(t, tran_out)
    v_sat, n_sat, out_error = fit.fit_limit([post_amp.gain * fb_levels[a] for a in FITTED],
                                            [out_levels[a] for a in FITTED], strict=False)
    params = post_params(post_amp, load, v_sat, n_sat, "_lg")
    # the offset loop runs at its own rate in low gain, set as in high gain by the low cut-off
    fl = response.low_cutoff(f, v_out, REFERENCE_HZ)
    params["k_int_lg"] = 2 * np.pi * fl / abs(np.interp(np.log10(REFERENCE_HZ), np.log10(f), v_out))
    figures = {
        "post_gain_lg_db": 20 * np.log10(-post_amp.gain), "out_limit_lg_mv": v_sat * 1e3, "fl_lg_mhz": fl / 1e6,
        "fit_error_lg_db": post_amp.error_db, "fit_error_lg_deg": post_amp.error_deg,
        "out_limit_error_lg_pct": 100 * out_error,
    }
    return params, figures, out_levels


def fit_channel(op, ac, zout, tran, temp_c):
    """The model's parameters from the block runs, and the figures that describe them.

    op: {vin0_v, vcm_v, viref_v, idd_ma, corr_ia0_ua, corr_ia50_ua, corr_it_ua};
    ac: (f, v_in, v_fb, v_out) per ampere into IN; zout: (f, differential impedance
    across the load); tran: (t, v_in, v_fb, v_out) over the pulses.
    """
    f, v_in, v_fb, v_out = ac
    core = fit.fit_poles(f, v_fb / v_in, **CORE_FIT)
    r_f, c_in, r_b = fit.fit_input(f, 1 / v_in, v_fb / v_in, INPUT_BAND)
    post_amp = fit_post_amp(f, v_out / v_fb)

    f_out, z_out = zout
    band = (f_out >= ZOUT_BAND[0]) & (f_out <= ZOUT_BAND[1])
    r_out = fit.follower_resistance(z_out[band], LOAD_OHM)
    load = LOAD_OHM / (LOAD_OHM + 2 * r_out)

    # output and core limits from the pulse levels, the junction from the largest pulse
    t, tran_in, tran_fb, tran_out = tran
    in_levels, fb_levels, out_levels = plateaus(t, tran_in), plateaus(t, tran_fb), plateaus(t, tran_out)
    smallest, largest = FITTED[0], FITTED[-1]
    v_sat, n_sat, out_error = fit.fit_limit([post_amp.gain * fb_levels[a] for a in FITTED],
                                            [out_levels[a] for a in FITTED], strict=False)
    core_slope = fb_levels[smallest] / smallest
    v_core, n_core, core_error = fit.fit_limit([core_slope * a for a in FITTED],
                                               [fb_levels[a] for a in FITTED], strict=False)
    v_t = 8.617333e-5 * (temp_c + 273.15)
    x = in_levels[largest] / v_t
    i_junction = largest - (in_levels[largest] - fb_levels[largest]) / r_f
    i_be = max(i_junction, 0.0) / (np.expm1(x) - x) if x > 0 else 0.0

    zt_ref = abs(np.interp(np.log10(REFERENCE_HZ), np.log10(f), v_out))
    fl = response.low_cutoff(f, v_out, REFERENCE_HZ)
    a_core = abs(core.response(1e9))

    poles = sorted(core.poles)
    zeros = sorted(core.zeros, key=abs)
    (f_q1, _), (f_q2, _) = sorted(post_amp.pairs)
    iref = FIXTURE_IREF_A - op["viref_v"] / FIXTURE_RIREF_OHM
    params = {
        "vin0": op["vin0_v"], "r_f": r_f, "c_in": c_in, "r_b": r_b, "a0": -core.gain,
        "f_s1z": zeros[0], "f_s1p": poles[0], "f_s2z": zeros[1], "f_s2p": poles[1],
        "f_c1": poles[2], "f_c2": poles[3], "f_cz": zeros[2],
        "v_core": v_core, "n_core": n_core, "v_step": v_sat / -post_amp.gain, "i_be": i_be,
        **post_params(post_amp, load, v_sat, n_sat), "r_out": r_out, "vcm": op["vcm_v"],
        "k_int": 2 * np.pi * fl / zt_ref, "i_range": correction_range(op["corr_ia0_ua"] * 1e-6, op["corr_ia50_ua"] * 1e-6, op["corr_it_ua"] * 1e-6),
        "viref": op["viref_v"], "iref0": iref, "idd0": op["idd_ma"] * 1e-3 - FIXTURE_IREF_A,
    }
    figures = {
        "a_core": a_core, "a_core_dc": -core.gain, "r_f_ohm": r_f, "r_in_ohm": r_f / (1 + a_core),
        "c_in_ff": c_in * 1e15, "r_b_ohm": r_b,
        "core_p1_ghz": poles[2] / 1e9, "core_p2_ghz": poles[3] / 1e9, "core_limit_mv": v_core * 1e3,
        "post_gain_db": 20 * np.log10(-post_amp.gain), "post_q1_ghz": f_q1 / 1e9, "post_q2_ghz": f_q2 / 1e9,
        "out_limit_mv": v_sat * 1e3, "r_out_ohm": r_out, "fl_mhz": fl / 1e6,
        "range_ua": params["i_range"] * 1e6, "idd_ma": op["idd_ma"],
        "fit_error_db": max(core.error_db, post_amp.error_db),
        "fit_error_deg": max(core.error_deg, post_amp.error_deg),
        "out_limit_error_pct": 100 * out_error, "core_limit_error_pct": 100 * core_error,
    }
    return params, figures, out_levels
