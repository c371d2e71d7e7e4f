import math
from dataclasses import dataclass

import numpy as np

REF_PERIOD = 10e-9
REF_FREQUENCY = 1 / REF_PERIOD

# FILTER WORD
FRACTION_BITS = 12
WORD_MAX = (1 << 20) - 1
FRACTION_MASK = (1 << FRACTION_BITS) - 1
CODE_MAX = 255

# REGISTERS
GAIN_P_RESET = (8 << 3) | 6
GAIN_I_RESET = (3 << 3) | 6

# GEAR LADDER
LADDER = ((16, 32), (8, 16), (4, 8), (2, 4), (1, 1))    # (proportional, integral) multipliers
RUNG_CYCLES = 64
MEAN_CYCLES = 32
TRACKING = len(LADDER) - 1
HOLD = -1

# Window guard over the last MEAN_CYCLES of a rung
LEADS_MIN = 8
LEADS_MAX = 24
CHANGES_MIN = 4
MISSES_MAX = 4                      # failed windows in a row at rung 1 that raise cal_fail

RATIOS = (8, 9, 10)
DIVIDER_MODULI = range(8, 16)      # 8 + p0 + 2 p1 + 4 p2


class ModelError(ValueError):
    pass


def register_gain(value):
    """Gain in filter-word LSBs (2^-12 code) of a GAIN_P or GAIN_I byte {shift[7:3], mantissa[2:0]}."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= 255:
        raise ModelError(f"gain register {value!r} is not a byte")
    return (int(value) & 7) << (int(value) >> 3)


def ring_sigma(noise_dbc, offset=1e6, frequency=1e9, period=REF_PERIOD):
    """Random-walk jitter a reference cycle, s, of an oscillator whose phase noise falls at 20 dB a decade."""
    return math.sqrt(10 ** (noise_dbc / 10) * offset ** 2 / frequency ** 2 * period)


def _whole(name, value, low, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ModelError(f"{name} must be an integer, got {value!r}")
    if value < low or (high is not None and value > high):
        raise ModelError(f"{name} = {value} is outside {low} .. {high if high is not None else 'inf'}")
    return int(value)


def _real(name, value, low=-math.inf, high=math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, got {value!r}")
    if not low <= value <= high:
        raise ModelError(f"{name} = {value} is outside {low} .. {high}")
    return float(value)


@dataclass(frozen=True)
class Parameters:
    ratio: int = 10
    gain_p: int = register_gain(GAIN_P_RESET)       # word LSBs
    gain_i: int = register_gain(GAIN_I_RESET)
    kdco: float = None                              # Hz a code, None for fine_range of the target over 256 codes
    fine_range: float = 0.10
    settling: float = 0.3e-9                        # vring settling after the code register loads, s
    ring_sigma: float = 0.0                         # random walk a reference cycle, s
    offset: float = 0.0                             # detector offset, s, positive reads as early
    seed: int = 1

    def __post_init__(self):
        if isinstance(self.ratio, bool) or not isinstance(self.ratio, (int, np.integer)) or self.ratio not in RATIOS:
            raise ModelError(f"ratio {self.ratio!r} is not one of {RATIOS}")
        _whole("gain_p", self.gain_p, 0, 7 << 31)
        _whole("gain_i", self.gain_i, 0, 7 << 31)
        _real("fine_range", self.fine_range, 1e-3, 1.0)
        if self.kdco is not None:
            _real("kdco", self.kdco, 1.0, 1e9)
        _real("settling", self.settling, 0.0, REF_PERIOD / 2)
        _real("ring_sigma", self.ring_sigma, 0.0, REF_PERIOD / 10)
        _real("offset", self.offset, -REF_PERIOD / 2, REF_PERIOD / 2)
        _whole("seed", self.seed, 0)

    @property
    def target(self):
        return self.ratio * REF_FREQUENCY

    @property
    def code_gain(self):
        return self.kdco if self.kdco is not None else self.fine_range * self.target / 256

    @property
    def code_step(self):
        """Divided-edge movement a reference cycle for one code of frequency error, s."""
        return self.code_gain * REF_PERIOD ** 2 / self.ratio

    @property
    def output_period(self):
        return REF_PERIOD / self.ratio


@dataclass
class Trace:
    error: np.ndarray       # reference edge minus divided edge at each reference edge, s (positive: divided edge early)
    lead: np.ndarray        # detector decision at that edge
    code: np.ndarray        # DAC code loaded at that edge
    word: np.ndarray        # filter word computed at that edge
    rung: np.ndarray        # gear of the update at that edge, -1 when held or before the first decision
    ratio: np.ndarray       # divider modulus of the period that starts at that edge
    reference_slips: int    # wraps past half a reference period
    output_slips: int       # moves of one whole output period
    cal_fail: bool = False  # the ladder gave up at rung 1 and the loop holds


class Loop:
    """Bang-bang loop sampled at the reference edges.

    The band is represented by centre, the code at which the oscillator runs exactly at
    ratio times the reference, so a band hop or a re-centring error is a change of centre.
    """

    def __init__(self, parameters=None, code=128, centre=None, error=0.0, integral=None):
        self.parameters = parameters if parameters is not None else Parameters()
        self.code = _whole("code", code, 0, CODE_MAX)
        self.previous_code = self.code
        self.centre = _real("centre", centre if centre is not None else self.code, 0.0, CODE_MAX)
        self.integral = _whole("integral", integral if integral is not None else self.code << FRACTION_BITS, 0, WORD_MAX)
        self.word = self.integral
        self.residue = 0
        self.error = _real("error", error, -REF_PERIOD / 2, REF_PERIOD / 2)
        self.unwrapped = self.error
        self.anchor = 0.0
        self.lead = None
        self.rung = HOLD
        self.rung_cycle = 0
        self.mean_sum = 0
        self.window_leads = 0
        self.window_changes = 0
        self.prior_lead = False
        self.misses = 0
        self.cal_fail = False
        self.reference_slips = 0
        self.output_slips = 0
        self.random = np.random.default_rng(self.parameters.seed)

    def start_ladder(self, rung=0):
        self.rung = _whole("rung", rung, 0, TRACKING)
        self.rung_cycle = 0
        self.mean_sum = 0
        self.window_leads = 0
        self.window_changes = 0
        self.misses = 0
        self.cal_fail = False

    def hold(self):
        self.rung = HOLD

    def step_reference(self, delay):
        """Delay the reference edges from here on; a positive delay reads as an early divided edge."""
        delay = _real("delay", delay, -REF_PERIOD / 2, REF_PERIOD / 2)
        self.error += delay
        self.unwrapped += delay
        if self.error >= REF_PERIOD / 2:
            self.error -= REF_PERIOD
        elif self.error < -REF_PERIOD / 2:
            self.error += REF_PERIOD

    def reset_slips(self):
        self.reference_slips = 0
        self.output_slips = 0
        self.anchor = round(self.unwrapped / self.parameters.output_period) * self.parameters.output_period

    def run(self, cycles, ratio=None):
        p = self.parameters
        cycles = _whole("cycles", cycles, 1)
        if ratio is None:
            moduli = [p.ratio] * cycles
        elif isinstance(ratio, (int, np.integer)):
            moduli = [ratio] * cycles
        else:
            moduli = list(ratio)
            if len(moduli) != cycles:
                raise ModelError(f"{len(moduli)} divider moduli given for {cycles} cycles")
        for modulus in moduli:
            if isinstance(modulus, bool) or modulus not in DIVIDER_MODULI:
                raise ModelError(f"divider modulus {modulus!r} is outside {DIVIDER_MODULI.start} .. {DIVIDER_MODULI.stop - 1}")
        noise = self.random.standard_normal(cycles) * p.ring_sigma if p.ring_sigma > 0 else np.zeros(cycles)

        n = p.ratio
        share = p.settling / REF_PERIOD
        step = p.code_step
        period_out = p.output_period
        half = REF_PERIOD / 2
        code, previous, centre = self.code, self.previous_code, self.centre
        integral, word, residue = self.integral, self.word, self.residue
        rung, rung_cycle, mean_sum = self.rung, self.rung_cycle, self.mean_sum
        window_leads, window_changes, prior_lead = self.window_leads, self.window_changes, self.prior_lead
        misses, cal_fail = self.misses, self.cal_fail
        lead = self.lead
        error, unwrapped, anchor = self.error, self.unwrapped, self.anchor
        reference_slips, output_slips = self.reference_slips, self.output_slips
        out = {name: [] for name in ("error", "lead", "code", "word", "rung")}

        for k in range(cycles):
            # LOGIC EDGE
            # lead here is the decision of the previous edge, which the logic
            # samples on this one, so the window guard counts the same lead as
            # the filter uses.
            previous = code
            used = HOLD
            if rung != HOLD and lead is not None:
                used = rung
                mult_p, mult_i = LADDER[rung]
                sign = -1 if lead else 1
                integral = min(max(integral + sign * p.gain_i * mult_i, 0), WORD_MAX)
                word = min(max(integral + sign * p.gain_p * mult_p, 0), WORD_MAX)
                shaped = word + residue
                code = min(shaped >> FRACTION_BITS, CODE_MAX)
                residue = shaped & FRACTION_MASK
                if rung < TRACKING:
                    if rung_cycle >= RUNG_CYCLES - MEAN_CYCLES:
                        mean_sum += word
                        window_leads += int(lead)
                        if rung_cycle > RUNG_CYCLES - MEAN_CYCLES:
                            window_changes += int(lead != prior_lead)
                    prior_lead = lead
                    rung_cycle += 1
                    if rung_cycle == RUNG_CYCLES:
                        if LEADS_MIN <= window_leads <= LEADS_MAX and window_changes >= CHANGES_MIN:
                            integral = mean_sum // MEAN_CYCLES
                            rung, misses = rung + 1, 0
                        elif rung > 0:
                            rung -= 1
                        else:
                            misses += 1
                            if misses == MISSES_MAX:
                                rung, misses, cal_fail = HOLD, 0, True
                        rung_cycle, mean_sum, window_leads, window_changes = 0, 0, 0, 0

            # DETECTOR
            lead = error + p.offset > 0
            out["error"].append(error)
            out["lead"].append(lead)
            out["code"].append(code)
            out["word"].append(word)
            out["rung"].append(used)

            # OSCILLATOR AND DIVIDER
            modulus = moduli[k]
            drift = share * (previous - centre) + (1 - share) * (code - centre)
            change = REF_PERIOD * (n - modulus) / n + modulus / n * step * drift + noise[k]
            error += change
            unwrapped += change
            while error >= half:
                error -= REF_PERIOD
                reference_slips += 1
            while error < -half:
                error += REF_PERIOD
                reference_slips += 1
            while unwrapped - anchor >= period_out:
                anchor += period_out
                output_slips += 1
            while unwrapped - anchor <= -period_out:
                anchor -= period_out
                output_slips += 1

        self.code, self.previous_code = code, previous
        self.integral, self.word, self.residue = integral, word, residue
        self.rung, self.rung_cycle, self.mean_sum = rung, rung_cycle, mean_sum
        self.window_leads, self.window_changes, self.prior_lead = window_leads, window_changes, prior_lead
        self.misses, self.cal_fail = misses, cal_fail
        self.lead = lead
        self.error, self.unwrapped, self.anchor = error, unwrapped, anchor
        self.reference_slips, self.output_slips = reference_slips, output_slips
        return Trace(np.array(out["error"]), np.array(out["lead"], dtype=bool), np.array(out["code"]),
                     np.array(out["word"]), np.array(out["rung"]), np.array(moduli), reference_slips, output_slips,
                     cal_fail)


def join(traces):
    """One trace of consecutive runs, with the slip counts and cal_fail of the last."""
    return Trace(*(np.concatenate([getattr(trace, name) for trace in traces])
                   for name in ("error", "lead", "code", "word", "rung", "ratio")),
                 traces[-1].reference_slips, traces[-1].output_slips, traces[-1].cal_fail)


def settle_cycles(error, bound):
    """Cycles until the error stays within bound to the end, or None if the last sample is outside."""
    outside = np.flatnonzero(np.abs(np.asarray(error)) > bound)
    if outside.size == 0:
        return 0
    if outside[-1] == len(error) - 1:
        return None
    return int(outside[-1] + 1)


# LINEARISED LOOP
@dataclass
class Linear:
    detector_gain: float    # 1/s
    bandwidth: float        # proportional path, f_PLL of the thesis, Hz
    closed_loop: float      # closed-loop -3 dB, Hz
    crossover: float        # open-loop unity gain, Hz
    phase_margin: float     # deg


def linear_loop(parameters, sigma, points=20000):
    """Loop linearised with the detector gain sqrt(2/pi)/sigma, D = 2 plus the vring settling.

    bandwidth is the proportional path's unity gain, f_PLL in Bang-Bang PLL design
    methodology, section 3.3 (equation 3.16), which the loop gains are designed to.
    """
    p = parameters
    sigma = _real("sigma", sigma, 1e-15, REF_PERIOD)
    detector = math.sqrt(2 / math.pi) / sigma
    share = p.settling / REF_PERIOD
    proportional = detector * p.gain_p / (1 << FRACTION_BITS) * p.code_step
    f = np.geomspace(1e3, 0.5 * REF_FREQUENCY, points)
    z1 = np.exp(-2j * np.pi * f * REF_PERIOD)
    filter_gain = (p.gain_p + p.gain_i / (1 - z1)) / (1 << FRACTION_BITS)
    oscillator = p.code_step * z1 ** 2 * ((1 - share) + share * z1) / (1 - z1)
    open_loop = detector * filter_gain * oscillator
    phase = np.degrees(np.unwrap(np.angle(open_loop)))
    phase -= 360 * math.ceil(phase[0] / 360)       # one or two integrators put the lowest point in (-360, 0]
    closed = np.abs(open_loop / (1 + open_loop))
    below = np.flatnonzero(closed < 1 / math.sqrt(2))
    under = np.flatnonzero(np.abs(open_loop) < 1)
    closed_loop = f[below[0]] if below.size else math.nan
    if under.size:
        crossover = f[under[0]]
        margin = 180 + phase[under[0]]
    else:
        crossover = margin = math.nan
    return Linear(detector, proportional / (2 * math.pi * REF_PERIOD), closed_loop, crossover, margin)
