import heapq
import json
import os
from dataclasses import dataclass

import cocotb
from cocotb.binary import BinaryValue
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from model.logic.analog import REF_PERIOD, divider_modulus
from model.logic.verdicts import Miss, Verdict, count_unknown

# REGISTERS
(CTRL, BAND_PRESET, CODE_PRESET, GAIN_P, GAIN_I, HOP_MARGIN, STATUS, BAND, CODE, WAKE_CYCLES, STEP_PRESET, STEP,
 TRACK_PRESET, TRACK_READ) = range(14)
IDLE, WAKE, LADDER, TRACK, SEARCH = range(5)
OUTPUTS = ("reg_rdata", "band", "code", "ratio", "bias_en", "locked", "cal_fail", "track")
INPUTS = ("lead", "reg_addr", "reg_wdata", "reg_we")
PROGRAM_READ = 1            # ps after a divided rising edge, when the divider takes ratio
READ = 2                    # pending event that reads ratio, beside the levels 0 and 1


def ctrl_register(enable=1, ratio=2, preset=0, hop_enable=0, first_rung=0):
    return first_rung << 5 | hop_enable << 4 | preset << 3 | ratio << 1 | enable


def gain_register(mantissa, shift):
    return shift << 3 | mantissa


@dataclass
class Sample:
    cycle: int
    time: int               # ps of the reference edge
    code: int
    band: int
    ratio: int
    bias_en: int
    locked: int
    cal_fail: int
    rdata: int
    track: int
    address: int            # reg_addr seen by this edge
    lead: int               # lead sampled by this edge
    decision: int = 0       # detector decision at this edge, seen by the next
    error: float = 0.0      # reference minus divided edge, s

    @property
    def state(self):
        return self.rdata >> 2 & 7 if self.address == STATUS else None

    @property
    def hops(self):
        return self.rdata >> 5 & 3 if self.address == STATUS else None

    @property
    def word_end(self):
        return self.rdata >> 7 if self.address == STATUS else None

    @property
    def units(self):
        return bin(self.track).count("1")


class Loop:
    """Reference clock, register port and analog model around the controller."""

    def __init__(self, dut, analog):
        self.dut = dut
        self.analog = analog
        self.samples = []
        self.writes = []
        self.read_address = STATUS
        self.pending = []
        self.lead = 0
        self.next_edge = None
        self.moduli = []            # (ps of the divided rising edge, modulus of its period)

    # CLOCKS
    async def at(self, time):
        now = get_sim_time("ps")
        if time < now:
            raise RuntimeError(f"event at {time} ps is in the past ({now} ps)")
        if time > now:
            await Timer(time - now, "ps")

    async def divided_until(self, time):
        while self.pending and self.pending[0][0] <= time:
            moment, level = heapq.heappop(self.pending)
            await self.at(moment)
            if level == READ:
                self.read_program(moment - PROGRAM_READ)
                continue
            self.dut.div_clk.value = level
            if level == 1:
                heapq.heappush(self.pending, (moment + PROGRAM_READ, READ))

    def read_program(self, rise):
        """Hand ratio, as the logic drives it just after the divided edge rise, to the divider."""
        ratio = self.output("ratio", len(self.samples))
        self.moduli.append((rise, divider_modulus(ratio)))
        redone = self.analog.program_read(rise, ratio)
        if redone is not None:
            self.pending = [(moment, level) for moment, level in redone if moment > rise]
            heapq.heapify(self.pending)

    def output(self, name, cycle):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            raise Miss(f"{name} is {value.binstr} at cycle {cycle}")
        return int(value)

    async def start(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.div_clk.value = 0
        dut.lead.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.rst_n.value = 0
        now = get_sim_time("ps")
        self.next_edge = (now // REF_PERIOD + 1) * REF_PERIOD + REF_PERIOD // 2
        await self.run(4, record=False)
        await self.at(self.next_edge - REF_PERIOD // 2)
        dut.rst_n.value = 1
        await self.run(3, record=False)

    async def reset(self, cycles=4):
        """Hold rst_n low for cycles reference cycles from now, then wait for its release."""
        self.dut.rst_n.value = 0
        await self.run(cycles, record=False)
        self.dut.rst_n.value = 1
        await self.run(3, record=False)

    def write(self, address, data):
        """Queue a register write; returns the index of the sample whose edge takes it."""
        self.writes.append((address, data))
        return len(self.samples) + len(self.writes)

    async def run(self, cycles, until=None, record=True):
        """Run reference cycles; stop after the cycle for which until(sample) is true."""
        dut = self.dut
        done = []
        for _ in range(cycles):
            edge = self.next_edge
            await self.divided_until(edge)
            await self.at(edge)
            address = int(dut.reg_addr.value)
            dut.ref_clk.value = 1
            await ReadOnly()
            cycle = len(self.samples)
            values = {name: self.output(name, cycle) for name in OUTPUTS}
            sample = Sample(cycle, edge, values["code"], values["band"], values["ratio"], values["bias_en"],
                            values["locked"], values["cal_fail"], values["reg_rdata"], values["track"], address,
                            self.lead)
            for transition in self.analog.cycle(edge, sample.band, sample.code, sample.ratio, sample.bias_en,
                                                sample.track):
                heapq.heappush(self.pending, transition)

            falling = edge + REF_PERIOD // 2
            await self.divided_until(falling)
            await self.at(falling)
            sample.decision = int(self.analog.decide(edge))
            sample.error = self.analog.error(edge)
            dut.ref_clk.value = 0
            dut.lead.value = sample.decision
            self.lead = sample.decision

            # A CPU changes the port away from the sampling edge
            if self.writes:
                address, data = self.writes.pop(0)
                dut.reg_addr.value = address
                dut.reg_wdata.value = data
                dut.reg_we.value = 1
            else:
                dut.reg_addr.value = self.read_address
                dut.reg_we.value = 0
            self.next_edge = edge + REF_PERIOD
            if record:
                self.samples.append(sample)
                done.append(sample)
                if until is not None and until(sample):
                    break
        return done

    async def write_now(self, address, data):
        """Write a register and return the sample of the edge that takes it."""
        self.write(address, data)
        await self.run(1)
        return (await self.run(1))[0]


# VERDICTS
def record(entry):
    path = os.environ.get("LOGIC_VERDICTS")
    if not path:
        raise RuntimeError("LOGIC_VERDICTS is not set")
    with open(path, "a") as stream:
        stream.write(json.dumps(entry) + "\n")


def case(function):
    """A cocotb test whose checks end in one verdict line; any other exception leaves none."""
    name = function.__name__

    async def body(dut):
        verdict = Verdict(name)
        try:
            await function(dut, verdict)
        except Miss as miss:
            verdict.fail(str(miss))
        record(verdict.entry())
        assert verdict.passed, "; ".join(verdict.reasons)

    body.__name__ = name
    body.__qualname__ = name
    body.__module__ = function.__module__
    return cocotb.test()(body)


# RESET
async def unknowns_after_reset(dut, cycles=64):
    """Reset with unknown inputs, release it, and count the output bits ever unknown."""
    dut.ref_clk.value = 0
    dut.div_clk.value = 0
    for name in INPUTS:
        handle = getattr(dut, name)
        handle.value = BinaryValue("x" * len(handle))
    bits = {}
    checks = 0

    def look(when):
        nonlocal checks
        checks += 1
        for name in OUTPUTS:
            text = getattr(dut, name).value.binstr
            for index in count_unknown(text):
                bits.setdefault(f"{name}[{len(text) - 1 - index}]", when)

    driven = {name: getattr(dut, name).value.binstr for name in INPUTS}
    await Timer(100, "ps")
    dut.rst_n.value = 0
    await Timer(100, "ps")
    look("in reset before any clock")
    period = REF_PERIOD
    for _ in range(4):
        dut.ref_clk.value = 1
        await Timer(period // 2, "ps")
        dut.ref_clk.value = 0
        await Timer(period // 2, "ps")
    look("in reset")
    dut.rst_n.value = 1
    for k in range(cycles):
        dut.ref_clk.value = 1
        await Timer(period // 4, "ps")
        dut.div_clk.value = 1
        await Timer(period // 4, "ps")
        look(f"cycle {k} after release")
        dut.ref_clk.value = 0
        await Timer(period // 4, "ps")
        dut.div_clk.value = 0
        await Timer(period // 4, "ps")
        look(f"cycle {k} after release, falling edge")
    return bits, checks, driven
