import json
import re

import numpy as np
import pytest

from model import logic_bench
from model.logic.analog import REF_PERIOD, Analog, AnalogError, divider_modulus, geometric_bank, tuned
from model.logic.observe import ObserveError, integral, multiplier, register_step
from model.logic.verdicts import ResultError, combine, count_unknown, read_results, read_verdicts
from model.oscillator import Oscillator

RATIO_10 = 0b010
RATIO_8 = 0b000


def flat(frequency):
    """Every band and code runs at frequency."""
    table = np.full((1, 64), frequency)
    return Oscillator((27.0,), table, table * (1 + 1e-9))


def rises(transitions):
    return [time for time, level in transitions if level == 1]


# ANALOG MODEL
def test_divided_edges_of_a_known_frequency():
    analog = Analog(flat(1e9), start_error=0.0)
    assert rises(analog.cycle(0, 0, 0, RATIO_10, 1)) == [REF_PERIOD]
    assert rises(analog.cycle(REF_PERIOD, 0, 0, RATIO_10, 1)) == [2 * REF_PERIOD]

    # 1.25 GHz over 10 is an 8 ns divided period; over 8 it is 6.4 ns
    for ratio, period in ((RATIO_10, 8000), (RATIO_8, 6400)):
        fast = Analog(flat(1.25e9), start_error=0.0)
        edges = rises(fast.cycle(0, 0, 0, ratio, 1)) + rises(fast.cycle(REF_PERIOD, 0, 0, ratio, 1))
        assert REF_PERIOD in edges and len(edges) >= 2
        assert set(np.diff(edges).tolist()) == {period}


def test_a_code_change_acts_after_the_settling():
    # Codes 0 and 255 run at 1 GHz and 1.01 GHz. From 300 ps after the edge that
    # loads 255, the divided period is 10 ns / 1.01, so the next edge is early by
    # 9.7 ns x (1 - 1 / 1.01) = 96 ps.
    oscillator = Oscillator((27.0,), np.full((1, 64), 1e9), np.full((1, 64), 1.01e9))
    analog = Analog(oscillator, settling=0.3e-9)
    assert rises(analog.cycle(0, 0, 0, RATIO_10, 1)) == [REF_PERIOD]
    assert rises(analog.cycle(REF_PERIOD, 0, 255, RATIO_10, 1)) == [2 * REF_PERIOD - 96]


def test_a_program_read_at_an_edge_sets_the_period_that_starts_there():
    # 2.5 GHz over 10 is a 4 ns divided period. The edge at 6 ns reads 11, which
    # takes back the edge at 10 ns and gives one 4.4 ns period, and the edge at
    # 10.4 ns reads 10 again.
    analog = Analog(flat(2.5e9), start_error=4e-9)
    assert rises(analog.cycle(0, 0, 0, RATIO_10, 1)) == [2000, 6000, 10000]
    assert analog.program_read(6000, RATIO_10) is None
    assert analog.program_read(6000, 0b011) == [(8200, 0)]
    assert rises(analog.cycle(REF_PERIOD, 0, 0, RATIO_10, 1)) == [10400, 14800, 19200]
    assert analog.program_read(10400, RATIO_10) == [(12400, 0), (14400, 1), (16400, 0), (18400, 1), (20400, 0)]
    assert rises(analog.cycle(2 * REF_PERIOD, 0, 0, RATIO_10, 1)) == [22400, 26400]


def test_a_program_read_after_a_code_change_takes_the_new_frequency_on():
    # Codes 0 and 255 run at 1 GHz and 1.01 GHz. The edge at 10 ns reads 11 after the
    # edge that loads 255, so its period runs 0.3 output periods at 1 GHz and 10.7 at
    # 1.01 GHz, 10.894 ns.
    oscillator = Oscillator((27.0,), np.full((1, 64), 1e9), np.full((1, 64), 1.01e9))
    analog = Analog(oscillator, settling=0.3e-9)
    assert rises(analog.cycle(0, 0, 0, RATIO_10, 1)) == [REF_PERIOD]
    assert rises(analog.cycle(REF_PERIOD, 0, 255, RATIO_10, 1)) == [2 * REF_PERIOD - 96]
    assert analog.program_read(REF_PERIOD, 0b011) == [(REF_PERIOD + 5500, 0)]
    assert rises(analog.cycle(2 * REF_PERIOD, 0, 255, RATIO_10, 1)) == [2 * REF_PERIOD + 894]


def test_a_program_read_without_its_edge_or_with_a_bad_ratio_fails():
    analog = Analog(flat(1e9), start_error=0.0)
    analog.cycle(0, 0, 0, RATIO_10, 1)
    with pytest.raises(AnalogError, match="no divided edge at 9999"):
        analog.program_read(REF_PERIOD - 1, RATIO_10)
    with pytest.raises(AnalogError):
        analog.program_read(REF_PERIOD, 8)


def test_a_swallowed_period_delays_the_edges_after_the_known_ones():
    # At 1 GHz and N = 10 three dropped output periods move every later edge by 3 ns
    analog = Analog(flat(1e9), start_error=0.0)
    assert rises(analog.cycle(0, 0, 0, RATIO_10, 1)) == [REF_PERIOD]
    analog.swallow(3)
    assert rises(analog.cycle(REF_PERIOD, 0, 0, RATIO_10, 1)) == []
    assert rises(analog.cycle(2 * REF_PERIOD, 0, 0, RATIO_10, 1)) == [2 * REF_PERIOD + 3000]
    with pytest.raises(AnalogError):
        analog.swallow(0)

    # A program read at an edge before the drop keeps the dropped periods
    analog = Analog(flat(1e9), start_error=0.0)
    analog.cycle(0, 0, 0, RATIO_10, 1)
    analog.swallow(3)
    analog.program_read(REF_PERIOD, 0b011)
    assert rises(analog.cycle(REF_PERIOD, 0, 0, RATIO_10, 1)) == []
    assert rises(analog.cycle(2 * REF_PERIOD, 0, 0, RATIO_10, 1)) == [2 * REF_PERIOD + 4000]
    with pytest.raises(AnalogError):
        Analog(flat(1e9)).swallow(1)


def test_a_frequency_step_scales_the_divided_period():
    # 8 % slower makes the 10 ns divided period 10.87 ns from 300 ps after the edge
    analog = Analog(flat(1e9), start_error=0.0)
    analog.cycle(0, 0, 0, RATIO_10, 1)
    analog.scale = 0.92
    assert rises(analog.cycle(REF_PERIOD, 0, 0, RATIO_10, 1)) == []
    assert rises(analog.cycle(2 * REF_PERIOD, 0, 0, RATIO_10, 1)) == [2 * REF_PERIOD + round(9700 * (1 / 0.92 - 1))]


def test_lead_is_one_when_the_divided_edge_comes_first():
    for error, lead in ((50e-12, True), (-50e-12, False)):
        analog = Analog(flat(1e9), start_error=error)
        analog.cycle(0, 0, 0, RATIO_10, 1)
        analog.cycle(REF_PERIOD, 0, 0, RATIO_10, 1)
        assert analog.decide(REF_PERIOD) is lead
        assert analog.error(REF_PERIOD) == pytest.approx(error)


def test_offset_moves_the_decision():
    # A divided edge 50 ps late reads as early with an offset of 60 ps, and not with 40
    for offset, lead in ((60e-12, True), (40e-12, False)):
        analog = Analog(flat(1e9), start_error=-50e-12, offset=offset)
        analog.cycle(0, 0, 0, RATIO_10, 1)
        analog.cycle(REF_PERIOD, 0, 0, RATIO_10, 1)
        assert analog.decide(REF_PERIOD) is lead


def test_no_edges_without_bias_and_bad_settings_fail():
    analog = Analog(flat(1e9))
    assert analog.cycle(0, 0, 0, RATIO_10, 0) == []
    assert analog.decide(0) is False
    assert divider_modulus(0b010) == 10 and divider_modulus(0b001) == 9
    with pytest.raises(AnalogError):
        divider_modulus(8)
    with pytest.raises(AnalogError):
        Analog(flat(1e9), settling=0.0)
    with pytest.raises(AnalogError):
        Analog(flat(1e9), offset=4.8e-9)


def test_tables_hit_the_target_and_the_overlap():
    bank = geometric_bank(1e9, 32, 0.1, 1 / 3)
    assert bank.frequency(32, 127.5) == pytest.approx(1e9)
    assert bank.band_step(32) == pytest.approx(170.0)
    moved = tuned(bank, 32, 200, 1e9)
    assert moved.centre(32, 1e9) == pytest.approx(200)


# OBSERVATION
def test_multiplier_names_the_rung():
    leads = [k % 2 for k in range(32)]
    codes = [100 - 6 if lead else 100 + 6 for lead in leads]
    assert multiplier(codes, leads, 0.1875)[0] == 32
    codes = [100 - 3 if lead else 100 + 3 for lead in leads]
    assert multiplier(codes, leads, 0.1875)[0] == 16
    codes = [100 - 1 if lead else 100 + 1 for lead in leads]
    assert multiplier(codes, leads, 0.1875)[0] == 4
    # Tracking: the shaped code moves by one on half of the sign changes
    codes = [100 + (k % 4 == 1) for k in range(32)]
    assert multiplier(codes, leads, 0.1875)[0] == 1
    with pytest.raises(ObserveError):
        multiplier([100] * 8, [1] * 8, 0.1875)


def test_integral_behind_a_code():
    # A lead lowers the word below the integral by the proportional step
    assert integral(97, 1, 3.0) == 100
    assert integral(103, 0, 3.0) == 100
    assert register_step(8 << 3 | 6) == 0.375


# RESET COUNT
def test_unknown_bits_are_counted():
    assert count_unknown("0110") == []
    assert count_unknown("01xz10") == [2, 3]
    assert count_unknown("ZZ") == [0, 1]
    for garbled in ("", "0120", "ab"):
        with pytest.raises(ResultError):
            count_unknown(garbled)


# RESULT FILES
XML = """<testsuites name="results"><testsuite name="all">
<testcase name="one" classname="cases" />
<testcase name="two" classname="cases"><failure message="failed" /></testcase>
</testsuite></testsuites>"""


def verdict_lines(*entries):
    return "".join(json.dumps(entry) + "\n" for entry in entries)


ONE = {"case": "one", "passed": True, "reasons": [], "figures": {}}
TWO = {"case": "two", "passed": False, "reasons": ["no hop"], "figures": {}}


def test_results_and_verdicts_combine(tmp_path):
    (tmp_path / "results.xml").write_text(XML)
    (tmp_path / "verdicts.jsonl").write_text(verdict_lines(ONE, TWO))
    results = read_results(tmp_path / "results.xml")
    assert results == {"one": True, "two": False}
    entries = combine(["one", "two"], results, read_verdicts(tmp_path / "verdicts.jsonl"))
    assert [entry["passed"] for entry in entries] == [True, False]


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite>", "<testsuites></testsuites>", "not xml"])
def test_garbled_results_fail(tmp_path, text):
    (tmp_path / "results.xml").write_text(text)
    with pytest.raises(ResultError):
        read_results(tmp_path / "results.xml")


def test_missing_files_fail(tmp_path):
    with pytest.raises(ResultError):
        read_results(tmp_path / "results.xml")
    with pytest.raises(ResultError):
        read_verdicts(tmp_path / "verdicts.jsonl")


def test_crashed_or_disagreeing_cases_fail(tmp_path):
    results = {"one": True, "two": False}
    with pytest.raises(ResultError, match="crashed"):
        combine(["one", "two"], results, {"one": ONE})
    with pytest.raises(ResultError, match="did not run"):
        combine(["one", "three"], results, {"one": ONE})
    with pytest.raises(ResultError, match="disagree"):
        combine(["one", "two"], results, {"one": ONE, "two": dict(TWO, passed=True, reasons=[])})
    for text in ("{not json}\n", json.dumps({"case": "one"}) + "\n",
                 json.dumps(dict(ONE, passed=True, reasons=["x"])) + "\n", verdict_lines(ONE, ONE)):
        (tmp_path / "verdicts.jsonl").write_text(text)
        with pytest.raises(ResultError):
            read_verdicts(tmp_path / "verdicts.jsonl")


# BENCH
def test_bench_prints_no_figure_without_results(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "results.xml").write_text("<testsuites>")
    (tmp_path / "verdicts.jsonl").write_text("")
    monkeypatch.setattr(logic_bench, "simulate", lambda out: (out / "results.xml", out / "verdicts.jsonl"))
    assert logic_bench.main() == 1
    assert not re.search(r"^\w+ = ", capsys.readouterr().out, re.M)


def test_bench_counts_failures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "CASE_NAMES", ("one", "two"))
    cases = "".join(f'<testcase name="{name}" />' for name in ("one", "reset_unknowns"))
    (tmp_path / "results.xml").write_text(
        f'<testsuites><testsuite>{cases}<testcase name="two"><failure /></testcase></testsuite></testsuites>')
    reset = {"case": "reset_unknowns", "passed": True, "reasons": [],
             "figures": {"reset_unknowns": 2, "bits": {"code[0]": "in reset", "band[5]": "in reset"}}}
    (tmp_path / "verdicts.jsonl").write_text(verdict_lines(ONE, TWO, reset))
    monkeypatch.setattr(logic_bench, "simulate", lambda out: (out / "results.xml", out / "verdicts.jsonl"))
    assert logic_bench.main() == 0
    figures = dict(re.findall(r"^(\w+) = (\d+)$", capsys.readouterr().out, re.M))
    assert figures == {"failures": "1", "reset_unknowns": "2"}


# CASE LABELS
def test_each_case_is_labelled_with_the_findings_its_docstring_opens_with(tmp_path):
    cases = tmp_path / "cases.py"
    cases.write_text('async def one(dut, verdict):\n    """Finding 54: the step on one unit."""\n\n\n'
                     'async def two(dut, verdict):\n    """Findings 14 and 26: a hop at rung 2."""\n\n\n'
                     'async def three(dut, verdict):\n    """A hop, see finding 12."""\n\n\n'
                     'def four():\n    pass\n')
    covered = logic_bench.findings(cases)
    assert covered == {"one": "finding 54", "two": "findings 14 and 26"}

    entries = [{"case": "one", "passed": True, "reasons": []}, {"case": "two", "passed": False, "reasons": ["late"]},
               {"case": "three", "passed": True, "reasons": []}]
    lines = logic_bench.report(entries, {"figures": {"reset_unknowns": 0}}, covered)
    assert lines[:3] == ["case one (finding 54): pass", "case two (findings 14 and 26): MISS, late", "case three: pass"]
    assert lines[-2:] == ["failures = 1", "reset_unknowns = 0"]


def test_the_product_cases_name_findings_54_to_57():
    named = " ".join(logic_bench.findings().values())
    for number in (54, 55, 56, 57):
        assert f"finding {number}" in named


def test_unreadable_cases_fail(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.findings(tmp_path / "missing.py")
    garbled = tmp_path / "cases.py"
    garbled.write_text("async def one(:\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.findings(garbled)
