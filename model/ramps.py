import math
import statistics
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace

import numpy as np

from . import blocks, hops, loop, loop_model, oscillator

LOW, HIGH = -40.0, 125.0
DIRECTIONS = (("up", LOW, HIGH), ("down", HIGH, LOW))
RATE = 5.0                    # C/ms
ROUNDS = 3                    # rounds of hop measurement, after which every hop of a ramp must be measured
WORKERS = 3
CALIBRATED = "calibrated"


class RampError(RuntimeError):
    pass


@dataclass(frozen=True)
class Start:
    ratio: int
    direction: str
    point: str                # CALIBRATED, or the end of the overlap that lock lies near
    lock: tuple = None        # (band, code) of a preset start after the cold start

    @property
    def span(self):
        return dict((name, (start, stop)) for name, start, stop in DIRECTIONS)[self.direction]

    def label(self):
        where = "the calibrated lock point" if self.lock is None else f"band {self.lock[0]}, code {self.lock[1]}"
        return f"ratio {self.ratio}, {self.direction}, from {where} ({self.point})"


# LOCK POINTS
def rows(ring, temperature):
    low = np.array([ring.frequency(band, 0, temperature) for band in range(oscillator.BANDS)])
    high = np.array([ring.frequency(band, oscillator.CODE_MAX, temperature) for band in range(oscillator.BANDS)])
    return low, high


def held_ends(ring, ratio, temperature, bands, register):
    """Lock points in the measured bands nearest each end of the codes that the tracker holds without a hop.

    The tracker hops when the integral word comes within the hop margin of a rail, the
    register value clamped by the lock band's step. Of the measured bands whose codes
    for the target lie between the two margins, the one with the lowest code and the
    one with the highest are taken. Returns {"low end": (band, code), "high end": (band, code)}.
    """
    target = ratio / loop.REF_PERIOD
    lock_band, _ = blocks.lock_point(*rows(ring, temperature), target)
    margin = loop_model.hop_margin(ring.band_step(lock_band, temperature), register)
    inside = {}
    for band in sorted(set(bands)):
        centre = ring.centre(band, target, temperature)
        if margin <= centre <= oscillator.CODE_MAX - margin:
            inside[band] = centre
    if not inside:
        raise RampError(f"no measured band holds {target / 1e6:.0f} MHz inside the hop margins at {temperature:g} C")
    low = min(inside, key=inside.get)
    high = max(inside, key=inside.get)
    return {"low end": (low, int(round(inside[low]))), "high end": (high, int(round(inside[high])))}


def starts(ring, measured, register):
    """Every ramp: each ratio and direction from the calibrated lock point and from both ends of the held codes.

    measured holds the bands measured outright at each temperature, and register is HOP_MARGIN.
    """
    found = []
    for ratio in loop_model.RATIOS:
        for direction, start, _ in DIRECTIONS:
            found.append(Start(ratio, direction, CALIBRATED))
            for point, lock in held_ends(ring, ratio, start, measured[start], register).items():
                found.append(Start(ratio, direction, point, lock))
    return found


# ROUNDS
# A word move is keyed by its unit and direction and a band hop by its bands.
# The lag and the share of a unit in 1/Hz hardly depend on the band, which the
# ring's frequency only scales, so each word move is measured once at each
# temperature, at the median band and codes of the ramps that make it.
# The closed loop logs a band hop with its bands and a word move with the set
# units before and after it, as "band hop", or "word hop" for a drift move and
# "word set" for one of the start. The word sits at an end during a band hop,
# all set for a hop to a slower band and all clear for a faster one.
WORD_KINDS = ("word hop", "word set")
DRIFT_KINDS = ("band hop", "word hop")


def kind(event):
    return hops.WORD if getattr(event, "kind", "band hop") in WORD_KINDS else hops.BAND


def drift(event):
    """True for a drift move, which the ramps measure as met; the start's word moves keep no lag."""
    return getattr(event, "kind", "band hop") in DRIFT_KINDS


def direction(event):
    return 1 if event.new > event.old else -1


def move_key(event, temperature):
    if kind(event) == hops.WORD:
        return float(temperature), hops.WORD, int(event.unit), direction(event)
    return float(temperature), hops.BAND, int(event.old), int(event.new)


def words(event):
    """Tracking word before and after a logged move, as counts of set units."""
    if kind(event) == hops.WORD:
        return event.old, event.new
    if not hasattr(event, "kind"):
        return blocks.WORD_MIDDLE, blocks.WORD_MIDDLE
    end = blocks.WORD_UNITS if direction(event) > 0 else 0
    return end, end


def moves(result):
    """Each logged move of a ramp with the band that it was made in.

    A word move's entry holds set units, not bands, so the band is followed from
    the ramp's lock band through the band hops after it.
    """
    band, found = result.band, []
    for event in result.events:
        if kind(event) == hops.BAND:
            found.append((event, event.old))
            if event.in_ramp:
                band = event.new
        else:
            found.append((event, band))
    return found


def median_job(moved):
    """The job of a move from its (event, band) pairs: the median band and codes."""
    low = lambda values: int(statistics.median_low(values))
    event = moved[0][0]
    word_before, word_after = words(event)
    if kind(event) == hops.WORD:
        old = new = low([band for _, band in moved])
    else:
        old, new = event.old, event.new
    return hops.Job(old, new, low([event.code_before for event, _ in moved]),
                    low([event.code_after for event, _ in moved]), word_before, word_after)


def needed(results, temperatures, measured):
    """Jobs by move key for the moves that the ramps made without measured figures.

    A move takes the temperatures that hop_weights gives, and each job's band,
    codes and words are the medians of its moves.
    """
    found = {}
    for result in results.values():
        for event, band in moves(result):
            if event.measured or not drift(event):
                continue
            i, j, _ = loop_model.hop_weights(temperatures, event.temperature)
            for index in {int(i), int(j)}:
                key = move_key(event, temperatures[index])
                if key not in measured:
                    found.setdefault(key, []).append((event, band))
    return {key: median_job(moved) for key, moved in found.items()}


def unit_share(ring, met):
    """Share of the period, 1/Hz, of the unit that a measured word move sets or clears.

    The code's own part of the change is taken from the band table, so what is
    left is the unit's.
    """
    job = met.job
    if job.kind != hops.WORD:
        raise RampError(f"{job.label()} is not a word move")
    if not (np.isfinite(met.before) and np.isfinite(met.after) and met.before > 0 and met.after > 0):
        raise RampError(f"{job.label()} at {met.temperature:g} C has no positive frequencies")
    code = 1 / ring.frequency(job.old, job.code_after, met.temperature) - 1 / ring.frequency(job.old, job.code_before,
                                                                                          met.temperature)
    share = job.direction * (1 / met.after - 1 / met.before - code)
    if not share > 0:
        raise RampError(f"{job.label()} at {met.temperature:g} C gives a share of {share * 1e15:.2f} fs")
    return share


def unit_lags(measured, temperatures):
    """Measured lag of each word move by [temperature, unit, direction], direction 0 setting and 1 clearing, NaN elsewhere."""
    table = np.full((len(temperatures), blocks.WORD_UNITS, 2), np.nan)
    for (temperature, what, unit, sign), met in measured.items():
        if what == hops.WORD:
            table[list(temperatures).index(temperature), unit, 0 if sign > 0 else 1] = met.lag
    return table


def ramp_units(units, temperatures, events, shares):
    """A ramp's unit table: the walk's, with the measured share of each word move that the ramp made.

    units is the walk's table by [temperature, unit], shares the measured ones by move key.
    """
    table = np.array(units, dtype=float)
    for event in events:
        if kind(event) != hops.WORD or not drift(event):
            continue
        i, j, _ = loop_model.hop_weights(np.asarray(temperatures, dtype=float), event.temperature)
        for index in {int(i), int(j)}:
            share = shares.get(move_key(event, temperatures[index]))
            if share is not None:
                table[index, event.unit] = share
    return table


@dataclass
class Measured:
    """What the rounds have measured: every Met by move key, the band hops' table, and the word moves' lags and shares."""

    hops: loop_model.HopTable
    lags: np.ndarray              # [temperature, unit, direction], s
    shares: dict = field(default_factory=dict)      # move key: 1/Hz
    met: dict = field(default_factory=dict)         # move key: hops.Met

    @classmethod
    def empty(cls, temperatures):
        return cls(loop_model.HopTable.empty(temperatures), unit_lags({}, temperatures))

    def enter(self, ring, key, met):
        temperature = key[0]
        if met.job.kind == hops.BAND:
            gain = ring.code_gain(met.job.new, temperature)
            self.hops.enter(temperature, met.job.old, met.job.new, met.step(gain), met.lag)
        else:
            self.shares[key] = unit_share(ring, met)
        self.met[key] = met
        self.lags = unit_lags(self.met, self.hops.temperatures)


def ramp_ring(ring, measured, events=()):
    """The oscillator of one ramp: the measured lags, and the measured shares of the word moves in events."""
    if not measured.shares:
        return ring
    return replace(ring, unit=ramp_units(ring.unit, ring.temperatures, events, measured.shares), unit_lags=measured.lags)


def run_ramp(ring, parameters, start, measured, seed):
    begin, stop = start.span
    return loop_model.ramp(ring, replace(parameters, ratio=start.ratio), begin, stop, RATE, seed,
                           lock_point=start.lock, hops=measured.hops)


def run_rounds(ring, parameters, ramps, measure, seed=1, say=print):
    """Ramps with the moves that they make measured as met.

    The first round runs every ramp on the band and unit tables alone, its moves
    without a lag. measure(jobs), with jobs by move key, returns the Met of each,
    and every ramp that made a move without measured figures runs again with
    them, up to ROUNDS rounds of measurement. Returns the last result of each
    ramp, the oscillator that it ran on, and the Measured.
    """
    measured = Measured.empty(ring.temperatures)
    results, rings, pending = {}, {start: ring for start in ramps}, list(ramps)
    with ThreadPoolExecutor(WORKERS) as pool:
        for round_ in range(ROUNDS + 1):
            used = time.process_time()
            before = {start: hop_list(results[start]) for start in pending if start in results}
            rings.update({start: ramp_ring(ring, measured, results[start].events) for start in pending if start in results})
            run = lambda start: run_ramp(rings[start], parameters, start, measured, seed)
            results.update(zip(pending, pool.map(run, pending)))
            jobs = needed(results, measured.hops.temperatures, measured.met)
            changed = sum(hop_list(results[start]) != moves_before for start, moves_before in before.items())
            say(f"ramp round {round_ + 1}: {len(pending)} ramps in {time.process_time() - used:.0f} s CPU"
                + (f", {changed} of them with a changed list of moves" if before else "")
                + f", {len(jobs)} moves still to measure")
            if not jobs or round_ == ROUNDS:
                break
            for key, met in measure(jobs).items():
                measured.enter(ring, key, met)
            pending = [start for start, result in results.items()
                       if any(drift(event) and not event.measured for event in result.events)]
    return results, rings, measured


def hop_list(result):
    return [move_key(event, 0.0)[1:] for event in result.events]


# FIGURES OF EACH MOVE
@dataclass(frozen=True)
class HopFigures:
    event: loop_model.HopEvent
    band: int                 # band that the move was made in
    temperatures: tuple       # measured temperatures taken
    step: float               # codes, measured, at the move's temperature
    error: float              # predicted less measured step, codes
    disturbance: float        # s, measured lag of band or word and code changed on one edge
    skew: float               # s, the part of it that the code's settling would give if the move acted at once


def hop_figures(event, band, ring, target, code_delays):
    """Figures of one measured move in band, on the ramp's ring at target; code_delays is the code's (rise, fall) delay.

    A band acts at once and the code after its delay, so for that delay the ring runs
    at the new band and the old code, a step away from the target. The skew is that
    step's phase, which the measured lag already holds. A unit's line is delayed in
    the ring cell to match the code, so for a word move the skew is an upper bound.
    A word move's step is the one that the ramp's unit table gives, the measured
    share of that move.
    """
    if not event.measured:
        raise RampError(f"the {describe_move(event, band)} at {event.temperature:.1f} C was not measured")
    temperatures = np.asarray(ring.temperatures, dtype=float)
    i, j, _ = loop_model.hop_weights(temperatures, event.temperature)
    taken = tuple(sorted({float(temperatures[i]), float(temperatures[j])}))
    sign = direction(event)
    delay = code_delays[0] if sign > 0 else code_delays[1]
    if kind(event) == hops.WORD:
        step = abs(ring.unit_step(band, event.unit, target, event.temperature))
        new = band
    else:
        step, new = event.step, event.new
    gain = ring.code_gain(new, event.temperature)
    frequency = ring.frequency(band, event.code_before, event.temperature)
    skew = sign * delay * gain * step / frequency
    return HopFigures(event, band, taken, step, event.predicted - step, event.lag, skew)


def describe_move(event, band):
    if kind(event) == hops.WORD:
        return f"word move {'setting' if direction(event) > 0 else 'clearing'} unit {event.unit} in band {band}"
    return f"band hop {event.old} to {event.new}"


def describe(figures):
    event = figures.event
    where = (f"{figures.temperatures[0]:g} C" if len(figures.temperatures) == 1
             else f"{figures.temperatures[0]:g} and {figures.temperatures[1]:g} C interpolated")
    return (f"{describe_move(event, figures.band)} at {event.temperature:.1f} C (measured at {where}), codes "
            f"{event.code_before} to {event.code_after}: disturbance {figures.disturbance * 1e12:.1f} ps "
            f"(skew {figures.skew * 1e12:.1f} ps of it, estimated, and the rest "
            f"{(figures.disturbance - figures.skew) * 1e12:.1f} ps), step predicted {event.predicted:.2f}, "
            f"measured {figures.step:.2f}, re-centring error {figures.error:+.2f} codes")


def describe_met(key, met, ring):
    job = met.job
    step = met.step(ring.code_gain(job.new, met.temperature))
    return (f"measured {job.label()} at {key[0]:g} C, words {job.word_before} to {job.word_after}, codes "
            f"{job.code_before} to {job.code_after}: lag {met.lag * 1e12:.1f} ps, {met.before / 1e6:.3f} to "
            f"{met.after / 1e6:.3f} MHz, step {step:.2f} codes, settled window {job.settled * 1e9:.0f} to "
            f"{(job.settled + hops.WINDOW) * 1e9:.0f} ns after the move")


# ROWS
def worst(results):
    """Row figures of each direction, the worst over the ratios of the ramps from the calibrated lock point."""
    found = {}
    for direction, *_ in DIRECTIONS:
        chosen = {start: result for start, result in results.items()
                  if start.direction == direction and start.point == CALIBRATED}
        if not chosen:
            raise RampError(f"no ramp {direction} from the calibrated lock point")
        if any(result.lock_cycle is None or not math.isfinite(result.peak_ps) for result in chosen.values()):
            continue
        if any(drift(event) and not event.measured for result in chosen.values() for event in result.events):
            continue
        found[f"ramp_{direction}_slips"] = max(result.slips for result in chosen.values())
        found[f"ramp_{direction}_peak_ps"] = max(result.peak_ps for result in chosen.values())
        found[f"ramp_{direction}_hops"] = sum(result.hops for result in chosen.values())
        found[f"ramp_{direction}_unlocked_cycles"] = max(result.unlocked_cycles for result in chosen.values())
    return found
