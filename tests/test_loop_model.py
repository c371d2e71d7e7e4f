import math
import time

import numpy as np
import pytest

from model import loop_model as lm
from model import review_cases
from model.oscillator import Oscillator

STEP = 3.90625e-12          # 0.1 x 1 GHz / 256 codes x (10 ns)^2 / 10
GAIN_2_CODES = (13 << 3) | 1
GAIN_EIGHTH_CODE = (9 << 3) | 1


def stepped(error, settling=0.0, cycles=4):
    parameters = lm.Parameters(gain_p=lm.register_gain(GAIN_2_CODES), gain_i=lm.register_gain(GAIN_EIGHTH_CODE),
                               settling=settling)
    loop = lm.Loop(parameters, code=128, error=error)
    loop.start_ladder(lm.TRACKING)
    return loop.run(cycles)


# GAINS AND SCALES
def test_register_gains():
    assert lm.register_gain(lm.GAIN_P_RESET) == 768
    assert lm.register_gain(lm.GAIN_I_RESET) == 48
    assert lm.register_gain(GAIN_2_CODES) == 2 << 12
    assert lm.register_gain(GAIN_EIGHTH_CODE) == 512
    assert lm.Parameters().code_step == pytest.approx(STEP, rel=1e-12, abs=0)
    assert lm.Parameters(ratio=8).code_step == pytest.approx(STEP, rel=1e-12, abs=0)
    assert lm.Parameters(ratio=8, kdco=0.39e6).code_step == pytest.approx(0.39e6 * 1e-16 / 8, rel=1e-12, abs=0)


def test_ring_sigma_of_a_known_phase_noise():
    assert lm.ring_sigma(-95) == pytest.approx(1.7783e-12, rel=1e-4, abs=0)
    assert lm.ring_sigma(-89) == pytest.approx(2 * lm.ring_sigma(-95), rel=3e-3, abs=0)


# FILTER, LATENCY AND SIGN
def test_phase_step_first_cycle_response():
    trace = stepped(50e-12)
    assert list(trace.code[:2]) == [128, 125]
    assert trace.word[1] == 128 * 4096 - 512 - 8192
    assert trace.error[1] == trace.error[0] == 50e-12
    assert trace.error[2] == pytest.approx(50e-12 - 3 * STEP, abs=1e-18)

    settled = stepped(50e-12, settling=0.3e-9)
    assert settled.error[2] == pytest.approx(50e-12 - 0.97 * 3 * STEP, abs=1e-18)
    assert settled.error[3] - settled.error[2] == pytest.approx((0.03 * -3 + 0.97 * (settled.code[2] - 128)) * STEP, abs=1e-18)


@pytest.mark.parametrize("error, direction", [(20e-12, -1), (-20e-12, 1)])
def test_positive_phase_error_moves_the_code_down(error, direction):
    trace = stepped(error)
    assert trace.lead[0] == (error > 0)
    assert np.sign(trace.code[1] - 128) == direction
    assert np.sign(trace.error[2] - trace.error[1]) == -np.sign(error)


@pytest.mark.parametrize("offset", [30e-12, -30e-12])
def test_detector_offset_moves_the_lock_point(offset):
    assert lm.Loop(lm.Parameters(offset=offset), error=-offset / 2).run(1).lead[0] == (offset > 0)
    loop = lm.Loop(lm.Parameters(offset=offset))
    loop.start_ladder(lm.TRACKING)
    loop.run(500)
    assert np.mean(loop.run(500).error) == pytest.approx(-offset, abs=5e-12)


@pytest.mark.parametrize("code, direction", [(130, 1), (126, -1)])
def test_a_fast_oscillator_moves_the_divided_edge_early(code, direction):
    loop = lm.Loop(lm.Parameters(settling=0.0), code=code, centre=128)
    trace = loop.run(3)
    assert np.diff(trace.error) == pytest.approx([direction * 2 * STEP] * 2, abs=1e-18)


@pytest.mark.parametrize("settling", [0.0, 0.3e-9])
def test_latency_is_two_samples(settling):
    early = stepped(0.1e-12, settling, cycles=6)
    late = stepped(-0.1e-12, settling, cycles=6)
    response = (early.error - early.error[0]) - (late.error - late.error[0])
    assert response[:2] == pytest.approx([0, 0], abs=1e-20)
    assert [early.code[0], late.code[0]] == [128, 128]
    assert [early.code[1], late.code[1]] == [125, 130]
    assert response[2] == pytest.approx(-(1 - settling / 10e-9) * 5 * STEP, abs=1e-18)


def test_each_cycle_of_latency_delays_the_response_once():
    parameters = lm.Parameters(gain_p=lm.register_gain(GAIN_2_CODES), gain_i=lm.register_gain(GAIN_EIGHTH_CODE),
                               settling=0.0)
    responses = {}
    for latency in (2, 3):
        runs = []
        for error in (0.1e-12, -0.1e-12):
            loop = lm.Loop(parameters, code=128, error=error, latency=latency)
            loop.start_ladder(lm.TRACKING)
            runs.append(loop.run(6))
        responses[latency] = (runs[0].error - runs[0].error[0]) - (runs[1].error - runs[1].error[0])
        assert list(runs[0].lead[:2]) == [True, True] and list(runs[1].lead[:2]) == [False, False]
    assert responses[2][2] == pytest.approx(-5 * STEP, abs=1e-18)
    assert responses[3][:3] == pytest.approx([0, 0, 0], abs=1e-20)
    assert responses[3][3] == pytest.approx(-5 * STEP, abs=1e-18)
    for latency in (1, 9, 2.0):
        with pytest.raises(lm.ModelError):
            lm.Loop(parameters, latency=latency)


def test_noise_shaper_keeps_the_mean_of_the_word():
    parameters = lm.Parameters(gain_p=0, gain_i=0)
    word = round(128.3 * 4096)
    loop = lm.Loop(parameters, code=128, centre=128.3, integral=word)
    loop.start_ladder(lm.TRACKING)
    trace = loop.run(4097)
    codes = trace.code[1:]
    assert set(codes) == {128, 129}
    assert codes.sum() * 4096 == 4096 * word - loop.residue


def test_word_and_code_saturate_at_the_rails():
    low = lm.Loop(lm.Parameters(kdco=1.0), code=1, error=1e-9)
    low.start_ladder(0)
    trace = low.run(20)
    assert trace.word.min() == 0 and trace.code[-1] == 0 and low.integral == 0
    high = lm.Loop(lm.Parameters(kdco=1.0), code=254, error=-1e-9)
    high.start_ladder(0)
    trace = high.run(20)
    assert trace.word.max() == lm.WORD_MAX and trace.code[-1] == 255 and high.integral == lm.WORD_MAX


# GEAR LADDER
GROUPS = ([1] * 4 + [0] * 4) * 8


def steered(leads, rung):
    """Loop with a negligible code gain whose updates see the given leads.

    The divided edge sits half an output period from the reference edge, and
    one cycle of modulus 9 or 11 moves it to the other side.
    """
    loop = lm.Loop(lm.Parameters(kdco=1.0), code=200, error=0.5e-9 if leads[0] else -0.5e-9)
    loop.start_ladder(rung)
    moduli = [10 + before - after for before, after in zip(leads, leads[1:])] + [10, 10]
    trace = loop.run(len(leads) + 1, ratio=moduli)
    assert list(trace.lead[:-1]) == [bool(lead) for lead in leads]
    return loop, trace


def test_ladder_multipliers_and_lengths():
    loop, trace = steered(GROUPS * 5, 0)
    assert trace.rung[0] == lm.HOLD
    assert list(trace.rung[1:]) == [0] * 64 + [1] * 64 + [2] * 64 + [3] * 64 + [4] * 64
    for rung, (mult_p, mult_i) in enumerate(lm.LADDER):
        begin = 1 + rung * 64
        words = trace.word[begin:begin + 64].reshape(8, 8)
        assert (np.diff(words[:, :4]) == -48 * mult_i).all()
        assert (np.diff(words[:, 4:]) == 48 * mult_i).all()
        if rung:
            mean = int(trace.word[begin - 32:begin].sum()) >> 5
            assert trace.word[begin] == mean - 48 * mult_i - 768 * mult_p
    assert lm.LADDER == ((32, 32), (16, 16), (8, 8), (4, 4), (1, 1))
    assert not loop.cal_fail


def test_ladder_entered_at_the_third_rung():
    _, trace = steered(GROUPS * 3 + [1] * 8, 2)
    assert list(trace.rung[1:]) == [2] * 64 + [3] * 64 + [4] * 72


GUARD_CASES = {
    # leads of the last 32 cycles, lead of cycle 31, passes
    "leads_8": ([0] * 10 + [1] * 4 + [0] * 10 + [1] * 4 + [0] * 4, 0, True),
    "leads_7": ([0] * 10 + [1] * 4 + [0] * 10 + [1] * 3 + [0] * 5, 0, False),
    "leads_24": ([1] * 10 + [0] * 4 + [1] * 10 + [0] * 4 + [1] * 4, 1, True),
    "leads_25": ([1] * 10 + [0] * 4 + [1] * 11 + [0] * 3 + [1] * 4, 1, False),
    "changes_4": ([0] * 6 + [1] * 8 + [0] * 8 + [1] * 8 + [0] * 2, 0, True),
    "changes_3": ([0] * 8 + [1] * 8 + [0] * 8 + [1] * 8, 0, False),
    "change_at_cycle_32": ([0] * 8 + [1] * 8 + [0] * 8 + [1] * 8, 1, False),
    "lead_at_cycle_63": ([0] * 4 + [1] * 3 + [0] * 4 + [1] * 4 + [0] * 16 + [1], 0, True),
}


@pytest.mark.parametrize("last, before, passes", GUARD_CASES.values(), ids=GUARD_CASES.keys())
def test_window_guard_limits(last, before, passes):
    assert len(last) == 32
    _, trace = steered([before] * 32 + last + [0], 1)
    assert trace.rung[65] == (2 if passes else 0)


def test_balanced_rung_steps_down_with_the_mean():
    _, trace = steered(GROUPS + [1], 1)
    mean = int(trace.word[33:65].sum()) >> 5
    assert list(trace.rung[1:]) == [1] * 64 + [2]
    assert trace.word[65] == mean - 48 * 8 - 768 * 8


def test_slewing_rung_steps_up_without_the_mean():
    # 13 leads then 19 lags meet the lead count with a single sign change
    _, trace = steered([0, 1] * 16 + [1] * 13 + [0] * 19 + [1], 2)
    assert list(trace.rung[1:]) == [2] * 64 + [1]
    integral = trace.word[64] - 768 * 8
    assert trace.word[65] == integral - 48 * 16 - 768 * 16
    assert int(trace.word[33:65].sum()) >> 5 != integral


def test_off_balance_rung_steps_up_to_cal_fail():
    loop = lm.Loop(lm.Parameters(kdco=1.0), code=200, error=1e-9)
    loop.start_ladder(3)
    trace = loop.run(1 + 7 * 64 + 20)
    assert trace.lead.all()
    assert list(trace.rung[1:]) == [3] * 64 + [2] * 64 + [1] * 64 + [0] * 256 + [lm.HOLD] * 20
    assert trace.cal_fail and loop.cal_fail
    assert (trace.code[7 * 64:] == trace.code[7 * 64]).all()
    loop.start_ladder(0)
    assert not loop.cal_fail and not loop.run(2).cal_fail


def test_a_pass_clears_the_rung_1_failures():
    failed = [1] * 64
    loop, trace = steered(failed * 3 + GROUPS + failed * 4, 0)
    assert not trace.cal_fail
    assert list(trace.rung[1::64]) == [0, 0, 0, 0, 1, 0, 0, 0]
    loop, trace = steered(failed * 3 + GROUPS + failed * 5, 0)
    assert trace.cal_fail and trace.rung[-1] == 0 and loop.rung == lm.HOLD


@pytest.mark.parametrize("error", [100e-12, -100e-12])
@pytest.mark.parametrize("codes_off", [1, -1])
def test_start_at_rung_4_reaches_tracking(error, codes_off):
    loop = lm.Loop(lm.Parameters(), code=128, centre=128 + codes_off, error=error)
    loop.start_ladder(3)
    trace = loop.run(1 + 6 * 64)
    tracking = np.flatnonzero(trace.rung == lm.TRACKING)
    assert tracking.size and tracking[0] <= 1 + 4 * 64
    assert (trace.rung[tracking[0]:] == lm.TRACKING).all()
    assert not trace.cal_fail
    settled = lm.settle_cycles(trace.error, 20e-12)
    assert settled is not None and settled <= 4 * 64


def test_held_loop_does_not_update():
    loop = lm.Loop(lm.Parameters(), code=128, error=1e-9)
    trace = loop.run(10)
    assert (trace.rung == lm.HOLD).all() and (trace.code == 128).all()


# SLIPS AND DIVIDER
@pytest.mark.parametrize("code", [138, 118])
def test_slip_counts_of_a_free_running_oscillator(code):
    loop = lm.Loop(lm.Parameters(settling=0.0), code=code, centre=128)
    trace = loop.run(400)
    assert trace.reference_slips == 2
    assert trace.output_slips == 15
    assert np.abs(trace.error).max() <= 5e-9


def test_one_cycle_at_another_modulus_moves_one_output_period():
    loop = lm.Loop(lm.Parameters(ratio=10))
    trace = loop.run(3, ratio=[11, 10, 9])
    assert loop.error == pytest.approx(0.0, abs=1e-18)
    assert trace.error[1:] == pytest.approx([-1e-9, -1e-9], abs=1e-18)
    loop = lm.Loop(lm.Parameters(ratio=8))
    assert loop.run(2, ratio=9).error[1] == pytest.approx(-1.25e-9, abs=1e-18)


@pytest.mark.parametrize("ratio, start", [(10, 3.5e-9), (10, -2.2e-9), (8, -2.2e-9), (8, 4.4e-9)])
def test_alignment_ends_within_one_output_period(ratio, start):
    loop = lm.Loop(lm.Parameters(ratio=ratio), error=start)
    trace, steps = review_cases.align(loop)
    assert 0 < abs(loop.error) <= 10e-9 / ratio + 1e-15
    assert steps <= ratio
    assert (trace.code == 128).all()


# LINEARISED LOOP
def test_linear_loop_reaches_the_stability_limit_at_unit_gain():
    # Proportional gain only, D = 2: 1 + g z^-2 / (1 - z^-1) puts both poles on the unit circle at g = 1.
    parameters = lm.Parameters(gain_i=0, settling=0.0)
    sigma = math.sqrt(2 / math.pi) * parameters.gain_p / 4096 * parameters.code_step
    assert lm.linear_loop(parameters, sigma).phase_margin == pytest.approx(0.0, abs=0.5)
    assert lm.linear_loop(parameters, 2 * sigma).phase_margin > 25


def test_integral_path_alone_crosses_over_where_its_gain_is_one():
    # |1 - z^-1|^2 = g at crossover for the integral path of gain g a cycle.
    parameters = lm.Parameters(gain_p=0, settling=0.0)
    gain = math.sqrt(2 / math.pi) / 4e-12 * 48 / 4096 * STEP
    linear = lm.linear_loop(parameters, 4e-12)
    assert linear.crossover == pytest.approx(math.asin(math.sqrt(gain) / 2) / (math.pi * 10e-9), rel=2e-3)
    assert linear.phase_margin < 0


def test_settling_costs_its_delay_in_phase_margin():
    prompt = lm.linear_loop(lm.Parameters(settling=0.0), 4e-12)
    slow = lm.linear_loop(lm.Parameters(settling=2e-9), 4e-12)
    assert prompt.phase_margin - slow.phase_margin == pytest.approx(360 * prompt.crossover * 2e-9, rel=0.15)


def test_linear_bandwidth_follows_the_proportional_gain():
    single = lm.linear_loop(lm.Parameters(), 6e-12)
    double = lm.linear_loop(lm.Parameters(gain_p=2 * 768, gain_i=96), 6e-12)
    assert single.bandwidth == pytest.approx(math.sqrt(2 / math.pi) / 6e-12 * 0.1875 * STEP / (2 * math.pi * 10e-9))
    assert double.bandwidth == pytest.approx(2 * single.bandwidth)
    assert lm.linear_loop(lm.Parameters(), 12e-12).bandwidth == pytest.approx(single.bandwidth / 2)


# NOISE
def test_ring_noise_is_seeded_and_of_the_given_size():
    parameters = lm.Parameters(ring_sigma=2e-12, seed=7, gain_p=0, gain_i=0)
    first = lm.Loop(parameters).run(4000)
    second = lm.Loop(parameters).run(4000)
    assert (first.error == second.error).all()
    assert np.std(np.diff(first.error)) == pytest.approx(2e-12, rel=0.05, abs=0)


def test_a_disturbance_replaces_the_walk():
    parameters = lm.Parameters(ring_sigma=2e-12, seed=7, gain_p=0, gain_i=0, settling=0.0)
    steps = np.linspace(-1e-12, 1e-12, 50)
    trace = lm.Loop(parameters).run(50, disturbance=steps)
    assert np.diff(trace.error) == pytest.approx(steps[:-1], abs=1e-20)
    for bad in (steps[:49], np.where(steps > 0.5e-12, np.nan, steps)):
        with pytest.raises(lm.ModelError):
            lm.Loop(parameters).run(50, disturbance=bad)


# GARBLED INPUT
@pytest.mark.parametrize("settings", [
    {"ratio": 7}, {"ratio": 11}, {"ratio": 10.0}, {"ratio": True}, {"gain_p": -1}, {"gain_i": -48}, {"gain_p": 1.5},
    {"settling": -1e-12}, {"settling": 6e-9}, {"kdco": 0.0}, {"kdco": math.nan}, {"ring_sigma": -1e-12},
    {"offset": 6e-9}, {"fine_range": 0.0}, {"seed": -1},
])
def test_garbled_parameters_raise(settings):
    with pytest.raises(lm.ModelError):
        lm.Parameters(**settings)


def test_garbled_inputs_raise():
    for value in (256, -1, 3.0, True):
        with pytest.raises(lm.ModelError):
            lm.register_gain(value)
    with pytest.raises(lm.ModelError):
        lm.Loop(code=256)
    with pytest.raises(lm.ModelError):
        lm.Loop(error=6e-9)
    with pytest.raises(lm.ModelError):
        lm.Loop(integral=1 << 20)
    loop = lm.Loop()
    for cycles, ratio in ((0, None), (2, 7), (2, [10]), (2, [10, 16]), (1.5, None)):
        with pytest.raises(lm.ModelError):
            loop.run(cycles, ratio=ratio)
    with pytest.raises(lm.ModelError):
        loop.start_ladder(5)
    with pytest.raises(lm.ModelError):
        lm.linear_loop(lm.Parameters(), 0.0)


def test_reference_step_moves_the_error_and_wraps():
    loop = lm.Loop(lm.Parameters(), code=128, error=20e-12)
    loop.step_reference(50e-12)
    assert loop.error == pytest.approx(70e-12, abs=1e-18)
    edge = lm.Loop(lm.Parameters(), code=128, error=lm.REF_PERIOD / 2 - 10e-12)
    edge.step_reference(30e-12)
    assert edge.error == pytest.approx(-lm.REF_PERIOD / 2 + 20e-12, abs=1e-18)
    with pytest.raises(lm.ModelError):
        loop.step_reference(lm.REF_PERIOD)


# SEQUENCER AND ENTRY POINTS
WEIGHTS = 3.0 / 63 * np.array([1, 2, 4, 8, 16, 32])
UNIT_SHARE = 0.02       # about 30 codes a tracking unit at 1 GHz


WIDE_UNIT = 0.035       # about 54 codes, so that the word covers a ramp's 380 codes


def bank(base=1.6e9, drift=-1e-3, unit_shares=UNIT_SHARE, unit_lags=None):
    oscillator = Oscillator.from_bank(base, WEIGHTS, 0.11, temperatures=(-40.0, 27.0, 125.0), drift=drift,
                                      unit_shares=unit_shares)
    if unit_lags is None:
        return oscillator
    return Oscillator(oscillator.temperatures, oscillator.low, oscillator.high, oscillator.unit, unit_lags)


@pytest.mark.parametrize("temperature", [-40.0, 125.0])
def test_cold_start_locks_and_learns_the_step(temperature):
    oscillator = bank()
    start = lm.cold_start(oscillator, lm.Parameters(ring_sigma=lm.ring_sigma(-95)), temperature=temperature)
    assert start.lock_cycle is not None and not start.cal_fail
    assert 1500 < start.lock_cycle < 2000
    assert start.retries == 0 and start.hops == 0
    # The step is learnt on the unit that the measurement switched
    unit, track = start.loop.state(lm.R_BOUNDARY), start.loop.state(lm.R_TRACK)
    assert start.loop.state(lm.R_UNITS) in (7, 9) and unit == min(start.loop.state(lm.R_UNITS), 8)
    assert start.step == pytest.approx(oscillator.unit_step(start.band, unit, 1e9, temperature), abs=1.0)
    assert abs(start.code - oscillator.centre(start.band, 1e9, temperature, track)) < 3


def test_forced_retries_fail_the_frequency_loop_twice():
    oscillator = bank()
    parameters = lm.Parameters(ring_sigma=lm.ring_sigma(-95))
    plain = lm.cold_start(oscillator, parameters, seed=2)
    forced = lm.cold_start(oscillator, parameters, forced_retries=2, seed=2)
    assert (plain.retries, forced.retries) == (0, 2)
    assert forced.band == plain.band
    # Each failed attempt ends at the first gear, 32 cycles after it engages
    assert 64 < forced.lock_cycle - plain.lock_cycle < 400


def test_cold_start_without_a_band_for_the_target_fails():
    start = lm.cold_start(bank(base=0.72e9), lm.Parameters(), max_cycles=2000)
    assert start.cal_fail and start.lock_cycle is None


def test_ramp_hops_without_slips():
    # The ring slows by 0.1 % a deg C, 2.3 codes, so 165 deg C moves the
    # target by about 380 codes, seven units of about 54 codes, which the
    # word holds from its middle without a fallback.
    oscillator = bank(unit_shares=WIDE_UNIT)
    parameters = lm.Parameters(ring_sigma=lm.ring_sigma(-95))
    up = lm.ramp(oscillator, parameters, -40.0, 125.0, 5.0)
    down = lm.ramp(oscillator, parameters, 125.0, -40.0, 5.0)
    for result, temperature in ((up, -40.0), (down, 125.0)):
        assert result.slips == 0 and not result.cal_fail
        assert 5 <= result.hops <= 8
        assert 5 < result.peak_ps < 100
        assert result.unlocked_cycles == 0
        in_ramp = [event for event in result.events if event.in_ramp]
        assert {event.kind for event in in_ramp} == {"word hop"}
        assert len({event.unit for event in in_ramp}) == len(in_ramp) == result.hops

        # Step learnt at the start on the unit that the measurement switched
        assert result.boundary in (7, 8)
        table = oscillator.unit_step(result.band, result.boundary, 1e9, temperature)
        assert result.step == pytest.approx(table, abs=1.0)


def test_ramp_runs_within_a_minute():
    started = time.monotonic()
    lm.ramp(bank(unit_shares=WIDE_UNIT), lm.Parameters(ring_sigma=lm.ring_sigma(-95)), -40.0, 125.0, 5.0, seed=3)
    assert time.monotonic() - started < 60


def test_gain_registers_round_trip():
    assert lm.gain_register(lm.register_gain(lm.GAIN_P_RESET)) == lm.GAIN_P_RESET
    assert lm.gain_register(1536) == 8 << 3 | 6
    assert lm.gain_register(0) == 0
    with pytest.raises(lm.ModelError):
        lm.gain_register(9)


@pytest.mark.parametrize("settings", [{"forced_retries": 3}, {"forced_retries": -1}, {"max_cycles": 0},
                                      {"temperature": math.nan}, {"seed": -1}])
def test_garbled_cold_start_raises(settings):
    with pytest.raises(lm.ModelError):
        lm.cold_start(bank(), lm.Parameters(), **settings)


def test_garbled_ramp_raises():
    with pytest.raises(lm.ModelError):
        lm.ramp(bank(), lm.Parameters(), rate=0.0)


# HOP LAG
def test_band_change_delays_the_divided_edge_by_the_hop_lag():
    # The search's first move of the running ring, 32 to 16, releases 32 units and grounds 16
    columns = {name: index for index, name in enumerate(lm.TRACE_COLUMNS)}
    plain = lm.cold_start(bank(), lm.Parameters(), seed=1)
    lagged = lm.cold_start(bank(), lm.Parameters(hop_lag=(1e-12, 2e-12)), seed=1)
    band = plain.trace[:, columns["band"]]
    moves = np.flatnonzero(np.diff(band) != 0) + 1
    assert band[moves[0] - 1] == 0 and band[moves[0]] == 32        # the bias enable, no hop
    move = moves[1]
    assert (band[move - 1], band[move]) == (32, 16)
    assert lagged.trace[:move + 1, columns["band"]].tolist() == band[:move + 1].tolist()
    difference = lagged.errors[move - 1:move + 6] - plain.errors[move - 1:move + 6]
    assert difference[:2] == pytest.approx([0.0, 0.0], abs=1e-18)
    assert difference[2:] == pytest.approx(np.full(5, -(32 * 1e-12 + 16 * 2e-12)), abs=1e-15)


@pytest.mark.parametrize("lag", [(1e-12,), (1e-12, math.nan), (1e-12, 1e-9), [0.0, 0.0]])
def test_garbled_hop_lag_raises(lag):
    with pytest.raises(lm.ModelError):
        lm.Parameters(hop_lag=lag)


def test_ramp_peak_grows_with_the_unit_lag():
    # A falling ramp sets units. 60 ps a set unit, measured at every unit but
    # 12, whose moves are logged as not measured and take no lag.
    lags = np.full((3, 16, 2), 0.0)
    lags[:, :, 0] = 60e-12
    lags[:, 12, :] = np.nan
    parameters = lm.Parameters(ring_sigma=lm.ring_sigma(-95))
    plain = lm.ramp(bank(unit_shares=WIDE_UNIT), parameters, 125.0, -40.0, 5.0)
    lagged = lm.ramp(bank(unit_shares=WIDE_UNIT, unit_lags=lags), parameters, 125.0, -40.0, 5.0)
    assert plain.hops == lagged.hops >= 5
    assert lagged.peak_ps > plain.peak_ps + 30
    hops = [event for event in lagged.events if event.kind == "word hop"]
    assert all(event.new == event.old + 1 and event.unit == event.old for event in hops)
    assert [event.measured for event in hops] == [event.unit != 12 for event in hops]
    assert [event.lag for event in hops] == [60e-12 if event.unit != 12 else 0.0 for event in hops]
    assert not any(event.measured for event in plain.events)


# HOPS AS MET
def test_hop_weights_take_the_nearest_or_both_neighbours():
    temperatures = np.array([-40.0, 27.0, 125.0])
    assert lm.hop_weights(temperatures, 30.0) == (1, 1, 1.0)
    assert lm.hop_weights(temperatures, -40.0) == (0, 0, 1.0)
    assert lm.hop_weights(temperatures, 130.0) == (2, 2, 1.0)
    i, j, w = lm.hop_weights(temperatures, 76.0)
    assert (i, j) == (1, 2) and w == pytest.approx(0.5)
    i, j, w = lm.hop_weights(temperatures, 0.0)
    assert (i, j) == (0, 1) and w == pytest.approx(27.0 / 67.0)


def test_hop_table_holds_entered_hops_only():
    table = lm.HopTable.empty((-40.0, 27.0, 125.0))
    table.enter(125.0, 16, 15, 35.5, 20e-12)
    assert table.steps[16, 15, 2] == 35.5 and table.lags[16, 15, 2] == 20e-12
    assert np.isnan(table.steps[16, 15, :2]).all() and np.isnan(table.steps[15, 16]).all()
    for arguments in ((100.0, 16, 15, 35.5, 0.0), (125.0, 16, 14, 35.5, 0.0), (125.0, 16, 15, math.nan, 0.0),
                      (125.0, 16, 15, 35.5, 1e-6), (125.0, 64, 63, 35.5, 0.0)):
        with pytest.raises(lm.ModelError):
            table.enter(*arguments)
    with pytest.raises(lm.ModelError):
        lm.HopTable((27.0, -40.0), np.zeros((64, 64, 2)), np.zeros((64, 64, 2)))
    with pytest.raises(lm.ModelError):
        lm.HopTable((27.0,), np.zeros((64, 64, 2)), np.zeros((64, 64, 1)))
    with pytest.raises(lm.ModelError):
        lm.ClosedLoop(bank(), hops=(table.steps, table.lags))


def hop_run(table):
    """A locked loop driven across one fallback hop of the binary bank by warming it fast.

    The loop relocks from its cold start with the word at 0, in the band whose centre
    there is nearest code 190. Every cycle is recorded. Returns the loop, its errors and
    the cycle of its first recorded error.
    """
    oscillator = bank()
    start = lm.cold_start(oscillator, lm.Parameters(), seed=1, hops=table)
    loop = start.loop
    band = min(range(1, 63), key=lambda b: abs(oscillator.centre(b, 1e9, 27.0, 0) - 190))
    loop.run(2, [(loop.cycle, lm.TRACK_PRESET, 0)])
    assert lm.preset_start(loop, band, int(round(oscillator.centre(band, 1e9, 27.0, 0)))) is not None
    loop.ramp(1e-3)             # the ring slows and the code rises to the high margin
    first = loop.cycle
    _, errors = loop.run(35000, record=True)
    return loop, errors, first


def band_hops(loop):
    return [event for event in loop.hop_events() if event.kind == "band hop"]


def own_table(event, misfit, lag):
    """The bank's own step at the event's codes plus misfit codes, and lag, at every temperature."""
    oscillator = bank()
    table = lm.HopTable.empty((-40.0, 27.0, 125.0))
    for temperature in table.temperatures:
        held = oscillator.frequency(event.old, event.code_before, temperature)
        step = abs(oscillator.centre(event.new, held, temperature) - event.code_before)
        table.enter(temperature, event.old, event.new, step + misfit, lag)
    return table


def test_a_measured_hop_takes_its_lag():
    plain, plain_errors, start = hop_run(lm.HopTable.empty((-40.0, 27.0, 125.0)))
    first = band_hops(plain)[0]
    assert not first.measured and first.new == first.old - 1 and first.code_after < first.code_before
    assert first.predicted == pytest.approx(first.code_before - first.code_after, abs=1.0)
    assert first.lag == 0.0 and np.isnan(first.step)

    loop, errors, _ = hop_run(own_table(first, 0.0, 25e-12))
    event = band_hops(loop)[0]
    assert (event.cycle, event.old, event.new, event.code_before) == (first.cycle, first.old, first.new, first.code_before)
    assert event.measured and event.lag == 25e-12
    assert loop.scale[first.new] == pytest.approx(1.0, abs=1e-12)
    # The lag delays the divided edges two samples after the hop's edge, and the loop then answers it
    at = first.cycle - start
    difference = errors[at - 1:at + 2] - plain_errors[at - 1:at + 2]
    assert difference == pytest.approx([0.0, 0.0, -25e-12], abs=1e-15)


def test_a_measured_hop_takes_its_step():
    plain, _, _ = hop_run(lm.HopTable.empty((-40.0, 27.0, 125.0)))
    first = band_hops(plain)[0]
    loop, _, _ = hop_run(own_table(first, 3.0, 0.0))
    event = band_hops(loop)[0]
    oscillator = bank()
    held = oscillator.frequency(first.old, first.code_before, event.temperature)
    own = first.code_before - oscillator.centre(first.new, held, event.temperature)
    assert event.measured and event.step == pytest.approx(own + 3.0, abs=1e-9)
    # The new band runs 3 codes fast, so the code before the hop, lowered by the measured step, gives the old frequency
    assert loop.scale[first.old] == 1.0
    moved = oscillator.frequency(first.new, first.code_before - event.step, event.temperature) * loop.scale[first.new]
    assert moved == pytest.approx(held, rel=1e-12)
    gain = oscillator.code_gain(first.new, event.temperature)
    assert loop.scale[first.new] == pytest.approx(1 / (1 - 3 * gain / held), rel=1e-9)


def test_a_preset_start_from_a_running_lock_keeps_the_learnt_step():
    oscillator = bank()
    start = lm.cold_start(oscillator, lm.Parameters(ring_sigma=lm.ring_sigma(-95)), seed=1)
    loop, step = start.loop, start.loop.state(lm.R_STEP)
    band = start.band + 1
    code = int(round(oscillator.centre(band, 1e9, 27.0)))
    cycles = lm.preset_start(loop, band, code)
    assert cycles is not None and cycles < 1500
    assert loop.state(lm.R_BAND) == band and abs(loop.state(lm.R_CODE) - code) < 3
    assert loop.state(lm.R_STEP) == step and loop.state(lm.R_STEP_VALID) == 1
    with pytest.raises(lm.ModelError):
        lm.preset_start(loop, 64, code)
    loop.run(2, [(loop.cycle, lm.STEP_PRESET, 30)])
    with pytest.raises(lm.ModelError):
        lm.preset_start(loop, band, code)


def test_ramp_from_a_lock_point_starts_there():
    oscillator = bank()
    band = 17
    code = int(round(oscillator.centre(band, 1e9, -40.0)))
    result = lm.ramp(oscillator, lm.Parameters(ring_sigma=lm.ring_sigma(-95)), -40.0, 125.0, 5.0, lock_point=(band, code))
    assert result.band == band and abs(result.code - code) < 3
    assert result.lock_cycle is not None and result.slips == 0
    in_ramp = [event for event in result.events if event.in_ramp]
    assert len(in_ramp) == result.hops >= 5
    assert all(event.new == event.old - 1 for event in in_ramp)
    assert all(-40.0 <= event.temperature <= 125.0 for event in in_ramp)


def test_an_overfull_hop_log_fails():
    loop = lm.ClosedLoop(bank())
    loop.analog[lm.A_LOGGED] = lm.HOP_LOG_ROWS + 1
    with pytest.raises(lm.ModelError):
        loop.hop_events()


def test_hop_margin_is_clamped_with_twice_the_step_at_an_end_of_the_word():
    assert lm.hop_margin(30, 255) == 100 and lm.hop_margin(30, 255, at_end=True) == 85
    assert lm.hop_margin(30, 64, at_end=True) == 64
    assert lm.hop_margin(116, 255, at_end=True) == 0 and lm.hop_margin(116, 255) == 57


# DIVIDER MOVES
MOVE_PHASES = np.arange(20) * 0.5e-9


@pytest.mark.parametrize("toggles, ratios", [((2, 1), [2, 3, 2, 2, 1, 2]), ((1, 2), [2, 1, 2, 2, 3, 2])],
                         ids=["later first", "earlier first"])
def test_a_toggle_of_align_move_steps_the_second_divided_period_after_it(toggles, ratios):
    logic = lm.Controller()
    logic.clock(1, lm.CTRL, lm.ctrl_register(10), 0, 0)
    seen = []
    for toggle in toggles:
        logic.state[lm.R_ALIGN_MOVE] ^= toggle
        for _ in range(3):
            logic.divided_edge()
            seen.append(logic.outputs(lm.STATUS)[2])
    assert seen == ratios
    # Two toggles of one bit between divided edges cancel
    logic.state[lm.R_ALIGN_MOVE] ^= 3
    logic.state[lm.R_ALIGN_MOVE] ^= 3
    for _ in range(3):
        logic.divided_edge()
        assert logic.outputs(lm.STATUS)[2] == 2


def wrapped(value):
    return (np.asarray(value) + lm.REF_PERIOD / 2) % lm.REF_PERIOD - lm.REF_PERIOD / 2


def moved_run(moves, cycles):
    """The first cycles of a noiseless cold start, recorded."""
    loop = lm.ClosedLoop(bank(), lm.Parameters(), moves=moves)
    _, errors = loop.run(cycles, lm.program(loop.parameters), record=True)
    return loop, errors


@pytest.fixture(scope="module")
def exact_moves():
    loop, errors = moved_run(None, 1400)
    return loop.align_moves(), errors


def test_no_table_keeps_exact_moves(exact_moves):
    moves, errors = exact_moves
    assert {move.later for move in moves} == {True, False}
    assert all(move.net == (1 if move.later else -1) and move.kind == "right" for move in moves)
    assert [move.step for move in moves if move.later] == list(range(1, sum(move.later for move in moves) + 1))
    loop, same = moved_run(lm.DividerMoves.exact(10, MOVE_PHASES), 1400)
    assert loop.align_moves() == moves
    assert np.array_equal(same, errors)


def still_table(direction):
    """Exact moves but for those of direction, which are lost."""
    size = MOVE_PHASES.size
    return lm.DividerMoves(10, MOVE_PHASES, np.full(size, 0 if direction else 1), np.full(size, -1 if direction else 0))


@pytest.mark.parametrize("later, earlier, direction, net", [
    (0, -1, True, 0), (1, 0, False, 0), (1, 1, False, 1), (2, -1, True, 2), (1, -2, False, -2), (-1, -1, True, -1),
], ids=["lost later", "lost earlier", "reversed earlier", "doubled later", "doubled earlier", "reversed later"])
def test_a_move_takes_the_net_move_of_the_table(exact_moves, later, earlier, direction, net):
    moves, _ = exact_moves
    first = next(move for move in moves if move.later == direction)
    k = first.cycle
    size = MOVE_PHASES.size
    loop, errors = moved_run(lm.DividerMoves(10, MOVE_PHASES, np.full(size, later), np.full(size, earlier)), k + 6)
    assert loop.align_moves()[-1] == lm.AlignMove(k, first.phase, direction, net, first.step)
    assert loop.align_moves()[-1].kind == lm.move_kind(direction, net)

    # A lost move leaves the edge where it was, but for the drift of a held
    # code, which dithers by one code in the noise shaper. The moved edge ends
    # the step period, which starts on the second divided edge after the
    # toggle, so the reference edge three cycles on is the first sure to see it.
    _, still = moved_run(still_table(direction), k + 6)
    assert wrapped(still[k + 3:k + 6] - still[k]) == pytest.approx(np.zeros(3), abs=20e-12)
    assert wrapped(errors[k + 3:k + 6] - still[k + 3:k + 6]) == pytest.approx(np.full(3, -net * 1e-9), abs=10e-12)


def test_move_kinds_of_each_sign():
    assert [lm.move_kind(True, net) for net in (1, 0, -1, 2, -2)] == ["right", "lost", "reversed", "doubled", "reversed"]
    assert [lm.move_kind(False, net) for net in (-1, 0, 1, -2, 2)] == ["right", "lost", "reversed", "doubled", "reversed"]


def test_phase_lookup_wraps_round_the_period():
    up = lm.DividerMoves(10, [1.5e-9, 5e-9, 8e-9], [2, 0, -1], [-2, 0, 1])
    assert [up.net(True, phase) for phase in (9.8e-9, 9.6e-9, 0.1e-9, 6.4e-9, 6.6e-9)] == [2, -1, 2, 0, -1]
    assert [up.net(False, phase) for phase in (9.8e-9, 9.6e-9, 11.0e-9)] == [-2, 1, -2]
    down = lm.DividerMoves(10, [2e-9, 5e-9, 8.5e-9], [2, 0, -1], [-2, 0, 1])
    assert [down.net(True, phase) for phase in (0.1e-9, 0.3e-9)] == [-1, 2]


def test_lost_moves_hold_the_alignment_until_its_limit():
    # Each earlier move adds an output period to the phase, so it walks into the window and stays there
    lost = np.where((MOVE_PHASES > 6.6e-9) & (MOVE_PHASES < 7.6e-9), 0, -1)
    table = lm.DividerMoves(10, MOVE_PHASES, np.ones(MOVE_PHASES.size), lost)
    assert table.wrong() == 2
    plain = lm.cold_start(bank(), lm.Parameters(), seed=1)
    start = lm.cold_start(bank(), lm.Parameters(), seed=1, moves=table)
    earlier = [move for move in start.loop.align_moves() if not move.later]
    assert earlier[-1].step == lm.ALIGN_LIMIT
    assert [move.kind for move in earlier[-13:]] == ["lost"] * 13
    assert all(6.75e-9 < move.phase < 7.75e-9 for move in earlier[-13:])
    assert start.lock_cycle is not None and start.lock_cycle > plain.lock_cycle


@pytest.mark.parametrize("change", [
    {"ratio": 11}, {"ratio": True}, {"ratio": 10.0}, {"phases": []}, {"phases": [1e-9, 1e-9]}, {"phases": [2e-9, 1e-9]},
    {"phases": [-1e-9, 1e-9]}, {"phases": [1e-9, 10e-9]}, {"phases": [1e-9, math.nan]}, {"phases": [[1e-9, 2e-9]]},
    {"phases": ["one", "two"]}, {"later": [1]}, {"later": [1, 0.5]}, {"later": [1, 3]}, {"earlier": [-3, -1]},
    {"earlier": [-1, math.nan]}, {"earlier": [-1, math.inf]}, {"earlier": None},
])
def test_garbled_divider_moves_raise(change):
    fields = {"ratio": 10, "phases": [1e-9, 2e-9], "later": [1, 1], "earlier": [-1, -1]} | change
    with pytest.raises(lm.ModelError):
        lm.DividerMoves(**fields)


def test_divider_moves_of_another_ratio_or_type_fail():
    with pytest.raises(lm.ModelError):
        lm.ClosedLoop(bank(), lm.Parameters(ratio=9), moves=lm.DividerMoves.exact(10, MOVE_PHASES))
    with pytest.raises(lm.ModelError):
        lm.cold_start(bank(), lm.Parameters(), moves=(MOVE_PHASES, np.ones(20), -np.ones(20)))
    loop = lm.ClosedLoop(bank(), lm.Parameters(), moves=lm.DividerMoves.exact(10, MOVE_PHASES))
    loop.run(2, [(0, lm.CTRL, lm.ctrl_register(9))])
    with pytest.raises(lm.ModelError):
        loop.run(1400)


def test_an_overfull_move_log_fails():
    loop = lm.ClosedLoop(bank())
    loop.analog[lm.A_MOVES_LOGGED] = lm.MOVE_LOG_ROWS + 1
    with pytest.raises(lm.ModelError):
        loop.align_moves()
