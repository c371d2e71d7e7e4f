Closed loop
===========

The ``loop`` bench is ``model/loop.py``, a command bench that builds its own
ngspice decks from the corner's models (``$SIGNOFF_HEADER``) and the cells'
schematics (``$SIGNOFF_NETLIST``). The whole loop is ``pll_core`` (reference
buffer, bias, DAC, ring, divider, detector, output buffer into 1 pF, and the
kit ``buf_2`` cells that carry the logic's outputs), closed through the
controller RTL co-simulated with ``d_cosim`` and Verilator. Every block is
transistors at every corner. The reference is a 100 MHz pulse with 50 ps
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
   code are set by DC sources that the script alters as the run goes. A
   six-step binary search at mid-code finds the highest band still above
   1 GHz. In that band and the next, codes 96 and 160 give the code gain, and
   the band whose code for 1 GHz lies nearer mid-code is kept. The preset is
   checked once and corrected if it is a code or more off. Each point is
   measured over 10 ns, after 30 ns for a band change or 12 ns for a code
   change. A 16-code step then gives the equivalent delay of a code change,
   the phase that the ring loses against an instant step over the change of
   frequency, for the model. Last, the five codes from three below to one
   above the preset are measured over 30 ns each, for the DAC's local gain.
2. Start. The whole loop starts from its operating point under reset, with
   the bias off, as the logic leaves it, and one ring node held low. A burst
   of seven reference edges 0.5 ns apart releases the reset and writes
   ``BAND_PRESET``, ``CODE_PRESET``, ``WAKE_CYCLES`` = 64 and ``CTRL`` (enable,
   ratio 10, preset, first rung 4). The 100 MHz reference follows from 10 ns.
   An operating point with the bias already on would need the logic's
   outputs forced during the reset, which no ideal source may do, and holding
   the bias nodes through the burst alone did not help: the enable circuit
   shuts the multiplier within the burst, and the ring was still 1 % slow
   150 ns after the enable.
3. Open-loop segment. While the logic waits for the bias, the code is fixed.
   The script stops three reference cycles before the first decision and
   measures the settling time from ``bias_en`` (the output frequency in 10 ns
   windows within 0.1 % of the last window), and the wander at a fixed code:
   the rms scatter of the frequency in the last four 30 ns windows about a
   straight line, in codes of the measured code gain. The line takes out what
   is left of the bias start. The windows span whole reference periods,
   because the ring's period carries a small pattern at the reference and
   divider rate that 25 ns windows alias into up to 0.12 code of scatter at
   ff_cold, against 0.02 code in 30 ns windows. The run stops with an error
   above 0.1 code.
4. Start phase. The divided edge at the first decision is extrapolated from
   the last eight divided edges, and the reference is moved in two halves,
   each inside a low phase of both the old and the new waveform, so that the
   divided edge leads the reference by 50 ps at the first decision.
5. Ladder and lock. The run resumes until ``locked`` rises, or for at most the
   ladder's rung 4 and one failed window gone up to rung 3 and back, plus the
   128-cycle lock window.
6. Phase step. 32 cycles after the flag rises, the reference is delayed by
   100 ps, and the run ends 64 cycles after the step.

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
plus 0.1 ns for the bridge and kit buffer. It is stepped at the same cycle,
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

Results
-------

These figures come from the CI run of ``signoff run signoff/pll.toml`` on
commit 4ab6114, on the schematic, with the three corners side by side on an 8-core machine. The
loop is noiseless, so its phase error is the bang-bang dither and not random
jitter.

.. list-table::
   :header-rows: 1

   * - Corner
     - Preset band, code
     - Code gain (MHz), code delay (ns)
     - Settling after enable (ns), wander (code rms)
     - Start error (ps)
     - Lock after first decision (us)
     - Peak, mean error while held (ps)
     - Analog power (mW)
     - Held code, local gain (MHz)
     - Half-recovery, transistors and model (cycles)
     - Wall time (s)
   * - tt
     - 14, 126
     - 0.4287, 0.873
     - 330, 0.042
     - 49.1
     - 1.92
     - 8.9, 4.2
     - 7.38
     - 125.78, 0.392
     - 32, 33
     - 3104
   * - ss_hot
     - 6, 104
     - 0.4226, 1.017
     - 430, 0.042
     - 51.7
     - 1.92
     - 6.2, 2.7
     - 6.43
     - 103.84, 0.514
     - 29, 28
     - 2768
   * - ff_cold
     - 29, 127
     - 0.4419, 0.745
     - 260, 0.029
     - 48.0
     - 1.92
     - 7.2, 3.4
     - 8.51
     - 126.88, 0.377
     - 36, 36
     - 3518

Every corner passed rung 4's first window and locked after 64 + 128 cycles.
Each run simulated 4.22 to 4.24 us of transistor time, of which about 0.65
us is the preset run of ring, DAC and bias alone. That is 0.6 us over the
plan's 3.6 us: the bias wait is 64 cycles and not 16, because the loop starts
with the bias off (see the failure notes), the local gain adds 0.2 us, and the
phase step is followed for 64 cycles rather than 40, because at the tracking
gain of 0.1875 code the half-recovery takes 29 to 36 cycles.
``step_error_pct`` is 3.0, 3.6 and 0.0 % at tt, ss_hot and ff_cold. At the
earlier tracking gain of 0.375 code it was 7.4, 9.5 and 11.1 %, and with the
code gain averaged over codes 96 to 160 (the first attempt) 0.0, 26.9 and
25.0 %.

In scratch runs of the same bench before the start error was cut from 100 to
50 ps, rung 4's first window failed at tt and ss_hot, the ladder went up to
rung 3 and back, and lock came 3.2 us after the first decision with 4.6 us of
transistor time.

.. image:: figures/lock_transient_tt.png

.. image:: figures/lock_transient_ss_hot.png

.. image:: figures/lock_transient_ff_cold.png
