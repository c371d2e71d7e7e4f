import math
import random
from collections import deque

import numpy as np

from ..oscillator import TRACK_MIDDLE, UNITS, Oscillator

REF_PERIOD = 10000          # ps
PICOSECOND = 1e-12
HISTORY = 8                 # divided edges kept for the detector


class AnalogError(ValueError):
    pass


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
    loaded on a reference edge reaches the ring after settling, as a pure delay. The
    detector samples the divided clock's level at the reference edge moved by its offset,
    so lead = 1 when the divided edge comes first. Jitter moves each divided edge alone and
    does not accumulate.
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
        self.frequency = 0.0        # Hz from self.since on
        self.since = 0.0            # ps
        self.phase = 0.0            # output cycles since the last divided edge, at self.since
        self.modulus = 10           # of the divided period in progress
        self.next_modulus = 10
        self.horizon = 0            # divided edges are known up to here
        self.rises = deque(maxlen=HISTORY)
        self.falls = deque(maxlen=HISTORY)
        self.forced = None          # a lead held by the case in place of the detector
        self.scale = 1.0            # frequency step of the ring set by a case

    def cycle(self, edge, band, code, ratio, bias_en, track=TRACK_MIDDLE):
        """Take the controller's outputs loaded on the reference edge at time edge (ps).

        Returns the divided-clock transitions (time, level) up to the next edge plus the
        settling, which is as far as the frequency is known.
        """
        start = edge + self.settling
        horizon = edge + REF_PERIOD + self.settling
        self.next_modulus = divider_modulus(ratio)
        if self.running and self.frequency > 0:
            # The divider cells take their program late in each divided period, so a
            # period that ends within half a reference period keeps its modulus.
            if self.since + (self.modulus - self.phase) / (self.frequency * PICOSECOND) > edge + REF_PERIOD / 2:
                self.modulus = self.next_modulus
        else:
            self.modulus = self.next_modulus
        temperature = self.temperature(edge * PICOSECOND)
        frequency = self.oscillator.frequency(band, code, temperature, track) if bias_en else 0.0
        frequency *= self.scale
        transitions = []

        if bias_en and not self.running:
            # First divided edge at the next reference edge less the start error
            self.running = True
            self.since = start
            first = edge + REF_PERIOD - self.start_error
            self.phase = (self.modulus - frequency * (first - start) * PICOSECOND) % self.modulus
        elif self.running:
            self.advance(start, transitions)
            if not bias_en:
                self.running = False
                self.phase = 0.0
        self.frequency = frequency
        self.since = start
        if self.running:
            self.advance(horizon, transitions)
        self.horizon = horizon
        return transitions

    def advance(self, until, transitions):
        """Run the ring at self.frequency from self.since to until, collecting divided edges."""
        while self.frequency > 0:
            remaining = (self.modulus - self.phase) / (self.frequency * PICOSECOND)
            if self.since + remaining > until:
                break
            self.since += remaining
            self.phase = 0.0
            self.modulus = self.next_modulus
            rise = round(self.since + (self.random.gauss(0.0, self.jitter) if self.jitter else 0.0))
            if self.rises and rise <= self.rises[-1]:
                raise AnalogError(f"divided edges out of order at {rise} ps")
            fall = rise + round(self.modulus / (2 * self.frequency * PICOSECOND))
            self.rises.append(rise)
            self.falls.append(fall)
            transitions.append((rise, 1))
            transitions.append((fall, 0))
        self.phase += self.frequency * (until - self.since) * PICOSECOND
        self.since = until

    def swallow(self, periods):
        """Delay every divided edge not yet known by whole output periods, as a divider that drops them."""
        if not self.running or periods < 1:
            raise AnalogError("only a running divider can drop one or more output periods")
        self.phase -= periods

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
        for rise, fall in zip(reversed(self.rises), reversed(self.falls)):
            if rise <= sample:
                return sample < fall
        return False

    def error(self, edge):
        """Reference edge minus the nearest divided edge, s, positive when the divided edge is early."""
        if not self.rises:
            return math.nan
        nearest = min(self.rises, key=lambda rise: abs(edge - rise))
        return (edge - nearest) * PICOSECOND
