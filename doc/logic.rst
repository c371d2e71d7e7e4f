Controller logic
================

The controller ``pll_ctrl`` is synthesisable SystemVerilog in ``rtl/``, one
module a file, clocked by ``ref_clk`` at 100 MHz. Only the Gray-coded count of
divided edges and the move synchroniser of the divider program run on
``div_clk``. For the transistor loop the wrapper
``pll_ctrl_cosim`` flattens the ports into one input vector and two output
vectors and is built with Verilator through ngspice's ``vlnggen`` script
(``make cosim``). The tracking word has an output vector of its own, because
the script's shim garbles any output bit above 31 (see Design failures).

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
     - Reset
   * - 0
     - ``CTRL``
     - enable [0], ratio [2:1] (0: 8, 1: 9, 2 and 3: 10), preset [3], hop
       enable [4], first rung of a preset start [7:5] (0 and 1: rung 1, 2 to
       4: that rung, 5 to 7: rung 4). Every write with enable set starts the
       loop, and a write with enable clear stops it (see Starts).
     - 0
   * - 1
     - ``BAND_PRESET``
     - start band for the preset mode, saturated at 63
     - 32
   * - 2
     - ``CODE_PRESET``
     - start DAC code for the preset mode
     - 128
   * - 3
     - ``GAIN_P``
     - shift [7:3], mantissa [2:0]; gain = mantissa << shift in word LSBs
     - mantissa 6, shift 7 (0.1875 code)
   * - 4
     - ``GAIN_I``
     - as ``GAIN_P``
     - mantissa 6, shift 3 (0.0117 code)
   * - 5
     - ``HOP_MARGIN``
     - distance from a rail in codes that starts a hop, clamped by the logic
       to (255 - step - 24) / 2
     - 16
   * - 6
     - ``STATUS``
     - locked [0], cal_fail [1], sequencer state [4:2], hop count [6:5]
       (drift hops since the start, modulo 4), word end [7] (the tracking
       word at 0 or 16 units)
     - 0
   * - 7, 8
     - ``BAND``, ``CODE``
     - read back
     - 0
   * - 9
     - ``WAKE_CYCLES``
     - bias wait of a preset start in reference cycles from the edge after
       the ``CTRL`` write, 0 runs as 1
     - 64
   * - 10
     - ``STEP_PRESET``
     - unit step in DAC codes for drift tracking until one is learnt. At 0 a
       cold start has no step, and a preset start keeps the steps it has.
     - 0
   * - 11
     - ``STEP``
     - read only, the last learnt unit step rounded to a code (else
       ``STEP_PRESET``), 0 for none
     - 0
   * - 12
     - ``TRACK_PRESET``
     - set units of the tracking word for a preset start, saturated at 16
     - 8
   * - 13
     - ``TRACK``
     - read only, set units of the tracking word (0 to 16)
     - 8
   * - 14, 15
     - unused
     - read 0
     - 0

Sequencer states
----------------

``STATUS`` reads the state as below.

.. list-table::
   :header-rows: 1

   * - State
     - Name
     - Filter
   * - 0
     - ``IDLE``
     - held
   * - 1
     - ``WAKE``
     - held
   * - 2
     - ``LADDER``
     - rungs 1 to 4
   * - 3
     - ``TRACK``
     - tracking gains
   * - 4
     - ``SEARCH``
     - held at mid-code
   * - 5
     - ``FREQ``
     - frequency-loop gears
   * - 6
     - ``ALIGN``
     - word held, the code dithers about the integral word
   * - 7
     - ``MEASURE``
     - tracking gains, word averaged

Cold start
----------

Writing ``CTRL`` with enable set and preset clear starts the loop from
nothing. On the next edge ``bias_en`` rises, the band goes to 32, the code
to 128 and the tracking word to its middle (8 units), and the sequencer waits
64 cycles for the bias and the ring. The cold
wait is the constant ``COLD_WAKE_CYCLES`` in ``pll_ctrl_seq`` and in the model,
and the two must be moved together.

The band search then decides the six bank bits from the top. Setting a bit
switches capacitance in, so band 0 is the fastest and band 63 the slowest. A
trial band runs for 8 settling cycles and then counts divided edges over 64
cycles, 72 cycles a bit. A count above 64 means the trial still runs faster
than the target and keeps its bit. The search therefore ends on the slowest
band that is faster than the target at mid-code.

The frequency loop works on the difference between the divided and the
reference edge counts, which is the phase error quantised to one reference
period. Until that difference first moves, the code is forced to 255 for 32
cycles and then to 0, so that it moves within a few tens of cycles whatever
the band. The first move sets the threshold, and three sliding gears with
fixed steps follow it:

- 32 cycles with a proportional step of 128 codes and an integral step of 4,
- 48 cycles with 32 and 1,
- 64 cycles with 8 and 1/4.

In each gear the integral word converges in about 32 cycles while the code
chatters about the threshold. The integral word of the last gear is handed
on. An integral word at code 0 (band too fast) or 255 (band too slow) at the
end of the last gear ends the attempt. The band then moves by one towards the
target and the loop starts again, twice at most.

An attempt can also end after the 32nd step of the first gear, which takes the
word from mid-code to a rail when every decision has the same sign. It ends
there only when the word is on a rail and the count difference has also run
4 or more past the threshold in the direction of that rail, which needs a
frequency error of about 12 %. A band whose centre is a few codes from the
rail also drives the first gear onto the rail, because a small frequency
error takes tens of cycles to move the count, so the rail alone is not
enough. Such a band runs the three gears and is judged at their end. ``cal_fail``
rises when a railed loop has no band left to move to or has used its two
retries, when the count has not moved after 256 cycles, or when the count
difference ends outside 0 and 1. ``cal_fail`` lowers ``bias_en`` and returns
the sequencer to ``IDLE``.

The frequency loop locks the divided edge near the falling reference edge,
up to half a reference period from where the detector works. Before the
ladder the divided edge is therefore moved by single output periods through
``ratio``, with the filter held. The divider's three 2/3 cells read their
program bits late in the divided period, each at its own instant, so a
program changed at the phase of the reference could be read mixed or twice.
For each move the sequencer toggles one bit of ``align_move`` (bit 1 later,
bit 0 earlier), and ``pll_ctrl_program`` takes the toggle on ``div_clk``.
``move_sync`` samples it on the first divided edge, and on the next one
``step`` is set for exactly one divided period, which takes N + 1 or N - 1.
``ratio`` therefore changes a short delay after a divided rising edge and is
read late in the same period. The base program is registered at the ``CTRL``
write, which starts the loop cold, and passes straight through.

The sequencer reads ``lead`` five edges after each move (``ALIGN_READ``).
Because a move takes the divided period that starts on the second divided
edge after its toggle, the decision of the third reference edge is the first
to see the moved edge. It arrives as ``lead`` on the fourth edge and is read
from its register on the fifth. The first reading picks the direction. A
late edge (``lead`` at 0) is moved earlier with modulus N - 1 until ``lead``
reads 1, and an early one later with N + 1 until it reads 0. At N = 8 there
is no modulus 7, so a late edge is moved later round the reference period
until it reads early and then late. After 15 moves the ladder starts anyway. The ladder then starts at rung
1.

Step measurement
----------------

Drift tracking needs the step of one tracking unit in codes. After the ladder
of a cold start the sequencer averages the filter word over 128 cycles in
tracking gear. It then moves the tracking word by one unit towards the side
of the target, setting unit 8 when the mean is below mid-code and releasing
unit 7 otherwise, so that the code moves towards mid-code. The band stays
where the search left it, and the binary bank is held from then on. A unit of
30 to 60 codes is far beyond what a bang-bang rung pulls in, and a rung 2
entered a unit off ran out 11 ns at tt and 39 ns at ss_hot in the model
(Design review, case 54). The frequency loop therefore finds the code again
from mid-code, the divided edge is aligned again, and the ladder starts at
rung 2. After the ladder a second 128-cycle average is taken, and the
difference of the two means is the step of the unit that moved. The loop
stays at the new word. The second average runs at the tracking gains, so it
also serves as the first lock window (see Lock).

A unit is about half a bit-0 band step, so the DAC reaches the target on
both sides of it whatever the overlap of the bands. When the measurement
moved the band instead, a target near mid-code of a bank of 1/3 or 0.4
overlap was out of reach of both neighbours and no step was learnt.

When the frequency loop rails after the move, which takes a unit larger than
the distance from the centre to the rail, the loop returns to the word it
left with the integral word loaded with the first mean, aligns, runs the
ladder from rung 2 and tracks without a learnt step. ``STEP_PRESET``, if not
0, then stands in for it.

A preset start skips the measurement. It takes its step from
``STEP_PRESET`` when that is not 0, and otherwise keeps the steps it has,
the last learnt one and those of the units crossed since the last cold
start. A relock from the presets read back in lock therefore still hops,
whereas a cleared step let the word rail on a ramp until rung 1 failed and
``cal_fail`` stopped the clock (Design review, case 31). ``STEP`` reads the
last learnt step, so it can also be saved and written back into
``STEP_PRESET`` after a reset.

Preset start
------------

Writing ``CTRL`` with enable and preset set starts the loop from the preset
band, code and tracking word. On the next edge ``bias_en`` rises, the band,
code and word take ``BAND_PRESET``, ``CODE_PRESET`` and ``TRACK_PRESET``, and
the integral word is loaded with ``CODE_PRESET``. The sequencer
waits ``WAKE_CYCLES`` cycles for the bias and the ring to settle, so the first
filter update comes ``WAKE_CYCLES`` + 2 cycles after the edge that writes
``CTRL`` (66 with the reset value). It then runs the ladder from the rung
that ``CTRL`` names. A preset start never enters tracking directly.

The usual preset start is a relock after a known calibration, from the
``BAND``, ``CODE`` and ``TRACK`` read back in lock, with the loop still
enabled and the bias up (see Starts). ``TRACK`` must be restored with the
other two, because the code belongs to the word: a relock one or more units
off starts 30 to 60 codes from the target, which the ladder cannot pull in
(Design review, case 57). After a reset ``STEP`` goes back through
``STEP_PRESET`` as well. The quiet bias line then needs no
new start, so ``WAKE_CYCLES`` can be short. When the bias was down,
``WAKE_CYCLES`` must cover its whole start, as the reset value of 64 does.

The transistor loop runs this start. Its outputs are recorded cycle by cycle
in ``tests/cases/preset_start_trace.txt`` for a fixed pseudo-random ``lead``
sequence and a steady divided clock, followed by 300 cycles of ``lead`` held
at 1 and one missed divided edge, and the logic must reproduce them exactly.

Starts
------

Every write of ``CTRL`` with enable set starts the loop on the next edge,
whatever the sequencer is doing, and a write with enable clear stops it.
Writes of other registers never start or stop the loop, so hop enable, the
ratio and the first rung can only be changed with a start.

A write with enable set while the loop is enabled starts it again without
dropping ``bias_en``, because the quiet bias line takes 0.5 us or more to come
up from cold. The bias is then already settled, and a preset start waits
``WAKE_CYCLES``. A cold start still waits its 64 cycles, since it searches
the band from mid-code and its timing must not depend on how the loop got
there. Both are otherwise the starts described above:

- the wait is counted from the write, so a write during ``WAKE`` begins the
  wait again,
- ``locked`` falls on the edge that starts, ``cal_fail`` and the hop count
  are cleared, and the unit step is taken again from ``STEP_PRESET``, except
  that a preset start with ``STEP_PRESET`` at 0 keeps the step it has,
- a write during the search, the frequency loop, the alignment, the ladder,
  the step measurement or tracking abandons it, and the band, code, tracking
  word and integral word are loaded as for a start from ``IDLE``.

Note that a preset write during the cold wait leaves the bias up for less
than 64 cycles when its own wait ends, so ``WAKE_CYCLES`` must then cover the
rest of the bias start.

A write that changes the ratio while enable is set gives a cold start even
with preset set, because the presets belong to the old ratio. In the
time-domain model a preset start at ratio 9 with the presets found at 10
passed its rung 4 window on the beat between the divided and the reference
clock, and then sat in tracking with ``locked`` and ``cal_fail`` low. The
ratio is compared after decoding, so a change of the field from 2 to 3 is not
a new ratio. A preset start from a disabled loop takes the presets at any
ratio. A frequency error that arrives some other way is caught by the slip
rules under Gear ladder and Lock.

After ``cal_fail`` the sequencer waits in ``IDLE`` with the bias down and
enable still set, and a write with enable set starts again.

A write with enable clear sends the sequencer to ``IDLE`` on the next edge,
where ``bias_en`` and ``locked`` fall and the code and band hold.

Gear ladder
-----------

Rungs 1 to 4 multiply both tracking gains by 32, 16, 8 and 4, and tracking
runs at 1 and 1. With the reset gains the rungs step the proportional word by
6 to 0.75 codes and the integral word by 0.375 to 0.047 code, and tracking by
0.1875 and 0.0117 code. The tracking proportional gain is a quarter of rung
4's rather than a half, because in tracking the loop bandwidth is set by the
loop's own dither. The linear model, on the ring and DAC noise spectra of the
schematic model-bench runs at tt, ss_hot and ff_cold with the bias noise left
out or 30 to 40 dB below its present level, puts the bandwidth at 2.5 to 3.9
MHz and the phase margin at 53.8 to 55.2 degrees, against 6.1 to 7.3 MHz and
44.9 to 50.2 degrees with a tracking proportional gain of 0.375 code. The
rungs keep the absolute gains they had with that setting, so acquisition is
unchanged. Each rung runs
windows of 64 cycles. Over the 32 cycles before a window's last edge the
sequencer sums the filter word for the rung mean, counts the cycles with
``lead`` at 1, and counts the changes of ``lead`` from one cycle to the next,
the first cycle of the 32 only setting the previous value. These are cycles 31
to 62 of the window, because ``lead`` arrives only half a cycle before the
edge and the sequencer reads it from a register (see Logic flow). The window
passes when ``lead`` was 1
in 8 to 24 cycles and changed at least 4 times, and the divided-edge count
did not slip in any of its 64 cycles. A settled rung limit-cycles about four
leads and four lags, whereas a rung still slewing through zero can meet the
lead count alone and would hand over a wrong mean, so both counts are
required. The slip rule is there because a frequency error of more than about
6 % makes ``lead`` sample the beat between the clocks. At 111 MHz against 100
MHz it reads about 14 leads and 7 sign changes in 32 cycles, which passes
every rung (Design review, case 30).

The rung sum is cleared on every cycle that does not add to it, and not only
at the end of a window. A relock sends the sequencer to rung 1 with no window
end, so a slip 50 cycles into a window used to leave 19 words in the sum, and
the first step-down loaded about 51/32 of the word (Design review, case 29).
In the logic bench against the RTL before the change that word wrapped to 3
codes from a window mean of 162.5.

A passing window steps down one rung and loads the integral word with the
rung mean. After rung 4 comes tracking, or an average of the step
measurement when one is due. A failing window steps up one rung and starts a
new window without loading the mean, so the integral word runs on. We go up
rather than repeat the rung because a rung entered several codes off swings
for longer than one window while it converges, and a second window would
fail as well. At rung 1 a failing window stays at rung 1, and four failing
windows in a row there raise ``cal_fail``. A passing window at any rung
clears the count.

Filter
------

The filter word has 8 integer and 12 fractional bits and saturates at both
rails. A lead decision (divided edge early) lowers the word. In the frequency
loop the decision is instead a count difference above the threshold. A
first-order noise shaper requantises the word to the 8-bit code. ``lead`` is
retimed by the detector on the falling edge of ``ref``, sampled on the next
rising edge, and the code register loads on that same edge, so a decision
shows in the phase two reference samples after it was made. Both outcomes of
the update are formed from the registers, and ``lead`` picks one at the end
of the path. The gains are never scaled by the band step, because that would
move the bandwidth with the ratio. The steps of a gear, and its holds, are
registered, so a new gear acts from its second cycle. The first cycle of the
frequency loop therefore still takes rung 1's steps, and its rail check comes
after the 33rd cycle of the first gear.

Drift tracking
--------------

The tracking word ``track[15:0]`` drives the ring's unary tracking bank as a
thermometer word, with unit k set while bit k is high. A set unit adds
capacitance, so the ring slows. The sequencer holds the count of set units
and registers the word from it on the same edge as the code, so that no line
glitches and no skew is added (the cell delays the lines by about the DAC's
own delay). A cold start and a new band search set the word to 8 units, and a
preset start to ``TRACK_PRESET``. ``TRACK`` reads the count.

In tracking the filter word is also averaged over back-to-back blocks of 128
cycles. With the hop-enable bit of ``CTRL`` set and a step known, the
tracker hops when the integer part of the integral word is below the margin,
where it sets the next unit, or above 255 minus the margin, where it releases
the highest set unit. The binary bank is not moved by these hops. The margin
is ``HOP_MARGIN`` clamped to (255 - step - 24) / 2, so that a re-centred word
always lands clear of the opposite margin, with step the last learnt step. At
an end of the word the clamp takes twice the step, for the fallback below,
and we do not clamp it lower elsewhere. The margin is registered, a cycle
behind the step, the word and the register. Hop checks run only in tracking,
so they are held off until a ladder has ended. A word enters the block sum on
the edge after it is made, and a block ends a cycle after its last word.

On the edge that moves the word the integral word and the code move by the
predicted step of the unit switched. Identical units do not give identical
steps, because the next unit's share of the frequency is smaller by s/(1 + s)
and the MIM capacitors mismatch (Design review, case 55). So a unit crossed
since the last start takes its own step, learnt after its hop and kept in a
table of 16 steps with 4 fraction bits. The table has two halves of 8 units,
each behind a clock gate of its own, to keep the gated clock trees shallow.
With one gate for the whole table and the learnt step, a tree of 259 flops,
the first flow run had -0.14 ns of setup slack at the slow corner after
global routing, on the ``ratio`` output, whose clock arrived 1.98 ns after
``ref_clk``. That run was stopped in detailed routing. Any other unit takes the last learnt
step, less s/(1 + s) of it for each unit further along the word than the
unit it was learnt on and plus as much for each unit back, with s the step's
share of the frequency taken as step / 2570 (a fine range of 10 % over 255
codes). The ladder then starts at rung 2, and after it a 128-cycle average
gives the step of that unit from the means either side of the hop. It is
registered on the edge after the block ends and becomes both the unit's own
step and the last learnt one.

The correction, step times step[19:12] times 51 over 2^17, is formed by
shift and add over the 14 bits of step[19:12] times 51, one a cycle, and is
then multiplied by the distance of each neighbouring unit from the learnt
one, one of its 4 bits a cycle. It runs after every start, learnt step and
new word. The predictions for both directions are then registered in two
stages, the moved step and then the choice between it and the unit's own, and
a hop waits for them, 22 cycles after a change. No product or wide sum is
formed in one cycle (Design review, case 50). The distances are registered
as well, because the decode of the word in front of the reach sums missed
setup at the slow corner. A change of word restarts the scaling, so the
register delays no result. With the prediction in one stage the second flow
run missed setup at the slow corner by 0.13 ns after
global routing, from the distance products through the saturating sum to
``step_down``, and it was stopped there.

Fallback at an end of the word
------------------------------

At 0 or 16 units ``STATUS`` bit 7 is high. A hop that would move the word
past its end moves the binary bank instead, to band + 1 at 16 units and band
- 1 at 0, and the word stays. The integral word is re-centred by twice the
predicted step of the end unit, because a unit is sized to about half a bit-0
band step. This is only an estimate, since the binary steps across carries
differ from twice a unit, and the ladder then starts at rung 2 as after a
word hop. No step is learnt from a fallback, so ``STEP`` and the units' own
steps are kept (Design review, case 56). A later hop in the same direction
falls back again, and one the other way moves the word.

Lock
----

``locked`` is evaluated over back-to-back windows of 128 tracking cycles,
the first of which starts two cycles into the second average of the step
measurement, or of the re-learning after a hop, so that it ends as the step is
registered. Every cycle of a window must see the
synchronised divided-edge count advance by exactly one. The flag rises at the
end of a window in which ``lead`` was 1 for 48 to 80 cycles, and falls at the
end of a window when the last four windows together hold fewer than 192 or
more than 320 leads. Windows before judging began count as 64. The first flop
of the count's synchroniser is clocked on the falling edge of ``ref_clk``, 5
ns away from the divided edge in lock.

We judge the fall over four windows because a reference phase step unbalances
the two windows that its recovery spans, in opposite directions. A 100 ps step
at cycle 70 of a window gives about 84 and 35 leads, and the earlier rule
(fall at the second unbalanced window in a row) dropped the flag 186 cycles
after such a step in the logic bench, with no slip (Design review, case 32).
Over four windows the recovery nets out, and ring noise that pushes single
windows out of 48 to 80 does too. A held ``lead`` or a ramp beyond what
tracking follows still unbalances every window. With ``lead`` held at 1 the
flag fell 255 cycles later, at the second window end. Through a hop the flag
holds until the loop tracks again.

In the time-domain model on the synthetic bank of the model tests, with a
ring noise of -95 dBc/Hz at 1 MHz, 5 C/ms ramps from -40 to 125 C and back
(seeds 1 to 3) now keep the flag up throughout. The earlier rule dropped it
for 128 to 256 cycles on each rising ramp. Slips (none), peak phase errors
(33.4 to 41.8 ps) and hops (five) were the same under both rules.

A slip of the edge count in tracking or in the step measurement starts the
ladder again at rung 1 from the same band and integral word, whether or not
``locked`` is high, so that a loop left with a frequency error cannot track
with no status. In the ladder a slip fails the window, except in the ladder of
a hop, which holds ``locked`` high and is started again at rung 1 like
tracking. If a ladder started by a slip then fails four windows at rung 1, the
band may no longer hold the target, so the sequencer goes back to the band
search as a cold start does after its bias wait (the code at 128 and a new
step measurement), rather than raising ``cal_fail``. The ladder after that
search is a cold one, so four failed windows at its rung 1 raise ``cal_fail``.
The flag also falls on the edge that starts the loop or stops it, and one edge
after ``cal_fail`` ends the ladder of a hop, which had held it.

Cold-start time
---------------

The specification allows 20 us from enable to ``locked`` with two frequency
loop retries, and we keep 18.4 us (1840 cycles) as the target. The table
gives the cycles of each phase of a cold start in the time-domain model with
ring noise and seed 1, on the band and unit tables that the model bench
measured on the schematic at each corner's temperature, with the divider's
moves as the bench measured them (``model`` bench in the clean-clone CI run
of commit c7b11cd). The bench prints these phases as
the runs of the sequencer's states.

.. list-table::
   :header-rows: 1

   * - Phase
     - tt, no retry
     - tt, two retries
     - ss_hot, no retry
     - ss_hot, two retries
     - ff_cold, no retry
     - ff_cold, two retries
   * - Bias wait
     - 64
     - 64
     - 64
     - 64
     - 64
     - 64
   * - Band search
     - 432
     - 432
     - 432
     - 432
     - 432
     - 432
   * - Frequency loop with its retries
     - 152
     - 220
     - 152
     - 224
     - 154
     - 228
   * - Alignment
     - 36
     - 36
     - 36
     - 36
     - 36
     - 36
   * - Ladder from rung 1
     - 256
     - 256
     - 256
     - 256
     - 256
     - 256
   * - First average
     - 129
     - 129
     - 129
     - 129
     - 129
     - 129
   * - Frequency loop in the neighbour
     - 155
     - 155
     - 158
     - 158
     - 156
     - 156
   * - Alignment in the neighbour
     - 42
     - 36
     - 36
     - 36
     - 36
     - 36
   * - Ladder from rung 2
     - 320
     - 192
     - 192
     - 192
     - 192
     - 192
   * - Second average and first lock window
     - 131
     - 131
     - 131
     - 131
     - 131
     - 131
   * - Total
     - 1717
     - 1651
     - 1586
     - 1658
     - 1586
     - 1660

The alignment reads ``lead`` every six edges, since its count runs from 0
to ``ALIGN_READ``, so five moves and the reading that ends it take 36
cycles. A ladder that passes every window takes 256 cycles from rung 1 and
192 from rung 2. At tt the start without retries failed one window of the
second ladder, which falls by chance, and needed one move more in the second
alignment. The second average ends in ``MEASURE``, and ``locked`` rises on
the second edge in ``TRACK``.

A forced retry used to cost about 150 cycles, because the first-gear rail
check came one step before the word could reach the rail, so every railed
attempt ran all three gears. The check now follows the 32nd step and is
qualified by the count difference, as described under Cold start. We also
let the lock detector judge the second average of the band-step measurement,
which runs at the tracking gains, instead of waiting for a window after it.
The lock criterion itself is unchanged.

We kept the frequency-loop gears. Gears of 32, 32 and 48 cycles left the word
up to 6 codes from the band centre at ss_hot, and 32, 48 and 48 cycles up to
4 codes, against 1.7 codes for 32, 48 and 64, over the same seeds and
temperatures as below. Entering the ladder at rung 2
after the first alignment failed the first window in both corners, because
the alignment leaves up to one output period of phase that rung 2 slews off
in about 75 cycles. Each failed window adds 64 cycles at rung 1 and 128 above
it, and this is what spreads the lock time. Over seeds 1 to 10 at -40, 27 and
125 C the start with two forced retries took 1738 cycles on average at tt
(largest 1928) and 1728 at ss_hot (largest 1871), so the target is met on
average but not by every seed.

On the synthetic bank of the model tests (units of about 30 codes, and of
about 54) with -95 dBc/Hz of ring noise, 60 cold starts (seeds 1 to 10 at
-40, 27 and 125 C) locked in at most 1727 and 1725 cycles for the two unit
sizes (1593 and 1595 on average) with no forced retry, and in at most 1806
and 1799 (1679 and 1672 on average) with two. This took 31 s of one core.

The slip and lock rules of Gear ladder and Lock leave an undisturbed cold
start as it was. On the synthetic bank of the model tests with -95 dBc/Hz of
ring noise, 60 cold starts (seeds 1 to 10 at -40, 27 and 125 C, with no and
with two forced retries) gave the same lock cycle, band, code and learnt step
in the model before and after the change.

Model
-----

``model.loop_model`` holds a cycle model of this logic that is bit-exact
with the RTL (``Controller``), and runs it around an oscillator table with the
divider, the detector and its offset, a seeded random walk of the ring and the
DAC settling (``ClosedLoop``). ``cold_start`` and ``ramp`` are its entry
points. The ``Controller`` is clocked on each rising edge of ``ref_clk`` and
on each divided edge, which clocks the divider program, so the ``ratio`` that
it traces at a reference edge is the one that the RTL drives there. In the
closed loop each divided period takes the modulus that the program drives on
its first edge, and a step period takes the divider's measured net move
instead when the model bench gives it one (see Loop model, Linear loop). The
ring runs at the frequency of the tracking word that the logic drives,
through the oscillator's unit table, and every word move of the running ring
is logged beside the band hops with the unit it switched and the lag of
``unit_lags`` (none where that is not measured).
``tests/test_sequencer.py`` replays the model's logic inputs through the RTL
in Icarus, with each divided edge on the side of its reference edge where the
model has it, and compares every output in every cycle through a cold start
with its unit move, two forced retries, a start with no band for the target, an
end band, a unit too large to measure, a hop that sets a unit and one that
releases it by its own step, a preset word far from the learnt unit at 12
and 6 units, a fallback at each end of the word, a loss of lock, a cold start
written again in each state, a preset relock from the band, code and word
read back in lock, and a new ratio written in lock. It also replays a slip in
the averaged half of a hop's rung window, a band lost to an 8 % frequency
step that fails rung 1 and searches again, and a preset relock that keeps
the learnt step and reads it in ``STEP``. The cold start is also replayed
with every single divided edge 0.5 ns after its reference edge, where each
step of the alignment then shows in ``ratio`` one reference edge earlier.
