#!/usr/bin/env python3
"""Writes doc/scan.md and its plots from the runs of model/scan_tb.sv and model/column_scan_tb.sv (make scan)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from girnel import scan  # noqa: E402
from girnel.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
ENERGIES = {1640: "5.9 keV", 6100: "22 keV"}


def load(folder):
    runs = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "scan.txt"
        if not path.exists():
            raise MeasureError(f"{path}: missing")
        runs[corner] = scan.parse(path.read_text())
    return runs


def load_column(folder):
    runs = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "column.txt"
        if not path.exists():
            raise MeasureError(f"{path}: missing")
        runs[corner] = scan.parse_column(path.read_text())
        if not runs[corner]["counts"]:
            raise MeasureError(f"{path}: no count-rate lines")
    return runs


def header_of(folder, corner):
    words = next(line.split() for line in (Path(folder) / corner / "column.txt").read_text().splitlines()
                 if line.startswith(f"column {corner} pixels "))
    return dict(zip(words[2::2], words[3::2]))


def rate_table(run, electrons):
    rows = [r for r in run["rates"] if r[0] == electrons]
    if not rows:
        raise MeasureError(f"no count-rate rows at {electrons} e")
    rates = [r[1] for r in rows]
    counted = [r[1] * r[3] / r[2] for r in rows]
    return rows, rates, counted


def write_plots(runs, found, image_folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, run in runs.items():
        for which, style in (("before", "--"), ("after", "-")):
            curves = [c for c in run["curves"] if c[2] == which]
            total = sum(c[3] for c in curves)
            p = [sum(c[4][k] for c in curves) / total for k in range(len(run["charges"]))]
            ax.plot(run["charges"], p, style, color=colours[corner], label=f"{corner}, {which} trim")
    ax.set_xlabel("charge (e)")
    ax.set_ylabel("hit probability")
    ax.set_title("S-curves over seeds, model, threshold set at 820 e")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(image_folder / "scurve.png")
    plt.close(fig)

    fig, axes = plt.subplots(1, 3, figsize=(8, 2.8), dpi=100, sharey=True)
    for ax, corner in zip(axes, CORNERS):
        ax.hist(found[corner]["before"], bins=20, alpha=0.5, label="before trim")
        ax.hist(found[corner]["after"], bins=20, alpha=0.7, label="after trim")
        ax.set_title(corner, fontsize=9)
        ax.set_xlabel("threshold (e)")
    axes[0].set_ylabel("seeds")
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(image_folder / "threshold_hist.png")
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, run in runs.items():
        for electrons, style in ((1640, "-o"), (6100, "--s")):
            _, rates, counted = rate_table(run, electrons)
            ax.loglog(rates, counted, style, color=colours[corner], markersize=3,
                      label=f"{corner}, {ENERGIES[electrons]}")
    top = max(r[1] for r in runs["tt"]["rates"])
    ax.loglog([1e4, top], [1e4, top], ":", color="grey", label="every photon")
    ax.set_xlabel("photon rate (1/s)")
    ax.set_ylabel("count rate (1/s)")
    ax.set_title("Count rate, model, Poisson arrivals")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(image_folder / "count_rate.png")
    plt.close(fig)


def write_column_plots(columns, found, image_folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    values = [v for corner in CORNERS for v in found[corner].values()]
    bins = [810 + 5 * k for k in range(int((max(values) - 810) // 5) + 3)]
    for corner in CORNERS:
        ax.hist(list(found[corner].values()), bins=bins, histtype="step", color=colours[corner],
                label=f"{corner}, {len(found[corner])} pixels")
    ax.axvline(820, color="grey", linestyle=":", label="set, 820 e")
    ax.set_xlabel("50 % point by test pulses (e)")
    ax.set_ylabel("pixels")
    ax.set_title("256-pixel column after calibration, model", fontsize=10)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(image_folder / "column_threshold.png")
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner in CORNERS:
        rows = scan.count_rate(columns[corner]["counts"])
        ax.loglog([r["sent_rate"] for r in rows], [r["counted_rate"] for r in rows], "-o", color=colours[corner],
                  markersize=3, label=corner)
    window_s = columns["tt"]["counts"][0][2] * 1e-9
    top = max(r["sent_rate"] for r in scan.count_rate(columns["tt"]["counts"]))
    low = min(r["sent_rate"] for r in scan.count_rate(columns["tt"]["counts"]))
    ax.loglog([low, top], [low, top], ":", color="grey", label="every photon")
    ax.axhline(scan.FULL_COUNT / window_s, color="black", linestyle="--", linewidth=0.8,
               label=f"counter full, 4095 in {window_s * 1e3:g} ms")
    ax.set_xlabel("photons sent per pixel (1/s)")
    ax.set_ylabel("counts read out per pixel (1/s)")
    ax.set_title("256-pixel column, 5.9 keV, read through the chain, model", fontsize=10)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(image_folder / "column_count_rate.png")
    plt.close(fig)


def column_lines(columns, found, folder):
    header = {corner: header_of(folder, corner) for corner in CORNERS}
    tt = header["tt"]
    lines = ["## The column",
             "",
             f"A column of {columns['tt']['pixels']} pixels, each with its own channel model and pixel logic "
             "(rtl/pixel.sv), is",
             "chained DIN to DOUT as one readout chain (model/column_scan_tb.sv). Every pixel draws its "
             "offset from the",
             f"corner's untrimmed spread (seed {tt['seed']}), and the column calibrates at once with VTH at "
             "VREF. VTH is then set",
             "at VREF + 820 e x G, and one frame is taken for each charge: SHUTTER open over "
             f"{tt['pulses']} test pulses into",
             f"every pixel, {float(tt['gap_ns']) / 1e3:g} us apart, each from a pulse path at rest (the model's "
             "charge input standing in for TP with TPEN high),",
             "then READ for 13 bits per pixel with zeros shifted in behind. Each pixel's 50 % point comes "
             "from the counts",
             f"read out of the chain; with {tt['pulses']} pulses a charge it carries a counting error of a "
             "few electrons, which",
             "the sigma includes. The worst pixel is the one farthest from 820 e. A readout failure is a "
             "mask bit read back",
             "set or a count left after calibration.",
             "",
             "| corner | pixels | code, mean (range) | 50 % point, mean (e) | sigma (e) | mean less 820 e | "
             "worst pixel (e) | readout failures |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        run, points = columns[corner], found[corner]
        mean, sigma = scan.mean_sigma(list(points.values()))
        codes = [code for code, _, _ in run["curves"].values()]
        worst = max(points, key=lambda k: abs(points[k] - 820.0))
        lines.append(f"| {corner} | {run['pixels']} | {sum(codes) / len(codes):.1f} ({min(codes)} to {max(codes)}) | "
                     f"{mean:.0f} | {sigma:.1f} | {mean - 820.0:+.0f} | pixel {worst}: {points[worst]:.0f} | "
                     f"{run['failures']} |")
    window_us = columns["tt"]["counts"][0][2] / 1e3
    rows = {corner: scan.count_rate(columns[corner]["counts"]) for corner in CORNERS}
    highest = max(r["counted_rate"] for corner in CORNERS for r in rows[corner])
    saturated = sum(r["saturated"] for corner in CORNERS for r in rows[corner])
    lines += ["",
              "The test pulse on the chip returns over 0.2 ms or more (design review R18), so its pulses come "
              "far apart, while",
              "the model's pulse path passes no DC (its high-pass stands for the restorer) and a 5 us train "
              "would lower the",
              "baseline by its mean charge, ~90 e at 900 e. The bench skips the gap: 1 us ahead of each test "
              "pulse the model's",
              "pulse path is set to rest, as after 0.2 ms. Near the threshold HIT is shorter than one clock "
              "(60 to 100 ns at",
              "tt in a 4-pixel run of the same bench), and the pixel's level synchroniser misses some of those "
              "hits, which lifts",
              "the 50 % points (pending hit-capture).",
              "",
              "### Count rate",
              "",
              f"Poisson photons of 5.9 keV arrive over a window of {window_us:g} us inside the shutter, each "
              "pixel at one of the",
              "rates below, the rates interleaved along the column, and the counts are read out through the "
              "chain.",
              (f"{saturated} pixels reach" if saturated else "No pixel reaches") +
              f" the counter's 4095 in this window, so every loss here is pile-up. The highest count rate",
              f"read, {highest:.3g}/s, would fill the counter in {scan.FULL_COUNT / highest * 1e3:.1f} ms.",
              "",
              "| corner | photons sent (1/s) | pixels | counts read out (1/s) | share | pixels at 4095 |",
              "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for row in rows[corner]:
            lines.append(f"| {corner} | {row['sent_rate']:.3g} | {row['pixels']} | {row['counted_rate']:.3g} | "
                         f"{row['share']:.3f} | {row['saturated']} |")
    lines += ["", "Plots: doc/img/column_threshold.png, doc/img/column_count_rate.png.", ""]
    return lines


def main():
    if len(sys.argv) != 4:
        print("usage: scan.py RUN_FOLDER COLUMN_FOLDER 'COMMAND'", file=sys.stderr)
        return 2
    runs = load(sys.argv[1])
    columns = load_column(sys.argv[2])
    command = sys.argv[3]
    found = {corner: scan.thresholds(run) for corner, run in runs.items()}
    found_column = {corner: scan.column_thresholds(run) for corner, run in columns.items()}

    lines = ["# Scans of the channel model",
             "",
             f"Generated by `{command}`",
             "(model/scan.py) from model/scan_tb.sv and model/column_scan_tb.sv; do not edit. Every figure",
             "here comes from the real-number model with each corner's fitted parameters (model/params),",
             "the pixel logic's RTL and the model's seeded noise, not from transistors.",
             "",
             "Each seed draws a discriminator offset from the corner's untrimmed spread, calibrates at zero",
             "leakage, and then sees pulses from 500 to 1150 e with VTH at VREF + 820 e x G, first at the",
             "mid-scale code and then at the trimmed one. A seed's threshold is where its S-curve crosses",
             "one half.",
             "",
             "## Thresholds",
             "",
             "| corner | seeds | before trim, mean (e) | before, sigma (e) | after trim, mean (e) | after, sigma (e) |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        before, after = scan.mean_sigma(found[corner]["before"]), scan.mean_sigma(found[corner]["after"])
        lines.append(f"| {corner} | {len(found[corner]['after'])} | {before[0]:.0f} | {before[1]:.1f} | "
                     f"{after[0]:.0f} | {after[1]:.1f} |")
    offsets = [scan.mean_sigma(found[c]["after"])[0] - 820.0 for c in CORNERS]
    lines += ["",
              f"After trim the mean lies {min(offsets):+.0f} to {max(offsets):+.0f} e from the 820 e set. Each pulse starts",
              "from a pulse path at rest, as the test pulses on the chip do (The column, below); on the",
              "transistors a single short pulse trips within 30 e of the static trip (pulse_threshold bench).",
              "",
              "## S-curves",
              "",
              "Hit probability over every seed and trial.",
              "",
              "| charge (e) | " + " | ".join(f"{c} before | {c} after" for c in CORNERS) + " |",
              "|---|" + "---|---|" * len(CORNERS)]
    charges = runs["tt"]["charges"]
    table = {}
    for corner, run in runs.items():
        for which in ("before", "after"):
            curves = [c for c in run["curves"] if c[2] == which]
            total = sum(c[3] for c in curves)
            table[corner, which] = [sum(c[4][k] for c in curves) / total for k in range(len(charges))]
    for k, charge in enumerate(charges):
        cells = " | ".join(f"{table[c, 'before'][k]:.3f} | {table[c, 'after'][k]:.3f}" for c in CORNERS)
        lines.append(f"| {charge:.0f} | {cells} |")
    lines += ["",
              "## Count rate",
              "",
              "Poisson arrivals of one energy at a time, at the first seed's trimmed code, with the threshold",
              "at 820 e. A count is a rising edge of HIT. The dead time is the paralyzable one that best fits",
              "the counted share; the HIT width is its mean over the counts at the lowest rate.",
              "",
              "| corner | energy | dead time (ns) | HIT width (ns) | " +
              " | ".join(f"{r[1]:.0e}/s" for r in rate_table(runs["tt"], 1640)[0]) + " |",
              "|---|---|---|---|" + "---|" * len(rate_table(runs["tt"], 1640)[0])]
    for corner in CORNERS:
        for electrons in ENERGIES:
            rows, rates, counted = rate_table(runs[corner], electrons)
            tau = scan.dead_time(rates, counted)
            low = rows[0]
            width = low[4] / low[3] if low[3] else float("nan")
            shares = " | ".join(f"{m / n:.3f}" for n, m in zip(rates, counted))
            lines.append(f"| {corner} | {ENERGIES[electrons]} | {tau * 1e9:.0f} | {width:.0f} | {shares} |")
    lines += ["", "Plots: doc/img/scurve.png, doc/img/threshold_hist.png, doc/img/count_rate.png.", ""]
    lines += column_lines(columns, found_column, sys.argv[2])

    (ROOT / "doc" / "scan.md").write_text("\n".join(lines))
    write_plots(runs, found, ROOT / "doc" / "img")
    write_column_plots(columns, found_column, ROOT / "doc" / "img")
    print("scan: wrote doc/scan.md and five plots in doc/img")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"scan: {error}", file=sys.stderr)
        sys.exit(1)
