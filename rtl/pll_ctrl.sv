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
    output logic [15:0] track,
    output logic [7:0] code,
    output logic [2:0] ratio,
    output logic       bias_en,
    output logic       locked,
    output logic       cal_fail
);

  logic        rst_ref_n;
  logic        enable;
  logic        preset;
  logic        hop_enable;
  logic [2:0]  first_rung;
  logic [1:0]  ratio_select;
  logic [2:0]  ratio_base;
  logic [2:0]  ratio_later;
  logic [2:0]  ratio_earlier;
  logic [7:0]  wake_cycles;
  logic [7:0]  band_preset;
  logic [7:0]  code_preset;
  logic [7:0]  gain_p;
  logic [7:0]  gain_i;
  logic [7:0]  hop_margin;
  logic [7:0]  step_preset;
  logic [4:0]  track_preset;
  logic [4:0]  units;
  logic [7:0]  status;
  logic [2:0]  state;
  logic [1:0]  hops;
  logic        word_end;
  logic        ctrl_written;
  logic        ratio_moved;
  logic        start;
  logic        from_presets;
  logic [7:0]  step_code;

  logic [1:0]  align_move;
  logic [2:0]  filter_gear;
  logic        decision;
  logic        hold_integral;
  logic        hold_proportional;
  logic        load;
  logic [2:0]  load_select;
  logic [19:0] load_word;
  logic        run;
  logic        average;
  logic        window_end;
  logic        step_down;
  logic        judging;
  logic        hopping;
  logic [19:0] integral;
  logic [19:0] word_last;
  logic [20:0] raised;
  logic [19:0] word_up;
  logic [19:0] word_down;

  logic        averaging;
  logic        move;
  logic        move_up;
  logic        move_word;
  logic        learn;
  logic        block_end;
  logic        block_upper;
  logic        mean_valid;
  logic        step_valid;
  logic        scaled;
  logic        near_low;
  logic        near_high;
  logic [19:0] step_up;
  logic [19:0] step_down_move;
  logic [19:0] mean_before;
  logic        crossing_up;

  logic [7:0]  div_gray;
  logic [7:0]  advance;
  logic        slip;

  pll_ctrl_reset_sync reset_sync (
      .clk       (ref_clk),
      .rst_n     (rst_n),
      .rst_sync_n(rst_ref_n)
  );

  // REGISTERS
  assign word_end = units == 5'd0 || units == 5'd16;
  assign status   = {word_end, hops, state, cal_fail, locked};

  pll_ctrl_regs regs (
      .clk         (ref_clk),
      .rst_n       (rst_ref_n),
      .addr        (reg_addr),
      .wdata       (reg_wdata),
      .we          (reg_we),
      .rdata       (reg_rdata),
      .enable      (enable),
      .preset      (preset),
      .hop_enable  (hop_enable),
      .first_rung  (first_rung),
      .ratio_select(ratio_select),
      .ratio       (ratio_base),
      .ratio_later (ratio_later),
      .ratio_earlier(ratio_earlier),
      .band_preset (band_preset),
      .code_preset (code_preset),
      .gain_p      (gain_p),
      .gain_i      (gain_i),
      .hop_margin  (hop_margin),
      .wake_cycles (wake_cycles),
      .step_preset (step_preset),
      .track_preset(track_preset),
      .ctrl_written(ctrl_written),
      .ratio_moved (ratio_moved),
      .status      (status),
      .band        (band),
      .code        (code),
      .step        (step_code),
      .units       (units)
  );

  // DIVIDER PROGRAM
  pll_ctrl_program divider_program (
      .div_clk      (div_clk),
      .rst_n        (rst_ref_n),
      .align_move   (align_move),
      .ratio_base   (ratio_base),
      .ratio_later  (ratio_later),
      .ratio_earlier(ratio_earlier),
      .ratio        (ratio)
  );

  // SEQUENCER
  pll_ctrl_seq seq (
      .clk              (ref_clk),
      .rst_n            (rst_ref_n),
      .enable           (enable),
      .ctrl_written     (ctrl_written),
      .ratio_moved      (ratio_moved),
      .preset           (preset),
      .hop_enable       (hop_enable),
      .first_rung       (first_rung),
      .ratio_select     (ratio_select),
      .wake_cycles      (wake_cycles),
      .band_preset      (band_preset),
      .track_preset     (track_preset),
      .lead             (lead),
      .advance          (advance),
      .slip             (slip),
      .locked           (locked),
      .level            (integral[19:12]),
      .block_end        (block_end),
      .block_upper      (block_upper),
      .mean_valid       (mean_valid),
      .step_valid       (step_valid),
      .scaled           (scaled),
      .crossing_up      (crossing_up),
      .near_low         (near_low),
      .near_high        (near_high),
      .start            (start),
      .from_presets     (from_presets),
      .bias_en          (bias_en),
      .band             (band),
      .units            (units),
      .track            (track),
      .cal_fail         (cal_fail),
      .state            (state),
      .hops             (hops),
      .align_move       (align_move),
      .filter_gear      (filter_gear),
      .decision         (decision),
      .hold_integral    (hold_integral),
      .hold_proportional(hold_proportional),
      .load             (load),
      .load_select      (load_select),
      .run              (run),
      .average          (average),
      .window_end       (window_end),
      .step_down        (step_down),
      .judging          (judging),
      .hopping          (hopping),
      .averaging        (averaging),
      .move             (move),
      .move_up          (move_up),
      .move_word        (move_word),
      .learn            (learn)
  );

  // LOOP FILTER
  assign raised    = {1'b0, integral} + {1'b0, step_up};
  assign word_up   = raised[20] ? '1 : raised[19:0];
  assign word_down = integral < step_down_move ? '0 : integral - step_down_move;

  always_comb
    case (load_select)
      3'd0:    load_word = {code_preset, 12'd0};
      3'd1:    load_word = {8'd128, 12'd0};
      3'd2:    load_word = word_up;
      3'd3:    load_word = word_down;
      default: load_word = mean_before;
    endcase

  pll_ctrl_filter filter (
      .clk              (ref_clk),
      .rst_n            (rst_ref_n),
      .lead             (decision),
      .load             (load),
      .load_word        (load_word),
      .run              (run),
      .gear             (filter_gear),
      .hold_integral    (hold_integral),
      .hold_proportional(hold_proportional),
      .gain_p           (gain_p),
      .gain_i           (gain_i),
      .average          (average),
      .window_end       (window_end),
      .step_down        (step_down),
      .code             (code),
      .integral         (integral),
      .word_last        (word_last)
  );

  // DRIFT TRACKING
  pll_ctrl_track tracker (
      .clk         (ref_clk),
      .rst_n       (rst_ref_n),
      .start       (start),
      .from_presets(from_presets),
      .step_preset (step_preset),
      .hop_margin  (hop_margin),
      .word_last   (word_last),
      .level       (integral[19:12]),
      .units       (units),
      .averaging   (averaging),
      .move        (move),
      .move_up     (move_up),
      .move_word   (move_word),
      .learn       (learn),
      .block_end   (block_end),
      .block_upper (block_upper),
      .mean_valid  (mean_valid),
      .step_valid  (step_valid),
      .scaled      (scaled),
      .near_low    (near_low),
      .near_high   (near_high),
      .step_up     (step_up),
      .step_down   (step_down_move),
      .mean_before (mean_before),
      .crossing_up (crossing_up),
      .step_code   (step_code)
  );

  // EDGE COUNT AND LOCK
  pll_ctrl_gray_count gray_count (
      .div_clk(div_clk),
      .rst_n  (rst_ref_n),
      .gray   (div_gray)
  );

  pll_ctrl_edge_sync edge_sync (
      .clk    (ref_clk),
      .rst_n  (rst_ref_n),
      .gray   (div_gray),
      .advance(advance),
      .slip   (slip)
  );

  pll_ctrl_lock lock (
      .clk     (ref_clk),
      .rst_n   (rst_ref_n),
      .clear   (start || !enable),
      .judging (judging),
      .hold    (hopping),
      .lead    (lead),
      .slip    (slip),
      .locked  (locked)
  );

endmodule
