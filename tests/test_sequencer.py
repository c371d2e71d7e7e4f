import numpy as np
import pytest

from model import loop_model as lm
from model.flow_bench import edge_offset
from model.logic.analog import geometric_bank, tuned
from model.oscillator import Oscillator
from test_rtl import (ALIGN, BAND_PRESET, CODE_PRESET, CTRL, FREQ, GAIN_I, GAIN_P, HOP_MARGIN, IDLE, LADDER,
                      MEASURE, SEARCH, STEP_PRESET,
                      TRACK, WAKE, Stimulus, ctrl_register, gain_register, simulate, state_of, testbench)  # noqa: F401

TARGET = 1e9
COLUMNS = {name: index for index, name in enumerate(lm.TRACE_COLUMNS)}
RESET_LINES = 4
ENABLE = 4              # cycle of the CTRL write in lm.program
RELEASE_LINES = 2       # edges before the first clocked one
# Binary bank spanning 4 to 1 with a fine range of 11 % of the frequency
WEIGHTS = 3.0 / 63 * np.array([1, 2, 4, 8, 16, 32])


UNIT_SHARE = 0.02       # about 30 codes a tracking unit at 1 GHz


def bank(base=1.6e9, fine=0.11, drift=-1e-3, unit_shares=UNIT_SHARE):
    return Oscillator.from_bank(base, WEIGHTS, fine, temperatures=(-40.0, 27.0, 125.0), drift=drift,
                                unit_shares=unit_shares)


def noisy(**settings):
    return lm.Parameters(ring_sigma=lm.ring_sigma(-95), **settings)


def trace_stimulus(trace, offset=edge_offset):
    """The RTL's inputs for a model trace after reset and release, and the index of its first cycle.

    offset(edges, edges_before) places the divided edges of each cycle.
    """
    stimulus = Stimulus()
    for _ in range(RESET_LINES):
        stimulus.cycle(rst_n=0, edges=0)
    for _ in range(RELEASE_LINES):
        stimulus.cycle(edges=0)
    first = len(stimulus.lines)
    for row in trace:
        edges, before = int(row[COLUMNS["edges"]]), int(row[COLUMNS["edges_before"]])
        stimulus.cycle(lead=int(row[COLUMNS["lead"]]), we=int(row[COLUMNS["we"]]), addr=int(row[COLUMNS["addr"]]),
                       wdata=int(row[COLUMNS["wdata"]]), edges=edges, offset=offset(edges, before))
    return stimulus, first


def replay(testbench, trace, name, extra=()):
    """Run the RTL on the inputs that the closed-loop model gave its logic and compare every output.

    Each divided edge keeps the side of its reference edge that it had in the model.
    """
    stimulus, first = trace_stimulus(trace)
    rtl = simulate(testbench, stimulus, name)[first:]
    for cycle, (seen, row) in enumerate(zip(rtl, trace)):
        wanted = {field: int(row[COLUMNS[field]]) for field in ("code", "band", "ratio", "bias_en", "locked",
                                                                 "cal_fail", "rdata", "track")}
        assert seen == wanted, f"{name}: cycle {cycle}, RTL {seen}, model {wanted}"
    return rtl


def runs(values, first=0):
    """(value, first cycle, cycles) of each run of equal values."""
    found = []
    for cycle, value in enumerate(values[first:], first):
        if found and found[-1][0] == value:
            found[-1][2] += 1
        else:
            found.append([int(value), cycle, 1])
    return [tuple(run) for run in found]


def states(trace):
    """Runs of the STATUS state after the CTRL write, while the register port reads STATUS."""
    return runs(trace[:, COLUMNS["rdata"]] >> 2 & 7, ENABLE + 1)


def bands(trace, enable=ENABLE):
    return [band for band, _, _ in runs(trace[:, COLUMNS["band"]], enable + 1)]


def words(trace, enable=ENABLE):
    """Set units of each run of the tracking word after the CTRL write."""
    return [bin(word).count("1") for word, _, _ in runs(trace[:, COLUMNS["track"]], enable + 1)]


def true_step(oscillator, band, temperature=27.0):
    return oscillator.centre(band + 1, TARGET, temperature) - oscillator.centre(band, TARGET, temperature)


def centre(oscillator, loop, target=TARGET, temperature=27.0):
    """Centre code of the loop's band and tracking word."""
    return oscillator.centre(loop.state(lm.R_BAND), target, temperature, loop.state(lm.R_TRACK))


# COLD START
@pytest.fixture(scope="module")
def cold():
    oscillator = bank()
    return oscillator, lm.cold_start(oscillator, noisy(), seed=1)


def test_cold_start_sequence_in_the_model(cold):
    oscillator, start = cold
    assert start.lock_cycle is not None and not start.cal_fail and start.retries == 0
    sequence = [state for state, _, _ in states(start.trace)]
    assert sequence == [WAKE, SEARCH, FREQ, ALIGN, LADDER, MEASURE, FREQ, ALIGN, LADDER, MEASURE, TRACK]
    assert [cycles for _, _, cycles in states(start.trace)[:2]] == [lm.COLD_WAKE_CYCLES, 6 * 72]

    # The search keeps the slowest band still faster than the target at mid-code
    band = int(start.trace[states(start.trace)[2][1], COLUMNS["band"]])
    assert oscillator.frequency(band, 128) > TARGET > oscillator.frequency(band + 2, 128)
    # The target lies low in that band, so the step is measured on unit 8,
    # with the binary bank held
    assert oscillator.centre(band, TARGET) < 128 and start.band == band
    assert words(start.trace) == [8, 9] and start.loop.state(lm.R_BOUNDARY) == 8
    assert start.step == pytest.approx(oscillator.unit_step(band, 8, TARGET), abs=1.0)
    assert abs(start.code - centre(oscillator, start.loop)) < 3
    assert start.lock_cycle < 2000
    # locked rises on the edge after the second block of the step measurement
    # ends, which registers the step
    assert states(start.trace)[-1][2] == 2


def test_cold_start_matches_the_rtl(testbench, cold):
    _, start = cold
    replay(testbench, start.trace, "cold_start")


def test_alignment_steps_follow_the_divided_edges_in_the_rtl(testbench, cold):
    # The model's alignment has its divided edges ahead of the reference
    # edges, so each step period shows at the second edge after the toggle.
    # Here every single edge comes 0.5 ns after its reference edge instead,
    # ahead of the testbench's sample at 1 ns: the first divided edge after a
    # toggle comes half a nanosecond after it, and the step shows at the very
    # next sample. Every other output stays the model's.
    _, start = cold
    toggles = [move.cycle for move in start.loop.align_moves()]
    stimulus, first = trace_stimulus(start.trace,
                                     lambda edges, before: 500 if edges == 1 else edge_offset(edges, before))
    rtl = simulate(testbench, stimulus, "cold_start_late_edges")[first:]

    def stepped(ratios):
        return [cycle for cycle, ratio in enumerate(ratios) if cycle > ENABLE and ratio != 0b010]

    model = stepped(start.trace[:, COLUMNS["ratio"]])
    assert len(toggles) == 10 and all(start.trace[cycle + 2, COLUMNS["edges_before"]] == 1 for cycle in toggles)
    assert set(model) >= {cycle + 2 for cycle in toggles}
    assert stepped([t["ratio"] for t in rtl]) == [cycle + 1 for cycle in toggles]
    for cycle, (seen, row) in enumerate(zip(rtl, start.trace)):
        for field in ("code", "band", "bias_en", "locked", "cal_fail", "rdata", "track"):
            assert seen[field] == row[COLUMNS[field]], f"{field} at cycle {cycle}"


def test_tracking_word_moves_one_unit_at_the_end_of_the_first_block(testbench, cold):
    # The word sets unit 8 on the edge that ends the first block, with the
    # code loaded to mid-code for the frequency loop
    _, start = cold
    assert lm.controller_reset()[lm.R_TRACK] == 0x00ff
    trace = start.trace
    found = runs(trace[:, COLUMNS["track"]])
    assert [word for word, _, _ in found] == [0x00ff, 0x01ff]
    move = found[1][1]
    measure = [first for state, first, _ in states(trace) if state == MEASURE][0]
    assert move == measure + lm.BLOCK_CYCLES + 1
    assert trace[move, COLUMNS["code"]] == 128 and trace[move, COLUMNS["rdata"]] >> 2 & 7 == FREQ
    event = start.loop.hop_events()[0]
    assert (event.kind, event.unit, event.old, event.new, event.cycle) == ("word set", 8, 8, 9, move)
    assert not event.measured and event.lag == 0.0
    rtl = replay(testbench, trace, "cold_start_track")
    assert [cycle for cycle, t in enumerate(rtl) if t["track"] != 0x00ff] == list(range(move, len(trace)))


def test_two_forced_retries_move_the_band_and_come_back(testbench):
    oscillator = bank()
    start = lm.cold_start(oscillator, noisy(), forced_retries=2, seed=2)
    assert start.retries == 2 and start.lock_cycle is not None
    trace = start.trace
    first = states(trace)[2][1]
    assert states(trace)[2][0] == FREQ
    # +25 % reads as a band too fast (code 0), -25 % as too slow (code 255)
    found = runs(trace[:, COLUMNS["band"]], first)
    assert found[1][0] == found[0][0] + 1 and found[2][0] == found[0][0]
    # Each forced attempt ends at the first-gear check, 33 cycles after the count moves
    assert [cycles for _, _, cycles in found[:2]] == pytest.approx([40, 40], abs=8)
    replay(testbench, trace, "forced_retries")


def test_target_above_every_band_raises_cal_fail(testbench):
    # Band 0 at code 255 runs at 0.8 GHz, below the 1 GHz target
    oscillator = bank(base=0.72e9)
    start = lm.cold_start(oscillator, noisy(), seed=3)
    assert start.cal_fail and start.lock_cycle is None
    trace = start.trace
    assert (trace[-1, COLUMNS["bias_en"]], trace[-1, COLUMNS["band"]], trace[-1, COLUMNS["locked"]]) == (0, 0, 0)
    assert [state for state, _, _ in states(trace)] == [WAKE, SEARCH, FREQ, IDLE]
    # The loop rails at code 255 in band 0, where no faster band is left
    end = states(trace)[3][1]
    assert trace[end - 2, COLUMNS["code"]] >= 247
    replay(testbench, trace, "cal_fail")


def test_first_gear_on_its_way_to_a_code_near_the_rail_is_not_cut_short(testbench):
    # The search ends in band 3, whose centre is code 17.6. The first gear
    # reaches code 0 after 32 steps with the count only at the threshold.
    oscillator = Oscillator.from_bank(1.276e9, 2 * WEIGHTS, 0.11, temperatures=(-40.0, 27.0, 125.0), drift=-1e-3,
                                      unit_shares=UNIT_SHARE)
    assert oscillator.centre(3, TARGET) == pytest.approx(17.6, abs=0.1)
    start = lm.cold_start(oscillator, noisy(), seed=6)
    assert start.lock_cycle is not None and start.retries == 0
    trace = start.trace
    first = states(trace)[2]
    assert first[0] == FREQ and trace[first[1], COLUMNS["band"]] == 3
    assert first[2] > 144
    replay(testbench, trace, "near_rail")


# STEP MEASUREMENT
def test_end_band_keeps_its_band_for_the_step_measurement(testbench):
    # Band 63 at mid-code runs 2 % above the target, so the search ends there.
    # The unit move needs no band beyond it.
    base = 1.02 * TARGET * (1 + WEIGHTS.sum()) / (1 + 0.11 * 128 / 255)
    oscillator = bank(base=base)
    start = lm.cold_start(oscillator, noisy(), seed=4)
    assert start.lock_cycle is not None
    assert start.band == 63 and bands(start.trace)[-1] == 63 and words(start.trace) == [8, 9]
    assert start.step == pytest.approx(oscillator.unit_step(63, 8, TARGET), abs=1.0)
    replay(testbench, start.trace, "end_band_63")


def test_unit_too_large_returns_to_the_word_it_left(testbench):
    # Band 0 at mid-code runs 2 % below the target, so the measurement
    # releases unit 7, whose step of more than the centre code rails the
    # frequency loop at code 0. The loop returns to the middle word with the
    # mean measured there and learns no step.
    base = 0.98 * TARGET / (1 + 0.11 * 128 / 255)
    oscillator = bank(base=base, unit_shares=0.3)
    assert oscillator.centre(0, TARGET, track=0x7f) < 0
    start = lm.cold_start(oscillator, noisy(), seed=5)
    assert start.lock_cycle is not None and start.band == 0
    assert start.loop.state(lm.R_STEP_VALID) == 0
    assert words(start.trace) == [8, 7, 8] and bands(start.trace)[-1] == 0
    assert abs(start.code - oscillator.centre(0, TARGET)) < 3
    replay(testbench, start.trace, "unit_too_large")


# HOP
def test_hop_matches_the_rtl_and_recentres_by_the_preset_step(testbench):
    # A preset start 19 codes above the rail with the true unit step, then the
    # ring speeds up as it cools, by 0.0012 code a cycle, until the word nears
    # the margin of 16 codes. The hop sets unit 8.
    oscillator = bank()
    band = next(band for band in range(63) if 20 < oscillator.centre(band, TARGET) < 90)
    slope = 1e-3 * 255 / 0.11 * (1 + 0.11 * 19 / 255)                       # codes a deg C
    temperature = 27.0 - (oscillator.centre(band, TARGET) - 19.4) / slope
    step = oscillator.unit_step(band, 8, TARGET, temperature)
    parameters = noisy(step_preset=round(step))
    loop = lm.ClosedLoop(oscillator, parameters, temperature=temperature, seed=6)
    trace, _ = loop.run(1200, lm.program(parameters, preset=(band, 19)), stop_on_lock=True, record=True)
    assert trace[-1, COLUMNS["locked"]] == 1
    loop.ramp(-0.0005)
    rest, _ = loop.run(4500, record=True)
    trace = np.concatenate([trace, rest])

    assert bands(trace, enable=6) == [band] and words(trace, enable=6) == [8, 9]
    hop = int(np.flatnonzero(trace[:, COLUMNS["track"]] == 0x01ff)[0])
    assert trace[hop - 1, COLUMNS["code"]] <= 16
    assert trace[hop, COLUMNS["code"]] - trace[hop - 1, COLUMNS["code"]] == pytest.approx(round(step), abs=1)
    assert trace[hop, COLUMNS["rdata"]] >> 5 == 1
    event = loop.hop_events()[-1]
    assert (event.kind, event.unit, event.old, event.new) == ("word hop", 8, 8, 9)
    assert all(trace[hop:, COLUMNS["locked"]] == 1)
    # The step is learnt again from the block means either side of the hop,
    # and kept as unit 8's own
    assert loop.state(lm.R_LEARNT) == 1
    assert loop.state(lm.R_STEP) / 4096 == pytest.approx(step, abs=1.0)
    assert loop.state(lm.R_UNIT_KNOWN) == 1 << 8
    assert loop.state(lm.R_UNIT_STEP + 8) == loop.state(lm.R_STEP) >> 8
    replay(testbench, trace, "hop")


# LOSS OF LOCK
# Half a reference period at N = 10, and 6 ns, which takes the divided edge
# past the falling-edge capture
@pytest.mark.parametrize("shift", [5, 6])
def test_slip_while_locked_restarts_the_ladder(testbench, shift):
    loop = lm.ClosedLoop(bank(), noisy(), seed=7)
    trace, _ = loop.run(3000, lm.program(loop.parameters), stop_on_lock=True, record=True)
    more, _ = loop.run(200, record=True)
    loop.shift(shift)
    rest, _ = loop.run(800, record=True)
    trace = np.concatenate([trace, more, rest])
    locked = trace[:, COLUMNS["locked"]]
    fall = int(np.flatnonzero(locked == 0)[-1]) if locked[-1] == 1 else None
    slip = len(trace) - len(rest)
    low = np.flatnonzero(locked[slip:] == 0)
    assert low.size and low[0] <= 4
    assert trace[slip + low[0] + 1, COLUMNS["rdata"]] >> 2 & 7 == LADDER
    assert fall is not None and locked[-1] == 1
    replay(testbench, trace, f"loss_of_lock_{shift}")


def test_unbalanced_windows_in_a_row_keep_the_lock(testbench):
    # At -89 dBc the lead count leaves 48 to 80 now and then, here in two
    # windows in a row, which dropped the flag before it was judged over four.
    parameters = lm.Parameters(ring_sigma=lm.ring_sigma(-89))
    loop = lm.ClosedLoop(bank(), parameters, seed=1)
    trace, _ = loop.run(3000, lm.program(parameters), stop_on_lock=True, record=True)
    more, _ = loop.run(6016, record=True)
    leads = more[:, COLUMNS["lead"]]
    windows = [int(leads[begin:begin + 128].sum()) for begin in range(0, len(more), 128)]
    unbalanced = [not 48 <= ones <= 80 for ones in windows]
    assert any(first and second for first, second in zip(unbalanced, unbalanced[1:]))
    assert all(48 * 4 <= sum(windows[end - 4:end]) <= 80 * 4 for end in range(4, len(windows) + 1))
    assert more[:, COLUMNS["locked"]].all()
    replay(testbench, np.concatenate([trace, more]), "lock_over_four_windows")


# HOP MARGIN
@pytest.mark.parametrize("code, hops", [(29, True), (30, False), (40, False)])
def test_hop_margin_is_clamped_by_the_step(testbench, code, hops):
    # A step of 170 codes clamps a margin of 64 to (255 - 170 - 24) / 2 = 30.
    # Proportional gain alone keeps the integral word at the preset.
    stimulus = Stimulus()
    stimulus.reset()
    for address, value in ((STEP_PRESET, 170), (HOP_MARGIN, 64), (BAND_PRESET, 20), (CODE_PRESET, code),
                           (GAIN_P, gain_register(1, 12)), (GAIN_I, 0)):
        stimulus.write(address, value)
    write = stimulus.write(CTRL, ctrl_register(hop_enable=1, first_rung=4))
    stimulus.run([k % 2 for k in range(66 + 64 + 10)])
    trace = simulate(testbench, stimulus, f"margin_{code}")
    found = [trace[k]["band"] for k in range(write + 1, len(trace))]
    track = write + 66 + 64
    assert state_of(trace[track - 1]) == TRACK
    assert set(found) == {20}
    if hops:
        hop = next(k for k in range(write + 1, len(trace)) if trace[k]["track"] == 0x01ff)
        assert hop == track and state_of(trace[hop]) == LADDER
        assert trace[hop]["code"] == code + 170
    else:
        assert {t["track"] for t in trace} == {0x00ff} and state_of(trace[-1]) == TRACK


# RESTARTS
RELOCK = 2000


@pytest.fixture(scope="module")
def plain_start():
    """Cold start to lock and 300 cycles on, from which the restarts branch off."""
    loop = lm.ClosedLoop(bank(), noisy(), seed=8)
    trace, _ = loop.run(2300, lm.program(loop.parameters), record=True)
    return trace


def restarted(writes, cycles):
    """The same cold start as plain_start, with writes on top, for cycles in one run."""
    loop = lm.ClosedLoop(bank(), noisy(), seed=8)
    trace, _ = loop.run(cycles, lm.program(loop.parameters) + writes, record=True)
    return loop, trace


@pytest.mark.parametrize("state", [WAKE, SEARCH, FREQ, ALIGN, LADDER, MEASURE, TRACK])
def test_cold_restart_in_every_state_keeps_the_bias(testbench, plain_start, state):
    # The write lands on the second cycle of the state's first run, in lock for TRACK
    status = plain_start[:, COLUMNS["rdata"]] >> 2 & 7
    write = int(np.flatnonzero(status[ENABLE + 1:] == state)[0]) + ENABLE + 2
    assert status[write] == state
    assert plain_start[write, COLUMNS["locked"]] == (state == TRACK)
    loop, trace = restarted([(write, CTRL, lm.ctrl_register(10))], write + RELOCK)
    assert (trace[:write] == plain_start[:write]).all()

    assert all(trace[ENABLE + 1:, COLUMNS["bias_en"]] == 1)
    after = trace[write + 1:]
    assert (after[0, COLUMNS["band"]], after[0, COLUMNS["code"]], after[0, COLUMNS["locked"]]) == (32, 128, 0)
    assert [found for found, _, _ in runs(after[:, COLUMNS["rdata"]] >> 2 & 7)[:2]] == [WAKE, SEARCH]
    assert runs(after[:, COLUMNS["rdata"]] >> 2 & 7)[0][2] == lm.COLD_WAKE_CYCLES
    locked = np.flatnonzero(after[:, COLUMNS["locked"]])
    assert locked.size and locked[0] < RELOCK - 200 and all(after[locked[0]:, COLUMNS["locked"]])
    assert abs(loop.state(lm.R_CODE) - centre(bank(), loop)) < 3
    replay(testbench, trace, f"cold_restart_{state}")


def test_preset_restart_from_the_read_back_keeps_the_bias(testbench, plain_start):
    # Relock from the band, code and word read back in lock, with a short wait
    write = len(plain_start) - 10
    band, code = int(plain_start[write - 1, COLUMNS["band"]]), int(plain_start[write - 1, COLUMNS["code"]])
    word = int(plain_start[write - 1, COLUMNS["track"]])
    units = bin(word).count("1")
    assert plain_start[write - 1, COLUMNS["locked"]] == 1 and units == 9
    writes = [(write - 5, BAND_PRESET, band), (write - 4, CODE_PRESET, code), (write - 3, lm.TRACK_PRESET, units),
              (write - 2, lm.WAKE_CYCLES, 16), (write, CTRL, lm.ctrl_register(10, preset=True, first_rung=4))]
    loop, trace = restarted(writes, write + 600)

    assert all(trace[ENABLE + 1:, COLUMNS["bias_en"]] == 1)
    after = trace[write + 1:]
    assert (after[0, COLUMNS["band"]], after[0, COLUMNS["code"]], after[0, COLUMNS["locked"]]) == (band, code, 0)
    assert runs(after[:, COLUMNS["rdata"]] >> 2 & 7)[:2] == [(WAKE, 0, 16), (LADDER, 16, 64)]
    assert set(after[:, COLUMNS["band"]]) == {band} and set(after[:, COLUMNS["track"]]) == {word}
    locked = np.flatnonzero(after[:, COLUMNS["locked"]])
    assert locked.size and locked[0] == 16 + 64 + 128 and all(after[locked[0]:, COLUMNS["locked"]])
    replay(testbench, trace, "preset_restart")


def test_new_ratio_in_lock_starts_cold_even_with_preset(testbench, plain_start):
    # 10 to 9 with the presets of ratio 10: the search finds the band for 900 MHz
    write = len(plain_start) - 10
    band, code = int(plain_start[write - 1, COLUMNS["band"]]), int(plain_start[write - 1, COLUMNS["code"]])
    writes = [(write - 3, BAND_PRESET, band), (write - 2, CODE_PRESET, code),
              (write, CTRL, lm.ctrl_register(9, preset=True, first_rung=4))]
    loop, trace = restarted(writes, write + RELOCK)

    assert all(trace[ENABLE + 1:, COLUMNS["bias_en"]] == 1)
    after = trace[write + 1:]
    assert (after[0, COLUMNS["band"]], after[0, COLUMNS["code"]], after[0, COLUMNS["ratio"]]) == (32, 128, 0b001)
    assert runs(after[:, COLUMNS["rdata"]] >> 2 & 7)[:2] == [(WAKE, 0, lm.COLD_WAKE_CYCLES),
                                                              (SEARCH, lm.COLD_WAKE_CYCLES, 6 * 72)]
    locked = np.flatnonzero(after[:, COLUMNS["locked"]])
    assert locked.size and all(after[locked[0]:, COLUMNS["locked"]])
    assert abs(loop.state(lm.R_CODE) - centre(bank(), loop, 0.9 * TARGET)) < 3
    replay(testbench, trace, "ratio_restart")


def test_hop_back_over_a_learnt_unit_takes_its_own_step(testbench):
    # Bands overlapping by 60 % of the fine range and units of about 30
    # codes, with the target at code 79 of band 32, so the measurement sets
    # unit 8 and the centre sits about 46 codes under the hop point of 155 (a
    # margin of 255, clamped to 100). The ring then slows by 0.008 code a
    # cycle, and the hop back releases unit 8 by the step learnt on it.
    oscillator = tuned(geometric_bank(TARGET, 32, 0.10, 0.6, temperatures=(27.0, 227.0), drift=-1e-4, unit_codes=30),
                       32, 79, TARGET)
    loop = lm.ClosedLoop(oscillator, lm.Parameters(), seed=1)
    trace, _ = loop.run(4000, lm.program(loop.parameters), stop_on_lock=True, record=True)
    assert trace[-1, COLUMNS["locked"]] == 1 and loop.state(lm.R_BAND) == 32 and loop.state(lm.R_UNITS) == 9
    step = loop.state(lm.R_STEP) / 4096
    assert step == pytest.approx(oscillator.unit_step(32, 8, TARGET), abs=1.0)
    assert lm.hop_margin(step, 255) == 100
    own = loop.state(lm.R_UNIT_STEP + 8) / 16
    assert own == pytest.approx(step, abs=1 / 16)
    slope = oscillator.centre(32, TARGET, 227.0, 0x01ff) - oscillator.centre(32, TARGET, 27.0, 0x01ff)
    loop.ramp(0.008 * 200 / slope)
    rest, _ = loop.run(7000, [(loop.cycle, HOP_MARGIN, 255)], record=True)
    trace = np.concatenate([trace, rest])

    assert words(trace) == [8, 9, 8] and set(rest[:, COLUMNS["band"]]) == {32}
    hop = len(trace) - len(rest) + int(np.flatnonzero(rest[:, COLUMNS["track"]] == 0x00ff)[0])
    assert trace[hop - 1, COLUMNS["code"]] > 155
    event = loop.hop_events()[-1]
    assert (event.kind, event.unit, event.old, event.new, event.cycle) == ("word hop", 8, 9, 8, hop)
    assert event.predicted == pytest.approx(own, abs=1 / 16)
    assert trace[hop - 1, COLUMNS["code"]] - trace[hop, COLUMNS["code"]] == pytest.approx(own, abs=1.5)
    replay(testbench, trace, "hop_back")


# PREDICTED STEP
def scaled_steps(step, units, boundary):
    """Re-centring of a move up and a move down at units, from a step learnt on unit boundary alone."""
    correction = step * (step >> 12) * lm.SHARE / (1 << lm.SHARE_SHIFT)
    return tuple(step - (unit - boundary) * correction for unit in (units, units - 1))


@pytest.mark.parametrize("units", [12, 6])
def test_preset_word_far_from_the_learnt_unit_scales_the_step(testbench, units):
    # The cold start learns unit 8's step, then a preset start keeps it and
    # restores the word some units away, where each unit further along takes
    # s / (1 + s) of the step less and each unit back as much more.
    oscillator = bank()
    loop = lm.ClosedLoop(oscillator, noisy(), seed=3)
    trace, _ = loop.run(3000, lm.program(loop.parameters), stop_on_lock=True, record=True)
    step, band = loop.state(lm.R_STEP), loop.state(lm.R_BAND)
    assert loop.state(lm.R_BOUNDARY) == 8 and loop.state(lm.R_UNIT_KNOWN) == 1 << 8
    code = round(oscillator.centre(band, TARGET, track=(1 << units) - 1))
    write = loop.cycle + 5
    writes = [(write - 4, BAND_PRESET, band), (write - 3, CODE_PRESET, code), (write - 2, lm.TRACK_PRESET, units),
              (write - 1, STEP_PRESET, 0), (write, CTRL, lm.ctrl_register(10, preset=True, first_rung=4))]
    more, _ = loop.run(700, writes, read_addr=lm.TRACK_READ, record=True)
    trace = np.concatenate([trace, more])

    assert set(more[more[:, COLUMNS["addr"]] == lm.TRACK_READ, COLUMNS["rdata"]][-10:]) == {units}
    assert more[-1, COLUMNS["track"]] == (1 << units) - 1
    up, down = scaled_steps(step, units, 8)
    assert abs(loop.state(lm.R_STEP_UP) - up) <= 16 * abs(units - 8)
    assert abs(loop.state(lm.R_STEP_DOWN) - down) <= 16 * abs(units - 9)
    assert (loop.state(lm.R_STEP_UP) - step) * (8 - units) > 0
    assert more[-1, COLUMNS["locked"]] == 1
    replay(testbench, trace, f"scaled_step_{units}")


# FALLBACK AT AN END OF THE WORD
# Two units of 0.0225 make about one bit-0 band step
HALF_BAND = 0.0225


@pytest.mark.parametrize("end", [16, 0])
def test_hop_at_an_end_of_the_word_falls_back_to_the_binary_bank(testbench, end):
    # A preset start with the word at an end and the code 6 codes short of the
    # margin of 16, then the ring drifts towards that rail by about 0.004 code
    # a cycle. The hop moves
    # the band, re-centres by twice the preset step, raises STATUS bit 7 and
    # learns nothing.
    oscillator = bank(unit_shares=HALF_BAND)
    track = (1 << end) - 1
    start = 22 if end == 16 else 233
    band = next(band for band in range(1, 63) if 60 < oscillator.centre(band, TARGET, track=track) < 200)
    temperature = 27.0
    for _ in range(4):
        slope = (oscillator.centre(band, TARGET, temperature + 0.5, track)
                 - oscillator.centre(band, TARGET, temperature - 0.5, track))
        temperature += (start - oscillator.centre(band, TARGET, temperature, track)) / slope
    step = round(oscillator.unit_step(band, 15 if end == 16 else 0, TARGET, temperature))
    parameters = noisy(step_preset=step)
    loop = lm.ClosedLoop(oscillator, parameters, temperature=temperature, seed=6)
    writes = lm.program(parameters, preset=(band, start))
    writes.insert(-1, (writes[-1][0], lm.TRACK_PRESET, end))
    writes[-1] = (writes[-1][0] + 1, CTRL, writes[-1][2])
    enable = writes[-1][0]
    trace, _ = loop.run(1200, writes, stop_on_lock=True, record=True)
    assert trace[-1, COLUMNS["locked"]] == 1 and trace[-1, COLUMNS["track"]] == track
    assert trace[-1, COLUMNS["rdata"]] >> 7 == 1
    loop.ramp(-0.0015 if end == 16 else 0.0015)
    rest, _ = loop.run(4000, record=True)
    trace = np.concatenate([trace, rest])

    new = band + 1 if end == 16 else band - 1
    assert bands(trace, enable) == [band, new] and set(trace[enable + 1:, COLUMNS["track"]]) == {track}
    hop = int(np.flatnonzero(trace[:, COLUMNS["band"]] == new)[0])
    jump = int(trace[hop, COLUMNS["code"]]) - int(trace[hop - 1, COLUMNS["code"]])
    assert jump == pytest.approx(2 * step * (1 if end == 16 else -1), abs=1)
    event = loop.hop_events()[-1]
    assert (event.kind, event.old, event.new, event.predicted) == ("band hop", band, new, 2 * step)
    assert trace[hop, COLUMNS["rdata"]] >> 5 == 0b101
    assert loop.state(lm.R_LEARNT) == 0 and loop.state(lm.R_STEP) == step << 12
    assert loop.state(lm.R_UNIT_KNOWN) == 0
    replay(testbench, trace, f"fallback_{end}")


# LIMITS AND MODE CHANGES
def test_relock_that_fails_at_rung_1_searches_again(testbench):
    # 80 deg C at 0.1 % a degree leaves the band 8 % slow, beyond its reach.
    # Slipping windows fail rung 1 four times and the band search runs again.
    loop = lm.ClosedLoop(bank(), noisy(), seed=7)
    trace, _ = loop.run(3000, lm.program(loop.parameters), stop_on_lock=True, record=True)
    more, _ = loop.run(200, record=True)
    before = loop.state(lm.R_BAND)
    loop.temperature += 80.0
    rest, _ = loop.run(2400, record=True)
    trace = np.concatenate([trace, more, rest])

    sequence = [state for state, _, _ in states(rest)]
    assert sequence[:3] == [TRACK, LADDER, SEARCH] and sequence[-1] == TRACK
    ladder = runs(rest[:, COLUMNS["rdata"]] >> 2 & 7)[1]
    assert ladder[2] == 4 * lm.RUNG_CYCLES
    assert loop.state(lm.R_CAL_FAIL) == 0 and rest[-1, COLUMNS["locked"]] == 1
    assert loop.state(lm.R_BAND) < before
    temperature = loop.temperature
    assert abs(loop.state(lm.R_CODE) - centre(bank(), loop, temperature=temperature)) < 3
    replay(testbench, trace, "search_again")


def test_preset_relock_keeps_the_learnt_step(testbench):
    oscillator = bank()
    loop = lm.ClosedLoop(oscillator, noisy(), seed=3)
    trace, _ = loop.run(3000, lm.program(loop.parameters), stop_on_lock=True, record=True)
    step = loop.state(lm.R_STEP)
    band, code, units = loop.state(lm.R_BAND), loop.state(lm.R_CODE), loop.state(lm.R_UNITS)
    assert loop.state(lm.R_STEP_VALID) == 1 and step > 0
    write = loop.cycle + 5
    writes = [(write - 4, BAND_PRESET, band), (write - 3, CODE_PRESET, code), (write - 2, lm.TRACK_PRESET, units),
              (write - 1, STEP_PRESET, 0), (write, CTRL, lm.ctrl_register(10, preset=True, first_rung=4))]
    more, _ = loop.run(700, writes, read_addr=lm.STEP, record=True)
    trace = np.concatenate([trace, more])

    assert loop.state(lm.R_STEP) == step and loop.state(lm.R_STEP_VALID) == 1
    reads = more[more[:, COLUMNS["addr"]] == lm.STEP, COLUMNS["rdata"]]
    assert set(reads.tolist()) == {round(step / 4096)}
    assert more[-1, COLUMNS["locked"]] == 1 and set(more[:, COLUMNS["band"]]) == {band}
    assert loop.state(lm.R_UNIT_KNOWN) == 1 << loop.state(lm.R_BOUNDARY)
    replay(testbench, trace, "preset_keeps_step")


def test_slip_inside_a_rung_window_loads_the_true_mean(testbench):
    # The hop of the preset-step case, then a whole divided period dropped in
    # the averaged half of the rung 2 window that follows it
    oscillator = bank()
    band = next(band for band in range(63) if 20 < oscillator.centre(band, TARGET) < 90)
    slope = 1e-3 * 255 / 0.11 * (1 + 0.11 * 19 / 255)
    temperature = 27.0 - (oscillator.centre(band, TARGET) - 19.4) / slope
    parameters = noisy(step_preset=round(oscillator.unit_step(band, 8, TARGET, temperature)))

    def hop_run(cycles):
        loop = lm.ClosedLoop(oscillator, parameters, temperature=temperature, seed=6)
        trace, _ = loop.run(1200, lm.program(parameters, preset=(band, 19)), stop_on_lock=True, record=True)
        loop.ramp(-0.0005)
        ramp, _ = loop.run(cycles, record=True)
        return loop, np.concatenate([trace, ramp])

    _, trace = hop_run(4000)
    hop = int(np.flatnonzero(trace[:, COLUMNS["track"]] == 0x01ff)[0])
    loop, trace = hop_run(hop + 50 - (len(trace) - 4000))
    assert trace[-1, COLUMNS["locked"]] == 1 and trace[-1, COLUMNS["rdata"]] >> 2 & 7 == LADDER
    loop.ramp(0.0)
    loop.shift(10)
    rest, _ = loop.run(600, record=True)
    trace = np.concatenate([trace, rest])

    fall = int(np.flatnonzero(rest[:, COLUMNS["locked"]] == 0)[0])
    assert 32 <= len(trace) - len(rest) + fall - hop - 1 < lm.RUNG_CYCLES - 1
    # The relock passes every rung at once, and its first step-down loads the
    # mean of its own window, not one with the hop's words in it
    assert runs(rest[:, COLUMNS["rdata"]] >> 2 & 7, fall + 1)[0] == (LADDER, fall + 1, 4 * lm.RUNG_CYCLES - 1)
    end = fall + lm.RUNG_CYCLES
    mean = rest[end - 31:end + 1, COLUMNS["code"]].mean()
    assert abs(rest[end + 1:end + 3, COLUMNS["code"]].mean() - mean) < 4
    assert rest[-1, COLUMNS["locked"]] == 1
    replay(testbench, trace, "slip_in_window")
