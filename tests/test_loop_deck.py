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

    # The address rests on STATUS with the write strobe low
    last = rows[-1]
    assert float(last[0]) < edges[-1]
    assert last[2] == "0s"
    assert sum(int(bit[0]) << index for index, bit in enumerate(last[3:7])) == loop.STATUS == 6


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
    assert loop.ENABLE_EDGE == 6
    assert loop.FIRST_DECISION == 6 + loop.WAKE_CYCLES
    assert loop.reference_edge(loop.FIRST_DECISION) == pytest.approx(
        loop.REF_START + (loop.WAKE_CYCLES - 1) * loop.REF_PERIOD)


@pytest.mark.parametrize("settled", [1e-9, 0.3e-6, 0.55e-6, 0.6365e-6, 0.6366e-6, 0.73e-6])
def test_wait_puts_the_first_decision_just_after_the_bias_has_settled(settled):
    cycles = loop.wake_cycles(settled)
    enable = loop.reference_edge(loop.ENABLE_EDGE)
    assert loop.reference_edge(loop.ENABLE_EDGE + cycles) >= enable + settled - 1e-15
    assert cycles == 1 or loop.reference_edge(loop.ENABLE_EDGE + cycles - 1) < enable + settled


def test_wait_for_the_planned_bias_and_beyond_the_register():
    assert loop.WAKE_CYCLES == loop.wake_cycles(loop.BIAS_SETTLED) == 56
    with pytest.raises(loop.BenchError):
        loop.wake_cycles(2.6e-6)


# PRESET SEARCH
def oscillator(base=1.3e9, band_share=0.011, code_share=0.0004):
    def frequency(band, code):
        return base / (1 + band_share * band) * (1 + code_share * (code - 128))

    return frequency


def mid_code(frequency, misread=None):
    calls = []

    def read(band):
        calls.append(band)
        return frequency(band, 128) * (misread(band) if misread else 1.0)

    return read, calls


@pytest.mark.parametrize("target", [1.0e9, 0.9e9, 0.8e9])
def test_band_has_its_mid_code_frequency_nearest_the_target(target):
    frequency = oscillator()
    read, calls = mid_code(frequency)
    band = loop.choose_band(read, target)
    nearest = min(range(64), key=lambda other: abs(np.log(frequency(other, 128) / target)))
    assert band == nearest
    assert len(set(calls)) <= 6 + 2


def test_band_misread_near_the_boundary_lands_one_band_off_at_most():
    frequency = oscillator()
    nearest = min(range(64), key=lambda other: abs(np.log(frequency(other, 128) / 1e9)))
    # A cleared bit's tail reads a band up to 1.2 % slow
    read, _ = mid_code(frequency, lambda band: 0.988 if band in (nearest - 1, nearest, nearest + 1) else 1.0)
    band = loop.choose_band(read, 1e9)
    assert abs(band - nearest) <= 1
    code = 128 + (1e9 / frequency(band, 128) - 1) / 0.0004
    assert 0 <= code <= 255


def test_band_search_stops_at_the_ends():
    read, _ = mid_code(oscillator(base=0.95e9))
    with pytest.raises(loop.BenchError):
        loop.choose_band(read, 1.0e9)
    read, _ = mid_code(oscillator(base=3e9))
    assert loop.choose_band(read, 1.0e9) == 63


def test_line_code_gives_the_crossing_and_the_slope_in_either_order():
    points = [(96, 990e6), (160, 1016e6)]
    for order in (points, points[::-1]):
        code, per_code = loop.line_code(order, 1000e6)
        assert per_code == pytest.approx(26e6 / 64, rel=1e-12)
        assert code == pytest.approx(96 + 10e6 / per_code, abs=1e-9)


@pytest.mark.parametrize("points", [
    [(96, 990e6), (160, 980e6)],
    [(96, 990e6), (96, 1010e6)],
    [(96, 990e6)],
    [(96, 900e6), (160, 910e6)],
])
def test_line_code_fails_on_falling_or_unreachable_points(points):
    with pytest.raises(loop.BenchError):
        loop.line_code(points, 1000e6)


@pytest.mark.parametrize("centre, codes", [
    (126.22, [124, 125, 126, 127]),
    (126.60, [124, 125, 126, 127]),
    (126.80, [124, 125, 126, 127, 128]),
    (0.3, [0, 1]),
    (254.9, [252, 253, 254, 255]),
])
def test_table_covers_the_held_code_and_the_code_below_it(centre, codes):
    assert loop.table_codes(centre) == codes
    low, high = loop.HELD_RANGE
    assert min(codes) <= max(centre + low - 1, 0) and max(codes) >= min(centre + high, 255)


def dac(steps, first=120, start=998.0e6):
    """{code: Hz} of a DAC with uneven single-code steps from code first."""
    table = {first: start}
    for index, step in enumerate(steps):
        table[first + index + 1] = table[first + index] + step
    return table


UNEVEN = dac([0.40e6, 0.55e6, 0.37e6, 0.40e6, 0.43e6, 0.31e6, 0.65e6, 0.41e6, 0.42e6, 0.44e6])


def wide_dac():
    steps = [0.40e6, 0.55e6, 0.37e6, 0.40e6, 0.43e6, 0.31e6, 0.65e6, 0.41e6, 0.42e6, 0.44e6] * 2
    return dac(steps, first=115, start=996.0e6)


@pytest.mark.parametrize("offset", [0.3, 2.4, -2.4, 5.5, -4.0])
def test_local_table_follows_the_crossing_from_a_wrong_estimate(offset):
    table = wide_dac()
    asked = []

    def frequency(code, settle):
        asked.append((code, settle))
        return table[code]

    truth = loop.local_centre(table, 1000e6, 125)
    local, centre = loop.measure_local(frequency, truth + offset, 0.43e6, 1000e6)
    assert centre == pytest.approx(truth, abs=1e-12)
    assert set(loop.table_codes(truth)) <= set(local)
    assert sorted(local) == list(range(min(local), max(local) + 1))
    assert all(local[code] == table[code] for code in local)
    codes = [code for code, _ in asked]
    assert len(codes) == len(set(codes)) <= len(loop.table_codes(truth + offset)) + loop.LOCAL_EXTRA
    assert asked[0][1] == loop.JUMP_SETTLE
    for (before, _), (code, settle) in zip(asked, asked[1:]):
        assert settle == (loop.LOCAL_SETTLE if abs(code - before) <= 2 else loop.JUMP_SETTLE)
    if abs(offset) < 0.5:
        # Downwards from the top of the estimate's table
        assert codes == sorted(codes, reverse=True)


def test_local_table_fails_when_the_target_is_out_of_reach():
    table = wide_dac()

    def straight(code, settle):
        assert 0 <= code <= 255
        return 996e6 + 0.43e6 * (code - 115)

    with pytest.raises(loop.BenchError):
        loop.measure_local(straight, 250.0, 0.43e6, straight(255, 0) + 5e6)
    falling = {code: 2e9 - value for code, value in table.items()}
    with pytest.raises(loop.BenchError):
        loop.measure_local(lambda code, settle: falling[code], 124.0, 0.43e6, 1000e6)
    # A table that crosses only where it falls is refused too
    bent = dict(table)
    bent[126] = bent[125] - 0.1e6
    with pytest.raises(loop.BenchError):
        loop.measure_local(lambda code, settle: bent[code], 125.5, 0.43e6, bent[125] - 0.05e6)


def test_band_settle_waits_for_the_largest_cleared_bit():
    assert loop.band_settle(14, 15) == loop.CODE_SETTLE          # sets bit 0 only
    assert loop.band_settle(15, 14) == loop.CODE_SETTLE          # bit 0 clears in under a ns
    assert loop.band_settle(16, 15) == pytest.approx(16 * loop.RELEASE_SETTLE)
    assert loop.band_settle(15, 16) == pytest.approx(8 * loop.RELEASE_SETTLE)
    assert loop.band_settle(32, 31) == pytest.approx(32 * loop.RELEASE_SETTLE)
    assert loop.band_settle(7, 7) == loop.CODE_SETTLE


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


# PROGRESS
def status_states(value):
    return {f"d_rd{bit}": f"{value >> bit & 1}s" for bit in range(8)}


@pytest.mark.parametrize("value, fields", [
    (0b00000100, {"locked": 0, "cal_fail": 0, "state": "WAKE", "hops": 0, "word_end": 0}),
    (0b00001000, {"locked": 0, "cal_fail": 0, "state": "LADDER", "hops": 0, "word_end": 0}),
    (0b01001101, {"locked": 1, "cal_fail": 0, "state": "TRACK", "hops": 2, "word_end": 0}),
    (0b11100010, {"locked": 0, "cal_fail": 1, "state": "IDLE", "hops": 3, "word_end": 1}),
    (0b10000001, {"locked": 1, "cal_fail": 0, "state": "IDLE", "hops": 0, "word_end": 1}),
])
def test_status_fields_read_the_register_bit_by_bit(value, fields):
    assert loop.status_fields(status_states(value)) == fields


@pytest.mark.parametrize("change", [{"d_rd3": "Us"}, {"d_rd0": ""}, {"d_rd7": None}, {"d_rd2": "x"}])
def test_status_fields_fail_on_an_unknown_or_missing_bit(change):
    states = status_states(0b00001000) | change
    if change.get("d_rd7", 1) is None:
        del states["d_rd7"]
    with pytest.raises(loop.BenchError):
        loop.status_fields(states)


def test_progress_writes_a_line_each_span_of_simulated_time(tmp_path, monkeypatch):
    wall = iter(range(100))
    monkeypatch.setattr(loop.time, "monotonic", lambda: float(next(wall)))
    progress = loop.Progress(tmp_path / "progress.log", 0.0)
    for now in np.arange(0, 0.35e-6, 0.03e-6):
        progress.tick("presets", now, f"at {now * 1e9:.0f} ns")
    progress.tick("loop", 0.01e-6, "WAKE")
    progress.tick("loop", 0.05e-6, "WAKE")
    progress.line("loop", None, "stopped")
    progress.close()
    lines = (tmp_path / "progress.log").read_text().splitlines()
    assert [line.split()[3] for line in lines[:4]] == ["0.000", "0.120", "0.210", "0.300"]
    assert lines[4].split()[2:4] == ["loop", "0.010"] and "WAKE" in lines[4]
    assert len(lines) == 6 and lines[5].split()[2:] == ["loop", "stopped"]
    assert [int(line.split()[0]) for line in lines] == sorted(int(line.split()[0]) for line in lines)


# STEP TIMING
def test_held_edges_give_the_verdict_exactly_its_held_cycles():
    delay = 1.3e-9
    rise = loop.REF_START + delay + 247 * loop.REF_PERIOD + 0.2e-9
    held = loop.held_edges(rise, delay)
    assert held.size == loop.HOLD_CYCLES
    assert held[0] == pytest.approx(rise + loop.REF_PERIOD - 0.2e-9, abs=1e-15)
    assert np.all(np.diff(held) == pytest.approx(loop.REF_PERIOD, abs=1e-15))
    # Buffered edges trail the source by about 0.1 ns, and the step comes on the next edge
    buffered = loop.REF_START + delay + 0.1e-9 + loop.REF_PERIOD * np.arange(400)
    step_at = held[-1] + loop.REF_PERIOD + loop.STEP
    counted = np.count_nonzero((buffered > rise) & (buffered < step_at - 0.3 * loop.REF_PERIOD))
    assert counted == loop.HOLD_CYCLES


def recovery_wave(cycles, step_cycle, rate, vdd=1.8):
    """Square reference and divided clocks, the divided edge early by the step, recovering at rate a cycle."""
    error = np.full(cycles, 3e-12)
    after = np.arange(cycles - step_cycle)
    error[step_cycle:] += np.maximum(loop.STEP - rate * after, 0.0)
    ref = loop.REF_START + loop.REF_PERIOD * np.arange(cycles)

    def square(rises):
        points = np.column_stack([rises - 20e-12, rises + 20e-12, rises + 5e-9, rises + 5.04e-9]).ravel()
        return points, np.tile([0.0, vdd, vdd, 0.0], rises.size)

    ref_t, ref_v = square(ref)
    div_t, div_v = square(ref - error)
    times = np.union1d(ref_t, div_t)
    return {"time": times, "v(ref_clk)": np.interp(times, ref_t, ref_v), "v(div)": np.interp(times, div_t, div_v)}, ref


def test_recovery_ends_the_run_a_margin_after_half_the_step():
    step_cycle = 40
    full, ref = recovery_wave(120, step_cycle, 3e-12)
    half = int(np.ceil((loop.STEP / 2) / 3e-12 + 1e-9))       # 17 cycles at 3 ps a cycle
    end = ref[step_cycle] + (half + loop.RECOVERY_MARGIN + 0.5) * loop.REF_PERIOD
    for stop, expected in ((ref[step_cycle + half] - 1e-9, None), (ref[step_cycle + half] + 1e-9, end), (ref[-1], end)):
        cut = full["time"] <= stop
        found = loop.recovery_end({name: value[cut] for name, value in full.items()}, 1.8, ref[step_cycle])
        assert found == (None if expected is None else pytest.approx(expected, abs=1e-15))
    # Twice the rate halves the wait
    fast, _ = recovery_wave(120, step_cycle, 6e-12)
    found = loop.recovery_end(fast, 1.8, ref[step_cycle])
    assert found == pytest.approx(ref[step_cycle] + (9 + loop.RECOVERY_MARGIN + 0.5) * loop.REF_PERIOD, abs=1e-15)


def test_the_verdict_still_sees_the_recovery_in_a_run_ended_at_the_recovery_end():
    step_cycle, half = 40, 17
    full, ref = recovery_wave(120, step_cycle, 3e-12)
    end = loop.recovery_end(full, 1.8, ref[step_cycle])
    cut = full["time"] <= end
    t = full["time"][cut]
    edges = loop.verdict_edges(t, full["v(ref_clk)"][cut], 1.8)
    divided = measure.crossings(t, full["v(div)"][cut], 0.9)
    track = measure.phase_track(edges, divided)
    cycles, _ = loop.step_half_recovery(track, ref[step_cycle] - 0.3 * loop.REF_PERIOD, loop.BASELINE_CYCLES)
    assert cycles == half


def test_recovery_never_ends_the_run_on_a_garbled_or_unrecovered_wave():
    full, ref = recovery_wave(120, 40, 0.0)
    assert loop.recovery_end(full, 1.8, ref[40]) is None
    assert loop.recovery_end({"time": full["time"], "v(ref_clk)": full["v(ref_clk)"],
                              "v(div)": np.zeros_like(full["time"])}, 1.8, ref[40]) is None
    assert loop.recovery_end(full, 1.8, ref[5]) is None
