import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import dco_figures, loop, measure
from .session import LEDGER, Session, SessionError

ROOT = Path(__file__).resolve().parent.parent
UNITS = loop.TRACK_UNITS
MIDDLE = loop.TRACK_MIDDLE
TARGET = loop.RATIO / loop.REF_PERIOD
PATTERN = loop.RATIO          # the divider's load repeats every RATIO ring edges
MID_CODE = 128
LOGIC_DRIVE = "1k"

# RUN
RING_START = 60e-9            # ring and bias from the operating point
SEARCH_SETTLE = 8e-9          # the search only compares with the target, which a band step clears by 2 %
SEARCH_SPAN = 8e-9
LOCK_SETTLE = 30e-9           # the last trial may have let go of a band plate
GAIN_CODES = 32
WINDOW = 12e-9                # fitted either side of a move
LOCK_SPAN = 16e-9             # a fit of one line and the pattern needs 12 edges or more, down to 0.8 GHz
SETTLE = 4e-9                 # after a move or a code return; a clear unit's plate settles in about 0.4 ns
JUMP_SETTLE = 12e-9
CODE_LIMITS = (48, 207)       # the lock code, so that a move of up to 48 codes stays inside the DAC
PLATES = ("tp1_0", "tp2_8", "tp3_15")
VR_SMOOTH = 1e-9              # vr is averaged over about a ring period, which takes out its ring ripple

UP, DOWN = 1, -1

# MISMATCH
MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT_PREFIX = "xtc"           # one tracking capacitor on each ring node for every unit
RING_NODES = 3
SIGMAS = 3


class TrackError(RuntimeError):
    pass


# DECK
def level(bit, vdd):
    return vdd if bit else 0.0


def deck(setting, band, code, word):
    """Bias, DAC and ring loaded by the divider and the output buffer, with every line driven as the logic drives it."""
    vdd = float(setting["vdd"])
    lines = [
        "tracking bank: ring, DAC and bias",
        f'.include "{setting["header"]}"',
        f'.include "{setting["netlist"]}"',
        f'.include "{ROOT / "cells" / "divider.spice"}"',
        ".options klu",
        ".option method=trap",
        f"vdda vdda 0 dc {vdd}",
    ]
    lines += [f"vp{bit} p{bit} 0 dc {level(value, vdd)}" for bit, value in enumerate(loop.RATIO_BITS[loop.RATIO])]
    for bit in range(8):
        lines += [f"vd{bit} d{bit}_source 0 dc {level(code >> bit & 1, vdd)}", f"rd{bit} d{bit}_source d{bit} {LOGIC_DRIVE}"]
    for bit in range(6):
        lines += [f"vb{bit} b{bit}_source 0 dc {level(band >> bit & 1, vdd)}", f"rb{bit} b{bit}_source b{bit} {LOGIC_DRIVE}"]
    for unit in range(UNITS):
        lines += [f"vt{unit} t{unit}_source 0 dc {level(unit < word, vdd)}", f"rt{unit} t{unit}_source t{unit} {LOGIC_DRIVE}"]
    units = " ".join(f"t{unit}" for unit in range(UNITS))
    lines += [
        f"ven en_source 0 dc {vdd}",
        f"ren en_source en {LOGIC_DRIVE}",
        *loop.oscillator_lines(units),
        ".save v(clk_out) v(xring.vr) " + " ".join(f"v(xring.{plate})" for plate in PLATES),
        ".ic v(xring.n1)=0",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def changes(vdd, old, new):
    """alter lines that take the band, code and word sources from old to new, each a (band, code, word)."""
    lines = loop.source_changes(vdd, old[:2], new[:2])
    lines += [f"alter vt{unit} dc = {level(unit < new[2], vdd)}" for unit in range(UNITS)
              if (unit < old[2]) != (unit < new[2])]
    return lines


class Bench:
    """One transient of the ring, stepped through bands, codes and tracking words as it runs."""

    def __init__(self, session, vdd, band, code, word):
        self.session = session
        self.vdd = vdd
        self.state = (band, code, word)

    def set(self, band=None, code=None, word=None):
        """Every line that changes does so in one alter block, so on the same edge."""
        new = tuple(old if value is None else value for old, value in zip(self.state, (band, code, word)))
        lines = changes(self.vdd, self.state, new)
        if lines:
            self.session.command(*lines)
        self.state = new

    def edges(self):
        wave = self.session.vectors(["v(clk_out)"])
        return measure.crossings(wave["time"], wave["v(clk_out)"], self.vdd / 2)

    def frequency(self, settle, span, pattern=PATTERN):
        start = self.session.now() + settle
        self.session.run_to(start + span)
        return measure.fitted_frequency(self.edges(), start, start + span, pattern)


# MEASUREMENT
def move_lines(edges, at, window=WINDOW, settle=SETTLE, pattern=PATTERN):
    """Lines of edge time against edge count before a move at the time at and after it has settled.

    The lines are fitted over [at - window, at) and [at + settle, at + settle + window),
    with one shape that repeats every pattern edges taken out of both. Returns each
    line's period and its time at count zero.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not (np.all(np.isfinite(edges)) and np.all(np.diff(edges) > 0)):
        raise TrackError("edge times must be finite and increasing")
    before = (edges >= at - window) & (edges < at)
    after = (edges >= at + settle) & (edges < at + settle + window)
    if before.sum() < pattern or after.sum() < pattern:
        raise TrackError(f"{before.sum()} edges before the move at {at * 1e9:.1f} ns and {after.sum()} after it, "
                         f"{pattern} needed in each")
    # An edge lost or doubled between the windows would shift the count by a whole cycle
    first, last = np.flatnonzero(before)[0], np.flatnonzero(after)[-1]
    gaps = np.diff(edges[first:last + 1])
    if np.any(gaps < 0.6 * np.median(gaps)) or np.any(gaps > 1.5 * np.median(gaps)):
        raise TrackError(f"an edge is missing or doubled about the move at {at * 1e9:.1f} ns")
    try:
        return measure.pattern_lines(edges, [before, after], pattern)
    except measure.MeasureError as error:
        raise TrackError(str(error)) from None


def disturbance(lines, at):
    """Phase that a move adds, s: how much later the settled edges come than those of an instant change at the time at."""
    (period_before, start_before), (period_after, start_after) = lines
    phase = (at - start_before) / period_before - (at - start_after) / period_after
    return float(phase * period_after)


def unit_step(direction, code_change, f_before, f_after, gain):
    """Step of the unit moved, in codes, from the code moved with it and the frequency left over.

    A set unit (direction UP) slows the ring and the code rises to match it; a
    cleared unit (DOWN) speeds it up and the code falls. What the code did not
    take up shows as a frequency change over the DAC's gain, in Hz a code.
    """
    if direction not in (UP, DOWN):
        raise TrackError(f"direction {direction!r} is neither up nor down")
    values = np.array([code_change, f_before, f_after, gain], dtype=float)
    if not np.all(np.isfinite(values)) or gain <= 0 or f_before <= 0 or f_after <= 0:
        raise TrackError("a step needs finite frequencies and a positive gain")
    return float(code_change - direction * (f_after - f_before) / gain)


def predicted(step, direction):
    """Step the logic uses for the next unit, from the step of the one before it.

    The next unit's share of the frequency is smaller by s/(1 + s) going up and
    larger by as much going down. The logic takes that as S floor(S) 51 / 2^17
    codes of a step S, as it does for band steps, and learns a negative step as zero.
    """
    if direction not in (UP, DOWN):
        raise TrackError(f"direction {direction!r} is neither up nor down")
    if not np.isfinite(step):
        raise TrackError("the step learnt is not finite")
    learnt = max(float(step), 0.0)
    scaling = learnt * np.floor(learnt) * dco_figures.SHARE / 2 ** dco_figures.SHARE_SHIFT
    return learnt - direction * scaling


def vr_shift(t, v, at, stop, smooth=VR_SMOOTH, before=WINDOW):
    """Largest move of vr, averaged over smooth, from its mean over before ahead of at, between at and stop; V."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise TrackError("vr must be a finite wave")
    if np.any(np.diff(t) <= 0) or t[0] > at - before - smooth or t[-1] < stop:
        raise TrackError(f"the vr wave does not cover {(at - before) * 1e9:.1f} to {stop * 1e9:.1f} ns")
    grid = np.arange(at - before - smooth, stop, smooth / 20)
    level = np.interp(grid, t, v)
    # Running mean over smooth, by the cumulative sum
    width = 20
    total = np.concatenate([[0.0], np.cumsum(level)])
    mean = (total[width:] - total[:-width]) / width
    centre = grid[width - 1:] - smooth / 2
    reference = mean[(centre >= at - before) & (centre < at)].mean()
    moved = mean[(centre >= at) & (centre <= stop)]
    if moved.size == 0:
        raise TrackError("no vr samples after the move")
    return float(np.max(np.abs(moved - reference)))


@dataclass
class Move:
    position: int             # word before the move
    direction: int            # UP sets unit position, DOWN clears unit position - 1
    at: float                 # s
    code_change: int          # codes the code moved with the word, 0 for the learning move
    prediction: float         # codes, nan where the logic has no step yet
    step: float = float("nan")            # codes
    disturbance: float = float("nan")     # s
    vr_shift: float = float("nan")        # V
    frequency: float = float("nan")       # Hz, before the move

    @property
    def unit(self):
        return self.position if self.direction == UP else self.position - 1

    @property
    def misfit(self):
        return abs(self.step - self.prediction)

    def line(self, temperature):
        kind = f"code moved {self.code_change:+d}"
        if self.code_change == 0:
            kind = "learning, code held"
        elif np.isnan(self.prediction):
            kind = f"learning again, {kind}"
        predicted_text = "" if np.isnan(self.prediction) else f", logic's step {self.prediction:.2f}"
        word = "up" if self.direction == UP else "down"
        return (f"move {self.position:2d} {word:>4} (unit t{self.unit}) at {temperature:g} C, {self.frequency / 1e6:.1f} MHz, "
                f"{kind}: step {self.step:.2f} codes{predicted_text}, disturbance {self.disturbance * 1e12:+.2f} ps, "
                f"vr moved {self.vr_shift * 1e3:.2f} mV")


def figures(moves, spread=0.0):
    """The rows' figures: the worst disturbance of a move with the code re-centred, ps, and the worst misfit, codes.

    spread is the mismatch that the simulation left out, as the share of a step
    by which two neighbouring units can differ; each move's misfit is widened by
    that share of its own step.
    """
    hops = [move for move in moves if move.code_change != 0]
    predicted_moves = [move for move in moves if not np.isnan(move.prediction)]
    if not hops or not predicted_moves:
        raise TrackError("no move with the code re-centred by a predicted step")
    values = [move.disturbance for move in hops] + [move.misfit for move in predicted_moves]
    if not np.all(np.isfinite(values)):
        raise TrackError("a move was not measured")
    if not (math.isfinite(spread) and spread >= 0):
        raise TrackError(f"the mismatch share {spread} is negative or not a number")
    return {
        "hop_disturbance_ps": max(abs(move.disturbance) for move in hops) * 1e12,
        "hop_step_misfit_codes": max(move.misfit + spread * abs(move.step) for move in predicted_moves),
        "hop_step_misfit_nominal_codes": max(move.misfit for move in predicted_moves),
        "mismatch_bound_codes": max(spread * abs(move.step) for move in predicted_moves),
    }


# MISMATCH
def unit_size(netlist):
    """Width, length and multiplier of the tracking capacitors in a netlist's text, which must all be alike."""
    pattern = re.compile(rf"^({UNIT_PREFIX}\S*)\s+\S+\s+\S+\s+{MIM}\s+(.*)$", re.IGNORECASE | re.MULTILINE)
    sizes = set()
    found = pattern.findall(netlist)
    for name, rest in found:
        values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", rest.lower()))
        try:
            sizes.add((float(values["w"]), float(values["l"]), float(values.get("m", 1))))
        except (KeyError, ValueError):
            raise TrackError(f"tracking capacitor {name} has no plain width and length") from None
    if len(found) != RING_NODES * UNITS:
        raise TrackError(f"{len(found)} tracking capacitors in the netlist, {RING_NODES * UNITS} expected")
    if len(sizes) != 1:
        raise TrackError(f"the tracking capacitors differ in size: {sorted(sizes)}")
    size = sizes.pop()
    if not all(math.isfinite(value) and value > 0 for value in size):
        raise TrackError(f"tracking capacitor size {size} is not positive")
    return size


def mim_matching(header):
    """The kit's MIM matching coefficient (share of C times um) and whether the run draws mismatch, from the header's text.

    The coefficient is read from the model files that the header includes.
    """
    switch = re.search(r"^\.param\s+mc_mm_switch\s*=\s*(\S+)", header, re.IGNORECASE | re.MULTILINE)
    if not switch:
        raise TrackError("the header does not set MC_MM_SWITCH")
    try:
        drawn = float(switch.group(1)) != 0
    except ValueError:
        raise TrackError(f"MC_MM_SWITCH is '{switch.group(1)}'") from None
    for include in re.findall(r"^\.include\s+\"?([^\"\s]+)", header, re.IGNORECASE | re.MULTILINE):
        path = Path(include)
        if not path.is_file():
            continue
        value = re.search(r"\bsw_mm_cmim\s*=\s*([-+0-9.eE]+)", path.read_text())
        if value:
            coefficient = float(value.group(1))
            if not coefficient > 0:
                raise TrackError(f"the MIM matching coefficient in {path} is {coefficient}")
            return coefficient, drawn
    raise TrackError("no MIM matching coefficient (sw_mm_cmim) in the files that the header includes")


def mismatch_share(coefficient, size, sigmas=SIGMAS):
    """Share of a step by which two neighbouring units can differ, at sigmas.

    A capacitor's sigma is coefficient / sqrt(W L), W and L in um, as in the
    kit's model, taken at the drawn size, which is the smaller. A unit is one
    capacitor on each of the identical ring nodes, so its own sigma is that over
    sqrt(3), and two units differ by sqrt(2) of it.
    """
    width, length, multiplier = size
    if not all(math.isfinite(value) and value > 0 for value in (coefficient, width, length, sigmas)):
        raise TrackError("the mismatch share needs a positive coefficient, size and number of sigmas")
    # The kit's model draws one value for all copies of a multiplied instance
    if multiplier != 1:
        raise TrackError(f"a tracking capacitor of m={multiplier:g} is not one capacitor")
    return sigmas * math.sqrt(2) * coefficient / math.sqrt(width * length) / math.sqrt(RING_NODES)


# WALK
def search(bench):
    """Slowest band faster than the target at mid-code, the word at its middle, as the logic's band search ends."""
    band = 0
    for bit in reversed(range(6)):
        trial = band | 1 << bit
        bench.set(band=trial, code=MID_CODE)
        if bench.frequency(SEARCH_SETTLE, SEARCH_SPAN, 1) > TARGET:
            band = trial
    return band


def make_move(bench, move, window=WINDOW, settle=SETTLE):
    """The move, its before window run first; the code goes back to where it was once the after window has run."""
    session = bench.session
    band, code, word = bench.state
    session.run_to(session.now() + window)
    move.at = session.now()
    bench.set(code=code + move.direction * move.code_change, word=word + move.direction)
    session.run_to(move.at + settle + window)
    return code


def measure_move(bench, move, gain_at, frequency_at):
    lines = move_lines(bench.edges(), move.at)
    f_before, f_after = 1 / lines[0][0], 1 / lines[1][0]
    # The DAC's gain in Hz a code goes with the frequency at a fixed code
    gain = gain_at * f_before / frequency_at
    move.frequency = f_before
    move.step = unit_step(move.direction, move.code_change, f_before, f_after, gain)
    move.disturbance = disturbance(lines, move.at)


def recentred_move(bench, code, move, gain_at, frequency_at):
    if not 0 <= code + move.direction * move.code_change <= 255:
        raise TrackError(f"a move of {move.code_change} codes from code {code} leaves the DAC")
    make_move(bench, move)
    bench.set(code=code)
    bench.session.run_to(bench.session.now() + SETTLE)
    measure_move(bench, move, gain_at, frequency_at)


def walk(bench, code):
    """Learning move from the middle, up to the top of the word, then down from the middle to its bottom.

    Each move after the learning re-centres the code by the logic's step for its
    unit, predicted from the unit before it, and the code then goes back to the
    lock code, as drift brings it back to the hop threshold before the next hop.
    """
    gain_at, frequency_at = bench.gain, bench.lock_frequency
    moves = []
    rough = Move(MIDDLE, UP, 0.0, 0, float("nan"))
    make_move(bench, rough)
    measure_move(bench, rough, gain_at, frequency_at)
    moves.append(rough)

    # The logic learns the step in codes of the DAC. Read through the DAC's gain
    # across the whole unit, the step came out 1.3 codes under its neighbours'
    # trend at ss_hot and 125 C, so the unit is moved again with the code
    # re-centred and the step read from the small remainder, as for every move.
    bench.set(word=MIDDLE)
    bench.session.run_to(bench.session.now() + JUMP_SETTLE)
    learning = Move(MIDDLE, UP, 0.0, int(round(rough.step)), float("nan"))
    recentred_move(bench, code, learning, gain_at, frequency_at)
    moves.append(learning)

    for start, direction, stop in ((MIDDLE + 1, UP, UNITS), (MIDDLE, DOWN, 0)):
        if bench.state[2] != start:
            bench.set(word=start)
            bench.session.run_to(bench.session.now() + JUMP_SETTLE)
        previous = learning.step
        for position in range(start, stop, direction):
            prediction = predicted(previous, direction)
            move = Move(position, direction, 0.0, int(round(prediction)), prediction)
            recentred_move(bench, code, move, gain_at, frequency_at)
            moves.append(move)
            previous = move.step
    return moves


def run(setting, folder):
    vdd = float(setting["vdd"])
    path = folder / "track.spice"
    path.write_text(deck(setting, 0, MID_CODE, MIDDLE))
    with Session(path, folder, "track.log") as session:
        bench = Bench(session, vdd, 0, MID_CODE, MIDDLE)
        session.start(f"tran {loop.MAX_STEP} 3u 0 {loop.MAX_STEP}", RING_START)
        band = search(bench)

        # LOCK POINT
        bench.set(band=band, code=MID_CODE)
        middle = bench.frequency(LOCK_SETTLE, LOCK_SPAN)
        bench.set(code=MID_CODE + GAIN_CODES)
        bench.gain = (bench.frequency(SETTLE, LOCK_SPAN) - middle) / GAIN_CODES
        if not bench.gain > 0:
            raise TrackError(f"the DAC's gain at band {band} is not positive")
        code = int(np.clip(round(MID_CODE + (TARGET - middle) / bench.gain), *CODE_LIMITS))
        bench.set(code=code)
        bench.lock_frequency = bench.frequency(SETTLE, LOCK_SPAN)
        moves = walk(bench, code)

        wave = session.vectors(["v(xring.vr)"] + [f"v(xring.{plate})" for plate in PLATES], "track_levels.raw")
        simulated = session.now()
    t = wave["time"]
    for move in moves:
        move.vr_shift = vr_shift(t, wave["v(xring.vr)"], move.at, move.at + SETTLE + WINDOW)
    plates = np.concatenate([wave[f"v(xring.{plate})"][t > RING_START] for plate in PLATES])
    return band, code, moves, float(np.mean(wave["v(xring.vr)"][t > RING_START])), float(plates.min()), simulated


def main():
    try:
        setting = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "temp")}
    except KeyError as error:
        sys.exit(f"track: {error.args[0]} is not set; run this through signoff")
    folder = Path(setting["dir"])
    temperature = float(setting["temp"])
    try:
        size = unit_size(Path(setting["netlist"]).read_text())
        coefficient, drawn = mim_matching(Path(setting["header"]).read_text())
        spread = 0.0 if drawn else mismatch_share(coefficient, size)
        band, code, moves, vr, plate_low, simulated = run(setting, folder)
        results = figures(moves, spread)
    except (TrackError, SessionError, measure.MeasureError, OSError) as error:
        sys.exit(f"track: {error}")
    print(f"lock point: band {band}, code {code}, tracking word {MIDDLE} of {UNITS}")
    for move in moves:
        print(move.line(temperature))
    if drawn:
        print("mismatch: drawn by the kit in this sample, so each misfit is as simulated")
    else:
        print(f"mismatch: not simulated; each misfit is widened by {spread * 100:.3f} % of its step, {SIGMAS} sigma of "
              f"the difference of two units of {size[0]:g} x {size[1]:g} um MIM on each of {RING_NODES} nodes "
              f"at the kit's matching coefficient of {coefficient * 100:g} % um")
    steps = [move.step for move in moves]
    results.update({
        "unit_step_min_codes": min(steps),
        "unit_step_max_codes": max(steps),
        "vr_move_mv": max(move.vr_shift for move in moves) * 1e3,
        "vr_v": vr,
        "plate_low_v": plate_low,
        "lock_band": band,
        "lock_code": code,
        "simulated_ns": simulated * 1e9,
        "cpu_s": LEDGER.total(),
    })
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
