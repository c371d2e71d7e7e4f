import re
import threading
from concurrent.futures import Future
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import loop, measure, noise, oscillator, raw
from .session import Session, run_batch

ROOT = Path(__file__).resolve().parent.parent
MAX_STEP = loop.MAX_STEP

# BAND TABLE
# Every ring transient starts from the operating point with the bias on. The
# ring is running within a few ns, but its frequency is still 260 ppm high
# 50 ns in and comes within about 20 ppm at 80 ns.
CHAIN = (0, 1, 3, 7, 15, 31, 63)
LOW_CODE, HIGH_CODE = 64, 192
RING_START = 50e-9            # the chain feeds a fit that misses by thousands of ppm
RING_SETTLE = 80e-9
CLOSE_SETTLE = 12e-9
CODE_SETTLE = 30e-9
GAIN_SETTLE = 30e-9
SPAN = 8e-9
MIN_EDGES = 6                 # slow bands at the slow corner get a longer span
MAX_SPAN = 64e-9
GAIN_CODES = 16               # either side of the lock code
LOCAL_MARGIN = 1              # bands beyond the lock bands of all temperatures measured outright
GAIN_SPAN = 20e-9             # two divider periods at the lock band
LOCAL_SPAN = 20e-9
PATTERN = loop.RATIO          # the divider's load repeats every RATIO ring edges, and each fit takes it out

# A plate let go charges through its holder, about 0.56 ns a unit, and the
# frequency comes within 50 ppm after about 6.5 time constants of the widest
# plate opened (bit 3 in 20 to 30 ns at ff_cold, bits 4 and 5 of 63 to 12 in
# about 125 ns at tt). Closing a switch settles at once.
OPEN_SETTLE = 3.6e-9          # a unit of the widest bit opened

# TRACKING WORD
# A unit's plate rests at vr whether the unit is set or clear, so a move of
# one unit with the code held settles in about 4 ns. A move of eight or nine
# units at once with the code held changes the ring's frequency by 8 to 10 %,
# and the period then still crept by about 0.03 ps a ns 15 to 30 ns later at
# tt and -40 C, so such a jump waits WORD_JUMP. Each window of the walk is the
# mean period over exactly one divider pattern, which takes the pattern out
# whatever its shape.
WORD_UNITS = loop.TRACK_UNITS
WORD_MIDDLE = loop.TRACK_MIDDLE
WORD_SETTLE = 4e-9
WORD_JUMP = 60e-9             # eight units or more moved at once with the code held
WORD_SPAN = 14e-9             # holds PATTERN + 1 edges down to 0.79 GHz

# IMPULSE SENSITIVITY
KICK_CHARGE = 12e-15          # half and double agree; at 24 fC one kick at ss_hot made n1 cross twice
KICK_EDGE = 5e-12
KICK_TOP = 10e-12
KICKS = 36
KICK_LEAD = 20e-9             # settled ring before the first kick, for the node lags and bias points
KICK_SPACING = 4.618e-9       # 4 + golden share of a 1 ns period, so the kicks spread over the cycle
KICK_QUIET = 2.5e-9
DRIFT_DEGREE = 4              # the ring's slow drift while it is kicked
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


def ring_deck(setting, temperature, band, code, extra=(), word=WORD_MIDDLE):
    """Bias, DAC and ring loaded by the divider and the output buffer, as in the core, from the bias's operating point.

    word is the tracking word as a count of set units, units 0 to word - 1 set.
    """
    vdd = float(setting["vdd"])
    lines = head("ring, DAC and bias", setting, temperature) + [".options klu", ".option method=trap"]
    # Gates are driven through 1 kohm, which gives edges of tens of ps as a kit buffer would
    for bit in range(8):
        lines += [f"vd{bit} d{bit}_source 0 dc {loop.level(code >> bit & 1, vdd)}", f"rd{bit} d{bit}_source d{bit} 1k"]
    for bit in range(6):
        lines += [f"vb{bit} b{bit}_source 0 dc {loop.level(band >> bit & 1, vdd)}", f"rb{bit} b{bit}_source b{bit} 1k"]
    for unit in range(WORD_UNITS):
        lines += [f"vt{unit} t{unit}_source 0 dc {loop.level(unit < word, vdd)}", f"rt{unit} t{unit}_source t{unit} 1k"]
    lines += [
        f"ven en_source 0 dc {vdd}",
        "ren en_source en 1k",
        *loop.oscillator_lines(" ".join(f"t{unit}" for unit in range(WORD_UNITS))),
        *extra,
        ".ic v(xring.n1)=0",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def band_settle(old, new):
    """Wait after a change from band old to band new before a frequency window."""
    opened = old & ~new
    if not opened:
        return CLOSE_SETTLE
    return max(CLOSE_SETTLE, OPEN_SETTLE * (1 << (opened.bit_length() - 1)))


def word_changes(vdd, old, new):
    """alter lines that take the tracking line sources (vt*) from word old to word new."""
    for word in (old, new):
        if isinstance(word, bool) or not isinstance(word, (int, np.integer)) or not 0 <= word <= WORD_UNITS:
            raise BlockError(f"tracking word {word!r} is not a count of 0 to {WORD_UNITS} units")
    return [f"alter vt{unit} dc = {loop.level(unit < new, vdd)}" for unit in range(WORD_UNITS)
            if (unit < old) != (unit < new)]


# KEPT TRANSIENTS
# The corner's run and each table leave their transient running, and the moves
# as met at their temperature continue it, which spares a start and its
# RING_SETTLE in every round. Every kept session is closed at the bench's end.
KEPT_STOP = 20e-6             # tran stop of a kept transient, far past its last window
_kept, _kept_lock = [], threading.Lock()


def keep(session):
    with _kept_lock:
        _kept.append(session)
    return session


def close_kept():
    with _kept_lock:
        sessions = list(_kept)
        _kept.clear()
    for session in sessions:
        session.close()


class Bench:
    """One ring transient that is stepped through bands, codes and tracking words as it runs."""

    def __init__(self, session, vdd, band, code, word=None):
        self.session = session
        self.vdd = vdd
        self.band = band
        self.code = code
        self.word = WORD_MIDDLE if word is None else word

    def set(self, band, code, word=None):
        """Band, code and word change in one alter block, so on the same edge; word None keeps it."""
        word = self.word if word is None else word
        lines = loop.source_changes(self.vdd, (self.band, self.code), (band, code))
        lines += word_changes(self.vdd, self.word, word)
        if lines:
            self.session.command(*lines)
        self.band, self.code, self.word = band, code, word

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

    def fitted(self, band, code, settle, span=LOCAL_SPAN):
        """Frequency fitted to the edges over span after settle."""
        self.set(band, code)
        start = self.session.now() + settle
        self.session.run_to(start + span)
        return measure.fitted_frequency(self.edges(), start, start + span, PATTERN)


def walk(bench, bands, code, span=LOCAL_SPAN):
    """Frequency of each band at code, visiting next the band that settles soonest."""
    found = {}
    left = sorted(set(bands))
    while left:
        band = min(left, key=lambda other: (band_settle(bench.band, other), other))
        settle = band_settle(bench.band, band)
        if bench.code != code:
            settle = max(settle, CODE_SETTLE)
        found[band] = bench.fitted(band, code, settle, span)
        left.remove(band)
    return found


def word_walk(bench, settle):
    """Frequency at every word from all units clear to all set, one unit a move, in the bench's band and at its code.

    The word first jumps to 0 and waits settle or WORD_JUMP, whichever is longer.
    Each later window follows its move after WORD_SETTLE, and the word then goes
    back to its middle and settles for WORD_JUMP. Returns (word, Hz) in the
    order visited.
    """
    session = bench.session
    windows = []
    for word in range(WORD_UNITS + 1):
        bench.set(bench.band, bench.code, word)
        start = session.now() + (max(settle, WORD_JUMP) if not windows else WORD_SETTLE)
        session.run_to(start + WORD_SPAN)
        windows.append((word, start))
    bench.set(bench.band, bench.code, WORD_MIDDLE)
    session.run_to(session.now() + WORD_JUMP)
    edges = bench.edges()
    return [(word, 1 / pattern_period(edges, start, start + WORD_SPAN)) for word, start in windows]


def unit_shares(visits):
    """Each unit's share of the period, 1/Hz, from (word, Hz) visits in order.

    A move of one unit between two visits gives that unit the period with it set
    less the period without it, and a unit met more than once takes the mean. A
    set unit slows the ring, so every share must be positive.
    """
    found = [[] for _ in range(WORD_UNITS)]
    for (word, frequency), (after, frequency_after) in zip(visits, visits[1:]):
        if abs(after - word) != 1:
            continue
        if not (frequency > 0 and frequency_after > 0):
            raise BlockError(f"words {word} and {after} have no positive frequency")
        low, high = (frequency, frequency_after) if after > word else (frequency_after, frequency)
        found[min(word, after)].append(1 / high - 1 / low)
    missing = [unit for unit, samples in enumerate(found) if not samples]
    if missing:
        raise BlockError(f"the word walk moved no unit {', '.join(map(str, missing))} alone")
    shares = np.array([np.mean(samples) for samples in found])
    if not (np.all(np.isfinite(shares)) and np.all(shares > 0)):
        raise BlockError("a tracking unit does not slow the ring: shares "
                         + " ".join(f"{share * 1e12:.3f}" for share in shares) + " ps")
    return shares


def pattern_period(edges, start, stop):
    """Mean period over the first PATTERN periods from start, which must end before stop."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not (np.all(np.isfinite(edges)) and np.all(np.diff(edges) > 0)):
        raise BlockError("edge times must be finite and increasing")
    first = int(np.searchsorted(edges, start))
    if first + PATTERN >= edges.size or edges[first + PATTERN] >= stop:
        raise BlockError(f"fewer than {PATTERN + 1} edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    gaps = np.diff(edges[first:first + PATTERN + 1])
    if np.any(gaps < 0.6 * np.median(gaps)) or np.any(gaps > 1.5 * np.median(gaps)):
        raise BlockError(f"an edge is missing or doubled between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float((edges[first + PATTERN] - edges[first]) / PATTERN)


# BANK FIT
@dataclass
class Fit:
    low: np.ndarray               # Hz at code 0, every band
    high: np.ndarray              # Hz at code 255
    weights: np.ndarray
    residue: float

    def frequency(self, band, code):
        return self.low[band] + (self.high[band] - self.low[band]) * code / oscillator.CODE_MAX

    def share(self, band):
        """Rise from code 0 to 255 as a share of the code-0 frequency."""
        return self.high[band] / self.low[band] - 1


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


def chain_fit(points):
    """Code-0 and code-255 rows of all 64 bands from the bank fit of the chain's points, taken as linear in code."""
    low = {band: hz for (band, code), hz in points.items() if code == LOW_CODE}
    high = {band: hz for (band, code), hz in points.items() if code == HIGH_CODE}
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
    return Fit(at_low - LOW_CODE * per_code, at_low + (oscillator.CODE_MAX - LOW_CODE) * per_code, weights, residue)


def pair_share(codes, frequencies):
    """Rise from code 0 to 255 as a share of the code-0 frequency, from two codes of one band."""
    (low_code, high_code), (low, high) = codes, frequencies
    ratio = high / low
    share = oscillator.CODE_MAX * (ratio - 1) / (high_code - ratio * low_code)
    if not (np.isfinite(share) and share > 0 and high_code > low_code):
        raise BlockError(f"codes {low_code} and {high_code} give no rising fine range ({low:.6e} and {high:.6e} Hz)")
    return float(share)


def moved_fit(fit, ratio):
    """The corner's fit with its fine range scaled by ratio, for another temperature."""
    if not (np.isfinite(ratio) and ratio > 0):
        raise BlockError(f"fine range ratio {ratio!r} is not a positive number")
    return Fit(fit.low, fit.low * (1 + (fit.high / fit.low - 1) * ratio), fit.weights, fit.residue)


# BAND TABLE AT ONE TEMPERATURE
@dataclass
class Table:
    temperature: float
    fit: Fit = None                                # rows before the scale of the measured bands
    local: dict = field(default_factory=dict)      # band: Hz at local_code, about the lock band
    local_code: int = -1
    share_ratio: float = float("nan")              # fine range against the corner fit's, measured in one band
    check: float = float("nan")                    # measured over fitted frequency, less one, in the lock band
    lock_band: int = -1
    lock_code: int = -1
    gain: float = float("nan")                     # Hz a code near the lock code
    lock_frequency: float = float("nan")
    code_delay: float = float("nan")               # equivalent delay of a code change, s
    code_delays: tuple = ()                        # of the rising and the falling step about the lock code, s
    words: list = field(default_factory=list)      # (word, Hz) of the word walk in the lock band at the lock code
    units: np.ndarray = None                       # share of the period of each tracking unit, 1/Hz
    simulated: float = 0.0
    bench: object = None                           # the kept transient, for the moves as met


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
    """Rows of the table's fit, scaled to the bands measured about the lock band.

    The bank does not add up exactly in 1/f, so the fit can miss a band step by tens
    of codes at a carry into a high bit. Each measured band is scaled to its
    measurement, and the bands beyond take the scale of the nearest measured one, so
    the table has no seam.
    """
    if table.fit is None:
        raise BlockError(f"the table at {table.temperature:g} C has no fit")
    low, high = table.fit.low, table.fit.high
    bands, misfit = local_misfit(table, low, high)
    if bands.size:
        scale = np.interp(np.arange(oscillator.BANDS), bands, 1 + misfit)
        low, high = low * scale, high * scale
    return low, high, table.fit.weights, table.fit.residue


class Reach:
    """Bands from the lowest to the highest lock band of every temperature, once each has found its own.

    A drift hop takes the loop from the lock band of one tabulated temperature toward
    that of the next, and the table between them is interpolated, so every table
    measures every band that either end uses. Each ratio has its own lock bands and
    its own span.
    """

    def __init__(self, temperatures):
        self.locks = {float(t): Future() for t in temperatures}

    def found(self, temperature, bands):
        """The lock band of each ratio at temperature, as a dict by ratio."""
        self.locks[float(temperature)].set_result({ratio: int(band) for ratio, band in bands.items()})

    def failed(self, temperature):
        lock = self.locks[float(temperature)]
        if not lock.done():
            lock.set_exception(BlockError(f"the table at {temperature:g} C failed before its lock band was found"))

    def abort(self):
        for temperature in self.locks:
            self.failed(temperature)

    def span(self, ratio=None):
        """Bands of one ratio's span, or of every ratio's when ratio is None."""
        locks = [lock.result() for lock in self.locks.values()]
        ratios = sorted({key for found in locks for key in found}) if ratio is None else [ratio]
        bands = set()
        for key in ratios:
            if any(key not in found for found in locks):
                raise BlockError(f"ratio {key} has no lock band at every temperature")
            low = min(found[key] for found in locks) - LOCAL_MARGIN
            high = max(found[key] for found in locks) + LOCAL_MARGIN
            bands.update(range(max(low, 0), min(high, oscillator.BANDS - 1) + 1))
        return sorted(bands)


def lock_point(low, high, target):
    """Band whose code for the target lies nearest mid-code, and that code."""
    centre = (target - low) / ((high - low) / oscillator.CODE_MAX)
    inside = np.flatnonzero((centre >= 0) & (centre <= oscillator.CODE_MAX))
    if inside.size == 0:
        raise BlockError(f"no band reaches {target / 1e6:.0f} MHz")
    band = int(inside[np.argmin(np.abs(centre[inside] - oscillator.CODE_MAX / 2))])
    return band, int(round(centre[band]))


def lock_bands(low, high):
    """Lock band of every ratio, from rows of all bands."""
    return {ratio: lock_point(low, high, ratio / loop.REF_PERIOD)[0] for ratio in loop.RATIO_BITS}


def gain_codes(code):
    return max(code - GAIN_CODES, 0), min(code + GAIN_CODES, oscillator.CODE_MAX)


# CHAIN
@dataclass
class Chain:
    points: dict                  # (band, code): Hz
    simulated: float


def run_chain(setting, folder, temperature):
    """The bank's chain at the corner: band 0 at both codes, then one more bit closed at a time, then band 63 at both codes."""
    vdd = float(setting["vdd"])
    deck = folder / "chain.spice"
    deck.write_text(ring_deck(setting, temperature, CHAIN[0], HIGH_CODE, extra=[".save v(clk_out)"]))
    points = {}
    with Session(deck, folder, "chain.log") as session:
        bench = Bench(session, vdd, CHAIN[0], HIGH_CODE)
        session.start(f"tran {MAX_STEP} 2u 0 {MAX_STEP}", RING_START)
        points[CHAIN[0], HIGH_CODE] = bench.frequency(CHAIN[0], HIGH_CODE, 0.0)
        points[CHAIN[0], LOW_CODE] = bench.frequency(CHAIN[0], LOW_CODE, CODE_SETTLE)
        for band in CHAIN[1:]:
            points[band, LOW_CODE] = bench.frequency(band, LOW_CODE, CLOSE_SETTLE)
        points[CHAIN[-1], HIGH_CODE] = bench.frequency(CHAIN[-1], HIGH_CODE, CODE_SETTLE)
        simulated = session.now()
    return Chain(points, simulated)


# OTHER TEMPERATURES
def run_table(setting, folder, temperature, fit, band, code, target, reach, corner_share):
    """The table at a temperature other than the corner's, on the corner's fit.

    The fine range is measured in the corner's lock band and scaled against the
    corner's own measurement there (corner_share, a Future). The lock point that
    this temperature gives joins the reach, and every band of the reach is then
    measured at its lock code.
    """
    try:
        return band_table(setting, folder, temperature, fit, band, code, target, reach, corner_share)
    except BaseException:
        reach.failed(temperature)
        raise


def band_table(setting, folder, temperature, fit, band, code, target, reach, corner_share):
    vdd = float(setting["vdd"])
    name = f"table_{temperature:g}".replace("-", "m")
    deck = folder / f"{name}.spice"
    codes = gain_codes(code)
    deck.write_text(ring_deck(setting, temperature, band, codes[0], extra=[".save v(clk_out)"]))
    table = Table(temperature)
    session = keep(Session(deck, folder, f"{name}.log"))
    bench = Bench(session, vdd, band, codes[0])
    session.start(f"tran {MAX_STEP} {KEPT_STOP} 0 {MAX_STEP}", RING_SETTLE)
    ends = [bench.fitted(band, codes[0], 0.0, GAIN_SPAN), bench.fitted(band, codes[1], GAIN_SETTLE, GAIN_SPAN)]
    table.share_ratio = pair_share(codes, ends) / fit.share(band)
    table.fit = moved_fit(fit, table.share_ratio / corner_share.result())
    scale = ends[0] / table.fit.frequency(band, codes[0])
    table.lock_band, table.lock_code = lock_point(table.fit.low * scale, table.fit.high * scale, target)
    reach.found(temperature, lock_bands(table.fit.low * scale, table.fit.high * scale))

    # TRACKING UNITS
    # The walk comes before the band windows, in this temperature's lock band,
    # since the band walk can end far from it behind a plate of bit 5 opening.
    settle = max(band_settle(band, table.lock_band) if band != table.lock_band else 0.0, CODE_SETTLE)
    bench.set(table.lock_band, table.lock_code)
    table.words = word_walk(bench, settle)
    table.units = unit_shares(table.words)

    table.local_code = table.lock_code
    table.local = walk(bench, reach.span(), table.local_code)
    table.simulated = session.now()
    table.bench = bench
    return table


# IMPULSE SENSITIVITY
def kick_source(name, node, times, charges):
    points = ["0 0"]
    for at, charge in zip(times, charges):
        top = charge / (KICK_TOP + KICK_EDGE)
        points += [f"{at:.6e} 0", f"{at + KICK_EDGE:.6e} {top:.6e}", f"{at + KICK_EDGE + KICK_TOP:.6e} {top:.6e}",
                   f"{at + 2 * KICK_EDGE + KICK_TOP:.6e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def kick_times(first):
    return first + KICK_SPACING * np.arange(KICKS)


def kick_charges():
    # Alternate signs so that the mean sensitivity, a steady frequency shift under
    # same-signed kicks, stays apart from the ring's own slow drift in the fit
    return KICK_CHARGE * np.where(np.arange(KICKS) % 2 == 0, 1.0, -1.0)


def kicks_stop(times):
    return times[-1] + KICK_SPACING + KICK_QUIET


@dataclass
class Kicks:
    node: noise.Sensitivity        # n1, s/C against the phase after the rising crossing of n1
    delays: dict                   # phase of each ring node's rising crossing after n1's
    bias: dict                     # node voltages at BIAS_POINTS phases of one cycle
    phases: np.ndarray
    period: float
    fit_residue: float             # rms edge misfit of the shift fit, s


def kicks_from(wave, node_times, charges, fit_from):
    """Impulse sensitivity of n1, the lags of the other nodes and the bias points, from the ring nodes after fit_from.

    The ring must hold its band and code from fit_from on, and run settled until
    a period before the first kick.
    """
    t = wave["time"]
    middle = float(np.mean(wave["v(vring)"][t > fit_from])) / 2
    rises = {name: measure.crossings(t, wave[f"v(xring.{name})"], middle) for name in RING_NODES}
    reference = rises["n1"]

    # The ring node's own edges take many time steps, where the level restorer's
    # output crosses in one or two and its interpolated edges scatter by 0.3 ps
    edges = reference[reference > fit_from]
    shifts, period, residue = noise.kick_shifts(edges, node_times, KICK_QUIET, loop.RATIO, DRIFT_DEGREE)
    phases = noise.kick_phases(node_times, reference)
    node = noise.fit_sensitivity(phases, shifts, charges, HARMONICS)

    # Each node lags n1 by a share of the period
    settled = reference[(reference > fit_from) & (reference < node_times[0] - period)]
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
    return Kicks(node, delays, bias, phases_bias, period, residue)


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
    lines += [f"xring ring_supply b0 b1 b2 b3 b4 b5 {loop.TRACK_NETS} dco_clk vdda 0 dco_ring", "cw_dco dco_clk 0 40f"]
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
        code = run_batch(["ngspice", "-b", deck_name], folder, log, Path(deck_name).stem)
    log_text = log_path.read_text()
    if code != 0 or re.search(r"\berror\b|aborted|singular matrix|timestep too small", log_text, re.IGNORECASE):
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
