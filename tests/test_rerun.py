"""run_with_rerun: a deck that ngspice failed on runs once more with the startup deck's solver
settings; a .noise deck and a second failure stand."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from girnel.spice import RERUN_OPTIONS, SimulationError, run_with_rerun  # noqa: E402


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
