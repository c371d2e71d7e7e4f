import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import measure, raw

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "cosim" / "pll_ctrl_cosim.so"

REF_PERIOD = 10e-9
REF_EDGE = 50e-12
REF_START = 5e-9
RATIO = 10
RATIO_FIELD = {8: 0, 9: 1, 10: 2}
RATIO_BITS = {8: (0, 0, 0), 9: (1, 0, 0), 10: (0, 1, 0)}       # p0 p1 p2
MAX_STEP = 19.7e-12           # off the 10 ns grid, so no step lands a rounding error short of a breakpoint

START_ERROR = 200e-12         # divided edge early at the first loop decision
WAIT_CYCLES = 64
ENABLE_EDGE = 7               # the CTRL write lands on this reference edge
FIRST_DECISION = ENABLE_EDGE + 1 + WAIT_CYCLES
SHIFT_EDGE = FIRST_DECISION - 2
SETTLED_EDGES = 15            # free-running edges fitted before the phase is set
RING_RAMP_EDGES = 12          # half the cycles the bias and ring take to settle after enable
HOLD_CYCLES = 64
LOCK_BOUND = 100e-12
RUN_CYCLES = ENABLE_EDGE + 1 + WAIT_CYCLES + 4 * 64 + 128 + HOLD_CYCLES + 20

TRANSISTOR_CORNERS = {"tt"}

SEGMENT = 20e-9
RING_START = 300e-9           # the bias and ring take about 200 ns to settle from the operating point

LOOP_VECTORS = ["v(ref_clk)", "v(div)", "v(lead)", "v(locked)", "v(bias_en)", "i(vdda)"] + [f"v(code{bit})" for bit in range(8)]

# REGISTERS
CTRL, BAND_PRESET, CODE_PRESET, GAIN_P, GAIN_I = 0, 1, 2, 3, 4


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "corner")}
    except KeyError as error:
        sys.exit(f"loop: {error.args[0]} is not set; run this through signoff")


def deck_head(title, setting):
    return "\n".join([
        title,
        f'.include "{setting["header"]}"',
        f'.include "{setting["netlist"]}"',
        f'.include "{ROOT / "cells" / "divider.spice"}"',
        f'.include "{ROOT / "cells" / "pll_core.spice"}"',
        # Bypass and a looser reltol cut the run by a third; the loop's phase
        # steps are picoseconds, far above the error they add
        ".option method=trap bypass=1 reltol=2e-3",
        "vdda vdda 0 dc {vdd}",
    ])


def run_ngspice(folder, name, text):
    (folder / f"{name}.spice").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or any(word in output for word in ("Error", "aborted", "singular matrix", "source stepping failed")):
        sys.exit(f"loop: ngspice failed in {name}; see {folder / (name + '.log')}")
    return raw.read(folder / f"{name}.raw")


def pwl_bits(name_of, values_by_segment, vdd, start, segment):
    """PWL sources stepping a bus through one value each segment, edges of 50 ps."""
    lines = []
    width = len(name_of)
    for bit in range(width):
        points = []
        for index, value in enumerate(values_by_segment):
            level = vdd * ((value >> bit) & 1)
            at = start + index * segment
            points += [f"{at:.6e} {points[-1].split()[1] if points else level}", f"{at + REF_EDGE:.6e} {level}"]
        lines.append(f"v{name_of[bit]} {name_of[bit]} 0 pwl({' '.join(points)})")
    return lines


# PRESETS
def frequencies(setting, folder, name, points):
    """Oscillator frequency at each (band, code), with the transistor core and its kit buffers."""
    vdd = float(setting["vdd"])
    codes = [f"code{bit}" for bit in range(8)]
    bands = [f"band{bit}" for bit in range(6)]
    # The first segment still reads about 0.5 % low, so it is run twice
    points = [points[0]] + list(points)
    stop = RING_START + len(points) * SEGMENT
    lines = [deck_head(f"preset search {name}", setting), "cload clk_out 0 1p"]
    lines += pwl_bits(codes, [code for _, code in points], vdd, RING_START, SEGMENT)
    lines += pwl_bits(bands, [band for band, _ in points], vdd, RING_START, SEGMENT)
    lines += [f"vratio{bit} ratio{bit} 0 dc {vdd * value}" for bit, value in enumerate(RATIO_BITS[RATIO])]
    # The bias settles in the operating point and a held node starts the ring.
    # vring is held near its running value too: left free, the stalled ring lets
    # it rise to the supply, the DAC sources fall into triode and pbias takes
    # tens of ns to recover, which read 7 % fast.
    lines += [f"ven bias_en 0 dc {vdd}", "vref ref_in 0 dc 0", ".ic v(xcore.xring.n1)=0 v(xcore.vring)=1.1",
              "xcore ref_in ref_clk div lead " + " ".join(codes + bands) + " ratio0 ratio1 ratio2 bias_en clk_out vdda 0 pll_core",
              ".save v(clk_out) v(div)",
              ".control", "set filetype=binary", f"tran {MAX_STEP} {stop:.4e} 0 {MAX_STEP}",
              f"write {name}.raw v(clk_out) v(div)", "quit", ".endc", ".end", ""]
    wave = run_ngspice(folder, name, "\n".join(lines))
    found = []
    for index in range(1, len(points)):
        begin = RING_START + index * SEGMENT
        found.append(measure.frequency(wave["time"], wave["v(clk_out)"], vdd / 2, begin + SEGMENT / 2, begin + SEGMENT))
    return np.array(found)


def choose_preset(setting, folder, target):
    """Band and code for the target frequency: a fit of 1/f against band, then the code within the band."""
    probe = [0, 21, 42, 63]
    first = frequencies(setting, folder, "preset_bands", [(band, 128) for band in probe])
    slope, offset = np.polyfit(probe, 1 / first, 1)
    guess = int(np.clip(round((1 / target - offset) / slope), 1, 62))
    slower = 1 if slope > 0 else -1         # the band direction that lowers the frequency
    for attempt in range(3):
        candidates = [guess - 1, guess, guess + 1]
        grid = [(band, code) for band in candidates for code in (0, 128, 255)]
        second = frequencies(setting, folder, f"preset_codes{attempt}", grid).reshape(3, 3)
        if np.any(np.diff(second, axis=1) <= 0):
            sys.exit(f"loop: frequency does not rise with code in bands {candidates}: {(second / 1e6).round(1).tolist()} MHz")
        best = None
        for band, row in zip(candidates, second):
            if row[0] < target < row[2]:
                code = np.interp(target, row, [0, 128, 255])
                if best is None or abs(code - 128) < abs(best[1] - 128):
                    best = (band, code)
        if best is not None:
            break
        guess = int(np.clip(guess + (3 * slower if second.min() > target else -3 * slower), 1, 62))
    if best is None:
        sys.exit(f"loop: no band near {guess} reaches {target / 1e6:.1f} MHz: {(second / 1e6).round(1).tolist()} MHz")
    return best[0], int(round(best[1])), candidates, second


# LOOP DECK
def register_stimulus(path, band, code):
    """d_source file: reset, then register writes that set the presets and start the loop."""
    writes = [(BAND_PRESET, band), (CODE_PRESET, code), (CTRL, 1 | (RATIO_FIELD[RATIO] << 1) | (1 << 3))]
    rows = [(0.0, 0, 0, 0, 0)]
    rows.append((REF_START + 1.5 * REF_PERIOD, 1, 0, 0, 0))
    first = ENABLE_EDGE - len(writes) + 1
    for index, (address, value) in enumerate(writes):
        at = REF_START + (first + index - 0.5) * REF_PERIOD
        rows.append((at, 1, 1, address, value))
    rows.append((REF_START + (ENABLE_EDGE + 0.5) * REF_PERIOD, 1, 0, 0, 0))
    lines = []
    for at, reset, write, address, value in rows:
        bits = [reset, write] + [(address >> bit) & 1 for bit in range(4)] + [(value >> bit) & 1 for bit in range(8)]
        lines.append(f"{at:.6e} " + " ".join(f"{bit}s" for bit in bits))
    path.write_text("\n".join(lines) + "\n")


def reference_source(edges, vdd):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - REF_EDGE / 2:.6e} 0", f"{edge + REF_EDGE / 2:.6e} {vdd}",
                   f"{edge + REF_PERIOD / 2 - REF_EDGE / 2:.6e} {vdd}", f"{edge + REF_PERIOD / 2 + REF_EDGE / 2:.6e} 0"]
    return "vrefsrc ref_src 0 pwl(" + " ".join(points) + ")"


def transistor_core(vdd, tuning):
    codes = " ".join(f"code{bit}" for bit in range(8))
    bands = " ".join(f"band{bit}" for bit in range(6))
    return ["xcore ref_in ref_clk div lead " + codes + " " + bands + " ratio0 ratio1 ratio2 bias_en clk_out vdda 0 pll_core",
            "cload clk_out 0 1p"]


def behavioural_core(vdd, tuning):
    """Reference buffer and detector on transistors, oscillator and divider fitted to the transistor oscillator."""
    control = " + ".join(f"{2 ** bit}*v(code{bit})" for bit in range(8))
    codes, frequencies = tuning
    return [
        "xrefbuf ref_in 0 0 vdda vdda ref_clk sky130_fd_sc_hd__clkbuf_4",
        "xpd ref_clk div lead vdda 0 bbpd",
        "cw_div div 0 10f",
        "cw_ref ref_clk 0 10f",
        f"bcontrol control 0 v=({control})/{vdd}",
        f".model oscillator d_osc(cntl_array=[{' '.join(map(str, codes))}] freq_array=[{' '.join(f'{f:.6e}' for f in frequencies)}]"
        " duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)",
        "aosc control d_dco oscillator",
        f".model divide d_fdiv(div_factor={RATIO} high_cycles={RATIO // 2} i_count=0 rise_delay=1p fall_delay=1p)",
        "adiv d_dco d_divided divide",
        "adivout [d_divided] [div] to_analog",
    ]


def loop_deck(setting, name, edges, stop, stimulus, core, tuning):
    vdd = float(setting["vdd"])
    # d_cosim takes its vectors most significant bit first
    inputs = [f"d_w{bit}" for bit in reversed(range(8))] + [f"d_a{bit}" for bit in reversed(range(4))] + ["d_we", "d_rstn", "d_lead", "d_div", "d_ref"]
    outputs = [f"d_rd{bit}" for bit in reversed(range(8))] + ["d_cal_fail", "d_locked", "d_bias_en"]
    outputs += [f"d_p{bit}" for bit in reversed(range(3))] + [f"d_c{bit}" for bit in reversed(range(8))] + [f"d_b{bit}" for bit in reversed(range(6))]
    analog = [f"code{bit}" for bit in range(8)] + [f"band{bit}" for bit in range(6)] + [f"ratio{bit}" for bit in range(3)] + ["bias_en", "locked"]
    digital = [f"d_c{bit}" for bit in range(8)] + [f"d_b{bit}" for bit in range(6)] + [f"d_p{bit}" for bit in range(3)] + ["d_bias_en", "d_locked"]
    lines = [
        deck_head(f"transistor loop {name}", setting),
        reference_source(edges, vdd),
        "rref ref_src ref_in 50",
        *core(vdd, tuning),
        f".model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p)",
        f'.model registers d_source(input_file="{stimulus}")',
        f'.model control d_cosim(simulation="{COSIM}" delay=10p)',
        "ain [ref_clk div lead] [d_ref d_div d_lead] to_digital",
        "areg [d_rstn d_we d_a0 d_a1 d_a2 d_a3 d_w0 d_w1 d_w2 d_w3 d_w4 d_w5 d_w6 d_w7] registers",
        f"actrl [{' '.join(inputs)}] [{' '.join(outputs)}] control",
        f"aout [{' '.join(digital)}] [{' '.join(analog)}] to_analog",
        # Keeping only these vectors saves gigabytes over a 6 us run
        ".save " + " ".join(LOOP_VECTORS),
        ".control", "set filetype=binary", f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}",
        f"write {name}.raw " + " ".join(LOOP_VECTORS),
        "quit", ".endc", ".end", "",
    ]
    return "\n".join(lines)


def free_run(setting, folder, stimulus, core, tuning):
    """Run the start with the loop open. Return the predicted phase error at the first decision and the drift a cycle."""
    vdd = float(setting["vdd"])
    edges = REF_START + REF_PERIOD * np.arange(SHIFT_EDGE)
    stop = edges[-1] + REF_PERIOD / 2
    wave = run_ngspice(folder, "loop_start", loop_deck(setting, "loop_start", edges, stop, stimulus, core, tuning))
    ref = measure.crossings(wave["time"], wave["v(ref_clk)"], vdd / 2)
    div = measure.crossings(wave["time"], wave["v(div)"], vdd / 2)
    fitted = ref[-SETTLED_EDGES:]
    track = measure.phase_track(fitted, div)
    periods = np.diff(div[div > fitted[0] - REF_PERIOD])
    if periods.size < SETTLED_EDGES - 1 or np.any(np.abs(periods / REF_PERIOD - 1) > 0.1):
        sys.exit(f"loop: the free-running divided period is not within 10 % of the reference: {(periods * 1e9).round(3).tolist()} ns")
    cycle = np.arange(fitted.size)
    drift, error = np.polyfit(cycle, np.unwrap(track.error, period=REF_PERIOD), 1)
    if ref.size != SHIFT_EDGE:
        sys.exit(f"loop: {ref.size} reference edges in the start run, {SHIFT_EDGE} expected")
    decision = FIRST_DECISION - (ref.size - SETTLED_EDGES)
    return error + drift * decision, drift


def main():
    setting = environment()
    folder = Path(setting["dir"])
    vdd = float(setting["vdd"])
    clock = time.monotonic()
    target = RATIO / REF_PERIOD

    # A whole transistor run takes about an hour a corner here, so corners other
    # than typical run the specification's fallback settling run instead
    behavioural = "--behavioural" in sys.argv[1:] or setting["corner"] not in TRANSISTOR_CORNERS
    print(f"loop run: {'behavioural oscillator and divider, fitted at this corner' if behavioural else 'whole transistor loop'}")
    core = behavioural_core if behavioural else transistor_core
    band, code, candidates, table = choose_preset(setting, folder, target)
    tuning = ([0, 128, 255], table[candidates.index(band)])
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")

    # The open-loop start gives the true drift. The preset code is corrected by
    # the table's slope, and the phase prediction by the change of drift over
    # the cycles after the ring's start.
    stimulus = folder / "registers.txt"
    register_stimulus(stimulus, band, code)
    predicted, drift = free_run(setting, folder, stimulus, core, tuning)
    slope = (tuning[1][-1] - tuning[1][0]) / (tuning[0][-1] - tuning[0][0])
    per_code = REF_PERIOD * slope / target
    corrected = int(np.clip(code + round(-drift / per_code), 0, 255))
    predicted += (corrected - code) * per_code * (FIRST_DECISION - ENABLE_EDGE - 1 - RING_RAMP_EDGES)
    print(f"free_drift_ps = {drift * 1e12:.3f}")
    print(f"preset_code_corrected = {corrected}")
    register_stimulus(stimulus, band, corrected)
    # Kept within -0.4 and +0.6 periods, so no reference half-period falls under 3 ns
    shift = (START_ERROR - predicted + 0.4 * REF_PERIOD) % REF_PERIOD - 0.4 * REF_PERIOD

    edges = REF_START + REF_PERIOD * np.arange(RUN_CYCLES)
    edges[SHIFT_EDGE:] += shift
    stop = edges[-1] + REF_PERIOD / 2
    wave = run_ngspice(folder, "loop", loop_deck(setting, "loop", edges, stop, stimulus, core, tuning))

    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref_clk)"], vdd / 2)
    div = measure.crossings(t, wave["v(div)"], vdd / 2)
    ref = ref[ref < t[-1] - REF_PERIOD / 2]
    track = measure.phase_track(ref, div)
    lead = measure.sample_at(t, wave["v(lead)"], ref)
    verdict = measure.lock_verdict(track, t, wave["v(locked)"], lead, vdd / 2, LOCK_BOUND, HOLD_CYCLES)
    start = FIRST_DECISION
    codes = sum((measure.sample_at(t, wave[f"v(code{bit})"], ref + REF_PERIOD / 2) > vdd / 2).astype(int) << bit for bit in range(8))
    table = np.column_stack([np.arange(ref.size), ref * 1e9, track.error * 1e12, track.counts, lead > vdd / 2, codes])
    np.savetxt(folder / "loop_track.csv", table, delimiter=",", fmt=["%d", "%.4f", "%.3f", "%d", "%d", "%d"],
               header="cycle,time_ns,phase_error_ps,divided_edges,lead,code", comments="")

    # A behavioural run is a fallback and never reports as the transistor loop
    prefix = "behavioural_" if behavioural else ""
    print(f"{prefix}start_error_ps = {track.error[start] * 1e12:.2f}")
    print(f"lock verdict: {verdict.reason}")
    print(f"{prefix}locked = {int(verdict.locked)}")
    if verdict.locked:
        print(f"{prefix}lock_time_us = {(verdict.flag_rise - ref[start]) * 1e6:.3f}")
        print(f"{prefix}held_cycles = {verdict.window_cycles}")
        print(f"{prefix}held_peak_error_ps = {verdict.peak_error * 1e12:.2f}")
        print(f"{prefix}held_mean_error_ps = {verdict.mean_error * 1e12:.2f}")
    if verdict.locked and not behavioural:
        power = measure.average_power(t, wave["i(vdda)"], vdd, verdict.flag_rise, ref[-1])
        print(f"analog_power_mw = {power * 1e3:.3f}")
    print(f"wall_time_s = {time.monotonic() - clock:.0f}")


if __name__ == "__main__":
    main()
