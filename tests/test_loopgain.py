"""benches/loopgain.inc, the phase-margin measurement of the loops bench, on a case whose
answer follows from the circuit: two-pole loops of transconductors and RC loads."""
import cmath
import math
import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def margin(load):
    """Phase margin of tests/cases/tian_two_loops.sp's loop with load resistance `load`,
    from its transfer function: T = gm1*Z1 * gm2*(ZA||ZB)."""
    def t(f):
        s = 2j * math.pi * f
        z1 = 1 / (1 / 100e3 + s * 10e-12)
        za = 1 / (1 / load + s * 1e-12)
        zb = 1 / (1 / 20e3 + s * 1e-12)
        return 1e-3 * z1 * 1e-3 / (1 / za + 1 / zb)
    lo, hi = 1.0, 1e10
    for _ in range(200):                 # bisection on |T| = 1, a fixed count
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(t(mid)) > 1 else (lo, mid)
    return 180 + math.degrees(cmath.phase(t(lo)))


def run_case(tmp_path, text):
    deck = tmp_path / "case.sp"
    deck.write_text(text.replace("../../benches/loopgain.inc", str(CASES.parent.parent / "benches" / "loopgain.inc")))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done, dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))


def test_known_margins_and_worst_in_both_orders(tmp_path):
    done, got = run_case(tmp_path, (CASES / "tian_two_loops.sp").read_text())
    assert done.returncode == 0, done.stdout[-2000:]
    m10, m5 = margin(10e3), margin(5e3)
    assert m10 == pytest.approx(19.29, abs=0.05) and m5 == pytest.approx(31.41, abs=0.05)
    assert float(got["first_pm_case1"]) == pytest.approx(m10, abs=0.3)
    assert float(got["first_pm_case2"]) == pytest.approx(m5, abs=0.3)
    assert float(got["second_pm_case1"]) == pytest.approx(m5, abs=0.3)
    assert float(got["second_pm_case2"]) == pytest.approx(m10, abs=0.3)
    # the worst of each loop, whichever case it falls in
    assert float(got["first_pm"]) == pytest.approx(m10, abs=0.3)
    assert float(got["second_pm"]) == pytest.approx(m10, abs=0.3)


def test_a_missing_node_fails(tmp_path):
    text = (CASES / "tian_two_loops.sp").read_text().replace("set anodes = ( a c )", "set anodes = ( a nonode )")
    done, got = run_case(tmp_path, text)
    # loop 1 still measures; loop 2 gives no number at all (never a stale one) and an error
    assert float(got["first_pm"]) == pytest.approx(margin(10e3), abs=0.3)
    assert "second_pm" not in got and "second_pm_case1" not in got
    assert "v(nonode)" in done.stdout + done.stderr
