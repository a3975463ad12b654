// The former calibrator, a plain SAR with majority votes 1/1/1/3/9, kept as the study's baseline.

module calibrator_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic [4:0] trim,
    output logic       done,
    output logic       vote
);

  // Vote plan: baseline noise is correlated over ~5.3 tau, so votes close
  // together are not independent looks. Few votes on the upper bits, most on the last ones:
  // 1 vote each on bits 4..2, 3 on bit 1 and 9 on bit 0, GAP = 4 clocks apart, so the final
  // decisions span ~4 us. All counts are odd, so a majority always exists. Release of rst_n to
  // done: 2 + 3 * 6 + 2 * 9 + (0 + 0 + 0 + 2 + 8) * 4 = 78 clocks.
  localparam int unsigned VOTES_B4 = 1;
  localparam int unsigned VOTES_B3 = 1;
  localparam int unsigned VOTES_B2 = 1;
  localparam int unsigned VOTES_B1 = 3;
  localparam int unsigned VOTES_B0 = 9;
  // SETTLE: clocks from a new trial code to its first vote, the synchroniser's 2 included.
  // Bits 4..2 are decided >= 4 LSB from the trip point, where the disc answers within
  // ~0.3 us: 6 clocks. Bits 1 and 0 are decided within ~1 LSB (1 mV) of it, where the
  // disc takes up to ~0.65 us (ff_hot, block deck): 9 clocks (0.7 us after the synchroniser).
  localparam int unsigned SETTLE_HI = 6;
  localparam int unsigned SETTLE_LO = 9;
  // GAP: clocks between votes on one bit (>= 4, design review R1).
  localparam int unsigned GAP = 4;

  function automatic logic [3:0] votes_of(input logic [2:0] b);
    case (b)
      3'd4: votes_of = 4'(VOTES_B4);
      3'd3: votes_of = 4'(VOTES_B3);
      3'd2: votes_of = 4'(VOTES_B2);
      3'd1: votes_of = 4'(VOTES_B1);
      default: votes_of = 4'(VOTES_B0);
    endcase
  endfunction

  // reset synchroniser: asynchronous assertion, synchronous release
  logic [1:0] rst_sync;
  logic       rst_i_n;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_i_n = rst_sync[1];

  // decision synchroniser
  logic [1:0] dec_sync;
  logic       dec_s;
  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) dec_sync <= 2'b00;
    else dec_sync <= {dec_sync[0], dec};
  end
  assign dec_s = dec_sync[1];

  logic [2:0] bit_idx;  // bit under trial
  logic [3:0] timer;    // clocks until the next vote
  logic [3:0] nvotes;   // votes taken on this bit
  logic [3:0] nones;    // votes that said "keep"
  logic [3:0] nvotes_next, nones_next;
  logic [3:0] vbit;

  assign vbit        = votes_of(bit_idx);
  assign nvotes_next = nvotes + 4'd1;
  assign nones_next  = nones + {3'b000, dec_s};

  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      trim    <= 5'b10000;
      bit_idx <= 3'd4;
      timer   <= 4'(SETTLE_HI - 1);
      nvotes  <= 4'd0;
      nones   <= 4'd0;
      done    <= 1'b0;
      vote    <= 1'b0;
    end else begin
      vote <= 1'b0;
      if (!done) begin
        if (timer != 4'd0) begin
          timer <= timer - 4'd1;
        end else begin
          vote <= 1'b1;
          if (nvotes_next == vbit) begin
            // majority: keep the trial bit when more than half said dec = 1
            trim[bit_idx] <= ({nones_next, 1'b0} > {1'b0, vbit});
            nvotes <= 4'd0;
            nones  <= 4'd0;
            if (bit_idx == 3'd0) begin
              done <= 1'b1;
            end else begin
              trim[bit_idx-3'd1] <= 1'b1;
              bit_idx <= bit_idx - 3'd1;
              timer   <= (bit_idx <= 3'd2) ? 4'(SETTLE_LO - 1) : 4'(SETTLE_HI - 1);
            end
          end else begin
            nvotes <= nvotes_next;
            nones  <= nones_next;
            timer  <= 4'(GAP - 1);
          end
        end
      end
    end
  end

endmodule
