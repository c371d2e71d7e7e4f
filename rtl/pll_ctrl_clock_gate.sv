// Latch-based clock gate, the kit's cell in synthesis.
module pll_ctrl_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  logic enable_held;  // through the high phase

  always_latch
    if (!clk) enable_held = enable;

  assign gated_clk = clk && enable_held;
`endif

endmodule
