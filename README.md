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

Figures come from the clean-clone CI run of commit 62294f3 (`signoff run
signoff/pll.toml`, described under Set-up), on the schematic: no layout is
drawn yet. Rows that are not met, and parts not built, are listed with their
reason in `signoff/pending`. The loop runs are noiseless, so their phase
errors are the bang-bang dither and not random jitter. Phase noise and jitter
are estimates.

| Specification row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| Lowest band frequency (`dco_lowest`) | at most 800 MHz | 595 MHz worst (ff_cold, -40 C, 1.89 V) | `dco` bench, 3 corners x 6 conditions | met |
| Highest band frequency (`dco_highest`) | at least 1000 MHz | 1315 MHz worst (ss_hot, -40 C, 1.71 V) | `dco` bench, as above | met |
| Adjacent-band overlap (`dco_overlap`) | at least 0.333 of the fine range | 0.583 worst (ss_hot, 125 C, 1.71 V) | `dco` bench, as above | met |
| Detector static phase error (`detector_offset`) | within 25 ps | 1.89 ps worst (ss_hot); -1.12 at tt, 1.24 at ff_cold | `bbpd` bench, 3 corners | met on the schematic; extracted detector not built |
| Detector error, mean +-3 sigma (`detector_offset_3sigma`) | within 25 ps | -5.32 to +7.51 ps worst (ss_hot +7.51, tt -5.32; 30 samples) | `bbpd` bench, 30 mismatch samples a corner | met on the schematic; extracted detector not built |
| Lock at typical (`lock_typical`) | locked | 1: locked 1.92 us after the first decision from a 49 ps start error, held within 11.7 ps | `loop` bench at tt: whole transistor loop, logic through `d_cosim` | met |
| Lock at every corner (`lock_corners`) | locked | 1 at tt, ss_hot and ff_cold, each in 1.92 us | `loop` bench at tt, ss_hot and ff_cold | met |
| Analog power (`analog_power`) | under 20 mW | 7.80 mW (6.76 at ss_hot, 9.04 at ff_cold) | `loop` bench, over the locked cycles | met |
| Model against transistors on a phase step (`model_agreement`) | within 20 % | 15.8 % worst at ff_cold (32 against 38 cycles); 14.8 % at tt (23 against 27), 0.0 % at ss_hot (35 and 35) | `loop` bench: 100 ps step, transistors against the noiseless time-domain model from the same presets | met |
| Cold start (`cold_start`) | within 20 us | 16.35 us at tt, 16.33 at ss_hot, 17.69 at ff_cold | `model` bench: time-domain model, bit-exact with the logic, on band tables measured at each corner, the worse of no and two forced retries | met |
| Phase margin (`phase_margin`) | at least 50 deg | 54.2 deg at tt, 55.1 at ss_hot, 53.5 at ff_cold | `model` bench, with the measured decision time (latency 2 cycles) | met |
| Tracking bandwidth (`bandwidth_low`, `bandwidth_high`) | 2 to 5 MHz | 3.62 MHz at tt, 3.07 at ss_hot, 4.06 at ff_cold | `model` bench | met |
| Integrated jitter, 10 kHz to 50 MHz, estimate (`jitter`) | at most 12 ps rms (stretch 9) | 2.81 ps at tt (3.38 at ss_hot, 2.59 at ff_cold) | `model` bench: impulse sensitivity and `.noise` of ring, DAC and bias | met, stretch met |
| Temperature ramp slips and peak error (`ramp_*`) | no slip, under 100 ps | 0 slips and 17.7 to 34.8 ps at tt and ss_hot; at ff_cold 2 slips and 1634 ps rising, 8 slips and 3338 ps falling | `model` bench: time-domain model with ring noise through 5 C/ms each way, band tables at -40, 27 and 125 C; its hops are instant, while a hop on transistors delays the phase (`hop-phase-delay` in `signoff/pending`) | met at tt and ss_hot, pending at ff_cold after three attempts |
| Bias line error after the wait (`bias_wait_error`, own row) | under 0.5 code | 0.010, 0.014 and 0.024 code at tt, ss_hot and ff_cold | `bias_line` bench: bias and DAC into a ring stand-in | met |
| Bias line error after a 64-code change (`bias_hop_error`, own row) | under 0.5 code | 0.017, 0.022 and 0.025 code | `bias_line` bench | met |
| Logic bench (`logic_bench`) | no failure | 1 of 17 cases missed (`band_step_sweep` at 1/3 and 0.4 overlap) | `logic` bench: cocotb and Icarus around a behavioural loop | pending |
| Outputs unknown after reset (`logic_reset`) | none | 0 | `logic` bench, Icarus reset test | met |
| Band step misfit about the top carry (printed, no limit in this run) | 4 codes in the plan | 5.5 to 27.2 codes (27.2 at ff_cold, 125 C, 1.71 V) | `dco` bench: single-band runs of bands 30 to 33 at every condition | the bank is not binary, see `doc/oscillator.rst` |
| Route and antenna violations (`flow_route`, `flow_antenna`) | none | 0 and 0 | `flow` bench run of commit 6ab729b: stock OpenROAD flow, routed layout | met |
| Derate (`flow_derate`) | at least 5 % | 5 %, read back from the applied constraints | `flow` bench, as above | met |
| Setup and hold slack at slow (`setup_slow`, `hold_slow`) | not negative | 0.23 and 0.39 ns | `flow` bench: routed design, extracted parasitics, `ss_100C_1v60` alone | met |
| Setup and hold slack at fast (`setup_fast`, `hold_fast`) | not negative | 2.64 and 0.19 ns | `flow` bench: `ff_n40C_1v95` alone | met |
| Logic power (`logic_power`) | under 20 mW | 4.88 mW at typical, estimate | `flow` bench: VCD of 2000 locked cycles replayed on the routed netlist | met |
| Total power (goal) | under 20 mW | 12.7 mW from the two runs above (7.80 analog, 4.88 logic), not yet from one run | `loop` and `flow` benches | pending |

The `loop` bench at each corner in the same run (whole transistor loop,
schematic, noiseless):

| Corner | Preset band, code | Settling after the enable (ns), fixed-code wander (code rms) | Start error (ps) | Lock after the first decision (us) | Peak error while held (ps) | Analog power (mW) | Step half-recovery, transistors and model (cycles) | Transistor time (us) | Wall time (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 14, 124 | 220, 0.012 | 49.3 | 1.92 | 11.7 | 7.80 | 23, 27 | 3.425 | 47 |
| ss_hot | 6, 95 | 290, 0.004 | 50.5 | 1.92 | 5.4 | 6.76 | 35, 35 | 3.592 | 45 |
| ff_cold | 29, 130 | 170, 0.082 | 51.5 | 1.92 | 6.4 | 9.04 | 32, 38 | 3.491 | 60 |

The `model` bench at each corner in the same run (schematic; noise figures
are estimates):

| Corner | Phase noise at 1 MHz: ring, DAC, bias (dBc/Hz) | Bias below the ring (dB) | Detector gain measured, solved (1/ps) | Impulse-sensitivity misfit (%) | Decision time (ns) | Margin (deg), bandwidth (MHz), jitter (ps) | Wall time (min) |
|---|---|---|---|---|---|---|---|
| tt | -99.1, -103.6, -107.1 | 8.0 | 0.2739, 0.2765 | 5.4 | 5.292 | 54.2, 3.62, 2.81 | 33 |
| ss_hot | -97.8, -101.9, -106.6 | 8.8 | 0.2230, 0.2308 | 3.9 | 5.377 | 55.1, 3.07, 3.38 | 31 |
| ff_cold | -99.6, -104.7, -107.2 | 7.6 | 0.2994, 0.2990 | 8.3 | 5.224 | 53.5, 4.06, 2.59 | 50 |

![Lock transient at tt](doc/figures/lock_transient_tt.png)

![Phase noise by source at tt](doc/figures/phase_noise.png)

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
| `make flow` | Runs the controller through the stock OpenROAD flow and prints the `flow` bench's figures, in `build/flow` (about 10 minutes on 4 threads) |

`make plots` regenerates the figures in `doc/figures/` from fresh runs: the
tuning curves at typical, the lock transient at each corner and the phase noise
by source at typical. `make crossings` runs each block's shortest bench at the
range crossings, outside CI (results in `doc/crossings.rst`). `bash .ci/run` is what CI runs: it installs what it needs, runs
`make check` and prints `signoff/pending`.

One clean-clone run of `.ci/run` of commit 62294f3 on this 8-core machine, with
an empty HOME, took 71 minutes of wall time (4273 s) and ended SIGNOFF OPEN,
every failing item pending. Installation, the build and the tests took about
2.5 minutes, the specification's runs 65 minutes and the three planted faults
4 minutes (all three caught). The longest run was the `loop` bench at ff_cold
(60 minutes, 3.49 us of transistor time); the three loop corners start first
and run side by side with the `model` bench, which runs at a lower priority,
and the `dco` and `bbpd` runs. This is a minute over the 70 minutes that the
project allows itself: the `dco` bench's runs about the top carry added about
2.5 minutes to each of its 18 conditions. The carry runs were then cut from
48 to 36 ns each, measured over 12 ns after the same 24 ns of start-up. At
ff_cold, 125 C and 1.71 V alone on this machine they took 72 s in all where
the longer runs took about 160 s beside one other run, and the top-carry step
moved by 0.4 code (56.37 against 55.97 codes). No full CI run of the
shortened bench finished here. The CI run on landing of the previous commit
reported 4441 s.

The main job, `make loop`, runs the tt corner alone: about 0.38 us of ring,
DAC and bias for the presets, then about 3.1 us of the whole core. It took
about 47 minutes in the CI run beside the other benches, and runs faster on
an idle machine. signoff shows nothing until a run ends, so the bench writes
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
