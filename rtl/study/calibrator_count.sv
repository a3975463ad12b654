// The previous counted calibrator (three looks, 56 counted votes, a +-4 table), the study's baseline.

module calibrator_count #(
    parameter int unsigned VOTE_GAP      = 1,   // clocks between counted votes
    parameter int unsigned COARSE_BITS   = 3,   // bits found with one look, from bit 4 down
    parameter int unsigned SETTLE_FIRST  = 2,   // release to the look at bit 4, after the synchroniser
    parameter int unsigned SETTLE_COARSE = 6,   // code change to the look at bits 3 and 2
    parameter int unsigned SETTLE_COUNT  = 9,   // code change to the first counted vote
    parameter int unsigned CYCLES        = 80   // release of rst_n to done
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic [4:0] trim,
    output logic       done,
    output logic       vote
);

  // CYCLE PLAN
  // Clocks are counted from the release of rst_n: two pass in the reset synchroniser, and every
  // vote reads the disc two clocks back through the decision synchroniser. The last counted
  // vote and done fall on the same clock.
  localparam int unsigned START       = 2;
  localparam int unsigned FIRST_COUNT = START + SETTLE_FIRST + (COARSE_BITS - 1) * SETTLE_COARSE + SETTLE_COUNT;
  localparam logic [2:0]  LAST_COARSE = 3'(5 - COARSE_BITS);
  localparam int unsigned VOTES       = (CYCLES - FIRST_COUNT) / VOTE_GAP + 1;
  localparam int unsigned VOTE_W      = $clog2(VOTES);       // votes taken, 0 to VOTES - 1
  localparam int unsigned HIT_W       = $clog2(VOTES + 1);   // votes above, 0 to VOTES

  localparam int unsigned LONGER  = (SETTLE_COUNT > SETTLE_COARSE) ? SETTLE_COUNT : SETTLE_COARSE;
  localparam int unsigned WAIT    = (LONGER > VOTE_GAP) ? LONGER : VOTE_GAP;
  localparam int unsigned LONGEST = (WAIT > SETTLE_FIRST) ? WAIT : SETTLE_FIRST;
  localparam int unsigned TIMER_W = (LONGEST > 2) ? $clog2(LONGEST) : 1;

  // TABLE OF COUNTS
  // Bits 4 to 2 leave the code within a few LSB of the trip, and the share of counted votes
  // above is then the noise's own distribution at the offset left. The step rises by one at each of these shares of the votes. Each bound lies where the mean
  // offset of the seeds with that count crosses a half LSB, found by the study at 0 nA with
  // ~1.9 LSB of noise. The counts are symmetric about VOTES / 2, and the outer steps lie inside
  // the inverse of the noise's own distribution because the search rarely leaves more than
  // 3 LSB of offset.
  localparam int unsigned STEPS = 8;
  localparam logic [STEPS*10-1:0] STEP_PERMILLE =   // per mille, lowest bound in the low bits
      {10'd990, 10'd955, 10'd830, 10'd615, 10'd385, 10'd170, 10'd45, 10'd10};

  // RESET SYNCHRONISER
  // Asynchronous assertion, synchronous release.
  logic [1:0] rst_sync;
  logic       rst_i_n;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_i_n = rst_sync[1];

  // DECISION SYNCHRONISER
  // No reset, so the look at bit 4 can follow the release without refilling it. dec = 1 means
  // the baseline lies above the effective threshold, so a higher code is wanted.
  logic [1:0] dec_sync;
  logic       dec_s;
  always_ff @(posedge clk) dec_sync <= {dec_sync[0], dec};
  assign dec_s = dec_sync[1];

  // STATE
  logic [2:0]         bit_idx;      // coarse bit under trial
  logic               counting;
  logic [TIMER_W-1:0] timer;        // clocks to the next vote
  logic [VOTE_W-1:0]  votes_taken;
  logic [HIT_W-1:0]   hits;         // counted votes above
  logic [HIT_W-1:0]   hits_next;
  logic               last_vote;

  assign hits_next = hits + HIT_W'(dec_s);
  assign last_vote = counting && timer == '0 && votes_taken == VOTE_W'(VOTES - 1);

  // STEP AND CLAMP
  logic [3:0]        reached;
  logic signed [6:0] target;
  logic [4:0]        code;

  always_comb begin
    reached = '0;
    for (int unsigned j = 0; j < STEPS; j++) begin
      if (hits_next >= HIT_W'((VOTES * STEP_PERMILLE[10*j +: 10] + 999) / 1000)) reached = reached + 4'd1;
    end
  end

  assign target = $signed({2'b00, trim}) + $signed({3'b000, reached}) - 7'sd4;
  assign code   = (target < 7'sd0) ? 5'd0 : (target > 7'sd31) ? 5'd31 : target[4:0];

  // SEARCH
  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      trim        <= 5'b10000;
      bit_idx     <= 3'd4;
      counting    <= 1'b0;
      timer       <= TIMER_W'(SETTLE_FIRST - 1);
      votes_taken <= '0;
      hits        <= '0;
      done        <= 1'b0;
      vote        <= 1'b0;
    end else begin
      vote <= 1'b0;
      if (!done) begin
        if (timer != '0) begin
          timer <= timer - 1'b1;
        end else begin
          vote <= 1'b1;
          if (!counting) begin
            trim[bit_idx]      <= dec_s;
            trim[bit_idx-3'd1] <= 1'b1;
            bit_idx            <= bit_idx - 3'd1;
            if (bit_idx == LAST_COARSE) begin
              counting <= 1'b1;
              timer    <= TIMER_W'(SETTLE_COUNT - 1);
            end else begin
              timer <= TIMER_W'(SETTLE_COARSE - 1);
            end
          end else if (last_vote) begin
            trim <= code;
            done <= 1'b1;
          end else begin
            votes_taken <= votes_taken + 1'b1;
            hits        <= hits_next;
            timer       <= TIMER_W'(VOTE_GAP - 1);
          end
        end
      end
    end
  end

  // COUNTER CHECK
  // Wide shadow counts catch a vote counter too narrow for its votes.
`ifndef SYNTHESIS
  int unsigned shadow_votes, shadow_hits;
  always @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      shadow_votes <= 0;
      shadow_hits  <= 0;
    end else if (counting && !done && timer == '0) begin
      assert (32'(votes_taken) == shadow_votes && 32'(hits) == shadow_hits && shadow_votes < VOTES
              && (!last_vote || shadow_votes == VOTES - 1))
      else $error("calibrator: vote counters out of range (votes %0d of %0d, hits %0d of %0d)",
                  votes_taken, shadow_votes, hits, shadow_hits);
      shadow_votes <= shadow_votes + 1;
      shadow_hits  <= shadow_hits + 32'(dec_s);
    end
  end
`endif

endmodule
