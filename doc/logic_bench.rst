Logic bench
===========

The ``logic`` bench runs the controller RTL (top ``pll_ctrl``, every file in
``rtl/``) in Icarus under cocotb, with the loop closed through a behavioural
model of the ring, DAC, divider and detector. It prints one line for each case
and then two figures, ``failures`` (cases that missed) and ``reset_unknowns``
(output bits unknown in reset or after its release). The command is
``.venv/bin/python -m model.logic_bench``. It works in ``$SIGNOFF_DIR`` when
that is set, else in ``build/logic``. Logic simulation has no process corner,
so the bench has ``no_corners`` and its rows are judged at tt.

The bench exits non-zero and prints no figure when Icarus or cocotb cannot run,
when the results file is missing or garbled, or when a case stops without a
verdict. A case that runs to its end and finds a fault is a miss and counts in
``failures``.

Analog model
------------

The model runs one reference cycle at a time at picosecond resolution
(timescale 1 ps). On each rising edge of ``ref_clk`` it reads ``band``,
``code``, ``track`` and ``bias_en``. The new code reaches the ring after a pure
delay of 0.3 ns, which is the settling of ``vring``. The ring's frequency comes
from the oscillator table at the band, code, tracking word and temperature of
that edge, and the word acts with the code. No edges are made while
``bias_en`` is low.

The divider counts N = 8 + ``ratio`` output periods for each divided period,
and the divided clock is high for half its period. Each period takes N from
``ratio`` as the logic drives it 1 ps after the period's rising edge, because
the logic changes the program just after a divided rising edge and the cells
read it late in the same period (see Controller logic, Cold start). The
period that starts on the edge where ``step`` registers is therefore the one
that takes N + 1 or N - 1. The model makes the edges of the coming reference
cycle with the last N read, and when a reading differs it makes every edge
not yet driven again from that rising edge. The first period after
``bias_en`` rises takes ``ratio`` at that reference edge.

A case can also step the ring's frequency by a factor, or make the divider
drop whole output periods, which moves every divided edge not yet made
later by that many periods. Dropping 10 at N = 10 slips the edge count by
one with no phase error.

The detector samples the level of the divided clock at the reference edge
moved by its offset, so ``lead`` is 1 when the divided edge comes first. As in
the ``bbpd`` cell, the decision is retimed on the falling edge of ``ref_clk``,
and the logic takes it on the next rising edge. Jitter, where a case uses it,
moves each divided edge by a seeded Gaussian amount and does not accumulate.

The register port is driven as a CPU would drive it. Address, data and
``reg_we`` change on the falling edge and are taken on the next rising edge.
Between writes the port reads ``STATUS``, so every cycle records the sequencer
state and the hop count.

We use two kinds of band table, both at a fine range of 10 % and a drift of
-1e-4 a degree:

- A binary bank like the ring at tt (band 0 fastest, about 74 codes a band step
  near band 14, 400 to 1700 MHz over the bank), with tracking units of about
  35 codes, half a bit-0 band step.
- A geometric bank whose adjacent bands overlap by a fixed share of the fine
  range, with units of about 30 codes, for the step-measurement and
  hop-margin cases.

Each unit adds a fixed period to the ring's, as in the unit table of the
oscillator model, so a unit's step in codes grows by about 1 % a unit along
the word. Each table is scaled so that the chosen band and code run at
exactly 1 GHz, the target at ratio 10, with the chosen tracking word (the
middle one unless the case says otherwise). The rung of a window is read from the code, because a
sign change of ``lead`` moves the code by twice the proportional step times
the rung's multiplier.

Cases
-----

Every case has a fixed seed and a limit in reference cycles. The expected
values are those of Sampling-clock PLL: architecture (Operation) and of
Controller logic (Registers, Operation).

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Case
     - Set-up
     - Expected
   * - ``cold_start_locks``
     - Enable without preset, target at code 150 of band 14
     - ``bias_en`` one cycle after the write, code at 128 through the bias wait
       and search (64 + 6 x 72 cycles), ``locked`` within 2000 cycles, then
       held 1000 cycles with no band change, the mean code within 1 code of
       the band's centre and the mean phase error within 15 ps
   * - ``calibration_fails``
     - Enable without preset, every band at least 5 % short of the target
     - ``cal_fail`` after the bias wait and search, in band 0 with the code
       railed (at least 250), ``locked`` never high, the sequencer then waiting
       in ``IDLE``
   * - ``align_move_is_one_period``
     - Cold starts without preset at ratio 10 and at ratio 8, where every
       move is later, target at code 150 of band 14
     - Each toggle of ``align_move`` gives exactly one divided period of
       N + 1 (later) or N - 1 (earlier), the second that starts after its
       reference edge, and no other period leaves N. The moves include one
       with the divided edge within 1 ns of the reference edge and one within
       1.5 ns of the falling edge, and both starts lock (Design review, case
       13)
   * - ``band_step_sweep``
     - Cold starts with hop enable at 1/3, 40 % and 60 % overlap, the target at
       three or five codes across band 32. After lock, ``HOP_MARGIN`` 8 codes
       inside the centre's nearer rail and a temperature ramp drive a hop back
       over the measured unit
     - ``locked``, one unit move with the band held from the measurement on,
       ``STEP`` within 2 codes of the table's unit step, and a re-centring at
       the hop back (the unit's own step) within 2 codes of it (Design review,
       cases 4 and 54)
   * - ``hop_margin_third``
     - Preset start at 1/3 overlap, ``HOP_MARGIN`` = 255, ``STEP_PRESET`` = the
       table's unit step (31), centre 12 codes below the clamped hop point, then
       a rising ramp
     - No hop until the centre is within 3 codes of 255 - (255 - step - 24) / 2,
       one hop that releases unit 7 with the band held, no other move within
       2000 cycles, hop count 1 (Design review, case 6)
   * - ``drift_hop_at_rung_2``
     - Preset start in band 14 at code 232, ``HOP_MARGIN`` = 16, then a rising
       ramp
     - One hop that releases unit 7 with the band held, hop count 0 before and
       1 after, the ladder entered at rung 2, re-centring within 4 codes of the
       new word's centre, and, with the temperature held from the hop on, lock
       again within 1000 cycles (Design review, cases 14 and 26)
   * - ``edge_sweep_keeps_count``
     - Preset start, 5 ps rms edge jitter, detector offset swept from -300 to
       +300 ps in 10 ps steps of 96 cycles each
     - ``locked`` never falls once high, and the divided edge follows the
       offset within 15 ps (Design review, case 7)
   * - ``slewing_window_steps_up``
     - Preset start at rung 4 with the divided edge 300 ps early
     - The first window must be slewing (8 to 24 leads, fewer than 4 sign
       changes), the next window runs at rung 3, and the loop locks later
       (Design review, cases 19 and 22)
   * - ``off_balance_rung_steps_up``
     - Preset start at rung 4 with ``lead`` held at 1
     - Integral multipliers of 4, 8, 16 and then 32 in four windows at rung 1,
       ``cal_fail`` exactly at the end of the seventh window and not before,
       then ``bias_en`` low and the sequencer in ``IDLE`` (Design review, case
       24)
   * - ``first_rung_5_is_rung_4``
     - Preset starts with the first-rung field at 4, 5 and 7
     - Rung 4 in every start, never tracking (Design review, case 23)
   * - ``preset_start_skips_the_step``
     - Preset start with ``WAKE_CYCLES`` = 16 and ``STEP_PRESET`` = 60
     - ``WAKE`` for 16 cycles, ``LADDER`` after, code held through the wait, no
       band change, ``locked`` exactly 16 + 193 cycles after the enabling edge
       and held, ``STEP_PRESET`` read back (Design review, case 25)
   * - ``preset_relock_keeps_the_bias``
     - Cold start as in ``cold_start_locks``, 128 cycles in lock, ``BAND``,
       ``CODE`` and ``TRACK`` read back into the presets, ``WAKE_CYCLES`` = 16,
       then ``CTRL`` written with preset while the loop is enabled
     - ``bias_en`` never low after the first enable, ``locked`` low from the
       edge after the write, ``WAKE`` for 16 cycles with the band and code at
       the presets, ``LADDER`` after, no band change, ``locked`` again within
       528 cycles and held (Design review, case 38)
   * - ``relock_clears_the_rung_sum``
     - As ``drift_hop_at_rung_2`` at 0.002 code a cycle, then 10 output
       periods dropped so that the count slips at cycle 50 of the hop's rung 2
       window
     - ``locked`` high at the hop, the slip in the window's averaged half, the
       relock's first window at rung 1 stepping down to rung 2 with the
       integral word within 2 codes of the mean code of its last 32 cycles,
       and ``locked`` again (Design review, case 29)
   * - ``ratio_change_in_lock``
     - Cold start as in ``cold_start_locks``, then ``CTRL`` written in lock
       with ratio 9 and preset set, and later with ratio 8 and preset clear
     - ``locked`` low after each write, a band search, then ``locked`` or
       ``cal_fail`` within 2000 cycles of the write. Once locked, the ratio
       output at the new value and, over 512 cycles, ``locked`` held and the
       mean code within 1 code of the band's centre at the new target (Design
       review, case 30)
   * - ``relock_searches_again``
     - Cold start as in ``cold_start_locks``, then the ring 8 % slower at
       once in lock, beyond the band's reach
     - ``locked`` low within 16 cycles, a band search within 4 x 64 + 16
       cycles, no ``cal_fail``, ``locked`` again within 2000 cycles of the
       search, then held 512 cycles with the mean code within 1 code of the
       new band's centre (Design review, case 30)
   * - ``preset_relock_keeps_the_step``
     - Cold start with hop enable, ``STEP`` read, then a preset start while
       enabled from the read-back band, code and word with ``STEP_PRESET`` = 0
       and ``HOP_MARGIN`` = 64, then a ramp of 0.002 code a cycle towards code
       255
     - ``STEP`` the same after the preset start and not 0, hops that release
       two units with the band held, hop count 2, phase error under half an output period
       (500 ps, so no slip) and ``locked`` held through the ramp (Design
       review, case 31)
   * - ``phase_step_keeps_the_lock``
     - Preset start with 5 ps rms edge jitter, then 100 ps steps of the
       detector offset, alternately up and down, whose first decision falls
       at cycles 0, 32, 70, 100 and 127 of a lock window, 512 cycles apart
     - ``locked`` held throughout (Design review, case 32)
   * - ``stuck_lead_drops_the_lock``
     - Preset start, then ``lead`` held at 1 in lock
     - ``locked`` low within two lock windows and never high again over 2000
       cycles, as a true loss of lock must be
   * - ``word_hop_each_way``
     - Preset start at code 150 of band 14 with the unit step and
       ``HOP_MARGIN`` = 255 (clamped to about 98), a rising ramp to a hop, then
       a falling one to a hop back. The ramp stops at each hop
     - The first hop releases unit 7 and the second sets it again, the band
       held, re-centring within 4 codes at the first and 2 at the second (the
       step learnt on the unit), ``locked`` within 512 cycles of each, hop count
       2 and the word-end bit low (Design review, case 52)
   * - ``word_ends_fall_back``
     - Preset starts with ``TRACK_PRESET`` = 16 and 0, ``HOP_MARGIN`` = 255
       and the end unit's step, the centre 12 codes inside the clamped margin,
       then a ramp towards that end's rail
     - The word-end bit high, one hop to band + 1 (16 units) or band - 1 (0
       units) with the word held, a re-centring within 2 codes of twice the
       step, and ``STEP`` unchanged afterwards (Design review, case 56)
   * - ``preset_restores_the_word``
     - Cold start with hop enable, ``BAND``, ``CODE``, ``STEP`` and ``TRACK``
       read back, a reset, a preset start from those values with
       ``HOP_MARGIN`` = 255, then a rising ramp
     - ``locked`` within 16 + 512 cycles of the start with the band and word
       read back, one hop that releases a unit, re-centring within 4 codes, no
       ``cal_fail`` (Design review, case 57)
   * - ``unequal_unit_steps``
     - As ``word_hop_each_way`` with unit 6 14 % small, ramps that release
       units 7 and 6 and then set them again
     - Re-centring within 2 codes at both hops that set a unit again, each by
       its own learnt step, ``locked`` within 512 cycles of every hop and no
       ``cal_fail`` (Design review, case 55)

The temperature ramps move the centre code by 0.004 code a cycle, about 300
times the 5 C/ms ramp of the specification, so that a hop comes within a few
thousand cycles. The tracking gear's integral path follows up to 0.012 code a
cycle. Cases that need ``locked`` held on a ramp use 0.002 code a cycle,
which leaves about 53 leads in a lock window, since 0.004 leaves about 42.

Reset test
----------

The same simulation first asserts reset with ``lead``, ``reg_addr``,
``reg_wdata`` and ``reg_we`` at X, clocks the design four cycles in reset,
releases it and runs 64 more cycles with the inputs still at X. Every output
bit is checked before any clock, in reset, and on both edges of each cycle
after the release. ``reset_unknowns`` counts the output bits that were X or Z
at any of these 130 checks, and the bench lists each one with the first check
that saw it.

Results
-------

These figures come from the ``logic`` bench in the clean-clone CI run of
commit c7b11cd (Icarus around the behavioural model), which took 856 s of
wall time beside the other benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - ``failures``
     - 0
     - 0
   * - ``reset_unknowns``
     - 0
     - 0

All 22 cases pass. In ``align_move_is_one_period`` the start at ratio 10
made 10 moves, five earlier in the first alignment and five later in the
one after the unit move, and the start at ratio 8 made 9, all later. Each
move gave exactly one period of N + 1 or N - 1. The moves were issued with
the divided edge 172 to 4996 ps from the reference edge, the nearest at 172
ps at ratio 8 and 817 ps at ratio 10.

The figures of the cases on the word were:

- ``band_step_sweep``: the learnt step within 0.44 code of the table's unit
  step at every table and position, including mid-code at 1/3 and 0.4
  overlap, where the band move of the earlier design learnt none, and the
  hop back within 1.69 code of it (0.72 to 1.69 at 1/3 and 0.4 overlap, 0.75
  to 1.57 at 0.6), with the cold starts locked in 1579 to 1755 cycles,
- ``hop_margin_third``: a unit step of 31 codes clamps the margin to 100,
  and the hop came with the centre at 156.1 against 155,
- ``drift_hop_at_rung_2``: re-centring error -1.78 codes,
- ``word_hop_each_way``: -0.88 codes at the release and 1.05 at the set,
- ``word_ends_fall_back``: re-centrings of 67.1 and -73.4 codes against twice
  the end unit's step, which missed the band step by -6.1 codes at 16 units
  and 2.2 at 0, and the loop locked again after both,
- ``preset_restores_the_word``: relock 209 cycles after the preset start at
  9 units, and the hop after it within -0.88 code,
- ``unequal_unit_steps``: unit steps of 32.9, 29.0 and 34.5 codes for units 5
  to 7, the release of unit 6 (predicted from unit 7) 6.2 codes off, and the
  sets of units 6 and 7 again 1.71 and 1.52 codes off with their own steps.

The other cases gave:

- ``relock_clears_the_rung_sum``: slip at cycle 50 of the hop's rung 2
  window, and the relock's first step-down loaded 205.0 codes against a
  window mean of 203.16,
- ``ratio_change_in_lock``: locked 1719 cycles after the write at ratio 9 and
  1641 at ratio 8, both with the mean code on the centre of the band and word,
- ``relock_searches_again``: band search 264 cycles after the 8 % step,
  locked 1524 cycles later in band 10 (from 13),
- ``preset_relock_keeps_the_step``: ``STEP`` read 34 before and after the
  preset start, hops to 8 and 7 units with a peak phase error of 29 ps,
- ``phase_step_keeps_the_lock``: the flag held at all five window phases,
- ``stuck_lead_drops_the_lock``: the flag fell 255 cycles after ``lead``
  stuck, and ``cal_fail`` rose 1663 cycles after it,
- ``preset_relock_keeps_the_bias``: locked again 209 cycles after the write.

The edge sweep held the divided edge within 3.1 ps of where the offset put
it. The slewing window read 14 leads and 1 sign change and was refused. The
off-balance rung showed integral multipliers of 4, 8, 18, 37, 33, 33 and 33.

The re-centring errors are read from the code and ``lead`` of the two cycles
after a hop, which is within about a code of the integral word, so a
constant -0.88 code appears wherever the step was exact. None of the cases on
the word found a fault in the logic.

Before this, on commit e99852c (out folder ``build/ctrl_logic_final``, 232 s),
the bench ran 17 cases with the step measured across a band of the binary
bank, and ``band_step_sweep`` missed with the target at mid-code in the
tables of 1/3 and 0.4 overlap, because neither neighbour band held the target.

The six cases from ``relock_clears_the_rung_sum`` on were also run, by the
same cocotb runner outside ``signoff``, against the RTL of commit 4536f88,
before the changes that they cover. Four missed there:

- ``relock_clears_the_rung_sum`` loaded 3.0 codes against a window mean of
  162.5, the wrapped 51/32 of the word left by the stale sum, and did not lock
  again,
- ``relock_searches_again`` never left tracking in band 14 after the step,
  with ``locked`` and ``cal_fail`` low,
- ``phase_step_keeps_the_lock`` lost the flag 186 cycles after the step at
  cycle 70,
- ``preset_relock_keeps_the_step`` read 0 from address 11, which had no
  register.

``ratio_change_in_lock`` and ``stuck_lead_drops_the_lock`` passed there as
well, because a ``CTRL`` write with a new ratio already started cold and a
held ``lead`` already dropped the flag.

On commit e9ad09b, and with the RTL of its parent, ``band_step_sweep`` missed
at every position, with re-centrings of 0.1 to 0.7 code against steps of 98 to 166
codes. Icarus kept the predicted
step computed before the step was learnt, because the prediction was a
function of module registers in a continuous assignment that was evaluated
again only when the band changed.

Against the committed RTL before the controller was finished (commit
f9d1437), the bench gave five misses, all in the parts then not built.

Planted faults
--------------

The listed fault, ``tests/faults/lock_flag_reset.patch``, drops the locked
flag from the lock detector's reset branch. It was refreshed for the
four-window lock detector and drops the same line. Applied to a copy of the
tree at commit bb8523e, whose lock detector differs from the final one only
in a comment, it gave ``reset_unknowns`` = 1 (``locked`` unknown in reset
before any clock) against 0 without it, and the 17 cases gave the same
verdicts as the clean tree. It is the ``[[fault]]`` on the ``logic_reset``
row.

The patch ``tests/faults/logic_sync_edge.patch`` moves the first flop of the
divided-edge synchroniser to the rising edge of ``ref_clk``. Applied to a copy
of the tree at commit f9d1437, it raised ``failures`` from 5 to 8. The edge
sweep lost lock at a -10 ps offset, the slewing-window case never locked, and
the preset start never locked. Without the patch, the same copy passed all
three. It is not a ``[[fault]]``, because the ``logic_bench`` row fails
without it (``signoff/pending``).
