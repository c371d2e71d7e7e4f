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
  localparam logic [9:0] SPAN_MIN = 10'd192; // the same over four windows
  localparam logic [9:0] SPAN_MAX = 10'd320;
  localparam logic [7:0] EVEN     = 8'd64;

  logic [6:0] cycle;
  logic [7:0] ones;
  logic [7:0] ones_next;
  logic [7:0] ones_1;       // the three windows before, even before judging
  logic [7:0] ones_2;
  logic [7:0] ones_3;
  logic [9:0] span;         // without this cycle's lead
  logic       balanced;
  logic       span_balanced;
  (* keep *) logic balanced_if_lead;   // kept, so that lead stays at the end of the path
  (* keep *) logic balanced_if_lag;
  (* keep *) logic span_if_lead;
  (* keep *) logic span_if_lag;
  logic       shifting;     // the earlier windows take a new value
  logic       window_clk;

  // lead arrives half a cycle before the edge, so the bounds move by its
  // value instead of adding it to the sums.
  assign ones_next = lead ? ones + 8'd1 : ones;
  assign span      = {2'd0, ones} + {2'd0, ones_1} + {2'd0, ones_2} + {2'd0, ones_3};
  assign balanced_if_lead = ones >= ONES_MIN - 8'd1 && ones <= ONES_MAX - 8'd1;
  assign balanced_if_lag  = ones >= ONES_MIN && ones <= ONES_MAX;
  assign span_if_lead     = span >= SPAN_MIN - 10'd1 && span <= SPAN_MAX - 10'd1;
  assign span_if_lag      = span >= SPAN_MIN && span <= SPAN_MAX;
  assign balanced         = lead ? balanced_if_lead : balanced_if_lag;
  assign span_balanced    = lead ? span_if_lead : span_if_lag;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle  <= '0;
      ones   <= '0;
      locked <= 1'b0;
    end else if (slip || clear) begin
      cycle  <= '0;
      ones   <= '0;
      locked <= 1'b0;
    end else if (!judging) begin
      cycle <= '0;
      ones  <= '0;
      if (!hold) locked <= 1'b0;
    end else begin
      cycle <= cycle + 7'd1;
      if (cycle == 7'd127) begin
        // The flag falls only when the last four windows are out of balance
        // together, because a reference phase step unbalances the two windows
        // that its recovery spans in opposite directions.
        ones   <= '0;
        locked <= span_balanced && (locked || balanced);
      end else begin
        ones <= ones_next;
      end
    end

  // EARLIER WINDOWS
  // They change only at a window end or outside judging, so their clock is
  // gated. It also runs in reset, for simulators that see no edge on a reset
  // that starts low.
  assign shifting = slip || clear || !judging || cycle == 7'd127;

  pll_ctrl_clock_gate window_gate (
      .clk      (clk),
      .enable   (shifting || !rst_n),
      .gated_clk(window_clk)
  );

  always_ff @(posedge window_clk or negedge rst_n)
    if (!rst_n) begin
      ones_1 <= EVEN;
      ones_2 <= EVEN;
      ones_3 <= EVEN;
    end else if (slip || clear || !judging) begin
      ones_1 <= EVEN;
      ones_2 <= EVEN;
      ones_3 <= EVEN;
    end else begin
      ones_1 <= ones_next;
      ones_2 <= ones_1;
      ones_3 <= ones_2;
    end

endmodule
