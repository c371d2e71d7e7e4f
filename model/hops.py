from dataclasses import dataclass, field

import numpy as np

from . import blocks, measure, oscillator
from .session import Session

# HOP RUN
# Each hop is held HOP_HOLD, so the window before the next hop is the settled
# window of the one before it. Read from the edges of a run with 100 ns holds
# at tt and ff_cold, holds of 60 ns moved the lags by 2.6 ps at most.
BEFORE = 30e-9
SETTLED = 30e-9               # a released plate still moves the frequency by about 0.7 permil 20 to 40 ns after a carry
HOP_HOLD = 60e-9


class HopError(blocks.BlockError):
    pass


def released(old, new):
    """Units whose plates a change from band old to band new lets go of, bits going from 1 to 0.

    Bit k of the bank holds 2^k units, so the units are the value of the bits.
    """
    return _band("band", old) & ~_band("band", new)


def grounded(old, new):
    """Units whose plates a change from band old to band new grounds, bits going from 0 to 1."""
    return _band("band", new) & ~_band("band", old)


def _band(name, band):
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < oscillator.BANDS:
        raise HopError(f"{name} {band!r} is not a band")
    return int(band)


def trailing_ones(band):
    count = 0
    while band >> count & 1:
        count += 1
    return count


def plan(lock_band, bands):
    """Chain of band changes from the lock band, and the hops of it that the fit leaves out.

    The ramps hop between neighbours b and b + 1 inside bands, and such a hop releases
    2^t - 1 units and grounds 2^t going up, or the reverse going down, where t counts
    the trailing ones of b. The chain runs both ways across an even band, across a
    carry of one or two bits and across the largest carry in bands. A move between two
    of those pairs is not a neighbour hop and checks the fit; where the pairs join up
    without one, a last move of two bands does.
    """
    lock_band = _band("lock band", lock_band)
    bands = sorted({_band("band", band) for band in bands})
    if len(bands) < 2 or bands != list(range(bands[0], bands[-1] + 1)):
        raise HopError(f"the hop run needs two or more bands in a row, got {bands}")
    lower = bands[:-1]
    nearest = lambda choices: min(choices, key=lambda band: (abs(band - lock_band + 0.5), band))
    largest = max(trailing_ones(band) for band in lower)
    pairs = []
    even = [band for band in lower if band % 2 == 0]
    if even:
        pairs.append(nearest(even))
    middle = [band for band in lower if 1 <= trailing_ones(band) <= 2 and trailing_ones(band) < largest]
    if middle:
        pairs.append(nearest(middle))
    if largest:
        pairs.append(nearest([band for band in lower if trailing_ones(band) == largest]))

    chain, checks, band = [], [], lock_band
    while pairs:
        # A move that repeats a measured hop would check nothing, so the pair is entered from its far end
        options = [(abs(band - entry), pair, entry) for pair in pairs for entry in (pair, pair + 1)
                   if entry == band or (band, entry) not in chain]
        _, pair, entry = min(options or [(abs(band - entry), pair, entry) for pair in pairs for entry in (pair, pair + 1)])
        pairs.remove(pair)
        if entry != band:
            checks.append((band, entry))
            chain.append((band, entry))
        other = pair + 1 if entry == pair else pair
        chain += [(entry, other), (other, entry)]
        band = entry
    if not checks:
        target = band + 2 if band + 2 < oscillator.BANDS else band - 2
        checks.append((band, target))
        chain.append((band, target))
    return chain, checks


def lag(edges, at, before=BEFORE, settled=SETTLED, stop=HOP_HOLD):
    """Phase lag of a band change at the time at, and the settled period after it, from rising edge times.

    Straight lines of edge time against edge count are fitted over [at - before, at)
    and [at + settled, at + stop). The lag is how much later the settled edges come
    than those of an instant step at the time at to the settled period, so a positive
    lag delays the edges.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not (np.all(np.isfinite(edges)) and np.all(np.diff(edges) > 0)):
        raise HopError("edge times must be finite and increasing")
    if not 0 < settled < stop and before > 0:
        raise HopError("the windows must follow each other")
    count = np.arange(edges.size)
    first = (edges >= at - before) & (edges < at)
    last = (edges >= at + settled) & (edges < at + stop)
    if first.sum() < 3 or last.sum() < 3:
        raise HopError(f"{first.sum()} edges before the change and {last.sum()} after it, three or more needed in each")
    period_before, start_before = np.polyfit(count[first], edges[first], 1)
    period_after, start_after = np.polyfit(count[last], edges[last], 1)

    # An edge lost between the windows would shift the count by a whole cycle
    span = count[first][0], count[last][-1]
    gaps = np.diff(edges[span[0]:span[1] + 1])
    shortest, longest = sorted((period_before, period_after))
    if np.any(gaps < 0.6 * shortest) or np.any(gaps > 1.5 * longest):
        raise HopError(f"an edge is missing or doubled between {(at - before) * 1e9:.1f} and {(at + stop) * 1e9:.1f} ns")

    phase = (at - start_before) / period_before - (at - start_after) / period_after
    return float(phase * period_after), float(period_after)


@dataclass
class Hops:
    lags: dict                          # (old, new): s
    checks: list                        # hops that the fit leaves out
    code: int = -1
    per_released: float = float("nan")   # s a unit released
    per_grounded: float = float("nan")   # s a unit grounded
    misfit: dict = field(default_factory=dict)      # check hop: measured less fitted, s
    simulated: float = 0.0

    def __post_init__(self):
        if not self.lags:
            return
        fitted = [hop for hop in self.lags if hop not in self.checks]
        self.per_released, self.per_grounded = fit(fitted, [self.lags[hop] for hop in fitted])
        self.misfit = {hop: self.lags[hop] - self.predict(*hop) for hop in self.checks}

    def predict(self, old, new):
        return predict(self.per_released, self.per_grounded, old, new)


def fit(hops, lags):
    """Least-squares lag a unit released and a unit grounded, with no lag for no change."""
    if len(hops) != len(lags):
        raise HopError(f"{len(hops)} hops and {len(lags)} lags")
    lags = np.asarray(lags, dtype=float)
    if not np.all(np.isfinite(lags)):
        raise HopError("a measured lag is not finite")
    matrix = np.array([[released(old, new), grounded(old, new)] for old, new in hops], dtype=float).reshape(-1, 2)
    if matrix.shape[0] < 2 or np.linalg.matrix_rank(matrix) < 2:
        raise HopError("the fitted hops do not set released and grounded units apart")
    solution, *_ = np.linalg.lstsq(matrix, lags, rcond=None)
    return float(solution[0]), float(solution[1])


def predict(per_released, per_grounded, old, new):
    return per_released * released(old, new) + per_grounded * grounded(old, new)


def run_hops(bench, chain, checks, code):
    """Band changes of the chain at code, HOP_HOLD apart, in the bench's running transient from BEFORE after now.

    Returns the hops and the frequency of every band that a change leaves settled
    within SETTLED, fitted over the rest of its hold, with the first band's over
    the window before the first change.
    """
    session = bench.session
    if not chain or bench.band != chain[0][0] or bench.code != code:
        raise HopError(f"the hop run must start at band {chain[0][0] if chain else None} and code {code}")
    start = session.now()
    session.run_to(start + BEFORE)
    times = []
    for old, new in chain:
        if bench.band != old:
            raise HopError(f"the chain leaves band {bench.band} for a hop from {old}")
        at = session.now()
        bench.set(new, code)
        times.append(at)
        session.run_to(at + HOP_HOLD)
    edges = bench.edges()
    found = {hop: lag(edges, at)[0] for hop, at in zip(chain, times)}
    frequencies = {chain[0][0]: measure.fitted_frequency(edges, times[0] - BEFORE, times[0], blocks.PATTERN)}
    for (old, new), at in zip(chain, times):
        if new not in frequencies and blocks.band_settle(old, new) <= SETTLED:
            frequencies[new] = measure.fitted_frequency(edges, at + SETTLED, at + HOP_HOLD, blocks.PATTERN)
    return Hops(found, checks, code, simulated=session.now() - start), frequencies


# HOPS AS MET
# A drift hop moves the band by one and re-centres the code on the same edge. Each
# hop that the ramps make is measured that way, from the code before it to the code
# after it, in a ring transient at a tabulated temperature.
# Read again from the edges of the 30 ns windows of the tt and ss_hot runs, 20 ns
# windows moved the lags by 1.5 ps at most. Starting the settled window at the
# band's own settling time (12 ns, 14.4 ns for 7 to 8) moved them by up to
# 12.4 ps (7 to 8 at ss_hot, 27 C), so the settled window still starts SETTLED
# after the hop at the earliest.
# The band changes at no set phase of the ring's cycle, and a carry's lag moves
# with that phase (176 to 290 ps for 7 to 8 at ss_hot, 27 C), far more than
# with the windows.
WINDOW = 20e-9                # before and after a hop
SPARE = 20e-9                 # transient left over past the last window


@dataclass(frozen=True)
class Job:
    old: int
    new: int
    code_before: int
    code_after: int

    def __post_init__(self):
        _band("old band", self.old)
        _band("new band", self.new)
        if abs(self.new - self.old) != 1:
            raise HopError(f"a drift hop moves one band, not {self.old} to {self.new}")
        for name in ("code_before", "code_after"):
            code = getattr(self, name)
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= oscillator.CODE_MAX:
                raise HopError(f"{name} {code!r} is not a code")
        if (self.code_after - self.code_before) * (self.new - self.old) <= 0:
            raise HopError(f"a hop from band {self.old} to {self.new} must move the code the other way round, "
                           f"not {self.code_before} to {self.code_after}")

    @property
    def direction(self):
        """+1 for a slower band and a higher code, -1 for a faster band and a lower code."""
        return 1 if self.new > self.old else -1

    @property
    def settled(self):
        """Time after the hop from which the new band counts as settled."""
        return max(SETTLED, blocks.band_settle(self.old, self.new))


@dataclass
class Met:
    job: Job
    temperature: float
    lag: float                # s, positive delays the edges
    before: float             # Hz, settled before the hop
    after: float              # Hz, settled after it

    def step(self, gain):
        """The band step in codes at the hop's codes, with gain the DAC's Hz a code in the new band."""
        if not (np.isfinite(gain) and gain > 0):
            raise HopError(f"DAC gain {gain!r} is not positive")
        moved = abs(self.job.code_after - self.job.code_before)
        return moved - self.job.direction * (self.after - self.before) / gain


def wait(bench_band, bench_code, job):
    """Settling before a job's window, from the band and code that the transient holds."""
    if (bench_band, bench_code) == (job.old, job.code_before):
        return 0.0
    found = blocks.band_settle(bench_band, job.old) if bench_band != job.old else 0.0
    return max(found, blocks.CODE_SETTLE if bench_code != job.code_before else 0.0)


def order(jobs, band, code):
    """Jobs in the order that settles soonest, then by the smallest code change, from band and code.

    Returns them with each wait.
    """
    left, found = sorted(set(jobs), key=lambda job: (job.old, job.new, job.code_before, job.code_after)), []
    while left:
        job = min(left, key=lambda job: (wait(band, code, job), abs(job.code_before - code)))
        found.append((job, wait(band, code, job)))
        left.remove(job)
        band, code = job.new, job.code_after
    return found


def met_deck_stop(plan):
    return blocks.RING_SETTLE + sum(settle + WINDOW + job.settled + WINDOW for job, settle in plan) + SPARE


def planned(jobs):
    """The jobs in their running order from the first of them, each with its wait."""
    first = sorted(set(jobs), key=lambda job: (job.old, job.new, job.code_before, job.code_after))[0]
    return order(jobs, first.old, first.code_before)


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
    """Each job's hop in one ring transient at temperature, from the bias's operating point at the first job."""
    if not jobs:
        raise HopError("no hop to measure")
    plan = planned(jobs)
    first = plan[0][0]
    deck = folder / f"{name}.spice"
    deck.write_text(blocks.ring_deck(setting, temperature, first.old, first.code_before, extra=[".save v(clk_out)"]))
    with Session(deck, folder, f"{name}.log") as session:
        bench = blocks.Bench(session, float(setting["vdd"]), first.old, first.code_before)
        session.start(f"tran {blocks.MAX_STEP} {met_deck_stop(plan):.4e} 0 {blocks.MAX_STEP}", blocks.RING_SETTLE)
        return run_jobs(bench, plan, temperature)


def run_jobs(bench, plan, temperature):
    """The planned hops in the bench's running transient, each after its wait and a settled window."""
    session = bench.session
    times = []
    for job, settle in plan:
        bench.set(job.old, job.code_before)
        at = session.now() + settle + WINDOW
        session.run_to(at)
        bench.set(job.new, job.code_after)
        times.append(at)
        session.run_to(at + job.settled + WINDOW)
    edges = bench.edges()
    found = []
    for (job, _), at in zip(plan, times):
        lagged, _ = lag(edges, at, WINDOW, job.settled, job.settled + WINDOW)
        before = measure.fitted_frequency(edges, at - WINDOW, at, blocks.PATTERN)
        after = measure.fitted_frequency(edges, at + job.settled, at + job.settled + WINDOW, blocks.PATTERN)
        found.append(Met(job, float(temperature), lagged, before, after))
    return found
