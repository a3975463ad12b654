// Power-up trim of the Girnel discriminator: a voted coarse search, then two counted corrections.

module calibrator #(
    parameter int unsigned COARSE_BITS   = 3,   // bits found by majority, from bit 4 down
    parameter int unsigned COARSE_VOTES  = 1,   // looks a coarse bit, odd
    parameter int unsigned COARSE_GAP    = 2,   // clocks between looks at one bit, past the noise's correlation
    parameter int unsigned PASS1_VOTES   = 16,  // counted votes of the wide pass; 0: one pass only
    parameter int unsigned VOTE_GAP      = 1,   // clocks between counted votes
    parameter int unsigned SETTLE_FIRST  = 2,   // release to the first look at bit 4, after the synchroniser
    parameter int unsigned SETTLE_COARSE = 6,   // code change to the first look at the next bit
    parameter int unsigned SETTLE_COUNT  = 9,   // code change to the first counted vote of a pass
    parameter int unsigned CYCLES        = 80,  // release of rst_n to done
    // TABLES OF COUNTS
    // Bounds as shares of a pass's votes, per mille, lowest bound in the low bits; the step
    // rises by one at each bound and runs from -STEPS/2 to +STEPS/2. The wide pass reaches
    // 4 LSB, the fine one 2 LSB (Calibration of the discriminator threshold, Tables of counts).
    parameter int unsigned STEPS1 = 8,
    parameter logic [79:0] TABLE1 = {10'd999, 10'd988, 10'd913, 10'd675, 10'd325, 10'd87, 10'd12, 10'd1},
    parameter int unsigned STEPS2 = 4,
    parameter logic [79:0] TABLE2 = {10'd0, 10'd0, 10'd0, 10'd0, 10'd913, 10'd675, 10'd325, 10'd87},
    parameter int unsigned TALLY_W = 6  // width of each half of the shared counter
) (
    input  logic               clk,
    input  logic               rst_n,        // released synchronously
    input  logic               dec,          // synchronised
    input  logic [TALLY_W-1:0] votes_taken,  // the low half: a wait's clocks while its top bit is set, then this pass's votes
    input  logic [TALLY_W-1:0] hits,         // votes above, the high half
    input  logic [TALLY_W-1:0] hits_next,    // the same with this clock's
    output logic               tally_step,   // the low half counts: a clock of a wait, or a vote
    output logic               tally_load,   // the low half takes tally_value and the high half clears
    output logic [TALLY_W-1:0] tally_value,
    output logic               acting,       // a look or a counted vote at this edge
    output logic [4:0]         trim,
    output logic               done,
    output logic               vote
);

  // CYCLE PLAN
  // Clocks are counted from the release of rst_n: two pass in the reset synchroniser, and every
  // vote reads the disc two clocks back through the decision synchroniser. The last counted
  // vote and done fall on the same clock.
  localparam int unsigned START       = 2;
  localparam int unsigned FIRST_COUNT = START + SETTLE_FIRST + COARSE_BITS * (COARSE_VOTES - 1) * COARSE_GAP
                                        + (COARSE_BITS - 1) * SETTLE_COARSE + SETTLE_COUNT;
  localparam int unsigned PASSES      = (PASS1_VOTES == 0) ? 1 : 2;
  localparam int unsigned LAST_START  = (PASSES == 1) ? FIRST_COUNT
                                        : FIRST_COUNT + (PASS1_VOTES - 1) * VOTE_GAP + SETTLE_COUNT;
  localparam int unsigned VOTES_LAST  = (CYCLES - LAST_START) / VOTE_GAP + 1;
  localparam int unsigned VOTES_FIRST = (PASSES == 1) ? VOTES_LAST : PASS1_VOTES;
  localparam int unsigned VOTES_MAX   = (VOTES_FIRST > VOTES_LAST) ? VOTES_FIRST : VOTES_LAST;
  localparam int unsigned VOTE_W      = $clog2(VOTES_MAX);       // votes taken, 0 to VOTES_MAX - 1
  localparam int unsigned HIT_W       = $clog2(VOTES_MAX + 1);   // votes above, 0 to VOTES_MAX
  localparam int unsigned CV_W        = (COARSE_VOTES > 2) ? $clog2(COARSE_VOTES + 1) : 1;
  localparam int unsigned GAP_W       = (VOTE_GAP > 2) ? $clog2(VOTE_GAP) : 1;

  // WAITS
  // A wait of n clocks loads the low half with 2^TALLY_W - n, whose top bit stays set until it
  // wraps to zero on the clock of the next look or vote, so the calibrator keeps no timer and
  // each pass's votes start from zero. The first wait counts up from the reset value instead,
  // because the kit's flops reset to zero.
  localparam int unsigned HALF_SPAN   = 2 ** (TALLY_W - 1);
  localparam logic [TALLY_W-1:0] WAIT_GAP    = TALLY_W'(2 * HALF_SPAN - (COARSE_GAP - 1));
  localparam logic [TALLY_W-1:0] WAIT_COARSE = TALLY_W'(2 * HALF_SPAN - (SETTLE_COARSE - 1));
  localparam logic [TALLY_W-1:0] WAIT_COUNT  = TALLY_W'(2 * HALF_SPAN - (SETTLE_COUNT - 1));
  localparam logic [TALLY_W-1:0] WAIT_FIRST  = TALLY_W'(SETTLE_FIRST - 1);

  if (COARSE_BITS < 1 || COARSE_BITS > 5 || COARSE_VOTES % 2 == 0 || STEPS1 > 8 || STEPS2 > 8
      || STEPS1 % 2 != 0 || STEPS2 % 2 != 0 || LAST_START + VOTE_GAP > CYCLES + 1
      || VOTE_W >= TALLY_W || HIT_W > TALLY_W || SETTLE_FIRST < 1 || SETTLE_FIRST > HALF_SPAN
      || COARSE_GAP < 1 || COARSE_GAP > HALF_SPAN + 1 || SETTLE_COARSE < 1 || SETTLE_COARSE > HALF_SPAN + 1
      || SETTLE_COUNT < 1 || SETTLE_COUNT > HALF_SPAN + 1 || VOTE_GAP < 1) begin : gen_check
    $error("calibrator: parameters out of range");
  end

  // STATE
  // The coarse bit under trial is the lowest set bit of trim: the bits below it are still clear.
  // The phase runs 00 (coarse), 01 (wide pass), 11 (fine pass), 10 (done), one bit a step.
  logic [1:0]      phase;
  logic            counting;
  logic            pass;         // 0: wide pass, 1: fine pass (or the only one)
  logic [4:0]      trial;        // one-hot, the coarse bit under trial
  logic [CV_W-1:0] looks;        // looks taken at this bit
  logic [CV_W-1:0] looks_above;  // of them, above
  logic [CV_W-1:0] above_next;
  logic            first;        // no look taken yet
  logic            waiting;
  logic            gap_clear;    // no vote gap pending
  logic [VOTE_W-1:0] pass_last;  // last vote of this pass
  logic            last_vote;
  logic            last_look;
  logic            tally;        // count this vote

  assign counting = phase[0];
  assign pass     = (PASSES == 1) || phase[1];
  assign done     = phase[1] && !phase[0];

  for (genvar k = 0; k < 5; k++) begin : gen_trial
    assign trial[k] = trim[k] && (k == 0 || trim[k == 0 ? 0 : k-1:0] == '0);
  end

  assign above_next  = looks_above + CV_W'(dec);
  assign last_look   = looks == CV_W'(COARSE_VOTES - 1);
  assign first       = !counting && trial[4] && looks == '0;
  assign waiting     = first ? votes_taken != WAIT_FIRST : votes_taken[TALLY_W-1];
  assign acting      = !done && !waiting && gap_clear;
  assign pass_last   = pass ? VOTE_W'(VOTES_LAST - 1) : VOTE_W'(VOTES_FIRST - 1);
  assign last_vote   = counting && acting && votes_taken[VOTE_W-1:0] == pass_last;
  assign tally       = counting && acting && !last_vote;
  assign tally_load  = acting && (!counting || last_vote);
  assign tally_step  = !done && (waiting || tally);

  always_comb begin
    if (counting) tally_value = pass ? '0 : WAIT_COUNT;
    else if (!last_look) tally_value = WAIT_GAP;
    else if (trial[5 - COARSE_BITS]) tally_value = WAIT_COUNT;
    else tally_value = WAIT_COARSE;
  end

  // VOTE GAP
  // Votes one clock apart need no timer; wider gaps count in one of their own.
  if (VOTE_GAP > 1) begin : gen_gap
    logic [GAP_W-1:0] gap;
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) gap <= '0;
      else if (tally) gap <= GAP_W'(VOTE_GAP - 1);
      else if (gap != '0) gap <= gap - 1'b1;
    end
    assign gap_clear = gap == '0;
  end else begin : gen_no_gap
    assign gap_clear = 1'b1;
  end

  // STEP AND CLAMP
  // Each bound is the least count that reaches it, ceil(votes x bound / 1000), and each pass's
  // step for every count is fixed at elaboration, so the tables build no comparators.
  function automatic int step_of(input int count, input bit fine);
    int votes, steps, least, reached;
    votes   = fine ? VOTES_LAST : VOTES_FIRST;
    steps   = fine ? STEPS2 : STEPS1;
    reached = 0;
    for (int j = 0; j < 8; j++) begin
      least = (votes * (fine ? int'(TABLE2[10*j +: 10]) : int'(TABLE1[10*j +: 10])) + 999) / 1000;
      if (j < steps && count >= least) reached = reached + 1;
    end
    step_of = reached - steps / 2;
  endfunction

  for (genvar j = 0; j < 8; j++) begin : gen_bound
    localparam int unsigned LEAST1 = (VOTES_FIRST * int'(TABLE1[10*j +: 10]) + 999) / 1000;
    localparam int unsigned LEAST2 = (VOTES_LAST * int'(TABLE2[10*j +: 10]) + 999) / 1000;
    if (LEAST1 > VOTES_MAX || LEAST2 > VOTES_MAX) begin : gen_check
      $error("calibrator: a table's bound lies above its pass's votes");
    end
  end

  logic signed [4:0] step;
  logic signed [6:0] target;
  logic [4:0]        code;

  // indexed by the votes above before this clock's and this clock's decision
  function automatic logic [5*2**(HIT_W+1)-1:0] steps_of(input bit fine);
    for (int h = 0; h < 2 ** HIT_W; h++) begin
      for (int d = 0; d < 2; d++) begin
        steps_of[5*(2*h+d) +: 5] = (h + d <= VOTES_MAX) ? 5'(step_of(h + d, fine)) : 5'd0;
      end
    end
  endfunction

  localparam logic [5*2**(HIT_W+1)-1:0] STEPS_WIDE = steps_of(1'b0);
  localparam logic [5*2**(HIT_W+1)-1:0] STEPS_FINE = steps_of(1'b1);

  assign step = pass ? STEPS_FINE[5*{hits[HIT_W-1:0], dec} +: 5] : STEPS_WIDE[5*{hits[HIT_W-1:0], dec} +: 5];

  assign target = $signed({2'b00, trim}) + 7'(step);
  assign code   = (target < 7'sd0) ? 5'd0 : (target > 7'sd31) ? 5'd31 : target[4:0];

  // SEARCH
  // A majority of the looks keeps the trial bit and sets the next one.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim        <= 5'b10000;
      looks       <= '0;
      looks_above <= '0;
      phase       <= 2'b00;
      vote        <= 1'b0;
    end else begin
      vote <= acting;
      if (acting && !counting) begin
        if (!last_look) begin
          looks       <= looks + 1'b1;
          looks_above <= above_next;
        end else begin
          looks       <= '0;
          looks_above <= '0;
          for (int k = 0; k < 5; k++) begin
            if (trial[k]) trim[k] <= 32'(above_next) * 2 > COARSE_VOTES;
            else if (k < 4 && trial[k == 4 ? 4 : k+1]) trim[k] <= 1'b1;
          end
          if (trial[5 - COARSE_BITS]) phase <= 2'b01;
        end
      end else if (last_vote) begin
        trim <= code;
        phase <= pass ? 2'b10 : 2'b11;
      end
    end
  end

  // COUNTER CHECK
  // Wide shadow counts catch a shared counter too narrow for the votes, or one that missed a clear.
`ifndef SYNTHESIS
  int unsigned shadow_votes, shadow_hits, votes_now;
  assign votes_now = pass ? VOTES_LAST : VOTES_FIRST;
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shadow_votes <= 0;
      shadow_hits  <= 0;
    end else if (counting && acting) begin
      assert (32'(votes_taken) == shadow_votes && 32'(hits_next) == shadow_hits + 32'(dec)
              && shadow_votes < votes_now && (!last_vote || shadow_votes == votes_now - 1))
      else $error("calibrator: vote counts out of range (votes %0d of %0d, hits %0d of %0d)",
                  votes_taken, shadow_votes, hits_next, shadow_hits + 32'(dec));
      shadow_votes <= last_vote ? 0 : shadow_votes + 1;
      shadow_hits  <= last_vote ? 0 : shadow_hits + 32'(dec);
    end
  end
`endif

endmodule
