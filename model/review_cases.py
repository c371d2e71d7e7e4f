import math

import numpy as np

from . import linear
from . import loop_model as lm
from .oscillator import Oscillator

SETTLE_BOUND = 50e-12
LADDER_CYCLES = len(lm.LADDER) * lm.RUNG_CYCLES
COLD_STARTS = np.linspace(-5e-9, 5e-9, 21)
LADDER_RUN = 30000
ALIGNED_RUN = 2000              # the 20 us cold-start limit in reference cycles
HOP_LOCK = 600
HOP_RUN = 4000
HOP_ERROR = 4
HOP_SWEEP = np.arange(1, 21) / 2
HOP_BOUND = 100e-12
NOISE_DBC = (-95, -90)         # ring target, and the ring that gives the 6.6 ps detector error of the budget
NOISE_SEEDS = (1, 2, 3)
SIGMA_WARMUP = 2000
SIGMA_CYCLES = 20000
BANDWIDTH_LIMITS = (2e6, 5e6)


def show(name, value, digits=2):
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.{digits}f}")


def settling(traces):
    """Worst cycles to settle within SETTLE_BOUND among the runs that settle, and how many never do."""
    times = [lm.settle_cycles(trace.error, SETTLE_BOUND) for trace in traces]
    settled = [time for time in times if time is not None]
    return max(settled, default=0), len(times) - len(settled)


# PHASE ALIGNMENT
def align(loop, limit=20):
    """Step the divided edge by whole output periods until the detector flips.

    The filter is held. A modulus of N + 1 for one reference period moves the divided
    edge one output period later and N - 1 moves it earlier. At N = 8 the divider has no
    modulus 7, so a late edge is moved later round the reference period until it reads
    early and then late.
    """
    p = loop.parameters
    loop.hold()
    traces = [loop.run(1)]
    lead = seen_early = bool(traces[-1].lead[-1])
    earlier = not lead and p.ratio - 1 in lm.DIVIDER_MODULI
    modulus = p.ratio - 1 if earlier else p.ratio + 1
    steps = 0
    while not (lead if earlier else seen_early and not lead):
        if steps == limit:
            raise lm.ModelError(f"the detector did not flip within {limit} steps")
        traces.append(loop.run(2, ratio=[modulus, p.ratio]))
        lead = bool(traces[-1].lead[-1])
        seen_early |= lead
        steps += 1
    return lm.join(traces), steps


def cold_start(parameters, start, cycles, aligned):
    """Ladder from a phase error left by the frequency loop, with the frequency correct."""
    loop = lm.Loop(parameters, error=start)
    traces, steps = [], 0
    if aligned:
        trace, steps = align(loop)
        traces.append(trace)
    residual = loop.error
    loop.start_ladder(0)
    traces.append(loop.run(cycles - sum(len(trace.error) for trace in traces)))
    return lm.join(traces), steps, residual


def case_phase_after_frequency_loop():
    parameters = lm.Parameters()

    # TRACKING GEAR ALONE
    tracking = []
    for start in (-4e-9, 4e-9):
        loop = lm.Loop(parameters, error=start)
        loop.start_ladder(lm.TRACKING)
        tracking.append(loop.run(ALIGNED_RUN * 2))
    tracking_worst, tracking_unsettled = settling(tracking)
    show("case1_tracking_from_4ns_settle_cycles", tracking_worst)
    show("case1_tracking_from_4ns_unsettled", tracking_unsettled)

    # LADDER STRAIGHT AFTER THE FREQUENCY LOOP
    ladder = [cold_start(parameters, start, LADDER_RUN, aligned=False)[0] for start in COLD_STARTS]
    ladder_worst, ladder_unsettled = settling(ladder)
    cycles = [lm.settle_cycles(trace.error, SETTLE_BOUND) for trace in ladder]
    cycles = [math.inf if settled is None else settled for settled in cycles]
    in_ladder = [abs(start) for start, settled in zip(COLD_STARTS, cycles) if settled <= LADDER_CYCLES]
    late = sum(settled > ALIGNED_RUN for settled in cycles)
    excursion = max(np.abs(trace.code[:LADDER_CYCLES] - 128).max() for trace in ladder)
    show("case1_ladder_worst_settle_cycles", ladder_worst)
    show("case1_ladder_unsettled_of_21", ladder_unsettled)
    show("case1_ladder_beyond_2000_cycles_of_21", late)
    show("case1_ladder_largest_start_settled_in_ladder_ns", max(in_ladder) * 1e9 if in_ladder else 0.0)
    show("case1_ladder_peak_code_excursion", int(excursion))
    show("case1_ladder_reference_slips_worst", max(trace.reference_slips for trace in ladder))

    # OUTPUT-PERIOD ALIGNMENT BEFORE THE LADDER
    aligned = {}
    for ratio in (10, 8):
        runs = [cold_start(lm.Parameters(ratio=ratio), start, ALIGNED_RUN, aligned=True) for start in COLD_STARTS]
        aligned[ratio] = settling([run[0] for run in runs])
        show(f"case1_aligned_n{ratio}_worst_settle_cycles", aligned[ratio][0])
        show(f"case1_aligned_n{ratio}_unsettled_of_21", aligned[ratio][1])
        show(f"case1_aligned_n{ratio}_most_steps", max(run[1] for run in runs))
        show(f"case1_aligned_n{ratio}_worst_residual_ps", max(abs(run[2]) for run in runs) * 1e12, 1)

    holds = late > 0
    fixed = all(unsettled == 0 for _, unsettled in aligned.values())
    print(f"case 1: {'holds' if holds else 'does not hold'}; tracking gear alone needs {tracking_worst} cycles from 4 ns, "
          f"the ladder alone leaves {late} of 21 starts beyond {ALIGNED_RUN} cycles ({ladder_unsettled} never settle in "
          f"{LADDER_RUN}), and with alignment first {'every' if fixed else 'NOT every'} start settles, within "
          f"{aligned[10][0]} cycles at N = 10 and {aligned[8][0]} at N = 8")


# BAND HOP
def hop(parameters, shift, entry, cycles=HOP_RUN):
    """Re-centring error of shift codes applied in lock, then the given gear or rung."""
    loop = lm.Loop(parameters, code=128, centre=128.3, integral=round(128.3 * 4096))
    loop.start_ladder(lm.TRACKING)
    loop.run(HOP_LOCK)
    loop.reset_slips()
    loop.centre += shift
    if entry != lm.TRACKING:
        loop.start_ladder(entry)
    return loop.run(cycles)


def case_hop_error():
    entries = {"tracking": lm.TRACKING, "rung3": 2, "rung2": 1}
    peaks = {}
    for label, entry in entries.items():
        quiet = [hop(lm.Parameters(), shift, entry) for shift in (HOP_ERROR, -HOP_ERROR)]
        noisy = [hop(lm.Parameters(ring_sigma=lm.ring_sigma(NOISE_DBC[0]), seed=seed), shift, entry)
                 for shift in (HOP_ERROR, -HOP_ERROR) for seed in NOISE_SEEDS]
        peaks[label] = max(np.abs(trace.error).max() for trace in quiet)
        show(f"case2_{label}_peak_ps", peaks[label] * 1e12, 1)
        show(f"case2_{label}_noisy_peak_ps", max(np.abs(trace.error).max() for trace in noisy) * 1e12, 1)
        show(f"case2_{label}_output_slips", max(trace.output_slips for trace in quiet + noisy))
        show(f"case2_{label}_settle_cycles", settling(quiet)[0])

    # LARGEST ERROR WITHIN 100 PS
    largest = {}
    for label in ("rung3", "rung2"):
        inside = [error for error in HOP_SWEEP
                  if all(np.abs(hop(lm.Parameters(), shift, entries[label], 600).error).max() <= HOP_BOUND
                         for shift in (error, -error))]
        largest[label] = max(inside, default=0.0)
        show(f"case2_{label}_largest_error_within_100ps_codes", largest[label], 1)

    holds = peaks["tracking"] > HOP_BOUND
    print(f"case 2: {'holds' if holds else 'does not hold'}; the peak is {peaks['tracking'] * 1e12:.0f} ps in tracking gear, "
          f"not the claimed 130 ps, {peaks['rung3'] * 1e12:.0f} ps entered at the third rung "
          f"({'over' if peaks['rung3'] > HOP_BOUND else 'under'} 100 ps) and {peaks['rung2'] * 1e12:.0f} ps at the second; "
          f"100 ps allows {largest['rung3']:.1f} and {largest['rung2']:.1f} codes")


# BANDWIDTH AGAINST RATIO
def learnt_step_share(ratio):
    """Learnt band step in codes at this ratio over its value at N = 10.

    A bank step moves the frequency by f dC/C and C goes as 1/f, so the step in hertz
    goes as f squared, while one DAC code is a fixed share of f.
    """
    return ratio / 10


def noisy_loop(parameters):
    loop = lm.Loop(parameters, code=128, centre=128.3, integral=round(128.3 * 4096))
    loop.start_ladder(lm.TRACKING)
    loop.run(SIGMA_WARMUP)
    trace = loop.run(SIGMA_CYCLES)
    sigma = float(np.sqrt(np.mean((trace.error + parameters.offset) ** 2)))
    gain = linear.detector_gain(sigma)
    model = linear.from_parameters(parameters)
    margin, crossover = model.margin(gain)
    return sigma, lm.Linear(gain, model.bandwidth(gain), model.closed_loop_bandwidth(gain), crossover, margin)


def case_gain_scaling():
    base = lm.Parameters()
    found = []
    for dbc in NOISE_DBC:
        bandwidth = {}
        for ratio in lm.RATIOS:
            for scaled in (False, True):
                share = learnt_step_share(ratio) if scaled else 1.0
                parameters = lm.Parameters(ratio=ratio, gain_p=round(base.gain_p * share),
                                           gain_i=round(base.gain_i * share), ring_sigma=lm.ring_sigma(dbc))
                sigma, linear = noisy_loop(parameters)
                label = f"case3_{-dbc}dbc_n{ratio}_{'scaled' if scaled else 'fixed'}"
                show(f"{label}_sigma_ps", sigma * 1e12)
                show(f"{label}_bandwidth_mhz", linear.bandwidth / 1e6)
                if (ratio, scaled) in ((10, False), (8, True)):
                    show(f"{label}_closed_loop_mhz", linear.closed_loop / 1e6)
                    show(f"{label}_phase_margin_deg", linear.phase_margin, 1)
                bandwidth[ratio, scaled] = linear.bandwidth
        share = bandwidth[8, True] / bandwidth[10, False]
        show(f"case3_{-dbc}dbc_n8_scaled_share", share, 3)
        show(f"case3_{-dbc}dbc_gain_exponent", math.log(share) / math.log(learnt_step_share(8)), 2)
        found.append((dbc, bandwidth[8, True], not BANDWIDTH_LIMITS[0] <= bandwidth[8, True] <= BANDWIDTH_LIMITS[1]))

    text = " and ".join(f"{value / 1e6:.2f} MHz with {dbc} dBc/Hz ({'outside' if out else 'inside'} 2 to 5 MHz)"
                        for dbc, value, out in found)
    verdict = "holds" if all(out for *_, out in found) else "holds in part" if any(out for *_, out in found) else "does not hold"
    print(f"case 3: {verdict}; scaled gains at N = 8 give {text}, and fixed gains keep one bandwidth at every ratio")


# BAND-STEP MEASUREMENT
STEP_BANK = 3.0 / 63 * np.array([1, 2, 4, 8, 16, 32])     # 4 to 1 over the bank, 11 % fine range
STEP_TEMPERATURES = (-40.0, 27.0, 125.0)
STEP_LIMIT = 2.0                                           # codes


def case_band_step():
    oscillator = Oscillator.from_bank(1.6e9, STEP_BANK, 0.11, temperatures=STEP_TEMPERATURES, drift=-1e-3)
    worst, starts, slowest = 0.0, 0, 0
    for ratio in (8, 10):
        for temperature in STEP_TEMPERATURES:
            parameters = lm.Parameters(ratio=ratio, ring_sigma=lm.ring_sigma(NOISE_DBC[0]))
            start = lm.cold_start(oscillator, parameters, temperature)
            target = ratio * lm.REF_FREQUENCY
            table = oscillator.centre(start.band, target, temperature) - oscillator.centre(start.band - 1, target,
                                                                                          temperature)
            worst = max(worst, abs(start.step - table))
            starts += start.lock_cycle is not None
            slowest = max(slowest, start.lock_cycle or 0)
    show("case4_step_error_worst_codes", worst)
    show("case4_locked_of_6", starts)
    show("case4_slowest_lock_cycles", slowest)
    print(f"case 4: {'fixed' if worst <= STEP_LIMIT and starts == 6 else 'NOT fixed'}; the step learnt from two "
          f"128-cycle averages of the detector loop is within {worst:.2f} codes of the table in six cold starts")


def main():
    case_phase_after_frequency_loop()
    case_hop_error()
    case_gain_scaling()
    case_band_step()


if __name__ == "__main__":
    main()
