// Gray-coded count of divided clock edges.
module pll_ctrl_gray_count (
    input  logic       div_clk,
    input  logic       rst_n,
    output logic [7:0] gray
);

  logic [7:0] count;
  logic [7:0] count_next;

  // A binary copy of the count keeps the Gray decoder off the divided
  // clock's path. The Gray code itself is registered, so that only one bit
  // moves at each edge.
  assign count_next = count + 8'd1;

  // The reset is released without a div_clk synchroniser. Every state is a
  // valid Gray code and only increments are checked, so a late first edge is
  // harmless.
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end

endmodule
