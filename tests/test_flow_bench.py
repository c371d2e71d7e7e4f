import numpy as np
import pytest

from model import flow_bench as fb
from model import loop_model as lm

ROOT = fb.ROOT


def rows(*entries):
    """Model rows from (lead, edges, edges_before, we, addr, wdata) and the outputs that follow."""
    table = np.zeros((len(entries), len(lm.TRACE_COLUMNS)), dtype=np.int64)
    for row, entry in zip(table, entries):
        for name, value in zip(("lead", "edges", "edges_before", "we", "addr", "wdata", "code", "band", "ratio",
                                "bias_en", "locked", "cal_fail", "rdata", "track"), entry):
            row[lm.TRACE_COLUMNS.index(name)] = value
    return table


def test_stimulus_lines_follow_reset_and_release():
    lines = fb.stimulus(rows((1, 1, 0, 0, 6, 0), (0, 2, 1, 1, 0, 5), (0, 0, 0, 0, 6, 0)))
    assert lines[:fb.RESET_LINES] == ["0 0 6 0 0 0 100"] * fb.RESET_LINES
    assert lines[fb.RESET_LINES:fb.RESET_LINES + fb.RELEASE_LINES] == ["1 0 6 0 0 0 100"] * fb.RELEASE_LINES
    assert lines[-3:] == ["1 0 6 0 1 1 1500", "1 1 0 5 0 2 -500", "1 0 6 0 0 0 1500"]


@pytest.mark.parametrize("edges, before, first", [(1, 0, 1500), (1, 1, -500), (2, 0, 1500), (2, 2, -2500),
                                                   (3, 1, -500), (5, 3, -4500)])
def test_divided_edges_keep_their_side_of_the_rising_edge(edges, before, first):
    # Edges ahead of the rising edge lie after the falling edge at -5 ns, and
    # the rest after the sample at 1 ns and before the next falling edge
    assert fb.edge_offset(edges, before) == first
    times = [first + fb.EDGE_SPACING * j for j in range(edges)]
    assert sum(time < 0 for time in times) == before
    assert all(-5000 < time < 0 or 1000 < time < 5000 for time in times)


@pytest.mark.parametrize("edges, before", [(1, 2), (0, -1), (3, 0), (4, 4), (6, 3)])
def test_divided_edges_that_do_not_fit_fail(edges, before):
    with pytest.raises(fb.BenchError, match="do not fit"):
        fb.edge_offset(edges, before)
    with pytest.raises(fb.BenchError, match="do not fit"):
        fb.stimulus(rows((0, edges, before, 0, 6, 0)))


def test_trace_must_match_the_model_on_every_cycle():
    table = rows((0, 1, 0, 0, 6, 0, 128, 20, 2, 1, 0, 0, 9, 255), (1, 1, 1, 0, 6, 0, 127, 20, 2, 1, 1, 0, 13, 255))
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
