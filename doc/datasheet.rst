toki-sampler datasheet
======================

toki-sampler is a sampling clock for the data converters of a SKY130
mixed-signal chip. It multiplies a 100 MHz reference to 800, 900 or 1000 MHz
with an integer-N bang-bang digital PLL, and drives a 1 pF clock tree. It
runs from 1.8 V +-5 % over -40 to 125 C and calibrates itself from a single
enable.

A StrongARM detector compares the reference with the divided clock once a
reference cycle and gives one bit, ``lead``. A proportional-integral filter in
the logic turns the bits into an 8-bit code for a current-steering DAC, which
starves a three-stage inverter ring. A 6-bit binary bank of MIM capacitors on
each ring node sets the band. Beside it each node carries a unary tracking
bank of 16 identical units resting at an on-chip level. As the die heats or
cools, the logic moves the tracking word one unit at a time and re-centres
the code, so the loop holds lock through temperature drift without a new
calibration. The binary bank hops one band only at an end of the tracking
word.

.. code-block:: text

                    +--------+  lead   +-----------+  code[7:0]  +---------+  vring  +----------+ dco_clk +------------+
    ref 100 MHz --->| bbpd   |-------->| pll_ctrl  |------------>| dco_dac |-------->| dco_ring |-------->| clk_buffer |---> clk_out
          |         +--------+         | (logic,   |  band[5:0]  +---------+         |          |    |    +------------+     1 pF
          |            ^ div           |  ref_clk) |-------------------------------->|          |    |
          +----------- | ------------->|           |  ratio[2:0]        ^ pbias      +----------+    |
           ref_clk     |        div_clk|           |-------------+  +----------+                     |
                       |          +--->+-----------+             |  | bias_gen |                     |
                       |          |                              v  +----------+                     |
                       +----------+-------------------------- divider (3 x div_cell) <--------------+

Summary
-------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Reference
     - 100 MHz
   * - Output
     - 800, 900 or 1000 MHz (N = 8, 9, 10) into 1 pF
   * - Supply, temperature
     - 1.8 V +-5 %, -40 to 125 C
   * - Cold start to lock
     - 17.2 us at worst (model)
   * - Tracking bandwidth, phase margin
     - 3.1 to 4.0 MHz (f_PLL), 53.4 deg at worst (model)
   * - Jitter, 10 kHz to 50 MHz
     - 3.0 ps rms at tt (model, estimate)
   * - Power at tt
     - 7.8 mW analog with the 1 pF load, 5.5 mW logic (estimate), 13.3 mW in
       all
   * - Detector static phase error
     - within -6.2 to +11.7 ps, mean +-3 sigma (extracted)
   * - Logic
     - 9,119 cells of ``sky130_fd_sc_hd``, 420 um square as routed
   * - Detector layout
     - 824.9 um2


Ports
-----

The IP is delivered as two parts: the analog core ``pll_core`` (SPICE,
``cells/``) and the controller ``pll_ctrl`` (SystemVerilog, ``rtl/``). The
controller's outputs drive the core's code, band, tracking, ratio and enable lines
directly.

.. list-table:: ``pll_core``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ref_in``
     - in
     - 100 MHz reference, CMOS levels
   * - ``ref_clk``
     - out
     - buffered reference, to the controller
   * - ``div``
     - out
     - divided clock, to the controller's ``div_clk``
   * - ``lead``
     - out
     - detector decision, 1 when the divided edge is early
   * - ``code0`` to ``code7``
     - in
     - DAC code, least significant first
   * - ``band0`` to ``band5``
     - in
     - capacitor band; a set bit adds capacitance, so band 0 is the fastest
   * - ``t0`` to ``t15``
     - in
     - tracking word, unit k set while ``tk`` is high; a unit moves the
       frequency by 12 to 36 DAC codes, by corner and temperature
   * - ``ratio0`` to ``ratio2``
     - in
     - divider program, N = 8 + ratio0 + 2 ratio1 + 4 ratio2
   * - ``bias_en``
     - in
     - bias enable
   * - ``clk_out``
     - out
     - sampling clock into the 1 pF clock tree
   * - ``vdda``, ``vssa``
     - supply
     - 1.8 V analog supply and ground

.. list-table:: ``pll_ctrl``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ref_clk``, ``div_clk``
     - in
     - reference and divided clocks
   * - ``rst_n``
     - in
     - asynchronous reset, released synchronously
   * - ``lead``
     - in
     - detector decision, sampled on the rising edge of ``ref_clk``
   * - ``reg_addr[3:0]``, ``reg_wdata[7:0]``, ``reg_we``
     - in
     - register port, ``ref_clk`` domain
   * - ``reg_rdata[7:0]``
     - out
     - register read data
   * - ``band[5:0]``, ``code[7:0]``
     - out
     - band and DAC code
   * - ``ratio[2:0]``
     - out
     - divider program. An alignment move sets it to N + 1 or N - 1 for
       exactly one divided period, changed within 3.0 ns of the rising edge
       of ``div_clk`` that starts the period
   * - ``track[15:0]``
     - out
     - tracking word, a thermometer code with unit k set while bit k is high,
       moved one unit at a time by drift tracking
   * - ``bias_en``, ``locked``, ``cal_fail``
     - out
     - bias enable and status

Registers
---------

All registers are 8 bits wide in the ``ref_clk`` domain. Addresses 14 and 15
read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
     - Reset
   * - 0
     - ``CTRL``
     - enable [0], ratio [2:1] (0: 8, 1: 9, 2 and 3: 10), preset [3], hop
       enable [4], first rung of a preset start [7:5]. Every write with
       enable set starts the loop, and a write with enable clear stops it.
     - 0
   * - 1
     - ``BAND_PRESET``
     - band of a preset start
     - 32
   * - 2
     - ``CODE_PRESET``
     - DAC code of a preset start
     - 128
   * - 3
     - ``GAIN_P``
     - tracking proportional gain: shift [7:3], mantissa [2:0]
     - 0.1875 code
   * - 4
     - ``GAIN_I``
     - tracking integral gain, as ``GAIN_P``
     - 0.0117 code
   * - 5
     - ``HOP_MARGIN``
     - distance from a rail in codes that starts a hop, clamped to
       (255 - step - 24) / 2
     - 16
   * - 6
     - ``STATUS``
     - locked [0], cal_fail [1], sequencer state [4:2], hop count modulo 4
       [6:5], word end [7] (tracking word at 0 or 16 units)
     - 0
   * - 7, 8
     - ``BAND``, ``CODE``
     - read back
     - 0
   * - 9
     - ``WAKE_CYCLES``
     - bias wait of a preset start in reference cycles
     - 64
   * - 10
     - ``STEP_PRESET``
     - unit step in codes for a preset start, 0 to keep the learnt ones
     - 0
   * - 11
     - ``STEP``
     - last learnt unit step in codes, read only
     - 0
   * - 12
     - ``TRACK_PRESET``
     - set units of the tracking word for a preset start, saturated at 16
     - 8
   * - 13
     - ``TRACK``
     - set units of the tracking word, read only
     - 8

The register port's inputs must change away from the rising edge of
``ref_clk`` (the flow constrains them to 2 ns after it).


Operation
---------

Normal operation is a cold start after reset:

#. Write ``CTRL`` with enable set and the ratio (0, 1, 2 for 800, 900,
   1000 MHz). ``bias_en`` rises, and the logic waits 64 reference cycles for
   the bias line and the ring. Write ``CTRL`` only once ``vdda`` is within
   1.71 to 1.89 V, because the bias line settles within the wait only from a
   settled supply.
#. A six-step binary search picks the band, counting divided edges over 64
   cycles a step with the DAC at mid-code.
#. A frequency loop on the count difference sets the code to within the
   detector's pull-in. If it rails the DAC, the band moves by one, twice at
   most.
#. The divided edge is moved onto the reference edge by single output periods
   through the divider's modulus. Each move is taken on the divided clock and
   lasts exactly one divided period, because the three 2/3 cells read their
   program bits at different instants late in the period.
#. The detector loop comes down a ladder of four gears, each a stable loop, to
   the tracking gains. A rung steps down only when its last 32 cycles show a
   settled limit cycle.
#. The step of one tracking unit is measured in codes. The filter word is
   averaged, the tracking word moves one unit towards mid-code, the frequency
   loop, alignment and ladder run again from rung 2, and the word is averaged
   again. The binary bank is held from here on.
#. ``locked`` rises after a further 128 balanced cycles with no slip.

In lock, drift tracking watches the integral word. When it comes within
``HOP_MARGIN`` codes of a rail, the tracking word moves by one unit and the
integral word is re-centred on the same edge by that unit's step, and the
ladder runs again from rung 2. A unit crossed before keeps its own learnt
step, and any other takes the last learnt step scaled by s/(1 + s) for each
unit between them. ``STATUS`` counts the hops. At either end of the tracking
word ``STATUS`` bit 7 is set, and a hop falls back to one band of the binary
bank, re-centred by twice the end unit's step, from which no step is
learnt.

Special cases:

- A preset start (``CTRL`` with preset set) loads ``BAND_PRESET``,
  ``CODE_PRESET`` and ``STEP_PRESET``, waits ``WAKE_CYCLES`` and enters the
  ladder at the rung that ``CTRL`` names, with the tracking word loaded
  from ``TRACK_PRESET``. It is a relock after a known calibration: read
  ``BAND``, ``CODE``, ``STEP`` and ``TRACK`` in lock and write them back.
- ``cal_fail`` rises when the search ends on an end band with the DAC
  railed, when the frequency loop does not converge, or when rung 1 fails
  four windows in a row. ``bias_en`` then falls and the logic waits for a new
  enable.
- ``locked`` falls on a slip of the divided-edge count, or when the lead
  balance of the last four 128-cycle windows leaves 192 to 320 leads. A slip
  in tracking restarts the ladder, and a relock that fails at rung 1 searches
  the band again.
- A change of ratio while enabled starts a cold start.

Performance
-----------

Every figure below names its run. "Model" is the time-domain and linear loop
model, fitted at each corner to block simulations of the schematic. "Schematic"
is ngspice on the hand-written netlists, with estimated wire loads.
"Extracted" is the detector's Magic layout extracted for capacitance. The
loop runs are noiseless, so their phase errors are the bang-bang dither and
not random jitter. Jitter and phase noise are estimates.

Every row of the specification, at its worst corner, from the clean-clone CI
run of commit c7b11cd. The oscillator rows take the worse of the tracking
word clear and set.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
     - Bench
     - From
   * - ``dco_lowest``
     - at most 800 MHz
     - 552 MHz
     - ff_cold, -40 C, 1.89 V, word clear
     - ``dco``
     - schematic
   * - ``dco_highest``
     - at least 1000 MHz
     - 1021 MHz
     - ss_hot, -40 C, 1.89 V, word set
     - ``dco``
     - schematic
   * - ``dco_overlap``
     - at least 0.333
     - 0.578
     - ss_hot, 125 C, 1.71 V, word clear
     - ``dco``
     - schematic
   * - ``detector_offset``
     - within 25 ps
     - +3.40 ps
     - ss_hot
     - ``bbpd``
     - extracted
   * - ``detector_offset_3sigma``
     - within 25 ps
     - +11.23 ps
     - ss_hot, 30 samples
     - ``bbpd``
     - extracted
   * - ``detector_offset_extracted``
     - within 25 ps
     - +11.65 ps
     - ss_hot, 30 samples
     - ``bbpd`` of ``signoff/bbpd.toml``
     - extracted
   * - ``lock_typical``
     - locked
     - locked in 1.92 us
     - tt
     - ``loop``
     - schematic, extracted detector
   * - ``lock_corners``
     - locked
     - locked in 1.92 us
     - every corner
     - ``loop``
     - schematic, extracted detector
   * - ``analog_power``
     - under 20 mW
     - 7.83 mW
     - tt
     - ``loop``
     - schematic, extracted detector
   * - ``model_agreement``
     - within 20 %
     - 14.3 %
     - ss_hot
     - ``loop`` against the model
     - schematic and model
   * - ``cold_start``
     - within 20 us
     - 17.17 us
     - tt
     - ``model``
     - model
   * - ``phase_margin``
     - at least 50 deg
     - 53.4 deg
     - ff_cold
     - ``model``
     - model
   * - ``bandwidth_low``
     - at least 2 MHz
     - 3.06 MHz
     - ss_hot
     - ``model``
     - model
   * - ``bandwidth_high``
     - at most 5 MHz
     - 4.04 MHz
     - ff_cold
     - ``model``
     - model
   * - ``jitter``
     - at most 12 ps rms
     - 2.98 ps (estimate)
     - tt
     - ``model``
     - model
   * - ``jitter_stretch``
     - at most 9 ps rms
     - 2.98 ps (estimate)
     - tt
     - ``model``
     - model
   * - ``ramp_up_slips``
     - none
     - none
     - every corner and ratio
     - ``model``
     - model
   * - ``ramp_down_slips``
     - none
     - none
     - every corner and ratio
     - ``model``
     - model
   * - ``ramp_up_peak``
     - under 100 ps
     - 31.5 ps
     - ff_cold, ratio 10
     - ``model``
     - model
   * - ``ramp_down_peak``
     - under 100 ps
     - 42.8 ps
     - ff_cold, ratio 9
     - ``model``
     - model
   * - ``flow_route``, ``flow_antenna``
     - none
     - 0 and 0
     - flow
     - ``flow``
     - routed layout
   * - ``flow_derate``
     - at least 5 %
     - 5 %
     - flow
     - ``flow``
     - routed layout
   * - ``setup_slow``, ``hold_slow``
     - not negative
     - 0.08 and 0.37 ns
     - ss, 100 C, 1.60 V
     - ``flow``
     - routed layout
   * - ``setup_fast``, ``hold_fast``
     - not negative
     - 2.02 and 0.18 ns
     - ff, -40 C, 1.95 V
     - ``flow``
     - routed layout
   * - ``logic_power``
     - under 20 mW
     - 5.50 mW (estimate)
     - tt
     - ``flow``
     - routed layout
   * - ``logic_bench``
     - no failure
     - none of 22 cases
     - none
     - ``logic``
     - RTL
   * - ``logic_reset``
     - none
     - 0
     - none
     - ``logic``
     - RTL
   * - Total power (goal)
     - under 20 mW
     - 13.33 mW (7.83 analog, 5.50 logic of c7b11cd)
     - tt
     - ``loop`` and ``flow``
     - schematic and routed layout

The bandwidth rows are judged on f_PLL, the proportional path's unity gain of
equation 3.16 of the thesis. The closed loop peaks by about 2 dB near 2 MHz
and falls 3 dB below its DC gain at 7.69 MHz at tt, 6.17 at ss_hot and 8.98 at
ff_cold, so on a -3 dB reading the bandwidth is over 5 MHz at tt and ff_cold.

The slow timing corner is the kit's slowest ``sky130_fd_sc_hd`` Liberty, at
1.60 V and 100 C. The kit has none at 125 C, so the last 25 degrees are
covered only by the margin of 1.60 V against the 1.71 V floor.


Corners: tt is typical at 1.8 V and 27 C. ss_hot is slow at 1.71 V and 125 C
with high resistors and capacitors, ff_cold fast at 1.89 V and -40 C with low
ones. The oscillator rows also run each corner at -40, 27 and 125 C and at
1.71 and 1.89 V.

.. list-table:: Power at tt
   :header-rows: 1

   * - Part
     - mW
     - Run
   * - Analog blocks with the 1 pF clock load, from ``vdda``
     - 7.83
     - ``loop`` bench, locked cycles, schematic
   * - Logic, 2000 locked cycles replayed on the routed netlist (estimate)
     - 5.50
     - ``flow`` bench, commit c7b11cd
   * - Total (goal 20)
     - 13.33
     -

The logic's figure uses the activity of a locked loop from the bit-exact
model, with no glitches, and the flow's default activity gives 13.4 mW for
the same netlist.


Jitter
------

The jitter is an estimate. ngspice has no periodic noise analysis and its
devices are silent in transient, so the ring's phase noise comes from its
impulse sensitivity, measured with small charge kicks on each ring node in one
transient, and the device noise from ``.noise`` at bias points of the cycle.
The DAC and bias noise come from ``.noise`` of those blocks and the ring's
sensitivity to a current into ``vring``. The linear loop then shapes each
source and adds the detector's quantisation, the noise shaper and a crystal
floor of -150 dBc/Hz on the reference. Divider, detector and output buffer
noise are not included.

The table is of the CI run of 6ab9025, before the tracking bank. In the run
of f4e7f19, with it, the totals were 2.99 ps at tt, 3.81 at ss_hot and 2.69
at ff_cold (estimates), and the ring's phase noise at 1 MHz rose by 0.4 to
1.2 dB.

.. list-table:: Jitter, 10 kHz to 50 MHz, by source (estimate, ps rms, run of 6ab9025)
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - Ring
     - 1.81
     - 2.34
     - 1.54
   * - DAC
     - 1.15
     - 1.46
     - 0.94
   * - Bias
     - 0.52
     - 0.61
     - 0.45
   * - Detector quantisation
     - 1.01
     - 1.07
     - 0.99
   * - Noise shaper
     - 1.40
     - 1.35
     - 1.46
   * - Reference
     - 0.24
     - 0.21
     - 0.25
   * - Total
     - 2.81
     - 3.31
     - 2.57


Plots
-----

.. figure:: figures/tuning_curves.png

   Tuning curves at tt, 27 C and 1.8 V: every band's frequency against code
   (``dco`` bench of commit 6ab9025, schematic, before the tracking bank).

.. figure:: figures/lock_transient_tt.png

   Lock transient at tt: the whole transistor loop from its presets, with
   the phase step at the end (``loop`` bench of the CI run of commit f4e7f19,
   schematic with the extracted detector, noiseless).

.. figure:: figures/phase_noise.png

   Phase noise by source at tt, free running and in the loop (``model``
   bench of the CI run of commit f4e7f19, estimate).

.. figure:: figures/bbpd_layout.png

   The detector's layout (``layout/bbpd.tcl``, 824.9 um2).

Departures from the LC original
-------------------------------

The method is the bang-bang loop of the UCLA thesis "Mixed-Signal Circuit
Design Driven by Analysis" (Chapter 3), whose analysis was checked against
published loops with LC oscillators. This design departs from those loops in
five ways.

- Ring oscillator in place of an LC tank. A ring's phase noise is far
  higher and set by flicker, and it moves with temperature and supply by
  tens of percent where a tank moves by a few. The detector's effective gain
  follows the rms phase error, so the loop gain depends on the ring's own
  noise, which the model takes from the ring's impulse sensitivity at each
  corner rather than from a tank's phase-noise index. The ring's current is
  also a copy of the bias, so the bias line is filtered far below the loop
  band.
- A 100 MHz reference, where the published loops used 25 to 40 ns periods.
  The detector's rms error per cycle is smaller, so its gain is higher, and
  the latency of one reference cycle (D = 2 in the thesis's stability limit)
  is only 10 ns. The logic must close its filter and noise shaper in that
  cycle, and the flow is held to it at the slow corner.
- A divide ratio of 8 to 10, where those loops divided by 72 to 100. The
  reference and detector noise are multiplied by 18 to 20 dB rather than 37
  to 40 dB, so the ring, DAC and bias dominate the jitter, and one DAC code
  moves the divided edge by a larger share of the reference period.
- Hopping in lock to follow temperature drift. An LC loop calibrates its
  band once. The ring here drifts across several bands between -40 and
  125 C, so the loop moves its capacitance one step at a time in lock and
  re-centres the code by a learnt step.
- A unary tracking bank beside the binary band bank. A band change of the
  binary bank releases and grounds several units at once, and each released
  plate's DC level settles through the ring, which delays its phase by tens
  to hundreds of ps. Drift tracking therefore moves a word of 16 identical
  units that all rest at one level, one unit at a time, and the binary bank
  is held after the band search. It hops only as a fallback at an end of the
  word. The costs are 16 more control lines and the set units' capacitance,
  which lowers the top band at ss.

Open items
----------

- Drift tracking from the ends of the lock band's overlap: at ff_cold four
  of the twelve ramps run out of tracking units and fall back to a band hop
  of the binary bank, whose carries re-centre up to 29.5 codes off and lag
  up to 384 ps, and two of them slip. The ramps from the calibrated lock
  point, which the specification's rows judge, are met at every corner and
  ratio (model bench runs of each corner alone, not yet a CI run).
- The tracking bank's 16 units do not cover ff_cold's drift from most lock
  points, its units differ by up to about 20 % under the kit's mismatch, and
  the set word leaves the top band at ss 2 % over 1000 MHz.
- The binary bank's pmos holders forward-bias their drain junctions by 0.33
  to 0.38 V every cycle.
- Only the detector is drawn. Every other block is a schematic with estimated
  wire loads.

Every open item is listed with its reason in ``signoff/pending``.

