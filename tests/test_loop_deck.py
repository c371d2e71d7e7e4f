import re

import numpy as np
import pytest

from model import loop, measure


def decoded_writes(path):
    rows = [line.split() for line in path.read_text().splitlines()]
    writes = []
    for row in rows:
        bits = [int(bit[0]) for bit in row[1:]]
        if bits[1]:
            address = sum(bit << index for index, bit in enumerate(bits[2:6]))
            value = sum(bit << index for index, bit in enumerate(bits[6:14]))
            writes.append((float(row[0]), address, value))
    return rows, writes


# REGISTER WRITES
def test_register_stimulus_writes_presets_then_control(tmp_path):
    path = tmp_path / "registers.txt"
    loop.register_stimulus(path, 20, 100)
    rows, writes = decoded_writes(path)
    times = [float(row[0]) for row in rows]
    assert all(later > earlier for earlier, later in zip(times, times[1:])), "d_source needs increasing times"
    ctrl = 1 | 2 << 1 | 1 << 3 | 4 << 5
    assert [(address, value) for _, address, value in writes] == [
        (loop.BAND_PRESET, 20), (loop.CODE_PRESET, 100), (loop.WAKE, loop.WAKE_CYCLES), (loop.CTRL, ctrl)]

    # Reset is released before the first burst edge, so writes from the third edge land
    edges = loop.burst_edges()
    release = [float(row[0]) for row in rows if row[1] == "1s"][0]
    assert release < edges[0]
    for (at, _, _), edge in zip(writes, edges[1:5]):
        assert at == pytest.approx(edge + loop.BURST_PERIOD / 2, abs=1e-15), "data must change between edges"
    assert writes[-1][0] < edges[5] < edges[-1]


# REFERENCE
def rising_edges(points, vdd):
    numbers = [float(word) for word in points.split()]
    times, volts = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) >= 0)
    return measure.crossings(times, volts, vdd / 2)


def test_burst_edges_come_where_the_stimulus_expects_them():
    text = loop.burst_source(1.8)
    found = rising_edges(re.search(r"pwl\((.*)\)", text)[1], 1.8)
    assert found == pytest.approx(loop.burst_edges(), abs=1e-15)
    assert found[-1] + loop.BURST_PERIOD < loop.REF_START


def test_clock_pulse_and_edge_index_agree():
    words = [float(word) for word in loop.clock_pulse(1.8, 2e-9).split()]
    low, high, delay, rise, fall, width, period = words
    assert (low, high, period) == (0.0, 1.8, loop.REF_PERIOD)
    assert delay + rise / 2 == pytest.approx(loop.REF_START + 2e-9, abs=1e-15)
    assert rise + width + fall == pytest.approx(loop.REF_PERIOD / 2 + loop.REF_EDGE, abs=1e-15)
    assert loop.reference_edge(loop.BURST_EDGES + 3, 2e-9) == pytest.approx(delay + rise / 2 + 3 * period, abs=1e-15)
    assert loop.reference_edge(2) == pytest.approx(loop.burst_edges()[2])


def test_first_decision_follows_the_wait():
    # Writes on burst edges 2 to 5, bias on edge 6, the wait counted from edge 7
    assert loop.FIRST_DECISION == 6 + loop.WAKE_CYCLES
    assert loop.reference_edge(loop.FIRST_DECISION) == pytest.approx(
        loop.REF_START + (loop.WAKE_CYCLES - 1) * loop.REF_PERIOD)


# PRESET SEARCH
def oscillator(base=1.3e9, band_share=0.011, code_share=0.0004):
    calls = []

    def frequency(band, code):
        calls.append((band, code))
        return base / (1 + band_share * band) * (1 + code_share * (code - 128))

    return frequency, calls


@pytest.mark.parametrize("target", [1.0e9, 0.9e9, 0.8e9])
def test_preset_lands_within_a_code_near_mid_code(target):
    frequency, calls = oscillator()
    band, code, per_code = loop.choose_preset(frequency, target)
    base = 1.3e9 / (1 + 0.011 * band)
    assert abs(target - frequency(band, code)) <= 0.5 * per_code * 1.01
    assert per_code == pytest.approx(base * 0.0004, rel=1e-9)
    # The other band on either side puts the code further from 128
    for other in (band - 1, band + 1):
        other_code = 128 + (target / (1.3e9 / (1 + 0.011 * other)) - 1) / 0.0004
        assert abs(other_code - 128) >= abs(code - 128) - 1
    assert len(set(calls)) <= 6 + 4 + 2


def test_preset_fails_when_no_band_reaches_the_target():
    frequency, _ = oscillator(base=0.95e9)
    with pytest.raises(loop.BenchError):
        loop.choose_preset(frequency, 1.0e9)


def test_preset_fails_when_code_lowers_the_frequency():
    frequency, _ = oscillator(code_share=-0.0004)
    with pytest.raises(loop.BenchError):
        loop.choose_preset(frequency, 1.0e9)


# PHASE STEP
def test_half_recovery_counts_cycles_from_the_step():
    times = 10e-9 * np.arange(60)
    error = np.full(60, 2e-12)
    error[30:] += loop.STEP * np.exp(-np.arange(30) / 4)
    track = measure.PhaseTrack(times, error, np.ones(60, dtype=int))
    cycles, baseline = loop.step_half_recovery(track, times[30] - 1e-9, 12)
    assert baseline == pytest.approx(2e-12, abs=1e-18)
    assert cycles == 3                  # exp(-3/4) is the first below one half
    late = measure.PhaseTrack(times, np.concatenate([error[:30], np.full(30, 2e-12 + loop.STEP)]), track.counts)
    with pytest.raises(measure.MeasureError):
        loop.step_half_recovery(late, times[30] - 1e-9, 12)
    with pytest.raises(measure.MeasureError):
        loop.step_half_recovery(track, times[5], 12)


# LOCAL GAIN
LOCAL = {10: 999.0e6, 11: 999.4e6, 12: 1000.2e6, 13: 1000.5e6}


def test_local_centre_is_where_the_table_crosses_the_target():
    assert loop.local_centre(LOCAL, 1000e6, 12) == pytest.approx(11.75)
    assert loop.local_centre(LOCAL, 999.2e6, 12) == pytest.approx(10.5)


def test_local_centre_takes_the_crossing_nearest_the_preset_code():
    table = {10: 999.0e6, 11: 1000.5e6, 12: 999.5e6, 13: 1000.8e6}
    assert loop.local_centre(table, 1000e6, 10) == pytest.approx(10 + 1 / 1.5)
    assert loop.local_centre(table, 1000e6, 13) == pytest.approx(12 + 0.5 / 1.3)


def test_local_gain_takes_the_code_below_the_held_code_when_the_code_falls():
    assert loop.local_gain(LOCAL, 11.75, -1) == pytest.approx(0.7e6)
    assert loop.local_gain(LOCAL, 12.0, -1) == pytest.approx(0.8e6)


def test_local_gain_takes_the_code_above_when_the_code_rises():
    assert loop.local_gain(LOCAL, 11.75, 1) == pytest.approx(0.425e6)


@pytest.mark.parametrize("table, held", [
    ({10: 999.0e6, 12: 1000.2e6, 13: 1000.5e6}, 12.5),
    ({10: 999.0e6, 11: float("nan"), 12: 1000.2e6}, 11.5),
    (LOCAL, 10.5),
    (LOCAL, 13.2),
    ({10: 1000.6e6, 11: 1000.2e6, 12: 999.8e6, 13: 1000.4e6}, 12.0),
    ({}, 11.0),
    (None, 11.0),
])
def test_local_gain_fails_on_a_garbled_table_or_a_code_outside_it(table, held):
    with pytest.raises(loop.BenchError):
        loop.local_gain(table, held, -1)


def test_local_centre_fails_when_the_table_never_crosses():
    with pytest.raises(loop.BenchError):
        loop.local_centre(LOCAL, 1001e6, 12)
    with pytest.raises(loop.BenchError):
        loop.local_gain(LOCAL, 12.0, 0)


# SOURCE STEPPING
def test_source_changes_alter_only_the_bits_that_move():
    lines = loop.source_changes(1.8, (0b000101, 0x0F), (0b000100, 0x10))
    assert lines == ["alter vb0 dc = 0.0", "alter vd0 dc = 0.0", "alter vd1 dc = 0.0", "alter vd2 dc = 0.0",
                     "alter vd3 dc = 0.0", "alter vd4 dc = 1.8"]
    assert loop.source_changes(1.8, (7, 200), (7, 200)) == []
