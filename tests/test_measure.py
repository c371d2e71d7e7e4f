import numpy as np
import pytest

from model import measure, raw


def square(frequency, delay, stop, rise=50e-12, step=5e-12, high=1.8):
    t = np.arange(0, stop, step)
    phase = ((t - delay) * frequency) % 1.0
    ramp = rise * frequency
    v = np.clip(phase / ramp, 0, 1) * (phase < 0.5) + np.clip((1 - (phase - 0.5) / ramp), 0, 1) * (phase >= 0.5)
    v[t < delay] = 0.0
    return t, high * v


def test_crossings_find_rising_and_falling_edges():
    t, v = square(100e6, 1e-9, 50e-9)
    rising = measure.crossings(t, v, 0.9, rising=True)
    falling = measure.crossings(t, v, 0.9, rising=False)
    assert rising[:3] == pytest.approx([1.025e-9, 11.025e-9, 21.025e-9], abs=1e-13)
    assert falling[:2] == pytest.approx([6.025e-9, 16.025e-9], abs=1e-13)


def test_frequency_of_a_known_clock():
    t, v = square(1.0e9, 0.2e-9, 40e-9, rise=30e-12, step=2e-12)
    assert measure.frequency(t, v, 0.9) == pytest.approx(1.0e9, rel=1e-4)
    assert measure.frequency(t, v, 0.9, start=10e-9, stop=30e-9) == pytest.approx(1.0e9, rel=1e-4)


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, np.zeros_like(t), 0.9)


def test_garbled_waveforms_fail():
    t = np.linspace(0, 1e-9, 10)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, np.full(9, 1.0), 0.9)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t[::-1], np.ones(10), 0.9)
    bad = np.ones(10)
    bad[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, bad, 0.9)


def test_phase_error_sign_follows_the_divided_edge():
    ref = np.arange(10) * 10e-9 + 5e-9
    early = measure.phase_track(ref, ref - 20e-12)
    late = measure.phase_track(ref, ref + 35e-12)
    assert early.error == pytest.approx(np.full(10, 20e-12), abs=1e-16)
    assert late.error == pytest.approx(np.full(10, -35e-12), abs=1e-16)
    assert list(early.counts) == [1] * 10


def test_phase_track_counts_a_slip():
    ref = np.arange(10) * 10e-9 + 5e-9
    div = np.delete(ref + 10e-12, 5)
    track = measure.phase_track(ref, div)
    assert 0 in track.counts
    assert list(track.counts[4:7]) == [1, 0, 1]
    assert measure.phase_track(ref, np.sort(np.append(ref, 47e-9))).counts.max() == 2


def lock_case(errors, flag_rise=20e-9, flag_fall=None, leads=None, cycles=40):
    ref = np.arange(cycles) * 10e-9 + 5e-9
    div = ref - np.resize(np.asarray(errors, dtype=float), cycles)
    track = measure.phase_track(ref, div)
    flag_t = np.array([0, flag_rise, flag_rise + 1e-12, ref[-1] + 1e-9])
    flag_v = np.array([0, 0, 1.8, 1.8])
    if flag_fall is not None:
        flag_t = np.array([0, flag_rise, flag_rise + 1e-12, flag_fall, flag_fall + 1e-12, ref[-1] + 1e-9])
        flag_v = np.array([0, 0, 1.8, 1.8, 0, 0])
    lead = np.resize(np.asarray(leads if leads is not None else [1.8, 0.0], dtype=float), cycles)
    return track, flag_t, flag_v, lead


def test_lock_verdict_passes_a_dithering_loop():
    verdict = measure.lock_verdict(*lock_case([10e-12, -10e-12]), 0.9, 100e-12, 20)
    assert verdict.locked, verdict.reason
    assert verdict.peak_error == pytest.approx(10e-12, abs=1e-15)
    assert verdict.lead_share == pytest.approx(0.5, abs=0.05)


@pytest.mark.parametrize("errors", [[30e-12, -150e-12], [-150e-12, 30e-12]])
def test_lock_verdict_takes_the_worst_error_in_either_order(errors):
    verdict = measure.lock_verdict(*lock_case(errors), 0.9, 100e-12, 20)
    assert not verdict.locked
    assert verdict.peak_error == pytest.approx(150e-12, abs=1e-15)


def test_lock_verdict_fails_a_falling_flag_and_a_railed_lead():
    assert not measure.lock_verdict(*lock_case([0.0], flag_fall=300e-9), 0.9, 100e-12, 10).locked
    assert not measure.lock_verdict(*lock_case([0.0], leads=[1.8]), 0.9, 100e-12, 10).locked
    assert not measure.lock_verdict(*lock_case([0.0], flag_rise=350e-9), 0.9, 100e-12, 10).locked


def test_lock_verdict_fails_a_slip():
    track, flag_t, flag_v, lead = lock_case([0.0])
    track.counts[30] = 2
    assert "slip" in measure.lock_verdict(track, flag_t, flag_v, lead, 0.9, 100e-12, 10).reason


def test_average_power_of_a_known_current():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -2e-3, -4e-3)
    assert measure.average_power(t, current, 1.8, 0, 4e-9) == pytest.approx(3.6e-3, rel=1e-9)
    assert measure.average_power(t, current, 1.8, 5e-9, 10e-9) == pytest.approx(7.2e-3, rel=1e-3)
    assert measure.average_power(t, -current, 1.8, 0, 4e-9) == pytest.approx(-3.6e-3, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, current, 1.8, 5e-9, 12e-9)


def test_raw_file_from_ngspice(ngspice):
    path, _ = ngspice("raw_sine.spice")
    wave = raw.read(path)
    assert measure.frequency(wave["time"], wave["v(sig)"], 0.9) == pytest.approx(250e6, rel=1e-3)
    assert measure.average_power(wave["time"], wave["i(vsup)"], 1.8, 1e-9, 19e-9) == pytest.approx(3.6e-3, rel=1e-6)


def test_raw_file_cut_short_fails(ngspice, tmp_path):
    path, _ = ngspice("raw_sine.spice")
    cut = tmp_path / "cut.raw"
    cut.write_bytes(path.read_bytes()[:-800])
    with pytest.raises(raw.RawError):
        raw.read(cut)
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(raw.RawError):
        raw.read(text)


# OPEN-LOOP SEGMENT
def edges_of(frequency_at, start, stop):
    edges = [start]
    while edges[-1] < stop:
        edges.append(edges[-1] + 1 / frequency_at(edges[-1]))
    return np.array(edges)


def test_window_frequencies_of_a_stepped_clock():
    edges = edges_of(lambda t: 1.0e9 if t < 50e-9 else 1.002e9, 0.0, 100e-9)
    found = measure.window_frequencies(edges, 0.0, 100e-9, 25e-9)
    assert found == pytest.approx([1.0e9, 1.0e9, 1.002e9, 1.002e9], rel=2e-5)


def test_window_frequencies_need_edges_in_every_window():
    with pytest.raises(measure.MeasureError):
        measure.window_frequencies(np.array([0.0, 1e-9, 2e-9]), 0.0, 50e-9, 25e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_frequencies(np.array([0.0, 2e-9, 1e-9, 3e-9]), 0.0, 3e-9, 3e-9)


def test_wander_removes_the_trend_and_reads_in_codes():
    per_code = 0.4e6
    ramp = 1e9 + 0.1e6 * np.arange(8)
    assert measure.wander(ramp, per_code) == pytest.approx(0.0, abs=1e-9)
    # A symmetric pattern about the middle window has no linear part to remove
    scatter = ramp + per_code * np.array([0.2, -0.2, -0.2, 0.2, 0.2, -0.2, -0.2, 0.2])
    assert measure.wander(scatter, per_code) == pytest.approx(0.2, rel=1e-6)
    assert measure.wander(scatter, 2 * per_code) == pytest.approx(0.1, rel=1e-6)


def test_wander_needs_three_finite_windows():
    with pytest.raises(measure.MeasureError):
        measure.wander([1e9, 1e9], 0.4e6)
    with pytest.raises(measure.MeasureError):
        measure.wander([1e9, np.nan, 1e9], 0.4e6)


def test_settling_time_of_a_late_step():
    edges = edges_of(lambda t: 0.99e9 if t < 42e-9 else 1.0e9, 0.0, 200e-9)
    assert measure.settling_time(edges, 0.0, 10e-9, 1e-3) == pytest.approx(50e-9)
    assert measure.settling_time(edges, 0.0, 10e-9, 0.02) == 0.0
    early = edges_of(lambda t: 0.99e9 if t < 12e-9 else 1.0e9, 0.0, 200e-9)
    assert measure.settling_time(early, 0.0, 10e-9, 1e-3) == pytest.approx(20e-9)


def test_settling_time_counts_a_stopped_ring_as_unsettled():
    late = edges_of(lambda t: 1.0e9, 35e-9, 200e-9)
    assert measure.settling_time(late, 0.0, 10e-9, 1e-3) == pytest.approx(30e-9)
    assert measure.settling_time(late, -20e-9, 10e-9, 1e-3) == pytest.approx(50e-9)


def test_settling_time_needs_two_windows():
    with pytest.raises(measure.MeasureError):
        measure.settling_time(np.arange(12) * 1e-9, 0.0, 10e-9, 1e-3)


def test_predicted_edge_extrapolates_the_period():
    edges = 3e-9 + 10.02e-9 * np.arange(20)
    at, period = measure.predicted_edge(edges, 300e-9, 8)
    assert period == pytest.approx(10.02e-9, rel=1e-9)
    assert at == pytest.approx(3e-9 + 30 * 10.02e-9, abs=1e-15)
    with pytest.raises(measure.MeasureError):
        measure.predicted_edge(edges[:2], 300e-9, 8)


def stepped_edges(f0, f1, at, tau, stop=120e-9):
    """Edges of a clock whose frequency steps from f0 to f1 at the time at with a first-order response."""
    t = np.linspace(0, stop, 2_000_001)
    later = np.clip(t - at, 0, None)
    phase = f0 * t + (f1 - f0) * (later - tau * (1 - np.exp(-later / tau)))
    return np.interp(np.arange(1, int(phase[-1])), phase, t)


def test_step_delay_of_a_first_order_response():
    at = 40e-9
    for f0, f1 in ((1.0e9, 1.004e9), (1.004e9, 1.0e9)):
        for tau in (0.8e-9, 2e-9):
            edges = stepped_edges(f0, f1, at, tau)
            assert measure.step_delay(edges, at, 10e-9, at + 30e-9, 120e-9) == pytest.approx(tau, rel=0.01)
    instant = stepped_edges(1.0e9, 1.004e9, at, 1e-15)
    assert measure.step_delay(instant, at, 10e-9, at + 30e-9, 120e-9) == pytest.approx(0.0, abs=0.01e-9)


def test_step_delay_needs_a_step_and_edges():
    edges = np.arange(100) * 1e-9
    with pytest.raises(measure.MeasureError):
        measure.step_delay(edges, 40e-9, 10e-9, 60e-9, 99e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_delay(edges, 40e-9, 39.5e-9, 60e-9, 99e-9)


def test_fitted_frequency_of_a_clock_with_a_divider_pattern():
    # 1 GHz edges with a period-2 pattern of 0.4 ps, as the divider's first stage leaves
    edges = 1e-9 * np.arange(60) + 0.4e-12 * (np.arange(60) % 2)
    assert measure.fitted_frequency(edges, 10e-9, 30e-9) == pytest.approx(1e9, rel=2e-5)
    assert measure.fitted_frequency(edges / 2, 5e-9, 15e-9) == pytest.approx(2e9, rel=2e-5)
    # A 10 kHz step shows in a 20 ns window
    stepped = np.concatenate([edges[:30], edges[29] + np.cumsum(np.full(30, 1 / 1.00001e9))])
    assert measure.fitted_frequency(stepped, 31e-9, 51e-9) == pytest.approx(1.00001e9, rel=1e-6)


def test_fitted_frequency_needs_increasing_edges_inside_the_window():
    edges = 1e-9 * np.arange(20)
    with pytest.raises(measure.MeasureError):
        measure.fitted_frequency(edges, 30e-9, 40e-9)
    with pytest.raises(measure.MeasureError):
        measure.fitted_frequency(edges[::-1], 0, 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.fitted_frequency(np.where(edges > 5e-9, np.nan, edges), 0, 20e-9)


def test_window_fits_read_a_step_and_average_edge_scatter():
    rng = np.random.default_rng(7)
    edges = edges_of(lambda t: 1.0e9 if t < 60e-9 else 1.002e9, 0.0, 120e-9)
    found = measure.window_fits(edges, 0.0, 120e-9, 30e-9)
    assert found == pytest.approx([1.0e9, 1.0e9, 1.002e9, 1.002e9], rel=2e-6)
    # 0.75 ps of white edge scatter: a fit reads well under 0.1 code of 0.44 MHz, and a count over the end edges may not
    steady = 1e-9 * np.arange(400) + 0.75e-12 * rng.standard_normal(400)
    fits = [measure.wander(measure.window_fits(steady, start, start + 120e-9, 30e-9), 0.44e6)
            for start in np.arange(0, 270e-9, 10e-9)]
    counts = [measure.wander(measure.window_frequencies(steady, start, start + 120e-9, 30e-9), 0.44e6)
              for start in np.arange(0, 270e-9, 10e-9)]
    assert max(fits) < 0.06 and np.mean(fits) < 0.7 * np.mean(counts)
    # A wander of 0.2 code reads as such either way
    wander = edges_of(lambda t: 1e9 + 0.088e6 * (1 if int(t / 30e-9) % 4 in (0, 3) else -1), 0.0, 120e-9)
    assert measure.wander(measure.window_fits(wander, 0.0, 120e-9, 30e-9), 0.44e6) == pytest.approx(0.2, rel=0.02)


def test_window_fits_need_a_window_and_edges_in_it():
    with pytest.raises(measure.MeasureError):
        measure.window_fits(1e-9 * np.arange(10), 0.0, 5e-9, 30e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_fits(np.array([0.0, 1e-9, 2e-9]), 0.0, 60e-9, 30e-9)


# DIVIDER PATTERN
def patterned(edges, shape):
    """Edges moved by a shape that repeats every len(shape) edges, counted from the first."""
    return edges + np.asarray(shape)[np.arange(edges.size) % len(shape)]


SHAPE = 1e-12 * np.array([1.0, 0.4, 0.3, -0.3, -0.1, -0.3, 0.4, -1.0, -1.0, 0.6])   # the divider's at ff_cold


def test_a_pattern_fit_takes_out_the_divider_shape():
    edges = patterned(1e-9 * np.arange(100) + 0.13e-9, SHAPE)
    # 16 ns windows cut the shape and read tens of ppm off, where the pattern fit reads none
    assert abs(measure.fitted_frequency(edges, 10.5e-9, 26.5e-9) / 1e9 - 1) > 5e-6
    assert measure.fitted_frequency(edges, 10.5e-9, 26.5e-9, pattern=10) == pytest.approx(1e9, rel=1e-9)
    assert measure.fitted_frequency(edges, 10.5e-9, 30.5e-9, pattern=10) == pytest.approx(1e9, rel=1e-9)


@pytest.mark.parametrize("f0, f1", [(1.0e9, 1.007e9), (1.007e9, 1.0e9)])
def test_step_delay_with_a_divider_pattern(f0, f1):
    at, tau = 40e-9, 0.6e-9
    edges = patterned(stepped_edges(f0, f1, at, tau), SHAPE)
    found = measure.step_delay(edges, at, at - 20e-9, at + 30e-9, at + 50e-9, pattern=10)
    assert found == pytest.approx(tau, abs=0.01e-9)
    plain = measure.step_delay(edges, at, at - 16e-9, at + 30e-9, at + 46e-9)
    assert abs(plain - tau) > 0.05e-9


def test_a_pattern_fit_needs_more_edges_than_unknowns():
    edges = 1e-9 * np.arange(100)
    with pytest.raises(measure.MeasureError):
        measure.fitted_frequency(edges, 10e-9, 19.5e-9, pattern=10)
    with pytest.raises(measure.MeasureError):
        measure.fitted_frequency(edges, 10e-9, 40e-9, pattern=0)
    with pytest.raises(measure.MeasureError):
        measure.fitted_frequency(np.where(edges > 50e-9, np.nan, edges), 10e-9, 40e-9, pattern=10)
