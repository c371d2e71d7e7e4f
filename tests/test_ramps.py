import math
from types import SimpleNamespace

import numpy as np
import pytest

from model import hops, loop_model as lm, ramps
from model.oscillator import Oscillator

TEMPERATURES = (-40.0, 27.0, 125.0)
GAIN = 0.4e6                  # Hz a code in every band


def linear_ring():
    """Bands 25 codes apart and 0.4 MHz a code, so band b holds 1 GHz at code 128 + 25 (b - 20)."""
    bands = np.arange(64)
    low = 1e9 - GAIN * (128 + 25 * (bands - 20))
    rows = np.array([low] * len(TEMPERATURES))
    return Oscillator(TEMPERATURES, rows, rows + 255 * GAIN)


def bank():
    weights = 3.0 / 63 * np.array([1, 2, 4, 8, 16, 32])
    return Oscillator.from_bank(1.6e9, weights, 0.11, temperatures=TEMPERATURES, drift=-1e-3)


# LOCK POINTS
@pytest.mark.parametrize("bands", [range(64), range(63, -1, -1)])
def test_held_ends_are_the_lowest_and_highest_codes_inside_the_margins(bands):
    # The tracker holds codes 16 to 239, where bands 16 and 24 hold 1 GHz at codes 28 and 228
    assert ramps.held_ends(linear_ring(), 10, 27.0, bands, 16) == {"low end": (16, 28), "high end": (24, 228)}
    # A margin of 30 leaves bands 16 and 24 out, and one of 104 is clamped to (255 - 25 - 24) / 2 = 103
    assert ramps.held_ends(linear_ring(), 10, 27.0, bands, 30) == {"low end": (17, 53), "high end": (23, 203)}
    assert ramps.held_ends(linear_ring(), 10, 27.0, bands, 104) == {"low end": (19, 103), "high end": (20, 128)}


def test_held_ends_keep_to_the_measured_bands():
    assert ramps.held_ends(linear_ring(), 10, -40.0, [22, 17, 19], 16) == {"low end": (17, 53), "high end": (22, 178)}
    with pytest.raises(ramps.RampError):
        ramps.held_ends(linear_ring(), 10, -40.0, [10, 11, 30], 16)


def test_every_ratio_and_direction_ramps_from_three_lock_points():
    found = ramps.starts(linear_ring(), {-40.0: range(64), 125.0: range(64)}, 16)
    assert len(found) == 18
    assert {(start.ratio, start.direction) for start in found} == {(r, d) for r in (8, 9, 10) for d in ("up", "down")}
    assert sum(start.point == ramps.CALIBRATED for start in found) == 6
    assert all((start.lock is None) == (start.point == ramps.CALIBRATED) for start in found)
    ten = {start.point: start.lock for start in found if start.ratio == 10 and start.direction == "down"}
    assert ten == {ramps.CALIBRATED: None, "low end": (16, 28), "high end": (24, 228)}
    # 800 MHz is 500 codes lower, twenty bands higher
    eight = {start.point: start.lock for start in found if start.ratio == 8 and start.direction == "up"}
    assert eight["low end"] == (36, 28) and eight["high end"] == (44, 228)
    assert ramps.Start(8, "down", ramps.CALIBRATED).span == (125.0, -40.0)


# ROUNDS
def event(temperature, old=16, new=15, before=240, after=205, measured=False):
    return lm.HopEvent(0, temperature, old, new, before, after, 34.0, measured, 0.0, math.nan, True)


def test_needed_hops_take_the_nearest_or_both_temperatures():
    temperatures = np.array(TEMPERATURES)
    results = {"a": SimpleNamespace(band=16, events=[event(76.0), event(28.0, before=241, after=207),
                                                     event(29.0, before=239)]),
               "b": SimpleNamespace(band=15, events=[event(100.0, 15, 14, 239, 204, measured=True),
                                                     event(-40.0, 15, 16, 15, 50)])}
    jobs = ramps.needed(results, temperatures, {})
    band = hops.BAND
    # A band hop sits at an end of the word: all clear for a faster band, all set for a slower one
    down, up = hops.Job(16, 15, 240, 205, 0, 0), hops.Job(15, 16, 15, 50, 16, 16)
    assert jobs == {(27.0, band, 16, 15): down, (125.0, band, 16, 15): down, (-40.0, band, 15, 16): up}
    assert set(ramps.needed(results, temperatures, {(27.0, band, 16, 15): None})) == {(125.0, band, 16, 15),
                                                                                     (-40.0, band, 15, 16)}


def word_event(temperature, unit, before, after, measured=False, kind="word hop"):
    """A word move setting unit when the code rises and clearing it when the code falls."""
    units = (unit, unit + 1) if after > before else (unit + 1, unit)
    return SimpleNamespace(kind=kind, unit=unit, temperature=temperature, old=units[0], new=units[1],
                           code_before=before, code_after=after, measured=measured, in_ramp=True)


def band_event(temperature, old, new, before, after):
    return SimpleNamespace(kind="band hop", unit=-1, temperature=temperature, old=old, new=new, code_before=before,
                           code_after=after, measured=False, in_ramp=True)


def test_needed_word_moves_take_their_unit_direction_and_median_band_and_codes():
    temperatures = np.array(TEMPERATURES)
    results = {"a": SimpleNamespace(band=20, events=[word_event(26.0, 9, 30, 52), word_event(28.0, 9, 34, 55),
                                                     word_event(27.0, 9, 230, 208)]),
               "b": SimpleNamespace(band=30, events=[word_event(27.5, 9, 31, 53), word_event(-40.0, 7, 230, 208),
                                                     word_event(-39.0, 7, 231, 208, kind="word set"),
                                                     word_event(-40.0, 7, 231, 208, measured=True)]),
               "c": SimpleNamespace(band=21, events=[word_event(27.2, 9, 29, 51)])}
    jobs = ramps.needed(results, temperatures, {})
    assert jobs == {(27.0, hops.WORD, 9, 1): hops.Job(20, 20, 30, 52, 9, 10),
                    (27.0, hops.WORD, 9, -1): hops.Job(20, 20, 230, 208, 10, 9),
                    (-40.0, hops.WORD, 7, -1): hops.Job(30, 30, 230, 208, 8, 7)}


def test_a_band_hop_sits_at_an_end_of_the_word_and_moves_the_band_of_later_word_moves():
    result = SimpleNamespace(band=20, events=[word_event(30.0, 15, 30, 52), band_event(40.0, 20, 21, 35, 70),
                                              word_event(60.0, 0, 230, 208)])
    assert [band for _, band in ramps.moves(result)] == [20, 20, 21]
    jobs = ramps.needed({"a": result}, np.array(TEMPERATURES), {})
    assert jobs[27.0, hops.BAND, 20, 21] == hops.Job(20, 21, 35, 70, 16, 16)
    assert jobs[125.0, hops.WORD, 0, -1] == hops.Job(21, 21, 230, 208, 1, 0)
    down = SimpleNamespace(band=20, events=[band_event(40.0, 20, 19, 230, 200)])
    assert ramps.needed({"a": down}, np.array(TEMPERATURES), {})[27.0, hops.BAND, 20, 19] == hops.Job(20, 19, 230, 200, 0, 0)


def test_share_of_a_measured_word_move_takes_out_the_code():
    ring = linear_ring()
    for job in (hops.Job(20, 20, 30, 52, 9, 10), hops.Job(20, 20, 230, 208, 9, 8)):
        before = ring.frequency(20, job.code_before, 27.0)
        code = abs(1 / ring.frequency(20, job.code_after, 27.0) - 1 / before)
        # A unit 5 % larger than the code moved, so the frequency moves a little
        share = 1.05 * code
        period = 1 / ring.frequency(20, job.code_after, 27.0) + job.direction * share
        met = hops.Met(job, 27.0, 1e-12, before, 1 / period)
        assert ramps.unit_share(ring, met) == pytest.approx(share, rel=1e-6)
        swapped = hops.Met(job, 27.0, 1e-12, 1 / period, before)
        assert ramps.unit_share(ring, swapped) == pytest.approx(0.95 * code, rel=1e-6)
        with pytest.raises(ramps.RampError):
            ramps.unit_share(ring, hops.Met(job, 27.0, 1e-12, before, 1 / (period - 3 * job.direction * share)))
        with pytest.raises(ramps.RampError):
            ramps.unit_share(ring, hops.Met(job, 27.0, 1e-12, math.nan, 1 / period))
    with pytest.raises(ramps.RampError):
        ramps.unit_share(ring, hops.Met(hops.Job(16, 15, 240, 205), 27.0, 1e-12, 1e9, 1e9))


def test_a_ramp_takes_the_measured_share_of_each_move_it_made():
    units = np.full((3, 16), 20e-15)
    events = [word_event(27.0, 9, 30, 52), word_event(76.0, 10, 30, 52), event(80.0)]
    shares = {(27.0, hops.WORD, 9, 1): 23e-15, (27.0, hops.WORD, 10, 1): 24e-15, (125.0, hops.WORD, 10, 1): 26e-15,
              (125.0, hops.WORD, 9, 1): 99e-15, (27.0, hops.WORD, 10, -1): 99e-15}
    table = ramps.ramp_units(units, TEMPERATURES, events, shares)
    expected = units.copy()
    expected[1, 9], expected[1, 10], expected[2, 10] = 23e-15, 24e-15, 26e-15
    assert np.array_equal(table, expected) and np.all(units == 20e-15)


def test_unit_lags_by_temperature_unit_and_direction():
    job_up, job_down = hops.Job(20, 20, 30, 52, 9, 10), hops.Job(20, 20, 230, 208, 9, 8)
    measured = {(27.0, hops.WORD, 9, 1): hops.Met(job_up, 27.0, 2e-12, 1e9, 1e9),
                (125.0, hops.WORD, 8, -1): hops.Met(job_down, 125.0, -3e-12, 1e9, 1e9),
                (27.0, hops.BAND, 16, 15): hops.Met(hops.Job(16, 15, 240, 205), 27.0, 50e-12, 1e9, 1e9)}
    table = ramps.unit_lags(measured, TEMPERATURES)
    assert table.shape == (3, 16, 2) and np.count_nonzero(np.isfinite(table)) == 2
    assert table[1, 9, 0] == 2e-12 and table[2, 8, 1] == -3e-12


def own_measure(ring, lag, calls):
    """measure() on the ring's own frequencies, with a fixed lag."""

    def measure(jobs):
        calls.append(sorted(jobs))
        return {key: hops.Met(job, key[0], lag, ring.frequency(job.old, job.code_before, key[0]),
                              ring.frequency(job.new, job.code_after, key[0])) for key, job in jobs.items()}

    return measure


@pytest.mark.xfail(reason="the rounds measure hops of the binary bank, and the logic now hops the tracking word, "
                          "which this ring has no unit table for", raises=lm.ModelError, strict=True)
def test_rounds_measure_every_hop_that_the_ramps_make():
    ring, calls = bank(), []
    starts = [ramps.Start(10, "up", ramps.CALIBRATED), ramps.Start(10, "down", ramps.CALIBRATED)]
    parameters = lm.Parameters(ring_sigma=lm.ring_sigma(-95))
    results, _, measured = ramps.run_rounds(ring, parameters, starts, own_measure(ring, 10e-12, calls),
                                         say=lambda text: None)
    assert 1 <= len(calls) <= ramps.ROUNDS
    events = [event for result in results.values() for event in result.events]
    assert len(events) >= 10 and all(event.measured and event.lag == 10e-12 for event in events)
    for key, met in measured.met.items():
        temperature, _, old, new = key
        own = ring.centre(new, met.before, temperature) - met.job.code_before
        assert measured.hops.steps[old, new, TEMPERATURES.index(temperature)] == pytest.approx(abs(own), abs=1e-6)
    found = ramps.worst(results)
    assert found["ramp_up_slips"] == 0 and found["ramp_up_hops"] == results[starts[0]].hops >= 5
    assert found["ramp_down_peak_ps"] == pytest.approx(results[starts[1]].peak_ps)


@pytest.mark.xfail(reason="the rounds measure hops of the binary bank, and the logic now hops the tracking word, "
                          "which this ring has no unit table for", raises=lm.ModelError, strict=True)
def test_hops_left_unmeasured_give_no_row_figure():
    ring, calls = bank(), []
    starts = [ramps.Start(10, "up", ramps.CALIBRATED), ramps.Start(10, "down", ramps.CALIBRATED)]
    results, _, measured = ramps.run_rounds(ring, lm.Parameters(), starts, lambda jobs: calls.append(jobs) or {},
                                         say=lambda text: None)
    assert len(calls) == ramps.ROUNDS and not measured.met
    assert ramps.worst(results) == {}


# FIGURES
def test_skew_and_recentring_error_of_a_hop():
    ring = linear_ring()
    down = lm.HopEvent(5, 27.0, 16, 15, 240, 205, 34.5, True, 20e-12, 36.0, True)
    figures = ramps.hop_figures(down, 16, ring, 1e9, (0.9e-9, 0.6e-9))
    # For 0.6 ns the ring runs at band 15 and code 240, 36 codes fast
    assert figures.skew == pytest.approx(-0.6e-9 * GAIN * 36 / 1.0848e9, rel=1e-9)
    assert figures.error == pytest.approx(-1.5) and figures.disturbance == 20e-12
    assert figures.temperatures == (27.0,)
    up = lm.HopEvent(5, 76.0, 15, 16, 15, 50, 36.5, True, 20e-12, 36.0, True)
    figures = ramps.hop_figures(up, 15, ring, 1e9, (0.9e-9, 0.6e-9))
    assert figures.skew == pytest.approx(0.9e-9 * GAIN * 36 / ring.frequency(15, 15, 76.0), rel=1e-9)
    assert figures.error == pytest.approx(0.5) and figures.temperatures == (27.0, 125.0)
    assert "27 and 125 C interpolated" in ramps.describe(figures)
    with pytest.raises(ramps.RampError):
        ramps.hop_figures(event(27.0), 16, ring, 1e9, (0.9e-9, 0.6e-9))


def outcome(peak, slips=0, hops=1, lock_cycle=1500, measured=True):
    return SimpleNamespace(peak_ps=peak, slips=slips, hops=hops, lock_cycle=lock_cycle, unlocked_cycles=0,
                           events=[event(50.0, measured=measured)])


@pytest.mark.parametrize("order", [(8, 10), (10, 8)])
def test_rows_take_the_worst_calibrated_ramp_in_either_order(order):
    peaks = {8: (60.0, 1), 10: (40.0, 0)}
    results = {ramps.Start(ratio, direction, ramps.CALIBRATED): outcome(*peaks[ratio])
               for ratio in order for direction in ("up", "down")}
    results[ramps.Start(9, "up", "high end", (20, 200))] = outcome(500.0, 7)
    found = ramps.worst(results)
    assert (found["ramp_up_peak_ps"], found["ramp_up_slips"], found["ramp_up_hops"]) == (60.0, 1, 2)
    assert found["ramp_down_peak_ps"] == 60.0


def test_rows_need_every_calibrated_ramp():
    results = {ramps.Start(8, "up", ramps.CALIBRATED): outcome(60.0),
               ramps.Start(10, "up", ramps.CALIBRATED): outcome(math.nan, lock_cycle=None),
               ramps.Start(8, "down", ramps.CALIBRATED): outcome(30.0, measured=False),
               ramps.Start(10, "down", ramps.CALIBRATED): outcome(30.0)}
    assert ramps.worst(results) == {}
    with pytest.raises(ramps.RampError):
        ramps.worst({ramps.Start(8, "up", ramps.CALIBRATED): outcome(60.0)})


def word_bank():
    weights = 3.0 / 63 * np.array([1, 2, 4, 8, 16, 32])
    return Oscillator.from_bank(1.6e9, weights, 0.11, temperatures=TEMPERATURES, drift=-1e-3, unit_shares=0.006)


def word_measure(ring, lag, calls):
    """measure() on the ring's own frequencies at the job's band, codes and words, with a fixed lag."""
    track = lambda word: (1 << word) - 1

    def measure(jobs):
        calls.append(sorted(jobs))
        return {key: hops.Met(job, key[0], lag, ring.frequency(job.old, job.code_before, key[0], track(job.word_before)),
                              ring.frequency(job.new, job.code_after, key[0], track(job.word_after)))
                for key, job in jobs.items()}

    return measure


def test_rounds_measure_every_word_move_and_band_hop_that_the_ramps_make():
    ring, calls = word_bank(), []
    starts = [ramps.Start(10, "up", ramps.CALIBRATED), ramps.Start(10, "down", ramps.CALIBRATED)]
    parameters = lm.Parameters(ring_sigma=lm.ring_sigma(-95))
    results, rings, measured = ramps.run_rounds(ring, parameters, starts, word_measure(ring, 3e-12, calls),
                                                say=lambda text: None)
    assert 1 <= len(calls) <= ramps.ROUNDS
    drift = [event for result in results.values() for event in result.events if ramps.drift(event)]
    assert any(ramps.kind(event) == hops.WORD for event in drift)
    assert all(event.measured for event in drift)
    assert all(event.lag == pytest.approx(3e-12) for event in drift if ramps.kind(event) == hops.WORD)
    words = {key: met for key, met in measured.met.items() if key[1] == hops.WORD}
    assert words
    for (temperature, _, unit, sign), met in words.items():
        index = TEMPERATURES.index(temperature)
        assert measured.shares[temperature, hops.WORD, unit, sign] == pytest.approx(ring.unit[index, unit], rel=1e-6)
        assert measured.lags[index, unit, 0 if sign > 0 else 1] == 3e-12
    # Each ramp runs on its own measured shares and the measured lags
    for start in starts:
        assert np.array_equal(rings[start].unit_lags, measured.lags, equal_nan=True)
    found = ramps.worst(results)
    assert found["ramp_up_peak_ps"] == pytest.approx(results[starts[0]].peak_ps)
    assert found["ramp_down_peak_ps"] == pytest.approx(results[starts[1]].peak_ps)
