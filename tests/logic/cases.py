import cocotb
from harness import (BAND, BAND_PRESET, CODE, CODE_PRESET, CTRL, HOP_MARGIN, IDLE, LADDER, STATUS, STEP,
                     STEP_PRESET, TRACK, WAKE, WAKE_CYCLES, Loop, case, ctrl_register, record, unknowns_after_reset)
from harness import SEARCH as SEARCH_STATE
from model.logic.analog import PICOSECOND, REF_PERIOD, Analog, geometric_bank, tuned
from model.logic.observe import ObserveError, band_changes, integral, multiplier, register_step
from model.logic.verdicts import Miss
from model.loop_model import COLD_WAKE_CYCLES
from model.oscillator import Oscillator

TARGET = 1e9                    # ratio 10
TYPICAL_WEIGHTS = [0.0455 * 2 ** bit for bit in range(6)]
FINE_RANGE = 0.10
DRIFT = -1e-4                   # of the frequency a degree
HOT = 227.0

# PLAN TIMING, REFERENCE CYCLES
BIAS_WAIT = COLD_WAKE_CYCLES
SEARCH = 6 * (8 + 64)
RUNG = 64
WINDOW = 32                     # guard and mean over the last cycles of a rung
LOCK_WINDOW = 128
COLD_START_LIMIT = 2000         # 20 us
HOLD = 1000
HOP_QUIET = 2000                # no reverse hop within this many cycles
RELOCK = 1000

# GAINS AT RESET, CODES A CYCLE
PROPORTIONAL = register_step(7 << 3 | 6)
INTEGRAL = register_step(3 << 3 | 6)
RUNG_MULTIPLIERS = {1: 32, 2: 16, 3: 8, 4: 4, 5: 1}         # proportional, 5 is tracking
RUNG_OF_MULTIPLIER = {multiplier: rung for rung, multiplier in RUNG_MULTIPLIERS.items()}

RE_CENTRING = 4                 # codes
STEP_TOLERANCE = 2              # codes
RAMP = 0.004                    # codes a cycle; tracking's integral moves 0.0117
SLOW_RAMP = 0.002               # keeps the lock windows at about 53 leads
MEAN_TOLERANCE = 2              # codes, a loaded rung mean against the codes it averaged
HALF_PERIOD = 500e-12           # of the output at 1 GHz, the least error of a slip
PHASE_STEP = 100e-12
STEP_PHASES = (0, 32, 70, 100, 127)     # lock-window cycle of the first decision after the step

# Step measurement: overlap of adjacent bands and the target's codes in band 32
STEP_TABLES = ((1 / 3, (64, 128, 192)), (0.4, (64, 128, 192)), (0.6, (40, 84, 128, 172, 216)))


def typical(band=14, code=128.0):
    bank = Oscillator.from_bank(1.558e9, TYPICAL_WEIGHTS, FINE_RANGE, temperatures=(27.0, HOT), drift=DRIFT)
    return tuned(bank, band, code, TARGET)


def geometric(overlap, band, code):
    return tuned(geometric_bank(TARGET, band, FINE_RANGE, overlap, temperatures=(27.0, HOT), drift=DRIFT),
                 band, code, TARGET)


def temperature_for(oscillator, band, code):
    """Temperature at which band runs on target at code; the tables are linear in temperature."""
    low, high = oscillator.centre(band, TARGET, 27.0), oscillator.centre(band, TARGET, HOT)
    return 27.0 + (code - low) * (HOT - 27.0) / (high - low)


def ramp_towards(oscillator, band, code, start, rate=RAMP):
    """Temperature against time (s) that moves band's centre towards code at rate codes a cycle."""
    degrees_a_code = (temperature_for(oscillator, band, code) - 27.0) / (code - oscillator.centre(band, TARGET))
    per_second = abs(degrees_a_code) * rate / (REF_PERIOD * PICOSECOND)
    sign = 1 if temperature_for(oscillator, band, code) > 27.0 else -1
    return lambda seconds: 27.0 + sign * per_second * max(seconds - start, 0.0)


def first(samples, test):
    return next((s.cycle for s in samples if test(s)), None)


def rung(verdict, samples, what):
    """Rung (1 to 4, 5 for tracking) that the code's jumps at sign changes of lead show."""
    try:
        found, raw = multiplier([s.code for s in samples], [s.lead for s in samples], PROPORTIONAL)
    except ObserveError as error:
        verdict.fail(f"{what}: {error}")
        return None
    verdict.figures[f"{what}_multiplier"] = round(raw, 2)
    return RUNG_OF_MULTIPLIER[found]


def no_hop(oscillator, analog, trace, enable, threshold):
    centre = oscillator.centre(trace[-1].band, TARGET, analog.temperature(trace[-1].time * PICOSECOND))
    mean = sum(s.code for s in trace[-RUNG:]) / RUNG
    return (f"no hop within {len(trace) - enable} cycles, with the band's centre at {centre:.1f}, the mean code "
            f"at {mean:.1f} and the hop at {threshold}; hop count {trace[-1].hops}")


def integral_at(samples, proportional):
    return sum(integral(s.code, s.lead, proportional) for s in samples) / len(samples)


async def preset_start(dut, analog, band, code, wake=16, step=0, first_rung=4, hop_enable=0, margin=None):
    """Reset, program a preset start and enable; returns the loop and the index of the enabling edge."""
    loop = Loop(dut, analog)
    await loop.start()
    loop.write(BAND_PRESET, band)
    loop.write(CODE_PRESET, code)
    loop.write(WAKE_CYCLES, wake)
    loop.write(STEP_PRESET, step)
    if margin is not None:
        loop.write(HOP_MARGIN, margin)
    enable = loop.write(CTRL, ctrl_register(preset=1, first_rung=first_rung, hop_enable=hop_enable))
    return loop, enable


async def cold_start(dut, analog, hop_enable=0):
    loop = Loop(dut, analog)
    await loop.start()
    enable = loop.write(CTRL, ctrl_register(hop_enable=hop_enable))
    return loop, enable


async def read_register(loop, address):
    loop.read_address = address
    read = await loop.run(2)
    loop.read_address = STATUS
    if read[-1].address != address:
        raise Miss(f"register {address} was not read back")
    return read[-1].rdata


def check_search(verdict, trace, enable):
    verdict.equal((trace[enable].bias_en, trace[enable + 1].bias_en), (0, 1), "bias_en at and after the enable")
    searching = trace[enable + 1:enable + 1 + BIAS_WAIT + SEARCH]
    moved = [s.cycle - enable for s in searching if s.code != 128]
    verdict.check(not moved, f"code left mid-code at cycle {moved and moved[0]} after the enable, inside the "
                             f"bias wait and search ({BIAS_WAIT + SEARCH} cycles)")


# RESET
@cocotb.test()
async def reset_unknowns(dut):
    bits, checks, inputs = await unknowns_after_reset(dut)
    record({"case": "reset_unknowns", "passed": True, "reasons": [],
            "figures": {"reset_unknowns": len(bits), "checks": checks, "bits": bits, "inputs": inputs}})


# COLD START
@case
async def cold_start_locks(dut, verdict):
    oscillator = typical(band=14, code=150)
    loop, enable = await cold_start(dut, Analog(oscillator))
    trace = await loop.run(enable + COLD_START_LIMIT + 1, until=lambda s: s.locked or s.cal_fail)
    check_search(verdict, trace, enable)
    failed = first(trace, lambda s: s.cal_fail)
    if failed is not None:
        raise Miss(f"cal_fail rose at cycle {failed - enable} after the enable, in band {trace[failed].band}")
    locked = first(trace, lambda s: s.locked)
    if locked is None:
        raise Miss(f"locked did not rise within {COLD_START_LIMIT} cycles")
    verdict.figures["lock_cycles"] = locked - enable

    hold = await loop.run(HOLD)
    fell = first(hold, lambda s: not s.locked)
    verdict.check(fell is None, f"locked fell {fell and fell - locked} cycles after it rose")
    verdict.check(not band_changes([s.band for s in hold]), "band moved while locked")
    centre = oscillator.centre(hold[-1].band, TARGET)
    mean_code = sum(s.code for s in hold) / len(hold)
    verdict.within(round(mean_code - centre, 2), -1.0, 1.0, "mean code less the band's centre while locked")
    mean_error = sum(s.error for s in hold) / len(hold) / PICOSECOND
    verdict.within(round(mean_error, 1), -15.0, 15.0, "mean phase error while locked, ps")
    verdict.figures["band"] = hold[-1].band


@case
async def calibration_fails(dut, verdict):
    bank = Oscillator.from_bank(1.558e9, TYPICAL_WEIGHTS, FINE_RANGE)
    oscillator = tuned(bank, 0, 255, 0.95 * TARGET)         # every band short of the target
    loop, enable = await cold_start(dut, Analog(oscillator))
    trace = await loop.run(enable + COLD_START_LIMIT + 1, until=lambda s: s.cal_fail)
    verdict.check(not any(s.locked for s in trace), "locked rose")
    failed = first(trace, lambda s: s.cal_fail)
    if failed is None:
        raise Miss(f"cal_fail did not rise within {COLD_START_LIMIT} cycles")
    verdict.figures["cal_fail_cycles"] = failed - enable
    verdict.check(failed - enable > BIAS_WAIT + SEARCH,
                  f"cal_fail rose at cycle {failed - enable} after the enable, before the bias wait and search "
                  f"({BIAS_WAIT + SEARCH} cycles) had run")
    verdict.equal(trace[failed].band, 0, "band when cal_fail rose")
    verdict.check(trace[failed].code >= 250, f"code is {trace[failed].code} when cal_fail rose, not railed at 255")
    after = await loop.run(64)
    verdict.check(all(s.cal_fail and not s.locked for s in after), "cal_fail fell or locked rose afterwards")
    verdict.check(all(s.state == IDLE for s in after), "sequencer not waiting in IDLE after cal_fail")


# BAND STEP
@case
async def band_step_sweep(dut, verdict):
    for overlap, positions in STEP_TABLES:
        for position in positions:
            what = f"overlap {overlap:.2f} at code {position}"
            oscillator = geometric(overlap, 32, position)
            analog = Analog(oscillator)
            loop, enable = await cold_start(dut, analog, hop_enable=1)
            trace = await loop.run(enable + COLD_START_LIMIT + 1, until=lambda s: s.locked or s.cal_fail)
            locked = first(trace, lambda s: s.locked)
            if locked is None:
                verdict.fail(f"{what}: not locked within {COLD_START_LIMIT} cycles, cal_fail {trace[-1].cal_fail}")
                continue
            changes = band_changes([s.band for s in trace])
            if not changes:
                verdict.fail(f"{what}: no band change for the step measurement")
                continue
            _, before, after = changes[-1]
            table = oscillator.centre(after, TARGET) - oscillator.centre(before, TARGET)

            # Drive the hop back over the same boundary, which reuses the learnt step
            loop.write(HOP_MARGIN, 255)
            rail = 255 if table > 0 else 0
            analog.temperature = ramp_towards(oscillator, after, rail, loop.next_edge * PICOSECOND)
            distance = abs(rail - oscillator.centre(after, TARGET))
            moved = await loop.run(int(distance / RAMP) + 500, until=lambda s: s.band != after)
            if moved[-1].band != before:
                verdict.fail(f"{what}: no hop back to band {before} (band {moved[-1].band})")
                continue
            hop = await loop.run(3)
            jump = integral_at(hop[:2], PROPORTIONAL * RUNG_MULTIPLIERS[2]) - integral_at(moved[-5:-1], PROPORTIONAL)
            verdict.figures[f"step_error_{overlap:.2f}_{position}"] = round(abs(jump) - abs(table), 2)
            verdict.check(abs(abs(jump) - abs(table)) <= STEP_TOLERANCE,
                          f"{what}: re-centring of {abs(jump):.1f} codes against a step of {abs(table):.1f}")


@case
async def hop_margin_third(dut, verdict):
    band = 32
    step = 170
    for _ in range(3):
        threshold = 255 - (255 - step - 24) // 2
        table = geometric(1 / 3, band, threshold)
        step = round(table.centre(band, TARGET) - table.centre(band - 1, TARGET))
    clamp = (255 - step - 24) // 2
    threshold = 255 - clamp
    oscillator = geometric(1 / 3, band, threshold - 12)
    verdict.figures.update(step=step, clamp=clamp)
    analog = Analog(oscillator)
    loop, enable = await preset_start(dut, analog, band, threshold - 12, step=step, hop_enable=1, margin=64)
    analog.temperature = ramp_towards(oscillator, band, 255, loop.next_edge * PICOSECOND)
    await loop.run(enable + 2)
    await loop.run(int(12 / RAMP) + 4 * RUNG + HOP_QUIET, until=lambda s: s.band != band)
    trace = list(loop.samples)
    if trace[-1].band == band:
        raise Miss(no_hop(oscillator, analog, trace, enable, threshold))
    hop = trace[-1].cycle
    temperature = analog.temperature(trace[-1].time * PICOSECOND)
    centre = oscillator.centre(band, TARGET, temperature)
    verdict.figures["centre_at_hop"] = round(centre, 1)
    verdict.within(round(centre, 1), threshold - 3, threshold + 3, "centre at the hop")
    verdict.equal(trace[-1].band, band - 1, "band after the hop")
    quiet = await loop.run(HOP_QUIET)
    changes = band_changes([s.band for s in trace[hop:] + quiet])
    verdict.check(not changes, f"{len(changes)} more band changes within {HOP_QUIET} cycles of the hop")
    verdict.equal(quiet[-1].hops, 1 + len(changes), "hop count in STATUS")


@case
async def drift_hop_at_rung_2(dut, verdict):
    band, code = 14, 232
    margin = 16
    threshold = 255 - margin
    oscillator = typical(band, code)
    hot = temperature_for(oscillator, band, threshold)
    step = round(oscillator.centre(band, TARGET, hot) - oscillator.centre(band - 1, TARGET, hot))
    analog = Analog(oscillator)
    loop, enable = await preset_start(dut, analog, band, code, step=step, hop_enable=1)
    analog.temperature = ramp_towards(oscillator, band, 255, loop.next_edge * PICOSECOND)
    await loop.run(enable + 2)
    await loop.run(int((threshold - code + 6) / RAMP) + 8 * RUNG, until=lambda s: s.band != band)
    trace = list(loop.samples)
    if trace[-1].band == band:
        raise Miss(no_hop(oscillator, analog, trace, enable, threshold))
    hop = trace[-1].cycle
    verdict.equal(trace[-1].band, band - 1, "band after the hop")
    verdict.equal(trace[-2].hops, 0, "hop count before the hop")
    temperature = analog.temperature(trace[-1].time * PICOSECOND)
    verdict.figures["centre_at_hop"] = round(oscillator.centre(band, TARGET, temperature), 1)

    # The ramp stops at the hop, because 0.004 code a cycle unbalances lead past
    # the lock window's 48 to 80 ones.
    analog.temperature = lambda seconds: temperature
    after = await loop.run(RELOCK)
    samples = trace + after
    verdict.equal(after[2].hops, 1, "hop count after the hop")
    entered = rung(verdict, samples[hop + 1:hop + RUNG], "after_hop")
    verdict.equal(entered, 2, "rung entered after the hop")
    centre = oscillator.centre(band - 1, TARGET, temperature)
    error = integral_at(samples[hop + 1:hop + 3], PROPORTIONAL * RUNG_MULTIPLIERS[2]) - centre
    verdict.figures["re_centring_error"] = round(error, 2)
    verdict.check(abs(error) <= RE_CENTRING, f"re-centring error of {error:.1f} codes")
    verdict.check(not band_changes([s.band for s in after]), "band moved again")
    verdict.check(first(after, lambda s: s.locked) is not None, f"locked did not rise within {RELOCK} cycles of the hop")


# SYNCHRONISER
@case
async def edge_sweep_keeps_count(dut, verdict):
    dwell = 96
    offsets = list(range(-300, 301, 10))
    analog = Analog(typical(), offset=offsets[0] * PICOSECOND, start_error=-offsets[0] * PICOSECOND,
                    jitter=5e-12, seed=7)
    loop, enable = await preset_start(dut, analog, 14, 128)
    trace = await loop.run(enable + 4 * RUNG + 2 * LOCK_WINDOW, until=lambda s: s.locked)
    if not trace[-1].locked:
        raise Miss("locked did not rise before the sweep")
    worst = 0.0
    for offset in offsets:
        analog.move_offset(offset * PICOSECOND)
        dwelt = await loop.run(dwell)
        fell = first(dwelt, lambda s: not s.locked)
        if fell is not None:
            raise Miss(f"locked fell at a {offset} ps detector offset, cycle {fell}")
        mean = sum(s.error for s in dwelt[-WINDOW:]) / WINDOW / PICOSECOND
        worst = max(worst, abs(mean + offset))
    verdict.figures["worst_edge_error_ps"] = round(worst, 1)
    verdict.check(worst <= 15.0, f"divided edge up to {worst:.1f} ps from where the sweep put it")


# GEAR LADDER
@case
async def slewing_window_steps_up(dut, verdict):
    wake = 16
    analog = Analog(typical(), start_error=300e-12)
    loop, enable = await preset_start(dut, analog, 14, 128, wake=wake, first_rung=4)
    trace = await loop.run(enable + wake + 2 + 2 * RUNG)
    update = enable + wake + 2
    window = [s.lead for s in trace[update + RUNG - WINDOW:update + RUNG]]
    leads = sum(window)
    changes = sum(1 for a, b in zip(window, window[1:]) if a != b)
    verdict.figures.update(window_leads=leads, window_changes=changes)
    if not (8 <= leads <= 24 and changes < 4):
        raise Miss(f"the first window is not slewing ({leads} leads, {changes} changes), so the guard is untested")
    verdict.check(all(s.state == LADDER for s in trace[update:update + 2 * RUNG]), "left the ladder")
    verdict.equal(rung(verdict, trace[update + RUNG:update + 2 * RUNG], "second_window"), 3,
                  "rung after a slewing window")
    rest = await loop.run(8 * RUNG + LOCK_WINDOW, until=lambda s: s.locked)
    verdict.check(rest[-1].locked, "locked did not rise after the slewing window")


@case
async def off_balance_rung_steps_up(dut, verdict):
    wake = 16
    analog = Analog(typical(code=160))
    analog.forced = 1
    loop, enable = await preset_start(dut, analog, 14, 160, wake=wake, first_rung=4)
    update = enable + wake + 2
    end = update + 7 * RUNG - 1
    trace = await loop.run(end + RUNG)
    rungs = []
    for window in range(7):
        begin = update + window * RUNG
        drop = trace[begin].code - trace[begin + RUNG - 1].code
        rungs.append(round(drop / ((RUNG - 1) * INTEGRAL)))
    verdict.figures["integral_multipliers"] = rungs
    verdict.check(all(abs(seen - wanted) <= wanted / 4 for seen, wanted in zip(rungs, [4, 8, 16, 32, 32, 32, 32])),
                  f"integral multipliers of the windows are {rungs}, expected 4, 8, 16, then 32 four times")
    early = first(trace[:end], lambda s: s.cal_fail)
    verdict.check(early is None, f"cal_fail rose {early and early - update} cycles into the ladder, before the "
                                 f"fourth failed window at rung 1")
    verdict.equal((trace[end].cal_fail, trace[end].bias_en), (1, 0), "cal_fail and bias_en after the seventh window")
    verdict.check(all(s.state == IDLE and s.cal_fail for s in trace[end + 1:]), "not waiting in IDLE with cal_fail")


@case
async def first_rung_5_is_rung_4(dut, verdict):
    wake = 4
    seen = {}
    for field in (4, 5, 7):
        analog = Analog(typical(), start_error=5e-12)
        loop, enable = await preset_start(dut, analog, 14, 128, wake=wake, first_rung=field)
        update = enable + wake + 2
        trace = await loop.run(update + 48)
        verdict.check(all(s.state == LADDER for s in trace[update:]), f"field {field}: not in the ladder")
        seen[field] = rung(verdict, trace[update:update + 48], f"field_{field}")
    verdict.equal(seen, {4: 4, 5: 4, 7: 4}, "first rung by CTRL field")


@case
async def preset_start_skips_the_step(dut, verdict):
    wake, step = 16, 60
    analog = Analog(typical(code=120), start_error=20e-12)
    loop, enable = await preset_start(dut, analog, 14, 120, wake=wake, step=step, first_rung=4)
    trace = await loop.run(enable + wake + 193 + 400)
    verdict.equal([s.state for s in trace[enable + 1:enable + wake + 1]], [WAKE] * wake, "state during the wait")
    verdict.equal(trace[enable + wake + 1].state, LADDER, "state after the wait")
    verdict.check(all(s.code == 120 for s in trace[enable + 1:enable + wake + 2]), "code moved during the wait")
    verdict.check(all(s.band == 14 for s in trace[enable + 1:]), "band moved, so the step was measured")
    locked = first(trace, lambda s: s.locked)
    verdict.equal(locked and locked - enable, wake + 193, "cycles from the enable to locked")
    verdict.check(locked is not None and all(s.locked for s in trace[locked:]), "locked did not hold")
    verdict.equal(trace[-1].state, TRACK, "state at the end")
    loop.read_address = STEP_PRESET
    read = await loop.run(2)
    verdict.equal(read[-1].rdata, step, "STEP_PRESET read back")


@case
async def preset_relock_keeps_the_bias(dut, verdict):
    wake = 16
    loop, enable = await cold_start(dut, Analog(typical(band=14, code=150)))
    trace = await loop.run(enable + COLD_START_LIMIT + 1, until=lambda s: s.locked or s.cal_fail)
    if not trace[-1].locked:
        raise Miss(f"the cold start did not lock within {COLD_START_LIMIT} cycles, cal_fail {trace[-1].cal_fail}")
    await loop.run(LOCK_WINDOW)

    # Relock from the calibration read back, by a CTRL write while enabled
    band = await read_register(loop, BAND)
    code = await read_register(loop, CODE)
    loop.write(BAND_PRESET, band)
    loop.write(CODE_PRESET, code)
    loop.write(WAKE_CYCLES, wake)
    restart = loop.write(CTRL, ctrl_register(preset=1, first_rung=4))
    await loop.run(restart - len(loop.samples) + 1 + wake + 4 * LOCK_WINDOW)
    samples = loop.samples
    verdict.figures.update(band=band, code=code)

    fell = first(samples[enable + 1:], lambda s: not s.bias_en)
    verdict.check(fell is None, f"bias_en fell {fell and fell - enable} cycles after the enable")
    verdict.equal((samples[restart].locked, samples[restart + 1].locked), (1, 0), "locked at and after the write")
    verdict.equal([s.state for s in samples[restart + 1:restart + wake + 2]], [WAKE] * wake + [LADDER],
                  "states from the write")
    verdict.check(all((s.band, s.code) == (band, code) for s in samples[restart + 1:restart + wake + 2]),
                  "band or code moved from the presets during the wait")
    verdict.check(all(s.band == band for s in samples[restart:]), "band moved, so the start was not a preset one")
    relocked = first(samples[restart + 1:], lambda s: s.locked)
    if relocked is None:
        raise Miss(f"locked did not rise within {wake + 4 * LOCK_WINDOW} cycles of the write")
    verdict.figures["relock_cycles"] = relocked - restart
    verdict.check(all(s.locked for s in samples[relocked:]), "locked fell after the relock")
    verdict.equal(samples[-1].state, TRACK, "state at the end")



# LIMITS AND MODE CHANGES
async def locked_cold_start(dut, analog, hop_enable=0):
    """Cold start that must lock; returns the loop and the index of the enabling edge."""
    loop, enable = await cold_start(dut, analog, hop_enable=hop_enable)
    trace = await loop.run(enable + COLD_START_LIMIT + 1, until=lambda s: s.locked or s.cal_fail)
    if not trace[-1].locked:
        raise Miss(f"the cold start did not lock within {COLD_START_LIMIT} cycles, cal_fail {trace[-1].cal_fail}")
    return loop, enable


def centre_error(oscillator, samples, target=TARGET):
    band = samples[-1].band
    return sum(s.code for s in samples) / len(samples) - oscillator.centre(band, target)


@case
async def relock_clears_the_rung_sum(dut, verdict):
    band, code = 14, 232
    threshold = 255 - 16
    oscillator = typical(band, code)
    hot = temperature_for(oscillator, band, threshold)
    step = round(oscillator.centre(band, TARGET, hot) - oscillator.centre(band - 1, TARGET, hot))
    analog = Analog(oscillator)
    loop, enable = await preset_start(dut, analog, band, code, step=step, hop_enable=1)
    analog.temperature = ramp_towards(oscillator, band, 255, loop.next_edge * PICOSECOND, SLOW_RAMP)
    await loop.run(enable + 2)
    await loop.run(int((threshold - code + 6) / SLOW_RAMP) + 8 * RUNG, until=lambda s: s.band != band)
    trace = list(loop.samples)
    if trace[-1].band == band:
        raise Miss(no_hop(oscillator, analog, trace, enable, threshold))
    hop = trace[-1].cycle
    temperature = analog.temperature(trace[-1].time * PICOSECOND)
    analog.temperature = lambda seconds: temperature
    if not trace[-1].locked:
        raise Miss("locked was low at the hop, so a slip in its ladder is no relock")

    # The divider drops one divided period, so the count slips with no phase
    # error and rung 1 can pass its first window.
    await loop.run(47)
    analog.swallow(10)
    after = await loop.run(6 * RUNG + 2 * LOCK_WINDOW)
    samples = loop.samples
    fall = first(after, lambda s: not s.locked)
    if fall is None:
        raise Miss("the dropped period gave no slip")
    verdict.figures["slip_window_cycle"] = fall - hop - 1
    if not 32 <= fall - hop - 1 < RUNG - 1:
        raise Miss(f"the slip came at cycle {fall - hop - 1} of the window, outside its averaged half")

    # The relock's first window at rung 1 must pass, else the sum is untested
    end = fall + RUNG
    verdict.equal(rung(verdict, samples[fall + 1:end], "relock_window"), 1, "rung of the relock's first window")
    verdict.equal(rung(verdict, samples[end + 1:end + RUNG], "after_step_down"), 2,
                  "rung after the relock's first window")
    mean = sum(s.code for s in samples[end - WINDOW + 1:end + 1]) / WINDOW
    loaded = integral_at(samples[end + 1:end + 3], PROPORTIONAL * RUNG_MULTIPLIERS[2])
    verdict.figures.update(window_mean=round(mean, 2), loaded=round(loaded, 2))
    verdict.check(abs(loaded - mean) <= MEAN_TOLERANCE,
                  f"step-down loaded {loaded:.1f} codes against a window mean of {mean:.1f}")
    relocked = first(samples[end:], lambda s: s.locked)
    verdict.check(relocked is not None, "locked did not rise again after the relock")


@case
async def ratio_change_in_lock(dut, verdict):
    oscillator = typical(band=14, code=150)
    loop, enable = await locked_cold_start(dut, Analog(oscillator))
    for field, preset, modulus in ((1, 1, 9), (0, 0, 8)):
        what = f"ratio {modulus}"
        await loop.run(LOCK_WINDOW)
        write = loop.write(CTRL, ctrl_register(ratio=field, preset=preset))
        after = await loop.run(write - len(loop.samples) + 1 + COLD_START_LIMIT + 1,
                               until=lambda s: s.cycle > write + 1 and (s.locked or s.cal_fail))
        samples = loop.samples
        verdict.check(not samples[write + 1].locked, f"{what}: locked still high after the write")
        verdict.check(any(s.state == SEARCH_STATE for s in samples[write + 1:]), f"{what}: no band search")
        if samples[-1].cal_fail:
            verdict.figures[f"cal_fail_{modulus}"] = samples[-1].cycle - write
            continue
        if not samples[-1].locked:
            verdict.fail(f"{what}: neither locked nor cal_fail within {COLD_START_LIMIT} cycles of the write")
            return
        verdict.figures[f"lock_cycles_{modulus}"] = samples[-1].cycle - write
        verdict.equal(samples[-1].ratio, field, f"{what}: ratio output")
        hold = await loop.run(4 * LOCK_WINDOW)
        verdict.check(all(s.locked for s in hold), f"{what}: locked fell after it rose")
        error = centre_error(oscillator, hold, modulus * TARGET / 10)
        verdict.figures[f"centre_error_{modulus}"] = round(error, 2)
        verdict.within(round(error, 2), -1.0, 1.0, f"{what}: mean code less the band's centre")


@case
async def relock_searches_again(dut, verdict):
    oscillator = typical(band=14, code=150)
    analog = Analog(oscillator)
    loop, enable = await locked_cold_start(dut, analog)
    await loop.run(LOCK_WINDOW)
    before = loop.samples[-1].band

    # The ring falls 8 % at once, beyond the band's reach
    analog.scale = 0.92
    step = len(loop.samples)
    after = await loop.run(4 * RUNG + COLD_START_LIMIT + 1, until=lambda s: not s.locked)
    after += await loop.run(4 * RUNG + COLD_START_LIMIT + 1, until=lambda s: s.locked or s.cal_fail)
    fall = first(after, lambda s: not s.locked)
    verdict.check(fall is not None and fall - step <= 16, f"locked fell {fall and fall - step} cycles after the step")
    search = first(after, lambda s: s.state == SEARCH_STATE)
    if search is None:
        raise Miss(f"no band search after the step, state {after[-1].state} and band {after[-1].band} at the end")
    verdict.figures["search_cycles"] = search - step
    verdict.check(search - step <= 4 * RUNG + 16, f"band search {search - step} cycles after the step")
    verdict.check(not any(s.cal_fail for s in after), "cal_fail rose")
    if not after[-1].locked:
        raise Miss(f"locked did not rise within {COLD_START_LIMIT} cycles of the search")
    verdict.figures.update(lock_cycles=after[-1].cycle - search, bands=[before, after[-1].band])
    hold = await loop.run(4 * LOCK_WINDOW)
    verdict.check(all(s.locked for s in hold), "locked fell after it rose")
    low = oscillator.frequency(hold[-1].band, 0) * analog.scale
    high = oscillator.frequency(hold[-1].band, 255) * analog.scale
    error = sum(s.code for s in hold) / len(hold) - (TARGET - low) * 255 / (high - low)
    verdict.figures["centre_error"] = round(error, 2)
    verdict.within(round(error, 2), -1.0, 1.0, "mean code less the band's centre after the step")


@case
async def preset_relock_keeps_the_step(dut, verdict):
    wake, margin = 16, 64
    oscillator = typical(band=14, code=150)
    analog = Analog(oscillator)
    loop, enable = await locked_cold_start(dut, analog, hop_enable=1)
    learnt = await read_register(loop, STEP)
    band = await read_register(loop, BAND)
    code = await read_register(loop, CODE)
    verdict.figures.update(learnt_step=learnt, band=band, code=code)

    # Relock from the presets with no step preset
    loop.write(BAND_PRESET, band)
    loop.write(CODE_PRESET, code)
    loop.write(WAKE_CYCLES, wake)
    loop.write(STEP_PRESET, 0)
    loop.write(HOP_MARGIN, margin)
    restart = loop.write(CTRL, ctrl_register(preset=1, first_rung=4, hop_enable=1))
    await loop.run(restart - len(loop.samples) + 1 + wake + 4 * LOCK_WINDOW,
                   until=lambda s: s.cycle > restart + 1 and s.locked)
    if not loop.samples[-1].locked:
        raise Miss(f"locked did not rise within {wake + 4 * LOCK_WINDOW} cycles of the preset start")
    kept = await read_register(loop, STEP)
    verdict.equal(kept, learnt, "STEP after the preset start")
    if learnt == 0:
        raise Miss("no step was learnt in the cold start")

    # A slow ramp towards code 255 across two boundaries
    clamp = min(margin, (255 - learnt - 24) // 2)
    centre = oscillator.centre(band, TARGET)
    cycles = int((255 - clamp - centre + learnt + 8) / SLOW_RAMP) + 16 * RUNG
    analog.temperature = ramp_towards(oscillator, band, 255, loop.next_edge * PICOSECOND, SLOW_RAMP)
    ramped = await loop.run(cycles, until=lambda s: s.hops == 2 and s.state == TRACK and s.locked)
    hops = band_changes([s.band for s in ramped])
    verdict.figures["hops"] = [to for _, _, to in hops]
    verdict.equal([to for _, _, to in hops], [band - 1, band - 2], "bands of the hops")
    verdict.equal(ramped[-1].hops, 2, "hop count in STATUS")
    peak = max(abs(s.error) for s in ramped)
    verdict.figures["peak_error_ps"] = round(peak / PICOSECOND, 1)
    verdict.check(peak < HALF_PERIOD, f"phase error reached {peak / PICOSECOND:.0f} ps, so the loop slipped")
    fell = first(ramped, lambda s: not s.locked)
    verdict.check(fell is None, f"locked fell {fell and fell - ramped[0].cycle} cycles into the ramp")


@case
async def phase_step_keeps_the_lock(dut, verdict):
    analog = Analog(typical(), jitter=5e-12, seed=7)
    loop, enable = await preset_start(dut, analog, 14, 128)
    trace = await loop.run(enable + 4 * RUNG + 2 * LOCK_WINDOW, until=lambda s: s.locked)
    if not trace[-1].locked:
        raise Miss("locked did not rise before the steps")
    rise = trace[-1].cycle
    offset = 0.0
    for phase in STEP_PHASES:
        # The decision of edge k is the lead of edge k + 1, which is cycle
        # (k - rise) mod 128 of a lock window.
        windows = (len(loop.samples) - rise - phase) // LOCK_WINDOW + 1
        await loop.run(rise + windows * LOCK_WINDOW + phase - len(loop.samples))
        offset = PHASE_STEP - offset
        analog.move_offset(offset)
        settled = await loop.run(4 * LOCK_WINDOW)
        fell = first(settled, lambda s: not s.locked)
        verdict.check(fell is None, f"locked fell {fell and fell - settled[0].cycle} cycles after a step at "
                                    f"window cycle {phase}")
        late = [s.error for s in settled[-WINDOW:]]
        verdict.figures[f"edge_ps_{phase}"] = round(sum(late) / len(late) / PICOSECOND, 1)


@case
async def stuck_lead_drops_the_lock(dut, verdict):
    analog = Analog(typical())
    loop, enable = await preset_start(dut, analog, 14, 128)
    trace = await loop.run(enable + 4 * RUNG + 2 * LOCK_WINDOW, until=lambda s: s.locked)
    if not trace[-1].locked:
        raise Miss("locked did not rise before the lead stuck")
    analog.forced = 1
    stuck = await loop.run(COLD_START_LIMIT)
    fall = first(stuck, lambda s: not s.locked)
    verdict.figures["fall_cycles"] = fall and fall - stuck[0].cycle
    verdict.check(fall is not None and fall - stuck[0].cycle < 2 * LOCK_WINDOW,
                  f"locked fell {fall and fall - stuck[0].cycle} cycles after lead stuck, not within two windows")
    risen = first(stuck[fall - stuck[0].cycle:] if fall else [], lambda s: s.locked)
    verdict.check(risen is None, f"locked rose again at cycle {risen} with lead stuck")
    failed = first(stuck, lambda s: s.cal_fail)
    verdict.figures["cal_fail_cycles"] = failed and failed - stuck[0].cycle
