// Reset test of the pixel logic in four-state logic: no output bit may be unknown after rst_n falls.
`timescale 1ns / 1ps

module reset_tb;

  localparam real CLOCK_NS     = 100.0;  // 10 MHz
  localparam int  RESET_CLOCKS = 6;      // rst_n low, inputs known
  localparam int  RUN_CLOCKS   = 120;    // after the release: a whole calibration and more
  localparam int  COUNT_CLOCKS = 60;     // shutter open, hits from the pattern
  localparam int  UNITS        = 3;      // hit pseudo-random, always above, always below
  localparam int  CHAIN        = 13;     // readout bits a pixel
  localparam int  WORD         = 8;      // dout, vote, done, trim

  // DEVICES UNDER TEST
  // flops unknown until rst_n first falls; the units form one readout chain
  logic             clk = 1'b0;
  logic             rst_n = 1'b1;
  logic [UNITS-1:0] hit = 'x;
  logic             shutter = 1'bx, read = 1'bx, chain_in = 1'bx;
  logic [4:0]       trim [UNITS];
  logic [UNITS-1:0] done, vote;
  wire  [UNITS:0]   chain;

  assign chain[0] = chain_in;
  for (genvar u = 0; u < UNITS; u++) begin : gen_unit
    pixel u_pixel (.clk, .rst_n, .hit(hit[u]), .shutter, .read, .din(chain[u]), .dout(chain[u+1]),
                   .trim(trim[u]), .done(done[u]), .vote(vote[u]));
  end

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // PATTERN
  // LFSR x^16 + x^14 + x^13 + x^11 + 1
  logic [15:0] lfsr = 16'hACE1;
  always @(posedge clk) lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};

  // UNKNOWN BITS
  // each bit counted once
  logic            armed = 1'b0;
  logic [WORD-1:0] ever_unknown [UNITS];
  int              done_edge [UNITS];

  initial for (int u = 0; u < UNITS; u++) begin
    ever_unknown[u] = '0;
    done_edge[u] = -1;
  end

  // Each bit is compared with 0 and 1: in Icarus 13, $isunknown of an array element's bit
  // selected by loop variables is true even where the bit is known.
  always @(posedge clk or negedge clk) begin
    logic [WORD-1:0] word;
    #1;
    if (armed) begin
      for (int u = 0; u < UNITS; u++) begin
        word = {chain[u+1], vote[u], done[u], trim[u]};
        for (int b = 0; b < WORD; b++) if (word[b] !== 1'b0 && word[b] !== 1'b1) ever_unknown[u][b] = 1'b1;
      end
    end
  end

  // SEQUENCE
  // calibration, a shutter with hits, then the whole chain read out with new bits shifted in
  initial begin
    int unknown;
    #(2.3 * CLOCK_NS);
    hit      = '0;
    shutter  = 1'b0;
    read     = 1'b0;
    chain_in = 1'b0;
    rst_n    = 1'b0;
    armed    = 1'b1;
    repeat (RESET_CLOCKS / 2) @(posedge clk);
    hit = '1;
    repeat (RESET_CLOCKS - RESET_CLOCKS / 2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    for (int edge_count = 1; edge_count <= RUN_CLOCKS; edge_count++) begin
      @(negedge clk) hit = {1'b0, 1'b1, lfsr[0]};
      for (int u = 0; u < UNITS; u++) if (done[u] === 1'b1 && done_edge[u] < 0) done_edge[u] = edge_count;
    end
    shutter = 1'b1;
    repeat (COUNT_CLOCKS) @(negedge clk) hit = {lfsr[2], lfsr[1], lfsr[0]};
    shutter = 1'b0;
    read    = 1'b1;
    repeat (UNITS * CHAIN) @(negedge clk) chain_in = lfsr[3];
    read = 1'b0;
    repeat (4) @(negedge clk);

    unknown = 0;
    for (int u = 0; u < UNITS; u++) begin
      unknown += $countones(ever_unknown[u]);
      if (ever_unknown[u] != '0)
        $fwrite(32'h8000_0002, "reset_tb: unit %0d: unknown bits %b (dout, vote, done, trim 4..0)\n", u,
                ever_unknown[u]);
      if (done_edge[u] < 0)
        $fwrite(32'h8000_0002, "reset_tb: unit %0d: done never rose\n", u);
    end
    $display("reset_x = %0d", unknown);
    $finish;
  end

endmodule
