"""The scans' readings: S-curve crossings, dead time, and refusal of garbled runs."""
import math

import pytest

from girnel import scan
from girnel.measure import MeasureError

RUN = """charges tt 5 800 25
curve tt 1 14 before 10 0 0 2 8 10
curve tt 1 15  after 10 0 5 10 10 10
rate tt 1640 1e+05 100 96 40000.0 1000000.0
"""


def test_parse_reads_a_run():
    run = scan.parse(RUN)
    assert run["charges"] == [800, 825, 850, 875, 900]
    assert run["curves"][1] == (1, 15, "after", 10, [0, 5, 10, 10, 10])
    assert run["rates"][0][3] == 96


@pytest.mark.parametrize("bad", [RUN.replace("0 0 2 8 10", "0 0 2 8"), RUN.replace("before", "middle"),
                                 RUN.replace("0 0 2 8 10", "0 0 2 8 11"), RUN.replace("96", "x"),
                                 "curve tt 1 14 before 10 0 0 2 8 10\n", ""])
def test_parse_refuses_garbled_runs(bad):
    with pytest.raises(MeasureError):
        scan.parse(bad)


def test_crossing_known_answer():
    assert scan.crossing([800, 825, 850, 875], [0.0, 0.2, 0.8, 1.0]) == pytest.approx(837.5)


def test_crossing_takes_the_rising_edge():
    # a falling curve has no rising crossing
    with pytest.raises(MeasureError):
        scan.crossing([800, 825, 850], [1.0, 0.4, 0.0])


def test_thresholds_of_both_passes():
    found = scan.thresholds(scan.parse(RUN))
    assert found["before"] == [pytest.approx(862.5)]
    assert found["after"] == [pytest.approx(825.0)]


def test_mean_sigma_known_answer():
    mean, sigma = scan.mean_sigma([800.0, 820.0, 840.0])
    assert mean == pytest.approx(820.0)
    assert sigma == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        scan.mean_sigma([800.0])


@pytest.mark.parametrize("tau", [200e-9, 450e-9])
def test_dead_time_known_answer(tau):
    rates = [1e4, 1e5, 1e6, 2e6, 5e6]
    counted = [n * math.exp(-n * tau) for n in rates]
    assert scan.dead_time(rates, counted) == pytest.approx(tau, rel=0.01)


def test_dead_time_refuses_too_few_counted_rates():
    with pytest.raises(MeasureError):
        scan.dead_time([1e6, 1e7], [1e4, 1e3])
    with pytest.raises(MeasureError):
        scan.dead_time([1e6], [5e5])
