import ast
import contextlib
import os
import re
import shutil
import sys
import time
import warnings
from pathlib import Path

from .logic.verdicts import ResultError, combine, read_results, read_verdicts

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "logic"
TOP = "pll_ctrl"
MODULE = "cases"
RESET = "reset_unknowns"
SEED = "1"

# In the order of the cases module
CASE_NAMES = (
    "cold_start_locks",
    "calibration_fails",
    "align_move_is_one_period",
    "band_step_sweep",
    "hop_margin_third",
    "drift_hop_at_rung_2",
    "edge_sweep_keeps_count",
    "slewing_window_steps_up",
    "off_balance_rung_steps_up",
    "first_rung_5_is_rung_4",
    "preset_start_skips_the_step",
    "preset_relock_keeps_the_bias",
    "relock_clears_the_rung_sum",
    "ratio_change_in_lock",
    "relock_searches_again",
    "preset_relock_keeps_the_step",
    "phase_step_keeps_the_lock",
    "stuck_lead_drops_the_lock",
    "word_hop_each_way",
    "word_ends_fall_back",
    "preset_restores_the_word",
    "unequal_unit_steps",
)


# A case's docstring opens with the review findings it covers
FINDINGS = re.compile(r"(Findings? [0-9]+(?:(?:, | and )[0-9]+)*):")


class BenchError(RuntimeError):
    pass


def findings(path=CASES / "cases.py"):
    """The findings that each case's docstring names, by case."""
    try:
        tree = ast.parse(Path(path).read_text())
    except (OSError, SyntaxError) as error:
        raise BenchError(f"the cases cannot be read: {error}") from None
    found = {}
    for node in tree.body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            match = FINDINGS.match(ast.get_docstring(node) or "")
            if match:
                found[node.name] = match.group(1).lower()
    return found


def folder():
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    path.mkdir(parents=True, exist_ok=True)
    return path.resolve()


def simulate(out):
    """Build the RTL in Icarus and run every case; returns the results and verdict files."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            from cocotb.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb cannot be imported: {error}") from None
    sources = sorted(RTL.glob("*.sv"))
    if not any(source.stem == TOP for source in sources):
        raise BenchError(f"no {TOP}.sv in {RTL}")

    results = out / "results.xml"
    verdicts = out / "verdicts.jsonl"
    for stale in (results, verdicts):
        stale.unlink(missing_ok=True)

    # The runner hands sys.path to the simulator's Python as PYTHONPATH
    sys.path[:0] = [str(ROOT), str(CASES)]
    runner = get_runner("icarus")
    # The runner prints its commands, which must not mix with the figures
    try:
        with open(out / "runner.log", "w") as log, contextlib.redirect_stdout(log):
            runner.build(sources=sources, hdl_toplevel=TOP, build_dir=out / "sim_build", build_args=["-g2012"],
                         timescale=("1ps", "1ps"), always=True, log_file=out / "build.log")
            runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=out / "sim_build", test_dir=out,
                        results_xml=str(results), log_file=out / "sim.log",
                        extra_env={"LOGIC_VERDICTS": str(verdicts), "COCOTB_RANDOM_SEED": SEED})
    except SystemExit as error:
        raise BenchError(f"the simulator stopped: {error}; see {out}") from None
    return results, verdicts


def report(entries, reset, covered=None):
    lines = []
    for entry in entries:
        name = entry["case"]
        label = f"case {name} ({covered[name]})" if covered and name in covered else f"case {name}"
        if entry["passed"]:
            lines.append(f"{label}: pass")
        else:
            lines.append(f"{label}: MISS, {'; '.join(entry['reasons'])}")
    unknowns = reset["figures"].get(RESET)
    if not isinstance(unknowns, int) or unknowns < 0:
        raise ResultError("the reset test gave no count of unknown outputs")
    for bit, when in sorted(reset["figures"].get("bits", {}).items()):
        lines.append(f"reset: {bit} unknown {when}")
    failures = sum(not entry["passed"] for entry in entries)
    lines.append(f"failures = {failures}")
    lines.append(f"reset_unknowns = {unknowns}")
    return lines


def main():
    out = folder()
    started = time.monotonic()
    try:
        results, verdicts = simulate(out)
        entries = combine(CASE_NAMES + (RESET,), read_results(results), read_verdicts(verdicts))
        lines = report(entries[:-1], entries[-1], findings())
    except (BenchError, ResultError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"logic: {len(CASE_NAMES)} cases and the reset test in {time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
