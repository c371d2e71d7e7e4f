import numpy as np
import pytest

from model import flow_bench as fb
from model import loop_model as lm

ROOT = fb.ROOT


def rows(*entries):
    """Model rows from (lead, edges, we, addr, wdata) and the outputs that follow."""
    table = np.zeros((len(entries), len(lm.TRACE_COLUMNS)), dtype=np.int64)
    for row, entry in zip(table, entries):
        for name, value in zip(("lead", "edges", "we", "addr", "wdata", "code", "band", "ratio", "bias_en",
                                "locked", "cal_fail", "rdata", "track"), entry):
            row[lm.TRACE_COLUMNS.index(name)] = value
    return table


def test_stimulus_lines_follow_reset_and_release():
    lines = fb.stimulus(rows((1, 1, 0, 6, 0), (0, 2, 1, 0, 5), (0, 0, 0, 6, 0)))
    assert lines[:fb.RESET_LINES] == ["0 0 6 0 0 0 100"] * fb.RESET_LINES
    assert lines[fb.RESET_LINES:fb.RESET_LINES + fb.RELEASE_LINES] == ["1 0 6 0 0 0 100"] * fb.RELEASE_LINES
    # Two or more divided edges start before the rising edge, so that they fit before the capture
    assert lines[-3:] == ["1 0 6 0 1 1 100", "1 1 0 5 0 2 -3000", "1 0 6 0 0 0 100"]
    with pytest.raises(fb.BenchError, match="5 divided edges"):
        fb.stimulus(rows((0, 5, 0, 6, 0)))


def test_trace_must_match_the_model_on_every_cycle():
    table = rows((0, 1, 0, 6, 0, 128, 20, 2, 1, 0, 0, 9, 255), (1, 1, 0, 6, 0, 127, 20, 2, 1, 1, 0, 13, 255))
    head = [f"{k} 0 0 0 0 0 0 0 0" for k in range(fb.RESET_LINES + fb.RELEASE_LINES)]
    good = head + ["6 128 20 2 1 0 0 9 255", "7 127 20 2 1 1 0 13 255"]
    fb.compare("\n".join(good), table)
    with pytest.raises(fb.BenchError, match="cycle 1.*'locked': \\(0, 1\\)"):
        fb.compare("\n".join(good[:-1] + ["7 127 20 2 1 0 0 13 255"]), table)
    with pytest.raises(fb.BenchError, match="cycle 0.*'track': \\(65280, 255\\)"):
        fb.compare("\n".join(head + ["6 128 20 2 1 0 0 9 65280", good[-1]]), table)
    with pytest.raises(fb.BenchError, match="unknown or garbled"):
        fb.compare("\n".join(good[:-1] + ["7 127 20 2 1 x 0 13 255"]), table)
    with pytest.raises(fb.BenchError, match="unknown or garbled"):
        fb.compare("\n".join(good[:-1] + ["7 127 20 2 1 1 0 13"]), table)
    with pytest.raises(fb.BenchError, match="has 7 lines"):
        fb.compare("\n".join(good[:-1]), table)


def test_flow_variables_need_the_flow(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(fb.BenchError, match="FLOW_HOME"):
        fb.flow_variables(["SLOW_LIB_FILES"], tmp_path)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(fb.BenchError, match="missing"):
        fb.timing(tmp_path)
    with pytest.raises(fb.BenchError, match="missing"):
        fb.simulate_activity([tmp_path / "nokit.v"], tmp_path / "activity")


def test_activity_testbench_reproduces_the_model_on_the_rtl(tmp_path):
    # The same testbench and locked run as the routed netlist's, on the RTL
    sources = sorted((ROOT / "rtl").glob("pll_ctrl*.sv"))
    vcd, cycles = fb.simulate_activity(sources, tmp_path)
    assert cycles == fb.LOCKED_CYCLES
    text = vcd.read_text()
    assert "$scope module dut $end" in text and "ref_clk" in text
    # The dump starts at the locked cycles, 10 ns a line after the 1 ns start
    first = int(next(line for line in text.splitlines() if line.startswith("#"))[1:])
    stimulus = (tmp_path / "stimulus.txt").read_text().splitlines()
    assert first == 1000 + 10000 * (len(stimulus) - fb.LOCKED_CYCLES)
