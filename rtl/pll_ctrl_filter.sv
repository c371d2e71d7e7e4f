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
    output logic [19:0] word
);

  // Word of 8 integer and 12 fractional bits
  localparam int WORD_BITS = 20;
  localparam int FRACTION_BITS = 12;
  localparam logic [WORD_BITS-1:0] WORD_MAX = '1;

  logic [WORD_BITS-1:0]     integral_next;
  logic [FRACTION_BITS-1:0] residue;
  logic [WORD_BITS:0]       shaped;
  logic [WORD_BITS+4:0]     total;          // sum of 32 words
  logic [WORD_BITS+4:0]     total_next;
  logic [2:0]               shift_p;
  logic [2:0]               shift_i;
  logic [23:0]              step_p;
  logic [23:0]              step_i;
  logic [23:0]              ladder_p;
  logic [23:0]              ladder_i;

  // A step of 2^21 or more always reaches a rail, so larger shifts are
  // clamped to 21 to bound the shifter.
  function automatic logic [23:0] gain_step(input logic [7:0] gain, input logic [2:0] gear_shift);
    logic [5:0] shift;
    shift = {1'b0, gain[7:3]} + {3'd0, gear_shift};
    if (shift > 6'd21) shift = 6'd21;
    return {21'd0, gain[2:0]} << shift;
  endfunction

  function automatic logic [WORD_BITS-1:0] move(input logic [WORD_BITS-1:0] value, input logic [23:0] step,
                                                input logic down);
    logic [24:0] sum;
    if (down) return step > {4'd0, value} ? '0 : value - step[WORD_BITS-1:0];
    sum = {5'd0, value} + {1'b0, step};
    return sum > {5'd0, WORD_MAX} ? WORD_MAX : sum[WORD_BITS-1:0];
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
  always_comb begin
    case (gear)
      3'd5:    {step_p, step_i} = {24'd1 << 19, 24'd1 << 14};
      3'd6:    {step_p, step_i} = {24'd1 << 17, 24'd1 << 12};
      3'd7:    {step_p, step_i} = {24'd1 << 15, 24'd1 << 10};
      default: {step_p, step_i} = {ladder_p, ladder_i};
    endcase
    if (hold_proportional) step_p = '0;
    if (hold_integral) step_i = '0;
  end

  // PI UPDATE
  // lead = 1 means the divided edge is early, so the code must fall.
  assign integral_next = move(integral, step_i, lead);
  assign word = move(integral_next, step_p, lead);

  // NOISE SHAPER
  assign shaped = {1'b0, word} + {{(WORD_BITS + 1 - FRACTION_BITS) {1'b0}}, residue};

  // RUNG MEAN
  // The sum is cleared whenever it is not taking words, because a relock
  // restarts the window with no window_end and would add to a stale sum.
  assign total_next = total + {5'd0, word};

  // The code register loads on the edge that samples lead, which gives the
  // loop exactly one cycle of latency.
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
