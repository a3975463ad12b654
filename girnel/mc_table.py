"""Each mismatch seed's threshold before and after trim, from a folder of channel-bench runs."""
import re
import statistics
import sys
from pathlib import Path

FIGURES = ("trim_code", "pretrim_e", "thr_e", "gain_term_e", "residual_e", "cycles")
TOP_CODE = 31


def read(log):
    found = dict(re.findall(r"^(\w+) = (\S+)\s*$", log.read_text(), re.M)) if log.exists() else {}
    try:
        return {name: float(found[name]) for name in FIGURES}
    except (KeyError, ValueError):
        return None


def code_range(codes):
    """Mean code, and the codes left below it (to 0) and above it (to 31), each also in sigmas of
    the codes over seeds; the sigma is None for fewer than two seeds."""
    mean = statistics.fmean(codes)
    sigma = statistics.stdev(codes) if len(codes) >= 2 else None
    below, above = mean, TOP_CODE - mean
    if sigma:
        return mean, below, above, below / sigma, above / sigma
    return mean, below, above, None, None


def main(argv):
    if len(argv) != 1 or not Path(argv[0]).is_dir():
        print("usage: python3 -m girnel.mc_table FOLDER (a folder of channel-bench runs)", file=sys.stderr)
        return 2
    runs = [p for p in Path(argv[0]).iterdir() if re.search(r"_sample_\d+$", p.name)]
    if not runs:
        print(f"{argv[0]}: no seeded runs", file=sys.stderr)
        return 1
    runs.sort(key=lambda p: (p.name.rsplit("_sample_", 1)[0], int(p.name.rsplit("_", 1)[1])))
    print(f"{'run':24} {'code':>5} {'before trim':>12} {'after trim':>11} {'gain term':>10} "
          f"{'residual':>9} {'cycles':>7}")
    rows, failed = [], 0
    for run in runs:
        got = read(run / "command.log")
        if got is None:
            failed += 1
            print(f"{run.name:24} failed: see {run / 'command.log'}")
            continue
        rows.append(got)
        print(f"{run.name:24} {got['trim_code']:5.0f} {got['pretrim_e']:12.1f} {got['thr_e']:11.1f} "
              f"{got['gain_term_e']:10.1f} {got['residual_e']:9.1f} {got['cycles']:7.0f}")
    if len(rows) >= 2:
        sigmas = [statistics.stdev(r[name] for r in rows) for name in ("pretrim_e", "thr_e", "gain_term_e", "residual_e")]
        print(f"{'sigma (e)':24} {'':5} " + " ".join(f"{v:{w}.1f}" for v, w in zip(sigmas, (12, 11, 10, 9))))
    if rows:
        mean, below, above, below_sigma, above_sigma = code_range([r["trim_code"] for r in rows])
        spread = f" ({below_sigma:.1f} and {above_sigma:.1f} sigma of the codes)" if below_sigma else ""
        print(f"mean code {mean:.1f}; codes left below {below:.1f}, above {above:.1f}{spread}")
    print("electrons are input electrons, referred through each seed's own gain")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
