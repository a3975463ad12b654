#!/usr/bin/env python3
"""model: the real-number model fitted on this corner's transistors, then held against them.

One run is one corner (the sign-off run hands over the header and the cells' netlist, the core
extracted). Steps:
  1. transistor pulses at zero leakage and at 1 nA (1640 and 6100 e fit the model; 1000, 3000 and
     5000 e are held back to test it), .noise at 0 and 1 nA, and a leakage step from 0 to 1 nA;
  2. the fit: gain and compression from the two fit charges, the pole chain from the 1640 e
     waveform, the restorer's high-pass from the 6100 e undershoot, the leakage's gain change and
     baseline shift, its settling from the step, and the noise's parallel and series parts;
  3. the model (model/channel.sv in Icarus, with the fitted parameters) at every charge.
Prints peak_err_pct, the worst |model - transistors| / transistors of the peak height over the
held-back charges, with each point, the fit points' residuals and the fitted parameters.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from girnel import fit, noise  # noqa: E402
from girnel.measure import MeasureError  # noqa: E402
from girnel.spice import ROOT, SimulationError, deck, environment_value, figures, read_wrdata, run  # noqa: E402
from girnel.spice import run_with_rerun  # noqa: E402

QE = 1.602177e-19
VREF = 0.27
IBIAS = 500e-9
T_Q = 2e-6                     # charge pulse start
FIT_CHARGES = (1640, 6100)
TEST_CHARGES = (1000, 3000, 5000)
LEAKAGES_NA = (0, 1)
FIT_FROM = 30e3                # Hz: the noise parts are fitted above the restorer's own band
T_STEP = 5e-6                  # leakage step from 0 to 1 nA
T_STEP_END = 250e-6            # the baseline is back within 7 % of its move by ~120 us (tt), ~170 us (ss_cold)
MODEL_STEP_NS = 2.0

FIXTURE = f'.include "{ROOT / "benches" / "fixture.inc"}"'
TRIMBITS = f'.include "{ROOT / "benches" / "trimbits.inc"}"'
CHANNEL_LINE = "xch VDD VSS IBIAS IN VREF VTH T0 T1 T2 T3 T4 HIT channel"


def fixture(ac=""):
    return f""".param ileak=0 qin=0 tq={T_Q} vref0={VREF} vth0=0.9 ibias0={IBIAS}
.param b0=0 b1=0 b2=0 b3=0 b4=1
{FIXTURE}
{TRIMBITS}
vthsrc vth_src 0 {{vth0}}
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
iq 0 IN PULSE(0 {{qin/10n}} {{tq}} 1n 1n 9n 1){ac}
{CHANNEL_LINE}
"""


def point_name(charge, leakage):
    return f"q{charge}_{leakage}n"


def pulses_body():
    """Every charge at both leakages; 6100 e runs long enough for the restorer's undershoot."""
    lines = [fixture(), ".save v(xch.xcore.sho)", ".control", "set num_threads=1",
             "optran 1 1 1 100n 500u 10u"]
    for leakage in LEAKAGES_NA:
        for charge in sorted(FIT_CHARGES + TEST_CHARGES):
            name = point_name(charge, leakage)
            long_run = charge == max(FIT_CHARGES)
            lines += [f"alterparam qin={charge * QE:.6e}", f"alterparam ileak={leakage}n", "reset",
                      "tran 2n 120u 0 20n" if long_run else "tran 1n 6u 0 5n",
                      f"meas tran base FIND v(xch.xcore.sho) AT={T_Q - 10e-9:.4e}",
                      f"meas tran peak MAX v(xch.xcore.sho) from={T_Q:.4e} to={T_Q + 4e-6:.4e}",
                      f"meas tran tpk MAX_AT v(xch.xcore.sho) from={T_Q:.4e} to={T_Q + 4e-6:.4e}",
                      "let height = peak - base", f"let tpkns = (tpk - {T_Q:.4e})*1e9",
                      f'echo "res_{name}_base = $&base"', f'echo "res_{name}_height = $&height"',
                      f'echo "res_{name}_tpk = $&tpkns"']
            if charge in FIT_CHARGES:
                lines.append(f"wrdata {name}.txt v(xch.xcore.sho)")
    lines += [".endc"]
    return "\n".join(lines)


def noise_body():
    """.noise at SHO and |Z|^2 from IN's current to SHO, at 0 and at 1 nA."""
    lines = [fixture(" AC 1"), ".control", "set num_threads=1", "optran 1 1 1 100n 500u 10u"]
    # each .noise makes two plots, the spectrum first
    for index, leakage in enumerate(LEAKAGES_NA):
        lines += [f"alterparam ileak={leakage}n", "reset", "noise v(xch.xcore.sho) iq dec 20 1 1g",
                  f"setplot noise{2 * index + 1}", f"wrdata density_{leakage}n.txt onoise_spectrum",
                  "ac dec 20 1 1g", f"wrdata z_{leakage}n.txt mag(v(xch.xcore.sho))"]
    lines += [".endc"]
    return "\n".join(lines)


def step_body():
    """The leakage steps from 0 to 1 nA in 1 us; the baseline is recorded to its new level."""
    return "\n".join([
        fixture(),
        f"istep 0 IN PWL(0 0 {T_STEP:.4e} 0 {T_STEP + 1e-6:.4e} 1n)",
        ".save v(xch.xcore.sho)", ".control", "set num_threads=1", "optran 1 1 1 100n 500u 10u",
        f"tran 5n {T_STEP_END:.4e} 0 50n", "wrdata step.txt v(xch.xcore.sho)",
        'echo "res_step_done = 1"', ".endc"])


def transistor_runs(folder, header, netlist):
    names = [f"{point_name(q, i)}_{k}" for i in LEAKAGES_NA for q in FIT_CHARGES + TEST_CHARGES
             for k in ("base", "height", "tpk")]
    log = run_with_rerun(folder, "pulses", deck("model: transistor pulses", header, netlist, pulses_body()), 40)
    points = figures(log, names, "pulses")
    run(folder, "noise", deck("model: transistor noise", header, netlist, noise_body()), 20)
    log = run_with_rerun(folder, "step", deck("model: leakage step", header, netlist, step_body()), 30)
    figures(log, ["step_done"], "step")
    waves = {}
    for leakage in LEAKAGES_NA:
        for charge in FIT_CHARGES:
            name = point_name(charge, leakage)
            t, (v,) = read_wrdata(folder / f"{name}.txt", 1)
            waves[name] = (t, v)
    spectra = {}
    for leakage in LEAKAGES_NA:
        f, (density,) = read_wrdata(folder / f"density_{leakage}n.txt", 1)
        fz, (z,) = read_wrdata(folder / f"z_{leakage}n.txt", 1)
        if len(f) != len(fz) or any(abs(a - b) > 1e-6 * a for a, b in zip(f, fz)):
            raise SimulationError(f"noise at {leakage} nA: the .noise and .ac frequencies differ")
        spectra[leakage] = (f, [x * x for x in density], [x * x for x in z])
    step = read_wrdata(folder / "step.txt", 1)
    return points, waves, spectra, step


def fit_model(points, waves, spectra, step):
    """The model's parameters from the transistor runs, as {name: value}."""
    height = {key[:-7]: value for key, value in points.items() if key.endswith("_height")}
    base = {key[:-5]: value for key, value in points.items() if key.endswith("_base")}
    q_small, q_large = FIT_CHARGES

    gain, compression = fit.gain_and_compression(q_small, height[point_name(q_small, 0)],
                                                 q_large, height[point_name(q_large, 0)])
    gain_1n, compression_1n = fit.gain_and_compression(q_small, height[point_name(q_small, 1)],
                                          q_large, height[point_name(q_large, 1)])

    t, v = waves[point_name(q_small, 0)]
    tau_rise, tau_shape, delay = fit.pole_chain(t, v, T_Q, MODEL_STEP_NS * 1e-9)

    undershoot = []
    for leakage in LEAKAGES_NA:
        t, v = waves[point_name(q_large, leakage)]
        undershoot.append(fit.high_pass_tau(t, v, T_Q))

    t, (v,) = step
    excursion, slew, tau_restorer = fit.leakage_step(t, v, T_STEP)

    parts = []
    for leakage in LEAKAGES_NA:
        f, s, z2 = spectra[leakage]
        a, b = noise.fit_parts(f, s, z2, FIT_FROM)
        parallel, series = noise.part_spectra(f, z2, a, b)
        volts_per_e = height[point_name(q_small, leakage)] / q_small
        parts.append((math.sqrt(noise.integral(f, parallel)) / volts_per_e,
                      math.sqrt(noise.integral(f, series)) / volts_per_e))

    return {
        "GAIN_UV_PER_E": gain * 1e6,
        "COMPRESSION_0N_PER_V": compression,
        "COMPRESSION_1N_PER_V": compression_1n,
        "TAU_RISE_NS": tau_rise * 1e9,
        "TAU_SHAPE_NS": tau_shape * 1e9,
        "DELAY_NS": delay * 1e9,
        "TAU_UNDERSHOOT_0N_US": undershoot[0] * 1e6,
        "TAU_UNDERSHOOT_1N_US": undershoot[1] * 1e6,
        "TAU_RESTORER_US": tau_restorer * 1e6,
        "RESTORER_SLEW_V_PER_US": slew * 1e-6,
        "GAIN_SHIFT_PER_NA": gain_1n / gain - 1,
        "BASELINE_V": base[point_name(q_small, 0)],
        "LEAKAGE_V_PER_NA": excursion,
        "BASELINE_SHIFT_V_PER_NA": base[point_name(q_small, 1)] - base[point_name(q_small, 0)],
        "NOISE_PARALLEL_0N_E": parts[0][0],
        "NOISE_SERIES_0N_E": parts[0][1],
        "NOISE_PARALLEL_1N_E": parts[1][0],
        "NOISE_SERIES_1N_E": parts[1][1],
        "STEP_NS": MODEL_STEP_NS,
    }


def parameter_text(values, corner):
    lines = [f"// Generated by benches/model.py (make model-params) from the {corner} corner's transistor runs",
             "// with the core extracted; do not edit. The discriminator's pole, knee and delay and the",
             "// trim LSB keep the model's defaults.",
             "`define GIRNEL_MODEL_PARAMS \\"]
    items = [f"  .{name}({value:.6g})" for name, value in values.items()]
    lines.append(", \\\n".join(items))
    return "\n".join(lines) + "\n"


def model_runs(folder, values, corner):
    """Height and peaking time of the model at every point, from Icarus."""
    (folder / "model_params.svh").write_text(parameter_text(values, corner))
    binary = folder / "pulse_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(folder / "model_params.svh"),
                            str(ROOT / "model" / "channel.sv"), str(ROOT / "model" / "pulse_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise SimulationError(f"iverilog failed on the model: {(build.stdout + build.stderr).strip()}")
    out = {}
    for leakage in LEAKAGES_NA:
        for charge in sorted(FIT_CHARGES + TEST_CHARGES):
            done = subprocess.run(["vvp", "-n", str(binary), f"+charge_e={charge}", f"+ileak_na={leakage}",
                                   f"+end_us={8 if charge == max(FIT_CHARGES) else 6}"],
                                  capture_output=True, text=True, timeout=300)
            text = done.stdout + done.stderr
            found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
            if done.returncode != 0 or "height_v" not in found or "tpeak_ns" not in found:
                raise SimulationError(f"model at {charge} e, {leakage} nA: no result ({text.strip()[-200:]})")
            out[point_name(charge, leakage)] = (float(found["height_v"]), float(found["tpeak_ns"]))
    return out


def main():
    folder = Path(environment_value("SIGNOFF_DIR"))
    header = Path(environment_value("SIGNOFF_HEADER"))
    netlist = Path(environment_value("SIGNOFF_NETLIST"))
    corner = environment_value("SIGNOFF_CORNER")

    points, waves, spectra, step = transistor_runs(folder, header, netlist)
    values = fit_model(points, waves, spectra, step)
    model = model_runs(folder, values, corner)

    for name, value in values.items():
        print(f"param_{name.lower()} = {value:.6g}")
    errors = {}
    for leakage in LEAKAGES_NA:
        for charge in sorted(FIT_CHARGES + TEST_CHARGES):
            name = point_name(charge, leakage)
            transistor = points[f"{name}_height"]
            height, tpeak = model[name]
            error = 100 * (height - transistor) / transistor
            role = "fit" if charge in FIT_CHARGES else "test"
            print(f"{role}_{name}_err_pct = {error:.3f}")
            print(f"{role}_{name}_tpeak_model_ns = {tpeak:.1f}")
            print(f"{role}_{name}_tpeak_ns = {points[f'{name}_tpk']:.1f}")
            if role == "test":
                errors[name] = abs(error)
    worst = fit.worst(errors)
    print(f"worst point: {worst[0]}")
    print(f"peak_err_pct = {worst[1]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
