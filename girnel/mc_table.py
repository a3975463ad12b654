"""List each mismatch seed's threshold before and after trim from a channel-bench run folder.

    python3 -m girnel.mc_table FOLDER

FOLDER holds one folder a run (CORNER or CORNER_sample_N), each with the channel bench's
command.log. Prints a row a seed and the spread (sigma) of both columns; a seed whose log
lacks a figure is listed as failed, and any failure makes the exit code 1.
"""
import re
import statistics
import sys
from pathlib import Path

FIGURES = ("trim_code", "pretrim_e", "thr_e", "cycles")


def read(log):
    found = dict(re.findall(r"^(\w+) = (\S+)\s*$", log.read_text(), re.M)) if log.exists() else {}
    try:
        return {name: float(found[name]) for name in FIGURES}
    except (KeyError, ValueError):
        return None


def main(argv):
    if len(argv) != 1 or not Path(argv[0]).is_dir():
        print("usage: python3 -m girnel.mc_table FOLDER (a folder of channel-bench runs)", file=sys.stderr)
        return 2
    runs = sorted(p for p in Path(argv[0]).iterdir() if re.search(r"_sample_\d+$", p.name))
    if not runs:
        print(f"{argv[0]}: no seeded runs", file=sys.stderr)
        return 1
    runs.sort(key=lambda p: (p.name.rsplit("_sample_", 1)[0], int(p.name.rsplit("_", 1)[1])))
    print(f"{'run':24} {'code':>5} {'before trim (e)':>16} {'after trim (e)':>15} {'cycles':>7}")
    rows, failed = [], 0
    for run in runs:
        got = read(run / "command.log")
        if got is None:
            failed += 1
            print(f"{run.name:24} failed: see {run / 'command.log'}")
            continue
        rows.append(got)
        print(f"{run.name:24} {got['trim_code']:5.0f} {got['pretrim_e']:16.1f} {got['thr_e']:15.1f} {got['cycles']:7.0f}")
    if len(rows) >= 2:
        print(f"{'sigma':24} {'':5} {statistics.stdev(r['pretrim_e'] for r in rows):16.1f} "
              f"{statistics.stdev(r['thr_e'] for r in rows):15.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
