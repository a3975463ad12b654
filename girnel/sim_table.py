"""The channel bench's figures of one `make sim` run as a short labelled table."""
import re
import sys
from pathlib import Path

# figure, label, unit, format
ROWS = (
    ("gain_sample_vfc", "gain, 1640 e at 0 nA", "V/fC", "{:.3f}"),
    ("tpeak_ns", "peaking time", "ns", "{:.0f}"),
    ("baseline_v", "baseline at SHO", "V", "{:.4f}"),
    ("noise_rms_mv", "baseline noise at SHO, .noise estimate", "mV rms", "{:.2f}"),
    ("trim_code", "trim code found", "", "{:.0f}"),
    ("cycles", "calibration cycles", "", "{:.0f}"),
    ("thr_e", "threshold after trim (820 e set)", "e", "{:.1f}"),
    ("hits_5p9", "hits for one 1640 e photon", "", "{:.0f}"),
    ("hits_22", "hits for one 6100 e photon", "", "{:.0f}"),
    ("false_hits", "hits in 5 us of baseline", "", "{:.0f}"),
)
SOURCE = ("preamp and shaper from their extraction (Magic, capacitance only); bias bank, "
          "discriminator and trim DAC from their schematics; calibrator RTL in d_cosim")


class TableError(RuntimeError):
    """The run left no log, or its log lacks a figure of the table."""


def read_figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (-?[0-9.eE+-]+)\s*$", text, re.M)}


def table(figures, title):
    missing = [name for name, *_ in ROWS if name not in figures]
    if missing:
        raise TableError(f"the channel bench printed no {', '.join(missing)}")
    width = max(len(label) for _, label, _, _ in ROWS)
    lines = [f"Girnel channel, {title}", f"source: {SOURCE}", ""]
    for name, label, unit, form in ROWS:
        lines.append(f"  {label:<{width}}  {form.format(figures[name]):>8} {unit}".rstrip())
    return "\n".join(lines)


def find_log(folder):
    logs = sorted(Path(folder).glob("*/command.log"))
    if len(logs) != 1:
        raise TableError(f"{folder}: expected one run of the channel bench, found {len(logs)}")
    return logs[0]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m girnel.sim_table RUN_FOLDER TITLE", file=sys.stderr)
        return 2
    try:
        print(table(read_figures(find_log(argv[0]).read_text()), argv[1]))
    except TableError as error:
        print(f"sim_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
