import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError

FLOOR = 1e-30                  # rad^2/Hz, for the logarithm


# DETECTOR DECISION
def decision_times(ref_edges, lead_changes, errors):
    """Time from each reference edge whose sign differs from the one before to the change of lead it causes.

    errors holds the sign of the phase error at each reference edge (positive: divided edge
    early, lead = 1). A change of sign at edge k must move lead once, in the direction of the
    new sign, before the next change of sign; lead_changes holds (time, rising) pairs.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref_edges.shape != errors.shape or ref_edges.size < 2:
        raise MeasureError("one error sign is needed for each of two or more reference edges")
    if np.any(np.diff(ref_edges) <= 0) or not np.all(np.isfinite(ref_edges)):
        raise MeasureError("reference edges must be finite and increasing")
    if np.any(errors == 0):
        raise MeasureError("a phase error of zero has no decision")
    changes = sorted((float(at), bool(rising)) for at, rising in lead_changes)
    flips = [k for k in range(1, errors.size) if np.sign(errors[k]) != np.sign(errors[k - 1])]
    if not flips:
        raise MeasureError("the phase error never changes sign")
    found = []
    for index, k in enumerate(flips):
        until = ref_edges[flips[index + 1]] if index + 1 < len(flips) else math.inf
        inside = [(at, rising) for at, rising in changes if ref_edges[k] < at < until]
        if len(inside) != 1:
            raise MeasureError(f"lead changed {len(inside)} times after the reference edge at {ref_edges[k] * 1e9:.2f} ns")
        at, rising = inside[0]
        if rising != (errors[k] > 0):
            raise MeasureError(f"lead {'rose' if rising else 'fell'} after an error of sign {np.sign(errors[k]):+.0f}")
        found.append((at - ref_edges[k], rising))
    return found


def latency(decision, period, setup):
    """Loop delay D in reference cycles of a detector whose decision settles decision seconds after its edge.

    The logic samples lead on the next rising edge, so a decision that settles a setup time
    before it gives D = 2, and each further period it misses adds one.
    """
    if not (math.isfinite(decision) and decision > 0):
        raise MeasureError(f"decision time {decision!r} is not a positive number")
    return 2 + max(0, math.ceil((decision + setup - period) / period))


# IMPULSE SENSITIVITY
def kick_shifts(edges, kicks, quiet, pattern=1, drift=2):
    """Edge-time shift caused by each kick, s, from the rising edge times of the oscillator.

    One period and one phase step per kick are fitted to every edge by least squares; the
    edges within quiet seconds after a kick (one value, or one for each kick) are left out
    while the node settles. A slow drift of the phase (Legendre polynomials of degree 2 up to
    drift) and a pattern that repeats every pattern edges (the divider's load) are fitted
    with them. A positive shift delays the edges.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or edges.size < 8 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("eight or more finite, increasing edge times are needed")
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0) or kicks[0] <= edges[0] or kicks[-1] >= edges[-1]:
        raise MeasureError("kicks must increase and lie inside the edges")
    if isinstance(drift, bool) or not isinstance(drift, (int, np.integer)) or drift < 1:
        raise MeasureError(f"drift degree {drift!r} is not a whole number of 1 or more")
    period = float(np.median(np.diff(edges)))
    quiet = np.broadcast_to(np.asarray(quiet, dtype=float), kicks.shape)

    # An edge that a kick catches mid-swing may land on either side of it, or
    # cross twice, so the edges are counted only outside the kicks' windows
    keep = np.ones(edges.size, dtype=bool)
    for at, wait in zip(kicks, quiet):
        keep &= ~((edges > at - period / 20) & (edges < at + wait))
    kept = np.flatnonzero(keep)
    count = np.rint((edges[kept] - edges[kept[0]]) / period)
    adjacent = np.diff(kept) == 1
    if np.any(np.diff(count) < 1) or np.any(adjacent & (np.diff(count) != 1)):
        raise MeasureError("an edge is missing or doubled")
    edges = edges[kept]
    bounds = np.concatenate(([-math.inf], kicks, [math.inf]))
    for low, high in zip(bounds[:-1], bounds[1:]):
        if np.count_nonzero((edges > low) & (edges < high)) < 2:
            raise MeasureError("fewer than two settled edges between two kicks")

    scaled = 2 * count / count[-1] - 1
    columns = [np.ones(edges.size), count]
    columns += [np.polynomial.legendre.legval(scaled, [0] * degree + [1]) for degree in range(2, drift + 1)]
    columns += [(count % pattern == slot).astype(float) - 1 / pattern for slot in range(1, pattern)]
    steps = len(columns)
    columns += [(edges > at).astype(float) for at in kicks]
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, edges, rcond=None)
    residual = edges - matrix @ solution
    return solution[steps:], float(solution[1]), float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(kicks, reference_edges):
    """Phase of each kick in its cycle, 0 to 1, from the last reference crossing before it."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if reference_edges.size < 2 or np.any(np.diff(reference_edges) <= 0):
        raise MeasureError("two or more increasing reference crossings are needed")
    position = np.searchsorted(reference_edges, kicks) - 1
    if np.any(position < 0) or np.any(position >= reference_edges.size - 1):
        raise MeasureError("a kick lies outside the reference crossings")
    start = reference_edges[position]
    return (kicks - start) / (reference_edges[position + 1] - start)


@dataclass
class Sensitivity:
    """Edge-time shift per coulomb against the phase of the cycle, as a Fourier series."""

    coefficients: np.ndarray     # c0, a1, b1, a2, b2, ...
    residue: float               # rms misfit of the kicks, s/C

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        value = np.full(phase.shape, self.coefficients[0])
        for harmonic in range(1, (self.coefficients.size - 1) // 2 + 1):
            angle = 2 * np.pi * harmonic * phase
            value = value + self.coefficients[2 * harmonic - 1] * np.cos(angle) + self.coefficients[2 * harmonic] * np.sin(angle)
        return value

    @property
    def mean(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        return float(np.sqrt(self.coefficients[0] ** 2 + 0.5 * np.sum(self.coefficients[1:] ** 2)))


def fit_sensitivity(phases, shifts, charge, harmonics):
    """Fourier fit of shift over charge against phase; charge is one value, or one for each kick."""
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if phases.shape != shifts.shape or phases.ndim != 1:
        raise MeasureError("one phase is needed for each shift")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(shifts))):
        raise MeasureError("phases and shifts must be finite")
    if np.any((phases < 0) | (phases > 1)):
        raise MeasureError("phases must lie in 0 .. 1")
    try:
        charge = np.broadcast_to(np.asarray(charge, dtype=float), phases.shape)
    except ValueError:
        raise MeasureError("one charge is needed, or one for each kick") from None
    if not (np.all(np.isfinite(charge)) and np.all(charge != 0)):
        raise MeasureError("every kick charge must be finite and not zero")
    if phases.size < 2 * harmonics + 3:
        raise MeasureError(f"{phases.size} kicks are too few for {harmonics} harmonics")
    # Every part of the cycle must be sampled, or the fit swings freely there
    ordered = np.sort(phases)
    if np.max(np.diff(np.concatenate([ordered, ordered[:1] + 1]))) > 1 / (harmonics + 1):
        raise MeasureError("the kicks leave a gap in the cycle")
    columns = [np.ones(phases.size)]
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * harmonic * phases), np.sin(2 * np.pi * harmonic * phases)]
    matrix = np.column_stack(columns)
    per_charge = shifts / charge
    coefficients, *_ = np.linalg.lstsq(matrix, per_charge, rcond=None)
    residue = float(np.sqrt(np.mean((per_charge - matrix @ coefficients) ** 2)))
    return Sensitivity(coefficients, residue)


# NOISE SPECTRA
def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata file of one noise spectrum."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such spectrum")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
        if len(values) != 2:
            raise MeasureError(f"{path}: line {number} holds {len(values)} columns, 2 expected")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} points, three or more are needed")
    table = np.array(rows)
    frequency, density = table[:, 0], table[:, 1]
    if not (np.all(np.isfinite(table)) and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise MeasureError(f"{path}: frequencies must be positive and increasing")
    if np.any(density < 0):
        raise MeasureError(f"{path}: negative noise density")
    return frequency, density


def split_flicker(density_squared):
    """White floor and excess of a current noise density squared, A^2/Hz, taken over a rising frequency grid.

    The floor is the value at the top of the grid, where flicker noise has died out.
    """
    density_squared = np.asarray(density_squared, dtype=float)
    white = density_squared[..., -1:]
    return white[..., 0], np.maximum(density_squared - white, 0.0)


def cyclostationary_timing(sensitivity, phases, density_squared, offsets):
    """One-sided timing noise S_x(f), s^2/Hz, of a node with periodic noise current, from its impulse sensitivity.

    density_squared[j, i] is the short-circuit noise current density squared, A^2/Hz, at
    phase j of the cycle and offset i. White noise decorrelates from cycle to cycle and adds
    as the mean of h^2 S; the flicker excess is slow, so it keeps the shape of the cycle and
    adds as the square of the mean of h sqrt(S).
    """
    h = sensitivity(phases)
    white, flicker = split_flicker(density_squared)
    white_part = np.mean(h ** 2 * white)
    flicker_part = np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2
    return (white_part + flicker_part) / (2 * np.pi * np.asarray(offsets)) ** 2, float(white_part) / 2


def stationary_timing(sensitivity, density_squared, offsets):
    """Timing noise of a steady noise current into a node whose sensitivity does not depend on the phase."""
    return sensitivity ** 2 * np.asarray(density_squared) / (2 * np.pi * np.asarray(offsets)) ** 2


def phase_noise_dbc(timing, frequency):
    """Single-sideband phase noise, dBc/Hz, of a one-sided timing noise at a carrier frequency."""
    return 10 * np.log10(np.maximum((2 * np.pi * frequency) ** 2 * np.asarray(timing) / 2, FLOOR))


def walk_sigma(diffusion, period):
    """Random-walk edge jitter over one period, s, of a timing diffusion constant, s^2/s."""
    return math.sqrt(diffusion * period)
