
import math

import numpy as np
import pytest

from model import blocks, hops

AT = 200e-9


def stepped_edges(lag, before=1.00e-9, after=1.03e-9, settle=4e-9, stop=AT + 120e-9, first=0.37e-9):
    """Edges of a ring whose period steps at AT and whose phase falls behind by lag with time constant settle."""
    edges, t = [], first
    while t < AT:
        edges.append(t)
        t += before
    # Phase at AT in cycles, continued at the new period
    phase = (AT - first) / before
    count = int(np.ceil(phase))
    while True:
        ideal = AT + (count - phase) * after
        late = ideal + lag * (1 - np.exp(-(ideal - AT) / settle))
        if late > stop:
            return np.array(edges)
        edges.append(late)
        count += 1


# LAG
@pytest.mark.parametrize("lag", [150e-12, -80e-12, 0.0])
def test_lag_of_a_known_phase_step(lag):
    found, period = hops.lag(stepped_edges(lag), AT)
    assert found == pytest.approx(lag, abs=0.5e-12)
    assert period == pytest.approx(1.03e-9, rel=1e-6)


def test_lag_with_a_faster_new_band():
    found, period = hops.lag(stepped_edges(300e-12, before=1.03e-9, after=0.97e-9), AT)
    assert found == pytest.approx(300e-12, abs=0.5e-12)
    assert period == pytest.approx(0.97e-9, rel=1e-6)


def test_lag_holds_with_edge_scatter():
    edges = stepped_edges(100e-12) + np.random.default_rng(1).normal(0, 0.3e-12, stepped_edges(100e-12).size)
    assert hops.lag(edges, AT)[0] == pytest.approx(100e-12, abs=1e-12)


def test_lag_of_a_lost_or_doubled_edge_fails():
    edges = stepped_edges(100e-12)
    middle = np.searchsorted(edges, AT + 10e-9)
    with pytest.raises(hops.HopError):
        hops.lag(np.delete(edges, middle), AT)
    with pytest.raises(hops.HopError):
        hops.lag(np.sort(np.append(edges, edges[middle] + 0.3e-9)), AT)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short", "empty"])
def test_lag_of_garbled_edges_fails(garble):
    edges = stepped_edges(100e-12)
    if garble == "nan":
        edges[40] = np.nan
    elif garble == "backwards":
        edges = edges[::-1]
    elif garble == "short":
        edges = edges[edges < AT + 31e-9]
    else:
        edges = np.array([])
    with pytest.raises(hops.HopError):
        hops.lag(edges, AT)


# UNITS AND FIT
def test_units_released_and_grounded():
    assert (hops.released(31, 32), hops.grounded(31, 32)) == (31, 32)
    assert (hops.released(32, 31), hops.grounded(32, 31)) == (32, 31)
    assert (hops.released(28, 29), hops.grounded(28, 29)) == (0, 1)
    assert (hops.released(63, 0), hops.grounded(63, 0)) == (63, 0)
    with pytest.raises(hops.HopError):
        hops.released(64, 0)


def test_fit_recovers_known_lags_and_leaves_the_check_out():
    per_released, per_grounded = 14e-12, -3e-12
    chain = [(29, 28), (28, 29), (29, 30), (30, 29), (29, 24), (24, 23), (23, 24)]
    lags = {hop: hops.predict(per_released, per_grounded, *hop) for hop in chain}
    lags[29, 24] += 40e-12
    found = hops.Hops(lags, [(29, 24)])
    assert found.per_released == pytest.approx(per_released, rel=1e-9)
    assert found.per_grounded == pytest.approx(per_grounded, rel=1e-9)
    assert found.misfit == {(29, 24): pytest.approx(40e-12, rel=1e-9)}
    assert found.predict(31, 32) == pytest.approx(31 * 14e-12 - 32 * 3e-12)


def test_fit_refuses_hops_that_do_not_part_released_from_grounded():
    with pytest.raises(hops.HopError):
        hops.fit([(28, 29), (30, 31)], [10e-12, 11e-12])
    with pytest.raises(hops.HopError):
        hops.fit([(28, 29), (29, 28)], [10e-12, np.nan])
    with pytest.raises(hops.HopError):
        hops.fit([(28, 29), (29, 28)], [10e-12])


# PLAN
def test_plan_about_a_carry_of_three_bits():
    chain, checks = hops.plan(29, range(23, 31))
    assert chain == [(29, 28), (28, 29), (29, 30), (30, 29), (29, 24), (24, 23), (23, 24)]
    assert checks == [(29, 24)]


@pytest.mark.parametrize("bands", [range(12, 16), range(15, 11, -1)])
def test_plan_takes_the_largest_carry_in_either_order(bands):
    chain, checks = hops.plan(14, list(bands))
    assert (15, 16) not in chain
    assert {(13, 14), (14, 13), (14, 15), (15, 14)} <= set(chain)
    assert checks == [(14, 16)] and chain[-1] == (14, 16)


@pytest.mark.parametrize("lock", [16, 18])
def test_plan_crosses_the_largest_carry_in_both_directions(lock):
    chain, checks = hops.plan(lock, range(14, 20))
    assert {(15, 16), (16, 15)} <= set(chain)
    assert {(17, 18), (18, 17)} <= set(chain) or {(18, 19), (19, 18)} <= set(chain)
    for old, new in chain:
        assert (old, new) in checks or abs(old - new) == 1
    assert checks and not set(checks) & {hop for hop in chain if chain.count(hop) > 1}


@pytest.mark.parametrize("bands", [[12], [12, 14], [60, 64], []])
def test_plan_needs_two_bands_in_a_row(bands):
    with pytest.raises(hops.HopError):
        hops.plan(12, bands)


# HOP RUN
class FakeRing:
    """A bench and its session on a ring whose period follows the band at once and whose phase steps by a known lag."""

    def __init__(self, band, code, now=400e-9):
        self.session = self
        self.first = self.band = band
        self.code, self.time = code, now
        self.changes = []         # (time, new band, lag)

    @staticmethod
    def period(band):
        return 1e-9 * (1 + 0.02 * (band - 16))

    @staticmethod
    def lag(old, new):
        return 10e-12 * hops.released(old, new) + 2e-12 * hops.grounded(old, new)

    def now(self):
        return self.time

    def run_to(self, stop):
        self.time = stop
        return stop

    def set(self, band, code):
        assert code == self.code
        self.changes.append((self.time, band, self.lag(self.band, band)))
        self.band = band

    def edges(self):
        # Edge n lies at start + (n - phase) * period on each stretch between changes
        found, n = [], 0
        start, phase, period = 0.137e-9, 0.0, self.period(self.first)
        for at, band, lag in self.changes + [(self.time, None, 0.0)]:
            while start + (n - phase) * period < at:
                found.append(start + (n - phase) * period)
                n += 1
            if band is not None:
                start, phase, period = at + lag, phase + (at - start) / period, self.period(band)
        return np.array(found)


def test_hop_run_gives_each_lag_and_the_settled_frequencies():
    chain, checks = hops.plan(31, range(30, 34))
    ring = FakeRing(31, 140)
    run, frequencies = hops.run_hops(ring, chain, checks, 140)
    assert run.lags == {hop: pytest.approx(FakeRing.lag(*hop), abs=0.05e-12) for hop in chain}
    assert run.per_released == pytest.approx(10e-12, abs=0.05e-12)
    assert run.simulated == pytest.approx(hops.BEFORE + len(chain) * hops.HOP_HOLD)
    settled = {31} | {new for old, new in chain if blocks.band_settle(old, new) <= hops.SETTLED}
    assert set(frequencies) == settled
    assert 32 not in settled and (31, 32) in chain          # five plates let go, 58 ns to settle
    assert frequencies == {band: pytest.approx(1 / FakeRing.period(band), rel=1e-9) for band in settled}


def test_hop_run_starts_at_the_chain_and_its_code():
    chain, checks = hops.plan(31, range(30, 34))
    for band, code in ((30, 140), (31, 141)):
        with pytest.raises(hops.HopError):
            hops.run_hops(FakeRing(band, code), chain, checks, 140)


# HOPS AS MET
def test_a_hop_moves_one_band_and_the_code_the_other_way():
    job = hops.Job(16, 15, 240, 205)
    assert job.direction == -1 and job.settled == pytest.approx(57.6e-9)
    assert hops.Job(14, 15, 15, 50).direction == 1 and hops.Job(14, 15, 15, 50).settled == hops.SETTLED
    for bad in ((16, 14, 240, 205), (16, 15, 205, 240), (16, 15, 240, 240), (16, 15, 256, 205), (64, 63, 240, 205),
                (16, 15, 240.0, 205)):
        with pytest.raises(hops.HopError):
            hops.Job(*bad)


@pytest.mark.parametrize("job", [hops.Job(16, 15, 240, 205), hops.Job(15, 16, 15, 50)])
def test_step_of_a_hop_from_the_frequencies_either_side(job):
    # A band step of 37 codes against a code moved by 35 leaves 2 codes of frequency error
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
    plan = hops.order(jobs, 16, 240)
    assert [job for job, _ in plan] == [jobs[1], jobs[2], jobs[0]]
    assert [wait for _, wait in plan] == pytest.approx([0.0, blocks.CODE_SETTLE, blocks.CODE_SETTLE])
    assert hops.wait(14, 205, jobs[0]) == pytest.approx(blocks.CODE_SETTLE)
    assert hops.wait(16, 15, jobs[0]) == pytest.approx(blocks.band_settle(16, 15))


def test_jobs_that_wait_alike_take_the_nearest_code_first():
    jobs = [hops.Job(16, 15, 100, 40), hops.Job(16, 15, 200, 140)]
    assert [job for job, _ in hops.order(jobs, 16, 240)] == [jobs[1], jobs[0]]
    assert [job for job, _ in hops.order(jobs, 16, 60)] == [jobs[0], jobs[1]]


class CodeRing(FakeRing):
    """A ring whose period follows band and code at once and whose phase steps by a known lag at each hop."""

    def __init__(self, band, code, now):
        super().__init__(band, code, now)
        self.first_code = code

    @staticmethod
    def period(band, code=128):
        return 1e-9 * (1 + 0.02 * (band - 16)) / (1 + 0.0004 * (code - 128))

    @staticmethod
    def lag(old, new):
        return 30e-12 if new > old else -12e-12

    def set(self, band, code):
        lag = self.lag(self.band, band) if band != self.band else 0.0
        self.changes.append((self.time, band, code, lag))
        self.band, self.code = band, code

    def edges(self):
        found, n = [], 0
        start, phase, period = 0.137e-9, 0.0, self.period(self.first, self.first_code)
        for at, band, code, lag in self.changes + [(self.time, None, None, 0.0)]:
            while start + (n - phase) * period < at:
                found.append(start + (n - phase) * period)
                n += 1
            if band is not None:
                start, phase, period = at + lag, phase + (at - start) / period, self.period(band, code)
        return np.array(found)


def test_jobs_give_each_lag_and_the_frequencies_either_side():
    ring = CodeRing(16, 240, now=hops.WINDOW)
    jobs = [hops.Job(16, 15, 240, 205), hops.Job(15, 16, 15, 50)]
    found = hops.run_jobs(ring, hops.order(jobs, 16, 240), 125.0)
    assert [met.job for met in found] == jobs
    for met in found:
        assert met.temperature == 125.0
        assert met.lag == pytest.approx(CodeRing.lag(met.job.old, met.job.new), abs=0.05e-12)
        assert met.before == pytest.approx(1 / CodeRing.period(met.job.old, met.job.code_before), rel=1e-9)
        assert met.after == pytest.approx(1 / CodeRing.period(met.job.new, met.job.code_after), rel=1e-9)
    # The second hop waits for the code before its window
    assert ring.changes[2][0] == pytest.approx(ring.changes[1][0] + jobs[0].settled + hops.WINDOW)
    assert hops.met_deck_stop(hops.order(jobs, 16, 240)) > ring.time


def test_jobs_with_a_lost_edge_fail():
    class Lossy(CodeRing):
        def edges(self):
            edges = super().edges()
            return np.delete(edges, np.searchsorted(edges, self.changes[1][0] + 20e-9))

    ring = Lossy(16, 240, now=hops.WINDOW)
    with pytest.raises(hops.HopError):
        hops.run_jobs(ring, hops.order([hops.Job(16, 15, 240, 205)], 16, 240), 27.0)
    with pytest.raises(hops.HopError):
        hops.run_met({"vdd": "1.8"}, None, 27.0, [], "hops")


def test_the_longest_group_of_hops_is_halved_for_idle_simulators():
    many = [hops.Job(band, band - 1, 240, 170) for band in range(20, 28)]
    few = [hops.Job(15, 16, 16, 80)]
    found = hops.share({27.0: many, 125.0: few}, 3)
    assert sorted(temperature for temperature, _ in found) == [27.0, 27.0, 125.0]
    assert {job for temperature, jobs in found if temperature == 27.0 for job in jobs} == set(many)
    assert sum(len(jobs) for _, jobs in found) == len(many) + 1
    assert max(hops.met_deck_stop(hops.planned(jobs)) for _, jobs in found) < hops.met_deck_stop(hops.planned(many))
    # A lone hop is never split, and no group is split past the simulators
    assert hops.share({27.0: few, 125.0: few}, 3) == [(27.0, few), (125.0, few)]
    assert len(hops.share({27.0: many}, 2)) == 2 and len(hops.share({27.0: many}, 1)) == 1
