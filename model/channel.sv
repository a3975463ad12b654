// Real-number model of the Girnel channel: photon charge in, shaper output and hit out.
`timescale 1ns / 1ps

module girnel_channel #(
    // PULSE
    parameter real GAIN_UV_PER_E    = 53.0,   // peak height per electron, small signal, 0 nA
    parameter real COMPRESSION_0N_PER_V = 0.0,  // peak = g q (1 - c g q); below 0 it expands
    parameter real COMPRESSION_1N_PER_V = 0.0,
    parameter real TAU_RISE_NS      = 60.0,   // preamplifier rise
    parameter real TAU_SHAPE_NS     = 170.0,  // integrator and passive pole, each
    parameter real DELAY_NS         = 0.0,    // charge pulse start to the first pole's input
    // UNDERSHOOT (pulse path: pole-zero residual and the restorer's fast part)
    parameter real TAU_UNDERSHOOT_0N_US = 30.0,  // high-pass of the pulse path, 0 nA
    parameter real TAU_UNDERSHOOT_1N_US = 30.0,  // the same at 1 nA
    // RESTORER (leakage path)
    parameter real TAU_RESTORER_US      = 20.0,  // small-signal loop
    parameter real RESTORER_SLEW_V_PER_US = 1.0e-3, // large-signal rate, set by the OTA's tail
    // LEAKAGE
    parameter real GAIN_SHIFT_PER_NA       = 0.0,   // relative gain change per nA
    parameter real LEAKAGE_V_PER_NA        = 0.0,   // mirrored leakage through Rf, before the restorer
    parameter real BASELINE_V              = 0.27,  // shaper baseline at 0 nA
    parameter real BASELINE_SHIFT_V_PER_NA = 0.0,   // what the restorer leaves
    // NOISE (rms at the shaper output, in input electrons)
    parameter real NOISE_PARALLEL_0N_E = 0.0,  // white current at the input
    parameter real NOISE_SERIES_0N_E   = 0.0,  // white voltage across the input capacitance
    parameter real NOISE_PARALLEL_1N_E = 0.0,
    parameter real NOISE_SERIES_1N_E   = 0.0,
    // DISCRIMINATOR
    parameter real TRIM_LSB_V       = 1.39e-3, // threshold step per code, code 16 = no trim
    parameter real DISC_TAU_NS      = 30.0,    // first stage; the neutralised pair keeps a short pulse near the static trip
    parameter real DISC_KNEE_V      = 4.0e-3,  // overdrive past which the pole is bypassed
    parameter real DISC_DELAY_NS    = 150.0,   // decision delay
    // SIMULATION
    parameter real STEP_NS          = 2.0
) (
    input  real        ileak_na,  // sensor leakage
    input  real        vth_v,     // threshold
    input  logic [4:0] trim,
    output real        sho_v,     // shaper output
    output logic       hit
);

  localparam int DELAY_STEPS = 4096;

  // STATE
  real rise, integ, shaped;       // the three poles, electrons a ns
  real leakage;                   // mirrored leakage at the shaper, V
  real restorer;                  // restorer's correction of the leakage, V
  real undershoot;                // pulse path's high-pass state, V
  real disc_follow;               // discriminator pole, V
  real series_last;               // last series sample, electrons
  real peak_per_e;                // peak of the normalised pole chain for 1 e
  real parallel_scale, series_scale;  // noise sample rms for 1 e rms at the output
  real offset_v;                  // discriminator offset of this instance
  int  seed;
  bit  noise_on;
  logic decision [DELAY_STEPS];   // ring of past decisions, newest at index newest
  int  newest;
  int  delay_steps;

  localparam real A_RISE  = $exp(-STEP_NS / TAU_RISE_NS);   // one step of each pole
  localparam real A_SHAPE = $exp(-STEP_NS / TAU_SHAPE_NS);

  // CHARGE INPUT
  // A photon's charge reaches the first pole after DELAY_NS; within one step it acts as an impulse.
  real pending [$];
  real pending_at [$];

  task automatic photon(input real electrons);
    pending.push_back(electrons);
    pending_at.push_back($realtime + DELAY_NS);
  endtask

  task automatic set_offset(input real volts);
    offset_v = volts;
  endtask

  // The pulse path at rest, as after a gap of many of its high-pass time constants: a test pulse
  // returns over >= 0.2 ms on the chip, so a bench that sends test pulses closer skips the gap.
  task automatic rest();
    rise = 0.0; integ = 0.0; shaped = 0.0;
    undershoot = 0.0;
    pending.delete(); pending_at.delete();
  endtask

  task automatic set_noise(input bit on, input int new_seed);
    noise_on = on;
    seed = new_seed;
  endtask

  task automatic clear();
    rise = 0.0; integ = 0.0; shaped = 0.0;
    leakage = LEAKAGE_V_PER_NA * ileak_na;
    restorer = leakage;
    undershoot = 0.0;
    disc_follow = 0.0; series_last = 0.0;
    foreach (decision[i]) decision[i] = 1'b0;
    pending.delete(); pending_at.delete();
  endtask

  // NORMALISATION
  // The same discrete poles run once on 1 e: their peak scales the gain, and the sums of the
  // squared response and of its squared difference scale the two white noises.
  function automatic void normalise();
    real r = 1.0 / TAU_RISE_NS, i = 0.0, s = 0.0, last = 0.0, best = 0.0;
    real sum_p = 0.0, sum_s = 0.0;
    for (int k = 0; k < 200000; k++) begin
      s = A_SHAPE * s + (1.0 - A_SHAPE) * i;
      i = A_SHAPE * i + (1.0 - A_SHAPE) * r;
      r = A_RISE * r;
      if (s > best) best = s;
      sum_p += s * s;
      sum_s += (s - last) * (s - last);
      last = s;
    end
    peak_per_e     = best;
    parallel_scale = best / $sqrt(sum_p);
    series_scale   = best / $sqrt(sum_s);
  endfunction

  function automatic real gaussian();
    return real'($dist_normal(seed, 0, 1000000)) * 1.0e-6;
  endfunction

  function automatic real mix(input real at_0n, input real at_1n, input real na);
    return at_0n + (at_1n - at_0n) * na;
  endfunction

  initial begin
    offset_v = 0.0;
    seed = 1;
    newest = 0;
    noise_on = 1'b0;
    delay_steps = int'(DISC_DELAY_NS / STEP_NS);
    if (delay_steps < 1) delay_steps = 1;
    if (delay_steps >= DELAY_STEPS) $fatal(1, "girnel_channel: DISC_DELAY_NS too long for the delay line");
    normalise();
    clear();
    sho_v = BASELINE_V + BASELINE_SHIFT_V_PER_NA * ileak_na;
    hit = 1'b0;
  end

  // TIME STEP
  task automatic step();
    real charge, gain_v, signal_v, tau_ns, limit_v, sigma_p, sigma_s, noise_s;
    real threshold, overdrive, beyond, decided;
    charge = 0.0;
    while (pending_at.size() > 0 && pending_at[0] <= $realtime) begin
      charge += pending[0];
      void'(pending.pop_front());
      void'(pending_at.pop_front());
    end

    // noise as charge at the input: the parallel part white, the series part differentiated
    if (noise_on) begin
      sigma_p = $sqrt(mix(NOISE_PARALLEL_0N_E ** 2, NOISE_PARALLEL_1N_E ** 2, ileak_na));
      sigma_s = $sqrt(mix(NOISE_SERIES_0N_E ** 2, NOISE_SERIES_1N_E ** 2, ileak_na));
      noise_s = sigma_s * series_scale * gaussian();
      charge += sigma_p * parallel_scale * gaussian() + noise_s - series_last;
      series_last = noise_s;
    end

    // preamplifier rise, integrator and passive pole
    shaped = A_SHAPE * shaped + (1.0 - A_SHAPE) * integ;
    integ  = A_SHAPE * integ + (1.0 - A_SHAPE) * rise;
    rise   = A_RISE * rise + charge / TAU_RISE_NS;

    // gain with leakage, compression of large pulses
    gain_v   = GAIN_UV_PER_E * 1.0e-6 * (1.0 + GAIN_SHIFT_PER_NA * ileak_na) / peak_per_e;
    signal_v = gain_v * shaped;
    if (signal_v > 0.0)
      signal_v = signal_v * (1.0 - mix(COMPRESSION_0N_PER_V, COMPRESSION_1N_PER_V, ileak_na) * signal_v);

    // pulse path's undershoot: a first-order high-pass
    tau_ns = 1.0e3 * mix(TAU_UNDERSHOOT_0N_US, TAU_UNDERSHOOT_1N_US, ileak_na);
    signal_v -= undershoot;
    undershoot += signal_v * STEP_NS / tau_ns;

    // leakage, mirrored into the shaper through one shaping pole, and the restorer that
    // removes it at a limited rate
    //   r' = slew tanh((l - r) / (slew tau))
    leakage += (LEAKAGE_V_PER_NA * ileak_na - leakage) * (1.0 - A_SHAPE);
    limit_v  = RESTORER_SLEW_V_PER_US * TAU_RESTORER_US;
    restorer += RESTORER_SLEW_V_PER_US * 1.0e-3 * STEP_NS * $tanh((leakage - restorer) / limit_v);
    sho_v = BASELINE_V + BASELINE_SHIFT_V_PER_NA * ileak_na + signal_v + leakage - restorer;

    // discriminator: overdrive through a pole with a knee, then delay
    //   f = f + (x - f) (1 - exp(-dt / tau)),  y = f + sign(x - f) max(|x - f| - knee, 0)
    threshold    = vth_v + offset_v + (real'(trim) - 16.0) * TRIM_LSB_V;
    overdrive    = sho_v - threshold;
    disc_follow += (overdrive - disc_follow) * (1.0 - $exp(-STEP_NS / DISC_TAU_NS));
    beyond       = overdrive - disc_follow;
    if (beyond > DISC_KNEE_V) decided = disc_follow + beyond - DISC_KNEE_V;
    else if (beyond < -DISC_KNEE_V) decided = disc_follow + beyond + DISC_KNEE_V;
    else decided = disc_follow;
    newest = (newest + 1) % DELAY_STEPS;
    decision[newest] = decided > 0.0;
    hit <= decision[(newest - delay_steps + 1 + DELAY_STEPS) % DELAY_STEPS];
  endtask

  always #(STEP_NS) step();

endmodule
