import argparse
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rhigh"}
# the cells of the single channel that the pulse bench simulates; the column's cells are not in it
CHANNEL_CELLS = ("bias", "preamp", "shaper", "disc", "trimdac")

# DEVICE GROUPS
# Each is a list of (subcircuit, instance) patterns; together they cover every kit device once.
GROUPS = {
    "Cf": [("preamp", r"XCF\d*")],
    "Cpz": [("preamp", r"XCPZ\d+")],
    "Mf": [("preamp", r"XMF\d+")],
    "Mpz and dummies": [("preamp", r"XMPZ\d+|XMD\d+")],
    "balance units": [("preamp", r"XMB\d+")],
    "CSA input and cascodes": [("preamp", r"XMIN\d+|XMCP\d+|XMCN\d+")],
    "CSA sink": [("preamp", r"XMSN\d+")],
    "integrator amplifier": [("shaper_amp", r".*")],
    "Cfs": [("shaper_rc", r"XCfs")],
    "Rf": [("shaper_rc", r"XRf\d+")],
    "R2 and C2": [("shaper_rc", r"XR2[ab]|XC2")],
    "restorer": [("shaper_blr", r".*")],
    "bias bank": [("bias", r".*")],
    "disc and DAC": [("disc", r".*"), ("trimdac", r".*")],
}
# finer groups inside one group, run with --split
SPLITS = {
    "bias bank": {
        "NMOS master": [("bias", r"XMNM\d+[abc]|XMNC\d")],
        "VCN generator": [("bias", r"XMNS1|XMPS\d|XMNG\d")],
        "VBP master": [("bias", r"XMNB\d|XMPB[12]")],
        "VCP generator": [("bias", r"XMNV\d|XMPV\d")],
        "VSF replica": [("bias", r"XMNF\d|XMPF\d+")],
        "IPA and VGF replica": [("bias", r"XMNA|XMPA\d|XMPO|XMPR\d+|XMRF\d+|XMFO|XMFB\d")],
        "stage B, boost and timers": [("bias", r"XMNB|XMPB([3-9]|10)|XMBG|XMBU|XMBI|XMSI|XMDI|XMBR\d+"
                                                r"|XMSR|XMDR|XMT\d|XCT\d|XML\d|XMA\d[PN]|XMF\d[PN]")],
        "line filters": [("bias", r"XRF[NCPQ]|XCF[NCPQ]")],
        "disc lines": [("bias", r"XMD[PN]\d|XCD[NP]")],
    },
    "integrator amplifier": {
        "M1 input": [("shaper_amp", r"XM1[ab]")],
        "M2 PMOS cascode": [("shaper_amp", r"XM2[ab]")],
        "M3 NMOS cascode": [("shaper_amp", r"XM3[a-j]")],
        "M4 sink": [("shaper_amp", r"XM4[a-j]")],
    },
}
EVERY = "every device"
NONE = "no device"


def in_group(patterns, subckt, instance):
    return any(re.fullmatch(s, subckt, re.I) and re.fullmatch(i, instance, re.I) for s, i in patterns)


def kit_instances(text):
    """Yield (line index, subcircuit, instance) for each kit device in a cell file."""
    subckt = ""
    for n, line in enumerate(text.splitlines()):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            subckt = words[1]
        elif words[0][0] in "xX" and any(w.lower() in KIT_DEVICES for w in words if "=" not in w):
            yield n, subckt, words[0]


def freeze(cells, patterns):
    """Add mm_ok=0 to every kit device outside the group in the cell files of a copy."""
    varying = 0
    for path in sorted(cells.glob("*.spice")):
        lines = path.read_text().splitlines()
        for n, subckt, instance in list(kit_instances(path.read_text())):
            if in_group(patterns, subckt, instance):
                varying += 1
            else:
                lines[n] += " mm_ok=0"
        path.write_text("\n".join(lines) + "\n")
    return varying


def check_cover(groups, within):
    """Every kit device inside the patterns within must fall in exactly one group."""
    bad = []
    for path in [ROOT / "cells" / f"{cell}.spice" for cell in CHANNEL_CELLS]:
        for _, subckt, instance in kit_instances(path.read_text()):
            if not in_group(within, subckt, instance):
                continue
            owners = [g for g, p in groups.items() if in_group(p, subckt, instance)]
            if len(owners) != 1:
                bad.append(f"{path.name} {subckt}.{instance}: {owners or 'no group'}")
    return bad


def copy_project(folder):
    if folder.exists():
        shutil.rmtree(folder)
    skip = {"build", "spec", ".git"}
    shutil.copytree(ROOT, folder, ignore=lambda d, names: [n for n in names if Path(d) == ROOT and n in skip])


def gains(run, corner, samples):
    found = []
    for k in range(1, samples + 1):
        log = run / "spec" / "pulse" / f"{corner}_sample_{k}" / "run.log"
        got = re.findall(r"^gain_vfc = (\S+)\s*$", log.read_text(), re.M) if log.exists() else []
        if len(got) != 1:
            raise RuntimeError(f"{log}: no single gain_vfc")
        found.append(float(got[0]))
    return found


def simulate(folder, group, patterns, corner, samples, jobs):
    copy = folder / re.sub(r"\W+", "_", group).strip("_") / "project"
    copy_project(copy)
    varying = freeze(copy / "cells", patterns)
    command = ["signoff", "sim", "signoff/girnel.toml", "pulse", "--corner", corner, "--schematic",
               "--samples", str(samples), "-j", str(jobs), "--out", f"build/{corner}"]
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    (copy.parent / f"{corner}.log").write_text(done.stdout + done.stderr)
    # signoff exits 1 when a row of the bench is missed (at ff_hot on the schematic the gain
    # change is); the gains are still read from every seed's log, and any other exit fails
    missed_only = done.returncode == 1 and re.search(r"^row \S+, missed", done.stdout, re.M)
    if done.returncode != 0 and not missed_only:
        raise RuntimeError(f"{group} at {corner}: signoff exited {done.returncode}, see {copy.parent}/{corner}.log")
    return varying, gains(copy / "build" / corner, corner, samples)


def main(argv):
    parser = argparse.ArgumentParser(description="gain mismatch of the channel, one device group varying at a time")
    parser.add_argument("--corner", default="tt", help="corner of the group runs")
    parser.add_argument("--every", default="", help="more corners for the every-device run, with commas")
    parser.add_argument("--groups", default="", help="groups to run, with commas (default all)")
    parser.add_argument("--split", default="", help=f"run the finer groups of one of: {', '.join(SPLITS)}")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/mm-groups")
    args = parser.parse_args(argv)

    if args.split and args.split not in SPLITS:
        print(f"unknown split {args.split!r}; known: {list(SPLITS)}", file=sys.stderr)
        return 2
    groups = SPLITS[args.split] if args.split else GROUPS
    bad = check_cover(groups, GROUPS[args.split] if args.split else [(".*", ".*")])
    if bad:
        print("devices not in exactly one group:\n  " + "\n  ".join(bad), file=sys.stderr)
        return 1
    chosen = [g.strip() for g in args.groups.split(",") if g.strip()] or list(groups)
    unknown = [g for g in chosen if g not in groups]
    if unknown:
        print(f"unknown groups: {unknown}; known: {list(groups)}", file=sys.stderr)
        return 2

    folder = (ROOT / args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runs = [(g, groups[g], args.corner) for g in chosen]
    if not args.split:
        runs.append((NONE, [], args.corner))
        every = [(".*", ".*")]
        runs += [(EVERY, every, c) for c in [args.corner] + [c for c in args.every.split(",") if c and c != args.corner]]

    rows = []
    for group, patterns, corner in runs:
        try:
            varying, found = simulate(folder, group, patterns, corner, args.samples, args.jobs)
        except RuntimeError as error:
            print(error, file=sys.stderr)
            return 1
        mean = statistics.fmean(found)
        spread = statistics.stdev(found) / mean * 100
        rows.append((group, corner, varying, mean, spread))
        print(f"  {group} at {corner}: {spread:.3f} %", file=sys.stderr, flush=True)

    reference = {c: s for g, c, _, _, s in rows if g == EVERY}
    lines = [f"pulse bench, schematic, {args.samples} seeds (1 to {args.samples}), gain = SHO peak for 1640 e at 0 nA",
             "",
             "| group varying | corner | devices | mean gain (V/fC) | sigma(G)/G (%) | share of every device's variance (%) |",
             "|---|---|---|---|---|---|"]
    for group, corner, varying, mean, spread in rows:
        share = f"{100 * (spread / reference[corner]) ** 2:.0f}" if reference.get(corner) else "-"
        lines.append(f"| {group} | {corner} | {varying} | {mean:.4f} | {spread:.3f} | {share} |")
    text = "\n".join(lines) + "\n"
    (folder / "table.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
