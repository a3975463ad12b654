// A column of 256 pixels on the channel model, read out as one chain: S-curves by test pulses and count rate.
`timescale 1ns / 1ps

module column_scan_tb;

  localparam real CLOCK_NS     = 100.0;   // 10 MHz
  parameter  int  PIXELS       = 256;
  localparam int  CHAIN        = 13;      // readout bits per pixel: count MSB first, then the mask
  localparam int  CYCLES       = 100;     // release of rst_n to every done, at most
  localparam int  WARM_CLOCKS  = 20;      // rst_n low while the models settle
  localparam real VREF_V       = 0.27;
  localparam real THRESHOLD_E  = 820.0;
  localparam real PHOTON_E     = 1640.0;  // 5.9 keV
  localparam int  CHARGES      = 15;      // test-pulse charges, 750 to 1100 e
  localparam real FIRST_E      = 750.0;
  localparam real STEP_E       = 25.0;
  localparam real LEAD_NS      = 2000.0;  // shutter edge to the nearest test pulse
  localparam real REST_NS      = 1000.0;  // the pulse path at rest to a test pulse
  localparam int  RATES        = 8;
  localparam real PI           = 3.14159265358979;

  // COLUMN
  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              shutter = 1'b0, read = 1'b0, chain_in = 1'b0;
  real               ileak_na = 0.0;
  real               vth_v = VREF_V;
  logic [PIXELS:0]   chain;
  logic [4:0]        trim [PIXELS];
  logic [PIXELS-1:0] done, hit;
  logic [PIXELS-1:0] tpen = '1;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [PIXELS-1:0] vote;
  real               sho_v [PIXELS];
  /* verilator lint_on UNUSEDSIGNAL */

  // what the bench hands each pixel's model
  real  offset_v [PIXELS];
  int   noise_seed [PIXELS];
  real  pulse_e;
  real  photon_at [PIXELS][$];
  event configure, test_rest, test_pulse, frame_start;

  assign chain[0] = chain_in;

  for (genvar k = 0; k < PIXELS; k++) begin : gen_pixel
    girnel_channel #(`GIRNEL_MODEL_PARAMS) u_channel (.ileak_na, .vth_v, .trim(trim[k]), .sho_v(sho_v[k]),
                                                       .hit(hit[k]));
    pixel u_pixel (.clk, .rst_n, .hit(hit[k]), .shutter, .read, .din(chain[k]), .dout(chain[k+1]),
                   .trim(trim[k]), .done(done[k]), .vote(vote[k]));

    always @(configure) begin
      u_channel.set_offset(offset_v[k]);
      u_channel.set_noise(1'b1, noise_seed[k]);
      u_channel.clear();
    end

    // TP is global; the model's charge input stands in for Ctest with TPEN high
    // the chip's >= 0.2 ms between test pulses (the return ramp) is skipped: the pulse path is
    // set to rest REST_NS ahead of each pulse, so no pulse sits on the last one's undershoot
    always @(test_rest) if (tpen[k]) u_channel.rest();
    always @(test_pulse) if (tpen[k]) u_channel.photon(pulse_e);

    always @(frame_start) begin
      for (int i = 0; i < photon_at[k].size(); i++) begin
        /* verilator lint_off ZERODLY */
        if (photon_at[k][i] > $realtime) #(photon_at[k][i] - $realtime);
        /* verilator lint_on ZERODLY */
        u_channel.photon(PHOTON_E);
      end
    end
  end

  // edges on odd nanoseconds
  initial begin
    #1;
    forever #(CLOCK_NS / 2.0) clk = ~clk;
  end

  // RANDOM NUMBERS
  `include "random.svh"

  // ARGUMENTS
  string corner;
  int    pulses, seed, failures;
  real   spread_e, shutter_us, pulse_gap_ns, gain_v_per_e;

  task automatic read_arguments();
    if (!$value$plusargs("corner=%s", corner)) $fatal(1, "column_scan_tb: +corner=NAME is required");
    if (!$value$plusargs("spread_e=%f", spread_e)) $fatal(1, "column_scan_tb: +spread_e=VALUE is required");
    if (!$value$plusargs("pulses=%d", pulses)) pulses = 30;
    if (!$value$plusargs("shutter_us=%f", shutter_us)) shutter_us = 3000.0;
    if (!$value$plusargs("pulse_gap_ns=%f", pulse_gap_ns)) pulse_gap_ns = 5000.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (spread_e <= 0.0 || spread_e > 1000.0 || pulses < 1 || pulses > 4095 || shutter_us < 10.0 || seed < 0
        || pulse_gap_ns < 2000.0)
      $fatal(1, "column_scan_tb: spread_e, pulses, shutter_us, pulse_gap_ns or seed out of range");
    // the threshold is set through the gain of a 1640 e pulse, as the channel bench sets it
    gain_v_per_e = gen_pixel[0].u_channel.GAIN_UV_PER_E * 1.0e-6
                   * (1.0 - gen_pixel[0].u_channel.COMPRESSION_0N_PER_V * gen_pixel[0].u_channel.GAIN_UV_PER_E
                            * 1.0e-6 * PHOTON_E);
  endtask

  // READOUT
  // READ high for 13 bits per pixel, zeros shifted in behind; the last pixel comes out first.
  // READ and DIN change at the falling edge, as the column's foot drives them.
  int   read_count [PIXELS];
  logic read_mask [PIXELS];

  task automatic readout();
    logic [CHAIN-1:0] word;
    @(negedge clk) read = 1'b1;
    for (int p = PIXELS - 1; p >= 0; p--) begin
      for (int b = CHAIN - 1; b >= 0; b--) begin
        // DOUT settles through the last pixel's latch after the falling edge
        #1 word[b] = chain[PIXELS];
        chain_in = 1'b0;
        @(negedge clk);
      end
      read_count[p] = int'(word[CHAIN-1:1]);
      read_mask[p]  = word[0];
    end
    read = 1'b0;
    for (int k = 0; k < PIXELS; k++)
      if (read_mask[k] !== 1'b0) begin
        $display("column_scan_tb: pixel %0d read back mask %b", k, read_mask[k]);
        failures++;
      end
  endtask

  // CALIBRATION
  // Every pixel calibrates at once with its own offset and noise; a readout then clears the chain.
  task automatic calibrate();
    int edges;
    rst_n = 1'b0;
    vth_v = VREF_V;
    for (int k = 0; k < PIXELS; k++) begin
      offset_v[k]   = gauss() * spread_e * gain_v_per_e;
      noise_seed[k] = int'(next64() & 64'h7FFF_FFFF);
    end
    @(negedge clk) -> configure;
    repeat (WARM_CLOCKS) @(negedge clk);
    rst_n = 1'b1;
    edges = 0;
    while (done !== '1 && edges < CYCLES) begin
      @(posedge clk) #1;
      edges++;
    end
    if (done !== '1) $fatal(1, "column_scan_tb: done still low on clock %0d", CYCLES);
    vth_v = VREF_V + THRESHOLD_E * gain_v_per_e;
    readout();
    for (int k = 0; k < PIXELS; k++) begin
      $display("pixel %s %0d %.1f %0d", corner, k, offset_v[k] / gain_v_per_e, trim[k]);
      if (read_count[k] != 0) begin
        $display("column_scan_tb: pixel %0d read %0d after calibration", k, read_count[k]);
        failures++;
      end
    end
  endtask

  // S-CURVES
  // One frame per charge: the shutter open over a train of test pulses, then the readout.
  int counts [PIXELS][CHARGES];

  task automatic scurves();
    string line;
    $display("charges %s %0d %.0f %.0f", corner, CHARGES, FIRST_E, STEP_E);
    for (int c = 0; c < CHARGES; c++) begin
      pulse_e = FIRST_E + STEP_E * c;
      @(negedge clk) shutter = 1'b1;
      #(LEAD_NS);
      repeat (pulses) begin
        -> test_rest;
        #(REST_NS);
        -> test_pulse;
        #(pulse_gap_ns - REST_NS);
      end
      @(negedge clk) shutter = 1'b0;
      repeat (20) @(negedge clk);
      readout();
      for (int k = 0; k < PIXELS; k++) counts[k][c] = read_count[k];
    end
    for (int k = 0; k < PIXELS; k++) begin
      line = $sformatf("column %s %0d %0d %0d", corner, k, trim[k], pulses);
      for (int c = 0; c < CHARGES; c++) line = {line, $sformatf(" %0d", counts[k][c])};
      $display("%s", line);
    end
  endtask

  // COUNT RATE
  // Poisson photons of 5.9 keV over one window, inside the shutter by LEAD_NS at each end, each
  // pixel at one of the rates, the rates interleaved along the column.
  real rates [RATES] = '{1.0e4, 3.0e4, 1.0e5, 2.0e5, 3.0e5, 5.0e5, 1.0e6, 1.0e7};

  task automatic count_rate();
    real start_ns, at_ns, open_ns;
    int  sent [PIXELS];
    open_ns = shutter_us * 1000.0;
    @(negedge clk) shutter = 1'b1;
    start_ns = $realtime + LEAD_NS;
    for (int k = 0; k < PIXELS; k++) begin
      photon_at[k].delete();
      sent[k] = 0;
      at_ns = start_ns;
      forever begin
        at_ns += -$ln(uniform_open()) * 1.0e9 / rates[k % RATES];
        if (at_ns >= start_ns + open_ns) break;
        photon_at[k].push_back(at_ns);
        sent[k]++;
      end
    end
    -> frame_start;
    #(open_ns + 2.0 * LEAD_NS);
    @(negedge clk) shutter = 1'b0;
    repeat (20) @(negedge clk);
    readout();
    for (int k = 0; k < PIXELS; k++)
      $display("count %s %0d %.4g %.1f %0d %0d", corner, k, rates[k % RATES], open_ns, sent[k], read_count[k]);
  endtask

  initial begin
    read_arguments();
    failures = 0;
    random_state = 64'h5363616E0000 ^ 64'(seed);
    void'(next64());
    $display("column %s pixels %0d seed %0d pulses %0d gap_ns %.0f shutter_us %.0f", corner, PIXELS, seed, pulses,
             pulse_gap_ns, shutter_us);
    calibrate();
    if (!$test$plusargs("no_scurves")) scurves();
    if (!$test$plusargs("no_rate")) count_rate();
    $display("failures %s %0d", corner, failures);
    $finish;
  end

endmodule
