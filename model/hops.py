from dataclasses import dataclass

import numpy as np

from . import blocks, oscillator, track
from .session import Session

# MOVES AS MET
# Drift tracking moves the tracking word by one unit and re-centres the code on
# the same edge, and at an end of the word it hops the binary bank by one band
# instead. Each move that the ramps make is measured that way, from the band,
# word and code before it to those after it, in a ring transient at a
# tabulated temperature.
# A unit's plate rests at vr either way, so a word move settles within the
# track bench's 4 ns. A band hop lets go of binary plates, and a released plate
# still moves the frequency by about 0.7 permil 20 to 40 ns after a carry, so
# its settled window starts 30 ns after the hop at the earliest.
# The band and word change at no set phase of the ring's cycle, and a carry's
# lag moves with that phase (176 to 290 ps for 7 to 8 at ss_hot, 27 C).
WINDOW = 15e-9                # before and after a move, 12 edges at 800 MHz
WORD_SETTLED = track.SETTLE
BAND_SETTLED = 30e-9
RETURN_SETTLE = track.SETTLE  # before a window, after a code or word goes back
SPARE = 20e-9                 # transient left over past the last window
WORD, BAND = "word", "band"


class HopError(blocks.BlockError):
    pass


def _whole(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise HopError(f"{name} {value!r} is not a whole number from {low} to {high}")
    return int(value)


@dataclass(frozen=True)
class Job:
    """A move of the tracking word (old band equals new band) or a band hop, each with the code re-centred."""

    old: int                  # band before
    new: int                  # band after
    code_before: int
    code_after: int
    word_before: int = blocks.WORD_MIDDLE
    word_after: int = blocks.WORD_MIDDLE

    def __post_init__(self):
        _whole("old band", self.old, 0, oscillator.BANDS - 1)
        _whole("new band", self.new, 0, oscillator.BANDS - 1)
        for name in ("code_before", "code_after"):
            _whole(name, getattr(self, name), 0, oscillator.CODE_MAX)
        for name in ("word_before", "word_after"):
            _whole(name, getattr(self, name), 0, blocks.WORD_UNITS)
        if self.old == self.new:
            if abs(self.word_after - self.word_before) != 1:
                raise HopError(f"a word move sets or clears one unit, not {self.word_before} to {self.word_after}")
        elif abs(self.new - self.old) != 1:
            raise HopError(f"a band hop moves one band, not {self.old} to {self.new}")
        # A slower band or a set unit takes a higher code, and the reverse
        if (self.code_after - self.code_before) * self.direction <= 0:
            raise HopError(f"a {self.kind} move {self.label()} must move the code the same way round, "
                           f"not {self.code_before} to {self.code_after}")

    @property
    def kind(self):
        return WORD if self.old == self.new else BAND

    @property
    def direction(self):
        """+1 for a slower ring and a higher code, -1 for a faster ring and a lower code."""
        if self.kind == WORD:
            return 1 if self.word_after > self.word_before else -1
        return 1 if self.new > self.old else -1

    @property
    def unit(self):
        """The tracking unit that a word move sets or clears, -1 for a band hop."""
        if self.kind == BAND:
            return -1
        return min(self.word_before, self.word_after)

    @property
    def settled(self):
        """Time after the move from which the ring counts as settled."""
        if self.kind == WORD:
            return WORD_SETTLED
        return max(BAND_SETTLED, blocks.band_settle(self.old, self.new))

    def label(self):
        if self.kind == WORD:
            return f"{'setting' if self.direction > 0 else 'clearing'} unit {self.unit} in band {self.old}"
        return f"band {self.old} to {self.new}"

    def before(self):
        return self.old, self.code_before, self.word_before


@dataclass
class Met:
    job: Job
    temperature: float
    lag: float                # s, positive delays the edges
    before: float             # Hz, settled before the move
    after: float              # Hz, settled after it

    def step(self, gain):
        """The step in codes at the move's codes, with gain the DAC's Hz a code after the move."""
        if not (np.isfinite(gain) and gain > 0):
            raise HopError(f"DAC gain {gain!r} is not positive")
        moved = abs(self.job.code_after - self.job.code_before)
        return moved - self.job.direction * (self.after - self.before) / gain


def wait(state, job):
    """Settling before a job's window, from the (band, code, word) that the transient holds."""
    band, code, word = state
    found = 0.0
    if band != job.old:
        found = blocks.band_settle(band, job.old)
    if code != job.code_before:
        found = max(found, RETURN_SETTLE)
    if word != job.word_before:
        found = max(found, blocks.WORD_JUMP if abs(word - job.word_before) > 1 else RETURN_SETTLE)
    return found


def _sorted(jobs):
    return sorted(set(jobs), key=lambda job: (job.old, job.new, job.word_before, job.word_after, job.code_before,
                                              job.code_after))


def order(jobs, state):
    """Jobs in the order that settles soonest, then by the smallest code change, from state (band, code, word).

    Returns them with each wait.
    """
    left, found = _sorted(jobs), []
    while left:
        job = min(left, key=lambda job: (wait(state, job), abs(job.code_before - state[1])))
        found.append((job, wait(state, job)))
        left.remove(job)
        state = job.new, job.code_after, job.word_after
    return found


def met_deck_stop(plan):
    return blocks.RING_SETTLE + sum(settle + WINDOW + job.settled + WINDOW for job, settle in plan) + SPARE


def planned(jobs):
    """The jobs in their running order from the first of them, each with its wait."""
    return order(jobs, _sorted(jobs)[0].before())


def share(groups, runs):
    """Jobs by temperature split into at most runs transients, the longest halved while that shortens the longest.

    Returns a list of (temperature, jobs), each for a transient of its own.
    """
    found = [(temperature, list(jobs)) for temperature, jobs in sorted(groups.items()) if jobs]
    length = lambda item: met_deck_stop(planned(item[1]))
    while len(found) < runs:
        longest = max(found, key=length)
        if len(longest[1]) < 2:
            break
        plan = [job for job, _ in planned(longest[1])]
        halves = [(longest[0], plan[:len(plan) // 2]), (longest[0], plan[len(plan) // 2:])]
        if max(length(half) for half in halves) >= length(longest):
            break
        found.remove(longest)
        found += halves
    return found


def run_met(setting, folder, temperature, jobs, name):
    """Each job's move in one ring transient at temperature, from the bias's operating point at the first job."""
    if not jobs:
        raise HopError("no move to measure")
    plan = planned(jobs)
    first = plan[0][0]
    deck = folder / f"{name}.spice"
    deck.write_text(blocks.ring_deck(setting, temperature, first.old, first.code_before, extra=[".save v(clk_out)"],
                                     word=first.word_before))
    with Session(deck, folder, f"{name}.log") as session:
        bench = blocks.Bench(session, float(setting["vdd"]), *first.before())
        session.start(f"tran {blocks.MAX_STEP} {met_deck_stop(plan):.4e} 0 {blocks.MAX_STEP}", blocks.RING_SETTLE)
        return run_jobs(bench, plan, temperature)


def continue_met(bench, temperature, jobs):
    """Each job's move in a transient already running at temperature, from the band, code and word that it holds."""
    if not jobs:
        raise HopError("no move to measure")
    return run_jobs(bench, order(jobs, (bench.band, bench.code, bench.word)), temperature)


def run_jobs(bench, plan, temperature):
    """The planned moves in the bench's running transient, each after its wait and a settled window.

    Band, code and word change in one alter block, as the logic drives them on one edge.
    """
    session = bench.session
    times = []
    for job, settle in plan:
        bench.set(*job.before())
        at = session.now() + settle + WINDOW
        session.run_to(at)
        bench.set(job.new, job.code_after, job.word_after)
        times.append(at)
        session.run_to(at + job.settled + WINDOW)
    edges = bench.edges()
    found = []
    for (job, _), at in zip(plan, times):
        try:
            lines = track.move_lines(edges, at, WINDOW, job.settled, blocks.PATTERN)
        except track.TrackError as error:
            raise HopError(f"{job.label()} at {temperature:g} C: {error}") from None
        (period_before, _), (period_after, _) = lines
        found.append(Met(job, float(temperature), track.disturbance(lines, at), 1 / period_before, 1 / period_after))
    return found
