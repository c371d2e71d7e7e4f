import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model import loop_model as lm

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
RTL_MODULES = [
    "pll_ctrl",
    "pll_ctrl_regs",
    "pll_ctrl_seq",
    "pll_ctrl_filter",
    "pll_ctrl_lock",
    "pll_ctrl_gray_count",
    "pll_ctrl_edge_sync",
    "pll_ctrl_reset_sync",
    "pll_ctrl_program",
    "pll_ctrl_track",
    "pll_ctrl_clock_gate",
]

PERIOD = 10000  # ps, as in rtl_tb.sv
SAMPLE = 1000   # ps after the rising edge, at which rtl_tb.sv traces the outputs
DIV_SPACING = 2000
WORD_MAX = (1 << 20) - 1
IDLE, WAKE, LADDER, TRACK, SEARCH, FREQ, ALIGN, MEASURE = range(8)
COLD_WAKE = lm.COLD_WAKE_CYCLES
SEARCH_STEP = 72
GEAR_SHIFTS = [(5, 5), (4, 4), (3, 3), (2, 2), (0, 0)]  # (proportional, integral) multipliers as shifts

(CTRL, BAND_PRESET, CODE_PRESET, GAIN_P, GAIN_I, HOP_MARGIN, STATUS, BAND, CODE, WAKE_CYCLES, STEP_PRESET, STEP,
 TRACK_PRESET, TRACK_READ) = range(14)
RESET_VALUES = {CTRL: 0, BAND_PRESET: 32, CODE_PRESET: 128, GAIN_P: 7 << 3 | 6, GAIN_I: 3 << 3 | 6,
                HOP_MARGIN: 16, STATUS: 0, BAND: 0, CODE: 0, WAKE_CYCLES: 64, STEP_PRESET: 0, TRACK_PRESET: 8,
                TRACK_READ: 8}

# Cycles from the CTRL write that enables the loop
BIAS_ON = 1
FIRST_FILTER = 66
RUNG = 64
FIRST_TRACK = FIRST_FILTER + 4 * RUNG
MULTIPLIERS = [32, 16, 8, 4, 1]     # proportional, by gear

# Window guard
LEADS_MIN, LEADS_MAX, CHANGES_MIN = 8, 24, 4
MISSES_MAX = 4
FIELDS = ("code", "band", "ratio", "bias_en", "locked", "cal_fail", "rdata", "track")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def gain_register(mantissa, shift):
    return shift << 3 | mantissa


def ctrl_register(enable=1, ratio=2, preset=1, hop_enable=0, first_rung=0):
    return first_rung << 5 | hop_enable << 4 | preset << 3 | ratio << 1 | enable


def first_filter(wake_cycles):
    return max(wake_cycles, 1) + 2


def state_of(entry):
    return entry["rdata"] >> 2 & 7


# REFERENCE MODEL
def gray(value):
    return value ^ (value >> 1)


class Model:
    """The time-domain model's cycle model of the logic, with the reset release and the edge count around it.

    A divided edge clocks the edge count and the divider program, which drives ratio.
    """

    def __init__(self):
        self.stages = 0
        self.reset()

    def reset(self):
        self.logic = lm.Controller()
        self.div_count = 0
        self.capture = 0

    @property
    def released(self):
        return self.stages >> 1 & 1

    def falling_edge(self, rst_n):
        if not rst_n:
            self.stages = 0
            self.reset()
        self.capture = gray(self.div_count) if self.released else 0

    def div_edge(self):
        if self.released:
            self.div_count = (self.div_count + 1) % 256
            self.logic.divided_edge()

    def rising_edge(self, rst_n, we, addr, wdata, lead):
        if self.released:
            self.logic.clock(we, addr, wdata, lead, self.capture)
        if rst_n:
            self.stages = (self.stages << 1 | 1) & 3

    def outputs(self, addr):
        return self.logic.outputs(addr)


# STIMULUS
class Stimulus:
    def __init__(self):
        self.lines = []

    def cycle(self, lead=0, we=0, addr=STATUS, wdata=0, rst_n=1, edges=1, offset=100):
        # Each divided edge lies between the falling edges about its line's rising edge, off that edge and off the sample
        for time in (offset + DIV_SPACING * j for j in range(edges)):
            assert -PERIOD // 2 < time < PERIOD // 2 and time not in (0, SAMPLE), f"divided edge at {time} ps"
        self.lines.append((rst_n, we, addr, wdata, lead, edges, offset))
        return len(self.lines) - 1

    def reset(self, cycles=4):
        """Reset, then wait for the reset synchroniser to release."""
        for _ in range(cycles):
            self.cycle(rst_n=0)
        self.run([0, 0, 0])

    def write(self, addr, data):
        return self.cycle(we=1, addr=addr, wdata=data)

    def run(self, leads, addr=STATUS, **kwargs):
        return [self.cycle(lead=lead, addr=addr, **kwargs) for lead in leads]

    def start(self, band=20, code=100, ctrl=ctrl_register(), gain_p=None, gain_i=None, wake_cycles=None, others=()):
        """Reset, program and enable; others are (address, data) written before CTRL. Returns the CTRL write."""
        self.reset()
        self.write(BAND_PRESET, band)
        self.write(CODE_PRESET, code)
        if gain_p is not None:
            self.write(GAIN_P, gain_p)
        if gain_i is not None:
            self.write(GAIN_I, gain_i)
        if wake_cycles is not None:
            self.write(WAKE_CYCLES, wake_cycles)
        for address, data in others:
            self.write(address, data)
        return self.write(CTRL, ctrl)

    def expected(self):
        falling, divided, rising, sample = range(4)
        events = []
        for k, (rst_n, we, addr, wdata, lead, edges, offset) in enumerate(self.lines):
            events.append((k * PERIOD, falling, k))
            events.append((k * PERIOD + PERIOD // 2, rising, k))
            events.append((k * PERIOD + PERIOD // 2 + SAMPLE, sample, k))
            for j in range(edges):
                events.append((k * PERIOD + PERIOD // 2 + offset + DIV_SPACING * j, divided, k))
        events.sort()
        model = Model()
        trace = []
        for _, kind, k in events:
            rst_n, we, addr, wdata, lead, _, _ = self.lines[k]
            if kind == falling:
                model.falling_edge(rst_n)
            elif kind == divided:
                model.div_edge()
            elif kind == rising:
                model.rising_edge(rst_n, we, addr, wdata, lead)
            else:
                trace.append(model.outputs(addr))
        return trace


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    iverilog = tool("iverilog")
    tool("vvp")
    sources = [CASES / "rtl_tb.sv"] + [RTL / f"{name}.sv" for name in RTL_MODULES]
    for source in sources:
        assert source.is_file(), f"missing {source}"
    folder = tmp_path_factory.mktemp("rtl_tb")
    binary = folder / "rtl_tb.vvp"
    result = subprocess.run([iverilog, "-g2012", "-s", "rtl_tb", "-o", str(binary)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return binary


def simulate(testbench, stimulus, name):
    folder = testbench.parent
    stimulus_path = folder / f"{name}.stim"
    trace_path = folder / f"{name}.trace"
    stimulus_path.write_text("".join(" ".join(str(v) for v in line) + "\n" for line in stimulus.lines))
    result = subprocess.run(["vvp", "-n", str(testbench), f"+stimulus={stimulus_path}", f"+trace={trace_path}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    trace = []
    for line in trace_path.read_text().splitlines():
        fields = line.split()
        assert len(fields) == 1 + len(FIELDS) and fields[0] == str(len(trace)), f"bad trace line: {line}"
        assert all(re.fullmatch(r"\d+", f) for f in fields), f"unknown value in trace: {line}"
        trace.append(tuple(int(f) for f in fields[1:]))
    assert len(trace) == len(stimulus.lines), "trace is short"
    expected = stimulus.expected()
    for k, (seen, wanted) in enumerate(zip(trace, expected)):
        if seen != wanted:
            difference = {f: (s, w) for f, s, w in zip(FIELDS, seen, wanted) if s != w}
            pytest.fail(f"{name}: cycle {k} differs from the model, (rtl, model): {difference}")
    return [dict(zip(FIELDS, values)) for values in trace]


# RESET
def test_reset_leaves_no_unknown_output(tmp_path):
    iverilog = tool("iverilog")
    tool("vvp")
    sources = [CASES / "rtl_reset_tb.sv"] + [RTL / f"{name}.sv" for name in RTL_MODULES]
    binary = tmp_path / "reset.vvp"
    result = subprocess.run([iverilog, "-g2012", "-s", "rtl_reset_tb", "-o", str(binary)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    assert int(figures["reset_checks"]) > 400, result.stdout
    assert figures["reset_unknowns"] == "0", result.stdout


# REGISTERS AND PRESET START
def test_registers_and_preset_start(testbench):
    stimulus = Stimulus()
    stimulus.reset()
    reads = [stimulus.cycle(addr=addr) for addr in range(16)]
    write = stimulus.start(band=20, code=100)
    rng = random.Random(7)
    stimulus.run([int(rng.random() < 0.4) for _ in range(FIRST_FILTER + 4 * RUNG + 200)], addr=STATUS)
    stimulus.run([0] * 3, addr=BAND)
    stimulus.run([0] * 3, addr=CODE)
    trace = simulate(testbench, stimulus, "preset_start")

    for addr, k in enumerate(reads):
        assert trace[k]["rdata"] == RESET_VALUES.get(addr, 0), f"reset value of register {addr}"

    assert trace[write]["bias_en"] == 0
    on = trace[write + BIAS_ON]
    assert (on["bias_en"], on["band"], on["code"], on["ratio"]) == (1, 20, 100, 0b010)
    for k in range(write + BIAS_ON, write + FIRST_FILTER):
        assert (trace[k]["band"], trace[k]["code"]) == (20, 100), f"code moved during bias start at {k}"
    assert trace[write + FIRST_FILTER]["code"] != 100
    assert trace[write + BIAS_ON]["rdata"] >> 2 & 7 == WAKE
    assert trace[write + FIRST_FILTER]["rdata"] >> 2 & 7 == LADDER
    assert trace[write + FIRST_TRACK]["rdata"] >> 2 & 7 == TRACK
    assert trace[-4]["rdata"] == 20 and trace[-1]["rdata"] == trace[-1]["code"]


def test_wake_and_step_registers_read_back(testbench):
    stimulus = Stimulus()
    stimulus.reset()
    resets = [stimulus.cycle(addr=addr) for addr in (WAKE_CYCLES, STEP_PRESET, CTRL)]
    stimulus.write(WAKE_CYCLES, 0xA5)
    stimulus.write(STEP_PRESET, 0x5A)
    stimulus.write(CTRL, 0xF6)
    for addr in range(11, 16):
        stimulus.write(addr, 0xFF)
    reads = [stimulus.cycle(addr=addr) for addr in range(16)]
    trace = simulate(testbench, stimulus, "wake_and_step_registers")

    assert [trace[k]["rdata"] for k in resets] == [64, 0, 0]
    seen = {addr: trace[k]["rdata"] for addr, k in enumerate(reads)}
    assert (seen[WAKE_CYCLES], seen[STEP_PRESET], seen[CTRL]) == (0xA5, 0x5A, 0xF6)
    assert all(seen[addr] == 0 for addr in (STEP, 14, 15))
    # TRACK_PRESET reads back as written, and TRACK is the word's own count
    assert (seen[TRACK_PRESET], seen[TRACK_READ]) == (0xFF, 8)
    assert seen[HOP_MARGIN] == 16 and seen[STATUS] == 0
    assert trace[reads[0]]["bias_en"] == 0


# FILTER
def test_proportional_ladder_and_latency(testbench):
    # One code of proportional gain and no integral gain: the code is the
    # preset plus or minus the rung's multiplier, set by the lead of the same
    # edge. A new rung's gain acts from its second cycle. Alternating leads
    # keep the rung mean at the preset.
    stimulus = Stimulus()
    write = stimulus.start(code=100, gain_p=gain_register(1, 12), gain_i=gain_register(0, 0))
    stimulus.run([0] * (FIRST_FILTER - 1))
    stimulus.run([k % 2 for k in range(4 * RUNG)])
    rng = random.Random(3)
    stimulus.run([rng.randrange(2) for _ in range(200)])
    leads = [line[4] for line in stimulus.lines]
    trace = simulate(testbench, stimulus, "proportional_ladder")

    for k in range(write, write + FIRST_FILTER):
        assert trace[k]["code"] == (100 if k > write else 0)
    for rung, multiplier in enumerate([32, 16, 8, 4, 1]):
        first = write + FIRST_FILTER + rung * RUNG
        for k in range(first, first + RUNG):
            used = MULTIPLIERS[rung - 1] if rung and k == first else multiplier
            assert trace[k]["code"] == 100 + (-used if leads[k] else used), f"rung {rung}, cycle {k - first}"


def test_integral_ladder_and_mean_loading(testbench):
    # An integral gain of 1/32 code. Each rung ramps up for 32 cycles, by
    # 32/32, 16/32, 8/32 and 4/32 code a cycle, and then swings in groups of
    # four lags and four leads, which passes the guard. Each step down loads
    # the mean of the rung's last 32 words, and the first step of a rung is
    # still the one of the rung before.
    stimulus = Stimulus()
    write = stimulus.start(code=20, gain_p=gain_register(0, 0), gain_i=gain_register(1, 7))
    stimulus.run([0] * (FIRST_FILTER - 1))
    stimulus.run(([0] * 32 + ([0] * 4 + [1] * 4) * 4) * 4 + [0] * 40)
    trace = simulate(testbench, stimulus, "integral_ladder")

    first = write + FIRST_FILTER
    codes = [t["code"] for t in trace[first:]]
    assert codes[:RUNG] == list(range(21, 53)) + [53, 54, 55, 56, 55, 54, 53, 52] * 4
    # Rungs 2, 3 and 4 start from means of 54, 71.5 and 80.25 plus a first step of 1, 0.5 and 0.25.
    # Rung 2 reaches 55 + 31 / 2 = 70.5, and the shaper's half code makes it 71.
    assert codes[RUNG] == 55 and codes[RUNG + 31] == 71
    assert codes[2 * RUNG] == 72 and codes[2 * RUNG + 31] == 80
    assert codes[3 * RUNG] == 80
    # The words of each swing sum to whole codes, so the shaped codes sum to the same
    for rung, mean in ((1, 71.5), (2, 80.25), (3, 84.625)):
        assert sum(codes[rung * RUNG + 32:(rung + 1) * RUNG]) == 32 * mean
    assert [state_of(trace[first + n * RUNG - 1]) for n in range(1, 5)] == [LADDER] * 3 + [TRACK]
    assert state_of(trace[first + 4 * RUNG - 2]) == LADDER


def test_code_saturates_at_both_rails(testbench):
    # A lead held at one level fails every window, so the loop stays at rung 1
    # with steps of 6 and 0.375 codes.
    for name, code, lead, rail in (("rail_high", 250, 0, 255), ("rail_low", 5, 1, 0)):
        stimulus = Stimulus()
        write = stimulus.start(code=code)
        stimulus.run([lead] * (FIRST_FILTER + 200))
        stimulus.run([1 - lead] * 32)
        trace = simulate(testbench, stimulus, name)
        codes = [t["code"] for t in trace[write + FIRST_FILTER:]]
        assert len(codes) == 233
        assert all(c == rail for c in codes[20:201])
        # Leaving the rail steps from the rail, not from a wrapped word
        assert 5 <= abs(codes[201] - rail) <= 7
        assert abs(codes[-1] - codes[201]) in (11, 12)
        assert trace[-1]["cal_fail"] == 0 and trace[-1]["bias_en"] == 1


def test_filter_matches_model_for_random_gains(testbench):
    # Shifts up to 31 reach the rails in one step; gains also change mid-run
    rng = random.Random(5)
    stimulus = Stimulus()
    for _ in range(6):
        stimulus.start(code=rng.randrange(256), gain_p=rng.randrange(256), gain_i=rng.randrange(256))
        bias = rng.random()
        stimulus.run([int(rng.random() < bias) for _ in range(FIRST_FILTER + 3 * RUNG)], addr=CODE)
        stimulus.write(rng.choice([GAIN_P, GAIN_I]), rng.randrange(256))
        stimulus.run([int(rng.random() < 0.5) for _ in range(2 * RUNG)], addr=CODE)
    trace = simulate(testbench, stimulus, "random_gains")
    assert len({t["code"] for t in trace}) > 20


def test_band_saturates(testbench):
    stimulus = Stimulus()
    starts = []
    for band in (200, 63, 0, 64):
        starts.append(stimulus.start(band=band))
        stimulus.run([0] * 4)
    trace = simulate(testbench, stimulus, "band_saturation")
    assert [trace[k + BIAS_ON]["band"] for k in starts] == [63, 63, 0, 63]


# LOCK
def test_lock_rises_after_window_and_falls_on_slip(testbench):
    rng = random.Random(11)
    stimulus = Stimulus()
    write = stimulus.start()
    stimulus.run([0] * (FIRST_FILTER - 1))
    stimulus.run([k % 2 for k in range(4 * RUNG)])

    # Divided edge jittering across the ref edge, balanced leads
    def balanced(cycles, **kwargs):
        return [stimulus.cycle(lead=k % 2, offset=rng.choice([-1, 1]) * rng.randrange(10, 300), **kwargs)
                for k in range(cycles)]

    # Balanced until a lock window starts three windows after the first
    balanced(write + FIRST_TRACK + 3 * 128 - len(stimulus.lines))
    step = stimulus.run([1] * 100 + [0] * 28) + stimulus.run([0] * 100 + [1] * 28)
    balanced(3 * 128)
    drift = stimulus.run([1] * 100 + [0] * 28) + stimulus.run([1] * 100 + [0] * 28)
    balanced(3 * 128 + 140)
    missing = stimulus.cycle(lead=1, edges=0)
    balanced(4 * RUNG + 140)
    extra = stimulus.cycle(lead=0, edges=2)
    balanced(20)
    trace = simulate(testbench, stimulus, "lock")

    locked = [t["locked"] for t in trace]
    track = write + FIRST_TRACK
    assert not any(locked[:track + 127])
    assert locked[track + 127] == 1
    assert step[0] > track + 127

    # A phase step's recovery unbalances two windows in opposite directions
    # and keeps the flag. Two windows of 100 ones and 28 zeros among the last
    # four leave 192 to 320 ones, so the flag falls at the end of the second,
    # and the loop keeps tracking. It rises again once three even windows
    # have pushed them out of the four.
    end = drift[-1]
    assert all(locked[track + 127:end])
    assert locked[end - 1] == 1 and locked[end] == 0
    assert locked.index(1, end) == end + 3 * 128
    assert state_of(trace[end + 1]) == TRACK

    # A slip while locked drops the flag and starts the ladder again at rung 1
    for slip in (missing, extra):
        fall = locked.index(0, slip)
        assert fall - slip <= 3, "slip not seen"
        assert state_of(trace[fall + 1]) == LADDER
    rise = locked.index(1, missing + 3)
    assert state_of(trace[rise - 128]) == TRACK and state_of(trace[rise - 129]) == LADDER
    assert rise - locked.index(0, missing) == 4 * RUNG + 128


# SEQUENCER
def test_cold_start_search_with_a_steady_divided_clock_and_ratio(testbench):
    # One divided edge a cycle counts exactly 64 in each search step, which is
    # not faster than the target, so every trial bit is cleared. The frequency
    # loop then never sees its count move and gives up after 256 cycles. Its
    # first cycle still takes rung 1's steps of 6 and 0.375 codes, so the
    # integral word holds at 128.375 and the forced low word is 0.375 code.
    stimulus = Stimulus()
    stimulus.reset()
    ratios = []
    for ratio in range(4):
        ratios.append(stimulus.write(CTRL, ctrl_register(enable=0, ratio=ratio, preset=0)))
    start = stimulus.write(CTRL, ctrl_register(preset=0))
    stimulus.run([0] * (COLD_WAKE + 6 * SEARCH_STEP + 300))
    stimulus.write(CTRL, ctrl_register(enable=0))
    stimulus.run([0] * 2)
    restart = stimulus.write(CTRL, ctrl_register())
    stimulus.run([0] * 3)
    trace = simulate(testbench, stimulus, "cold_steady")

    assert [trace[k]["ratio"] for k in ratios] == [0b000, 0b001, 0b010, 0b010]
    on = trace[start + 1]
    assert (on["bias_en"], on["band"], on["code"], state_of(on)) == (1, 32, 128, WAKE)
    search = start + 1 + COLD_WAKE
    assert state_of(trace[search - 1]) == WAKE and state_of(trace[search]) == SEARCH
    bands = [trace[search + n * SEARCH_STEP]["band"] for n in range(7)]
    assert bands == [32, 16, 8, 4, 2, 1, 0]
    loop = search + 6 * SEARCH_STEP
    assert all(t["code"] == 128 for t in trace[start + 1:loop + 1])
    assert state_of(trace[loop - 1]) == SEARCH and state_of(trace[loop]) == FREQ
    assert trace[loop + 1]["code"] == 134
    assert {t["code"] for t in trace[loop + 2:loop + 33]} == {255}
    low = [t["code"] for t in trace[loop + 33:loop + 256]]
    assert set(low) == {0, 1} and sum(low) in (83, 84)
    fail = loop + 256
    assert not any(t["cal_fail"] for t in trace[start:fail])
    assert (trace[fail]["cal_fail"], trace[fail]["bias_en"], state_of(trace[fail])) == (1, 0, IDLE)
    assert trace[restart + 1]["cal_fail"] == 0 and trace[restart + 1]["bias_en"] == 1


def test_tracking_word_holds_its_middle_from_reset_to_cal_fail(testbench):
    # Units 0 to 7 set, so a word read in the wrong bit order shows as 0xff00
    stimulus = Stimulus()
    stimulus.reset()
    start = stimulus.write(CTRL, ctrl_register(preset=0))
    stimulus.run([0] * (COLD_WAKE + 6 * SEARCH_STEP + 300))
    restart = stimulus.write(CTRL, ctrl_register())
    stimulus.run([0] * 3)
    trace = simulate(testbench, stimulus, "track_held")

    assert stimulus.lines[0][0] == 0
    assert {state_of(t) for t in trace[start + 1:restart] + trace[restart + 1:]} == {IDLE, WAKE, SEARCH, FREQ}
    assert trace[restart - 1]["cal_fail"] == 1
    assert [k for k, t in enumerate(trace) if t["track"] != 0x00ff] == []


def test_short_wake_and_start_at_rung_4(testbench):
    # With one code of proportional gain and no integral gain, the code is the
    # preset plus or minus the rung's multiplier, which tracking takes from
    # its second cycle.
    stimulus = Stimulus()
    write = stimulus.start(code=100, gain_p=gain_register(1, 12), gain_i=gain_register(0, 0), wake_cycles=16,
                           ctrl=ctrl_register(first_rung=4))
    stimulus.run([0] * 17)
    stimulus.run([k % 2 for k in range(RUNG + 20)])
    leads = [line[4] for line in stimulus.lines]
    trace = simulate(testbench, stimulus, "short_wake")

    first = write + 18
    assert trace[write + 1]["bias_en"] == 1 and state_of(trace[write + 1]) == WAKE
    assert all(trace[k]["code"] == 100 for k in range(write + 1, first))
    assert state_of(trace[first - 2]) == WAKE and state_of(trace[first - 1]) == LADDER
    for k in range(first, first + RUNG):
        assert trace[k]["code"] == 100 + (-4 if leads[k] else 4), f"rung 4, cycle {k - first}"
    assert state_of(trace[first + RUNG]) == TRACK
    for k in range(first + RUNG, len(trace)):
        used = 4 if k == first + RUNG else 1
        assert trace[k]["code"] == 100 + (-used if leads[k] else used), f"tracking, cycle {k - first - RUNG}"


def test_wake_of_zero_runs_as_one(testbench):
    stimulus = Stimulus()
    writes = {}
    for wake in (0, 1, 2, 255):
        writes[wake] = stimulus.start(code=100, gain_p=gain_register(1, 12), gain_i=gain_register(0, 0),
                                      wake_cycles=wake)
        stimulus.run([0] * (first_filter(wake) + 3))
    trace = simulate(testbench, stimulus, "wake_zero")

    assert first_filter(0) == first_filter(1) == 3
    for wake, write in writes.items():
        first = write + first_filter(wake)
        assert [trace[k]["code"] for k in (first - 1, first)] == [100, 132], f"wake {wake}"
        assert [state_of(trace[k]) for k in (first - 2, first - 1)] == [WAKE, LADDER], f"wake {wake}"


def test_first_rung_field(testbench):
    stimulus = Stimulus()
    writes = {}
    for field in range(8):
        writes[field] = stimulus.start(code=100, gain_p=gain_register(1, 12), gain_i=gain_register(0, 0),
                                       ctrl=ctrl_register(first_rung=field))
        stimulus.run([0] * (FIRST_FILTER + 1), addr=CTRL)
    trace = simulate(testbench, stimulus, "first_rung")

    gears = [0, 0, 1, 2, 3, 3, 3, 3]
    for field, write in writes.items():
        first = write + FIRST_FILTER
        assert trace[first]["rdata"] == ctrl_register(first_rung=field)
        assert trace[first - 1]["code"] == 100
        assert trace[first]["code"] == 100 + MULTIPLIERS[gears[field]], f"field {field}"


# GEAR LADDER
def alternating(cycles):
    return [k % 2 for k in range(cycles)]


def test_slewing_window_steps_up_and_balanced_window_steps_down(testbench):
    # With a proportional gain of 1 code and an integral gain of 1/16 code,
    # rung 2 steps by 16 and 1 codes and rung 1 by 32 and 2, so every word is
    # whole.
    stimulus = Stimulus()
    write = stimulus.start(code=100, gain_p=gain_register(1, 12), gain_i=gain_register(1, 8),
                           ctrl=ctrl_register(first_rung=2))
    stimulus.run([0] * (FIRST_FILTER - 1))
    stimulus.run(alternating(32) + [1] * 13 + [0] * 19)
    stimulus.run(alternating(32) + ([0] * 4 + [1] * 4) * 4)
    stimulus.run([0] * 4)
    trace = simulate(testbench, stimulus, "slewing_window")

    first = write + FIRST_FILTER
    codes = [t["code"] for t in trace[first:]]
    assert codes[0] == 117
    # The slewing window of 14 leads and one sign change fails. The integral
    # word runs on from 106 rather than from the window mean, and the first
    # cycle of rung 1 still takes rung 2's steps.
    assert codes[RUNG - 1] == 106 + 16
    assert codes[RUNG] == 107 + 16
    # A lag and then groups of four give 16 leads and 8 sign changes and pass,
    # so the mean of 109 is loaded in place of the integral word of 105
    assert codes[2 * RUNG - 1] == 105 - 32
    assert codes[2 * RUNG] == 111 + 32
    assert all(state_of(t) == LADDER and t["cal_fail"] == 0 for t in trace[first:])


GUARD_CASES = [
    # name, decisions of the window (rung cycles 31 to 62, read a cycle late), decision of cycle 30, passes
    ("leads_8", [0] * 10 + [1] * 4 + [0] * 10 + [1] * 4 + [0] * 4, 0, True),
    ("leads_7", [0] * 10 + [1] * 4 + [0] * 10 + [1] * 3 + [0] * 5, 0, False),
    ("leads_24", [1] * 10 + [0] * 4 + [1] * 10 + [0] * 4 + [1] * 4, 1, True),
    ("leads_25", [1] * 10 + [0] * 4 + [1] * 11 + [0] * 3 + [1] * 4, 1, False),
    ("changes_4", [0] * 6 + [1] * 8 + [0] * 8 + [1] * 8 + [0] * 2, 0, True),
    ("changes_3", [0] * 8 + [1] * 8 + [0] * 8 + [1] * 8, 0, False),
    ("change_into_window", [0] * 8 + [1] * 8 + [0] * 8 + [1] * 8, 1, False),
    ("lead_at_window_end", [0] * 4 + [1] * 3 + [0] * 4 + [1] * 4 + [0] * 16 + [1], 0, True),
]


def test_guard_limits(testbench):
    # Proportional gain only, so from the second cycle of the next rung a pass
    # gives the rung-3 step of 8 codes about the loaded mean and a failure the
    # rung-1 step of 32 about the preset. Cycle 63 repeats cycle 31, so the
    # words of the mean (cycles 32 to 63) hold as many leads as the window.
    stimulus = Stimulus()
    writes = []
    for _, last, before, _ in GUARD_CASES:
        writes.append(stimulus.start(code=100, gain_p=gain_register(1, 12), gain_i=gain_register(0, 0),
                                     ctrl=ctrl_register(first_rung=2)))
        stimulus.run([0] * (FIRST_FILTER - 1))
        stimulus.run([before] * 31 + last + [last[0]] + [0] * 3)
    trace = simulate(testbench, stimulus, "guard_limits")

    for (name, last, _, passes), write in zip(GUARD_CASES, writes):
        assert len(last) == 32, name
        leads = sum(last)
        next_window = write + FIRST_FILTER + RUNG
        mean = 100 + (32 - 2 * leads) / 2
        assert trace[next_window + 1]["code"] == (mean + 8 if passes else 132), name


def test_off_balance_rung_steps_up_to_cal_fail(testbench):
    stimulus = Stimulus()
    write = stimulus.start(code=100, gain_p=gain_register(1, 12), gain_i=gain_register(0, 0),
                           ctrl=ctrl_register(first_rung=4))
    stimulus.run([1] * (FIRST_FILTER - 1 + 7 * RUNG + 10))
    stimulus.write(CTRL, ctrl_register(enable=0))
    stimulus.run([1] * 2)
    restart = stimulus.write(CTRL, ctrl_register())
    stimulus.run([1] * 3)
    trace = simulate(testbench, stimulus, "cal_fail")

    first = write + FIRST_FILTER
    end = first + 7 * RUNG - 1
    # A new rung's gain acts from its second cycle
    steps = [4, 8, 16, 32, 32, 32, 32]
    for window, step in enumerate(steps):
        begin = first + window * RUNG
        assert trace[begin]["code"] == 100 - steps[max(window - 1, 0)], f"window {window}"
        codes = {trace[k]["code"] for k in range(begin + 1, begin + RUNG)}
        assert codes == {100 - step}, f"window {window}"
    assert not any(t["cal_fail"] for t in trace[write:end])
    assert all(t["bias_en"] for t in trace[write + 1:end])
    assert state_of(trace[end - 1]) == LADDER
    assert (trace[end]["cal_fail"], trace[end]["bias_en"], trace[end]["rdata"]) == (1, 0, 0b00010)
    assert all(t["cal_fail"] and not t["bias_en"] and t["code"] == 68 for t in trace[end:restart + 1])
    assert all(state_of(t) == IDLE for t in trace[end:end + 10])
    assert (trace[restart + 1]["cal_fail"], trace[restart + 1]["bias_en"]) == (0, 1)
    assert state_of(trace[restart + 1]) == WAKE


def test_a_pass_clears_the_rung_1_failures(testbench):
    # Three failures at rung 1, a pass, a failure at rung 2, then four more
    # failures at rung 1 before cal_fail rises.
    stimulus = Stimulus()
    write = stimulus.start(code=100, gain_p=gain_register(1, 12), gain_i=gain_register(0, 0))
    stimulus.run([1] * (FIRST_FILTER - 1))
    failed = [1] * RUNG
    stimulus.run(failed * 3 + alternating(RUNG) + failed * 5 + [1] * 4)
    trace = simulate(testbench, stimulus, "pass_clears")

    # Read on the third cycle of each window, where the window's own gain acts
    # and the alternating window has a lag
    first = write + FIRST_FILTER
    steps = [trace[first + window * RUNG + 2]["code"] for window in range(9)]
    assert steps == [68, 68, 68, 132, 84, 68, 68, 68, 68]
    end = first + 9 * RUNG - 1
    assert not any(t["cal_fail"] for t in trace[write:end])
    assert trace[end]["cal_fail"] == 1 and state_of(trace[end]) == IDLE


# CO-SIMULATION
def test_cosim_smoke_deck(tmp_path):
    # The library is built in a folder of its own, because transistor runs
    # load the one in build/cosim.
    make = tool("make")
    ngspice = tool("ngspice")
    tool("verilator")
    deck = CASES / "cosim_smoke.spice"
    assert deck.is_file()
    folder = ROOT / "build" / "ctrl" / "cosim"
    result = subprocess.run([make, "-C", str(ROOT), "-f", "rtl/cosim.mk", "cosim", f"COSIM_DIR={folder}"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    library = folder / "pll_ctrl_cosim.so"
    assert library.is_file()
    text = deck.read_text()
    assert "build/cosim/pll_ctrl_cosim.so" in text
    copy = tmp_path / deck.name
    copy.write_text(text.replace("build/cosim/pll_ctrl_cosim.so", str(library)))

    result = subprocess.run([ngspice, "-b", str(copy)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "mismatched" not in result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    expected = {
        "bias_en_before": 0, "bias_en_after": 1, "band_start": 20, "code_start": 100, "ratio_start": 2,
        "code_wake_end": 100, "code_lead_low": 106, "code_before": 106, "code_after": 94, "code_step": -12,
        "band_end": 20, "track_start": 255, "track_end": 255,
    }
    for name, value in expected.items():
        assert name in figures, f"{name} missing from the deck's output"
        assert figures[name] == pytest.approx(value, abs=0.01), name


# RESTARTS
def locked_preset_start(stimulus, code=100, hop_enable=0, others=()):
    """Preset start at rung 4 with one code of proportional gain, run to locked; returns the CTRL write."""
    write = stimulus.start(code=code, gain_p=gain_register(1, 12), gain_i=gain_register(0, 0), wake_cycles=16,
                           ctrl=ctrl_register(first_rung=4, hop_enable=hop_enable), others=others)
    stimulus.run(alternating(first_filter(16) - 1 + RUNG + 128 + 20))
    return write


def test_write_while_enabled_restarts_with_the_bias_up(testbench):
    stimulus = Stimulus()
    first = locked_preset_start(stimulus)
    tracking = stimulus.cycle(lead=1)
    stimulus.write(BAND_PRESET, 22)
    stimulus.write(CODE_PRESET, 90)
    preset = stimulus.write(CTRL, ctrl_register(first_rung=4))
    stimulus.run(alternating(first_filter(16) + RUNG + 40))
    cold = stimulus.write(CTRL, ctrl_register(preset=0))
    stimulus.run([0] * (COLD_WAKE + SEARCH_STEP + 4))
    trace = simulate(testbench, stimulus, "restart")

    assert all(t["bias_en"] for t in trace[first + 1:])
    assert trace[tracking]["locked"] == 1 and state_of(trace[tracking]) == TRACK

    # The preset start waits WAKE_CYCLES from the write and enters rung 4
    on = trace[preset + 1]
    assert (on["band"], on["code"], on["locked"], on["cal_fail"]) == (22, 90, 0, 0)
    assert [state_of(t) for t in trace[preset + 1:preset + 18]] == [WAKE] * 16 + [LADDER]
    assert all(t["code"] == 90 for t in trace[preset + 1:preset + first_filter(16)])
    assert {abs(t["code"] - 90) for t in trace[preset + first_filter(16):preset + first_filter(16) + RUNG]} == {4}
    assert state_of(trace[cold - 1]) == TRACK

    # A cold start keeps its own wait and searches from band 32
    on = trace[cold + 1]
    assert (on["band"], on["code"]) == (32, 128)
    assert [state_of(t) for t in trace[cold + 1:cold + COLD_WAKE + 2]] == [WAKE] * COLD_WAKE + [SEARCH]
    assert trace[cold + COLD_WAKE + SEARCH_STEP + 1]["band"] == 16


def test_write_with_enable_clear_powers_down(testbench):
    stimulus = Stimulus()
    first = locked_preset_start(stimulus)
    gain = stimulus.write(GAIN_P, gain_register(1, 11))
    stimulus.run(alternating(4))
    off = stimulus.write(CTRL, ctrl_register(enable=0, first_rung=4))
    stimulus.run([0] * 4)
    again = stimulus.write(CTRL, ctrl_register(enable=0, first_rung=4))
    stimulus.run([0] * 4)
    on = stimulus.write(CTRL, ctrl_register(first_rung=4))
    stimulus.run([0] * 20)
    trace = simulate(testbench, stimulus, "power_down")

    # Another register does not restart the loop
    assert all(state_of(trace[k]) == TRACK and trace[k]["locked"] for k in range(gain + 1, off))
    assert trace[off]["bias_en"] == 1 and trace[off]["locked"] == 1
    for k in range(off + 1, on + 1):
        assert (trace[k]["bias_en"], trace[k]["locked"]) == (0, 0), f"cycle {k - off} after the write"
        assert k in (again, on) or state_of(trace[k]) == IDLE
    assert trace[on + 1]["bias_en"] == 1 and state_of(trace[on + 1]) == WAKE
    assert [state_of(t) for t in trace[on + 16:on + 18]] == [WAKE, LADDER]
    assert all(t["bias_en"] for t in trace[first + 1:off + 1])


def test_write_during_wake_restarts_the_wait(testbench):
    stimulus = Stimulus()
    first = stimulus.start(code=100, wake_cycles=16, ctrl=ctrl_register(first_rung=4))
    stimulus.run([0] * 7)
    stimulus.write(CODE_PRESET, 120)
    second = stimulus.write(CTRL, ctrl_register(first_rung=4))
    stimulus.run([0] * 9)
    cold = stimulus.write(CTRL, ctrl_register(preset=0))
    stimulus.run([0] * 9)
    preset = stimulus.write(CTRL, ctrl_register(first_rung=4))
    stimulus.run([0] * 20)
    trace = simulate(testbench, stimulus, "wake_restart")

    assert all(t["bias_en"] for t in trace[first + 1:])
    assert [state_of(trace[k]) for k in (first + 1, second - 2)] == [WAKE, WAKE]
    assert trace[second]["code"] == 100 and trace[second + 1]["code"] == 120
    assert all(state_of(t) == WAKE for t in trace[second + 1:cold])
    assert (trace[cold + 1]["band"], trace[cold + 1]["code"]) == (32, 128)
    assert all(state_of(t) == WAKE for t in trace[cold + 1:preset])
    # The preset start waits its own 16 cycles, whatever the cold wait had left
    assert trace[preset + 1]["code"] == 120
    assert [state_of(t) for t in trace[preset + 1:preset + 18]] == [WAKE] * 16 + [LADDER]


def test_new_ratio_while_enabled_starts_cold(testbench):
    stimulus = Stimulus()
    locked_preset_start(stimulus)
    same = stimulus.write(CTRL, ctrl_register(ratio=3, first_rung=4))
    stimulus.run([0] * 4)
    moved = stimulus.write(CTRL, ctrl_register(ratio=1, first_rung=4))
    stimulus.run([0] * 4)
    stimulus.write(CTRL, ctrl_register(enable=0, ratio=0, first_rung=4))
    stimulus.run([0] * 2)
    enabled = stimulus.write(CTRL, ctrl_register(ratio=0, first_rung=4))
    stimulus.run([0] * 4)
    trace = simulate(testbench, stimulus, "ratio_restart")

    # Fields 2 and 3 both give N = 10, so that write is a preset start
    assert (trace[same + 1]["band"], trace[same + 1]["code"], trace[same + 1]["ratio"]) == (20, 100, 0b010)
    # A new ratio makes even a preset write a cold start
    assert trace[moved]["ratio"] == 0b001
    assert (trace[moved + 1]["band"], trace[moved + 1]["code"], trace[moved + 1]["bias_en"]) == (32, 128, 1)
    # From a disabled loop the presets are taken at any ratio
    assert (trace[enabled + 1]["band"], trace[enabled + 1]["code"], trace[enabled + 1]["ratio"]) == (20, 100, 0b000)


def test_cal_fail_then_a_write_starts_again(testbench):
    stimulus = Stimulus()
    write = stimulus.start(code=100, gain_p=gain_register(1, 12), gain_i=gain_register(0, 0),
                           ctrl=ctrl_register(first_rung=1))
    stimulus.run([1] * (FIRST_FILTER - 1 + MISSES_MAX * RUNG + 4))
    again = stimulus.write(CTRL, ctrl_register(first_rung=1))
    stimulus.run([1] * 4)
    trace = simulate(testbench, stimulus, "cal_fail_restart")

    end = write + FIRST_FILTER + MISSES_MAX * RUNG - 1
    assert (trace[end - 1]["cal_fail"], trace[end]["cal_fail"], trace[end]["bias_en"]) == (0, 1, 0)
    assert all(t["cal_fail"] and not t["bias_en"] and state_of(t) == IDLE for t in trace[end:again])
    assert (trace[again + 1]["cal_fail"], trace[again + 1]["bias_en"], state_of(trace[again + 1])) == (0, 1, WAKE)


def test_cal_fail_after_a_hop_drops_locked(testbench):
    # HOP_MARGIN = 0 holds the hop off until the loop has locked. A margin of
    # 64, clamped to 30 by the step of 170, then hops from code 29 as soon as
    # the clamped margin is registered, a cycle after the register, and lead
    # held at 1 fails the hop's ladder up to cal_fail.
    stimulus = Stimulus()
    write = locked_preset_start(stimulus, code=29, hop_enable=1, others=((STEP_PRESET, 170), (HOP_MARGIN, 0)))
    margin = stimulus.write(HOP_MARGIN, 64)
    stimulus.run([1] * (5 * RUNG + 8))
    trace = simulate(testbench, stimulus, "hop_cal_fail")

    assert trace[margin]["locked"] == 1 and trace[margin]["band"] == 20
    hop = margin + 2
    assert trace[hop - 1]["track"] == 0x00ff and state_of(trace[hop - 1]) == TRACK
    assert trace[hop]["track"] == 0x01ff and state_of(trace[hop]) == LADDER
    assert {t["band"] for t in trace[write + 1:]} == {20}
    end = hop + 5 * RUNG
    assert all(t["locked"] and not t["cal_fail"] for t in trace[hop:end])
    assert (trace[end]["cal_fail"], trace[end]["bias_en"], state_of(trace[end])) == (1, 0, IDLE)
    assert all(not t["locked"] for t in trace[end + 1:])
    assert trace[write + 1]["band"] == 20
