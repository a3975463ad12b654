"""The make targets refuse bad arguments with a clear message and a non-zero exit, before any
simulation starts."""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def make(*words):
    return subprocess.run(["make", "--no-print-directory", *words], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


@pytest.mark.parametrize("words, says", [
    (["sim", "CORNER=nokit"], "CORNER must be tt, ss or ff"),
    (["sim", "CORNER=tt", "TEMP=90"], "TEMP must be a number from -20 to 70"),
    (["sim", "CORNER=ss", "TEMP=-21"], "TEMP must be a number from -20 to 70"),
    (["sim", "TEMP=warm"], "TEMP must be a number from -20 to 70"),
    (["mc", "SEEDS=0"], "SEEDS must be a whole number of 2 or more"),
    (["mc", "SEEDS=1"], "SEEDS must be a whole number of 2 or more"),
    (["noise", "CORNER=xx"], "CORNER must be tt, ss or ff"),
    (["scan", "SCAN_SEEDS=1"], "SCAN_SEEDS must be a whole number of 2 or more"),
    (["scan", "SCAN_TRIALS=many"], "SCAN_TRIALS must be a whole number of 1 or more"),
    (["scan", "SCAN_PULSES=4096"], "SCAN_PULSES must be a whole number from 1 to 4095"),
    (["scan", "SCAN_SHUTTER_US=5ms"], "SCAN_SHUTTER_US must be a whole number of 10 or more"),
])
def test_bad_arguments_fail_with_a_message(words, says):
    done = make(*words)
    assert done.returncode != 0
    assert says in done.stderr


def test_good_arguments_pass_the_check():
    assert make("args", "CORNER=ff", "TEMP=70", "SEEDS=20").returncode == 0
    assert make("args", "CORNER=ss", "TEMP=-20").returncode == 0


def clean_copy(tmp_path):
    """The tracked files as they stand in the working tree, with no build folder."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        source = ROOT / name
        if source.is_file():
            target = tmp_path / name
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_bytes(source.read_bytes())
    return tmp_path


@pytest.mark.parametrize("target, needs", [
    ("sim", ("layout/core.py", "vlnggen")),
    ("mc", ("layout/core.py", "vlnggen")),
    ("noise", ("layout/core.py",)),
    ("model-params", ("layout/core.py",)),
    ("datasheet-plots", ("layout/core.py",)),
    ("crossings", ("layout/core.py",)),
])
def test_simulating_targets_build_first_from_a_clean_tree(tmp_path, target, needs):
    tree = clean_copy(tmp_path)
    assert not (tree / "build").exists()
    done = subprocess.run(["make", "-n", "--no-print-directory", target], cwd=tree, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    first_sim = next(i for i, line in enumerate(lines) if "signoff sim" in line)
    for word in needs:
        built = [i for i, line in enumerate(lines) if word in line]
        assert built and built[0] < first_sim, f"make {target} simulates before it runs {word}"
