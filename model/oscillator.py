import math
from dataclasses import dataclass

import numpy as np

BANDS = 64
CODE_MAX = 255
BANK_BITS = 6


class OscillatorError(ValueError):
    pass


@dataclass(frozen=True)
class Oscillator:
    """Frequency of the ring over band, fine code and temperature at one process corner and supply.

    low and high hold the frequency at code 0 and code 255 of every band, one row a
    temperature. Between the two codes the DAC is taken as linear, and between the
    tabulated temperatures the frequency is interpolated linearly.
    """

    temperatures: tuple         # deg C, ascending
    low: np.ndarray             # Hz, [temperature, band] at code 0
    high: np.ndarray            # Hz, [temperature, band] at code 255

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

    def _row(self, table, temperature):
        t = np.asarray(self.temperatures)
        if len(t) == 1:
            return table[0]
        index = int(np.clip(np.searchsorted(t, temperature) - 1, 0, len(t) - 2))
        share = (temperature - t[index]) / (t[index + 1] - t[index])
        return table[index] + share * (table[index + 1] - table[index])

    def frequency(self, band, code, temperature=27.0):
        if not 0 <= band < BANDS:
            raise OscillatorError(f"band {band} is outside 0 .. {BANDS - 1}")
        low = self._row(self.low, temperature)[band]
        high = self._row(self.high, temperature)[band]
        return low + (high - low) * code / CODE_MAX

    def code_gain(self, band, temperature=27.0):
        """Hz a code."""
        return (self.frequency(band, CODE_MAX, temperature) - self.frequency(band, 0, temperature)) / CODE_MAX

    def centre(self, band, target, temperature=27.0):
        """Fine code, not rounded, at which the band runs at target."""
        low = self.frequency(band, 0, temperature)
        return (target - low) / self.code_gain(band, temperature)

    def band_step(self, band, temperature=27.0):
        """Move of the centre code from band to band + 1 at the band's mid-code frequency."""
        target = self.frequency(band, CODE_MAX / 2, temperature)
        return self.centre(band + 1, target, temperature) - self.centre(band, target, temperature)

    @classmethod
    def from_bank(cls, base, weights, fine_range, temperatures=(27.0,), drift=0.0):
        """A ring whose frequency goes as 1 / (1 + sum of switched capacitor shares).

        base is the band-0 frequency at code 0 and 27 C, weights the capacitor share of each
        band bit, fine_range the rise from code 0 to 255 as a share of the code-0 frequency,
        drift the fractional change of frequency a degree.
        """
        weights = np.asarray(weights, dtype=float)
        if weights.shape != (BANK_BITS,) or np.any(weights <= 0):
            raise OscillatorError(f"the bank needs {BANK_BITS} positive weights")
        bits = (np.arange(BANDS)[:, None] >> np.arange(BANK_BITS)) & 1
        load = 1 + bits @ weights
        rows = [base * (1 + drift * (t - 27.0)) / load for t in temperatures]
        low = np.array(rows)
        return cls(tuple(temperatures), low, low * (1 + fine_range))
