// Proportional-integral filter with gear multipliers and noise shaper.
module pll_ctrl_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        lead,               // 1 lowers the word
    input  logic        load,
    input  logic [19:0] load_word,
    input  logic        run,
    input  logic [2:0]  gear,               // 0 to 3 rungs, 4 tracking, 5 to 7 frequency loop
    input  logic        hold_integral,
    input  logic        hold_proportional,
    input  logic [7:0]  gain_p,             // shift[7:3], mantissa[2:0]
    input  logic [7:0]  gain_i,
    input  logic        average,
    input  logic        window_end,
    input  logic        step_down,
    output logic [7:0]  code,
    output logic [19:0] integral,
    output logic [19:0] word_last       // word of the last cycle
);

  // Word of 8 integer and 12 fractional bits
  localparam int WORD_BITS = 20;
  localparam int FRACTION_BITS = 12;
  localparam int STEP_BITS = 24;
  localparam logic [WORD_BITS-1:0] WORD_MAX = '1;

  logic [2:0]           shift_p;
  logic [2:0]           shift_i;
  logic [STEP_BITS-1:0] gear_p;
  logic [STEP_BITS-1:0] gear_i;
  logic [STEP_BITS-1:0] ladder_p;
  logic [STEP_BITS-1:0] ladder_i;
  logic [STEP_BITS-1:0] next_p;
  logic [STEP_BITS-1:0] next_i;
  logic [STEP_BITS-1:0] step_i;           // steps of the last cycle
  logic [STEP_BITS:0]   step_sum;
  logic [FRACTION_BITS-1:0] residue;
  logic [WORD_BITS+4:0] total;            // sum of 32 words
  logic [WORD_BITS+4:0] total_next;

  // Kept as nets, so that synthesis leaves lead at the end of the path
  (* keep *) logic [WORD_BITS-1:0] integral_up;
  (* keep *) logic [WORD_BITS-1:0] integral_down;
  (* keep *) logic [WORD_BITS-1:0] word_up;
  (* keep *) logic [WORD_BITS-1:0] word_down;
  (* keep *) logic [WORD_BITS:0]   shaped_up;
  (* keep *) logic [WORD_BITS:0]   shaped_down;
  logic [WORD_BITS-1:0]     integral_next;
  logic [WORD_BITS-1:0]     word;
  logic [WORD_BITS:0]       shaped;

  // A step of 2^21 or more always reaches a rail, so larger shifts are
  // clamped to 21 to bound the shifter.
  function automatic logic [STEP_BITS-1:0] gain_step(input logic [7:0] gain, input logic [2:0] gear_shift);
    logic [5:0] shift;
    shift = {1'b0, gain[7:3]} + {3'd0, gear_shift};
    if (shift > 6'd21) shift = 6'd21;
    return {21'd0, gain[2:0]} << shift;
  endfunction

  // GEAR MULTIPLIERS
  // The rungs scale both gains alike. Tracking alone drops the proportional
  // gain by a further 4, because its loop bandwidth is set by its own dither.
  always_comb
    case (gear)
      3'd0:    {shift_p, shift_i} = {3'd5, 3'd5};
      3'd1:    {shift_p, shift_i} = {3'd4, 3'd4};
      3'd2:    {shift_p, shift_i} = {3'd3, 3'd3};
      3'd3:    {shift_p, shift_i} = {3'd2, 3'd2};
      default: {shift_p, shift_i} = {3'd0, 3'd0};
    endcase

  assign ladder_p = gain_step(gain_p, shift_p);
  assign ladder_i = gain_step(gain_i, shift_i);

  // The frequency loop's gears do not depend on the gain registers:
  // 128 and 4 codes, 32 and 1, 8 and 1/4.
  always_comb
    case (gear)
      3'd5:    {gear_p, gear_i} = {24'd1 << 19, 24'd1 << 14};
      3'd6:    {gear_p, gear_i} = {24'd1 << 17, 24'd1 << 12};
      3'd7:    {gear_p, gear_i} = {24'd1 << 15, 24'd1 << 10};
      default: {gear_p, gear_i} = {ladder_p, ladder_i};
    endcase

  // A new gear or hold takes effect one cycle after it is entered, which
  // keeps the gain shifter and the state decoding out of the word's path.
  assign next_p = hold_proportional ? '0 : gear_p;
  assign next_i = hold_integral ? '0 : gear_i;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step_i   <= '0;
      step_sum <= '0;
    end else begin
      step_i   <= next_i;
      step_sum <= {1'b0, next_p} + {1'b0, next_i};
    end

  // PI UPDATE
  // lead arrives half a cycle before the edge, so both outcomes are formed
  // from the registers and lead picks one at the end. lead = 1 means the
  // divided edge is early, so the code must fall. The word saturates once on
  // the sum of both steps, which equals saturating the integral and then the
  // word. The shaped word adds the residue in carry-save form, the +1 of the
  // falling sum riding in the free carry bit.
  function automatic logic [STEP_BITS+1:0] sum3(input logic [STEP_BITS+1:0] a, input logic [STEP_BITS+1:0] b,
                                                input logic [STEP_BITS+1:0] c, input logic carry_in);
    logic [STEP_BITS+1:0] carries;
    carries = a & b | a & c | b & c;
    return (a ^ b ^ c) + {carries[STEP_BITS:0], carry_in};
  endfunction

  always_comb begin
    logic [STEP_BITS+1:0] rise;
    logic [STEP_BITS+1:0] fall;
    logic [STEP_BITS+1:0] rise_word;
    logic [STEP_BITS+1:0] fall_word;
    logic [STEP_BITS+1:0] rise_shaped;
    logic [STEP_BITS+1:0] fall_shaped;

    rise        = {6'd0, integral} + {2'd0, step_i};
    fall        = {6'd0, integral} - {2'd0, step_i};
    rise_word   = {6'd0, integral} + {1'd0, step_sum};
    fall_word   = {6'd0, integral} - {1'd0, step_sum};
    rise_shaped = sum3({6'd0, integral}, {1'd0, step_sum}, {14'd0, residue}, 1'b0);
    fall_shaped = sum3({6'd0, integral}, ~{1'd0, step_sum}, {14'd0, residue}, 1'b1);

    integral_up   = rise[STEP_BITS+1:WORD_BITS] != '0 ? WORD_MAX : rise[WORD_BITS-1:0];
    integral_down = fall[STEP_BITS+1] ? '0 : fall[WORD_BITS-1:0];

    if (rise_word[STEP_BITS+1:WORD_BITS] != '0) begin
      word_up   = WORD_MAX;
      shaped_up = {1'b0, WORD_MAX} + {9'd0, residue};
    end else begin
      word_up   = rise_word[WORD_BITS-1:0];
      shaped_up = rise_shaped[WORD_BITS:0];
    end

    if (fall_word[STEP_BITS+1]) begin
      word_down   = '0;
      shaped_down = {9'd0, residue};
    end else begin
      word_down   = fall_word[WORD_BITS-1:0];
      shaped_down = fall_shaped[WORD_BITS:0];
    end
  end

  assign integral_next = lead ? integral_down : integral_up;
  assign word          = lead ? word_down : word_up;
  assign shaped        = lead ? shaped_down : shaped_up;

  // RUNG MEAN
  // The rung mean takes the words of the cycles before the edge, those of
  // the decisions that the window guard reads, so the sum holds no lead.
  assign total_next = total + {5'd0, word_last};

  // The code register loads on the edge that samples lead, which gives the
  // loop exactly one cycle of latency. The rung mean's sum is cleared
  // whenever it is not taking words, because a relock restarts the window
  // with no window_end and would add to a stale sum.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) word_last <= '0;
    else word_last <= word;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integral <= '0;
      residue  <= '0;
      code     <= '0;
      total    <= '0;
    end else if (load) begin
      integral <= load_word;
      residue  <= '0;
      code     <= load_word[WORD_BITS-1:FRACTION_BITS];
      total    <= '0;
    end else if (run) begin
      integral <= step_down ? total_next[WORD_BITS+4:5] : integral_next;
      residue  <= shaped[FRACTION_BITS-1:0];
      code     <= shaped[WORD_BITS] ? 8'hff : shaped[WORD_BITS-1:FRACTION_BITS];
      total    <= average && !window_end ? total_next : '0;
    end else begin
      total <= '0;
    end

endmodule
