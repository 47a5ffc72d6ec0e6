import numpy as np
import skrf

from measure.errors import MeasureError, paired

DROP_DB = 3.0
FLAT_DB = 1e-6  # a rise this small is rounding, so a flat response reads exactly zero


def network(f, h):
    """The response h(f) as a one-port skrf.Network, after checking the sweep."""
    f, h = paired(f, h, "response", complex)
    if f[0] <= 0:
        raise MeasureError("the frequencies must be positive")
    if np.any(h == 0):
        raise MeasureError("the response is exactly zero at some frequency, so its level in dB is undefined")
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=h)


def level_db(f, h, f_ref):
    """20 log10 |h| at f_ref, interpolated in log f."""
    logf, db = _curve(f, h)
    return float(np.interp(_log_reference(logf, f_ref), logf, db))


def bandwidth(f, h, f_ref):
    """The first frequency above f_ref where |h| is 3 dB below its level at f_ref."""
    logf, db = _curve(f, h)
    x_ref = _log_reference(logf, f_ref)
    ref = np.interp(x_ref, logf, db)
    above = logf > x_ref
    return _first_drop(np.r_[x_ref, logf[above]], np.r_[ref, db[above]], ref - DROP_DB, f"above {f_ref:.4g} Hz")


def low_cutoff(f, h, f_ref):
    """The highest frequency below f_ref where |h| is 3 dB below its level at f_ref."""
    logf, db = _curve(f, h)
    x_ref = _log_reference(logf, f_ref)
    ref = np.interp(x_ref, logf, db)
    below = logf < x_ref
    return _first_drop(np.r_[x_ref, logf[below][::-1]], np.r_[ref, db[below][::-1]], ref - DROP_DB, f"below {f_ref:.4g} Hz")


def peaking(f, h, f_ref):
    """(dB of the highest level above the f_ref level, below or above f_ref, its frequency); (0, f_ref) if none."""
    logf, db = _curve(f, h)
    x_ref = _log_reference(logf, f_ref)
    ref = np.interp(x_ref, logf, db)
    k = int(np.argmax(db))
    if db[k] <= ref + FLAT_DB:
        return 0.0, float(f_ref)
    x_peak, y_peak = logf[k], db[k]

    # The sampled maximum sits up to half a step off the true peak, so fit a parabola in log f.
    if 0 < k < len(logf) - 1:
        a, b, c = np.polyfit(logf[k - 1:k + 2] - logf[k], db[k - 1:k + 2], 2)
        if a < 0:
            offset = float(np.clip(-b / (2 * a), logf[k - 1] - logf[k], logf[k + 1] - logf[k]))
            x_peak, y_peak = logf[k] + offset, max(y_peak, c + b * offset + a * offset**2)
    return float(y_peak - ref), float(10**x_peak)


def _curve(f, h):
    response = network(f, h)
    return np.log10(response.f), response.s_db[:, 0, 0]


def _log_reference(logf, f_ref):
    if not f_ref > 0:
        raise MeasureError(f"the reference frequency {f_ref} is not positive")
    x_ref = np.log10(f_ref)
    if not logf[0] <= x_ref <= logf[-1]:
        raise MeasureError(f"the reference {f_ref:.4g} Hz lies outside the sweep {10**logf[0]:.4g} to {10**logf[-1]:.4g} Hz")
    return x_ref


def _first_drop(xs, ys, target, side):
    low = np.nonzero(ys < target)[0]
    if not low.size:
        raise MeasureError(f"the response never falls {DROP_DB:g} dB below its reference level {side} inside the sweep")
    k = low[0]
    share = (target - ys[k - 1]) / (ys[k] - ys[k - 1])
    return float(10 ** (xs[k - 1] + share * (xs[k] - xs[k - 1])))
