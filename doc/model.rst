Loop model
==========

The ``model`` bench is ``model/model_bench.py``, a command bench that measures
the analog blocks at its corner through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, fits the loop model to them and prints the loop's
figures. Every block is the schematic with its estimated wire loads. The decks
are written into the run folder, each ngspice run is single-threaded, and at
most three run at once, or six for the moves as met (``MODEL_HOP_SIMULATORS``
sets fewer on a shared machine). Transients use ``.options klu`` and
``method=trap`` with the 19.7 ps maximum step of the ``loop`` bench, and
``.noise`` runs use the sparse solver.

Every run of the bench, a planted fault's too, simulates each deck whose
results it uses, and no file under ``model/`` keeps or reads the results of
another run. The log lists every simulator run with its simulated time, CPU
time and wall time, and the bench prints its own ``cpu_time_s`` and
``wall_time_s``.

Runs
----

All ring runs use the core's own arrangement: bias, DAC and ring, loaded by
the divider and by the output buffer into 1 pF, with the band, code and
tracking lines driven through 1 kohm. Each starts from the operating point with the bias on,
so no run simulates the bias's start-up. The ring is running within a few
nanoseconds, but its frequency was still 260 ppm high 50 ns in and came
within about 20 ppm after 80 ns at tt, so a run whose first window must be
exact waits 80 ns.

The ramps run on tables at -40, 27 and 125 C. Only the corner's own
temperature gets a bank fit. The other two take the corner's fit, with its
fine range scaled by what they measure, and measure outright the bands that
the ramps cross at each of the three ratios. The chain's first window, 50 ns
after the operating point, may read a few hundred ppm high, which the fit's
own misfit of thousands of ppm hides.

.. list-table::
   :header-rows: 1

   * - Run
     - What it does
     - Result
   * - ``chain`` (corner)
     - Band 0 at code 192 from 50 ns, then code 64, then bands 1, 3, 7, 15,
       31 and 63 at code 64, then band 63 at code 192, each over 8 ns or
       longer where 8 ns holds fewer than six edges
     - Six bank weights and the fine range, as rows of all 64 bands
   * - ``corner`` (corner)
     - From the operating point in the lock band that the fit gives for
       1 GHz: the fitted code less 16, the code plus 16, then the lock code,
       each over 20 ns. Then 36 kicks, then the word walk, then every band
       about the lock bands. The transient is kept for the moves as met
     - DAC gain and the fit's error in the lock band, lock code, code delay,
       impulse sensitivity, bias points, unit shares, the bands about the
       lock bands
   * - ``table_*`` (the two other temperatures)
     - From the operating point in the corner's lock band: the corner's two
       codes about the lock code, then the word walk in this temperature's
       lock band at its lock code, then every band about the lock bands at
       that code. The transient is kept for the moves as met
     - Fine range against the corner's, lock point, unit shares, the bands
       about the lock bands
   * - ``decision``
     - ``bbpd`` behind the kit buffers of the ``bbpd`` bench, 12 reference
       cycles with the divided edge 15 ps early or late, the sign changing
       every third cycle
     - Latest settling of ``lead`` after the rising ``ref`` edge, and the
       latency D
   * - ``ring_noise``, ``dac_noise``
     - ``.noise`` of the ring with ``n1``, ``n2``, ``n3`` and ``vring`` held
       at 8 bias points of the kicked run's last settled cycle, and of the DAC
       and bias with ``vring`` held at its mean
     - Short-circuit noise current of each node, 1 kHz to 1 GHz
   * - ``hops_*`` (each temperature that the ramps' moves need beyond its
       kept transient)
     - From the operating point at the first move's band, word and code:
       each move that the ramps made, with its band or word and its code
       changed together, each after a settled window before it
     - Lag, step and frequencies either side of each move

The chain runs first and alone, since every other ring run starts from its
fit. The corner's run and the two other temperatures then run side by side.
Each other temperature joins its lock band of each ratio to the reach as
soon as it has them, and every table waits for the reach before it measures
its bands. For each ratio the reach runs from the lowest to the highest lock
band of the three temperatures, one band beyond each, and the tables measure
the bands of all three ratios. The moves as met come last, after the ramps
that need them (see Ramps and moves). The noise runs start when the kicks
are done. The detector's run takes the third simulator while the chain runs.
At most three simulators run at once, except for the moves, which come last,
often with the machine to themselves in a fault's run, and share six. In
each round the first group of moves at a temperature continues that
temperature's kept transient, which spares a start from the operating point
and its 80 ns of settling, and any further group runs in a ``hops_*``
transient of its own.

Windows about the lock band are fitted to the edges with the divider's
pattern, a shape that repeats every ten ring edges, taken out. The pattern
is about 1 ps peak at ff_cold, and a 16 ns window, which cuts it, read the
frequency tens of ppm off. Lock-point windows are 20 ns (two divider
periods), the other bands 20 ns and the windows of the moves 15 ns.

Opening a bank switch leaves its plate charging through the holder, while
closing one settles at once. After a change from band 63 to band 12 at tt
(bits 5, 4, 1 and 0 released) the frequency was still 364 ppm low 100 ns
later and within 50 ppm after about 125 ns. Bit 0 alone (15 to 14 at tt) and
bits 1 and 2 (31 to 29 and 27 at ff_cold) settled within 10 ns, bit 3 (31 to
23 at ff_cold) in 20 to 30 ns. A window therefore waits 3.6 ns for each unit
of the widest bit opened, 6.5 time constants of that plate, and 12 ns at
least. Each table visits next the band that settles soonest, and a code
change waits 30 ns.

Tracking units
~~~~~~~~~~~~~~

The model's ring runs with the tracking word that the logic drives, at
f_mid / (1 + f_mid (sum of the set units' shares less that of units 0 to 7)),
where f_mid is the band tables' frequency, measured with the word at its
middle. The word walk measures those shares at each temperature, in the
lock band at the lock code with the code held, before the run's band
windows. The word jumps from its middle to all units clear and then sets
units 0 to 15 one at a time, and a unit's share is the period with it set
less the period without it. Each window follows its move by 4 ns, since a plate of
the tracking bank rests at ``vr`` whether its unit is set or clear. In the
125 C table of a run at ff_cold (commit 4f2888b) the period was flat within
the divider's pattern from about 4 ns after each move. A jump of eight or
nine units with the code held is different. It moves the ring's frequency by
8 to 10 %, and at tt and -40 C the period still crept by about 0.03 ps a ns
15 to 30 ns after one (run ``try_tt`` of commit 5da7f7f). The jumps to all
clear and back to the middle therefore wait 60 ns. An earlier walk (8 to 0,
then a jump to 9 and up to 16, each jump waiting 12 ns) read unit 8, the
unit that the step measurement moves, 0.1 to 0.5 ps off its neighbours at
tt and ss_hot, about 1 to 5 %. Walking after the band windows instead
spared them the jump back, but the band walk then ended far from the lock
band, and the return, behind a plate of bit 5 opening, took about 0.5 us
more of ring transient at ff_cold (a run of commit 182e0aa). How much of the
creep is left in the first band window, 60 ns after the jump back, was not
measured.

Each window's period is the mean over exactly ten periods, one divider
pattern, which takes the pattern out whatever its shape. At ff_cold the
pattern moves single periods by about 1 ps, and a window of 8 edges holds
less than one pattern, so a first walk fitted such windows with one pattern
for the whole walk. A ten-period mean moves by about 0.04 ps with the edges'
own scatter, yet a unit's share moved by up to 0.2 ps between four walks at
ff_cold at 27 and 125 C, and by up to 0.6 ps at -40 C (unit 4 read 5.62,
6.14, 5.83 and 6.20 ps, commits 4f2888b, 36ae450, 182e0aa and 8e79744).
That is up to 3 % of a share at 27 and 125 C and 10 % at -40 C, 0.4 to
1.3 codes at ff_cold. The cause is not found. The last walk, first in its run
and after 60 ns at all units clear, was the smoothest.

The walk takes 17 windows of 12 ns and two jumps, about 0.4 us a temperature. The hop plan
that the corner's run made before the tracking bank, a chain of band
changes of the binary bank with the code held and a fit of their lags in
units released and grounded, is no longer run. Drift tracking no longer hops
the binary bank except at an end of the word, and every such hop is measured
as met. The model's other band changes (band search, frequency-loop
retries and a preset start) therefore take no lag. They come before the
frequency loop and the alignment, which take up any phase that they leave.

The earlier bench kept the band tables, the kicks, the hops and the noise
runs between runs (see the failure notes), simulated the bias's start-up at
the corner, and ran a seven-band chain and fit of its own at each
temperature. Its first band after a chain waited 100 ns after opening plates
as wide as bit 5, which, from the run of that change above, left the band
about 200 ppm low.

The decision time is measured from the rising edge of ``ref`` at the detector
to the change of ``lead`` that the new sign causes. The logic samples ``lead``
on the next rising edge, so a decision that settles 0.2 ns (the sampling
flop's setup) before it gives D = 2, and each further period adds one. A
decision just after the next rising edge, as a retiming flop on the wrong edge
would give, reads as D = 3 in the tests. ``lead`` is loaded by 5 fF of wire
and 2 fF for the logic's sampling flop.

The kicks start 20 ns after the lock code's window, 200 ns after the
operating point, at 12 fC into ``n1`` and 4.618 ns apart. A kick run of its
own from the operating point, as the bench first had, saw the period fall by
about 0.9 ps over the first 50 ns at ff_cold. The shifts are still fitted with a
drift of the phase up to the fourth Legendre polynomial over the run, beside one period, the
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

At the other two temperatures the fine range is the fit's, scaled by the
ratio of the fine range measured there to the corner's own, both from the
same two codes in the corner's lock band (``fine_range_ratio_*``). The
table's lock point comes from these rows, scaled to that band's measured
frequency. At every temperature the rows are then scaled band by band to the
bands measured about the lock bands, and the bands beyond take the scale of
the nearest measured one. The bands far from the lock bands serve only the
first steps of the band search, which clear the target by several band
steps. The printed misfits at the other temperatures are against the
corner's fit, so they hold the drift with temperature too.

The code delay is the mean of the equivalent delays of the lock point's two
code steps, the rise of 32 codes and the fall of about 16 to the lock code,
each found from the phase lost against an instant step. The loop moves the
code both ways, and the rise reads slower (0.94 against 0.67 ns at tt, where
the ``loop`` bench's rising step of 16 codes gave 0.97 ns). A step's delay
is a phase error of a few ps over the step, so it scatters: at ff_cold the
fall alone read 0.41, 0.80 and 0.21 ns in three runs whose start and windows
differed.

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
  crossing on the unit circle and refines it with brentq. The bench prints it
  as ``closed_loop_bandwidth_mhz`` beside the rows' figure, and no row
  reads it.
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

The cold start calls ``loop_model.cold_start`` at the corner's temperature
and ratio 10, with 0 and 2 forced retries, and takes the worse of the two.
Its alignment moves the divided edge as the transistor divider does. The
bench measures the divider's net move of a later and an earlier move at
ratio 10 with ``model.divider_moves``, at its ten phases of the issuing
reference edge after a divided rising edge (0.5 to 9.5 ns, 1 ns apart), on
one simulator while the tracking run goes on. In the model, as in the RTL,
each divided edge clocks the divider program, and a toggle of ``align_move``
steps the one divided period that starts on the second divided edge after
it. That period takes N plus the net move at the phase nearest the toggle's,
taken round the period, and every other period takes N. Without a table the
step period takes N + 1 or N - 1. The bench prints the table, one line a
phase and direction, with ``divider_wrong_moves_ratio_10``, the entries that
do not move the edge by the wanted period, each alignment's moves with their
phases and net moves, and the runs of the sequencer's states in each cold
start.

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

Ramps and moves
---------------

Each ramp runs the time-domain model from -40 to 125 C or back at 5 C/ms,
with the corner's measured random walk (``loop_model.ramp``). The ramps run
at ratios 8, 9 and 10 in both directions. The first of each ratio and
direction starts with a cold start at its first temperature, and its lock
point is the calibrated one. Two more restart from that lock by a preset
start, entering the ladder at rung 2 with ``STEP_PRESET`` at 0 so that the
learnt step is kept. Their lock points lie near each end of the lock band's
overlap, which we take as the codes from one band step (of the lock band)
above code 0 to one band step below 255, where both neighbours of the lock
band also reach the target. Among the bands measured at the first
temperature, the one whose code for the target is lowest in that span and the
one whose code is highest are taken. These two ramps make the hops that the
calibrated ramp may not, and they are printed, not judged. The four ramp
rows take the worst of the calibrated ramps over the three ratios.

The ramps at 800 and 900 MHz take the corner's random walk, code delay and
detector, all measured at 1 GHz. The ring decks keep the divider at 10,
whose load repeats every ten edges whatever the ratio.

Drift tracking moves the tracking word by one unit and re-centres the
integral word by the predicted step on the same edge, so the code moves with
the word. At an end of the word it hops the binary bank by one band instead,
with the word left at that end, all set for a slower band and all clear for
a faster one (see the tracker in ``rtl/pll_ctrl_track.sv`` and the bit-exact
model). Each drift move that the ramps make is measured in that way on the
schematic, at a tabulated temperature. The run holds the move's band, word
and code before it for a 15 ns window, then changes the word or the band and
the code that the logic loaded in one ``alter`` block, through the bench's
1 kohm drivers. The lag is the phase of the settled edges against an instant
change, from lines fitted with the divider's pattern taken out (the ``track``
bench's ``move_lines``). The settled window is 15 ns long and starts 4 ns
after a word move, as in the ``track`` bench, and 30 ns after a band hop, or
3.6 ns a unit of the widest bit opened where that is longer. A move's step in
codes is the code moved less the change of frequency over the DAC gain,
signed so that a step larger than the code moved leaves the ring short of the
old frequency. The logic's re-centring error is its predicted step less this
step. Before each window the code or word goes back and settles for 4 ns,
as it does in the ``track`` bench.

A word move is keyed by its unit and direction at each temperature, and a
band hop by its two bands. A unit's share of the period depends on the
ring's current, which the code sets, but hardly on the band, since a band
only adds load to the same three nodes. So a word move is measured once at
each temperature at the median band and codes of the ramps that make it, and
the log names that band and those codes.

The band acts at once and the code only after the code delay, so for that
time the ring runs at the new band and the old code, a step away. The phase
that this gathers is the skew, which we take as the code delay times the
step's change of frequency, over the frequency. The code delay is the
corner's measured rise for a move that raises the code and its fall for one
that lowers it. A tracking line reaches its unit's switches through a delay
in the ring cell that matches the DAC's, so for a word move this skew is an
upper bound. The skew is an estimate and is printed beside the disturbance,
which already holds it.

The ramps and the measurements alternate, since the moves that a ramp makes
depend on the moves' figures.

1. Every ramp runs on the band tables and the unit shares of the word walk,
   with no lag at any move.
2. Each drift move that was made without measured figures is measured at
   the tabulated temperature nearest to where it was made when that lies
   within 5 C, and otherwise at the tabulated temperatures either side,
   whose figures are then interpolated linearly.
3. Every ramp that made a drift move without measured figures runs again,
   and step 2 follows, up to three rounds of measurement. A calibrated ramp
   with a move still not measured gives no row figure.

In a ramp a measured word move delays the phase by its measured lag (the
oscillator's ``unit_lags``, by temperature, unit and direction) where word
and code take effect. Each ramp's unit table is the word walk's with the
measured share of every word move that it made in the round before, so the
frequency after the move is the measured one. The share is what the move
changed of the period less the code's own part, which the band table gives.
A measured band hop delays the phase by its lag, and the new band is scaled
so that the code before the hop, moved by the measured step, gives the
frequency before it. The logic's own prediction then leaves the measured
re-centring error. The word moves of a start (the step measurement and the
frequency loop's return) take no lag, and the ramp rows do not wait for
them. For each move of each ramp the bench prints the kind, the unit and
band or the bands, the temperature and the measured temperatures taken, the
codes, the disturbance, the skew, the predicted and measured steps and the
re-centring error.

The band or word is set at the end of a window, at no set phase of the
ring's cycle, while the loop changes it a fixed delay after the divided
edge. A carry's lag moves with that phase (176 to 290 ps for 7 to 8 at
ss_hot and 27 C), so each measured disturbance is one point of a range. This
is open (see the failure notes, Hop lag moves with the ring's phase).

Results
-------

These figures come from the ``model`` bench run alone at each corner on this
8-core machine (``signoff sim signoff/pll.toml model --corner CORNER``, runs
``sim_model_tt``, ``sim_model_ss_hot`` and ``sim_model_ff_cold`` of commit
a3eff2d), on the schematic with the quiet bias line and the cascoded DAC and
the extracted detector. Phase noise, jitter and the detector figures are
estimates. The earlier bench's figures, in brackets, come from runs of
commit 2c7a0d8 set up in the same way, with nothing kept from an earlier run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Lock band, code
     - 14, 124 (14, 124)
     - 6, 94 (6, 95)
     - 29, 130 (29, 130)
   * - DAC gain (MHz a code)
     - 0.4383 (0.4382)
     - 0.4278 (0.4461)
     - 0.4490 (0.4548)
   * - Code delay, rise and fall (ns)
     - 0.937, 0.666 (fall 0.646)
     - 1.218, 0.826 (fall 0.608)
     - 0.757, 0.213 (fall 0.408)
   * - Decision time (ns), latency (cycles)
     - 5.383, 2
     - 5.502, 2
     - 5.290, 2
   * - Impulse sensitivity misfit (% of its rms)
     - 3.9 (5.4)
     - 2.6 (3.9)
     - 9.1 (8.3)
   * - Phase noise at 1 MHz, ring, DAC, bias (dBc/Hz)
     - -99.2, -103.6, -107.1
     - -98.0, -102.3, -106.9
     - -99.7, -104.8, -107.3
   * - Bias below the ring at 1 MHz (dB)
     - 8.0 (8.0)
     - 9.0 (8.8)
     - 7.6 (7.6)
   * - Random walk a reference cycle (fs)
     - 1186 (1188)
     - 1462 (1505)
     - 1003 (1007)
   * - Detector gain measured, solved (1/ps), ratio
     - 0.2741, 0.2763, 0.992
     - 0.2284, 0.2356, 0.969
     - 0.3011, 0.3012, 1.000
   * - Margin (deg)
     - 54.0 (54.2)
     - 54.7 (55.1)
     - 53.4 (53.5)
   * - Bandwidth (MHz), jitter (ps)
     - 3.61, 2.81 (3.62, 2.81)
     - 3.01, 3.31 (3.07, 3.38)
     - 4.04, 2.57 (4.06, 2.59)
   * - Cold start, worst of 0 and 2 retries (us)
     - 17.61 (16.37)
     - 16.90 (16.91)
     - 17.69 (17.02)
   * - Hop lag a unit released, grounded (ps)
     - 23.70, -6.59 (24.34, -8.23)
     - 35.85, -14.88 (31.48, -11.31)
     - 20.93, -5.77 (12.43, -1.15)
   * - Ramp up at ratio 10 with the fitted lag: slips, peak (ps), hops
     - 0, 20.9, 0 (0, 18.7, 0)
     - 0, 171.3, 1 (0, 489.3, 1)
     - 2, 1671.7, 2 (2, 1574.1, 2)
   * - Ramp down at ratio 10 with the fitted lag: slips, peak (ps), hops
     - 0, 18.2, 0 (0, 18.0, 0)
     - 0, 74.2, 1 (0, 40.8, 1)
     - 0, 157.0, 1 (8, 3339.1, 2)
   * - Ring transient simulated (us)
     - 1.638 (3.243)
     - 1.650 (3.439)
     - 1.974 (4.433)
   * - CPU time (s)
     - 311 to 316 (571)
     - 300 (569)
     - 413 to 448 (905 to 941)
   * - Wall time (s)
     - 184 to 192 (307)
     - 177 (299)
     - 255 to 284 (469 to 489)

CPU and wall time are for the bench alone on the machine, from repeated runs
where a range is given. The runs shared the machine with other work, which
made the same ff_cold chain take 63 to 73 s of CPU. The chain runs alone for
about a minute, then the corner's run, about 0.75 us at tt and 0.9 us at
ff_cold, sets the wall time. The CI run of commit 62294f3 gave 874 to 1275 s
of CPU a corner beside the loop runs, where the earlier bench took 571 to
941 s alone here. Three corners side by side need nine simulators at most, so
on an idle 8-core machine they should take a little longer than the slowest
corner alone. That was not run here.

The bias line lies 6 dB or more below the ring's own devices at 1 MHz at
every corner, and the tracking runs hold without a slip. The measured and
solved detector gains agree within 10 % at every corner, so margin and
bandwidth are taken at the solved gain. Their figures at the measured gain
are printed beside them as ``measured_gain_*``. The time-domain model's
random walk carries only the white noise, so its cold start and ramps do not
see the bias line's flicker.

Where the figures moved, these are the causes.

- The earlier bench opened plates as wide as bit 5 150 ns before its first
  lock-point window. At ss_hot the frequency was still rising by about
  200 ppm every 10 ns there, so the earlier gain read about 4 % high. Starting
  the corner's run in the lock band leaves nothing to settle.
- The code delay now holds the rise as well as the fall (see Fitting). At
  tt the rise agrees with the ``loop`` bench's rising step (0.971 ns).
- The cold start's lock time moves by whole rung windows. With the corner's
  measured bands moved by 50 to 200 ppm, less than a window's scatter, the
  worst of the two starts at tt read 16.4 to 19.5 us, since each of its two
  ladders needed three to five 64-cycle windows.
- The hop plan follows the reach. At ff_cold the 125 C lock band came out as
  25 (code 134) where the earlier bench's own fit gave 24 (code 111), so the
  reach lost band 23, the plan took the carry from 27 to 28 in place of the
  one from 23 to 24, and the lag a unit released moved from 12.4 to 20.9 ps.
- The falling ramp at ff_cold starts with a cold start at 125 C, whose band
  search counts divided edges over 64 cycles. That is one edge in 64, or
  1.6 %, against a band 24 that lies 1.15 % above the target at mid-code.
  On the earlier bench's tables the search read band 24 as slow and the
  start ended in band 24 at code 101, two hops from the -40 C band, with
  8 slips. On the new tables, whose bands 24 to 30 agree with the earlier
  ones within 1.5 codes, it ended in band 25 at code 135, one hop away,
  with no slip. The earlier tables with the new hop lag and gains still
  gave 8 slips, and the new tables with the earlier hop lag and gains gave
  none.
- At ss_hot the rising ramp makes its one hop with the measured lag, and
  its peak (171.3 ps, 132.4 ps in a run before the code delay took the mean
  of both steps) misses the 100 ps limit, as the earlier bench's (489.3 ps)
  did. The row was last met with an instant hop.

Ramps with hops as met
~~~~~~~~~~~~~~~~~~~~~~

The bench that measures each hop as the loop meets it and ramps at ratios
8, 9 and 10 was run at each corner, one corner at a time, while other work
shared the machine (runs ``fin_tt``, ``fin_ss_hot`` and ``fin_ff_cold`` of
commit 3b29d82, schematic). Its lock points, margins, bandwidths and
jitter match the table above, and its cold starts (17.06, 16.55 and
18.54 us) lie within the scatter given there. The disturbances are single points of
the range that the ring's phase at the hop allows (see Ramps and moves). The
ramps from the calibrated lock points give the rows.

.. list-table::
   :header-rows: 1

   * - Ramp (slips, peak in ps, hops)
     - tt
     - ss_hot
     - ff_cold
   * - Ratio 8, up
     - 0, 18.7, 0
     - 0, 23.7, 0
     - 0, 1216.2, 2
   * - Ratio 8, down
     - 0, 18.1, 0
     - 0, 43.7, 1
     - 2, 1379.7, 1
   * - Ratio 9, up
     - 0, 18.2, 0
     - 2, 1234.5, 1
     - 2, 1305.3, 3
   * - Ratio 9, down
     - 0, 18.0, 0
     - 0, 36.9, 1
     - 8, 3288.4, 2
   * - Ratio 10, up
     - 0, 19.2, 0
     - 0, 24.5, 0
     - 2, 1654.4, 2
   * - Ratio 10, down
     - 0, 19.4, 0
     - 0, 84.9, 1
     - 10, 4818.7, 3
   * - Worst ramp from an end of the overlap
     - 0, 682.6, 1 (ratio 10, up)
     - 0, 872.3, 2 (ratio 9, up)
     - 14, 3726.0, 4 (ratio 9, down)
   * - Largest re-centring error (codes)
     - +10.38 (12 to 13)
     - +13.32 (8 to 9)
     - +24.94 (24 to 25)
   * - Largest disturbance (ps)
     - 22.3 (16 to 17)
     - 295.5 (7 to 8)
     - 408.7 (31 to 32)
   * - Hop runs, simulated (us) and CPU (s)
     - 0.750, 140
     - 2.100, 381
     - 4.476, 782
   * - CPU time (s)
     - 617
     - 820
     - 1458
   * - Wall time (s)
     - 295
     - 422
     - 762

Every ramp that slips makes a hop whose re-centring error is 12 codes or
more.
The logic re-centres by the step that it learnt at the lock band's lower
boundary, and the bank is not binary (case 39 of the design review), so a
step learnt across a carry misses a hop across bit 0 and the reverse. At
ff_cold the falling ramp at ratio 10 starts in band 24 and learns 58.5 codes
across the carry from 23 to 24, then hops from 24 to 25, whose step is
32.3 codes. At ss_hot the rising ramp at ratio 9 learns 81.9 codes across
7 to 8 and hops from 8 to 9 (66.0 codes). At tt the calibrated ramps make no
hop at any ratio. The ramps from the ends of the overlap that hop there miss
the peak limit by the same kind of error (about 10 codes) without a slip.
The carries' own disturbance (up to 409 ps at ff_cold) adds to this where a
ramp crosses one.

The hop runs raised the bench's CPU from 300 to 448 s a corner to 617 to
1458 s. At ff_cold 40 hops were measured (a hop at a temperature), 19 of
them at 27 C in one run of 2.06 us. The 20 ns windows cut the ss_hot run from 869 to 820 s and
its hop runs from 441 to 381 s against a run with 30 ns windows.

In the clean-clone CI run of f4e7f19, on the ring with the tracking bank held
at its middle, the bench took 1088, 1329 and 3098 s of CPU (tt, ss_hot,
ff_cold) and 1623, 1789 and 3405 s of wall time beside the other benches,
and at ff_cold 2159 s of CPU and 1152 s of wall time in the retiming-edge
fault's run, which found a margin of 41.4 deg there. With the tracking bank
the band tables moved (lock bands 9, 2 and 23 at ratio 10), and the
calibrated ramps at tt and ss_hot made no hop at any ratio (peaks 17.6 to
29.1 ps), nor did any ramp at tt from an end of the overlap. At ff_cold they
hopped two or three times each. They slipped rising at ratios 8 and 9 (2
slips each, peak 1946.8 ps at ratio 9) and falling at ratios 8 and 10 (16
and 4 slips, peak 4963 ps at ratio 8), and the two that held peaked at 539.1
and 347.8 ps, with re-centring errors of -15.9 to +26.1 codes and
disturbances of 3 to 63 ps at their hops. The largest disturbance measured
there was 436 ps, for 32 to 31 from an end of the overlap.

With the retiming-edge fault of the sign-off configuration planted (run
``fault_model_tt`` of commit a3eff2d, on a copy of the tree with the patch
applied and the detector's layout built again), the bench simulated the
chain, the corner's run, both other tables, the noise runs and the decision,
as its log lists, and found the decision at 10.342 ns, a latency of 3 cycles
and a margin of 43.0 deg, against 5.383 ns, 2 cycles and 54.0 deg on the
clean design. It took 365 s of CPU and 230 s of wall time.

Ramps with the tracking word
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the controller moving the tracking word (drift tracking one unit at a
time, the binary bank only at an end of the word), the bench was run alone
at ff_cold, tt and ss_hot, one corner at a time, with four simulators for
the moves (runs ``m_ff_cold`` and ``m_tt`` of commit 7e29b86, and
``try_ss_hot`` of commit 5da7f7f, schematic, ``MODEL_HOP_SIMULATORS=4``).
Every row of the bench was met at every corner. Jitter is an estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold
     - tt
     - ss_hot
   * - Ratio 8, up and down: slips, peak (ps), drift moves
     - 0, 29.7, 3 and 0, 34.3, 7
     - 0, 19.2, 0 and 0, 17.4, 0
     - 0, 27.8, 0 and 0, 27.9, 0
   * - Ratio 9, up and down
     - 0, 31.4, 2 and 0, 34.7, 6
     - 0, 19.9, 0 and 0, 18.0, 0
     - 0, 25.9, 0 and 0, 26.9, 0
   * - Ratio 10, up and down
     - 0, 30.5, 3 and 0, 32.7, 7
     - 0, 20.4, 0 and 0, 19.4, 0
     - 0, 28.4, 0 and 0, 25.6, 0
   * - Word moves of the calibrated ramps: re-centring error (codes),
       disturbance (ps)
     - -1.9 to +2.0, -1.1 to +2.9
     - none
     - none
   * - Ramps from the ends of the overlap that reached an end of the word
     - 4 of 12, one band hop each, 2 slipping (314 and 13 slips)
     - none, and no move
     - none, 3 with one or two word moves
   * - Unit step at the lock point, -40, 27 and 125 C (codes)
     - 12.2 to 14.2, 12.3 to 14.4, 13.7 to 16.6
     - 21.5 to 24.5, 22.1 to 25.3, 22.8 to 26.1
     - 17.8 to 20.7, 22.8 to 26.5, 29.3 to 31.5
   * - Moves measured: word moves, band hops
     - 41, 8
     - 0, 0
     - 7, 0
   * - Cold start (us), margin (deg), bandwidth (MHz), jitter (ps)
     - 17.76, 53.4, 4.04, 2.70
     - 17.67, 54.0, 3.62, 2.98
     - 17.02, 54.1, 3.06, 3.81
   * - CPU, wall time (s)
     - 1901, 766
     - 672, 290
     - 739, 311

At ff_cold the calibrated ramps moved the word two to seven times and never
reached an end of it. Their word moves were re-centred within 2.0 codes and
disturbed the phase by 2.9 ps at most, so they peaked at 29.7 to 34.7 ps,
where the calibrated ramps on the binary bank's hops peaked at 347.8 to
4963 ps with up to 16 slips in the CI run of f4e7f19. The 41 word moves
measured there lagged -1.5 to +3.3 ps. The ramps from the ends of the
overlap that ran out of units fell back to one band hop each, re-centred
7.0 to 29.5 codes off, and two of them slipped, rising at 900 MHz from band
32 (the carry from 32 to 31 lagged 384 ps) and falling at 900 MHz from band
23. The measured band hops lagged 4.9 to 395.3 ps. At tt no ramp moved the
word, even from the ends of the overlap. The ss_hot column comes from run ``try_ss_hot`` of commit 5da7f7f, with the earlier walk (8 to 0, then 9 to 16). The run ``m_ss_hot`` of commit 7e29b86 stopped in its word walk, whose 12 ns windows held fewer than eleven edges with every unit set at 125 C. With 14 ns windows (run ``m_ss_hot`` of commit b1119c6) every row was met again, the calibrated ramps peaking at 29.3 ps rising and 27.2 ps falling without a move, in 732 s of CPU and 303 s of wall time. In both runs only three ramps from the ends of the overlap moved the word at ss_hot, re-centred 1.6 to 7.5 codes off. The worst of them cleared unit 7 near -14 C with the step learnt at 125 C, where a unit is about 30 codes against 22 there, and peaked at 145.6 ps (commit 5da7f7f) and 308.5 ps (commit b1119c6) without a slip. The logic keeps each crossed unit's own step, but a unit's first crossing takes the step learnt at the start temperature.

A run of commit 8e79744 at ff_cold, before main's two-stage re-centring
prediction was merged, gave the same ramps, moves and figures.

Against the profile of commit 67b6c08 at ff_cold (768 s of wall time and
2012 s of CPU alone, with six simulators for 39 hops of the binary bank and
1165 s of CPU in its hop runs), the bench no longer runs the hop plan but
walks the word at every temperature (about 0.4 us each), and it continues
the corner's and the tables' transients for the moves, so that three of the
four transients of the moves at ff_cold spared a start. Its 49 moves took
about 3.4 us of ring transient, 1.14 us of it in the one ``hops_*`` run. At
ff_cold it took 1901 s of CPU and 766 s of wall time, against the 25 minutes
(1500 s) and 10 minutes aimed at. An earlier order of the walk, with 12 ns
after its jumps (run ``try2_ff_cold`` of commit 5da7f7f), took 1534 s and
616 s with the same ramps. Three corners with the fault's run at ff_cold
were not run together here.

The phase noise figure is from the tt run of the CI run of commit f4e7f19,
by source, free running and in the loop (``python -m model.noise_plot`` on
that run's folder), with the tracking bank held at its middle.

.. image:: figures/phase_noise.png

Cold start with the divider's moves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the program taken on the divided clock, every entry of the divider's
table moved the edge by the wanted period at every corner, so the alignments
ran on exact moves (clean-clone CI run of commit c7b11cd, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Wrong entries of the table at ratio 10, of 20
     - 0
     - 0
     - 0
   * - Cold start without and with two forced retries (cycles)
     - 1717, 1651
     - 1586, 1658
     - 1586, 1660
   * - Moves of the two alignments, without retries
     - 5 and 6 earlier
     - 5 and 5 later
     - 5 and 5 later
   * - Moves of the two alignments, with two retries
     - 5 and 5 earlier
     - 5 earlier, 5 later
     - 5 earlier, 5 later
   * - Cold start, worst of the two (us)
     - 17.17
     - 16.58
     - 16.60
   * - Margin (deg), bandwidth (MHz), jitter (ps)
     - 54.0, 3.62, 2.98
     - 54.1, 3.06, 3.81
     - 53.4, 4.04, 2.70
   * - Calibrated ramps, worst peak rising and falling (ps), slips
     - 20.7, 19.4, 0
     - 28.3, 30.5, 0
     - 31.5, 42.8, 0
   * - CPU, wall time (s)
     - 1572, 1416
     - 1781, 1532
     - 3850, 2556

Every move was right. The frequency loop leaves the divided edge about half
a reference period from the reference edge, and each alignment took five or
six moves of one output period, 1 ns apart in phase. At tt the start without
retries failed one window of its second ladder (320 cycles against 192),
which sets the row there. The cycles of each phase are given in Controller
logic, Cold-start time. At ff_cold two ramps from the ends of the overlap
slipped, as under Ramps with hops as met (314 periods rising at 900 MHz from
band 32 and 13 falling at 900 MHz from band 23, as in the runs of 7e29b86).
