// Statistical testbench of the calibrator against a noisy, filtering discriminator model.
`timescale 1ns / 1ps

module calstudy_tb #(
    // the calibrator's parameters; 0 keeps its own
    parameter int unsigned VOTE_GAP     = 1,
    parameter int unsigned COARSE_BITS  = 3,
    parameter int unsigned COARSE_VOTES = 1,
    parameter int unsigned COARSE_GAP   = 2,
    parameter int unsigned PASS1_VOTES  = 16,
    parameter int unsigned STEPS1       = 8,
    parameter logic [79:0] TABLE1       = {10'd999, 10'd988, 10'd913, 10'd675, 10'd325, 10'd87, 10'd12, 10'd1},
    parameter int unsigned STEPS2       = 4,
    parameter logic [79:0] TABLE2       = {10'd0, 10'd0, 10'd0, 10'd0, 10'd913, 10'd675, 10'd325, 10'd87}
);

  localparam int  SUBSTEPS    = 10;     // noise steps a clock
  localparam real STEP_NS     = 10.0;
  localparam real CLOCK_NS    = 100.0;
  localparam int  WARM_CLOCKS = 20;     // rst_n low while the noise and the disc settle
  localparam int  RUN_CLOCKS  = 90;     // release of rst_n to the end of a seed
  localparam int  LINE        = 64;     // disc latency line, steps
  localparam int  IMPULSE     = 8192;   // impulse response length, steps
  localparam int  MAX_COUNT   = 128;    // counted votes kept for the table fit
  localparam real PI          = 3.14159265358979;

  // DEVICES UNDER TEST
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [2:0] dec = 3'b000;             // 0: the calibrator, 1: present counted scheme, 2: former SAR
  logic [4:0] trim_new, trim_old, trim_sar;
  logic       done_new, done_old, done_sar, vote_new, vote_old, vote_sar;
  /* verilator lint_off UNUSEDSIGNAL */
  logic       chain_out;
  /* verilator lint_on UNUSEDSIGNAL */

  pixel #(
      .VOTE_GAP(VOTE_GAP), .COARSE_BITS(COARSE_BITS), .COARSE_VOTES(COARSE_VOTES),
      .COARSE_GAP(COARSE_GAP), .PASS1_VOTES(PASS1_VOTES), .STEPS1(STEPS1), .TABLE1(TABLE1),
      .STEPS2(STEPS2), .TABLE2(TABLE2)
  ) u_new (
      .clk, .rst_n, .hit(dec[0]), .shutter(1'b0), .read(1'b0), .din(1'b0), .dout(chain_out),
      .trim(trim_new), .done(done_new), .vote(vote_new));
  calibrator_count u_old (
      .clk, .rst_n, .dec(dec[1]), .trim(trim_old), .done(done_old), .vote(vote_old));
  calibrator_sar u_sar (
      .clk, .rst_n, .dec(dec[2]), .trim(trim_sar), .done(done_sar), .vote(vote_sar));

  // The calibrators see the same noise, each through its own disc model. Figures are in
  // electrons at the input.

  // PARAMETERS OF A CASE
  string case_name;
  int    seeds, ends, first, seed_base, fit_table, scurve;
  real   noise_e, spread_e, lsb_e, lsb_mv, series, rho1, rho2, rho4, latency_ns, disc_tau_ns;
  real   disc_knee_mv;

  task automatic number(input string name, input string text, output real value);
    string tail;
    if ($sscanf(text, "%f", value) != 1 || ($sscanf(text, "%f%s", value, tail) == 2 && tail.len() > 0))
      $fatal(1, "calstudy: bad value for %s: '%s'", name, text);
  endtask

  task automatic real_arg(input string name, input bit required, input real fallback,
                          output real value);
    string text;
    bit    given;
    case (name)
      "noise_e":     given = bit'($value$plusargs("noise_e=%s", text));
      "spread_e":    given = bit'($value$plusargs("spread_e=%s", text));
      "lsb_e":       given = bit'($value$plusargs("lsb_e=%s", text));
      "series":      given = bit'($value$plusargs("series=%s", text));
      "rho1":        given = bit'($value$plusargs("rho1=%s", text));
      "rho2":        given = bit'($value$plusargs("rho2=%s", text));
      "rho4":        given = bit'($value$plusargs("rho4=%s", text));
      "latency_ns":  given = bit'($value$plusargs("latency_ns=%s", text));
      "disc_tau_ns": given = bit'($value$plusargs("disc_tau_ns=%s", text));
      "disc_knee_mv": given = bit'($value$plusargs("disc_knee_mv=%s", text));
      "lsb_mv":      given = bit'($value$plusargs("lsb_mv=%s", text));
      "scurve":      given = bit'($value$plusargs("scurve=%s", text));
      "seeds":       given = bit'($value$plusargs("seeds=%s", text));
      "ends":        given = bit'($value$plusargs("ends=%s", text));
      "first":       given = bit'($value$plusargs("first=%s", text));
      "seed":        given = bit'($value$plusargs("seed=%s", text));
      "fit_table":   given = bit'($value$plusargs("fit_table=%s", text));
      default:       $fatal(1, "calstudy: no parameter %s", name);
    endcase
    if (given) number(name, text, value);
    else if (required) $fatal(1, "calstudy: +%s=VALUE is required", name);
    else value = fallback;
  endtask

  task automatic whole_arg(input string name, input real fallback, input int low, output int value);
    real v;
    real_arg(name, 1'b0, fallback, v);
    if (v != $floor(v) || v < low || v > 1.0e7)
      $fatal(1, "calstudy: %s must be a whole number of %0d or more", name, low);
    value = int'(v);
  endtask

  task automatic read_case();
    if (!$value$plusargs("case=%s", case_name)) case_name = "case";
    real_arg("noise_e", 1'b1, 0.0, noise_e);
    real_arg("spread_e", 1'b1, 0.0, spread_e);
    real_arg("lsb_e", 1'b0, 19.0, lsb_e);
    real_arg("series", 1'b0, 0.0, series);
    real_arg("rho1", 1'b0, 0.89, rho1);
    real_arg("rho2", 1'b0, 0.67, rho2);
    real_arg("rho4", 1'b0, 0.28, rho4);
    real_arg("latency_ns", 1'b0, 200.0, latency_ns);
    real_arg("disc_tau_ns", 1'b0, 250.0, disc_tau_ns);
    real_arg("disc_knee_mv", 1'b0, 2.0, disc_knee_mv);
    real_arg("lsb_mv", 1'b0, 1.037, lsb_mv);
    whole_arg("scurve", 0.0, 0, scurve);
    whole_arg("seeds", 10000.0, 2, seeds);
    whole_arg("ends", 200.0, 0, ends);
    whole_arg("first", 0.0, 0, first);
    whole_arg("seed", 1.0, 0, seed_base);
    whole_arg("fit_table", 0.0, 0, fit_table);
    if (noise_e <= 0.0 || noise_e > 1000.0) $fatal(1, "calstudy: noise_e must lie in (0, 1000] e");
    if (spread_e <= 0.0 || spread_e > 1000.0) $fatal(1, "calstudy: spread_e must lie in (0, 1000] e");
    if (lsb_e <= 0.0 || lsb_e > 200.0) $fatal(1, "calstudy: lsb_e must lie in (0, 200] e");
    if (series < 0.0 || series > 1.0) $fatal(1, "calstudy: series must lie in [0, 1]");
    if (!(rho1 < 1.0 && rho2 < rho1 && rho4 < rho2 && rho4 > 0.0))
      $fatal(1, "calstudy: need 1 > rho1 > rho2 > rho4 > 0");
    if (latency_ns < 0.0 || latency_ns > STEP_NS * (LINE - 1))
      $fatal(1, "calstudy: latency_ns must lie in [0, %0.0f]", STEP_NS * (LINE - 1));
    if (disc_tau_ns < 0.0 || disc_tau_ns > 1000.0) $fatal(1, "calstudy: disc_tau_ns must lie in [0, 1000]");
    if (disc_knee_mv < 0.0 || disc_knee_mv > 100.0) $fatal(1, "calstudy: disc_knee_mv must lie in [0, 100]");
    if (lsb_mv <= 0.0 || lsb_mv > 10.0) $fatal(1, "calstudy: lsb_mv must lie in (0, 10]");
  endtask

  // RANDOM NUMBERS
  // splitmix64, one stream a seed, so that any seed can be rerun alone with +first and +seeds.
  longint unsigned rng;
  bit              have_spare;
  real             spare;

  function automatic longint unsigned next64();
    longint unsigned z;
    rng = rng + 64'h9E3779B97F4A7C15;
    z = rng;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform_open();
    return (real'(next64() >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    real radius, angle;
    if (have_spare) begin
      have_spare = 1'b0;
      return spare;
    end
    radius     = $sqrt(-2.0 * $ln(uniform_open()));
    angle      = 2.0 * PI * uniform_open();
    spare      = radius * $sin(angle);
    have_spare = 1'b1;
    return radius * $cos(angle);
  endfunction

  // NOISE MODEL
  // A parallel-type part, white noise through three equal poles, whose autocorrelation
  // exp(-s) * (1 + s + s^2 / 3) is fitted to rho1, rho2 and rho4, and a series-type part, the
  // time derivative of the same process, which decorrelates within two clocks.
  real tau_ns, fit_rms, pole;
  real gain_par, gain_ser;              // weights of the unit-variance parts
  real rho_par[3], rho_ser[3], rho_total[3];
  real par[3], ser[3], ser_prev;
  real impulse[IMPULSE];

  function automatic real rho_three_poles(input real lag_clocks, input real tau);
    real s;
    s = lag_clocks * CLOCK_NS / tau;
    return $exp(-s) * (1.0 + s + s * s / 3.0);
  endfunction

  task automatic fit_tau();
    real best, err, t;
    best = 1.0e9;
    for (int k = 0; k <= 3920; k++) begin
      t   = 20.0 + 0.25 * k;
      err = (rho_three_poles(1.0, t) - rho1) ** 2 + (rho_three_poles(2.0, t) - rho2) ** 2
          + (rho_three_poles(4.0, t) - rho4) ** 2;
      if (err < best) begin
        best   = err;
        tau_ns = t;
      end
    end
    fit_rms = $sqrt(best / 3.0);
    if (tau_ns <= 20.0 || tau_ns >= 1000.0) $fatal(1, "calstudy: the autocorrelation fits no pole in 20 to 1000 ns");
  endtask

  // Variance and autocorrelation of both parts from the impulse response of the discrete chain.
  task automatic shape_noise();
    real y[3];
    real var_par, var_ser, d, d_lag;
    int  lags[3];
    lags = '{SUBSTEPS, 2 * SUBSTEPS, 4 * SUBSTEPS};
    pole = $exp(-STEP_NS / tau_ns);
    y = '{0.0, 0.0, 0.0};
    for (int n = 0; n < IMPULSE; n++) begin
      y[0] = y[0] + (1.0 - pole) * ((n == 0 ? 1.0 : 0.0) - y[0]);
      y[1] = y[1] + (1.0 - pole) * (y[0] - y[1]);
      y[2] = y[2] + (1.0 - pole) * (y[1] - y[2]);
      impulse[n] = y[2];
    end
    var_par = 0.0;
    var_ser = 0.0;
    for (int n = 0; n < IMPULSE; n++) begin
      d = impulse[n] - (n > 0 ? impulse[n-1] : 0.0);
      var_par += impulse[n] * impulse[n];
      var_ser += d * d;
    end
    for (int i = 0; i < 3; i++) begin
      rho_par[i] = 0.0;
      rho_ser[i] = 0.0;
      for (int n = 0; n + lags[i] < IMPULSE; n++) begin
        d     = impulse[n] - (n > 0 ? impulse[n-1] : 0.0);
        d_lag = impulse[n+lags[i]] - impulse[n+lags[i]-1];
        rho_par[i] += impulse[n] * impulse[n+lags[i]];
        rho_ser[i] += d * d_lag;
      end
      rho_par[i]   = rho_par[i] / var_par;
      rho_ser[i]   = rho_ser[i] / var_ser;
      rho_total[i] = (1.0 - series) * rho_par[i] + series * rho_ser[i];
    end
    gain_par = noise_e * $sqrt((1.0 - series) / var_par);
    gain_ser = noise_e * $sqrt(series / var_ser);
  endtask

  function automatic real noise_step();
    real d;
    par[0] = par[0] + (1.0 - pole) * (gauss() - par[0]);
    par[1] = par[1] + (1.0 - pole) * (par[0] - par[1]);
    par[2] = par[2] + (1.0 - pole) * (par[1] - par[2]);
    ser[0] = ser[0] + (1.0 - pole) * (gauss() - ser[0]);
    ser[1] = ser[1] + (1.0 - pole) * (ser[0] - ser[1]);
    ser[2] = ser[2] + (1.0 - pole) * (ser[1] - ser[2]);
    d = ser[2] - ser_prev;
    ser_prev = ser[2];
    return gain_par * par[2] + gain_ser * d;
  endfunction

  // DISCRIMINATOR MODEL
  // The first stage's load is one pole (disc_tau_ns): it follows the slow part of the noise
  // and averages the fast series-type part away, so near its trip the disc sees ~0.6 of the
  // noise at SHO. The part of the input that the pole has not yet followed passes beyond a knee
  // (disc_knee_mv): a large, brief excursion overdrives the pair, slews the current-starved
  // output through and leaves a short HIT pulse. Then a pure latency. No hysteresis.
  //   f(t) = f + (x - f) * (1 - exp(-dt / tau))
  //   y    = f + sign(x - f) * max(|x - f| - knee, 0)
  //   HIT  = y(t - latency) > 0
  real disc_pole, knee_e;
  int  latency;
  real follow[3];
  real line[3][LINE];
  int  head;

  function automatic logic disc_step(input logic [1:0] i, input real overdrive);
    real fast, y;
    follow[i] = disc_pole * follow[i] + (1.0 - disc_pole) * overdrive;
    fast = overdrive - follow[i];
    y = (fast > knee_e || fast < -knee_e) ? overdrive : follow[i];
    line[i][head] = y;
    return line[i][(head - latency + LINE) % LINE] > 0.0;
  endfunction

  // S-CURVE
  // As on the transistors: the threshold held at trip + offset for 5 us, HIT sampled every
  // clock after 1 us (40 samples a hold), offsets in mV at SHO; scurve holds a point.
  localparam int  SC_POINTS = 9;
  localparam real SC_MV[SC_POINTS] = '{-3.0, -2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 2.0, 3.0};
  real sc_high[SC_POINTS], sc_toggles[SC_POINTS], sc_sigma_mv;

  task automatic run_scurve();
    logic h, h_prev;
    real  e_mv, p, z, sw, swz2;
    e_mv = lsb_e / lsb_mv;
    rng = (64'(seed_base) << 32) ^ 64'hFFFF_FFFF;
    void'(next64());
    have_spare = 1'b0;
    par = '{0.0, 0.0, 0.0};
    ser = '{0.0, 0.0, 0.0};
    ser_prev = 0.0;
    follow[0] = 0.0;
    for (int k = 0; k < LINE; k++) line[0][k] = 0.0;
    head = 0;
    for (int n = 0; n < WARM_CLOCKS * SUBSTEPS; n++) begin
      void'(disc_step(0, noise_step()));
      head = (head + 1) % LINE;
    end
    sw = 0.0;
    swz2 = 0.0;
    for (int pt = 0; pt < SC_POINTS; pt++) begin
      int high, toggles;
      high = 0;
      toggles = 0;
      for (int r = 0; r < scurve; r++) begin
        for (int n = 0; n < 50 * SUBSTEPS; n++) begin
          h = disc_step(0, noise_step() - SC_MV[pt] * e_mv);
          head = (head + 1) % LINE;
          if (n >= 10 * SUBSTEPS && n % SUBSTEPS == 0) begin
            high += int'(h);
            if (n > 10 * SUBSTEPS && h != h_prev) toggles++;
            h_prev = h;
          end
        end
      end
      sc_high[pt]    = real'(high) / (40.0 * scurve);
      sc_toggles[pt] = real'(toggles) / scurve;
      // probit fit of the width: offset = -sigma * z at each point inside (0.02, 0.98)
      p = sc_high[pt];
      if (p > 0.02 && p < 0.98 && SC_MV[pt] != 0.0) begin
        z = probit(p);
        sw += SC_MV[pt] * SC_MV[pt];
        swz2 += -SC_MV[pt] * z;
      end
    end
    sc_sigma_mv = (swz2 > 0.0) ? sw / swz2 : 0.0;
  endtask

  // inverse of the normal distribution by bisection
  function automatic real probit(input real p);
    real lo, hi, mid;
    lo = -8.0;
    hi = 8.0;
    for (int k = 0; k < 60; k++) begin
      mid = 0.5 * (lo + hi);
      if (0.5 * (1.0 + erf_approx(mid / $sqrt(2.0))) < p) lo = mid;
      else hi = mid;
    end
    return 0.5 * (lo + hi);
  endfunction

  // erf, Abramowitz and Stegun 7.1.26 (error below 1.5e-7)
  function automatic real erf_approx(input real x);
    real t, y, a;
    a = (x < 0.0) ? -x : x;
    t = 1.0 / (1.0 + 0.3275911 * a);
    y = 1.0 - (((((1.061405429 * t - 1.453152027) * t) + 1.421413741) * t - 0.284496736) * t
               + 0.254829592) * t * $exp(-a * a);
    return (x < 0.0) ? -y : y;
  endfunction

  // ONE SEED
  real  cstar;
  int   cycles_new, cycles_old, cycles_sar, edges, votes_new, votes_old, votes_sar, hold_errors;
  int   tally_votes, tally_hits, overflow, clamped, count_final, mid_code, count_old;
  logic released, held_new, held_old, held_sar;
  logic [4:0] code_new, code_old, code_sar;

  task automatic run_seed(input int index);
    rng        = (64'(seed_base) << 32) ^ 64'(index);
    void'(next64());
    have_spare = 1'b0;
    cstar      = 16.0 + gauss() * spread_e / lsb_e;
    if (index >= seeds) begin
      // seeds at the ends of the trim range: 31.8 and -0.8 exactly, then 29 to 31.8 and -0.8 to 2
      case (index - seeds)
        0:       cstar = 31.8;
        1:       cstar = -0.8;
        default: cstar = ((index - seeds) % 2 == 0) ? 29.0 + 2.8 * uniform_open() : 2.0 - 2.8 * uniform_open();
      endcase
    end

    par = '{0.0, 0.0, 0.0};
    ser = '{0.0, 0.0, 0.0};
    ser_prev = 0.0;
    follow = '{0.0, 0.0, 0.0};
    for (int k = 0; k < LINE; k++) begin
      line[0][k] = 0.0;
      line[1][k] = 0.0;
      line[2][k] = 0.0;
    end
    head = 0;

    rst_n       = 1'b0;
    released    = 1'b0;
    edges       = 0;
    cycles_new  = 0;
    cycles_old  = 0;
    cycles_sar  = 0;
    votes_sar   = 0;
    held_sar    = 1'b0;
    count_old   = -1;
    votes_new   = 0;
    votes_old   = 0;
    tally_votes = 0;
    tally_hits  = 0;
    overflow    = 0;
    clamped     = 0;
    count_final = -1;
    mid_code    = -1;
    held_new    = 1'b0;
    held_old    = 1'b0;

    for (int n = 0; n < (WARM_CLOCKS + RUN_CLOCKS) * SUBSTEPS; n++) begin
      real v;
      v = noise_step();
      dec[0] = disc_step(0, v + (cstar - real'(trim_new)) * lsb_e);
      dec[1] = disc_step(1, v + (cstar - real'(trim_old)) * lsb_e);
      dec[2] = disc_step(2, v + (cstar - real'(trim_sar)) * lsb_e);
      head = (head + 1) % LINE;
      #(STEP_NS / 2.0);

      if (n % SUBSTEPS == 0) begin
        // what the counted scheme reads at this edge, before it moves
        if (released && u_new.u_calibrator.counting && u_new.u_calibrator.acting && !done_new) begin
          if (32'(u_new.u_calibrator.votes_taken) != tally_votes) overflow++;
          tally_votes++;
          tally_hits += int'(u_new.u_calibrator.dec);
          if (32'(u_new.u_calibrator.hits_next) != tally_hits) overflow++;
          if (u_new.u_calibrator.last_vote && (fit_table != 2 || !u_new.u_calibrator.pass)) begin
            count_final = tally_hits;
            mid_code    = int'(trim_new);
          end
          if (u_new.u_calibrator.last_vote) begin
            if (u_new.u_calibrator.target < 7'sd0 || u_new.u_calibrator.target > 7'sd31) clamped = 1;
            tally_votes = 0;
            tally_hits  = 0;
          end
        end
        if (released && u_old.last_vote && !done_old) count_old = int'(u_old.hits_next);
        clk = 1'b1;
        if (released) edges++;
      end else if (n % SUBSTEPS == SUBSTEPS / 2) begin
        clk = 1'b0;
        if (n == WARM_CLOCKS * SUBSTEPS + SUBSTEPS / 2) begin
          rst_n    = 1'b1;
          released = 1'b1;
        end
      end
      #(STEP_NS / 2.0);

      if (n % SUBSTEPS == 0 && released) begin
        if (vote_new) votes_new++;
        if (vote_old) votes_old++;
        if (vote_sar) votes_sar++;
        if (held_sar && (!done_sar || trim_sar != code_sar)) hold_errors++;
        if (done_sar && !held_sar) begin
          held_sar   = 1'b1;
          code_sar   = trim_sar;
          cycles_sar = edges;
        end
        if (held_new && (!done_new || trim_new != code_new)) hold_errors++;
        if (held_old && (!done_old || trim_old != code_old)) hold_errors++;
        if (done_new && !held_new) begin
          held_new   = 1'b1;
          code_new   = trim_new;
          cycles_new = edges;
        end
        if (done_old && !held_old) begin
          held_old   = 1'b1;
          code_old   = trim_old;
          cycles_old = edges;
        end
      end
    end
    if (!held_new || !held_old || !held_sar) $fatal(1, "calstudy: seed %0d: a calibrator never raised done", index);
  endtask

  // STATISTICS
  real  sum_new, sum2_new, sum_old, sum2_old, sum_in, sum2_in, worst_new, worst_old, worst_in;
  real  res_new, res_old, ends_worst, best, sum_offset[MAX_COUNT], sum2_offset[MAX_COUNT];
  int   n_in, worst_seed, worst_seed_old, clamps, ends_clamps, ends_wraps, overflows, out_of_range;
  int   cycles_max, cycles_min, cycles_old_max, votes_per_seed, votes_old_per_seed;
  int   code_top, code_bottom, n_offset[MAX_COUNT], saturated_old, cycles_sar_max, votes_sar_per_seed;
  real  sum_sar, sum2_sar, worst_sar, res_sar;
  int   worst_seed_sar;

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic real sigma(input real sum, input real sum2, input int n);
    real mean;
    mean = sum / n;
    return $sqrt((sum2 / n - mean * mean) * n / (n - 1));
  endfunction

  initial begin
    read_case();
    fit_tau();
    shape_noise();
    latency   = int'(latency_ns / STEP_NS);
    disc_pole = (disc_tau_ns > 0.0) ? $exp(-STEP_NS / disc_tau_ns) : 0.0;
    knee_e    = disc_knee_mv * lsb_e / lsb_mv;

    sum_new = 0.0; sum2_new = 0.0; sum_old = 0.0; sum2_old = 0.0; sum_in = 0.0; sum2_in = 0.0;
    worst_new = -1.0; worst_old = -1.0; worst_in = -1.0; ends_worst = 0.0;
    n_in = 0; worst_seed = -1; worst_seed_old = -1; clamps = 0; ends_clamps = 0; ends_wraps = 0;
    overflows = 0; out_of_range = 0; hold_errors = 0;
    cycles_max = 0; cycles_min = 1 << 30; cycles_old_max = 0;
    votes_per_seed = -1; votes_old_per_seed = -1; code_top = -1; code_bottom = -1;
    for (int k = 0; k < MAX_COUNT; k++) begin
      sum_offset[k] = 0.0; sum2_offset[k] = 0.0; n_offset[k] = 0;
    end
    saturated_old = 0; cycles_sar_max = 0; votes_sar_per_seed = -1;
    sum_sar = 0.0; sum2_sar = 0.0; worst_sar = -1.0; worst_seed_sar = -1;
    if (scurve > 0) run_scurve();

    for (int index = first; index < seeds + ends; index++) begin
      run_seed(index);
      overflows += overflow;
      if (cycles_new > cycles_max) cycles_max = cycles_new;
      if (cycles_new < cycles_min) cycles_min = cycles_new;
      if (cycles_old > cycles_old_max) cycles_old_max = cycles_old;
      if (votes_per_seed >= 0 && votes_new != votes_per_seed) $fatal(1, "calstudy: the vote count varies between seeds");
      votes_per_seed = votes_new;
      votes_old_per_seed = votes_old;
      votes_sar_per_seed = votes_sar;
      if (cycles_sar > cycles_sar_max) cycles_sar_max = cycles_sar;
      res_sar = (real'(code_sar) - cstar) * lsb_e;
      res_new = (real'(code_new) - cstar) * lsb_e;
      res_old = (real'(code_old) - cstar) * lsb_e;
      if (index < seeds) begin
        clamps += clamped;
        sum_new += res_new; sum2_new += res_new * res_new;
        sum_old += res_old; sum2_old += res_old * res_old;
        sum_sar += res_sar; sum2_sar += res_sar * res_sar;
        if (count_old == 0 || count_old == int'(u_old.VOTES)) saturated_old++;
        if (magnitude(res_sar) > worst_sar) begin worst_sar = magnitude(res_sar); worst_seed_sar = index; end
        if (cstar >= 0.0 && cstar <= 31.0) begin
          n_in++;
          sum_in += res_new; sum2_in += res_new * res_new;
          if (magnitude(res_new) > worst_in) worst_in = magnitude(res_new);
        end else begin
          out_of_range++;
        end
        if (magnitude(res_new) > worst_new) begin worst_new = magnitude(res_new); worst_seed = index; end
        if (magnitude(res_old) > worst_old) begin worst_old = magnitude(res_old); worst_seed_old = index; end
        if (count_final >= 0 && count_final < MAX_COUNT) begin
          sum_offset[count_final] += cstar - real'(mid_code);
          sum2_offset[count_final] += (cstar - real'(mid_code)) ** 2;
          n_offset[count_final]++;
        end
      end else begin
        ends_clamps += clamped;
        best = (cstar < 0.0) ? 0.0 : (cstar > 31.0) ? 31.0 : cstar;
        if (magnitude(real'(code_new) - best) > ends_worst) ends_worst = magnitude(real'(code_new) - best);
        if (magnitude(real'(code_new) - best) > 8.0) ends_wraps++;
        if (index - seeds == 0) code_top = int'(code_new);
        if (index - seeds == 1) code_bottom = int'(code_new);
      end
    end

    $display("case = %s", case_name);
    $display("noise_e = %.1f", noise_e);
    $display("series_share = %.2f", series);
    $display("spread_e = %.1f", spread_e);
    $display("lsb_e = %.2f", lsb_e);
    $display("tau_ns = %.1f", tau_ns);
    $display("tau_fit_rms = %.3f", fit_rms);
    $display("rho1_model = %.3f", rho_total[0]);
    $display("rho2_model = %.3f", rho_total[1]);
    $display("rho4_model = %.3f", rho_total[2]);
    $display("latency_ns = %.0f", latency_ns);
    $display("disc_tau_ns = %.0f", disc_tau_ns);
    $display("disc_knee_mv = %.2f", disc_knee_mv);
    $display("lsb_mv = %.3f", lsb_mv);
    if (scurve > 0) begin
      $display("scurve_holds = %0d", scurve);
      for (int pt = 0; pt < SC_POINTS; pt++)
        $display("scurve_at %.1f mV: high %.3f, toggles %.1f of 40", SC_MV[pt], sc_high[pt], sc_toggles[pt]);
      $display("scurve_sigma_mv = %.2f", sc_sigma_mv);
      $display("scurve_sigma_over_sho = %.2f", sc_sigma_mv * lsb_e / lsb_mv / noise_e);
    end
    $display("seeds = %0d", seeds - first);
    $display("votes = %0d", votes_per_seed);
    $display("counted_votes = %0d", (u_new.u_calibrator.PASSES - 1) * u_new.u_calibrator.VOTES_FIRST + u_new.u_calibrator.VOTES_LAST);
    $display("passes = %0d", u_new.u_calibrator.PASSES);
    $display("last_pass_votes = %0d", u_new.u_calibrator.VOTES_LAST);
    $display("vote_gap_clk = %0d", VOTE_GAP);
    $display("cycles = %0d", cycles_max);
    $display("cycles_min = %0d", cycles_min);
    if (seeds - first >= 2) begin
      $display("sigma_e = %.1f", sigma(sum_new, sum2_new, seeds - first));
      $display("mean_e = %.1f", sum_new / (seeds - first));
    end
    if (seeds - first >= 1) begin
      $display("worst_e = %.1f", worst_new);
      $display("worst_seed = %0d", worst_seed);
      $display("out_of_range = %0d", out_of_range);
      if (n_in >= 2) $display("sigma_in_range_e = %.1f", sigma(sum_in, sum2_in, n_in));
      if (n_in >= 1) $display("worst_in_range_e = %.1f", worst_in);
      $display("clamps = %0d", clamps);
    end
    $display("overflows = %0d", overflows);
    $display("hold_errors = %0d", hold_errors);
    if (ends >= 2) begin
      $display("ends_seeds = %0d", ends);
      $display("ends_clamps = %0d", ends_clamps);
      $display("ends_wraps = %0d", ends_wraps);
      $display("ends_worst_lsb = %.2f", ends_worst);
      $display("code_at_31p8 = %0d", code_top);
      $display("code_at_m0p8 = %0d", code_bottom);
    end
    if (seeds - first >= 2) begin
      $display("sigma_old_e = %.1f", sigma(sum_old, sum2_old, seeds - first));
      $display("mean_old_e = %.1f", sum_old / (seeds - first));
    end
    if (seeds - first >= 1) begin
      $display("worst_old_e = %.1f", worst_old);
      $display("worst_seed_old = %0d", worst_seed_old);
    end
    $display("cycles_old = %0d", cycles_old_max);
    $display("votes_old = %0d", votes_old_per_seed);
    if (seeds - first >= 1) $display("saturated_old = %.3f", real'(saturated_old) / (seeds - first));
    if (seeds - first >= 2) begin
      $display("sigma_sar_e = %.1f", sigma(sum_sar, sum2_sar, seeds - first));
      $display("mean_sar_e = %.1f", sum_sar / (seeds - first));
    end
    if (seeds - first >= 1) begin
      $display("worst_sar_e = %.1f", worst_sar);
      $display("worst_seed_sar = %0d", worst_seed_sar);
    end
    $display("cycles_sar = %0d", cycles_sar_max);
    $display("votes_sar = %0d", votes_sar_per_seed);
    if (fit_table != 0) begin
      for (int k = 0; k < MAX_COUNT; k++) begin
        if (n_offset[k] > 0)
          $display("offset_at_count_%0d = %.2f (sd %.2f, %0d seeds)", k, sum_offset[k] / n_offset[k],
                   (n_offset[k] > 1) ? sigma(sum_offset[k], sum2_offset[k], n_offset[k]) : 0.0, n_offset[k]);
      end
    end
    $finish;
  end

endmodule
