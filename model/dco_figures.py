import math
import os
import sys
from pathlib import Path

import numpy as np

from .measure import crossings

BANDS = 64
CODES = (0, 255)
QUARTERS = 4
SEGMENTS = 32
WORDS = {0: "clear", 1: "set"}   # the tracking word at each end, every unit clear or every unit set
SEGMENT_FILE = "dco_segments{}.txt"
WAVE_FILE = "dco_wave{}_{}.txt"
TABLE_FILE = "dco_table{}.txt"
ROW_FIGURES = ("f_low_mhz", "f_high_mhz", "overlap_min")
CARRY_FILE = "dco_carry.txt"
CARRY_WAVE_FILE = "dco_carry{}.txt"
CARRY_BANDS = (30, 31, 32, 33)
SHARE, SHARE_SHIFT = 51, 17   # the tracker's s / (1 + s) of a step S is S floor(S) 51 / 2^17 codes


class FigureError(ValueError):
    pass


# BENCH OUTPUT

def read_keyed(path, header, keys, count, what):
    """Rows of a bench file under header, each a key from keys and count positive numbers: {key: numbers}."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != header:
        raise FigureError(f"{path} does not begin with the header '{' '.join(header)}'")
    found = {}
    for number, words in enumerate(lines[1:], start=2):
        try:
            key, values = int(words[0]), tuple(float(word) for word in words[1:])
        except (ValueError, IndexError):
            raise FigureError(f"{path}, line {number}: '{' '.join(words)}' is not a {what} and {count} numbers") from None
        if len(values) != count or not all(math.isfinite(value) and value > 0 for value in values):
            raise FigureError(f"{path}, line {number}: the {what} needs {count} positive numbers")
        if key not in keys or key in found:
            raise FigureError(f"{path}, line {number}: {what} {key} is outside the bench or given twice")
        found[key] = values
    if len(found) != len(keys):
        raise FigureError(f"{path}: {what}s {sorted(set(keys) - set(found))} are missing")
    return found


def read_segments(path):
    """Timing of each quarter's transient, as written by the dco bench: {quarter: (t0, tseg, tsettle, vth)}."""
    found = read_keyed(path, ["quarter", "t0", "tseg", "tsettle", "vth"], range(QUARTERS), 4, "quarter")
    for quarter, (_, tseg, tsettle, _) in found.items():
        if tsettle >= tseg:
            raise FigureError(f"{path}, quarter {quarter}: the settling time leaves no window to measure")
    return found


def read_wave(path):
    """Time and voltage columns of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FigureError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise FigureError(f"{path} must hold two columns, time and voltage, over two rows or more")
    t, v = data[:, 0], data[:, 1]
    if not np.isfinite(data).all():
        raise FigureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise FigureError(f"{path}: time does not increase")
    return t, v


# MEASUREMENT

def segment_frequency(t, v, level, start, stop):
    """Mean frequency in [start, stop] from the rising and the falling crossings together.

    Taking both edges lets a window of one and a half periods hold a whole period,
    and cancels a slow drift of the duty cycle.
    """
    if stop > t[-1] + 1e-12 or start < t[0]:
        raise FigureError(f"the window {start:.4g} to {stop:.4g} s lies outside the wave")
    cycles = span = 0.0
    for rising in (True, False):
        edges = crossings(t, v, level, rising)
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size >= 2:
            cycles += edges.size - 1
            span += edges[-1] - edges[0]
    if cycles == 0:
        raise FigureError(f"no whole period between {start:.4g} and {stop:.4g} s")
    return cycles / span


def measure_table(segments, waves):
    """Frequencies in MHz of every band at code 0 and 255 from read_segments and read_wave.

    Segment k of quarter q holds band 16 q + k // 2, at code 255 when k + k // 2 is odd.
    """
    table = np.full((BANDS, len(CODES)), np.nan)
    for quarter in range(QUARTERS):
        t0, tseg, tsettle, level = segments[quarter]
        t, v = waves[quarter]
        for segment in range(SEGMENTS):
            local = segment // 2
            band = SEGMENTS // 2 * quarter + local
            column = (segment + local) % 2
            start = t0 + segment * tseg + tsettle
            stop = t0 + (segment + 1) * tseg
            table[band, column] = segment_frequency(t, v, level, start, stop) / 1e6
    return table


# TABLE

def read_table(path):
    """Frequencies in MHz as a (BANDS, 2) array, column 0 at code 0 and column 1 at code 255."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["band", "code", "f_mhz"]:
        raise FigureError(f"{path} does not begin with the header 'band code f_mhz'")
    table = np.full((BANDS, len(CODES)), np.nan)
    for number, words in enumerate(lines[1:], start=2):
        try:
            band, code, value = int(words[0]), int(words[1]), float(words[2])
        except (ValueError, IndexError):
            raise FigureError(f"{path}, line {number}: '{' '.join(words)}' is not a band, a code and a frequency") from None
        if len(words) != 3 or not 0 <= band < BANDS or code not in CODES:
            raise FigureError(f"{path}, line {number}: band {band} code {code} is outside the sweep")
        if not math.isfinite(value) or value <= 0:
            raise FigureError(f"{path}, line {number}: frequency {value} is not a positive number")
        column = CODES.index(code)
        if not math.isnan(table[band, column]):
            raise FigureError(f"{path}, line {number}: band {band} code {code} is given twice")
        table[band, column] = value
    if np.isnan(table).any():
        band, column = np.argwhere(np.isnan(table))[0]
        raise FigureError(f"{path}: band {band} code {CODES[column]} is missing")
    return table


def write_table(path, table):
    lines = ["band code f_mhz"] + [f"{band} {code} {table[band, column]:.3f}"
                                   for band in range(BANDS) for column, code in enumerate(CODES)]
    Path(path).write_text("\n".join(lines) + "\n")


def fine_slopes(table):
    """Mid-code frequency of every band and mean fine slope of each adjacent pair, per code."""
    table = np.asarray(table, dtype=float)
    if table.shape != (BANDS, len(CODES)) or not np.isfinite(table).all():
        raise FigureError(f"the table must be {BANDS} bands by {len(CODES)} codes of finite frequencies")
    low, high = table[:, 0], table[:, 1]
    fine = high - low
    if (fine <= 0).any():
        band = int(np.argmax(fine <= 0))
        raise FigureError(f"band {band}: code 255 is not above code 0 ({low[band]:g} and {high[band]:g} MHz)")
    return (low + high) / 2, (fine[:-1] + fine[1:]) / 2 / (CODES[1] - CODES[0])


def band_steps(table):
    """Band step of each pair of adjacent bands, in codes of their mean fine slope."""
    middle, slope = fine_slopes(table)
    return (middle[:-1] - middle[1:]) / slope


def step_misfit(steps):
    """Largest miss of the step that the tracker predicts for a hop, in codes.

    A step S learnt at one boundary predicts S - c for the boundary above it and
    S + c for the one below, with c = S floor(S) 51 / 2^17 as the logic scales it.
    Every boundary is predicted from both of its neighbours, and a negative step is
    learnt as zero, as the logic does.
    """
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 1 or steps.size < 2 or not np.isfinite(steps).all():
        raise FigureError("the step misfit needs two or more finite band steps")
    learnt = np.maximum(steps, 0.0)
    correction = learnt * np.floor(learnt) * SHARE / 2 ** SHARE_SHIFT
    above = np.abs(steps[1:] - (learnt[:-1] - correction[:-1]))
    below = np.abs(steps[:-1] - (learnt[1:] + correction[1:]))
    return float(max(above.max(), below.max()))


def read_carry(path):
    """Window of each carry run, as written by the dco bench: {band: (start, stop, vth)}."""
    found = read_keyed(path, ["band", "start", "stop", "vth"], CARRY_BANDS, 3, "carry band")
    for band, (start, stop, _) in found.items():
        if start >= stop:
            raise FigureError(f"{path}, band {band}: the window ends before it starts")
    return found


def carry_misfit(table, carry, waves):
    """Step misfit across the carry into the top bit, from runs of one band each.

    The steps between the carry bands are their frequency differences in codes of
    the two bands' mean fine slope, taken from the sweep's table.
    """
    _, slope = fine_slopes(table)
    frequency = {}
    for band in CARRY_BANDS:
        start, stop, level = carry[band]
        t, v = waves[band]
        frequency[band] = segment_frequency(t, v, level, start, stop) / 1e6
    steps = [(frequency[band] - frequency[band + 1]) / slope[band] for band in CARRY_BANDS[:-1]]
    return step_misfit(steps), steps


def figures(table):
    """Coverage, overlap and band step of a band table.

    A band's fine range runs from code 0 to code 255. The overlap of two adjacent
    bands is the intersection of their fine ranges over the narrower one, and the
    band step is the distance between their mid-code frequencies in codes of the
    mean fine slope. A step is positive when the higher band is the slower one.
    """
    step = band_steps(table)
    table = np.asarray(table, dtype=float)
    low, high = table[:, 0], table[:, 1]
    fine = high - low
    middle = (low + high) / 2
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    overlap = shared / np.minimum(fine[:-1], fine[1:])
    share = fine / middle * 100
    return {
        "f_low_mhz": float(low.min()),
        "f_high_mhz": float(high.max()),
        "overlap_min": float(overlap.min()),
        "band_step_max_codes": float(step.max()),
        "band_step_min_codes": float(step.min()),
        "fine_range_pct": float(share.min()),
        "fine_range_max_pct": float(share.max()),
    }


def main():
    """Figures of both ends of the tracking word; the rows' figures are printed once for each end, so both are judged."""
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    ends = {}
    for word in WORDS:
        segments = read_segments(folder / SEGMENT_FILE.format(word))
        waves = [read_wave(folder / WAVE_FILE.format(word, quarter)) for quarter in range(QUARTERS)]
        table = measure_table(segments, waves)
        write_table(folder / TABLE_FILE.format(word), table)
        ends[word] = (table, figures(table))

    # The carry runs hold every tracking unit clear
    carry = read_carry(folder / CARRY_FILE)
    carry_waves = {band: read_wave(folder / CARRY_WAVE_FILE.format(band)) for band in CARRY_BANDS}
    misfit, steps = carry_misfit(ends[0][0], carry, carry_waves)

    for word, (_, results) in ends.items():
        for name in ROW_FIGURES:
            print(f"{name} = {results[name]:.6g}")
        for name, value in results.items():
            print(f"{name}_{WORDS[word]} = {value:.6g}")
    print(f"step_misfit_codes = {misfit:.6g}")
    for band, step in zip(CARRY_BANDS, steps):
        print(f"carry_step_{band}_codes = {step:.6g}")


if __name__ == "__main__":
    main()
