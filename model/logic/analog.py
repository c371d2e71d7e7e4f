import math
import random
from collections import deque
from typing import NamedTuple

import numpy as np

from ..oscillator import TRACK_MIDDLE, UNITS, Oscillator

REF_PERIOD = 10000          # ps
PICOSECOND = 1e-12
HISTORY = 8                 # divided edges kept for the detector
SEGMENTS = 4                # reference cycles of ring frequency kept for a divider program read late


class AnalogError(ValueError):
    pass


class Period(NamedTuple):
    rise: int               # ps, as driven, with jitter
    start: float            # ps, without jitter
    modulus: int
    fall: int               # ps


def divider_modulus(ratio):
    """N = 8 + p0 + 2 p1 + 4 p2 for ratio[2:0] = p2 p1 p0."""
    if not 0 <= ratio <= 7:
        raise AnalogError(f"ratio {ratio} is not a 3-bit program")
    return 8 + ratio


def tuned(oscillator, band, code, target, temperature=27.0, track=TRACK_MIDDLE):
    """The same table scaled so that band and code run exactly at target with the tracking word track."""
    scale = target / oscillator.frequency(band, code, temperature, track)
    unit = None if oscillator.unit is None else oscillator.unit / scale
    return Oscillator(oscillator.temperatures, oscillator.low * scale, oscillator.high * scale, unit,
                      oscillator.unit_lags)


def unit_table(target, fine_range, codes, temperatures=(27.0,)):
    """Unit periods (1/Hz) that each move the centre by about codes (one or 16 values) near target."""
    codes = np.broadcast_to(np.asarray(codes, dtype=float), (UNITS,))
    share = codes * fine_range / 255
    return np.array([share / target for _ in temperatures])


def geometric_bank(target, band, fine_range, overlap, temperatures=(27.0,), drift=0.0, unit_codes=None):
    """Bands whose mid-code step is (1 - overlap) of the fine range everywhere, with band at mid-code on target.

    unit_codes, one value or 16, sizes the tracking units in codes near target; without it there
    is no unit table.
    """
    if not 0 < overlap < 1:
        raise AnalogError(f"overlap {overlap} is outside (0, 1)")
    step = (1 - overlap) * 255
    middle = 1 + fine_range * 127.5 / 255
    ratio = middle / (1 + fine_range * (127.5 + step) / 255)
    rows = []
    for temperature in temperatures:
        scale = 1 + drift * (temperature - 27.0)
        rows.append([target / middle * ratio ** (b - band) * scale for b in range(64)])
    low = [[value for value in row] for row in rows]
    high = [[value * (1 + fine_range) for value in row] for row in rows]
    unit = None if unit_codes is None else unit_table(target, fine_range, unit_codes, temperatures)
    return Oscillator(tuple(temperatures), low, high, unit)


class Analog:
    """Ring, DAC, divider and detector around the controller, one reference cycle at a time.

    Times are integer picoseconds from the first reference edge of the run. The code
    loaded on a reference edge reaches the ring after settling, as a pure delay. Each
    divided period takes its modulus from ratio as the logic drives it just after the
    period's rising edge, which the testbench hands back through program(). Until then
    a period is assumed to take the last modulus read. The detector samples the divided
    clock's level at the reference edge moved by its offset, so lead = 1 when the
    divided edge comes first. Jitter moves each divided edge alone and does not
    accumulate.
    """

    def __init__(self, oscillator, settling=0.3e-9, offset=0.0, jitter=0.0, seed=1, temperature=None,
                 start_error=0.0):
        self.oscillator = oscillator
        self.settling = round(settling / PICOSECOND)
        self.offset = offset / PICOSECOND
        self.jitter = jitter / PICOSECOND
        self.start_error = start_error / PICOSECOND
        if self.settling < 1 or self.settling >= REF_PERIOD // 2:
            raise AnalogError(f"settling of {settling} s must be between 1 ps and half a reference period")
        if abs(self.offset) + 6 * self.jitter >= REF_PERIOD / 2 - self.settling or self.jitter < 0:
            raise AnalogError("offset and jitter reach beyond the divided edges known at the falling edge")
        if abs(self.start_error) >= REF_PERIOD / 2 - self.settling:
            raise AnalogError(f"start error of {start_error} s is out of range")
        self.temperature = temperature if temperature is not None else (lambda seconds: 27.0)
        self.random = random.Random(seed)
        self.running = False
        self.since = 0.0            # ps, divided edges are known up to here
        self.phase = 0.0            # output cycles since the last divided edge, at self.since
        self.modulus = 10           # of the divided period in progress at self.since
        self.program = 10           # assumed for the periods whose program is not read yet
        self.horizon = 0
        self.segments = deque(maxlen=SEGMENTS)     # (ps from, Hz) of the ring
        self.swallows = deque(maxlen=SEGMENTS)     # (ps at, output periods dropped)
        self.periods = deque(maxlen=HISTORY)
        self.forced = None          # a lead held by the case in place of the detector
        self.scale = 1.0            # frequency step of the ring set by a case

    def cycle(self, edge, band, code, ratio, bias_en, track=TRACK_MIDDLE):
        """Take the controller's outputs loaded on the reference edge at time edge (ps).

        ratio sets the modulus of the first divided period when the ring starts. Returns
        the divided-clock transitions (time, level) up to the next edge plus the settling,
        which is as far as the frequency is known.
        """
        start = edge + self.settling
        horizon = edge + REF_PERIOD + self.settling
        modulus = divider_modulus(ratio)
        temperature = self.temperature(edge * PICOSECOND)
        frequency = self.oscillator.frequency(band, code, temperature, track) if bias_en else 0.0
        frequency *= self.scale
        transitions = []

        if bias_en and not self.running:
            # First divided edge at the next reference edge less the start error
            self.running = True
            self.modulus = self.program = modulus
            first = edge + REF_PERIOD - self.start_error
            self.phase = (self.modulus - frequency * (first - start) * PICOSECOND) % self.modulus
        elif self.running:
            self.walk(start, transitions)
            if not bias_en:
                self.running = False
                self.phase = 0.0
        self.segments.append((start, frequency))
        self.since = start
        self.horizon = horizon
        if self.running:
            self.walk(horizon, transitions)
        else:
            self.since = horizon
        return transitions

    def frequency_at(self, time):
        for since, frequency in reversed(self.segments):
            if since <= time:
                return frequency
        raise AnalogError(f"the ring's frequency at {time:.0f} ps is no longer known")

    def walk(self, until, transitions):
        """Run the divider from self.since to until over the frequency steps and dropped periods."""
        while self.since < until:
            frequency = self.frequency_at(self.since)
            times = [since for since, _ in self.segments] + [at for at, _ in self.swallows]
            boundary = min([time for time in times if self.since < time < until] + [until])
            self.advance(frequency, boundary, transitions)
            self.phase -= sum(periods for at, periods in self.swallows if at == boundary)

    def advance(self, frequency, until, transitions):
        """Run the ring at frequency from self.since to until, collecting divided edges."""
        while frequency > 0:
            remaining = (self.modulus - self.phase) / (frequency * PICOSECOND)
            if self.since + remaining > until:
                break
            self.since += remaining
            self.phase = 0.0
            self.modulus = self.program
            rise = round(self.since + (self.random.gauss(0.0, self.jitter) if self.jitter else 0.0))
            if self.periods and rise <= self.periods[-1].rise:
                raise AnalogError(f"divided edges out of order at {rise} ps")
            fall = rise + round(self.modulus / (2 * frequency * PICOSECOND))
            self.periods.append(Period(rise, self.since, self.modulus, fall))
            transitions.append((rise, 1))
            transitions.append((fall, 0))
        self.phase += frequency * (until - self.since) * PICOSECOND
        self.since = until

    def program_read(self, rise, ratio):
        """Give the period that starts at the divided edge rise (ps) the modulus of ratio.

        Returns None when the period already had it, else every transition after rise
        that is known, made again with it.
        """
        modulus = divider_modulus(ratio)
        self.program = modulus
        index = next((k for k in range(len(self.periods) - 1, -1, -1) if self.periods[k].rise == rise), None)
        if index is None:
            raise AnalogError(f"no divided edge at {rise} ps to take a program")
        period = self.periods[index]
        if period.modulus == modulus:
            return None

        earlier = list(self.periods)[:index]
        frequency = self.frequency_at(period.start)
        period = period._replace(modulus=modulus, fall=rise + round(modulus / (2 * frequency * PICOSECOND)))
        self.periods = deque(earlier + [period], maxlen=HISTORY)
        transitions = [(before.fall, 0) for before in earlier if before.fall > rise] + [(period.fall, 0)]
        self.since, self.phase, self.modulus = period.start, 0.0, modulus
        self.walk(self.horizon, transitions)
        if not self.running:
            self.phase = 0.0
        return transitions

    def swallow(self, periods):
        """Delay every divided edge not yet known by whole output periods, as a divider that drops them."""
        if not self.running or periods < 1:
            raise AnalogError("only a running divider can drop one or more output periods")
        self.phase -= periods
        self.swallows.append((self.since, periods))

    def move_offset(self, offset):
        """Change the detector offset, s, as a swept case does."""
        offset = offset / PICOSECOND
        if abs(offset) + 6 * self.jitter >= REF_PERIOD / 2 - self.settling:
            raise AnalogError(f"offset of {offset:.0f} ps is out of range")
        self.offset = offset

    def decide(self, edge):
        """Detector decision of the reference edge at time edge (ps), once the edges about it are known."""
        if self.forced is not None:
            return bool(self.forced)
        sample = edge + self.offset
        if sample >= self.horizon:
            raise AnalogError(f"decision at {sample:.0f} ps is beyond the known divided edges ({self.horizon} ps)")
        for period in reversed(self.periods):
            if period.rise <= sample:
                return sample < period.fall
        return False

    def error(self, edge):
        """Reference edge minus the nearest divided edge, s, positive when the divided edge is early."""
        if not self.periods:
            return math.nan
        nearest = min((period.rise for period in self.periods), key=lambda rise: abs(edge - rise))
        return (edge - nearest) * PICOSECOND
