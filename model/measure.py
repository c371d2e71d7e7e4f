from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, by linear interpolation between points."""
    t, v = _checked(t, v)
    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = v[index], v[index + 1]
    share = (level - v0) / (v1 - v0)
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency from the rising crossings inside [start, stop]."""
    edges = crossings(t, v, level)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising edges found, three or more are needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


@dataclass
class PhaseTrack:
    times: np.ndarray       # reference edge times
    error: np.ndarray       # reference edge minus nearest divided edge, s (positive: divided edge early)
    counts: np.ndarray      # divided edges within half a period of each reference edge


def phase_track(ref_edges, div_edges):
    """Phase error at each reference edge, and the divided edges counted within half a period of it.

    The count windows are centred on the reference edges, since in lock the divided
    edge sits next to the reference edge and a window edge there would count 0 and 2.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size < 2 or div_edges.size < 1:
        raise MeasureError("too few edges to track the phase")
    position = np.searchsorted(div_edges, ref_edges)
    before = div_edges[np.clip(position - 1, 0, div_edges.size - 1)]
    after = div_edges[np.clip(position, 0, div_edges.size - 1)]
    nearest = np.where(np.abs(ref_edges - before) <= np.abs(after - ref_edges), before, after)
    middle = 0.5 * (ref_edges[1:] + ref_edges[:-1])
    bounds = np.concatenate(([2 * ref_edges[0] - middle[0]], middle, [2 * ref_edges[-1] - middle[-1]]))
    counts = np.diff(np.searchsorted(div_edges, bounds))
    return PhaseTrack(ref_edges, ref_edges - nearest, counts)


@dataclass
class LockVerdict:
    locked: bool
    reason: str
    flag_rise: float        # time at which the logic's lock flag rose, nan if never
    window_cycles: int
    peak_error: float       # largest phase error magnitude in the window, s
    mean_error: float
    lead_share: float       # share of window cycles with lead = 1


def lock_verdict(track, flag_t, flag_v, lead_at_ref, level, bound, hold_cycles):
    """Whether the loop reached lock and held it to the end.

    Locked means: the logic's flag rose and never fell again, at least hold_cycles
    reference cycles follow its rise, every one of them has exactly one divided edge
    and a phase error within bound, and lead took both values among them.
    """
    flag_t, flag_v = _checked(flag_t, flag_v)
    lead_at_ref = np.asarray(lead_at_ref, dtype=float)
    if lead_at_ref.shape != track.times.shape:
        raise MeasureError("one lead sample is needed at each reference edge")
    rises = crossings(flag_t, flag_v, level, rising=True)
    falls = crossings(flag_t, flag_v, level, rising=False)
    none = LockVerdict(False, "", float("nan"), 0, float("nan"), float("nan"), float("nan"))
    if flag_v[-1] < level:
        none.reason = "lock flag low at the end"
        return none
    rise = rises[-1] if rises.size else flag_t[0]
    if falls.size and falls[-1] > rise:
        none.reason = "lock flag fell after it rose"
        return none
    window = track.times > rise
    cycles = int(np.count_nonzero(window))
    error = track.error[window]
    lead = lead_at_ref[window] > level
    verdict = LockVerdict(False, "", float(rise), cycles, float(np.max(np.abs(error))) if error.size else float("nan"),
                          float(np.mean(error)) if error.size else float("nan"), float(np.mean(lead)) if lead.size else float("nan"))
    if cycles < hold_cycles:
        verdict.reason = f"lock held {cycles} cycles, {hold_cycles} needed"
    elif np.any(track.counts[window] != 1):
        verdict.reason = "cycle slip after lock"
    elif verdict.peak_error > bound:
        verdict.reason = f"phase error {verdict.peak_error * 1e12:.1f} ps beyond {bound * 1e12:.1f} ps"
    elif lead.all() or not lead.any():
        verdict.reason = "lead took one value only"
    else:
        verdict.locked, verdict.reason = True, "locked and held"
    return verdict


def sample_at(t, v, times):
    """Values of v at the given times, by linear interpolation."""
    t, v = _checked(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("sample time outside the waveform")
    return np.interp(times, t, v)


def average_power(t, current, volts, start, stop):
    """Mean power delivered by a supply source over [start, stop].

    ngspice gives a source's current into its positive node, so a supply that
    delivers power reads negative; the result is positive for delivered power.
    """
    t, current = _checked(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("power window outside the waveform")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return -volts * charge / (stop - start)


def window_frequencies(edges, start, stop, window):
    """Mean frequency in each whole window of the given length from start to stop, from rising edge times.

    Each window's frequency is its edge count less one over the span of its first and last edge.
    """
    edges = np.asarray(edges, dtype=float)
    if not (np.all(np.isfinite(edges)) and np.all(np.diff(edges) > 0)):
        raise MeasureError("edge times must be finite and increasing")
    # A rounding error of the window sum must not drop the last window
    count = int((stop - start) / window + 1e-6) if window > 0 else 0
    if count < 1:
        raise MeasureError("no whole window between start and stop")
    found = []
    for index in range(count):
        inside = edges[(edges >= start + index * window) & (edges < start + (index + 1) * window)]
        if inside.size < 3:
            raise MeasureError(f"window {index} holds {inside.size} edges, three or more are needed")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(found)


def fitted_frequency(edges, start, stop, pattern=1):
    """Frequency from a least-squares line of edge time against edge count, over the edges in [start, stop).

    The fit weighs every edge, where a count over the first and last edge rests on
    those two alone and on how the window cuts the divider's pattern. With pattern
    above 1 the fit also takes out a shape that repeats every pattern edges.
    """
    _whole_pattern(pattern)
    edges = np.asarray(edges, dtype=float)
    if not (np.all(np.isfinite(edges)) and np.all(np.diff(edges) > 0)):
        raise MeasureError("edge times must be finite and increasing")
    inside = (edges >= start) & (edges < stop)
    if pattern > 1:
        return float(1 / pattern_lines(edges, [inside], pattern)[0][0])
    inside = edges[inside]
    if inside.size < 3:
        raise MeasureError(f"{inside.size} edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, three or more are needed")
    period = np.polyfit(np.arange(inside.size), inside, 1)[0]
    return float(1 / period)


def _whole_pattern(pattern):
    if isinstance(pattern, bool) or not isinstance(pattern, (int, np.integer)) or pattern < 1:
        raise MeasureError(f"pattern {pattern!r} is not a whole number of edges")


def pattern_lines(edges, windows, pattern):
    """A straight line of edge time against edge count over each window, fitted with one shape that repeats every pattern edges.

    windows holds one mask of the edges a line; edge counts run from the first
    edge, so the shape keeps its place across windows. Returns each line's
    period and its time at count zero.
    """
    _whole_pattern(pattern)
    count = np.arange(edges.size)
    inside = np.zeros(edges.size, dtype=bool)
    columns = []
    for mask in windows:
        if np.count_nonzero(mask) < 3 or np.any(mask & inside):
            raise MeasureError("each line needs three edges or more, and no edge of another line")
        inside |= mask
        columns += [mask.astype(float), np.where(mask, count, 0).astype(float)]
    rows = count[inside]
    matrix = np.column_stack([column[inside] for column in columns]
                             + [(rows % pattern == slot).astype(float) - 1 / pattern for slot in range(1, pattern)])
    if matrix.shape[0] <= matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError(f"{matrix.shape[0]} edges cannot part {len(windows)} lines from a {pattern}-edge pattern")
    solution, *_ = np.linalg.lstsq(matrix, edges[inside], rcond=None)
    return [(float(solution[2 * index + 1]), float(solution[2 * index])) for index in range(len(windows))]


def window_fits(edges, start, stop, window):
    """Frequency in each whole window of the given length from start to stop, each a fitted_frequency.

    A window's two end edges each carry the simulator's edge-time scatter, so a count
    over them reads that scatter as a change of frequency; a fit over all the edges
    averages it.
    """
    count = int((stop - start) / window + 1e-6) if window > 0 else 0
    if count < 1:
        raise MeasureError("no whole window between start and stop")
    return np.array([fitted_frequency(edges, start + index * window, start + (index + 1) * window) for index in range(count)])


def wander(frequencies, per_code):
    """Rms deviation of window frequencies from their least-squares line, in codes of per_code hertz.

    The line takes out the ring's slow settling, so what is left is the window-to-window
    scatter that a loop would have to chase.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 3 or not np.all(np.isfinite(frequencies)):
        raise MeasureError("three or more finite window frequencies are needed")
    if not per_code > 0:
        raise MeasureError("the code step must be positive")
    index = np.arange(frequencies.size)
    residual = frequencies - np.polyval(np.polyfit(index, frequencies, 1), index)
    return float(np.sqrt(np.mean(residual ** 2)) / per_code)


def settling_time(edges, start, window, tolerance):
    """Time from start until the frequency over consecutive windows stays within tolerance of the last window.

    tolerance is relative. A window with fewer than three edges, as before a ring
    starts, counts as outside. Returns 0 when the first window is already inside.
    """
    edges = np.asarray(edges, dtype=float)
    if not (np.all(np.isfinite(edges)) and np.all(np.diff(edges) > 0)):
        raise MeasureError("edge times must be finite and increasing")
    count = int((edges[-1] - start) / window + 1e-6) if edges.size else 0
    if count < 2:
        raise MeasureError("the edges span less than two windows after start")
    frequencies = np.zeros(count)
    for index in range(count):
        inside = edges[(edges >= start + index * window) & (edges < start + (index + 1) * window)]
        if inside.size >= 3:
            frequencies[index] = (inside.size - 1) / (inside[-1] - inside[0])
    if frequencies[-1] == 0:
        raise MeasureError("the last window holds fewer than three edges")
    outside = np.flatnonzero(np.abs(frequencies / frequencies[-1] - 1) > tolerance)
    return 0.0 if outside.size == 0 else float((outside[-1] + 1) * window)


def predicted_edge(edges, at, fitted):
    """Divided edge nearest the time at, extrapolated from a straight line through the last fitted edges."""
    edges = np.asarray(edges, dtype=float)
    if fitted < 3 or edges.size < fitted:
        raise MeasureError(f"{edges.size} edges, {max(fitted, 3)} needed for the fit")
    recent = edges[-fitted:]
    if np.any(np.diff(recent) <= 0):
        raise MeasureError("edge times must increase")
    period, first = np.polyfit(np.arange(fitted), recent, 1)
    count = np.rint((at - first) / period)
    return float(first + count * period), float(period)


def step_delay(edges, at, before, settled, stop, pattern=1):
    """Equivalent delay of a frequency step applied at the time at, from rising edge times.

    Straight lines of edge time against edge count are fitted over [before, at) and
    [settled, stop]. The delay is the phase that the settled line has lost against an
    instant step at the time at, over the frequency change, so a first-order response
    of time constant tau gives tau. With pattern above 1 both lines are fitted with
    one shape that repeats every pattern edges.
    """
    _whole_pattern(pattern)
    edges = np.asarray(edges, dtype=float)
    if not (np.all(np.isfinite(edges)) and np.all(np.diff(edges) > 0)):
        raise MeasureError("edge times must be finite and increasing")
    count = np.arange(edges.size)
    first = (edges >= before) & (edges < at)
    last = (edges >= settled) & (edges <= stop)
    if first.sum() < 3 or last.sum() < 3:
        raise MeasureError("three edges or more are needed before the step and after it has settled")
    if pattern > 1:
        (period_before, start_before), (period_after, start_after) = pattern_lines(edges, [first, last], pattern)
    else:
        period_before, start_before = np.polyfit(count[first], edges[first], 1)
        period_after, start_after = np.polyfit(count[last], edges[last], 1)
    f_before, f_after = 1 / period_before, 1 / period_after
    if abs(f_after / f_before - 1) < 1e-5:
        raise MeasureError("the frequency did not step")
    # phase in cycles: (t - start) * f on each line
    ideal = (at - start_before) * f_before
    return float(((ideal - (at - start_after) * f_after) / (f_after - f_before)))
