#!/usr/bin/env python3
"""Datasheet plots from transistor runs: pulse shapes with the model beside them, ENC against leakage.

Reads the model bench's runs of `make model-params` (build/model-params) and the enc_leakage sweep
(build/datasheet-enc); writes doc/img/pulse.png and doc/img/enc_leakage.png (make datasheet-plots).
"""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from girnel.measure import MeasureError  # noqa: E402
from girnel.spice import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
T_Q = 2e-6


def model_pulse(corner, folder):
    binary = folder / f"{corner}.vvp"
    wave = folder / f"{corner}.txt"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "params" / f"{corner}.svh"),
                    str(ROOT / "model" / "channel.sv"), str(ROOT / "model" / "pulse_tb.sv")], check=True)
    subprocess.run(["vvp", "-n", str(binary), "+charge_e=1640", "+ileak_na=0", f"+wave={wave}"], check=True,
                   capture_output=True)
    rows = [line.split() for line in wave.read_text().splitlines() if line.strip()]
    if len(rows) < 100:
        raise MeasureError(f"model pulse at {corner}: too few points")
    return [float(r[0]) for r in rows], [float(r[1]) for r in rows]


def enc_sweep(folder):
    out = {}
    for corner in CORNERS:
        points = []
        for run in sorted(Path(folder).glob(f"enc_leakage/{corner}_ileak_*/run.log")):
            leak = run.parent.name.split("_ileak_")[1]
            value = float(leak[:-1]) * 1e-9 if leak.endswith("n") else float(leak)
            found = re.search(r"^enc_at_e = (\S+)", run.read_text(), re.M)
            if not found:
                raise MeasureError(f"{run}: no enc_at_e")
            points.append((value * 1e9, float(found.group(1))))
        if len(points) < 2:
            raise MeasureError(f"enc_leakage at {corner}: fewer than two leakages")
        out[corner] = sorted(points)
    return out


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    images = ROOT / "doc" / "img"
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    with tempfile.TemporaryDirectory() as scratch:
        for corner in CORNERS:
            path = ROOT / "build" / "model-params" / "spec" / "model" / corner / "q1640_0n.txt"
            t, (v,) = read_wrdata(path, 1)
            base = next(value for time, value in zip(t, v) if time >= T_Q - 10e-9)
            keep = [(time, value) for time, value in zip(t, v) if T_Q - 0.2e-6 <= time <= T_Q + 2.5e-6]
            ax.plot([(time - T_Q) * 1e9 for time, _ in keep], [(value - base) * 1e3 for _, value in keep],
                    color=COLOURS[corner], label=f"{corner}, extracted core")
            tm, vm = model_pulse(corner, Path(scratch))
            ax.plot(tm, [(value - vm[0]) * 1e3 for value in vm], ":", color=COLOURS[corner], label=f"{corner}, model")
    ax.set_xlabel("time from the charge pulse (ns)")
    ax.set_ylabel("SHO - baseline (mV)")
    ax.set_title("1640 e at zero leakage")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(images / "pulse.png")
    plt.close(fig)

    sweep = enc_sweep(ROOT / "build" / "datasheet-enc" / "spec")
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, points in sweep.items():
        ax.plot([p[0] for p in points], [p[1] for p in points], "-o", markersize=3, color=COLOURS[corner],
                label=corner)
    ax.set_xlabel("sensor leakage (nA)")
    ax.set_ylabel("ENC (e rms)")
    ax.set_title("ENC against leakage, .noise estimate, extracted core")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(images / "enc_leakage.png")
    plt.close(fig)
    for corner, points in sweep.items():
        print(corner, " ".join(f"{leak:g}nA:{enc:.1f}e" for leak, enc in points))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, subprocess.CalledProcessError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
