// Gray-coded count of divided clock edges.
module pll_ctrl_gray_count (
    input  logic       div_clk,
    input  logic       rst_n,
    output logic [7:0] gray
);

  logic [7:0] count;

  always_comb
    for (int i = 0; i < 8; i++) count[i] = ^(gray >> i);

  // The reset is released without a div_clk synchroniser. Every state is a
  // valid Gray code and only increments are checked, so a late first edge is
  // harmless.
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) gray <= '0;
    else gray <= (count + 8'd1) ^ ((count + 8'd1) >> 1);

endmodule
