import math

import numpy as np
import pytest

from model import blocks, hops


# JOBS
def test_a_word_move_sets_or_clears_one_unit_and_moves_the_code_with_it():
    up = hops.Job(20, 20, 30, 52, 9, 10)
    down = hops.Job(20, 20, 230, 208, 8, 7)
    assert (up.kind, up.direction, up.unit, up.settled) == (hops.WORD, 1, 9, hops.WORD_SETTLED)
    assert (down.kind, down.direction, down.unit) == (hops.WORD, -1, 7)
    for bad in ((20, 20, 30, 52, 9, 11), (20, 20, 30, 52, 9, 9), (20, 20, 52, 30, 9, 10), (20, 20, 30, 52, 16, 17),
                (20, 20, 30, 52, 9.0, 10)):
        with pytest.raises(hops.HopError):
            hops.Job(*bad)


def test_a_band_hop_moves_one_band_and_the_code_with_it():
    job = hops.Job(16, 15, 240, 205)
    assert (job.kind, job.direction, job.unit) == (hops.BAND, -1, -1)
    assert job.settled == pytest.approx(blocks.band_settle(16, 15)) and job.settled > hops.BAND_SETTLED
    assert hops.Job(14, 15, 15, 50, 16, 16).settled == hops.BAND_SETTLED
    for bad in ((16, 14, 240, 205), (16, 15, 205, 240), (16, 15, 240, 240), (16, 15, 256, 205), (64, 63, 240, 205),
                (16, 15, 240.0, 205)):
        with pytest.raises(hops.HopError):
            hops.Job(*bad)


@pytest.mark.parametrize("job", [hops.Job(16, 15, 240, 205), hops.Job(15, 16, 15, 50), hops.Job(9, 9, 30, 65, 9, 10),
                                 hops.Job(9, 9, 230, 195, 8, 7)])
def test_step_from_the_frequencies_either_side(job):
    # A step of 37 codes against a code moved by 35 leaves 2 codes of frequency error
    gain, step = 0.44e6, 37.0
    before = 1e9
    after = before + job.direction * gain * (35 - step)
    met = hops.Met(job, 27.0, 20e-12, before, after)
    assert met.step(gain) == pytest.approx(step, abs=1e-9)
    swapped = hops.Met(job, 27.0, 20e-12, after, before)
    assert swapped.step(gain) == pytest.approx(33.0, abs=1e-9)
    for bad in (0.0, -gain, math.nan):
        with pytest.raises(hops.HopError):
            met.step(bad)


def test_jobs_are_ordered_by_the_soonest_settling():
    jobs = [hops.Job(15, 16, 15, 50), hops.Job(16, 15, 240, 205), hops.Job(15, 14, 240, 205)]
    plan = hops.order(jobs, (16, 240, 8))
    assert [job for job, _ in plan] == [jobs[1], jobs[2], jobs[0]]
    assert [wait for _, wait in plan] == pytest.approx([0.0, hops.RETURN_SETTLE, blocks.CLOSE_SETTLE])
    assert hops.wait((15, 205, 8), jobs[0]) == pytest.approx(hops.RETURN_SETTLE)
    assert hops.wait((14, 205, 8), jobs[0]) == pytest.approx(blocks.CLOSE_SETTLE)
    assert hops.wait((16, 15, 8), jobs[0]) == pytest.approx(blocks.band_settle(16, 15))
    assert hops.wait((15, 15, 16), jobs[0]) == pytest.approx(blocks.WORD_JUMP)
    assert hops.wait((15, 15, 9), jobs[0]) == pytest.approx(hops.RETURN_SETTLE)


def test_jobs_that_wait_alike_take_the_nearest_code_first():
    jobs = [hops.Job(16, 15, 100, 40), hops.Job(16, 15, 200, 140)]
    assert [job for job, _ in hops.order(jobs, (16, 240, 8))] == [jobs[1], jobs[0]]
    assert [job for job, _ in hops.order(jobs, (16, 60, 8))] == [jobs[0], jobs[1]]


# RUN
class FakeRing:
    """A bench and its session on a ring whose period follows band, code and word at once.

    Each band hop steps the phase by BAND_LAG in its direction and each word move by WORD_LAG.
    """

    BAND_LAG = {1: 30e-12, -1: -12e-12}
    WORD_LAG = {1: 2.5e-12, -1: -4e-12}

    def __init__(self, band, code, word, now=hops.WINDOW):
        self.session = self
        self.state = self.first = (band, code, word)
        self.time = now
        self.changes = []         # (time, state, lag)

    @staticmethod
    def period(band, code, word):
        return 1e-9 * (1 + 0.02 * (band - 16) + 0.01 * (word - 8)) / (1 + 0.0004 * (code - 128))

    def now(self):
        return self.time

    def run_to(self, stop):
        self.time = stop
        return stop

    def set(self, band, code, word):
        lag = 0.0
        if band != self.state[0]:
            lag = self.BAND_LAG[1 if band > self.state[0] else -1]
        elif word != self.state[2]:
            lag = self.WORD_LAG[1 if word > self.state[2] else -1]
        self.changes.append((self.time, (band, code, word), lag))
        self.state = (band, code, word)

    def edges(self):
        # Edge n lies at start + (n - phase) * period on each stretch between changes
        found, n = [], 0
        start, phase, period = 0.137e-9, 0.0, self.period(*self.first)
        for at, state, lag in self.changes + [(self.time, None, 0.0)]:
            while start + (n - phase) * period < at:
                found.append(start + (n - phase) * period)
                n += 1
            if state is not None:
                start, phase, period = at + lag, phase + (at - start) / period, self.period(*state)
        return np.array(found)


JOBS = [hops.Job(16, 15, 240, 205), hops.Job(15, 16, 15, 50), hops.Job(16, 16, 30, 52, 9, 10),
        hops.Job(16, 16, 230, 208, 8, 7)]


def test_moves_give_each_lag_and_the_frequencies_either_side():
    ring = FakeRing(16, 240, 8)
    plan = hops.order(JOBS, ring.state)
    found = hops.run_jobs(ring, plan, 125.0)
    assert [met.job for met in found] == [job for job, _ in plan]
    for met in found:
        job = met.job
        lag = (FakeRing.BAND_LAG if job.kind == hops.BAND else FakeRing.WORD_LAG)[job.direction]
        assert met.temperature == 125.0
        assert met.lag == pytest.approx(lag, abs=0.05e-12)
        assert met.before == pytest.approx(1 / FakeRing.period(*job.before()), rel=1e-9)
        assert met.after == pytest.approx(1 / FakeRing.period(job.new, job.code_after, job.word_after), rel=1e-9)
    assert hops.met_deck_stop(plan) > ring.time


def test_a_move_changes_band_code_and_word_at_once():
    ring = FakeRing(16, 30, 9)
    hops.run_jobs(ring, hops.order([JOBS[2]], ring.state), 27.0)
    assert [state for _, state, _ in ring.changes] == [(16, 30, 9), (16, 52, 10)]


def test_moves_with_a_lost_edge_fail():
    class Lossy(FakeRing):
        def edges(self):
            edges = super().edges()
            return np.delete(edges, np.searchsorted(edges, self.changes[1][0] + 8e-9))

    ring = Lossy(16, 240, 8)
    with pytest.raises(hops.HopError):
        hops.run_jobs(ring, hops.order([JOBS[0]], ring.state), 27.0)
    with pytest.raises(hops.HopError):
        hops.run_met({"vdd": "1.8"}, None, 27.0, [], "hops")


def test_the_longest_group_of_moves_is_halved_for_idle_simulators():
    many = [hops.Job(band, band - 1, 240, 170) for band in range(20, 28)]
    few = [hops.Job(15, 16, 16, 80)]
    found = hops.share({27.0: many, 125.0: few}, 3)
    assert sorted(temperature for temperature, _ in found) == [27.0, 27.0, 125.0]
    assert {job for temperature, jobs in found if temperature == 27.0 for job in jobs} == set(many)
    assert sum(len(jobs) for _, jobs in found) == len(many) + 1
    assert max(hops.met_deck_stop(hops.planned(jobs)) for _, jobs in found) < hops.met_deck_stop(hops.planned(many))
    # A lone move is never split, and no group is split past the simulators
    assert hops.share({27.0: few, 125.0: few}, 3) == [(27.0, few), (125.0, few)]
    assert len(hops.share({27.0: many}, 2)) == 2 and len(hops.share({27.0: many}, 1)) == 1


def test_a_kept_transient_starts_its_moves_from_the_state_that_it_holds():
    ring = FakeRing(20, 119, 8, now=900e-9)
    ring.band, ring.code, ring.word = ring.state
    found = hops.continue_met(ring, -40.0, [JOBS[2]])
    assert [met.job for met in found] == [JOBS[2]] and found[0].lag == pytest.approx(2.5e-12, abs=0.05e-12)
    # From band 20 to 16 the plate of bit 2 is let go, so the first window waits for it
    assert ring.changes[0][:2] == (900e-9, JOBS[2].before())
    assert ring.changes[1][0] == pytest.approx(900e-9 + blocks.band_settle(20, 16) + hops.WINDOW)
    assert blocks.band_settle(20, 16) == pytest.approx(4 * blocks.OPEN_SETTLE)
    with pytest.raises(hops.HopError):
        hops.continue_met(ring, -40.0, [])


def test_kept_sessions_are_closed_once():
    closed = []

    class Kept:
        def close(self):
            closed.append(self)

    sessions = [blocks.keep(Kept()), blocks.keep(Kept())]
    blocks.close_kept()
    blocks.close_kept()
    assert closed == sessions
