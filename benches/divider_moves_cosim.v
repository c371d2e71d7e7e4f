// Alignment moves of the sequencer into the divider program, for co-simulation under d_cosim.
module divider_moves_cosim (
    input  wire [6:0] din,      // {ratio_base[2:0], later, move, div_clk, ref_clk}
    output wire [2:0] dout      // ratio
);

  wire       ref_clk = din[0];
  wire       div_clk = din[1];
  wire       move    = din[2];
  wire       later   = din[3];
  wire [2:0] base    = din[6:4];

  // The program's reset is released on the first reference edge, as the
  // controller's reset synchroniser releases it on ref_clk.
  reg       rst_n      = 1'b0;
  reg [1:0] align_move = 2'b00;

  always @(posedge ref_clk)
    rst_n <= 1'b1;

  // The sequencer's ALIGN state toggles one bit of align_move for a move, and
  // so does each reference edge here that finds move high.
  always @(posedge ref_clk)
    if (move) align_move <= align_move ^ (later ? 2'b10 : 2'b01);

  pll_ctrl_program program_mux (
      .div_clk      (div_clk),
      .rst_n        (rst_n),
      .align_move   (align_move),
      .ratio_base   (base),
      .ratio_later  (base + 3'd1),
      .ratio_earlier(base - 3'd1),
      .ratio        (dout)
  );

endmodule
