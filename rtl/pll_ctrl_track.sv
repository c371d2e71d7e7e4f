// Band-step learning and hop decisions of drift tracking.
module pll_ctrl_track (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,          // CTRL written with enable set
    input  logic        from_presets,   // and the start is a preset one
    input  logic [7:0]  step_preset,
    input  logic [7:0]  hop_margin,
    input  logic [19:0] word_last,      // filter word of the last cycle
    input  logic [7:0]  level,          // integer part of the integral word
    input  logic [5:0]  band,
    input  logic        averaging,      // tracking gear, word enters the block sum
    input  logic        move,           // band moves on this edge
    input  logic        move_up,        // to band + 1
    input  logic        learn,          // step taken from this block

    output logic        block_end,
    output logic        block_upper,    // block mean at or above mid-code
    output logic        mean_valid,
    output logic        step_valid,
    output logic        scaled,         // step_up and step_down follow the step in use
    output logic        near_low,
    output logic        near_high,
    output logic [19:0] step_up,        // predicted re-centring towards band + 1
    output logic [19:0] step_down,
    output logic [19:0] mean_before,    // block mean before the last move
    output logic        crossing_up,    // the last move went to band + 1
    output logic [7:0]  step_code       // step in use, rounded to a code
);

  localparam logic [8:0] CLEARANCE = 9'd24;
  // s / (1 + s) of a step S codes is close to S / 2570 for a fine range of
  // 10 % of the frequency over 255 codes.
  localparam logic [5:0] SHARE = 6'd51;
  localparam int FACTOR_BITS = 14;                 // step[19:12] * SHARE
  localparam int SHARE_SHIFT = 17;
  localparam logic [3:0] SCALE_LOAD = 4'd15;

  logic        taking;           // word_last belongs to a block
  logic [6:0]  block;
  logic [26:0] total;
  logic [26:0] total_next;
  logic [19:0] block_mean;
  logic [19:0] mean_last;
  logic [19:0] step;
  logic [5:0]  boundary;         // lower band of the learnt step
  logic        boundary_valid;
  logic [5:0]  crossing;
  logic [20:0] difference;
  logic        keep;
  logic        learn_last;       // learn on the last edge
  logic        mean_clk;
  logic        learn_clk;
  logic        scale_clk;
  logic [3:0]  scale_count;      // shift-add steps left
  logic [13:0] factor;
  logic [19:0] partial;          // product so far, over 2 for each step taken
  logic [19:0] correction;
  logic [8:0]  room;
  logic [7:0]  margin;

  // BLOCK MEAN
  // lead decides the word only half a cycle before the edge, so the word
  // enters the sum on the next edge, and a block ends one cycle after its
  // last word.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) taking <= 1'b0;
    else taking <= averaging && !start && !move;

  assign total_next  = total + {7'd0, word_last};
  assign block_end   = taking && block == 7'd127;
  assign block_mean  = total_next[26:7];
  assign block_upper = block_mean[19];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      block      <= '0;
      total      <= '0;
      mean_valid <= 1'b0;
    end else begin
      if (!taking) begin
        block <= '0;
        total <= '0;
      end else begin
        block <= block + 7'd1;
        total <= block_end ? '0 : total_next;
      end
      if (start || move) mean_valid <= 1'b0;
      else if (block_end) mean_valid <= 1'b1;
    end

  // CLOCK GATES
  // The means, the learnt step and its scaling change only at a block end, a
  // start, a move or a learnt step, so their clocks are gated. The clocks
  // also run in reset, for simulators that see no edge on a reset that
  // starts low.
  pll_ctrl_clock_gate mean_gate (
      .clk      (clk),
      .enable   (block_end || !rst_n),
      .gated_clk(mean_clk)
  );

  pll_ctrl_clock_gate learn_gate (
      .clk      (clk),
      .enable   (start || move || learn_last || !rst_n),
      .gated_clk(learn_clk)
  );

  pll_ctrl_clock_gate scale_gate (
      .clk      (clk),
      .enable   (start || learn || learn_last || scale_count != 4'd0 || !rst_n),
      .gated_clk(scale_clk)
  );

  always_ff @(posedge mean_clk or negedge rst_n)
    if (!rst_n) mean_last <= '0;
    else mean_last <= block_mean;

  // STEP LEARNING
  // A move saves the mean before it, and the block after the ladder gives
  // the step. A negative difference is taken as no step. A preset start with
  // STEP_PRESET at 0 keeps the step and boundary already known, because a
  // relock from the read-back presets must still hop.
  assign keep = from_presets && step_preset == 8'd0;
  // The step is taken on the edge after the learning one, from the block
  // mean just registered.
  assign difference = crossing_up ? {1'b0, mean_last} - {1'b0, mean_before}
                                  : {1'b0, mean_before} - {1'b0, mean_last};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) learn_last <= 1'b0;
    else learn_last <= learn && !(start && !keep);

  always_ff @(posedge learn_clk or negedge rst_n)
    if (!rst_n) begin
      mean_before    <= '0;
      step           <= '0;
      step_valid     <= 1'b0;
      boundary       <= '0;
      boundary_valid <= 1'b0;
      crossing       <= '0;
      crossing_up    <= 1'b0;
    end else if (start && !keep) begin
      step           <= {step_preset, 12'd0};
      step_valid     <= step_preset != 8'd0;
      boundary_valid <= 1'b0;
    end else begin
      if (move) begin
        mean_before <= block_end ? block_mean : mean_last;
        crossing    <= move_up ? band : band - 6'd1;
        crossing_up <= move_up;
      end
      if (learn_last) begin
        step           <= difference[20] ? '0 : difference[19:0];
        step_valid     <= 1'b1;
        boundary       <= crossing;
        boundary_valid <= 1'b1;
      end
    end

  assign step_code = step[19:12] == 8'hff ? 8'hff : step[19:12] + {7'd0, step[11]};

  // BAND SCALING
  // The correction, step * step[19:12] * SHARE >> SHARE_SHIFT, is formed by
  // shift and add over the bits of the factor, one a cycle, after each start
  // and each learnt step. Halving the partial product at every step keeps it
  // to the width of the step and loses nothing of its integer part. Hops
  // wait for it.
  always_ff @(posedge scale_clk or negedge rst_n)
    if (!rst_n) begin
      scale_count <= '0;
      factor      <= '0;
      partial     <= '0;
    end else if (start || learn || learn_last) begin
      scale_count <= SCALE_LOAD;
    end else if (scale_count == SCALE_LOAD) begin
      scale_count <= 4'(FACTOR_BITS);
      factor      <= 14'(step[19:12] * SHARE);
      partial     <= '0;
    end else if (scale_count != 4'd0) begin
      scale_count <= scale_count - 4'd1;
      factor      <= factor >> 1;
      partial     <= 20'(({1'b0, partial} + (factor[0] ? {1'b0, step} : 21'd0)) >> 1);
    end

  assign correction = {3'd0, partial[19:SHARE_SHIFT-FACTOR_BITS]};

  // PREDICTED STEP
  // The step learnt across one boundary is scaled by s / (1 + s) for each
  // band further along the binary bank, and reused unscaled on that boundary.
  // The predictions are registered, a cycle behind the band, which never
  // moves in the cycle before a hop.
  function automatic logic [19:0] predict(input logic [5:0] crossed, input logic [19:0] learnt,
                                          input logic [19:0] scaling, input logic [5:0] known,
                                          input logic known_valid);
    if (!known_valid || crossed == known) return learnt;
    return crossed > known ? learnt - scaling : learnt + scaling;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step_up   <= '0;
      step_down <= '0;
      scaled    <= 1'b0;
    end else begin
      step_up   <= predict(band, step, correction, boundary, boundary_valid);
      step_down <= predict(band - 6'd1, step, correction, boundary, boundary_valid);
      scaled    <= scale_count == 4'd0 && !start && !learn && !learn_last;
    end

  // HOP MARGIN
  // Clamped to (255 - step - 24) / 2 so that a re-centred word lands clear of
  // the opposite margin. It is registered, a cycle behind the step and the
  // register.
  assign room = 9'd255 - {1'b0, step[19:12]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) margin <= '0;
    else margin <= room < CLEARANCE ? 8'd0
                 : ((room - CLEARANCE) >> 1) < {1'b0, hop_margin} ? 8'((room - CLEARANCE) >> 1) : hop_margin;

  assign near_low  = level < margin;
  assign near_high = level > 8'd255 - margin;

endmodule
