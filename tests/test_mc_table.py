"""girnel.mc_table on run folders written here: known spread, the code range, a failed seed, a bad
folder."""
import statistics

import pytest

from girnel import mc_table


def write(folder, name, code, pre, thr, gain_term=3.0, residual=-3.0):
    run = folder / name
    run.mkdir()
    (run / "command.log").write_text(f"cycles = 78\ntrim_code = {code}\npretrim_e = {pre}\nthr_e = {thr}\n"
                                     f"gain_term_e = {gain_term}\nresidual_e = {residual}\n")


def test_lists_each_seed_and_the_sigma(tmp_path, capsys):
    write(tmp_path, "tt_sample_1", 18, 700, 810, 5.0, -15.0)
    write(tmp_path, "tt_sample_2", 14, 900, 830, -5.0, 15.0)
    write(tmp_path, "tt_sample_10", 16, 820, 820, 1.0, -1.0)
    write(tmp_path, "tt", 16, 800, 800)            # the unseeded run is not a seed
    assert mc_table.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    lines = [line for line in out.splitlines() if line.startswith("tt_sample")]
    assert [line.split()[0] for line in lines] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]
    sigma = next(line for line in out.splitlines() if line.startswith("sigma")).split()
    assert float(sigma[2]) == round(statistics.stdev([700, 900, 820]), 1)
    assert float(sigma[3]) == round(statistics.stdev([810, 830, 820]), 1)
    assert float(sigma[4]) == round(statistics.stdev([5, -5, 1]), 1)
    assert float(sigma[5]) == round(statistics.stdev([-15, 15, -1]), 1)
    assert "mean code 16.0; codes left below 16.0, above 15.0" in out


def test_code_range_known_answer_both_sides():
    mean, below, above, below_sigma, above_sigma = mc_table.code_range([20, 22, 24])
    assert (mean, below, above) == (22, 22, 9)
    assert below_sigma == pytest.approx(11.0) and above_sigma == pytest.approx(4.5)
    # a low mean leaves little below and much above
    mean, below, above, below_sigma, above_sigma = mc_table.code_range([2, 4, 6])
    assert (below, above) == (4, 27) and below_sigma == pytest.approx(2.0)


def test_a_seed_without_figures_fails(tmp_path, capsys):
    write(tmp_path, "tt_sample_1", 18, 700, 810)
    (tmp_path / "tt_sample_2").mkdir()
    (tmp_path / "tt_sample_2" / "command.log").write_text("channel bench failed: trip_final_coarse\n")
    assert mc_table.main([str(tmp_path)]) == 1
    assert "tt_sample_2" in capsys.readouterr().out


def test_a_missing_folder_fails(tmp_path):
    assert mc_table.main([str(tmp_path / "nothing")]) == 2
    assert mc_table.main([str(tmp_path)]) == 1
