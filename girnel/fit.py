"""Fits of the real-number channel model to transistor runs.

Each function takes what ngspice wrote (times and voltages, or peak heights) and raises
MeasureError when the input can't give an answer.
"""
import math

import numpy as np

from girnel.measure import MeasureError, _checked


def gain_and_compression(q_small, height_small, q_large, height_large):
    """(g, c) of height = g q (1 - c g q) through two points: g in V per electron, c per volt."""
    values = (q_small, height_small, q_large, height_large)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in values):
        raise MeasureError("gain_and_compression: the charges and heights must be finite numbers")
    if not (0 < q_small < q_large) or height_small <= 0 or height_large <= 0:
        raise MeasureError("gain_and_compression: need 0 < q_small < q_large and positive heights")
    # height / q = g - c g^2 q is a line in q
    slope = (height_large / q_large - height_small / q_small) / (q_large - q_small)
    gain = height_small / q_small - slope * q_small
    if gain <= 0:
        raise MeasureError("gain_and_compression: the heights give no positive small-signal gain")
    return gain, -slope / gain ** 2


def pole_response(tau_rise, tau_shape, step, count):
    """The model's discrete pole chain on one electron, as model/channel.sv steps it: the charge
    enters the rise pole, then two equal shaping poles follow, one step apart."""
    a_rise, a_shape = math.exp(-step / tau_rise), math.exp(-step / tau_shape)
    rise, integ, shaped = 0.0, 0.0, 0.0
    out = np.empty(count)
    for k in range(count):
        shaped = a_shape * shaped + (1 - a_shape) * integ
        integ = a_shape * integ + (1 - a_shape) * rise
        rise = a_rise * rise + (1.0 / tau_rise if k == 0 else 0.0)
        out[k] = shaped
    return out


def _normalised_pulse(t, v, t_start, span):
    t, v = _checked(t, v, "pulse")
    t, v = np.asarray(t), np.asarray(v)
    if t_start - 20e-9 < t[0] or t_start + span > t[-1]:
        raise MeasureError("pulse: the waveform does not cover the pulse")
    base = float(np.interp(t_start - 10e-9, t, v))
    keep = (t >= t_start) & (t <= t_start + span)
    height = float(v[keep].max()) - base
    if height <= 0:
        raise MeasureError("pulse: no pulse above the baseline")
    return t[keep] - t_start, (v[keep] - base) / height


def pole_chain(t, v, t_start, step, span=1.5e-6):
    """(tau_rise, tau_shape, delay) of the pole chain whose normalised response best fits the
    pulse that starts at t_start, by least squares over span (Nelder-Mead on the logarithms)."""
    times, shape = _normalised_pulse(t, v, t_start, span)
    count = int(span / step) + 2

    def cost(x):
        tau_rise, tau_shape, delay = math.exp(x[0]), math.exp(x[1]), x[2]
        if not (1e-9 < tau_rise < 1e-6 and 10e-9 < tau_shape < 2e-6 and 0 <= delay < 100e-9):
            return 1e9
        h = pole_response(tau_rise, tau_shape, step, count)
        h /= h.max()
        grid = delay + step * np.arange(count)
        return float(np.mean((np.interp(times, grid, h, left=0.0) - shape) ** 2))

    start = min(([math.log(r), math.log(s), d] for r in (20e-9, 60e-9, 150e-9)
                 for s in (100e-9, 200e-9, 400e-9) for d in (5e-9,)), key=cost)
    best = nelder_mead(cost, start, [0.3, 0.3, 5e-9], 400)
    if cost(best) > 1e-3:
        raise MeasureError(f"pole_chain: no pole chain fits the pulse (rms {math.sqrt(cost(best)):.3f})")
    return math.exp(best[0]), math.exp(best[1]), best[2]


def nelder_mead(cost, start, scale, iterations):
    """Minimum of cost near start by the simplex method, a fixed number of iterations."""
    n = len(start)
    simplex = [np.array(start, float)]
    for i in range(n):
        point = np.array(start, float)
        point[i] += scale[i]
        simplex.append(point)
    values = [cost(p) for p in simplex]
    for _ in range(iterations):
        order = np.argsort(values)
        simplex = [simplex[i] for i in order]
        values = [values[i] for i in order]
        centre = sum(simplex[:-1]) / n
        reflected = centre + (centre - simplex[-1])
        fr = cost(reflected)
        if fr < values[0]:
            expanded = centre + 2 * (centre - simplex[-1])
            fe = cost(expanded)
            simplex[-1], values[-1] = (expanded, fe) if fe < fr else (reflected, fr)
        elif fr < values[-2]:
            simplex[-1], values[-1] = reflected, fr
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            fc = cost(contracted)
            if fc < values[-1]:
                simplex[-1], values[-1] = contracted, fc
            else:
                for i in range(1, n + 1):
                    simplex[i] = simplex[0] + 0.5 * (simplex[i] - simplex[0])
                    values[i] = cost(simplex[i])
    return simplex[int(np.argmin(values))]


def high_pass_tau(t, v, t_start, limit=math.inf):
    """Time constant of the first-order high-pass that leaves the pulse's undershoot: the area of
    the positive lobe over the depth of the dip after it. With a limit, the high-pass's rate is
    limit tanh(v / limit) / tau and the lobe's area is taken of that. No dip gives 1 s."""
    t, v = _checked(t, v, "high_pass_tau")
    t, v = np.asarray(t), np.asarray(v)
    if t_start - 20e-9 < t[0] or t[-1] < t_start + 5e-6:
        raise MeasureError("high_pass_tau: the waveform does not cover the pulse and its tail")
    if not limit > 0:
        raise MeasureError("high_pass_tau: the limit must be positive")
    base = float(np.interp(t_start - 10e-9, t, v))
    after = t >= t_start
    ta, va = t[after], v[after] - base
    top = int(np.argmax(va))
    if va[top] <= 0:
        raise MeasureError("high_pass_tau: no pulse above the baseline")
    below = np.nonzero(va[top:] < 0)[0]
    if len(below) == 0:
        return 1.0
    end = top + int(below[0])
    lobe = va[:end + 1].clip(min=0)
    if math.isfinite(limit):
        lobe = limit * np.tanh(lobe / limit)
    area = float(np.sum(0.5 * (lobe[1:] + lobe[:-1]) * np.diff(ta[:end + 1])))
    depth = -float(va[end:].min())
    if depth <= 0 or area <= 0:
        return 1.0
    return min(area / depth, 1.0)


def leakage_step(t, v, t_step):
    """(excursion, slew, tau) of the baseline after a leakage step at t_step: the largest move from
    the level before the step (signed, V), the rate at which it recovers from 75 % to 35 % of that
    move (V/s), and the time it takes from 20 % to 20 %/e (s), the small-signal loop."""
    t, v = _checked(t, v, "leakage_step")
    t, v = np.asarray(t), np.asarray(v)
    if not t[0] < t_step - 1e-6 < t_step < t[-1]:
        raise MeasureError("leakage_step: the record does not cover the step")
    before = float(np.mean(v[(t >= t_step - 1e-6) & (t < t_step)]))
    after = t >= t_step
    ta, move = t[after], v[after] - before
    top = int(np.argmax(np.abs(move)))
    excursion = float(move[top])
    if abs(excursion) < 1e-3:
        raise MeasureError("leakage_step: the baseline moves less than 1 mV")
    share = move[top:] / excursion
    crossings = []
    for level in (0.75, 0.35, 0.2, 0.2 / math.e):
        below = np.nonzero(share < level)[0]
        if len(below) == 0:
            raise MeasureError(f"leakage_step: the baseline does not recover to {level:.0%} of its move")
        k = top + int(below[0])
        # interpolate within the sample pair that crosses the level
        s0, s1 = move[k - 1] / excursion, move[k] / excursion
        crossings.append(ta[k - 1] + (s0 - level) / (s0 - s1) * (ta[k] - ta[k - 1]))
    return excursion, 0.4 * abs(excursion) / (crossings[1] - crossings[0]), crossings[3] - crossings[2]


def worst(errors):
    """(name, value) of the largest value of a {name: value}; a tie keeps the first name."""
    if not errors:
        raise MeasureError("worst: no values")
    for name, value in errors.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError(f"worst: {name} is not a finite number")
    name = max(errors, key=lambda k: errors[k])
    return name, errors[name]
