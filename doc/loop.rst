Closed loop
===========

The ``loop`` bench is ``model/loop.py``, a command bench that builds its own
ngspice decks from the corner's models (``$SIGNOFF_HEADER``) and the cells'
schematics (``$SIGNOFF_NETLIST``). The whole loop is ``pll_core`` (reference
buffer, bias, DAC, ring, divider, detector, output buffer into 1 pF, and the
kit ``buf_2`` cells that carry the logic's outputs), closed through the
controller RTL co-simulated with ``d_cosim`` and Verilator. The reference is a
100 MHz PWL source with 50 ps edges behind 50 ohm. Decks use ``method=trap``
with a 19.7 ps maximum step, about 50 steps a ring period.

Procedure
---------

1. Presets. One transient steps the core's band and code every 20 ns with the
   bias settled in the operating point. A fit of 1/f against band at code 128
   picks three bands, and the band whose code for the target lies nearest
   mid-code is taken.
2. Open-loop start. The logic is reset, the preset registers and ``CTRL``
   (enable, preset, ratio 10) are written through a ``d_source``, and the run
   stops just before the first loop decision. The free-running phase drift over
   the last 15 reference cycles corrects the preset code by the band's slope
   and predicts the phase at the first decision.
3. Loop run. The same deck is run again with the reference edges from two
   cycles before the first decision shifted, so that the divided edge leads by
   200 ps at that decision. The run goes through the 64-cycle bias wait, the
   four ladder rungs, the 128-cycle lock window and 64 cycles beyond.
4. Verdict. ``locked`` is 1 when the logic's lock flag rose and never fell,
   at least 64 reference cycles follow its rise, each of them has exactly one
   divided edge within half a period and a phase error within 100 ps, and
   ``lead`` takes both values. The analog power is the mean power of the
   ``vdda`` supply over the locked cycles.

The phase error is measured at the detector's inputs, as the reference edge
time minus the nearest divided edge time, so a positive error means the
divided edge is early.

At ss_hot and ff_cold the bench runs the behavioural settling run that the
specification allows where a transistor run takes over 30 minutes: the ring
and divider are replaced by an XSPICE oscillator and divider fitted to that
corner's preset measurement, and the reference buffer, detector and logic stay
as they are. Its figures carry the prefix ``behavioural_``. The second part of
that fallback, ten reference cycles on transistors alone started in lock, is
not built yet, so ``lock_corners`` stays pending.

Results
-------

These figures come from the schematic. The loop is noiseless, so its phase
error is the bang-bang dither and not random jitter. Wall times are for one
core on this machine, with other runs sharing it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - Preset band, code
     - Start error (ps)
     - Lock flag after the first decision (us)
     - Peak and mean error while held (ps)
     - Locked
     - Wall time
   * - tt
     - whole transistor loop
     - 13, 104 (corrected to 84)
     - 57.35
     - never rose
     - not held
     - 0
     - 4250 s
   * - ss_hot
     - behavioural settling run
     - 6, 148
     - 200.30
     - 3.84
     - 23.19, -19.80
     - 1 (behavioural)
     - 503 s
   * - ff_cold
     - behavioural settling run
     - 29, 142
     - 200.73
     - 3.84
     - 12.20, -7.79
     - 1 (behavioural)
     - 605 s

The typical run was made with ``model/loop.py`` on the committed cells, run
outside ``signoff`` with the same header and netlist so that it could run past
the time limit of the moment. The behavioural runs at ss_hot and ff_cold come from the CI run of
``signoff run signoff/pll.toml``. The lock flag rises 3.84 us after the first
decision at every corner, because the ladder and the lock window have fixed
lengths (4 x 64 + 128 cycles).

The plan budgeted the transistor loop at 10 us of simulated time and 15
minutes a corner. Our run simulates about 6.5 us (preset search, open-loop
start and loop run) with about 520 kit devices, and each time point costs 4 to
12 ms, so the typical corner takes close to an hour. This is why the other
corners run the behavioural settling run.


Lock transient at typical
-------------------------

.. image:: figures/lock_transient.png

The transistor loop does not lock yet. The open-loop start showed the ring
still slowing 60 cycles after enable (the drift moved from -30 to -55 ps a
cycle over the fitted window), so the start error came out at 57 ps rather
than 200 ps. Through the ladder the phase wandered by up to 300 ps with the
code swinging between 77 and 95, against the few tens of ps that the
behavioural loop shows with the same logic. After the last step down the
integral word sat about 3 codes above the ring's neutral code, and tracking
gear (0.375 code proportional, 0.0117 code integral) let the phase run to
+1.5 ns with ``lead`` at 1 in 99 % of the cycles. No cycle slipped. The
behavioural loop at typical, with the same presets, locked in 3.84 us.
