"""Re-record the outputs of preset_start_trace.txt from the RTL for its own stimulus.

Run from the repository root after a deliberate change of the preset start:
    .venv/bin/python tests/cases/record_preset_start_trace.py [output]
The stimulus columns are kept exactly, so the transistor loop bench's start is unchanged.
"""
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]
from test_rtl import CASES, FIELDS, RTL, RTL_MODULES  # noqa: E402

TRACE = CASES / "preset_start_trace.txt"
STIMULUS_FIELDS = 7
GENERATED = "# Outputs generated from the RTL by tests/cases/record_preset_start_trace.py; do not edit."


def main(output):
    lines = TRACE.read_text().splitlines()
    header = [GENERATED] + [line for line in lines if line.startswith("#") and line != GENERATED]
    rows = [line.split() for line in lines if line and not line.startswith("#")]
    # An added output leaves the recorded rows short of the new columns
    if any(len(fields) < STIMULUS_FIELDS or len(fields) > STIMULUS_FIELDS + len(FIELDS) for fields in rows):
        sys.exit(f"{TRACE.name} has a line of the wrong length")
    stimulus = [" ".join(fields[:STIMULUS_FIELDS]) for fields in rows]

    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if not path]
    if missing:
        sys.exit(f"not on PATH: {', '.join(missing)}")
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        sources = [CASES / "rtl_tb.sv"] + [RTL / f"{name}.sv" for name in RTL_MODULES]
        subprocess.run([tools["iverilog"], "-g2012", "-s", "rtl_tb", "-o", str(folder / "tb.vvp")]
                       + [str(s) for s in sources], check=True)
        (folder / "preset.stim").write_text("\n".join(stimulus) + "\n")
        subprocess.run([tools["vvp"], "-n", str(folder / "tb.vvp"), f"+stimulus={folder / 'preset.stim'}",
                        f"+trace={folder / 'preset.trace'}"], check=True, capture_output=True, timeout=120)
        outputs = [line.split()[1:] for line in (folder / "preset.trace").read_text().splitlines()]
    if len(outputs) != len(stimulus) or any(len(fields) != len(FIELDS) for fields in outputs):
        sys.exit(f"the testbench traced {len(outputs)} cycles for {len(stimulus)} lines of stimulus")

    text = header + [f"{line}  {' '.join(fields)}" for line, fields in zip(stimulus, outputs)]
    Path(output).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else TRACE)
