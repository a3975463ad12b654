"""girnel.mc_table on run folders written here: known spread, a failed seed, a bad folder."""
import statistics

from girnel import mc_table


def write(folder, name, code, pre, thr):
    run = folder / name
    run.mkdir()
    (run / "command.log").write_text(f"cycles = 78\ntrim_code = {code}\npretrim_e = {pre}\nthr_e = {thr}\n")


def test_lists_each_seed_and_the_sigma(tmp_path, capsys):
    write(tmp_path, "tt_sample_1", 18, 700, 810)
    write(tmp_path, "tt_sample_2", 14, 900, 830)
    write(tmp_path, "tt_sample_10", 16, 820, 820)
    write(tmp_path, "tt", 16, 800, 800)            # the unseeded run is not a seed
    assert mc_table.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    lines = [line for line in out.splitlines() if line.startswith("tt_sample")]
    assert [line.split()[0] for line in lines] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]
    sigma = out.splitlines()[-1].split()
    assert float(sigma[1]) == round(statistics.stdev([700, 900, 820]), 1)
    assert float(sigma[2]) == round(statistics.stdev([810, 830, 820]), 1)


def test_a_seed_without_figures_fails(tmp_path, capsys):
    write(tmp_path, "tt_sample_1", 18, 700, 810)
    (tmp_path / "tt_sample_2").mkdir()
    (tmp_path / "tt_sample_2" / "command.log").write_text("channel bench failed: trip_final_coarse\n")
    assert mc_table.main([str(tmp_path)]) == 1
    assert "tt_sample_2" in capsys.readouterr().out


def test_a_missing_folder_fails(tmp_path):
    assert mc_table.main([str(tmp_path / "nothing")]) == 2
    assert mc_table.main([str(tmp_path)]) == 1
