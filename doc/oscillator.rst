Oscillator
==========

The oscillator is a three-stage inverter ring between ``vring`` and ``vssa``.
The DAC sources its whole current into ``vring``, so the ring is starved only
through its supply. Each ring node carries a 6-bit binary bank of 2 x 2 um
``cap_mim_m3_1`` units (9.2 fF each) behind NMOS switches, a unary tracking
bank of 16 units of 1.5 x 1.5 um (see Tracking bank), and about 30 fF of
estimated wire load. A set band bit switches its capacitors in, so band 0 is
the fastest and band 63 the slowest. A level restorer (100 fF coupling
capacitor into an inverter self-biased through 95 kohm of ``res_high_po``)
gives a full-swing ``dco_clk``.

Every DAC source is the same PMOS unit (W 1 um, L 1 um): a base of 430 units,
15 thermometer units of 4, and binary LSBs of 1/4, 1/2, 1 and 2 units. Each
source, the base included, feeds ``vring`` through a PMOS cascode on
``pcas``, and an unused unit is steered to ``vssa`` rather than turned off,
which keeps its gate charge out of ``pbias``. The fine range is therefore a
fixed share of the ring current, 10.1 to 12.7 % of the frequency at every
condition.

``bias_gen`` is a K = 4 beta multiplier whose source resistance is
``res_high_po`` in series with a triode NMOS. The NMOS part rises with
temperature and cancels the multiplier's own rise, so the top frequency at tt
and 1.71 V moves only from 1561 to 1532 MHz between -40 and 125 C. An output
mirror copies 18 times the branch current into a diode of 91 units, which
sets the DAC's unit current through a quiet line of 3.7 Mohm and 13.1 pF to
``pbias``.

Bias line and DAC
-----------------

The ring's current is a copy of the bias about 90 times over, so the noise of
``pbias`` moves the whole ring current at once. The line is sized by its
noise, with the resistor's own noise counted:

- 3.7 Mohm of ``res_high_po_0p35`` (l 3700 um) and 10.2 pF of PMOS gate,
  which with the DAC's gates make 13.1 pF on ``pbias`` at tt (12.2 to
  13.8 pF over the corners), a time constant of about 50 us.
- ``pcas`` comes from a self-cascode replica of one source and its cascode,
  fed by a 12-unit copy of the quiet line through a large NMOS mirror (L 4 um)
  whose flicker noise would otherwise dominate ``pcas``. The replica's triode
  device holds the sources' drains at their saturation voltage plus a little,
  so the cascodes get the rest of the headroom at every corner.
- The cascodes are 3 um wide a unit at L 0.25 um. They saturate near 0.1 V
  and have a gain of 30 to 40, where L 0.15 um gave under 8. A code change
  moves ``vring`` by a few mV, and through the sources' gate-drain
  capacitance that move reached ``pbias``. The cascode cuts it at the
  sources' drains about 30 times, so a 64-code hop leaves about 0.02 code on
  the line.

A line this slow must be started. During the bias wait a bypass switch
(NMOS, W 2 um) shorts the resistor, and the line charges through the output
diode, which is made strong (about 220 uA at tt) for that reason. A ramp
charged by one unit of the bias current opens the bypass, so it opens later
where the line settles slower. The switch and its half-size dummy sit in a
p-well of their own tied to the diode's node, in deep n-well. With their
junctions on the substrate they leaked 46 pA out of ``pbias`` at ss and 125 C,
which held the line 2.6 codes low. The dummy's width (1.07 um) cancels the
switch's charge to within 0.05 code at all three corners. It is the
critical dimension of the block, because a 0.2 um error costs about 0.4 code.

The output mirror is taken from ``pgate`` through an NMOS pair of its own.
Mirrored from ``ngate``, the larger output mirror loaded the multiplier and
slowed its settling to a 35 ns time constant.

The figures below come from ``signoff sim signoff/pll.toml bias_line`` and
``model`` at each corner, on the schematic. The ``bias_line`` bench runs
the bias and DAC alone into a diode-connected PMOS that stands in for the
ring's supply. The noise figures are estimates from ``.noise`` and the ring's
impulse sensitivity.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Bypass opens after the enable (ns)
     - 345
     - 474
     - 254
   * - Error from 0.55 us after the enable to the end of the wait (codes)
     - 0.010
     - 0.014
     - 0.024
   * - Error for 1 us from the end of the 64-cycle wait (codes)
     - 0.010
     - 0.014
     - 0.024
   * - Error 2 us after a 64-code hop, worse of up and down (codes)
     - 0.017
     - 0.022
     - 0.025
   * - DAC current a code (uA)
     - 0.603
     - 0.497
     - 0.734
   * - Bias and DAC power less the ring's current, code 128 (mW)
     - 0.75
     - 0.59
     - 0.97
   * - Bias share of the ring's phase noise at 1 MHz (dBc/Hz, estimate)
     - -107.1
     - -106.6
     - -107.2
   * - Ring's own devices at 1 MHz (dBc/Hz, estimate)
     - -98.6
     - -96.1
     - -98.4
   * - DAC gain at the lock point (MHz a code), code delay (ns)
     - 0.4382, 0.646
     - 0.4461, 0.608
     - 0.4548, 0.408
   * - Phase margin (deg), bandwidth (MHz), jitter (ps, estimate)
     - 54.2, 3.61, 2.81
     - 55.2, 2.95, 3.53
     - 53.8, 3.91, 2.70

Headroom is tightest at ss, 1.71 V and -40 C at band 0 and code 255, where
``vring`` averages 1.22 V and peaks at 1.25 V. A DC sweep of ``vring`` on
``bias_gen`` and ``dco_dac`` alone at that condition (schematic) gave, at
1.25 V, 0.336 V across the base sources and 0.124 V across their cascode,
and 0.321 V and 0.055 V on the top thermometer line, whose steering switch
drops about 80 mV. A unit gives 98.5 % of its current at 0.336 V against
0.5 V. The DAC current at 1.25 V is 99.9 % of that at 1.0 V and 0.5 % under
the uncascoded DAC's, after the output diode was cut from 93 to 91 units to
restore the current at tt.

With the bias line quiet, the model bench gives a phase margin, bandwidth and
jitter at every corner, as the table shows. The DAC's own devices, at -102 to
-105 dBc/Hz at 1 MHz, are now the larger share after the ring's.

Band coverage
-------------

The ``dco`` bench measures every band at fine codes 0 and 255 in four
transients of 32 segments, and ``model.dco_figures`` measures each segment from
the written waveform. These are schematic figures. The specification's limits
are a lowest frequency of at most 800 MHz, a highest of at least 1000 MHz, and
an overlap of at least a third of the fine range.

The bench runs the whole sweep twice, with the tracking word clear and with
it set, and prints the rows' figures for both. The table gives the runs of
``signoff sim signoff/pll.toml dco`` at all three corners and their six
temperature and supply conditions, on the schematic with the tracking bank
of commit 2d0708a.

.. list-table::
   :header-rows: 1

   * - Corner, word
     - f_low (MHz)
     - f_high (MHz)
     - Least overlap
     - Band step (codes)
     - Fine range (%)
   * - tt, clear
     - 365 to 395
     - 1509 to 1621
     - 0.619 to 0.652
     - 12.4 to 97.8
     - 10.96 to 13.59
   * - tt, set
     - 355 to 382
     - 1198 to 1259
     - 0.684 to 0.715
     - 13.1 to 82.0
     - 10.71 to 12.96
   * - ss_hot, clear
     - 265 to 296
     - 1297 to 1388
     - 0.578 to 0.600
     - 14.1 to 107.9
     - 11.06 to 13.82
   * - ss_hot, set
     - 258 to 287
     - 1021 to 1093
     - 0.632 to 0.687
     - 12.1 to 94.6
     - 11.02 to 13.79
   * - ff_cold, clear
     - 510 to 553
     - 1727 to 2004
     - 0.665 to 0.692
     - 9.6 to 87.2
     - 10.87 to 13.20
   * - ff_cold, set
     - 497 to 536
     - 1433 to 1627
     - 0.707 to 0.740
     - 9.1 to 76.4
     - 10.39 to 12.24

Every ``dco`` row is met at both ends of the word and all 18 conditions. The
set units cost the top band 16 to 25 %. The thinnest case is the
top band at ss with the word set: 1021 MHz at -40 C and 1.89 V, 1022 MHz at
125 C and 1.71 V, 2 % above the 1000 MHz limit. It is lower at 1.89 V than
at 1.71 V (1093 MHz at -40 C), against the trend of the clear word. The
likely cause is the switch, whose source sits at ``vr`` with its body at
``vssa``. Its overdrive at ss is small, so a set unit loads its node more
fully at the higher supply and the higher temperature. The unit's step at
ss_hot (about 20 codes at -40 C against 29 to 36 at 125 C) points the same
way. We did not confirm this with an operating point. The least overlap, 0.578, is at ss, 125 C and
1.71 V with the word clear.

Before the tracking bank, in the runs with the cascoded DAC and the quiet
bias line, the top frequency at ss, -40 C and 1.71 V was 1315 MHz and the
least overlap 0.581.

Note that an extracted ring can run at 0.45 to 0.8 of its schematic, so the
2 % margin on the top frequency at ss with the word set will not survive
extraction. Restoring it needs more ring current or fewer set units.

Band step misfit
----------------

Drift tracking re-centres a hop by the last step learnt, scaled by s/(1 + s)
for each band further along the bank, and the plan allows 4 codes of error.
The ``dco`` bench therefore also runs bands 30 to 33, about the carry into
the top bit, each from its own operating point at code 0, and prints
``step_misfit_codes``: the largest difference between a step there and the
step that the logic predicts from its neighbour. The sweep itself reads a
single step only to a few codes. In the ``dco`` runs above (word clear) the
steps either side of the carry were 27 to 36 codes and the carry step 39 to
53 codes, so the misfit was 5.0 to 24.3 codes. Drift tracking is to hop on
the tracking word (see Tracking bank), and then this misfit matters only
for a fallback hop of the binary bank.

.. list-table::
   :header-rows: 1

   * - Corner
     - Steps 30 to 31 and 32 to 33 (codes)
     - Step 31 to 32 (codes), -40 / 27 / 125 C
     - Misfit (codes)
   * - tt
     - 30.4 to 31.9
     - 39.3 / 46.0 to 46.3 / 52.7 to 53.1
     - 8.0 to 22.3
   * - ss_hot
     - 33.7 to 36.1
     - 40.0 to 40.2 / 46.4 to 46.5 / 51.7 to 52.9
     - 5.0 to 18.4
   * - ff_cold
     - 27.0 to 28.5
     - 39.7 to 40.1 / 45.5 to 45.7 / 51.4 to 51.6
     - 12.3 to 24.3

The carry step grows with temperature at every corner. The misfit is the
bank's and not the bench's: a bank built of identical units, each with its
own holder, read 0.33 code at ss, -40 C and 1.71 V in the same bench on a
development branch, but was not taken into the product (see the failure
notes).

Tracking bank
-------------

Drift tracking does not touch the binary bank. Beside it each ring node
carries 16 identical tracking units, and line ``t<k>`` sets unit k on all
three nodes. The band search leaves the word at its middle (units 0 to 7
set), and each hop of drift tracking then moves it by one unit with the code
re-centred on the same edge.

Every plate of the tracking bank rests at one level, ``vr``. A clear unit's
plate is held there by its own poly line and a set unit's plate by its
switch, whose source is ``vr`` and not ``vssa``. A move therefore changes no
plate's DC level, and the ring supplies no charge to settle one. This is
what removes the phase kick of a band hop (see the failure notes, "Hop phase
delay").

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Unit capacitor, one a node
     - ``cap_mim_m3_1``, 1.5 x 1.5 um (about 5.4 fF)
     - A step of 29 to 36 codes at ss_hot and 125 C, about half a bit-0 band
   * - Holder
     - ``res_high_po_0p35``, l 40 um (46 kohm)
     - Linear, so a clear plate keeps its level over the whole swing. A
       longer line adds more of its own capacitance than it isolates
   * - Switch
     - ``nfet_01v8``, W 0.42 um, L 0.15 um
     - Minimum, because its junction is part of a clear unit's load
   * - Line delay, one a line
     - ``res_high_po_0p35``, l 80 um (90 kohm) into the three gates
     - Delays the unit by about the DAC's own delay (see below)

``vr`` comes from ``vring`` through an LVT NMOS follower (W 10 um, L 0.5 um)
loaded by 60 um of ``res_high_po_0p35`` (about 8 uA), so it sits about
0.55 V below ``vring``, near the middle of the ring's swing, at every corner.
The follower has its own p-well in deep n-well, tied to ``vr``. A PMOS
capacitor of about 4 pF (24 x W 10 um, L 2 um, gate on ``vr``) takes the
plates' ring-frequency current. No ideal source stands in the IP.

The first build of the bank drove the switches straight from the lines. A
set unit then acted about 0.6 ns before the code that re-centres it reached
the ring, and in a scratch run at ss_hot a move disturbed the phase by
9.4 ps. Each line now reaches its switches through the 90 kohm line above,
which with their gates delays the unit about 1.2 ns at ss and 125 C, as long
as the DAC takes to move the ring by a code change.

Moves of the word
~~~~~~~~~~~~~~~~~

The ``track`` bench (``model.track``) runs the ring, DAC, bias, divider and
output buffer in one transient a corner and temperature, with every line
driven through 1 kohm as the logic drives it. It searches the band as the
logic does (word at its middle), finds the lock code for 1 GHz, and then
moves the word through every unit. The first move sets unit 8 with the code
held, which gives a rough step. The same unit is then moved again with the
code re-centred by that step, and the step read from what is left is the one
that the logic learns. Every later move re-centres the code by the logic's
step for its unit, predicted from the unit before it and scaled by s/(1 + s)
as the logic scales it. Units 9 to 15 are set in turn, and then units 7 to 0
are cleared from the middle. A move's step is the code change plus the
frequency left over, in codes of the DAC gain measured at the lock point,
and its disturbance is the phase of the settled edges against an instant
change, with the divider's pattern taken out of both fitted lines.

The table gives the runs of ``signoff sim signoff/pll.toml track`` at each
corner on the schematic, of commit 652b83c. Steps and disturbances are the
ranges over the moves of each kind, and the bench prints every move.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Lock band, code
     - Step setting units 8 to 15 (codes)
     - Step clearing units 7 to 0 (codes)
     - Disturbance setting (ps)
     - Disturbance clearing (ps)
     - Worst misfit, nominal + mismatch (codes)
     - ``vr`` moved (mV)
   * - tt, -40 C
     - 8, 89
     - 21.0 to 23.2
     - 23.6 to 26.3
     - -0.5 to +1.6
     - -1.1 to +0.5
     - 0.80 + 0.20 = 1.00
     - 0.3 to 1.4
   * - tt, 125 C
     - 8, 101
     - 22.3 to 24.6
     - 24.8 to 27.6
     - +1.2 to +2.4
     - -2.0 to -0.9
     - 0.33 + 0.21 = 0.54
     - 0.7 to 1.3
   * - ss_hot, -40 C
     - 2, 84
     - 19.6 to 20.3
     - 19.8 to 21.7
     - -1.0 to +0.8
     - -2.1 to +0.6
     - 0.66 + 0.17 = 0.81
     - 0.6 to 1.4
   * - ss_hot, 125 C
     - 2, 103
     - 29.2 to 31.8
     - 32.4 to 35.8
     - -1.8 to -0.2
     - -4.8 to -3.8
     - 0.36 + 0.27 = 0.61
     - 0.9 to 1.4
   * - ff_cold, -40 C
     - 23, 119
     - 12.0 to 12.7
     - 13.1 to 14.3
     - -0.9 to +1.4
     - -0.6 to +1.7
     - 0.55 + 0.11 = 0.66
     - 0.3 to 1.0
   * - ff_cold, 125 C
     - 19, 121
     - 13.7 to 14.8
     - 14.7 to 16.1
     - +2.5 to +3.3
     - -0.9 to +0.3
     - 0.49 + 0.12 = 0.60
     - 0.2 to 1.0

Both rows are met at every corner and both temperatures. The worst
disturbance of a re-centred move is 4.75 ps (ss_hot, 125 C, clearing a unit)
against 10 ps, and the worst misfit 1.00 code (tt, -40 C) against 2 codes.
A move with the code held, which no hop makes, disturbs the phase by -3.9 to
-19.6 ps, because the ring then changes frequency by 1.4 to 3 % while the
plates settle. ``vr`` rests at 0.52 to 0.62 V. The bench takes 171 to 218 s
of CPU a temperature.

A unit's step falls by about 0.3 code for each unit set, as s/(1 + s)
predicts, and the step grows with temperature, most at ss (about 20 codes at
-40 C against 29 to 36 at 125 C). The steps read to about 0.3 code, which is
most of the nominal misfit. In the first version of the bench the learnt step
was read through the DAC gain across the whole unit with the code held. At
ss_hot and 125 C that read 30.5 codes where the neighbouring units gave 31.5
and 32.6, and the misfit came out 1.75 codes. The logic learns the step in
codes, so the bench now learns it from a re-centred move like every other.

Mismatch
~~~~~~~~

The rows take mismatch in two ways.

- ``hop_step_misfit`` runs at every corner without mismatch, and the bench
  widens each move's misfit by a bound on the MIM capacitors alone. The
  kit's ``cap_mim_m3_1`` draws its capacitance with a sigma of
  ``sw_mm_cmim / sqrt(W L)`` (0.47 % um), which the bench reads from the
  model files that the corner's header includes. At the drawn 1.5 x 1.5 um
  that is 0.31 % a capacitor. A unit is one capacitor on each of the three
  identical nodes, so a unit's sigma is 0.18 %, and two neighbouring units
  differ by 0.26 % (sigma). Each misfit is widened by three times that,
  0.77 % of its own step, which is 0.11 to 0.27 code. The bench prints this
  bound with its figures.
- ``hop_step_misfit_mismatch`` takes the same figure over 8 of signoff's
  mismatch samples at ss_hot and 125 C, where the steps are largest. Every
  device then carries the kit's mismatch, and the bench adds no bound, since
  it sees ``MC_MM_SWITCH`` set. Each sample costs as much as a nominal run,
  so only this one condition is sampled.

We ran these samples with ``signoff sim`` in a scratch configuration holding
the same row (build/fin_mm). The first sample stopped in the bench, because
its lock-point window held 11 edges where the fit needs 12. The window is now
16 ns, and the later samples ran with it. The other seven gave the following.

.. list-table::
   :header-rows: 1

   * - Sample
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Worst misfit (codes)
     - 6.62
     - 3.60
     - 6.61
     - 6.24
     - 4.53
     - 7.84
     - 4.60
   * - Worst disturbance (ps)
     - 5.24
     - 4.94
     - 5.71
     - 7.48
     - 5.33
     - 5.66
     - 4.78
   * - Unit steps (codes)
     - 33.9 to 46.6
     - 32.1 to 39.2
     - 27.2 to 37.9
     - 25.6 to 33.7
     - 32.7 to 42.0
     - 29.5 to 38.1
     - 29.0 to 38.6

The row is not met, and ``hop_disturbance`` stays under 10 ps in every
sample. Neighbouring units differ by up to 7.8 codes (about 20 %), some
thirty times the MIM bound, so the spread comes from other
devices. The likely one is the minimum switch. Its source sits at ``vr`` with
its body at ``vssa``, so at ss its overdrive is small and a set unit's load
depends on its on-resistance, whose mismatch is large at this size. We did
not confirm this with a run that draws the MIM capacitors alone. A switch
with more overdrive (wider, or in a p-well of its own at ``vr``) loads the
top band at ss further, which has 2 % left with the word set, so the switch,
the unit and the ring current must be sized again together.

The plan quoted 1.1 % between two units (2.1 codes at 3 sigma on 60 codes)
from MIM mismatch. That figure used the kit's older MIM model, whose
coefficient is 2.8 % um, and a unit twice this size in step.

Coverage
~~~~~~~~

The word must cover the drift of a 5 C/ms ramp from any lock point, at the
largest ``HOP_MARGIN`` that the clamp allows, (255 - step - 24) / 2. We
worked this out by hand from the band tables and the unit steps, as follows.

- The band search ends in the slowest band that is faster than the target at
  mid-code, so the lock code lies between 128 less one band step and 128.
  We take the largest band step about the target as the worst case.
- The learning move sets one unit and moves the code up by one step, which
  leaves 9 units to clear and 7 to set.
- A rising temperature raises the code. It hops at 255 less the margin and
  clears a unit each time, and the worst lock point is at mid-code.
- A falling temperature lowers the code. It hops at the margin and sets a
  unit each time, and the worst lock point is a band step below mid-code.
- The drift is the largest change of the code for the target over -40 to
  125 C in any band about it, from the ``dco`` tables at both ends of the
  word. Each hop is counted at the smallest unit step over the ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Target (MHz)
     - Drift (codes)
     - Smallest step (codes)
     - Largest margin
     - Units needed rising, of 9
     - Units needed falling, of 7
     - Largest margin covered
   * - tt
     - 800, 900, 1000
     - 8 to 44
     - 21.0
     - 104
     - 1 to 2
     - 3 to 4
     - 104
   * - ss_hot
     - 800
     - 48 to 114
     - 19.6
     - 100 to 105
     - 6
     - 8
     - 97
   * - ss_hot
     - 900
     - 86 to 103
     - 19.6
     - 100 to 105
     - 6
     - 8
     - 84
   * - ss_hot
     - 1000
     - 94 to 123
     - 19.6
     - 100 to 105
     - 7
     - 7
     - 100
   * - ff_cold
     - 800
     - 148 to 157
     - 12.0
     - 108 to 109
     - 13
     - 15
     - 14
   * - ff_cold
     - 900
     - 153 to 162
     - 12.0
     - 108 to 109
     - 14
     - 16
     - 3
   * - ff_cold
     - 1000
     - 156 to 172
     - 12.0
     - 108 to 109
     - 14
     - 17
     - none

The tables are those of the ``dco`` runs below, at 1.71 V for tt and ss_hot
and 1.89 V for ff_cold, each end of the word in turn, and the table gives the
worse end. The steps are the ``track`` bench's. The lock word sits at the
middle, between the two ends, so these counts are bounds.

At tt the word covers every ratio and lock point at the largest margin. At
ss_hot the falling ramps at 800 and 900 MHz need one unit more than the 7
left, but only from lock codes more than 80 and 92 codes below mid-code,
where the band step about the carry is largest, and only at a margin above
97 and 84. At the reset value of 16 every lock point at ss_hot is covered.

At ff_cold the word falls short. A unit there is only 12 to 16 codes while
the drift is 148 to 172 codes, so a ramp needs up to 14 units one way and 17
the other. At the largest margin almost every lock point at ff_cold runs out
of units and falls back to a band hop of the binary bank, with its phase
kick. At the reset value of 16 the rising ramps are covered, but the
falling ramps still fall back from lock codes more than 38 to 52 codes below
mid-code, depending on the ratio. More units are
unlikely to fit, because the 16 already bring the top band at ss down to
1021 MHz (see below). The shortfall stands in ``signoff/pending`` under
``tracking-bank``.

Junctions
~~~~~~~~~

A clear unit's plate follows the ring through its capacitor around ``vr``.
Its lowest level over the bench's runs was -0.064 V at tt and -40 C, -0.045 V
at ss_hot and -40 C, and +0.048 V or more at ff_cold. The only junction on the
plate is the switch's drain to the substrate. At 64 mV forward and -40 C a
junction passes about 25 times its saturation current, a few fA at most for
a minimum drain, against about 20 nA for each mV across the holder. It
needs about 0.5 V before it conducts. The highest level is about
``vr`` + 0.55 V, below ``vdda``. The switch's channel stays off as well,
because its gate is at ``vssa`` and the drain, now the lower terminal, is at
most 64 mV below it, far under the threshold. The holder has no junction, and
the follower's p-well sits at ``vr`` inside its deep n-well, which goes to
``vdda``.

The binary bank is another matter. We ran the ring deck of the timing runs
(band 14, code 124, word at its middle) at the three corners and both
temperature ends, and took each plate's range over 60 to 200 ns. A clear
band plate, held at ``vring`` by its LVT PMOS, peaks 0.33 to 0.38 V above
``vring`` (1.607 V against 1.226 V at ss and -40 C), so the PMOS's drain
junction into its n-well, which sits at ``vring``, is forward-biased at
every peak. A set band plate dips to -0.12 V, which forward-biases its
switch's drain by that much. We did not measure the junction currents, so
how far they pull the band plates' levels is open, and the rule that no
junction forward-biases is not met by the binary bank. A tracking plate in
the same runs stayed within 0.049 to 1.060 V.

Run time
~~~~~~~~

We timed the same two decks with the ring before the tracking bank and with
it, one at a time on one otherwise idle core, at tt. The ring deck is
200 ns of the ring, DAC, bias, divider and output buffer at band 14 and
code 124. The core deck is 0.5 us of ``cells/pll_core.spice`` with every
logic line driven through 1 kohm, as in the loop deck, and the word at its
middle.

.. list-table::
   :header-rows: 1

   * - Deck
     - Without the bank (s CPU)
     - Tracking bank (s CPU)
     - Slow-down
   * - Ring, 200 ns
     - 33.8
     - 39.7
     - 1.17
   * - Whole core, 0.5 us
     - 114.6
     - 119.0
     - 1.04

Both are well under the 1.7 and 1.5 that 36 poly holders of the trial's style
would have cost. The ``track`` bench itself takes 171 to 218 s of CPU a
temperature.

Extreme conditions before the bank was fixed
--------------------------------------------

Before the bank was sized, the first-cut ring (24 and 48 um devices, about
190 fF a node) was run at the four conditions that bound the spread of a ring
at a fixed code. These are schematic figures from the ``dco`` bench.

.. list-table::
   :header-rows: 1

   * - Condition
     - f_low (MHz)
     - f_high (MHz)
     - Least overlap
     - Band step (codes)
   * - ss, 1.71 V, -40 C, high R and C
     - 239.0
     - 1184.4
     - 0.568
     - 12.4 to 114.4
   * - ss, 1.71 V, 125 C, high R and C
     - 257.1
     - 1207.6
     - 0.568
     - 24.4 to 113.5
   * - ff, 1.89 V, -40 C, low R and C
     - 497.8
     - 1852.7
     - 0.700
     - 18.7 to 79.7
   * - ff, 1.89 V, 125 C, low R and C
     - 473.2
     - 1668.2
     - 0.690
     - 18.6 to 81.7

The spread at a fixed band and code was 1.56 to 1 at band 0 and code 255, and
2.08 to 1 at band 63 and code 0, inside the bank's reach. The top band step at
ss was 5.1 %, which left only 57 % overlap, so the ring devices were enlarged
to 30 and 60 um (about 220 fF a node) and the DAC unit current raised 26 %.
The top step is now 3.0 to 4.4 %.

Behavioural fit at typical
--------------------------

Measured at tt, 27 C and 1.8 V with settled scratch decks of the schematic,
before the open band plates were held at ``vring``. The held plates raise
these frequencies by about 1 %.

.. list-table::
   :header-rows: 1

   * - Band
     - Code 0
     - 64
     - 128
     - 192
     - 255 (MHz)
   * - 14
     - 935.16
     - 963.02
     - 990.61
     - 1018.07
     - 1044.77
   * - 18
     - 849.38
     - 874.47
     - 899.56
     - 924.41
     - 948.72
   * - 23
     - 762.90
     - 785.41
     - 807.89
     - 830.24
     - 852.05

At band 18 and code 128 ``vring`` is 1.102 V and the ring and restorer draw
1.262 mA (2.27 mW). The DAC and bias drew 0.185 mA (0.33 mW) with the 2 kohm
filter and no cascodes. The quiet line, its stronger output mirror and the
cascode replica raise this to 0.75 mW (``bias_line`` bench at tt).

Open items
----------

- The plan asks that ``vring`` settle within 0.3 ns of a code change. The
  model bench's equivalent delay of a 16-code step, from the DAC inputs, is
  0.646, 0.608 and 0.408 ns at tt, ss_hot and ff_cold (it was 0.705, 0.800
  and 0.419 ns with the 2 kohm filter, whose tail through the bias line the
  cascodes removed). It includes the decoder, so the target is not shown met.
  The ``loop`` bench measures this delay at every corner and the model takes
  it, so the comparison with the transistors carries it.
- With the bias disabled the restorer rests at its trip point and draws about
  140 uA. The ring has no enable of its own.
- The tracking word does not cover the drift at ff_cold at the largest
  ``HOP_MARGIN`` (see Coverage), and the top band at ss with the word set is
  only 2 % above 1000 MHz on the schematic.
- The ``hop_step_misfit`` row bounds MIM mismatch from the kit's matching
  coefficient rather than running mismatch samples in CI.
