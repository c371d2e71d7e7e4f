import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import loop, measure, raw
from .session import LEDGER, Session, SessionError

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "cosim" / "divider_moves_cosim.so"

RATIOS = (8, 9, 10)
MODULI = (8, 15)              # of the three 2/3 cells
CLOCK_SPREAD = 0.1            # of an input period
REF_PERIOD = loop.REF_PERIOD
# The divider's edges set the step: uncapped, nine steps in ten were under
# 35 ps at ratio 10 and tt. The loop's cap of 19.7 ps cost 14 % more CPU there
# for the same verdicts and phases within 5 ps.
MAX_STEP = 49.7e-12
LOGIC_DRIVE = loop.LOGIC_DRIVE
# div_clk to ratio at the flow's bound on the program's step, the latest the
# logic may be
LOGIC_DELAY = 3.0e-9
REF_EDGE = loop.REF_EDGE
CLOCK_EDGE = 100e-12          # of the source ahead of the restorer inverter
CLOCK_SOURCE = "200"          # ohm
PHASES = 10                   # across the divided period, 1 ns apart
SIMULATORS = 2

LATER, EARLIER = 1, -1
# The sequencer always moves later at ratio 8, where one less would be the
# program 111, modulus 15.
DIRECTIONS = {8: (LATER,), 9: (LATER, EARLIER), 10: (LATER, EARLIER)}

# RUN
# The logic takes a move on the divided edge after its reference edge and
# steps the program for the period from the next one, which ends within three
# reference periods and an input period of the move.
MOVE_PERIODS = 4              # reference periods from a move to the next
SETTLE = 26e-9                # the divider runs from its first edge, and two periods close before the first move
START_DELAY = 1e-9            # of the first reference edge, which puts SETTLE in a low phase
SETTLED_PERIODS = 2           # of modulus N before the first move
LOW_MARGIN = 0.3e-9           # between an alter of the reference and either waveform's edges
SHIFT_LIMIT = REF_PERIOD / 2 - 3 * LOW_MARGIN
SHIFT_FLOOR = 2e-12           # left unmade, inside the divided edge's interpolation
LATE = 0.1e-9                 # an alter comes at most this early in its window
PLACE_TOLERANCE = 20e-12      # of a move's phase against its target
SHIFTS = 8                    # reads of the divided clock allowed for one placement
TAIL = 2e-9                   # after the last move's window
PROGRAM_SETTLE = 2e-9         # ratio lines after the logic's output changes
ISSUE_WINDOW = (-1e-9, 2e-9)  # of the buffered reference edge about the source edge

VECTORS = ["v(dco_clk)", "v(div)", "v(ref_clk)", "v(ratio0)", "v(ratio1)", "v(ratio2)"]


class MovesError(RuntimeError):
    pass


@dataclass
class MoveTable:
    ratio: int
    phases: np.ndarray        # s, delay of the issuing reference edge after a divided rising edge, ascending in [0, 10 ns)
    later: np.ndarray         # net move of each later move, output periods (wanted +1)
    earlier: np.ndarray       # of each earlier move (wanted -1); nan at ratio 8, where no earlier move is issued


@dataclass
class Move:
    ratio: int
    direction: int
    target: float             # s, phase aimed at
    source: float = float("nan")          # s, source time of the issuing reference edge
    issue: float = float("nan")           # s, buffered reference edge
    phase: float = float("nan")           # s, measured
    moduli: tuple = ()
    net: int = 0
    shift: float = float("nan")           # s, largest shift of a divided edge in its window, from the input clock

    @property
    def wanted(self):
        return self.direction

    @property
    def right(self):
        return self.net == self.wanted

    def line(self):
        word = "later" if self.direction == LATER else "earlier"
        verdict = "right" if self.right else "wrong"
        moduli = " ".join(str(modulus) for modulus in self.moduli)
        return (f"ratio {self.ratio:2d} {word:>7} at {self.phase * 1e9:5.2f} ns: moduli {moduli}, "
                f"net move {self.net:+d}, {verdict}; divided edge shifted up to {self.shift * 1e12:.0f} ps")


def program(ratio):
    """ratio_base of ratio N, 3 bits as N - 8."""
    if ratio not in DIRECTIONS:
        raise MovesError(f"ratio {ratio!r} is none of {', '.join(map(str, RATIOS))}")
    return ratio - 8


def target_phases(count=PHASES, period=REF_PERIOD):
    """count phases evenly across the divided period, half a step clear of its edges."""
    return (np.arange(count) + 0.5) * period / count


# DECK
def reference_pulse(vdd, delay):
    """Parameters of the reference pulse whose rising edges cross mid-swing at delay + k periods."""
    return (f"0 {vdd} {delay - REF_EDGE / 2:.6e} {REF_EDGE:.6e} {REF_EDGE:.6e} "
            f"{REF_PERIOD / 2 - REF_EDGE:.6e} {REF_PERIOD:.6e}")


def deck(setting, ratio, delay):
    """The divider as the core instantiates it, clocked at N times the reference, with its ratio lines driven by the logic."""
    vdd = float(setting["vdd"])
    base = program(ratio)
    period = REF_PERIOD / ratio
    # d_cosim takes its vectors most significant bit first
    inputs = ["d_base2", "d_base1", "d_base0", "d_later", "d_move", "d_div", "d_ref"]
    lines = loop.deck_head(f"divider alignment moves at ratio {ratio}", setting) + [
        "",
        "* INPUT CLOCK",
        f"vosc osc 0 pulse(0 {vdd} {period / 2:.6e} {CLOCK_EDGE:.6e} {CLOCK_EDGE:.6e} "
        f"{period / 2 - CLOCK_EDGE:.6e} {period:.6e})",
        f"rosc osc rb {CLOCK_SOURCE}",
        "xr3p dco_clk rb vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=8 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58",
        "xr3n dco_clk rb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58",
        "xout dco_clk clk_out vdda 0 clk_buffer",
        "cload clk_out 0 1p",
        "cw_dco dco_clk 0 10f",
        "",
        "* DIVIDER AND ITS LOADS",
        "xdiv dco_clk ratio0 ratio1 ratio2 div vdda 0 divider",
        "xpd ref_clk div lead vdda 0 bbpd",
        "xcount div vdda 0 0 vdda vdda count sky130_fd_sc_hd__dfxtp_1",
        "cw_div div 0 10f",
        "cw_lead lead 0 5f",
        "",
        "* REFERENCE",
        f"vclock ref_src 0 pulse({reference_pulse(vdd, delay)})",
        "rref ref_src ref_in 50",
        "xrefbuf ref_in 0 0 vdda vdda ref_clk sky130_fd_sc_hd__clkbuf_4",
        "cw_ref ref_clk 0 10f",
        "",
        "* LOGIC",
        "vmove move 0 dc 0",
        "vlater later 0 dc 0",
        *[f"vbase{bit} base{bit} 0 dc {loop.level(base >> bit & 1, vdd)}" for bit in range(3)],
        f".model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p)",
        f'.model moves_logic d_cosim(simulation="{COSIM}" delay={LOGIC_DELAY:.3e})',
        "ain [ref_clk div move later base0 base1 base2] [d_ref d_div d_move d_later d_base0 d_base1 d_base2] to_digital",
        f"alogic [{' '.join(inputs)}] [d_p2 d_p1 d_p0] moves_logic",
        "aout [d_p0 d_p1 d_p2] [ratio0_logic ratio1_logic ratio2_logic] to_analog",
        *[f"rratio{bit} ratio{bit}_logic ratio{bit} {LOGIC_DRIVE}" for bit in range(3)],
        "",
        ".save " + " ".join(VECTORS),
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASUREMENT
def checked_edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MovesError(f"the {name} edges must be finite and increasing")
    return edges


def moduli(divided, clock):
    """Modulus of each divided period: the input-clock edges after its first divided rising edge up to its last.

    A move that lands on a cell's read can delay one divided edge by about
    half an input period, so a period's length is not checked against its
    count; the counts of a move's periods still add up. The input clock must
    be regular, and every modulus inside the divider's range, so that a lost
    or added edge on either clock fails.
    """
    divided, clock = checked_edges(divided, "divided"), checked_edges(clock, "input clock")
    if divided.size < 2:
        raise MovesError(f"{divided.size} divided edges, a period needs two")
    if clock.size < 2 or clock[0] > divided[0] or clock[-1] < divided[-1] - np.median(np.diff(clock)):
        raise MovesError("the input clock does not cover the divided edges")
    gaps = np.diff(clock) / np.median(np.diff(clock))
    if np.any(np.abs(gaps - 1) > CLOCK_SPREAD):
        worst = int(np.argmax(np.abs(gaps - 1)))
        raise MovesError(f"the input clock's period at {clock[worst] * 1e9:.2f} ns is {gaps[worst]:.2f} of the usual, "
                         "so an edge was lost or added")
    counts = np.diff(np.searchsorted(clock, divided, side="right"))
    outside = np.flatnonzero((counts < MODULI[0]) | (counts > MODULI[1]))
    if outside.size:
        raise MovesError(f"the divided period from {divided[outside[0]] * 1e9:.2f} ns has modulus {counts[outside[0]]}, "
                         f"outside the divider's {MODULI[0]} to {MODULI[1]}, so a divided edge was lost or added")
    return counts.astype(int)


def edge_shifts(divided, clock):
    """Delay of each divided edge after the input edge before it, less the median delay, within half an input period."""
    divided, clock = checked_edges(divided, "divided"), checked_edges(clock, "input clock")
    index = np.searchsorted(clock, divided, side="right") - 1
    if divided.size == 0 or np.any(index < 0):
        raise MovesError("a divided edge comes before the first input edge")
    period = np.median(np.diff(clock))
    delays = divided - clock[index]
    shifts = delays - np.median(delays)
    return shifts - period * np.round(shifts / period)


def net_moves(ratio, divided, counts, issues, end):
    """Moduli and net move of each move: the periods that end after its issuing edge and by the next one, or by end.

    A period's modulus is read within it, so a move changes only periods that
    end after it. Every move's window must begin inside a divided period and
    hold one period at least.
    """
    divided = checked_edges(divided, "divided")
    issues = checked_edges(issues, "issuing")
    counts = np.asarray(counts)
    if counts.shape != (divided.size - 1,):
        raise MovesError(f"{counts.size} moduli for {divided.size} divided edges")
    if not np.isfinite(end) or issues.size == 0 or end <= issues[-1]:
        raise MovesError("the run must end after the last move")
    found = []
    for issue, stop in zip(issues, list(issues[1:]) + [end]):
        if divided[0] >= issue:
            raise MovesError(f"no divided edge before the move at {issue * 1e9:.2f} ns")
        inside = (divided[1:] > issue) & (divided[1:] <= stop)
        if not inside.any():
            raise MovesError(f"no divided period ends between the move at {issue * 1e9:.2f} ns and {stop * 1e9:.2f} ns")
        window = tuple(int(count) for count in counts[inside])
        found.append((window, int(sum(count - ratio for count in window))))
    return found


def phases_of(divided, issues):
    """Delay of each issuing edge after the last divided rising edge before it."""
    divided, issues = checked_edges(divided, "divided"), checked_edges(issues, "issuing")
    index = np.searchsorted(divided, issues, side="right") - 1
    if np.any(index < 0):
        raise MovesError("a move comes before the first divided edge")
    return issues - divided[index]


def settled(ratio, counts, divided, first_issue, periods=SETTLED_PERIODS):
    """The periods that end before the first move must close on periods of modulus ratio."""
    before = np.asarray(counts)[np.asarray(divided)[1:] <= first_issue]
    if before.size < periods or np.any(before[-periods:] != ratio):
        raise MovesError(f"the divided clock did not settle to {ratio} before the first move: moduli {list(before)}")


def wrong_counts(moves):
    """Wrong moves in all and at each ratio."""
    if not moves:
        raise MovesError("no moves measured")
    counts = {ratio: 0 for ratio in RATIOS}
    for move in moves:
        if move.ratio not in counts:
            raise MovesError(f"a move at ratio {move.ratio}")
        counts[move.ratio] += not move.right
    return sum(counts.values()), counts


# RUN
def wrap(delay):
    """delay brought into (-P/2, P/2] for the reference period P."""
    return delay - REF_PERIOD * np.ceil(delay / REF_PERIOD - 0.5)


class Bench:
    """One transient at one ratio, whose reference edge is placed before each move at a phase of the divided clock."""

    def __init__(self, session, vdd, ratio, delay):
        self.session = session
        self.vdd = vdd
        self.ratio = ratio
        self.delay = delay        # source edges at delay + k periods
        self.buffer = None        # reference buffer delay, s

    # ngspice sets a breakpoint at a stop time but drops it when it falls just
    # after another (a source corner or a bridge's event), and then a stop on
    # time = t never fires and the run goes to its end. A stop on time >= t
    # fires at the next point, at most one step late.
    def start(self, analysis, stop):
        self.session.advance([f"stop when time >= {stop:.9e}"], analysis)
        self.arrived(stop)

    def run_to(self, stop):
        self.session.advance([f"stop when time >= {stop:.9e}"], "resume")
        self.arrived(stop)

    def arrived(self, stop):
        now = self.session.now()
        if not stop - 1e-15 <= now <= stop + MAX_STEP:
            raise MovesError(f"the run stopped at {now * 1e9:.4f} ns, not at {stop * 1e9:.4f} ns")

    def edges(self, name, wave=None):
        wave = wave or self.session.vectors([name])
        return measure.crossings(wave["time"], wave[name], self.vdd / 2)

    def last_source_edge(self, at):
        return self.delay + REF_PERIOD * np.floor((at - self.delay) / REF_PERIOD)

    def learn_buffer(self):
        wave = self.session.vectors(["v(ref_clk)"])
        buffered = self.edges("v(ref_clk)", wave)
        if buffered.size < 2:
            raise MovesError("fewer than two reference edges before the first move")
        source = self.last_source_edge(buffered[-1])
        self.buffer = float(buffered[-1] - source)
        if not 0 < self.buffer < 1e-9:
            raise MovesError(f"the reference buffer delays the edge by {self.buffer * 1e12:.0f} ps")

    def shift_wanted(self, phase):
        divided = self.edges("v(div)")
        if divided.size < 2:
            raise MovesError("fewer than two divided edges before a placement")
        return float(wrap(divided[-1] + phase - self.buffer - self.delay))

    def place(self, phase):
        """Shift the reference so that its next edge lands phase after a divided edge, and return that edge's source time.

        The shift is read and made late in the low phase of both waveforms, so
        that the divided period under way was read on the base program and the
        last divided edge fixes every later one.
        """
        source = self.last_source_edge(self.session.now())
        for _ in range(SHIFTS):
            shift = self.shift_wanted(phase)
            step = 0.0 if abs(shift) < SHIFT_FLOOR else float(np.clip(shift, -SHIFT_LIMIT, SHIFT_LIMIT))
            first = source + REF_PERIOD / 2 + max(step, 0.0) + LOW_MARGIN
            last = source + REF_PERIOD + min(step, 0.0) - LOW_MARGIN
            now = self.session.now()
            if now > last + LOW_MARGIN / 2:
                source += REF_PERIOD
            elif now < max(first, last - LATE):
                self.run_to(last - LATE / 2)
            elif step == 0.0:
                return source + REF_PERIOD
            else:
                self.delay += step
                self.session.command(f"alter @vclock[pulse] = [ {reference_pulse(self.vdd, self.delay)} ]")
                source += step
        raise MovesError(f"the reference could not be placed at {phase * 1e9:.2f} ns in {SHIFTS} reads")

    def issue(self, move):
        """Place the reference edge of move, hold the move line high over it alone, and run until its step has ended."""
        move.source = self.place(move.target)
        later = self.vdd if move.direction == LATER else 0.0
        self.session.command(f"alter vlater dc = {later}", f"alter vmove dc = {self.vdd}")
        self.run_to(move.source + REF_PERIOD / 2 + LOW_MARGIN)
        self.session.command("alter vmove dc = 0")
        self.run_to(move.source + REF_PERIOD * (MOVE_PERIODS - 0.5) + LOW_MARGIN)


def plan(ratio, phases):
    """Moves in the order run: the later moves with phases descending, then the earlier ones ascending.

    Each move shifts the divided edge by one input period, so in this order the
    reference moves only by the difference between that and the phase step.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases)):
        raise MovesError("phases must be a list of finite delays")
    if np.any(phases < 0) or np.any(phases >= REF_PERIOD) or np.any(np.diff(phases) <= 0):
        raise MovesError("phases must ascend within one reference period")
    order = {LATER: phases[::-1], EARLIER: phases}
    return [Move(ratio, direction, float(phase)) for direction in DIRECTIONS[ratio] for phase in order[direction]]


def issuing_edges(buffered, moves):
    """The buffered reference edge of each move's source edge, exactly one each."""
    found = []
    for move in moves:
        near = buffered[(buffered > move.source + ISSUE_WINDOW[0]) & (buffered < move.source + ISSUE_WINDOW[1])]
        if near.size != 1:
            raise MovesError(f"{near.size} reference edges about the move at {move.source * 1e9:.2f} ns")
        found.append(float(near[0]))
    return np.array(found)


def check_program(wave, vdd, ratio, moves):
    """The ratio lines hold the moved program over the divided period from the second divided edge after each move.

    The lines must hold the base program at the move's reference edge and
    until that period's first edge, and again from its last edge, each with
    the logic's delay.
    """
    base = program(ratio)
    t = wave["time"]
    divided = measure.crossings(t, wave["v(div)"], vdd / 2)
    for move in moves:
        moved = (base + move.direction) % 8
        after = divided[divided > move.issue]
        if after.size < 3:
            raise MovesError(f"{after.size} divided edges after the move at {move.issue * 1e9:.2f} ns, its step needs three")
        first, last = after[1], after[2]
        points = [(move.issue - PROGRAM_SETTLE / 2, base),
                  (first + LOGIC_DELAY - PROGRAM_SETTLE / 2, base),
                  (first + LOGIC_DELAY + PROGRAM_SETTLE, moved),
                  (last + LOGIC_DELAY - PROGRAM_SETTLE / 2, moved),
                  (last + LOGIC_DELAY + PROGRAM_SETTLE, base)]
        for at, wanted in points:
            bits = [measure.sample_at(t, wave[f"v(ratio{bit})"], [at])[0] > vdd / 2 for bit in range(3)]
            found = sum(int(bit) << index for index, bit in enumerate(bits))
            if found != wanted:
                raise MovesError(f"ratio lines read {found:03b} at {at * 1e9:.2f} ns, {wanted:03b} expected")


def run_ratio(setting, folder, ratio, phases):
    """All moves at one ratio in one transient, measured, in the order of plan()."""
    vdd = float(setting["vdd"])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    moves = plan(ratio, phases)
    path = folder / f"moves_{ratio}.spice"
    path.write_text(deck(setting, ratio, START_DELAY))
    span = SETTLE + (len(moves) + 2) * (MOVE_PERIODS + 1) * REF_PERIOD
    with Session(path, folder, f"moves_{ratio}.log") as session:
        bench = Bench(session, vdd, ratio, START_DELAY)
        bench.start(f"tran {MAX_STEP} {span:.6e} 0 {MAX_STEP}", SETTLE)
        bench.learn_buffer()
        for move in moves:
            bench.issue(move)
        bench.run_to(moves[-1].source + MOVE_PERIODS * REF_PERIOD + TAIL)
        wave = session.vectors(VECTORS, f"moves_{ratio}.raw")
    judge(wave, vdd, ratio, moves)
    return moves


def judge(wave, vdd, ratio, moves):
    """Phase, moduli and net move of each move from the run's waves; the last move's window is as long as the others."""
    missing = [name for name in ["time"] + VECTORS if name not in wave]
    if missing:
        raise MovesError(f"the run's waves lack {', '.join(missing)}")
    t = wave["time"]
    divided = measure.crossings(t, wave["v(div)"], vdd / 2)
    clock = measure.crossings(t, wave["v(dco_clk)"], vdd / 2)
    buffered = measure.crossings(t, wave["v(ref_clk)"], vdd / 2)
    issues = issuing_edges(buffered, moves)
    for move, issue in zip(moves, issues):
        move.issue = issue
    check_program(wave, vdd, ratio, moves)
    if clock.size == 0:
        raise MovesError("the input clock never crossed mid-swing")
    divided = divided[divided > clock[0]]
    counts = moduli(divided, clock)
    settled(ratio, counts, divided, issues[0])
    end = issues[-1] + MOVE_PERIODS * REF_PERIOD
    windows = net_moves(ratio, divided, counts, issues, end)
    shifts = np.abs(edge_shifts(divided, clock))
    for move, stop, phase, (window, net) in zip(moves, list(issues[1:]) + [end], phases_of(divided, issues), windows):
        move.phase, move.moduli, move.net = float(phase), window, net
        move.shift = float(shifts[(divided > move.issue) & (divided <= stop)].max())
        if abs(phase - move.target) > PLACE_TOLERANCE:
            raise MovesError(f"the move aimed at {move.target * 1e9:.2f} ns came at {phase * 1e9:.3f} ns")


def measure_moves(setting, folder, ratio, phases):
    """Net move of a later and an earlier move at each phase, at one ratio, on the transistor divider.

    setting holds header, netlist, vdd (and dir, corner, temp) as the model
    bench's environment gives them, and folder is this run's own.
    """
    moves = run_ratio(setting, folder, ratio, phases)
    targets = np.asarray(phases, dtype=float)
    nets = {}
    for direction in DIRECTIONS[ratio]:
        by_phase = {move.target: move.net for move in moves if move.direction == direction}
        nets[direction] = np.array([by_phase[float(phase)] for phase in targets], dtype=float)
    empty = np.full(targets.size, np.nan)
    return MoveTable(ratio, targets, nets.get(LATER, empty), nets.get(EARLIER, empty))


def in_order(moves):
    """Moves by ratio, later before earlier, phases ascending."""
    return sorted(moves, key=lambda move: (move.ratio, -move.direction, move.target))


def main():
    try:
        setting = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "corner")}
    except KeyError as error:
        sys.exit(f"divider_moves: {error.args[0]} is not set; run this through signoff")
    if not COSIM.is_file():
        sys.exit(f"divider_moves: {COSIM} is missing; run make cosim")
    folder = Path(setting["dir"])
    phases = target_phases()
    try:
        with ThreadPoolExecutor(SIMULATORS) as pool:
            runs = [pool.submit(run_ratio, setting, folder, ratio, phases) for ratio in RATIOS]
            moves = [move for run in runs for move in run.result()]
        total, counts = wrong_counts(moves)
    except (MovesError, SessionError, measure.MeasureError, raw.RawError, OSError) as error:
        sys.exit(f"divider_moves: {error}")
    for move in in_order(moves):
        print(move.line())
    for line in LEDGER.lines():
        print(line)
    print(f"wrong_moves = {total}")
    for ratio in RATIOS:
        print(f"wrong_moves_ratio_{ratio} = {counts[ratio]}")
    print(f"divided_edge_shift_ps = {max(move.shift for move in moves) * 1e12:.1f}")
    print(f"moves = {len(moves)}")
    print(f"cpu_s = {LEDGER.total():.1f}")


if __name__ == "__main__":
    main()
