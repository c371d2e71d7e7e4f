Loop model
==========

The ``model`` bench is ``model/model_bench.py``, a command bench that measures
the analog blocks at its corner through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, fits the loop model to them and prints the loop's
figures. Every block is the schematic with its estimated wire loads. The decks
are written into the run folder, each ngspice run is single-threaded, and at
most three run at once, at a lower priority (nice 10) than the ``loop``
bench's runs, which are the longest of a sign-off run. Transients use
``.options klu`` and ``method=trap`` with the 19.7 ps maximum step of the
``loop`` bench, and ``.noise`` runs use the sparse solver.

Kept measurements
-----------------

The band tables, the kick run and the noise runs take nearly all of the
bench's time and none of them simulates the detector. The bench keeps their
results in ``build/cache/model``, under a hash of everything they read: the
corner's header, the text of each subcircuit that the ring deck instantiates
and of those under it, the supply, the temperatures, the target frequency,
the sources of ``model/`` and the ngspice version (``model/reuse.py``). A run
whose hash is there reuses those results, says so in its log, and simulates
only the detector's decision again. A change to the ring, DAC, bias, divider
or output buffer, to the corner or to the bench gives a new hash, and an
unreadable kept file stops the run. The planted detector fault of the sign-off
configuration, which changes only the detector, is therefore judged on the
clean run's ring measurements and its own decision time. Remove
``build/cache`` to measure everything again.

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
     - 36 kicks of 12 fC, alternately positive and negative, into ring node
       ``n1`` in one 230 ns transient at the lock band and code, 4.618 ns apart
     - Edge shift per coulomb against the phase of the cycle, seven harmonics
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

The kick transient starts from the operating point with the bias on, so the
ring is still settling while it is kicked. Its period fell by about 0.9 ps over
the first 50 ns at ff_cold. The shifts are therefore fitted with a drift of the
phase up to the fourth Legendre polynomial over the run, beside one period, the
divider's ten-edge pattern and one step a kick. Kicks of one sign add up to a
steady frequency shift, which such a drift can absorb, so the kicks alternate in
sign and each shift is divided by its own charge. The edges are the rising
crossings of ``n1`` itself at half of ``vring``. The level restorer's output
crosses in one or two 19.7 ps steps and its interpolated edges scatter by about
0.3 ps, while ``n1`` takes many steps and scatters by 0.03 to 0.06 ps. Edges
within 2.5 ns after a kick are left out, and a kick that makes ``n1`` cross
twice there does not upset the count.

The earlier fit (3 fC of one sign, edges of ``dco_clk``, a quadratic drift,
five harmonics) left misfits of 11.8, 23.1 and 51.3 % at tt, ss_hot and
ff_cold. Each of its errors was a fixed time rather than a share of the shift,
so it weighed most at ff_cold, where the heavy lock band (29) gives the smallest
sensitivity (about 450 s/C rms against 540 at tt and 650 at ss_hot):

- the edges of ``dco_clk`` scattered by 0.29 ps at ff_cold;
- the settling drift left a trend from -0.7 to +1.0 ps through the shifts in
  the order of the kicks;
- with kicks of 1e-21 C the fitted shifts were still 0.36 ps rms at ff_cold and
  0.19 ps at tt, the simulator's own response to the kicks' breakpoints and the
  drift left over.

The charge was checked by running the kick deck alone at each corner, outside
the bench but with the corner's model files, at the bench's lock band and code,
with 6, 12 and 24 fC (this tree's cells, with the bias line of 2 kohm and
4.1 pF). The misfits were as follows, and the fitted sensitivity at 6 and 24 fC
differed from that at 12 fC by the rms share given. Its mean moved by 1.1 % or
less, and by 3.2 % at 24 fC at ss_hot.

.. list-table::
   :header-rows: 1

   * - Kick charge
     - tt
     - ss_hot
     - ff_cold
   * - 6 fC: misfit, difference from 12 fC (%)
     - 4.9, 2.2
     - 5.2, 2.7
     - 14.7, 7.3
   * - 12 fC: misfit (%)
     - 5.4
     - 4.4
     - 8.6
   * - 24 fC: misfit, difference from 12 fC (%)
     - 6.0, 1.2
     - 16.0, 6.4
     - 5.8, 3.0

At 24 fC at ss_hot one negative kick arrived just as ``n1`` crossed upward and
pulled it back across, a large-signal event that put that kick 12 ps off the
fit. Without it the misfit there is 5.0 % and the difference 1.9 %. 12 fC is
therefore used, half the charge at which the lightest node (ss_hot, band 6)
stops being linear.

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

The bias's share is printed as ``bias_below_ring_db``, the ring's own phase
noise at 1 MHz less that of the bias, so that a positive value means that the
bias lies below the ring. The bias term holds every device of the bias
generator, its filter resistor included.

Linear loop
-----------

``model/linear.py`` is the sampled loop of equation 3.27 in Mixed-Signal
Circuit Design Driven by Analysis: ADCs, Comparators, and PLLs (H. Xu, UCLA
doctoral dissertation, 2018), section 3.6, in edge time. It is built from
discrete-time transfer functions of python-control (``control.tf``) whose
sample time is one reference period, and the open loop L is the product of
the blocks below.

.. list-table::
   :header-rows: 1

   * - Block
     - Transfer function
     - Taken from
   * - Detector
     - K (1/s)
     - sqrt(2/pi)/sigma (equation 3.5), solved or measured
   * - PI filter, tracking gear
     - Kp + Ki / (1 - z^-1), codes a decision
     - ``GAIN_P`` and ``GAIN_I`` (0.1875 and 0.0117 code)
   * - Latency
     - z^-D
     - the measured decision time
   * - Code settling
     - (1 - s) + s z^-1
     - the measured code delay as a share s of a cycle
   * - DCO
     - c / (1 - z^-1)
     - the measured DAC gain, as the divided edge's movement c a cycle for one
       code

The closed-loop functions come from ``control.feedback``. T = L/(1 + L)
carries the detector's quantisation and the reference to the output, and
S = 1/(1 + L) carries the oscillator's noise and the noise shaper. The
stability limit is the detector gain at which the largest pole of T reaches
the unit circle, found with ``scipy.optimize.brentq``.

The detector gain is solved so that sigma equals the rms error that the
loop's noise gives at the detector with that gain (equation 3.22 in the
sampled loop), by brentq on log sigma below the stability limit. The noise
there is the oscillator's, folded into the sampled error, the detector's
quantisation (variance 1 - 2/pi, equation 3.6), the noise shaper (0.29 code
rms as a frequency step) and the reference. Its variance is integrated with
Simpson's rule over 4000 points up to half the reference rate.

- The bandwidth is the proportional path's unity gain, f_PLL of equation
  3.16, which the loop gains are designed to, as in
  ``loop_model.linear_loop``. The bandwidth rows are judged on it.
- The phase margin and the crossover come from ``control.stability_margins``
  of L.
- The closed-loop bandwidth is the first frequency at which T falls 3 dB
  below its DC gain. ``control.bandwidth`` of python-control 0.10.1
  evaluates a discrete-time system at z = j omega, so the module brackets the
  crossing on the unit circle and refines it with brentq. The bench does not
  print it.
- Jitter is the output's rms edge jitter from 10 kHz to 50 MHz by source
  (ring, DAC, bias, detector, noise shaper, and a crystal floor of
  -150 dBc/Hz on the 100 MHz reference), integrated with
  ``scipy.integrate.quad_vec`` in log frequency with the noise tables'
  frequencies as breakpoints. Divider, detector and buffer noise are not
  included. Jitter is an estimate.

The polynomials of L lose precision near its double pole at z = 1. Their
relative error is about the machine precision over (2 pi f T)^2, some 6e-8 at
1 kHz and 6e-10 at 10 kHz, where the jitter band starts.

We ran the ``model`` bench once at tt with the earlier, hand-written linear
part (``signoff sim signoff/pll.toml model --corner tt`` on commit 2c7a0d8,
schematic, 303 s wall and 582 s CPU), kept the inputs that it handed to
``linear.from_parameters``, and evaluated the new part on the same inputs.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Hand-written
     - On control and SciPy
   * - Detector rms (ps), solved gain (1/ps)
     - 2.8859, 0.27648
     - 2.8859, 0.27648
   * - Phase margin (deg), crossover (MHz) at the solved gain
     - 54.197, 3.8443
     - 54.197, 3.8443
   * - Same at the measured gain (0.2739 1/ps)
     - 54.268, 3.8106
     - 54.268, 3.8106
   * - Bandwidth, f_PLL (MHz)
     - 3.615
     - 3.615
   * - Jitter by source: ring, DAC, bias, detector, shaper, reference (ps)
     - 1.807, 1.150, 0.516, 1.010, 1.404, 0.236
     - 1.807, 1.150, 0.516, 1.010, 1.404, 0.236
   * - Jitter, total (ps, estimate)
     - 2.811
     - 2.811
   * - Closed-loop bandwidth at the solved gain (MHz)
     - not computed
     - 7.65

The figures agree to the digits shown. The closed loop peaks by 1.9 dB near
2 MHz and falls 3 dB below its DC gain only at 7.65 MHz, about twice f_PLL.
On a -3 dB definition the bandwidth at tt would be over the specification's
5 MHz.

The same code accepts a loop in the thesis's own parameters. A test
reproduces the jitter parameter of case 3 in section 3.7.3 (0.52e-3 to
0.54e-3 rad) and the verdict of equation 3.29 that two more cycles of delay
take that loop past its limit.

Cold start and the ramps call ``loop_model.cold_start`` (with 0 and 2 forced
retries, the worse of the two) and ``loop_model.ramp`` (-40 to 125 C and back
at 5 C/ms with the measured random walk).

Detector gain
-------------

The solved gain assumes a Gaussian error at the detector. It is checked against
the time-domain model held in tracking gear at the corner's operating point:
the measured DAC gain and code delay, the measured latency, the centre code of
the lock measurement, seed 1, 4096 cycles to settle and 258048 cycles measured.
The noise is the linear loop's own. The free-running edge-time densities of
ring, DAC and bias, folded as the reference samples them, are turned into a
seeded sequence of steps a cycle in frequency, and the reference's white jitter
enters as its first difference. The detector quantisation and the noise
shaper are the model's own.

The measured gain is the mean of error times decision over the mean squared
error. Its spread is the standard error from 16 consecutive batches. Where the
measured gain differs from the solved one by more than 10 %,
``phase_margin_deg`` and ``bandwidth_mhz`` are given at the measured gain and
the solved gain's figures are printed as ``solved_gain_*``. Otherwise they are
given at the solved gain, and the measured gain's as ``measured_gain_*``.
``jitter_ps`` is always at the solved gain. A tracking run that slips an output
period gives no row figure.

Results
-------

These figures come from the ``model`` bench at each corner in the clean-clone
CI run of commit 62294f3 (``signoff run signoff/pll.toml``), on the schematic
with the quiet bias line and the cascoded DAC. Phase noise, jitter and the
detector figures are estimates.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Lock band, code
     - 14, 124
     - 6, 95
     - 29, 130
   * - DAC gain (MHz a code), code delay (ns)
     - 0.4382, 0.646
     - 0.4461, 0.608
     - 0.4548, 0.408
   * - Decision time (ns), latency (cycles)
     - 5.292, 2
     - 5.377, 2
     - 5.224, 2
   * - Impulse sensitivity misfit (% of its rms)
     - 5.4
     - 3.9
     - 8.3
   * - Phase noise at 1 MHz, ring, DAC, bias (dBc/Hz)
     - -99.1, -103.6, -107.1
     - -97.8, -101.9, -106.6
     - -99.6, -104.7, -107.2
   * - Bias below the ring at 1 MHz (dB)
     - 8.0
     - 8.8
     - 7.6
   * - Random walk a reference cycle (fs)
     - 1188
     - 1505
     - 1007
   * - Detector gain measured, solved (1/ps), ratio
     - 0.2739, 0.2765, 0.991
     - 0.2230, 0.2308, 0.966
     - 0.2994, 0.2990, 1.001
   * - Margin (deg), bandwidth (MHz), jitter (ps)
     - 54.2, 3.62, 2.81
     - 55.1, 3.07, 3.38
     - 53.5, 4.06, 2.59
   * - Cold start, worst of 0 and 2 retries (us)
     - 16.35
     - 16.33
     - 17.69
   * - Ramp up: slips, peak (ps), hops
     - 0, 18.9, 0
     - 0, 22.9, 0
     - 2, 1634.4, 2
   * - Ramp down: slips, peak (ps), hops
     - 0, 17.7, 0
     - 0, 34.8, 1
     - 8, 3337.6, 2
   * - Wall time (s)
     - 1955
     - 1883
     - 3024

The bias line lies 6 dB or more below the ring's own devices at 1 MHz at
every corner, and the tracking runs hold without a slip. The measured and
solved detector gains agree within 10 % at every corner, so margin and
bandwidth are taken at the solved gain. Their figures at the measured gain
are printed beside them as ``measured_gain_*``. The time-domain model's
random walk carries only the white noise, so its cold start and ramps do not
see the bias line's flicker.

At ff_cold both ramps slip over two band hops each, because the bank's carry
steps are larger than its bit-0 steps (see the failure notes), and the four
ramp rows stay pending there. At tt the ramps need no hop, and at ss_hot the
falling ramp hops once without a slip.

Each table also measures, at its lock code, every band between the lowest and
the highest lock band of the three temperatures and one either side, and the
fitted rows are scaled to them.

With the retiming-edge fault of the sign-off configuration planted, the same
bench at tt (run ``f_model_tt`` of commit 3bd0dd8, the whole bench, and run
``g_model_tt`` of commit 12d890c, which reused a clean run's ring
measurements, each on a copy with the patch applied) found the decision at
10.254 ns,
a latency of 3 cycles and a margin of 43.1 deg, against 5.292 ns, 2 cycles
and 54.2 deg on the clean design.

The phase noise figure is from the tt run of the table, by source, free
running and in the loop (``python -m model.noise_plot`` on that run's
folder).

.. image:: figures/phase_noise.png
