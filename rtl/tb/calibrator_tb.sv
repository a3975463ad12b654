// Self-checking bench of the calibrator on the channel model, over seeds of the disc's offset.
`timescale 1ns / 1ps
`include "tt.svh"

module calibrator_tb;

  localparam real CLOCK_NS    = 100.0;  // 10 MHz
  localparam int  CYCLES      = 80;     // release of rst_n to done, at most
  localparam int  WARM_CLOCKS = 20;     // rst_n low while the noise settles
  localparam int  HOLD_CLOCKS = 200;    // done and trim watched after done
  localparam real SPREAD_E    = 111.0;  // untrimmed offset sigma, input electrons
  localparam int  RESET_EVERY = 3;      // one seed in three is reset mid-search
  localparam real PI          = 3.14159265358979;
  // BOUND ON THE FINAL CODE
  // The study's worst residual in range at 0 nA is 3.0 LSB with the measured noise and 4.1 LSB
  // with parallel-only noise (92.0 e over 22.2 e, ff_hot); rounding the ideal adds half an LSB.
  localparam int  BOUND_LSB   = 4;

  // DEVICE UNDER TEST
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [4:0] trim;
  logic       done, hit;
  real        ileak_na = 0.0;
  real        vth_v;
  /* verilator lint_off UNUSEDSIGNAL */
  logic       vote, dout;
  real        sho_v;
  /* verilator lint_on UNUSEDSIGNAL */

  pixel u_pixel (.clk, .rst_n, .hit, .shutter(1'b0), .read(1'b0), .din(1'b0), .dout, .trim, .done, .vote);
  girnel_channel #(`GIRNEL_MODEL_PARAMS) u_channel (.ileak_na, .vth_v, .trim, .sho_v, .hit);

  // edges on odd nanoseconds
  initial begin
    #1;
    forever #(CLOCK_NS / 2.0) clk = ~clk;
  end

  // RANDOM NUMBERS
  // splitmix64 (random.svh), one stream per seed, so that a seed reruns alone with +first
  `include "random.svh"

  // TALLIES
  int failures_late, failures_hold, failures_code, failures_end, failures_reset;
  int seeds, first, resets, out_of_range, worst_lsb, cycles_max;

  task automatic fail(input int index, input string kind, input string reason);
    $fwrite(32'h8000_0002, "calibrator_tb: seed %0d: %s: %s\n", index, kind, reason);
    case (kind)
      "late":  failures_late++;
      "hold":  failures_hold++;
      "code":  failures_code++;
      "end":   failures_end++;
      default: failures_reset++;
    endcase
  endtask

  // ONE CALIBRATION
  // From a release of rst_n at a falling edge: done by rising edge CYCLES, then held for
  // HOLD_CLOCKS. With reset_at > 0, rst_n falls that many rising edges after the release, between
  // edges, and stays low over reset_clocks rising edges; the calibration then starts again.
  task automatic calibrate(input int index, input int ideal, input bit clamped, input int reset_at,
                           input int reset_clocks, input int reset_ns);
    int         edges;
    logic [4:0] code;
    bit         held;
    @(negedge clk) rst_n = 1'b1;
    if (done !== 1'b0 || trim !== 5'd16)
      fail(index, "reset", $sformatf("trim %0d, done %b at the release", trim, done));
    if (reset_at > 0) begin
      repeat (reset_at) @(posedge clk);
      repeat (reset_ns) #1;
      rst_n = 1'b0;
      #0.1;
      held = trim === 5'd16 && done === 1'b0;
      if (!held)
        fail(index, "reset", $sformatf("trim %0d, done %b as rst_n fell, %0d ns after clock %0d", trim, done,
                                       reset_ns, reset_at));
      for (int k = 0; k < reset_clocks && held; k++) begin
        @(posedge clk) #1;
        held = trim === 5'd16 && done === 1'b0;
        if (!held) fail(index, "reset", $sformatf("trim %0d, done %b with rst_n low", trim, done));
      end
      @(negedge clk) rst_n = 1'b1;
    end

    // DONE BY CLOCK 80
    edges = 0;
    while (done !== 1'b1 && edges < CYCLES) begin
      @(posedge clk) #1;
      edges++;
    end
    if (done !== 1'b1) begin
      fail(index, "late", $sformatf("done still low on clock %0d after the release", CYCLES));
      return;
    end
    if (edges > cycles_max) cycles_max = edges;
    code = trim;

    // HOLD
    for (int k = 0; k < HOLD_CLOCKS; k++) begin
      @(posedge clk) #1;
      if (done !== 1'b1 || trim !== code) begin
        fail(index, "hold", $sformatf("done %b, trim %0d on clock %0d after done, code was %0d", done, trim,
                                      k + 1, code));
        break;
      end
    end

    // FINAL CODE
    if (clamped && int'(code) != ideal)
      fail(index, "end", $sformatf("code %0d, the ideal lies beyond the range at %0d", code, ideal));
    if (int'(code) - ideal > BOUND_LSB || ideal - int'(code) > BOUND_LSB)
      fail(index, "code", $sformatf("code %0d, ideal %0d, more than %0d LSB apart", code, ideal, BOUND_LSB));
    if (int'(code) - ideal > worst_lsb) worst_lsb = int'(code) - ideal;
    if (ideal - int'(code) > worst_lsb) worst_lsb = ideal - int'(code);
  endtask

  // ONE SEED
  // The offset moves the effective threshold, vth_v + offset + (trim - 16) LSB; the ideal code
  // puts it nearest the baseline.
  task automatic run_seed(input int index);
    real offset_v, lsb_v, ideal_real;
    int  ideal, noise_seed, reset_at, reset_clocks;
    int  reset_ns;
    bit  clamped;
    random_state = 64'h4769726E656C0000 ^ 64'(index);
    void'(next64());
    offset_v   = gauss() * SPREAD_E * u_channel.GAIN_UV_PER_E * 1.0e-6;
    noise_seed = int'(next64() & 64'h7FFF_FFFF);
    lsb_v      = u_channel.TRIM_LSB_V;
    ideal_real = 16.0 - offset_v / lsb_v;
    ideal      = int'($floor(ideal_real + 0.5));
    // The end check holds a seed a whole LSB or more past the range; nearer the end the count's
    // noise places the code as anywhere else (seed 3710 needs -0.61 and ends at 1).
    clamped    = ideal_real < -1.0 || ideal_real > 32.0;
    if (ideal < 0 || ideal > 31) out_of_range++;
    if (ideal < 0) ideal = 0;
    if (ideal > 31) ideal = 31;
    reset_at     = 0;
    reset_clocks = 0;
    reset_ns     = 0;
    if (index % RESET_EVERY == RESET_EVERY - 1) begin
      reset_at     = pick(1, CYCLES - 1);
      reset_clocks = pick(2, 8);
      reset_ns     = pick(5, 95);
      resets++;
    end

    rst_n = 1'b0;
    @(negedge clk);
    u_channel.set_offset(offset_v);
    u_channel.set_noise(1'b1, noise_seed);
    u_channel.clear();
    repeat (WARM_CLOCKS) @(negedge clk);
    calibrate(index, ideal, clamped, reset_at, reset_clocks, reset_ns);
  endtask

  initial begin
    int failures;
    if (!$value$plusargs("seeds=%d", seeds)) seeds = 3000;
    if (!$value$plusargs("first=%d", first)) first = 0;
    if (seeds < 1 || first < 0) $fatal(1, "calibrator_tb: +seeds must be 1 or more, +first 0 or more");
    vth_v = u_channel.BASELINE_V;
    failures_late = 0; failures_hold = 0; failures_code = 0; failures_end = 0; failures_reset = 0;
    resets = 0; out_of_range = 0; worst_lsb = 0; cycles_max = 0;

    for (int index = first; index < first + seeds; index++) run_seed(index);

    failures = failures_late + failures_hold + failures_code + failures_end + failures_reset;
    $display("seeds = %0d", seeds);
    $display("seeds_reset = %0d", resets);
    $display("seeds_out_of_range = %0d", out_of_range);
    $display("cycles = %0d", cycles_max);
    $display("worst_lsb = %0d", worst_lsb);
    $display("bound_lsb = %0d", BOUND_LSB);
    $display("failures_late = %0d", failures_late);
    $display("failures_hold = %0d", failures_hold);
    $display("failures_code = %0d", failures_code);
    $display("failures_end = %0d", failures_end);
    $display("failures_reset = %0d", failures_reset);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
