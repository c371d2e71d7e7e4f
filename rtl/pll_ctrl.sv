// Digital controller of the sampling-clock PLL.
module pll_ctrl (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       lead,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [5:0] band,
    output logic [7:0] code,
    output logic [2:0] ratio,
    output logic       bias_en,
    output logic       locked,
    output logic       cal_fail
);

  logic       rst_ref_n;
  logic       enable;
  logic       preset;
  logic [2:0] first_rung;
  logic [7:0] wake_cycles;
  logic [7:0] band_preset;
  logic [7:0] code_preset;
  logic [7:0] gain_p;
  logic [7:0] gain_i;
  logic [7:0] status;
  logic [2:0] state;
  logic [2:0] gear;
  logic       load;
  logic       run;
  logic       average;
  logic       window_end;
  logic       step_down;
  logic       tracking;
  logic [7:0] div_gray;
  logic       slip;

  pll_ctrl_reset_sync reset_sync (
      .clk       (ref_clk),
      .rst_n     (rst_n),
      .rst_sync_n(rst_ref_n)
  );

  // REGISTERS
  // Hop count reads 0 until drift tracking exists
  assign status = {3'd0, state, cal_fail, locked};

  pll_ctrl_regs regs (
      .clk        (ref_clk),
      .rst_n      (rst_ref_n),
      .addr       (reg_addr),
      .wdata      (reg_wdata),
      .we         (reg_we),
      .rdata      (reg_rdata),
      .enable     (enable),
      .preset     (preset),
      .hop_enable (),             // stored for drift tracking
      .first_rung (first_rung),
      .ratio      (ratio),
      .band_preset(band_preset),
      .code_preset(code_preset),
      .gain_p     (gain_p),
      .gain_i     (gain_i),
      .hop_margin (),
      .wake_cycles(wake_cycles),
      .step_preset(),             // stored for drift tracking
      .status     (status),
      .band       (band),
      .code       (code)
  );

  // SEQUENCER
  pll_ctrl_seq seq (
      .clk        (ref_clk),
      .rst_n      (rst_ref_n),
      .enable     (enable),
      .preset     (preset),
      .first_rung (first_rung),
      .wake_cycles(wake_cycles),
      .band_preset(band_preset),
      .lead       (lead),
      .bias_en    (bias_en),
      .band       (band),
      .cal_fail   (cal_fail),
      .state      (state),
      .gear       (gear),
      .load       (load),
      .run        (run),
      .average    (average),
      .window_end (window_end),
      .step_down  (step_down),
      .tracking   (tracking)
  );

  // LOOP FILTER
  pll_ctrl_filter filter (
      .clk        (ref_clk),
      .rst_n      (rst_ref_n),
      .lead       (lead),
      .load       (load),
      .code_preset(code_preset),
      .run        (run),
      .gear       (gear),
      .gain_p     (gain_p),
      .gain_i     (gain_i),
      .average    (average),
      .window_end (window_end),
      .step_down  (step_down),
      .code       (code)
  );

  // EDGE COUNT AND LOCK
  pll_ctrl_gray_count gray_count (
      .div_clk(div_clk),
      .rst_n  (rst_ref_n),
      .gray   (div_gray)
  );

  pll_ctrl_edge_sync edge_sync (
      .clk  (ref_clk),
      .rst_n(rst_ref_n),
      .gray (div_gray),
      .slip (slip)
  );

  pll_ctrl_lock lock (
      .clk     (ref_clk),
      .rst_n   (rst_ref_n),
      .tracking(tracking),
      .lead    (lead),
      .slip    (slip),
      .locked  (locked)
  );

endmodule
