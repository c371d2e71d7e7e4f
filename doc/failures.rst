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
only the vectors it measures, uses ``bypass=1`` and ``reltol=2e-3``, and the
limit is 100 minutes for the typical corner. Other corners run the
behavioural settling run.

Model tests too loose
---------------------

``pytest.approx`` has a default absolute tolerance of 1e-12, which let wrong
picosecond figures pass: a planted factor of 1.25 got through. The model and
measurement tests now set the tolerance explicitly.

Phase margin off by 360 degrees
-------------------------------

The linear model's phase margin jumped by 360 deg when the low-frequency phase
sat just past -180 deg. The unwrapped phase is now anchored at its lowest
frequency.

Transistor loop does not lock at typical
----------------------------------------

The first whole transistor run at tt (``model/loop.py``, 4250 s) never raised
the lock flag. The ladder's phase wandered by up to 300 ps and, once in
tracking gear, the phase ran to +1.5 ns with ``lead`` held at 1. The same
logic and detector around a fitted XSPICE oscillator lock in 3.84 us, so the
difference lies in the transistor oscillator's dynamics: ``vring`` settles a
code step in 0.8 ns (phase-equivalent) rather than 0.3 ns, the last 2 to 3 %
of each step settles over about 20 ns through the bias line, and the ring was
still drifting 60 cycles after enable. The large code swings of the upper
rungs then leave a rung mean that is not the neutral code of tracking gear,
and tracking gear is too weak to pull the error back.

Not fixed yet. The fixes to try, in order: make ``vring`` settle within
0.3 ns and cut the bias-line tail (a smaller ``pbias`` filter resistor, or a
cascoded DAC unit), lengthen the bias wait to cover the ring's settling, and
carry the loop model's latency from the measured settling so that the rung
gains keep their margin.
