#!/usr/bin/env python3
"""The whole channel on transistors calibrating itself, then counting: one corner and one mismatch
sample per run."""
import os
import random
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from girnel import measure, noise, vcd  # noqa: E402
from girnel.spice import ROOT, SimulationError, deck, environment_value, figures, nominal_header, read_wrdata  # noqa: E402
from girnel.spice import run_with_rerun as run  # noqa: E402

QE = 1.602177e-19
VREF = 0.27            # reference and baseline level (V), as in every bench
IBIAS = 500e-9         # bench current (A)
THRESHOLD_E = 820      # threshold above baseline, electrons (half a 5.9 keV photon)
CLOCK_NS = 100         # 10 MHz calibrator clock
T_RST = 0.5e-6         # release of RST_N, after the operating point
T_VTH = 9.0e-6         # VTH steps from VREF to its set level (calibration is over by 8.5 us)
WIN_BASE = (9.5e-6, 14.5e-6)  # 5 us of baseline for false hits
T_Q1, WIN_Q1 = 14.7e-6, (14.5e-6, 16.8e-6)   # 1640 e pulse and its window
T_Q2, WIN_Q2 = 17.0e-6, (16.9e-6, 20.8e-6)   # 6100 e pulse and its window (tail included)
T_END = 21e-6
T_NOISE = 0.3e-6        # the injected noise starts here and runs to the end
NOISE_STEP = 40e-9     # the injected noise holds each value for 40 ns (25 MHz, far above the shaper's band)
FIT_FROM = 30e3        # Hz: the noise parts are fitted above the restorer's own band
C_SERIES = 2e-15       # bench capacitor that carries the series part into IN
NOISE_EDGE = 5e-9      # the series voltage ramps to each new value in 5 ns
LAGS = (1, 2, 4)       # clocks at which the autocorrelation is printed

FIXTURE = f'.include "{ROOT / "benches" / "fixture.inc"}"'
TRIMBITS = f'.include "{ROOT / "benches" / "trimbits.inc"}"'


def bits(code):
    return " ".join(f"b{k}={(code >> k) & 1}" for k in range(5))


def params(code, vth, ileak=0.0, qin=0.0, tq=2e-6):
    """The fixture; with a code, the bench holds the trim bits at it, else the calibrator drives them."""
    held = f".param {bits(code)}\n{TRIMBITS}\n" if code is not None else ""
    return (f".param ileak={ileak} qin={qin} tq={tq} vref0={VREF} vth0={vth} ibias0={IBIAS}\n"
            f"{FIXTURE}\n{held}")


def pulse_body(code):
    """1640 e at zero leakage; echo baseline, peak height and peaking time."""
    return params(code, 0.6, 0.0, 1640 * QE, 0.5e-6) + """
vthsrc vth_src 0 {vth0}
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
iq 0 IN PULSE(0 {qin/10n} {tq} 1n 1n 9n 1)
xch VDD VSS IBIAS IN VREF VTH T0 T1 T2 T3 T4 HIT channel
.save v(xch.xcore.sho)
.control
set num_threads=1
optran 1 1 1 100n 500u 10u
tran 1n 3u 0 5n
meas tran base FIND v(xch.xcore.sho) AT=0.49u
meas tran peak MAX v(xch.xcore.sho) from=0.5u to=3u
meas tran tpk MAX_AT v(xch.xcore.sho) from=0.5u to=3u
let height = peak - base
let tpkns = (tpk - 0.5u)*1e9
echo "res_base = $&base"
echo "res_height = $&height"
echo "res_tpk = $&tpkns"
.endc
"""


def noise_body(code):
    """.noise at SHO at zero leakage (density and total), and |Z|^2 from IN's current to SHO."""
    return params(code, 0.6) + """
vthsrc vth_src 0 {vth0}
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
iq 0 IN DC 0 AC 1
xch VDD VSS IBIAS IN VREF VTH T0 T1 T2 T3 T4 HIT channel
.control
set num_threads=1
optran 1 1 1 100n 500u 10u
noise v(xch.xcore.sho) iq dec 20 1 1g
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
let vn = onoise_total
echo "res_vn = $&vn"
ac dec 20 1 1g
wrdata noise_z.txt mag(v(xch.xcore.sho))
.endc
"""


RAMP_SETTLE = 1e-6           # s: VTH held 50 mV above the reference while the disc settles
FAST_RATE = 10e-3 / 1e-6     # V/s: the coarse ramp, 10 mV/us over +-50 mV
SEARCH_ABOVE, SEARCH_BELOW = 4e-3, 1e-3   # the bisection's bracket about the coarse trip, which lags ~1.3 mV
SEARCH_STEPS = 5             # 5 mV / 2^5 = 0.16 mV, about 3 e
SEARCH_START = 5e-3          # each step starts this far above its level, then steps down to it
SEARCH_HOLD = 1.5e-6         # and reads HIT after this long (the disc decides 1 mV within ~0.65 us)


def ramp_body(code, top, bottom, rate, out):
    """VTH held at VREF + 50 mV (well above any trip, where the disc settles to its one state),
    brought to top by the end of RAMP_SETTLE + 1 us, then falling at rate to bottom, with the
    code frozen and no noise: the disc's trip approached from above. (A .dc sweep through the
    comparator's regenerative flip failed to converge on some seeds, and its first point found a
    wrong state on another; the transient integrates through both.) Returns the deck body and
    the time from which the ramp is read."""
    hold = VREF + 0.05
    t_read = RAMP_SETTLE + 1e-6
    end = t_read + (top - bottom) / rate
    return params(code, hold) + f"""
vthsrc vth_src 0 DC {hold} PWL(0 {hold} {RAMP_SETTLE} {hold} {t_read} {top} {end} {bottom})
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
xch VDD VSS IBIAS IN VREF VTH T0 T1 T2 T3 T4 HIT channel
.save v(HIT) v(VTH)
.control
set num_threads=1
optran 1 1 1 100n 500u 10u
tran 5n {end} 0 20n
wrdata {out} v(HIT) v(VTH)
.endc
""", t_read


def search_body(code, low, high, vdd):
    """Bisection of the trip with the code frozen and no noise: each step is a short transient from
    the operating point with VTH SEARCH_START above the level under test, then stepped down to it;
    HIT high after SEARCH_HOLD means the level lies below the trip. The bracket [low, high] must
    hold the trip: an end that never moves fails the run."""
    t_step = RAMP_SETTLE
    t_end = t_step + 0.1e-6 + SEARCH_HOLD
    return params(code, high) + f"""
.param vtest={(low + high) / 2}
vthsrc vth_src 0 DC {{vtest+{SEARCH_START}}} PWL(0 {{vtest+{SEARCH_START}}} {t_step} {{vtest+{SEARCH_START}}} {t_step + 0.1e-6} {{vtest}})
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
xch VDD VSS IBIAS IN VREF VTH T0 T1 T2 T3 T4 HIT channel
.save v(HIT)
.control
set num_threads=1
optran 1 1 1 100n 500u 10u
set low = {low}
set high = {high}
set moved_low = 0
set moved_high = 0
repeat {SEARCH_STEPS}
  let mid = ($low + $high) / 2
  set midv = "$&mid"
  alterparam vtest = $midv
  reset
  tran 5n {t_end} 0 20n
  meas tran hend FIND v(HIT) AT={t_end - 20e-9}
  if hend > {vdd / 2}
    set low = "$midv"
    set moved_low = 1
  else
    set high = "$midv"
    set moved_high = 1
  end
end
echo "res_low = $low"
echo "res_high = $high"
echo "res_moved_low = $moved_low"
echo "res_moved_high = $moved_high"
.endc
"""


def series_points(sigma, seed):
    """The series part's voltage as PWL points: a seeded gaussian value every NOISE_STEP from
    T_NOISE to T_END, reached by a NOISE_EDGE ramp and held. A held voltage source (trrandom)
    stepped through the bench capacitor stopped ngspice ("timestep too small"); the ramps give the
    capacitor a finite current."""
    rng = random.Random(seed)
    points = [(0.0, 0.0), (T_NOISE, 0.0)]
    t = T_NOISE
    while t < T_END:
        value = rng.gauss(0.0, sigma)
        points += [(t + NOISE_EDGE, value), (t + NOISE_STEP, value)]
        t += NOISE_STEP
    return " ".join(f"{ti:.6e} {vi:.6e}" for ti, vi in points)


def calibration_body(vth_set, sigma_i, sigma_v, seed, vdd, vddd):
    """The calibration and hit test in one transient from the operating point."""
    series_pwl = series_points(sigma_v, seed)
    library = ROOT / "build" / "cosim" / "calibrator_cosim.so"
    if not library.exists():
        raise SimulationError(f"{library} is missing: build it first (make cosim)")
    q1, q2 = 1640 * QE, 6100 * QE
    return params(None, VREF) + f"""
* VTH: at VREF during the search, then stepped (100 ns edge) to VREF + 820 e x G(corner).
vthsrc vth_src 0 DC {VREF} PWL(0 {VREF} {T_VTH} {VREF} {T_VTH + 100e-9} {vth_set})
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
* Charge: a 1640 e and a 6100 e photon, 10 ns pulses with 1 ns edges.
iq1 0 IN PULSE(0 {q1 / 10e-9} {T_Q1} 1n 1n 9n 1)
iq2 0 IN PULSE(0 {q2 / 10e-9} {T_Q2} 1n 1n 9n 1)
* Noise from the .noise fit, a new value every {NOISE_STEP * 1e9:g} ns: the parallel part as a seeded
* current into IN, the series part as a seeded voltage through {C_SERIES * 1e15:g} fF into IN.
inoise 0 IN DC 0 TRRANDOM(2 {NOISE_STEP} {T_NOISE} {sigma_i} 0)
vnoise vn 0 DC 0 PWL({series_pwl})
cnoise vn IN {C_SERIES}
xch VDD VSS IBIAS IN VREF VTH T0 T1 T2 T3 T4 HIT channel

* Calibrator interface, supplied at vddd. Clock: 10 MHz from a 50 ohm driver with 2 ns edges,
* 92 cycles from 0.25 us, then stopped; RST_N released at {T_RST * 1e6:g} us with a 2 ns edge.
vclk clk_src 0 PULSE(0 {vddd} 0.25u 2n 2n {CLOCK_NS / 2 - 2}n {CLOCK_NS}n 92)
rclk clk_src clk 50
cclk clk 0 50f
vrst rst_src 0 DC 0 PWL(0 0 {T_RST} 0 {T_RST + 2e-9} {vddd})
rrst rst_src rstn 50
crst rstn 0 50f
.model to_logic adc_bridge(in_low={vddd * 0.5} in_high={vddd * 0.5} rise_delay=1n fall_delay=1n)
.model to_level dac_bridge(out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=2n t_fall=2n)
.model calmod d_cosim simulation="{library}" delay=1n
ain [clk rstn HIT] [clk_d rst_d dec_d] to_logic
acal [clk_d rst_d dec_d] [t0_d t1_d t2_d t3_d t4_d done_d vote_d] calmod
* VOTE stays a digital node, written to a VCD file: an analog copy cost 12 % of the transient's CPU.
aout [t0_d t1_d t2_d t3_d t4_d done_d] [t0_o t1_o t2_o t3_o t4_o done] to_level
* The calibrator's output drivers, 1 kohm each, into the trim DAC's switch gates.
rt0 t0_o T0 1k
rt1 t1_o T1 1k
rt2 t2_o T2 1k
rt3 t3_o T3 1k
rt4 t4_o T4 1k
cdone done 0 20f
.save v(HIT) v(clk) v(done) v(T0) v(T1) v(T2) v(T3) v(T4) v(xch.xcore.sho)
.control
set num_threads=1
optran 1 1 1 100n 500u 10u
tran 2n {T_END} 0 10n
wrdata cal_wave.txt v(HIT) v(clk) v(done) v(T0) v(T1) v(T2) v(T3) v(T4) v(xch.xcore.sho)
eprvcd vote_d > votes.vcd
.endc
"""


def main():
    start = time.time()
    folder = Path(environment_value("SIGNOFF_DIR"))
    header = Path(environment_value("SIGNOFF_HEADER"))
    netlist = Path(environment_value("SIGNOFF_NETLIST"))
    vdd = float(environment_value("SIGNOFF_VDD"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    seeded = bool(os.environ.get("SIGNOFF_SEED", ""))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    nominal = folder / "header_nominal.spice"
    nominal.write_text(nominal_header(header.read_text()))

    # 1, 2: gains (V/C) of the corner and of this sample
    log = run(folder, "gain_corner", deck("gain of the corner", nominal, netlist, pulse_body(16)))
    corner_pulse = figures(log, ["base", "height", "tpk"], "gain_corner")
    gain_corner = corner_pulse["height"] / (1640 * QE)
    if seeded:
        log = run(folder, "gain_sample", deck("gain of the sample", header, netlist, pulse_body(16)))
        sample_pulse = figures(log, ["base", "height", "tpk"], "gain_sample")
    else:
        sample_pulse = corner_pulse
    gain_sample = sample_pulse["height"] / (1640 * QE)
    if gain_corner <= 0 or gain_sample <= 0:
        raise SimulationError("the channel gives no positive pulse at SHO")

    # 3: noise of this sample at zero leakage, and its parallel and series parts
    log = run(folder, "noise", deck("noise at zero leakage", header, netlist, noise_body(16)))
    vn = figures(log, ["vn"], "noise")["vn"]
    f, (density,) = read_wrdata(folder / "noise_density.txt", 1)
    f_z, (zmag,) = read_wrdata(folder / "noise_z.txt", 1)
    if len(f) != len(f_z) or any(abs(x - y) > 1e-6 * x for x, y in zip(f, f_z)):
        raise SimulationError("noise: the .noise and .ac frequency grids differ")
    s_out = [d * d for d in density]
    z2 = [z * z for z in zmag]
    parallel, series = noise.fit_parts(f, s_out, z2, FIT_FROM)
    s_parallel, s_series = noise.part_spectra(f, z2, parallel, series)
    sigma_i = noise.held_sigma(parallel, NOISE_STEP)
    sigma_v = noise.held_sigma(series / C_SERIES ** 2, NOISE_STEP)
    lag_s = [k * CLOCK_NS * 1e-9 for k in LAGS]
    acf_noise = noise.autocorrelation(f, s_out, lag_s)
    vn_parallel = noise.integral(f, s_parallel) ** 0.5
    vn_series = noise.integral(f, s_series) ** 0.5
    vn_rest = max(vn * vn - vn_parallel ** 2 - vn_series ** 2, 0.0) ** 0.5

    # 4: calibration and hit test
    vth_set = VREF + THRESHOLD_E * QE * gain_corner
    run(folder, "calibration", deck("calibration and hit test", header, netlist,
                                   calibration_body(vth_set, sigma_i, sigma_v, seed, vdd, vddd)), minutes=35)
    t, (hit, clk, done, *rest) = read_wrdata(folder / "cal_wave.txt", 9)
    vote_file = folder / "votes.vcd"
    if not vote_file.exists():
        raise SimulationError("calibration: ngspice wrote no votes.vcd")
    vote = vcd.step_waveform(vcd.changes(vote_file.read_text(), "vote_d"), t[-1], vddd)
    trim, sho = rest[:5], rest[5]
    edges = measure.rising_edges(t, clk, vddd / 2)
    done_at = measure.rising_edges(t, done, vddd / 2)
    if not done_at:
        raise SimulationError("the calibrator never raised done")
    cycles = measure.clock_cycles(edges, T_RST, done_at[0])
    code = measure.code_of([bit[-1] for bit in trim], vddd / 2)
    votes = measure.strobed_edges(*vote, vddd / 2, [e for e in edges if T_RST < e <= done_at[0] + CLOCK_NS * 1e-9])
    gap = measure.min_gap(votes)
    false_hits = measure.count_hits(t, hit, vdd / 2, *WIN_BASE)
    hits_5p9 = measure.count_hits(t, hit, vdd / 2, *WIN_Q1)
    hits_22 = measure.count_hits(t, hit, vdd / 2, *WIN_Q2)
    noise_tran = _rms([v for ti, v in zip(t, sho) if WIN_BASE[0] <= ti <= WIN_BASE[1]])
    acf_tran = noise.waveform_autocorrelation(t, sho, *WIN_BASE, lag_s, NOISE_STEP)

    # 5: trip points approached from above: final code by a coarse ramp and a bisection,
    # mid-scale by the coarse ramp alone
    rough = {}
    for label, c in (("final", code), ("mid", 16)):
        body, t_read = ramp_body(c, VREF + 0.05, VREF - 0.05, FAST_RATE, f"trip_{label}_coarse.txt")
        try:
            run(folder, f"trip_{label}_coarse", deck("trip point on a coarse ramp", header, netlist, body))
            tr, (h, vth) = read_wrdata(folder / f"trip_{label}_coarse.txt", 2)
            rough[label] = measure.trip_on_ramp(tr, vth, h, vdd / 2, t_read)
        except (SimulationError, measure.MeasureError) as error:
            if label == "final":
                raise
            # pretrim_e is printed only: its loss is reported, and the locked figures stand
            print(f"pretrim_e not measured: {error}", file=sys.stderr)
    body = search_body(code, rough["final"] - SEARCH_BELOW, rough["final"] + SEARCH_ABOVE, vdd)
    log = run(folder, "trip_final_search", deck("trip point by bisection", header, netlist, body))
    found = figures(log, ["low", "high", "moved_low", "moved_high"], "trip_final_search")
    if not (found["moved_low"] and found["moved_high"]):
        raise SimulationError("trip_final_search: the trip lies outside the bracket about the coarse trip")
    trip_final = (found["low"] + found["high"]) / 2
    thr_e = measure.electrons(vth_set - trip_final, gain_sample)
    gain_term_e, residual_e = measure.threshold_parts(thr_e, THRESHOLD_E, gain_corner, gain_sample)
    pretrim_e = measure.electrons(vth_set - rough["mid"], gain_sample) if "mid" in rough else None

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures_out = {
        "cycles": cycles, "thr_e": thr_e, "gain_term_e": gain_term_e, "residual_e": residual_e,
        "hits_5p9": hits_5p9, "false_hits": false_hits, "hits_22": hits_22,
        "trim_code": code, "votes": len(votes),
        "gain_corner_vfc": gain_corner * 1e-15, "gain_sample_vfc": gain_sample * 1e-15,
        "tpeak_ns": sample_pulse["tpk"], "baseline_v": sample_pulse["base"], "vth_set_v": vth_set,
        "trip_final_v": trip_final, "trip_final_coarse_v": rough["final"],
        "noise_rms_mv": vn * 1e3, "noise_parallel_mv": vn_parallel * 1e3, "noise_series_mv": vn_series * 1e3,
        "noise_unfitted_mv": vn_rest * 1e3, "noise_tran_rms_mv": noise_tran * 1e3,
        "inject_current_pa": sigma_i * 1e12, "inject_voltage_mv": sigma_v * 1e3,
        "cpu_s": cpu.ru_utime + cpu.ru_stime, "wall_s": time.time() - start,
    }
    if pretrim_e is not None:
        figures_out["pretrim_e"] = pretrim_e
        figures_out["trip_mid_coarse_v"] = rough["mid"]
    for k, from_noise, from_tran in zip(LAGS, acf_noise, acf_tran):
        figures_out[f"acf_noise_{k}clk"] = from_noise
        figures_out[f"acf_tran_{k}clk"] = from_tran
    if gap is not None:
        figures_out["vote_gap_clk"] = gap / (CLOCK_NS * 1e-9)
    for name, value in figures_out.items():
        print(f"{name} = {value:.6g}")


def _rms(values):
    if len(values) < 2:
        raise SimulationError("too few samples in the baseline window")
    mean = sum(values) / len(values)
    return (sum((v - mean) ** 2 for v in values) / len(values)) ** 0.5


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        sys.exit(1)
