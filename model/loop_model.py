import math
from dataclasses import dataclass, field

import numpy as np
from numba import njit

REF_PERIOD = 10e-9
REF_FREQUENCY = 1 / REF_PERIOD

# FILTER WORD
FRACTION_BITS = 12
WORD_MAX = (1 << 20) - 1
FRACTION_MASK = (1 << FRACTION_BITS) - 1
CODE_MAX = 255
BANDS = 64

# REGISTERS
GAIN_P_RESET = (7 << 3) | 6
GAIN_I_RESET = (3 << 3) | 6

# GEAR LADDER
LADDER = ((32, 32), (16, 16), (8, 8), (4, 4), (1, 1))    # (proportional, integral) multipliers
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
    hop_margin: int = 16                            # HOP_MARGIN, codes
    step_preset: int = 0                            # STEP_PRESET, band step in codes, 0 for none
    hop_lag: tuple = (0.0, 0.0)                     # ring phase lag of a band change, s a unit released and grounded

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
        _whole("hop_margin", self.hop_margin, 0, 255)
        _whole("step_preset", self.step_preset, 0, 255)
        if not isinstance(self.hop_lag, tuple) or len(self.hop_lag) != 2:
            raise ModelError(f"hop_lag {self.hop_lag!r} is not a pair of lags a unit released and grounded")
        for name, value in zip(("released", "grounded"), self.hop_lag):
            _real(f"hop lag a unit {name}", value, -REF_PERIOD / 64, REF_PERIOD / 64)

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

    def __init__(self, parameters=None, code=128, centre=None, error=0.0, integral=None, latency=2):
        self.parameters = parameters if parameters is not None else Parameters()
        # Each cycle of latency beyond D = 2 holds a decision back one more edge
        self.waiting = [None] * (_whole("latency", latency, 2, 8) - 2)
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

    def run(self, cycles, ratio=None, disturbance=None):
        """Run cycles reference cycles. disturbance, one edge-time step a cycle in seconds, stands in for the white walk."""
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
        if disturbance is not None:
            noise = np.asarray(disturbance, dtype=float)
            if noise.shape != (cycles,) or not np.all(np.isfinite(noise)):
                raise ModelError(f"the disturbance needs one finite step for each of {cycles} cycles")
        elif p.ring_sigma > 0:
            noise = self.random.standard_normal(cycles) * p.ring_sigma
        else:
            noise = np.zeros(cycles)
        waiting = self.waiting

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
            decided = error + p.offset > 0
            if waiting:
                waiting.append(decided)
                lead = waiting.pop(0)
            else:
                lead = decided
            out["error"].append(error)
            out["lead"].append(decided)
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


# CONTROLLER
# A cycle model of the logic, written as the RTL is, with every register in
# one integer array so that Numba can run it inside the closed loop.
REGISTER_NAMES = ("CTRL", "BAND_PRESET", "CODE_PRESET", "GAIN_P", "GAIN_I", "HOP_MARGIN", "STATUS", "BAND", "CODE",
                  "WAKE_CYCLES", "STEP_PRESET", "STEP", "TRACK_PRESET", "TRACK")
(CTRL, BAND_PRESET, CODE_PRESET, GAIN_P, GAIN_I, HOP_MARGIN, STATUS, BAND, CODE, WAKE_CYCLES, STEP_PRESET, STEP,
 TRACK_PRESET, TRACK_READ) = range(14)
HOP_MARGIN_RESET = 16
WAKE_CYCLES_RESET = 64
STEP_PRESET_RESET = 0
UNITS = 16
UNITS_MIDDLE = 8
TRACK_PRESET_RESET = UNITS_MIDDLE
TRACK_RESET = (1 << UNITS_MIDDLE) - 1   # tracking word at its middle, units 0 to 7 set

# Sequencer states, as read in STATUS
IDLE, WAKE, LADDER_STATE, TRACK, SEARCH, FREQ, ALIGN, MEASURE = range(8)

# Bias wait of a cold start, at most 256
COLD_WAKE_CYCLES = 64
PRESET_RUNG = 2                     # first rung of the model's preset starts from a running lock

# Band search
COUNT_FIRST = 8
COUNT_LAST = 71
EDGES_TARGET = 64

# Frequency loop
FORCE_HIGH_LAST = 31
FIRST_GEAR_LAST = 31
RAIL_CHECK = 33                     # after the 32nd step of the first gear, which acts a cycle late
RAIL_ERROR = 4                      # count difference that confirms a railed first gear
SECOND_GEAR_LAST = 79
ENGAGE_LAST = 255
SLIDE_LAST = 143
RETRIES_MAX = 2
FREQUENCY_STEPS = ((1 << 19, 1 << 14), (1 << 17, 1 << 12), (1 << 15, 1 << 10))   # (proportional, integral) LSBs

# Alignment
ALIGN_READ = 5                      # edges after a toggle of align_move, lead read from lead_q
ALIGN_LIMIT = 15

# Drift tracking
BLOCK_CYCLES = 128
CLEARANCE = 24
SHARE, SHARE_SHIFT = 51, 17     # s / (1 + s) of a step is close to step / 2570 codes
FACTOR_BITS = 14                    # step[19:12] * SHARE, added in one bit a cycle
DISTANCE_BITS = 4                   # then the unit distance, one bit a cycle
SCALE_LOAD = FACTOR_BITS + DISTANCE_BITS + 1
REACH_MASK = (1 << 21) - 1
UNIT_FRACTION_SHIFT = 8             # a unit's own step keeps 4 fraction bits

# Lock
LOCK_WINDOW = 128
ONES_MIN, ONES_MAX = 48, 80
SPAN_MIN, SPAN_MAX = 192, 320       # leads over the last four windows
EVEN = 64                           # leads of a window before judging began

(R_CTRL, R_BAND_PRESET, R_CODE_PRESET, R_GAIN_P, R_GAIN_I, R_HOP_MARGIN, R_WAKE, R_STEP_PRESET,
 R_CTRL_WRITTEN, R_STATE, R_BIAS_EN, R_BAND, R_CAL_FAIL, R_COUNT, R_GEAR, R_MISSES, R_COLD, R_BIT, R_EDGES, R_RETRIES,
 R_ENGAGED, R_ERROR, R_ALIGN_STEPS, R_ALIGN_FIRST, R_ALIGN_LATER, R_SEEN_EARLY, R_ALIGN_MOVE, R_MEASURE_PENDING,
 R_LEARN_PENDING, R_HOPPING, R_HOPS, R_LEAD_Q, R_LEADS, R_CHANGES,
 R_INTEGRAL, R_RESIDUE, R_CODE, R_TOTAL,
 R_BLOCK, R_BLOCK_TOTAL, R_MEAN_LAST, R_MEAN_VALID, R_MEAN_BEFORE, R_STEP, R_STEP_VALID, R_BOUNDARY,
 R_BOUNDARY_VALID, R_CROSSING, R_CROSSING_UP,
 R_SYNCED, R_COUNT_PREV, R_LOCK_CYCLE, R_ONES, R_LOCKED,
 R_PROBE, R_ENTRY_GEAR, R_MOVES, R_LEARNT, R_RATIO_MOVED, R_SLIPPED, R_RELOCKING, R_ONES_1, R_ONES_2, R_ONES_3,
 R_RELOCKS, R_HELD_P, R_HELD_I, R_WORD_LAST, R_TAKING, R_SCALE_COUNT, R_FACTOR, R_PARTIAL, R_STEP_UP, R_STEP_DOWN,
 R_SCALED, R_MARGIN, R_MEASURED, R_LEAD_BEFORE, R_LEARN_LAST, R_TRACK,
 R_UNITS, R_UNITS_LAST, R_TRACK_PRESET, R_UNIT_KNOWN, R_REACH_UP, R_REACH_DOWN, R_MOVED_UP, R_MOVED_DOWN, R_SETTLED,
 R_MOVE_SYNC, R_MOVE_SEEN, R_PROGRAM_STEP, R_UNIT_STEP) = range(93)
STATE_SIZE = R_UNIT_STEP + UNITS            # R_UNIT_STEP + k holds unit k's own step


def controller_reset():
    """Register array of the logic just after reset."""
    s = np.zeros(STATE_SIZE, dtype=np.int64)
    s[R_BAND_PRESET] = 32
    s[R_CODE_PRESET] = 128
    s[R_GAIN_P] = GAIN_P_RESET
    s[R_GAIN_I] = GAIN_I_RESET
    s[R_HOP_MARGIN] = HOP_MARGIN_RESET
    s[R_WAKE] = WAKE_CYCLES_RESET
    s[R_STEP_PRESET] = STEP_PRESET_RESET
    s[R_TRACK] = TRACK_RESET
    s[R_UNITS] = s[R_UNITS_LAST] = s[R_TRACK_PRESET] = UNITS_MIDDLE
    s[R_ONES_1] = s[R_ONES_2] = s[R_ONES_3] = EVEN
    return s


@njit
def _from_gray(value):
    result = 0
    while value:
        result ^= value
        value >>= 1
    return result


@njit
def _gain_step(register, gear_shift):
    shift = (register >> 3) + gear_shift
    if shift > 21:
        shift = 21
    return (register & 7) << shift


@njit
def _move(value, step, down):
    if down:
        return 0 if step > value else value - step
    return min(value + step, WORD_MAX)


@njit
def _move_by(s, unit, reach):
    step = s[R_STEP]
    if not s[R_BOUNDARY_VALID] or unit == s[R_BOUNDARY]:
        return step
    if unit > s[R_BOUNDARY]:
        return 0 if reach > step else step - reach
    return min(step + reach, WORD_MAX)


@njit
def _predict(s, unit, moved, doubled):
    value = s[R_UNIT_STEP + unit] << UNIT_FRACTION_SHIFT if s[R_UNIT_KNOWN] >> unit & 1 else moved
    return min(value << 1, WORD_MAX) if doubled else value


@njit
def _hop_margin(step, register, at_end=False):
    taken = (step >> FRACTION_BITS) * (2 if at_end else 1) + CLEARANCE
    return 0 if taken > 255 else min((255 - taken) >> 1, register)


def hop_margin(step, register, at_end=False):
    """The hop margin in codes that the logic applies with a learnt step of step codes and HOP_MARGIN at register.

    At an end of the tracking word the logic clamps with twice the step.
    """
    step = _real("step", step, 0.0, CODE_MAX)
    return int(_hop_margin(int(step * (1 << FRACTION_BITS)), _whole("register", register, 0, 255), bool(at_end)))


@njit
def _gear_steps(s, filter_gear):
    if filter_gear >= 5:
        return FREQUENCY_STEPS[filter_gear - 5]
    if filter_gear == 4:
        return _gain_step(s[R_GAIN_P], 0), _gain_step(s[R_GAIN_I], 0)
    return _gain_step(s[R_GAIN_P], 5 - filter_gear), _gain_step(s[R_GAIN_I], 5 - filter_gear)


@njit
def _ratio_of(select):
    return select if select < 2 else 2


@njit
def _ratio(s):
    base = _ratio_of(s[R_CTRL] >> 1 & 3)
    if s[R_PROGRAM_STEP] == 2:
        return (base + 1) & 7
    if s[R_PROGRAM_STEP] == 1:
        return (base - 1) & 7
    return base


@njit
def _divided_edge(s):
    """One rising edge of div_clk in the divider program; returns the step of the period that it starts."""
    s[R_PROGRAM_STEP] = s[R_MOVE_SYNC] ^ s[R_MOVE_SEEN]
    s[R_MOVE_SEEN] = s[R_MOVE_SYNC]
    s[R_MOVE_SYNC] = s[R_ALIGN_MOVE]
    return s[R_PROGRAM_STEP]


@njit
def _step_code(step):
    whole = step >> FRACTION_BITS
    return 255 if whole == 255 else whole + (step >> (FRACTION_BITS - 1) & 1)


@njit
def _read(s, addr):
    if addr == CTRL:
        return s[R_CTRL]
    if addr == BAND_PRESET:
        return s[R_BAND_PRESET]
    if addr == CODE_PRESET:
        return s[R_CODE_PRESET]
    if addr == GAIN_P:
        return s[R_GAIN_P]
    if addr == GAIN_I:
        return s[R_GAIN_I]
    if addr == HOP_MARGIN:
        return s[R_HOP_MARGIN]
    if addr == STATUS:
        word_end = 1 if s[R_UNITS] == 0 or s[R_UNITS] == UNITS else 0
        return word_end << 7 | s[R_HOPS] << 5 | s[R_STATE] << 2 | s[R_CAL_FAIL] << 1 | s[R_LOCKED]
    if addr == BAND:
        return s[R_BAND]
    if addr == CODE:
        return s[R_CODE]
    if addr == WAKE_CYCLES:
        return s[R_WAKE]
    if addr == STEP_PRESET:
        return s[R_STEP_PRESET]
    if addr == STEP:
        return _step_code(s[R_STEP])
    if addr == TRACK_PRESET:
        return s[R_TRACK_PRESET]
    if addr == TRACK_READ:
        return s[R_UNITS]
    return 0


@njit
def _clock(s, we, addr, wdata, lead, capture):
    """One rising edge of ref_clk. capture is the Gray count taken on the falling edge before it."""
    ctrl = s[R_CTRL]
    enable = ctrl & 1
    preset = ctrl >> 3 & 1
    hop_enable = ctrl >> 4 & 1
    first_rung = ctrl >> 5
    ratio_select = ctrl >> 1 & 3
    state = s[R_STATE]
    count = s[R_COUNT]
    band = s[R_BAND]
    gear = s[R_GEAR]
    engaged = s[R_ENGAGED]
    error = s[R_ERROR]
    integral = s[R_INTEGRAL]
    level = integral >> FRACTION_BITS
    hopping = s[R_HOPPING] == 1
    units = s[R_UNITS]

    # EDGE COUNT
    count_now = _from_gray(s[R_SYNCED])
    advance = (count_now - s[R_COUNT_PREV]) & 255
    slip = advance != 1
    # Every CTRL write with enable set starts, and a new ratio makes the start cold
    start = enable == 1 and s[R_CTRL_WRITTEN] == 1
    from_presets = preset == 1 and s[R_RATIO_MOVED] == 0

    # FILTER CONTROL
    freq = state == FREQ
    run = state == LADDER_STATE or state == TRACK or state == MEASURE or freq or state == ALIGN
    average = state == LADDER_STATE and count >= 32
    window_end = state == LADDER_STATE and count == RUNG_CYCLES - 1
    tracking = state == TRACK
    judging = tracking or (state == MEASURE and s[R_LEARN_PENDING] == 1 and s[R_MEASURED] == 3)
    averaging = state == TRACK or state == MEASURE
    if freq:
        filter_gear = 5 if not engaged or count <= FIRST_GEAR_LAST else 6 if count <= SECOND_GEAR_LAST else 7
        decision = (error > 0) if engaged else count > FORCE_HIGH_LAST
    else:
        filter_gear = gear
        decision = lead == 1
    hold_integral = (freq and not engaged) or state == ALIGN
    hold_proportional = state == ALIGN

    # LOOP FILTER
    # A gear and its holds take effect a cycle after they are entered
    gear_p, gear_i = _gear_steps(s, filter_gear)
    step_p, step_i = s[R_HELD_P], s[R_HELD_I]
    integral_next = _move(integral, step_i, decision)
    word = _move(integral_next, step_p, decision)
    shaped = word + s[R_RESIDUE]
    rung_total = s[R_TOTAL] + s[R_WORD_LAST]    # the words of the cycles before the edge

    # WINDOW GUARD
    # The sequencer reads each decision a cycle late, from lead_q
    lead_q = s[R_LEAD_Q]
    window_leads = s[R_LEADS] + lead_q
    window_changes = s[R_CHANGES] + (1 if lead_q != s[R_LEAD_BEFORE] and (count & 31) != 0 else 0)
    balanced = LEADS_MIN <= window_leads <= LEADS_MAX and window_changes >= CHANGES_MIN
    passed = balanced and not s[R_SLIPPED] and not slip
    step_down = window_end and passed

    # DRIFT TRACKING
    # Words enter the block sum a cycle after they are made
    taking = s[R_TAKING] == 1
    block_total = s[R_BLOCK_TOTAL] + s[R_WORD_LAST]
    block_end = taking and s[R_BLOCK] == BLOCK_CYCLES - 1
    block_mean = block_total >> 7
    step_up = s[R_STEP_UP]
    step_back = s[R_STEP_DOWN]
    margin = s[R_MARGIN]
    near_low = level < margin
    near_high = level > 255 - margin

    # SEQUENCER DECISIONS
    edges_next = (s[R_EDGES] + advance) & 511
    faster = edges_next > EDGES_TARGET
    band_decided = band if faster else band & ~(1 << s[R_BIT]) & 63
    delta = 3 if advance > 3 else advance
    error_next = min(max(error + delta - 1, -32), 31)
    fll_start = state == SEARCH and count == COUNT_LAST and s[R_BIT] == 0
    railed = level == 0 or level == 255
    # A first gear railed only on its way to a code near the rail has not yet moved the count
    runaway = (level == 0 and error >= RAIL_ERROR) or (level == 255 and error <= -RAIL_ERROR)
    fll_check = freq and engaged == 1 and (count == SLIDE_LAST or (count == RAIL_CHECK and runaway))
    fll_good = not railed and (error == 0 or error == 1)
    fll_timeout = freq and engaged == 0 and error == 0 and count == ENGAGE_LAST
    probe = s[R_PROBE] == 1
    later_now = (lead_q == 1 or ratio_select == 0) if s[R_ALIGN_FIRST] else s[R_ALIGN_LATER] == 1
    seen_now = s[R_SEEN_EARLY] == 1 or lead_q == 1
    aligned = (seen_now and lead_q == 0) if later_now else lead_q == 1
    # The step measurement moves the word, and a hop at an end of the word falls back to the binary bank
    toward_up = False if units == UNITS else True if units == 0 else not (block_mean >> 19)
    word_room = units != UNITS if near_low else units != 0
    hop_now = (tracking and hop_enable == 1 and s[R_STEP_VALID] == 1 and s[R_SCALED] == 1
               and ((near_low and (units != UNITS or band != 63)) or (near_high and (units != 0 or band != 0))))
    relock = slip and (tracking or state == MEASURE or (state == LADDER_STATE and s[R_LOCKED] == 1))
    go = enable == 1 and not start and not relock
    # A relock whose rung 1 fails four windows goes back to the band search
    search_again = (go and state == LADDER_STATE and window_end and not passed and gear == 0
                    and s[R_MISSES] == MISSES_MAX - 1 and s[R_RELOCKING] == 1)
    fll_retry = (fll_check and not probe and s[R_RETRIES] != RETRIES_MAX
                 and ((level == 0 and band != 63) or (level == 255 and band != 0)))
    fll_return = probe and ((fll_check and not fll_good) or fll_timeout)
    measure_end = go and state == MEASURE and block_end
    move = (measure_end and not s[R_LEARN_PENDING]) or (go and hop_now)
    move_up = toward_up if state == MEASURE else near_low
    move_word = state == MEASURE or word_room
    learn = measure_end and s[R_LEARN_PENDING] == 1
    load = False
    load_word = 0
    if start:
        load = True
        load_word = s[R_CODE_PRESET] << FRACTION_BITS if from_presets else 128 << FRACTION_BITS
    elif (go and (fll_start or fll_retry or (state == MEASURE and move))) or search_again:
        load = True
        load_word = 128 << FRACTION_BITS
    elif go and fll_return:
        load = True
        load_word = s[R_MEAN_BEFORE]
    elif move:
        load = True
        load_word = min(integral + step_up, WORD_MAX) if move_up else max(integral - step_back, 0)
    # The step is taken on the edge after the learning one, from the registered block mean
    learn_last = s[R_LEARN_LAST] == 1
    difference = s[R_MEAN_LAST] - s[R_MEAN_BEFORE] if s[R_CROSSING_UP] else s[R_MEAN_BEFORE] - s[R_MEAN_LAST]

    s[R_LEAD_BEFORE] = lead_q
    s[R_LEAD_Q] = lead
    s[R_SLIPPED] = 1 if go and state == LADDER_STATE and not window_end and (s[R_SLIPPED] or slip) else 0
    if average and not window_end:
        s[R_LEADS], s[R_CHANGES] = window_leads, window_changes
    else:
        s[R_LEADS], s[R_CHANGES] = 0, 0

    # SEQUENCER
    if not enable:
        s[R_STATE], s[R_BIAS_EN], s[R_COUNT], s[R_GEAR] = IDLE, 0, 0, 0
        s[R_HOPPING], s[R_MEASURE_PENDING], s[R_LEARN_PENDING], s[R_PROBE] = 0, 0, 0, 0
        s[R_RELOCKING] = 0
    elif start:
        s[R_COUNT], s[R_MISSES], s[R_HOPS] = 0, 0, 0
        s[R_STATE], s[R_BIAS_EN], s[R_CAL_FAIL] = WAKE, 1, 0
        s[R_HOPPING], s[R_LEARN_PENDING], s[R_PROBE], s[R_RELOCKING] = 0, 0, 0, 0
        if from_presets:
            s[R_COLD] = 0
            s[R_BAND] = min(s[R_BAND_PRESET], 63)
            s[R_GEAR] = 0 if first_rung <= 1 else min(first_rung - 1, 3)
            s[R_MEASURE_PENDING] = 0
        else:
            s[R_COLD], s[R_BAND], s[R_GEAR], s[R_BIT], s[R_EDGES], s[R_RETRIES] = 1, 32, 0, 5, 0, 0
            s[R_MEASURE_PENDING] = 1
    elif relock:
        s[R_STATE], s[R_COUNT], s[R_GEAR], s[R_MISSES] = LADDER_STATE, 0, 0, 0
        s[R_HOPPING], s[R_LEARN_PENDING], s[R_RELOCKING] = 0, 0, 1
        s[R_RELOCKS] += 1
    elif state == WAKE:
        wake_last = COLD_WAKE_CYCLES - 1 if s[R_COLD] else max(s[R_WAKE] - 1, 0)
        s[R_COUNT] = count + 1
        if count >= wake_last:
            s[R_STATE] = SEARCH if s[R_COLD] else LADDER_STATE
            s[R_COUNT], s[R_EDGES] = 0, 0
    elif state == SEARCH:
        s[R_COUNT] = count + 1
        if count >= COUNT_FIRST:
            s[R_EDGES] = edges_next
        if count == COUNT_LAST:
            s[R_COUNT], s[R_EDGES] = 0, 0
            if s[R_BIT] == 0:
                s[R_STATE], s[R_BAND], s[R_ENGAGED], s[R_ERROR] = FREQ, band_decided, 0, 0
            else:
                s[R_BAND] = band_decided | 1 << (s[R_BIT] - 1)
                s[R_BIT] -= 1
    elif state == FREQ:
        s[R_COUNT] = (count + 1) & 255
        s[R_ERROR] = error_next
        if not engaged and error != 0:
            s[R_ENGAGED], s[R_COUNT] = 1, 0
            if error < 0:
                s[R_ERROR] = error_next + 1
        if fll_check or fll_timeout:
            s[R_COUNT], s[R_ENGAGED] = 0, 0
            if fll_retry:
                s[R_BAND] = band + 1 if level == 0 else band - 1
                s[R_RETRIES] += 1
                s[R_ERROR] = 0
            elif fll_check and fll_good:
                s[R_STATE], s[R_ALIGN_STEPS], s[R_ALIGN_FIRST], s[R_SEEN_EARLY] = ALIGN, 0, 1, 0
                s[R_ENTRY_GEAR] = s[R_PROBE]
            elif fll_return:
                s[R_STATE], s[R_ALIGN_STEPS], s[R_ALIGN_FIRST], s[R_SEEN_EARLY] = ALIGN, 0, 1, 0
                s[R_ENTRY_GEAR] = 1
                s[R_PROBE], s[R_LEARN_PENDING] = 0, 0
            else:
                s[R_STATE], s[R_BIAS_EN], s[R_CAL_FAIL] = IDLE, 0, 1
    elif state == ALIGN:
        s[R_COUNT] = count + 1
        if count == ALIGN_READ:
            s[R_ALIGN_FIRST], s[R_ALIGN_LATER], s[R_SEEN_EARLY], s[R_COUNT] = 0, int(later_now), int(seen_now), 0
            if aligned or s[R_ALIGN_STEPS] == ALIGN_LIMIT:
                s[R_STATE], s[R_GEAR], s[R_MISSES], s[R_PROBE] = LADDER_STATE, s[R_ENTRY_GEAR], 0, 0
            else:
                s[R_ALIGN_MOVE] ^= 2 if later_now else 1
                s[R_ALIGN_STEPS] += 1
    elif state == LADDER_STATE:
        s[R_COUNT] = count + 1
        if window_end:
            s[R_COUNT] = 0
            if passed:
                s[R_MISSES] = 0
                s[R_GEAR] = gear + 1
                if gear == TRACKING - 1:
                    pending = s[R_MEASURE_PENDING] or s[R_LEARN_PENDING]
                    s[R_STATE] = MEASURE if pending else TRACK
                    s[R_HOPPING] = 1 if s[R_HOPPING] and s[R_LEARN_PENDING] else 0
                    s[R_RELOCKING] = 0
            elif gear != 0:
                s[R_GEAR] = gear - 1
            elif search_again:
                s[R_STATE], s[R_BAND], s[R_BIT], s[R_EDGES], s[R_RETRIES], s[R_MISSES] = SEARCH, 32, 5, 0, 0, 0
                s[R_COLD], s[R_MEASURE_PENDING], s[R_LEARN_PENDING], s[R_HOPPING], s[R_RELOCKING] = 1, 1, 0, 0, 0
            elif s[R_MISSES] == MISSES_MAX - 1:
                s[R_STATE], s[R_BIAS_EN], s[R_CAL_FAIL], s[R_GEAR], s[R_MISSES] = IDLE, 0, 1, 0, 0
                s[R_HOPPING] = 0
            else:
                s[R_MISSES] += 1
    elif state == MEASURE:
        if block_end:
            if s[R_LEARN_PENDING]:
                s[R_STATE], s[R_LEARN_PENDING], s[R_HOPPING] = TRACK, 0, 0
            else:
                s[R_STATE], s[R_COUNT], s[R_ENGAGED], s[R_ERROR], s[R_PROBE] = FREQ, 0, 0, 0, 1
                s[R_MEASURE_PENDING], s[R_LEARN_PENDING] = 0, 1
    elif state == TRACK:
        if hop_now:
            s[R_STATE], s[R_COUNT], s[R_GEAR], s[R_MISSES] = LADDER_STATE, 0, 1, 0
            if not word_room:
                s[R_BAND] = band + 1 if near_low else band - 1
            s[R_HOPPING] = 1
            s[R_LEARN_PENDING] = 1 if word_room and (s[R_MEAN_VALID] or block_end) else 0
            s[R_HOPS] = (s[R_HOPS] + 1) & 3
            s[R_MOVES] += 1

    # LOOP FILTER REGISTERS
    s[R_HELD_P] = 0 if hold_proportional else gear_p
    s[R_HELD_I] = 0 if hold_integral else gear_i
    if load:
        s[R_INTEGRAL], s[R_RESIDUE], s[R_CODE], s[R_TOTAL] = load_word, 0, load_word >> FRACTION_BITS, 0
    elif run:
        s[R_INTEGRAL] = (rung_total >> 5) & WORD_MAX if step_down else integral_next
        s[R_RESIDUE] = shaped & FRACTION_MASK
        s[R_CODE] = CODE_MAX if shaped >> 20 else shaped >> FRACTION_BITS
        s[R_TOTAL] = rung_total if average and not window_end else 0
    else:
        s[R_TOTAL] = 0

    # TRACKING WORD
    units_next = units
    if start:
        units_next = min(s[R_TRACK_PRESET], UNITS) if from_presets else UNITS_MIDDLE
    elif search_again:
        units_next = UNITS_MIDDLE
    elif go and fll_return:
        units_next = units - 1 if s[R_CROSSING_UP] else units + 1
    elif move and move_word:
        units_next = units + 1 if move_up else units - 1
    s[R_UNITS] = units_next
    s[R_TRACK] = (1 << units_next) - 1

    # DRIFT TRACKING REGISTERS
    # Registered before the steps and the word change, since they read the old ones
    old_step = s[R_STEP]
    rescale = start or learn or learn_last or units != s[R_UNITS_LAST]
    above = UNITS - 1 if units == UNITS else units
    below = 0 if units == 0 else units - 1
    # Two stages, the moved step and then the choice of it or the unit's own
    s[R_STEP_UP] = _predict(s, above, s[R_MOVED_UP], units == UNITS)
    s[R_STEP_DOWN] = _predict(s, below, s[R_MOVED_DOWN], units == 0)
    s[R_MOVED_UP] = _move_by(s, above, s[R_REACH_UP])
    s[R_MOVED_DOWN] = _move_by(s, below, s[R_REACH_DOWN])
    done = s[R_SCALE_COUNT] == 0 and not rescale
    s[R_SCALED] = 1 if s[R_SETTLED] and done else 0
    s[R_SETTLED] = 1 if done else 0
    s[R_MARGIN] = _hop_margin(old_step, s[R_HOP_MARGIN], units == 0 or units == UNITS)
    s[R_UNITS_LAST] = units

    # Correction by shift and add, then times the unit distances from the top bit
    count = s[R_SCALE_COUNT]
    if rescale:
        s[R_SCALE_COUNT] = SCALE_LOAD
    elif count == SCALE_LOAD:
        s[R_SCALE_COUNT] = SCALE_LOAD - 1
        s[R_FACTOR] = (old_step >> FRACTION_BITS) * SHARE
        s[R_PARTIAL], s[R_REACH_UP], s[R_REACH_DOWN] = 0, 0, 0
    elif count > DISTANCE_BITS:
        s[R_SCALE_COUNT] = count - 1
        s[R_PARTIAL] = (s[R_PARTIAL] + (old_step if s[R_FACTOR] & 1 else 0)) >> 1
        s[R_FACTOR] >>= 1
    elif count != 0:
        s[R_SCALE_COUNT] = count - 1
        correction = s[R_PARTIAL] >> (SHARE_SHIFT - FACTOR_BITS)
        bit = count - 1
        up = abs(above - s[R_BOUNDARY]) >> bit & 1
        down = abs(below - s[R_BOUNDARY]) >> bit & 1
        s[R_REACH_UP] = ((s[R_REACH_UP] << 1) + (correction if up else 0)) & REACH_MASK
        s[R_REACH_DOWN] = ((s[R_REACH_DOWN] << 1) + (correction if down else 0)) & REACH_MASK

    if not taking:
        s[R_BLOCK], s[R_BLOCK_TOTAL] = 0, 0
    else:
        s[R_BLOCK] = (s[R_BLOCK] + 1) & 127
        s[R_BLOCK_TOTAL] = 0 if block_end else block_total
        if block_end:
            s[R_MEAN_LAST] = block_mean
    if start or move:
        s[R_MEAN_VALID] = 0
    elif block_end:
        s[R_MEAN_VALID] = 1
    s[R_WORD_LAST] = word
    s[R_TAKING] = 1 if averaging and not start and not move else 0
    if start and not (from_presets and s[R_STEP_PRESET] == 0):
        s[R_STEP] = s[R_STEP_PRESET] << FRACTION_BITS
        s[R_STEP_VALID] = 1 if s[R_STEP_PRESET] != 0 else 0
        s[R_BOUNDARY_VALID] = 0
        s[R_UNIT_KNOWN] = 0
        s[R_LEARN_LAST] = 0
    else:
        crossing = s[R_CROSSING]
        if move:
            s[R_MEAN_BEFORE] = block_mean if block_end else s[R_MEAN_LAST]
        if move and move_word:
            s[R_CROSSING] = units if move_up else units - 1
            s[R_CROSSING_UP] = int(move_up)
        s[R_LEARN_LAST] = 1 if learn else 0
        if learn_last:
            learnt = 0 if difference < 0 else difference
            s[R_STEP] = learnt
            s[R_STEP_VALID], s[R_BOUNDARY], s[R_BOUNDARY_VALID] = 1, crossing, 1
            s[R_UNIT_STEP + crossing] = learnt >> UNIT_FRACTION_SHIFT
            s[R_UNIT_KNOWN] |= 1 << crossing
            s[R_LEARNT] += 1

    # SYNCHRONISER AND LOCK
    s[R_MEASURED] = (s[R_MEASURED] << 1 & 2) | (1 if state == MEASURE else 0)
    s[R_SYNCED], s[R_COUNT_PREV] = capture, count_now
    if slip or start or not enable:
        s[R_LOCK_CYCLE], s[R_ONES], s[R_LOCKED] = 0, 0, 0
        s[R_ONES_1], s[R_ONES_2], s[R_ONES_3] = EVEN, EVEN, EVEN
    elif not judging:
        s[R_LOCK_CYCLE], s[R_ONES] = 0, 0
        s[R_ONES_1], s[R_ONES_2], s[R_ONES_3] = EVEN, EVEN, EVEN
        if not hopping:
            s[R_LOCKED] = 0
    else:
        ones = s[R_ONES] + lead
        if s[R_LOCK_CYCLE] == LOCK_WINDOW - 1:
            balanced = ONES_MIN <= ones <= ONES_MAX
            span = ones + s[R_ONES_1] + s[R_ONES_2] + s[R_ONES_3]
            s[R_ONES] = 0
            s[R_ONES_1], s[R_ONES_2], s[R_ONES_3] = ones, s[R_ONES_1], s[R_ONES_2]
            s[R_LOCKED] = 1 if SPAN_MIN <= span <= SPAN_MAX and (s[R_LOCKED] or balanced) else 0
        else:
            s[R_ONES] = ones
        s[R_LOCK_CYCLE] = (s[R_LOCK_CYCLE] + 1) % LOCK_WINDOW

    # REGISTER WRITES
    written = we == 1 and addr == CTRL
    s[R_CTRL_WRITTEN] = 1 if written else 0
    s[R_RATIO_MOVED] = 1 if written and enable and _ratio_of(wdata >> 1 & 3) != _ratio_of(ratio_select) else 0
    if we:
        if addr == CTRL:
            s[R_CTRL] = wdata
        elif addr == BAND_PRESET:
            s[R_BAND_PRESET] = wdata
        elif addr == CODE_PRESET:
            s[R_CODE_PRESET] = wdata
        elif addr == GAIN_P:
            s[R_GAIN_P] = wdata
        elif addr == GAIN_I:
            s[R_GAIN_I] = wdata
        elif addr == HOP_MARGIN:
            s[R_HOP_MARGIN] = wdata
        elif addr == WAKE_CYCLES:
            s[R_WAKE] = wdata
        elif addr == STEP_PRESET:
            s[R_STEP_PRESET] = wdata
        elif addr == TRACK_PRESET:
            s[R_TRACK_PRESET] = wdata


@njit
def _gray(value):
    return value ^ (value >> 1)


OUTPUTS = 8     # code, band, ratio, bias_en, locked, cal_fail, rdata, track


@njit
def _outputs(s, addr, out):
    out[0] = s[R_CODE]
    out[1] = s[R_BAND]
    out[2] = _ratio(s)
    out[3] = s[R_BIAS_EN]
    out[4] = s[R_LOCKED]
    out[5] = s[R_CAL_FAIL]
    out[6] = _read(s, addr)
    out[7] = s[R_TRACK]


class Controller:
    """The logic alone, clocked from Python with the inputs of each rising edge of ref_clk and each of div_clk."""

    def __init__(self):
        self.state = controller_reset()

    def clock(self, we, addr, wdata, lead, capture):
        _clock(self.state, int(we), int(addr), int(wdata), int(lead), int(capture))

    def divided_edge(self):
        _divided_edge(self.state)

    def outputs(self, addr):
        out = np.zeros(OUTPUTS, dtype=np.int64)
        _outputs(self.state, int(addr), out)
        return tuple(int(value) for value in out)


# CLOSED LOOP
# Analog state, in seconds and output cycles
(A_CYCLE, A_SINCE, A_REMAINING, A_FREQUENCY, A_LEAD, A_COUNT, A_CAPTURE, A_CARRY, A_ERROR, A_UNWRAPPED, A_ANCHOR,
 A_OUTPUT_SLIPS, A_REFERENCE_SLIPS, A_PEAK, A_MEASURING, A_UNLOCKED, A_BAND, A_LOGGED, A_TRACK, A_MOVES_LOGGED,
 A_PHASE_EARLIER, A_PHASE_LATER, A_ROW_EARLIER, A_ROW_LATER, ANALOG_SIZE) = range(25)
FORCED_SHARE = 0.25     # frequency offset that rails the frequency loop in a forced retry

# Divider moves
MOVE_NET_MAX = 2                    # output periods either way
MOVE_LOG_ROWS = 256
(M_CYCLE, M_PHASE, M_LATER, M_NET, M_STEP, MOVE_COLUMNS) = range(6)

# Drift hops as met
# A hop within NEAREST_SPAN of a measured temperature takes that temperature's
# figures, and one between two measured temperatures takes both, interpolated.
NEAREST_SPAN = 5.0                  # deg C
HOP_LOG_ROWS = 256
(L_CYCLE, L_TEMPERATURE, L_OLD, L_NEW, L_CODE_BEFORE, L_CODE_AFTER, L_PREDICTED, L_MEASURED, L_LAG, L_STEP,
 L_IN_RAMP, L_KIND, L_UNIT, LOG_COLUMNS) = range(14)
# Kinds of logged move
BAND_HOP, WORD_HOP, WORD_SET = range(3)    # word set: a word move that is no drift hop
MOVE_KINDS = ("band hop", "word hop", "word set")

# Recorded columns
# edges counts the divided edges between the falling edges of ref_clk about the
# row's rising edge, and edges_before those of them up to the rising edge.
TRACE_COLUMNS = ("lead", "edges", "we", "addr", "wdata", "code", "band", "ratio", "bias_en", "locked", "cal_fail",
                 "rdata", "track", "edges_before")


@njit
def _oscillator(temperatures, low, high, band, code, temperature):
    if temperatures.size == 1:
        index, share = 0, 0.0
    else:
        index = np.searchsorted(temperatures, temperature) - 1
        index = min(max(index, 0), temperatures.size - 2)
        share = (temperature - temperatures[index]) / (temperatures[index + 1] - temperatures[index])
    if share == 0.0:
        f_low, f_high = low[index, band], high[index, band]
    else:
        f_low = low[index, band] + share * (low[index + 1, band] - low[index, band])
        f_high = high[index, band] + share * (high[index + 1, band] - high[index, band])
    return f_low + (f_high - f_low) * code / CODE_MAX


@njit
def _period_shift(temperatures, unit, track, temperature):
    """Period that the tracking word adds to the middle word's, s."""
    if temperatures.size == 1:
        index, share = 0, 0.0
    else:
        index = np.searchsorted(temperatures, temperature) - 1
        index = min(max(index, 0), temperatures.size - 2)
        share = (temperature - temperatures[index]) / (temperatures[index + 1] - temperatures[index])
    shift = 0.0
    for k in range(UNITS):
        value = unit[index, k]
        if share != 0.0:
            value += share * (unit[index + 1, k] - value)
        shift += value * ((track >> k & 1) - (1 if k < UNITS_MIDDLE else 0))
    return shift


@njit
def hop_weights(temperatures, temperature):
    """Indices i, j of the measured temperatures that a hop at temperature takes, and the weight of i."""
    nearest = np.argmin(np.abs(temperatures - temperature))
    if (temperatures.size == 1 or abs(temperatures[nearest] - temperature) <= NEAREST_SPAN
            or temperature <= temperatures[0] or temperature >= temperatures[-1]):
        return nearest, nearest, 1.0
    index = np.searchsorted(temperatures, temperature) - 1
    share = (temperature - temperatures[index]) / (temperatures[index + 1] - temperatures[index])
    return index, index + 1, 1.0 - share


@njit
def _nearest_phase(phases, phase):
    """Index of the entry of phases nearest phase, round the reference period."""
    phase %= REF_PERIOD
    best, distance = 0, np.inf
    for index in range(phases.size):
        gap = abs(phase - phases[index])
        gap = min(gap, REF_PERIOD - gap)
        if gap < distance:
            best, distance = index, gap
    return best


@njit(nogil=True)
def _run(s, a, cycles, writes, read_addr, temperatures, low, high, temperature, slope, settling, sigma, offset, seed,
         forced, lag_released, lag_grounded, scale, hop_temperatures, hop_steps, hop_lags, hop_log, stop_on_lock,
         trace, errors, unit, has_unit, unit_lags, move_ratio, move_phases, move_nets, move_log):
    """Logic and oscillator for up to cycles reference cycles; returns the cycles run.

    A rising edge of ref_clk runs the logic with the decision of the reference edge
    before it and the Gray count taken on the falling edge between them. The band and
    code it sets take effect after settling, and each divided period takes the
    modulus that the logic drives when it starts. Each band runs at its table
    frequency times its entry of scale.

    A drift hop whose step and lag were measured (hop_steps and hop_lags, by old band,
    new band and measured temperature) delays the phase by the measured lag, and
    rescales the new band so that the code before the hop, moved by the measured
    step, gives the frequency before it. Any other band change of the running ring
    delays its phase by lag_released a unit whose plates it releases and lag_grounded
    a unit that it grounds. A lag acts as a step when the change takes effect. Every
    drift hop is entered in hop_log.

    The ring runs at the frequency of the tracking word that the logic drives, through
    the unit table unit (has_unit false: none, and any word but the middle one stops the
    run). A word move delays the phase by unit_lags of each unit switched, or not at all
    where that is NaN, and every word move of the running ring is entered in hop_log.

    Each divided edge clocks the divider program. A toggle of align_move gives one step
    period, the divided period that starts on the second divided edge after it, and that
    period takes the base modulus plus the net move of move_nets (columns later and
    earlier) at the entry of move_phases nearest the toggle's phase, the time from the
    last divided edge to the reference edge that toggled it. With move_ratio 0 there is
    no table and the step period takes the program's N + 1 or N - 1. Every toggle of the
    running ring is entered in move_log, and its net move when its step period starts.
    """
    np.random.seed(seed)
    out = np.zeros(OUTPUTS, dtype=np.int64)
    half = REF_PERIOD / 2
    next_write = 0
    while next_write < writes.shape[0] and writes[next_write, 0] < a[A_CYCLE]:
        next_write += 1
    for k in range(cycles):
        cycle = int(a[A_CYCLE])
        we, addr, wdata = 0, read_addr, 0
        if next_write < writes.shape[0] and writes[next_write, 0] == cycle:
            we, addr, wdata = 1, writes[next_write, 1], writes[next_write, 2]
            next_write += 1
        lead_in = int(a[A_LEAD])
        moves, code_before, integral_before = s[R_MOVES], s[R_CODE], s[R_INTEGRAL]
        align_before = s[R_ALIGN_MOVE]
        _clock(s, we, addr, wdata, lead_in, int(a[A_CAPTURE]))
        _outputs(s, addr, out)
        now = temperature + slope * cycle
        f_prev = a[A_FREQUENCY]

        # ALIGNMENT MOVES
        toggled = s[R_ALIGN_MOVE] ^ align_before
        for bit in range(2):
            if toggled >> bit & 1:
                a[A_PHASE_EARLIER + bit] = a[A_SINCE]
                a[A_ROW_EARLIER + bit] = -1.0
                if out[3] == 1 and f_prev > 0:
                    row = int(a[A_MOVES_LOGGED])
                    if row < move_log.shape[0]:
                        move_log[row, M_CYCLE] = cycle
                        move_log[row, M_PHASE] = a[A_SINCE]
                        move_log[row, M_LATER] = bit
                        move_log[row, M_NET] = 0.0
                        move_log[row, M_STEP] = s[R_ALIGN_STEPS]
                        a[A_ROW_EARLIER + bit] = row
                    a[A_MOVES_LOGGED] += 1

        # BAND CHANGE
        lag = 0.0
        old_band, new_band = int(a[A_BAND]), out[1]
        if f_prev > 0 and out[3] == 1 and new_band != old_band:
            lag = lag_released * (old_band & ~new_band & 63) + lag_grounded * (new_band & ~old_band & 63)
            if s[R_MOVES] != moves:
                i, j, w = hop_weights(hop_temperatures, now)
                step = w * hop_steps[old_band, new_band, i] + (1 - w) * hop_steps[old_band, new_band, j]
                held = w * hop_lags[old_band, new_band, i] + (1 - w) * hop_lags[old_band, new_band, j]
                measured = np.isfinite(step) and np.isfinite(held)
                if measured:
                    lag = held
                    direction = 1.0 if new_band > old_band else -1.0
                    scale[new_band] = (scale[old_band] * _oscillator(temperatures, low, high, old_band, code_before, now)
                                       / _oscillator(temperatures, low, high, new_band, code_before + direction * step,
                                                     now))
                row = int(a[A_LOGGED])
                if row < hop_log.shape[0]:
                    hop_log[row, L_CYCLE] = cycle
                    hop_log[row, L_TEMPERATURE] = now
                    hop_log[row, L_OLD] = old_band
                    hop_log[row, L_NEW] = new_band
                    hop_log[row, L_CODE_BEFORE] = code_before
                    hop_log[row, L_CODE_AFTER] = out[0]
                    hop_log[row, L_PREDICTED] = abs(s[R_INTEGRAL] - integral_before) / (1 << FRACTION_BITS)
                    hop_log[row, L_MEASURED] = 1.0 if measured else 0.0
                    hop_log[row, L_LAG] = lag
                    hop_log[row, L_STEP] = step if measured else np.nan
                    hop_log[row, L_IN_RAMP] = a[A_MEASURING]
                    hop_log[row, L_KIND] = BAND_HOP
                    hop_log[row, L_UNIT] = -1
                a[A_LOGGED] += 1
        a[A_BAND] = new_band

        # WORD CHANGE
        old_track, new_track = int(a[A_TRACK]), out[7]
        if out[3] == 1 and new_track != TRACK_RESET and not has_unit:
            raise ModelError("the logic moved the tracking word of an oscillator with no unit table")
        if f_prev > 0 and out[3] == 1 and new_track != old_track:
            switched = old_track ^ new_track
            first_unit = -1
            held = 0.0
            for bit in range(UNITS):
                if switched >> bit & 1:
                    if first_unit < 0:
                        first_unit = bit
                    i, j, w = hop_weights(temperatures, now)
                    direction = 0 if new_track >> bit & 1 else 1
                    held += w * unit_lags[i, bit, direction] + (1 - w) * unit_lags[j, bit, direction]
            measured = np.isfinite(held)
            if measured:
                lag += held
            row = int(a[A_LOGGED])
            if row < hop_log.shape[0]:
                hop_log[row, L_CYCLE] = cycle
                hop_log[row, L_TEMPERATURE] = now
                hop_log[row, L_OLD] = s[R_UNITS_LAST]
                hop_log[row, L_NEW] = s[R_UNITS]
                hop_log[row, L_CODE_BEFORE] = code_before
                hop_log[row, L_CODE_AFTER] = out[0]
                hop_log[row, L_PREDICTED] = abs(s[R_INTEGRAL] - integral_before) / (1 << FRACTION_BITS)
                hop_log[row, L_MEASURED] = 1.0 if measured else 0.0
                hop_log[row, L_LAG] = held if measured else 0.0
                hop_log[row, L_STEP] = np.nan
                hop_log[row, L_IN_RAMP] = a[A_MEASURING]
                hop_log[row, L_KIND] = WORD_HOP if s[R_MOVES] != moves else WORD_SET
                hop_log[row, L_UNIT] = first_unit
            a[A_LOGGED] += 1
        a[A_TRACK] = new_track

        # OSCILLATOR
        base = 8 + _ratio_of(s[R_CTRL] >> 1 & 3)
        f_new = 0.0
        if out[3] == 1:
            f_new = _oscillator(temperatures, low, high, new_band, out[0], now) * scale[new_band]
            if has_unit:
                f_new /= 1 + f_new * _period_shift(temperatures, unit, new_track, now)
            if s[R_STATE] == FREQ and s[R_RETRIES] < forced:
                f_new *= 1 + FORCED_SHARE if s[R_RETRIES] % 2 == 0 else 1 - FORCED_SHARE
        if sigma > 0 and f_new > 0:
            a[A_REMAINING] += np.random.standard_normal() * sigma * f_new

        # DETECTOR
        remaining = a[A_REMAINING]
        if f_prev > 0 and remaining <= f_prev * settling:
            ahead = remaining / f_prev
        elif f_new > 0:
            ahead = settling + (remaining - f_prev * settling) / f_new
        else:
            ahead = np.inf
        behind = a[A_SINCE]
        error = behind if behind < ahead else -ahead
        a[A_LEAD] = 1.0 if error + offset > 0 else 0.0

        # PHASE RECORD
        if a[A_MEASURING] > 0:
            change = error - a[A_ERROR]
            if change >= half:
                change -= REF_PERIOD
                a[A_REFERENCE_SLIPS] += 1
            elif change < -half:
                change += REF_PERIOD
                a[A_REFERENCE_SLIPS] += 1
            a[A_UNWRAPPED] += change
            period_out = REF_PERIOD / base
            while a[A_UNWRAPPED] - a[A_ANCHOR] >= period_out:
                a[A_ANCHOR] += period_out
                a[A_OUTPUT_SLIPS] += 1
            while a[A_UNWRAPPED] - a[A_ANCHOR] <= -period_out:
                a[A_ANCHOR] -= period_out
                a[A_OUTPUT_SLIPS] += 1
            a[A_PEAK] = max(a[A_PEAK], abs(error))
            if out[4] == 0:
                a[A_UNLOCKED] += 1
        a[A_ERROR] = error

        # DIVIDED EDGES
        # Each divided edge clocks the divider program, and the period that it
        # starts takes the modulus that the program then drives, or the
        # table's net move in a step period.
        edges = int(a[A_CARRY])
        before = edges
        for piece in range(3):
            if piece == 0:
                length, f = settling, f_prev
            elif piece == 1:
                length, f = half - settling, f_new
            else:
                length, f = half, f_new
            if piece == 1:
                a[A_REMAINING] += lag * f_new
            left = length
            while f > 0 and a[A_REMAINING] <= f * left:
                left -= a[A_REMAINING] / f
                step = _divided_edge(s)
                modulus = 8 + _ratio(s)
                if step == 1 or step == 2:
                    later = step >> 1
                    if move_ratio != 0:
                        if base != move_ratio:
                            raise ModelError("the divider moves were measured at another ratio than the loop runs")
                        nearest = _nearest_phase(move_phases, a[A_PHASE_EARLIER + later])
                        modulus = base + move_nets[nearest, 1 - later]
                    row = int(a[A_ROW_EARLIER + later])
                    if row >= 0:
                        move_log[row, M_NET] = modulus - base
                        a[A_ROW_EARLIER + later] = -1.0
                a[A_REMAINING] = modulus
                a[A_SINCE] = 0.0
                a[A_COUNT] = (int(a[A_COUNT]) + 1) % 256
                edges += 1
            if f > 0:
                a[A_REMAINING] -= f * left
            a[A_SINCE] += left
            if piece == 1:
                a[A_CAPTURE] = _gray(int(a[A_COUNT]))
                if trace.shape[0] > k:
                    trace[k, 1] = edges
                edges = 0
        a[A_CARRY] = edges
        a[A_FREQUENCY] = f_new

        if trace.shape[0] > k:
            trace[k, 0] = lead_in
            trace[k, 2] = we
            trace[k, 3] = addr
            trace[k, 4] = wdata
            for column in range(OUTPUTS):
                trace[k, 5 + column] = out[column]
            trace[k, 5 + OUTPUTS] = before
        if errors.shape[0] > k:
            errors[k] = error
        a[A_CYCLE] += 1
        if stop_on_lock and (out[4] == 1 or out[5] == 1):
            return k + 1
    return cycles


def gain_register(gain):
    """GAIN_P or GAIN_I byte {shift[7:3], mantissa[2:0]} of a gain in word LSBs."""
    gain = _whole("gain", gain, 0)
    if gain == 0:
        return 0
    shift = 0
    while gain % 2 == 0 and gain > 7:
        gain //= 2
        shift += 1
    if gain > 7 or shift > 31:
        raise ModelError(f"gain {gain << shift} is not a mantissa of 3 bits and a shift of 5")
    return shift << 3 | gain


def ctrl_register(ratio, preset=False, hop_enable=True, first_rung=0):
    if ratio not in RATIOS:
        raise ModelError(f"ratio {ratio!r} is not one of {RATIOS}")
    return first_rung << 5 | int(hop_enable) << 4 | int(preset) << 3 | RATIOS.index(ratio) << 1 | 1


@dataclass
class HopTable:
    """Drift hops measured on the ring: step (codes) and lag (s) by old band, new band and temperature.

    Entries that were not measured hold NaN.
    """

    temperatures: np.ndarray    # deg C, ascending
    steps: np.ndarray           # [old band, new band, temperature]
    lags: np.ndarray

    def __post_init__(self):
        self.temperatures = np.asarray(self.temperatures, dtype=float)
        size = self.temperatures.size
        if size == 0 or not np.all(np.isfinite(self.temperatures)) or np.any(np.diff(self.temperatures) <= 0):
            raise ModelError(f"hop temperatures {self.temperatures.tolist()} are not finite and ascending")
        for name in ("steps", "lags"):
            value = np.ascontiguousarray(getattr(self, name), dtype=float)
            if value.shape != (BANDS, BANDS, size):
                raise ModelError(f"hop {name} must be {(BANDS, BANDS, size)}, got {value.shape}")
            setattr(self, name, value)

    @classmethod
    def empty(cls, temperatures):
        size = len(temperatures)
        return cls(temperatures, np.full((BANDS, BANDS, size), np.nan), np.full((BANDS, BANDS, size), np.nan))

    def enter(self, temperature, old, new, step, lag):
        index = np.flatnonzero(self.temperatures == temperature)
        if index.size != 1:
            raise ModelError(f"{temperature!r} is not a hop temperature")
        _whole("old band", old, 0, BANDS - 1)
        _whole("new band", new, 0, BANDS - 1)
        if abs(new - old) != 1:
            raise ModelError(f"a drift hop moves one band, not {old} to {new}")
        self.steps[old, new, index[0]] = _real("step", step, 0.0, CODE_MAX)
        self.lags[old, new, index[0]] = _real("lag", lag, -REF_PERIOD / 2, REF_PERIOD / 2)


@dataclass
class DividerMoves:
    """Net moves of the divided edge, in output periods, of one alignment move of N + 1 or N - 1.

    A phase is the delay of the reference edge that toggles align_move after a divided
    rising edge, and a move issued between two phases takes the nearer one's net move.
    """

    ratio: int              # N of the base program
    phases: np.ndarray      # s, ascending in [0, REF_PERIOD)
    later: np.ndarray       # net move at N + 1, wanted +1
    earlier: np.ndarray     # at N - 1, wanted -1

    def __post_init__(self):
        if isinstance(self.ratio, bool) or not isinstance(self.ratio, (int, np.integer)) or self.ratio not in RATIOS:
            raise ModelError(f"divider move ratio {self.ratio!r} is not one of {RATIOS}")
        self.ratio = int(self.ratio)
        phases = _array("divider move phases", self.phases)
        if (phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases))
                or np.any(np.diff(phases) <= 0) or phases[0] < 0 or phases[-1] >= REF_PERIOD):
            raise ModelError(f"divider move phases {phases.tolist()} are not finite and ascending "
                             f"in [0, {REF_PERIOD:g}) s")
        self.phases = phases
        for name in ("later", "earlier"):
            value = _array(f"{name} divider moves", getattr(self, name))
            if (value.shape != phases.shape or not np.all(np.isfinite(value)) or np.any(value != np.round(value))
                    or np.any(np.abs(value) > MOVE_NET_MAX)):
                raise ModelError(f"{name} divider moves {value.tolist()} are not {phases.size} whole moves "
                                 f"within {-MOVE_NET_MAX} .. {MOVE_NET_MAX}")
            setattr(self, name, value.astype(np.int64))

    @classmethod
    def exact(cls, ratio, phases):
        size = len(phases)
        return cls(ratio, phases, np.ones(size), -np.ones(size))

    def net(self, later, phase):
        """Net move of a move issued phase seconds after a divided rising edge."""
        index = _nearest_phase(self.phases, _real("phase", phase))
        return int((self.later if later else self.earlier)[index])

    def wrong(self):
        """Entries whose net move is not the wanted one."""
        return int(np.count_nonzero(self.later != 1) + np.count_nonzero(self.earlier != -1))

    @property
    def nets(self):
        return np.ascontiguousarray(np.column_stack([self.later, self.earlier]), dtype=np.int64)


def _array(name, value):
    try:
        return np.array(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} {value!r} are not numbers") from error


def move_kind(later, net):
    """right, lost, reversed or doubled, for a net move of the divided edge against the wanted one."""
    wanted = 1 if later else -1
    if net == wanted:
        return "right"
    if net == 0:
        return "lost"
    return "reversed" if net * wanted < 0 else "doubled"


@dataclass(frozen=True)
class AlignMove:
    cycle: int              # of the reference edge that toggled align_move
    phase: float            # s from the last divided rising edge to that reference edge
    later: bool             # N + 1, else N - 1
    net: int                # output periods that the divided edge moved later
    step: int               # of the alignment, from 1

    @property
    def kind(self):
        return move_kind(self.later, self.net)


@dataclass(frozen=True)
class HopEvent:
    cycle: int
    temperature: float      # deg C
    old: int                # band of a band hop, set units of a word move
    new: int
    code_before: int
    code_after: int
    predicted: float        # the logic's step, codes
    measured: bool          # the hop took a measured step and lag
    lag: float              # s, applied
    step: float             # codes, applied, NaN when not measured
    in_ramp: bool           # after the ramp's lock
    kind: str = MOVE_KINDS[BAND_HOP]
    unit: int = -1          # first unit that a word move switched


class ClosedLoop:
    """Logic bit-exact with the RTL around an oscillator.Oscillator, the divider and the detector.

    Time runs in reference cycles from the first edge after reset. Ring noise is a random
    walk of parameters.ring_sigma seconds a reference cycle, and the detector reads an edge
    as early when the reference edge minus the divided edge plus parameters.offset is
    positive. hops, a HopTable, gives drift hops their measured step and lag, and moves,
    a DividerMoves, gives the alignment's moves the divider's net moves, which are exact
    without it.
    """

    def __init__(self, oscillator, parameters=None, temperature=27.0, seed=1, forced_retries=0, hops=None,
                 moves=None):
        self.parameters = parameters if parameters is not None else Parameters()
        self.oscillator = oscillator
        self.temperatures = np.asarray(oscillator.temperatures, dtype=float)
        self.low = np.ascontiguousarray(oscillator.low, dtype=float)
        self.high = np.ascontiguousarray(oscillator.high, dtype=float)
        self.temperature = _real("temperature", temperature, -273.0, 1000.0)
        self.slope = 0.0                  # deg C a reference cycle
        self.origin = 0                   # cycle at which temperature holds
        self.seed = _whole("seed", seed, 0)
        self.forced = _whole("forced_retries", forced_retries, 0, RETRIES_MAX)
        self.runs = 0
        self.logic = controller_reset()
        self.analog = np.zeros(ANALOG_SIZE)
        rng = np.random.default_rng(self.seed)
        self.analog[A_REMAINING] = rng.uniform(0, self.parameters.ratio)
        self.analog[A_SINCE] = REF_PERIOD
        self.analog[A_TRACK] = TRACK_RESET
        self.analog[A_ROW_EARLIER] = self.analog[A_ROW_LATER] = -1.0
        self.scale = np.ones(BANDS)
        size = self.temperatures.size
        self.has_unit = oscillator.unit is not None
        self.unit = np.ascontiguousarray(oscillator.unit if self.has_unit else np.zeros((size, UNITS)), dtype=float)
        lags = oscillator.unit_lags
        self.unit_lags = np.ascontiguousarray(lags if lags is not None else np.full((size, UNITS, 2), np.nan),
                                              dtype=float)
        if hops is None:
            hops = HopTable.empty(self.temperatures)
        elif not isinstance(hops, HopTable):
            raise ModelError(f"hops {hops!r} is not a HopTable")
        self.hops = hops
        self.hop_log = np.zeros((HOP_LOG_ROWS, LOG_COLUMNS))
        if moves is not None:
            if not isinstance(moves, DividerMoves):
                raise ModelError(f"moves {moves!r} is not a DividerMoves")
            if moves.ratio != self.parameters.ratio:
                raise ModelError(f"divider moves measured at ratio {moves.ratio} for a loop at {self.parameters.ratio}")
        self.moves = moves
        self.move_log = np.zeros((MOVE_LOG_ROWS, MOVE_COLUMNS))

    @property
    def cycle(self):
        return int(self.analog[A_CYCLE])

    def state(self, index):
        return int(self.logic[index])

    def run(self, cycles, writes=(), read_addr=STATUS, stop_on_lock=False, record=False):
        """Run cycles reference cycles; writes are (cycle, address, data). Returns the trace and the errors."""
        cycles = _whole("cycles", cycles, 1)
        table = np.array(sorted(writes), dtype=np.int64).reshape(-1, 3)
        trace = np.zeros((cycles if record else 0, len(TRACE_COLUMNS)), dtype=np.int64)
        errors = np.zeros(cycles if record else 0)
        temperature = self.temperature - self.slope * self.origin
        self.runs += 1
        if self.moves is None:
            move_ratio, move_phases, move_nets = 0, np.zeros(1), np.zeros((1, 2), dtype=np.int64)
        else:
            move_ratio, move_phases, move_nets = self.moves.ratio, self.moves.phases, self.moves.nets
        done = _run(self.logic, self.analog, cycles, table, read_addr, self.temperatures, self.low, self.high,
                    temperature, self.slope, self.parameters.settling, self.parameters.ring_sigma,
                    self.parameters.offset, self.seed * 1000 + self.runs, self.forced, *self.parameters.hop_lag,
                    self.scale, self.hops.temperatures, self.hops.steps, self.hops.lags, self.hop_log, stop_on_lock,
                    trace, errors, self.unit, self.has_unit, self.unit_lags, move_ratio, move_phases, move_nets,
                    self.move_log)
        return trace[:done], errors[:done]

    def align_moves(self):
        """Every move of the divided edge that the logic made by its program, in order."""
        count = int(self.analog[A_MOVES_LOGGED])
        if count > MOVE_LOG_ROWS:
            raise ModelError(f"{count} divider moves, more than the {MOVE_LOG_ROWS} that the log holds")
        return [AlignMove(int(row[M_CYCLE]), float(row[M_PHASE]), bool(row[M_LATER]), int(row[M_NET]), int(row[M_STEP]))
                for row in self.move_log[:count]]

    def hop_events(self):
        """Every drift hop so far, in order."""
        count = int(self.analog[A_LOGGED])
        if count > HOP_LOG_ROWS:
            raise ModelError(f"{count} drift hops, more than the {HOP_LOG_ROWS} that the log holds")
        return [HopEvent(int(row[L_CYCLE]), float(row[L_TEMPERATURE]), int(row[L_OLD]), int(row[L_NEW]),
                         int(row[L_CODE_BEFORE]), int(row[L_CODE_AFTER]), float(row[L_PREDICTED]),
                         bool(row[L_MEASURED]), float(row[L_LAG]), float(row[L_STEP]), bool(row[L_IN_RAMP]),
                         MOVE_KINDS[int(row[L_KIND])], int(row[L_UNIT]))
                for row in self.hop_log[:count]]

    def start_measuring(self):
        """Count slips and the peak phase error from here on."""
        a = self.analog
        a[A_MEASURING] = 1.0
        a[A_UNWRAPPED] = a[A_ANCHOR] = a[A_ERROR]
        a[A_OUTPUT_SLIPS] = a[A_REFERENCE_SLIPS] = a[A_PEAK] = a[A_UNLOCKED] = 0.0

    def shift(self, periods):
        """Move the divided edges later by periods output periods, as a disturbance of the ring."""
        self.analog[A_REMAINING] += _real("periods", periods, -self.parameters.ratio, 4 * self.parameters.ratio)

    def ramp(self, rate):
        """Change the temperature by rate deg C a reference cycle from the current cycle on."""
        self.temperature = self.temperature + self.slope * (self.cycle - self.origin)
        self.origin = self.cycle
        self.slope = _real("rate", rate, -1.0, 1.0)


def program(parameters, hop_enable=True, preset=None, first_rung=4):
    """Register writes of a start, one a cycle, the CTRL write last; preset is (band, code) or None."""
    writes = [(GAIN_P, gain_register(parameters.gain_p)), (GAIN_I, gain_register(parameters.gain_i)),
              (HOP_MARGIN, parameters.hop_margin), (STEP_PRESET, parameters.step_preset)]
    if preset is not None:
        writes += [(BAND_PRESET, _whole("band", preset[0], 0, 63)), (CODE_PRESET, _whole("code", preset[1], 0, 255))]
    writes.append((CTRL, ctrl_register(parameters.ratio, preset=preset is not None, hop_enable=hop_enable,
                                       first_rung=first_rung if preset is not None else 0)))
    return [(cycle, address, value) for cycle, (address, value) in enumerate(writes)]


@dataclass
class ColdStart:
    lock_cycle: int         # reference cycles from the CTRL write that enables the loop to locked, None if never
    cal_fail: bool
    retries: int            # frequency-loop retries
    hops: int               # drift hops
    band: int
    code: int
    step: float             # learnt band step, codes
    loop: ClosedLoop
    trace: np.ndarray       # one row a cycle, TRACE_COLUMNS
    errors: np.ndarray      # reference edge minus divided edge, s


def cold_start(oscillator, parameters, temperature=27.0, forced_retries=0, seed=1, max_cycles=4000, hops=None,
               moves=None):
    """Start without presets at temperature (deg C) until locked, cal_fail or max_cycles reference cycles.

    lock_cycle counts reference cycles (10 ns) from the CTRL write that enables the loop.
    forced_retries (0 to 2) offsets the oscillator in the model alone, by +25 % and then
    -25 %, while the frequency loop runs its first attempts, so that they rail the DAC.
    moves, a DividerMoves, gives the alignment's moves as the divider makes them.
    """
    loop = ClosedLoop(oscillator, parameters, temperature, seed, forced_retries, hops, moves)
    writes = program(loop.parameters)
    enable = writes[-1][0]
    trace, errors = loop.run(_whole("max_cycles", max_cycles, 1), writes, stop_on_lock=True, record=True)
    locked = bool(trace[-1, TRACE_COLUMNS.index("locked")])
    return ColdStart(trace.shape[0] - 1 - enable if locked else None, bool(loop.state(R_CAL_FAIL)),
                     loop.state(R_RETRIES), loop.state(R_MOVES), loop.state(R_BAND), loop.state(R_CODE),
                     loop.state(R_STEP) / (1 << FRACTION_BITS), loop, trace, errors)


def preset_start(loop, band, code, first_rung=PRESET_RUNG, max_cycles=4000):
    """Preset start of a running loop at band and code, which keeps the learnt step (STEP_PRESET 0).

    Returns the reference cycles from the CTRL write to locked, or None if the loop
    did not lock within max_cycles.
    """
    if loop.state(R_STEP_PRESET) != 0:
        raise ModelError("a preset start keeps the learnt step only with STEP_PRESET at 0")
    at = loop.cycle
    writes = [(at, BAND_PRESET, _whole("band", band, 0, BANDS - 1)), (at + 1, CODE_PRESET, _whole("code", code, 0, CODE_MAX)),
              (at + 2, CTRL, ctrl_register(loop.parameters.ratio, preset=True, first_rung=first_rung))]
    loop.run(len(writes) + 1, writes)
    if loop.state(R_LOCKED) or loop.state(R_STATE) != WAKE:
        raise ModelError("the preset start did not restart the sequencer")
    loop.run(_whole("max_cycles", max_cycles, 1), stop_on_lock=True)
    if not loop.state(R_LOCKED):
        return None
    return loop.cycle - 1 - writes[-1][0]


@dataclass
class Ramp:
    slips: int              # whole output periods after lock
    peak_ps: float          # largest |phase error| after lock, ps
    hops: int               # drift hops during the ramp
    cal_fail: bool
    lock_cycle: int         # of the start that the ramp runs from, None if it never locked
    unlocked_cycles: int    # ramp cycles with locked low
    band: int = -1          # lock point at the start of the ramp
    code: int = -1
    events: list = field(default_factory=list)      # HopEvent of every drift hop from the cold start on
    step: float = math.nan  # learnt band step at the start of the ramp, codes
    boundary: int = -1      # band below the boundary that the step was learnt at, -1 for none


def ramp(oscillator, parameters, start=-40.0, stop=125.0, rate=5.0, seed=1, lock_point=None, hops=None):
    """Lock at start (deg C), then run the temperature linearly to stop at rate deg C per ms.

    The loop locks by a cold start and, when lock_point (band, code) is given, then by a
    preset start there. hops, a HopTable, gives drift hops their measured step and lag.
    """
    rate = _real("rate", rate, 1e-6, 1e3)
    begin = cold_start(oscillator, parameters, start, seed=seed, hops=hops)
    loop = begin.loop
    lock_cycle = begin.lock_cycle
    if lock_cycle is not None and lock_point is not None:
        lock_cycle = preset_start(loop, *lock_point)
    if lock_cycle is None:
        return Ramp(0, math.nan, 0, bool(loop.state(R_CAL_FAIL)), None, 0, events=loop.hop_events())
    cycles = int(round(abs(stop - start) / rate * 1e-3 / REF_PERIOD))
    loop.start_measuring()
    hops = loop.state(R_MOVES)
    band, code = loop.state(R_BAND), loop.state(R_CODE)
    step = loop.state(R_STEP) / (1 << FRACTION_BITS)
    boundary = loop.state(R_BOUNDARY) if loop.state(R_BOUNDARY_VALID) else -1
    loop.ramp(math.copysign(rate * 1e3 * REF_PERIOD, stop - start))
    loop.run(cycles)
    a = loop.analog
    return Ramp(int(a[A_OUTPUT_SLIPS]), float(a[A_PEAK]) * 1e12, loop.state(R_MOVES) - hops,
                bool(loop.state(R_CAL_FAIL)), lock_cycle, int(a[A_UNLOCKED]), band, code, loop.hop_events(), step,
                boundary)
