import math

import numpy as np
import pytest

from model import noise
from model.measure import MeasureError

PERIOD = 1.0e-9
CHARGE = 3e-15
SENSITIVITY = (-300.0, -550.0, 100.0)      # c0, a1, b1 in s/C


def known(phase):
    c0, a1, b1 = SENSITIVITY
    return c0 + a1 * np.cos(2 * np.pi * phase) + b1 * np.sin(2 * np.pi * phase)


def kicked_edges(kicks, drift=0.0, pattern=0.0):
    """Rising edges of an oscillator whose phase each kick moves by the known sensitivity."""
    count = np.arange(400)
    edges = 40e-9 + count * PERIOD + drift * (count / count[-1]) ** 2 + pattern * np.where(count % 10 == 3, 1.0, 0.0)
    phases = ((kicks - 40e-9) / PERIOD) % 1.0
    for at, phase in zip(kicks, phases):
        edges[edges > at] += known(phase) * CHARGE
    return edges, phases


KICKS = 60e-9 + 4.618e-9 * np.arange(36)


# IMPULSE SENSITIVITY
def test_sensitivity_of_a_known_oscillator():
    edges, phases = kicked_edges(KICKS, drift=3e-12, pattern=0.3e-12)
    shifts, period, residue = noise.kick_shifts(edges, KICKS, 2.5e-9, pattern=10)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert residue < 1e-15
    fitted = noise.fit_sensitivity(phases, shifts, CHARGE, 3)
    assert fitted.coefficients[:3] == pytest.approx(SENSITIVITY, rel=1e-3)
    assert fitted.mean == pytest.approx(SENSITIVITY[0], rel=1e-3)
    assert fitted.rms == pytest.approx(math.sqrt(300 ** 2 + (550 ** 2 + 100 ** 2) / 2), rel=1e-3)


def alternating(first=1.0):
    return first * CHARGE * np.where(np.arange(KICKS.size) % 2 == 0, 1.0, -1.0)


def signed_edges(charges, settling=0.0):
    """Edges kicked by charges of either sign, on a ring whose period falls by settling over 60 ns."""
    count = np.arange(190)                # as far as the kick deck runs
    edges = 40e-9 + count * PERIOD
    edges = edges - settling * 60 * (1 - np.exp(-(edges - edges[0]) / 60e-9))
    phases = ((KICKS - 40e-9) / PERIOD) % 1.0
    for at, phase, charge in zip(KICKS, phases, charges):
        edges[edges > at] += known(phase) * charge
    return edges, phases


def test_a_slow_settling_of_the_ring_needs_the_drift_terms():
    edges, phases = signed_edges(alternating(), settling=0.5e-12)
    quadratic = noise.fit_sensitivity(phases, noise.kick_shifts(edges, KICKS, 2.5e-9)[0], alternating(), 3)
    quartic = noise.fit_sensitivity(phases, noise.kick_shifts(edges, KICKS, 2.5e-9, drift=4)[0], alternating(), 3)
    assert quartic.coefficients[:3] == pytest.approx(SENSITIVITY, rel=0.01)
    assert quartic.residue < 0.02 * quartic.rms
    assert quadratic.residue > 5 * quartic.residue
    with pytest.raises(MeasureError):
        noise.kick_shifts(edges, KICKS, 2.5e-9, drift=0)


@pytest.mark.parametrize("first", [1.0, -1.0])
def test_kicks_of_alternating_sign_give_the_same_sensitivity(first):
    edges, phases = signed_edges(alternating(first))
    shifts, _, _ = noise.kick_shifts(edges, KICKS, 2.5e-9, drift=4)
    fitted = noise.fit_sensitivity(phases, shifts, alternating(first), 3)
    assert fitted.coefficients[:3] == pytest.approx(SENSITIVITY, rel=1e-3)
    # Read with one charge for all, the same kicks make no sense
    assert noise.fit_sensitivity(phases, shifts, CHARGE, 3).residue > 0.5 * fitted.rms
    for bad in (alternating()[:-1], np.where(np.arange(KICKS.size) == 3, 0.0, alternating())):
        with pytest.raises(MeasureError):
            noise.fit_sensitivity(phases, shifts, bad, 3)


def test_a_kick_that_makes_a_node_cross_twice_leaves_the_fit_alone():
    edges, phases = kicked_edges(KICKS)
    inside = np.flatnonzero((edges > KICKS[5]) & (edges < KICKS[5] + 2.5e-9))[0]
    doubled = np.sort(np.append(edges, edges[inside] + 25e-12))
    assert noise.kick_shifts(doubled, KICKS, 2.5e-9)[0] == pytest.approx(noise.kick_shifts(edges, KICKS, 2.5e-9)[0])


def test_an_advancing_kick_reads_negative():
    # Positive charge that speeds the edge must give a negative shift; a swapped sign shows
    edges, _ = kicked_edges(KICKS)
    shifts, _, _ = noise.kick_shifts(edges, KICKS, 2.5e-9)
    assert np.mean(shifts) == pytest.approx(SENSITIVITY[0] * CHARGE, rel=0.05)
    assert np.mean(shifts) < 0


def test_phase_of_a_kick_in_its_cycle():
    crossings = 1e-9 + PERIOD * np.arange(10)
    phases = noise.kick_phases([1.25e-9, 5.9e-9], crossings)
    assert phases == pytest.approx([0.25, 0.9])


def test_sensitivity_readers_refuse_bad_input():
    edges, phases = kicked_edges(KICKS)
    with pytest.raises(MeasureError):
        noise.kick_shifts(np.delete(edges, 10), KICKS, 2.5e-9)           # a lost edge
    with pytest.raises(MeasureError):
        noise.kick_shifts(np.sort(np.append(edges, edges[10] + 30e-12)), KICKS, 2.5e-9)    # a doubled edge
    with pytest.raises(MeasureError):
        noise.kick_shifts(edges[:10], KICKS, 2.5e-9)                     # kicks after the edges
    with pytest.raises(MeasureError):
        noise.kick_shifts(np.where(np.arange(edges.size) == 50, np.nan, edges), KICKS, 2.5e-9)
    with pytest.raises(MeasureError):
        noise.kick_shifts(edges, KICKS, 4.5e-9)                          # nothing settles between kicks
    with pytest.raises(MeasureError):
        noise.fit_sensitivity(phases[:5], np.ones(5), CHARGE, 3)
    with pytest.raises(MeasureError):
        noise.fit_sensitivity(np.linspace(0, 0.5, 36), np.ones(36), CHARGE, 3)   # half the cycle unsampled
    with pytest.raises(MeasureError):
        noise.kick_phases([0.5e-9], 1e-9 + PERIOD * np.arange(10))


# DETECTOR DECISION
SIGNS = (1, 1, 1, -1, -1, -1, 1, 1, 1, -1, -1, -1)
REFERENCE = 1e-9 + 10e-9 * np.arange(len(SIGNS))


def lead_changes(delays):
    """Lead changes caused by the sign flips of SIGNS after the given delays, one a flip."""
    flips = [k for k in range(1, len(SIGNS)) if SIGNS[k] != SIGNS[k - 1]]
    return [(REFERENCE[k] + delay, SIGNS[k] > 0) for k, delay in zip(flips, delays)]


def test_decision_time_from_the_rising_reference_edge():
    found = noise.decision_times(REFERENCE, lead_changes([5.3e-9, 5.2e-9, 5.4e-9]), SIGNS)
    assert [delay for delay, _ in found] == pytest.approx([5.3e-9, 5.2e-9, 5.4e-9])
    assert [rising for _, rising in found] == [False, True, False]
    assert noise.latency(max(delay for delay, _ in found), 10e-9, 0.2e-9) == 2


def test_a_decision_after_the_next_edge_gives_d_3():
    found = noise.decision_times(REFERENCE, lead_changes([10.2e-9, 10.2e-9, 10.2e-9]), SIGNS)
    assert noise.latency(max(delay for delay, _ in found), 10e-9, 0.2e-9) == 3
    assert noise.latency(9.9e-9, 10e-9, 0.2e-9) == 3          # inside the setup time
    assert noise.latency(9.7e-9, 10e-9, 0.0) == 2


def test_a_swapped_lead_fails():
    inverted = [(at, not rising) for at, rising in lead_changes([5.3e-9] * 3)]
    with pytest.raises(MeasureError):
        noise.decision_times(REFERENCE, inverted, SIGNS)
    with pytest.raises(MeasureError):
        noise.decision_times(REFERENCE, lead_changes([5.3e-9] * 2), SIGNS)        # a decision missing
    with pytest.raises(MeasureError):
        noise.decision_times(REFERENCE, lead_changes([5.3e-9] * 3) + [(REFERENCE[4] + 1e-9, True)], SIGNS)
    with pytest.raises(MeasureError):
        noise.latency(float("nan"), 10e-9, 0.2e-9)


# SPECTRA
def test_spectrum_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1.0e3 2.0e-9 \n 1.0e4 1.0e-9 \n 1.0e5 5.0e-10 \n")
    frequency, density = noise.read_spectrum(good)
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    assert density == pytest.approx([2e-9, 1e-9, 5e-10])
    for name, text in (("short.txt", "1e3 1e-9\n1e4 1e-9\n"), ("words.txt", "1e3 1e-9\n1e4 nope\n1e5 1e-9\n"),
                       ("columns.txt", "1e3 1e-9 0\n1e4 1e-9 0\n1e5 1e-9 0\n"),
                       ("backwards.txt", "1e5 1e-9\n1e4 1e-9\n1e3 1e-9\n"), ("negative.txt", "1e3 1e-9\n1e4 -1e-9\n1e5 1e-9\n")):
        (tmp_path / name).write_text(text)
        with pytest.raises(MeasureError):
            noise.read_spectrum(tmp_path / name)
    with pytest.raises(MeasureError):
        noise.read_spectrum(tmp_path / "missing.txt")


def test_white_noise_on_a_constant_sensitivity():
    offsets = np.array([1e3, 1e6, 1e9])
    h = noise.Sensitivity(np.array([-700.0]), 0.0)
    density = np.full((4, 3), 1e-22)
    timing, diffusion = noise.cyclostationary_timing(h, np.linspace(0.125, 0.875, 4), density, offsets)
    assert timing == pytest.approx(700.0 ** 2 * 1e-22 / (2 * np.pi * offsets) ** 2)
    assert diffusion == pytest.approx(700.0 ** 2 * 1e-22 / 2)
    assert noise.stationary_timing(-700.0, 1e-22, offsets) == pytest.approx(timing)


def test_flicker_on_a_sensitivity_without_a_mean_cancels():
    # A symmetric waveform's sensitivity has no mean, so slow noise does not move its phase
    offsets = np.array([1e3, 1e6, 1e9])
    phases = (np.arange(16) + 0.5) / 16
    h = noise.Sensitivity(np.array([0.0, 500.0, 0.0]), 0.0)
    density = 1e-22 + np.outer(np.ones(16), 1e-13 / offsets)
    timing, _ = noise.cyclostationary_timing(h, phases, density, offsets)
    white_only, _ = noise.cyclostationary_timing(h, phases, np.full((16, 3), density[0, -1]), offsets)
    assert timing == pytest.approx(white_only, rel=1e-6)
    shifted = noise.Sensitivity(np.array([200.0, 500.0, 0.0]), 0.0)
    timing, _ = noise.cyclostationary_timing(shifted, phases, density, offsets)
    assert timing[0] > 100 * white_only[0]


def test_phase_noise_of_a_known_random_walk():
    # L(f) = f0^2 D / f^2 for a random walk of diffusion D
    diffusion = 3.16e-16
    timing = diffusion / (2 * np.pi ** 2 * 1e6 ** 2)
    assert noise.phase_noise_dbc(timing, 1e9) == pytest.approx(10 * math.log10(1e18 * diffusion / 1e12), abs=1e-6)
    assert noise.walk_sigma(diffusion, 1e-8) == pytest.approx(math.sqrt(3.16e-24))
