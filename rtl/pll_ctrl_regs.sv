// Register block in the reference clock domain.
module pll_ctrl_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    output logic       enable,
    output logic       preset,
    output logic       hop_enable,
    output logic [2:0] first_rung,
    output logic [1:0] ratio_select,
    output logic [2:0] ratio,
    output logic [2:0] ratio_later,     // ratio + 1, and ratio - 1, for an alignment move
    output logic [2:0] ratio_earlier,
    output logic [7:0] band_preset,
    output logic [7:0] code_preset,
    output logic [7:0] gain_p,
    output logic [7:0] gain_i,
    output logic [7:0] hop_margin,
    output logic [7:0] wake_cycles,
    output logic [7:0] step_preset,
    output logic [4:0] track_preset,    // set units of a preset start, saturated at 16
    output logic       ctrl_written,    // CTRL was written on the last edge
    output logic       ratio_moved,     // and that write changed the ratio with enable set

    input  logic [7:0] status,
    input  logic [5:0] band,
    input  logic [7:0] code,
    input  logic [7:0] step,
    input  logic [4:0] units            // set units of the tracking word
);

  localparam logic [3:0] CTRL        = 4'd0;
  localparam logic [3:0] BAND_PRESET = 4'd1;
  localparam logic [3:0] CODE_PRESET = 4'd2;
  localparam logic [3:0] GAIN_P      = 4'd3;
  localparam logic [3:0] GAIN_I      = 4'd4;
  localparam logic [3:0] HOP_MARGIN  = 4'd5;
  localparam logic [3:0] STATUS      = 4'd6;
  localparam logic [3:0] BAND        = 4'd7;
  localparam logic [3:0] CODE        = 4'd8;
  localparam logic [3:0] WAKE_CYCLES = 4'd9;
  localparam logic [3:0] STEP_PRESET = 4'd10;
  localparam logic [3:0] STEP        = 4'd11;
  localparam logic [3:0] TRACK_PRESET = 4'd12;
  localparam logic [3:0] TRACK       = 4'd13;

  logic [7:0] ctrl;  // first rung, hop_en, preset, ratio, enable
  logic [7:0] track_field;
  logic       write_clk;

  // The unused ratio field value 3 selects 10, like 2
  function automatic logic [2:0] ratio_of(input logic [1:0] field);
    return field == 2'd3 ? 3'd2 : {1'b0, field};
  endfunction

  // REGISTERS
  // They change only on a write, so their clock is gated by it. The clock
  // also runs in reset, for simulators that see no edge on a reset that
  // starts low.
  pll_ctrl_clock_gate write_gate (
      .clk      (clk),
      .enable   (we || !rst_n),
      .gated_clk(write_clk)
  );

  always_ff @(posedge write_clk or negedge rst_n)
    if (!rst_n) begin
      ctrl        <= '0;
      band_preset <= 8'd32;
      code_preset <= 8'd128;
      gain_p      <= {5'd7, 3'd6};  // 0.1875 code
      gain_i      <= {5'd3, 3'd6};  // 0.0117 code
      hop_margin  <= 8'd16;
      wake_cycles <= 8'd64;
      step_preset <= 8'd0;
      track_field <= 8'd8;
      ratio         <= 3'd0;
      ratio_later   <= 3'd1;
      ratio_earlier <= 3'd7;
    end else begin
      case (addr)
        CTRL: begin
          ctrl          <= wdata;
          ratio         <= ratio_of(wdata[2:1]);
          ratio_later   <= ratio_of(wdata[2:1]) + 3'd1;
          ratio_earlier <= ratio_of(wdata[2:1]) - 3'd1;
        end
        BAND_PRESET: band_preset <= wdata;
        CODE_PRESET: code_preset <= wdata;
        GAIN_P:      gain_p      <= wdata;
        GAIN_I:      gain_i      <= wdata;
        HOP_MARGIN:  hop_margin  <= wdata;
        WAKE_CYCLES: wake_cycles <= wdata;
        STEP_PRESET: step_preset <= wdata;
        TRACK_PRESET: track_field <= wdata;
        default:     ;
      endcase
    end

  // WRITE STROBES
  // The ratio is compared after decoding, because fields 2 and 3 both give 10.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ctrl_written <= 1'b0;
      ratio_moved  <= 1'b0;
    end else begin
      ctrl_written <= we && addr == CTRL;
      ratio_moved  <= we && addr == CTRL && enable && ratio_of(wdata[2:1]) != ratio;
    end

  assign enable     = ctrl[0];
  assign preset     = ctrl[3];
  assign hop_enable = ctrl[4];
  assign first_rung = ctrl[7:5];
  assign ratio_select = ctrl[2:1];

  assign track_preset = track_field > 8'd16 ? 5'd16 : track_field[4:0];

  // READ BACK
  always_comb
    case (addr)
      CTRL:        rdata = ctrl;
      BAND_PRESET: rdata = band_preset;
      CODE_PRESET: rdata = code_preset;
      GAIN_P:      rdata = gain_p;
      GAIN_I:      rdata = gain_i;
      HOP_MARGIN:  rdata = hop_margin;
      STATUS:      rdata = status;
      BAND:        rdata = {2'd0, band};
      CODE:        rdata = code;
      WAKE_CYCLES: rdata = wake_cycles;
      STEP_PRESET: rdata = step_preset;
      STEP:        rdata = step;
      TRACK_PRESET: rdata = track_field;
      TRACK:       rdata = {3'd0, units};
      default:     rdata = '0;
    endcase

endmodule
