Design failures
===============

Each entry gives what failed, why, and what was changed.

Logic reset testbench saw unknown outputs
-----------------------------------------

The Icarus reset test drove ``rst_n`` to 0 at time zero. Icarus raises no
falling edge on a signal that starts at 0, so the asynchronous reset waited
for the first clock and every output was unknown before it. The testbenches
now start ``rst_n`` unknown and assert it at 100 ps, as at power-up. The RTL
was not changed.

Divider stuck at 8
------------------

The swallow signal entered the second, dynamic stage of the TSPC count flop.
It rose during the evaluate phase and discharged that stage, so ratios 9 and
10 both divided by 8. Every count-flop input now enters the first stage (a NOR
with ``p``), and the swallow and modulus flops are merged into one.

Detector offset of +42 ps
-------------------------

The data edges reached the StrongARM latch about 40 ps before its effective
sampling instant, which lies about 25 ps after its clock edge. The offset was
+42 ps at tt and +60 ps at ss_hot. A four-stage data chain now delays the data
to the sampling instant, and the clock driver's width trims the rest (0.5 ps
at tt).

Detector hysteresis
-------------------

The NAND inputs of the SR latch loaded the latch outputs differently depending
on the stored state, which gave about 2 ps of hysteresis. Inverter buffers
between the latch and the NANDs cut it to 0.01 ps.

Detector offset spread
----------------------

The offset sigma was 4.7 ps over mismatch. It came from delay mismatch in the
input inverter chains, not from the latch, since a latch four times wider
changed nothing. Both chains are now four times wider, and sigma is 1.0 to
1.9 ps over the corners.

Detector bench time step
------------------------

A 10 ps maximum step moved the measured offset by 0.8 ps. The bench keeps a
5 ps step.

Time-step failure at breakpoints
--------------------------------

Loop decks aborted with "Timestep too small" exactly at a breakpoint or at the
stop time. The maximum step of 20 ps divided the 10 ns grid of the sources, so
a run of maximum steps ended a rounding error short of the breakpoint and the
last step was 2.5e-23 s. The maximum step is now 19.7 ps, off the grid.

Wrong preset from an unsettled first segment
--------------------------------------------

The preset search steps band and code every 20 ns in one transient. Its first
segment began 10 ns after the operating point, before the ring had started,
and read 823 MHz where the ring ran at 1185 MHz. The preset then lay 12 %
off. The ring now has 50 ns to start, and the search stops if frequency does
not rise with code in every band it measured.

Transistor loop past its time limit
-----------------------------------

The first whole transistor runs stopped at the 45-minute limit. ngspice kept
every node of about 520 devices for every time point, 2.8 GB, and XSPICE's
presence and a loaded machine slowed each step further. The deck now saves
only the vectors it measures. At the time we also set ``bypass=1`` and
``reltol=2e-3`` to gain speed, which turned out to be the cause of the next
failure.

Model tests too loose
---------------------

``pytest.approx`` has a default absolute tolerance of 1e-12, which let wrong
picosecond figures pass: a planted factor of 1.25 got through. The model and
measurement tests now set the tolerance explicitly.

Phase margin off by 360 degrees
-------------------------------

The linear model's phase margin jumped by 360 deg when the low-frequency phase
sat just past -180 deg. The unwrapped phase was then anchored at its lowest
frequency. The margin now comes from python-control's stability margins,
which take the phase at the crossing modulo 360 deg.

Transistor loop does not lock at typical
----------------------------------------

The first whole transistor run at tt never raised the lock flag. The ladder's
phase wandered by up to 300 ps and, once in tracking gear, the phase ran to
+1.5 ns with ``lead`` held at 1. The same logic and detector around a fitted
XSPICE oscillator locked in 3.84 us.

The cause was the simulator, not the loop. With ``bypass=1`` the ring's
frequency at a fixed code wandered between 892.8 and 900.3 MHz over 25 ns
windows, about 4 codes rms, which is ten times the tracking gear's
proportional step. With the default ``reltol`` and no bypass it held within
0.02 MHz. Every loop deck now uses ``.options klu``, ``method=trap``, the
default ``reltol`` and no bypass, and the ``loop`` bench measures the wander
at a fixed code in its open-loop segment and stops above 0.1 code.

A rung that had not settled still handed its mean to the next one. The ladder
now steps down only after a window of balanced and alternating decisions, and
a failed window goes up a rung. The whole transistor loop now locks at tt,
ss_hot and ff_cold.

Bias held through a fast start
------------------------------

To save the bias wait, we tried to start the loop from an operating point with
the bias nodes held at their enabled values and to write the registers on a
burst of reference edges 0.5 ns apart. The logic's reset holds ``bias_en``
low during the burst, and 3.5 ns were enough for the enable circuit to shut
the multiplier. The ring fell to 333 MHz and was still 1 % slow 150 ns after
the enable, so the wait could not be cut to 16 or 20 cycles as planned. The
loop now starts powered down, as a preset start on the chip does, and waits
the reset value of ``WAKE_CYCLES``.

Phase step against the model
----------------------------

With a 100 ps step the transistor loop recovered half the step in 25, 19 and
30 cycles at tt, ss_hot and ff_cold, and the time-domain model from the same
presets in 25, 26 and 24. The 20 % limit is missed at ss_hot and ff_cold.
The limit cycle's phase at the step accounts for up to 2 cycles. The model
takes the code gain averaged over codes 96 to 160, while the locked loop
dithers over a few codes. A ring-only run of every second code within 6 of
each lock code showed the DAC's local step to be uneven. At ff_cold the
two-code steps run from 0.28 to 0.63 MHz a code against an average of 0.436,
and the lowest lies across codes 125 to 127 where the loop locks, which fits
the slower recovery there. At ss_hot they run from 0.40 to 0.47 against
0.421, which does not explain the faster recovery. The binary LSB weights,
made of series stacks of the unit source, are the likely source of the
unevenness.

Single codes measured over 30 ns showed the rest. At ss_hot the step from
code 103 to 104 is 0.56 MHz, against 0.41 on either side, and the loop holds
at a mean code of 103.9, so the recovery crosses that step. At ff_cold the
whole loop holds at 126.9 while the preset run puts 1 GHz at 127.3, so the
recovery runs over codes 126 to 127 (0.31 MHz) and not 127 to 128 (0.65 MHz).
The bench now measures five codes about the preset, and the model takes its
gain over the one code below the mean code held before the step. The CI
run then gave 7.4, 9.5 and 11.1 % at tt, ss_hot and ff_cold. The DAC's
unevenness itself is not fixed; the tracking gear sees it as a gain that
moves by up to 2 to 1 from code to code.

Bias noise inside the loop band
-------------------------------

The model bench's first noise estimate (impulse sensitivity from charge
kicks, ``.noise`` at bias points of the cycle) put the bias generator's noise
at -67 to -68 dBc/Hz at 1 MHz on the ring at every corner, 30 dB above the
ring's own devices and 35 dB above the DAC's. The bias current feeds every
DAC source and the base current at once, so its noise moves the whole ring
current coherently, and the ``pbias`` filter (2 kohm and 4.1 pF) has its
corner near 19 MHz, above the loop band. With this noise no detector error
is consistent with the loop's own noise, and the model gives no margin,
bandwidth or jitter.

A quiet line was then built and measured. A 2 Mohm filter with 15 pF of PMOS
gate (a corner near 5 kHz) and a fast start around the resistor, timed from
the mirror's own current, brought the bias to about -108 dBc/Hz at 1 MHz at
every corner (model bench, schematic, estimate), and the model then gave
margin, bandwidth and jitter at every corner. Two earlier tries of the fast
start failed. A timer run from the start-up kick ended it before the output
mirror conducted, and ``pbias`` was left 0.4 V short and crept for 30 us. A
boost copy of the mirror hung 5 pF of gate on the multiplier, and switching
it off kicked the mirror by 100 mV just before the bypass opened.

The quiet line was not kept at first. Its 35 us node holds whatever it is
given, and in the whole transistor loop (``loop`` bench at each corner,
schematic) the ring ran 3.5 to 3.9 codes above its presets at tt and ff_cold
0.4 us after the enable, though the same code had given the preset frequency
from a settled operating point. At ss_hot the ring was still moving by a code
every 30 ns at the end of the 64-cycle wait, so the open-loop wander check
stopped the run. At tt the loop left the ladder's fourth rung with a 490 ps
error, stepped up and did not raise ``locked`` within the bench's window. A
DAC code step of 16 codes also left 0.29 code on ``pbias`` for the same 35 us.
The likely path was the gate-drain capacitance of the 430 base and DAC
sources, which couples every move of ``vring`` into ``pbias``.

The line that was kept is the third. Every base and DAC source now has a
cascode (L = 0.25 um) whose gate, ``pcas``, comes from a self-cascode replica
fed from the quiet line, so a move of ``vring`` reaches ``pbias`` only through
the cascode's gain of 30 to 40. The line itself is 3.7 Mohm of
``res_high_po`` and 13.1 pF on ``pbias`` at tt, and a timer charged by one
unit of the bias current opens the bypass switch 345, 474 and 254 ns after
the enable at tt, ss_hot and ff_cold. In the ``bias_line`` bench (schematic)
the DAC current was within 0.010 to 0.024 code of its settled value after the
cold wait and within 0.017 to 0.025 code 2 us after a 64-code change. In the
``loop`` bench the ring was within 0.05 code of its final frequency 0.26 to
0.35 us after the enable, and the loop locked at every corner. The model
bench put the bias 8.0 and 8.8 dB below the ring's own devices at 1 MHz at tt
and ss_hot (estimates). The failures met on the way are the next entries.

Quiet line: output mirror on the multiplier
-------------------------------------------

The first quiet line took its output mirror from the multiplier's NMOS gate,
which loaded the multiplier and slowed its start to 35 ns. The mirror now
takes its current from the PMOS gate through an NMOS pair of its own.

Quiet line: bypass switch too weak at ss_hot
--------------------------------------------

With a switch 1 um wide the line had not settled at the end of the wait at
ss_hot. The switch is now 2 um wide, with its body on the diode's node.

Quiet line: cascode gate slew
-----------------------------

``pcas`` first took 280 ns to follow the enable, because its replica was too
small for the cascode gates it drives. The cascodes are now L = 0.25 um,
3 um a unit, and the replica 12 units. Cascodes of L = 0.15 um gave a gain of
only 3.6 to 7, which let ``vring`` back onto ``pbias``; L = 0.25 um gives 30 to
40.

Quiet line: switch leakage at 125 C
-----------------------------------

At ss and 125 C the line settled 2.6 codes low. The bypass switch's and the
dummy's junctions on the substrate leaked 46 pA out of ``pbias``. Both now sit
in a p-well of their own, in deep n-well, tied to the diode's node, so their
junctions see almost no voltage. The p-well's junction to the deep n-well is
not in the simulation, because the kit's deep n-well diode model gave values
that do not fit a junction, so the remedy rests on the layout.

Quiet line: dummy width
-----------------------

The dummy cancels the switch's channel charge when the bypass opens, and the
result is sensitive to its width: 1 um left the line 0.12 code high, 1.25 um
0.33 code low, and 1.07 um within 0.05 code.

Quiet line: cascode bias noise
------------------------------

The first replica's mirror put the flicker noise of small devices on
``pcas``, at about -107 dBc/Hz at 1 MHz, as much as the line. The mirror is now
L = 4 um, W = 4 um, four in parallel.

Quiet line: drift that was the time step
----------------------------------------

Trapezoidal integration at a 0.1 ns maximum step showed the line drifting by
1 to 1.7 codes over microseconds in the ``bias_line`` bench. Gear
integration, or a 20 ps step, removes it, so it was the integration and not
the circuit. The ``bias_line`` bench uses gear; it holds no loop, so the
loop decks' rule of trapezoidal integration does not apply to it.

Loop bandwidth set by its own dither
------------------------------------

With the bias noise left out, the linear model on the spectra of the model
bench's schematic runs gave 6.1 to 7.3 MHz and 44.9 to 48.5 degrees at the
three corners, against 2 to 5 MHz and 50 degrees. At a
tracking proportional step of 0.375 code the detector's rms error stays near
3 ps whatever the noise, because the loop's own limit cycle sets it, and the
bandwidth then goes with the step. The tracking proportional gain is now
0.1875 code, and rungs 1 to 4 multiply both gains by 32, 16, 8 and 4 so that
acquisition keeps the gains it had. With the quiet bias line described above,
the model bench then gave 54.6, 55.3 and 53.8 degrees and 3.59, 2.79 and 3.96
MHz at tt, ss_hot and ff_cold.

In the time-domain model on the same band tables, halving every rung instead
raised the worst cold start over six seeds to 19.4 us, and an integral gain of half (the zero near 0.5 MHz) dropped the
lock flag again and again on the ramps. At the chosen gains the lead count of
a 128-cycle lock window still leaves 48 to 80 now and then with no slip, so
``locked`` now falls only on a slip or on the second unbalanced window in a
row. A reference phase step later showed this rule too tight (see "Lock
flag dropped by a phase step").

Ramps at ff_cold
----------------

Through 5 C/ms the time-domain model holds lock at tt and ss_hot with no hop
at tt and one at ss_hot. At ff_cold, on the band tables measured at -40, 27
and 125 C, it hops two to three times and slips 4 output periods on the
rising ramp and 20 on the falling one, with peaks of 1.4 and 5 ns.

A replay of the rising ramp on the same table shows the cause. The first hop
(band 29 to 28, bit 0 only) moves the code by the 34 codes learnt at start and
peaks at 27 ps. The next (28 to 27) carries into bit 2, where the table's step
is 43 codes, and the 36-code re-centring peaks at 1.3 ns. On that table the
step is 33.6 to 36.3 codes wherever only bit 0 changes and 39 to 61 codes at
the carries, so a step learnt at one boundary misses another by up to 27
codes against the 4-code budget. The table is a seven-band fit whose error in
the lock band is 2.7 permil at ff_cold, so part of the carry steps may be the
fit's.

Measured band by band on the schematic ring at a fixed mid code, the carries
are mostly real. At ff_cold the step is 32 to 36 codes across bit-0
boundaries and 41 to 44, 46 to 49 and 57 codes at carries into bits 1, 2 and
3, ratios of 1.2 to 1.6 to the bit-0 step (1.1 to 1.4 at tt). The fit adds
its own error at carries into the high bits, 30 to 41 codes too long into
bit 5 at ff_cold and bit 4 at tt. The model bench now measures the bands
between the lock bands of its three temperatures, one band either side, and
scales the fitted rows to them. On those tables, with the halved tracking
gain, the ramps at ff_cold gave 2 slips and a 1.6 ns peak rising and no slip
but a 187 ps peak falling.

The cause is the plate holder, the same device on every bit. Its channel
loads a small bit's open plate far more than a large bit's, so the bank is
not binary. With the holder scaled with the bit, scratch runs of the
schematic ring brought the carries within 1.4 codes of the bit-0 steps at ff_cold and tt, but every open plate then follows
``vring``, which doubled the DAC's code-step delay (0.42 to 0.79 ns at
ff_cold) and lowered the top frequency by about 19 %.

A third attempt built every bit from 2^k identical units, each a 2 by 2 um
plate, its own 0.42 um switch and its own holder, an 8 um ``res_xhigh_po``
line (about 58 kohm at tt) to ``vring`` behind a small PMOS that is off while
the bit is set. The bank is then binary by construction. Measured from runs
of single bands about the carry into the top bit, the carry step missed the
logic's prediction by 0.33 code at ss, -40 C and 1.71 V, and the model bench
at ff_cold gave no slip on either ramp, with peaks of 28.2 ps rising and 34.8
ps falling (runs on a development branch, schematic). The top frequency at
ss, -40 C and 1.71 V fell from 1315 to 1233 MHz. It was not taken into the
product for two reasons. The kit's ``res_xhigh_po`` model computes its body
resistance from its own voltage, and every deck that holds the ring ran 35 to
50 % slower per iteration (120 against 80 s for 150 ns of the ring, DAC and
bias at tt), which takes the transistor loop runs and the CI run past their
time budget. And a hop on transistors delays the ring's phase (see "Hop
phase delay"). Its dco sweep, with 8.5 ns of settling after every segment,
took 22 to 30 minutes a condition and once ran past the bench's 30-minute
limit. A PMOS holder on every unit instead (the old holder at
``m`` = 2^k) kept the run time and gave 1.57 codes of carry misfit at ff,
-40 C and 1.89 V, but the dco sweep at ss, -40 C and 1.71 V then read band 2
faster at code 0 than at code 255 and stopped, so it was not taken either.

Band plates left floating
-------------------------

A cleared band bit left the bottom plate of its capacitors floating. The
plate's voltage was set by the operating point and then drifted with
leakage and with the junction of the open switch. At tt (band 13, code 84) the
frequency read 1.2 permil low 25 ns after the ring started and still 0.25
permil low after 150 ns. After one bit was switched off and on again its
plates restarted from 0 V and held the frequency about 1 permil (2.5 codes)
low for the 175 ns that we simulated after it. A preset measured after other bands had been
visited therefore did not hold for a loop that started from the operating
point.

Each open plate is now held at ``vring`` through a weak lvt PMOS (about
60 kohm, against 10 kohm for the plate at 1 GHz). The frequency is within 0.1
permil 75 ns after the start and within 0.02 permil 75 ns after a band
change. The held plates sit at about 0.9 V, which lowers the junction
capacitance, and the ring at that band and code runs 1 % faster.

Cold start over 20 us with two retries
--------------------------------------

The first model bench runs on the measured band tables took 1990 cycles at tt
and 2047 at ss_hot for a cold start with two forced retries, against 2000.
Every railed frequency-loop attempt ran all 144 cycles of its three gears,
because the rail check came one step before the word could reach the rail, and
a separate 128-cycle lock window followed the band-step measurement. A railed
attempt now ends after the first gear when the word sits on a rail and the
count has run 4 or more past its threshold the same way, and the lock detector
judges the second band-step average, which runs at the tracking gains. The
model bench in CI gives 17.63, 17.01 and 17.66 us at tt, ss_hot and ff_cold.

No band step at low overlap
---------------------------

In the logic bench, with the target at mid-code in band tables of 1/3 and 0.4
overlap, neither neighbour band holds the target, so the band-step measurement
learns no step and a later drift finds none to hop with. The ring's own
overlap is 0.554 or more at every corner and crossing, so the loop on this
ring does not meet the case. It is still open. Learning the step there would
mean locking a neighbour off the target at a fractional ratio, since that
band's code gain and base current are unknown, which is one more frequency
loop, alignment, ladder and average (about 500 cycles). The cold start in
that case already locks at cycle 1899 of the 2000 that the cold-start limit
allows.

Stale band step in the RTL
--------------------------

In the logic bench, ``band_step_sweep`` missed at every table and target
position. Icarus evaluated the continuous assignments of the step prediction
again only when the band changed, so a step learnt in the neighbour band was
not seen, and the hop back over that boundary moved the code by a stale step
of 0 where the model moved it by the learnt step. Every input of the
prediction is now an argument of its function, and an RTL test replays a
closed-loop hop back over a learnt boundary. The case still misses at mid-code
at 1/3 and 0.4 overlap, for the reason in the entry above.

Lock flag held through a failed hop
-----------------------------------

When the ladder that follows a band hop ended in ``cal_fail``, the hop's hold
on the lock flag was not cleared and ``locked`` stayed high beside
``cal_fail``. The failure now clears that hold, and ``locked`` falls on the
edge that starts or stops the loop. RTL tests cover ``cal_fail`` followed by a
register write.

Open-loop wander read the edge scatter
--------------------------------------

Once the loop bench's windows were cut to fit 3.6 us, the fixed-code wander
read up to 0.101 code at ff_cold, against its 0.1-code stop, for the same
ring that other window placements read at 0.019. Each window's frequency was
a count between its two end edges, and the output's edges scatter by about
0.75 ps rms in the simulation, which such a count reads as frequency. Each
window is now a least-squares fit to all its edge times, which read 0.015 to
0.057 code over twelve placements 10 ns apart. Windows over whole divider
cycles were tried first and taken back, because they did not remove the
scatter.

Local table missed the crossing
-------------------------------

The loop bench's local table, the codes about the crossing of 1 GHz that
give the model its gain, was placed from the straight line through codes 96
and 160. At ss_hot that line put 1 GHz 6 to 7 codes above the crossing, so
the table's first codes did not straddle it. Every table point now moves the
expected crossing, and the table may grow by up to four codes to reach and
cover it.

CI past its time budget
-----------------------

The first clean-clone CI runs with the quiet bias line were heading for about
80 minutes against 70. The three loop runs are the longest, and while the
model bench's nine table runs, the ``dco`` runs and the ``bbpd`` runs shared
the machine (a load of 12 to 14 on 8 cores) they advanced at about 20 minutes
a simulated microsecond. The loop at ss_hot also took 3.617 us, with a
six-point local table and a 35-cycle half recovery.

- The eighteen kit ``buf_2`` cells between the logic and the core, and the
  fifteen in the ``dco`` bench, were a large share of the devices evaluated
  at every time step. The logic's lines now reach the core through 1 kohm, as
  the preset run's sources do, and the loop deck's transient ran 27 % faster
  side by side with the earlier deck.
- The detector bench's bisection stops at 0.5 ps, eight transients instead
  of ten.
- The model bench runs at a lower priority (nice 10), so that the loop runs
  take the cores first. At that priority it ran past signoff's default
  30 minutes in one CI run, which voided its rows, and it now has 60.
- The phase step ends half a period after the edge that recovered half of
  it, and neighbouring local-table codes wait 5 ns instead of 8.

Without the kit buffers the fixed-code wander at ff_cold read 0.082 code rms
instead of 0.025, under its 0.1 limit, while tt and ss_hot kept 0.012 and
0.004. The ring did not change: over twelve placements of the four 30 ns
windows, 10 ns apart, the open-loop segment read 0.009 to 0.079 code with the
buffers and 0.008 to 0.083 without them, and the 10 ns windows scattered by
0.15 and 0.12 MHz rms. The bench's single placement landed on a high reading.
The spread of the estimate itself, up to 0.08 code at ff_cold for a ring that
holds its frequency, leaves the 0.1 limit little margin, and is not fixed
yet.

Phase step ended on its own recovering edge
-------------------------------------------

To keep ss_hot inside 3.6 us, the loop bench was made to end the phase step
half a period after the reference edge that recovered half the step. The
bench's verdict drops every edge within half a period of the run's end, so
that each edge has its code sample, and with it that edge. In the CI run of
commit caaa1ae the runs at tt and ff_cold then found no recovery and printed
no step figure. The run now ends a period and a half after that edge, and a
test ends a run there and checks that the verdict still finds the recovery.

Stale rung sum after a relock
-----------------------------

A slip at cycle 50 of a hop's rung-2 window restarted the ladder at rung 1
with no window end, so the first step-down loaded 19 stale words and 32 new
ones over 32. The word wrapped to 3.0 codes against a window mean of 162.5
(logic bench case ``relock_clears_the_rung_sum`` on the RTL before the fix).
The sum is now cleared on every cycle outside its averaged half, in the RTL and
the bit-exact model.

Frequency error left in tracking with no status
-----------------------------------------------

With the ring made 8 % slow in lock, the relock ladder passed its rungs on the
beat between the clocks and then sat in tracking in band 14 with ``locked``
and ``cal_fail`` both low (case ``relock_searches_again`` on the RTL before
the fix). A rung window that saw a slip now fails, any slip in tracking
restarts the ladder, and a relock that fails four windows at rung 1 searches
the band again. The case then locks in band 11.

Lock flag dropped by a phase step
---------------------------------

A 100 ps reference step at cycle 70 of the 128-cycle lock window gave two
unbalanced windows in a row, and ``locked`` fell 186 cycles later with no
slip (case ``phase_step_keeps_the_lock`` on the RTL before the fix). The fall
is now judged on the lead balance of the last four windows, 192 to 320 leads.

Preset relock lost the band step
--------------------------------

A preset start reloaded the band step from ``STEP_PRESET``, which is 0 after
reset, and cleared it, so no hop could follow a relock from presets. A
preset start with ``STEP_PRESET`` = 0 now keeps the step and its boundary,
and the read-only ``STEP`` register gives it back. Before the fix, case
``preset_relock_keeps_the_step`` missed already at the read of address 11,
which held no register, so the ramp after it was not reached.

Kit devices not scaled inside a multiplied subcircuit
-----------------------------------------------------

A unit of the band bank written as a subcircuit and placed with ``m`` = 32
gave 6.1 fF where 32 separate copies gave 24.9 fF: in this ngspice ``m`` on a
project subcircuit does not scale the kit subcircuits inside it, and
``res_xhigh_po`` ignores ``m`` even on its own instance. ``m`` is therefore
put only on the kit's own MOS and MIM instances, which were checked against
separate copies, and a multiple of a poly line is drawn as one line of
matching body, heads and capacitance.

False operating point with poly holders
---------------------------------------

With the ``res_xhigh_po`` holders of the unit bank, the preset run at tt
stopped at once with "Timestep too small". Newton had run the holder lines
to hundreds of volts, where the kit's voltage coefficient turns their body
resistance negative, and the transient started from ``vring`` at -2.09 V.
The failure appeared only under the kit's HSPICE compatibility mode, which
signoff sets for every run, so hand runs without it passed. Holding
``vring`` at 1.0 V for the operating point, as the dco bench already does,
cured it. The product's bank has no poly holder, and the preset run was left
as it was.

Band step misfit read from the sweep
------------------------------------

The dco bench's sweep measures each band over one and a half periods a few
nanoseconds after a band or code change. Taken from the sweep, the misfit
between a band step and the step that the logic predicts from its neighbour
read 4 to 7 codes on the unit bank, whose carries are exact by construction,
and 29 codes with half as many time points a period. The windows scatter by about 3
codes in the slow bands, and a segment after a full-scale code change still
carries the change's tail. The bench now takes the misfit from four further
runs of bands 30 to 33, one band each from its own operating point, at code
0 over 24 ns, which read the unit bank's carry to 0.33 code and the
product's bank to 10.4 codes (ff, -40 C, 1.89 V). To save CI time the window
was later cut to 12 ns after the same start, which moved the top-carry step
at ff, 125 C and 1.71 V by 0.4 code, so the figure is good to about half a
code.

Hop phase delay
---------------

A band hop on transistors delays the ring's phase: the plates that a hop
releases take nanoseconds to reach ``vring`` through their holders, while the
plates that it grounds drop at once. In runs of the ring, DAC and bias at ff,
-40 C, 1.89 V and code 130, the product's bank lagged by 425 ps at the carry
from band 31 to 32 and by 939 ps with every plate released at once, and the
unit bank by 16 to 96 ps for hops of up to four units and 750 to 810 ps at
the top carry (about 19 ps a unit released and 5 ps a unit grounded). The
model's hop is instant, so the ramp rows leave the delay out. With the unit
bank's delay added at each hop, the time-domain model's falling ramp at
ff_cold peaked at 202 ps against the 100 ps limit.

The cause is the DC level of a plate. A grounded plate sits at ``vssa`` and
a released one at ``vring``, so every released unit must be charged through
its holder by the ring. Holding every plate of the binary bank at one level
still left -156 to -332 ps on the top carry, because the switches conduct
late when grounding and early when releasing.

The fix is a unary tracking bank beside the binary one (see the oscillator
notes, Tracking bank). Its plates all rest at ``vr``, whether set or clear,
and drift tracking moves it one unit at a time with the code re-centred on
the same edge, while the binary bank is held after the band search. In the
``track`` bench runs on the schematic the worst disturbance of such a move
is 4.75 ps at ss_hot and 125 C, 3.33 ps at ff_cold and 2.42 ps at tt, against
a budget of 10 ps (runs of commit 652b83c). The logic does not drive the
word yet, and the fallback hop of the binary bank at an end of the word
still kicks as before.

Tracking unit ahead of its code
-------------------------------

In the first build of the tracking bank each line drove its switches
directly. A set unit then loaded the ring about 0.6 ns before the code that
re-centres it moved ``vring``, because the code passes through the DAC and
the bias of the ring first. In a scratch run at ss_hot a move disturbed the
phase by 9.4 ps, close to the 10 ps budget. Each line now reaches its three
switches through 90 kohm of poly, which delays the unit about 1.2 ns at ss
and 125 C. The worst disturbance at ss_hot fell to 4.75 ps.

Learnt step read through the DAC gain
-------------------------------------

The ``track`` bench first learnt the step from a move with the code held,
reading the whole frequency change through the DAC gain measured at the lock
point. The DAC gain is not constant over 30 codes, so at ss_hot and 125 C the
learnt step read 30.5 codes where the units either side gave 31.5 and 32.6.
The misfit of the next unit was 1.75 codes, and with the mismatch bound
2.0 codes, at the limit. The logic learns its step in codes, so the bench now
moves the same unit a second time with the code re-centred by the rough step
and reads the step from what is left, as for every other move. The misfit at
ss_hot and 125 C fell to 0.36 code (0.61 with the mismatch bound).

Track bench lock-point window
-----------------------------

The ``track`` bench fitted the lock point's frequency and the DAC gain over
12 ns, with the divider's 10-edge pattern taken out. That fit needs 12 edges,
which a 12 ns window holds only above 1 GHz. The first mismatch sample found
its band a little slower and stopped with 11 edges. The lock-point fits now
take 16 ns, which holds 12 edges down to 0.8 GHz, and a test checks that.

Tracking units unequal under mismatch
-------------------------------------

Without mismatch, neighbouring tracking units differ by the s/(1 + s) that
the logic predicts, and the misfit is 1.0 code or less at every corner. Over
the kit's mismatch samples at ss_hot and 125 C the units' steps spread by up
to 20 %, and the misfit is 3.6 to 7.8 codes against the 2-code budget. MIM
mismatch accounts for about 0.3 code of that. The likely cause is the
minimum switch, whose source sits at ``vr`` with its body at ``vssa``, so its
overdrive is small at ss and a set unit's load follows its on-resistance.
Not fixed. A stronger switch loads the top band at ss, which has 2 % left
with the word set, so the switch, the unit and the ring current must be
sized again together. The planned MIM-only bound would have hidden this, so
the samples stand in a row of their own, ``hop_step_misfit_mismatch``.

Tracking word short at ff_cold
------------------------------

A unit's step is 20 to 36 codes at ss and 21 to 28 at tt, but only 12 to 16
codes at ff_cold, where a ramp over -40 to 125 C drifts 148 to 172 codes.
At the largest ``HOP_MARGIN`` that the clamp allows, a ramp at ff_cold needs
up to 14 units one way and 17 the other, against 9 and 7 after the learning
move (see the oscillator notes, Coverage). More units would cost the top
band at ss, which 16 units already bring down to 1021 MHz. Not fixed. At
ff_cold drift tracking falls back to a band hop of the binary bank, with its
phase kick, unless ``HOP_MARGIN`` is kept low and the lock point is
favourable.

Fitted hop lag
--------------

The ``model`` bench first measured the phase lag of band changes at its
corner's own temperature with the code held, fitted a lag a unit released and
a unit grounded, and applied that fit at every hop of its ramps. The fit
missed the large hops, because a multi-bit carry's plates do not add up unit
by unit. It gave 209 ps for the change from 14 to 16 at tt against 310 ps
measured, and at most 384 ps for 31 to 32 at ff_cold against 560 ps in a
trial deck. The code held also left out the skew between the band, which
acts at once, and the re-centred code, which acts through ``vring`` some
0.45 to 0.65 ns later. At ff_cold the rising ramp hopped at 57 to 125 C with
lags measured at -40 C.

Each hop that the ramps make is now measured as the loop meets it, with band
and code changed on one edge at the tabulated temperatures about where it is
made, and the ramp applies that hop's own lag and band step (see the loop
model notes, Ramps and moves). The fit was kept for a while as a printed
check and as the first estimate from which the ramps found their hops. With
the tracking bank the binary bank hops only at an end of the word, so the
fit and the chain of band changes that fed it are no longer run. In the ``model`` runs
``fin_tt``, ``fin_ss_hot`` and ``fin_ff_cold`` of commit 3b29d82 (schematic)
the fit still misses both ways. The hop from 7 to 8 at ss_hot lags 228 ps at
27 C and 311 ps at -40 C against 132 ps from the fit, while 31 to 32 at
ff_cold lags 406 ps at 27 C and 420 ps at 125 C against 464 ps. The ramp
rows stay missed at ss_hot and ff_cold, now for the reasons that the measured
hops show (see the pending list and the design review, cases 39, 41 and 43).

Hop lag moves with the ring's phase
-----------------------------------

The same hop measured in two ``model`` runs at ss_hot, whose hops came at
other times in the deck, lagged 289 and 228 ps (7 to 8 at 27 C) and 223 and
311 ps (7 to 8 at -40 C). A deck at ss_hot and 27 C that made the hop from 7
to 8 at four phases of one ring cycle gave 176, 206, 230 and 290 ps, and
230.0 ps again at the first phase. The same deck gave 18 to 25 ps for 16 to
17 at tt and 387 to 568 ps for 31 to 32 at ff_cold (both at 27 C, with the
settled window from 30 ns, which is early for 31 to 32). We take the cause
to be that a plate released by a hop keeps the charge it held when its
switch opened, which follows its ring node's voltage at that instant, and
that this charge then leaks through the holder. The cause was not isolated
further.

The bench sets the band at the end of a window, at no set phase of the ring,
so each measured lag is one point of that range. In the loop the band
changes on the reference edge, which lies on the divided edge in lock, after
the band path's delay. Not fixed. The hop must be set at that phase, from
the divided edge in the deck and the band path's delay at the corner, or be
taken at the worst phase of a cycle. The open part stands as ``hop-phase``
in the pending list.

Extracted detector offset of +5 ps
----------------------------------

The first extraction of the drawn detector put 6.6 fF of wiring on each latch
output, where the schematic had estimated 1 fF, and 20 fF on the internal
clock, where it had estimated 3 fF. The latch outputs matched within 0.07 fF,
but the heavier clock line slowed the latch's clock edge, and the mean offset
at tt moved to +5.0 ps with the clock driver of 32 and 16 um. The driver was
trimmed to 28 and 14 um in the schematic and the layout script alike, which
brought the extracted mean back to about zero at tt (-4.79 to +4.84 ps over
30 mismatch samples in ``signoff run signoff/bbpd.toml`` of 14618f4). The
estimated wire loads were then removed from the schematic.

Detector offset differs between the two configurations
------------------------------------------------------

The analog configuration of the detector simulates the kit's clock buffers
and flop of the ``bbpd`` bench from Magic extractions of their kit layout,
while ``signoff/pll.toml`` simulates the same extracted detector behind the
kit's schematic netlists of those cells. The reference edge that reaches the
latch therefore differs a little, and the tt figures differ: -4.79 to +4.84 ps
in the analog configuration against -6.22 to +3.74 ps in the pll
configuration. Not changed, because both hold well inside 25 ps. The pll
configuration's ``bbpd`` rows are labelled as on the extracted detector with
schematic bench cells.

Model bench judged results of an earlier run
--------------------------------------------

The ``model`` bench kept its band tables, kicks, hops and noise results in
``build/cache/model`` under a hash of what those runs read, and a run with the
same hash took them rather than simulating. The planted detector fault on the
phase margin changes only the detector, so its sign-off run judged the ring,
DAC and bias results of the clean run before it. The bench took 874 to 1275 s
of CPU a corner in CI, and the cache was what kept the three fault runs short.
The cache is removed, and every run simulates each deck whose results it uses.
To pay for that every ring run starts from the bias's operating point, only
the corner's temperature gets a bank fit, one run measures the lock point,
the kicks, the hops and the bands about the lock band, a window after a band
change waits by the width of the plates opened, and a hop is held 60 ns
rather than 100 ns. Run alone on this machine a corner now takes 300 to 448 s
of CPU and 3 to 5 minutes, against 569 to 941 s and 5 to 8 minutes (see the
loop model notes, Results).

The loop model's compiled kernels were kept by numba in ``model/__pycache__``
between runs as well. They are now compiled in each run, which costs a few
seconds.

Controller setup miss at the slow corner
----------------------------------------

A trial of the stock flow on the controller as first written gave -20.65 ns
of setup slack at the slow corner, -6.08 at typical and -0.08 at the fast
one, with 278 failing endpoints at slow. The worst paths ran from the
sequencer's state through the 27-bit block sum, the 21-bit difference and the
product ``step * step[19:12] * 51`` to the learnt step, all in one 10 ns
cycle, about 30 ns at slow. Behind them stood more. ``lead`` arrives only half
a cycle before the edge, yet it fed the filter's two saturating additions,
the shaper, the rung sum and the window guard that steers the whole
sequencer. The hop margin's clamp and compare fed the hop decision, and the
Gray count was decoded and incremented again on each divided edge. Synthesis,
which timed at typical, also built its carries as ripple chains of majority
cells that take 2.5 to 3 times their typical delay at slow.

The fix keeps the loop's one cycle of latency. The filter forms both outcomes
of its update from registers and lets ``lead`` pick one at the end, with the
gear's steps registered (a new gear acts from its second cycle) and the
residue added in carry-save form. The sequencer reads ``lead`` a cycle late
from a register, the rung mean and the block sum take the word of the cycle
before, and the learnt step is registered a cycle after its block. The band
scaling is a shift and add over 14 cycles, the predicted steps and the hop
margin are registered, and a hop waits for them. The Gray counter keeps a
binary copy. The flow maps at the slow corner without the three-input majority
and parity cells. The model follows the RTL cycle by cycle, and the logic bench
gives the same verdicts as before. The routed design now has 0.23 ns of setup
slack at slow and 2.64 ns at fast (see Logic flow). The ``loop`` bench at tt
alone, run of commit 88431fd with the transistor loop around the changed
logic, locked 1.92 us after the first decision and recovered half a 100 ps
step in 23 cycles against the model's 27 (14.8 %), as in the CI run of
62294f3.

Co-simulated outputs above bit 31 garbled
-----------------------------------------

With the tracking word added, the wrapper's one output vector grew to 44
bits, and the co-simulation smoke deck read the word as 37199 and 31055
instead of 255. The shim that ngspice's ``vlnggen`` script builds around
Verilator reads each output bit as ``port & (1 << i)`` on an ``int``, so
bits 32 to 43 repeated bits 0 to 11. The tracking word now leaves the wrapper
on a 16-bit vector of its own, and the other outputs keep their 28 bits.
Verilator lists the 16-bit port ahead of the 32-bit one, which sets the order
of the ``d_cosim`` output list, and the smoke deck checks that order through
the word's value.

Held register refused by slang
------------------------------

The tracking word was first written as a register with only its reset
branch. Icarus and Verilator took it, but the flow's slang front end stopped
with "simple if-else pattern expected in modeling an asynchronous load". The
hold is now written out as the else branch.

Model bench starved at ff_cold
------------------------------

The ``model`` bench ran at nice 10, so that the ``loop`` runs, then the
longest of a sign-off run, took the cores first. Once it measured each hop
of its ramps on the ring with the tracking bank, the bench at ff_cold needed
3098 s of CPU on three simulators in the clean-clone CI run of f4e7f19, and
at the lower priority beside the ``dco``, ``track`` and ``bbpd`` runs it took
57 minutes of wall time, against 31 for the slowest ``loop`` run and a
60-minute limit. It was the last run of the specification's part by three
minutes. The bench now runs at the normal priority, and its limit is 100
minutes.

CI over its budget
------------------

The clean-clone CI of f4e7f19 took 88 minutes and that of c4c5af2 75,
against the project's 70, where the run of 6ab9025 took 39. Three additions
did it. The ``dco`` bench sweeps every condition with the tracking word
clear and set (126 minutes of CPU against about 63), the ``model`` bench
measures each hop of its ramps at ratios 8, 9 and 10 from three lock points
(about 40 hops at ff_cold, 2440 s of CPU there), and the ``track`` bench
adds 14 runs of about 200 s. The machine is busy throughout, so the
specification's part is set by its 425 minutes of CPU on 8 cores (49
minutes), and the planted faults then rerun the ``model`` bench at three
corners (14.5 minutes at ff_cold). Running the ``model`` bench at the normal
priority and its hop runs on six simulators took 13 minutes off. The rest is
not found yet. The hops' fitted-lag runs inside the corner's own transient,
which only print a check, and the two hop rounds that each measure a single
newcomer are where the ``model`` bench can still give time back. The bench
now leaves out the fitted-lag runs and continues the corner's and the
tables' transients for its moves, but it also walks the tracking word at
each temperature and, with the word, measures about 50 moves at ff_cold.
Alone at ff_cold it took 1901 s of CPU and 766 s of wall time (see the loop
model notes, Ramps with the tracking word), still above the 1500 s and
600 s aimed at. The CI time with it was not measured.

Word moves blanked a row of the model's trace
---------------------------------------------

The closed-loop model summed the lags of the units switched by a word move in
a loop over the 16 units whose index shadowed the cycle index of the run. Under
Numba the rest of that cycle then wrote its trace row at index 15, so the row
of every word move read all zeros, and the sequencer test saw a one-cycle
``IDLE`` between ``MEASURE`` and ``FREQ``. The unit loop has its own index.

Setup missed at the slow corner by the tracking word's prediction
-----------------------------------------------------------------

The first flow run with drift tracking on the word (stopped in detailed
routing) had -0.14 ns of setup slack at the slow corner after global routing,
on the ``ratio`` output. The units' own steps and the learnt step shared one
clock gate, a tree of 259 flops, and the register block's clock then arrived
1.98 ns after ``ref_clk``, with 1.15 ns of decoding and adding between the
``CTRL`` flops and the port. The own steps now have a gate for each half of
the word, and the three divider programs (the ratio, one more and one less)
are registered at the ``CTRL`` write, so that only a multiplexer is left
before the port. With the split alone, the second run brought the clock to
1.67 ns, and the worst path moved to the prediction: the distance product
through the saturating 21-bit sum and the choice of the unit's own step to
``step_down`` in one cycle, -0.13 ns after global routing. The prediction is
now registered in two stages, and hops wait one cycle more for it.

Alignment moves of the divider land wrong
-----------------------------------------

Before the ladder, the alignment moves the divided edge by one output
period: the sequencer sets ``ratio_step`` for one reference cycle, and the
program multiplexer drives ``ratio`` to N - 1 or N + 1 for that cycle,
changed on the reference edge at whatever phase the divided clock has. The
three 2/3 cells read their ``p`` bits at different instants late in the
divided period, and nothing retimes the program to the divided clock. The
``divider_moves`` bench issues each move at ten phases across the divided
period on the transistor divider, with the program driven by the
co-simulated logic. At ratio 10 an earlier move changes two lines (010 to
001), and a change between the cells' readings gives a mixed program, so
the move issued 5.5 to 7.5 ns after a divided edge was lost, reversed or,
at ff_cold, came out as three periods. At ratio 9 a program held for a
reference period was read in two divided periods, since a modulus-8 period
lasts 8.9 ns, and the move counted twice. Four of 50 moves landed wrong at
tt and at ss_hot and six at ff_cold (``signoff sim`` runs of the bench on the
old program, schematic, from a build that is not kept in the history). Ratio
8 and the later move at ratio 10 were right at every phase.

The sequencer now toggles a bit of ``align_move`` for each move instead of
setting ``ratio_step`` for a cycle. ``pll_ctrl_program`` takes the toggle on
a rising edge of ``div_clk`` and steps ``ratio`` for exactly the divided
period that starts on the next one, and the flow holds that step within 3.0
ns of the edge, early in the period and ahead of the cells' readings. The bench drives
the program with that delay and issues its moves four reference periods
apart, so that each step is over before the next move is placed. All 50
moves landed right at tt, ss_hot and ff_cold, at every phase from 0.5 to 9.5
ns after a divided edge (clean-clone CI run of commit c7b11cd, schematic).

The model bench had shown the cost in the cold start. With the old program's
table at tt, whose earlier moves were lost 5.42 and 6.25 ns after a divided
edge and reversed at 7.08 ns, the frequency loop left the divided edge 5.0 to
5.2 ns before the reference edge, every move of the four alignments was lost,
and three alignments spent all 15 moves. The start took 21.23 us with two
forced retries, against 20 us (``model`` bench at tt on the old program,
from the same build). With the time-domain model's
divider program also clocked on the divided edges and ``ALIGN_READ`` at 5,
the table came out right at every corner and the cold start took 17.17,
16.58 and 16.60 us at tt, ss_hot and ff_cold (clean-clone CI run of commit
c7b11cd, schematic).

The stock flow under a parallel make
------------------------------------

When ``make check`` began to run pytest and both configurations under
``make -j``, the flow bench inherited ``-j`` through ``MAKEFLAGS``. The stock
flow then ran its floorplan steps out of order and stopped with no rule for
``2_1_floorplan.sdc``, and every flow row went unmeasured (clean-clone CI run
of commit 7f9722f). The signoff runs
and ``flow/run.sh`` now drop ``MAKEFLAGS``, ``MFLAGS`` and ``MAKELEVEL``, and
the clean-clone CI run of commit c7b11cd measured every flow row.

A shorter start of the dco sweep
--------------------------------

Each quarter of the ``dco`` sweep starts 20 ns before its first segment. With
10 ns, to save about a tenth of the bench, the highest band read 1243.2
against 1241.6 MHz at tt, 27 C and 1.8 V, and 1024.1 against 1022.1 MHz at
ss_hot, 125 C and 1.71 V (single ``signoff sim`` runs of the bench with the shorter start, schematic),
because the ring had not settled from its start. ``dco_highest`` has 2 % of
margin at ss with the tracking word set, so the start was left at 20 ns.
