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
])
def test_bad_arguments_fail_with_a_message(words, says):
    done = make(*words)
    assert done.returncode != 0
    assert says in done.stderr


def test_good_arguments_pass_the_check():
    assert make("args", "CORNER=ff", "TEMP=70", "SEEDS=20").returncode == 0
    assert make("args", "CORNER=ss", "TEMP=-20").returncode == 0
