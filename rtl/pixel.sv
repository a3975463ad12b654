// Logic of one Girnel pixel: the calibrator and a 12-bit saturating hit counter read out as a chain.

module pixel #(
    // the calibrator's parameters, passed on unchanged
    parameter int unsigned COARSE_BITS   = 3,
    parameter int unsigned COARSE_VOTES  = 1,
    parameter int unsigned COARSE_GAP    = 2,
    parameter int unsigned PASS1_VOTES   = 16,
    parameter int unsigned VOTE_GAP      = 1,
    parameter int unsigned SETTLE_FIRST  = 2,
    parameter int unsigned SETTLE_COARSE = 6,
    parameter int unsigned SETTLE_COUNT  = 9,
    parameter int unsigned CYCLES        = 80,
    parameter int unsigned STEPS1 = 8,
    parameter logic [79:0] TABLE1 = {10'd999, 10'd988, 10'd913, 10'd675, 10'd325, 10'd87, 10'd12, 10'd1},
    parameter int unsigned STEPS2 = 4,
    parameter logic [79:0] TABLE2 = {10'd0, 10'd0, 10'd0, 10'd0, 10'd913, 10'd675, 10'd325, 10'd87}
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hit,
    input  logic       shutter,
    input  logic       read,
    input  logic       din,
    output logic       dout,
    output logic [4:0] trim,
    output logic       done,
    output logic       vote
);

  localparam int unsigned HALF = 6;  // votes in the low half, hits in the high half while calibrating

  // RESET SYNCHRONISER
  // Asynchronous assertion, synchronous release.
  logic [1:0] rst_sync;
  logic       rst_i_n;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_i_n = rst_sync[1];

  // HIT SYNCHRONISER AND EDGE
  // No reset, so the calibrator's look at bit 4 can follow the release without refilling it.
  // hit = 1 during calibration means the baseline lies above the effective threshold.
  logic [2:0] hit_sync;
  logic       hit_s, hit_rise;
  always_ff @(posedge clk) hit_sync <= {hit_sync[1:0], hit};
  assign hit_s    = hit_sync[1];
  assign hit_rise = hit_sync[1] && !hit_sync[2];

  // CALIBRATOR
  logic [HALF-1:0] low, high, high_next, tally_value;
  logic            tally_step, tally_load, acting;

  calibrator #(
      .COARSE_BITS(COARSE_BITS), .COARSE_VOTES(COARSE_VOTES), .COARSE_GAP(COARSE_GAP),
      .PASS1_VOTES(PASS1_VOTES), .VOTE_GAP(VOTE_GAP), .SETTLE_FIRST(SETTLE_FIRST),
      .SETTLE_COARSE(SETTLE_COARSE), .SETTLE_COUNT(SETTLE_COUNT), .CYCLES(CYCLES),
      .STEPS1(STEPS1), .TABLE1(TABLE1), .STEPS2(STEPS2), .TABLE2(TABLE2), .TALLY_W(HALF)
  ) u_calibrator (
      .clk, .rst_n(rst_i_n), .dec(hit_s), .votes_taken(low), .hits(high), .hits_next(high_next), .tally_step,
      .tally_load, .tally_value, .acting, .trim, .done, .vote);

  // COUNTER
  // One incrementer serves both uses: while calibrating, the low half times the waits and counts
  // the votes, and the carry into the high half is the decision; afterwards it is the low half's carry.
  logic mask;
  logic full, count_hit, carry;

  assign full      = &{high, low};
  assign count_hit = shutter && !mask && hit_rise && !full;
  assign carry     = done ? &low : hit_s && acting;
  assign high_next = high + HALF'(carry);

  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      low  <= '0;
      high <= '0;
      mask <= 1'b0;
    end else if (!done) begin
      if (tally_load) begin
        low  <= tally_value;
        high <= '0;
      end else if (tally_step) begin
        low  <= low + HALF'(1);
        high <= high_next;
      end
    end else if (read) begin
      // count MSB first, then the mask
      {high, low, mask} <= {high[HALF-2:0], low, mask, din};
    end else if (count_hit) begin
      low  <= low + HALF'(1);
      high <= high_next;
    end
  end

  // CHAIN OUTPUT
  // A latch open while clk is low moves DOUT half a period after the count's MSB, so the next
  // pixel's first flop keeps half a period of hold whatever the clock skew between neighbours.
  // Lint misses this latch where the pixels are flattened into a chain (NOLATCH).
  /* verilator lint_off NOLATCH */
  always_latch if (!clk) dout = high[HALF-1];
  /* verilator lint_on NOLATCH */

endmodule
