// Reset test of pll_ctrl that counts unknown output bits.
`timescale 1ps / 1ps

module rtl_reset_tb;

  logic       ref_clk = 1'b0;
  logic       div_clk = 1'b0;
  logic       rst_n;
  logic       lead = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [5:0] band;
  logic [15:0] track;
  logic [7:0] code;
  logic [2:0] ratio;
  logic       bias_en;
  logic       locked;
  logic       cal_fail;
  int         unknowns = 0;
  int         checks = 0;

  pll_ctrl dut (.*);

  always #5000 ref_clk = ~ref_clk;
  initial #5100 forever #5000 div_clk = ~div_clk;

  task automatic check(string when);
    logic [43:0] outputs;
    outputs = {track, reg_rdata, band, code, ratio, bias_en, locked, cal_fail};
    checks++;
    if ($isunknown(outputs)) begin
      unknowns++;
      $display("unknown output %b %s at %0t", outputs, when, $time);
    end
  endtask

  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  // Sweeps every register address while checking the outputs
  task automatic sweep(string when, int cycles);
    for (int k = 0; k < cycles; k++) begin
      @(negedge ref_clk);
      reg_addr = 4'(k);
      lead     = k[1] ^ k[3];
      #1000 check(when);
    end
  endtask

  initial begin
    // Assert reset from an unknown level, as at power-up
    #100 rst_n = 1'b0;
    #100 check("before any clock");
    repeat (4) @(posedge ref_clk);
    #1 check("in reset");
    @(negedge ref_clk) rst_n = 1'b1;
    sweep("after reset", 32);

    write(4'd1, 8'd20);
    write(4'd2, 8'd100);
    write(4'd0, 8'h0d);
    sweep("running", 400);

    @(negedge ref_clk) rst_n = 1'b0;
    #1 check("reset while running");
    @(negedge ref_clk) rst_n = 1'b1;
    sweep("after second reset", 32);

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
