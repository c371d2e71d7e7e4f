import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import flow_reports as reports
from . import loop_model as lm
from .oscillator import Oscillator

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "pll_ctrl"
PLATFORM = "sky130hd"
CORES = "4"
CORNERS = ("slow", "fast")

# LOCKED LOOP
# A cold start of the logic around the model's ring, held in lock. The ring
# noise is the model bench's -99 dBc/Hz at 1 MHz at tt, and the bank spans 4
# to 1 with 11 % of fine range, as in the sequencer's tests.
BANK_BASE = 1.6e9
BANK_WEIGHTS = 3.0 / 63 * np.array([1, 2, 4, 8, 16, 32])
BANK_FINE = 0.11
BANK_UNIT = 0.02                    # share of a tracking unit, about 30 codes at 1 GHz
RING_NOISE_DBC = -99.0
SEED = 1
START_CYCLES = 4000
LOCKED_CYCLES = 2000
RESET_LINES = 4
RELEASE_LINES = 2           # edges of the reset synchroniser before the logic runs

# DIVIDED EDGES
# The testbench places a line's divided edges 2 ns apart from one offset, and
# traces the outputs 1 ns after the rising edge. An edge that the model has
# after the rising edge must come after that sample too, since it clocks the
# divider program, which drives ratio.
EDGE_SPACING = 2000         # ps
FIRST_AFTER = 1500          # ps after the rising edge
BEFORE_MAX = 3              # edges that fit between the falling and the rising edge
AFTER_MAX = 2
OUTPUTS = ("code", "band", "ratio", "bias_en", "locked", "cal_fail", "rdata", "track")

# GATE-LEVEL SIMULATION
# The kit's functional models with a unit delay on the flip-flops only, so
# that a zero-delay clock tree cannot race the data.
UNIT_DELAY = "#0.1"
SCOPE = "activity_tb/dut"


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"flow: {text}", file=sys.stderr)


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, log, env=None, cwd=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise BenchError(f"{Path(command[0]).name} stopped with {result.returncode}; see {log}\n" + "\n".join(tail))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path.read_text()


# FLOW
def flow_variables(names, work):
    """Values of the flow's own variables for the project's configuration."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise BenchError("FLOW_HOME is not set")
    command = [tool("make"), "-s", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the flow's variables could not be read: {result.stderr.strip()}")
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.split()
    for name in names:
        if len(found.get(name, [])) != 1:
            raise BenchError(f"{name} should name one Liberty file, not {found.get(name)}")
    return {name: found[name][0] for name in names}


def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", CORES))
    run([str(FLOW / "run.sh"), str(work)], work / "flow.log", env=env)
    return work / "results" / PLATFORM / DESIGN / "base"


def report(corner, liberty, results, out, vcd=None):
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, FLOW_LIB=liberty, FLOW_ODB=str(results / "6_final.odb"),
               FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(FLOW / "constraint.sdc"), FLOW_OUT=str(folder))
    if vcd is not None:
        env.update(FLOW_VCD=str(vcd), FLOW_SCOPE=SCOPE)
    run([tool("openroad"), "-no_init", "-exit", str(FLOW / "report.tcl")], folder / "openroad.log", env=env)
    return folder


def timing(folder):
    """Worst setup and hold slack and failing endpoints, read from the endpoint tables."""
    reports.unannotated_drivers(read(folder / "parasitics.rpt"))
    stated = reports.worst_slacks(read(folder / "worst.rpt"))
    setup = reports.checked_worst(reports.endpoint_slacks(read(folder / "setup.rpt"), "setup"), stated["max"])
    hold = reports.checked_worst(reports.endpoint_slacks(read(folder / "hold.rpt"), "hold"), stated["min"])
    return setup, hold, reports.ratio_step(read(folder / "ratio_step.rpt"))


# ACTIVITY
def locked_run():
    """Model rows of a cold start to lock and of LOCKED_CYCLES held in lock."""
    oscillator = Oscillator.from_bank(BANK_BASE, BANK_WEIGHTS, BANK_FINE, unit_shares=BANK_UNIT)
    loop = lm.ClosedLoop(oscillator, lm.Parameters(ring_sigma=lm.ring_sigma(RING_NOISE_DBC)), seed=SEED)
    start, _ = loop.run(START_CYCLES, lm.program(loop.parameters), stop_on_lock=True, record=True)
    locked = lm.TRACE_COLUMNS.index("locked")
    if start[-1, locked] != 1:
        raise BenchError(f"the model did not lock in {START_CYCLES} cycles")
    held, _ = loop.run(LOCKED_CYCLES, record=True)
    if not np.all(held[:, locked] == 1):
        raise BenchError("the model lost lock while held")
    return np.concatenate([start, held]), len(start)


def edge_offset(edges, before):
    """Offset (ps) of the first of a line's divided edges from its rising edge, before of them ahead of it."""
    if not 0 <= before <= edges or before > BEFORE_MAX or edges - before > AFTER_MAX:
        raise BenchError(f"{edges} divided edges in one cycle, {before} before the rising edge, do not fit "
                         f"{BEFORE_MAX} before and {AFTER_MAX} after")
    return FIRST_AFTER - EDGE_SPACING * before


def stimulus(rows):
    """Testbench lines: reset, its release, then one line a model row."""
    lines = ["0 0 6 0 0 0 100"] * RESET_LINES + ["1 0 6 0 0 0 100"] * RELEASE_LINES
    names = ("lead", "edges", "edges_before", "we", "addr", "wdata")
    column = {name: lm.TRACE_COLUMNS.index(name) for name in names}
    for row in rows:
        lead, edges, before, we, addr, wdata = (int(row[column[name]]) for name in names)
        lines.append(f"1 {we} {addr} {wdata} {lead} {edges} {edge_offset(edges, before)}")
    return lines


def compare(trace, rows):
    """The gate-level outputs must equal the model's on every cycle after the reset's release."""
    first = RESET_LINES + RELEASE_LINES
    lines = trace.splitlines()
    if len(lines) != first + len(rows):
        raise BenchError(f"the gate-level trace has {len(lines)} lines for {first + len(rows)} cycles")
    columns = [lm.TRACE_COLUMNS.index(name) for name in OUTPUTS]
    for cycle, (line, row) in enumerate(zip(lines[first:], rows)):
        fields = line.split()
        if len(fields) != 1 + len(OUTPUTS) or not all(field.isdigit() for field in fields):
            raise BenchError(f"unknown or garbled gate-level output at cycle {cycle}: {line!r}")
        seen = [int(field) for field in fields[1:]]
        wanted = [int(row[column]) for column in columns]
        if seen != wanted:
            difference = {name: (a, b) for name, a, b in zip(OUTPUTS, seen, wanted) if a != b}
            raise BenchError(f"cycle {cycle}: the routed netlist differs from the model, (netlist, model): {difference}")


def simulate_activity(sources, folder, defines=()):
    """Runs sources on the locked run in the activity testbench; returns the VCD of the locked cycles and their count."""
    for path in sources:
        if not Path(path).is_file():
            raise BenchError(f"missing {path}")
    rows, start = locked_run()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.txt").write_text("\n".join(stimulus(rows)) + "\n")
    binary = folder / "activity.vvp"
    run([tool("iverilog"), "-g2012", *defines, "-s", "activity_tb", "-o", str(binary), str(FLOW / "activity_tb.sv")]
        + [str(path) for path in sources], folder / "build.log")
    dump_from = RESET_LINES + RELEASE_LINES + start
    vcd = folder / "locked.vcd"
    run([tool("vvp"), "-n", str(binary), f"+stimulus={folder / 'stimulus.txt'}", f"+trace={folder / 'trace.txt'}",
         f"+dump={vcd}", f"+dump_from={dump_from}"], folder / "sim.log")
    compare(read(folder / "trace.txt"), rows)
    return vcd, len(rows) - start


def gate_simulation(results, out):
    """The routed netlist with the kit's functional models on the locked run."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    sources = [models / "primitives.v", models / "sky130_fd_sc_hd.v", results / "6_final.v"]
    return simulate_activity(sources, out / "activity", ("-DFUNCTIONAL", f"-DUNIT_DELAY={UNIT_DELAY}"))


def main():
    clock = time.monotonic()
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        libraries = flow_variables(["SLOW_LIB_FILES", "FAST_LIB_FILES", "TYPICAL_LIB_FILES"], out / "work")
        results = run_flow(out / "work")
        say(f"flow done in {time.monotonic() - clock:.0f} s")
        logs = out / "work" / "logs" / PLATFORM / DESIGN / "base"
        drc = out / "work" / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
        violations = reports.route_violations(read(logs / "5_2_route.log"), read(drc))

        corners = {}
        for corner in CORNERS:
            corners[corner] = report(corner, libraries[f"{corner.upper()}_LIB_FILES"], results, out)
        nets, pins = reports.antenna_violations(read(corners["slow"] / "openroad.log"))
        derate = reports.derate_pct(read(corners["slow"] / "applied.sdc"))
        slacks = {corner: timing(folder) for corner, folder in corners.items()}

        vcd, cycles = gate_simulation(results, out)
        typical = report("typical", libraries["TYPICAL_LIB_FILES"], results, out, vcd)
        power = reports.total_power(read(typical / "power.rpt"))
        pins_read = reports.figures(read(typical / "openroad.log"), ("netlist_pins", "pins_vcd"))
        size = reports.figures(read(typical / "openroad.log"), ("logic_cells", "logic_area_um2"))
    except (BenchError, reports.ReportError) as error:
        say(str(error))
        return 1

    print(f"route_violations = {violations}")
    print(f"antenna_violations = {nets}")
    print(f"antenna_pins = {pins}")
    print(f"derate_pct = {derate:.2f}")
    for corner, ((setup, setup_failing), (hold, hold_failing), (arrival, step_slack)) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.3f}")
        print(f"hold_slack_{corner}_ns = {hold:.3f}")
        print(f"setup_failing_{corner} = {setup_failing}")
        print(f"hold_failing_{corner} = {hold_failing}")
        print(f"ratio_step_arrival_{corner}_ns = {arrival:.3f}")
        print(f"ratio_step_slack_{corner}_ns = {step_slack:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"activity_cycles = {cycles}")
    print(f"annotated_pins = {pins_read['pins_vcd']:.0f}")
    print(f"netlist_pins = {pins_read['netlist_pins']:.0f}")
    print(f"cells = {size['logic_cells']:.0f}")
    print(f"cell_area_um2 = {size['logic_area_um2']:.0f}")
    print(f"wall_time_s = {time.monotonic() - clock:.0f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_time_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
