"""Measurements on simulated waveforms of the Girnel channel.

Each function takes plain sequences (times, voltages) as ngspice writes them and raises
MeasureError when the input can't give an answer: a measurement that can't be made is
never a zero.
"""
import bisect
import math


class MeasureError(ValueError):
    """The waveform can't give the asked figure (missing, garbled or out of range)."""


def _checked(xs, ys, what):
    if xs is None or ys is None or len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError(f"{what}: need two equal-length series of at least two points")
    for x, y in zip(xs, ys):
        if not (math.isfinite(x) and math.isfinite(y)):
            raise MeasureError(f"{what}: a value is not finite")
    if any(b < a for a, b in zip(xs, xs[1:])):
        raise MeasureError(f"{what}: the time axis runs backwards")
    return list(xs), list(ys)


def rising_edges(t, v, level, t0=None, t1=None):
    """Times at which v rises through level inside [t0, t1], linearly interpolated.

    A rise is counted once v goes from below the level to at or above it, so a signal
    that starts high inside the window is not a rising edge there.
    """
    t, v = _checked(t, v, "rising_edges")
    lo = t[0] if t0 is None else t0
    hi = t[-1] if t1 is None else t1
    if hi <= lo:
        raise MeasureError("rising_edges: the window is empty")
    if lo < t[0] or hi > t[-1]:
        raise MeasureError("rising_edges: the window lies outside the waveform")
    found = []
    for i in range(1, len(t)):
        if v[i - 1] < level <= v[i]:
            at = t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
            if lo <= at <= hi:
                found.append(at)
    return found


def count_hits(t, v, level, t0, t1):
    """Hits of the discriminator output in a window: its rising edges through level."""
    return len(rising_edges(t, v, level, t0, t1))


RAMP_KICK = 10e-6   # V: largest step up of VTH on a falling ramp that still counts as falling


def trip_on_ramp(t, vth, hit, level, t_start=None):
    """The threshold at which the discriminator first fires while VTH falls towards the
    baseline (approached from above, as a rising pulse meets it): VTH at the first rise of
    hit through level after t_start (default: the first sample), interpolated. The output
    must be low at t_start, and VTH must not rise from then to the trip, but for the few
    microvolts that the discriminator's kickback puts on its source impedance."""
    t, vth = _checked(t, vth, "trip_on_ramp")
    _, hit = _checked(t, hit, "trip_on_ramp")
    start = t[0] if t_start is None else t_start
    if not (t[0] <= start < t[-1]):
        raise MeasureError("trip_on_ramp: the start lies outside the waveform")
    edges = rising_edges(t, hit, level, start, t[-1])
    if value_at(t, hit, start) >= level:
        raise MeasureError("trip_on_ramp: the output is already high at the start of the ramp")
    if not edges:
        raise MeasureError("trip_on_ramp: the output never fires on the ramp")
    upto = [v for ti, v in zip(t, vth) if start <= ti <= edges[0]]
    if any(b > a + RAMP_KICK for a, b in zip(upto, upto[1:])):
        raise MeasureError("trip_on_ramp: VTH rises before the trip; the ramp must fall")
    return value_at(t, vth, edges[0])


def pulse_peak(t, v, t_base, t0, t1):
    """(baseline, peak above baseline, time of the peak) of a pulse in [t0, t1].

    The baseline is v at t_base (before the pulse), interpolated.
    """
    t, v = _checked(t, v, "pulse_peak")
    if not (t[0] <= t_base <= t[-1]) or not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError("pulse_peak: a time lies outside the waveform")
    base = value_at(t, v, t_base)
    inside = [(vi, ti) for ti, vi in zip(t, v) if t0 <= ti <= t1]
    if not inside:
        raise MeasureError("pulse_peak: no sample inside the window")
    peak, at = max(inside)
    return base, peak - base, at


def value_at(t, v, at):
    """v at time at, linearly interpolated."""
    t, v = _checked(t, v, "value_at")
    if not (t[0] <= at <= t[-1]):
        raise MeasureError("value_at: the time lies outside the waveform")
    for i in range(1, len(t)):
        if t[i] >= at:
            if t[i] == t[i - 1]:
                return v[i]
            return v[i - 1] + (at - t[i - 1]) * (v[i] - v[i - 1]) / (t[i] - t[i - 1])
    return v[-1]


def code_of(bits, level):
    """Binary code from bit levels, least significant first, each judged against level."""
    if not bits:
        raise MeasureError("code_of: no bits")
    code = 0
    for k, b in enumerate(bits):
        if not math.isfinite(b):
            raise MeasureError("code_of: a bit level is not finite")
        code |= (b >= level) << k
    return code


def clock_cycles(t_clock_edges, t_start, t_end):
    """Clock rising edges that fall after t_start and up to t_end (cycles of a count)."""
    if t_end < t_start:
        raise MeasureError("clock_cycles: the count ends before it starts")
    return sum(1 for e in t_clock_edges if t_start < e <= t_end)


def strobed_edges(t, v, level, clock_edges, before=5e-9):
    """The clock edges at which a one-clock strobe v was high: v is read `before` seconds ahead of
    each edge, because a strobe raised at one edge lasts until the next. Back-to-back strobes are
    each counted, which rising edges of v would merge."""
    t, v = _checked(t, v, "strobed_edges")
    found = []
    for edge in clock_edges:
        at = edge - before
        if at < t[0] or at > t[-1]:
            raise MeasureError("strobed_edges: a clock edge lies outside the waveform")
        i = max(bisect.bisect_left(t, at), 1)
        span = t[i] - t[i - 1]
        value = v[i] if span <= 0 else v[i - 1] + (at - t[i - 1]) * (v[i] - v[i - 1]) / span
        if value >= level:
            found.append(edge)
    return found


def min_gap(times):
    """Smallest interval between successive events; None for fewer than two events."""
    times = sorted(times)
    if len(times) < 2:
        return None
    return min(b - a for a, b in zip(times, times[1:]))


def electrons(volts, gain_v_per_c):
    """A voltage at the shaper output referred to the input in electrons through a gain."""
    if not (math.isfinite(volts) and math.isfinite(gain_v_per_c)) or gain_v_per_c <= 0:
        raise MeasureError("electrons: the gain must be a positive finite number")
    return volts / (gain_v_per_c * 1.602177e-19)


def threshold_parts(thr_e, set_e, gain_corner, gain_sample):
    """A seed's threshold split into the gain term, set_e x (G_corner / G_sample - 1), which VTH
    set through the corner's gain leaves in a seed of another gain, and the code's residual, the
    rest (the trip's distance from the baseline referred through the seed's own gain)."""
    values = (thr_e, set_e, gain_corner, gain_sample)
    if not all(math.isfinite(v) for v in values) or gain_corner <= 0 or gain_sample <= 0:
        raise MeasureError("threshold_parts: the threshold and gains must be finite, the gains positive")
    gain_term = set_e * (gain_corner / gain_sample - 1.0)
    return gain_term, thr_e - set_e - gain_term
