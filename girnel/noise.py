"""Noise at the shaper output, from .noise, split into the parts that the channel bench injects.

The output density S(f) is read as |Z(f)|^2 (A + B w^2), where Z is the transimpedance from a
current at IN to SHO: A is the parallel part (a white current at IN, A^2/Hz) and B w^2 the series
part (a white voltage across the input capacitance, seen as a current C dv/dt). What the two
parts leave out below the fitting band is the restorer's own slow noise, which is reported.
"""
import math

from girnel.measure import MeasureError


def _spectra(f, s, z2, what):
    if f is None or s is None or z2 is None or not (len(f) == len(s) == len(z2)) or len(f) < 3:
        raise MeasureError(f"{what}: need three equal-length series of at least three points")
    for x in (*f, *s, *z2):
        if not math.isfinite(x) or x < 0:
            raise MeasureError(f"{what}: a value is negative or not finite")
    if any(b <= a for a, b in zip(f, f[1:])):
        raise MeasureError(f"{what}: the frequency axis must rise")
    return list(f), list(s), list(z2)


def integral(f, y):
    """Trapezoidal integral of y over f."""
    return sum((f[i] - f[i - 1]) * (y[i] + y[i - 1]) / 2 for i in range(1, len(f)))


def fit_parts(f, s, z2, f_min):
    """(A, B) of S = Z2 (A + B w^2) over f >= f_min, least squares weighted by each point's share
    of the integral on a logarithmic grid (residual^2 * f / S). Both parts are kept non-negative."""
    f, s, z2 = _spectra(f, s, z2, "fit_parts")
    rows = [(fi, si, zi) for fi, si, zi in zip(f, s, z2) if fi >= f_min and si > 0 and zi > 0]
    if len(rows) < 3:
        raise MeasureError("fit_parts: fewer than three usable points above f_min")
    saa = sab = sbb = sya = syb = 0.0
    for fi, si, zi in rows:
        weight = fi / si
        ua, ub = zi, zi * (2 * math.pi * fi) ** 2
        saa += weight * ua * ua
        sab += weight * ua * ub
        sbb += weight * ub * ub
        sya += weight * si * ua
        syb += weight * si * ub
    det = saa * sbb - sab * sab
    a = b = None
    if det > 0:
        a = (sya * sbb - syb * sab) / det
        b = (syb * saa - sya * sab) / det
    if a is None or a < 0 or b < 0:
        # one part alone: the better of the two single-part fits
        only_a = (sya / saa, 0.0)
        only_b = (0.0, syb / sbb)
        a, b = min((only_a, only_b), key=lambda ab: _residual(rows, *ab))
    return a, b


def _residual(rows, a, b):
    return sum(fi / si * (si - zi * (a + b * (2 * math.pi * fi) ** 2)) ** 2 for fi, si, zi in rows)


def part_spectra(f, z2, a, b):
    """The two fitted parts as output densities (V^2/Hz): parallel, series."""
    return ([zi * a for zi in z2], [zi * b * (2 * math.pi * fi) ** 2 for fi, zi in zip(f, z2)])


def autocorrelation(f, s, lags):
    """Normalised autocorrelation of a stationary noise of one-sided density s at each lag (s):
    the integral of s cos(w tau) over that of s."""
    if not lags or any(not math.isfinite(t) or t < 0 for t in lags):
        raise MeasureError("autocorrelation: lags must be non-negative numbers")
    f, s, _ = _spectra(f, s, s, "autocorrelation")
    total = integral(f, s)
    if total <= 0:
        raise MeasureError("autocorrelation: the spectrum carries no power")
    return [integral(f, [si * math.cos(2 * math.pi * fi * t) for fi, si in zip(f, s)]) / total for t in lags]


def held_sigma(density, step):
    """Standard deviation of a random value held for step seconds (ngspice's trrandom) whose
    one-sided density 2 sigma^2 step, well below 1/step, equals density."""
    if not (math.isfinite(density) and density >= 0 and math.isfinite(step) and step > 0):
        raise MeasureError("held_sigma: need a non-negative density and a positive step")
    return math.sqrt(density / (2 * step))


def waveform_autocorrelation(t, v, t0, t1, lags, step):
    """Normalised autocorrelation of v over [t0, t1] at each lag (s), from v resampled every step
    seconds (linear interpolation), mean removed."""
    if t is None or v is None or len(t) != len(v) or len(t) < 2:
        raise MeasureError("waveform_autocorrelation: need two equal-length series")
    if not (t0 >= t[0] and t1 <= t[-1] and t1 > t0 and step > 0):
        raise MeasureError("waveform_autocorrelation: the window lies outside the waveform")
    n = int((t1 - t0) / step) + 1
    k_max = max(round(lag / step) for lag in lags)
    if n < 4 * k_max + 4:
        raise MeasureError("waveform_autocorrelation: the window is too short for the lags")
    samples, j = [], 0
    for i in range(n):
        ti = t0 + i * step
        while t[j + 1] < ti:
            j += 1
        span = t[j + 1] - t[j]
        w = 0.0 if span <= 0 else (ti - t[j]) / span
        samples.append(v[j] + w * (v[j + 1] - v[j]))
    mean = sum(samples) / n
    x = [y - mean for y in samples]
    var = sum(y * y for y in x) / n
    if var <= 0:
        raise MeasureError("waveform_autocorrelation: the waveform does not move")
    out = []
    for lag in lags:
        k = round(lag / step)
        out.append(sum(x[i] * x[i + k] for i in range(n - k)) / (n - k) / var)
    return out
