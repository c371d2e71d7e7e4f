// Vector wrapper of pll_ctrl for co-simulation under d_cosim.
module pll_ctrl_cosim (
    input  wire [16:0] din,
    output wire [27:0] dout,
    output wire [15:0] track    // vlnggen's shim shifts a 32-bit int, so no vector may pass 32 bits
);

  pll_ctrl core (
      .ref_clk  (din[0]),
      .div_clk  (din[1]),
      .lead     (din[2]),
      .rst_n    (din[3]),
      .reg_we   (din[4]),
      .reg_addr (din[8:5]),
      .reg_wdata(din[16:9]),
      .band     (dout[5:0]),
      .code     (dout[13:6]),
      .ratio    (dout[16:14]),
      .bias_en  (dout[17]),
      .locked   (dout[18]),
      .cal_fail (dout[19]),
      .reg_rdata(dout[27:20]),
      .track    (track)
  );

endmodule
