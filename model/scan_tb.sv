// Scans of the channel model with its calibrator: S-curves before and after trim, and count rate.
`timescale 1ns / 1ps

module scan_tb;

  localparam real CLOCK_NS     = 100.0;
  localparam real VREF_V       = 0.27;
  localparam real THRESHOLD_E  = 820.0;
  localparam real SETTLE_NS    = 2000.0;   // rst_n low while the model settles
  localparam real PULSE_GAP_NS = 5000.0;   // S-curve pulses, past each pulse's tail
  localparam real WINDOW_NS    = 1500.0;   // a pulse counts if HIT rises within this
  localparam real REST_NS      = 1000.0;   // the pulse path at rest to each pulse
  localparam int  CHARGES      = 27;       // 500 to 1150 e in 25 e steps
  localparam int  RATES        = 9;

  // DEVICES
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       use_trim = 1'b1;
  logic [4:0] code, trim;
  logic       done, vote, hit;
  real        ileak_na = 0.0;
  real        vth_v = VREF_V;
  real        sho_v;

  always #(CLOCK_NS / 2) clk = ~clk;

  pixel u_pixel (.clk, .rst_n, .hit, .shutter(1'b0), .read(1'b0), .din(1'b0), .dout(), .trim(code), .done, .vote);
  assign trim = use_trim ? code : 5'd16;
  girnel_channel #(`GIRNEL_MODEL_PARAMS) u_channel (.ileak_na, .vth_v, .trim, .sho_v, .hit);

  // HIT EDGES
  int hit_edges = 0;
  real hit_high_ns = 0.0, hit_rose_at = 0.0;
  always @(posedge hit) begin
    hit_edges++;
    hit_rose_at = $realtime;
  end
  always @(negedge hit) hit_high_ns += $realtime - hit_rose_at;

  // ARGUMENTS
  string corner;
  int    seeds, trials, photons, seed;
  real   spread_e, gain_v_per_e;

  task automatic read_arguments();
    if (!$value$plusargs("corner=%s", corner)) $fatal(1, "scan_tb: +corner=NAME is required");
    if (!$value$plusargs("spread_e=%f", spread_e)) $fatal(1, "scan_tb: +spread_e=VALUE is required");
    if (!$value$plusargs("seeds=%d", seeds)) seeds = 100;
    if (!$value$plusargs("trials=%d", trials)) trials = 10;
    if (!$value$plusargs("photons=%d", photons)) photons = 1000;
    if (spread_e <= 0.0 || spread_e > 1000.0 || seeds < 2 || trials < 1 || photons < 10)
      $fatal(1, "scan_tb: spread_e, seeds, trials or photons out of range");
    // the threshold is set through the gain of a 1640 e pulse, as the channel bench sets it
    gain_v_per_e = u_channel.GAIN_UV_PER_E * 1.0e-6
                   * (1.0 - u_channel.COMPRESSION_0N_PER_V * u_channel.GAIN_UV_PER_E * 1.0e-6 * 1640.0);
  endtask

  // CALIBRATION
  task automatic calibrate(input int noise_seed, input real offset_v);
    rst_n = 1'b0;
    vth_v = VREF_V;
    u_channel.set_offset(offset_v);
    u_channel.set_noise(1'b1, noise_seed);
    u_channel.clear();
    #(SETTLE_NS);
    @(negedge clk) rst_n = 1'b1;
    repeat (100) begin
      @(posedge clk);
      if (done) break;
    end
    if (!done) $fatal(1, "scan_tb: no done within 100 clocks (seed %0d)", noise_seed);
    vth_v = VREF_V + THRESHOLD_E * gain_v_per_e;
    #(PULSE_GAP_NS);
  endtask

  function automatic real charge_at(input int k);
    return 500.0 + 25.0 * k;
  endfunction

  // S-CURVES
  // Each seed is calibrated once; its S-curve is then taken at the mid-scale code and at the
  // trimmed one, and printed as counts of pulses that gave a hit.
  task automatic scurve_of_seed(input int s);
    int  counts [CHARGES];
    string line;
    real offset_v = spread_e * gain_v_per_e * real'($dist_normal(seed, 0, 1000000)) * 1.0e-6;
    calibrate(s, offset_v);
    for (int pass = 0; pass < 2; pass++) begin
      use_trim = (pass == 1);
      #(PULSE_GAP_NS);
      line = $sformatf("curve %s %0d %0d %s %0d", corner, s, code, use_trim ? "after" : "before", trials);
      for (int k = 0; k < CHARGES; k++) begin
        counts[k] = 0;
        for (int n = 0; n < trials; n++) begin
          int edges = hit_edges;
          // the chip's >= 0.2 ms between test pulses is skipped: the pulse path rests first
          u_channel.rest();
          #(REST_NS);
          edges = hit_edges;
          u_channel.photon(charge_at(k));
          #(WINDOW_NS);
          if (hit_edges > edges) counts[k]++;
          #(PULSE_GAP_NS - WINDOW_NS);
        end
        line = {line, $sformatf(" %0d", counts[k])};
      end
      $display("%s", line);
    end
  endtask

  // COUNT RATE
  // Poisson arrivals at each rate; counts are the rising edges of HIT.
  real rates [RATES] = '{1.0e4, 3.0e4, 1.0e5, 3.0e5, 1.0e6, 2.0e6, 3.0e6, 5.0e6, 1.0e7};

  task automatic count_rate(input real electrons);
    for (int r = 0; r < RATES; r++) begin
      int n = (rates[r] < 1.0e5) ? photons / 4 : photons;
      int edges;
      real start, high_before;
      #(PULSE_GAP_NS);
      edges = hit_edges;
      high_before = hit_high_ns;
      start = $realtime;
      for (int i = 0; i < n; i++) begin
        // exponential gaps, in ps for resolution at 10 MHz
        #(real'($dist_exponential(seed, int'(1.0e12 / rates[r]))) * 1.0e-3);
        u_channel.photon(electrons);
      end
      #(WINDOW_NS);
      $display("rate %s %.0f %.4g %0d %0d %.1f %.1f", corner, electrons, rates[r], n, hit_edges - edges,
               hit_high_ns - high_before, $realtime - start);
    end
  endtask

  initial begin
    read_arguments();
    seed = 7;
    $display("charges %s %0d 500 25", corner, CHARGES);
    for (int s = 1; s <= seeds; s++) scurve_of_seed(s);

    // count rate at the first seed's trim
    calibrate(1, 0.0);
    use_trim = 1'b1;
    count_rate(1640.0);
    count_rate(6100.0);
    $finish;
  end

endmodule
