import math
from dataclasses import dataclass, field

import numpy as np

from . import loop_model

QUANTISATION = 1 - 2 / math.pi          # variance of the detector's residue, equation 3.6
SHAPER_RMS = 0.29                       # code, first-order noise shaper
IMAGES = 20                             # folds of oscillator noise into the sampled error
TINY = 1e-60                            # s^2/Hz, stands for a density of zero on a log scale


class LinearError(ValueError):
    pass


def detector_gain(sigma):
    """Effective gain of a sign detector on a Gaussian error of rms sigma.

    Equation 3.5 of Mixed-Signal Circuit Design Driven by Analysis (UCLA thesis), whose
    chapter 3 every equation number in this file refers to.
    """
    if not (math.isfinite(sigma) and sigma > 0):
        raise LinearError(f"rms error {sigma!r} is not positive")
    return math.sqrt(2 / math.pi) / sigma


def measured_gain(error, decision):
    """Gain of a detector from samples of its input and its +-1 output, equation 3.2."""
    error, decision = _samples(error, decision)
    return float(np.mean(error * decision) / np.mean(error ** 2))


def gain_spread(error, decision, batches):
    """Standard error of measured_gain as a share of it, from the scatter of its value over consecutive batches."""
    error, decision = _samples(error, decision)
    if isinstance(batches, bool) or not isinstance(batches, (int, np.integer)) or not 2 <= batches <= error.size // 2:
        raise LinearError(f"{batches!r} batches of {error.size} samples")
    size = error.size // batches
    found = [measured_gain(error[k * size:(k + 1) * size], decision[k * size:(k + 1) * size]) for k in range(batches)]
    return float(np.std(found, ddof=1) / math.sqrt(batches) / abs(measured_gain(error, decision)))


def _samples(error, decision):
    error = np.asarray(error, dtype=float)
    decision = np.asarray(decision, dtype=float)
    if error.ndim != 1 or error.shape != decision.shape or error.size < 2 or not np.all(np.isfinite(error)):
        raise LinearError("one finite decision is needed for each error sample")
    if not np.all(np.abs(decision) == 1):
        raise LinearError("decisions must be +1 or -1")
    if not np.any(error != 0):
        raise LinearError("the error is zero throughout")
    return error, decision


def closed_form_gain(sigma_0, sigma_reference):
    """Detector gain of equation 3.23 from the jitter parameter and the reference's rms phase noise."""
    if sigma_reference <= 0:
        return 2 / (math.pi * sigma_0)
    half = sigma_0 / (2 * sigma_reference ** 2)
    return -half + math.sqrt(half ** 2 + 2 / math.pi / sigma_reference ** 2)


def integrate(frequency, density, low, high):
    """Integral of a density from low to high, taken as a power law between its points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise LinearError("one density is needed at each of two or more frequencies")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(np.diff(frequency) > 0) and frequency[0] > 0):
        raise LinearError("densities must be positive and frequencies positive and increasing")
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-12):
        raise LinearError(f"{low:g} to {high:g} Hz is outside the spectrum")
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        a, b = max(f1, low), min(f2, high)
        if b <= a:
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        start = s1 * (a / f1) ** slope
        if abs(slope + 1) < 1e-9:
            total += start * a * math.log(b / a)
        else:
            total += start * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return total


def interpolate(frequency, density, at):
    """Density at the frequencies at, as a power law between points and beyond the ends."""
    logf = np.log(np.asarray(frequency, dtype=float))
    logs = np.log(np.maximum(np.asarray(density, dtype=float), TINY))
    x = np.log(np.asarray(at, dtype=float))
    inside = np.interp(x, logf, logs)
    below = logs[0] + (x - logf[0]) * (logs[1] - logs[0]) / (logf[1] - logf[0])
    above = logs[-1] + (x - logf[-1]) * (logs[-1] - logs[-2]) / (logf[-1] - logf[-2])
    return np.exp(np.where(x < logf[0], below, np.where(x > logf[-1], above, inside)))


# LOOP
@dataclass
class Loop:
    """Sampled bang-bang loop in edge time, seconds, as equation 3.27 with a fractional settling.

    proportional and integral are filter steps a decision, in codes; code_step is the movement
    of the divided edge a reference cycle for one code.
    """

    period: float
    proportional: float
    integral: float
    code_step: float
    delay: int = 2
    settling: float = 0.0                       # share of a cycle before a new code acts
    oscillator: tuple = None                    # (frequencies, timing density s^2/Hz), free running
    reference: float = 0.0                      # rms edge jitter of the reference, s, white up to half its rate
    shaper: float = 0.0                         # rms code error injected as (1 - z^-1) e
    sources: dict = field(default_factory=dict)   # name: (frequencies, timing density) of oscillator parts

    def open_loop(self, gain, f):
        z1 = np.exp(-2j * np.pi * np.asarray(f) * self.period)
        filtered = self.proportional + self.integral / (1 - z1)
        oscillator = self.code_step * z1 ** self.delay * ((1 - self.settling) + self.settling * z1) / (1 - z1)
        return gain * filtered * oscillator

    def bandwidth(self, gain):
        """Unity gain of the proportional path, f_PLL of equation 3.16."""
        return gain * self.proportional * self.code_step / (2 * math.pi * self.period)

    def margin(self, gain, points=20000):
        f = np.geomspace(1e-6 / self.period, 0.5 / self.period, points)
        loop_gain = self.open_loop(gain, f)
        magnitude = np.abs(loop_gain)
        under = np.flatnonzero(magnitude < 1)
        if under.size == 0 or under[0] == 0:
            raise LinearError("the loop gain never crosses unity")
        phase = np.degrees(np.unwrap(np.angle(loop_gain)))
        phase -= 360 * math.ceil(phase[0] / 360)
        index = under[0]
        share = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
        crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
        frequency = math.exp(math.log(f[index - 1]) + share * math.log(f[index] / f[index - 1]))
        return 180 + crossing, frequency

    def stable(self, gain):
        """True when every closed-loop pole lies inside the unit circle."""
        # 1 + T = 0 times the integrators' denominator, as a polynomial in z^-1
        if self.integral == 0:
            filtered, integrators = np.array([self.proportional]), np.array([1.0, -1.0])
        else:
            filtered = np.array([self.proportional + self.integral, -self.proportional])
            integrators = np.array([1.0, -2.0, 1.0])
        loop_part = np.convolve(filtered, [1 - self.settling, self.settling]) * gain * self.code_step
        size = max(self.delay + loop_part.size, integrators.size)
        total = np.zeros(size)
        total[self.delay:self.delay + loop_part.size] += loop_part
        total[:integrators.size] += integrators
        roots = np.roots(np.trim_zeros(total, "b")[::-1])
        return bool(np.all(np.abs(roots) > 1))

    def _oscillator_density(self, f):
        total = np.zeros_like(np.asarray(f, dtype=float))
        for frequency, density in self._parts().values():
            total = total + interpolate(frequency, density, f)
        return total

    def _parts(self):
        parts = dict(self.sources)
        if self.oscillator is not None:
            parts["oscillator"] = self.oscillator
        return parts

    def error_variance(self, gain, points=4000):
        """Variance of the sampled phase error at the detector, s^2, with the gain given."""
        f = np.linspace(0.5 / self.period / points, 0.5 / self.period, points)
        rate = 1 / self.period
        loop_gain = self.open_loop(gain, f)
        sensitivity = np.abs(1 / (1 + loop_gain)) ** 2
        complementary = np.abs(loop_gain / (1 + loop_gain)) ** 2
        # Sampled white noises spread over 0 .. rate / 2 as 2 variance / rate
        white = 2 / rate * (self.reference ** 2 + (self.shaper * self.code_step) ** 2)
        quantisation = 2 / rate * QUANTISATION / gain ** 2
        density = (self.folded(f) + white) * sensitivity + quantisation * complementary
        return float(np.trapezoid(density, f))

    def folded(self, f):
        """Free-running oscillator timing density as the reference edges sample it, s^2/Hz, at f up to rate / 2."""
        f = np.asarray(f, dtype=float)
        rate = 1 / self.period
        total = np.zeros_like(f)
        if self._parts():
            for image in range(-IMAGES, IMAGES + 1):
                total += self._oscillator_density(np.abs(f + image * rate))
        return total

    def disturbance(self, cycles, seed):
        """A seeded sequence of edge-time steps, one a reference cycle, s, with the oscillator's and reference's noise.

        The oscillator's steps are synthesised in frequency with the folded density, and
        the reference's white edge jitter enters as its first difference. The sequence
        repeats after cycles, so its lowest frequency is the rate over cycles.
        """
        if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 16:
            raise LinearError(f"{cycles!r} cycles are too few for a disturbance")
        rate = 1 / self.period
        random = np.random.default_rng(seed)
        f = np.arange(1, cycles // 2 + 1) * rate / cycles
        # A step of the sampled timing x is x(k) - x(k - 1), which weighs its density by |1 - z^-1|^2
        density = 4 * np.sin(np.pi * f / rate) ** 2 * self.folded(f)
        spectrum = np.zeros(cycles // 2 + 1, dtype=complex)
        spectrum[1:] = np.sqrt(density * rate * cycles / 4) * (random.standard_normal(f.size)
                                                               + 1j * random.standard_normal(f.size))
        if cycles % 2 == 0:
            spectrum[-1] = spectrum[-1].real * math.sqrt(2)
        steps = np.fft.irfft(spectrum, cycles)
        jitter = random.standard_normal(cycles + 1) * self.reference
        return steps + np.diff(jitter)

    def gain_limit(self):
        """Largest detector gain at which the loop is still stable, 1/s."""
        low, high = 1.0, 1.0
        while self.stable(high):
            low, high = high, high * 10
            if high > 1e30:
                raise LinearError("the loop is stable at any gain")
        if not self.stable(low):
            raise LinearError("the loop is unstable at any gain")
        for _ in range(60):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if self.stable(middle) else (low, middle)
        return low

    def solve(self):
        """rms error and detector gain that agree with each other, equations 3.5 and 3.22 in the sampled loop.

        Only gains below the stability limit are searched, since the linear loop means
        nothing beyond it.
        """
        def excess(log_sigma):
            sigma = math.exp(log_sigma)
            return math.log(self.error_variance(detector_gain(sigma))) / 2 - log_sigma

        a = math.log(math.sqrt(2 / math.pi) / self.gain_limit()) + 1e-6
        b = math.log(self.period / 4)
        if excess(a) < 0:
            raise LinearError("the loop's own noise is too small to hold its gain below the stability limit")
        if excess(b) > 0:
            raise LinearError("the loop's noise exceeds a quarter of a reference period")
        for _ in range(80):
            middle = 0.5 * (a + b)
            if excess(middle) > 0:
                a = middle
            else:
                b = middle
        sigma = math.exp(0.5 * (a + b))
        return sigma, detector_gain(sigma)

    def output_spectra(self, gain, f):
        """Output edge-time densities, s^2/Hz, by source at the frequencies f (below half the reference rate)."""
        f = np.asarray(f, dtype=float)
        rate = 1 / self.period
        loop_gain = self.open_loop(gain, f)
        high_pass = np.abs(1 / (1 + loop_gain)) ** 2
        low_pass = np.abs(loop_gain / (1 + loop_gain)) ** 2
        spectra = {}
        for name, (frequency, density) in self._parts().items():
            spectra[name] = interpolate(frequency, density, f) * high_pass
        spectra["detector"] = 2 / rate * QUANTISATION / gain ** 2 * np.sinc(f / rate) ** 2 * low_pass
        spectra["shaper"] = 2 / rate * (self.shaper * self.code_step) ** 2 * high_pass
        spectra["reference"] = 2 / rate * self.reference ** 2 * low_pass
        return spectra

    def jitter(self, gain, low, high, points=600):
        """rms output edge jitter, s, by source over low .. high."""
        f = np.geomspace(low, high, points)
        return {name: math.sqrt(integrate(f, np.maximum(density, TINY), low, high))
                for name, density in self.output_spectra(gain, f).items()}


def from_parameters(parameters, delay=2, **noise):
    """Loop of the time-domain model's parameters, tracking gear."""
    scale = 1 << loop_model.FRACTION_BITS
    return Loop(loop_model.REF_PERIOD, parameters.gain_p / scale, parameters.gain_i / scale, parameters.code_step,
                delay=delay, settling=parameters.settling / loop_model.REF_PERIOD, **noise)


# LOOPS IN THE THESIS'S OWN PARAMETERS
@dataclass
class ThesisLoop:
    """A loop as Mixed-Signal Circuit Design Driven by Analysis (UCLA thesis), section 3.3, gives it.

    Phase is in radians at the reference; beta and alpha are dimensionless, vco_gain is
    K_V V_FS in rad/s a unit of detector output, noise_index is K_W in rad^2 Hz and
    reference_noise is the rms phase of the reference in radians.
    """

    period: float
    ratio: float
    beta: float
    alpha: float
    vco_gain: float
    noise_index: float
    reference_noise: float
    delay: int = 2

    @property
    def sigma_0(self):
        """Jitter parameter of equation 3.23, rad."""
        rate = 1 / self.period
        return (math.pi ** 2 * self.noise_index / (self.ratio * self.vco_gain * self.beta)
                + (math.pi - 2) / math.pi * self.vco_gain * self.beta / (2 * self.ratio * rate))

    def closed_form_gain(self):
        return closed_form_gain(self.sigma_0, self.reference_noise)

    def bandwidth(self, gain):
        """f_PLL of equation 3.16 with a detector gain in 1/rad."""
        return self.beta * gain * self.vco_gain / (2 * math.pi * self.ratio)

    def loop(self):
        """The same loop in edge time, as Loop takes it."""
        reference_rate = 1 / self.period
        radians = 2 * math.pi * reference_rate          # rad at the reference a second of edge time
        step = self.vco_gain * self.period / self.ratio / radians
        carrier = self.ratio * reference_rate
        frequency = np.array([1.0, 1e12])
        density = self.noise_index / (2 * math.pi * carrier) ** 2 / frequency ** 2
        return Loop(self.period, self.beta, self.alpha, step, delay=self.delay,
                    oscillator=(frequency, density), reference=self.reference_noise / radians)
