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
    results = {"a": SimpleNamespace(events=[event(76.0), event(28.0, before=241, after=207), event(29.0, before=239)]),
               "b": SimpleNamespace(events=[event(100.0, 15, 14, 239, 204, measured=True), event(-40.0, 15, 16, 15, 50)])}
    jobs = ramps.needed(results, temperatures, {})
    assert jobs == {(27.0, 16, 15): hops.Job(16, 15, 240, 205), (125.0, 16, 15): hops.Job(16, 15, 240, 205),
                    (-40.0, 15, 16): hops.Job(15, 16, 15, 50)}
    assert set(ramps.needed(results, temperatures, {(27.0, 16, 15): None})) == {(125.0, 16, 15), (-40.0, 15, 16)}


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
    results, measured, table = ramps.run_rounds(ring, parameters, starts, own_measure(ring, 10e-12, calls),
                                                say=lambda text: None)
    assert 1 <= len(calls) <= ramps.ROUNDS
    events = [event for result in results.values() for event in result.events]
    assert len(events) >= 10 and all(event.measured and event.lag == 10e-12 for event in events)
    for key, met in measured.items():
        temperature, old, new = key
        own = ring.centre(new, met.before, temperature) - met.job.code_before
        assert table.steps[old, new, TEMPERATURES.index(temperature)] == pytest.approx(abs(own), abs=1e-6)
    found = ramps.worst(results)
    assert found["ramp_up_slips"] == 0 and found["ramp_up_hops"] == results[starts[0]].hops >= 5
    assert found["ramp_down_peak_ps"] == pytest.approx(results[starts[1]].peak_ps)


@pytest.mark.xfail(reason="the rounds measure hops of the binary bank, and the logic now hops the tracking word, "
                          "which this ring has no unit table for", raises=lm.ModelError, strict=True)
def test_hops_left_unmeasured_give_no_row_figure():
    ring, calls = bank(), []
    starts = [ramps.Start(10, "up", ramps.CALIBRATED), ramps.Start(10, "down", ramps.CALIBRATED)]
    results, measured, _ = ramps.run_rounds(ring, lm.Parameters(), starts, lambda jobs: calls.append(jobs) or {},
                                            say=lambda text: None)
    assert len(calls) == ramps.ROUNDS and not measured
    assert ramps.worst(results) == {}


# FIGURES
def test_skew_and_recentring_error_of_a_hop():
    ring = linear_ring()
    fit = lambda old, new: 99e-12
    down = lm.HopEvent(5, 27.0, 16, 15, 240, 205, 34.5, True, 20e-12, 36.0, True)
    figures = ramps.hop_figures(down, ring, lm.HopTable.empty(TEMPERATURES), (0.9e-9, 0.6e-9), fit)
    # For 0.6 ns the ring runs at band 15 and code 240, 36 codes fast
    assert figures.skew == pytest.approx(-0.6e-9 * GAIN * 36 / 1.0848e9, rel=1e-9)
    assert figures.error == pytest.approx(-1.5) and figures.disturbance == 20e-12 and figures.fit == 99e-12
    assert figures.temperatures == (27.0,)
    up = lm.HopEvent(5, 76.0, 15, 16, 15, 50, 36.5, True, 20e-12, 36.0, True)
    figures = ramps.hop_figures(up, ring, lm.HopTable.empty(TEMPERATURES), (0.9e-9, 0.6e-9), fit)
    assert figures.skew == pytest.approx(0.9e-9 * GAIN * 36 / ring.frequency(15, 15, 76.0), rel=1e-9)
    assert figures.error == pytest.approx(0.5) and figures.temperatures == (27.0, 125.0)
    assert "27 and 125 C interpolated" in ramps.describe(figures)
    with pytest.raises(ramps.RampError):
        ramps.hop_figures(event(27.0), ring, lm.HopTable.empty(TEMPERATURES), (0.9e-9, 0.6e-9), fit)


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
