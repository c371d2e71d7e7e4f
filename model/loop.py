import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import loop_model, measure, raw
from .session import Session, SessionError

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "cosim" / "pll_ctrl_cosim.so"

REF_PERIOD = 10e-9
REF_EDGE = 50e-12
RATIO = 10
RATIO_FIELD = {8: 0, 9: 1, 10: 2}
RATIO_BITS = {8: (0, 0, 0), 9: (1, 0, 0), 10: (0, 1, 0)}       # p0 p1 p2
MAX_STEP = 19.7e-12           # off the 10 ns grid, so no step lands a rounding error short of a breakpoint

# PRESET RUN
RING_START = 60e-9            # ring start from the operating point
BAND_SETTLE = 30e-9           # after a band change, for the open plates
CODE_SETTLE = 12e-9           # after a code change alone
SPAN = 10e-9                  # measured part of each step
SLOPE_CODES = (96, 160)
CODE_STEP = 16                # for the equivalent delay of a code change
STEP_SETTLED = 30e-9
# Single-code steps of the DAC scatter by up to 2 to 1 about the mean slope
# where the binary LSBs carry, and the phase step's recovery dithers the code
# over the one code below the held lock point, so the model takes its gain
# there. The whole loop holds up to half a code away from where the preset
# run puts the target, which is why the held code and not the preset sets it.
LOCAL_CODES = (-3, -2, -1, 0, 1)   # about the preset code
LOCAL_SPAN = 30e-9            # whole divider periods

# LOOP RUN
BURST_PERIOD = 0.5e-9
BURST_START = 0.5e-9
BURST_EDGES = 7               # two to release reset, four register writes, one to start
REF_START = 10e-9             # first edge of the 100 MHz reference
WAKE_CYCLES = 64               # the reset value; covers the bias start at ss_hot
FIRST_RUNG = 4
FIRST_DECISION = BURST_EDGES - 1 + WAKE_CYCLES    # reference edge whose comparison the filter takes first
CHECK_EDGE = FIRST_DECISION - 3
START_ERROR = 50e-12          # divided edge early at the first decision
LADDER_CYCLES = 3 * 64        # rung 4, and one failed window gone up to rung 3 and back
LOCK_WINDOW = 128
HOLD_CYCLES = 32
# The largest step of the comparison: at the tracking gain of 0.1875 code the
# model recovers half of it in 31 to 34 cycles at tt, and the limit cycle's
# phase at the step moves that by 2 at most.
STEP = 100e-12                # reference delayed, so the divided edge reads early
RECOVERY_CYCLES = 64
BASELINE_CYCLES = 16
LOCK_BOUND = 100e-12
LOGIC_TO_DAC = 0.1e-9         # bridge edge and kit buffer between the code register and the DAC inputs
# Windows of whole reference periods: the ring's period carries a small
# pattern at the reference and divider rate, which 25 ns windows alias into
# scatter of up to 0.1 code at ff_cold.
WANDER_WINDOW = 30e-9
WANDER_WINDOWS = 4            # the last 120 ns before the check
WANDER_LIMIT = 0.1            # codes
SETTLE_WINDOW = 10e-9
SETTLE_TOLERANCE = 1e-3

LOOP_VECTORS = ["v(ref_src)", "v(ref_clk)", "v(div)", "v(lead)", "v(locked)", "v(bias_en)", "v(clk_out)", "i(vdda)"] \
    + [f"v(code{bit})" for bit in range(8)]

# REGISTERS
CTRL, BAND_PRESET, CODE_PRESET, WAKE = 0, 1, 2, 9


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "corner")}
    except KeyError as error:
        sys.exit(f"loop: {error.args[0]} is not set; run this through signoff")


def deck_head(title, setting):
    # No bypass and the default reltol: bypass made the ring's frequency at a
    # fixed code wander by four codes, ten times the tracking step. XSPICE
    # devices would cut trtol to 1 and the step to 11 ps; xtrtol keeps the
    # analog default of 7, so the loop integrates the ring as the preset run
    # and the dco bench do.
    return [
        title,
        f'.include "{setting["header"]}"',
        f'.include "{setting["netlist"]}"',
        f'.include "{ROOT / "cells" / "divider.spice"}"',
        f'.include "{ROOT / "cells" / "pll_core.spice"}"',
        ".options klu",
        ".option method=trap xtrtol=7",
        f"vdda vdda 0 dc {setting['vdd']}",
    ]


def level(bit, vdd):
    return vdd if bit else 0.0


def source_changes(vdd, old, new):
    """alter lines that take the band and code sources (vb*, vd*) from old to new, each a (band, code) pair."""
    lines = [f"alter vb{bit} dc = {level(new[0] >> bit & 1, vdd)}" for bit in range(6) if (old[0] ^ new[0]) >> bit & 1]
    lines += [f"alter vd{bit} dc = {level(new[1] >> bit & 1, vdd)}" for bit in range(8) if (old[1] ^ new[1]) >> bit & 1]
    return lines


# PRESETS
@dataclass
class Presets:
    band: int
    code: int
    frequency: float          # at band and code, Hz
    per_code: float           # Hz a code in that band
    code_delay: float         # equivalent delay of a code change at the DAC inputs, s
    transistor_time: float
    local: dict = None        # {code: Hz} about the preset code, in LOCAL_SPAN windows


def preset_deck(setting, band, code):
    vdd = float(setting["vdd"])
    lines = deck_head("presets: ring, DAC and bias", setting)
    # The script steps these sources as it searches, so each drives its gates
    # through 1 kohm, which gives an edge of tens of ps as a kit buffer would
    # and no step for the integrator to resolve.
    for bit in range(8):
        lines += [f"vd{bit} d{bit}_source 0 dc {level(code >> bit & 1, vdd)}", f"rd{bit} d{bit}_source d{bit} 1k"]
    for bit in range(6):
        lines += [f"vb{bit} b{bit}_source 0 dc {level(band >> bit & 1, vdd)}", f"rb{bit} b{bit}_source b{bit} 1k"]
    lines += [f"vp{bit} p{bit} 0 dc {level(value, vdd)}" for bit, value in enumerate(RATIO_BITS[RATIO])]
    lines += [
        f"ven en 0 dc {vdd}",
        "xbias en pbias pcas vdda 0 bias_gen",
        "xdac pbias pcas d0 d1 d2 d3 d4 d5 d6 d7 vring vdda 0 dco_dac",
        "xring vring b0 b1 b2 b3 b4 b5 dco_clk vdda 0 dco_ring",
        "xdiv dco_clk p0 p1 p2 div vdda 0 divider",
        "xout dco_clk clk_out vdda 0 clk_buffer",
        "cload clk_out 0 1p",
        # Wire estimates as in pll_core
        "cw_dco dco_clk 0 10f",
        "cw_pbias pbias 0 10f",
        "cw_pcas pcas 0 10f",
        "cw_vring vring 0 5f",
        # A held node starts the ring from its operating point
        ".ic v(xring.n1)=0",
        ".save v(clk_out)",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class PresetSearch:
    """Band and code for the target, searched in one transient that is altered as it runs."""

    def __init__(self, session, vdd, band, code):
        self.session = session
        self.vdd = vdd
        self.band = band
        self.code = code
        self.table = {}

    def set(self, band, code):
        lines = source_changes(self.vdd, (self.band, self.code), (band, code))
        if lines:
            self.session.command(*lines)
        self.band, self.code = band, code

    def frequency(self, band, code, span=SPAN):
        if span == SPAN and (band, code) in self.table:
            return self.table[band, code]
        settle = BAND_SETTLE if band != self.band else CODE_SETTLE
        self.set(band, code)
        start = self.session.now() + settle
        self.session.run_to(start + span)
        wave = self.session.vectors(["v(clk_out)"])
        edges = measure.crossings(wave["time"], wave["v(clk_out)"], self.vdd / 2)
        found = measure.window_frequencies(edges, start, start + span, span)[0]
        if span == SPAN:
            self.table[band, code] = found
        return found


def choose_preset(frequency, target):
    """Band and code for the target from frequency(band, code), which falls with band and rises with code.

    The band comes from a binary search at mid-code, as the sequencer runs it: the
    highest band still above the target. Of that band and the next, the one whose
    code for the target lies nearer mid-code is kept, with the code from a straight
    line through two codes, checked once and corrected if it is a code or more off.
    """
    band = 0
    for bit in reversed(range(6)):
        if frequency(band | 1 << bit, 128) > target:
            band |= 1 << bit
    if frequency(band, 128) < target:
        raise BenchError(f"band 0 runs at {frequency(0, 128) / 1e6:.1f} MHz at mid-code, below the target")

    best = None
    for candidate in sorted({band, min(band + 1, 63)}):
        low, high = (frequency(candidate, code) for code in SLOPE_CODES)
        per_code = (high - low) / (SLOPE_CODES[1] - SLOPE_CODES[0])
        if per_code <= 0:
            raise BenchError(f"frequency does not rise with code in band {candidate}")
        code = SLOPE_CODES[0] + (target - low) / per_code
        if best is None or abs(code - 128) < abs(best[1] - 128):
            best = (candidate, code, per_code)
    band, code, per_code = best
    if not -0.5 < code < 255.5:
        raise BenchError(f"no band reaches {target / 1e6:.1f} MHz within its codes: best band {band}, code {code:.1f}")

    code = int(round(code))
    error = (target - frequency(band, code)) / per_code
    if abs(error) >= 1:
        code = int(np.clip(code + round(error), 0, 255))
    return band, code, per_code


def measure_presets(setting, folder, target):
    vdd = float(setting["vdd"])
    deck = folder / "presets.spice"
    deck.write_text(preset_deck(setting, 32, 128))
    with Session(deck, folder, "presets.log") as session:
        session.start(f"tran {MAX_STEP} 2u 0 {MAX_STEP}", RING_START - SPAN - BAND_SETTLE)
        search = PresetSearch(session, vdd, 32, 128)
        band, code, per_code = choose_preset(search.frequency, target)
        found = search.frequency(band, code)

        # CODE STEP
        at = session.now()
        search.set(band, code + CODE_STEP if code + CODE_STEP <= 255 else code - CODE_STEP)
        session.run_to(at + STEP_SETTLED + 2 * SPAN)
        wave = session.vectors(["v(clk_out)"])
        edges = measure.crossings(wave["time"], wave["v(clk_out)"], vdd / 2)
        delay = measure.step_delay(edges, at, at - SPAN, at + STEP_SETTLED, at + STEP_SETTLED + 2 * SPAN)

        # LOCAL GAIN
        at = session.now()
        search.set(band, code + LOCAL_CODES[0])
        session.run_to(at + STEP_SETTLED)
        local = {}
        for offset in LOCAL_CODES:
            near = code + offset
            if 0 <= near <= 255:
                local[near] = search.frequency(band, near, LOCAL_SPAN)
        elapsed = session.now()
    return Presets(band, code, found, per_code, delay, elapsed, local)


def local_table(local):
    codes = sorted(local) if local else []
    if len(codes) < 2 or any(b - a != 1 for a, b in zip(codes, codes[1:])):
        raise BenchError(f"the local table needs two or more consecutive codes, got {codes}")
    frequencies = np.array([local[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(frequencies)):
        raise BenchError("the local table holds a frequency that is not a number")
    return np.array(codes, dtype=float), frequencies


def local_centre(local, target, near):
    """Code, not rounded, at which the local table crosses target, the crossing nearest code near."""
    codes, frequencies = local_table(local)
    centres = []
    for index in range(len(codes) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if low != high and min(low, high) <= target <= max(low, high):
            centres.append(codes[index] + (target - low) / (high - low))
    if not centres:
        raise BenchError(f"the local table from code {codes[0]:.0f} to {codes[-1]:.0f} never crosses {target / 1e6:.3f} MHz")
    return float(min(centres, key=lambda code: abs(code - near)))


def local_gain(local, held, direction):
    """Hz a code over the one code from held in direction (-1 or +1), the table taken as straight between codes."""
    if direction not in (-1, 1):
        raise BenchError(f"direction {direction!r} is not -1 or +1")
    codes, frequencies = local_table(local)
    other = held + direction
    if not (codes[0] <= held <= codes[-1] and codes[0] <= other <= codes[-1]):
        raise BenchError(f"the local table from code {codes[0]:.0f} to {codes[-1]:.0f} does not span "
                         f"{min(held, other):.2f} to {max(held, other):.2f}")
    gain = (np.interp(other, codes, frequencies) - np.interp(held, codes, frequencies)) / direction
    if gain <= 0:
        raise BenchError(f"the frequency falls with code between {min(held, other):.2f} and {max(held, other):.2f}")
    return float(gain)


# LOOP RUN
def burst_edges():
    return BURST_START + BURST_PERIOD * np.arange(BURST_EDGES)


def register_stimulus(path, band, code):
    """d_source file: reset, then the writes that set the presets and start the loop, one a burst edge.

    Inputs change in the low half of the burst clock, away from the edges that the logic
    sees through the reference buffer.
    """
    edges = burst_edges()
    ctrl = 1 | RATIO_FIELD[RATIO] << 1 | 1 << 3 | FIRST_RUNG << 5
    writes = [(BAND_PRESET, band), (CODE_PRESET, code), (WAKE, WAKE_CYCLES), (CTRL, ctrl)]
    rows = [(0.0, 0, 0, 0, 0), (edges[0] - BURST_PERIOD / 2, 1, 0, 0, 0)]
    for index, (address, value) in enumerate(writes):
        rows.append((edges[index + 1] + BURST_PERIOD / 2, 1, 1, address, value))
    rows.append((edges[len(writes) + 1] + BURST_PERIOD / 2, 1, 0, 0, 0))
    lines = []
    for at, reset, write, address, value in rows:
        bits = [reset, write] + [address >> bit & 1 for bit in range(4)] + [value >> bit & 1 for bit in range(8)]
        lines.append(f"{at:.6e} " + " ".join(f"{bit}s" for bit in bits))
    path.write_text("\n".join(lines) + "\n")


def burst_source(vdd):
    points = ["0 0"]
    for edge in burst_edges():
        points += [f"{edge - REF_EDGE / 2:.6e} 0", f"{edge + REF_EDGE / 2:.6e} {vdd}",
                   f"{edge + BURST_PERIOD / 2 - REF_EDGE / 2:.6e} {vdd}", f"{edge + BURST_PERIOD / 2 + REF_EDGE / 2:.6e} 0"]
    return "vburst ref_src ref_clock pwl(" + " ".join(points) + ")"


def clock_pulse(vdd, delay):
    """Parameters of the reference pulse whose rising edges cross mid-swing at REF_START + delay + k periods."""
    return (f"0 {vdd} {REF_START + delay - REF_EDGE / 2:.6e} {REF_EDGE:.6e} {REF_EDGE:.6e} "
            f"{REF_PERIOD / 2 - REF_EDGE:.6e} {REF_PERIOD:.6e}")


def reference_edge(index, delay=0.0):
    """Source edge time of reference edge index, counting the burst first."""
    if index < BURST_EDGES:
        return float(burst_edges()[index])
    return REF_START + delay + (index - BURST_EDGES) * REF_PERIOD


def transistor_core(vdd, presets):
    codes = " ".join(f"code{bit}" for bit in range(8))
    bands = " ".join(f"band{bit}" for bit in range(6))
    return [
        f"xcore ref_in ref_clk div lead {codes} {bands} ratio0 ratio1 ratio2 bias_en clk_out vdda 0 pll_core",
        "cload clk_out 0 1p",
        # The core starts powered down, as the logic's reset leaves it, and a
        # held node starts the ring once the bias comes up.
        ".ic v(xcore.xring.n1)=0",
    ]


def behavioural_core(vdd, presets):
    """Reference buffer and detector on transistors, oscillator and divider fitted to the preset run."""
    control = " + ".join(f"{2 ** bit}*v(code{bit})" for bit in range(8))
    ends = [presets.frequency + (code - presets.code) * presets.per_code for code in (0, 255)]
    return [
        "xrefbuf ref_in 0 0 vdda vdda ref_clk sky130_fd_sc_hd__clkbuf_4",
        "xpd ref_clk div lead vdda 0 bbpd",
        "cw_div div 0 10f",
        "cw_ref ref_clk 0 10f",
        f"bcontrol control 0 v=({control})/{vdd}",
        f".model oscillator d_osc(cntl_array=[0 255] freq_array=[{ends[0]:.6e} {ends[1]:.6e}]"
        " duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)",
        "aosc control d_dco oscillator",
        f".model divide d_fdiv(div_factor={RATIO} high_cycles={RATIO // 2} i_count=0 rise_delay=1p fall_delay=1p)",
        "adiv d_dco d_divided divide",
        "adivout [d_divided d_dco] [div clk_out] to_analog",
    ]


def loop_deck(setting, stimulus, presets, core=transistor_core):
    vdd = float(setting["vdd"])
    # d_cosim takes its vectors most significant bit first
    inputs = [f"d_w{bit}" for bit in reversed(range(8))] + [f"d_a{bit}" for bit in reversed(range(4))] + ["d_we", "d_rstn", "d_lead", "d_div", "d_ref"]
    outputs = [f"d_rd{bit}" for bit in reversed(range(8))] + ["d_cal_fail", "d_locked", "d_bias_en"]
    outputs += [f"d_p{bit}" for bit in reversed(range(3))] + [f"d_c{bit}" for bit in reversed(range(8))] + [f"d_b{bit}" for bit in reversed(range(6))]
    analog = [f"code{bit}" for bit in range(8)] + [f"band{bit}" for bit in range(6)] + [f"ratio{bit}" for bit in range(3)] + ["bias_en", "locked"]
    digital = [f"d_c{bit}" for bit in range(8)] + [f"d_b{bit}" for bit in range(6)] + [f"d_p{bit}" for bit in range(3)] + ["d_bias_en", "d_locked"]
    title = "transistor loop" if core is transistor_core else "loop with a fitted oscillator and divider"
    lines = deck_head(title, setting) + [
        burst_source(vdd),
        f"vclock ref_clock 0 pulse({clock_pulse(vdd, 0.0)})",
        "rref ref_src ref_in 50",
        *core(vdd, presets),
        f".model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p)",
        f'.model registers d_source(input_file="{stimulus}")',
        f'.model control d_cosim(simulation="{COSIM}" delay=10p)',
        "ain [ref_clk div lead] [d_ref d_div d_lead] to_digital",
        "areg [d_rstn d_we d_a0 d_a1 d_a2 d_a3 d_w0 d_w1 d_w2 d_w3 d_w4 d_w5 d_w6 d_w7] registers",
        f"actrl [{' '.join(inputs)}] [{' '.join(outputs)}] control",
        f"aout [{' '.join(digital)}] [{' '.join(analog)}] to_analog",
        ".save " + " ".join(LOOP_VECTORS),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def shift_reference(session, vdd, old, new, edge):
    """Move the reference from delay old to new inside a low phase of both waveforms after source edge time edge.

    A move of under half a period always leaves such an interval, so no edge is lost
    or doubled.
    """
    move = new - old
    if abs(move) >= REF_PERIOD / 2 - 0.5e-9:
        raise BenchError(f"reference move of {move * 1e9:.2f} ns is too close to half a period")
    low_from = edge + REF_PERIOD / 2 + max(move, 0.0)
    low_to = edge + REF_PERIOD + min(move, 0.0)
    session.run_to(0.5 * (low_from + low_to))
    session.command(f"alter @vclock[pulse] = [ {clock_pulse(vdd, new)} ]")


@dataclass
class LoopResult:
    wave: dict
    delay: float              # reference delay after the start shift
    step_at: float            # source time of the first stepped reference edge, nan without a step
    settling: float
    wander: float
    start_prediction: float   # phase error predicted for the first decision
    transistor_time: float


def loop_run(setting, folder, presets, core=transistor_core):
    vdd = float(setting["vdd"])
    stimulus = folder / "registers.txt"
    register_stimulus(stimulus, presets.band, presets.code)
    deck = folder / "loop.spice"
    deck.write_text(loop_deck(setting, stimulus, presets, core))
    decision = reference_edge(FIRST_DECISION)
    last = decision + (LADDER_CYCLES + LOCK_WINDOW + 4) * REF_PERIOD
    with Session(deck, folder, "loop.log") as session:
        # OPEN-LOOP SEGMENT
        check = reference_edge(CHECK_EDGE) + 1e-9
        session.start(f"tran {MAX_STEP} {last + (HOLD_CYCLES + RECOVERY_CYCLES + 4) * REF_PERIOD:.6e} 0 {MAX_STEP}", check)
        wave = session.vectors(["v(ref_src)", "v(ref_clk)", "v(div)", "v(bias_en)", "v(clk_out)"], "open_loop.raw")
        t = wave["time"]
        enable = measure.crossings(t, wave["v(bias_en)"], vdd / 2)
        if enable.size != 1:
            raise BenchError(f"bias_en rose {enable.size} times in the open-loop segment")
        output = measure.crossings(t, wave["v(clk_out)"], vdd / 2)
        settling = measure.settling_time(output, enable[0], SETTLE_WINDOW, SETTLE_TOLERANCE)
        windows = measure.window_frequencies(output, t[-1] - WANDER_WINDOWS * WANDER_WINDOW, t[-1], WANDER_WINDOW)
        wander = measure.wander(windows, presets.per_code)
        if wander > WANDER_LIMIT:
            raise BenchError(f"ring wander at a fixed code {wander:.3f} codes rms, above {WANDER_LIMIT}")

        # START PHASE
        source = measure.crossings(t, wave["v(ref_src)"], vdd / 2)
        buffered = measure.crossings(t, wave["v(ref_clk)"], vdd / 2)
        regular = source[source > REF_START - REF_PERIOD / 4]
        if regular.size < 3 or buffered.size < source.size:
            raise BenchError("too few reference edges in the open-loop segment")
        buffer_delay = float(np.median(buffered[-regular.size:] - regular))
        divided = measure.crossings(t, wave["v(div)"], vdd / 2)
        at = decision + buffer_delay
        nearest, period = measure.predicted_edge(divided, at, 8)
        shift = (START_ERROR - (at - nearest) + period / 2) % period - period / 2
        half = shift / 2
        shift_reference(session, vdd, 0.0, half, reference_edge(CHECK_EDGE))
        shift_reference(session, vdd, half, shift, reference_edge(CHECK_EDGE + 1, half))

        # LADDER AND LOCK
        session.run_to(last, f"v(locked) > {vdd / 2}")
        step_at = float("nan")
        if session.values(["v(locked)"], index=-1)["v(locked)"] > vdd / 2:
            rise = session.now()
            hold_end = rise + HOLD_CYCLES * REF_PERIOD
            edge = REF_START + shift + np.ceil((hold_end - REF_START - shift) / REF_PERIOD) * REF_PERIOD
            shift_reference(session, vdd, shift, shift + STEP, edge)
            step_at = edge + REF_PERIOD + STEP
            session.run_to(step_at + RECOVERY_CYCLES * REF_PERIOD)
        transistor_time = session.now()
        wave = session.vectors(LOOP_VECTORS, "loop.raw")
    return LoopResult(wave, shift, step_at, settling, wander, START_ERROR, transistor_time)


# VERDICT
def step_half_recovery(track, step_at, baseline_cycles):
    """Reference cycles from the first stepped edge until the phase error has recovered half the step."""
    after = np.flatnonzero(track.times >= step_at)
    if after.size == 0 or after[0] < baseline_cycles:
        raise measure.MeasureError("no stepped reference edge, or too few edges before it")
    first = after[0]
    baseline = float(np.mean(track.error[first - baseline_cycles:first]))
    recovered = np.flatnonzero(track.error[first:] - baseline < STEP / 2)
    if recovered.size == 0:
        raise measure.MeasureError("the phase error never recovered half the step")
    return int(recovered[0]), baseline


def model_step(presets, start_error, step_cycle, held_code):
    """Half-recovery of the noiseless, bit-exact time-domain model started from the same presets.

    held_code is the transistor loop's mean code over the held interval before the step.
    """
    target = RATIO / REF_PERIOD
    settling = min(max(presets.code_delay + LOGIC_TO_DAC, 0.0), REF_PERIOD / 2)
    # A delayed reference reads as an early divided edge, so the code falls as the loop recovers
    centre = local_centre(presets.local, target, presets.code)
    gain = local_gain(presets.local, held_code, -1 if STEP > 0 else 1)
    parameters = loop_model.Parameters(ratio=RATIO, kdco=gain, settling=settling)
    model = loop_model.Loop(parameters, code=presets.code, centre=centre, error=float(start_error))
    model.start_ladder(FIRST_RUNG - 1)
    before = model.run(step_cycle)
    model.step_reference(STEP)
    after = model.run(RECOVERY_CYCLES)
    error = np.concatenate([before.error, after.error])
    track = measure.PhaseTrack(REF_PERIOD * np.arange(error.size), error, np.ones(error.size, dtype=int))
    cycles, _ = step_half_recovery(track, REF_PERIOD * (step_cycle - 0.3), BASELINE_CYCLES)
    return cycles


def main():
    setting = environment()
    folder = Path(setting["dir"])
    vdd = float(setting["vdd"])
    clock = time.monotonic()
    target = RATIO / REF_PERIOD
    if not COSIM.is_file():
        sys.exit(f"loop: {COSIM} is missing; run make cosim")

    # The fitted oscillator is the specification's fallback, kept as a make
    # target, and its figures never carry the names that the rows judge.
    behavioural = os.environ.get("LOOP_CORE") == "behavioural"
    prefix = "behavioural_" if behavioural else ""

    def show(name, value):
        print(f"{prefix}{name} = {value}")

    print(f"loop run: {'oscillator and divider fitted to the preset run' if behavioural else 'whole transistor loop'}")
    try:
        presets = measure_presets(setting, folder, target)
        print(f"preset_band = {presets.band}")
        print(f"preset_code = {presets.code}")
        print(f"preset_error_codes = {(target - presets.frequency) / presets.per_code:.3f}")
        print(f"code_gain_mhz = {presets.per_code / 1e6:.4f}")
        print(f"code_delay_ns = {presets.code_delay * 1e9:.3f}")
        print("local_mhz = " + " ".join(f"{code}:{f / 1e6:.4f}" for code, f in sorted(presets.local.items())))
        result = loop_run(setting, folder, presets, behavioural_core if behavioural else transistor_core)
    except (BenchError, SessionError, measure.MeasureError, raw.RawError) as error:
        sys.exit(f"loop: {error}")
    report(setting, presets, result, show, behavioural)
    print(f"wall_time_s = {time.monotonic() - clock:.0f}")


def report(setting, presets, result, show, behavioural):
    folder = Path(setting["dir"])
    vdd = float(setting["vdd"])
    show("open_loop_settling_ns", f"{result.settling * 1e9:.1f}")
    show("open_loop_wander_codes", f"{result.wander:.4f}")

    wave = result.wave
    t = wave["time"]
    try:
        ref = measure.crossings(t, wave["v(ref_clk)"], vdd / 2)
        ref = ref[(ref > REF_START - REF_PERIOD / 4) & (ref < t[-1] - REF_PERIOD / 2)]
        div = measure.crossings(t, wave["v(div)"], vdd / 2)
        track = measure.phase_track(ref, div)
        lead = measure.sample_at(t, wave["v(lead)"], ref)
        # The error bound holds up to the step, and through the step the flag
        # must stay up with one divided edge a cycle.
        stepped = np.flatnonzero(track.times >= result.step_at - 0.3 * REF_PERIOD) if np.isfinite(result.step_at) else []
        end = stepped[0] if len(stepped) else ref.size
        before = measure.PhaseTrack(track.times[:end], track.error[:end], track.counts[:end])
        verdict = measure.lock_verdict(before, t, wave["v(locked)"], lead[:end], vdd / 2, LOCK_BOUND, HOLD_CYCLES)
        if verdict.locked and np.any(track.counts[end:] != 1):
            verdict.locked, verdict.reason = False, "cycle slip after the phase step"
        codes = sum((measure.sample_at(t, wave[f"v(code{bit})"], ref + REF_PERIOD / 2) > vdd / 2).astype(int) << bit
                    for bit in range(8))
    except measure.MeasureError as error:
        sys.exit(f"loop: {error}")
    table = np.column_stack([np.arange(ref.size), ref * 1e9, track.error * 1e12, track.counts, lead > vdd / 2, codes])
    np.savetxt(folder / "loop_track.csv", table, delimiter=",", fmt=["%d", "%.4f", "%.3f", "%d", "%d", "%d"],
               header="cycle,time_ns,phase_error_ps,divided_edges,lead,code", comments="")

    start = FIRST_DECISION - BURST_EDGES
    show("start_error_ps", f"{track.error[start] * 1e12:.2f}")
    print(f"lock verdict: {verdict.reason}")
    show("locked", int(verdict.locked))
    if verdict.locked:
        show("lock_time_us", f"{(verdict.flag_rise - ref[start]) * 1e6:.3f}")
        show("held_cycles", verdict.window_cycles)
        show("held_peak_error_ps", f"{verdict.peak_error * 1e12:.2f}")
        show("held_mean_error_ps", f"{verdict.mean_error * 1e12:.2f}")
        if not behavioural:
            power = measure.average_power(t, wave["i(vdda)"], vdd, verdict.flag_rise, ref[-1])
            show("analog_power_mw", f"{power * 1e3:.3f}")
        try:
            cycles, _ = step_half_recovery(track, result.step_at - 0.3 * REF_PERIOD, BASELINE_CYCLES)
            step_cycle = int(np.flatnonzero(track.times >= result.step_at - 0.3 * REF_PERIOD)[0]) - start
            held_code = float(np.mean(codes[end - HOLD_CYCLES:end]))
            predicted = model_step(presets, track.error[start], step_cycle, held_code)
        except (measure.MeasureError, loop_model.ModelError, BenchError) as error:
            sys.exit(f"loop: phase step not measured: {error}")
        show("held_code", f"{held_code:.2f}")
        show("step_ps", f"{STEP * 1e12:.0f}")
        show("step_half_recovery_cycles", cycles)
        show("model_half_recovery_cycles", predicted)
        show("step_error_pct", f"{100 * abs(cycles - predicted) / max(predicted, 1):.1f}")
    show("transistor_time_us", f"{(result.transistor_time + presets.transistor_time) * 1e6:.3f}")


if __name__ == "__main__":
    main()
