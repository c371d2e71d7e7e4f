import math
from dataclasses import dataclass

import numpy as np

BANDS = 64
CODE_MAX = 255
BANK_BITS = 6
UNITS = 16
TRACK_MIDDLE = (1 << UNITS // 2) - 1     # tracking word with units 0 to 7 set


class OscillatorError(ValueError):
    pass


@dataclass(frozen=True)
class Oscillator:
    """Frequency of the ring over band, fine code and temperature at one process corner and supply.

    low and high hold the frequency at code 0 and code 255 of every band, one row a
    temperature, with the tracking word at its middle. Between the two codes the DAC is
    taken as linear, and between the tabulated temperatures the frequency is
    interpolated linearly. unit and unit_lags describe the tracking bank. Without unit,
    only the middle word can be run.
    """

    temperatures: tuple         # deg C, ascending
    low: np.ndarray             # Hz, [temperature, band] at code 0
    high: np.ndarray            # Hz, [temperature, band] at code 255
    unit: np.ndarray = None
    """Period that each tracking unit adds when set, 1/Hz, [temperature, unit].

    With word w the ring runs at f_mid / (1 + f_mid * (sum of unit over the units set in w
    less the sum over units 0 to 7)), where f_mid is the band tables' frequency.
    """
    unit_lags: np.ndarray = None
    """Phase lag of the ring when one unit switches, s, [temperature, unit, direction].

    Direction 0 sets the unit and 1 releases it. NaN where not measured, which the
    closed loop applies as no lag and logs as not measured.
    """

    def __post_init__(self):
        temperatures = tuple(float(t) for t in self.temperatures)
        low = np.asarray(self.low, dtype=float)
        high = np.asarray(self.high, dtype=float)
        if not temperatures or any(not math.isfinite(t) for t in temperatures):
            raise OscillatorError("the oscillator needs at least one finite temperature")
        if any(b <= a for a, b in zip(temperatures, temperatures[1:])):
            raise OscillatorError(f"temperatures {temperatures} are not ascending")
        shape = (len(temperatures), BANDS)
        if low.shape != shape or high.shape != shape:
            raise OscillatorError(f"band tables must be {shape}, got {low.shape} and {high.shape}")
        if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high)) and np.all(low > 0)):
            raise OscillatorError("band tables must hold positive, finite frequencies")
        if np.any(high <= low):
            raise OscillatorError("every band must run faster at code 255 than at code 0")
        object.__setattr__(self, "temperatures", temperatures)
        object.__setattr__(self, "low", low)
        object.__setattr__(self, "high", high)
        if self.unit is not None:
            unit = np.asarray(self.unit, dtype=float)
            if unit.shape != (len(temperatures), UNITS) or not np.all(np.isfinite(unit)):
                raise OscillatorError(f"the unit table must be finite and {(len(temperatures), UNITS)}, "
                                      f"got {unit.shape}")
            object.__setattr__(self, "unit", unit)
        if self.unit_lags is not None:
            lags = np.asarray(self.unit_lags, dtype=float)
            if lags.shape != (len(temperatures), UNITS, 2):
                raise OscillatorError(f"the unit lags must be {(len(temperatures), UNITS, 2)}, got {lags.shape}")
            if np.any(np.abs(lags[np.isfinite(lags)]) >= 5e-9) or np.any(np.isinf(lags)):
                raise OscillatorError("unit lags must be NaN or within half a reference period")
            object.__setattr__(self, "unit_lags", lags)

    def _row(self, table, temperature):
        t = np.asarray(self.temperatures)
        if len(t) == 1:
            return table[0]
        index = int(np.clip(np.searchsorted(t, temperature) - 1, 0, len(t) - 2))
        share = (temperature - t[index]) / (t[index + 1] - t[index])
        return table[index] + share * (table[index + 1] - table[index])

    def period_shift(self, track, temperature=27.0):
        """Period that the tracking word track (bit k for unit k) adds to the middle word's, s."""
        if not 0 <= track < 1 << UNITS:
            raise OscillatorError(f"tracking word {track} is not {UNITS} bits")
        if track == TRACK_MIDDLE:
            return 0.0
        if self.unit is None:
            raise OscillatorError(f"tracking word {track:#06x} needs a unit table")
        row = self._row(self.unit, temperature)
        bits = (track >> np.arange(UNITS)) & 1
        return float(row @ bits - row[:UNITS // 2].sum())

    def frequency(self, band, code, temperature=27.0, track=TRACK_MIDDLE):
        if not 0 <= band < BANDS:
            raise OscillatorError(f"band {band} is outside 0 .. {BANDS - 1}")
        low = self._row(self.low, temperature)[band]
        high = self._row(self.high, temperature)[band]
        middle = low + (high - low) * code / CODE_MAX
        return middle / (1 + middle * self.period_shift(track, temperature))

    def code_gain(self, band, temperature=27.0):
        """Hz a code."""
        return (self.frequency(band, CODE_MAX, temperature) - self.frequency(band, 0, temperature)) / CODE_MAX

    def centre(self, band, target, temperature=27.0, track=TRACK_MIDDLE):
        """Fine code, not rounded, at which the band runs at target with the tracking word track."""
        middle = target / (1 - target * self.period_shift(track, temperature))
        low = self.frequency(band, 0, temperature)
        return (middle - low) / self.code_gain(band, temperature)

    def unit_step(self, band, units, target, temperature=27.0):
        """Move of the centre code when unit number units is set on top of units 0 to units - 1."""
        if not 0 <= units < UNITS:
            raise OscillatorError(f"unit {units} is outside 0 .. {UNITS - 1}")
        return (self.centre(band, target, temperature, (2 << units) - 1)
                - self.centre(band, target, temperature, (1 << units) - 1))

    def band_step(self, band, temperature=27.0):
        """Move of the centre code from band to band + 1 at the band's mid-code frequency."""
        target = self.frequency(band, CODE_MAX / 2, temperature)
        return self.centre(band + 1, target, temperature) - self.centre(band, target, temperature)

    @classmethod
    def from_bank(cls, base, weights, fine_range, temperatures=(27.0,), drift=0.0, unit_shares=None):
        """A ring whose frequency goes as 1 / (1 + sum of switched capacitor shares).

        base is the band-0 frequency at code 0 and 27 C, weights the capacitor share of each
        band bit, fine_range the rise from code 0 to 255 as a share of the code-0 frequency,
        drift the fractional change of frequency a degree. unit_shares, one share or one for
        each of the 16 tracking units, gives a unit table of share / f0, where f0 is the
        band-0 frequency at code 0 and the row's temperature; without it there is none.
        """
        weights = np.asarray(weights, dtype=float)
        if weights.shape != (BANK_BITS,) or np.any(weights <= 0):
            raise OscillatorError(f"the bank needs {BANK_BITS} positive weights")
        bits = (np.arange(BANDS)[:, None] >> np.arange(BANK_BITS)) & 1
        load = 1 + bits @ weights
        rows = [base * (1 + drift * (t - 27.0)) / load for t in temperatures]
        low = np.array(rows)
        unit = None
        if unit_shares is not None:
            shares = np.broadcast_to(np.asarray(unit_shares, dtype=float), (UNITS,))
            if np.any(shares <= 0) or not np.all(np.isfinite(shares)):
                raise OscillatorError("unit shares must be positive and finite")
            unit = np.array([shares / (base * (1 + drift * (t - 27.0))) for t in temperatures])
        return cls(tuple(temperatures), low, low * (1 + fine_range), unit)
