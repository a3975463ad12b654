"""benches/ratio.sp, the pole-zero ratio and the undershoot at 1 nA, on a stand-in core whose
currents and SHO waveform are written in: tests/cases/ratio_core.spice."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
CORE = Path(__file__).parent / "cases" / "ratio_core.spice"


def run_deck(tmp_path, core_text, params=""):
    core = tmp_path / "core.spice"
    core.write_text(core_text)
    lines = (BENCHES / "ratio.sp").read_text().splitlines()
    text = "\n".join([lines[0], ".param vdd=1.2"] + lines[1:])
    text = text.replace(".include fixture.inc", f".include {BENCHES / 'fixture.inc'}")
    text = text.replace(".include trimbits.inc", f".include {BENCHES / 'trimbits.inc'}")
    text = text.replace(".include ../cells/channel.spice", f".include {core}\n{params}")
    (tmp_path / "case.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    return done, dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))


@pytest.mark.parametrize("impz, ratio", [("58.8n", 5.0), ("53.2n", -5.0)])
def test_ratio_sign_and_size(tmp_path, impz, ratio):
    done, got = run_deck(tmp_path, CORE.read_text(), f".param impz={impz}")
    assert done.returncode == 0, done.stdout[-2000:]
    assert float(got["i_mf_na"]) == pytest.approx(1.0, rel=1e-3)
    assert float(got["ratio_err_pct"]) == pytest.approx(ratio, abs=0.05)


def test_known_undershoot(tmp_path):
    done, got = run_deck(tmp_path, CORE.read_text())
    # base 0.27 V, peak 0.70 V, dip to 0.26 V: 0.01 / 0.43
    assert float(got["us_1n_pct"]) == pytest.approx(100 * 0.01 / 0.43, rel=0.01)
    assert float(got["t_low_us"]) == pytest.approx(18.0, abs=0.1)


def test_no_dip_reads_zero(tmp_path):
    flat = CORE.read_text().replace("{tdip} 0.26 {tdip+3u} 0.269", "{tdip} 0.275 {tdip+3u} 0.272")
    done, got = run_deck(tmp_path, flat)
    assert float(got["us_1n_pct"]) == 0.0


def test_dip_at_the_end_of_the_run_prints_no_figure(tmp_path):
    done, got = run_deck(tmp_path, CORE.read_text(), ".param tdip=45u")
    assert "us_1n_pct" not in got
    assert "lies at the end of the run" in done.stdout


def test_missing_shaper_output_fails(tmp_path):
    done, got = run_deck(tmp_path, CORE.read_text().replace("vsho sho", "vsho shx"))
    assert "us_1n_pct" not in got
