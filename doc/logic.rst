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
     - enable [0], ratio [2:1] (0: 8, 1: 9, 2: 10), preset [3], hop enable [4],
       first rung of a preset start [7:5] (0 and 1: rung 1, 2 to 4: that
       rung, 5 to 7: rung 4)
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
   * - 9
     - ``WAKE_CYCLES``
     - bias wait of a preset start in reference cycles, 0 runs as 1
     - 64
   * - 10
     - ``STEP_PRESET``
     - band step in DAC codes for a preset start, stored for drift tracking
     - 0
   * - 11 to 15
     - unused
     - read 0
     - 0

Operation
---------

Writing ``CTRL`` with enable and preset set starts the loop from the preset
band and code. On the next edge ``bias_en`` rises, the band and code take the
presets, and the integral word is loaded with ``CODE_PRESET``. The sequencer
waits ``WAKE_CYCLES`` cycles for the bias and the ring to settle, so the first
filter update comes ``WAKE_CYCLES`` + 2 cycles after the edge that writes
``CTRL`` (66 with the reset value). It then runs the detector loop on a ladder
of gears, entered at the rung that ``CTRL`` names. Rungs 1 to 4 multiply the
proportional and integral gains by 16 and 32, 8 and 16, 4 and 8, and 2 and 4,
and tracking runs at 1 and 1. A preset start never enters tracking directly.

Each rung runs windows of 64 cycles. Over the last 32 cycles of a window the
sequencer sums the filter word for the rung mean, counts the cycles with
``lead`` at 1, and counts the changes of ``lead`` from one cycle to the next,
the first cycle of the 32 only setting the previous value. The window passes
when ``lead`` was 1 in 8 to 24 cycles and changed at least 4 times. A settled
rung limit-cycles about four leads and four lags, whereas a rung still slewing
through zero can meet the lead count alone and would hand over a wrong mean,
so both counts are required.

A passing window steps down one rung and loads the integral word with the
rung mean. After rung 4 comes tracking. A failing window steps up one rung and
starts a new window without loading the mean, so the integral word runs on. We
go up rather than repeat the rung because a rung entered several codes off
swings for longer than one window while it converges, and a second window
would fail as well.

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

At rung 1 a failing window stays at rung 1. Four failing windows in a row there
raise ``cal_fail``, hold the code, lower ``bias_en`` and return the sequencer
to ``IDLE``, where it waits for enable to be written low and then high again.
A passing window at any rung clears the count.

Not built yet
-------------

A start without preset sets ``cal_fail`` and stays idle. The parts below are
in ``signoff/pending`` and must follow these rules when they are built:

- Band search and frequency loop as in the plan. Before the ladder, the
  divided edge is moved by single output periods through ``ratio`` until
  ``lead`` flips, because the frequency loop leaves the phase up to a
  reference period off and the ladder alone takes up to 254 cycles to remove
  it, against 80 with the alignment.
- Band-step measurement. ``band`` never wraps. On an end band the step is
  measured towards the inner neighbour.
- Drift tracking. A hop enters the ladder at the second rung, since the third
  rung overshoots 100 ps on a 4-code re-centring error. A boundary crossed
  again reuses its learnt step unscaled. The tracking gains are never scaled by
  the learnt band step, because that moves the bandwidth with the ratio.
