"""make sim's table: labelled figures from the channel bench's log, and a clear failure when the
log is missing or lacks a figure."""
import pytest

from girnel import sim_table

LOG = """trip point by bisection
cycles = 80
thr_e = 812.5
hits_5p9 = 1
false_hits = 0
hits_22 = 1
trim_code = 17
gain_sample_vfc = 0.3298
tpeak_ns = 266.04
baseline_v = 0.27086
noise_rms_mv = 1.93
cpu_s = 191
"""


def test_table_labels_each_figure():
    text = sim_table.table(sim_table.read_figures(LOG), "tt at 27 C")
    assert "tt at 27 C" in text and "extraction" in text
    assert "gain, 1640 e at 0 nA" in text and "0.330 V/fC" in text
    assert "peaking time" in text and "266 ns" in text
    assert "trim code found" in text and " 17" in text
    assert "812.5 e" in text
    assert "cpu" not in text


def test_garbled_figure_is_missing():
    broken = LOG.replace("trim_code = 17", "trim_code = seventeen")
    with pytest.raises(sim_table.TableError, match="trim_code"):
        sim_table.table(sim_table.read_figures(broken), "tt")


def test_no_log_fails(tmp_path):
    with pytest.raises(sim_table.TableError, match="found 0"):
        sim_table.find_log(tmp_path)
    assert sim_table.main([str(tmp_path), "tt"]) == 1


def test_two_logs_fail(tmp_path):
    for name in ("tt", "tt_temp"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(LOG)
    with pytest.raises(sim_table.TableError, match="found 2"):
        sim_table.find_log(tmp_path)
