// Proportional-integral filter with gear multipliers and noise shaper.
module pll_ctrl_filter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       lead,
    input  logic       load,
    input  logic [7:0] code_preset,
    input  logic       run,
    input  logic [2:0] gear,
    input  logic [7:0] gain_p,       // shift[7:3], mantissa[2:0]
    input  logic [7:0] gain_i,
    input  logic       average,
    input  logic       window_end,
    input  logic       step_down,
    output logic [7:0] code
);

  // Word of 8 integer and 12 fractional bits
  localparam int WORD_BITS = 20;
  localparam int FRACTION_BITS = 12;
  localparam logic [WORD_BITS-1:0] WORD_MAX = '1;

  logic [WORD_BITS-1:0]     integral;
  logic [WORD_BITS-1:0]     integral_next;
  logic [WORD_BITS-1:0]     word;
  logic [FRACTION_BITS-1:0] residue;
  logic [WORD_BITS:0]       shaped;
  logic [WORD_BITS+4:0]     total;          // sum of 32 words
  logic [WORD_BITS+4:0]     total_next;
  logic [2:0]               shift_p;
  logic [2:0]               shift_i;
  logic [23:0]              step_p;
  logic [23:0]              step_i;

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
  always_comb
    case (gear)
      3'd0:    {shift_p, shift_i} = {3'd4, 3'd5};
      3'd1:    {shift_p, shift_i} = {3'd3, 3'd4};
      3'd2:    {shift_p, shift_i} = {3'd2, 3'd3};
      3'd3:    {shift_p, shift_i} = {3'd1, 3'd2};
      default: {shift_p, shift_i} = {3'd0, 3'd0};
    endcase

  assign step_p = gain_step(gain_p, shift_p);
  assign step_i = gain_step(gain_i, shift_i);

  // PI UPDATE
  // lead = 1 means the divided edge is early, so the code must fall.
  assign integral_next = move(integral, step_i, lead);
  assign word = move(integral_next, step_p, lead);

  // NOISE SHAPER
  assign shaped = {1'b0, word} + {{(WORD_BITS + 1 - FRACTION_BITS) {1'b0}}, residue};

  // RUNG MEAN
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
      integral <= {code_preset, {FRACTION_BITS{1'b0}}};
      residue  <= '0;
      code     <= code_preset;
      total    <= '0;
    end else if (run) begin
      integral <= step_down ? total_next[WORD_BITS+4:5] : integral_next;
      residue  <= shaped[FRACTION_BITS-1:0];
      code     <= shaped[WORD_BITS] ? 8'hff : shaped[WORD_BITS-1:FRACTION_BITS];
      if (window_end) total <= '0;
      else if (average) total <= total_next;
    end

endmodule
