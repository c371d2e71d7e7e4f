import math
import os
import resource
import sys
import time
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import blocks, divider_moves, hops, linear, loop, loop_model, measure, noise, oscillator, ramps, raw
from . import corner as corner_run
from .session import LEDGER, SessionError

TEMPERATURES = (-40.0, 27.0, 125.0)
SIMULATORS = 3
# The moves come after every other run of the bench, when a fault's run at
# ff_cold is often the only job left on the machine, so they spread wider.
# MODEL_HOP_SIMULATORS sets fewer on a shared machine.
HOP_SIMULATORS = 6
TARGET = loop.RATIO / loop.REF_PERIOD
JITTER_BAND = (10e3, 50e6)
PHASE_NOISE_AT = 1e6
CRYSTAL_FLOOR = -150.0        # dBc/Hz of the 100 MHz reference
RETRIES = (0, 2)
COLD_START_CYCLES = 4000
MOVE_RATIO = 10
STATE_NAMES = ("IDLE", "WAKE", "LADDER", "TRACK", "SEARCH", "FREQ", "ALIGN", "MEASURE")
MOVE_PHASES = divider_moves.target_phases()
SEED = 1
SOURCES = ("ring", "dac", "bias")
GAIN_CYCLES = 1 << 18         # reference cycles of the tracking run, about 2.6 ms
GAIN_WARMUP = 4096
GAIN_BATCHES = 16
GAIN_TOLERANCE = 0.10         # rows take the measured gain beyond this share from the solved one
FAILURES = (blocks.BlockError, SessionError, measure.MeasureError, raw.RawError, oscillator.OscillatorError,
            linear.LinearError, loop_model.ModelError, divider_moves.MovesError)


def environment():
    try:
        setting = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "corner", "temp")}
    except KeyError as error:
        sys.exit(f"model: {error.args[0]} is not set; run this through signoff")
    return setting


def say(text):
    print(f"model: {text}", file=sys.stderr)


def figure(name, value, digits):
    print(f"{name} = {value:.{digits}f}")


# MEASUREMENTS
def measure_blocks(setting, folder):
    """Every ring, DAC, bias and detector run of the bench, at most SIMULATORS at once.

    The chain comes first, since every other ring run starts from its fit. The
    corner's run then measures the lock point, the kicks and the tracking units, while
    each other temperature measures its fine range and its bands; the noise runs
    follow the kicks.
    """
    corner = float(setting["temp"])
    temperatures = sorted(set(TEMPERATURES) | {corner})
    if len(temperatures) > SIMULATORS:
        raise blocks.BlockError(f"{len(temperatures)} ring runs at once need as many simulators, {SIMULATORS} are run")
    reach = blocks.Reach(temperatures)
    share, lock = Future(), Future()
    with ThreadPoolExecutor(SIMULATORS) as pool:
        decision = pool.submit(blocks.run_decision, setting, folder, corner)
        try:
            chain = pool.submit(blocks.run_chain, setting, folder, corner).result()
            fit = blocks.chain_fit(chain.points)
            band, code = blocks.lock_point(fit.low, fit.high, TARGET)
        except BaseException:
            reach.abort()
            raise
        reach.found(corner, blocks.lock_bands(fit.low, fit.high))
        home = pool.submit(corner_run.run, setting, folder, corner, fit, band, code, TARGET, reach, share, lock)
        others = {t: pool.submit(blocks.run_table, setting, folder, t, fit, band, code, TARGET, reach, share)
                  for t in temperatures if t != corner}
        point = lock.result()
        dac = pool.submit(blocks.run_dac_noise, setting, folder, corner, point.code, point.kicks)
        ring = pool.submit(blocks.run_ring_noise, setting, folder, corner, point.band, point.kicks)
        home = home.result()
        tables = {corner: home.table} | {t: job.result() for t, job in others.items()}
        currents = blocks.currents(ring.result(), dac.result())
        decision = decision.result()
    simulated = chain.simulated + home.simulated + sum(table.simulated for t, table in tables.items() if t != corner)
    return tables, decision, home.kicks, currents, simulated


def band_tables(tables, corner):
    """The oscillator of every temperature's table, and the rows of each.

    Only the corner's table has a bank fit of its own. The others print their
    measured bands against it, which holds the drift with temperature too.
    """
    rows = {t: blocks.table_rows(table) for t, table in sorted(tables.items())}
    for t, table in sorted(tables.items()):
        bands, misfit = blocks.local_misfit(table, table.fit.low, table.fit.high)
        if not bands.size:
            raise blocks.BlockError(f"no band about the lock band was measured at {t:g} C")
        against = "bank fit" if t == corner else "corner's bank fit, its fine range scaled,"
        print(f"{against} against bands {bands[0]} to {bands[-1]} at code {table.local_code} and {t:g} C, ppm: "
              + " ".join(f"{value * 1e6:+.0f}" for value in misfit))
    temperatures = tuple(rows)
    ring = oscillator.Oscillator(temperatures, np.array([rows[t][0] for t in temperatures]),
                                 np.array([rows[t][1] for t in temperatures]),
                                 unit=np.array([tables[t].units for t in temperatures]))
    return ring, rows


def unit_figures(tables):
    """Print each temperature's tracking units as shares of the period and as steps in codes at the lock point."""
    for t, table in sorted(tables.items()):
        tag = f"{t:g}".replace("-", "m")
        middle = next(hz for word, hz in table.words if word == blocks.WORD_MIDDLE)
        steps = table.units * middle ** 2 / table_gain(table)
        print(f"tracking units at {t:g} C in band {table.lock_band} at code {table.lock_code}, "
              f"{middle / 1e6:.3f} MHz with the word at its middle, ps: "
              + " ".join(f"{share * 1e12:.3f}" for share in table.units))
        figure(f"unit_share_ps_min_{tag}", table.units.min() * 1e12, 3)
        figure(f"unit_share_ps_max_{tag}", table.units.max() * 1e12, 3)
        figure(f"unit_step_codes_min_{tag}", steps.min(), 2)
        figure(f"unit_step_codes_max_{tag}", steps.max(), 2)


def table_gain(table):
    """The DAC's Hz a code at a table's lock point: measured at the corner, from the rows elsewhere."""
    if math.isfinite(table.gain):
        return table.gain
    rows = blocks.table_rows(table)
    return float((rows[1][table.lock_band] - rows[0][table.lock_band]) / oscillator.CODE_MAX)


# NOISE
def timing_spectra(kicks, currents, code_gain):
    """Free-running edge-time densities of the ring by source, and the white diffusion of each.

    A steady current into vring moves the frequency by the DAC gain over the DAC current a
    code, so a charge there shifts the edges by that over the carrier, whatever the phase.
    """
    offsets = currents.offsets
    vring = -code_gain / currents.per_code / TARGET
    spectra, diffusion = {}, {}
    ring = np.zeros(offsets.size)
    ring_white = 0.0
    # n2 and n3 take the sensitivity of n1, moved by their lag
    for name, delay in kicks.delays.items():
        density, white = noise.cyclostationary_timing(lambda phase, lag=delay: kicks.node((phase - lag) % 1.0),
                                                      kicks.phases, currents.ring[name], offsets)
        ring, ring_white = ring + density, ring_white + white
    supply = noise.Sensitivity(np.array([vring]), 0.0)
    density, white = noise.cyclostationary_timing(supply, kicks.phases, currents.ring["vring"], offsets)
    spectra["ring"], diffusion["ring"] = ring + density, ring_white + white
    for name in ("dac", "bias"):
        current = getattr(currents, name)
        spectra[name] = noise.stationary_timing(vring, current, offsets)
        diffusion[name] = vring ** 2 * noise.split_flicker(current)[0] / 2
    return offsets, spectra, diffusion, vring


def level_at(offsets, density, at=PHASE_NOISE_AT):
    return float(noise.phase_noise_dbc(linear.interpolate(offsets, density, [at]), TARGET)[0])


def bias_below_ring(offsets, spectra):
    """The ring's own phase noise at 1 MHz less the bias's, dB; positive when the bias is below.

    The bias spectrum is a difference of two noise runs, so it can be zero far from 1 MHz,
    where the bias is lost in the DAC's own noise, but the two offsets about 1 MHz must hold it.
    """
    offsets = np.asarray(offsets, dtype=float)
    around = np.searchsorted(offsets, PHASE_NOISE_AT)
    if not 0 < around < offsets.size:
        raise linear.LinearError(f"the offsets do not reach across {PHASE_NOISE_AT:g} Hz")
    levels = {}
    for name in ("ring", "bias"):
        density = np.asarray(spectra[name], dtype=float)
        if density.shape != offsets.shape or not (np.all(np.isfinite(density)) and np.all(density >= 0)):
            raise linear.LinearError(f"the {name} spectrum is not finite and non-negative at every offset")
        if not np.all(density[around - 1:around + 1] > 0):
            raise linear.LinearError(f"the {name} spectrum is not positive about {PHASE_NOISE_AT:g} Hz")
        levels[name] = level_at(offsets, density)
    return levels["ring"] - levels["bias"]


def crystal_jitter():
    """rms edge jitter of the reference from its phase noise floor, spread up to half its rate."""
    variance = 2 * 10 ** (CRYSTAL_FLOOR / 10) * (0.5 / loop.REF_PERIOD)
    return math.sqrt(variance) / (2 * math.pi / loop.REF_PERIOD)


# DETECTOR GAIN
@dataclass
class Tracking:
    gain: float         # 1/s
    spread: float       # standard error as a share of the gain
    rms: float          # s, at the detector
    slips: int          # output periods


def tracking_run(model, parameters, centre, latency, cycles=GAIN_CYCLES, seed=SEED):
    """The time-domain loop held in tracking gear with the linear loop's noise, and the detector gain that it shows."""
    steps = model.disturbance(cycles, seed)
    code = int(min(max(round(centre), 0), loop_model.CODE_MAX))
    integral = min(max(round(centre * (1 << loop_model.FRACTION_BITS)), 0), loop_model.WORD_MAX)
    loop = loop_model.Loop(parameters, code=code, centre=centre, integral=integral, latency=latency)
    loop.start_ladder(loop_model.TRACKING)
    loop.run(GAIN_WARMUP, disturbance=steps[:GAIN_WARMUP])
    loop.reset_slips()
    trace = loop.run(cycles - GAIN_WARMUP, disturbance=steps[GAIN_WARMUP:])
    error = trace.error + parameters.offset
    decision = np.where(trace.lead, 1.0, -1.0)
    return Tracking(linear.measured_gain(error, decision), linear.gain_spread(error, decision, GAIN_BATCHES),
                    float(np.sqrt(np.mean(error ** 2))), trace.output_slips)


def chosen_gain(solved, measured):
    """The gain that margin and bandwidth are given at, and its name."""
    if not (solved > 0 and measured > 0):
        raise linear.LinearError(f"detector gains {solved!r} and {measured!r} are not both positive")
    if abs(measured / solved - 1) > GAIN_TOLERANCE:
        return measured, "measured"
    return solved, "solved"


def loop_figures(model, tracking, prefix=""):
    """Print the detector gains, margin, bandwidth and jitter of a linear loop, and return its solved gain."""
    sigma, solved = model.solve()
    figure(f"{prefix}detector_rms_ps", sigma * 1e12, 2)
    figure(f"{prefix}detector_gain_solved_per_ps", solved * 1e-12, 4)
    figure(f"{prefix}detector_gain_ratio", tracking.gain / solved, 3)
    if tracking.slips:
        raise linear.LinearError(f"the tracking run slipped {tracking.slips} output periods")
    gain, which = chosen_gain(solved, tracking.gain)
    other = {"solved": "measured_gain_", "measured": "solved_gain_"}[which]
    found = []
    for name, at in (("", gain), (other, solved + tracking.gain - gain)):
        margin, crossover = model.margin(at)
        found += [(f"{prefix}{name}phase_margin_deg", margin, 1), (f"{prefix}{name}crossover_mhz", crossover / 1e6, 2),
                  (f"{prefix}{name}bandwidth_mhz", model.bandwidth(at) / 1e6, 2),
                  (f"{prefix}{name}closed_loop_bandwidth_mhz", model.closed_loop_bandwidth(at) / 1e6, 2)]
    jitter = model.jitter(solved, *JITTER_BAND)
    found += [(f"{prefix}jitter_{name}_ps", value * 1e12, 2) for name, value in jitter.items()]
    found.append((f"{prefix}jitter_ps", math.sqrt(sum(value ** 2 for value in jitter.values())) * 1e12, 2))
    print(f"margin and bandwidth{' without the bias noise' if prefix else ''} at the {which} detector gain, "
          f"jitter at the solved one")
    for name, value, digits in found:
        figure(name, value, digits)
    return solved


def tracking_figures(tracking, prefix=""):
    figure(f"{prefix}detector_gain_measured_per_ps", tracking.gain * 1e-12, 4)
    figure(f"{prefix}detector_gain_spread_pct", 100 * tracking.spread, 2)
    figure(f"{prefix}detector_rms_measured_ps", tracking.rms * 1e12, 2)
    print(f"{prefix}tracking_slips = {tracking.slips}")


# DIVIDER MOVES
def measure_moves(setting, folder):
    """The divider's net moves at MOVE_RATIO at the corner, on the transistor divider."""
    table = divider_moves.measure_moves(setting, folder / "divider_moves", MOVE_RATIO, MOVE_PHASES)
    if table.ratio != MOVE_RATIO:
        raise loop_model.ModelError(f"divider moves measured at ratio {table.ratio!r}, not {MOVE_RATIO}")
    moves = loop_model.DividerMoves(table.ratio, table.phases, table.later, table.earlier)
    if moves.phases.size != MOVE_PHASES.size:
        raise loop_model.ModelError(f"{moves.phases.size} divider move phases measured of {MOVE_PHASES.size}")
    return moves


def move_figures(moves):
    for later in (True, False):
        for phase, net in zip(moves.phases, moves.later if later else moves.earlier):
            print(f"divider move at ratio {moves.ratio}, {'later' if later else 'earlier'}, {phase * 1e9:.2f} ns "
                  f"after a divided edge: net {net:+d}, {loop_model.move_kind(later, net)}")
    print(f"divider_wrong_moves_ratio_{moves.ratio} = {moves.wrong()}")


def describe_alignments(moves):
    """One line for each alignment of a run's moves, with the phase and net move of each."""
    runs = []
    for move in moves:
        if move.step == 1 or not runs:
            runs.append([])
        runs[-1].append(move)
    lines = []
    for index, run in enumerate(runs, 1):
        kinds = [move.kind for move in run]
        counts = ", ".join(f"{kinds.count(kind)} {kind}" for kind in ("right", "lost", "reversed", "doubled"))
        lines.append(f"alignment {index} from cycle {run[0].cycle}: {len(run)} "
                     f"{'later' if run[0].later else 'earlier'} moves, {counts}, phase (ns) and net move: "
                     + " ".join(f"{move.phase * 1e9:.2f} {move.net:+d}" for move in run))
    return lines


# TIME-DOMAIN MODEL
def state_runs(trace, enable):
    """(state name, cycles) of each run of the sequencer state in STATUS, from the edge after the CTRL write at enable."""
    trace = np.asarray(trace)
    if trace.ndim != 2 or trace.shape[1] != len(loop_model.TRACE_COLUMNS):
        raise loop_model.ModelError(f"a trace of shape {trace.shape} is not one row of "
                                    f"{len(loop_model.TRACE_COLUMNS)} columns a cycle")
    column = {name: loop_model.TRACE_COLUMNS.index(name) for name in ("addr", "rdata")}
    rows = trace[enable + 1:]
    if rows.shape[0] == 0:
        raise loop_model.ModelError(f"no traced cycle after the CTRL write at cycle {enable}")
    if np.any(rows[:, column["addr"]] != loop_model.STATUS):
        raise loop_model.ModelError("the register port did not read STATUS in every cycle after the CTRL write")
    found = []
    for state in rows[:, column["rdata"]] >> 2 & 7:
        if found and found[-1][0] == STATE_NAMES[state]:
            found[-1][1] += 1
        else:
            found.append([STATE_NAMES[state], 1])
    return [tuple(run) for run in found]


def model_runs(ring, parameters, temperature, moves=None):
    """Cold start with 0 and 2 forced retries through the time-domain model, with the divider's moves."""
    found = {}
    cold_start = getattr(loop_model, "cold_start", None)
    if cold_start is None:
        say("lock_time_us not given: model.loop_model has no cold_start yet")
        return found
    cycles = []
    for retries in RETRIES:
        result = cold_start(ring, parameters, temperature, retries, SEED, COLD_START_CYCLES, moves=moves)
        if result.lock_cycle is None:
            say(f"lock_time_us not given: the model did not lock within {COLD_START_CYCLES} cycles with "
                f"{retries} forced retries (cal_fail {int(result.cal_fail)})")
            return found
        print(f"cold start with {retries} forced retries: locked after {result.lock_cycle} cycles")
        runs = state_runs(result.trace, result.trace.shape[0] - 1 - result.lock_cycle)
        print("  states: " + ", ".join(f"{name} {cycles}" for name, cycles in runs))
        for line in describe_alignments(result.loop.align_moves()):
            print(f"  {line}")
        cycles.append(result.lock_cycle)
    found["lock_time_us"] = max(cycles) * loop.REF_PERIOD * 1e6
    return found


def hop_simulators():
    value = os.environ.get("MODEL_HOP_SIMULATORS", str(HOP_SIMULATORS))
    if not value.isdigit() or not 1 <= int(value) <= HOP_SIMULATORS:
        raise blocks.BlockError(f"MODEL_HOP_SIMULATORS = {value!r} is not a count from 1 to {HOP_SIMULATORS}")
    return int(value)


def hop_measurer(setting, folder, benches, simulators=HOP_SIMULATORS):
    """measure(jobs) for ramps.run_rounds: each temperature's moves, simulators at once.

    The first group of a temperature continues the kept transient of that temperature
    in benches, and any other group runs in a ring transient of its own.
    """
    rounds = iter(range(1, 1000))

    def measure(jobs):
        round_ = next(rounds)
        by_temperature, keys = {}, {}
        for key, job in jobs.items():
            by_temperature.setdefault(key[0], []).append(job)
            keys[key[0], job] = key
        runs, kept = [], set()
        with ThreadPoolExecutor(simulators) as pool:
            for index, (temperature, group) in enumerate(hops.share(by_temperature, simulators)):
                if temperature in benches and temperature not in kept:
                    kept.add(temperature)
                    runs.append(pool.submit(hops.continue_met, benches[temperature], temperature, group))
                else:
                    runs.append(pool.submit(hops.run_met, setting, folder, temperature, group,
                                            f"hops_{round_}_{index}_{temperature:g}".replace("-", "m")))
            found = [met for run in runs for met in run.result()]
        return {keys[met.temperature, met.job]: met for met in found}

    return measure


def ramp_figures(ring, parameters, measured_bands, measure, code_delays):
    """Every ramp with its moves measured as met, each printed, and the rows' figures from the calibrated ones."""
    starts = ramps.starts(ring, measured_bands, parameters.hop_margin)
    results, rings, measured = ramps.run_rounds(ring, parameters, starts, measure, SEED, say=print)
    for key, met in sorted(measured.met.items()):
        print(ramps.describe_met(key, met, ring))
    for start in starts:
        result = results[start]
        if result.lock_cycle is None or not math.isfinite(result.peak_ps):
            print(f"ramp {start.label()}: never locked (cal_fail {int(result.cal_fail)})")
            continue
        learnt = (f"step {result.step:.2f} codes learnt at boundary {result.boundary}"
                  if result.boundary >= 0 else f"step {result.step:.2f} codes")
        print(f"ramp {start.label()}: lock band {result.band}, code {result.code}, {learnt}, {result.slips} slips, "
              f"peak {result.peak_ps:.1f} ps, {result.hops} drift moves")
        for event, band in ramps.moves(result):
            if not (event.in_ramp and ramps.drift(event)):
                continue
            if event.measured:
                figures = ramps.hop_figures(event, band, rings[start], start.ratio / loop.REF_PERIOD, code_delays)
                print("  " + ramps.describe(figures))
            else:
                print(f"  {ramps.describe_move(event, band)} at {event.temperature:.1f} C not measured after "
                      f"{ramps.ROUNDS} rounds")
        if start.point == ramps.CALIBRATED:
            figure(f"ramp_{start.direction}_peak_ps_ratio_{start.ratio}", result.peak_ps, 1)
    found = ramps.worst(results)
    for direction, *_ in ramps.DIRECTIONS:
        if f"ramp_{direction}_peak_ps" not in found:
            say(f"ramp_{direction} figures not given: a ramp from the calibrated lock point did not lock "
                f"or made a move that was not measured")
    return found


def main():
    setting = environment()
    folder = Path(setting["dir"])
    clock = time.monotonic()
    corner = float(setting["temp"])
    print("model bench: blocks measured on the schematic at this corner, loop from the linear and time-domain models")
    # The divider's moves take nothing from the ring's runs, so they run on a
    # simulator of their own from the start, beside the block runs.
    mover = ThreadPoolExecutor(1)
    moving = mover.submit(measure_moves, setting, folder)
    try:
        tables, decision, kicks, currents, simulated = measure_blocks(setting, folder)
        ring, rows = band_tables(tables, corner)
    except FAILURES as error:
        blocks.close_kept()
        sys.exit(f"model: {error}")
    home = tables[corner]
    benches = {t: table.bench for t, table in tables.items()}

    # BLOCKS
    low, high, weights, _ = rows[corner]
    tag = f"{corner:g}".replace("-", "m")
    print(f"bank weights at {corner:g} C: " + " ".join(f"{w:.4f}" for w in weights))
    figure(f"f_low_mhz_{tag}", low.min() / 1e6, 1)
    figure(f"f_high_mhz_{tag}", high.max() / 1e6, 1)
    for t, table in sorted(tables.items()):
        if t != corner:
            figure(f"fine_range_ratio_{t:g}".replace("-", "m"), table.share_ratio / home.share_ratio, 4)
    figure("bank_fit_check_ppm", home.check * 1e6, 0)
    steps = [ring.band_step(band, corner) for band in range(oscillator.BANDS - 1)]
    figure("band_step_min_codes", min(steps), 1)
    figure("band_step_max_codes", max(steps), 1)
    print(f"lock_band = {home.lock_band}")
    print(f"lock_code = {home.lock_code}")
    figure("lock_frequency_mhz", home.lock_frequency / 1e6, 3)
    figure("code_gain_mhz", home.gain / 1e6, 4)
    figure("code_delay_rise_ns", home.code_delays[0] * 1e9, 3)
    figure("code_delay_fall_ns", home.code_delays[1] * 1e9, 3)
    figure("code_delay_ns", home.code_delay * 1e9, 3)
    for delay, rising in decision[0]:
        print(f"decision after a {'lead' if rising else 'lag'}: {delay * 1e9:.3f} ns")
    figure("decision_ns", decision[1] * 1e9, 3)
    print(f"latency_cycles = {decision[2]}")
    unit_figures(tables)

    # NOISE
    print("phase noise and jitter below are estimates from impulse sensitivity and .noise at bias points of the cycle")
    offsets, spectra, diffusion, vring = timing_spectra(kicks, currents, home.gain)
    figure("isf_fit_residue_pct", 100 * kicks.node.residue / abs(kicks.node.rms), 1)
    figure("kick_fit_residue_fs", kicks.fit_residue * 1e15, 2)
    figure("dac_current_ua_per_code", currents.per_code * 1e6, 4)
    figure("vring_sensitivity_ps_per_fc", vring * 1e12 * 1e-15, 4)
    for name in SOURCES:
        figure(f"phase_noise_{name}_1mhz_dbc", level_at(offsets, spectra[name]), 1)
    figure("bias_below_ring_db", bias_below_ring(offsets, spectra), 1)
    total = sum(spectra.values())
    figure("phase_noise_1mhz_dbc", level_at(offsets, total), 1)
    sigma_walk = noise.walk_sigma(sum(diffusion.values()), loop.REF_PERIOD)
    figure("ring_sigma_fs", sigma_walk * 1e15, 1)

    # LINEAR LOOP AND TRACKING RUN
    settling = min(max(home.code_delay + loop.LOGIC_TO_DAC, 0.0), loop.REF_PERIOD / 2)
    parameters = loop_model.Parameters(ratio=loop.RATIO, kdco=float(home.gain), settling=settling,
                                       ring_sigma=min(sigma_walk, loop.REF_PERIOD / 10), seed=SEED)
    centre = home.lock_code + (TARGET - home.lock_frequency) / home.gain
    print(f"tracking run: {GAIN_CYCLES - GAIN_WARMUP} cycles in tracking gear after {GAIN_WARMUP}, seed {SEED}, "
          f"with the linear loop's noise (ring, DAC, bias, reference), centre at code {centre:.2f}")
    model = linear.from_parameters(parameters, delay=decision[2],
                                   sources={name: (offsets, spectra[name]) for name in SOURCES},
                                   reference=crystal_jitter(), shaper=linear.SHAPER_RMS)
    closed = f = None
    used = time.process_time()
    try:
        tracking = tracking_run(model, parameters, centre, decision[2])
        print(f"tracking run: {time.process_time() - used:.0f} s CPU")
        tracking_figures(tracking)
        gain = loop_figures(model, tracking)
    except (linear.LinearError, loop_model.ModelError) as error:
        say(f"phase_margin_deg, bandwidth_mhz and jitter_ps not given: {error}")
        for name in SOURCES:
            alone = linear.from_parameters(parameters, delay=decision[2], sources={name: (offsets, spectra[name])})
            rms = math.sqrt(alone.error_variance(linear.detector_gain(10e-12)))
            say(f"{name} noise alone gives {rms * 1e12:.1f} ps rms at the detector with its gain set for 10 ps")
        # The loop without the bias line's noise, as a diagnosis under names that no row reads
        quiet = linear.from_parameters(parameters, delay=decision[2], reference=crystal_jitter(), shaper=linear.SHAPER_RMS,
                                       sources={name: (offsets, spectra[name]) for name in SOURCES if name != "bias"})
        try:
            tracking = tracking_run(quiet, parameters, centre, decision[2])
            tracking_figures(tracking, "without_bias_")
            loop_figures(quiet, tracking, "without_bias_")
        except (linear.LinearError, loop_model.ModelError) as error:
            say(f"without the bias noise too: {error}")
    else:
        f = np.geomspace(*JITTER_BAND, 200)
        closed = model.output_spectra(gain, f)

    write_results(folder, offsets, spectra, f, closed)

    # TIME-DOMAIN MODEL
    try:
        moves = moving.result()
    except FAILURES as error:
        blocks.close_kept()
        sys.exit(f"model: divider moves: {error}")
    finally:
        mover.shutdown()
    move_figures(moves)
    used = time.process_time()
    try:
        runs = model_runs(ring, parameters, corner, moves)
        print(f"cold start: {time.process_time() - used:.0f} s CPU")
        used = time.process_time()
        runs |= ramp_figures(ring, parameters, {t: sorted(table.local) for t, table in tables.items()},
                             hop_measurer(setting, folder, benches, hop_simulators()), home.code_delays)
    except FAILURES + (ramps.RampError, hops.HopError) as error:
        sys.exit(f"model: {error}")
    finally:
        blocks.close_kept()
    print(f"ramps: {time.process_time() - used:.0f} s CPU in this process")
    for name, value in runs.items():
        if name == "lock_time_us":
            figure(name, value, 3)
        elif name.endswith("peak_ps"):
            figure(name, value, 1)
        else:
            print(f"{name} = {int(value)}")
    figure("ring_transient_us", simulated * 1e6, 3)
    print("simulator runs:")
    for line in LEDGER.lines():
        print(f"  {line}")
    figure("simulator_cpu_s", LEDGER.total(), 0)
    figure("model_cpu_s", time.process_time(), 0)
    figure("wall_time_s", time.monotonic() - clock, 0)
    used = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    figure("cpu_time_s", sum(usage.ru_utime + usage.ru_stime for usage in used), 0)


def write_results(folder, offsets, spectra, f=None, closed=None):
    """Phase noise by source, free running and, when the loop was solved, at the output."""
    table = {"offset_hz": offsets}
    for name, density in spectra.items():
        table[f"{name}_dbc"] = noise.phase_noise_dbc(density, TARGET)
    table["total_dbc"] = noise.phase_noise_dbc(sum(spectra.values()), TARGET)
    write_table(folder / "free_running.csv", table)
    if closed is not None:
        table = {"offset_hz": f}
        for name, density in closed.items():
            table[f"{name}_dbc"] = noise.phase_noise_dbc(density, TARGET)
        table["total_dbc"] = noise.phase_noise_dbc(sum(closed.values()), TARGET)
        write_table(folder / "closed_loop.csv", table)


def write_table(path, table):
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), delimiter=",", fmt="%.6e",
               header=",".join(names), comments="")


if __name__ == "__main__":
    try:
        main()
    finally:
        blocks.close_kept()
