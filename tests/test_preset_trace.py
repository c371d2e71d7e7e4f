import subprocess

import pytest

from test_rtl import CASES, FIELDS, RTL, RTL_MODULES, tool

TRACE = CASES / "preset_start_trace.txt"
STIMULUS_FIELDS = 7


def recorded():
    lines = [line.split() for line in TRACE.read_text().splitlines() if line and not line.startswith("#")]
    assert len(lines) > 3000, "recorded trace is short"
    for fields in lines:
        assert len(fields) == STIMULUS_FIELDS + len(FIELDS), f"bad line in {TRACE.name}: {fields}"
    stimulus = [" ".join(fields[:STIMULUS_FIELDS]) for fields in lines]
    outputs = [tuple(int(value) for value in fields[STIMULUS_FIELDS:]) for fields in lines]
    return stimulus, outputs


def test_recorded_trace_covers_the_preset_start():
    stimulus, outputs = recorded()
    ctrl = [int(line.split()[3]) for line in stimulus if line.split()[1] == "1" and line.split()[2] == "0"]
    assert ctrl == [1 | 2 << 1 | 1 << 3 | 4 << 5]
    locked = [out[FIELDS.index("locked")] for out in outputs]
    rises = sum(1 for a, b in zip(locked, locked[1:]) if b > a)
    falls = sum(1 for a, b in zip(locked, locked[1:]) if b < a)
    assert rises >= 2 and falls >= 2
    assert len({out[FIELDS.index("code")] for out in outputs}) > 5


def test_preset_start_matches_the_recorded_trace(tmp_path):
    # The transistor loop bench runs this start, so every output must stay
    # exactly as recorded. A deliberate change of the start is re-recorded by
    # tests/cases/record_preset_start_trace.py, which keeps the stimulus.
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    stimulus, outputs = recorded()
    sources = [CASES / "rtl_tb.sv"] + [RTL / f"{name}.sv" for name in RTL_MODULES]
    binary = tmp_path / "preset.vvp"
    result = subprocess.run([iverilog, "-g2012", "-s", "rtl_tb", "-o", str(binary)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    (tmp_path / "preset.stim").write_text("\n".join(stimulus) + "\n")
    result = subprocess.run([vvp, "-n", str(binary), f"+stimulus={tmp_path / 'preset.stim'}",
                             f"+trace={tmp_path / 'preset.trace'}"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    seen = [tuple(int(value) for value in line.split()[1:]) for line in (tmp_path / "preset.trace").read_text().splitlines()]
    assert len(seen) == len(outputs)
    for cycle, (now, before) in enumerate(zip(seen, outputs)):
        if now != before:
            difference = {name: (a, b) for name, a, b in zip(FIELDS, now, before) if a != b}
            pytest.fail(f"cycle {cycle} differs from the recorded trace, (now, recorded): {difference}")
