# toki-sampler

toki-sampler is a 1 GHz sampling-clock IP for the data converters on SKY130
mixed-signal chips. It is an integer-N bang-bang digital PLL that makes an
800, 900 or 1000 MHz clock from a 100 MHz reference, at transistor level at
1.8 V over -40 to 125 C. A StrongARM detector compares the reference with the
divided clock once a reference cycle, and a proportional-integral filter in the
logic sets the fine current of a three-stage ring oscillator through an 8-bit
DAC. A 6-bit bank of MIM capacitors sets the band.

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
6ab9025 on this 8-core machine, with an empty HOME, unless it names another
run. The analog blocks are simulated from their schematics. The detector is
drawn, so every bench of both configurations simulates its extracted netlist
(Magic, capacitance only). Rows that are not met, and parts not built, are
listed with their reason in `signoff/pending`. The loop runs are noiseless,
so their phase errors are the bang-bang dither and not random jitter. Phase
noise and jitter are estimates.

| Specification row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| Lowest band frequency (`dco_lowest`) | at most 800 MHz | 595 MHz worst (ff_cold, -40 C, 1.89 V) | `dco` bench, schematic, 3 corners x 6 conditions | met |
| Highest band frequency (`dco_highest`) | at least 1000 MHz | 1315 MHz worst (ss_hot, -40 C, 1.71 V) | `dco` bench, as above | met |
| Adjacent-band overlap (`dco_overlap`) | at least 0.333 of the fine range | 0.583 worst (ss_hot, 125 C, 1.71 V) | `dco` bench, as above | met |
| Detector static phase error (`detector_offset`) | within 25 ps | -1.14 ps at tt, 3.40 at ss_hot, -1.30 at ff_cold | `bbpd` bench of `signoff/pll.toml`, extracted detector | met |
| Detector error, mean +-3 sigma (`detector_offset_3sigma`) | within 25 ps | -6.22 to +10.35 ps (ss_hot +10.35; 30 samples a corner) | as above, 30 mismatch samples | met |
| Extracted detector error, mean +-3 sigma (`detector_offset_extracted`) | within 25 ps | -4.79 to +11.65 ps (ss_hot +11.65) | `signoff/bbpd.toml`: DRC clean, LVS matched, extracted detector | met, SIGNOFF PASS |
| Lock at typical (`lock_typical`) | locked | 1: locked 1.92 us after the first decision from a 50 ps start error, held within 10.0 ps | `loop` bench at tt: whole transistor loop, logic through `d_cosim` | met |
| Lock at every corner (`lock_corners`) | locked | 1 at tt, ss_hot and ff_cold, each in 1.92 us | `loop` bench at tt, ss_hot and ff_cold | met |
| Analog power (`analog_power`) | under 20 mW | 7.82 mW (6.78 at ss_hot, 9.07 at ff_cold) | `loop` bench, over the locked cycles | met |
| Model against transistors on a phase step (`model_agreement`) | within 20 % | 14.8 % worst at tt (23 against 27 cycles); 5.9 % at ss_hot, 8.6 % at ff_cold | `loop` bench: 100 ps step, transistors against the noiseless time-domain model from the same presets | met |
| Cold start (`cold_start`) | within 20 us | 17.92 us at tt, 18.45 at ss_hot, 18.53 at ff_cold | `model` bench: time-domain model, bit-exact with the logic, on band tables measured at each corner, the worse of no and two forced retries | met |
| Phase margin (`phase_margin`) | at least 50 deg | 54.0 deg at tt, 54.7 at ss_hot, 53.4 at ff_cold | `model` bench, with the measured decision time (latency 2 cycles) | met |
| Tracking bandwidth (`bandwidth_low`, `bandwidth_high`) | 2 to 5 MHz | 3.61 MHz at tt, 3.01 at ss_hot, 4.04 at ff_cold (f_PLL); the closed loop's -3 dB point is 7.66, 5.98 and 8.96 MHz | `model` bench | met on f_PLL, see below |
| Integrated jitter, 10 kHz to 50 MHz, estimate (`jitter`) | at most 12 ps rms (stretch 9) | 2.81 ps at tt (3.31 at ss_hot, 2.57 at ff_cold) | `model` bench: impulse sensitivity and `.noise` of ring, DAC and bias | met, stretch met |
| Ramp slips (`ramp_up_slips`, `ramp_down_slips`) | none | rising: 0 at tt and ss_hot, 2 at ff_cold; falling: 0 at every corner | `model` bench: time-domain model with ring noise through 5 C/ms each way, band tables at -40, 27 and 125 C, with a fit of the measured hop lag at each hop | rising pending after three attempts, falling met |
| Ramp peak error (`ramp_up_peak`, `ramp_down_peak`) | under 100 ps | rising 20.8, 151.0 and 1749.9 ps; falling 18.8, 96.2 and 186.0 ps (tt, ss_hot, ff_cold) | as above | pending after three attempts |
| Route and antenna violations (`flow_route`, `flow_antenna`) | none | 0 and 0 | `flow` bench: stock OpenROAD flow, `sky130hd`, routed | met |
| Derate (`flow_derate`) | at least 5 % | 5 %, read back from the applied constraints | `flow` bench | met |
| Setup and hold slack at slow (`setup_slow`, `hold_slow`) | not negative | 0.23 and 0.39 ns | `flow` bench: routed design, extracted parasitics, `ss_100C_1v60` alone | met |
| Setup and hold slack at fast (`setup_fast`, `hold_fast`) | not negative | 2.64 and 0.19 ns | `flow` bench: `ff_n40C_1v95` alone | met |
| Logic power (`logic_power`) | under 20 mW | 4.88 mW at typical, estimate | `flow` bench: 2000 locked cycles of the model replayed on the routed netlist, 22,159 of 22,708 pins annotated | met |
| Total power (goal) | under 20 mW | 12.70 mW (7.82 analog, 4.88 logic) | `loop` and `flow` benches | met |
| Logic bench (`logic_bench`) | no failure | 1 of 17 cases missed (`band_step_sweep` at 1/3 and 0.4 overlap) | `logic` bench: cocotb and Icarus around a behavioural loop | pending |
| Outputs unknown after reset (`logic_reset`) | none | 0 | `logic` bench, Icarus reset test | met |
| Bias line error after the wait (`bias_wait_error`, own row) | under 0.5 code | 0.024 code worst (ff_cold) | `bias_line` bench: bias and DAC into a ring stand-in | met |
| Bias line error after a 64-code change (`bias_hop_error`, own row) | under 0.5 code | 0.025 code worst (ff_cold) | `bias_line` bench | met |
| Band step misfit about the top carry (printed, no limit) | 4 codes in the plan | 6.4 to 27.6 codes (27.6 at ff_cold, 125 C, 1.71 V) | `dco` bench: single-band runs of bands 30 to 33 at every condition | the bank is not binary, see `doc/oscillator.rst` |

The bandwidth rows are judged on f_PLL, the proportional path's unity gain of
equation 3.16 of the thesis that the method comes from, to which the loop's
gains are designed. The closed loop peaks by about 2 dB near 2 MHz and falls
3 dB below its DC gain at 6 to 9 MHz, so on a -3 dB reading the bandwidth is
over 5 MHz at tt and ff_cold. The `model` bench prints both figures.

Drift tracking is what stays open. Each band hop of today's binary bank
releases plates whose charge the ring supplies, which lags its phase by 20 to
36 ps a released unit, and the bank's carries are not binary. The ramps at
ff_cold therefore slip rising and peak at 186 ps falling, and the one hop of
the rising ramp at ss_hot peaks at 151 ps. The plan replaces the hop with a
unary tracking bank that moves one unit at a time (`tracking-bank` and
`tracking-logic` in `signoff/pending`). The ramps at tt make no hop, so they
say nothing about hopping (`hops-as-met`).

### Detector

The detector is the one block drawn (`layout/bbpd.tcl`, a Magic script from
the kit's device generators; 824.9 um2, 59 devices after fingering). Its
analog configuration `signoff/bbpd.toml` ended SIGNOFF PASS in the same CI
run: no violation in the KLayout deck or Magic's rules, LVS matched with 59
devices and 5 ports, and its layout fault caught by LVS.

| Corner | Schematic with estimated wire loads, mean +-3 sigma (ps) | Extracted, `bbpd.toml` (ps) | Extracted in `pll.toml`, nominal and mean +-3 sigma (ps) |
|---|---|---|---|
| tt | -5.32 to +3.01 | -4.79 to +4.84 | -1.14; -6.22 to +3.74 |
| ss_hot | -4.06 to +7.51 | -2.05 to +11.65 | +3.40; -3.44 to +10.35 |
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
| tt | 14, 124 | 220, 0.003 | 50.2 | 1.92 | 10.0 | 7.82 | 23, 27 | 3.426 | 15 |
| ss_hot | 6, 95 | 290, 0.005 | 50.0 | 1.92 | 5.5 | 6.78 | 36, 34 | 3.602 | 15 |
| ff_cold | 29, 130 | 170, 0.039 | 49.6 | 1.92 | 8.3 | 9.07 | 32, 35 | 3.491 | 19 |

The `model` bench at each corner (schematic blocks; noise figures are
estimates):

| Corner | Phase noise at 1 MHz: ring, DAC, bias (dBc/Hz) | Bias below the ring (dB) | Detector gain measured, solved (1/ps) | Decision time (ns) | Margin (deg), f_PLL (MHz), jitter (ps) | CPU, wall time (s) |
|---|---|---|---|---|---|---|
| tt | -99.2, -103.6, -107.1 | 8.0 | 0.2741, 0.2763 | 5.383 | 54.0, 3.61, 2.81 | 422, 750 |
| ss_hot | -98.0, -102.3, -106.9 | 9.0 | 0.2284, 0.2356 | 5.502 | 54.7, 3.01, 3.31 | 387, 724 |
| ff_cold | -99.7, -104.8, -107.3 | 7.6 | 0.3011, 0.3012 | 5.290 | 53.4, 4.04, 2.57 | 557, 842 |

The model bench runs below the other benches' priority, so its wall time is
set by the cores that they leave. It keeps no results between runs: every
run, the fault's too, simulates each ring, DAC, bias and detector deck that it
uses.

![Lock transient at tt](doc/figures/lock_transient_tt.png)

![Phase noise by source at tt](doc/figures/phase_noise.png)

The lock transient and the phase noise are drawn by `make plots`'s scripts
from the loop and model runs of the same CI run (noiseless transistor loop;
phase noise an estimate). The tuning curves in `doc/figures/` come from
`signoff sim signoff/pll.toml dco --corner tt --at temp=27 --at vdd=1.8` of
the same commit.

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
| `make check` | The test command: the project's pytest tests, then `signoff run` on each configuration in `signoff/` |

`make flow` runs the controller through the stock OpenROAD flow and prints
the `flow` bench's figures, in `build/flow` (about 10 minutes on 4 threads).
`make plots` regenerates the figures in `doc/figures/` from fresh runs: the
tuning curves at typical, the lock transient at each corner and the phase noise
by source at typical. `make crossings` runs each block's shortest bench at the
range crossings, outside CI (results in `doc/crossings.rst`). `bash .ci/run` is what CI runs: it installs what it needs, runs
`make check` and prints `signoff/pending`.

One clean-clone run of `.ci/run` of commit 6ab9025 on this 8-core machine,
with an empty HOME, took 39 minutes of wall time (2313 s, 243 minutes of CPU)
and ended SIGNOFF PASS for `signoff/bbpd.toml` and SIGNOFF OPEN for
`signoff/pll.toml`, every failing item pending. The detector's configuration
took about 5 minutes, the specification's runs of the loop configuration 24
minutes and its three planted faults 8 minutes (all three caught, the model
bench simulating every deck again at three corners). The longest run was the
`loop` bench at ff_cold (19 minutes, 3.49 us of transistor time); the three
loop corners start first and run side by side with the `model` bench, the
`flow` bench (12 minutes on 4 threads) and the `dco` and `bbpd` runs. Earlier
landings took 74, 68 and 83 minutes, when the loop runs took 45 to 60 minutes
each beside a model bench of twice today's CPU.

The main job, `make loop`, runs the tt corner alone: about 0.38 us of ring,
DAC and bias for the presets, then about 3.1 us of the whole core. It took
about 15 minutes in the CI run beside the other benches. signoff shows
nothing until a run ends, so the bench writes
`build/loop/spec/loop/tt/progress.log` as it runs (simulated time, the
sequencer's state, the lock flag and the DAC code, about every 0.1 us), and
`make loop` prints that log as it grows. `tail -f` on it follows the run from
another shell.

`make loop-behavioural CORNER=ss_hot` runs the fallback settling run that the
specification allows, with the oscillator and divider fitted to the preset run
of that corner. Its figures carry the prefix `behavioural_` and no row judges
them.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit per block, and the parents `divider.spice` and `pll_core.spice` |
| `benches/` | ngspice testbenches `dco`, `bias_line`, `bbpd` and `divider` |
| `rtl/` | Controller logic in SystemVerilog and its co-simulation wrapper |
| `flow/` | The OpenROAD flow's script, configuration and constraints, and the scripts that read its routed design |
| `model/` | Python: the `loop` bench script, measurements, the time-domain loop model and plots |
| `tests/` | pytest tests, with inputs in `tests/cases/` |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `doc/` | Design notes, the design review, design failures and figures |
