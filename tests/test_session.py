import shutil
import subprocess
import time

import numpy as np
import pytest

from model.session import LEDGER, Ledger, Session, SessionError, last_events, reap, run_batch

from conftest import CASES


@pytest.fixture
def folder(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    for name in ("pause_rc.spice", "pause_events.spice", "pause_events.txt"):
        (tmp_path / name).write_text((CASES / name).read_text())
    return tmp_path


def rc_run(folder, span=None, watch=None, condition=None):
    with Session(folder / "pause_rc.spice", folder, "rc.log") as session:
        session.start("tran 7p 60n 0 19.7p", 5e-9)
        session.span, session.watch = span, watch
        session.run_to(30e-9)
        session.run_to(50e-9, condition)
        return session.vectors(["v(b)"]), session.now()


# PAUSES
def test_pauses_leave_the_transient_exactly_as_it_was(folder):
    plain, _ = rc_run(folder)
    seen = []
    paused, end = rc_run(folder, 3e-9, lambda session: seen.append(session.now()) and False)
    assert end == pytest.approx(50e-9, abs=1e-15)
    assert np.array_equal(plain["time"], paused["time"])
    assert np.array_equal(plain["v(b)"], paused["v(b)"])
    gaps = np.diff(seen)
    assert len(seen) >= 10 and np.all(gaps > 0)
    assert np.median(gaps) == pytest.approx(3e-9, rel=0.3)


def test_a_watch_can_end_the_run_and_a_condition_still_stops_it(folder):
    _, end = rc_run(folder, 2e-9, lambda session: session.now() > 40e-9)
    assert 40e-9 < end < 43e-9
    _, end = rc_run(folder, 2e-9, lambda session: False, "v(b) < -0.7")
    wave, _ = rc_run(folder)
    after = wave["time"] > 30e-9
    first = wave["time"][after][np.argmax(wave["v(b)"][after] < -0.7)]
    assert end == pytest.approx(first, abs=20e-12)


# DIGITAL NODES
def test_events_read_the_latest_digital_states(folder):
    found = []
    with Session(folder / "pause_events.spice", folder, "events.log") as session:
        session.start("tran 7p 20n 0 19.7p", 2e-9)
        found.append(session.events(["d_s0", "d_s1", "d_n2"]))
        session.run_to(8e-9)
        found.append(session.events(["d_s0", "d_s1", "d_n2"]))
        session.run_to(16e-9)
        found.append(session.events(["d_s0", "d_s1", "d_n2"]))
    assert [[state[0] for state in row.values()] for row in found] == [list("011"), list("111"), list("100")]


EPRINT = """
**** Results Data ****

Time or Step
d_rd0
d_rd1


0.000000000e+00    0s    1s
2.010000000e-09    1s    1s
3.510000000e-09    1s    0s



**** Messages ****
"""


def test_last_events_take_the_last_row_by_name():
    assert last_events(EPRINT, ["d_rd0", "d_rd1"]) == {"d_rd0": "1s", "d_rd1": "0s"}


@pytest.mark.parametrize("text, names", [
    (EPRINT, ["d_rd0"]),
    (EPRINT.replace("3.510000000e-09    1s    0s", ""), ["d_rd0", "d_rd1", "d_rd2"]),
    ("Error: no such vector d_rd9", ["d_rd9"]),
    ("", ["d_rd0"]),
])
def test_last_events_fail_on_a_missing_or_garbled_table(text, names):
    with pytest.raises(SessionError):
        last_events(text, names)


def test_pauses_start_with_the_transient(folder):
    def run(span, watch):
        with Session(folder / "pause_rc.spice", folder, "rc.log") as session:
            session.span, session.watch = span, watch
            session.start("tran 7p 60n 0 19.7p", 30e-9)
            session.span = None
            session.run_to(50e-9)
            return session.vectors(["v(b)"])

    seen = []
    paused = run(2e-9, lambda session: seen.append(session.now()) and False)
    plain = run(None, None)
    assert np.array_equal(plain["time"], paused["time"]) and np.array_equal(plain["v(b)"], paused["v(b)"])
    # The first pause waits for FIRST_PAUSE points, and the rest come a span apart
    assert len(seen) >= 5 and seen[-1] < 30e-9
    assert np.diff(seen) == pytest.approx(2e-9, rel=0.2)


# CPU LEDGER
def test_a_session_enters_its_simulated_time_and_cpu(folder):
    before = len(LEDGER.runs)
    _, end = rc_run(folder)
    name, simulated, cpu, wall = LEDGER.runs[before]
    assert name == "pause_rc" and simulated == pytest.approx(end)
    assert 0 < cpu < 60 and 0 < wall < 60


def test_a_batch_run_enters_its_cpu_and_exit_code(folder):
    before = len(LEDGER.runs)
    (folder / "batch.spice").write_text((CASES / "pause_rc.spice").read_text().replace(".end", ".tran 7p 60n\n.control\nrun\n.endc\n.end"))
    with open(folder / "batch.log", "w") as log:
        assert run_batch(["ngspice", "-b", "batch.spice"], folder, log, "batch") == 0
    with open(folder / "missing.log", "w") as log:
        assert run_batch(["ngspice", "-b", "missing.spice"], folder, log, "missing") != 0
    assert [run[0] for run in LEDGER.runs[before:]] == ["batch", "missing"]
    assert LEDGER.runs[before][2] > 0


def test_reap_kills_a_run_past_its_time():
    process = subprocess.Popen(["sleep", "30"])
    clock = time.monotonic()
    code, cpu = reap(process, 0.2)
    assert code < 0 and time.monotonic() - clock < 5 and cpu < 1
    assert process.returncode == code


def test_ledger_lines_and_total():
    ledger = Ledger()
    ledger.add("chain", 270e-9, 51.25, 51.3)
    ledger.add("decision", None, 11.7, 11.75)
    assert ledger.lines() == ["chain                      270.0 ns simulated,    51.2 s CPU,    51.3 s wall",
                              "decision                                           11.7 s CPU,    11.8 s wall"]
    assert ledger.total() == pytest.approx(62.95)
