import dataclasses

import numpy as np
from scipy import optimize

from measure.errors import MeasureError, paired


@dataclasses.dataclass(frozen=True)
class PoleFit:
    """h(f) = gain (1 + jf/z)... / ((1 + jf/p)... (1 + jf/(Q f0) - (f/f0)^2)...).

    Poles, zeros and f0 are in Hz; pairs holds (f0, Q); a negative zero lies in the right half-plane.
    """
    gain: float
    poles: tuple
    pairs: tuple
    zeros: tuple
    error_db: float = 0.0  # largest magnitude error over the band
    error_deg: float = 0.0  # largest phase error over the band

    def response(self, f):
        jf = 1j * np.asarray(f, dtype=float)
        h = np.full(jf.shape, self.gain, dtype=complex)
        for zero in self.zeros:
            h *= 1 + jf / zero
        for pole in self.poles:
            h /= 1 + jf / pole
        for f0, q in self.pairs:
            h /= 1 + jf / (q * f0) + (jf / f0) ** 2
        return h


def fit_poles(f, h, poles=0, pairs=0, zeros=0, band=None, max_error_db=0.2, max_error_deg=3.0, strict=True):
    """Fit real poles, pole pairs and real zeros to the response h(f) within band = (low, high) Hz.

    The fit minimises log-magnitude and phase errors together. It fails when the
    data are unfit for it and, if strict, when its largest error exceeds either
    bound, so a response of higher order than asked for is refused, not
    approximated. Otherwise the best fit comes back with its errors.
    """
    f, h = paired(f, h, "response", complex)
    if np.any(h == 0):
        raise MeasureError("the response is exactly zero at some frequency")
    if min(poles, pairs, zeros) < 0 or poles + pairs < 1:
        raise MeasureError(f"a fit needs a pole or a pair, and no negative counts, not {poles}, {pairs} and {zeros}")
    low, high = band if band else (f[0], f[-1])
    if not (f[0] <= low < high <= f[-1]):
        raise MeasureError(f"the band {low:.4g} to {high:.4g} Hz lies outside the sweep {f[0]:.4g} to {f[-1]:.4g} Hz")
    inside = (f >= low) & (f <= high)
    f, h = f[inside], h[inside]
    count = 1 + poles + 2 * pairs + zeros
    if f.size < 2 * count:
        raise MeasureError(f"{f.size} points in the band are too few for {count} parameters")

    # Normalised frequency, so that the basis functions and the
    # parameters stay near unity over the band
    scale = np.sqrt(low * high)
    s = 1j * f / scale

    # x: log gain, log poles, (log f0, log Q) of each pair, and each zero as scale/zero,
    # so that a zero far away sits near 0 rather than near infinity.
    def unpack(x, sign):
        pole_hz = tuple(scale * np.exp(x[1:1 + poles]))
        pair = x[1 + poles:1 + poles + 2 * pairs].reshape(-1, 2)
        pair_hz = tuple((scale * np.exp(a), np.exp(b)) for a, b in pair)
        zero_hz = tuple(scale / r if r else np.inf for r in x[1 + poles + 2 * pairs:])
        return PoleFit(sign * np.exp(x[0]), pole_hz, pair_hz, zero_hz)

    def residual(x, sign):
        model = np.full(f.shape, sign * np.exp(x[0]), dtype=complex)
        for r in x[1 + poles + 2 * pairs:]:
            model *= 1 + s * r
        for a in x[1:1 + poles]:
            model /= 1 + s / np.exp(a)
        for a, b in x[1 + poles:1 + poles + 2 * pairs].reshape(-1, 2):
            model /= 1 + s / (np.exp(a) * np.exp(b)) + (s / np.exp(a)) ** 2
        ratio = model / h
        return np.r_[np.log(np.abs(ratio)), np.angle(ratio)]

    # Starts from vector fits of the data. The response can hold a pole-zero
    # doublet that the orders asked for have no room for, such as a cut-off
    # below the band, which then takes a pole of the fit. A fit of one order
    # more gives the doublet a pole and zero of its own, so each of its real
    # poles left out in turn gives a further start. Every start is polished
    # and the least cost wins.
    candidates = []
    for extra in (0, 1):
        try:
            found = _vector_fit(s, h, poles + 2 * pairs + extra, zeros + extra, VECTOR_FIT_ITERATIONS)
        except (MeasureError, np.linalg.LinAlgError):
            continue
        candidates += [np.delete(found, index) for index in np.flatnonzero(found.imag == 0)] if extra else [found]

    best, sign = None, 1.0
    for candidate in candidates:
        singles, pair_poles = _sort_poles(candidate, poles, pairs)
        try:
            gain, roots = _numerator(s, h, np.r_[singles, np.ravel(pair_poles)], zeros)
        except (MeasureError, np.linalg.LinAlgError):
            continue
        f0 = [np.sqrt(a * b).real for a, b in pair_poles]
        q = [w / -(a + b).real for w, (a, b) in zip(f0, pair_poles)]
        start = np.r_[np.log(abs(gain)), np.log(-singles), np.ravel(np.log([f0, q]).T), -1 / roots]
        candidate_sign = 1.0 if gain >= 0 else -1.0

        # A start far from the data can overflow on its way. Its cost is then not finite, so it loses.
        try:
            with np.errstate(over="ignore", divide="ignore", invalid="ignore"):
                result = optimize.least_squares(residual, start, args=(candidate_sign,), method="lm",
                                                max_nfev=300 * len(start))
        except (ValueError, FloatingPointError):
            continue
        if np.all(np.isfinite(result.fun)) and (best is None or result.cost < best.cost):
            best, sign = result, candidate_sign
    if best is None:
        raise MeasureError("the pole fit did not converge from any start")

    fit = unpack(best.x, sign)
    ratio = fit.response(f) / h
    error_db = float(np.max(np.abs(20 * np.log10(np.abs(ratio)))))
    error_deg = float(np.max(np.abs(np.degrees(np.angle(ratio)))))
    if strict and (error_db > max_error_db or error_deg > max_error_deg):
        raise MeasureError(
            f"{poles} poles, {pairs} pairs and {zeros} zeros miss the response by up to {error_db:.3g} dB and "
            f"{error_deg:.3g} deg between {low:.4g} and {high:.4g} Hz (allowed {max_error_db:g} dB, {max_error_deg:g} deg)")
    return dataclasses.replace(fit, poles=tuple(sorted(fit.poles)), error_db=error_db, error_deg=error_deg)


VECTOR_FIT_ITERATIONS = 30


def _vector_fit(s, h, order, zeros, iterations):
    """Poles of a rational fit to h(s), relocated a fixed number of times (relaxed vector fitting).

    The poles start as lightly damped pairs spread over the band. Each pass
    solves the linear problem sigma h = numerator over the present poles and
    moves the poles to the zeros of sigma. The numerator has the order of the
    zeros asked for, and sigma's constant is free but for its mean over the
    band, which keeps the passes from settling on a poor set of poles. Errors
    are weighted by 1/|h|, as in the log fit that follows.
    """
    weight = 1 / np.abs(h)
    spread = np.geomspace(np.abs(s[0]), np.abs(s[-1]), order // 2 + 2)[1:-1]
    poles = np.r_[[-np.abs(s[0]) * 2] * (order % 2), np.ravel([(-b / 100 + 1j * b, -b / 100 - 1j * b) for b in spread])]
    count = s.size
    for _ in range(iterations):
        basis, a_matrix, b_vector = _partial_fractions(s, poles)
        denominator = np.prod(s[:, None] - poles, axis=1)
        numerator = s[:, None] ** np.arange(zeros + 1) / denominator[:, None]
        columns = np.column_stack([numerator, -h[:, None] * basis, -h]) * weight[:, None]
        mean = np.r_[np.zeros(zeros + 1), np.sum(basis.real, axis=0), count] * np.linalg.norm(h * weight) / count
        system = np.vstack([columns.real, columns.imag, mean])
        target = np.r_[np.zeros(2 * count), mean[-1]]
        norms = np.linalg.norm(system, axis=0)
        solution, *_ = np.linalg.lstsq(system / norms, target, rcond=None)
        solution /= norms
        sigma, constant = solution[zeros + 1:-1], solution[-1]
        if not abs(constant) > 1e-8:
            raise MeasureError("the vector fit of the response lost its weighting function")
        poles = np.linalg.eigvals(a_matrix - np.outer(b_vector, sigma / constant))
        if not np.all(np.isfinite(poles)):
            raise MeasureError("the vector fit of the response did not converge")
        # unstable poles are mirrored into the left half-plane
        poles = _conjugate_pairs(np.where(poles.real > 0, -poles.conj(), poles))
    return poles


def _conjugate_pairs(poles, tolerance=1e-9):
    """Poles as exact reals and conjugate pairs, the pairs in (p, p*) order with Im p > 0."""
    real = np.sort(poles[np.abs(poles.imag) <= tolerance * np.abs(poles)].real)
    upper = poles[poles.imag > tolerance * np.abs(poles)]
    upper = upper[np.argsort(np.abs(upper))]
    return np.r_[real, np.ravel([(p, p.conjugate()) for p in upper])]


def _partial_fractions(s, poles):
    """Real basis 1/(s - a) of each real pole and the pair sum and difference of each complex one,
    with the state matrix and input vector whose eigenvalues relocate them."""
    order = poles.size
    basis = np.zeros((s.size, order), dtype=complex)
    a_matrix = np.zeros((order, order))
    b_vector = np.zeros(order)
    index = 0
    while index < order:
        a = poles[index]
        if a.imag == 0:
            basis[:, index] = 1 / (s - a.real)
            a_matrix[index, index] = a.real
            b_vector[index] = 1
            index += 1
        else:
            basis[:, index] = 1 / (s - a) + 1 / (s - a.conjugate())
            basis[:, index + 1] = 1j / (s - a) - 1j / (s - a.conjugate())
            a_matrix[index:index + 2, index:index + 2] = [[a.real, a.imag], [-a.imag, a.real]]
            b_vector[index] = 2
            index += 2
    return basis, a_matrix, b_vector


def _sort_poles(found, poles, pairs):
    """(real poles, list of pole pairs) in the counts asked for.

    Complex pairs of lowest Q become two real poles at their magnitude when
    there are more than pairs; the real poles nearest each other in
    frequency form pairs when there are fewer.
    """
    real = list(found[found.imag == 0].real)
    upper = [p for p in found if p.imag > 0]
    upper.sort(key=lambda p: -p.real / abs(p))
    while len(upper) > pairs:
        magnitude = abs(upper.pop())
        real += [-magnitude, -magnitude]
    grouped = [(p, p.conjugate()) for p in upper]
    real.sort()
    while len(grouped) < pairs:
        logs = np.log(-np.array(real))
        nearest = int(np.argmin(np.abs(np.diff(logs))))
        grouped.append((complex(real[nearest]), complex(real[nearest + 1])))
        del real[nearest:nearest + 2]
    real = np.minimum(np.array(real, dtype=float), -1e-12)
    return real, grouped


def _numerator(s, h, poles, zeros):
    """(gain, roots in s) of the numerator of the given order that best fits h over the fixed poles."""
    denominator = np.ones_like(s)
    for a in poles:
        denominator *= 1 - s / a
    columns = s[:, None] ** np.arange(zeros + 1) / (denominator * h)[:, None]
    system = np.vstack([columns.real, columns.imag])
    norms = np.linalg.norm(system, axis=0)
    coefficients, *_ = np.linalg.lstsq(system / norms, np.r_[np.ones(s.size), np.zeros(s.size)], rcond=None)
    coefficients = (coefficients / norms).real
    if not coefficients[0] or not np.all(np.isfinite(coefficients)):
        raise MeasureError("the response has no gain at DC that a fit can start from")
    roots = np.roots(coefficients[::-1]) if zeros else np.zeros(0)
    # A complex pair of zeros starts as a double real zero of its magnitude
    roots = np.where(roots.imag != 0, np.sign(roots.real) * np.abs(roots), roots.real).astype(float)
    roots = np.r_[roots, np.full(zeros - roots.size, np.inf)]
    return float(coefficients[0]), roots


def fit_input(f, y_in, h, band, max_error=0.02):
    """(R_F, C_IN, r_b) of a shunt-feedback input within band.

    y_in = (1 - h)/R_F + j w C_IN/(1 + j w C_IN r_b), where h is the gain from the input
    to the feedback-resistor return and r_b the base resistance in series with C_IN.
    The fit fails when it misses y_in by more than max_error of its magnitude anywhere
    in the band.
    """
    f, y_in = paired(f, y_in, "input admittance", complex)
    f, h = paired(f, h, "core gain", complex)
    inside = (f >= band[0]) & (f <= band[1])
    if inside.sum() < 4:
        raise MeasureError(f"fewer than four points between {band[0]:.4g} and {band[1]:.4g} Hz")
    w, y_in, h = 2 * np.pi * f[inside], y_in[inside], h[inside]

    def admittance(x):
        conductance, capacitance, r_b = x[0] * 1e-3, x[1] * 1e-15, x[2]
        return conductance * (1 - h) + 1j * w * capacitance / (1 + 1j * w * capacitance * r_b)

    def residual(x):
        miss = (admittance(x) - y_in) / np.abs(y_in)
        return np.r_[miss.real, miss.imag]

    # start from the lossless capacitor, which is a linear fit
    columns = np.column_stack([1 - h, 1j * w])
    system = np.vstack([columns.real, columns.imag])
    (conductance, capacitance), *_ = np.linalg.lstsq(system, np.r_[y_in.real, y_in.imag], rcond=None)
    result = optimize.least_squares(residual, [conductance * 1e3, capacitance * 1e15, 0.0], method="lm")
    r_f, c_in, r_b = 1e3 / result.x[0], result.x[1] * 1e-15, result.x[2]
    if not (r_f > 0 and c_in > 0 and r_b >= 0):
        raise MeasureError(f"the input fit gives R_F = {r_f:.4g} ohm, C_IN = {c_in:.4g} F and r_b = {r_b:.4g} ohm")
    error = float(np.max(np.abs(admittance(result.x) - y_in) / np.abs(y_in)))
    if error > max_error:
        raise MeasureError(f"the input fit misses the admittance by {100 * error:.3g}% (allowed {100 * max_error:g}%)")
    return float(r_f), float(c_in), float(r_b)


def follower_resistance(z_diff, load_ohm):
    """Source resistance of each output follower from the differential impedance measured across the load."""
    z_diff = np.asarray(z_diff, dtype=complex)
    if z_diff.size < 1 or not np.all(np.isfinite(z_diff)):
        raise MeasureError("no finite output impedance to read")
    conductance = np.mean((1 / z_diff).real) - 1 / load_ohm
    if conductance <= 0:
        raise MeasureError(f"the output impedance {np.mean(z_diff.real):.4g} ohm is not below the {load_ohm:g} ohm load")
    return float(0.5 / conductance)


MAX_SHARPNESS = 20


def fit_limit(drive, level, max_error=0.03, strict=True):
    """(v_sat, n, error) of level = drive / (1 + |drive/v_sat|^n)^(1/n), from the levels of a set of drives.

    error is the largest miss of a level, as a share of it. If strict, the largest drive
    must be compressed by a tenth or more, or the limit is not in the data, and the fit
    fails when error exceeds max_error.
    """
    drive, level = np.asarray(drive, dtype=float), np.asarray(level, dtype=float)
    if drive.ndim != 1 or drive.shape != level.shape or drive.size < 3:
        raise MeasureError("a limit fit needs three drives or more, each with its level")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(level))):
        raise MeasureError("the limit fit was given a value that is not finite")
    if np.any(drive == 0) or np.any(np.sign(drive) != np.sign(level)):
        raise MeasureError("every drive must be non-zero and give a level of its own sign")
    drive, level = np.abs(drive), np.abs(level)
    if strict and np.max(drive) < 1.1 * np.max(level):
        raise MeasureError(f"the largest drive {np.max(drive):.4g} is not compressed by a tenth (level {np.max(level):.4g})")

    def limited(x):
        v_sat, n = np.exp(x)
        return drive / (1 + (drive / v_sat) ** n) ** (1 / n)

    # The sharpness is bounded, because a limit seen at one drive alone would run it to
    # hundreds, a knee so sharp that the model's operating point no longer converges.
    start = np.log([np.max(level), 4.0])
    bounds = ([-np.inf, 0.0], [np.inf, np.log(MAX_SHARPNESS)])
    result = optimize.least_squares(lambda x: limited(x) / level - 1, start, bounds=bounds)
    error = float(np.max(np.abs(limited(result.x) / level - 1)))
    v_sat, n = np.exp(result.x)
    if strict and error > max_error:
        raise MeasureError(f"the limit fit (v_sat {v_sat:.4g}, n {n:.3g}) misses a level by {100 * error:.3g}%")
    return float(v_sat), float(n), error

