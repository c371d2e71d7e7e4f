import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import divider_moves as dm
from model import raw

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SETTING = {"header": "/kit/header.spice", "netlist": "/kit/cells.spice", "dir": "/run", "vdd": "1.8", "corner": "tt"}
DIVIDER_DELAY = 0.63e-9       # input edge to divided edge


def clock_and_divided(ratio, counts, delay=DIVIDER_DELAY, start=1e-9):
    """Input-clock edges and the divided edges that a divider of the given moduli makes from them."""
    period = dm.REF_PERIOD / ratio
    clock = start + period * np.arange(sum(counts) + 3)
    divided = clock[np.concatenate([[0], np.cumsum(counts)])] + delay
    return clock, divided


# MODULI
@pytest.mark.parametrize("counts", [[10, 10, 11, 10, 9, 10], [9, 10, 10, 11, 10, 12]])
def test_moduli_of_known_periods(counts):
    clock, divided = clock_and_divided(10, counts)
    assert list(dm.moduli(divided, clock)) == counts


def test_moduli_with_a_ripple_longer_than_an_input_period():
    clock, divided = clock_and_divided(9, [9, 8, 9, 10, 9], delay=1.6e-9)
    assert list(dm.moduli(divided, clock)) == [9, 8, 9, 10, 9]


def test_late_divided_edge_keeps_the_sum_and_shows_its_shift():
    clock, divided = clock_and_divided(9, [9, 10, 9, 9])
    period = dm.REF_PERIOD / 9
    late = divided.copy()
    late[2] += 0.56 * period
    counts = dm.moduli(late, clock)
    assert list(counts) == [9, 11, 8, 9]
    assert counts[1] + counts[2] == 19
    shifts = dm.edge_shifts(late, clock)
    assert shifts[2] == pytest.approx(-0.44 * period, abs=1e-15)
    assert np.abs(np.delete(shifts, 2)).max() < 1e-15
    early = divided.copy()
    early[2] -= 0.3 * period
    assert dm.edge_shifts(early, clock)[2] == pytest.approx(-0.3 * period, abs=1e-15)
    assert list(dm.moduli(early, clock)) == [9, 10, 9, 9]


def test_missing_or_doubled_input_edge_fails():
    clock, divided = clock_and_divided(10, [10, 10, 10, 10])
    middle = np.searchsorted(clock, divided[2]) - 3
    with pytest.raises(dm.MovesError):
        dm.moduli(divided, np.delete(clock, middle))
    with pytest.raises(dm.MovesError):
        dm.moduli(divided, np.sort(np.append(clock, clock[middle] + 0.4e-9)))


@pytest.mark.parametrize("garble", ["nan", "backwards", "one edge", "clock short"])
def test_garbled_moduli_input_fails(garble):
    clock, divided = clock_and_divided(10, [10, 10, 10])
    if garble == "nan":
        divided[1] = np.nan
    elif garble == "backwards":
        divided = divided[::-1]
    elif garble == "one edge":
        divided = divided[:1]
    else:
        clock = clock[clock < divided[-2]]
    with pytest.raises(dm.MovesError):
        dm.moduli(divided, clock)


# NET MOVES
def moves_case(ratio, windows, phase=6e-9):
    """Divided edges of consecutive moves, each over the moduli of its window, the first after settled periods."""
    settled = [ratio] * 3
    counts = settled + [count for window in windows for count in window]
    clock, divided = clock_and_divided(ratio, counts)
    issues, index = [], len(settled)
    for window in windows:
        # The issuing edge falls inside the first period of its window
        issues.append(divided[index] + phase)
        index += len(window)
    return clock, divided, np.array(issues), divided[-1] + 1e-9


def test_right_lost_reversed_and_doubled_moves_at_ratio_10():
    windows = [(11, 10, 10), (10, 10, 10), (10, 9, 10), (11, 11, 10), (9, 10, 10), (10, 10, 10), (11, 10, 10)]
    clock, divided, issues, end = moves_case(10, windows)
    counts = dm.moduli(divided, clock)
    found = dm.net_moves(10, divided, counts, issues, end)
    assert [window for window, _ in found] == windows
    assert [net for _, net in found] == [1, 0, -1, 2, -1, 0, 1]


def test_moves_read_twice_at_ratio_9():
    windows = [(8, 8, 9), (9, 10, 10), (8, 9, 9), (10, 9, 9)]
    clock, divided, issues, end = moves_case(9, windows, phase=1e-9)
    found = dm.net_moves(9, divided, dm.moduli(divided, clock), issues, end)
    assert [net for _, net in found] == [-2, 2, -1, 1]


def test_period_under_way_at_the_issue_belongs_to_the_move():
    # An issue late in a period that comes out long counts that period
    windows = [(11, 10, 10), (10, 10, 10)]
    clock, divided, issues, end = moves_case(10, windows, phase=9.5e-9)
    found = dm.net_moves(10, divided, dm.moduli(divided, clock), issues, end)
    assert [net for _, net in found] == [1, 0]


@pytest.mark.parametrize("direction, net, right", [(dm.LATER, 1, True), (dm.LATER, -1, False), (dm.LATER, 0, False),
                                                   (dm.EARLIER, -1, True), (dm.EARLIER, 1, False),
                                                   (dm.EARLIER, -2, False), (dm.LATER, 2, False)])
def test_verdict_wants_one_period_in_the_direction(direction, net, right):
    move = dm.Move(10, direction, 5e-9, net=net)
    assert move.right is right
    assert ("right" if right else "wrong") in move.line()


@pytest.mark.parametrize("order", [1, -1])
def test_wrong_moves_are_counted_by_ratio_in_either_order(order):
    moves = [dm.Move(8, dm.LATER, 1e-9, net=1), dm.Move(9, dm.LATER, 1e-9, net=2), dm.Move(9, dm.EARLIER, 1e-9, net=-2),
             dm.Move(10, dm.EARLIER, 1e-9, net=0), dm.Move(10, dm.EARLIER, 2e-9, net=1), dm.Move(10, dm.LATER, 1e-9, net=1),
             dm.Move(10, dm.LATER, 2e-9, net=0)][::order]
    total, counts = dm.wrong_counts(moves)
    assert total == 5
    assert counts == {8: 0, 9: 2, 10: 3}


def test_no_moves_fail():
    with pytest.raises(dm.MovesError):
        dm.wrong_counts([])


def test_phase_of_each_issue():
    clock, divided, issues, _ = moves_case(10, [(10, 10, 10), (10, 10, 10)], phase=7.3e-9)
    assert dm.phases_of(divided, issues) == pytest.approx([7.3e-9, 7.3e-9], abs=1e-15)


def test_one_long_period_can_fill_a_window_at_ratio_8():
    windows = [(9,), (8, 8), (9,)]
    clock, divided, issues, end = moves_case(8, windows, phase=0.5e-9)
    found = dm.net_moves(8, divided, dm.moduli(divided, clock), issues, end)
    assert found == [((9,), 1), ((8, 8), 0), ((9,), 1)]


def test_lost_divided_edge_fails():
    clock, divided = clock_and_divided(10, [10, 10, 10, 10, 10])
    with pytest.raises(dm.MovesError):
        dm.moduli(np.delete(divided, 3), clock)


@pytest.mark.parametrize("garble", ["too few divided edges", "nan issue", "issue first", "end early", "moduli short"])
def test_garbled_move_input_fails(garble):
    clock, divided, issues, end = moves_case(10, [(11, 10, 10), (10, 10, 10)])
    counts = dm.moduli(divided, clock)
    if garble == "too few divided edges":
        divided, counts = divided[:-3], counts[:-3]
    elif garble == "nan issue":
        issues[0] = np.nan
    elif garble == "issue first":
        issues[0] = divided[0] - 1e-9
    elif garble == "end early":
        end = issues[-1]
    else:
        counts = counts[:-1]
    with pytest.raises(dm.MovesError):
        dm.net_moves(10, divided, counts, issues, end)


def test_unsettled_clock_before_the_first_move_fails():
    clock, divided = clock_and_divided(10, [10, 10, 10, 10])
    dm.settled(10, dm.moduli(divided, clock), divided, divided[-1] + 1e-9)
    clock, divided = clock_and_divided(10, [10, 10, 11, 10])
    with pytest.raises(dm.MovesError):
        dm.settled(10, dm.moduli(divided, clock), divided, divided[-1] + 1e-9)


# LOGIC'S LINES
DIVIDED_EDGES = 3e-9 + 10e-9 * np.arange(12)


def program_wave(base, steps, stop=120e-9, vdd=1.8):
    """Divided clock with rising edges at DIVIDED_EDGES, and ratio lines at base, moved by each (start, end, program)."""
    t = np.arange(0.0, stop, 10e-12)
    word = np.full(t.size, base)
    for start, end, moved in steps:
        word[(t >= start) & (t < end)] = moved
    divided = ((t - DIVIDED_EDGES[0]) % 10e-9 < 5e-9) & (t >= DIVIDED_EDGES[0])
    return {"time": t, "v(div)": divided * vdd, **{f"v(ratio{bit})": (word >> bit & 1) * vdd for bit in range(3)}}


def stepped(issue, moved):
    """The logic's step of a move issued at issue: the period from the second divided edge after it, delayed."""
    first = DIVIDED_EDGES[DIVIDED_EDGES > issue][1]
    return first + dm.LOGIC_DELAY, first + 10e-9 + dm.LOGIC_DELAY, moved


@pytest.mark.parametrize("phase", [0.5e-9, 5e-9, 9.5e-9])
def test_program_lines_follow_each_move(phase):
    issues = [DIVIDED_EDGES[1] + phase, DIVIDED_EDGES[5] + phase]
    moves = [dm.Move(10, dm.LATER, phase, issue=issues[0]), dm.Move(10, dm.EARLIER, phase, issue=issues[1])]
    dm.check_program(program_wave(2, [stepped(issues[0], 3), stepped(issues[1], 1)]), 1.8, 10, moves)


@pytest.mark.parametrize("wave", ["swapped", "held", "missing", "at the reference edge", "one edge early",
                                  "one edge late", "no divided edges"])
def test_wrong_program_lines_fail(wave):
    issues = [DIVIDED_EDGES[1] + 6e-9, DIVIDED_EDGES[5] + 6e-9]
    moves = [dm.Move(9, dm.LATER, 6e-9, issue=issues[0]), dm.Move(9, dm.EARLIER, 6e-9, issue=issues[1])]
    later, earlier = stepped(issues[0], 2), stepped(issues[1], 0)
    steps = {"swapped": [later[:2] + (0,), earlier[:2] + (2,)],
             "held": [(later[0], later[1] + 10e-9, 2), earlier],
             "missing": [later],
             "at the reference edge": [(issue + dm.LOGIC_DELAY, issue + dm.LOGIC_DELAY + 10e-9, moved)
                                       for issue, moved in zip(issues, (2, 0))],
             "one edge early": [(start - 10e-9, end - 10e-9, moved) for start, end, moved in (later, earlier)],
             "one edge late": [(start + 10e-9, end + 10e-9, moved) for start, end, moved in (later, earlier)],
             "no divided edges": [later, earlier]}[wave]
    lines = program_wave(1, steps)
    if wave == "no divided edges":
        lines["v(div)"] = np.zeros(lines["time"].size)
    with pytest.raises(dm.MovesError):
        dm.check_program(lines, 1.8, 9, moves)


def test_each_move_has_exactly_one_reference_edge():
    moves = [dm.Move(10, dm.LATER, 5e-9, source=20e-9), dm.Move(10, dm.LATER, 5e-9, source=40e-9)]
    found = dm.issuing_edges(np.array([10.13e-9, 20.13e-9, 30.13e-9, 40.13e-9]), moves)
    assert found == pytest.approx([20.13e-9, 40.13e-9], abs=1e-18)
    with pytest.raises(dm.MovesError):
        dm.issuing_edges(np.array([10.13e-9, 30.13e-9, 40.13e-9]), moves)
    with pytest.raises(dm.MovesError):
        dm.issuing_edges(np.array([20.13e-9, 20.9e-9, 40.13e-9]), moves)


# TABLE
@pytest.mark.parametrize("ratio", [8, 10])
def test_move_table_lines_up_both_directions_with_ascending_phases(monkeypatch, ratio):
    phases = dm.target_phases(4)

    def measured(setting, folder, ratio, phases):
        moves = dm.plan(ratio, phases)
        for move in moves:
            move.net = move.direction if move.target < 5e-9 else -2 * move.direction + int(move.target * 1e9)
        return moves

    monkeypatch.setattr(dm, "run_ratio", measured)
    table = dm.measure_moves(SETTING, "/run", ratio, phases)
    assert table.ratio == ratio
    assert list(table.phases) == list(phases)
    assert list(table.later) == [1, 1, 4, 6]
    if ratio == 8:
        assert np.all(np.isnan(table.earlier))
    else:
        assert list(table.earlier) == [-1, -1, 8, 10]


# PLAN
def test_phases_spread_evenly_across_the_divided_period():
    phases = dm.target_phases(12)
    assert np.diff(phases) == pytest.approx(np.full(11, 10e-9 / 12), abs=1e-18)
    assert phases[0] > 0 and phases[-1] < 10e-9
    assert np.max(np.diff(phases)) <= 1e-9, "a window 1 ns wide must hold a phase"


def test_plan_issues_no_earlier_move_at_8():
    phases = dm.target_phases(4)
    assert [(move.direction, move.target) for move in dm.plan(8, phases)] == [(dm.LATER, phase) for phase in phases[::-1]]


def test_plan_follows_the_divided_edge_as_each_move_shifts_it():
    # A later move shifts the divided edge one input period later, which takes
    # the reference's phase down by as much, so later moves run down the phases
    phases = dm.target_phases(10)
    moves = dm.plan(10, phases)
    assert [move.direction for move in moves] == [dm.LATER] * 10 + [dm.EARLIER] * 10
    assert [move.target for move in moves] == list(phases[::-1]) + list(phases)


@pytest.mark.parametrize("phases", [[], [1e-9, np.nan], [2e-9, 1e-9], [1e-9, 10e-9], [-1e-9, 1e-9]])
def test_garbled_phases_fail(phases):
    with pytest.raises(dm.MovesError):
        dm.plan(10, phases)


def test_unknown_ratio_fails():
    with pytest.raises(dm.MovesError):
        dm.program(11)


# PLACEMENT
class FakeSession:
    """Time that only moves forward, and the reference source's alters as the bench makes them."""

    def __init__(self, now):
        self.time = now
        self.alters = []

    def now(self):
        return self.time

    def advance(self, stops, go):
        stop = float(re.search(r"time >= (\S+)", stops[0])[1])
        assert stop >= self.time - 1e-15, "a session cannot run backwards"
        self.time = stop
        return stop

    def command(self, *lines):
        for line in lines:
            found = re.match(r"alter @vclock\[pulse\] = \[ (.*) \]$", line)
            assert found, line
            self.alters.append((self.time, [float(word) for word in found[1].split()]))


def placed(first_divided, phase, delay=5e-9, now=40e-9):
    session = FakeSession(now)
    bench = dm.Bench(session, 1.8, 10, delay)
    bench.buffer = 0.15e-9
    bench.edges = lambda name: first_divided + dm.REF_PERIOD * np.arange(30)[
        first_divided + dm.REF_PERIOD * np.arange(30) <= session.now()]
    return session, bench, bench.place(phase)


@pytest.mark.parametrize("first_divided, phase", [(1.2e-9, 3e-9), (1.2e-9, 9.9e-9), (4.0e-9, 0.4e-9), (7.7e-9, 5.1e-9)])
def test_placement_puts_the_issuing_edge_at_the_phase(first_divided, phase):
    session, bench, source = placed(first_divided, phase)
    buffered = source + bench.buffer
    assert (buffered - first_divided) % dm.REF_PERIOD == pytest.approx(phase, abs=1e-15)
    # The edge comes after the last read, and the read is late in its low phase
    assert source - dm.LOW_MARGIN / 2 > session.now() > source - dm.LOW_MARGIN - dm.LATE
    for at, values in session.alters:
        delay = values[2] + dm.REF_EDGE / 2
        assert values[-1] == dm.REF_PERIOD
        assert (at - delay) % dm.REF_PERIOD > dm.REF_PERIOD / 2, "the new waveform must be low at the alter"
    if not session.alters:
        assert bench.delay == 5e-9


def test_a_shift_over_half_a_period_takes_two_alters_each_in_both_low_phases():
    session, bench, source = placed(1.2e-9, 9.4e-9 - 4.9e-9, delay=0.0)
    old = 0.0
    assert len(session.alters) == 2
    for at, values in session.alters:
        new = values[2] + dm.REF_EDGE / 2
        for delay in (old, new):
            assert dm.REF_PERIOD / 2 + dm.LOW_MARGIN / 2 < (at - delay) % dm.REF_PERIOD < dm.REF_PERIOD - dm.LOW_MARGIN / 2
        old = new
    assert (source + bench.buffer - 1.2e-9) % dm.REF_PERIOD == pytest.approx(4.5e-9, abs=1e-15)


def test_placement_that_never_settles_fails():
    session = FakeSession(40e-9)
    bench = dm.Bench(session, 1.8, 10, 5e-9)
    bench.buffer = 0.15e-9
    # A divided clock that slips by 3 ns at every read never lets the shift hold
    reads = iter(range(100))
    bench.edges = lambda name: np.array([1e-9, 11e-9 + 3e-9 * next(reads)])
    with pytest.raises(dm.MovesError):
        bench.place(5e-9)


def square(edges, stop, vdd=1.8, rise=50e-12, high=5e-9):
    """A wave that rises through mid-swing at each of edges and falls high later, up to stop."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, vdd), (edge + high - rise / 2, vdd), (edge + high + rise / 2, 0.0)]
    points.append((stop, 0.0))
    t, v = np.array(points).T
    return {"time": t, "v": v}


@pytest.mark.parametrize("buffer", [0.128e-9, 0.31e-9])
def test_buffer_delay_is_read_from_the_reference_edges(buffer):
    session = FakeSession(26e-9)
    wave = square([1e-9 + buffer, 11e-9 + buffer, 21e-9 + buffer], 26e-9, high=3e-9)
    session.vectors = lambda names: {"time": wave["time"], names[0]: wave["v"]}
    bench = dm.Bench(session, 1.8, 10, 1e-9)
    bench.learn_buffer()
    assert bench.buffer == pytest.approx(buffer, abs=1e-15)


@pytest.mark.parametrize("edges", [[21.128e-9], [1.128e-9, 11.128e-9, 21.128e-9 + 1.2e-9]])
def test_missing_or_slow_reference_edge_fails(edges):
    session = FakeSession(26e-9)
    wave = square(edges, 26e-9, high=3e-9)
    session.vectors = lambda names: {"time": wave["time"], names[0]: wave["v"]}
    bench = dm.Bench(session, 1.8, 10, 1e-9)
    with pytest.raises(dm.MovesError):
        bench.learn_buffer()


class Recorder(FakeSession):
    """A session that lands late by a set amount and records the stop conditions."""

    def __init__(self, now, late):
        super().__init__(now)
        self.late = late
        self.stops = []

    def advance(self, stops, go):
        self.stops.append((stops, go))
        self.time = float(re.search(r"time >= (\S+)", stops[0])[1]) + self.late
        return self.time


def test_stops_fire_on_or_after_their_time():
    session = Recorder(40e-9, 30e-12)
    bench = dm.Bench(session, 1.8, 9, 5e-9)
    bench.start("tran 49.7p 1u", 26e-9)
    bench.run_to(301.7673e-9)
    assert session.stops == [(["stop when time >= 2.600000000e-08"], "tran 49.7p 1u"),
                             (["stop when time >= 3.017673000e-07"], "resume")]


class MoveSession(Recorder):
    """A session that lands on time and records the move lines' alters."""

    def __init__(self, now):
        super().__init__(now, 0.0)
        self.lines = []

    def command(self, *lines):
        self.lines += [(self.time, line) for line in lines]


@pytest.mark.parametrize("direction", [dm.LATER, dm.EARLIER])
def test_issue_runs_past_the_step_of_its_move(direction):
    # The step's divided period ends at most three reference periods and one
    # input period (1.25 ns at ratio 8) after the reference edge, and its
    # program must be back at base before the next placement reads the clock
    session = MoveSession(40e-9)
    bench = dm.Bench(session, 1.8, 8, 5e-9)
    bench.place = lambda phase: 55e-9
    bench.issue(dm.Move(8, direction, 3e-9))
    level = "1.8" if direction == dm.LATER else "0.0"
    assert [line for _, line in session.lines] == [f"alter vlater dc = {level}", "alter vmove dc = 1.8",
                                                   "alter vmove dc = 0"]
    high, low = session.lines[1][0], session.lines[2][0]
    assert high < 55e-9 < low < 55e-9 + dm.REF_PERIOD
    assert session.time > 55e-9 + 3 * dm.REF_PERIOD + 1.25e-9 + dm.LOGIC_DELAY + dm.LOW_MARGIN
    assert session.time < 55e-9 + dm.MOVE_PERIODS * dm.REF_PERIOD - dm.SHIFT_LIMIT


@pytest.mark.parametrize("late", [-1e-12, dm.MAX_STEP + 1e-12, 384e-9])
def test_a_missed_stop_fails(late):
    bench = dm.Bench(Recorder(40e-9, late), 1.8, 9, 5e-9)
    with pytest.raises(dm.MovesError):
        bench.run_to(301.7673e-9)


# DECK
def test_deck_builds_the_divider_as_the_core_does():
    text = dm.deck(SETTING, 10, 5e-9)
    lines = text.splitlines()
    assert lines[0] == "divider alignment moves at ratio 10"
    assert lines[-1] == ".end"
    assert "xdiv dco_clk ratio0 ratio1 ratio2 div vdda 0 divider" in lines
    for load in ("cw_dco dco_clk 0 10f", "cw_div div 0 10f", "xout dco_clk clk_out vdda 0 clk_buffer", "cload clk_out 0 1p",
                 "xpd ref_clk div lead vdda 0 bbpd", "xcount div vdda 0 0 vdda vdda count sky130_fd_sc_hd__dfxtp_1",
                 "xrefbuf ref_in 0 0 vdda vdda ref_clk sky130_fd_sc_hd__clkbuf_4"):
        assert load in lines, load
    assert f'.include "{SETTING["header"]}"' in lines and f'.include "{SETTING["netlist"]}"' in lines
    assert f'.include "{ROOT / "cells" / "divider.spice"}"' in lines


def test_restorer_matches_the_ring():
    ring = (ROOT / "cells" / "dco_ring.spice").read_text()
    deck = dm.deck(SETTING, 9, 5e-9)
    for name in ("xr3p", "xr3n"):
        wanted = re.search(rf"^{name} \S+ \S+ \S+ \S+ (\S+) ([^$]*?)\s*\$", ring, re.M)
        found = re.search(rf"^{name} dco_clk rb \S+ \S+ (\S+) (.*)$", deck, re.M)
        assert found and wanted, name
        assert (found[1], found[2].split()) == (wanted[1], wanted[2].split())


@pytest.mark.parametrize("ratio", [8, 9, 10])
def test_deck_runs_the_input_at_ratio_times_the_reference(ratio):
    text = dm.deck(SETTING, ratio, 5e-9)
    pulse = re.search(r"^vosc osc 0 pulse\((.*)\)$", text, re.M)[1].split()
    assert float(pulse[-1]) == pytest.approx(1 / (ratio * 100e6), rel=1e-6)
    assert float(pulse[3]) == float(pulse[4]) == dm.CLOCK_EDGE
    assert re.search(r"^rosc osc rb \d+", text, re.M)
    reference = re.search(r"^vclock ref_src 0 pulse\((.*)\)$", text, re.M)[1].split()
    assert float(reference[-1]) == pytest.approx(10e-9, rel=1e-9)
    assert re.search(r"^rref ref_src ref_in 50$", text, re.M)
    levels = [float(re.search(rf"^vbase{bit} base{bit} 0 dc (\S+)$", text, re.M)[1]) for bit in range(3)]
    assert sum(int(level > 0.9) << bit for bit, level in enumerate(levels)) == ratio - 8


def test_deck_solver_options():
    text = dm.deck(SETTING, 10, 5e-9).lower()
    assert ".options klu" in text
    assert re.search(r"^\.option method=trap\b", text, re.M)
    assert "bypass" not in text and "reltol" not in text
    assert "gear" not in text


def test_ratio_lines_are_driven_as_the_logic_drives_them():
    text = dm.deck(SETTING, 10, 5e-9)
    # The flow's bound from div_clk to ratio
    assert f'simulation="{dm.COSIM}" delay=3.000e-09' in text
    assert dm.LOGIC_DELAY == 3e-9
    assert re.search(r"dac_bridge\(.*t_rise=50p t_fall=50p\)", text)
    for bit in range(3):
        assert f"rratio{bit} ratio{bit}_logic ratio{bit} 1k" in text
    assert "aout [d_p0 d_p1 d_p2] [ratio0_logic ratio1_logic ratio2_logic] to_analog" in text
    assert "ain [ref_clk div move later base0 base1 base2]" in text


def test_cosim_inputs_follow_the_wrapper():
    # d_cosim takes the vector most significant bit first, so its last net is din[0]
    wrapper = (ROOT / "benches" / "divider_moves_cosim.v").read_text()
    bits = {}
    for name, high, low in re.findall(r"wire\s+(?:\[\d+:\d+\]\s+)?(\w+)\s*=\s*din\[(\d+)(?::(\d+))?\]", wrapper):
        for bit in range(int(low or high), int(high) + 1):
            bits[bit] = name
    text = dm.deck(SETTING, 10, 5e-9)
    inputs = re.search(r"^alogic \[([^\]]*)\] \[([^\]]*)\]", text, re.M)
    nets = inputs[1].split()[::-1]
    assert len(nets) == 7 and inputs[2].split() == ["d_p2", "d_p1", "d_p0"]
    expected = {"ref_clk": "d_ref", "div_clk": "d_div", "move": "d_move", "later": "d_later", "base": "d_base"}
    for bit, name in bits.items():
        assert nets[bit].startswith(expected[name]), (bit, name, nets[bit])
    assert nets[1] == "d_div" and bits[1] == "div_clk"
    assert [nets[bit] for bit in (4, 5, 6)] == ["d_base0", "d_base1", "d_base2"]


# CO-SIMULATED LOGIC
def test_logic_steps_one_divided_period_from_the_second_divided_edge(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert dm.COSIM.is_file(), f"{dm.COSIM} is missing; run make cosim"
    text = (CASES / "divider_moves_logic.spice").read_text().replace("$library", str(dm.COSIM))
    (tmp_path / "logic.spice").write_text(text)
    done = subprocess.run([ngspice, "-b", "logic.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M)}
    # base 2 (ratio 10), divided edges at 13 ns and every 10 ns: the move on
    # the reference edge at 20 ns steps to 3 over the divided period from
    # 33 ns, the one at 60 ns to 1 from 73 ns, and the one at 100 ns to 3
    # again from 113 ns, each after the logic's delay
    expected = {"before": 2, "later_waits": 2, "later": 3, "later_after": 2, "earlier_waits": 2, "earlier": 1,
                "earlier_after": 2, "again_waits": 2, "again": 3, "again_after": 2}
    for name, value in expected.items():
        assert name in figures, f"{name} missing from the deck's output"
        assert figures[name] == value, name
    assert figures["later_at"] == pytest.approx(33e-9 + dm.LOGIC_DELAY, abs=0.1e-9)
    assert figures["later_end"] == pytest.approx(43e-9 + dm.LOGIC_DELAY, abs=0.1e-9)


# FAILURES
def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "moves_10.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: many\nVariables:\n\t0\ttime\ttime\n\t1\tv(div)\tvoltage\nBinary:\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_bench_exits_non_zero_on_a_failed_run(monkeypatch, tmp_path):
    for name, value in {**SETTING, "dir": str(tmp_path)}.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)
    library = tmp_path / "divider_moves_cosim.so"
    library.write_bytes(b"")
    monkeypatch.setattr(dm, "COSIM", library)

    def garbled(*arguments):
        raise raw.RawError("moves_10.raw: header lacks the variable or point count")

    monkeypatch.setattr(dm, "run_ratio", garbled)
    with pytest.raises(SystemExit) as stop:
        dm.main()
    assert stop.value.code not in (0, None)


def test_bench_without_its_library_fails(monkeypatch, tmp_path):
    for name, value in {**SETTING, "dir": str(tmp_path)}.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)
    monkeypatch.setattr(dm, "COSIM", tmp_path / "missing.so")
    with pytest.raises(SystemExit) as stop:
        dm.main()
    assert stop.value.code not in (0, None)
