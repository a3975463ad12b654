"""Running ngspice for the channel bench: decks in a run folder, figures read back.

Every deck gets the corner's header (models, temperature, vdd, seed) and the cells' netlist
that the sign-off run hands over, then the channel and the bench fixture. A run that
ngspice ends with an error, or whose expected figures or waveform files are missing, raises
SimulationError: it is never read as a zero.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ngspice lines that make a run's results worthless.
_FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                    r"no such vector|Unable to open|is not a valid .* line|^Undefined parameter|"
                    r"Too (few|many) parameters", re.M)
_FIGURE = re.compile(r"^res_(\w+) = (\S+)\s*$", re.M)


class SimulationError(RuntimeError):
    """A simulation failed or did not give what its deck promises."""


def nominal_header(text):
    """The same corner without mismatch: each mismatch section of the kit's corner libraries
    replaced by its nominal one (used for the corner's own gain, which sets VTH)."""
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".lib "):
            line = re.sub(r"_mismatch\b", "", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(title, header, netlist, body):
    """A whole deck: header file, cells, the channel, then the bench's own lines."""
    return "\n".join([
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "cells" / "channel.spice"}"',
        body.strip(),
        ".end",
        "",
    ])


def run(folder, name, text, minutes=30):
    """Run one deck in folder; return its log. Raises SimulationError on any ngspice error."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran out of its {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if _FATAL.search(line) and "osdi" not in line.lower()]
    if done.returncode != 0 or bad:
        first = bad[0] if bad else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({first}); see {path.with_suffix('.log')}")
    check_initial_solutions(log, name)
    return log


def check_initial_solutions(log, name):
    """Every transient must start from a powered operating point. Where Newton, gmin and source
    stepping all fail, ngspice can report the transient fallback as finished and still start the
    transient from zero, with no error: VDD then reads 0 in the initial solution's table."""
    tables = log.split("Initial Transient Solution")[1:]
    for number, table in enumerate(tables, 1):
        row = re.search(r"^vdd\s+(\S+)\s*$", table.split("No. of Data Rows")[0], re.M | re.I)
        if not row:
            raise SimulationError(f"{name}: initial solution {number} has no vdd row")
        try:
            vdd = float(row.group(1))
        except ValueError:
            raise SimulationError(f"{name}: initial solution {number}: vdd = {row.group(1)!r}") from None
        if abs(vdd) < 0.1:
            raise SimulationError(f"{name}: the operating point failed, transient {number} starts from vdd = {vdd:g} V")


# The startup deck's solver settings, for a second try of a deck that ngspice could not solve.
RERUN_OPTIONS = ".options klu trtol=1"


def run_with_rerun(folder, name, text, minutes=30, runner=None):
    """run(); where ngspice failed, once more as NAME_rerun with KLU and trtol=1: at ss_cold gmin
    stepping can end in NaN and the transient fallback of the operating point then stop with
    'timestep too small'. A deck that runs .noise is not rerun (ngspice's .noise has no KLU).
    The rerun is reported on stderr; a second failure stands."""
    runner = runner or run
    try:
        return runner(folder, name, text, minutes)
    except SimulationError as error:
        if "\nnoise " in text or ".control\n" not in text:
            raise
        print(f"{error}; rerun with {RERUN_OPTIONS}", file=sys.stderr)
        return runner(folder, f"{name}_rerun", text.replace(".control\n", f"{RERUN_OPTIONS}\n.control\n", 1), minutes)


def figures(log, names, where):
    """The 'res_NAME = number' lines a deck echoed, as floats; every name must be there."""
    found = {key: value for key, value in _FIGURE.findall(log)}
    out = {}
    for name in names:
        if name not in found:
            raise SimulationError(f"{where}: the deck printed no res_{name}")
        try:
            out[name] = float(found[name])
        except ValueError:
            raise SimulationError(f"{where}: res_{name} = {found[name]!r} is not a number") from None
    return out


def read_wrdata(path, count):
    """Columns of an ngspice wrdata file of count vectors: (scale, [vector values, ...])."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name}: the waveform file is missing")
    scale, columns = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise SimulationError(f"{path.name}: line {number} has {len(words)} columns, not {2 * count}")
        try:
            row = [float(w) for w in words]
        except ValueError:
            raise SimulationError(f"{path.name}: line {number} is not numbers") from None
        scale.append(row[0])
        for k in range(count):
            columns[k].append(row[2 * k + 1])
    if len(scale) < 2:
        raise SimulationError(f"{path.name}: fewer than two points")
    return scale, columns


def environment_value(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise SimulationError(f"{name} is not set: run this bench through the sign-off run or make")
    return value
