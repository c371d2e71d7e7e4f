Range crossings
===============

The three signoff corners pair slow transistors with high passives, a low
supply and heat (ss_hot), and fast transistors with low passives, a high
supply and cold (ff_cold). The specification's ranges of process, supply,
temperature and passives also allow combinations that none of them covers.
We ran the shortest bench of each block once at four such crossings, outside
CI, with ``benches/crossings.toml``. It includes the locked limits and the
same library and benches as the signoff configuration, and adds these
corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - R and C
     - What it crosses
   * - slow_cold
     - ss
     - 1.71
     - -40
     - high
     - slow transistors cold at the low supply
   * - fast_hot_low
     - ff
     - 1.71
     - 125
     - low
     - fast transistors hot at the low supply
   * - ss_low_rc
     - ss
     - 1.71
     - 125
     - low
     - slow transistors against fast passives
   * - ff_high_rc
     - ff
     - 1.89
     - -40
     - high
     - fast transistors against slow passives

The ``dco`` rows are judged over temperature and supply, so the bench ran at
the end of each crossing that is hardest for its rows. The lowest band
frequency is hardest at the fast, cold, high-supply end (-40 C, 1.89 V), and
the highest at the slow, hot, low-supply end (125 C, 1.71 V). At the two
passive crossings the bench therefore ran at both ends. The detector and
the divider contain no kit resistor or capacitor, so for them the passive
crossings differ from ss and ff only in temperature and supply, which were
set to the slow end at ss_low_rc and to the fast end at ff_high_rc. The
detector ran at its nominal device values, without mismatch samples.

Results
-------

Every figure below is from the schematic, with estimated wire loads. Each run
is ``signoff sim benches/crossings.toml BENCH --corner CORNER`` with the
options in the last column. The ``dco`` rows were run again with the
cascoded DAC and the quiet bias line (Oscillator, Bias line and DAC).

.. list-table::
   :header-rows: 1

   * - Block
     - Corner and condition
     - Figures
     - Limit
     - Status
     - Run options
   * - dco
     - slow_cold, -40 C, 1.71 V
     - f_low 289.3 MHz, f_high 1315.3 MHz, overlap 0.600
     - f_low at most 800, f_high at least 1000, overlap at least 0.333
     - met
     - ``--at temp=-40 --at vdd=1.71``
   * - dco
     - fast_hot_low, 125 C, 1.71 V
     - f_low 551.1 MHz, f_high 1757.8 MHz, overlap 0.660
     - as above
     - met
     - ``--at temp=125 --at vdd=1.71``
   * - dco
     - ss_low_rc, 125 C, 1.71 V
     - f_low 485.4 MHz, f_high 1524.5 MHz, overlap 0.668
     - as above
     - met
     - ``--at temp=125 --at vdd=1.71``
   * - dco
     - ss_low_rc, -40 C, 1.89 V
     - f_low 515.6 MHz, f_high 1710.9 MHz, overlap 0.697
     - as above
     - met
     - ``--at temp=-40 --at vdd=1.89``
   * - dco
     - ff_high_rc, -40 C, 1.89 V
     - f_low 348.3 MHz, f_high 1630.7 MHz, overlap 0.586
     - as above
     - met
     - ``--at temp=-40 --at vdd=1.89``
   * - dco
     - ff_high_rc, 125 C, 1.71 V
     - f_low 355.0 MHz, f_high 1541.4 MHz, overlap 0.563
     - as above
     - met
     - ``--at temp=125 --at vdd=1.71``
   * - bbpd
     - slow_cold
     - offset -7.98 ps
     - within 25 ps
     - met
     - ``--samples 0``
   * - bbpd
     - fast_hot_low
     - offset 3.58 ps
     - within 25 ps
     - met
     - ``--samples 0``
   * - bbpd
     - ss_low_rc
     - offset 1.83 ps
     - within 25 ps
     - met
     - ``--samples 0``
   * - bbpd
     - ff_high_rc
     - offset 1.30 ps
     - within 25 ps
     - met
     - ``--samples 0``
   * - divider
     - slow_cold
     - ratios 8, 9, 10 in every period, 800 ps from fin to div, 0.147 mW
     - no specification row, the ratios must be exact
     - counts right
     - none
   * - divider
     - fast_hot_low
     - ratios 8, 9, 10, 605 ps, 0.165 mW
     - as above
     - counts right
     - none
   * - divider
     - ss_low_rc
     - ratios 8, 9, 10, 826 ps, 0.161 mW
     - as above
     - counts right
     - none
   * - divider
     - ff_high_rc
     - ratios 8, 9, 10, 485 ps, 0.184 mW
     - as above
     - counts right
     - none

The divider bench prints four periods of each ratio and they read within
0.0003 of the ratio everywhere. Its power is at ratio 10 and a 1 GHz input.

No block stopped working or missed a row at any crossing, so no fix is
proposed. The ``dco`` figures at slow_cold and fast_hot_low are those of
ss_hot and ff_cold at the same temperature and supply (Oscillator, Band
coverage), because the signoff corners already sweep temperature and supply
for that bench. The detector at ss_low_rc likewise repeats its ss_hot
figure, since it contains no kit passive.

Notes
-----

- The least overlap at ff_high_rc, 125 C and 1.71 V is 0.563, below the
  0.581 of ss_hot, the least over the signoff corners. It is well inside the
  specification's third, but under the 60 % that the band-step measurement
  assumes (Sampling-clock PLL: architecture, Operation and Budgets), and the
  largest band step there is 112.1 codes. The hop margin clamp,
  (255 - step - 24) / 2, is then 59 codes, which still covers its reset value
  of 16.
- The detector's offset moves to -7.98 ps at slow_cold, against 1.83 ps at
  worst over the signoff corners. Mismatch was not run at the crossings. The
  30 samples at ss_hot spread 6.4 ps either side of their mean (3 sigma),
  which would put the bound near -14.4 ps here. That is an estimate from two
  runs, not a run at this corner, and stays inside 25 ps.
- The retimed ``lead`` rises 170 to 308 ps after the falling edge of ``ref``
  over the four crossings, so the logic's sampling edge 5 ns later keeps its
  margin.

Further checks at the crossings
-------------------------------

The benches do not cover three things that the crossings could break. We
reran the divider bench at a higher input, and ran two short decks of our
own on the schematic, with the same models and cells as the signoff runs.

**Divider at the top of the ring's range.** The band search and the
frequency loop can run the ring anywhere in its range, and the divider bench
runs at 1 GHz alone. The same bench was run with its input frequency raised
(``--at fmhz=F``) to the highest band frequency measured at each crossing.
It counted 8, 9 and 10 in every period at all six conditions.

.. list-table::
   :header-rows: 1

   * - Corner and condition
     - Input (MHz)
     - fin to div (ps)
     - Power at ratio 10 (mW)
   * - slow_cold, -40 C, 1.71 V
     - 1330
     - 798
     - 0.194
   * - fast_hot_low, 125 C, 1.71 V
     - 1750
     - 600
     - 0.284
   * - ss_low_rc, 125 C, 1.71 V
     - 1520
     - 823
     - 0.242
   * - ss_low_rc, -40 C, 1.89 V
     - 1720
     - 652
     - 0.312
   * - ff_high_rc, -40 C, 1.89 V
     - 1640
     - 483
     - 0.299
   * - ff_high_rc, 125 C, 1.71 V
     - 1540
     - 601
     - 0.251

At ss_low_rc and 1520 MHz the ripple through the three cells (823 ps) is
longer than an input period (658 ps), and the count is still right.

**Start-up of bias and ring.** The deck holds the bias off in its operating
point and raises ``en`` through a kit buffer at 20 ns, with the ring at band 4
and code 128 and the bench's loads. We ran it at slow_cold, where the bias
has the least headroom, and at ff_high_rc (-40 C, 1.89 V), where fast
devices meet a high ``res_high_po``. The settling time is that of the ``loop`` bench, the time after
which the frequency in 10 ns windows stays within 0.1 % of the last window.

.. list-table::
   :header-rows: 1

   * - Corner and condition
     - First edge after enable (ns)
     - Settled to 0.1 % (ns)
     - Final frequency (MHz)
     - Drop across ``xp3`` (mV)
   * - slow_cold, -40 C, 1.71 V
     - 149
     - 380
     - 1058.5
     - 132
   * - ff_high_rc, -40 C, 1.89 V
     - 126
     - 350
     - 1303.7
     - 371

Both settle inside the 640 ns of the reset value of ``WAKE_CYCLES``, and the
``loop`` bench measured 260 to 430 ns over the signoff corners. At slow_cold
``xp3`` of the bias runs in triode, as its comment in the cell says, and the
multiplier still started.

**DAC headroom at slow_cold.** slow_cold leaves the DAC the least room. The
supply less ``vring`` at band 0 and code 0 in the ``dco`` runs is 0.51 V
there and at least 0.64 V at the other crossings. At code 255 and band 0, which draws the most
current, ``vring`` averaged 1.219 V with peaks of 1.251 V, so the base source
had at least 459 mV across it against a saturation voltage of 210 mV from the
model. The ring ran at 1321 MHz, in line with the bench's 1324 MHz.
