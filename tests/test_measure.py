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
