import os
import resource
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
TRACK_UNITS = 16
TRACK_MIDDLE = TRACK_UNITS // 2
# The tracking word rests at its middle in every deck without the logic, its
# set lines tied high and its clear lines low.
TRACK_NETS = " ".join(["vdda"] * TRACK_MIDDLE + ["0"] * (TRACK_UNITS - TRACK_MIDDLE))
TRACK_LINES = " ".join(f"track{unit}" for unit in range(TRACK_UNITS))

# PRESET RUN
RING_START = 10e-9            # ring start from the operating point
SEARCH_SETTLE = 5e-9          # the search only compares with the target, which a band step clears by 2 %
SPAN = 10e-9                  # measured part of a search or slope point
# A cleared band bit leaves its plates to one weak holder, and the last of
# their pull decays with about 0.7 ns for each unit of the bit at tt (about
# 20 ns for bit 5). A point that sets the code waits for the largest cleared bit.
RELEASE_SETTLE = 3e-9         # for each unit of the largest cleared bit
CODE_SETTLE = 12e-9           # after a code change alone
SLOPE_CODES = (96, 160)
JUMP_SETTLE = 30e-9           # a move of more than 2 codes, for the DAC's tail through the bias line
CODE_STEP = 16                # for the equivalent delay of a code change
STEP_SETTLED = 30e-9
# Single-code steps of the DAC scatter by up to 2 to 1 about the mean slope
# where the binary LSBs carry, and the phase step's recovery dithers the code
# over the one code below the held lock point, so the model takes its gain
# there. The ring runs up to 0.74 code faster in the loop deck than in the
# preset run at the same code, and the loop held 0.03 to 0.72 code below the
# crossing of the target, so the table covers a held code from 1 below to
# 0.25 above it, and the code under each.
HELD_RANGE = (-1.0, 0.25)     # codes about the crossing
LOCAL_SETTLE = 5e-9           # between neighbouring codes, about four code-step delays
LOCAL_SPAN = 20e-9            # whole divider periods
LOCAL_EXTRA = 4               # codes the table may grow by to reach and cover the crossing

# LOOP RUN
BURST_PERIOD = 0.5e-9
BURST_START = 0.5e-9
BURST_EDGES = 7               # two to release reset, four register writes, one to start
REF_START = 10e-9             # first edge of the 100 MHz reference
ENABLE_EDGE = BURST_EDGES - 1     # the start and bias_en come on the last burst edge
# The loop starts with the bias off, as the logic's reset leaves it, so the
# wait runs from a cold bias. The fast start of the filtered bias line is sized
# to bring it within 0.25 code of its settled value this long after the enable.
BIAS_SETTLED = 0.55e-6
FIRST_RUNG = 4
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
LOGIC_TO_DAC = 0.1e-9         # bridge edge and output resistance between the code register and the DAC inputs
LOGIC_DRIVE = "1k"            # output resistance of the logic's cells on the core's lines
# Windows of whole reference periods: the ring's period carries a small
# pattern at the reference and divider rate, which 25 ns windows alias into
# scatter of up to 0.1 code at ff_cold. Each window's frequency is a fit to
# its edges, because the output's edge times scatter by 0.75 ps rms at ff_cold,
# which a count over the two end edges reads as up to 0.15 code.
WANDER_WINDOW = 30e-9
WANDER_WINDOWS = 4            # the last 120 ns before the check
WANDER_LIMIT = 0.1            # codes
SETTLE_WINDOW = 10e-9
SETTLE_TOLERANCE = 1e-3

# A step ends a period and a half after the edge that has recovered half of it, or
# after RECOVERY_CYCLES. The run pauses more often then, so that it stops
# within a pause of that point.
RECOVERY_MARGIN = 1             # the verdict drops the last half period, and with it an edge at the very end
RECOVERY_PAUSE = 5e-9
PROGRESS_SPAN = 0.1e-6        # simulated time between lines of the progress log

LOOP_VECTORS = ["v(ref_src)", "v(ref_clk)", "v(div)", "v(lead)", "v(locked)", "v(bias_en)", "v(clk_out)", "i(vdda)"] \
    + [f"v(code{bit})" for bit in range(8)]

# REGISTERS
CTRL, BAND_PRESET, CODE_PRESET, STATUS, WAKE = 0, 1, 2, 6, 9
STATES = ("IDLE", "WAKE", "LADDER", "TRACK", "SEARCH", "FREQ", "ALIGN", "MEASURE")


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


# PROGRESS
def status_fields(states):
    """Fields of STATUS from the eprint states of the read port's nodes d_rd0 to d_rd7."""
    value = 0
    for bit in range(8):
        state = states.get(f"d_rd{bit}")
        if not isinstance(state, str) or state[:1] not in ("0", "1"):
            raise BenchError(f"STATUS bit {bit} reads {state!r}")
        value |= int(state[0]) << bit
    return {"locked": value & 1, "cal_fail": value >> 1 & 1, "state": STATES[value >> 2 & 7], "hops": value >> 5 & 3,
            "word_end": value >> 7}


class Progress:
    """Simulated time, what the run is doing and wall time, a line about every PROGRESS_SPAN."""

    def __init__(self, path, clock):
        self.file = open(path, "w", buffering=1)
        self.clock = clock
        self.run = None
        self.next = 0.0

    def line(self, run, now, text):
        at = f"{now * 1e6:6.3f} us" if now is not None else " " * 9
        self.file.write(f"{time.monotonic() - self.clock:6.0f} s  {run:<8}{at}  {text}\n")

    def tick(self, run, now, text):
        if run != self.run:
            self.run, self.next = run, 0.0
        if now >= self.next:
            self.line(run, now, text)
            self.next = (np.floor(now / PROGRESS_SPAN + 1e-6) + 1) * PROGRESS_SPAN

    def close(self):
        self.file.close()


def loop_state(session, vdd):
    """The sequencer's state from STATUS, and the DAC code, for a line of the progress log."""
    try:
        fields = status_fields(session.events([f"d_rd{bit}" for bit in range(8)]))
        levels = session.values([f"v(code{bit})" for bit in range(8)], index=-1)
    except (BenchError, SessionError) as error:
        return f"status not read: {error}"
    code = sum((levels[f"v(code{bit})"] > vdd / 2) << bit for bit in range(8))
    return (f"{fields['state']}, locked {fields['locked']}, cal_fail {fields['cal_fail']}, "
            f"hops {fields['hops']}, code {code}")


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


def oscillator_lines(track_nets=TRACK_NETS):
    """Bias, DAC and ring loaded by the divider and the output buffer, with the core's wire estimates."""
    return [
        "xbias en pbias pcas vdda 0 bias_gen",
        "xdac pbias pcas d0 d1 d2 d3 d4 d5 d6 d7 vring vdda 0 dco_dac",
        f"xring vring b0 b1 b2 b3 b4 b5 {track_nets} dco_clk vdda 0 dco_ring",
        "xdiv dco_clk p0 p1 p2 div vdda 0 divider",
        "xout dco_clk clk_out vdda 0 clk_buffer",
        "cload clk_out 0 1p",
        "cw_dco dco_clk 0 10f",
        "cw_pbias pbias 0 10f",
        "cw_pcas pcas 0 10f",
        "cw_vring vring 0 5f",
    ]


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
    lines += [f"ven en 0 dc {vdd}", *oscillator_lines()]
    lines += [
        # A held node starts the ring from its operating point
        ".ic v(xring.n1)=0",
        ".save v(clk_out)",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def band_settle(old, new):
    """Wait after a move from band old to band new before a point that sets the code."""
    cleared = old & ~new
    if not cleared:
        return CODE_SETTLE
    return max(CODE_SETTLE, RELEASE_SETTLE * (1 << (cleared.bit_length() - 1)))


class PresetSearch:
    """Frequencies at band and code, measured in one transient that is altered as it runs."""

    def __init__(self, session, vdd, band, code, progress=None):
        self.session = session
        self.vdd = vdd
        self.band = band
        self.code = code
        self.progress = progress
        self.mid = {}             # band: frequency at mid-code, from the search

    def set(self, band, code):
        lines = source_changes(self.vdd, (self.band, self.code), (band, code))
        if lines:
            self.session.command(*lines)
        self.band, self.code = band, code

    def edges(self):
        wave = self.session.vectors(["v(clk_out)"])
        return measure.crossings(wave["time"], wave["v(clk_out)"], self.vdd / 2)

    def measure(self, band, code, settle, span=SPAN):
        self.set(band, code)
        start = self.session.now() + settle
        self.session.run_to(start + span)
        found = measure.fitted_frequency(self.edges(), start, start + span)
        if self.progress:
            self.progress.tick("presets", self.session.now(), f"band {band}, code {code}, {found / 1e6:.3f} MHz")
        return found

    def mid_code(self, band):
        if band not in self.mid:
            self.mid[band] = self.measure(band, 128, SEARCH_SETTLE)
        return self.mid[band]


def choose_band(frequency, target):
    """Band whose mid-code frequency lies nearest the target, from frequency(band), which falls with band.

    A binary search finds the highest band still above the target, as the sequencer's
    does. Its points are short, so the pair about the target is checked and moved if
    a point read near the boundary was misjudged.
    """
    band = 0
    for bit in reversed(range(6)):
        if frequency(band | 1 << bit) > target:
            band |= 1 << bit
    for _ in range(4):
        if band < 63 and frequency(band + 1) > target:
            band += 1
        elif band > 0 and frequency(band) <= target:
            band -= 1
        else:
            break
    if frequency(band) <= target:
        raise BenchError(f"band 0 runs at {frequency(0) / 1e6:.1f} MHz at mid-code, below the target")
    if band == 63 or frequency(band + 1) > target:
        return band
    return band if frequency(band) / target <= target / frequency(band + 1) else band + 1


def line_code(points, target):
    """Code at which a straight line through two (code, Hz) points reaches target, and its Hz a code."""
    if len(points) != 2:
        raise BenchError(f"two slope points are needed, got {len(points)}")
    (low_code, low), (high_code, high) = sorted(points)
    if high_code == low_code or not (high - low) / (high_code - low_code) > 0:
        raise BenchError(f"frequency does not rise with code between codes {low_code} and {high_code}")
    per_code = (high - low) / (high_code - low_code)
    code = low_code + (target - low) / per_code
    if not -0.5 < code < 255.5:
        raise BenchError(f"no code reaches {target / 1e6:.1f} MHz: the slope points give code {code:.1f}")
    return float(code), float(per_code)


def table_codes(centre):
    """Codes that the local table needs for a crossing of the target at code centre."""
    first = int(np.floor(centre + HELD_RANGE[0] - 1))
    last = int(np.ceil(centre + HELD_RANGE[1]))
    return list(range(max(first, 0), min(last, 255) + 1))


def table_crossing(local, target):
    """Code, not rounded, at which two neighbouring codes of the table straddle target, else None."""
    for code in sorted(local):
        low, high = local[code], local.get(code + 1)
        if high is not None and low != high and min(low, high) <= target <= max(low, high):
            return code + (target - low) / (high - low)
    return None


def table_block(local, codes):
    """The run of neighbouring measured codes that holds codes, as a table of its own."""
    first, last = min(codes), max(codes)
    while first - 1 in local:
        first -= 1
    while last + 1 in local:
        last += 1
    return {code: local[code] for code in range(first, last + 1)}


def measure_local(frequency, estimate, per_code, target):
    """Local table {code: Hz} about the target and its crossing, from frequency(code, settle) for one code.

    Each point moves the expected crossing: the table's own crossing once two
    neighbouring codes straddle the target, or else the point nearest the target
    extended at per_code. The next code is the one that the expected crossing needs
    nearest the last one measured, so the walk runs downwards from the jump into the
    table when the estimate is good, and the codes under the held code, which set the
    model's gain, are measured furthest from that jump's tail. Up to LOCAL_EXTRA codes
    more than the estimate's own table may be spent on a poor estimate.
    """
    local = {}
    last = None
    limit = len(table_codes(estimate)) + LOCAL_EXTRA
    while True:
        centre = table_crossing(local, target)
        if centre is None and local:
            nearest = min(local, key=lambda code: abs(local[code] - target))
            expected = nearest + (target - local[nearest]) / per_code
        else:
            expected = estimate if centre is None else centre
        needed = table_codes(expected)
        missing = [code for code in needed if code not in local]
        if centre is not None and not missing:
            break
        if not missing or len(local) >= limit:
            raise BenchError(f"the local table {sorted(local)} did not cover the crossing of {target / 1e6:.3f} MHz "
                             f"within {LOCAL_EXTRA} extra codes")
        code = max(missing) if last is None else min(missing, key=lambda code: (abs(code - last), code))
        settle = LOCAL_SETTLE if last is not None and abs(code - last) <= 2 else JUMP_SETTLE
        local[code] = frequency(code, settle)
        last = code

    table = table_block(local, needed)
    codes, frequencies = local_table(table)
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("the frequency falls with code in the local table: "
                         + " ".join(f"{code:.0f}:{value / 1e6:.4f}" for code, value in zip(codes, frequencies)))
    return table, centre


def measure_presets(setting, folder, target, progress=None):
    vdd = float(setting["vdd"])
    deck = folder / "presets.spice"
    deck.write_text(preset_deck(setting, 32, 128))
    with Session(deck, folder, "presets.log") as session:
        session.start(f"tran {MAX_STEP} 2u 0 {MAX_STEP}", RING_START)
        search = PresetSearch(session, vdd, 32, 128, progress)

        # BAND
        band = choose_band(search.mid_code, target)

        # SLOPE
        points = []
        for code in SLOPE_CODES:
            points.append((code, search.measure(band, code, band_settle(search.band, band))))
        estimate, per_code = line_code(points, target)

        # LOCAL GAIN
        def local_point(code, settle):
            return search.measure(band, code, settle, LOCAL_SPAN)

        local, centre = measure_local(local_point, estimate, per_code, target)
        code = int(round(centre))

        # CODE STEP
        # The step leaves the last table point, whose window gives the line before it.
        at = session.now()
        last = search.code
        search.set(band, last + CODE_STEP if last + CODE_STEP <= 255 else last - CODE_STEP)
        session.run_to(at + STEP_SETTLED + 2 * SPAN)
        delay = measure.step_delay(search.edges(), at, at - SPAN, at + STEP_SETTLED, at + STEP_SETTLED + 2 * SPAN)
        elapsed = session.now()
    return Presets(band, code, local[code], per_code, delay, elapsed, local)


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
    sees through the reference buffer. The address is then left at STATUS, so that the
    read port shows the sequencer's state for the progress log.
    """
    edges = burst_edges()
    ctrl = 1 | RATIO_FIELD[RATIO] << 1 | 1 << 3 | FIRST_RUNG << 5
    writes = [(BAND_PRESET, band), (CODE_PRESET, code), (WAKE, WAKE_CYCLES), (CTRL, ctrl)]
    rows = [(0.0, 0, 0, 0, 0), (edges[0] - BURST_PERIOD / 2, 1, 0, 0, 0)]
    for index, (address, value) in enumerate(writes):
        rows.append((edges[index + 1] + BURST_PERIOD / 2, 1, 1, address, value))
    rows.append((edges[len(writes) + 1] + BURST_PERIOD / 2, 1, 0, STATUS, 0))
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


def wake_cycles(settled):
    """Bias wait in reference cycles that puts the first decision at least settled after the enable."""
    enable = reference_edge(ENABLE_EDGE)
    cycles = BURST_EDGES - ENABLE_EDGE + max(int(np.ceil((enable + settled - REF_START) / REF_PERIOD - 1e-6)), 0)
    if cycles > 255:
        raise BenchError(f"a bias wait of {settled * 1e6:.2f} us needs {cycles} cycles, more than WAKE_CYCLES holds")
    return cycles


WAKE_CYCLES = wake_cycles(BIAS_SETTLED)
FIRST_DECISION = ENABLE_EDGE + WAKE_CYCLES    # reference edge whose comparison the filter takes first
CHECK_EDGE = FIRST_DECISION - 3


def transistor_core(vdd, presets):
    codes = " ".join(f"code{bit}" for bit in range(8))
    bands = " ".join(f"band{bit}" for bit in range(6))
    return [
        f"xcore ref_in ref_clk div lead {codes} {bands} ratio0 ratio1 ratio2 bias_en {TRACK_LINES} clk_out vdda 0 pll_core",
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
    outputs = [f"d_t{unit}" for unit in reversed(range(TRACK_UNITS))]
    outputs += [f"d_rd{bit}" for bit in reversed(range(8))] + ["d_cal_fail", "d_locked", "d_bias_en"]
    outputs += [f"d_p{bit}" for bit in reversed(range(3))] + [f"d_c{bit}" for bit in reversed(range(8))] + [f"d_b{bit}" for bit in reversed(range(6))]
    lines_out = [f"code{bit}" for bit in range(8)] + [f"band{bit}" for bit in range(6)] + [f"ratio{bit}" for bit in range(3)] + ["bias_en"]
    lines_out += [f"track{unit}" for unit in range(TRACK_UNITS)]
    analog = [f"{line}_logic" for line in lines_out] + ["locked"]
    digital = [f"d_c{bit}" for bit in range(8)] + [f"d_b{bit}" for bit in range(6)] + [f"d_p{bit}" for bit in range(3)] + ["d_bias_en"]
    digital += [f"d_t{unit}" for unit in range(TRACK_UNITS)] + ["d_locked"]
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
        # The logic's output cells drive the core's lines through about 1 kohm,
        # as the preset run's sources do
        *[f"r{line} {line}_logic {line} {LOGIC_DRIVE}" for line in lines_out],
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


def loop_run(setting, folder, presets, core=transistor_core, progress=None):
    vdd = float(setting["vdd"])
    stimulus = folder / "registers.txt"
    register_stimulus(stimulus, presets.band, presets.code)
    deck = folder / "loop.spice"
    deck.write_text(loop_deck(setting, stimulus, presets, core))
    decision = reference_edge(FIRST_DECISION)
    last = decision + (LADDER_CYCLES + LOCK_WINDOW + 4) * REF_PERIOD
    with Session(deck, folder, "loop.log") as session:
        def watch(session):
            if progress:
                progress.tick("loop", session.now(), loop_state(session, vdd))
            return False

        if progress:
            session.span, session.watch = PROGRESS_SPAN, watch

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
        windows = measure.window_fits(output, t[-1] - WANDER_WINDOWS * WANDER_WINDOW, t[-1], WANDER_WINDOW)
        wander = measure.wander(windows, presets.per_code)
        if progress:
            progress.line("loop", session.now(), f"open loop: settled {settling * 1e9:.0f} ns after the enable, "
                                                 f"wander {wander:.3f} code rms")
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
            if progress:
                progress.line("loop", rise, "locked rose")

            # PHASE STEP
            # The reference moves after the last held edge, so the next edge is the first one stepped.
            held = held_edges(rise, shift)
            shift_reference(session, vdd, shift, shift + STEP, held[-1])
            step_at = held[-1] + REF_PERIOD + STEP
            if progress:
                progress.line("loop", session.now(), f"reference delayed by {STEP * 1e12:.0f} ps")

            ends = []

            def recovered(session):
                watch(session)
                ends.append(recovery_end(session.vectors(["v(ref_clk)", "v(div)"], "recovery.raw"), vdd, step_at))
                return ends[-1] is not None

            session.span, session.watch = RECOVERY_PAUSE, recovered
            longest = step_at + RECOVERY_CYCLES * REF_PERIOD
            session.run_to(longest)
            if ends and ends[-1] is not None and session.now() < min(ends[-1], longest):
                session.watch = watch
                session.run_to(min(ends[-1], longest))
        transistor_time = session.now()
        if progress:
            progress.line("loop", transistor_time, "run ended")
        wave = session.vectors(LOOP_VECTORS, "loop.raw")
    return LoopResult(wave, shift, step_at, settling, wander, START_ERROR, transistor_time)


def held_edges(rise, delay):
    """Source times of the HOLD_CYCLES reference edges that follow a lock flag rising at rise."""
    first = REF_START + delay + np.ceil((rise - REF_START - delay) / REF_PERIOD + 1e-9) * REF_PERIOD
    return first + REF_PERIOD * np.arange(HOLD_CYCLES)


def recovery_end(wave, vdd, step_at):
    """Time at which the run may end, or None while wave shows no recovery of half the step.

    The end falls half a period after the reference edge RECOVERY_MARGIN cycles beyond
    the one that recovered half the step. Without it the run goes on to its longest
    length, where the verdict measures the recovery again.
    """
    try:
        ref = measure.crossings(wave["time"], wave["v(ref_clk)"], vdd / 2)
        ref = ref[ref > REF_START - REF_PERIOD / 4]
        track = measure.phase_track(ref, measure.crossings(wave["time"], wave["v(div)"], vdd / 2))
        cycles, _ = step_half_recovery(track, step_at - 0.3 * REF_PERIOD, BASELINE_CYCLES)
    except measure.MeasureError:
        return None
    first = track.times[np.flatnonzero(track.times >= step_at - 0.3 * REF_PERIOD)[0]]
    return float(first + (cycles + RECOVERY_MARGIN + 0.5) * REF_PERIOD)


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
    progress = Progress(folder / "progress.log", clock)
    try:
        presets = measure_presets(setting, folder, target, progress)
        print(f"preset_band = {presets.band}")
        print(f"preset_code = {presets.code}")
        print(f"preset_error_codes = {(target - presets.frequency) / presets.per_code:.3f}")
        print(f"code_gain_mhz = {presets.per_code / 1e6:.4f}")
        print(f"code_delay_ns = {presets.code_delay * 1e9:.3f}")
        print("local_mhz = " + " ".join(f"{code}:{f / 1e6:.4f}" for code, f in sorted(presets.local.items())))
        progress.line("presets", presets.transistor_time, f"band {presets.band}, code {presets.code}")
        result = loop_run(setting, folder, presets, behavioural_core if behavioural else transistor_core, progress)
    except (BenchError, SessionError, measure.MeasureError, raw.RawError) as error:
        progress.line("stopped", None, str(error))
        sys.exit(f"loop: {error}")
    finally:
        progress.close()
    report(setting, presets, result, show, behavioural)
    print(f"wall_time_s = {time.monotonic() - clock:.0f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_time_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.0f}")


def verdict_edges(t, ref_clk, vdd):
    """Reference edges that the verdict judges: each needs half a period after it for its code sample."""
    ref = measure.crossings(t, ref_clk, vdd / 2)
    return ref[(ref > REF_START - REF_PERIOD / 4) & (ref < t[-1] - REF_PERIOD / 2)]


def report(setting, presets, result, show, behavioural):
    folder = Path(setting["dir"])
    vdd = float(setting["vdd"])
    show("open_loop_settling_ns", f"{result.settling * 1e9:.1f}")
    show("open_loop_wander_codes", f"{result.wander:.4f}")

    wave = result.wave
    t = wave["time"]
    try:
        ref = verdict_edges(t, wave["v(ref_clk)"], vdd)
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
