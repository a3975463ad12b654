"""The noise split and autocorrelations that size the channel bench's injected noise."""
import math
import random

import pytest

from girnel import noise
from girnel.measure import MeasureError

F = [10 ** (3 + k / 20) for k in range(121)]                          # 1 kHz to 1 GHz
Z2 = [1e16 / (1 + (fi / 1e6) ** 2) ** 3 for fi in F]                  # a CR-RC2-like band


def density(a, b):
    return [z * (a + b * (2 * math.pi * fi) ** 2) for fi, z in zip(F, Z2)]


def test_fit_parts_known_answer():
    a, b = noise.fit_parts(F, density(6e-29, 5e-42), Z2, 3e4)
    assert a == pytest.approx(6e-29, rel=1e-6)
    assert b == pytest.approx(5e-42, rel=1e-6)


def test_fit_parts_tells_the_parts_apart_in_both_orders():
    a, b = noise.fit_parts(F, density(1e-28, 1e-43), Z2, 3e4)
    assert (a, b) == (pytest.approx(1e-28, rel=1e-6), pytest.approx(1e-43, rel=1e-6))
    a, b = noise.fit_parts(F, density(1e-30, 1e-41), Z2, 3e4)
    assert (a, b) == (pytest.approx(1e-30, rel=1e-6), pytest.approx(1e-41, rel=1e-6))


def test_fit_parts_keeps_parts_non_negative():
    # a density that falls faster than |Z|^2 would want a negative series part
    s = [z * 1e-28 / (1 + (fi / 3e5) ** 2) for fi, z in zip(F, Z2)]
    a, b = noise.fit_parts(F, s, Z2, 3e4)
    assert a > 0 and b == 0


def test_fit_parts_ignores_what_lies_below_the_band():
    s = density(6e-29, 5e-42)
    s = [si + (1e-11 if fi < 2e4 else 0) for fi, si in zip(F, s)]    # slow restorer noise
    a, b = noise.fit_parts(F, s, Z2, 3e4)
    assert a == pytest.approx(6e-29, rel=1e-6)


@pytest.mark.parametrize("bad", [
    lambda: noise.fit_parts(F, density(6e-29, 5e-42)[:-1], Z2, 3e4),
    lambda: noise.fit_parts(F, [float("nan")] * len(F), Z2, 3e4),
    lambda: noise.fit_parts(list(reversed(F)), density(6e-29, 5e-42), Z2, 3e4),
    lambda: noise.fit_parts(F, density(6e-29, 5e-42), Z2, 2e9),
    lambda: noise.fit_parts(None, None, None, 3e4),
])
def test_fit_parts_refuses_bad_input(bad):
    with pytest.raises(MeasureError):
        bad()


def test_autocorrelation_of_a_single_pole_known_answer():
    # white noise through one pole at fc: R(tau) = exp(-2 pi fc tau)
    f = [k * 1e4 for k in range(1, 200001)]                           # to 2 GHz, linear grid
    fc = 1e6
    s = [1 / (1 + (fi / fc) ** 2) for fi in f]
    r1, r2 = noise.autocorrelation(f, s, [100e-9, 200e-9])
    assert r1 == pytest.approx(math.exp(-2 * math.pi * fc * 100e-9), abs=0.01)
    assert r2 == pytest.approx(math.exp(-2 * math.pi * fc * 200e-9), abs=0.01)
    with pytest.raises(MeasureError):
        noise.autocorrelation(f, s, [-1e-7])
    with pytest.raises(MeasureError):
        noise.autocorrelation(f, [0.0] * len(f), [1e-7])


def test_held_sigma_known_answer():
    # density 2 sigma^2 step: 2e-22 A^2/Hz held 10 ns is 1e-7 A... squared: sigma^2 = 1e-14
    assert noise.held_sigma(2e-22, 10e-9) == pytest.approx(1e-7, rel=1e-9)
    assert noise.held_sigma(8e-22, 10e-9) == pytest.approx(2e-7, rel=1e-9)
    with pytest.raises(MeasureError):
        noise.held_sigma(-1.0, 10e-9)
    with pytest.raises(MeasureError):
        noise.held_sigma(1.0, 0)


def test_waveform_autocorrelation_of_an_ar_process():
    rng = random.Random(7)
    step, rho = 10e-9, 0.9
    x, t, v = 0.0, [], []
    for i in range(40000):
        x = rho * x + math.sqrt(1 - rho * rho) * rng.gauss(0, 1)
        t.append(i * step)
        v.append(x)
    r1, r4 = noise.waveform_autocorrelation(t, v, 0, t[-1], [step, 4 * step], step)
    assert r1 == pytest.approx(rho, abs=0.02)
    assert r4 == pytest.approx(rho ** 4, abs=0.03)
    anti = [(-1) ** i for i in range(400)]
    r = noise.waveform_autocorrelation(t[:400], anti, 0, t[399], [step], step)
    assert r[0] == pytest.approx(-1, abs=0.01)


@pytest.mark.parametrize("bad", [
    lambda t, v: noise.waveform_autocorrelation(t, v[:-1], 0, t[-1], [1e-8], 1e-8),
    lambda t, v: noise.waveform_autocorrelation(t, v, 0, 2 * t[-1], [1e-8], 1e-8),
    lambda t, v: noise.waveform_autocorrelation(t, v, 0, t[-1], [1e-6], 1e-8),
    lambda t, v: noise.waveform_autocorrelation(t, [1.0] * len(t), 0, t[-1], [1e-8], 1e-8),
])
def test_waveform_autocorrelation_refuses_bad_input(bad):
    t = [i * 1e-8 for i in range(100)]
    v = [math.sin(i) for i in range(100)]
    with pytest.raises(MeasureError):
        bad(t, v)
