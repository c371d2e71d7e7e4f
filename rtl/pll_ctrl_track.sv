// Unit-step learning and hop decisions of drift tracking.
module pll_ctrl_track (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,          // CTRL written with enable set
    input  logic        from_presets,   // and the start is a preset one
    input  logic [7:0]  step_preset,
    input  logic [7:0]  hop_margin,
    input  logic [19:0] word_last,      // filter word of the last cycle
    input  logic [7:0]  level,          // integer part of the integral word
    input  logic [4:0]  units,          // set units of the tracking word
    input  logic        averaging,      // tracking gear, word enters the block sum
    input  logic        move,           // word or band moves on this edge
    input  logic        move_up,        // sets a unit, or goes to band + 1
    input  logic        move_word,      // the move is one of the word
    input  logic        learn,          // step taken from this block

    output logic        block_end,
    output logic        block_upper,    // block mean at or above mid-code
    output logic        mean_valid,
    output logic        step_valid,
    output logic        scaled,         // step_up and step_down follow the steps in use
    output logic        near_low,
    output logic        near_high,
    output logic [19:0] step_up,        // predicted re-centring of a move up
    output logic [19:0] step_down,
    output logic [19:0] mean_before,    // block mean before the last move
    output logic        crossing_up,    // the last word move set a unit
    output logic [7:0]  step_code       // last learnt step, rounded to a code
);

  localparam logic [4:0] UNITS_MAX = 5'd16;
  localparam logic [9:0] CLEARANCE = 10'd24;
  // s / (1 + s) of a step S codes is close to S / 2570 for a fine range of
  // 10 % of the frequency over 255 codes.
  localparam logic [5:0] SHARE = 6'd51;
  localparam int FACTOR_BITS = 14;                 // step[19:12] * SHARE
  localparam int SHARE_SHIFT = 17;
  localparam int DISTANCE_BITS = 4;
  localparam logic [4:0] SCALE_LOAD = 5'(FACTOR_BITS + DISTANCE_BITS + 1);

  logic        taking;           // word_last belongs to a block
  logic [6:0]  block;
  logic [26:0] total;
  logic [26:0] total_next;
  logic [19:0] block_mean;
  logic [19:0] mean_last;
  logic [19:0] step;
  logic [19:0] learnt;
  logic [3:0]  boundary;         // unit of the last learnt step
  logic        boundary_valid;
  logic [3:0]  crossing;         // unit that the last word move switched
  logic [11:0] low_step [8];     // own steps of units 0 to 7, 4 fraction bits
  logic [11:0] high_step [8];    // and of units 8 to 15
  logic [15:0] unit_known;
  logic [20:0] difference;
  logic        keep;
  logic        learn_last;       // learn on the last edge
  logic [4:0]  units_last;
  logic        rescale;
  logic        mean_clk;
  logic        learn_clk;
  logic        scale_clk;
  logic        low_clk;
  logic        high_clk;
  logic [4:0]  scale_count;      // shift-add steps left
  logic [13:0] factor;
  logic [19:0] partial;          // product so far, over 2 for each step taken
  logic [16:0] correction;       // s / (1 + s) of the step, a unit
  logic [3:0]  unit_above;       // unit that a move up sets
  logic [3:0]  unit_below;       // and a move down releases
  logic [3:0]  distance_up;
  logic [3:0]  distance_down;
  logic [20:0] reach_up;         // correction times the distance
  logic [20:0] reach_down;
  logic [19:0] moved_up;         // learnt step moved by the reach, a cycle before the prediction
  logic [19:0] moved_down;
  logic        settled;          // the scaling was done on the last edge
  logic        at_end;
  logic [9:0]  taken;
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
  // The means, the learnt steps and their scaling change only at a block
  // end, a start, a move, a new word or a learnt step, so their clocks are
  // gated. The clocks also run in reset, for simulators that see no edge on
  // a reset that starts low.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) units_last <= 5'd8;
    else units_last <= units;

  assign rescale = start || learn || learn_last || units != units_last;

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
      .enable   (rescale || scale_count != 5'd0 || !rst_n),
      .gated_clk(scale_clk)
  );

  // The own steps have two gates, so that neither clock tree is deeper than
  // the others, and only the half that takes a step is clocked.
  pll_ctrl_clock_gate low_gate (
      .clk      (clk),
      .enable   (learn_last && !crossing[3] || !rst_n),
      .gated_clk(low_clk)
  );

  pll_ctrl_clock_gate high_gate (
      .clk      (clk),
      .enable   (learn_last && crossing[3] || !rst_n),
      .gated_clk(high_clk)
  );

  always_ff @(posedge mean_clk or negedge rst_n)
    if (!rst_n) mean_last <= '0;
    else mean_last <= block_mean;

  // STEP LEARNING
  // A move saves the mean before it, and the block after the ladder gives
  // the step of the unit that the move switched. A negative difference is
  // taken as no step. A preset start with STEP_PRESET at 0 keeps the steps
  // already known, because a relock from the read-back presets must still
  // hop. A fallback hop of the binary bank never reaches a learn.
  assign keep = from_presets && step_preset == 8'd0;
  // The step is taken on the edge after the learning one, from the block
  // mean just registered.
  assign difference = crossing_up ? {1'b0, mean_last} - {1'b0, mean_before}
                                  : {1'b0, mean_before} - {1'b0, mean_last};
  assign learnt = difference[20] ? '0 : difference[19:0];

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
      unit_known     <= '0;
    end else if (start && !keep) begin
      step           <= {step_preset, 12'd0};
      step_valid     <= step_preset != 8'd0;
      boundary_valid <= 1'b0;
      unit_known     <= '0;
    end else begin
      if (move) mean_before <= block_end ? block_mean : mean_last;
      if (move && move_word) begin
        crossing    <= move_up ? units[3:0] : 4'(units - 5'd1);
        crossing_up <= move_up;
      end
      if (learn_last) begin
        step                <= learnt;
        step_valid          <= 1'b1;
        boundary            <= crossing;
        boundary_valid      <= 1'b1;
        unit_known[crossing] <= 1'b1;
      end
    end

  always_ff @(posedge low_clk or negedge rst_n)
    if (!rst_n) for (int k = 0; k < 8; k++) low_step[k] <= '0;
    else low_step[crossing[2:0]] <= learnt[19:8];

  always_ff @(posedge high_clk or negedge rst_n)
    if (!rst_n) for (int k = 0; k < 8; k++) high_step[k] <= '0;
    else high_step[crossing[2:0]] <= learnt[19:8];

  assign step_code = step[19:12] == 8'hff ? 8'hff : step[19:12] + {7'd0, step[11]};

  // UNIT SCALING
  // The correction, step * step[19:12] * SHARE >> SHARE_SHIFT, is formed by
  // shift and add over the bits of the factor, one a cycle, and then
  // multiplied by the distance of each neighbouring unit from the learnt
  // one, a bit a cycle from the top. It runs after each start, learnt step
  // and new word, and hops wait for it. Halving the partial product at every
  // step keeps it to the width of the step and loses nothing of its integer
  // part.
  assign unit_above    = units == UNITS_MAX ? 4'd15 : units[3:0];
  assign unit_below    = units == 5'd0 ? 4'd0 : 4'(units - 5'd1);
  assign correction    = partial[19:SHARE_SHIFT-FACTOR_BITS];

  // The distances are registered to keep the decode of units out of the
  // reach sums, which missed setup at the slow corner. Any change of units or
  // boundary restarts the scaling, which reads the distances 16 cycles later
  // at the earliest, so the register changes no output.
  always_ff @(posedge scale_clk or negedge rst_n)
    if (!rst_n) begin
      distance_up   <= '0;
      distance_down <= '0;
    end else begin
      distance_up   <= unit_above > boundary ? unit_above - boundary : boundary - unit_above;
      distance_down <= unit_below > boundary ? unit_below - boundary : boundary - unit_below;
    end

  always_ff @(posedge scale_clk or negedge rst_n)
    if (!rst_n) begin
      scale_count <= '0;
      factor      <= '0;
      partial     <= '0;
      reach_up    <= '0;
      reach_down  <= '0;
    end else if (rescale) begin
      scale_count <= SCALE_LOAD;
    end else if (scale_count == SCALE_LOAD) begin
      scale_count <= SCALE_LOAD - 5'd1;
      factor      <= 14'(step[19:12] * SHARE);
      partial     <= '0;
      reach_up    <= '0;
      reach_down  <= '0;
    end else if (scale_count > 5'(DISTANCE_BITS)) begin
      scale_count <= scale_count - 5'd1;
      factor      <= factor >> 1;
      partial     <= 20'(({1'b0, partial} + (factor[0] ? {1'b0, step} : 21'd0)) >> 1);
    end else if (scale_count != 5'd0) begin
      scale_count <= scale_count - 5'd1;
      reach_up    <= {reach_up[19:0], 1'b0} + (distance_up[2'(scale_count - 5'd1)] ? {4'd0, correction} : 21'd0);
      reach_down  <= {reach_down[19:0], 1'b0} + (distance_down[2'(scale_count - 5'd1)] ? {4'd0, correction} : 21'd0);
    end

  // PREDICTED STEP
  // A unit crossed since the last start takes its own step. Any other unit
  // takes the last learnt step, less the correction for each unit further
  // along the word and plus it for each unit back. A fallback hop at an end
  // of the word re-centres by twice the end unit's step, because a unit is
  // about half a bit-0 band step. The predictions are registered in two
  // stages, the moved step and then the choice, two cycles behind the word,
  // which never moves in the cycles before a hop. A single stage missed the
  // cycle at the slow corner.
  function automatic logic [19:0] move_by(input logic [3:0] unit, input logic [20:0] reach);
    logic [20:0] sum;
    if (!boundary_valid || unit == boundary) return step;
    if (unit > boundary) return reach > {1'b0, step} ? '0 : step - reach[19:0];
    sum = {1'b0, step} + reach;
    return sum[20] ? '1 : sum[19:0];
  endfunction

  function automatic logic [19:0] predict(input logic [3:0] unit, input logic [19:0] moved, input logic doubled);
    logic [19:0] value;
    value = unit_known[unit] ? {unit[3] ? high_step[unit[2:0]] : low_step[unit[2:0]], 8'd0} : moved;
    return doubled ? (value[19] ? '1 : {value[18:0], 1'b0}) : value;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      moved_up   <= '0;
      moved_down <= '0;
      step_up    <= '0;
      step_down  <= '0;
      settled    <= 1'b0;
      scaled     <= 1'b0;
    end else begin
      moved_up   <= move_by(unit_above, reach_up);
      moved_down <= move_by(unit_below, reach_down);
      step_up    <= predict(unit_above, moved_up, units == UNITS_MAX);
      step_down  <= predict(unit_below, moved_down, units == 5'd0);
      settled    <= scale_count == 5'd0 && !rescale;
      scaled     <= settled && scale_count == 5'd0 && !rescale;
    end

  // HOP MARGIN
  // Clamped to (255 - step - 24) / 2 so that a re-centred word lands clear of
  // the opposite margin, and with twice the step at an end of the word, where
  // a hop falls back to the binary bank. It is registered, a cycle behind the
  // step, the word and the register.
  assign at_end = units == 5'd0 || units == UNITS_MAX;
  assign taken  = (at_end ? {1'b0, step[19:12], 1'b0} : {2'd0, step[19:12]}) + CLEARANCE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) margin <= '0;
    else margin <= taken > 10'd255 ? 8'd0
                 : ((10'd255 - taken) >> 1) < {2'd0, hop_margin} ? 8'((10'd255 - taken) >> 1) : hop_margin;

  assign near_low  = level < margin;
  assign near_high = level > 8'd255 - margin;

endmodule
