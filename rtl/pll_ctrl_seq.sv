// Start-up sequencer and gear ladder.
module pll_ctrl_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       preset,
    input  logic [2:0] first_rung,
    input  logic [7:0] wake_cycles,
    input  logic [7:0] band_preset,
    input  logic       lead,

    output logic       bias_en,
    output logic [5:0] band,
    output logic       cal_fail,
    output logic [2:0] state,
    output logic [2:0] gear,        // 0 to 3 ladder rungs, 4 tracking
    output logic       load,        // filter takes the preset code
    output logic       run,         // filter follows the detector
    output logic       average,     // word enters the rung mean
    output logic       window_end,  // rung mean restarts
    output logic       step_down,   // integral takes the rung mean
    output logic       tracking
);

  // The state field is three bits wide so that search, frequency loop, step
  // measurement and hop states fit beside these.
  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] WAKE   = 3'd1;
  localparam logic [2:0] LADDER = 3'd2;
  localparam logic [2:0] TRACK  = 3'd3;

  localparam logic [2:0] GEAR_LAST  = 3'd3;
  localparam logic [7:0] WINDOW_END = 8'd63;

  // Window guard over the last 32 cycles
  localparam logic [5:0] LEADS_MIN   = 6'd8;
  localparam logic [5:0] LEADS_MAX   = 6'd24;
  localparam logic [4:0] CHANGES_MIN = 5'd4;
  localparam logic [1:0] MISSES_MAX  = 2'd3;   // the fourth failed window at rung 1 ends the start

  logic       enable_q;
  logic       start;
  logic [7:0] count;
  logic [7:0] wake_last;
  logic [5:0] band_start;
  logic [2:0] gear_start;
  logic       lead_q;
  logic [5:0] leads;
  logic [4:0] changes;
  logic [5:0] window_leads;
  logic [4:0] window_changes;
  logic       balanced;
  logic [1:0] misses;           // failed windows in a row at rung 1

  assign start = enable && !enable_q;

  // Bands above 63 saturate rather than wrap
  assign band_start = band_preset > 8'd63 ? 6'd63 : band_preset[5:0];

  // A wait of 0 runs as 1
  assign wake_last = wake_cycles == 8'd0 ? 8'd0 : wake_cycles - 8'd1;

  // A preset start never enters tracking directly, so field values above 4
  // give the last rung.
  always_comb
    case (first_rung)
      3'd0, 3'd1: gear_start = 3'd0;
      3'd2:       gear_start = 3'd1;
      3'd3:       gear_start = 3'd2;
      default:    gear_start = 3'd3;
    endcase

  // WINDOW GUARD
  // A settled rung limit-cycles about four leads and four lags. A rung still
  // slewing through zero can meet the lead count alone and would hand over a
  // wrong mean, so the sign changes must pass as well. The first cycle of the
  // range only sets the previous lead.
  assign window_leads   = leads + {5'd0, lead};
  assign window_changes = changes + {4'd0, lead != lead_q && count[4:0] != 5'd0};
  assign balanced = window_leads >= LEADS_MIN && window_leads <= LEADS_MAX && window_changes >= CHANGES_MIN;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lead_q  <= 1'b0;
      leads   <= '0;
      changes <= '0;
    end else begin
      lead_q <= lead;
      if (average && !window_end) begin
        leads   <= window_leads;
        changes <= window_changes;
      end else begin
        leads   <= '0;
        changes <= '0;
      end
    end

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
      misses   <= '0;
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
              count  <= '0;
              misses <= '0;
              if (preset) begin
                state    <= WAKE;
                bias_en  <= 1'b1;
                band     <= band_start;
                cal_fail <= 1'b0;
                gear     <= gear_start;
              end else begin
                // The search path is not built yet, so a start without preset fails
                cal_fail <= 1'b1;
              end
            end

          // A smaller wait written during WAKE ends it on the next edge
          WAKE: begin
            count <= count + 8'd1;
            if (count >= wake_last) begin
              state <= LADDER;
              count <= '0;
            end
          end

          // A failed window goes up a rung and keeps the integral word. A rung
          // entered several codes off swings for longer than one window while
          // it converges, so repeating it would fail it again.
          LADDER: begin
            count <= count + 8'd1;
            if (window_end) begin
              count <= '0;
              if (balanced) begin
                misses <= '0;
                gear   <= gear + 3'd1;
                if (gear == GEAR_LAST) state <= TRACK;
              end else if (gear != 3'd0) begin
                gear <= gear - 3'd1;
              end else if (misses == MISSES_MAX) begin
                state    <= IDLE;
                bias_en  <= 1'b0;
                cal_fail <= 1'b1;
                gear     <= '0;
                misses   <= '0;
              end else begin
                misses <= misses + 2'd1;
              end
            end
          end

          default: ;
        endcase
      end
    end

  // FILTER CONTROL
  assign load       = state == IDLE && start && preset;
  assign run        = state == LADDER || state == TRACK;
  assign average    = state == LADDER && count[5];
  assign window_end = state == LADDER && count == WINDOW_END;
  assign step_down  = window_end && balanced;
  assign tracking   = state == TRACK;

endmodule
