"""Fits of the ota_ls model parameters, and the cutoff and worst-error measures of the model bench."""

import math

import numpy as np


class FitError(ValueError):
    pass


# ngspice wrdata tables

def read_table(path, min_rows=1):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a list of (name, array) in file order. A complex vector takes two columns
    of the same name, real part first.
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error.strerror})") from error
    if not lines:
        raise FitError(f"{path}: empty table")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise FitError(f"{path}:{number}: {len(fields)} columns under {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if len(rows) < min_rows:
        raise FitError(f"{path}: {len(rows)} rows, expected at least {min_rows}")

    data = np.array(rows)
    return [(name, data[:, column]) for column, name in enumerate(names)]


def column(path, name, min_rows=1):
    """One real column by name (the scale is the first)."""
    for found, values in read_table(path, min_rows):
        if found == name:
            return values
    raise FitError(f"{path}: no column {name!r}")


def scale_and_value(path, min_rows=1):
    """Scale and the one real vector after it."""
    table = read_table(path, min_rows)
    if len(table) != 2:
        raise FitError(f"{path}: expected a scale and one real vector, got {[name for name, _ in table]}")
    return table[0][1], table[1][1]


def complex_point(path):
    """Frequency and complex value of a one-point AC table."""
    table = read_table(path, 1)
    if len(table) != 3 or table[1][0] != table[2][0]:
        raise FitError(f"{path}: expected frequency and one complex vector, got {[name for name, _ in table]}")
    if len(table[0][1]) != 1:
        raise FitError(f"{path}: expected one frequency point, got {len(table[0][1])}")
    return table[0][1][0], complex(table[1][1][0], table[2][1][0])


# Filter response

def cutoff_hz(frequency, gain_db, reference_hz=1.2e3):
    """-3 dB frequency against the gain at reference_hz, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.size < 3 or frequency.size != gain_db.size:
        raise FitError("cutoff: response too short or unequal in length")
    if np.any(np.diff(frequency) <= 0):
        raise FitError("cutoff: frequency does not rise")
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise FitError(f"cutoff: reference {reference_hz} Hz outside the sweep")

    log_f = np.log(frequency)
    reference = np.interp(math.log(reference_hz), log_f, gain_db)
    level = reference - 3.0
    above = np.nonzero(frequency > reference_hz)[0]
    for index in above:
        if gain_db[index] <= level:
            if index == 0:
                break
            f0, f1 = log_f[index - 1], log_f[index]
            g0, g1 = gain_db[index - 1], gain_db[index]
            return float(math.exp(f0 + (level - g0) * (f1 - f0) / (g1 - g0)))
    raise FitError("cutoff: the response never falls 3 dB")


def worst_error_pct(model, reference):
    """Largest |model / reference - 1| in percent over matching keys, and the key it is at."""
    if not model or set(model) != set(reference):
        raise FitError(f"worst error: keys differ ({sorted(model)} against {sorted(reference)})")
    worst_key = None
    worst = -1.0
    for key in sorted(reference):
        if reference[key] <= 0 or model[key] <= 0:
            raise FitError(f"worst error: non-positive value at {key}")
        error = abs(model[key] / reference[key] - 1.0) * 100.0
        if error > worst:
            worst, worst_key = error, key
    return worst, worst_key


# OTA fits

def curved_law(x, y, x_ref, y_ref):
    """y = y_ref (x / x_ref)^(exponent + curvature ln(x / x_ref)), through (x_ref, y_ref).

    Least squares in log-log with the reference point held; through three points it is exact.
    Returns (exponent, curvature).
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if np.any(x <= 0) or np.any(y <= 0) or x_ref <= 0 or y_ref <= 0:
        raise FitError("law: needs positive points")
    lx = np.log(x / x_ref)
    keep = np.abs(lx) > 1e-12
    if np.count_nonzero(keep) < 2:
        raise FitError("law: needs two points away from the reference")
    basis = np.column_stack([lx[keep], lx[keep] ** 2])
    solution, *_ = np.linalg.lstsq(basis, np.log(y[keep] / y_ref), rcond=None)
    return float(solution[0]), float(solution[1])


def curved_law_value(x, x_ref, y_ref, exponent, curvature):
    lx = np.log(np.asarray(x, dtype=float) / x_ref)
    return y_ref * np.exp((exponent + curvature * lx) * lx)


def tail_law(vtail, itail, v_ref, i_ref):
    """ln(itail / i_ref) = (v - v_ref) / slope + curvature (v - v_ref)^2, through (v_ref, i_ref).

    Returns (slope in V, curvature in 1/V^2).
    """
    vtail = np.asarray(vtail, dtype=float)
    itail = np.asarray(itail, dtype=float)
    if np.any(itail <= 0) or i_ref <= 0:
        raise FitError("tail law: needs positive currents")
    dv = vtail - v_ref
    keep = np.abs(dv) > 1e-9
    if np.count_nonzero(keep) < 2:
        raise FitError("tail law: needs two points away from the reference")
    basis = np.column_stack([dv[keep], dv[keep] ** 2])
    (rate, curvature), *_ = np.linalg.lstsq(basis, np.log(itail[keep] / i_ref), rcond=None)
    if rate <= 0:
        raise FitError("tail law: current falls as the gate rises")
    return float(1.0 / rate), float(curvature)


def pole_match(gm_low, gm_f, frequency):
    """Equivalent one-pole transconductance gm0 / (1 + j f / fp) through the complex gm at frequency.

    The phase of gm_f sets fp; gm0 is chosen so that the magnitude at frequency is met too.
    Returns (gm0, fp, lag in degrees).
    """
    if gm_low.real <= 0 or gm_f.real <= 0:
        raise FitError("pole match: gm is not positive")
    lag = -math.atan2(gm_f.imag, gm_f.real)
    if not 0 < lag < math.pi / 2:
        raise FitError(f"pole match: lag of {math.degrees(lag):.2f} deg is not a pole's")
    fp = frequency / math.tan(lag)
    gm0 = abs(gm_f) * math.sqrt(1.0 + (frequency / fp) ** 2)
    return gm0, fp, math.degrees(lag)


def doublet_pole_fit(frequency, gm, f_low=1e5, f_high=13e6):
    """gm0 (1 + jf/fz) / ((1 + jf/fd)(1 + jf/fp)) fitted to complex gm within [f_low, f_high].

    The fit is least squares on the complex log, so magnitude and phase weigh alike.
    Returns (gm0, fz, fd, fp, worst magnitude error in percent, worst phase error in degrees).
    """
    from scipy.optimize import least_squares

    frequency = np.asarray(frequency, dtype=float)
    gm = np.asarray(gm, dtype=complex)
    inside = (frequency >= f_low) & (frequency <= f_high)
    if np.count_nonzero(inside) < 8:
        raise FitError("doublet fit: fewer than 8 points in the band")
    f, g = frequency[inside], gm[inside]
    if np.any(g.real <= 0):
        raise FitError("doublet fit: gm is not positive in the band")

    def response(params, f):
        gm0, fz, fd, fp = np.exp(params)
        return gm0 * (1 + 1j * f / fz) / ((1 + 1j * f / fd) * (1 + 1j * f / fp))

    def residual(params):
        error = np.log(response(params, f) / g)
        return np.concatenate([error.real, error.imag])

    # start from one pole through the phase at the top of the band, and a flat doublet in the middle
    lag = -np.angle(g[-1])
    fp_start = f[-1] / math.tan(min(max(lag, 0.05), 1.4))
    middle = math.sqrt(f_low * f_high)
    start = np.log([abs(g[0]), middle * 1.05, middle, fp_start])
    result = least_squares(residual, start)
    if not result.success:
        raise FitError(f"doublet fit: {result.message}")
    gm0, fz, fd, fp = np.exp(result.x)
    error = np.log(response(result.x, f) / g)
    return (float(gm0), float(fz), float(fd), float(fp),
            float(np.max(np.abs(error.real)) * 100.0), float(np.degrees(np.max(np.abs(error.imag)))))


def compliance_edge(vout, current, v_ref, upward):
    """Output level where |current| first falls to half its value at v_ref, going up or down from v_ref.

    Returns (edge, softness), the softness being the 25 % to 75 % width over 1.1, the width of a tanh step.
    """
    vout = np.asarray(vout, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vout.size < 10 or np.any(np.diff(vout) <= 0):
        raise FitError("compliance: sweep too short or not rising")
    start = int(np.argmin(np.abs(vout - v_ref)))
    reference = current[start]
    if reference <= 0:
        raise FitError("compliance: no output current at the reference level")
    order = range(start, vout.size) if upward else range(start, -1, -1)
    levels = {}
    previous = start
    for index in order:
        for share in (0.75, 0.5, 0.25):
            if share not in levels and current[index] <= share * reference:
                c0, c1 = current[previous], current[index]
                v0, v1 = vout[previous], vout[index]
                levels[share] = v0 + (share * reference - c0) * (v1 - v0) / (c1 - c0) if c1 != c0 else v1
        previous = index
    if 0.25 not in levels:
        raise FitError(f"compliance: the current never falls to a quarter going {'up' if upward else 'down'}")
    softness = abs(levels[0.25] - levels[0.75]) / 1.1
    return float(levels[0.5]), float(softness)


def cubic_coefficients(vd, current, span):
    """a0..a3 of a fifth-order polynomial fit of current against vd within |vd| <= span."""
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = np.abs(vd) <= span
    if np.count_nonzero(inside) < 8:
        raise FitError("cubic fit: fewer than 8 points within the span")
    coefficients = np.polynomial.polynomial.polyfit(vd[inside], current[inside], 5)
    return [float(value) for value in coefficients[:4]]


def tanh_fit(vd, current, gm, span):
    """vlin and k2 of i = i0 + gm vlin tanh((vd + k2 vd^2) / vlin) within |vd| <= span, gm held.

    Starts from the small-signal terms: a3 = -gm / (3 vlin^2) and a2 = gm k2.
    Returns (i0, vlin, k2, rms residual over the fitted span as a share of the peak current).
    """
    from scipy.optimize import least_squares

    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = np.abs(vd) <= span
    if np.count_nonzero(inside) < 8:
        raise FitError("tanh fit: fewer than 8 points within the span")
    if gm <= 0:
        raise FitError("tanh fit: gm is not positive")
    x, y = vd[inside], current[inside]

    a0, a1, a2, a3 = cubic_coefficients(vd, current, min(span, 0.06))
    vlin_start = math.sqrt(gm / (3.0 * -a3)) if a3 < 0 else span
    k2_start = a2 / a1 if a1 > 0 else 0.0

    def residual(params):
        i0, vlin, k2 = params
        return (i0 + gm * vlin * np.tanh((x + k2 * x * x) / vlin) - y) / gm

    result = least_squares(residual, [a0, vlin_start, k2_start],
                            bounds=([-np.inf, 1e-3, -50.0], [np.inf, 10.0, 50.0]))
    if not result.success:
        raise FitError(f"tanh fit: {result.message}")
    i0, vlin, k2 = result.x
    peak = float(np.max(np.abs(y)))
    rms = float(np.sqrt(np.mean((residual(result.x) * gm) ** 2)) / peak)
    return float(i0), float(vlin), float(k2), rms


def polynomial(x, y, x_ref, degree):
    """Coefficients c0..c_degree of y against (x - x_ref)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size <= degree:
        raise FitError(f"polynomial: {x.size} points for degree {degree}")
    return [float(value) for value in np.polynomial.polynomial.polyfit(x - x_ref, y, degree)]


def harmonics_db(a1, a2, a3, amplitude):
    """HD2 and HD3 in dBc of y = a1 x + a2 x^2 + a3 x^3 driven by a tone of peak amplitude:
    a2 A / (2 a1) and a3 A^2 / (4 a1)."""
    if a1 <= 0 or amplitude <= 0:
        raise FitError("harmonics: needs positive gain and amplitude")
    hd2 = abs(a2) * amplitude / (2 * a1)
    hd3 = abs(a3) * amplitude ** 2 / (4 * a1)
    return 20 * math.log10(max(hd2, 1e-12)), 20 * math.log10(max(hd3, 1e-12))


def slope_at(x, y, x_at):
    """dy/dx at x_at from the two nearest points either side."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    index = int(np.searchsorted(x, x_at))
    if index <= 0 or index >= x.size:
        raise FitError(f"slope: {x_at} outside the sweep")
    low, high = max(index - 1, 0), min(index + 1, x.size - 1)
    if x[index] == x_at:
        low, high = index - 1, index + 1
    if high >= x.size:
        raise FitError(f"slope: {x_at} at the end of the sweep")
    return float((y[high] - y[low]) / (x[high] - x[low]))


def flicker_corner(noise_low, noise_white, f_low):
    """1/f corner of a density read at f_low and in the white region."""
    if noise_white <= 0 or noise_low <= 0:
        raise FitError("flicker corner: density is not positive")
    return max(0.0, f_low * ((noise_low / noise_white) ** 2 - 1.0))
