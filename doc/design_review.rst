Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults they could
show. A second reading of the plan and the specification added cases 13 to 16.
The first transistor loop, which did not lock, was reviewed in the same way
and gave cases 17 to 26. The landing of the whole controller, the model and
the transistor loop at every corner gave cases 27 to 40. The landings of the
quiet bias line, the drawn detector and the hop lag, a trial of the stock flow
on the controller, a trial of two hitless banks and a review of the tracking
bank gave cases 41 to 58, and a review of the alignment on the transistor
divider gave case 59. Cases found in our own runs are kept in a second
table. The tables keep each failing case, its severity, the fix taken (or
the reason for none) and the run or test that covers it. "Not built yet"
marks a test that belongs to a part of the design that does not exist yet; each such part has a
row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The acquisition gear (32 and 256 times tracking) puts the PI zero at
       4 MHz and limit-cycles with 110 to 400 ps peaks. At the shift to
       tracking the integral word is up to 4 codes off, and the phase runs out
       by 1 to 6 ns, with slips at most shift instants.
     - Breaks the ramp rows, risks cold start and lock
     - A ladder of five stable gears, integral multiplier at most twice the
       proportional one, 64 cycles each, with the integral word loaded with
       the rung's mean at each step down. Hops enter at a lower rung.
     - Ladder sequence and mean loading in ``tests/test_rtl.py`` and
       ``tests/test_loop_model.py``. Model gear-shift sweep: not built yet.
   * - 2
     - Up to two cycles of latency were allowed. One cycle is already D = 2
       in the thesis's stability limit, and D = 3 gives 39.5 deg at 5 MHz.
     - Breaks phase margin
     - Exactly one cycle of latency. The model uses D = 2 plus the settling
       of ``vring``.
     - Latency test in ``tests/test_rtl.py``, the two-sample test in
       ``tests/test_loop_model.py``, and ``latency_cycles`` of the ``model``
       bench from the detector's measured decision time. The planted fault
       ``bbpd_retime_edge`` swaps the retiming edge and must fail
       ``phase_margin_typical``.
   * - 3
     - With gains as plain shifts one shift moves the bandwidth 2 to 3 times,
       and a fixed setting spreads 1.7 to 4.4 MHz over temperature.
     - Risks both bandwidth rows and phase margin
     - Gains are a 3-bit mantissa and a shift, and the DAC's fine range is a
       fixed share of the ring current. Scaling by the learnt band step was
       dropped (case 15).
     - Gain encoding in ``tests/test_rtl.py``. Model bandwidth at three
       temperatures per corner: not built yet.
   * - 4
     - At 40 % overlap a target near mid-code is out of reach of both
       neighbours, and the frequency loop resolves the band step only to
       36 codes.
     - Breaks the ramp rows at the first hop
     - 60 % overlap target. The step is measured with the detector loop,
       averaging the tracking word over 128 cycles in both bands.
     - ``band_step_sweep`` of the logic bench: with the step measured on one
       tracking unit (case 54) the learnt step is within 0.44 code of the
       table's unit step at 1/3, 0.4 and 0.6 overlap and every position
       (logic bench on commit 397bcce). With a neighbouring band instead the
       case missed at 1/3 and 0.4 overlap with the target at mid-code.
   * - 5
     - The re-centring error had no budget. Band steps differ by 3 to 5 %,
       MIM mismatch at the major carry is about 6 codes, and a band switch
       ahead of ``vring`` settling adds 48 ps a ns.
     - Breaks the ramp rows
     - A 4-code budget, the next step predicted with s/(1 + s), band and code
       on one edge with ``vring`` settled in 0.3 ns, MIM units of at least
       2 x 2 um. A thermometer bank was not taken because the specification
       names a binary bank.
     - ``dco`` bench prints the largest and smallest band step. Model sweep of
       the re-centring error: not built yet.
   * - 6
     - ``HOP_MARGIN`` had no bound, so a legal value made the bands
       ping-pong.
     - Risks the ramp rows
     - Reset value 16, clamped to (255 - step - 24) / 2, hop checks held off
       until the ladder ends.
     - ``hop_margin_third`` of the logic bench (``HOP_MARGIN`` = 64 with a
       one-third-overlap table) and the clamp test in
       ``tests/test_sequencer.py``.
   * - 7
     - In lock the divided edge sits near the reference edge, where the edge
       count was sampled, so the slip test fired every other cycle.
     - Risks lock and cold start
     - The synchroniser's first flop is clocked on the falling edge of
       ``ref_clk``.
     - Falling-edge flop and a +-300 ps jittered edge in ``tests/test_rtl.py``,
       and ``edge_sweep_keeps_count`` of the logic bench. Icarus flops are
       ideal, so no case models a synchroniser that resolves at random.
   * - 8
     - The noiseless transistor loop recovers from a phase step at a slew
       rate set by the step, while the linear model halves any step in 2 to
       3 cycles, so they cannot agree within 20 %.
     - Breaks ``model_agreement``
     - Compare with the noiseless, bit-exact time-domain model started from
       the same presets, on a 30 to 100 ps step.
     - ``step_error_pct`` of the ``loop`` bench at every corner.
   * - 9
     - A 5-bit bank spans at most 2.1 to 1 in capacitance, while the ring's
       spread at a fixed code over the oscillator rows' conditions is 2.0 to
       2.9 to 1.
     - Risks the three oscillator rows
     - A 6-bit bank, sized from the spread measured at the extreme
       conditions.
     - ``dco`` bench at the four extreme conditions, recorded in the
       oscillator notes (Extreme conditions before the bank was fixed).
   * - 10
     - The ``loop`` bench would repeat block measurements before a long
       transistor run and exceed the default 30-minute limit.
     - Risks CI by time-out
     - ``loop`` measures only the presets, and its ``minutes`` is set with a
       reason.
     - ``loop`` bench wall time at each corner, in the closed-loop notes.
   * - 11
     - The noise shaper's error is 0.29 code rms and raises the detector's rms
       error by about 20 %.
     - Minor
     - Budgeted at 1.4 ps and carried inside the model's loop.
     - Model case with ring noise off: not built yet.
   * - 12
     - The cold-start budget counted neither the gear hand-over nor the two
       retries.
     - Risks ``cold_start``
     - Re-budgeted at 18.4 us.
     - ``lock_time_us`` of the ``model`` bench, the worse of a cold start
       with no forced retry and one with two, at every corner.
   * - 13
     - The frequency loop leaves the phase up to 5 ns off, and the ladder
       cannot remove it. In the time-domain model, from 21 starts across a
       reference period with the frequency correct, 13 need over 2000 cycles
       and two never settle.
     - Breaks ``cold_start``
     - Before the ladder, the divided edge is moved by single output periods
       through ``ratio`` until ``lead`` flips. In the model this settles every
       start within 80 cycles. With the step-up rule of case 24 the ladder
       alone now settles all 21 starts, the worst in 254 cycles, so the
       alignment saves about 1.7 us of cold start rather than rescuing it.
     - ``python -m model.review_cases``, and the cold starts replayed against
       the RTL in ``tests/test_sequencer.py``.
   * - 14
     - A band hop with the permitted 4-code error overshoots 100 ps. In the
       model, entering at the third rung gives 161 ps noiseless and 216 ps
       with ring noise; tracking gear alone gives 2.2 ns.
     - Breaks the ramp peak rows
     - Hops enter the ladder at the second rung (43 ps noiseless, 82 ps with
       noise), and a boundary crossed again reuses its learnt step unscaled.
     - ``python -m model.review_cases``, ``drift_hop_at_rung_2`` of the logic
       bench, and the hop replayed against the RTL in
       ``tests/test_sequencer.py``.
   * - 15
     - Scaling both gains by the learnt band step moves the bandwidth with the
       ratio, because a band step in hertz goes with the square of the
       frequency while a DAC code is a fixed share of it. In the model, at the
       budget's noise, 2.74 MHz at ratio 10 becomes 1.94 MHz at ratio 8.
     - Breaks ``bandwidth_low``
     - No band-step scaling of the gains. Without it the bandwidth is the same
       at every ratio.
     - ``python -m model.review_cases``. Model bandwidth over ratios 8, 9 and
       10: not built yet.
   * - 16
     - On an end band the band-step measurement can ask for band 64 or -1.
       A wrapped band jumps to the far end of the bank.
     - Breaks cold start on a fast or slow part
     - ``band`` saturates at 0 and 63. On an end band the step is measured
       towards the inner neighbour.
     - Band saturation in ``tests/test_rtl.py``, and both end bands replayed
       against the RTL in ``tests/test_sequencer.py``.
   * - 17
     - The loop decks ran with ``bypass=1``. At a fixed code the ring's
       frequency wandered by 1.5 MHz rms (4 codes) over 25 ns windows, ten
       times the tracking gear's proportional step, and the loop never locked.
     - Breaks both lock rows and ``model_agreement``
     - No bypass and the default ``reltol`` in every loop deck, with
       ``.options klu``. ``xtrtol=7`` keeps ngspice from tightening the
       time step for the XSPICE devices.
     - ``loop`` bench: wander at a fixed code in its open-loop segment, at
       every corner, stopping the run above 0.1 code.
   * - 18
     - The bench simulated about 6.5 us in three runs of the whole core and
       took 71 minutes at tt.
     - Keeps ``lock_corners`` on the fallback and CI past its aim
     - Presets from one run of ring, DAC and bias, and one transient of the
       whole loop that ngspice runs on a pipe, stopped and altered as it
       goes. The preset start enters the ladder at rung 4.
     - ``loop`` bench prints its transistor time and wall time at every
       corner.
   * - 19
     - After the last step down the integral word sat 3 codes from the
       neutral code, and tracking gear let the phase run out 1.5 ns.
     - Breaks ``lock_typical``
     - A rung steps down only after a balanced window. See cases 22 and 24.
     - Guard tests in ``tests/test_rtl.py`` and ``tests/test_loop_model.py``.
   * - 20
     - The model's oscillator settled a code change in 0.3 ns, the transistor
       ring in about 0.8 ns with a slower tail.
     - Risks ``model_agreement`` and ``phase_margin``
     - The ``loop`` bench measures the equivalent delay of a 16-code step in
       its preset run, and the model takes it.
     - ``code_delay_ns`` and ``step_error_pct`` of the ``loop`` bench.
   * - 21
     - The ring reached 0.1 % of its frequency 0.4 us after the bias enable
       at tt, and was still rising at ss_hot after 0.5 us.
     - Risks lock at the slow corner
     - The loop bench starts from the powered-down core and waits the reset
       value of ``WAKE_CYCLES``, 64 cycles.
     - ``open_loop_settling_ns`` of the ``loop`` bench at every corner.
   * - 22
     - The lead count alone passes a rung that is still slewing through zero,
       and hands over a wrong mean.
     - Breaks both lock rows
     - The window also needs at least four sign changes of ``lead``.
     - Slewing-window test in ``tests/test_rtl.py``.
   * - 23
     - A preset start straight into tracking has no guard, and runs out
       70 ps to 1.2 ns for 1 to 3 codes of error.
     - Breaks both lock rows
     - The first rung of a preset start is 1 to 4; larger values give 4.
     - First-rung test in ``tests/test_rtl.py``.
   * - 24
     - Repeating a failed rung raised ``cal_fail`` on a rung that was still
       converging.
     - Breaks lock and cold start
     - A failed window goes up a rung. ``cal_fail`` rises only after four
       failed windows at rung 1.
     - Step-up and ``cal_fail`` tests in ``tests/test_rtl.py`` and
       ``tests/test_loop_model.py``.
   * - 25
     - Every start, a preset one too, measured the band step before
       ``locked``: 8.3 us of transistor time.
     - Breaks both lock rows by time-out
     - ``STEP_PRESET`` holds the step for a preset start, and ``WAKE_CYCLES``
       sets the wait. A preset start skips the band-step measurement.
     - ``loop`` bench transistor time, and ``preset_start_skips_the_step``
       of the logic bench.
   * - 26
     - Hops entering at rung 3 peak at 130 to 190 ps on a 4-code error.
     - Breaks the ramp peak rows
     - Hops enter at rung 2.
     - ``drift_hop_at_rung_2`` of the logic bench, and the ramp rows of the
       ``model`` bench.
   * - 27
     - The bias put -67.6 dBc/Hz at 1 MHz on the ring at tt (estimate), 30 dB
       above the ring's own devices. Most of it came from the multiplier's
       own devices (``xn1`` 55 %, ``xp1`` and ``xp2`` 27 %), so filtering
       ahead of the output mirror alone would leave about -84 dBc/Hz.
     - Breaks ``phase_margin``, both bandwidth rows and ``jitter``
     - ``pbias`` itself is filtered by a quiet line (case 36) with a fast
       start (case 38), and the sources are isolated from ``vring`` (case
       28).
     - ``phase_noise_bias_1mhz_dbc`` and ``bias_below_ring_db`` of the
       ``model`` bench at every corner, in the clean-clone CI run that the
       README gives.
   * - 28
     - The drains of the base and DAC sources follow ``vring`` and couple
       about 0.19 fF a unit into ``pbias``, so a slow line keeps a slow
       error after every code change (1.6 codes for a full-scale change on a
       2 Mohm, 15 pF line).
     - Blocks the fix of case 27
     - Every source, the base included, feeds ``vring`` through a PMOS
       cascode (3 um a unit, L 0.25 um, gain 30 to 40) on ``pcas``, which
       has a low impedance.
     - ``bias_hop_error`` of the ``bias_line`` bench (a 64-code change up
       and down) at every corner, and the ``dco`` rows at their 18
       conditions, in the clean-clone CI run that the README gives.
   * - 29
     - A loss of lock in the middle of a rung window leaves the filter's
       window sum uncleared, so rung 1 loads up to 51/32 of the word.
     - Breaks the ramp rows where a hop's ladder slips
     - The window sum is cleared on every cycle that does not add to it, in
       the RTL and the bit-exact model.
     - Logic bench of the CI run of commit 62294f3, case
       ``relock_clears_the_rung_sum``: a slip at cycle 50
       of a hop's rung-2 window, and the next step-down loads 162.5 codes
       against a window mean of 162.47 (3.0 codes on the RTL before the
       fix). Replayed in ``tests/test_sequencer.py``.
   * - 30
     - A ratio write while locked leaves the loop on an 11 MHz beat that
       passes every rung window, with ``locked`` and ``cal_fail`` both low.
     - Breaks lock after a legal register write
     - A ``CTRL`` write that changes the ratio while enabled starts cold. A
       rung window that saw a slip fails, a slip in tracking or in the step
       measurement restarts the ladder whether or not ``locked`` is high, and
       a ladder started by a slip that fails four windows at rung 1 returns
       to the band search.
     - Logic bench of the CI run of commit 62294f3, cases
       ``ratio_change_in_lock`` (10 to 9 and 9 to 8, lock
       again after 1694 and 1548 cycles) and ``relock_searches_again`` (ring
       8 % slow at once, band search after 264 cycles, lock 1499 cycles
       later; it missed on the RTL before the fix). Replayed in
       ``tests/test_sequencer.py``.
   * - 31
     - A preset start reloads the band step from ``STEP_PRESET`` and nothing
       reads the learnt step back, so after a relock from presets no hop can
       happen.
     - Breaks the ramp rows after a preset start
     - A read-only ``STEP`` register (address 11) gives the step in use, and
       a preset start with ``STEP_PRESET`` = 0 keeps the step and its
       boundary.
     - Logic bench of the CI run of commit 62294f3, case
       ``preset_relock_keeps_the_step``: ``STEP`` reads 75
       before and after the preset start, and a ramp then hops to bands 13
       and 12 with a 26 ps peak and ``locked`` held.
   * - 32
     - A reference phase step in the middle of a lock window gives two
       unbalanced windows in a row, and ``locked`` falls with no slip.
     - Status only
     - ``locked`` falls on a slip, or at a window end when the last four
       windows together hold fewer than 192 or more than 320 leads.
     - Logic bench of the CI run of commit 62294f3, cases
       ``phase_step_keeps_the_lock`` (100 ps steps at
       window cycles 0, 32, 70, 100 and 127, ``locked`` held; it fell 186
       cycles after the cycle-70 step before the fix) and
       ``stuck_lead_drops_the_lock`` (a true loss drops it in 255 cycles).
   * - 33
     - The linear solve takes the detector gain as sqrt(2/pi)/sigma, which
       assumes a Gaussian error. Where the ring's walk a cycle is several
       times the proportional step the error is nearly Laplacian and the
       true gain is lower.
     - Risks both bandwidth rows and ``phase_margin``
     - The ``model`` bench measures the gain (mean of error times decision
       over mean squared error) in a noisy run of the time-domain model in
       tracking gear at the corner's operating point, and gives margin and
       bandwidth at the measured gain where the two differ by more than
       10 %.
     - ``detector_gain_measured_per_ps`` and the solved gain of the
       ``model`` bench at every corner in the clean-clone CI run that the
       README gives, with tests on Gaussian and Laplacian errors.
   * - 34
     - The impulse sensitivity's fit misfit was 11.8, 23.1 and 51.3 % of its
       rms at tt, ss_hot and ff_cold.
     - Risks the jitter estimate
     - Kicks of 12 fC with alternating sign, shifts fitted on the kicked
       node's own edges, a drift term of fourth degree and 7 harmonics. Half
       and double the charge agree within 1.2 to 7.3 %.
     - ``isf_fit_residue_pct`` of the ``model`` bench at every corner, in
       the clean-clone CI run that the README gives.
   * - 35
     - signoff starts its runs in the order of the rows, and the oscillator
       and detector rows came first, so the loop runs started 23 minutes
       into a CI run of 84 to 109 minutes.
     - Risks every landing by time-out
     - The locked limits list the loop and model rows first, and the
       ``loop`` bench keeps to 3.6 us of transistor time a corner.
     - ``transistor_time_us`` of the ``loop`` bench at every corner, and the
       wall time of the clean-clone CI run, both in the README.
   * - 36
     - A 7 us line is not quiet enough: the multiplier falls only to
       -100.5 dBc/Hz at 1 MHz, and a 2 Mohm resistor's own noise brings the
       total to -94.5.
     - Breaks ``phase_margin``, both bandwidth rows and ``jitter``
     - The line is sized by its noise: 3.7 Mohm of ``res_high_po`` and
       13.1 pF on ``pbias`` at tt (10.2 pF of PMOS gate and the DAC's
       gates), about 50 us.
     - ``phase_noise_bias_1mhz_dbc`` of the ``model`` bench, whose noise
       deck counts the filter resistor, at every corner in the clean-clone
       CI run that the README gives.
   * - 37
     - A cascode gate fed from the multiplier brings its noise back through
       the sources' output conductance (about -103 dBc/Hz).
     - As case 36
     - ``pcas`` comes from a self-cascode replica fed from the quiet line
       through an NMOS mirror of L 4 um, whose flicker noise would otherwise
       set ``pcas``.
     - As case 36: the noise deck holds both ``pbias`` and ``pcas`` for its
       quiet copy, so ``pcas`` is in the bias share.
   * - 38
     - A line large enough for noise and kicks cannot settle inside the
       64-cycle wait, and a switch that opens early injects about 0.6 code.
       Dropping the bias for a relock costs a whole start.
     - Breaks both lock rows and preset starts, risks ``cold_start``
     - During the wait a bypass switch with a half-size dummy shorts the
       resistor, and a ramp charged by one unit of the bias current opens
       it 250 to 480 ns after the enable. The 64-cycle wait is kept. Every
       ``CTRL`` write with enable set starts again with ``bias_en`` held,
       so the bias stays up through a preset start.
     - ``bias_wait_error`` of the ``bias_line`` bench and
       ``open_loop_settling_ns`` of the ``loop`` bench at every corner, in
       the clean-clone CI run that the README gives, and
       ``preset_relock_keeps_the_bias`` of the logic bench.
   * - 39
     - The bank is not binary: with one plate holder size on every bit the
       steps across carries at ff_cold are 1.2 to 1.6 times the bit-0 step,
       so a step learnt at one boundary misses another by up to 25 codes.
     - Breaks the ramp rows, thins ``dco_highest``
     - Not fixed in the product. A bank of identical units with a poly-line
       holder each was built and gave the ramps at ff_cold without a slip,
       but slowed every ring deck by 35 to 50 % and was not taken (see the
       failure notes). The ramp rows stay pending at their third attempt.
       Drift tracking is to move to the unary tracking bank (case 41), and
       the binary bank then hops only as a fallback.
     - ``step_misfit_codes`` of the ``dco`` bench at every condition, from
       runs of bands 30 to 33 about the top carry (5.0 to 24.3 codes in the
       CI run of f4e7f19), and the ramp rows of the ``model`` bench, missed
       at ff_cold in that run and at ss_hot and ff_cold on the ring before
       the tracking bank (runs of commit 3b29d82), pending.
   * - 40
     - The headroom is tightest at ss, 1.71 V and -40 C at the top code,
       where ``vring`` peaks at 1.25 V and leaves under 0.5 V for source,
       cascode and switch.
     - Risks ``dco_highest`` and the top band's overlap
     - The cascodes saturate near 0.1 V, and the replica holds the sources'
       drains at their saturation voltage plus a little. At 1.25 V the base
       sources keep 0.336 V and their cascodes 0.124 V, and the DAC current
       is 0.5 % below that of the DAC without cascodes.
     - ``dco`` rows at their 18 conditions in the clean-clone CI run that
       the README gives, and the DC sweep in the oscillator notes.
   * - 41
     - A hop releases plates whose DC level then moves from ground to where
       their holders leave them (0.95 to 1.0 V over about 40 ns), and the
       ring supplies that charge. Each released unit lags the phase by about
       24 ps at tt, 31 ps at ss_hot and 21 ps at ff_cold, so 14 to 16 costs
       310 ps at tt and 31 to 32 costs 560 ps at ff_cold.
     - Breaks ``ramp_up_peak`` at ss_hot and every ramp row at ff_cold
     - A unary tracking bank whose units rest at one decoupled level, moved
       one unit at a time, beside the binary bank, which is held after the
       band search.
     - ``hop_disturbance`` and ``hop_step_misfit``, own rows of the
       ``track`` bench at every corner at -40 and 125 C, runs of commit
       652b83c (schematic): worst re-centred move 4.75 ps, worst misfit
       1.00 code with the MIM mismatch bound. With the logic moving the
       word, the ramp rows are met at every corner and ratio in the
       ``model`` runs m_ff_cold and m_tt of commit 7e29b86 and m_ss_hot
       of b1119c6, each corner alone on the schematic: at ff_cold the calibrated ramps' word moves
       disturb the phase by -1.1 to +2.9 ps. The binary bank still hops as
       a fallback at an end of the word, and there a carry lags by up to
       384 ps (``tracking-bank``, ``hop-phase``).
   * - 42
     - The ramps at tt start from band 14, code 124 and make no hop either
       way, so the ramp rows met at tt say nothing about drift tracking.
     - Hides a failure of the ramp rows
     - Each ramp also runs from a lock point near each end of the lock
       band's overlap, and those runs are printed.
     - Built. In the ``model`` runs m_ff_cold and m_tt of commit 7e29b86 and m_ss_hot
       of b1119c6, each corner alone on the schematic, the ramps from the
       ends of the overlap move the word at ff_cold and ss_hot. At ff_cold
       four of the twelve run out of units and fall back to a band hop,
       peaking at 250.7 to 5443 ps, two of them with slips; at ss_hot a
       falling 900 MHz ramp peaks at 308.5 ps without a slip. No ramp at tt
       moves the word. These are printed, not judged (``tracking-bank``).
   * - 43
     - A hop's re-centring error, its phase disturbance, the skew between a
       band that acts at once and a code that settles 0.45 to 0.65 ns later,
       and the ring's noise add up, because every decision has the same sign
       for the first cycles after a hop. A 4-code error at rung 2 alone peaks
       at 43 ps without noise and about 80 ps with it at tt.
     - Breaks both ramp peak rows
     - The hop is budgeted as 80 ps of peak error with noise, split into at
       most 2 codes of re-centring error, at most 10 ps of disturbance and no
       skew.
     - Built with the tracking word. Its lines are delayed in the ring by
       about the DAC's own delay, so word and code act together. In the
       ``model`` runs m_ff_cold and m_tt of commit 7e29b86 and m_ss_hot
       of b1119c6, each corner alone on the schematic, the calibrated ramps' word moves at
       ff_cold re-centre within -1.9 to +2.0 codes, disturb the phase by
       -1.1 to +2.9 ps with an estimated skew of -2.0 to +3.8 ps, and every
       ramp row is met (at most 34.7 ps at ff_cold).
   * - 44
     - The hop lag is measured at the corner's own temperature with the code
       held and applied as a fit in units released and grounded. The fit gave
       209 ps for 14 to 16 at tt against 310 ps measured, and the rising
       ramp at ff_cold hops at 57 to 125 C with lags measured at -40 C.
     - The model understates large hops
     - Each hop is measured as the loop meets it, with band and code changed
       on one edge at the temperature where the ramp makes it, and the model
       applies that hop's own disturbance and step.
     - Built. Each word move and each fallback band hop is measured on the
       schematic where a ramp makes it, band or word changed with the code
       in one step, at -40, 27 and 125 C and interpolated, and the model
       applies its own lag and step (``model`` runs m_ff_cold and m_tt of commit 7e29b86 and m_ss_hot
       of b1119c6, each corner alone on the schematic). The
       fit in units released and grounded is no longer run, since the
       binary bank hops only as a fallback. A measured band hop is one
       point of the range that the ring's phase at the hop allows
       (``hop-phase``).
   * - 45
     - Only ratio 10 is ramped, while 800 MHz at ss sits near band 14 at
       125 C and crosses the carry from 15 to 16 that 1000 MHz never meets.
     - Risks the ramp rows at 800 and 900 MHz
     - The ramps run at ratios 8, 9 and 10, and the rows take the worst.
     - Built. In the ``model`` runs m_ff_cold and m_tt of commit 7e29b86 and m_ss_hot
       of b1119c6, each corner alone on the schematic, every calibrated ramp
       at ratios 8, 9 and 10 is met. The worst ratio at ff_cold is 9 both
       ways (31.4 ps rising, 34.7 ps falling).
   * - 46
     - A poly holder sized a bit for equal R C is not binary, because the
       resistor's own capacitance does not scale with its length. The carry
       into bit 2 would miss by about 27 codes (hand estimate).
     - Breaks the re-centring budget
     - Every tracking unit gets its own identical holder, and the
       capacitance that a released unit keeps is bounded.
     - ``hop_step_misfit`` at every corner at -40 and 125 C (track bench
       runs of commit 652b83c): each unit's step lies within 0.80 code of the
       logic's prediction from its neighbour, 1.00 code with a bound for MIM
       mismatch. Over mismatch samples at ss_hot and 125 C the misfit is 3.6
       to 7.8 codes (``hop_step_misfit_mismatch``, not met, in
       ``signoff/pending``). The binary bank is unchanged, and the ``dco``
       bench still prints its misfit about the top carry.
   * - 47
     - The ``model`` bench kept its ring, DAC and bias results in
       ``build/cache/model`` under a hash of what they read, so the
       sign-off run of the detector fault on the phase margin reused the
       clean run's results.
     - A sign-off run judges results that it did not simulate
     - The cache is removed and every run of the bench simulates each deck
       it uses. The bench was cut from 569 to 941 s of CPU a corner to 300 to 448 s
       (loop model notes, Results).
     - The log of every ``model`` run lists each simulator run; runs
       ``sim_model_tt``, ``sim_model_ss_hot``, ``sim_model_ff_cold`` and the
       fault run ``fault_model_tt`` of commit a3eff2d.
   * - 48
     - ``scipy`` and ``control`` were installed but imported nowhere. The
       linear loop's margin, bandwidth, noise transfer functions, root
       finding and integrals were written by hand, while the specification
       asks for the model in NumPy, SciPy, Numba and control.
     - Departs from the specification's model
     - The linear loop is built from discrete-time transfer functions of
       ``control`` (one reference period a sample, latency as z^-D) and takes
       margin, crossover, closed-loop bandwidth and the noise transfer
       functions from them. SciPy finds the detector gain's fixed point and
       the stability limit, and integrates the error variance and the
       jitter. The figures at tt are reproduced on the same inputs (model
       notes).
     - ``tests/test_linear.py``: first-order loops with closed forms for
       margin, crossover, closed-loop bandwidth, noise by source and the
       solved gain, one more cycle of latency, doubled gains, a white
       spectrum's integral, and garbled loops that must fail.
       ``tests/test_requirements.py``: every package that
       ``requirements.txt`` installs is imported.
   * - 49
     - The README gave the figures of a run before the detector was drawn,
       and CI took 74, 68 and 83 minutes on three landings, over the 70
       minutes that the project allows itself.
     - The README misstates the product, and a landing can fail by time
     - README tables from a clean-clone CI run of the landed commit, naming
       the extracted runs; a CI under 70 minutes with the flow and without
       the cache.
     - The README, from the clean-clone CI run of commit 6ab9025, which took
       39 minutes with the flow and without the cache. The README now gives
       the run of f4e7f19, with the tracking bank and the measured hops,
       which took 88 minutes, over the budget again (see the README's
       Set-up).
   * - 50
     - Setup slack was -20.65 ns at slow, -6.08 at typical and -0.08 at fast
       (278 failing endpoints at slow). The worst paths ran from the
       sequencer's state through the 27-bit block sum, the 21-bit difference
       and the product ``step * step[19:12] * 51`` to the learnt step in one
       10 ns cycle.
     - Breaks ``setup_slow`` and ``setup_fast``
     - The block sum, difference and predicted steps are registered, the band
       scaling is a shift and add over 14 cycles, and a hop waits for it. The
       filter and the sequencer take ``lead``, which arrives half a cycle
       before the edge, at the end of their paths or a cycle late. The flow
       maps at the slow corner without the slow three-input cells.
     - ``flow`` bench run of commit 6ab729b (routed, extracted): setup slack
       0.23 ns at slow and 2.64 at fast, hold 0.39 and 0.19, no failing
       endpoint. The model and the logic bench follow the RTL.
   * - 51
     - Synthesis gave 5,122 cells with 392 flip-flops and 5.2 mW at typical
       with 0.1 toggles a cycle on every net, against the plan's 2.0 mW, and
       91 mW with activity propagated from the inputs alone, so the figure
       rested on the activity.
     - Risks the power goal. The activity decides ``logic_power``
     - The activity of a locked loop: the model's cold start to lock and
       2000 locked cycles replayed on the routed netlist, its VCD read into
       OpenROAD. The registers that change only on rare events have gated
       clocks.
     - ``flow`` bench run of commit 6ab729b: 4.88 mW at typical over the
       locked cycles, with 22,159 of 22,708 pins from the VCD (estimate).
   * - 52
     - One resting level on the binary bank, every unit with its own poly
       holder to a level Vr and set plates switched to Vr, keeps the carries
       within 1.1 to 2.6 codes of binary, but 31 to 32 still moves the phase
       by -332, -218 and -156 ps at ss_hot, tt and ff_cold, because the
       switches conduct late when grounding and early when releasing. It also
       costs 4.9 times the CPU of a ring deck.
     - This way cannot meet 10 ps on a carry
     - Drift tracking moves a unary tracking bank one unit at a time.
     - ``hop_disturbance`` (track bench runs of commit 652b83c): 1.59 to
       4.75 ps at the three corners and both temperature ends.
   * - 53
     - A unit the size of bit 0 moves the phase by +16 to +24 ps when
       released with its holder to ``vring``, but by +2.7 to +6.0 ps released
       and -2.7 to -8.6 ps grounded with its holder and switch to Vr.
     - A tracking unit in today's style misses 10 ps
     - Tracking units with their own linear holder to Vr and their switch to
       Vr, Vr from a follower on ``vring``, and a poly delay on each line so
       that a unit acts with its code.
     - ``hop_disturbance`` (track bench runs of commit 652b83c): -4.8 to
       +3.3 ps over every move with the code re-centred, ``vr`` moving by
       1.4 mV at most.
   * - 54
     - A step measurement that moves the tracking word one unit and enters
       rung 2 with no step known runs out past a slip (38.7 ns at ss_hot at
       rung 2), so a cold start at ss_hot would end in ``cal_fail``.
     - Breaks the cold start and the lock rows at ss_hot
     - After the unit move the frequency loop and the alignment run again,
       then rung 2.
     - Built in the RTL and the model. Logic bench ``band_step_sweep`` (commit
       397bcce): cold starts locked in 1567 to 1743 cycles with the learnt
       step within 0.44 code. In the model on the synthetic bank, 60 cold
       starts (seeds 1 to 10 at -40, 27 and 125 C) locked in at most 1779
       cycles, and at most 1851 with two forced retries. On the corners'
       measured tables (``model`` runs m_ff_cold and m_tt of commit 7e29b86
       and m_ss_hot of b1119c6) ``cold_start`` is 17.76, 17.67 and 18.38 us
       at ff_cold, tt and ss_hot.
   * - 55
     - Identical units do not give identical steps. The next unit's share is
       smaller by s/(1 + s), about 1.4 codes on a 60-code unit, and MIM
       mismatch adds 2.1 codes at 3 sigma, 3.5 codes in all against the
       2-code budget.
     - Breaks the hop budget at ss_hot
     - The reused step is scaled by s/(1 + s) per unit with a shift-add, each
       crossed unit's own step is kept, and the unit is sized to about 30
       codes at the slowest corner's lock band.
     - Built in the RTL and the model, with the distance from the learnt unit
       multiplied in by shift and add. Logic bench ``unequal_unit_steps``
       (commit 397bcce): a unit 14 % small was first crossed 6.2 codes off
       and later set again 1.71 codes off with its own step.
   * - 56
     - At the largest legal ``HOP_MARGIN`` the ramp at ff_cold needs a sixth
       hop one way, past a six-unit word, and a fallback hop of the binary
       bank releases up to 7 units and then teaches the tracker a wrong step.
     - Breaks the ramp rows at a legal register value
     - The word covers the clamp plus the measurement's unit, or the margin
       is clamped lower for it, and no step is learnt from a fallback hop.
     - Built in the RTL and the model: at an end of the word the fallback
       re-centres by twice the end unit's step, the margin is clamped with
       twice the step there, and nothing is learnt. Logic bench
       ``word_ends_fall_back`` (commit 397bcce) at both ends. The word's
       size is unchanged (``tracking-bank``).
   * - 57
     - After a reset the tracking word returns to its middle, while ``BAND``
       and ``CODE`` were read with it one or more units away, so a preset
       relock starts 30 to 60 codes off and fails up to rung 1.
     - Breaks the preset start
     - ``TRACK_PRESET`` is loaded by a preset start, beside a ``TRACK``
       read-back.
     - Built in the RTL and the model. Logic bench
       ``preset_restores_the_word`` (commit 397bcce): relock 209 cycles after
       a preset start from the values read back before a reset.
   * - 58
     - 36 poly holders of the trial's style would slow a ring deck about 1.7
       times and the whole core about 1.5 times, which takes the ff_cold loop
       run to about 90 minutes.
     - Breaks the CI budget and risks ``lock_corners`` by time-out
     - A ring deck and 0.5 us of the whole core are timed with the units, Vr
       and their drivers before the design is fixed.
     - Timed at tt against the ring without the bank, one deck at a time
       on one core, with the cells of commit 2d0708a: the ring deck 39.7 s
       against 33.8 s of CPU (1.17 times), 0.5 us of the core 119.0 s
       against 114.6 s (1.04 times). With the tracking bank the ``loop``
       runs took 27, 26 and 31 minutes (tt, ss_hot, ff_cold) in the CI run
       of f4e7f19, beside a heavier load than the 15, 15 and 19 minutes of
       the run of 6ab9025.
   * - 59
     - Alignment moves changed ``ratio`` at the reference's phase for 10 ns,
       so the cells read them mixed or twice at N = 9 and 10.
     - Breaks ``cold_start``
     - The step is taken on ``div_clk`` for exactly one divided period.
     - ``divider_moves`` bench

Cases from our own runs
-----------------------

These cases were found in our own runs while the loop and the model were
repaired, and are kept apart from the review's numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The open plate of a cleared band bit floated. Its voltage, and the
       frequency by up to 2 permil, depended on the band history, so a
       preset measured after a search did not hold for a loop started from
       its operating point, and every band change left a tail of hundreds of
       ns.
     - Risks both lock rows and the hop transient
     - A weak lvt PMOS holds each open plate at ``vring``.
     - ``dco`` bench rows, and the preset check and ``start_error_ps`` of the
       ``loop`` bench.
   * - R2
     - The bias generator's ``pbias`` filter had its corner near 19 MHz, and
       the ring takes all of its current from ``pbias``. By ``.noise`` the
       bias put about -67 dBc/Hz at 1 MHz on the output (estimate), 30 dB
       above the ring's own devices, and the linear model found no
       consistent detector gain.
     - Breaks phase margin, bandwidth and jitter
     - A first quiet line (2 Mohm and 15 pF) held the ring off its presets
       and was taken out (see the failure notes). The fix is that of cases
       27, 28 and 36 to 38.
     - As case 27.
   * - R3
     - At a tracking proportional step of 0.375 code the loop is set by its
       own dither, at 6.1 to 7.3 MHz and 45 to 48.5 degrees.
     - Breaks phase margin and the upper bandwidth row
     - The tracking proportional gain is halved to 0.1875 code, and rungs 1
       to 4 multiply both gains by 32, 16, 8 and 4, so acquisition keeps its
       gains.
     - ``phase_margin`` and ``bandwidth`` rows of the ``model`` bench, gain
       tests in ``tests/test_rtl.py`` and ``tests/test_loop_model.py``.
   * - R4
     - At the halved tracking gain the lead count of a 128-cycle lock window
       leaves 48 to 80 now and then with no slip, and ``locked`` fell for
       one window on the ramps at ss_hot.
     - Risks holding lock through drift
     - ``locked`` falls on a slip or on the lead balance of the last four
       windows (case 32).
     - Lock tests in ``tests/test_rtl.py`` and ``tests/test_sequencer.py``,
       and the ramps of the ``model`` bench.
   * - R5
     - A band hop on transistors delays the ring's phase, by 425 ps at the
       carry from band 31 to 32 at ff, -40 C and 1.89 V, because released
       plates take nanoseconds to reach ``vring``. The model's hop is
       instant, so the ramp rows leave it out.
     - Breaks the ramp rows in silicon (202 ps with the unit bank's delay
       in the time-domain model at ff_cold)
     - Not fixed. The model bench must measure the delay and apply it at a
       hop, and the bank needs a smaller delay.
     - The ``model`` bench measures each hop that its ramps make, as the
       loop meets it, and applies its lag (case 44). The tracking bank of
       case 41 is not built yet.
   * - R6
     - The bandwidth rows are judged on f_PLL, the proportional path's unity
       gain of equation 3.16 of the thesis, which the plan's budgets and
       gains use. On the same inputs at tt the closed loop peaks by 1.9 dB
       near 2 MHz and falls 3 dB below its DC gain only at 7.65 MHz, which
       on a -3 dB reading of "tracking bandwidth" is over 5 MHz.
     - Changes the reading of the bandwidth rows, not the loop
     - Not changed. The rows keep the method's own definition, and the
       ``model`` bench prints the -3 dB figure beside it as
       ``closed_loop_bandwidth_mhz`` so that a reader can judge both. The
       datasheet gives both.
     - ``tests/test_linear.py`` (closed forms of both figures on a
       first-order loop) and the ``model`` bench log at each corner.
   * - R7
     - The detector's offset comes from imbalance between its two sides, and
       the latch outputs' loads are where a layout adds it. The first
       extraction put 6.56 and 6.63 fF of wiring on ``sn`` and ``rn``, where
       the schematic had estimated 1 fF each, and 20 fF on the internal clock,
       and the extracted mean offset at tt moved to +5.0 ps.
     - Risks ``detector_offset`` and ``detector_offset_3sigma``
     - The latch and its output chains are mirrored about one axis, the input
       pair interdigitated, and the clock driver trimmed to 28 and 14 um for
       the extracted netlist. Every bench and the loop simulate the extracted
       detector.
     - ``signoff run signoff/bbpd.toml`` in the clean-clone CI run of commit
       6ab9025 (SIGNOFF PASS: DRC clean, LVS matched, -4.79 to +11.65 ps over
       30 samples at three corners, extracted), and the ``bbpd`` rows and the
       ``loop`` bench of ``signoff/pll.toml`` in the same run (-6.22 to
       +10.35 ps, extracted).
