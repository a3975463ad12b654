"""The model's fits recover known parameters and refuse inputs that can't give them."""
import math

import numpy as np
import pytest

from girnel import fit
from girnel.measure import MeasureError

STEP = 2e-9


def pulse_wave(tau_rise, tau_shape, delay, height=0.1, base=0.27, t_start=2e-6, span=8e-6, high_pass=None):
    """A pulse from the model's own pole chain on a 1 ns grid, optionally through a high-pass."""
    t = np.arange(0, t_start + span, 1e-9)
    h = fit.pole_response(tau_rise, tau_shape, STEP, int(span / STEP))
    h = h / h.max() * height
    grid = t_start + delay + STEP * np.arange(len(h))
    y = np.interp(t, grid, h, left=0.0, right=0.0)
    if high_pass:
        out, restorer = np.empty_like(y), 0.0
        for i, value in enumerate(y):
            out[i] = value - restorer
            restorer += out[i] * 1e-9 / high_pass
        y = out
    return list(t), list(base + y)


def test_gain_and_compression_known_answer():
    gain, compression = 53e-6, 0.2
    heights = [gain * q * (1 - compression * gain * q) for q in (1640, 6100)]
    g, c = fit.gain_and_compression(1640, heights[0], 6100, heights[1])
    assert g == pytest.approx(gain, rel=1e-9)
    assert c == pytest.approx(compression, rel=1e-9)


def test_gain_and_compression_expansion_has_negative_sign():
    gain, compression = 60e-6, -0.25
    heights = [gain * q * (1 - compression * gain * q) for q in (1640, 6100)]
    _, c = fit.gain_and_compression(1640, heights[0], 6100, heights[1])
    assert c == pytest.approx(compression, rel=1e-9)


@pytest.mark.parametrize("args", [(6100, 0.3, 1640, 0.09), (1640, -0.09, 6100, 0.3),
                                  (1640, float("nan"), 6100, 0.3), (1640, None, 6100, 0.3)])
def test_gain_and_compression_refuses_bad_input(args):
    with pytest.raises(MeasureError):
        fit.gain_and_compression(*args)


def test_pole_chain_recovers_the_poles():
    t, v = pulse_wave(50e-9, 170e-9, 10e-9)
    tau_rise, tau_shape, delay = fit.pole_chain(t, v, 2e-6, STEP)
    assert tau_rise == pytest.approx(50e-9, rel=0.05)
    assert tau_shape == pytest.approx(170e-9, rel=0.02)
    assert delay == pytest.approx(10e-9, abs=2e-9)


def test_pole_chain_tells_slow_from_fast_shaping():
    slow = fit.pole_chain(*pulse_wave(50e-9, 300e-9, 5e-9), 2e-6, STEP)[1]
    fast = fit.pole_chain(*pulse_wave(50e-9, 120e-9, 5e-9), 2e-6, STEP)[1]
    assert slow == pytest.approx(300e-9, rel=0.03)
    assert fast == pytest.approx(120e-9, rel=0.03)


def test_pole_chain_refuses_a_flat_or_short_record():
    t = list(np.arange(0, 4e-6, 1e-9))
    with pytest.raises(MeasureError):
        fit.pole_chain(t, [0.27] * len(t), 2e-6, STEP)
    with pytest.raises(MeasureError):
        fit.pole_chain(t[:2500], [0.27] * 2500, 2e-6, STEP)


def test_high_pass_tau_known_answer():
    t, v = pulse_wave(50e-9, 170e-9, 5e-9, high_pass=20e-6)
    assert fit.high_pass_tau(t, v, 2e-6) == pytest.approx(20e-6, rel=0.05)


def test_high_pass_tau_without_undershoot_is_no_high_pass():
    t, v = pulse_wave(50e-9, 170e-9, 5e-9)
    assert fit.high_pass_tau(t, v, 2e-6) == 1.0


def test_high_pass_tau_refuses_a_negative_pulse_and_a_short_tail():
    t, v = pulse_wave(50e-9, 170e-9, 5e-9, height=-0.1)
    with pytest.raises(MeasureError):
        fit.high_pass_tau(t, v, 2e-6)
    t, v = pulse_wave(50e-9, 170e-9, 5e-9, span=3e-6)
    with pytest.raises(MeasureError):
        fit.high_pass_tau(t, v, 2e-6)


def step_wave(excursion, slew, tau=30e-6):
    """A baseline that jumps by excursion at 5 us, then recovers at slew until it is within
    slew x tau, then exponentially."""
    t = np.arange(0, 150e-6, 5e-9)
    v, level = [], 0.0
    for time in t:
        if time >= 5e-6:
            if level == 0.0:
                level = excursion
            rate = min(slew, abs(level) / tau)
            level -= math.copysign(rate * 5e-9, level)
        v.append(0.27 + level)
    return list(t), v


@pytest.mark.parametrize("excursion", [0.17, -0.17])
def test_leakage_step_known_answer_either_sign(excursion):
    t, v = step_wave(excursion, 1.6e3)
    move, slew, tau = fit.leakage_step(t, v, 5e-6)
    assert move == pytest.approx(excursion, rel=0.01)
    assert slew == pytest.approx(1.6e3, rel=0.02)
    assert tau == pytest.approx(30e-6, rel=0.03)


def test_leakage_step_refuses_no_move_and_no_recovery():
    t, v = step_wave(0.0005, 1.6e3)
    with pytest.raises(MeasureError):
        fit.leakage_step(t, v, 5e-6)
    t, v = step_wave(0.17, 1.0e2)
    with pytest.raises(MeasureError):
        fit.leakage_step(t, v, 5e-6)
    with pytest.raises(MeasureError):
        fit.leakage_step(t[:100], v[:100], 5e-6)


def test_high_pass_tau_with_a_limit_reads_the_saturated_rate():
    t, v = pulse_wave(50e-9, 170e-9, 5e-9, height=0.3, high_pass=20e-6)
    linear = fit.high_pass_tau(t, v, 2e-6)
    limited = fit.high_pass_tau(t, v, 2e-6, 0.05)
    assert limited < 0.8 * linear
    with pytest.raises(MeasureError):
        fit.high_pass_tau(t, v, 2e-6, 0.0)


def test_worst_picks_the_largest_in_either_order():
    assert fit.worst({"a": 1.0, "b": 3.0}) == ("b", 3.0)
    assert fit.worst({"b": 3.0, "a": 1.0}) == ("b", 3.0)


def test_worst_refuses_empty_and_garbled():
    with pytest.raises(MeasureError):
        fit.worst({})
    with pytest.raises(MeasureError):
        fit.worst({"a": math.nan})
    with pytest.raises(MeasureError):
        fit.worst({"a": "3"})
