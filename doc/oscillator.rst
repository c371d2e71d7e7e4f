Oscillator
==========

The oscillator is a three-stage inverter ring between ``vring`` and ``vssa``.
The DAC sources its whole current into ``vring``, so the ring is starved only
through its supply. Each ring node carries a 6-bit binary bank of 2 x 2 um
``cap_mim_m3_1`` units (9.2 fF each) behind NMOS switches, and about 25 fF of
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

.. list-table::
   :header-rows: 1

   * - Corner, over -40/27/125 C and 1.71/1.89 V
     - f_low (MHz)
     - f_high (MHz)
     - Least overlap
     - Band step (codes)
     - Fine range (%)
   * - tt
     - 396 to 428
     - 1532 to 1639
     - 0.620 to 0.651
     - 12.6 to 98.5
     - 10.29 to 12.66
   * - ss_hot
     - 289 to 323
     - 1315 to 1407
     - 0.581 to 0.600
     - 14.5 to 107.7
     - 10.39 to 12.70
   * - ff_cold
     - 551 to 594
     - 1758 to 2022
     - 0.660 to 0.688
     - 11.0 to 89.0
     - 10.12 to 12.30

These are the runs with the cascoded DAC and the quiet bias line, made with
``signoff sim signoff/pll.toml dco`` at each corner and at each of the six
temperature and supply conditions. Against the runs before the cascodes, the
top frequency at ss, -40 C and 1.71 V fell from 1324 to 1315 MHz, and the
least overlap rose from 0.575 to 0.581.

Note that an extracted ring can run at 0.45 to 0.8 of its schematic, so the
31 % margin on the top frequency at ss, -40 C and 1.71 V may not survive
extraction. About 12 % more ring current (0.25 mW) would restore it.

Band step misfit
----------------

Drift tracking re-centres a hop by the last step learnt, scaled by s/(1 + s)
for each band further along the bank, and the plan allows 4 codes of error.
The ``dco`` bench therefore also runs bands 30 to 33, about the carry into
the top bit, each from its own operating point at code 0, and prints
``step_misfit_codes``: the largest difference between a step there and the
step that the logic predicts from its neighbour. The sweep itself reads a
single step only to a few codes. In the clean-clone CI run of commit 62294f3
(schematic) the steps either side of the carry were 29 to 39 codes and the
carry step 40 to 56 codes, so the misfit was 5.5 to 27.2 codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Steps 30 to 31 and 32 to 33 (codes)
     - Step 31 to 32 (codes), -40 / 27 / 125 C
     - Misfit (codes)
   * - tt
     - 32.6 to 34.3
     - 40.9 to 41.5 / 48.7 to 48.9 / 55.8 to 56.1
     - 7.8 to 23.2
   * - ss_hot
     - 36.6 to 38.9
     - 43.4 to 43.7 / 49.2 to 49.6 / 55.0 to 55.4
     - 5.5 to 18.7
   * - ff_cold
     - 28.9 to 30.4
     - 39.8 to 40.0 / 47.8 to 47.9 / 56.0 to 56.1
     - 10.3 to 27.2

The carry step grows with temperature at every corner. The misfit is the
bank's and not the bench's: a bank built of identical units, each with its
own holder, read 0.33 code at ss, -40 C and 1.71 V in the same bench on a
development branch, but was not taken into the product (see the failure
notes).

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
