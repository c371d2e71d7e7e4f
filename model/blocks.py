import re
import subprocess
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import loop, measure, noise, oscillator, raw
from .session import Session

ROOT = Path(__file__).resolve().parent.parent
MAX_STEP = loop.MAX_STEP

# BAND TABLE
# A band change that opens a plate leaves it charging through its keeper for
# over a hundred ns, while closing a switch settles at once. The table therefore
# closes one more bank bit at a time, and a large code change waits out the
# bias line's tail.
CHAIN = (0, 1, 3, 7, 15, 31, 63)
LOW_CODE, HIGH_CODE = 64, 192
CLOSE_SETTLE = 12e-9
CODE_SETTLE = 30e-9
OPEN_SETTLE = 150e-9
GAIN_SETTLE = 30e-9
SPAN = 8e-9
MIN_EDGES = 6                 # slow bands at the slow corner get a longer span
MAX_SPAN = 64e-9
RING_START = 50e-9            # from the operating point with the bias on
GAIN_CODES = 16               # either side of the lock code
LOCAL_MARGIN = 1              # bands beyond the lock bands of all temperatures measured outright
LOCAL_OPEN_SETTLE = 100e-9    # the widest plate, opened, takes about 80 ns to come within 0.05 permil
LOCAL_SPAN = 32e-9            # the divider's pattern scatters a window by about 0.1 permil at this span

# START-UP
ENABLE_AT = 2e-9
START_WINDOW = 10e-9
START_TOLERANCE = 1e-3
START_CHUNK = 50e-9
START_QUIET = 100e-9          # settled when the frequency holds within START_STILL this long
START_STILL = 2e-4
STILL_WINDOW = 50e-9          # over windows long enough to average the divider's pattern out
START_LIMIT = 1.5e-6

# IMPULSE SENSITIVITY
KICK_CHARGE = 12e-15          # half and double agree; at 24 fC one kick at ss_hot made n1 cross twice
KICK_EDGE = 5e-12
KICK_TOP = 10e-12
KICKS = 36
FIRST_KICK = 60e-9
KICK_SPACING = 4.618e-9       # 4 + golden share of a 1 ns period, so the kicks spread over the cycle
KICK_QUIET = 2.5e-9
FIT_FROM = 40e-9
DRIFT_DEGREE = 4              # the ring is still settling from its operating point while it is kicked
BIAS_POINTS = 8
HARMONICS = 7

# DETECTOR
DECISION_ERROR = 15e-12
DECISION_SIGNS = (1, 1, 1, -1, -1, -1, 1, 1, 1, -1, -1, -1)
SETUP = 0.2e-9                # the logic's sampling flop
REF_EDGE = 100e-12
FIRST_REF = 1e-9

NOISE_SWEEP = "dec 4 1k 1G"
RING_NODES = ("n1", "n2", "n3")


class BlockError(RuntimeError):
    pass


def head(title, setting, temperature):
    return [
        title,
        f'.include "{setting["header"]}"',
        f'.include "{setting["netlist"]}"',
        f'.include "{ROOT / "cells" / "divider.spice"}"',
        f".temp {temperature:g}",
        f"vdda vdda 0 dc {setting['vdd']}",
    ] + [f"vp{bit} p{bit} 0 dc {loop.level(value, float(setting['vdd']))}"
         for bit, value in enumerate(loop.RATIO_BITS[loop.RATIO])]


def ring_deck(setting, temperature, band, code, enabled, extra=()):
    """Bias, DAC and ring loaded by the divider and the output buffer, as in the core."""
    vdd = float(setting["vdd"])
    lines = head("ring, DAC and bias", setting, temperature) + [".options klu", ".option method=trap"]
    # Gates are driven through 1 kohm, which gives edges of tens of ps as a kit buffer would
    for bit in range(8):
        lines += [f"vd{bit} d{bit}_source 0 dc {loop.level(code >> bit & 1, vdd)}", f"rd{bit} d{bit}_source d{bit} 1k"]
    for bit in range(6):
        lines += [f"vb{bit} b{bit}_source 0 dc {loop.level(band >> bit & 1, vdd)}", f"rb{bit} b{bit}_source b{bit} 1k"]
    lines += [
        f"ven en_source 0 dc {vdd if enabled else 0}",
        "ren en_source en 1k",
        "xbias en pbias pcas vdda 0 bias_gen",
        "xdac pbias pcas d0 d1 d2 d3 d4 d5 d6 d7 vring vdda 0 dco_dac",
        "xring vring b0 b1 b2 b3 b4 b5 dco_clk vdda 0 dco_ring",
        "xdiv dco_clk p0 p1 p2 div vdda 0 divider",
        "xout dco_clk clk_out vdda 0 clk_buffer",
        "cload clk_out 0 1p",
        "cw_dco dco_clk 0 10f",
        "cw_pbias pbias 0 10f",
        "cw_pcas pcas 0 10f",
        "cw_vring vring 0 5f",
        *extra,
        ".ic v(xring.n1)=0",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Bench:
    """One ring transient that is stepped through bands and codes as it runs."""

    def __init__(self, session, vdd, band, code):
        self.session = session
        self.vdd = vdd
        self.band = band
        self.code = code

    def set(self, band, code):
        lines = loop.source_changes(self.vdd, (self.band, self.code), (band, code))
        if lines:
            self.session.command(*lines)
        self.band, self.code = band, code

    def edges(self):
        wave = self.session.vectors(["v(clk_out)"])
        return measure.crossings(wave["time"], wave["v(clk_out)"], self.vdd / 2)

    def frequency(self, band, code, settle, span=SPAN):
        """Frequency over span after settle, with the span doubled until it holds MIN_EDGES edges."""
        self.set(band, code)
        start = self.session.now() + settle
        while True:
            self.session.run_to(start + span)
            edges = self.edges()
            if np.count_nonzero((edges >= start) & (edges < start + span)) >= MIN_EDGES or span >= MAX_SPAN:
                return float(measure.window_frequencies(edges, start, start + span, span)[0])
            span *= 2


@dataclass
class Table:
    temperature: float
    points: dict = field(default_factory=dict)     # (band, code): Hz
    startup: float = float("nan")                  # s from the enable to 0.1 %
    check: float = float("nan")                    # measured over fitted frequency, less one, in the lock band
    lock_band: int = -1
    lock_code: int = -1
    gain: float = float("nan")                     # Hz a code near the lock code
    lock_frequency: float = float("nan")
    code_delay: float = float("nan")               # equivalent delay of a code change, s
    local: dict = field(default_factory=dict)      # band: Hz at local_code, about the lock band
    local_code: int = -1
    simulated: float = 0.0


def startup(session, vdd):
    """Run from the bias enable until the frequency holds still, and return the settling time to 0.1 %."""
    session.command(f"alter ven dc = {vdd}")
    while True:
        now = session.run_to(session.now() + START_CHUNK)
        wave = session.vectors(["v(clk_out)", "v(en)"])
        enable = measure.crossings(wave["time"], wave["v(en)"], vdd / 2)
        if enable.size != 1:
            raise BlockError(f"the enable rose {enable.size} times")
        edges = measure.crossings(wave["time"], wave["v(clk_out)"], vdd / 2)
        quiet_from = now - START_QUIET
        if quiet_from > enable[0]:
            try:
                windows = measure.window_frequencies(edges, quiet_from, now, STILL_WINDOW)
            except measure.MeasureError:
                windows = None          # not running yet
            if windows is not None and np.ptp(windows) / windows[-1] < START_STILL:
                return measure.settling_time(edges, enable[0], START_WINDOW, START_TOLERANCE)
        if now > START_LIMIT:
            raise BlockError(f"the ring had not settled {START_LIMIT * 1e6:.1f} us after the enable")


def fit_bank(low):
    """Six bank weights and the band-0 frequency of 1/f = (1 + sum of set weights) / base, and the rms misfit."""
    bands = np.array(sorted(low))
    if bands.size < oscillator.BANK_BITS + 1:
        raise BlockError(f"the bank fit needs {oscillator.BANK_BITS + 1} bands or more")
    bits = (bands[:, None] >> np.arange(oscillator.BANK_BITS)) & 1
    matrix = np.column_stack([np.ones(bands.size), bits])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BlockError("the bands do not set every bank bit apart")
    inverse = np.array([1 / low[band] for band in bands])
    solution, *_ = np.linalg.lstsq(matrix, inverse, rcond=None)
    base = 1 / solution[0]
    weights = solution[1:] * base
    if np.any(weights <= 0):
        raise BlockError(f"a bank weight is not positive: {np.round(weights, 4)}")
    fitted = 1 / (matrix @ solution)
    residue = float(np.sqrt(np.mean((fitted / np.array([low[b] for b in bands]) - 1) ** 2)))
    return base, weights, residue


def fitted_rows(table):
    """Code-0 and code-255 rows of all 64 bands from the bank fit, taken as linear in code."""
    low = {band: hz for (band, code), hz in table.points.items() if code == LOW_CODE}
    high = {band: hz for (band, code), hz in table.points.items() if code == HIGH_CODE}
    base, weights, residue = fit_bank(low)
    bits = (np.arange(oscillator.BANDS)[:, None] >> np.arange(oscillator.BANK_BITS)) & 1
    load = 1 + bits @ weights
    at_low = base / load
    # The fine range as a share of the frequency, linear in the load between the measured bands
    ends = sorted(high)
    if len(ends) < 2:
        raise BlockError("the fine range needs two bands")
    loads = np.array([load[band] for band in ends])
    shares = np.array([high[band] / low[band] - 1 for band in ends])
    slope, offset = np.polyfit(loads, shares, 1)
    at_high = at_low * (1 + slope * load + offset)
    per_code = (at_high - at_low) / (HIGH_CODE - LOW_CODE)
    return at_low - LOW_CODE * per_code, at_low + (oscillator.CODE_MAX - LOW_CODE) * per_code, weights, residue


def local_misfit(table, low, high):
    """Bands measured about the lock band, and the measured over fitted frequency of each, less one."""
    if not table.local:
        return np.array([], dtype=int), np.array([])
    if not 0 <= table.local_code <= oscillator.CODE_MAX:
        raise BlockError(f"the local bands were measured at code {table.local_code}")
    bands = np.array(sorted(table.local))
    measured = np.array([table.local[band] for band in bands], dtype=float)
    if bands[0] < 0 or bands[-1] >= oscillator.BANDS:
        raise BlockError(f"local bands {bands.tolist()} are not all bands")
    if not (np.all(np.isfinite(measured)) and np.all(measured > 0)):
        raise BlockError("a local band has no positive, finite frequency")
    fitted = low[bands] + (high[bands] - low[bands]) * table.local_code / oscillator.CODE_MAX
    return bands, measured / fitted - 1


def table_rows(table):
    """Rows of the bank fit, scaled to the bands measured about the lock band.

    The bank does not add up exactly in 1/f, so the fit can miss a band step by tens
    of codes at a carry into a high bit. Each measured band is scaled to its
    measurement, and the bands beyond take the scale of the nearest measured one, so
    the table has no seam.
    """
    low, high, weights, residue = fitted_rows(table)
    bands, misfit = local_misfit(table, low, high)
    if bands.size:
        scale = np.interp(np.arange(oscillator.BANDS), bands, 1 + misfit)
        low, high = low * scale, high * scale
    return low, high, weights, residue


class Reach:
    """Bands from the lowest to the highest lock band of all the tables, once each table has found its own.

    A drift hop takes the loop from the lock band of one tabulated temperature toward
    that of the next, and the table between them is interpolated, so every table
    measures every band that either end uses.
    """

    def __init__(self, tables=1):
        self.barrier = threading.Barrier(tables)
        self.locks = []
        self.lock_point = None          # the corner table's lock band and code
        self.passed = threading.Event()

    def bands(self, band, code=None):
        self.locks.append(band)
        if code is not None:
            self.lock_point = (band, code)
        try:
            self.barrier.wait()
        except threading.BrokenBarrierError:
            raise BlockError("another band table failed before its lock band was found") from None
        self.passed.set()
        return self.span()

    def span(self):
        low, high = min(self.locks) - LOCAL_MARGIN, max(self.locks) + LOCAL_MARGIN
        return list(range(max(low, 0), min(high, oscillator.BANDS - 1) + 1))

    def home(self):
        """The corner table's lock band and code and the bands of every table, once all have their lock bands.

        None where a table failed first or the corner table gave no lock point.
        """
        while not self.passed.wait(1.0):
            if self.barrier.broken:
                return None
        return (self.lock_point, self.span()) if self.lock_point is not None else None

    def abort(self):
        self.barrier.abort()


def visiting_order(bands):
    """The bands as chains in which each band only closes bits, as closing settles at once and opening does not."""
    left = sorted(bands, key=lambda band: (bin(band).count("1"), band))
    order = []
    while left:
        band = left.pop(0)
        order.append(band)
        while True:
            above = [other for other in left if other & band == band]
            if not above:
                break
            band = above[0]
            left.remove(band)
            order.append(band)
    return order


def lock_point(low, high, target):
    """Band whose code for the target lies nearest mid-code, and that code."""
    centre = (target - low) / ((high - low) / oscillator.CODE_MAX)
    inside = np.flatnonzero((centre >= 0) & (centre <= oscillator.CODE_MAX))
    if inside.size == 0:
        raise BlockError(f"no band reaches {target / 1e6:.0f} MHz")
    band = int(inside[np.argmin(np.abs(centre[inside] - oscillator.CODE_MAX / 2))])
    return band, int(round(centre[band]))


def run_table(setting, folder, temperature, corner, target, reach=None):
    reach = reach or Reach()
    try:
        return band_table(setting, folder, temperature, corner, target, reach)
    except BaseException:
        reach.abort()
        raise


def band_table(setting, folder, temperature, corner, target, reach):
    vdd = float(setting["vdd"])
    name = f"table_{temperature:g}".replace("-", "m")
    deck = folder / f"{name}.spice"
    deck.write_text(ring_deck(setting, temperature, CHAIN[0], HIGH_CODE, enabled=not corner,
                              extra=[".save v(clk_out) v(en)"]))
    table = Table(temperature)
    with Session(deck, folder, f"{name}.log") as session:
        bench = Bench(session, vdd, CHAIN[0], HIGH_CODE)
        if corner:
            session.start(f"tran {MAX_STEP} 4u 0 {MAX_STEP}", ENABLE_AT)
            table.startup = startup(session, vdd)
        else:
            session.start(f"tran {MAX_STEP} 4u 0 {MAX_STEP}", RING_START)
        table.points[CHAIN[0], HIGH_CODE] = bench.frequency(CHAIN[0], HIGH_CODE, 0.0)
        table.points[CHAIN[0], LOW_CODE] = bench.frequency(CHAIN[0], LOW_CODE, CODE_SETTLE)
        for band in CHAIN[1:]:
            table.points[band, LOW_CODE] = bench.frequency(band, LOW_CODE, CLOSE_SETTLE)
        table.points[CHAIN[-1], HIGH_CODE] = bench.frequency(CHAIN[-1], HIGH_CODE, CODE_SETTLE)

        if corner:
            low, high, *_ = table_rows(table)
            band, code = lock_point(low, high, target)
            # The bank fit is checked in the lock band, and the lock code is taken
            # from two measured codes there.
            codes = (max(code - GAIN_CODES, 0), min(code + GAIN_CODES, 255))
            ends = [bench.frequency(band, codes[0], OPEN_SETTLE, 2 * SPAN),
                    bench.frequency(band, codes[1], GAIN_SETTLE, 2 * SPAN)]
            table.check = ends[0] / (low[band] + (high[band] - low[band]) * codes[0] / oscillator.CODE_MAX) - 1
            table.gain = (ends[1] - ends[0]) / (codes[1] - codes[0])
            code = int(round(codes[0] + (target - ends[0]) / table.gain))
            if not 0 <= code <= 255:
                raise BlockError(f"band {band} needs code {code} for the target")
            at = session.now()
            bench.set(band, code)
            session.run_to(at + GAIN_SETTLE + 2 * SPAN)
            edges = bench.edges()
            table.code_delay = measure.step_delay(edges, at, at - 2 * SPAN, at + GAIN_SETTLE, at + GAIN_SETTLE + 2 * SPAN)
            table.lock_frequency = float(measure.window_frequencies(edges, at + GAIN_SETTLE, at + GAIN_SETTLE + 2 * SPAN,
                                                                    2 * SPAN)[0])
            table.lock_band, table.lock_code = band, code

        # LOCAL BANDS
        low, high, *_ = table_rows(table)
        band, code = (table.lock_band, table.lock_code) if corner else lock_point(low, high, target)
        table.local_code = code
        for band in visiting_order(reach.bands(band, code if corner else None)):
            settle = LOCAL_OPEN_SETTLE if bench.band & ~band else CLOSE_SETTLE
            if bench.code != code:
                settle = max(settle, CODE_SETTLE)
            table.local[band] = bench.frequency(band, code, settle, LOCAL_SPAN)
        table.simulated = session.now()
    return table


# IMPULSE SENSITIVITY
def kick_source(name, node, times, charges):
    points = ["0 0"]
    for at, charge in zip(times, charges):
        top = charge / (KICK_TOP + KICK_EDGE)
        points += [f"{at:.6e} 0", f"{at + KICK_EDGE:.6e} {top:.6e}", f"{at + KICK_EDGE + KICK_TOP:.6e} {top:.6e}",
                   f"{at + 2 * KICK_EDGE + KICK_TOP:.6e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def kick_times():
    return FIRST_KICK + KICK_SPACING * np.arange(KICKS)


def kick_charges():
    # Alternate signs so that the mean sensitivity, a steady frequency shift under
    # same-signed kicks, stays apart from the ring's own slow drift in the fit
    return KICK_CHARGE * np.where(np.arange(KICKS) % 2 == 0, 1.0, -1.0)


@dataclass
class Kicks:
    node: noise.Sensitivity        # n1, s/C against the phase after the rising crossing of n1
    delays: dict                   # phase of each ring node's rising crossing after n1's
    bias: dict                     # node voltages at BIAS_POINTS phases of one cycle
    phases: np.ndarray
    period: float
    fit_residue: float             # rms edge misfit of the shift fit, s
    simulated: float


def run_kicks(setting, folder, temperature, band, code):
    node_times = kick_times()
    charges = kick_charges()
    extra = [kick_source("ikick", "xring.n1", node_times, charges),
             ".save v(clk_out) v(vring) v(xring.n1) v(xring.n2) v(xring.n3)"]
    deck = folder / "kicks.spice"
    deck.write_text(ring_deck(setting, temperature, band, code, enabled=True, extra=extra))
    stop = node_times[-1] + KICK_SPACING + KICK_QUIET
    with Session(deck, folder, "kicks.log") as session:
        session.start(f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}", stop)
        wave = session.vectors(["v(vring)", "v(xring.n1)", "v(xring.n2)", "v(xring.n3)"], "kicks.raw")
    return kicks_from(wave, node_times, charges, stop)


def kicks_from(wave, node_times, charges, stop):
    t = wave["time"]
    middle = float(np.mean(wave["v(vring)"][t > FIT_FROM])) / 2
    rises = {name: measure.crossings(t, wave[f"v(xring.{name})"], middle) for name in RING_NODES}
    reference = rises["n1"]

    # The ring node's own edges take many time steps, where the level restorer's
    # output crosses in one or two and its interpolated edges scatter by 0.3 ps
    edges = reference[reference > FIT_FROM]
    shifts, period, residue = noise.kick_shifts(edges, node_times, KICK_QUIET, loop.RATIO, DRIFT_DEGREE)
    phases = noise.kick_phases(node_times, reference)
    node = noise.fit_sensitivity(phases, shifts, charges, HARMONICS)

    # Each node lags n1 by a share of the period
    settled = reference[(reference > FIT_FROM) & (reference < FIRST_KICK - period)]
    if settled.size < 3:
        raise BlockError("too few settled cycles before the first kick")
    delays = {}
    for name in RING_NODES:
        after = rises[name][np.searchsorted(rises[name], settled[0]):][:settled.size]
        delays[name] = float(np.median((after - settled[:after.size]) / period) % 1.0)

    # Bias points over the last settled cycle
    start = settled[-2]
    phases_bias = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    at = start + phases_bias * (settled[-1] - start)
    bias = {name: measure.sample_at(t, wave[f"v(xring.{name})"], at) for name in RING_NODES}
    bias["vring"] = measure.sample_at(t, wave["v(vring)"], at)
    bias["vring_mean"] = float(np.mean(wave["v(vring)"][(t > settled[0]) & (t < settled[-1])]))
    return Kicks(node, delays, bias, phases_bias, period, residue, stop)


# DEVICE NOISE AT THE BIAS POINTS
def spectrum(output, file_name):
    # A noise run leaves its integrated plot current, and the spectrum in the one before
    return [f"noise {output} vin {NOISE_SWEEP}", "setplot previous", f"wrdata {file_name} onoise_spectrum"]


def ring_noise_deck(setting, temperature, band, kicks):
    vdd = float(setting["vdd"])
    lines = head("device noise of the ring at bias points of its cycle", setting, temperature)
    lines += [f"vb{bit} b{bit} 0 dc {loop.level(band >> bit & 1, vdd)}" for bit in range(6)]
    # The holding resistors are noiseless, so the noise across each is the
    # short-circuit noise current of the devices on its node. The divider and
    # buffer add nothing there, so a wire and gate load stands for them.
    lines += ["xring ring_supply b0 b1 b2 b3 b4 b5 dco_clk vdda 0 dco_ring", "cw_dco dco_clk 0 40f"]
    for name in RING_NODES:
        lines += [f"vh{name} h{name} 0 dc 0", f"rh{name} h{name} xring.{name} 1 noisy=0"]
    lines += ["vhs hs 0 dc 0", "rhs hs ring_supply 1 noisy=0", "vin dummy 0 dc 0 ac 1", "rdummy dummy 0 1k noisy=0",
              ".control", "set num_threads=1"]
    for index in range(BIAS_POINTS):
        lines += [f"alter vh{name} dc = {kicks.bias[name][index]:.6f}" for name in RING_NODES]
        lines.append(f"alter vhs dc = {kicks.bias['vring'][index]:.6f}")
        for name in RING_NODES:
            lines += spectrum(f"v(h{name},xring.{name})", f"ring_{name}_{index}.txt")
        lines += spectrum("v(hs,ring_supply)", f"ring_vring_{index}.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_noise_deck(setting, temperature, code, kicks):
    vdd = float(setting["vdd"])
    mean = kicks.bias["vring_mean"]
    step_code = code + GAIN_CODES if code + GAIN_CODES <= 255 else code - GAIN_CODES
    lines = head("device noise of the DAC and bias into a held vring", setting, temperature)
    lines += [f"vd{bit} d{bit} 0 dc {loop.level(code >> bit & 1, vdd)}" for bit in range(8)]
    lines += [f"vs{bit} s{bit} 0 dc {loop.level(step_code >> bit & 1, vdd)}" for bit in range(8)]
    lines += [
        f"ven en 0 dc {vdd}",
        "xbias en pbias pcas vdda 0 bias_gen",
        "cw_pbias pbias 0 10f",
        "cw_pcas pcas 0 10f",
        "xdac pbias pcas d0 d1 d2 d3 d4 d5 d6 d7 dac_out vdda 0 dco_dac",
        f"vhd hd 0 dc {mean:.6f}",
        "rhd hd dac_out 1 noisy=0",
        # The same DAC from noiseless pbias and pcas at the bias's own levels
        "xquiet held_bias held_cascode d0 d1 d2 d3 d4 d5 d6 d7 quiet_out vdda 0 dco_dac",
        "vheld held_bias 0 dc 0",
        "vheldc held_cascode 0 dc 0",
        f"vhq hq 0 dc {mean:.6f}",
        "rhq hq quiet_out 1 noisy=0",
        # DAC current a code
        "xstep held_bias held_cascode s0 s1 s2 s3 s4 s5 s6 s7 step_out vdda 0 dco_dac",
        f"vhstep hstep 0 dc {mean:.6f}",
        "rhstep hstep step_out 1 noisy=0",
        "vin dummy 0 dc 0 ac 1",
        "rdummy dummy 0 1k noisy=0",
        ".control",
        "set num_threads=1",
        "op",
        "let held = v(pbias)",
        "let cascode = v(pcas)",
        "alter vheld dc = $&held",
        "alter vheldc dc = $&cascode",
        "op",
        "print i(vhq) i(vhstep)",
    ]
    lines += spectrum("v(hd,dac_out)", "dac_and_bias.txt") + spectrum("v(hq,quiet_out)", "dac_alone.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Currents:
    offsets: np.ndarray
    ring: dict                   # node: [phase, offset] A^2/Hz
    dac: np.ndarray              # A^2/Hz into vring, DAC devices
    bias: np.ndarray             # A^2/Hz into vring, bias devices through the DAC
    per_code: float              # DAC output current a code, A


def printed(text, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BlockError(f"{len(found)} values of {name} in the noise log, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise BlockError(f"{name} = {found[0]} is not a number") from None


def batch(folder, deck_name, text):
    """Run a deck in ngspice's batch mode and return its log; any error fails."""
    (folder / deck_name).write_text(text)
    log_path = folder / deck_name.replace(".spice", ".log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = log_path.read_text()
    if done.returncode != 0 or re.search(r"\berror\b|aborted|singular matrix|timestep too small", log_text, re.IGNORECASE):
        raise BlockError(f"ngspice failed; see {log_path}")
    return log_text


def run_ring_noise(setting, folder, temperature, band, kicks):
    subfolder = folder / "noise"
    subfolder.mkdir(exist_ok=True)
    for stale in subfolder.glob("ring_*.txt"):
        stale.unlink()
    batch(subfolder, "ring_noise.spice", ring_noise_deck(setting, temperature, band, kicks))
    ring, offsets = {}, None
    for name in RING_NODES + ("vring",):
        rows = []
        for index in range(BIAS_POINTS):
            found, density = noise.read_spectrum(subfolder / f"ring_{name}_{index}.txt")
            if offsets is None:
                offsets = found
            if not np.allclose(found, offsets):
                raise BlockError("the ring spectra have different frequencies")
            rows.append(density ** 2)
        ring[name] = np.array(rows)
    return offsets, ring


def run_dac_noise(setting, folder, temperature, code, kicks):
    subfolder = folder / "noise"
    subfolder.mkdir(exist_ok=True)
    for stale in subfolder.glob("dac_*.txt"):
        stale.unlink()
    text = batch(subfolder, "dac_noise.spice", dac_noise_deck(setting, temperature, code, kicks))
    offsets, total = noise.read_spectrum(subfolder / "dac_and_bias.txt")
    quiet_offsets, quiet = noise.read_spectrum(subfolder / "dac_alone.txt")
    if not np.allclose(offsets, quiet_offsets):
        raise BlockError("the DAC spectra have different frequencies")
    step = code + GAIN_CODES if code + GAIN_CODES <= 255 else code - GAIN_CODES
    per_code = (printed(text, "i(vhstep)") - printed(text, "i(vhq)")) / (step - code)
    if not per_code > 0:
        raise BlockError(f"the DAC current does not rise with code ({per_code:.3e} A a code)")
    return offsets, quiet ** 2, np.maximum(total ** 2 - quiet ** 2, 0.0), per_code


def currents(ring_run, dac_run):
    offsets, ring = ring_run
    dac_offsets, dac, bias, per_code = dac_run
    if not np.allclose(offsets, dac_offsets):
        raise BlockError("the ring and DAC spectra have different frequencies")
    # The holding resistors are 1 ohm, so volts read as amperes
    return Currents(offsets, ring, dac, bias, per_code)


# DETECTOR DECISION
def decision_deck(setting, temperature):
    vdd = float(setting["vdd"])
    period = loop.REF_PERIOD
    points = ["0 0"]
    for index, sign in enumerate(DECISION_SIGNS):
        edge = FIRST_REF + index * period - sign * DECISION_ERROR
        points += [f"{edge - REF_EDGE / 2:.6e} 0", f"{edge + REF_EDGE / 2:.6e} {vdd}",
                   f"{edge + period / 2 - REF_EDGE / 2:.6e} {vdd}", f"{edge + period / 2 + REF_EDGE / 2:.6e} 0"]
    stop = FIRST_REF + (len(DECISION_SIGNS) - 0.5) * period
    lines = head("detector decision time", setting, temperature) + [
        ".option method=trap",
        f"vrsrc rsrc 0 pulse(0 {vdd} {FIRST_REF - REF_EDGE / 2:.6e} {REF_EDGE:.6e} {REF_EDGE:.6e} "
        f"{period / 2 - REF_EDGE:.6e} {period:.6e})",
        "rref rsrc rin 200",
        "xbref rin 0 0 vdda vdda ref sky130_fd_sc_hd__clkbuf_4",
        f"vdsrc dsrc 0 pwl({' '.join(points)})",
        "rdiv dsrc din 200",
        "xbdiv din 0 0 vdda vdda div sky130_fd_sc_hd__clkbuf_4",
        "xdut ref div lead vdda 0 bbpd",
        # The logic's sampling flop is a D pin of about 2 fF
        "cflop lead 0 2f",
        "cwref ref 0 10f",
        "cwdiv div 0 10f",
        "cwlead lead 0 5f",
        ".save v(ref) v(div) v(lead) v(rsrc)",
        ".control",
        "set num_threads=1",
        f"tran 2p {stop:.6e} 0 5p",
        "write decision.raw v(ref) v(div) v(lead) v(rsrc)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_decision(setting, folder, temperature):
    subfolder = folder / "decision"
    subfolder.mkdir(exist_ok=True)
    (subfolder / "decision.raw").unlink(missing_ok=True)
    batch(subfolder, "decision.spice", decision_deck(setting, temperature))
    return decision_from(raw.read(subfolder / "decision.raw"), float(setting["vdd"]))


def decision_from(wave, vdd):
    """Worst decision time and the latency it gives, from the waveforms of the decision deck."""
    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2)
    if ref.size != len(DECISION_SIGNS):
        raise BlockError(f"{ref.size} reference edges, {len(DECISION_SIGNS)} expected")
    changes = [(at, True) for at in measure.crossings(t, wave["v(lead)"], vdd / 2)]
    changes += [(at, False) for at in measure.crossings(t, wave["v(lead)"], vdd / 2, rising=False)]
    found = noise.decision_times(ref, changes, DECISION_SIGNS)
    worst = max(delay for delay, _ in found)
    return found, worst, noise.latency(worst, loop.REF_PERIOD, SETUP)
