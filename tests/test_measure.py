"""Short tests of the channel bench's measurements: known answers, edge direction, worst
picked in both orders, and inputs that must fail."""
import math

import pytest

from girnel import measure as m


def ramp(n=101, t1=1.0):
    return [t1 * i / (n - 1) for i in range(n)]


def test_rising_edges_known_times_and_direction():
    t = [0, 1, 2, 3, 4, 5, 6]
    v = [0, 0, 1, 1, 0, 1, 1]           # up at 1..2, down at 3..4, up at 4..5
    assert m.rising_edges(t, v, 0.5) == pytest.approx([1.5, 4.5])
    # a falling edge is not a hit: the inverted signal rises only at 3.5
    assert m.rising_edges(t, [1 - x for x in v], 0.5) == pytest.approx([3.5])


def test_count_hits_in_window():
    t = [0, 1, 2, 3, 4, 5, 6]
    v = [0, 0, 1, 1, 0, 1, 1]
    assert m.count_hits(t, v, 0.5, 0, 6) == 2
    assert m.count_hits(t, v, 0.5, 2, 6) == 1
    assert m.count_hits(t, v, 0.5, 0, 1.4) == 0


def test_signal_high_from_the_start_is_not_a_hit():
    assert m.count_hits([0, 1, 2], [1, 1, 1], 0.5, 0, 2) == 0


@pytest.mark.parametrize("bad", [
    ([0, 1], [0]),                       # lengths differ
    ([0], [0]),                          # too short
    ([0, 1, 0.5], [0, 1, 0]),            # time runs backwards
    ([0, 1], [0, float("nan")]),         # garbled value
])
def test_rising_edges_rejects_garbled_input(bad):
    with pytest.raises(m.MeasureError):
        m.rising_edges(*bad, 0.5)


def test_window_outside_waveform_fails():
    with pytest.raises(m.MeasureError):
        m.count_hits([0, 1], [0, 1], 0.5, 0, 2)


def test_pulse_peak_known_answer_and_sign():
    t = ramp(1001, 4e-6)
    v = [0.27 + (0.05 * math.exp(-((x - 2.25e-6) / 0.2e-6) ** 2) if x > 2e-6 else 0) for x in t]
    base, height, at = m.pulse_peak(t, v, 1.99e-6, 2e-6, 4e-6)
    assert base == pytest.approx(0.27, abs=1e-6)
    assert height == pytest.approx(0.05, rel=1e-3)
    assert at == pytest.approx(2.25e-6, abs=5e-9)
    # a negative-going pulse has no positive peak above its baseline
    neg = [2 * 0.27 - x for x in v]
    assert m.pulse_peak(t, neg, 1.99e-6, 2e-6, 4e-6)[1] == pytest.approx(0, abs=1e-9)


def test_value_at_interpolates():
    assert m.value_at([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)
    with pytest.raises(m.MeasureError):
        m.value_at([0, 1], [0, 1], 2)


def test_code_of_is_lsb_first():
    assert m.code_of([1.2, 0, 0, 0, 1.2], 0.6) == 17
    assert m.code_of([0, 0, 0, 0, 1.2], 0.6) == 16
    assert m.code_of([1.2, 1.2, 0, 0, 0], 0.6) == 3
    with pytest.raises(m.MeasureError):
        m.code_of([], 0.6)


def test_clock_cycles_counts_edges_after_start():
    edges = [0.05 + 0.1 * k for k in range(100)]
    assert m.clock_cycles(edges, 0.5, 1.0) == 5
    with pytest.raises(m.MeasureError):
        m.clock_cycles(edges, 1.0, 0.5)


def test_min_gap_picks_the_smallest_in_either_order():
    assert m.min_gap([0, 4, 6, 14]) == 2
    assert m.min_gap([14, 6, 4, 0]) == 2
    assert m.min_gap([0, 2, 10]) == 2
    assert m.min_gap([0, 8, 10]) == 2
    assert m.min_gap([3]) is None


def test_electrons_known_answer():
    # 1640 e at 0.33 V/fC is 0.0866 V
    v = 1640 * 1.602177e-19 * 0.33e15
    assert m.electrons(v, 0.33e15) == pytest.approx(1640, rel=1e-6)
    assert m.electrons(v, 0.66e15) == pytest.approx(820, rel=1e-6)
    with pytest.raises(m.MeasureError):
        m.electrons(v, 0)


def test_trip_on_ramp_known_answer_and_direction():
    t = [i * 1e-7 for i in range(201)]                  # 20 us
    vth = [0.28 - 0.5e-3 * ti * 1e6 for ti in t]         # falls 0.5 mV/us from 0.28 V
    hit = [1.2 if v < 0.2731 else 0.0 for v in vth]      # fires below 0.2731 V
    assert m.trip_on_ramp(t, vth, hit, 0.6) == pytest.approx(0.2731, abs=0.06e-3)
    kicked = list(vth)
    kicked[50] += 5e-6                                   # a kickback of 5 uV is still a falling ramp
    assert m.trip_on_ramp(t, kicked, hit, 0.6) == pytest.approx(0.2731, abs=0.06e-3)
    bumped = list(vth)
    bumped[50] += 1e-3                                   # a 1 mV step up is not
    with pytest.raises(m.MeasureError):
        m.trip_on_ramp(t, bumped, hit, 0.6)
    rising = [0.26 + 0.5e-3 * ti * 1e6 for ti in t]
    with pytest.raises(m.MeasureError):
        m.trip_on_ramp(t, rising, [1.2 if v > 0.2731 else 0.0 for v in rising], 0.6)


def test_trip_on_ramp_needs_a_low_start_and_a_trip():
    t = [0, 1, 2]
    with pytest.raises(m.MeasureError):
        m.trip_on_ramp(t, [0.3, 0.29, 0.28], [1.2, 1.2, 1.2], 0.6)
    with pytest.raises(m.MeasureError):
        m.trip_on_ramp(t, [0.3, 0.29, 0.28], [0, 0, 0], 0.6)


def test_trip_on_ramp_reads_only_after_its_start():
    # held high above the trip for 1 us while the output settles from a wrong start, then falling
    t = [i * 1e-7 for i in range(201)]
    vth = [0.32 if ti < 1e-6 else 0.32 - 10e-3 * (ti - 1e-6) * 1e6 for ti in t]
    hit = [1.2 if ti < 0.3e-6 else (1.2 if v < 0.2731 else 0.0) for ti, v in zip(t, vth)]
    assert m.trip_on_ramp(t, vth, hit, 0.6, 1e-6) == pytest.approx(0.2731, abs=1.1e-3)
    with pytest.raises(m.MeasureError):
        m.trip_on_ramp(t, vth, hit, 0.6)          # from the first sample the output starts high
    with pytest.raises(m.MeasureError):
        m.trip_on_ramp(t, vth, hit, 0.6, 30e-6)   # a start outside the waveform


def test_strobed_edges_counts_back_to_back_strobes():
    # clock edges every 100 ns; the strobe is high after edges 2, 3, 4 (three in a row) and 7
    edges = [k * 100e-9 for k in range(1, 11)]
    t, v = [0.0], [0.0]
    for k, e in enumerate(edges, 1):
        high = 1.2 if k in (2, 3, 4, 7) else 0.0
        t += [e + 1e-9, e + 99e-9]
        v += [high, high]
    found = m.strobed_edges(t, v, 0.6, edges[:-1])
    assert [round(e / 100e-9) for e in found] == [3, 4, 5, 8]
    assert m.min_gap(found) == pytest.approx(100e-9)
    assert len(m.rising_edges(t, v, 0.6)) == 2          # what rising edges alone would see
    with pytest.raises(m.MeasureError):
        m.strobed_edges(t, v, 0.6, [2e-6])
    with pytest.raises(m.MeasureError):
        m.strobed_edges(t, v[:-1], 0.6, edges[:-1])


def test_threshold_parts_known_answer_and_sign():
    # a seed with 2 % less gain than the corner: VTH set through the corner's gain lies
    # 820 x (1/0.98 - 1) = 16.7 e higher in that seed's electrons
    gain_term, residual = m.threshold_parts(840.0, 820, 0.33e15, 0.33e15 * 0.98)
    assert gain_term == pytest.approx(16.73, abs=0.01)
    assert residual == pytest.approx(840.0 - 820 - 16.73, abs=0.01)
    # the same seed with more gain than the corner: the term changes sign
    gain_term, _ = m.threshold_parts(800.0, 820, 0.33e15 * 0.98, 0.33e15)
    assert gain_term == pytest.approx(-16.4, abs=0.01)


@pytest.mark.parametrize("bad", [(math.nan, 820, 1.0, 1.0), (800.0, 820, 0.0, 1.0), (800.0, 820, 1.0, -1.0)])
def test_threshold_parts_rejects_garbled_input(bad):
    with pytest.raises(m.MeasureError):
        m.threshold_parts(*bad)
