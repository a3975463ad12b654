// Reset test of the calibrator in four-state logic: no output bit may be unknown after rst_n falls.
`timescale 1ns / 1ps

module reset_tb;

  localparam real CLOCK_NS     = 100.0;  // 10 MHz
  localparam int  RESET_CLOCKS = 6;      // rst_n low, dec known
  localparam int  RUN_CLOCKS   = 120;    // after the release: a whole calibration and more
  localparam int  UNITS        = 3;      // dec pseudo-random, always above, always below

  // DEVICES UNDER TEST
  // flops unknown until rst_n first falls
  logic             clk = 1'b0;
  logic             rst_n = 1'b1;
  logic [UNITS-1:0] dec = 'x;
  logic [4:0]       trim [UNITS];
  logic [UNITS-1:0] done, vote;

  for (genvar u = 0; u < UNITS; u++) begin : gen_unit
    calibrator u_calibrator (.clk, .rst_n, .dec(dec[u]), .trim(trim[u]), .done(done[u]), .vote(vote[u]));
  end

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // PATTERN
  // LFSR x^16 + x^14 + x^13 + x^11 + 1
  logic [15:0] lfsr = 16'hACE1;
  always @(posedge clk) lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};

  // UNKNOWN BITS
  // each bit counted once
  logic       armed = 1'b0;
  logic [6:0] ever_unknown [UNITS];
  int         done_edge [UNITS];

  initial for (int u = 0; u < UNITS; u++) begin
    ever_unknown[u] = '0;
    done_edge[u] = -1;
  end

  // Each bit is compared with 0 and 1: in Icarus 13, $isunknown of an array element's bit
  // selected by loop variables is true even where the bit is known.
  always @(posedge clk or negedge clk) begin
    logic [6:0] word;
    #1;
    if (armed) begin
      for (int u = 0; u < UNITS; u++) begin
        word = {vote[u], done[u], trim[u]};
        for (int b = 0; b < 7; b++) if (word[b] !== 1'b0 && word[b] !== 1'b1) ever_unknown[u][b] = 1'b1;
      end
    end
  end

  // SEQUENCE
  initial begin
    int unknown;
    #(2.3 * CLOCK_NS);
    dec   = '0;
    rst_n = 1'b0;
    armed = 1'b1;
    repeat (RESET_CLOCKS / 2) @(posedge clk);
    dec = '1;
    repeat (RESET_CLOCKS - RESET_CLOCKS / 2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    for (int edge_count = 1; edge_count <= RUN_CLOCKS; edge_count++) begin
      @(negedge clk) dec = {1'b0, 1'b1, lfsr[0]};
      for (int u = 0; u < UNITS; u++) if (done[u] === 1'b1 && done_edge[u] < 0) done_edge[u] = edge_count;
    end
    unknown = 0;
    for (int u = 0; u < UNITS; u++) begin
      unknown += $countones(ever_unknown[u]);
      if (ever_unknown[u] != '0)
        $fwrite(32'h8000_0002, "reset_tb: unit %0d: unknown bits %b (vote, done, trim 4..0)\n", u, ever_unknown[u]);
      if (done_edge[u] < 0)
        $fwrite(32'h8000_0002, "reset_tb: unit %0d: done never rose\n", u);
    end
    $display("reset_x = %0d", unknown);
    $finish;
  end

endmodule
