Loop model
==========

The ``model`` bench is ``model/model_bench.py``, a command bench that measures
the analog blocks at its corner through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, fits the loop model to them and prints the loop's
figures. Every block is the schematic with its estimated wire loads. The decks
are written into the run folder, each ngspice run is single-threaded, and at
most three run at once. Transients use ``.options klu`` and ``method=trap``
with the 19.7 ps maximum step of the ``loop`` bench, and ``.noise`` runs use
the sparse solver.

Measurements
------------

All ring measurements use the core's own arrangement: bias, DAC and ring,
loaded by the divider and by the output buffer into 1 pF, with the band and
code bits driven through 1 kohm. Frequencies are taken from ``clk_out`` over
8 ns, or longer where 8 ns holds fewer than six edges.

.. list-table::
   :header-rows: 1

   * - Measurement
     - Run
     - Result
   * - Band table at -40, 27 and 125 C, at the corner's process and supply
     - One transient a temperature. Band 0 at code 192 and 64, then bands 1, 3,
       7, 15, 31 and 63 at code 64, then band 63 at code 192
     - Six bank weights and the fine range, as a ``model.oscillator.Oscillator``
   * - Start-up after the bias enable
     - The corner's transient starts with the bias off at band 0, code 192
     - Time until the frequency in 10 ns windows stays within 0.1 % of its
       final value
   * - Lock point, DAC gain and code step
     - The corner's transient continues into the band that the fit gives for
       1 GHz, at the fitted code less and plus 16, then steps to the lock code
     - Hz a code, the fit's error there, and the equivalent delay of a code
       change
   * - Detector decision time
     - ``bbpd`` behind the kit buffers of the ``bbpd`` bench, 12 reference
       cycles with the divided edge 15 ps early or late, the sign changing
       every third cycle
     - Latest settling of ``lead`` after the rising ``ref`` edge, and the
       latency D
   * - Impulse sensitivity
     - 36 kicks of 3 fC into ring node ``n1`` in one 230 ns transient at the
       lock band and code, 4.618 ns apart
     - Edge shift per coulomb against the phase of the cycle, five harmonics
   * - Device noise
     - ``.noise`` of the ring with ``n1``, ``n2``, ``n3`` and ``vring`` held
       at 8 bias points of the cycle, and of the DAC and bias with ``vring``
       held at its mean
     - Short-circuit noise current of each node, 1 kHz to 1 GHz

Opening a bank switch leaves its plate charging through the keeper for over a
hundred nanoseconds. In a transient of the same deck at tt, a change from band
32 to band 14 was still 0.4 % slow 40 ns later and settled within 0.1 % after about 120 ns, while a 32-code
step settled within 0.01 % in 16 ns. The table therefore closes one more bank
bit at each step (0, 1, 3, 7, 15, 31, 63), which settles in 12 ns, and only the
move to the lock band opens plates, with 150 ns allowed. Each change of code
waits 30 ns for the bias line's tail.

The decision time is measured from the rising edge of ``ref`` at the detector
to the change of ``lead`` that the new sign causes. The logic samples ``lead``
on the next rising edge, so a decision that settles 0.2 ns (the sampling
flop's setup) before it gives D = 2, and each further period adds one. A
decision just after the next rising edge, as a retiming flop on the wrong edge
would give, reads as D = 3 in the tests. ``lead`` is loaded by 5 fF of wire
and 2 fF for the logic's sampling flop.

Fitting
-------

The bank is fitted as 1/f = (1 + sum of the set bits' weights) / f0 at code 64
through the seven bands, and the fine range as a share of the frequency that
is linear in the load between bands 0 and 63. The code-0 and code-255 rows of
all 64 bands follow from a straight line through codes 64 and 192. The fit
has no spare points, so it is checked in the lock band at the corner's
temperature.

The time-domain model takes the measured DAC gain near the lock code, and a
settling of the code delay plus 0.1 ns for the logic's output buffer.

Noise is combined as follows. This is an estimate, since ngspice devices are
silent in transient and there is no periodic noise analysis.

- Each ring node's noise current at the 8 bias points is split into a white
  floor (its value at 1 GHz) and a flicker excess.
- The white part adds as the cycle mean of h^2 S, where h is the node's
  impulse sensitivity. The sensitivities of ``n2`` and ``n3`` are those of
  ``n1`` shifted by their measured lag.
- The flicker part is slow, so it adds as the square of the cycle mean of
  h sqrt(S). Devices on one node are taken as fully correlated, which bounds
  this term from above.
- A charge into ``vring`` shifts the edges by the DAC gain over the DAC
  current a code and over the carrier, whatever the phase. This carries the
  noise of the ring's own devices into ``vring``, of the DAC, and of the
  bias line (the noise of a DAC fed from ``pbias`` and ``pcas``, less that of
  the same DAC from noiseless copies of both at their operating points).
- The random walk a reference cycle is the white part of all three.

Linear loop
-----------

``model/linear.py`` is the sampled loop of equation 3.27 in Mixed-Signal
Circuit Design Driven by Analysis: ADCs, Comparators, and PLLs (H. Xu, UCLA
doctoral dissertation, 2018), section 3.6, in edge time. It takes the
tracking gains (0.1875 and 0.0117 code a decision), the measured DAC gain, the
measured latency D, and the code delay as a share of a cycle in which the old
code still acts. The detector gain is sqrt(2/pi)/sigma (equation 3.5), and
sigma is solved so that it equals the rms error that the loop's noise gives
at the detector with that gain (equation 3.22 in the sampled loop). The noise
there is the oscillator's, folded into the sampled error, the detector's
quantisation (variance 1 - 2/pi, equation 3.6), the noise shaper (0.29 code
rms as a frequency step) and the reference. Only gains below the stability
limit are searched.

- The bandwidth is the proportional path's unity gain, f_PLL of equation
  3.16, as in ``loop_model.linear_loop``.
- The phase margin is read where the open-loop gain crosses unity.
- Jitter is the output's rms edge jitter from 10 kHz to 50 MHz by source
  (ring, DAC, bias, detector, noise shaper, and a crystal floor of
  -150 dBc/Hz on the 100 MHz reference). Divider, detector and buffer noise
  are not included. Jitter is an estimate.

The same code accepts a loop in the thesis's own parameters. A test
reproduces the jitter parameter of case 3 in section 3.7.3 (0.52e-3 to
0.54e-3 rad) and the verdict of equation 3.29 that two more cycles of delay
take that loop past its limit.

Cold start and the ramps call ``loop_model.cold_start`` (with 0 and 2 forced
retries, the worse of the two) and ``loop_model.ramp`` (-40 to 125 C and back
at 5 C/ms with the measured random walk).

Results
-------

These figures come from ``signoff sim signoff/pll.toml model`` at each corner
on the schematic, run on the tree of commit 4ab6114 just before its CI run,
which gave the same figures. Phase noise and jitter are estimates. The three
runs shared the machine with other simulations, so their times are high.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Lock band, code, frequency (MHz)
     - 14, 126, 999.96
     - 6, 105, 1000.53
     - 29, 127, 999.98
   * - DAC gain (MHz a code), code delay (ns)
     - 0.4319, 0.705
     - 0.4364, 0.800
     - 0.4523, 0.419
   * - Bank fit error in the lock band (ppm)
     - 1612
     - 555
     - 2736
   * - Band step at the corner's temperature (codes)
     - 22.3 to 100.7
     - 24.4 to 113.7
     - 20.8 to 92.4
   * - Start-up to 0.1 % (ns)
     - 330
     - 430
     - 250
   * - Decision time (ns), D
     - 5.292, 2
     - 5.377, 2
     - 5.224, 2
   * - Impulse sensitivity fit misfit (% of its rms)
     - 11.8
     - 23.1
     - 51.3
   * - Phase noise at 1 MHz, ring, DAC, bias (dBc/Hz, estimate)
     - -98.5, -103.4, -67.4
     - -97.9, -101.8, -66.8
     - -98.5, -104.4, -67.7
   * - Random walk a reference cycle (fs, estimate)
     - 1178
     - 1377
     - 996
   * - Without the bias noise: detector rms (ps), margin (deg), bandwidth (MHz), jitter (ps, estimate)
     - 2.95, 54.4, 3.49, 2.87
     - 3.34, 54.8, 3.11, 3.26
     - 2.74, 53.8, 3.93, 2.67
   * - Cold start, worst of 0 and 2 retries (us)
     - 17.66
     - 16.30
     - 17.69
   * - Ramp up: slips, peak (ps), hops
     - 0, 19.5, 0
     - 0, 24.4, 0
     - 2, 1606, 2
   * - Ramp down: slips, peak (ps), hops
     - 0, 18.7, 0
     - 0, 21.8, 0
     - 0, 186.5, 2
   * - Ring transient (us)
     - 2.76
     - 3.01
     - 3.75
   * - Wall, CPU time (s)
     - 775, 1318
     - 774, 1323
     - 1053, 1792

The bias line's noise dominates at every corner. It puts about -67 dBc/Hz at
1 MHz on the ring, about 30 dB above the ring's own devices, and falls away
only above 3 MHz, inside the loop's bandwidth. No rms error then agrees with
the loop's own noise: with the gain set for 10 ps, the bias noise alone gives
71 to 77 ps rms at the detector, against 3.3 to 3.6 ps from the ring and 2.7
to 3.0 ps from the DAC. The bench therefore prints no phase margin, bandwidth
or jitter, and says why. It prints the loop without the bias noise under names
that no row reads. At the tracking gain of 0.1875 code that loop gives 53.8
to 54.8 deg and 3.1 to 3.9 MHz. At the earlier 0.375 code it was set by its
own dither, at 6.4 to 7.3 MHz and 45 to 49 deg. The time-domain model's random walk carries only the
white noise, so its cold start and ramps do not see the bias line's flicker.

At ff_cold the rising ramp slips 2 output periods with a 1.6 ns peak over 2
band hops, and the falling ramp holds with a 187 ps peak, because the bank's
carry steps are larger than its bit-0 steps (see the failure notes). At tt and
ss_hot the ramps need no hop.

Each table also measures, at its lock code, every band between the lowest and
the highest lock band of the three temperatures and one either side, and the
fitted rows are scaled to them. The fit misses those bands by up to 0.76 %
at ff_cold, 0.47 % at tt and 0.25 % at ss_hot.

The ring's impulse sensitivity is the least certain measurement. Its five
harmonics leave a misfit of 12 % of its rms at tt, 23 % at ss_hot and 51 % at
ff_cold, where the edge fit also leaves its largest misfit (0.29 ps rms).

The bench takes 2.8 to 3.8 us of ring transient a corner, the measured bands
included. On this shared machine that cost 1318 to 1792 s of CPU a corner, so
the 15-minute budget is not held at any corner.

.. image:: figures/phase_noise.png
