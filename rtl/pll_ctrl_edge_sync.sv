// Synchroniser of the divided-edge count with a slip flag.
module pll_ctrl_edge_sync (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] gray,
    output logic [7:0] advance,     // divided edges in the last reference cycle
    output logic       slip
);

  logic [7:0] capture;
  logic [7:0] synced;
  logic [7:0] count;
  logic [7:0] count_prev;
  logic [7:0] expected;

  // In lock the count changes near the rising edge of clk, so the first
  // stage samples on the falling edge, half a period away.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) capture <= '0;
    else capture <= gray;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      synced     <= '0;
      count_prev <= '0;
    end else begin
      synced     <= capture;
      count_prev <= count;
    end

  always_comb
    for (int i = 0; i < 8; i++) count[i] = ^(synced >> i);

  // A slip is read against the Gray code of the count expected next, which
  // keeps the Gray decoder off the path.
  assign expected = count_prev + 8'd1;
  assign advance  = count - count_prev;
  assign slip     = synced != (expected ^ (expected >> 1));

endmodule
