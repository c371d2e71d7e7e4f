// Start-up sequencer and gear ladder.
module pll_ctrl_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       preset,
    input  logic [7:0] band_preset,

    output logic       bias_en,
    output logic [5:0] band,
    output logic       cal_fail,
    output logic [2:0] state,
    output logic [2:0] gear,        // 0 to 3 ladder rungs, 4 tracking
    output logic       load,        // filter takes the preset code
    output logic       run,         // filter follows the detector
    output logic       average,     // word enters the rung mean
    output logic       step_down,   // integral takes the rung mean
    output logic       tracking
);

  // The state field is three bits wide so that search, frequency loop, step
  // measurement and hop states fit beside these.
  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] WAKE   = 3'd1;
  localparam logic [2:0] LADDER = 3'd2;
  localparam logic [2:0] TRACK  = 3'd3;

  localparam logic [2:0] GEAR_TRACK = 3'd4;

  logic       enable_q;
  logic       start;
  logic [5:0] count;
  logic [5:0] band_start;

  assign start = enable && !enable_q;

  // Bands above 63 saturate rather than wrap
  assign band_start = band_preset > 8'd63 ? 6'd63 : band_preset[5:0];

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable_q <= 1'b0;
      state    <= IDLE;
      bias_en  <= 1'b0;
      band     <= '0;
      cal_fail <= 1'b0;
      count    <= '0;
      gear     <= '0;
    end else begin
      enable_q <= enable;
      if (!enable) begin
        state   <= IDLE;
        bias_en <= 1'b0;
        count   <= '0;
        gear    <= '0;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              count <= '0;
              gear  <= '0;
              if (preset) begin
                state    <= WAKE;
                bias_en  <= 1'b1;
                band     <= band_start;
                cal_fail <= 1'b0;
              end else begin
                // The search path is not built yet, so a start without preset fails
                cal_fail <= 1'b1;
              end
            end

          WAKE: begin
            count <= count + 6'd1;
            if (count == 6'd63) state <= LADDER;
          end

          LADDER: begin
            count <= count + 6'd1;
            if (count == 6'd63) begin
              gear <= gear + 3'd1;
              if (gear + 3'd1 == GEAR_TRACK) state <= TRACK;
            end
          end

          default: ;
        endcase
      end
    end

  // FILTER CONTROL
  assign load      = state == IDLE && start && preset;
  assign run       = state == LADDER || state == TRACK;
  assign average   = state == LADDER && count[5];
  assign step_down = state == LADDER && count == 6'd63;
  assign tracking  = state == TRACK;

endmodule
