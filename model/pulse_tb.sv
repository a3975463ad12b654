// Pulse testbench of the channel model: one photon at a set leakage, its baseline, peak and undershoot.
`timescale 1ns / 1ps

module pulse_tb;

  localparam real T_PHOTON_NS = 2000.0;

  real        ileak_na = 0.0;
  real        vth_v = 1.0;
  logic [4:0] trim = 5'd16;
  real        sho_v;
  logic       hit;

  girnel_channel #(`GIRNEL_MODEL_PARAMS) u_channel (.ileak_na, .vth_v, .trim, .sho_v, .hit);

  real   charge_e, end_us, base_v, peak_v, peak_ns, low_v;
  string wave_path;
  int    wave = 0;

  initial begin
    if (!$value$plusargs("charge_e=%f", charge_e)) $fatal(1, "pulse_tb: +charge_e=VALUE is required");
    if (!$value$plusargs("ileak_na=%f", ileak_na)) $fatal(1, "pulse_tb: +ileak_na=VALUE is required");
    if (!$value$plusargs("end_us=%f", end_us)) end_us = 6.0;
    if (charge_e < 0.0 || charge_e > 1.0e5 || ileak_na < 0.0 || ileak_na > 10.0 || end_us < 4.0)
      $fatal(1, "pulse_tb: charge_e, ileak_na or end_us out of range");
    if ($value$plusargs("wave=%s", wave_path)) begin
      wave = $fopen(wave_path, "w");
      if (wave == 0) $fatal(1, "pulse_tb: can't write %s", wave_path);
    end
    #1 u_channel.clear();
    #(T_PHOTON_NS - 11.0) base_v = sho_v;
    #10 u_channel.photon(charge_e);
    peak_v = base_v;
    low_v = base_v;
    peak_ns = 0.0;
    while ($realtime < end_us * 1000.0) begin
      #1;
      if (wave != 0 && $realtime < T_PHOTON_NS + 3000.0) $fdisplay(wave, "%.1f %.9f", $realtime - T_PHOTON_NS, sho_v);
      if (sho_v > peak_v) begin
        peak_v = sho_v;
        peak_ns = $realtime - T_PHOTON_NS;
      end
      if ($realtime > T_PHOTON_NS + 400.0 && sho_v < low_v) low_v = sho_v;
    end
    $display("base_v = %.9f", base_v);
    $display("height_v = %.9f", peak_v - base_v);
    $display("tpeak_ns = %.3f", peak_ns);
    $display("undershoot_pct = %.6f", 100.0 * (base_v - low_v) / (peak_v - base_v));
    $finish;
  end

endmodule
