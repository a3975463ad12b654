#!/usr/bin/env python3
"""Four pixels at the far end of a 256-pixel column on transistors, their logic in one d_cosim
instance: each pixel calibrating alone and then all four at once, a 22 keV photon in one pixel,
test pulses through TP into another, and the counts read out through the chain. One corner and
one mismatch sample per run."""
import importlib.util
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from girnel import chain, measure, vcd  # noqa: E402
from girnel.spice import ROOT, SimulationError, deck, environment_value, figures, nominal_header, read_wrdata  # noqa: E402
from girnel.spice import run_with_rerun as run  # noqa: E402

QE = 1.602177e-19
VREF = 0.27
IBIAS = 500e-9
THRESHOLD_E = 820
CLOCK = 100e-9               # 10 MHz
FIRST_EDGE = 0.25e-6         # the clock's first rising edge; SHUTTER, READ and DIN change half a period off it
PIXELS = (253, 254, 255, 256)  # on transistors, pixels 0 to 3 of column_cosim, 256 driving DOUT
PHOTON_PIXEL = 254
TP_PIXEL = 255
PHOTON_E = 6100              # 22 keV
TP_E = 1640                  # 5.9 keV
Q_PER_MV = 30.96             # e per mV of TP (testpulse bench, tt, extracted core)
TP_PULSES = 2
TP_EDGE = 5e-9
TP_HOLD = 10e-6              # TP held at its top before the return ramp
TP_RAMP = 0.19e-3            # the return at the slope that 6100 e takes in 0.7 ms (design review R18)
T_RELEASE = 0.5e-6           # the first pixel's RST_N rises here
WINDOW = 9.5e-6              # a calibration: two clocks of reset release, at most 80 cycles, margin
COUNT_WINDOW = 3.0e-6        # a hit and its count are over this long after an edge
TP_PERIOD = TP_HOLD + TP_RAMP + 2.0e-6

FIXTURE = f'.include "{ROOT / "benches" / "fixture.inc"}"'
TRIMBITS = f'.include "{ROOT / "benches" / "trimbits.inc"}"'


def _channel_bench():
    """benches/channel.py, for the pulse deck that measures the corner's gain."""
    spec = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches" / "channel.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def on_grid(t):
    """The falling clock edge at or after t, where the column's foot changes SHUTTER and READ."""
    n = -(-(t - FIRST_EDGE - CLOCK / 2) // CLOCK)
    return FIRST_EDGE + CLOCK / 2 + n * CLOCK


def rising_clock_edges(runs):
    """The clock's rising edges, on the grid from FIRST_EDGE, inside each (start, stop) of runs."""
    found = []
    for start, stop in runs:
        n = max(0, int(-(-(start - FIRST_EDGE) // CLOCK)))
        while FIRST_EDGE + n * CLOCK + CLOCK < stop:
            found.append(FIRST_EDGE + n * CLOCK)
            n += 1
    return found


def clock_points(runs, vddd):
    """A triangle clock that runs only inside each (start, stop) of runs, rising through vddd/2
    on the grid and falling through it half a period later; flat low elsewhere. The points of a
    PWL source."""
    points = [(0.0, 0.0)]
    for start, stop in runs:
        edges = rising_clock_edges([(start, stop)])
        for t in edges:
            points += [(t - CLOCK / 4, 0.0), (t + CLOCK / 4, vddd)]
        if edges:
            points.append((edges[-1] + 3 * CLOCK / 4, 0.0))
    return points


def pwl(points):
    return " ".join(f"{t:.9e} {v:.6g}" for t, v in points)


def step_points(edges, vddd):
    """A logic level that toggles at each of edges (2 ns), low from time 0."""
    points, level = [(0.0, 0.0)], 0.0
    for t in edges:
        points += [(t, level), (t + 2e-9, vddd - level)]
        level = vddd - level
    return points


def plan(alone):
    """Times of the run: with alone, each pixel's calibration alone (the others held in reset)
    ahead of all four at once; then VTH's step, one shutter for the photon and the first test
    pulse and one for each further pulse, and the readout."""
    windows = 4 if alone else 0
    alone_windows = [(T_RELEASE + k * WINDOW, T_RELEASE + (k + 1) * WINDOW - 0.3e-6) for k in range(windows)]
    at_once = (T_RELEASE + windows * WINDOW, T_RELEASE + (windows + 1) * WINDOW - 0.3e-6)
    t_vth = T_RELEASE + (windows + 1) * WINDOW
    t_photon = t_vth + 2.0e-6
    pulses = [t_photon + 5.0e-6 + k * TP_PERIOD for k in range(TP_PULSES)]
    shutters = [(on_grid(t_vth + 1.0e-6), on_grid(pulses[0] + COUNT_WINDOW))]
    shutters += [(on_grid(p - 1.0e-6), on_grid(p + COUNT_WINDOW)) for p in pulses[1:]]
    # the readout follows the last pulse's count, while its TP still returns (the shutter is shut)
    read_start = on_grid(pulses[-1] + COUNT_WINDOW + 1.0e-6)
    read_stop = read_start + chain.WORD * len(PIXELS) * CLOCK
    # the clock stops once a shutter has closed and its hits are counted, and starts again 0.5 us
    # ahead of the next shutter: the first return ramp runs with the logic idle
    runs = [(0.0, shutters[0][1] + 0.5e-6)]
    runs += [(s[0] - 0.5e-6, s[1] + 0.5e-6) for s in shutters[1:-1]]
    runs.append((shutters[-1][0] - 0.5e-6, read_stop + 0.5e-6))
    end = read_stop + 0.3e-6
    return {"alone": alone_windows, "at_once": at_once, "vth": t_vth, "photon": t_photon,
            "pulses": pulses, "shutters": shutters,
            "read": (read_start, read_stop), "runs": runs, "end": end}


def column_body(times, vth_set, vddd, library):
    """The column with its four logic pixels in one transient from the operating point."""
    runs = times["runs"]
    # each pixel's RST_N: high through its window alone, then from the common one to the end
    once_start = times["at_once"][0]
    if times["alone"]:
        resets = [step_points([start, stop, once_start], vddd) for start, stop in times["alone"]]
    else:
        resets = [step_points([once_start], vddd)] * 4
    shutter = step_points([t for window in times["shutters"] for t in window], vddd)
    read = step_points(list(times["read"]), vddd)
    vtp = TP_E / Q_PER_MV * 1e-3
    tp = [(0.0, 0.0)]
    for p in times["pulses"]:
        tp += [(p, 0.0), (p + TP_EDGE, vtp), (p + TP_HOLD, vtp), (p + TP_HOLD + TP_RAMP, 0.0)]
    q = PHOTON_E * QE
    lines = [
        f".param ileak=0 vref0={VREF} vth0={VREF} ibias0={IBIAS}",
        FIXTURE,
        ".param b0=0 b1=0 b2=0 b3=0 b4=1",
        TRIMBITS,
        "* VTH at VREF while the pixels calibrate, then stepped (100 ns edge) to VREF + 820 e x G(corner)",
        f"vthsrc vth_src 0 DC {VREF} PWL(0 {VREF} {times['vth']} {VREF} {times['vth'] + 100e-9} {vth_set})",
        "rthsrc vth_src VTH 10k",
        "cthpad VTH 0 1p",
        "vdddsrc VDDD 0 {vddd}",
        "vssdsrc VSSD 0 0",
        "* TP: a DAC at the periphery with 10 kohm of source resistance (the column holds the line's C);",
        f"* {TP_E} e a pulse at {Q_PER_MV} e per mV, a 5 ns rising edge and a {TP_RAMP * 1e3:g} ms return",
        f"vtpsrc tp_src 0 PWL({pwl(tp)})",
        "rtpsrc tp_src TP 10k",
        "vtpen1 TPEN1 0 0",
    ]
    for k in PIXELS:
        level = "{vddd}" if k == TP_PIXEL else "0"
        lines += [f"vtpen{k} TPEN{k} 0 {level}", f"cdet{k} IN{k} 0 50f", f"chit{k} HIT{k} 0 20f"]
    lines += [
        f"* a {PHOTON_E} e photon: 10 ns with 1 ns edges into pixel {PHOTON_PIXEL}",
        f"iqph 0 IN{PHOTON_PIXEL} PULSE(0 {q / 10e-9} {times['photon']} 1n 1n 9n 1)",
        "xcol VDD VSS VDDD VSSD IBIAS VREF VTH TP IN TPEN1 HIT T0 T1 T2 T3 T4",
        "+ " + " ".join(f"IN{k} TPEN{k} HIT{k} " + " ".join(f"T{k}_{b}" for b in range(5)) for k in PIXELS[:2]),
        "+ " + " ".join(f"IN{k} TPEN{k} HIT{k} " + " ".join(f"T{k}_{b}" for b in range(5)) for k in PIXELS[2:]),
        "+ column both=1",
        f'.include "{ROOT / "cells" / "column.spice"}"',
        f'.include "{ROOT / "cells" / "pixel.spice"}"',
        "* The column's foot, on vddd: each pixel's RST_N, SHUTTER, READ and DIN from 50 ohm drivers",
        "* with 2 ns edges. The clock is a 10 MHz triangle that the logic's input bridge squares,",
        "* rising through vddd/2 on the grid, and runs only while the logic has work: its two corners a",
        "* cycle, 50 ns apart, let the transient's step grow between them, where a square wave's four",
        "* corners with 2 ns edges cost ~60 time points a cycle.",
        f"vclk clk 0 PWL({pwl(clock_points(runs, vddd))})",
    ]
    for k in range(4):
        lines.append(f"vrst{k} rst{k}_src 0 PWL({pwl(resets[k])})")
    lines += [
        f"vsh sh_src 0 PWL({pwl(shutter)})",
        f"vrd rd_src 0 PWL({pwl(read)})",
        "vdin din_src 0 0",
    ]
    for node in [f"rst{k}" for k in range(4)] + ["sh", "rd", "din"]:
        lines += [f"r{node} {node}_src {node} 50", f"c{node} {node} 0 50f"]
    hits = " ".join(f"HIT{k}" for k in PIXELS)
    hits_d = " ".join(f"h{k}_d" for k in range(4))
    outs = []
    for k in range(4):
        outs += [f"p{k}t{b}_d" for b in range(5)] + [f"p{k}done_d", f"p{k}vote_d"]
    trims_d = " ".join(f"p{k}t{b}_d" for k in range(4) for b in range(5))
    trims_o = " ".join(f"p{k}t{b}_o" for k in range(4) for b in range(5))
    lines += [
        f".model to_logic adc_bridge(in_low={vddd * 0.5} in_high={vddd * 0.5} rise_delay=1n fall_delay=1n)",
        f".model to_level dac_bridge(out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=2n t_fall=2n)",
        f'.model colmod d_cosim simulation="{library}" delay=1n',
        f"ain [clk rst0 rst1 rst2 rst3 sh rd din {hits}] [clk_d r0_d r1_d r2_d r3_d sh_d rd_d din_d {hits_d}] to_logic",
        f"acol [clk_d r0_d r1_d r2_d r3_d sh_d rd_d din_d {hits_d}] [{' '.join(outs)} dout_d] colmod",
        f"aout [{trims_d}] [{trims_o}] to_level",
        "* the logic's output drivers, 1 kohm each, into each pixel's trim DAC",
    ]
    for k, pixel in enumerate(PIXELS):
        for b in range(5):
            lines.append(f"rt{k}{b} p{k}t{b}_o T{pixel}_{b} 1k")
    probes = [f"v(HIT{k})" for k in PIXELS] + ["v(HIT)"]
    probes += [f"v(T{k}_{b})" for k in PIXELS for b in range(5)]
    probes += [f"v(xcol.xpix{TP_PIXEL}.out)", f"v(IN{TP_PIXEL})", f"v(xcol.xpix{TP_PIXEL}.sho)"]
    digital = " ".join([f"p{k}done_d" for k in range(4)] + ["dout_d"])
    lines += [
        f".save {' '.join(probes)}",
        ".options klu",
        ".control",
        "set num_threads=1",
        "optran 1 1 1 100n 500u 10u",
        f"tran 5n {times['end']} 0 {TP_RAMP / 200}",
        f"wrdata column_wave.txt {' '.join(probes)}",
        f"eprvcd {digital} > column_logic.vcd",
        ".endc",
    ]
    return "\n".join(lines) + "\n", len(probes)


def main():
    start = time.time()
    folder = Path(environment_value("SIGNOFF_DIR"))
    header = Path(environment_value("SIGNOFF_HEADER"))
    netlist = Path(environment_value("SIGNOFF_NETLIST"))
    vdd = float(environment_value("SIGNOFF_VDD"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    library = ROOT / "build" / "cosim-column" / "column_cosim.so"
    if not library.exists():
        raise SimulationError(f"{library} is missing: build it first (make cosim)")
    nominal = folder / "header_nominal.spice"
    nominal.write_text(nominal_header(header.read_text()))

    # the corner's gain, from the single channel at code 16, sets VTH as in the channel bench
    log = run(folder, "gain_corner", deck("gain of the corner", nominal, netlist,
                                          _channel_bench().pulse_body(16)))
    pulse = figures(log, ["base", "height", "tpk"], "gain_corner")
    gain = pulse["height"] / (1640 * QE)
    if gain <= 0:
        raise SimulationError("the channel gives no positive pulse at SHO")
    vth_set = VREF + THRESHOLD_E * QE * gain

    # ALONE = 1 (signoff sim --at alone=1) calibrates each pixel alone first: ~4 times the CPU
    alone = environment_value("SIGNOFF_ALONE", "0")
    try:
        alone_on = float(alone)
    except ValueError:
        raise SimulationError(f"column: alone must be 0 or 1, not {alone!r}") from None
    if alone_on not in (0.0, 1.0):
        raise SimulationError(f"column: alone must be 0 or 1, not {alone!r}")
    times = plan(alone_on == 1.0)
    body, count = column_body(times, vth_set, vddd, library)
    run(folder, "column", deck("four pixels of the column", header, netlist, body), minutes=60)
    t, waves = read_wrdata(folder / "column_wave.txt", count)
    if t[-1] < times["read"][1]:
        raise SimulationError(f"column: the waveform ends at {t[-1]:g} s, before the readout ends")
    hit = dict(zip(PIXELS, waves[:4]))
    trims = waves[5:5 + 20]
    out_tp, in_tp, sho_tp = waves[25:28]
    logic_file = folder / "column_logic.vcd"
    if not logic_file.exists():
        raise SimulationError("column: ngspice wrote no column_logic.vcd")
    logic = logic_file.read_text()

    # codes: each pixel's own at the end of its window alone, and every pixel's at the end of
    # the common window; DONE must have risen inside each window
    out = {}
    changes = []
    for k, pixel in enumerate(PIXELS):
        done = vcd.changes(logic, f"p{k}done_d")
        rises = [when for (when, bit) in done if bit == 1]
        windows = [("once", times["at_once"])]
        if times["alone"]:
            windows.append(("alone", times["alone"][k]))
        for name, (t0, t1) in windows:
            if not any(t0 < r < t1 for r in rises):
                raise SimulationError(f"column: pixel {pixel} never raised DONE calibrating {name}")
            at = t1 - 50e-9
            out[f"code_{name}_{pixel}"] = measure.code_of(
                [measure.value_at(t, trims[5 * k + b], at) for b in range(5)], vddd / 2)
        if times["alone"]:
            changes.append(abs(out[f"code_once_{pixel}"] - out[f"code_alone_{pixel}"]))
    if changes:
        out["code_change_max"] = max(changes)

    # hits: the photon in its own pixel and its neighbours, each test pulse in the enabled pixel
    # and the others, and none while TP returns
    level = vdd / 2
    photon = (times["photon"] - 0.1e-6, times["photon"] + COUNT_WINDOW)
    out["photon_own_hits"] = measure.count_hits(t, hit[PHOTON_PIXEL], level, *photon)
    out["photon_neighbour_hits"] = sum(measure.count_hits(t, hit[p], level, *photon)
                                       for p in PIXELS if p != PHOTON_PIXEL)
    out["tp_enabled_hits"] = sum(measure.count_hits(t, hit[TP_PIXEL], level, p - 0.1e-6, p + COUNT_WINDOW)
                                 for p in times["pulses"])
    out["tp_other_hits"] = sum(measure.count_hits(t, hit[q], level, p - 0.1e-6, p + COUNT_WINDOW)
                               for p in times["pulses"] for q in PIXELS if q != TP_PIXEL)
    out["ramp_hits"] = sum(measure.count_hits(t, hit[q], level, p + COUNT_WINDOW,
                                              min(p + TP_HOLD + TP_RAMP, t[-1]))
                           for p in times["pulses"] for q in PIXELS)
    out["foot_pixel_hits"] = measure.count_hits(t, waves[4], level, times["vth"], t[-1])

    # counts read out through the chain: DOUT before each rising clock edge with READ high
    read_edges = [e for e in rising_clock_edges(times["runs"]) if times["read"][0] < e < times["read"][1]]
    bits = chain.sampled_bits(vcd.changes(logic, "dout_d"), [e - 5e-9 for e in read_edges])
    expected = {p: (1 if p == PHOTON_PIXEL else 0) + (TP_PULSES if p == TP_PIXEL else 0) for p in PIXELS}
    errors = 0
    for pixel, (count_read, mask) in zip(reversed(PIXELS), chain.words(bits, len(PIXELS))):
        out[f"count_{pixel}"] = count_read
        errors += abs(count_read - expected[pixel]) + mask
    out["count_errors"] = errors

    # the enabled pixel's OUT - IN before each test pulse and at its highest over the train, and
    # SHO before each pulse against its level before the first (design review R18)
    base = measure.value_at(t, sho_tp, times["pulses"][0] - 0.1e-6)
    for n, p in enumerate(times["pulses"], 1):
        at = p - 0.1e-6
        out[f"tp_out_in_mv_{n}"] = (measure.value_at(t, out_tp, at) - measure.value_at(t, in_tp, at)) * 1e3
        out[f"tp_sho_base_mv_{n}"] = (measure.value_at(t, sho_tp, at) - base) * 1e3
    span = [(o - i) for ti, o, i in zip(t, out_tp, in_tp) if times["pulses"][0] <= ti <= times["read"][0]]
    out["tp_out_in_max_mv"] = max(span) * 1e3

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    out["vth_set_v"] = vth_set
    out["gain_corner_vfc"] = gain * 1e-15
    out["cpu_s"] = cpu.ru_utime + cpu.ru_stime
    out["wall_s"] = time.time() - start
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"column bench failed: {error}", file=sys.stderr)
        sys.exit(1)
