// Lock detector over windows of 128 reference cycles.
module pll_ctrl_lock (
    input  logic clk,
    input  logic rst_n,
    input  logic clear,      // a new start, or enable low
    input  logic judging,    // tracking gear, or the last block of a step measurement
    input  logic hold,       // keeps the flag through a band hop
    input  logic lead,
    input  logic slip,
    output logic locked
);

  localparam logic [7:0] ONES_MIN = 8'd48;  // |ones - zeros| <= 32
  localparam logic [7:0] ONES_MAX = 8'd80;

  logic [6:0] cycle;
  logic [7:0] ones;
  logic [7:0] ones_next;
  logic       balanced;
  logic       missed;       // the last window was unbalanced

  assign ones_next = ones + {7'd0, lead};
  assign balanced  = ones_next >= ONES_MIN && ones_next <= ONES_MAX;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle  <= '0;
      ones   <= '0;
      missed <= 1'b0;
      locked <= 1'b0;
    end else if (slip || clear) begin
      cycle  <= '0;
      ones   <= '0;
      missed <= 1'b0;
      locked <= 1'b0;
    end else if (!judging) begin
      cycle  <= '0;
      ones   <= '0;
      missed <= 1'b0;
      if (!hold) locked <= 1'b0;
    end else begin
      cycle <= cycle + 7'd1;
      if (cycle == 7'd127) begin
        // One unbalanced window is dither at the tracking gain, so the flag
        // falls only on the second in a row.
        ones   <= '0;
        missed <= !balanced;
        locked <= balanced || (locked && !missed);
      end else begin
        ones <= ones_next;
      end
    end

endmodule
