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

Figures come from `signoff` runs of the schematic (no layout is drawn yet),
from the clean-clone CI run of commit 4ab6114 described under Set-up unless a
row says otherwise.
"Pending" rows are listed with their reason in `signoff/pending`. The loop
runs are noiseless, so their phase errors are the bang-bang dither and not
random jitter.

| Specification row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| Lowest band frequency (`dco_lowest`) | at most 800 MHz | 596 MHz worst (ff_cold, -40 C, 1.89 V) | `dco` bench, 3 corners x 6 conditions, schematic | met |
| Highest band frequency (`dco_highest`) | at least 1000 MHz | 1324 MHz worst (ss_hot, -40 C, 1.71 V) | `dco` bench, as above | met |
| Adjacent-band overlap (`dco_overlap`) | at least 0.333 of the fine range | 0.575 worst (ss_hot, 125 C, 1.71 V) | `dco` bench, as above | met |
| Detector static phase error (`detector_offset`) | within 25 ps | 1.83 ps worst (ss_hot) | `bbpd` bench, 3 corners, schematic | met on the schematic; extracted detector not built |
| Detector error, mean +-3 sigma (`detector_offset_3sigma`) | within 25 ps | -5.25 to +7.53 ps worst (ss_hot, 30 samples) | `bbpd` bench, 30 mismatch samples a corner, schematic | met on the schematic; extracted detector not built |
| Lock at typical (`lock_typical`) | locked | 1: locked 1.92 us after the first decision from a 49 ps start error, held within 8.9 ps | `loop` bench at tt, whole transistor loop with the logic through `d_cosim`, schematic | met |
| Lock at every corner (`lock_corners`) | locked | 1 at tt, ss_hot and ff_cold, each in 1.92 us | `loop` bench, whole transistor loop at tt, ss_hot and ff_cold, schematic | met |
| Analog power (`analog_power`) | under 20 mW | 7.38 mW (6.43 at ss_hot, 8.51 at ff_cold) | `loop` bench at tt, over the locked cycles, schematic | met |
| Model against transistors on a phase step (`model_agreement`) | within 20 % | 3.0 % at tt, 3.6 % at ss_hot, 0.0 % at ff_cold (half-recovery 32 and 33, 29 and 28, 36 and 36 cycles) | `loop` bench: 100 ps step, transistors against the noiseless time-domain model with the DAC's local gain at the held code, schematic | met (attempt 2) |
| Cold start (`cold_start`) | within 20 us | 17.66 us at tt, 16.30 at ss_hot, 17.69 at ff_cold, the worse of no and two forced retries | `model` bench: time-domain model, bit-exact with the logic, on band tables measured on the schematic at each corner | met |
| Phase margin (`phase_margin`) | at least 50 deg | not given: the bias generator's noise (-67 dBc/Hz at 1 MHz, estimate) leaves no consistent detector error; 53.8 to 54.8 deg without it. With a quiet bias line (-108 dBc/Hz), 54.6, 55.3 and 53.8 deg in `model` bench runs of commit 2657863, but that line was taken out (see `doc/failures.rst`) | `model` bench at each corner, schematic | pending (attempt 2 of 3) |
| Tracking bandwidth (`bandwidth_low`, `bandwidth_high`) | 2 to 5 MHz | not given, as above; 3.1 to 3.9 MHz without the bias noise, 2.79 to 3.96 MHz with the quiet line | `model` bench at each corner, schematic | pending (attempt 2 of 3) |
| Integrated jitter, estimate (`jitter`) | at most 12 ps rms (stretch 9) | not given, as above; 2.7 to 3.3 ps without the bias noise, 2.79 ps at tt with the quiet line (estimates) | `model` bench, impulse sensitivity and `.noise` on the schematic | pending (attempt 2 of 3) |
| Temperature ramp slips and peak error (`ramp_*`) | no slip, under 100 ps | 0 slips and 19 to 25 ps at tt and ss_hot; at ff_cold 2 slips and 1606 ps rising, no slip and 186.5 ps falling | `model` bench: time-domain model with ring noise through 5 C/ms each way, band tables at -40, 27 and 125 C from the schematic with the bands about the lock bands measured outright | met at tt and ss_hot, pending at ff_cold (attempt 2 of 3) |
| Logic bench (`logic_bench`) | no failure | 1 of 10 cases missed (`band_step_sweep` at 1/3 and 0.4 overlap) | `logic` bench: cocotb and Icarus around a behavioural loop | pending (attempt 1 of 3) |
| Outputs unknown after reset (`logic_reset`) | none | 0 | `logic` bench, Icarus reset test | met |
| Logic flow rows (`flow_*`, `setup_*`, `hold_*`, `logic_power`) | no violation, no negative slack, 5 % derate | not measured | OpenROAD flow, not built | pending |
| Total power (goal) | under 20 mW | not measured | needs the logic's power from the flow | pending |

The `loop` bench at each corner, from the CI run below (whole transistor
loop, schematic, noiseless):

| Corner | Preset band, code | Start error (ps) | Lock after the first decision (us) | Peak error while held (ps) | Analog power (mW) | Step half-recovery, transistors and model (cycles) | Transistor time (us) | Wall time (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 14, 126 | 49.1 | 1.92 | 8.9 | 7.38 | 32, 33 | 4.23 | 52 |
| ss_hot | 6, 104 | 51.7 | 1.92 | 6.2 | 6.43 | 29, 28 | 4.24 | 46 |
| ff_cold | 29, 127 | 48.0 | 1.92 | 7.2 | 8.51 | 36, 36 | 4.22 | 59 |

![Lock transient at tt](doc/figures/lock_transient_tt.png)

## Sign-off

The project needs `signoff`, the sign-off command of this machine
(`signoff help`). It runs every bench at the corners of the specification and
holds each figure to the locked limits in `signoff/pll.limits.toml`. Only a
run whose last line is SIGNOFF PASS is signed off. Every row that is not met
yet, and every part of the specification not built yet, is listed with its
reason in `signoff/pending`, which CI prints.

## Set-up

On a fresh machine of this kind (sky130A under `$PDK_ROOT`, ngspice 45,
Verilator, Icarus Verilog and `signoff` on the path), two commands do all the
set-up:

| Command | What it does |
|---|---|
| `make loop` | Builds the Python environment and the co-simulated logic, then runs the whole transistor loop at typical and prints `locked` |
| `make check` | The test command: the project's pytest tests, then `signoff run` on each configuration in `signoff/` |

`make plots` regenerates the figures in `doc/figures/` from fresh runs: the
tuning curves at typical, the lock transient at each corner and the phase noise
by source at typical. `make crossings` runs each block's shortest bench at the
range crossings, outside CI (results in `doc/crossings.rst`). `bash .ci/run` is what CI runs: it installs what it needs, runs
`make check` and prints `signoff/pending`.

One clean-clone run of `.ci/run` of commit 4ab6114 on this 8-core machine,
with an empty HOME, took 84 minutes of wall time and ended SIGNOFF OPEN, with
every failing item pending. Installation, the build and the tests took about
4 minutes. `signoff` starts the benches in the order of the specification's
rows, so the `dco` and `bbpd` benches ran first and the three corners of the
whole transistor loop started about 23 minutes in, then ran side by side for
46 to 59 minutes beside the `model` bench (14 to 18 minutes a corner) and the
`logic` bench. The two planted faults (detector clock driver, lock flag reset)
were both caught, in 110 s. The loop bench runs 4.2 us of transistor time a
corner, 0.6 us over the plan's 3.6 us, and the CI run fits its 120 minutes.

`make loop-behavioural CORNER=ss_hot` runs the fallback settling run that the
specification allows, with the oscillator and divider fitted to the preset run
of that corner. Its figures carry the prefix `behavioural_` and no row judges
them.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit per block, and the parents `divider.spice` and `pll_core.spice` |
| `benches/` | ngspice testbenches `dco`, `bbpd` and `divider` |
| `rtl/` | Controller logic in SystemVerilog and its co-simulation wrapper |
| `model/` | Python: the `loop` bench script, measurements, the time-domain loop model and plots |
| `tests/` | pytest tests, with inputs in `tests/cases/` |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `doc/` | Design notes, the design review, design failures and figures |
