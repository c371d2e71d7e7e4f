import math
import statistics
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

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
def needed(results, temperatures, measured):
    """Jobs by (temperature, old band, new band) for the hops that the ramps made without measured figures.

    A hop takes the temperatures that hop_weights gives, and each job's codes are the
    median codes of its hops.
    """
    codes = {}
    for result in results.values():
        for event in result.events:
            if event.measured:
                continue
            i, j, _ = loop_model.hop_weights(temperatures, event.temperature)
            for index in {int(i), int(j)}:
                key = (float(temperatures[index]), event.old, event.new)
                if key not in measured:
                    codes.setdefault(key, []).append((event.code_before, event.code_after))
    return {key: hops.Job(key[1], key[2], int(statistics.median_low([pair[0] for pair in pairs])),
                          int(statistics.median_low([pair[1] for pair in pairs])))
            for key, pairs in codes.items()}


def run_ramp(ring, parameters, start, table, seed):
    begin, stop = start.span
    return loop_model.ramp(ring, replace(parameters, ratio=start.ratio), begin, stop, RATE, seed,
                           lock_point=start.lock, hops=table)


def run_rounds(ring, parameters, ramps, measure, seed=1, say=print):
    """Ramps with the hops that they make measured as met.

    The first round runs every ramp on the band tables alone, its hops without a lag.
    measure(jobs), with jobs by (temperature, old band, new band), returns the
    Met of each, and every ramp that made a hop without measured figures runs again
    with them, up to ROUNDS rounds of measurement. Returns the last result of each
    ramp, the measured hops by key, and the HopTable.
    """
    table = loop_model.HopTable.empty(ring.temperatures)
    measured, results, pending = {}, {}, list(ramps)
    with ThreadPoolExecutor(WORKERS) as pool:
        for round_ in range(ROUNDS + 1):
            used = time.process_time()
            before = {start: hop_list(results[start]) for start in pending if start in results}
            results.update(zip(pending, pool.map(lambda start: run_ramp(ring, parameters, start, table, seed), pending)))
            jobs = needed(results, table.temperatures, measured)
            changed = sum(hop_list(results[start]) != hops_before for start, hops_before in before.items())
            say(f"ramp round {round_ + 1}: {len(pending)} ramps in {time.process_time() - used:.0f} s CPU"
                + (f", {changed} of them with a changed list of hops" if before else "")
                + f", {len(jobs)} hops still to measure")
            if not jobs or round_ == ROUNDS:
                break
            for key, met in measure(jobs).items():
                gain = ring.code_gain(met.job.new, met.temperature)
                table.enter(met.temperature, met.job.old, met.job.new, met.step(gain), met.lag)
                measured[key] = met
            pending = [start for start, result in results.items() if any(not event.measured for event in result.events)]
    return results, measured, table


def hop_list(result):
    return [(event.old, event.new) for event in result.events]


# FIGURES OF EACH HOP
@dataclass(frozen=True)
class HopFigures:
    event: loop_model.HopEvent
    temperatures: tuple       # measured temperatures taken
    step: float               # codes, measured, at the hop's temperature
    error: float              # predicted less measured step, codes
    disturbance: float        # s, measured lag of band and code changed on one edge
    skew: float               # s, the part of it that the code's settling gives, estimated


def hop_figures(event, ring, table, code_delays):
    """Figures of one measured hop; code_delays is the code's (rise, fall) equivalent delay.

    The band acts at once and the code after its delay, so for that delay the ring runs
    at the new band and the old code, a band step away from the target. The skew is that
    step's phase, which the measured lag already holds.
    """
    if not event.measured:
        raise RampError(f"the hop from band {event.old} to {event.new} at {event.temperature:.1f} C was not measured")
    i, j, _ = loop_model.hop_weights(table.temperatures, event.temperature)
    taken = tuple(sorted({float(table.temperatures[i]), float(table.temperatures[j])}))
    direction = 1 if event.new > event.old else -1
    delay = code_delays[0] if direction > 0 else code_delays[1]
    gain = ring.code_gain(event.new, event.temperature)
    frequency = ring.frequency(event.old, event.code_before, event.temperature)
    skew = direction * delay * gain * event.step / frequency
    return HopFigures(event, taken, event.step, event.predicted - event.step, event.lag, skew)


def describe(figures):
    event = figures.event
    where = (f"{figures.temperatures[0]:g} C" if len(figures.temperatures) == 1
             else f"{figures.temperatures[0]:g} and {figures.temperatures[1]:g} C interpolated")
    return (f"hop {event.old} to {event.new} at {event.temperature:.1f} C (measured at {where}), codes "
            f"{event.code_before} to {event.code_after}: disturbance {figures.disturbance * 1e12:.1f} ps "
            f"(skew {figures.skew * 1e12:.1f} ps of it, estimated, and the rest "
            f"{(figures.disturbance - figures.skew) * 1e12:.1f} ps), step predicted {event.predicted:.2f}, "
            f"measured {figures.step:.2f}, re-centring error {figures.error:+.2f} codes")


def describe_met(key, met, step):
    temperature, old, new = key
    job = met.job
    return (f"measured hop {old} to {new} at {temperature:g} C, codes {job.code_before} to {job.code_after}: "
            f"lag {met.lag * 1e12:.1f} ps, {met.before / 1e6:.3f} to {met.after / 1e6:.3f} MHz, "
            f"band step {step:.2f} codes, settled window {job.settled * 1e9:.0f} to "
            f"{(job.settled + hops.WINDOW) * 1e9:.0f} ns after the hop")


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
        if any(not event.measured for result in chosen.values() for event in result.events):
            continue
        found[f"ramp_{direction}_slips"] = max(result.slips for result in chosen.values())
        found[f"ramp_{direction}_peak_ps"] = max(result.peak_ps for result in chosen.values())
        found[f"ramp_{direction}_hops"] = sum(result.hops for result in chosen.values())
        found[f"ramp_{direction}_unlocked_cycles"] = max(result.unlocked_cycles for result in chosen.values())
    return found
