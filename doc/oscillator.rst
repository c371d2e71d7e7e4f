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
15 thermometer units of 4, and binary LSBs of 1/4, 1/2, 1 and 2 units. An
unused unit is steered to ``vssa`` rather than turned off, which keeps its
gate charge out of ``pbias``. The fine range is therefore a fixed share of the
ring current, 10.0 to 11.6 % of the frequency at every condition.

``bias_gen`` is a K = 4 beta multiplier whose source resistance is
``res_high_po`` in series with a triode NMOS. The NMOS part rises with
temperature and cancels the multiplier's own rise, so the top frequency at tt
and 1.71 V moves only from 1541 to 1516 MHz between -40 and 125 C. A 2 kohm and
4.1 pF filter drives ``pbias``.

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
     - 398 to 425
     - 1524 to 1644
     - 0.614 to 0.644
     - 8.9 to 100.0
     - 10.10 to 12.22
   * - ss_hot
     - 291 to 321
     - 1324 to 1407
     - 0.575 to 0.590
     - 15.2 to 108.8
     - 10.24 to 12.21
   * - ff_cold
     - 548 to 596
     - 1747 to 2025
     - 0.657 to 0.683
     - 10.5 to 90.0
     - 9.90 to 11.99

These are the runs after the open plates were held at ``vring`` (Design
failures, band plates left floating), made with ``signoff sim signoff/pll.toml dco`` at each
corner. The held plates sit at about 0.9 V rather than floating near 0.5 V,
so the open capacitance is lower and the top band runs 2 to 3 % faster than
before. The largest band step grew accordingly, and the least overlap fell
from 0.625 to 0.575 at ss_hot.

Note that an extracted ring can run at 0.45 to 0.8 of its schematic, so the
32 % margin on the top frequency at ss, -40 C and 1.71 V may not survive
extraction. About 12 % more ring current (0.25 mW) would restore it.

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

At band 18 and code 128 ``vring`` is 1.102 V, the ring and restorer draw
1.262 mA (2.27 mW), and the DAC and bias draw 0.185 mA (0.33 mW).

Open items
----------

- The plan asks that ``vring`` settle within 0.3 ns of a code change. After a
  16-code step the first full ring period shows 97.4 % of the frequency step,
  and ``vring`` averaged over a period reaches 90 % in 1.04 ns. Measured as an
  equivalent phase delay from the logic's edge it is 0.80 ns, so the target is
  not met. The last 2 to 3 % settles in about 20 ns through the bias line.
  The ``loop`` bench measures this delay at every corner from the DAC inputs
  and the model takes it, so the comparison with the transistors carries it.
- With the bias disabled the restorer rests at its trip point and draws about
  140 uA. The ring has no enable of its own.
