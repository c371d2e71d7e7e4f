Controller logic
================

The controller ``pll_ctrl`` is synthesisable SystemVerilog in ``rtl/``, one
module a file, clocked by ``ref_clk`` at 100 MHz. Only the Gray-coded count of
divided edges runs on ``div_clk``. For the transistor loop the wrapper
``pll_ctrl_cosim`` flattens the ports into one input and one output vector and
is built with Verilator through ngspice's ``vlnggen`` script (``make cosim``).

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
     - Reset
   * - 0
     - ``CTRL``
     - enable [0], ratio [2:1] (0: 8, 1: 9, 2: 10), preset [3], hop enable [4]
     - 0
   * - 1
     - ``BAND_PRESET``
     - start band for the preset mode, saturated at 63
     - 32
   * - 2
     - ``CODE_PRESET``
     - start DAC code for the preset mode
     - 128
   * - 3
     - ``GAIN_P``
     - shift [7:3], mantissa [2:0]; gain = mantissa << shift in word LSBs
     - mantissa 6, shift 8 (0.375 code)
   * - 4
     - ``GAIN_I``
     - as ``GAIN_P``
     - mantissa 6, shift 3 (0.0117 code)
   * - 5
     - ``HOP_MARGIN``
     - stored for drift tracking
     - 16
   * - 6
     - ``STATUS``
     - locked [0], cal_fail [1], sequencer state [4:2], hop count [7:5] (reads 0)
     - 0
   * - 7, 8
     - ``BAND``, ``CODE``
     - read back
     - 0

Operation
---------

Writing ``CTRL`` with enable and preset set starts the loop from the preset
band and code. On the next edge ``bias_en`` rises, the band and code take the
presets, and the integral word is loaded with ``CODE_PRESET``. The sequencer
waits 64 cycles for the bias and the ring to settle, and then runs the
detector loop down a ladder of gears. Each rung lasts 64 cycles and multiplies
the proportional and integral gains by 16 and 32, 8 and 16, 4 and 8, and 2 and
4, after which tracking runs at 1 and 1. At each step down the integral word
is loaded with the mean filter word of the rung's last 32 cycles.

The filter word has 8 integer and 12 fractional bits and saturates at both
rails. A lead decision (divided edge early) lowers the word. A first-order
noise shaper requantises the word to the 8-bit code. ``lead`` is retimed by the
detector on the falling edge of ``ref``, sampled on the next rising edge, and
the code register loads on that same edge, so a decision shows in the phase
two reference samples after it was made.

``locked`` is evaluated over back-to-back windows of 128 tracking cycles. It
rises at the end of a window in which lead was 1 for 48 to 80 cycles and the
synchronised divided-edge count advanced by exactly one every cycle. A slip
clears it at once. The first flop of the count's synchroniser is clocked on
the falling edge of ``ref_clk``, 5 ns away from the divided edge in lock.

Not built yet
-------------

A start without preset sets ``cal_fail`` and stays idle. The parts below are
in ``signoff/pending`` and must follow these rules when they are built:

- Band search and frequency loop as in the plan. Before the ladder, the
  divided edge is moved by single output periods through ``ratio`` until
  ``lead`` flips, because the frequency loop leaves the phase up to a
  reference period off and the ladder cannot remove it.
- Band-step measurement. ``band`` never wraps. On an end band the step is
  measured towards the inner neighbour.
- Drift tracking. A hop enters the ladder at the second rung, since the third
  rung overshoots 100 ps on a 4-code re-centring error. A boundary crossed
  again reuses its learnt step unscaled. The tracking gains are never scaled by
  the learnt band step, because that moves the bandwidth with the ratio.
