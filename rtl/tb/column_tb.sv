// Self-checking bench of a column of pixels, each pixel's logic on its own channel model, read out as one chain.
`timescale 1ns / 1ps
`include "tt.svh"

module column_tb;

  localparam real CLOCK_NS    = 100.0;   // 10 MHz
  localparam int  PIXELS      = 16;
  localparam int  CHAIN       = 13;      // readout bits a pixel: count MSB first, then the mask
  localparam int  FULL        = 4095;
  localparam int  CYCLES      = 80;      // release of rst_n to done, at most
  localparam int  WARM_CLOCKS = 20;      // rst_n low while the noise settles
  localparam real SPREAD_E    = 111.0;   // untrimmed offset sigma, input electrons
  localparam int  BOUND_LSB   = 4;       // final code against the ideal, as in the calibrator's bench
  localparam real THRESHOLD_E = 820.0;   // counting threshold above the trimmed baseline
  localparam real PHOTON_E    = 1640.0;  // 5.9 keV
  localparam real PULSE_E     = 6100.0;  // test pulse
  localparam real PULSE_US    = 5.0;     // test-pulse period
  localparam real SPACING_US  = 3.0;     // least gap between photons, past one pulse's hit
  localparam real QUIET_US    = 4.0;     // photons kept this far from a shutter edge in the counted frames
  localparam int  EDGE_CLOCKS = 3;       // clocks from a closed shutter to the last counted hit
  localparam real EDGE_LEAD_US = 3.0;    // photons of the edge frame start this far ahead of the shutter
  localparam real PI          = 3.14159265358979;

  // COLUMN
  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              shutter = 1'b0, read = 1'b0, chain_in = 1'b0;
  real               ileak_na = 0.0;
  real               vth_v;
  logic [PIXELS:0]   chain;
  logic [4:0]        trim [PIXELS];
  logic [PIXELS-1:0] done, hit;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [PIXELS-1:0] vote;
  real               sho_v [PIXELS];
  /* verilator lint_on UNUSEDSIGNAL */

  // photon times (ns) and charges of a frame, queued by the bench before frame_start
  real  photon_at [PIXELS][$];
  real  photon_e  [PIXELS][$];
  event frame_start;

  real  gain_uv_per_e, lsb_v, baseline_v;

  assign chain[0] = chain_in;

  for (genvar k = 0; k < PIXELS; k++) begin : gen_pixel
    girnel_channel #(`GIRNEL_MODEL_PARAMS) u_channel (.ileak_na, .vth_v, .trim(trim[k]), .sho_v(sho_v[k]),
                                                       .hit(hit[k]));
    pixel u_pixel (.clk, .rst_n, .hit(hit[k]), .shutter, .read, .din(chain[k]), .dout(chain[k+1]),
                   .trim(trim[k]), .done(done[k]), .vote(vote[k]));

    always @(frame_start) begin
      for (int i = 0; i < photon_at[k].size(); i++) begin
        /* verilator lint_off ZERODLY */
        if (photon_at[k][i] > $realtime) #(photon_at[k][i] - $realtime);
        /* verilator lint_on ZERODLY */
        u_channel.photon(photon_e[k][i]);
      end
    end

    if (k == 0) begin : gen_constants
      initial begin
        gain_uv_per_e = u_channel.GAIN_UV_PER_E;
        lsb_v         = u_channel.TRIM_LSB_V;
        baseline_v    = u_channel.BASELINE_V;
      end
    end
  end

  // CHANNEL CONTROL
  // Generate blocks are indexed by constants, so each call is spread over the column.
  task automatic prepare(input int k, input real offset_v, input int noise_seed);
    case (k)
      0: begin gen_pixel[0].u_channel.set_offset(offset_v); gen_pixel[0].u_channel.set_noise(1'b1, noise_seed); gen_pixel[0].u_channel.clear(); end
      1: begin gen_pixel[1].u_channel.set_offset(offset_v); gen_pixel[1].u_channel.set_noise(1'b1, noise_seed); gen_pixel[1].u_channel.clear(); end
      2: begin gen_pixel[2].u_channel.set_offset(offset_v); gen_pixel[2].u_channel.set_noise(1'b1, noise_seed); gen_pixel[2].u_channel.clear(); end
      3: begin gen_pixel[3].u_channel.set_offset(offset_v); gen_pixel[3].u_channel.set_noise(1'b1, noise_seed); gen_pixel[3].u_channel.clear(); end
      4: begin gen_pixel[4].u_channel.set_offset(offset_v); gen_pixel[4].u_channel.set_noise(1'b1, noise_seed); gen_pixel[4].u_channel.clear(); end
      5: begin gen_pixel[5].u_channel.set_offset(offset_v); gen_pixel[5].u_channel.set_noise(1'b1, noise_seed); gen_pixel[5].u_channel.clear(); end
      6: begin gen_pixel[6].u_channel.set_offset(offset_v); gen_pixel[6].u_channel.set_noise(1'b1, noise_seed); gen_pixel[6].u_channel.clear(); end
      7: begin gen_pixel[7].u_channel.set_offset(offset_v); gen_pixel[7].u_channel.set_noise(1'b1, noise_seed); gen_pixel[7].u_channel.clear(); end
      8: begin gen_pixel[8].u_channel.set_offset(offset_v); gen_pixel[8].u_channel.set_noise(1'b1, noise_seed); gen_pixel[8].u_channel.clear(); end
      9: begin gen_pixel[9].u_channel.set_offset(offset_v); gen_pixel[9].u_channel.set_noise(1'b1, noise_seed); gen_pixel[9].u_channel.clear(); end
      10: begin gen_pixel[10].u_channel.set_offset(offset_v); gen_pixel[10].u_channel.set_noise(1'b1, noise_seed); gen_pixel[10].u_channel.clear(); end
      11: begin gen_pixel[11].u_channel.set_offset(offset_v); gen_pixel[11].u_channel.set_noise(1'b1, noise_seed); gen_pixel[11].u_channel.clear(); end
      12: begin gen_pixel[12].u_channel.set_offset(offset_v); gen_pixel[12].u_channel.set_noise(1'b1, noise_seed); gen_pixel[12].u_channel.clear(); end
      13: begin gen_pixel[13].u_channel.set_offset(offset_v); gen_pixel[13].u_channel.set_noise(1'b1, noise_seed); gen_pixel[13].u_channel.clear(); end
      14: begin gen_pixel[14].u_channel.set_offset(offset_v); gen_pixel[14].u_channel.set_noise(1'b1, noise_seed); gen_pixel[14].u_channel.clear(); end
      default: begin gen_pixel[15].u_channel.set_offset(offset_v); gen_pixel[15].u_channel.set_noise(1'b1, noise_seed); gen_pixel[15].u_channel.clear(); end
    endcase
  endtask

  // edges on odd nanoseconds
  initial begin
    #1;
    forever #(CLOCK_NS / 2.0) clk = ~clk;
  end

  // RANDOM NUMBERS
  // splitmix64 (random.svh), one stream per run
  `include "random.svh"

  // COUNTING RULE
  // A hit counts when HIT, first seen high at a rising clock edge, finds SHUTTER high two edges
  // later, with READ low and the pixel unmasked; HIT already high as the shutter opens does not
  // count. The scoreboard applies the rule at the pins.
  logic [PIXELS-1:0] hit_seen [3];
  logic [PIXELS-1:0] mask_now;
  int                rule_count [PIXELS];  // hits the rule admits this frame, unsaturated
  int                hit_rises [PIXELS];   // every rise of HIT this frame

  initial for (int k = 0; k < PIXELS; k++) begin
    rule_count[k] = 0;
    hit_rises[k] = 0;
  end

  initial forever begin
    @(posedge clk);
    for (int k = 0; k < PIXELS; k++) begin
      if (hit[k] && !hit_seen[0][k]) hit_rises[k]++;
      if (hit_seen[1][k] && !hit_seen[2][k] && shutter && !read && !mask_now[k] && done[k]) rule_count[k]++;
    end
    hit_seen[2] = hit_seen[1];
    hit_seen[1] = hit_seen[0];
    hit_seen[0] = hit;
  end

  // TALLIES
  int failures_calibration, failures_count, failures_photon, failures_mask, failures_chain;
  int runs, frames, photons, pulses, saturated, masked, edge_hits, edge_missed;

  task automatic fail(input string kind, input string reason);
    $fwrite(32'h8000_0002, "column_tb: %s: %s\n", kind, reason);
    case (kind)
      "calibration": failures_calibration++;
      "count":       failures_count++;
      "photon":      failures_photon++;
      "mask":        failures_mask++;
      default:       failures_chain++;
    endcase
  endtask

  // READOUT
  // READ high for 13 bits per pixel: DOUT is read before each shift and DIN takes the next frame's
  // counts and masks, so the chain reads and loads in one pass. The last pixel comes out first.
  // SHUTTER, READ and DIN change at the falling edge, as the column's foot drives them.
  int   read_count [PIXELS];
  logic read_mask [PIXELS];

  task automatic readout(input int load_count [PIXELS], input logic load_mask [PIXELS]);
    logic [CHAIN-1:0] word_out, word_in;
    @(negedge clk) read = 1'b1;
    for (int p = PIXELS - 1; p >= 0; p--) begin
      word_in = {12'(load_count[p]), load_mask[p]};
      for (int b = CHAIN - 1; b >= 0; b--) begin
        // DOUT settles through the last pixel's latch after the falling edge
        #1 word_out[b] = chain[PIXELS];
        chain_in = word_in[b];
        @(negedge clk);
      end
      read_count[p] = int'(word_out[CHAIN-1:1]);
      read_mask[p]  = word_out[0];
    end
    read = 1'b0;
    chain_in = 1'b0;
    for (int k = 0; k < PIXELS; k++) mask_now[k] = load_mask[k];
  endtask

  // ONE FRAME
  // Loaded counts and masks, photons from lead_us before the shutter opens, the shutter open for
  // open_us, then the readout that loads the next frame. With by_rule the counting rule alone
  // sets what each pixel must count; otherwise every photon sent must give one hit, and count.
  int   frame_count [PIXELS];
  logic frame_mask [PIXELS];
  int   sent [PIXELS];

  task automatic frame(input string name, input real lead_us, input real open_us, input bit by_rule,
                       input int next_count [PIXELS], input logic next_mask [PIXELS]);
    int    expected, admitted;
    string note;
    for (int k = 0; k < PIXELS; k++) begin
      rule_count[k] = 0;
      hit_rises[k] = 0;
    end
    @(negedge clk);
    -> frame_start;
    repeat (int'(lead_us * 1000.0 / CLOCK_NS)) @(negedge clk);
    shutter = 1'b1;
    repeat (int'(open_us * 1000.0 / CLOCK_NS)) @(negedge clk);
    shutter = 1'b0;
    // the last pulses end before the readout
    repeat (EDGE_CLOCKS + 20) @(negedge clk);
    readout(next_count, next_mask);
    frames++;

    for (int k = 0; k < PIXELS; k++) begin
      admitted = by_rule ? rule_count[k] : sent[k];
      expected = frame_mask[k] ? frame_count[k] : frame_count[k] + admitted;
      if (expected > FULL) expected = FULL;
      if (frame_count[k] + admitted > FULL && !frame_mask[k]) saturated++;
      if (frame_mask[k]) masked++;
      note = frame_mask[k] ? ", masked" : "";
      if (read_count[k] != expected)
        fail("count", $sformatf("%s frame, pixel %0d: read %0d, expected %0d (loaded %0d, %0d sent, %0d by the rule of %0d hits%s)",
                                name, k, read_count[k], expected, frame_count[k], sent[k], rule_count[k], hit_rises[k],
                                note));
      if (read_mask[k] !== frame_mask[k])
        fail("mask", $sformatf("%s frame, pixel %0d: mask read %b, loaded %b", name, k, read_mask[k], frame_mask[k]));
      if (!by_rule && hit_rises[k] != sent[k])
        fail("photon", $sformatf("%s frame, pixel %0d: %0d hits for %0d photons", name, k, hit_rises[k], sent[k]));
      if (!by_rule && !frame_mask[k] && rule_count[k] != hit_rises[k])
        fail("photon", $sformatf("%s frame, pixel %0d: the rule admits %0d of %0d hits well inside the shutter", name,
                                 k, rule_count[k], hit_rises[k]));
      if (by_rule) begin
        edge_hits += rule_count[k];
        edge_missed += hit_rises[k] - rule_count[k];
      end
      photon_at[k].delete();
      photon_e[k].delete();
      frame_count[k] = next_count[k];
      frame_mask[k]  = next_mask[k];
    end
  endtask

  // TRAINS
  // Random photons with SPACING_US or more between them, inside the shutter by QUIET_US.
  /* verilator lint_off UNUSEDSIGNAL */
  task automatic photon_train(input int k, input real start_ns, input real open_us, input int wanted);
  /* verilator lint_on UNUSEDSIGNAL */
    real at, last_ns;
    at = start_ns + QUIET_US * 1000.0;
    last_ns = start_ns + (open_us - QUIET_US) * 1000.0;
    sent[k] = 0;
    for (int i = 0; i < wanted; i++) begin
      at += SPACING_US * 1000.0 + 4000.0 * uniform_open();
      if (at > last_ns) break;
      photon_at[k].push_back(at);
      photon_e[k].push_back(PHOTON_E * (0.9 + 0.2 * uniform_open()));
      sent[k]++;
    end
    photons += sent[k];
  endtask

  // CALIBRATION
  // Every pixel of the column calibrates at once, each with its own offset and noise, at the
  // baseline; the checks are the calibrator bench's.
  task automatic calibrate(input int run);
    real offset_v [PIXELS];
    real ideal_real;
    int  ideal, edges;
    rst_n = 1'b0;
    vth_v = baseline_v;
    @(negedge clk);
    for (int k = 0; k < PIXELS; k++) begin
      offset_v[k] = gauss() * SPREAD_E * gain_uv_per_e * 1.0e-6;
      prepare(k, offset_v[k], int'(next64() & 64'h7FFF_FFFF));
    end
    repeat (WARM_CLOCKS) @(negedge clk);
    rst_n = 1'b1;
    edges = 0;
    while (done !== '1 && edges < CYCLES) begin
      @(posedge clk) #1;
      edges++;
    end
    for (int k = 0; k < PIXELS; k++) begin
      ideal_real = 16.0 - offset_v[k] / lsb_v;
      ideal = int'($floor(ideal_real + 0.5));
      if (ideal < 0) ideal = 0;
      if (ideal > 31) ideal = 31;
      if (done[k] !== 1'b1)
        fail("calibration", $sformatf("run %0d, pixel %0d: done still low on clock %0d", run, k, CYCLES));
      else if (int'(trim[k]) - ideal > BOUND_LSB || ideal - int'(trim[k]) > BOUND_LSB)
        fail("calibration", $sformatf("run %0d, pixel %0d: code %0d, ideal %0d", run, k, trim[k], ideal));
    end
  endtask

  // ONE RUN
  // A calibration, then four frames: random photon trains with two pixels near full scale, test
  // pulses into a column with masked pixels, photons about both shutter edges, and a frame of
  // photons after the masks are lifted.
  task automatic run_column(input int run);
    int   load_count [PIXELS];
    logic load_mask [PIXELS];
    logic [4:0] code [PIXELS];
    int   full_pixel, near_pixel, masked_pixel, loaded_pixel;
    real  start_ns, open_us;

    random_state = 64'h436F6C756D6E0000 ^ 64'(run);
    void'(next64());
    calibrate(run);
    for (int k = 0; k < PIXELS; k++) code[k] = trim[k];
    vth_v = baseline_v + THRESHOLD_E * gain_uv_per_e * 1.0e-6;
    repeat (20) @(negedge clk);

    // after calibration the counter is clear and no pixel masked
    for (int k = 0; k < PIXELS; k++) begin
      frame_count[k] = 0;
      frame_mask[k]  = 1'b0;
      mask_now[k]    = 1'b0;
    end

    // frame 1: photon trains, one pixel loaded 6 below full scale and one at full scale
    near_pixel = pick(0, PIXELS - 1);
    full_pixel = (near_pixel + pick(1, PIXELS - 1)) % PIXELS;
    loaded_pixel = pick(0, PIXELS - 1);
    for (int k = 0; k < PIXELS; k++) begin
      load_count[k] = 0;
      load_mask[k]  = 1'b0;
    end
    load_count[near_pixel] = FULL - 6;
    load_count[full_pixel] = FULL;
    if (loaded_pixel != near_pixel && loaded_pixel != full_pixel) load_count[loaded_pixel] = pick(1, FULL - 100);
    for (int k = 0; k < PIXELS; k++) sent[k] = 0;
    readout(load_count, load_mask);
    for (int k = 0; k < PIXELS; k++)
      if (read_count[k] != 0 || read_mask[k] !== 1'b0)
        fail("chain", $sformatf("run %0d, pixel %0d: %0d and mask %b after calibration", run, k, read_count[k],
                                read_mask[k]));
    for (int k = 0; k < PIXELS; k++) begin
      frame_count[k] = load_count[k];
      frame_mask[k]  = load_mask[k];
    end

    open_us = 120.0;
    start_ns = $realtime + CLOCK_NS;
    for (int k = 0; k < PIXELS; k++) photon_train(k, start_ns, open_us, pick(8, 30));
    masked_pixel = pick(0, PIXELS - 1);
    for (int k = 0; k < PIXELS; k++) begin
      load_count[k] = (k == near_pixel) ? FULL - 3 : 0;
      load_mask[k]  = (k == masked_pixel || k == (masked_pixel + 5) % PIXELS);
    end
    load_count[masked_pixel] = pick(1, 200);
    frame("photon", 0.0, open_us, 1'b0, load_count, load_mask);

    // frame 2: test pulses into every pixel, two of them masked
    open_us = 110.0;
    start_ns = $realtime + CLOCK_NS;
    for (int k = 0; k < PIXELS; k++) begin
      sent[k] = 0;
      for (real at = start_ns + QUIET_US * 1000.0; at < start_ns + (open_us - QUIET_US) * 1000.0;
           at += PULSE_US * 1000.0) begin
        photon_at[k].push_back(at);
        photon_e[k].push_back(PULSE_E);
        sent[k]++;
      end
      pulses += sent[k];
    end
    for (int k = 0; k < PIXELS; k++) begin
      load_count[k] = 0;
      load_mask[k]  = 1'b0;
    end
    frame("test-pulse", 0.0, open_us, 1'b0, load_count, load_mask);

    // frame 3: one photon about each shutter edge; the rule decides which count
    open_us = 12.0;
    start_ns = $realtime + CLOCK_NS;
    for (int k = 0; k < PIXELS; k++) begin
      photon_at[k].push_back(start_ns + EDGE_LEAD_US * 1000.0 - 1800.0 + 2400.0 * uniform_open());
      photon_e[k].push_back(PHOTON_E);
      photon_at[k].push_back(start_ns + (EDGE_LEAD_US + open_us) * 1000.0 - 1800.0 + 2400.0 * uniform_open());
      photon_e[k].push_back(PULSE_E * uniform_open() + PHOTON_E);
      sent[k] = 2;
    end
    for (int k = 0; k < PIXELS; k++) begin
      load_count[k] = pick(0, 50);
      load_mask[k]  = 1'b0;
    end
    frame("edge", EDGE_LEAD_US, open_us, 1'b1, load_count, load_mask);

    // frame 4: photons again with the masks lifted, then the chain cleared
    open_us = 60.0;
    start_ns = $realtime + CLOCK_NS;
    for (int k = 0; k < PIXELS; k++) photon_train(k, start_ns, open_us, pick(2, 12));
    for (int k = 0; k < PIXELS; k++) begin
      load_count[k] = 0;
      load_mask[k]  = 1'b0;
    end
    frame("photon", 0.0, open_us, 1'b0, load_count, load_mask);

    // the code holds through counting and readout
    for (int k = 0; k < PIXELS; k++)
      if (trim[k] !== code[k] || done[k] !== 1'b1)
        fail("calibration", $sformatf("run %0d, pixel %0d: code %0d, done %b after the frames, was %0d", run, k,
                                      trim[k], done[k], code[k]));
    runs++;
  endtask

  initial begin
    int failures, first;
    if (!$value$plusargs("runs=%d", runs)) runs = 6;
    if (!$value$plusargs("first=%d", first)) first = 0;
    if (runs < 1 || first < 0) $fatal(1, "column_tb: +runs must be 1 or more, +first 0 or more");
    failures_calibration = 0; failures_count = 0; failures_photon = 0; failures_mask = 0; failures_chain = 0;
    frames = 0; photons = 0; pulses = 0; saturated = 0; masked = 0; edge_hits = 0; edge_missed = 0;
    for (int k = 0; k < PIXELS; k++) mask_now[k] = 1'b0;
    #2;
    begin
      int total;
      total = runs;
      runs = 0;
      for (int run = first; run < first + total; run++) run_column(run);
    end

    failures = failures_calibration + failures_count + failures_photon + failures_mask + failures_chain;
    $display("column_pixels = %0d", PIXELS);
    $display("column_runs = %0d", runs);
    $display("column_frames = %0d", frames);
    $display("column_photons = %0d", photons);
    $display("column_test_pulses = %0d", pulses);
    $display("column_saturated = %0d", saturated);
    $display("column_masked = %0d", masked);
    $display("column_edge_counted = %0d", edge_hits);
    $display("column_edge_not_counted = %0d", edge_missed);
    $display("column_failures_calibration = %0d", failures_calibration);
    $display("column_failures_count = %0d", failures_count);
    $display("column_failures_photon = %0d", failures_photon);
    $display("column_failures_mask = %0d", failures_mask);
    $display("column_failures_chain = %0d", failures_chain);
    $display("column_failures = %0d", failures);
    $finish;
  end

endmodule
