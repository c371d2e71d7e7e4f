import cocotb
from harness import (BAND, BAND_PRESET, CODE, CODE_PRESET, CTRL, HOP_MARGIN, IDLE, LADDER, STATUS, STEP,
                     STEP_PRESET, TRACK, TRACK_PRESET, TRACK_READ, WAKE, WAKE_CYCLES, Loop, case, ctrl_register, record,
                     unknowns_after_reset)
from harness import SEARCH as SEARCH_STATE
from model.logic.analog import PICOSECOND, REF_PERIOD, Analog, geometric_bank, tuned
from model.logic.observe import ObserveError, band_changes, integral, multiplier, register_step
from model.logic.verdicts import Miss
from model.loop_model import COLD_WAKE_CYCLES
from model.oscillator import Oscillator

TARGET = 1e9                    # ratio 10
MEASURE_STATE = 7
NEAR_EDGE = 1000                # ps, a move issued within one output period of the divided edge
NEAR_FALLING = 3500             # ps, a move issued within 1.5 ns of the falling reference edge
TYPICAL_WEIGHTS = [0.0455 * 2 ** bit for bit in range(6)]
TYPICAL_UNIT = 0.02             # about 35 codes, half a bit-0 band step
UNIT_CODES = 30                 # tracking units of the geometric tables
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


def typical(band=14, code=128.0, units=8, unit_shares=TYPICAL_UNIT):
    """The typical bank, with band and code on target when units of the word are set."""
    bank = Oscillator.from_bank(1.558e9, TYPICAL_WEIGHTS, FINE_RANGE, temperatures=(27.0, HOT), drift=DRIFT,
                                unit_shares=unit_shares)
    return tuned(bank, band, code, TARGET, track=word(units))


def geometric(overlap, band, code, units=8, unit_codes=UNIT_CODES):
    bank = geometric_bank(TARGET, band, FINE_RANGE, overlap, temperatures=(27.0, HOT), drift=DRIFT,
                          unit_codes=unit_codes)
    return tuned(bank, band, code, TARGET, track=word(units))


def word(units):
    return (1 << units) - 1


def temperature_for(oscillator, band, code, track=0x00ff):
    """Temperature at which band runs on target at code; the tables are nearly linear in temperature."""
    low, high = oscillator.centre(band, TARGET, 27.0, track), oscillator.centre(band, TARGET, HOT, track)
    return 27.0 + (code - low) * (HOT - 27.0) / (high - low)


def ramp_towards(oscillator, band, code, start, rate=RAMP, track=0x00ff, base=27.0):
    """Temperature against time (s), from base, that moves band's centre towards code at rate codes a cycle."""
    degrees_a_code = (HOT - 27.0) / (oscillator.centre(band, TARGET, HOT, track) - oscillator.centre(band, TARGET, 27.0, track))
    per_second = abs(degrees_a_code) * rate / (REF_PERIOD * PICOSECOND)
    sign = 1 if (code - oscillator.centre(band, TARGET, base, track)) * degrees_a_code > 0 else -1
    return lambda seconds: base + sign * per_second * max(seconds - start, 0.0)


def centre_of(oscillator, sample, temperature=27.0, target=TARGET):
    return oscillator.centre(sample.band, target, temperature, sample.track)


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
    centre = centre_of(oscillator, trace[-1], analog.temperature(trace[-1].time * PICOSECOND))
    mean = sum(s.code for s in trace[-RUNG:]) / RUNG
    return (f"no hop within {len(trace) - enable} cycles, with the band's centre at {centre:.1f}, the mean code "
            f"at {mean:.1f} and the hop at {threshold}; hop count {trace[-1].hops}")


def integral_at(samples, proportional):
    return sum(integral(s.code, s.lead, proportional) for s in samples) / len(samples)


async def preset_start(dut, analog, band, code, wake=16, step=0, first_rung=4, hop_enable=0, margin=None,
                       units=None):
    """Reset, program a preset start and enable; returns the loop and the index of the enabling edge."""
    loop = Loop(dut, analog)
    await loop.start()
    loop.write(BAND_PRESET, band)
    loop.write(CODE_PRESET, code)
    loop.write(WAKE_CYCLES, wake)
    loop.write(STEP_PRESET, step)
    if margin is not None:
        loop.write(HOP_MARGIN, margin)
    if units is not None:
        loop.write(TRACK_PRESET, units)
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
    verdict.check(not band_changes([s.track for s in hold]), "tracking word moved while locked")
    centre = centre_of(oscillator, hold[-1])
    mean_code = sum(s.code for s in hold) / len(hold)
    verdict.within(round(mean_code - centre, 2), -1.0, 1.0, "mean code less the band's centre while locked")
    mean_error = sum(s.error for s in hold) / len(hold) / PICOSECOND
    verdict.within(round(mean_error, 1), -15.0, 15.0, "mean phase error while locked, ps")
    verdict.figures.update(band=hold[-1].band, units=hold[-1].units)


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


# ALIGNMENT
def landings(moduli, toggles, modulus):
    """The periods off modulus, and those that the toggles of align_move call for.

    A toggle is taken by the first divided edge after its reference edge and sets the
    period that starts on the second, to N + 1 for bit 1 (later) or N - 1 for bit 0.
    """
    off = [(rise, taken) for rise, taken in moduli if taken != modulus]
    wanted = []
    for time, bits in toggles:
        after = [rise for rise, _ in moduli if rise > time]
        if len(after) < 2:
            raise Miss(f"no second divided edge after the move at {time} ps")
        wanted.append((after[1], modulus + 1 if bits == 0b10 else modulus - 1))
    return off, wanted


@case
async def align_move_is_one_period(dut, verdict):
    """Finding 13: each alignment move is exactly one divided period of N + 1 or N - 1.

    Cold starts at ratio 10 and at ratio 8, where every move is later, so that the
    divided edge goes round the reference period. Each toggle of align_move must give
    the second divided period after its reference edge N + 1 (later) or N - 1
    (earlier), and no other period may leave N. The moves must include one issued with
    the divided edge within one output period of the reference edge and one with it
    within 1.5 ns of the falling edge, and each start must lock.
    """
    distances = []
    for field, modulus in ((2, 10), (0, 8)):
        what = f"ratio {modulus}"
        loop = Loop(dut, Analog(typical(band=14, code=150)))
        await loop.start()
        enable = loop.write(CTRL, ctrl_register(ratio=field))
        toggles = []
        previous = 0
        while not (loop.samples and (loop.samples[-1].locked or loop.samples[-1].cal_fail)):
            if len(loop.samples) > enable + COLD_START_LIMIT:
                break
            sample = (await loop.run(1))[0]
            value = dut.seq.align_move.value
            if not value.is_resolvable:
                raise Miss(f"{what}: align_move is {value.binstr} at cycle {sample.cycle}")
            if int(value) != previous:
                toggles.append((sample.time, int(value) ^ previous))
                previous = int(value)
        if not loop.samples[-1].locked:
            verdict.fail(f"{what}: not locked within {COLD_START_LIMIT} cycles, cal_fail {loop.samples[-1].cal_fail}")
        if not toggles:
            verdict.fail(f"{what}: no alignment move, so none was tested")
            continue

        off, wanted = landings(loop.moduli, toggles, modulus)
        verdict.figures[f"moves_{modulus}"] = len(toggles)
        verdict.equal(off, wanted, f"{what}: periods off N = {modulus} (edge in ps, modulus)")
        for time, _ in toggles:
            nearest = min((rise for rise, _ in loop.moduli), key=lambda rise: abs(time - rise))
            distances.append(abs(time - nearest))
        verdict.figures[f"move_distances_ps_{modulus}"] = distances[-len(toggles):]

    verdict.check(distances and min(distances) <= NEAR_EDGE,
                  f"no move with the divided edge within {NEAR_EDGE} ps of the reference edge")
    verdict.check(distances and max(distances) >= NEAR_FALLING,
                  f"no move with the divided edge within {REF_PERIOD // 2 - NEAR_FALLING} ps of the falling edge")


# STEP MEASUREMENT
@case
async def band_step_sweep(dut, verdict):
    """Finding 54: the step measured on one unit, whatever the overlap of the bands.

    Cold starts at 1/3, 0.4 and 0.6 overlap with the target across band 32. The word must
    move one unit towards mid-code with the band held, the learnt step (STEP) must lie
    within 2 codes of the table's unit step, and a hop back over the same unit, with the
    margins set 8 codes inside the centre's nearer rail, must re-centre within 2 codes
    of it.
    """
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
            verdict.figures[f"lock_cycles_{overlap:.2f}_{position}"] = locked - enable
            measuring = first(trace, lambda s: s.state == MEASURE_STATE)
            if measuring is None or band_changes([s.band for s in trace[measuring:]]):
                verdict.fail(f"{what}: no step measurement, or the band moved in it")
            moves = band_changes([s.units for s in trace])
            if len(moves) != 1 or abs(moves[0][2] - moves[0][1]) != 1:
                verdict.fail(f"{what}: the word moved {[(a, b) for _, a, b in moves]}, not one unit")
                continue
            _, before, after = moves[0]
            band = trace[-1].band
            unit = min(before, after)
            table = oscillator.unit_step(band, unit, TARGET)
            learnt = await read_register(loop, STEP)
            verdict.figures[f"step_error_{overlap:.2f}_{position}"] = round(learnt - table, 2)
            verdict.check(abs(learnt - table) <= STEP_TOLERANCE,
                          f"{what}: learnt step {learnt} against the unit's {table:.1f} codes")

            # Drive the hop back over the same unit, which takes its own step,
            # with the margins clear of the centre
            track = word(after)
            centre = oscillator.centre(band, TARGET, 27.0, track)
            loop.write(HOP_MARGIN, max(int(min(centre, 255 - centre)) - 8, 1))
            rail = 255 if after > before else 0
            analog.temperature = ramp_towards(oscillator, band, rail, loop.next_edge * PICOSECOND, track=track)
            distance = abs(rail - oscillator.centre(band, TARGET, 27.0, track))
            moved = await loop.run(int(distance / RAMP) + 500, until=lambda s: s.units != after)
            if moved[-1].units != before:
                verdict.fail(f"{what}: no hop back to {before} units ({moved[-1].units})")
                continue
            hop = await loop.run(3)
            jump = integral_at(hop[:2], PROPORTIONAL * RUNG_MULTIPLIERS[2]) - integral_at(moved[-5:-1], PROPORTIONAL)
            verdict.figures[f"hop_back_error_{overlap:.2f}_{position}"] = round(abs(jump) - abs(table), 2)
            verdict.check(abs(abs(jump) - abs(table)) <= STEP_TOLERANCE,
                          f"{what}: re-centring of {abs(jump):.1f} codes against a step of {abs(table):.1f}")


@case
async def hop_margin_third(dut, verdict):
    """Finding 6: HOP_MARGIN at 255 is clamped to (255 - step - 24) / 2, and the word does not ping-pong.

    Preset start at 1/3 overlap with the table's unit step, the centre 12 codes below the
    clamped hop point, then a rising ramp.
    """
    band = 32
    step = round(geometric(1 / 3, band, 143).unit_step(band, 7, TARGET))
    clamp = (255 - step - 24) // 2
    threshold = 255 - clamp
    oscillator = geometric(1 / 3, band, threshold - 12)
    step = round(oscillator.unit_step(band, 7, TARGET))
    verdict.figures.update(step=step, clamp=clamp)
    analog = Analog(oscillator)
    loop, enable = await preset_start(dut, analog, band, threshold - 12, step=step, hop_enable=1, margin=255)
    analog.temperature = ramp_towards(oscillator, band, 255, loop.next_edge * PICOSECOND)
    await loop.run(enable + 2)
    await loop.run(int(12 / RAMP) + 4 * RUNG + HOP_QUIET, until=lambda s: s.units != 8)
    trace = list(loop.samples)
    if trace[-1].units == 8:
        raise Miss(no_hop(oscillator, analog, trace, enable, threshold))
    hop = trace[-1].cycle
    temperature = analog.temperature(trace[-1].time * PICOSECOND)
    centre = oscillator.centre(band, TARGET, temperature)
    verdict.figures["centre_at_hop"] = round(centre, 1)
    verdict.within(round(centre, 1), threshold - 3, threshold + 3, "centre at the hop")
    verdict.equal((trace[-1].band, trace[-1].units), (band, 7), "band and set units after the hop")
    quiet = await loop.run(HOP_QUIET)
    changes = band_changes([s.units for s in trace[hop:] + quiet]) + band_changes([s.band for s in trace[hop:] + quiet])
    verdict.check(not changes, f"{len(changes)} more moves within {HOP_QUIET} cycles of the hop")
    verdict.equal(quiet[-1].hops, 1 + len(changes), "hop count in STATUS")


@case
async def drift_hop_at_rung_2(dut, verdict):
    """Findings 14 and 26: a drift hop releases one unit, re-centres on the same edge and enters rung 2."""
    band, code = 14, 232
    margin = 16
    threshold = 255 - margin
    oscillator = typical(band, code)
    hot = temperature_for(oscillator, band, threshold)
    step = round(oscillator.unit_step(band, 7, TARGET, hot))
    analog = Analog(oscillator)
    loop, enable = await preset_start(dut, analog, band, code, step=step, hop_enable=1)
    analog.temperature = ramp_towards(oscillator, band, 255, loop.next_edge * PICOSECOND)
    await loop.run(enable + 2)
    await loop.run(int((threshold - code + 6) / RAMP) + 8 * RUNG, until=lambda s: s.units != 8)
    trace = list(loop.samples)
    if trace[-1].units == 8:
        raise Miss(no_hop(oscillator, analog, trace, enable, threshold))
    hop = trace[-1].cycle
    verdict.equal((trace[-1].band, trace[-1].units), (band, 7), "band and set units after the hop")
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
    centre = centre_of(oscillator, trace[-1], temperature)
    error = integral_at(samples[hop + 1:hop + 3], PROPORTIONAL * RUNG_MULTIPLIERS[2]) - centre
    verdict.figures["re_centring_error"] = round(error, 2)
    verdict.check(abs(error) <= RE_CENTRING, f"re-centring error of {error:.1f} codes")
    verdict.check(not band_changes([s.band for s in after]) and not band_changes([s.units for s in after]),
                  "band or word moved again")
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
    units = await read_register(loop, TRACK_READ)
    loop.write(BAND_PRESET, band)
    loop.write(CODE_PRESET, code)
    loop.write(TRACK_PRESET, units)
    loop.write(WAKE_CYCLES, wake)
    restart = loop.write(CTRL, ctrl_register(preset=1, first_rung=4))
    await loop.run(restart - len(loop.samples) + 1 + wake + 4 * LOCK_WINDOW)
    samples = loop.samples
    verdict.figures.update(band=band, code=code, units=units)

    fell = first(samples[enable + 1:], lambda s: not s.bias_en)
    verdict.check(fell is None, f"bias_en fell {fell and fell - enable} cycles after the enable")
    verdict.equal((samples[restart].locked, samples[restart + 1].locked), (1, 0), "locked at and after the write")
    verdict.equal([s.state for s in samples[restart + 1:restart + wake + 2]], [WAKE] * wake + [LADDER],
                  "states from the write")
    verdict.check(all((s.band, s.code) == (band, code) for s in samples[restart + 1:restart + wake + 2]),
                  "band or code moved from the presets during the wait")
    verdict.check(all(s.band == band and s.units == units for s in samples[restart:]),
                  "band or word moved, so the start was not a preset one")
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
    return sum(s.code for s in samples) / len(samples) - centre_of(oscillator, samples[-1], target=target)


@case
async def relock_clears_the_rung_sum(dut, verdict):
    band, code = 14, 232
    threshold = 255 - 16
    oscillator = typical(band, code)
    hot = temperature_for(oscillator, band, threshold)
    step = round(oscillator.unit_step(band, 7, TARGET, hot))
    analog = Analog(oscillator)
    loop, enable = await preset_start(dut, analog, band, code, step=step, hop_enable=1)
    analog.temperature = ramp_towards(oscillator, band, 255, loop.next_edge * PICOSECOND, SLOW_RAMP)
    await loop.run(enable + 2)
    await loop.run(int((threshold - code + 6) / SLOW_RAMP) + 8 * RUNG, until=lambda s: s.units != 8)
    trace = list(loop.samples)
    if trace[-1].units == 8:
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
    error = centre_error(oscillator, hold, TARGET / analog.scale)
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
    units = await read_register(loop, TRACK_READ)
    verdict.figures.update(learnt_step=learnt, band=band, code=code, units=units)

    # Relock from the presets with no step preset
    loop.write(BAND_PRESET, band)
    loop.write(CODE_PRESET, code)
    loop.write(TRACK_PRESET, units)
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

    # A slow ramp towards code 255 across two units
    clamp = min(margin, (255 - learnt - 24) // 2)
    track = word(units)
    centre = oscillator.centre(band, TARGET, 27.0, track)
    cycles = int((255 - clamp - centre + learnt + 8) / SLOW_RAMP) + 16 * RUNG
    analog.temperature = ramp_towards(oscillator, band, 255, loop.next_edge * PICOSECOND, SLOW_RAMP, track)
    ramped = await loop.run(cycles, until=lambda s: s.hops == 2 and s.state == TRACK and s.locked)
    hops = band_changes([s.units for s in ramped])
    verdict.figures["hops"] = [to for _, _, to in hops]
    verdict.equal([to for _, _, to in hops], [units - 1, units - 2], "set units after the hops")
    verdict.check(not band_changes([s.band for s in ramped]), "band moved in the ramp")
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


# DRIFT TRACKING ON THE WORD
MISMATCH = (1.0,) * 6 + (0.86,) + (1.0,) * 9       # unit 6 small


async def hop_on(loop, analog, oscillator, towards, cycles, rate=RAMP):
    """Ramp the ring's centre towards code towards until the word or band moves.

    Returns the samples up to the hop and the re-centring error of the hop in codes,
    or None for the error if nothing moved.
    """
    last = loop.samples[-1]
    now = loop.next_edge * PICOSECOND
    analog.temperature = ramp_towards(oscillator, last.band, towards, now, rate, last.track,
                                      base=analog.temperature(now))
    moved = await loop.run(cycles, until=lambda s: (s.units, s.band) != (last.units, last.band))
    if (moved[-1].units, moved[-1].band) == (last.units, last.band):
        return moved, None
    # The ramp stops at the hop, so that the lock windows judge a settled loop
    temperature = analog.temperature(moved[-1].time * PICOSECOND)
    analog.temperature = lambda seconds: temperature
    after = await loop.run(3)
    error = integral_at(after[:2], PROPORTIONAL * RUNG_MULTIPLIERS[2]) - centre_of(oscillator, moved[-1], temperature)
    return moved + after, error


@case
async def word_hop_each_way(dut, verdict):
    """Finding 52: drift hops release and set one unit of the word, with the binary bank held.

    Preset start at code 150 of band 14 with the unit step, HOP_MARGIN at 255 (clamped
    to about 98), a rising ramp to a hop that releases unit 7, then a falling one to a
    hop that sets it again by the step learnt on it.
    """
    oscillator = typical(14, 150)
    step = round(oscillator.unit_step(14, 7, TARGET))
    analog = Analog(oscillator)
    loop, enable = await preset_start(dut, analog, 14, 150, step=step, hop_enable=1, margin=255)
    await loop.run(enable + 2 + 4 * RUNG + 2 * LOCK_WINDOW)
    for name, towards, units in (("release", 255, 7), ("set", 0, 8)):
        moved, error = await hop_on(loop, analog, oscillator, towards, 12000)
        if error is None:
            raise Miss(f"no hop to {units} units, at {moved[-1].units} units and code {moved[-1].code}")
        verdict.equal((moved[-4].band, moved[-4].units), (14, units), f"band and set units after the {name}")
        verdict.figures[f"{name}_error"] = round(error, 2)
        verdict.check(abs(error) <= (RE_CENTRING if name == "release" else STEP_TOLERANCE),
                      f"re-centring error of {error:.1f} codes at the {name}")
        settled = await loop.run(8 * RUNG, until=lambda s: s.state == TRACK and s.locked)
        verdict.check(settled[-1].locked, f"locked low {8 * RUNG} cycles after the {name}")
    verdict.equal(loop.samples[-1].hops, 2, "hop count in STATUS")
    verdict.equal(loop.samples[-1].word_end, 0, "word-end bit in STATUS")


@case
async def word_ends_fall_back(dut, verdict):
    """Finding 56: at either end of the word a hop falls back to a band of the binary bank.

    Preset starts with the word at 16 and at 0 units and HOP_MARGIN at 255, which the
    logic clamps with twice the step at an end, then a ramp to that end's rail. The band
    must move, the word stay, STATUS bit 7 be high, the re-centring be twice the step,
    and STEP keep the preset, since no step is learnt from a fallback.
    """
    for end, rail in ((16, 0), (0, 255)):
        what = f"word at {end}"
        probe = typical(14, 128, end)
        step = round(probe.unit_step(14, 15 if end == 16 else 0, TARGET))
        clamp = (255 - 2 * step - 24) // 2
        code = clamp + 12 if end == 16 else 255 - clamp - 12
        oscillator = typical(14, code, end)
        step = round(oscillator.unit_step(14, 15 if end == 16 else 0, TARGET))
        analog = Analog(oscillator)
        loop, enable = await preset_start(dut, analog, 14, code, step=step, hop_enable=1, margin=255, units=end)
        await loop.run(enable + 2 + 16 + 4 * RUNG + 2 * LOCK_WINDOW)
        verdict.equal((loop.samples[-1].units, loop.samples[-1].word_end), (end, 1), f"{what}: units and end bit")
        moved, error = await hop_on(loop, analog, oscillator, rail, 8000)
        if error is None:
            verdict.fail(f"{what}: no hop, at code {moved[-1].code}")
            continue
        new = 15 if end == 16 else 13
        verdict.equal((moved[-4].band, moved[-4].units), (new, end), f"{what}: band and set units after the hop")
        verdict.equal(moved[-3].word_end, 1, f"{what}: end bit after the hop")
        jump = integral_at(moved[-3:-1], PROPORTIONAL * RUNG_MULTIPLIERS[2]) - integral_at(moved[-8:-4], PROPORTIONAL)
        verdict.figures[f"jump_{end}"] = round(jump, 2)
        verdict.figures[f"error_{end}"] = round(error, 2)
        verdict.check(abs(abs(jump) - 2 * step) <= STEP_TOLERANCE,
                      f"{what}: re-centring of {jump:.1f} codes against twice the step of {step}")
        await loop.run(8 * RUNG + 2 * LOCK_WINDOW)
        kept = await read_register(loop, STEP)
        verdict.equal(kept, step, f"{what}: STEP after the fallback")


@case
async def preset_restores_the_word(dut, verdict):
    """Finding 57: a preset start after a reset restores the word from TRACK_PRESET.

    Cold start, BAND, CODE, STEP and TRACK read back, reset, a preset start from those
    values, then a ramp to a hop.
    """
    oscillator = typical(14, 100)
    analog = Analog(oscillator)
    loop, enable = await locked_cold_start(dut, analog, hop_enable=1)
    saved = {name: await read_register(loop, address)
             for name, address in (("band", BAND), ("code", CODE), ("step", STEP), ("units", TRACK_READ))}
    verdict.figures.update(saved)
    await loop.reset()
    loop.write(BAND_PRESET, saved["band"])
    loop.write(CODE_PRESET, saved["code"])
    loop.write(STEP_PRESET, saved["step"])
    loop.write(TRACK_PRESET, saved["units"])
    loop.write(WAKE_CYCLES, 16)
    loop.write(HOP_MARGIN, 255)
    restart = loop.write(CTRL, ctrl_register(preset=1, first_rung=4, hop_enable=1))
    relock = await loop.run(restart - len(loop.samples) + 2 + 16 + 4 * LOCK_WINDOW,
                            until=lambda s: s.cycle > restart + 1 and s.locked)
    if not relock[-1].locked:
        raise Miss(f"locked did not rise within {16 + 4 * LOCK_WINDOW} cycles of the preset start")
    verdict.figures["relock_cycles"] = relock[-1].cycle - restart
    verdict.equal((relock[-1].band, relock[-1].units), (saved["band"], saved["units"]), "band and units after the relock")
    moved, error = await hop_on(loop, analog, oscillator, 255, 12000)
    if error is None:
        raise Miss(f"no hop in the ramp, at code {moved[-1].code}")
    verdict.equal(moved[-4].units, saved["units"] - 1, "set units after the hop")
    verdict.figures["re_centring_error"] = round(error, 2)
    verdict.check(abs(error) <= RE_CENTRING, f"re-centring error of {error:.1f} codes")
    verdict.check(not any(s.cal_fail for s in loop.samples[restart:]), "cal_fail rose")


@case
async def unequal_unit_steps(dut, verdict):
    """Finding 55: each crossed unit keeps its own step.

    Unit 6 is 14 % small. A rising ramp releases units 7 and 6, the second by a step
    predicted from unit 7's, and a falling one sets 6 and 7 again, each by its own learnt
    step, where reusing the neighbour's would miss by about 5 codes.
    """
    oscillator = typical(14, 150, unit_shares=[TYPICAL_UNIT * share for share in MISMATCH])
    step = round(oscillator.unit_step(14, 7, TARGET))
    analog = Analog(oscillator)
    loop, enable = await preset_start(dut, analog, 14, 150, step=step, hop_enable=1, margin=255)
    await loop.run(enable + 2 + 4 * RUNG + 2 * LOCK_WINDOW)
    verdict.figures["unit_steps"] = [round(oscillator.unit_step(14, unit, TARGET), 1) for unit in (5, 6, 7)]
    for name, towards, units in (("release_7", 255, 7), ("release_6", 255, 6), ("set_6", 0, 7), ("set_7", 0, 8)):
        moved, error = await hop_on(loop, analog, oscillator, towards, 16000)
        if error is None:
            raise Miss(f"no hop to {units} units, at {moved[-1].units} units and code {moved[-1].code}")
        verdict.equal(moved[-4].units, units, f"set units after {name}")
        verdict.figures[f"{name}_error"] = round(error, 2)
        if name.startswith("set"):
            verdict.check(abs(error) <= STEP_TOLERANCE, f"re-centring error of {error:.1f} codes at {name}")
        settled = await loop.run(8 * RUNG, until=lambda s: s.state == TRACK and s.locked)
        verdict.check(settled[-1].locked, f"locked low {8 * RUNG} cycles after {name}")
    verdict.check(not any(s.cal_fail for s in loop.samples), "cal_fail rose")
