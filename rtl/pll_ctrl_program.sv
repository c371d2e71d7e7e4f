// Divider program, with the alignment's moves of one output period.
module pll_ctrl_program (
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic [1:0] align_move,      // {one later, one earlier}, each toggled once for a move
    input  logic [2:0] ratio_base,
    input  logic [2:0] ratio_later,
    input  logic [2:0] ratio_earlier,
    output logic [2:0] ratio
);

  logic [1:0] move_sync;
  logic [1:0] move_seen;
  logic [1:0] step;                     // this divided period takes N + 1 or N - 1

  // MOVE SYNCHRONISER
  // The cells read their program bits late in the divided period, each at its
  // own instant, so a program changed at the phase of the reference can be
  // read mixed or twice. A move is therefore taken on a divided edge and held
  // for exactly that divided period. move_sync has a whole divided period,
  // less one XOR, to resolve before step and move_seen take it.
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      move_sync <= '0;
      move_seen <= '0;
      step      <= '0;
    end else begin
      move_sync <= align_move;
      move_seen <= move_sync;
      step      <= move_sync ^ move_seen;
    end

  // N = 8 + ratio. The base program is registered at the CTRL write, which
  // starts the loop cold, so it passes straight through. The step must settle
  // early in its divided period, ahead of the cells' readings.
  always_comb
    case (step)
      2'b10:   ratio = ratio_later;
      2'b01:   ratio = ratio_earlier;
      default: ratio = ratio_base;
    endcase

endmodule
