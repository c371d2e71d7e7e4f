import math
import warnings
from dataclasses import dataclass, field

import control
import numpy as np
import scipy.integrate
import scipy.optimize

from . import loop_model

QUANTISATION = 1 - 2 / math.pi          # variance of the detector's residue, equation 3.6
SHAPER_RMS = 0.29                       # code, first-order noise shaper
IMAGES = 20                             # folds of oscillator noise into the sampled error
TINY = 1e-60                            # s^2/Hz, stands for a density of zero on a log scale
HALF_POWER = 1 / math.sqrt(2)           # closed-loop bandwidth at -3 dB
DECADES = 12                            # gain search either side of a loop product of one
EPSREL = 1e-10                          # of the integrals in log frequency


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


# SPECTRA
def interpolate(frequency, density, at):
    """Density at the frequencies at, as a power law between points and beyond the ends."""
    logf = np.log(np.asarray(frequency, dtype=float))
    logs = np.log(np.maximum(np.asarray(density, dtype=float), TINY))
    x = np.log(np.asarray(at, dtype=float))
    inside = np.interp(x, logf, logs)
    below = logs[0] + (x - logf[0]) * (logs[1] - logs[0]) / (logf[1] - logf[0])
    above = logs[-1] + (x - logf[-1]) * (logs[-1] - logs[-2]) / (logf[-1] - logf[-2])
    return np.exp(np.where(x < logf[0], below, np.where(x > logf[-1], above, inside)))


def log_integral(density, low, high, corners=()):
    """Integral of density(f) df from low to high, adaptive in log f, with the corners of the density as breakpoints.

    density may return an array, one density a source, which are integrated together.
    """
    corners = np.asarray(corners, dtype=float)
    inside = np.log(corners[(corners > low) & (corners < high)])
    total, _ = scipy.integrate.quad_vec(lambda u: density(math.exp(u)) * math.exp(u), math.log(low), math.log(high),
                                        epsrel=EPSREL, points=inside if inside.size else None)
    return total


def integrate(frequency, density, low, high):
    """Integral of a tabulated density from low to high, taken as a power law between its points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or frequency.size < 2:
        raise LinearError("one density is needed at each of two or more frequencies")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(np.diff(frequency) > 0) and frequency[0] > 0):
        raise LinearError("densities must be positive and frequencies positive and increasing")
    if not (math.isfinite(low) and math.isfinite(high) and frequency[0] <= low < high <= frequency[-1] * (1 + 1e-12)):
        raise LinearError(f"{low:g} to {high:g} Hz is outside the spectrum")
    return float(log_integral(lambda f: interpolate(frequency, density, f), low, high, frequency))


def _number(name, value, positive=False):
    if (isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating))
            or not math.isfinite(value) or value < 0 or (positive and value == 0)):
        raise LinearError(f"{name} {value!r} is not a {'positive' if positive else 'non-negative'} finite number")
    return value


def _spectrum(name, frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise LinearError(f"the {name} spectrum needs one density at each of two or more frequencies")
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0) and np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise LinearError(f"the {name} spectrum needs increasing positive frequencies and finite non-negative densities")


def response(system, f):
    """Complex response of a sampled transfer function at the frequencies f, Hz."""
    return system(np.exp(2j * np.pi * np.asarray(f, dtype=float) * system.dt))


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

    def __post_init__(self):
        for name in ("period", "code_step"):
            _number(name, getattr(self, name), positive=True)
        for name in ("proportional", "integral", "reference", "shaper"):
            _number(name, getattr(self, name))
        if self.proportional == 0 and self.integral == 0:
            raise LinearError("the filter has neither a proportional nor an integral path")
        if isinstance(self.delay, bool) or not isinstance(self.delay, (int, np.integer)) or self.delay < 1:
            raise LinearError(f"latency {self.delay!r} is not a whole number of cycles from 1")
        if not _number("settling", self.settling) <= 1:
            raise LinearError(f"settling {self.settling!r} is more than a cycle")
        for name, (frequency, density) in self._parts().items():
            _spectrum(name, frequency, density)

    # TRANSFER FUNCTIONS
    def _sampled(self, numerator, denominator):
        return control.tf(numerator, denominator, self.period)

    def pi_filter(self):
        """Kp + Ki / (1 - z^-1), codes a decision."""
        # A zero integral would leave a pole and a zero at z = 1, and the closed loop would keep
        # that pole on the unit circle
        if self.integral == 0:
            return self._sampled([self.proportional], [1])
        return self._sampled([self.proportional + self.integral, -self.proportional], [1, -1])

    def dco(self):
        """Edge time a code: frequency accumulated into phase, code_step / (1 - z^-1)."""
        return self._sampled([self.code_step, 0], [1, -1])

    def latency(self):
        """z^-D from the sampling edge to the cycle in which the code acts."""
        return self._sampled([1], [1] + [0] * self.delay)

    def code_settling(self):
        """(1 - s) + s z^-1, the old code still acting for a share s of the first cycle, as vring settles."""
        return self._sampled([1 - self.settling, self.settling], [1, 0])

    def open_loop(self, gain):
        _number("detector gain", gain, positive=True)
        return gain * self.pi_filter() * self.dco() * self.latency() * self.code_settling()

    def sensitivity(self, gain):
        """1 / (1 + L), from oscillator and noise shaper to the output."""
        return control.feedback(self._sampled([1], [1]), self.open_loop(gain))

    def complementary(self, gain):
        """L / (1 + L), from detector and reference to the output."""
        return control.feedback(self.open_loop(gain), 1)

    # LOOP FIGURES
    def bandwidth(self, gain):
        """Unity gain of the proportional path, f_PLL of equation 3.16."""
        return gain * self.proportional * self.code_step / (2 * math.pi * self.period)

    def margin(self, gain):
        """Phase margin, deg, and the open loop's unity-gain crossover, Hz."""
        # A phase crossing found at the integrators' z = 1 is evaluated there, on the pole, and
        # warns of the division
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", RuntimeWarning)
            _, margin, _, _, crossover, _ = control.stability_margins(self.open_loop(gain))
        if not (math.isfinite(margin) and math.isfinite(crossover)):
            raise LinearError("the loop gain never crosses unity")
        return float(margin), float(crossover) / (2 * math.pi)

    def closed_loop_bandwidth(self, gain, points=2000):
        """First frequency at which the closed loop falls 3 dB below its DC gain, Hz."""
        # control.bandwidth of python-control 0.10.1 evaluates a sampled system at z = j omega,
        # so the crossing is bracketed on the unit circle here
        closed = self.complementary(gain)
        level = HALF_POWER * abs(control.dcgain(closed))
        f = np.geomspace(1e-6 / self.period, 0.5 / self.period, points)
        below = np.flatnonzero(np.abs(response(closed, f)) < level)
        if below.size == 0 or below[0] == 0:
            raise LinearError("the closed loop does not fall 3 dB below its DC gain inside half the reference rate")
        index = below[0]
        return scipy.optimize.brentq(lambda at: abs(response(closed, at)) - level, f[index - 1], f[index], xtol=1e-6)

    def spectral_radius(self, gain):
        """Largest magnitude of a closed-loop pole."""
        return float(np.max(np.abs(control.poles(self.complementary(gain)))))

    def stable(self, gain):
        """True when every closed-loop pole lies inside the unit circle."""
        return self.spectral_radius(gain) < 1

    def gain_limit(self):
        """Largest detector gain at which the loop is still stable, 1/s."""
        def excess(log_gain):
            return self.spectral_radius(math.exp(log_gain)) - 1

        low = high = -math.log((self.proportional + self.integral) * self.code_step)
        for _ in range(DECADES):
            if excess(low) < 0:
                break
            low -= math.log(10)
        else:
            raise LinearError("the loop is unstable at any gain")
        for _ in range(DECADES):
            if excess(high) >= 0:
                break
            high += math.log(10)
        else:
            raise LinearError("the loop is stable at any gain")
        return math.exp(scipy.optimize.brentq(excess, low, high, xtol=1e-12))

    # NOISE
    def _parts(self):
        parts = dict(self.sources)
        if self.oscillator is not None:
            parts["oscillator"] = self.oscillator
        return parts

    def _oscillator_density(self, f):
        total = np.zeros_like(np.asarray(f, dtype=float))
        for frequency, density in self._parts().values():
            total = total + interpolate(frequency, density, f)
        return total

    def folded(self, f):
        """Free-running oscillator timing density as the reference edges sample it, s^2/Hz, at f up to rate / 2."""
        f = np.asarray(f, dtype=float)
        rate = 1 / self.period
        total = np.zeros_like(f)
        if self._parts():
            for image in range(-IMAGES, IMAGES + 1):
                total += self._oscillator_density(np.abs(f + image * rate))
        return total

    def error_variance(self, gain, points=4000):
        """Variance of the sampled phase error at the detector, s^2, with the gain given."""
        f = np.linspace(0.5 / self.period / points, 0.5 / self.period, points)
        rate = 1 / self.period
        sensitivity = np.abs(response(self.sensitivity(gain), f)) ** 2
        complementary = np.abs(response(self.complementary(gain), f)) ** 2
        # Sampled white noises spread over 0 .. rate / 2 as 2 variance / rate
        white = 2 / rate * (self.reference ** 2 + (self.shaper * self.code_step) ** 2)
        quantisation = 2 / rate * QUANTISATION / gain ** 2
        density = (self.folded(f) + white) * sensitivity + quantisation * complementary
        return float(scipy.integrate.simpson(density, x=f))

    def solve(self):
        """rms error and detector gain that agree with each other, equations 3.5 and 3.22 in the sampled loop.

        Only gains below the stability limit are searched, since the linear loop means
        nothing beyond it.
        """
        def excess(log_sigma):
            sigma = math.exp(log_sigma)
            return math.log(self.error_variance(detector_gain(sigma))) / 2 - log_sigma

        smallest = math.log(math.sqrt(2 / math.pi) / self.gain_limit()) + 1e-6
        largest = math.log(self.period / 4)
        if excess(smallest) < 0:
            raise LinearError("the loop's own noise is too small to hold its gain below the stability limit")
        if excess(largest) > 0:
            raise LinearError("the loop's noise exceeds a quarter of a reference period")
        sigma = math.exp(scipy.optimize.brentq(excess, smallest, largest, xtol=1e-12))
        return sigma, detector_gain(sigma)

    def _output_spectra(self, gain, sensitivity, complementary, f):
        rate = 1 / self.period
        high_pass = np.abs(response(sensitivity, f)) ** 2
        low_pass = np.abs(response(complementary, f)) ** 2
        spectra = {}
        for name, (frequency, density) in self._parts().items():
            spectra[name] = interpolate(frequency, density, f) * high_pass
        spectra["detector"] = 2 / rate * QUANTISATION / gain ** 2 * np.sinc(f / rate) ** 2 * low_pass
        spectra["shaper"] = 2 / rate * (self.shaper * self.code_step) ** 2 * high_pass
        spectra["reference"] = 2 / rate * self.reference ** 2 * low_pass
        return spectra

    def output_spectra(self, gain, f):
        """Output edge-time densities, s^2/Hz, by source at the frequencies f (below half the reference rate)."""
        f = np.asarray(f, dtype=float)
        return self._output_spectra(gain, self.sensitivity(gain), self.complementary(gain), f)

    def jitter(self, gain, low, high):
        """rms output edge jitter, s, by source over low .. high."""
        if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high <= 0.5 / self.period * (1 + 1e-12)):
            raise LinearError(f"{low:g} to {high:g} Hz is not a band below half the reference rate")
        sensitivity, complementary = self.sensitivity(gain), self.complementary(gain)
        names = list(self._output_spectra(gain, sensitivity, complementary, low))
        corners = np.concatenate([frequency for frequency, _ in self._parts().values()] or [[]])
        variance = log_integral(lambda f: np.array(list(self._output_spectra(gain, sensitivity, complementary, f).values())),
                                low, high, corners)
        return {name: math.sqrt(value) for name, value in zip(names, variance)}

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
