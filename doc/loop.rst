Closed loop
===========

The ``loop`` bench is ``model/loop.py``, a command bench that builds its own
ngspice decks from the corner's models (``$SIGNOFF_HEADER``) and the cells'
schematics (``$SIGNOFF_NETLIST``). The whole loop is ``pll_core`` (reference
buffer, bias, DAC, ring, divider, detector and output buffer into 1 pF),
closed through the controller RTL co-simulated with ``d_cosim`` and
Verilator. The logic's outputs reach the core's code, band, tracking, ratio
and enable lines through 1 kohm each, its output cells' resistance, as the
preset run's sources do. The logic holds the tracking word at its middle, and
the preset run ties it there. Every block is transistors at every corner. The reference is a 100 MHz pulse with 50 ps
edges behind 50 ohm.

Both runs of the bench are single transients that ngspice runs on a pipe. The
script stops a transient at a time or a condition, reads what has been
simulated, alters a source and resumes, so no part of the loop is simulated
twice. Decks use ``.options klu``, ``method=trap``, the default ``reltol``,
no bypass and a 19.7 ps maximum step, about 50 steps a ring period. XSPICE
devices make ngspice cut ``trtol`` from 7 to 1, which took the loop's mean
step to 11 ps. ``xtrtol=7`` keeps the analog default, so the loop integrates
the ring exactly as the preset run and the ``dco`` bench do, and the open-loop
segment checks that the ring holds its frequency.

Procedure
---------

1. Presets. The ring, DAC and bias, loaded by the divider and the output
   buffer, start from their operating point with the bias enabled. Band and
   code are set by DC sources that the script alters as the run goes, and
   each point is the frequency of a least-squares line through the output's
   edge times.

   - Band. A six-step binary search at mid-code finds the highest band still
     above 1 GHz, with 10 ns points 5 ns after each band change. These points
     only compare with the target, which a band step clears by about 2 %, so
     the pair of bands that brackets 1 GHz is then checked, and the band of
     the pair whose mid-code frequency lies nearer 1 GHz is kept.
   - Slope. Codes 96 and 160 in that band give the code gain and a first
     estimate of the code for 1 GHz. The first of them waits for the band
     bits that the move cleared, 3 ns for each unit of the largest one and at
     least 12 ns, because a cleared bit's plates let go through a single weak
     holder (about 20 ns for bit 5 at tt).
   - Local table. The table needs the codes from 2 below to 0.25 above the
     crossing of 1 GHz, each measured over 20 ns. The model's gain is taken
     over the code below the held one, and the loop holds up to 0.72 code
     below the crossing, because the ring runs faster in the loop deck than in
     the preset run. The first point is the top of that span about the
     estimate, 30 ns after the jump from code 160. Every point then moves the
     expected crossing, to the table's own once two neighbouring codes
     straddle 1 GHz, or else to the point nearest 1 GHz extended at the code
     gain, and the next code is the needed one nearest the last. With a good
     estimate the table is walked downwards, so that the lower codes, which
     set the model's gain, are furthest from the jump's tail through the bias
     line. A move of one or two codes waits 5 ns, about four code-step delays, and a
     longer one 30 ns. Up
     to four codes more than the estimate's span may be spent, and the preset
     code is the crossing rounded.
   - Code step. A 16-code step up from the last table code gives the
     equivalent delay of a code change, the phase that the ring loses against
     an instant step over the change of frequency, for the model.
2. Start. The whole loop starts from its operating point under reset, with
   the bias off, as the logic leaves it, and one ring node held low. A burst
   of seven reference edges 0.5 ns apart releases the reset and writes
   ``BAND_PRESET``, ``CODE_PRESET``, ``WAKE_CYCLES`` and ``CTRL`` (enable,
   ratio 10, preset, first rung 4), and then leaves the address at
   ``STATUS``. The 100 MHz reference follows from 10 ns. ``WAKE_CYCLES`` is
   56, the fewest cycles that put the first decision 0.55 us after the enable
   (``BIAS_SETTLED`` in the script), the time in which the bias line's fast
   start is sized to come within 0.25 code of its settled value. An
   operating point with the bias already on would need the logic's outputs
   forced during the reset, which no ideal source may do, and holding the
   bias nodes through the burst alone did not help: the enable circuit shuts
   the multiplier within the burst, and the ring was still 1 % slow 150 ns
   after the enable.
3. Open-loop segment. While the logic waits for the bias, the code is fixed.
   The script stops three reference cycles before the first decision and
   measures the settling time from ``bias_en`` (the output frequency in 10 ns
   windows within 0.1 % of the last window), and the wander at a fixed code:
   the rms scatter of the frequency in the last four 30 ns windows about a
   straight line, in codes of the measured code gain. The line takes out what
   is left of the bias start. The windows span whole reference periods,
   because the ring's period carries a small pattern at the reference and
   divider rate that 25 ns windows alias into up to 0.12 code of scatter at
   ff_cold. Each window's frequency is a least-squares fit to its edge times.
   The output's edges scatter by about 0.75 ps rms at ff_cold, and a count
   over the two end edges of each window read that as 0.019 to 0.101 code for
   twelve placements 10 ns apart, where fits read 0.015 to 0.057 code. The run
   stops with an error above 0.1 code.
4. Start phase. The divided edge at the first decision is extrapolated from
   the last eight divided edges, and the reference is moved in two halves,
   each inside a low phase of both the old and the new waveform, so that the
   divided edge leads the reference by 50 ps at the first decision.
5. Ladder and lock. The run resumes until ``locked`` rises, or for at most the
   ladder's rung 4 and one failed window gone up to rung 3 and back, plus the
   128-cycle lock window.
6. Phase step. The reference is delayed by 100 ps on the 33rd edge after the
   flag rises, so that exactly 32 held cycles come before the step. The run
   then pauses every 5 ns and ends half a period after the edge whose error has recovered
   half the step, or 64 cycles after the step if it never does.

``locked`` is 1 when the logic's lock flag rose and never fell to the end of
the run, at least 32 reference cycles follow its rise before the step, each
of them has exactly one divided edge within half a period and a phase error
within 100 ps, ``lead`` takes both values among them, and every cycle after
the step still has exactly one divided edge. The phase error is measured at
the detector's inputs, as the reference edge time minus the nearest divided
edge time, so a positive error means the divided edge is early. The analog
power is the mean power of the ``vdda`` supply from the flag's rise to the
end.

The step's half-recovery time is the number of reference cycles from the
first delayed edge until the error has come back by half the step from its
mean over the 16 cycles before it. The noiseless time-domain model of
``model/loop_model.py``, bit-exact with the logic's filter and ladder, is
started from the same preset code, the measured start error and the rung the
logic starts at, with its centre where the local table crosses 1 GHz. Its
oscillator settles a code change with the delay measured in the preset run
plus 0.1 ns for the bridge and the logic's output resistance. It is stepped at the same cycle,
and ``step_error_pct`` is the difference of the two half-recovery times over
the model's. We use the largest step that the comparison allows, because the
bang-bang limit cycle's phase at the step moves the half-recovery time by up
to two cycles.

The model's code gain is the local gain over the one code below the mean code
that the transistor loop held in the 32 cycles before the step, because the
recovery from a delayed reference moves the code down by less than a code.
Single-code steps of the DAC run from 0.31 to 0.65 MHz about a mean slope of
0.42 to 0.44 MHz over codes 96 to 160, most where the binary LSBs carry, and
the whole loop holds up to half a code away from where the preset run puts
1 GHz. The mean slope, used at first, left the model 25 to 27 % off at ss_hot
and ff_cold.

Transistor time
---------------

The bench is held to 3.6 us of transistor time a corner, the preset run and
the loop run together, so that the three corners run side by side inside a
CI run. It prints ``transistor_time_us`` and ``wall_time_s``. At tt the time
went as below in run ``loop_nb_tt`` (``signoff sim signoff/pll.toml loop
--corner tt`` on commit c0b84f4, with kit buffers on the logic's lines, 8 ns
between neighbouring table codes and a step followed 2 cycles past its half
recovery). The CI run under Results gives each corner's total.

.. list-table::
   :header-rows: 1

   * - Segment
     - us
   * - Preset run: ring start and band search (6 points)
     - 0.100
   * - Preset run: codes 96 and 160
     - 0.044
   * - Preset run: local table (5 codes)
     - 0.162
   * - Preset run: 16-code step
     - 0.050
   * - Loop run: reset burst and bias wait to the first decision
     - 0.560
   * - Rung 4 and the lock window (64 and 128 cycles)
     - 1.921
   * - 32 held cycles
     - 0.331
   * - Phase step until half recovered and 4.5 cycles more
     - 0.324
   * - Total
     - 3.493

The earlier bench took 4.22 us. Its preset run took 0.70 us, mostly in 30 ns
band waits and 30 ns table windows; its bias wait was the reset value of 64
cycles, and it followed the step for 64 cycles. The searches are now short
points whose errors the pair check absorbs, the table windows are 20 ns fits
instead of 30 ns edge counts, the bias wait is planned for the filtered bias
line, and the step ends on its own measurement.

The budget is the typical case, and the run length is the worst case. If
rung 4's first window fails, the ladder goes up to rung 3 and back, which
adds 1.28 us, and a step that never recovers half runs 64 cycles. The run is
never cut short for the budget, because a ladder that needs that time must
still reach lock or fail on its own. A corner that needs both takes about
5.1 us, which the bench's 90-minute limit covers at the 11 to 14 minutes a
microsecond seen with three corners side by side in CI.

Following a run
---------------

The bench writes ``progress.log`` in its run folder, which is
``OUT/spec/loop/CORNER`` for ``signoff sim signoff/pll.toml loop --corner
CORNER --out OUT``, so ``build/loop/spec/loop/tt`` for ``make loop``. A line
is written about every 0.1 us of simulated time, and at each event (the
open-loop figures, the lock flag, the step, the end). Each line gives the
wall time since the bench started, the run (``presets`` or ``loop``), the
simulated time within that run, and what it is doing: the band and code just
measured in the preset run, and in the loop run the sequencer's state, the
lock and calibration flags and the hop count from ``STATUS``, with the DAC
code. signoff keeps the bench's own output in ``command.log`` in the same
folder and shows nothing until the bench ends, so ``make loop`` prints the
progress log as it grows, and ``tail -f`` on it does the same from another
shell.

::

     2983 s  loop     2.478 us  locked rose
     3108 s  loop     2.578 us  TRACK, locked 1, cal_fail 0, hops 0, code 126

After the register burst the address stays at ``STATUS``, and the script
reads the read port's digital nodes with ``eprint`` whenever the transient
pauses. The pauses are counts of time points (``stop after``), which set no
breakpoint, so the transient takes exactly the steps that it takes without
them. ``tests/test_session.py`` checks that bit for bit on a small deck. The
read port drives nothing analog, so reading it leaves the loop as it was.

At tt the main job took 27 minutes (1600 s for 3.52 us) in the clean-clone CI
run of commit f4e7f19, beside the other benches, and 15 minutes (925 s for
3.43 us) in the run of 6ab9025, before the tracking bank and with a lighter
load beside it. Earlier CI runs took 45 to
60 minutes a corner, beside a model bench of twice today's CPU.

Results
-------

The figures below come from the ``loop`` bench at each corner in the
clean-clone CI run of commit f4e7f19 (``signoff run signoff/pll.toml``), on the
schematic with the extracted detector, the ring with its tracking bank and the
logic driving the tracking word at its middle, with the three corners side by
side on an 8-core machine. The
loop is noiseless, so its phase error is the bang-bang dither and not random
jitter.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Preset band, code
     - 9, 121
     - 2, 99
     - 23, 119
   * - Settling after enable (ns), wander (code rms)
     - 220, 0.012
     - 300, 0.006
     - 170, 0.021
   * - Start error (ps)
     - 49.4
     - 49.7
     - 52.7
   * - ``locked``, lock after first decision (us)
     - 1, 1.920
     - 1, 1.920
     - 1, 1.920
   * - Peak error while held (ps)
     - 8.00
     - 6.92
     - 7.61
   * - Analog power (mW)
     - 7.834
     - 6.794
     - 9.089
   * - Half-recovery, transistors and model (cycles)
     - 35, 31
     - 32, 28
     - 31, 30
   * - ``step_error_pct``
     - 12.9
     - 14.3
     - 3.3
   * - Transistor time (us), wall time (min)
     - 3.521, 27
     - 3.538, 26
     - 3.458, 31

In the run of 6ab9025, before the tracking bank, the presets were band 14,
code 124 at tt, 6, 95 at ss_hot and 29, 130 at ff_cold, and the step errors
14.8, 5.9 and 8.6 %, in 15, 15 and 19 minutes.

Every corner passed rung 4's first window and locked 64 + 128 cycles after
the first decision. In the CI run of commit caaa1ae the phase step ended half
a period after the edge that had recovered half of it, and the verdict, which
drops the last half period so that every edge has its code sample, found no
recovery at tt and ff_cold. The step now ends a period and a half after that
edge (commit e229e2c), with a test that ends a run there, and every corner
gave its step figure in the run above.

Without the kit buffers the ff_cold wander read 0.082 code against 0.025
before. The four 30 ns windows read 0.008 to 0.083 code over twelve
placements 10 ns apart in this run and 0.009 to 0.079 with the buffers, so
the ring held its frequency as before and the single placement landed high
(see the failure notes).

Runs ``loop_nb_tt``, ``loop_nb_ss_hot`` and ``loop_nb_ff_cold`` of commit
c0b84f4, with kit ``buf_2`` cells on the logic's lines, gave the same preset
bands and codes, lock 1.920 us after the first decision at every corner,
held peaks of 10.64, 5.85 and 7.41 ps, analog power of 7.798, 6.762 and
9.042 mW and ``step_error_pct`` of 9.7, 11.1 and 2.9, in 3.493, 3.579 and
3.523 us of transistor time and 52, 46 and 64 minutes.

With the earlier bias line (2 kohm and 4.1 pF) the same bench at tt (run
``loop_tt2``, commit e5f7f63) locked in 1.920 us with a 9.70 ps peak, 7.379
mW and half-recoveries of 33 and 31 cycles (6.5 %), in 3.539 us. At ss_hot
that line was still settling through the wander windows after 56 cycles,
and the check stopped the run at 0.317 code, so the wait is sized for the
quiet line's fast start and not for the earlier line.

With the ring's unary tracking bank and the logic driving the tracking word
(held at its middle) through its 1 kohm outputs, the bench ran one corner at
a time beside other work on the machine (``signoff sim signoff/pll.toml loop
--corner``). Runs ``fin_loop_tt`` and ``fin_loop_ff_cold`` are of commit
f267552, with a co-simulated library built before the word's hold was written
out as an else branch, which changes no output. Run ``fin_loop_ss_hot`` is of
commit 4b25473 with the library rebuilt. All three are noiseless schematic
runs with the extracted detector.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Preset band, code
     - 9, 121
     - 2, 99
     - 23, 119
   * - Code gain (MHz), code delay (ns)
     - 0.4713, 0.879
     - 0.5082, 1.701
     - 0.4700, 0.935
   * - Settling after enable (ns), wander (code rms)
     - 220, 0.012
     - 300, 0.006
     - 170, 0.021
   * - Start error (ps)
     - 49.4
     - 49.7
     - 52.7
   * - ``locked``, lock after first decision (us)
     - 1, 1.92
     - 1, 1.92
     - 1, 1.92
   * - Peak, mean error while held (ps)
     - 8.0, 5.1
     - 6.92, 2.18
     - 7.61, 2.87
   * - Analog power (mW)
     - 7.834
     - 6.794
     - 9.089
   * - Half-recovery, transistors and model (cycles)
     - 35, 31
     - 32, 28
     - 31, 30
   * - ``step_error_pct``
     - 12.9
     - 14.3
     - 3.3
   * - Transistor time (us)
     - 3.521
     - 3.538
     - 3.458
   * - Wall time, CPU time (s)
     - 909, 908
     - 952, 952
     - 1232, 1232

``lock_typical``, ``lock_corners``, ``analog_power`` and ``model_agreement``
were met at every corner. The ff_cold run took 1232 s, about 356 s a
simulated microsecond, against 1115 s and 319 s in the CI run of commit
6ab9025. The two runs shared the machine with different work, so not all of
that difference is the tracking bank's.

The lock transients below are drawn by ``model.plots`` from the loop runs of
the CI run of commit f4e7f19 (schematic with the extracted detector,
noiseless).

.. image:: figures/lock_transient_tt.png

.. image:: figures/lock_transient_ss_hot.png

.. image:: figures/lock_transient_ff_cold.png
