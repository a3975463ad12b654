"""The calibrator's reset test sees an unreset trim, and its bench passes a calibrator without noise."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CALIBRATOR = ROOT / "rtl" / "calibrator.sv"
FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.M)
TRIM_RESET = "      trim        <= 5'b10000;\n"


def make(*words):
    return subprocess.run(["make", "--no-print-directory", *words], cwd=ROOT, capture_output=True, text=True,
                          timeout=600)


def test_reset_test_passes_the_calibrator(tmp_path):
    done = make("rtl-reset", f"RTL_DIR={tmp_path}")
    assert done.returncode == 0, done.stderr
    assert dict(FIGURE.findall(done.stdout)) == {"reset_x": "0"}


def test_reset_test_sees_a_trim_without_reset(tmp_path):
    source = CALIBRATOR.read_text()
    assert source.count(TRIM_RESET) == 1
    (tmp_path / "calibrator.sv").write_text(source.replace(TRIM_RESET, ""))
    done = make("rtl-reset", f"RTL_DIR={tmp_path / 'build'}", f"RTL_CALIBRATOR={tmp_path / 'calibrator.sv'}")
    assert done.returncode == 0, done.stderr
    figures = dict(FIGURE.findall(done.stdout))
    assert int(figures["reset_x"]) >= 5, done.stdout


def test_bench_without_noise(tmp_path):
    # a model with no noise: every count is 0 or full, so the passes step 4 and 2 LSB and the code
    # lands within 2 LSB of the ideal
    params = tmp_path / "params"
    params.mkdir()
    (params / "tt.svh").write_text("`define GIRNEL_MODEL_PARAMS .GAIN_UV_PER_E(53.0)\n")
    binary = tmp_path / "build" / "tb" / "Vcalibrator_tb"
    done = make(str(binary), f"RTL_DIR={tmp_path / 'build'}", f"RTL_PARAMS={params}")
    assert done.returncode == 0, done.stderr
    run = subprocess.run([str(binary), "+seeds=60"], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    figures = {name: int(value) for name, value in FIGURE.findall(run.stdout)}
    assert figures["seeds"] == 60 and figures["seeds_reset"] == 20
    assert figures["failures"] == 0, run.stderr
    assert figures["cycles"] == 80 and 1 <= figures["worst_lsb"] <= 2
