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


# THE COLUMN
COLUMN = """column tt pixels 2 seed 1 pulses 20 gap_ns 5000 shutter_us 5000
pixel tt 0 -35.2 18
pixel tt 1 102.0 9
charges tt 4 800 25
column tt 0 18 20 0 4 16 20
column tt 1 9 20 0 0 10 20
count tt 0 1e+05 1000000.0 101 97
count tt 1 1e+06 1000000.0 1003 4095
failures tt 0
"""


def test_parse_column_reads_a_run():
    run = scan.parse_column(COLUMN)
    assert run["pixels"] == 2
    assert run["charges"] == [800, 825, 850, 875]
    assert run["offsets"][1] == (102.0, 9)
    assert run["curves"][0] == (18, 20, [0, 4, 16, 20])
    assert run["counts"][1] == (1, 1e6, 1e6, 1003, 4095)
    assert run["failures"] == 0


@pytest.mark.parametrize("bad", [COLUMN.replace("0 4 16 20", "0 4 16"), COLUMN.replace("0 4 16 20", "0 4 16 21"),
                                 COLUMN.replace("1003 4095", "1003 4096"), COLUMN.replace("failures tt 0\n", ""),
                                 COLUMN.replace("column tt 1 9", "column tt 0 9"),
                                 COLUMN.replace("pixel tt 1 102.0 9\n", ""), COLUMN.replace("-35.2", "x"), ""])
def test_parse_column_refuses_garbled_runs(bad):
    with pytest.raises(MeasureError):
        scan.parse_column(bad)


def test_fifty_percent_point_known_answer():
    assert scan.fifty_percent_point([800, 825, 850, 875], [0, 4, 16, 20], 20) == pytest.approx(837.5)
    # counts against twice the pulses move the point to the top of the scan
    assert scan.fifty_percent_point([800, 825, 850, 875], [0, 4, 16, 20], 40) == pytest.approx(875.0)


@pytest.mark.parametrize("charges, counts, pulses", [([800, 825, 850], [20, 10, 0], 20),    # falling edge
                                                      ([850, 825, 800], [0, 10, 20], 20),    # charges reversed
                                                      ([800, 825, 850], [0, 10, 21], 20),    # more than sent
                                                      ([800, 825, 850], [0, 10], 20),        # a count missing
                                                      ([], [], 20), ([800, 825], [0, 20], 0)])
def test_fifty_percent_point_refuses(charges, counts, pulses):
    with pytest.raises(MeasureError):
        scan.fifty_percent_point(charges, counts, pulses)


def test_column_thresholds_of_every_pixel():
    found = scan.column_thresholds(scan.parse_column(COLUMN))
    assert found == {0: pytest.approx(837.5), 1: pytest.approx(850.0)}


def test_count_rate_known_answer():
    rows = [(0, 1e5, 1e6, 100, 96), (2, 1e5, 1e6, 104, 98), (1, 1e6, 1e6, 990, 4095), (3, 1e6, 1e6, 1010, 400)]
    low, high = scan.count_rate(rows)
    assert low["rate"] == 1e5 and low["pixels"] == 2
    assert low["sent_rate"] == pytest.approx(1.02e5)
    assert low["counted_rate"] == pytest.approx(0.97e5)
    assert low["share"] == pytest.approx(97 / 102)
    assert low["saturated"] == 0
    assert high["counted_rate"] == pytest.approx((4095 + 400) / 2 / 1e-3)
    assert high["saturated"] == 1


@pytest.mark.parametrize("rows", [[], [(0, 1e5, 1e6, 100, 96), (1, 1e5, 2e6, 100, 96)], [(0, 1e5, 1e6, 100, 4096)],
                                  [(0, 1e5, 1e6, -1, 0)], [(0, 0.0, 1e6, 100, 96)]])
def test_count_rate_refuses(rows):
    with pytest.raises(MeasureError):
        scan.count_rate(rows)
