# toki-sampler

toki-sampler is a 1 GHz sampling-clock IP for the data converters on SKY130
mixed-signal chips. It is an integer-N bang-bang digital PLL that makes an
800, 900 or 1000 MHz clock from a 100 MHz reference, at transistor level at
1.8 V over -40 to 125 C. A StrongARM detector compares the reference with the
divided clock once a reference cycle, and a proportional-integral filter in the
logic sets the fine current of a three-stage ring oscillator through an 8-bit
DAC. A 6-bit bank of MIM capacitors sets the band, and drift tracking moves
a unary bank of 16 identical units beside it one unit at a time.

```
                 +--------+  lead   +-----------+  code[7:0]  +---------+  vring  +----------+ dco_clk +------------+
 ref 100 MHz --->| bbpd   |-------->| pll_ctrl  |------------>| dco_dac |-------->| dco_ring |-------->| clk_buffer |---> clk_out
       |         +--------+         | (logic,   |  band[5:0]  +---------+         |          |    |    +------------+     1 pF
       |            ^ div           |  ref_clk) |-------------------------------->|          |    |
       +----------- | ------------->|           |  ratio[2:0]        ^ pbias      +----------+    |
        ref_clk     |        div_clk|           |-------------+  +----------+                     |
                    |          +--->+-----------+             |  | bias_gen |                     |
                    |          |                              v  +----------+                     |
                    +----------+-------------------------- divider (3 x div_cell) <--------------+
```

## Results

Every figure below comes from one clean-clone run of `.ci/run` of commit
c7b11cd on this 8-core machine, with an empty HOME, unless it names another
run. The analog blocks are simulated from their schematics. The detector is
drawn, so every bench of both configurations simulates its extracted netlist
(Magic, capacitance only). Rows that are not met, and parts not built, are
listed with their reason in `signoff/pending`. The loop runs are noiseless,
so their phase errors are the bang-bang dither and not random jitter. Phase
noise and jitter are estimates.

| Specification row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| Lowest band frequency (`dco_lowest`) | at most 800 MHz | 552 MHz worst (ff_cold, -40 C, 1.89 V, tracking word clear) | `dco` bench, schematic, 3 corners x 6 conditions, tracking word clear and set | met |
| Highest band frequency (`dco_highest`) | at least 1000 MHz | 1021 MHz worst (ss_hot, -40 C, 1.89 V, word set); 1297 MHz with the word clear | `dco` bench, as above | met, 2 % margin with the word set |
| Adjacent-band overlap (`dco_overlap`) | at least 0.333 of the fine range | 0.578 worst (ss_hot, 125 C, 1.71 V, word clear) | `dco` bench, as above | met |
| Detector static phase error (`detector_offset`) | within 25 ps | -1.14 ps at tt, 3.40 at ss_hot, -1.30 at ff_cold | `bbpd` bench of `signoff/pll.toml`, extracted detector | met |
| Detector error, mean +-3 sigma (`detector_offset_3sigma`) | within 25 ps | -6.22 to +11.23 ps (ss_hot +11.23; 30 samples a corner) | as above, 30 mismatch samples | met |
| Extracted detector error, mean +-3 sigma (`detector_offset_extracted`) | within 25 ps | -4.79 to +11.65 ps (ss_hot +11.65) | `signoff/bbpd.toml`: DRC clean, LVS matched, extracted detector | met, SIGNOFF PASS |
| Lock at typical (`lock_typical`) | locked | 1: locked 1.92 us after the first decision from a 49 ps start error, held within 8.0 ps | `loop` bench at tt: whole transistor loop, logic through `d_cosim`, tracking word driven by the logic | met |
| Lock at every corner (`lock_corners`) | locked | 1 at tt, ss_hot and ff_cold, each in 1.92 us | `loop` bench at tt, ss_hot and ff_cold | met |
| Analog power (`analog_power`) | under 20 mW | 7.83 mW (6.79 at ss_hot, 9.09 at ff_cold) | `loop` bench, over the locked cycles | met |
| Model against transistors on a phase step (`model_agreement`) | within 20 % | 14.3 % worst at ss_hot (32 against 28 cycles); 12.9 % at tt, 3.3 % at ff_cold | `loop` bench: 100 ps step, transistors against the noiseless time-domain model from the same presets | met |
| Cold start (`cold_start`) | within 20 us | 17.17 us at tt, 16.58 at ss_hot, 16.60 at ff_cold | `model` bench: time-domain model, bit-exact with the logic, on band tables measured at each corner and the divider's alignment moves measured on the schematic, the worse of no and two forced retries | met |
| Phase margin (`phase_margin`) | at least 50 deg | 54.0 deg at tt, 54.1 at ss_hot, 53.4 at ff_cold | `model` bench, with the measured decision time (latency 2 cycles) | met |
| Tracking bandwidth (`bandwidth_low`, `bandwidth_high`) | 2 to 5 MHz | 3.62 MHz at tt, 3.06 at ss_hot, 4.04 at ff_cold (f_PLL); the closed loop's -3 dB point is 7.69, 6.17 and 8.98 MHz | `model` bench | met on f_PLL, see below |
| Integrated jitter, 10 kHz to 50 MHz, estimate (`jitter`) | at most 12 ps rms (stretch 9) | 2.98 ps at tt (3.81 at ss_hot, 2.70 at ff_cold) | `model` bench: impulse sensitivity and `.noise` of ring, DAC and bias | met, stretch met |
| Ramp slips (`ramp_up_slips`, `ramp_down_slips`) | none | none at any corner and ratio | `model` bench: time-domain model with ring noise through 5 C/ms each way at ratios 8, 9 and 10 from the calibrated lock point, the logic moving the tracking word, each move measured on the schematic as the loop meets it | met (fourth attempt) |
| Ramp peak error (`ramp_up_peak`, `ramp_down_peak`) | under 100 ps | rising 20.7, 28.3 and 31.5 ps; falling 19.4, 30.5 and 42.8 ps (tt, ss_hot, ff_cold, worst ratio) | as above | met (fourth attempt) |
| Route and antenna violations (`flow_route`, `flow_antenna`) | none | 0 and 0 | `flow` bench: stock OpenROAD flow, `sky130hd`, routed | met |
| Derate (`flow_derate`) | at least 5 % | 5 %, read back from the applied constraints | `flow` bench | met |
| Setup and hold slack at slow (`setup_slow`, `hold_slow`) | not negative | 0.08 and 0.37 ns | `flow` bench: routed design, extracted parasitics, `ss_100C_1v60` alone | met |
| Setup and hold slack at fast (`setup_fast`, `hold_fast`) | not negative | 2.02 and 0.18 ns | `flow` bench: `ff_n40C_1v95` alone | met |
| Logic power (`logic_power`) | under 20 mW | 5.50 mW at typical, estimate | `flow` bench: 2000 locked cycles of the model replayed on the routed netlist | met |
| Total power (goal) | under 20 mW | 13.33 mW (7.83 analog, 5.50 logic) | `loop` and `flow` benches | met |
| Logic bench (`logic_bench`) | no failure | none of 22 cases missed | `logic` bench: cocotb and Icarus around a behavioural loop, tracking word included | met |
| Outputs unknown after reset (`logic_reset`) | none | 0 | `logic` bench, Icarus reset test | met |
| Bias line error after the wait (`bias_wait_error`, own row) | under 0.5 code | 0.024 code worst (ff_cold) | `bias_line` bench: bias and DAC into a ring stand-in | met |
| Bias line error after a 64-code change (`bias_hop_error`, own row) | under 0.5 code | 0.025 code worst (ff_cold) | `bias_line` bench | met |
| Tracking move disturbance (`hop_disturbance`, own row) | at most 10 ps | 4.75 ps worst (ss_hot, 125 C); 1.6 to 4.8 ps over the corners at -40 and 125 C | `track` bench: ring, DAC and bias, the word walked through all 16 units with the code re-centred on the same edge | met |
| Tracking step misfit (`hop_step_misfit`, own row) | at most 2 codes | 1.00 code worst (tt, -40 C), with a 3-sigma bound for MIM mismatch | `track` bench | met |
| Alignment moves landing wrong (`divider_wrong_moves`, own row) | none | 0 of 50 at tt, ss_hot and ff_cold | `divider_moves` bench: schematic divider clocked by the ring's restorer, its program driven by the co-simulated logic, each move issued at ten phases of the reference across the divided period at ratios 8, 9 and 10 | met |
| Phase margin at typical (`phase_margin_typical`, own row) | at least 50 deg | 54.0 deg | `model` bench at tt, the row that the detector's retiming fault is judged on | met |
| Tracking step misfit under mismatch (`hop_step_misfit_mismatch`, own row) | at most 2 codes | 2.84 to 7.84 codes over 8 samples (ss_hot, 125 C) | `track` bench with the kit's mismatch on every device | pending |
| Band step misfit about the top carry (printed, no limit) | 4 codes in the plan | 4.6 to 24.3 codes (24.3 at ff_cold, 125 C, 1.71 V) | `dco` bench: single-band runs of bands 30 to 33 at every condition | the binary bank is not binary, see `doc/oscillator.rst` |

The bandwidth rows are judged on f_PLL, the proportional path's unity gain of
equation 3.16 of the thesis that the method comes from, to which the loop's
gains are designed. The closed loop peaks by about 2 dB near 2 MHz and falls
3 dB below its DC gain at 6 to 9 MHz, so on a -3 dB reading the bandwidth is
over 5 MHz at tt and ff_cold. The `model` bench prints both figures.

Drift tracking is what stays open. The ring now carries a unary tracking
bank of 16 identical units beside the binary bank, each resting at an
on-chip level `vr`, so that a move of one unit leaves every plate's DC level
alone. On the schematic a move with the code re-centred disturbs the phase by
at most 4.75 ps and its step misses the logic's prediction by at most 1.00
code at every corner, against 10 ps and 2 codes. The controller
measures the step on one unit, hops the word one unit at a time with each
crossed unit's own step, restores it from `TRACK_PRESET` and falls back to
the binary bank only at the word's ends (see `doc/logic.rst`). The model
bench measures the ring's unit table at its three temperatures and each word
move of its ramps as the loop meets it. In its runs of each corner alone
(m_ff_cold and m_tt of commit 7e29b86, m_ss_hot of b1119c6) the calibrated
ramps at ff_cold moved the word 2 to 7 times, re-centred within -1.9 to
+2.0 codes and disturbed the phase by -1.1 to +2.9 ps, and every ramp row
was met at every ratio with no slip. Before the word was used, with the
binary bank hopping, ff_cold's ramps slipped at every ratio and peaked at
up to 4963 ps (CI run of f4e7f19). From the ends of the overlap, four of
ff_cold's twelve ramps run out of units and fall back to a band hop, which
re-centres 7 to 29.5 codes off and lags up to 384 ps, and two of them slip
(printed, not judged; `tracking-bank`). At ss_hot the calibrated ramps make
no move, and at tt no ramp moves the word, since the drift stays inside the
DAC's range. At ss_hot a falling 900 MHz ramp from an end of the overlap
re-centres 7.5 codes off at the first crossing of a unit, because the step
learnt at 125 C is used near -14 C, and peaks at 308.5 ps without a slip.
Two misses of the tracking bank itself are listed: the 16 units do not cover
ff_cold's drift from every lock point (`tracking-bank`), and neighbouring
units differ by up to about 20 % under the kit's mismatch
(`hop_step_misfit_mismatch`). The binary bank's pmos holders also
forward-bias their drain junctions by 0.33 to 0.38 V every cycle
(`ring-junction`).

### Tracking bank cost

The units, their holders and `vr` slow the simulation little. On one core
at tt, 200 ns of a ring deck took 39.7 s of CPU against 33.8 s without the
bank (1.17 times), and 0.5 us of the whole core took 119.0 s against 114.6 s
(1.04 times). In the CI run of f4e7f19 the three `loop` runs took 27, 26 and 31 minutes
(tt, ss_hot, ff_cold) beside the other benches, against 15, 15 and 19
minutes in the run of 6ab9025. Most of that is the heavier load around them,
since in runs of commit ce4c8f1 at one corner at a time, with fewer
simulations beside them, they took 15, 16 and 21 minutes.

### Detector

The detector is the one block drawn (`layout/bbpd.tcl`, a Magic script from
the kit's device generators; 824.9 um2, 59 devices after fingering). Its
analog configuration `signoff/bbpd.toml` ended SIGNOFF PASS in the same CI
run: no violation in the KLayout deck or Magic's rules, LVS matched with 59
devices and 5 ports, and its layout fault caught by LVS.

| Corner | Schematic with estimated wire loads, mean +-3 sigma (ps) | Extracted, `bbpd.toml` (ps) | Extracted in `pll.toml`, nominal and mean +-3 sigma (ps) |
|---|---|---|---|
| tt | -5.32 to +3.01 | -4.79 to +4.84 | -1.14; -6.22 to +3.74 |
| ss_hot | -4.06 to +7.51 | -2.05 to +11.65 | +3.40; -4.58 to +11.23 |
| ff_cold | -1.98 to +4.48 | -3.69 to +3.76 | -1.30; -4.91 to +2.83 |

The schematic column is of the detector before the clock driver was trimmed
for the extracted netlist, with its estimated wire loads
(`signoff sim signoff/pll.toml bbpd`, see `doc/detector.rst`). The two
extracted columns differ because `bbpd.toml` extracts the kit's clock buffers
and flop in the bench from their layout, while `pll.toml` simulates them from
the kit's netlists. The extraction puts 6.56 fF of wiring on the latch output
`sn` and 6.63 fF on `rn`, where the schematic had estimated 1 fF each, and
19.98 fF on the internal clock.

![Detector layout](doc/figures/bbpd_layout.png)

### Loop and model by corner

The `loop` bench at each corner (whole transistor loop, extracted detector,
noiseless):

| Corner | Preset band, code | Settling after the enable (ns), fixed-code wander (code rms) | Start error (ps) | Lock after the first decision (us) | Peak error while held (ps) | Analog power (mW) | Step half-recovery, transistors and model (cycles) | Transistor time (us) | Wall time (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9, 121 | 220, 0.012 | 49.4 | 1.92 | 8.0 | 7.83 | 35, 31 | 3.521 | 49 |
| ss_hot | 2, 99 | 300, 0.006 | 49.7 | 1.92 | 6.9 | 6.79 | 32, 28 | 3.538 | 47 |
| ff_cold | 23, 119 | 170, 0.021 | 52.7 | 1.92 | 7.6 | 9.09 | 31, 30 | 3.458 | 55 |

The `model` bench at each corner (schematic blocks; noise figures are
estimates):

| Corner | Phase noise at 1 MHz: ring, DAC, bias (dBc/Hz) | Bias below the ring (dB) | Detector gain measured, solved (1/ps) | Decision time (ns) | Margin (deg), f_PLL (MHz), jitter (ps) | CPU, wall time (s) |
|---|---|---|---|---|---|---|
| tt | -98.7, -103.1, -106.6 | 8.0 | 0.2598, 0.2613 | 5.383 | 54.0, 3.62, 2.98 | 1572, 1416 |
| ss_hot | -96.8, -100.9, -105.6 | 8.7 | 0.2002, 0.2053 | 5.502 | 54.1, 3.06, 3.81 | 1781, 1532 |
| ff_cold | -99.3, -104.4, -107.0 | 7.7 | 0.2895, 0.2877 | 5.290 | 53.4, 4.04, 2.70 | 3850, 2556 |

The model bench's CPU grew two to three times with each hop of its ramps
measured on the schematic, and at ff_cold, where the ramps make the most
hops, it was the last run of the specification's part. In that run it still
ran below the other benches' priority, and it now runs at the normal one
with its hop runs spread over six simulators. It keeps no results between
runs: every run, the fault's too, simulates each ring, DAC, bias and detector
deck that it uses.

![Lock transient at tt](doc/figures/lock_transient_tt.png)

![Phase noise by source at tt](doc/figures/phase_noise.png)

The lock transient and the phase noise are drawn by `make plots`'s scripts
from the loop and model runs of the CI run of 6ab9025, before the tracking
bank (noiseless transistor loop; phase noise an estimate), and so are the
tuning curves in `doc/figures/`, from
`signoff sim signoff/pll.toml dco --corner tt --at temp=27 --at vdd=1.8` of
that commit. They are not yet drawn again for the ring with the tracking
bank.

## Sign-off

The project needs `signoff`, the sign-off command of this machine
(`signoff help`). It runs every bench at the corners of the specification and
holds each figure to the locked limits in `signoff/pll.limits.toml`. Only a
run whose last line is SIGNOFF PASS is signed off. Every row that is not met
yet, and every part of the specification not built yet, is listed with its
reason in `signoff/pending`, which CI prints.

## Set-up

On a fresh machine of this kind (sky130A under `$PDK_ROOT`,
OpenROAD-flow-scripts under `$FLOW_HOME`, ngspice 45, Verilator, Icarus
Verilog, OpenROAD, Yosys and `signoff` on the path), two commands do all the
set-up:

| Command | What it does |
|---|---|
| `make loop` | Builds the Python environment and the co-simulated logic, then runs the whole transistor loop at typical and prints `locked` |
| `make check` | The test command: the project's pytest tests and `signoff run` on each configuration in `signoff/`, side by side |

The pytest run lists two expected misses (`xfail`, strict) in
`tests/test_ramps.py`: cases of the hop rounds of the binary bank on a ring
with no unit table, which the model refuses since the logic moves the
tracking word. They stay in as listed misses, and the rounds on a ring with
tracking units have cases of their own.

`make flow` runs the controller through the stock OpenROAD flow and prints
the `flow` bench's figures, in `build/flow` (about 10 minutes on 4 threads).
`make plots` regenerates the figures in `doc/figures/` from fresh runs: the
tuning curves at typical, the lock transient at each corner and the phase noise
by source at typical. `make crossings` runs each block's shortest bench at the
range crossings, outside CI (results in `doc/crossings.rst`). `bash .ci/run` is what CI runs: it installs what it needs, runs
`make check` and prints `signoff/pending`.

The main job, `make loop`, runs the tt corner alone: about 0.38 us of ring,
DAC and bias for the presets, then about 3.1 us of the whole core. It took
27 minutes in the CI run of f4e7f19 beside the other benches, and 15 minutes
in a run of commit ce4c8f1 with fewer simulations beside it. signoff shows
nothing until a run ends, so the bench writes
`build/loop/spec/loop/tt/progress.log` as it runs (simulated time, the
sequencer's state, the lock flag and the DAC code, about every 0.1 us), and
`make loop` prints that log as it grows. `tail -f` on it follows the run from
another shell.

`make loop-behavioural CORNER=ss_hot` runs the fallback settling run that the
specification allows, with the oscillator and divider fitted to the preset run
of that corner. Its figures carry the prefix `behavioural_` and no row judges
them.

### CI time

A clean-clone run of `.ci/run` of commit c7b11cd on this machine (8 cores
of an AMD EPYC of family 25, model 1, at 2.45 GHz) with an empty HOME took
78 minutes (4676 s), exit 0. That is over the project's 70-minute budget and
under CI's 120-minute stop. `make check` runs pytest and both configurations
side by side:

| Part | Wall time | Verdict |
|---|---|---|
| Build | 1 minute | |
| pytest | 4 minutes | 757 passed, 2 expected misses |
| `signoff/bbpd.toml` | 14 minutes (its specification's runs 826 s) | SIGNOFF PASS |
| Specification's runs of `signoff/pll.toml` | 70 minutes (4194 s) | 34 of 35 items, the pending miss failing |
| Its three planted faults | 7 minutes (438 s) | all three caught |

The specification's runs are bound by the total CPU of their simulations
and not by the longest run. The `loop` runs took 2952, 2834 and 3277 s of
wall time (1777, 1629 and 2072 s of CPU; tt, ss_hot, ff_cold), the `model`
bench 1416, 1532 and 2556 s (1572, 1781 and 3850 s of CPU), the `flow` bench
2439 s (3716 s of CPU), the 18 `dco` conditions 312 to 846 s each (8351 s in
all), the `track` bench's 14 runs 3711 s, the 93 `bbpd` runs 2156 s and the
`logic` bench 856 s. The `dco` deck is solved with KLU. One condition (tt,
27 C, 1.8 V) took 360 s with it, beside a few short runs, against 420 s
alone with the default solver, and gave the same band limits within 0.2 MHz. The detector's retiming fault is judged on
`phase_margin_typical`, so its run simulates the `model` bench at tt alone
(42.9 deg).

Machines of this kind differ in speed. On one with 8 cores of an AMD EPYC of
family 23 at 2.0 GHz, the benches as they stood before KLU and the shorter
bisection took about 179 minutes, over CI's stop.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit per block, and the parents `divider.spice` and `pll_core.spice` |
| `benches/` | ngspice testbenches `dco`, `bias_line`, `bbpd` and `divider`, and the co-simulated wrapper of the `divider_moves` bench (the `track` and `divider_moves` benches are `model/track.py` and `model/divider_moves.py`) |
| `rtl/` | Controller logic in SystemVerilog and its co-simulation wrapper |
| `flow/` | The OpenROAD flow's script, configuration and constraints, and the scripts that read its routed design |
| `model/` | Python: the `loop` bench script, measurements, the time-domain loop model and plots |
| `tests/` | pytest tests, with inputs in `tests/cases/` |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `doc/` | Design notes, the design review, design failures and figures |
