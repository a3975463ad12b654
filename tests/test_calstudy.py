"""The calibrator study builds, prints finite figures, knows a few answers, fits the disc and refuses bad input."""
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "build" / "calstudy" / "gap1" / "Vcalstudy_tb"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
TT = ["+noise_e=35.7", "+spread_e=111", "+lsb_e=18.3"]
TT_MEASURED = TT + ["+series=0.72", "+lsb_mv=1.037", "+disc_tau_ns=250", "+disc_knee_mv=4"]


def parse(text):
    """Blocks of figures, one a case, split at each 'case = NAME' line."""
    cases, current = {}, None
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name == "case":
            current = cases.setdefault(value, {})
        elif current is None:
            raise ValueError(f"figure before any case: {line}")
        else:
            current[name] = float(value)
    return cases


def study(*args):
    done = subprocess.run([str(STUDY), *args], capture_output=True, text=True, timeout=120)
    return done, parse(done.stdout).get("case", {})


@pytest.fixture(scope="module")
def built():
    done = subprocess.run(["make", "--no-print-directory", "calstudy-build"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    assert STUDY.exists()


def test_every_case_prints_finite_figures(built):
    done = subprocess.run(["make", "--no-print-directory", "calstudy", "CALSTUDY_SEEDS=40"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    cases = parse(done.stdout)
    assert len(cases) == 9
    for name, figures in cases.items():
        for key in ("sigma_e", "worst_e", "cycles", "clamps", "overflows", "sigma_old_e", "sigma_sar_e",
                    "saturated_old", "code_at_31p8"):
            assert key in figures, (name, key)
        assert all(math.isfinite(v) for v in figures.values()), name
        assert figures["cycles"] <= 80 and figures["overflows"] == 0 and figures["hold_errors"] == 0
        assert figures["code_at_31p8"] == 31 and figures["ends_wraps"] == 0


def test_former_sar_without_noise_leaves_the_floor_of_the_code(built):
    # no noise, an instant disc, offsets well inside the range: the SAR keeps the largest code
    # below the trip, so the residual is uniform over one LSB below zero
    done, f = study("+noise_e=0.001", "+spread_e=40", "+lsb_e=18.3", "+disc_tau_ns=0", "+seeds=600", "+ends=0")
    assert done.returncode == 0, done.stderr
    assert f["sigma_sar_e"] == pytest.approx(18.3 / math.sqrt(12), abs=0.5)
    assert f["mean_sar_e"] == pytest.approx(-18.3 / 2, abs=1.0)
    assert f["worst_sar_e"] <= 18.3


def test_fitted_disc_s_curve(built):
    # the transistors: sigma ~1.2 mV, 0.6 of the 2 mV at SHO; HIT high below the trip
    done, f = study(*TT_MEASURED, "+seeds=2", "+ends=0", "+scurve=200")
    assert done.returncode == 0, done.stderr
    assert 0.5 <= f["scurve_sigma_over_sho"] <= 0.7
    assert 1.0 <= f["scurve_sigma_mv"] <= 1.45
    points = dict((float(m.group(1)), float(m.group(2))) for m in
                  re.finditer(r"scurve_at (\S+) mV: high (\S+),", done.stdout))
    assert len(points) == 9
    assert points[-3.0] > 0.95 and points[3.0] < 0.05 and 0.4 < points[0.0] < 0.6
    assert all(points[a] >= points[b] for a, b in zip(sorted(points), sorted(points)[1:]))


def test_fitted_disc_is_transistor_like_and_the_new_scheme_beats_it(built):
    # the present scheme against the fitted disc: counts saturate often and the spread is far
    # above the former disc's ~12 e; the two-pass scheme cuts it
    done, f = study(*TT_MEASURED, "+seeds=1500", "+ends=0")
    assert done.returncode == 0, done.stderr
    assert f["saturated_old"] >= 0.25 and f["sigma_old_e"] >= 16.0
    assert f["sigma_e"] <= f["sigma_old_e"] - 3.0
    assert f["overflows"] == 0 and f["hold_errors"] == 0 and f["cycles"] <= 80


# exp(-s) * (1 + s + s^2 / 3) at s = 0.5, 1, 2 is the three-pole process of tau = 200 ns
@pytest.mark.parametrize("tau, rho", [(200.0, (0.9603, 0.8584, 0.5865)), (118.0, (0.89, 0.67, 0.28))])
def test_autocorrelation_fit(built, tau, rho):
    done, f = study(*TT, f"+rho1={rho[0]}", f"+rho2={rho[1]}", f"+rho4={rho[2]}", "+seeds=2", "+ends=0")
    assert done.returncode == 0, done.stderr
    assert f["tau_ns"] == pytest.approx(tau, abs=2.0)
    assert f["rho1_model"] == pytest.approx(rho[0], abs=0.01)
    assert f["rho4_model"] == pytest.approx(rho[2], abs=0.01)


def test_worst_seed_is_the_largest_of_its_parts(built):
    done, whole = study(*TT, "+seeds=40", "+ends=0")
    assert done.returncode == 0, done.stderr
    seed = int(whole["worst_seed"])
    _, alone = study(*TT, f"+first={seed}", f"+seeds={seed + 1}", "+ends=0")
    assert alone["worst_e"] == whole["worst_e"]
    for first, last in ((0, seed), (seed + 1, 40)):
        if last - first >= 1:
            _, part = study(*TT, f"+first={first}", f"+seeds={last}", "+ends=0")
            assert part["worst_e"] <= whole["worst_e"]


@pytest.mark.parametrize("args, says", [
    (["+spread_e=111"], "+noise_e=VALUE is required"),
    (["+noise_e=abc", "+spread_e=111"], "bad value for noise_e"),
    (["+noise_e=35.7x", "+spread_e=111"], "bad value for noise_e"),
    (["+noise_e=-3", "+spread_e=111"], "noise_e must lie"),
    (["+noise_e=35.7", "+spread_e=111", "+series=1.5"], "series must lie"),
    (["+noise_e=35.7", "+spread_e=111", "+rho1=0.5", "+rho2=0.6"], "rho1 > rho2"),
    (["+noise_e=35.7", "+spread_e=111", "+seeds=2.5"], "seeds must be a whole number"),
    (["+noise_e=35.7", "+spread_e=111", "+disc_knee_mv=-1"], "disc_knee_mv must lie"),
    (["+noise_e=35.7", "+spread_e=111", "+lsb_mv=0"], "lsb_mv must lie"),
])
def test_bad_parameters_fail(built, args, says):
    done = subprocess.run([str(STUDY), *args], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert says in done.stdout + done.stderr
