// Band-step learning and hop decisions of drift tracking.
module pll_ctrl_track (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,          // CTRL written with enable set
    input  logic        from_presets,   // and the start is a preset one
    input  logic [7:0]  step_preset,
    input  logic [7:0]  hop_margin,
    input  logic [19:0] word,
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
  localparam int SHARE_SHIFT = 17;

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
  logic [19:0] correction;
  logic [8:0]  room;
  logic [7:0]  margin;
  logic        keep;

  // BLOCK MEAN
  assign total_next = total + {7'd0, word};
  assign block_end  = averaging && block == 7'd127;
  assign block_mean = total_next[26:7];
  assign block_upper = block_mean[19];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      block      <= '0;
      total      <= '0;
      mean_last  <= '0;
      mean_valid <= 1'b0;
    end else if (start || move) begin
      block      <= '0;
      total      <= '0;
      mean_valid <= 1'b0;
    end else if (!averaging) begin
      block <= '0;
      total <= '0;
    end else begin
      block <= block + 7'd1;
      if (block_end) begin
        total      <= '0;
        mean_last  <= block_mean;
        mean_valid <= 1'b1;
      end else begin
        total <= total_next;
      end
    end

  // STEP LEARNING
  // A move saves the mean before it, and the block after the ladder gives
  // the step. A negative difference is taken as no step. A preset start with
  // STEP_PRESET at 0 keeps the step and boundary already known, because a
  // relock from the read-back presets must still hop.
  assign keep = from_presets && step_preset == 8'd0;
  assign difference = crossing_up ? {1'b0, block_mean} - {1'b0, mean_before}
                                  : {1'b0, mean_before} - {1'b0, block_mean};

  always_ff @(posedge clk or negedge rst_n)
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
      if (learn) begin
        step           <= difference[20] ? '0 : difference[19:0];
        step_valid     <= 1'b1;
        boundary       <= crossing;
        boundary_valid <= 1'b1;
      end
    end

  assign step_code = step[19:12] == 8'hff ? 8'hff : step[19:12] + {7'd0, step[11]};

  // PREDICTED STEP
  // The step learnt across one boundary is scaled by s / (1 + s) for each
  // band further along the binary bank, and reused unscaled on that boundary.
  assign correction = 20'(({14'd0, step} * {26'd0, step[19:12]} * {28'd0, SHARE}) >> SHARE_SHIFT);

  // Every input is an argument, because a continuous assignment is evaluated
  // again only when its operands change, and Icarus kept a stale prediction
  // when a step was learnt without a band change.
  function automatic logic [19:0] predict(input logic [5:0] crossed, input logic [19:0] learnt,
                                          input logic [19:0] scaling, input logic [5:0] known,
                                          input logic known_valid);
    if (!known_valid || crossed == known) return learnt;
    return crossed > known ? learnt - scaling : learnt + scaling;
  endfunction

  assign step_up   = predict(band, step, correction, boundary, boundary_valid);
  assign step_down = predict(band - 6'd1, step, correction, boundary, boundary_valid);

  // HOP MARGIN
  // Clamped to (255 - step - 24) / 2 so that a re-centred word lands clear of
  // the opposite margin.
  assign room   = 9'd255 - {1'b0, step[19:12]};
  assign margin = room < CLEARANCE ? 8'd0
                : ((room - CLEARANCE) >> 1) < {1'b0, hop_margin} ? 8'((room - CLEARANCE) >> 1) : hop_margin;

  assign near_low  = level < margin;
  assign near_high = level > 8'd255 - margin;

endmodule
