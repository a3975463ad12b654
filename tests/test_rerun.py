"""run_with_rerun: a deck that ngspice failed on runs once more with the startup deck's solver
settings; a .noise deck and a second failure stand."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from girnel.spice import RERUN_OPTIONS, SimulationError, check_initial_solutions, run_with_rerun  # noqa: E402


class Runner:
    """Stands in for ngspice: fails the first `fails` calls, records each deck it was given."""

    def __init__(self, fails):
        self.fails = fails
        self.calls = []

    def __call__(self, folder, name, text, minutes):
        self.calls.append((name, text))
        if len(self.calls) <= self.fails:
            raise SimulationError(f"{name}: ngspice failed (timestep too small)")
        return f"log of {name}"


DECK = "* trip\nv1 a 0 1\n.control\nset num_threads=1\ntran 1n 1u\n.endc\n.end\n"


def test_passing_deck_runs_once():
    runner = Runner(0)
    assert run_with_rerun("f", "trip", DECK, runner=runner) == "log of trip"
    assert [n for n, _ in runner.calls] == ["trip"]


def test_failed_deck_reruns_with_the_startup_solver(capsys):
    runner = Runner(1)
    assert run_with_rerun("f", "trip", DECK, runner=runner) == "log of trip_rerun"
    name, text = runner.calls[1]
    assert name == "trip_rerun"
    assert text.index(RERUN_OPTIONS) < text.index(".control")
    assert text.count(RERUN_OPTIONS) == 1
    assert "rerun" in capsys.readouterr().err


def test_second_failure_stands():
    with pytest.raises(SimulationError, match="trip_rerun"):
        run_with_rerun("f", "trip", DECK, runner=Runner(2))


def test_noise_deck_is_not_rerun():
    runner = Runner(1)
    deck = DECK.replace("tran 1n 1u", "noise v(a) v1 dec 10 1 1g")
    with pytest.raises(SimulationError):
        run_with_rerun("f", "noise", deck, runner=runner)
    assert len(runner.calls) == 1


TABLE = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                       {vdd}
vss                                          0
ibias                                    1.024

No. of Data Rows : 11623
"""


def test_powered_initial_solutions_pass():
    check_initial_solutions("Circuit: x\n" + TABLE.format(vdd="1.14") + TABLE.format(vdd="1.26"), "trip")
    check_initial_solutions("a log with no transient", "noise")


@pytest.mark.parametrize("log, says", [
    (TABLE.format(vdd="1.14") + TABLE.format(vdd="0"), "transient 2 starts from vdd = 0"),
    (TABLE.format(vdd="0") + TABLE.format(vdd="1.14"), "transient 1 starts from vdd = 0"),
    (TABLE.replace("vdd ", "vcc ").format(vdd="1.2"), "no vdd row"),
    (TABLE.format(vdd="one"), "vdd = 'one'"),
])
def test_unpowered_or_garbled_initial_solution_fails(log, says):
    with pytest.raises(SimulationError, match=says):
        check_initial_solutions(log, "calibration")
