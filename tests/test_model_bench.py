import math
import threading
from types import SimpleNamespace

import numpy as np
import pytest

from model import blocks, divider_moves, hops, linear, loop, loop_model, model_bench, noise_plot, oscillator
from model.measure import MeasureError

WEIGHTS = np.array([0.035, 0.067, 0.145, 0.29, 0.60, 1.2])
BASE = 1.43e9


def frequency(band, code, share=0.12):
    load = 1 + (np.array([band >> bit & 1 for bit in range(6)]) @ WEIGHTS)
    return BASE / load * (1 + share * code / 255)


def chain_points(bands, share=0.12):
    points = {(band, blocks.LOW_CODE): frequency(band, blocks.LOW_CODE, share) for band in bands}
    for band in (bands[0], bands[-1]):
        points[band, blocks.HIGH_CODE] = frequency(band, blocks.HIGH_CODE, share)
    return points


def bank_table(bands, share=0.12):
    return blocks.Table(27.0, fit=blocks.chain_fit(chain_points(bands, share)))


# BAND TABLE
def test_bank_fit_of_a_known_bank():
    points = chain_points(blocks.CHAIN)
    low = {band: hz for (band, code), hz in points.items() if code == blocks.LOW_CODE}
    base, weights, residue = blocks.fit_bank(low)
    assert base == pytest.approx(frequency(0, blocks.LOW_CODE), rel=1e-9)
    assert weights == pytest.approx(WEIGHTS, rel=1e-9)
    assert residue < 1e-12
    low, high, _, _ = blocks.table_rows(bank_table(blocks.CHAIN))
    assert low[14] == pytest.approx(frequency(14, 0), rel=1e-9)
    assert high[14] == pytest.approx(frequency(14, 255), rel=1e-9)
    assert high / low == pytest.approx(np.full(64, 1.12), rel=1e-9)


def test_bank_fit_refuses_too_few_bands_or_a_negative_weight():
    with pytest.raises(blocks.BlockError):
        bank_table((0, 1, 3, 7, 15, 31))
    with pytest.raises(blocks.BlockError):
        bank_table((0, 1, 2, 3, 4, 5, 63))         # bits 3 and 4 never apart
    points = chain_points(blocks.CHAIN)
    points[3, blocks.LOW_CODE] = points[0, blocks.LOW_CODE] * 1.5      # a bit that speeds the ring
    with pytest.raises(blocks.BlockError):
        blocks.chain_fit(points)
    with pytest.raises(blocks.BlockError):
        blocks.table_rows(blocks.Table(27.0))


def local_table(shares, code=120):
    table = bank_table(blocks.CHAIN)
    table.local_code = code
    table.local = {band: frequency(band, code) * (1 + share) for band, share in shares.items()}
    return table


def test_measured_bands_replace_the_fit_and_the_rest_take_the_nearest_scale():
    shares = {band: 0.003 * (band - 14) for band in range(11, 18)}
    low, high, weights, _ = blocks.table_rows(local_table(shares))
    assert weights == pytest.approx(WEIGHTS, rel=1e-9)
    for band, share in shares.items():
        assert low[band] + (high[band] - low[band]) * 120 / 255 == pytest.approx(frequency(band, 120) * (1 + share), rel=1e-9)
        assert high[band] / low[band] == pytest.approx(1.12, rel=1e-9)
    assert low[40] == pytest.approx(frequency(40, 0) * 1.009, rel=1e-9)
    assert low[2] == pytest.approx(frequency(2, 0) * 0.991, rel=1e-9)
    table = local_table(shares)
    bands, misfit = blocks.local_misfit(table, table.fit.low, table.fit.high)
    assert bands.tolist() == list(range(11, 18))
    assert misfit == pytest.approx([0.003 * (band - 14) for band in bands], abs=1e-12)


def test_a_measured_carry_step_reaches_the_oscillator():
    # Band 16 measured 2 permil slow lengthens the step into it and shortens the one out of it
    shares = {band: 0.0 for band in range(12, 19)}
    shares[16] = -0.002
    table = local_table(shares, code=128)
    low, high, *_ = blocks.table_rows(table)
    ring = oscillator.Oscillator((27.0,), low[None, :], high[None, :])
    plain = oscillator.Oscillator((27.0,), table.fit.low[None, :], table.fit.high[None, :])
    into = plain.frequency(15, 127.5) / plain.code_gain(16) * (1 / 0.998 - 1)
    out_of = plain.frequency(16, 127.5) / plain.code_gain(17) * 0.002
    assert into == pytest.approx(4.7, abs=0.1)
    assert ring.band_step(15) - plain.band_step(15) == pytest.approx(into, rel=1e-6)
    assert ring.band_step(16) - plain.band_step(16) == pytest.approx(-out_of, rel=1e-6)
    assert ring.band_step(13) == pytest.approx(plain.band_step(13), rel=1e-9)


@pytest.mark.parametrize("change", [{"local_code": 256}, {"local_code": -1}, {"local": {14: float("nan")}},
                                    {"local": {14: -1e9}}, {"local": {64: 1e9}}])
def test_garbled_local_bands_fail(change):
    table = local_table({band: 0.0 for band in range(11, 18)})
    for name, value in change.items():
        setattr(table, name, value)
    with pytest.raises(blocks.BlockError):
        blocks.table_rows(table)


# FINE RANGE AT ANOTHER TEMPERATURE
@pytest.mark.parametrize("codes", [(108, 140), (0, 32)])
def test_fine_range_of_two_codes(codes):
    share = blocks.pair_share(codes, [frequency(14, code, 0.12) for code in codes])
    assert share == pytest.approx(0.12, rel=1e-9)


@pytest.mark.parametrize("codes, frequencies", [((140, 108), (1.0e9, 1.01e9)), ((108, 140), (1.01e9, 1.0e9)),
                                                ((108, 140), (1.0e9, float("nan")))])
def test_fine_range_refuses_swapped_or_garbled_points(codes, frequencies):
    with pytest.raises(blocks.BlockError):
        blocks.pair_share(codes, frequencies)


def test_moved_fit_scales_the_fine_range_alone():
    fit = blocks.chain_fit(chain_points(blocks.CHAIN))
    moved = blocks.moved_fit(fit, 1.05)
    assert moved.low == pytest.approx(fit.low, rel=1e-12)
    assert np.array([moved.share(band) for band in range(64)]) == pytest.approx(np.full(64, 0.126), rel=1e-9)
    assert moved.frequency(14, 255) == pytest.approx(frequency(14, 0) * 1.126, rel=1e-9)
    for ratio in (0.0, -1.0, float("nan")):
        with pytest.raises(blocks.BlockError):
            blocks.moved_fit(fit, ratio)


# LOCAL BANDS
@pytest.mark.parametrize("old, new, settle", [(15, 14, 12e-9), (14, 15, 12e-9), (31, 23, 28.8e-9),
                                              (63, 12, 115.2e-9), (16, 15, 57.6e-9), (15, 16, 28.8e-9)])
def test_band_settle_grows_with_the_widest_plate_opened(old, new, settle):
    assert blocks.band_settle(old, new) == pytest.approx(settle)


class FakeBench:
    """A bench whose frequency is known, recording each window's settle."""

    def __init__(self, band, code):
        self.band, self.code = band, code
        self.visits = []

    def fitted(self, band, code, settle, span):
        self.visits.append((band, code, settle))
        self.band, self.code = band, code
        return frequency(band, code)


def test_walk_measures_every_band_once_opening_wide_plates_last():
    bench = FakeBench(29, 120)
    found = blocks.walk(bench, [27, 28, 30, 31, 32, 28], 130)
    assert found == {band: pytest.approx(frequency(band, 130)) for band in (27, 28, 30, 31, 32)}
    assert [band for band, _, _ in bench.visits] == [28, 30, 31, 27, 32]
    assert [settle for *_, settle in bench.visits] == pytest.approx([30e-9, 12e-9, 12e-9, 14.4e-9, 57.6e-9])
    assert {code for _, code, _ in bench.visits} == {130}


def reach_of(locks):
    reach = blocks.Reach(range(len(locks)))
    found = {}

    def table(index, band):
        reach.found(index, {loop.RATIO: band})
        try:
            found[index] = reach.span()
        except blocks.BlockError as error:
            found[index] = error

    threads = [threading.Thread(target=table, args=item) for item in enumerate(locks)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(60)
    assert not any(thread.is_alive() for thread in threads)
    return reach, found


@pytest.mark.parametrize("locks", [(29, 28, 24), (24, 28, 29)])
def test_every_table_measures_the_span_of_all_lock_bands(locks):
    _, found = reach_of(locks)
    assert all(bands == list(range(23, 31)) for bands in found.values())
    assert reach_of((0,))[1] == {0: [0, 1]}
    assert reach_of((63,))[1] == {0: [62, 63]}


def test_the_reach_holds_the_span_of_each_ratio():
    reach = blocks.Reach((-40.0, 27.0, 125.0))
    for temperature, bands in ((-40.0, {8: 24, 9: 18, 10: 13}), (27.0, {8: 23, 9: 18, 10: 14}),
                               (125.0, {10: 15, 8: 24, 9: 19})):
        reach.found(temperature, bands)
    assert reach.span(10) == list(range(12, 17))
    assert reach.span(8) == list(range(22, 26))
    assert reach.span() == list(range(12, 17)) + list(range(17, 21)) + list(range(22, 26))
    # Codes nearest mid-code: 122 in band 24 at 800 MHz, 104 in band 18 at 900, 107 in band 14 at 1000
    rows = [np.array([frequency(band, code) for band in range(64)]) for code in (0, 255)]
    assert blocks.lock_bands(*rows) == {8: 24, 9: 18, 10: 14}
    partial = blocks.Reach((27.0, 125.0))
    partial.found(27.0, {8: 23, 10: 14})
    partial.found(125.0, {10: 15})
    assert partial.span(10) == list(range(13, 17))
    with pytest.raises(blocks.BlockError):
        partial.span(8)


def test_a_failed_table_releases_the_others():
    reach = blocks.Reach((27.0, 125.0))
    found = []

    def table():
        reach.found(27.0, {loop.RATIO: 14})
        try:
            reach.span()
        except blocks.BlockError as error:
            found.append(error)

    thread = threading.Thread(target=table)
    thread.start()
    with pytest.raises(ValueError):
        blocks.run_table({"vdd": "not a number"}, None, 125.0, None, 14, 124, 1e9, reach, None)
    thread.join(60)
    assert not thread.is_alive() and len(found) == 1


def test_band_tables_need_the_local_bands():
    tables = {27.0: local_table({band: 0.001 for band in range(11, 18)})}
    tables[27.0].units = SHARES
    ring, rows = model_bench.band_tables(tables, 27.0)
    assert ring.frequency(14, 120) == pytest.approx(frequency(14, 120) * 1.001, rel=1e-9)
    # Units 8 and 9 set on top of the middle word add their shares to the period
    middle = frequency(14, 120) * 1.001
    assert ring.frequency(14, 120, 27.0, (1 << 10) - 1) == pytest.approx(1 / (1 / middle + SHARES[8] + SHARES[9]),
                                                                        rel=1e-9)
    tables[27.0].local = {}
    with pytest.raises(blocks.BlockError):
        model_bench.band_tables(tables, 27.0)


def test_lock_point_nearest_mid_code():
    low = np.array([1.2e9, 1.0e9, 0.95e9, 0.9e9])
    high = low * 1.1
    band, code = blocks.lock_point(low, high, 1.0e9)
    # band 2 needs code 0.05 / 0.095 of the range, band 3 needs 0.111, band 1 needs 0
    assert (band, code) == (2, round(255 * 0.05 / 0.095))
    with pytest.raises(blocks.BlockError):
        blocks.lock_point(low, high, 2e9)


# DETECTOR DECISION FROM WAVEFORMS
def ramp_wave(t, edges, rising_first, vdd=1.8, rise=50e-12):
    """0/1 waveform that changes at the given times, with linear edges."""
    value = np.zeros_like(t) if rising_first else np.full_like(t, vdd)
    level = 0.0 if rising_first else vdd
    for at in edges:
        target = vdd - level
        share = np.clip((t - at + rise / 2) / rise, 0, 1)
        value = np.where(t >= at - rise / 2, level + (target - level) * share, value)
        level = target
    return value


def decision_wave(delays):
    t = np.linspace(0, 120e-9, 240001)
    reference = blocks.FIRST_REF + 10e-9 * np.arange(len(blocks.DECISION_SIGNS))
    ref_edges = np.sort(np.concatenate([reference, reference + 5e-9]))
    flips = [k for k in range(1, len(blocks.DECISION_SIGNS)) if blocks.DECISION_SIGNS[k] != blocks.DECISION_SIGNS[k - 1]]
    lead_edges = [reference[k] + delay for k, delay in zip(flips, delays)]
    return {"time": t, "v(ref)": ramp_wave(t, ref_edges, True), "v(lead)": ramp_wave(t, lead_edges, False)}


@pytest.mark.parametrize("delays", [(5.2e-9, 5.4e-9, 5.3e-9), (5.4e-9, 5.2e-9, 5.3e-9)])
def test_decision_takes_the_worst_in_either_order(delays):
    found, worst, latency = blocks.decision_from(decision_wave(delays), 1.8)
    assert worst == pytest.approx(5.4e-9, abs=1e-12)
    assert latency == 2


def test_a_late_decision_reads_d_3():
    found, worst, latency = blocks.decision_from(decision_wave((10.3e-9, 10.3e-9, 10.3e-9)), 1.8)
    assert worst == pytest.approx(10.3e-9, abs=1e-12)
    assert latency == 3


def test_decision_from_a_garbled_wave_fails():
    wave = decision_wave((5.3e-9, 5.3e-9, 5.3e-9))
    cut = dict(wave, **{"v(ref)": np.where(wave["time"] > 60e-9, 0.0, wave["v(ref)"])})
    with pytest.raises(blocks.BlockError):
        blocks.decision_from(cut, 1.8)
    stuck = dict(wave, **{"v(lead)": np.full_like(wave["time"], 1.8)})
    with pytest.raises(MeasureError):
        blocks.decision_from(stuck, 1.8)
    broken = dict(wave, **{"v(lead)": np.where(wave["time"] > 30e-9, np.nan, wave["v(lead)"])})
    with pytest.raises(MeasureError):
        blocks.decision_from(broken, 1.8)


def test_printed_values_are_read_once():
    assert blocks.printed("i(vhq) = 1.114832e-03\n", "i(vhq)") == pytest.approx(1.114832e-3)
    for text in ("", "i(vhq) = 1e-3\ni(vhq) = 2e-3\n", "i(vhq) = nan-ish\n"):
        with pytest.raises(blocks.BlockError):
            blocks.printed(text, "i(vhq)")


def test_crystal_floor_gives_half_a_picosecond():
    # -150 dBc/Hz up to 50 MHz is 3.16e-4 rad rms at 100 MHz
    assert model_bench.crystal_jitter() == pytest.approx(math.sqrt(2e-15 * 50e6) / (2 * math.pi * 1e8), rel=1e-9)


# IMPULSE SENSITIVITY FROM WAVEFORMS
FIT_FROM, FIRST_KICK = 40e-9, 60e-9


def isf(phase):
    return -300.0 - 550.0 * np.cos(2 * np.pi * phase) + 100.0 * np.sin(2 * np.pi * phase)


def kicked_wave(step=2e-12):
    """Ring nodes of a 1 ns ring that each kick of the kick deck delays by the known sensitivity."""
    times, charges = blocks.kick_times(FIRST_KICK), blocks.kick_charges()
    stop = blocks.kicks_stop(times)
    t = np.arange(0, stop, step)
    start = 0.2e-9
    delay = np.zeros_like(t)
    for at, charge in zip(times, charges):
        phase = ((at - start - delay[np.searchsorted(t, at)]) / 1e-9) % 1.0
        delay = np.where(t > at, delay + isf(phase) * charge, delay)
    cycles = (t - start - delay) / 1e-9
    wave = {"time": t, "v(vring)": np.full_like(t, 1.1)}
    for name, lag in (("n1", 0.0), ("n2", 2 / 3), ("n3", 1 / 3)):
        wave[f"v(xring.{name})"] = 0.55 + 0.5 * np.sin(2 * np.pi * (cycles - lag))
    return wave, times, charges, stop


def test_sensitivity_from_kicked_ring_nodes():
    wave, times, charges, stop = kicked_wave()
    kicks = blocks.kicks_from(wave, times, charges, FIT_FROM)
    assert kicks.node.coefficients[:3] == pytest.approx([-300.0, -550.0, 100.0], rel=0.01)
    assert np.abs(kicks.node.coefficients[3:]).max() < 5
    assert kicks.node.residue < 0.03 * kicks.node.rms
    assert kicks.period == pytest.approx(1e-9, rel=1e-4)
    assert kicks.delays["n2"] == pytest.approx(2 / 3, abs=1e-3)
    assert kicks.delays["n3"] == pytest.approx(1 / 3, abs=1e-3)


def test_sensitivity_from_a_garbled_wave_fails():
    wave, times, charges, stop = kicked_wave()
    cut = dict(wave, **{"v(xring.n1)": np.where((wave["time"] > 100e-9) & (wave["time"] < 101.5e-9), 0.0,
                                                wave["v(xring.n1)"])})
    with pytest.raises(MeasureError):
        blocks.kicks_from(cut, times, charges, FIT_FROM)
    broken = dict(wave, **{"v(xring.n1)": np.where(wave["time"] > 150e-9, np.nan, wave["v(xring.n1)"])})
    with pytest.raises(MeasureError):
        blocks.kicks_from(broken, times, charges, FIT_FROM)
    with pytest.raises(KeyError):
        blocks.kicks_from({name: value for name, value in wave.items() if name != "v(xring.n2)"}, times, charges, FIT_FROM)


# BIAS SHARE
OFFSETS = np.geomspace(1e3, 1e9, 25)


def spectra_at(ring_dbc, bias_dbc):
    # A timing density c / f^2 gives 10 log10((2 pi f0)^2 c / 2) - 120 dBc/Hz at 1 MHz from 1 GHz
    scale = {name: 2 * 10 ** ((level + 120) / 10) / (2 * np.pi * 1e9) ** 2 for name, level in
             (("ring", ring_dbc), ("bias", bias_dbc), ("dac", -110.0))}
    return {name: c / OFFSETS ** 2 for name, c in scale.items()}


@pytest.mark.parametrize("ring_dbc, bias_dbc, below", [(-98.5, -67.4, -31.1), (-98.5, -108.0, 9.5)])
def test_bias_share_is_the_ring_less_the_bias(ring_dbc, bias_dbc, below):
    assert model_bench.bias_below_ring(OFFSETS, spectra_at(ring_dbc, bias_dbc)) == pytest.approx(below, abs=0.01)


def test_bias_share_refuses_a_missing_or_garbled_spectrum():
    spectra = spectra_at(-98.5, -108.0)
    with pytest.raises(KeyError):
        model_bench.bias_below_ring(OFFSETS, {"ring": spectra["ring"]})
    near = np.abs(np.log(OFFSETS / 1e6)) < np.log(3)
    for bad in (np.where(OFFSETS > 1e6, np.nan, spectra["bias"]), -spectra["bias"], spectra["bias"][:-1],
                np.where(near, 0.0, spectra["bias"])):
        with pytest.raises(linear.LinearError):
            model_bench.bias_below_ring(OFFSETS, dict(spectra, bias=bad))


def test_bias_share_takes_a_spectrum_that_vanishes_far_from_1_mhz():
    # The bias is a difference of two noise runs and can read zero where the DAC's own noise hides it
    spectra = spectra_at(-98.5, -108.0)
    far = np.where(OFFSETS >= 1e8, 0.0, spectra["bias"])
    assert model_bench.bias_below_ring(OFFSETS, dict(spectra, bias=far)) == pytest.approx(9.5, abs=0.01)


# DETECTOR GAIN OF THE TRACKING RUN
@pytest.mark.parametrize("solved, measured, which", [(1.0, 0.85, "measured"), (1.0, 1.15, "measured"),
                                                     (1.0, 0.95, "solved"), (1.0, 1.05, "solved")])
def test_rows_take_the_measured_gain_beyond_ten_percent(solved, measured, which):
    gain, found = model_bench.chosen_gain(solved * 0.3e12, measured * 0.3e12)
    assert found == which
    assert gain == pytest.approx((measured if which == "measured" else solved) * 0.3e12)
    with pytest.raises(linear.LinearError):
        model_bench.chosen_gain(0.3e12, -0.3e12)


def walk_loop(sigma, latency=2):
    parameters = loop_model.Parameters(kdco=0.43e6, settling=0.9e-9)
    f = np.array([1e3, 1e10])
    density = sigma ** 2 / (2 * np.pi ** 2 * loop_model.REF_PERIOD) / f ** 2
    return parameters, linear.from_parameters(parameters, delay=latency, sources={"ring": (f, density)},
                                              shaper=linear.SHAPER_RMS)


def test_tracking_run_of_a_white_walk_agrees_with_the_solve():
    # A walk of 1.2 ps a cycle against a 1.6 ps proportional step keeps the error near Gaussian
    parameters, model = walk_loop(1.2e-12)
    tracking = model_bench.tracking_run(model, parameters, 128.3, 2, cycles=1 << 16)
    sigma, solved = model.solve()
    assert tracking.slips == 0
    assert tracking.spread < 0.03
    assert tracking.gain / solved == pytest.approx(1.0, abs=0.1)
    assert tracking.rms == pytest.approx(sigma, rel=0.1)


def printed_figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


@pytest.mark.parametrize("share, which", [(0.8, "measured"), (1.2, "measured"), (0.95, "solved")])
def test_rows_are_printed_at_the_chosen_gain(capsys, share, which):
    parameters, model = walk_loop(1.2e-12)
    solved = model.solve()[1]
    model_bench.loop_figures(model, model_bench.Tracking(share * solved, 0.01, 3e-12, 0))
    found = printed_figures(capsys.readouterr().out)
    gain, other = (share * solved, solved) if which == "measured" else (solved, share * solved)
    assert found["bandwidth_mhz"] == pytest.approx(model.bandwidth(gain) / 1e6, abs=0.006)
    assert found["phase_margin_deg"] == pytest.approx(model.margin(gain)[0], abs=0.06)
    assert found["closed_loop_bandwidth_mhz"] == pytest.approx(model.closed_loop_bandwidth(gain) / 1e6, abs=0.006)
    assert found["closed_loop_bandwidth_mhz"] > found["bandwidth_mhz"]
    named = "solved_gain_" if which == "measured" else "measured_gain_"
    assert found[f"{named}bandwidth_mhz"] == pytest.approx(model.bandwidth(other) / 1e6, abs=0.006)
    assert found["detector_gain_ratio"] == pytest.approx(share, abs=0.001)


def test_no_rows_after_a_slipping_tracking_run(capsys):
    parameters, model = walk_loop(1.2e-12)
    with pytest.raises(linear.LinearError):
        model_bench.loop_figures(model, model_bench.Tracking(model.solve()[1], 0.01, 3e-12, 2))
    assert "phase_margin_deg" not in printed_figures(capsys.readouterr().out)


def test_tracking_run_of_a_large_walk_reads_below_the_solve():
    # A walk of five proportional steps a cycle makes the error nearly Laplacian
    parameters, model = walk_loop(8e-12)
    tracking = model_bench.tracking_run(model, parameters, 128.3, 2, cycles=1 << 16)
    assert tracking.gain / model.solve()[1] < 0.9


# TIME-DOMAIN MODEL CALLS
def ring():
    return oscillator.Oscillator.from_bank(BASE, WEIGHTS, 0.1)


def status_trace(states, enable=4):
    """Rows that read STATUS after the CTRL write at enable, one state a row."""
    trace = np.zeros((enable + 1 + len(states), len(loop_model.TRACE_COLUMNS)), dtype=np.int64)
    trace[:enable + 1, loop_model.TRACE_COLUMNS.index("addr")] = loop_model.CTRL
    trace[enable + 1:, loop_model.TRACE_COLUMNS.index("addr")] = loop_model.STATUS
    trace[enable + 1:, loop_model.TRACE_COLUMNS.index("rdata")] = 1 << 7 | np.array(states) << 2 | 1
    return trace


def started(cycle, moves=()):
    states = [loop_model.TRACK] * (cycle or 1)
    return SimpleNamespace(lock_cycle=cycle, cal_fail=cycle is None, trace=status_trace(states),
                           loop=SimpleNamespace(align_moves=lambda: list(moves)))


def test_state_runs_of_a_cold_start():
    states = ([loop_model.WAKE] * 3 + [loop_model.SEARCH] * 5 + [loop_model.ALIGN] * 6 + [loop_model.LADDER_STATE] * 2
              + [loop_model.ALIGN] + [loop_model.TRACK] * 2)
    assert model_bench.state_runs(status_trace(states), 4) == [("WAKE", 3), ("SEARCH", 5), ("ALIGN", 6),
                                                                ("LADDER", 2), ("ALIGN", 1), ("TRACK", 2)]
    assert model_bench.state_runs(status_trace(states, enable=2), 2)[0] == ("WAKE", 3)


def test_state_runs_of_a_short_or_garbled_trace_fail():
    trace = status_trace([loop_model.WAKE] * 4)
    with pytest.raises(loop_model.ModelError, match="no traced cycle"):
        model_bench.state_runs(trace, 8)
    with pytest.raises(loop_model.ModelError, match="not one row"):
        model_bench.state_runs(trace[:, :-1], 4)
    trace[6, loop_model.TRACE_COLUMNS.index("addr")] = loop_model.CODE
    with pytest.raises(loop_model.ModelError, match="did not read STATUS"):
        model_bench.state_runs(trace, 4)


@pytest.mark.parametrize("cycles", [(1500, 1800), (1800, 1500)])
def test_cold_start_takes_the_worst_retry_in_either_order(monkeypatch, cycles):
    answers = dict(zip(model_bench.RETRIES, cycles))
    table = loop_model.DividerMoves.exact(10, model_bench.MOVE_PHASES)
    taken = []

    def cold_start(ring, parameters, temperature, retries, seed, limit, moves):
        taken.append(moves)
        return started(answers[retries])

    monkeypatch.setattr(loop_model, "cold_start", cold_start)
    found = model_bench.model_runs(ring(), loop_model.Parameters(), 27.0, table)
    assert found == {"lock_time_us": pytest.approx(18.0)}
    assert taken == [table, table]


def test_no_figure_without_lock_or_without_the_model(monkeypatch, capsys):
    monkeypatch.setattr(loop_model, "cold_start", lambda *arguments, moves: started(None))
    assert model_bench.model_runs(ring(), loop_model.Parameters(), 27.0) == {}
    assert "did not lock" in capsys.readouterr().err
    monkeypatch.delattr(loop_model, "cold_start")
    assert model_bench.model_runs(ring(), loop_model.Parameters(), 27.0) == {}
    assert "no cold_start" in capsys.readouterr().err


# DIVIDER MOVES
def stand_in(later=None, earlier=None, ratio=10, phases=None):
    """A measured table at the bench's phases, right but where given."""
    phases = model_bench.MOVE_PHASES if phases is None else phases
    size = len(phases)
    return SimpleNamespace(ratio=ratio, phases=np.array(phases, dtype=float),
                           later=np.array(later if later is not None else np.ones(size), dtype=float),
                           earlier=np.array(earlier if earlier is not None else -np.ones(size), dtype=float))


def test_divider_moves_are_measured_at_ratio_10_and_printed(monkeypatch, capsys, tmp_path):
    size = model_bench.MOVE_PHASES.size
    earlier = -np.ones(size)
    earlier[[size - 4, size - 3]] = 0, 1
    later = np.ones(size)
    later[1] = 2
    calls = []

    def measure_moves(setting, folder, ratio, phases):
        calls.append((setting, folder, ratio, phases))
        return stand_in(later, earlier)

    monkeypatch.setattr(divider_moves, "measure_moves", measure_moves)
    moves = model_bench.measure_moves({"corner": "tt"}, tmp_path)
    assert len(calls) == 1
    setting, folder, ratio, phases = calls[0]
    assert (setting, folder, ratio) == ({"corner": "tt"}, tmp_path / "divider_moves", 10)
    assert np.array_equal(phases, model_bench.MOVE_PHASES)
    assert moves.later.tolist() == later.tolist() and moves.earlier.tolist() == earlier.tolist()

    model_bench.move_figures(moves)
    out = capsys.readouterr().out.splitlines()
    rows = [line for line in out if line.startswith("divider move at ratio 10")]
    assert len(rows) == 2 * size
    assert sum(", later," in line for line in rows) == size
    assert sum(line.endswith("right") for line in rows) == 2 * size - 3
    phase = model_bench.MOVE_PHASES[size - 3] * 1e9
    assert f"divider move at ratio 10, earlier, {phase:.2f} ns after a divided edge: net +1, reversed" in rows
    assert out[-1] == "divider_wrong_moves_ratio_10 = 3"


@pytest.mark.parametrize("table", [
    stand_in(ratio=9), stand_in(later=[1, 1]), stand_in(earlier=np.where(model_bench.MOVE_PHASES > 5e-9, math.nan, -1)),
    stand_in(phases=np.arange(6) * 1e-9), stand_in(phases=model_bench.MOVE_PHASES[::-1]),
], ids=["ratio 9", "short later", "NaN", "too few phases", "descending"])
def test_a_garbled_move_table_fails(monkeypatch, tmp_path, table):
    monkeypatch.setattr(divider_moves, "measure_moves", lambda *arguments: table)
    with pytest.raises(loop_model.ModelError):
        model_bench.measure_moves({}, tmp_path)


def test_a_failed_move_measurement_fails(monkeypatch, tmp_path):
    def measure_moves(*arguments):
        raise divider_moves.MovesError("no divided edge before the move")

    monkeypatch.setattr(divider_moves, "measure_moves", measure_moves)
    with pytest.raises(model_bench.FAILURES):
        model_bench.measure_moves({}, tmp_path)


def test_alignments_are_described_with_each_move():
    moves = [loop_model.AlignMove(600 + 5 * k, (4.9 - k) * 1e-9, True, 1, k + 1) for k in range(3)]
    moves += [loop_model.AlignMove(1200, 6.2e-9, False, -1, 1), loop_model.AlignMove(1205, 7.2e-9, False, 0, 2),
              loop_model.AlignMove(1210, 7.2e-9, False, 1, 3), loop_model.AlignMove(1215, 7.2e-9, False, -2, 4)]
    lines = model_bench.describe_alignments(moves)
    assert lines == [
        "alignment 1 from cycle 600: 3 later moves, 3 right, 0 lost, 0 reversed, 0 doubled, phase (ns) and net move: "
        "4.90 +1 3.90 +1 2.90 +1",
        "alignment 2 from cycle 1200: 4 earlier moves, 1 right, 1 lost, 1 reversed, 1 doubled, phase (ns) and net "
        "move: 6.20 -1 7.20 +0 7.20 +1 7.20 -2",
    ]


# TRACKING UNITS
SHARES = 1e-12 * (0.020 + 0.001 * np.arange(16))      # unequal, so a swapped or shifted unit shows


class WordRing:
    """A bench and its session on a ring whose period is 1 ns plus the shares of its set units, with a divider pattern."""

    def __init__(self, word=8):
        self.session = self
        self.band, self.code, self.word = 20, 120, word
        self.time = 100e-9
        self.changes = [(0.0, word)]

    @staticmethod
    def period(word):
        return 1e-9 + SHARES[:word].sum()

    def now(self):
        return self.time

    def run_to(self, stop):
        self.time = stop

    def set(self, band, code, word):
        assert (band, code) == (self.band, self.code)
        if word != self.word:
            self.changes.append((self.time, word))
        self.word = word

    def edges(self):
        found, t = [], 0.0
        for (at, word), (until, _) in zip(self.changes, self.changes[1:] + [(self.time, None)]):
            while t < until:
                found.append(t)
                t += self.period(word)
        edges = np.array(found)
        return edges + 0.8e-12 * np.sin(2 * np.pi * np.arange(edges.size) / blocks.PATTERN)


def test_word_walk_gives_each_unit_share():
    ring = WordRing()
    found = blocks.word_walk(ring, 12e-9)
    assert [word for word, _ in found] == list(range(17)) and ring.word == blocks.WORD_MIDDLE
    assert [hz for _, hz in found] == [pytest.approx(1 / WordRing.period(word), rel=1e-9) for word in range(17)]
    assert blocks.unit_shares(found) == pytest.approx(SHARES, abs=1e-18)
    # Up from all clear, one unit a move, then back to the middle and settled
    assert [word for _, word in ring.changes] == [8] + list(range(17)) + [8]
    assert ring.changes[1][0] == pytest.approx(100e-9)
    assert ring.changes[2][0] == pytest.approx(100e-9 + blocks.WORD_JUMP + blocks.WORD_SPAN)
    spans = np.diff([at for at, _ in ring.changes[2:]])
    assert spans == pytest.approx(np.full(16, blocks.WORD_SETTLE + blocks.WORD_SPAN))
    assert ring.time == pytest.approx(ring.changes[-1][0] + blocks.WORD_JUMP)


def test_pattern_period_takes_the_divider_pattern_out_and_refuses_a_short_or_broken_window():
    edges = WordRing().edges()
    assert blocks.pattern_period(edges, 30e-9, 42e-9) == pytest.approx(1e-9 + SHARES[:8].sum(), rel=1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.pattern_period(edges, 30e-9, 39e-9)
    with pytest.raises(blocks.BlockError):
        blocks.pattern_period(np.delete(edges, 35), 30e-9, 42e-9)
    with pytest.raises(blocks.BlockError):
        blocks.pattern_period(edges[::-1], 30e-9, 42e-9)


def test_a_unit_met_again_takes_the_mean_of_its_moves():
    visits = [(word, 1 / WordRing.period(word)) for word in range(17)]
    # Back down across unit 3 to a period that reads its share 10 % high, then up again
    low = 1 / (1 / visits[4][1] - 1.1 * SHARES[3])
    shares = blocks.unit_shares(visits[:5] + [(3, low)] + visits[4:])
    assert shares[3] == pytest.approx(SHARES[3] * (1 + 1.1 + 1.1) / 3, rel=1e-9)
    assert np.delete(shares, 3) == pytest.approx(np.delete(SHARES, 3), abs=1e-18)


@pytest.mark.parametrize("change", ["missing", "swapped", "nan", "zero", "jump"])
def test_unit_shares_refuse_a_missing_or_garbled_walk(change):
    visits = [(word, 1 / WordRing.period(word)) for word in range(17)]
    if change == "missing":
        visits = visits[:-1]
    elif change == "swapped":
        visits[3], visits[4] = (3, visits[4][1]), (4, visits[3][1])
    elif change == "nan":
        visits[5] = (5, math.nan)
    elif change == "zero":
        visits[0] = (0, 0.0)
    else:
        visits = visits[:7] + visits[8:]
    with pytest.raises(blocks.BlockError):
        blocks.unit_shares(visits)


def test_unit_figures_give_shares_and_steps(capsys):
    table = blocks.Table(27.0, lock_band=20, lock_code=120, gain=0.5e6)
    table.words = [(word, 1 / WordRing.period(word)) for word in range(17)]
    table.units = blocks.unit_shares(table.words)
    model_bench.unit_figures({27.0: table})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["unit_share_ps_min_27"]) == pytest.approx(0.020, abs=0.0005)
    assert float(printed["unit_share_ps_max_27"]) == pytest.approx(0.035, abs=0.0005)
    # 20 fs of a 1.028 ns period moves 1 GHz by about 18.9 MHz, 37.8 codes of 0.5 MHz
    middle = 1 / WordRing.period(8)
    assert float(printed["unit_step_codes_min_27"]) == pytest.approx(20e-15 * middle ** 2 / 0.5e6, abs=0.01)


def fake_ramp(ring, parameters, start, stop, rate, seed, lock_point=None, hops=None):
    """Peaks of 10 ps a unit of ratio, 5 more rising, 100 more from an end of the overlap, each with one measured hop."""
    hop = loop_model.HopEvent(7, 60.0, 16, 15, 240, 205, 34.0, True, 20e-12, 35.0, True)
    peak = 10.0 * parameters.ratio + (5.0 if stop > start else 0.0) + (100.0 if lock_point else 0.0)
    band, code = lock_point or (14, 120)
    return loop_model.Ramp(0, peak, 1, False, 1500, 0, band, code, [hop])


def test_ramp_figures_print_every_ramp_and_take_the_worst_calibrated(monkeypatch, capsys):
    monkeypatch.setattr(loop_model, "ramp", fake_ramp)
    measure = lambda jobs: pytest.fail("every hop was measured")
    bands = {-40.0: range(64), 125.0: range(64)}
    found = model_bench.ramp_figures(ring(), loop_model.Parameters(), bands, measure, (0.9e-9, 0.6e-9))
    assert found == {"ramp_up_slips": 0, "ramp_up_peak_ps": 105.0, "ramp_up_hops": 3, "ramp_up_unlocked_cycles": 0,
                     "ramp_down_slips": 0, "ramp_down_peak_ps": 100.0, "ramp_down_hops": 3,
                     "ramp_down_unlocked_cycles": 0}
    out = capsys.readouterr().out
    lines = out.splitlines()
    assert sum(line.startswith("ramp ratio") for line in lines) == 18
    assert sum("hop 16 to 15 at 60.0 C" in line for line in lines) == 18
    assert "ramp_up_peak_ps_ratio_8 = 85.0" in lines and "ramp_down_peak_ps_ratio_10 = 100.0" in lines


# PHASE NOISE PLOT
def test_plot_of_the_written_spectra(tmp_path):
    offsets = np.geomspace(1e3, 1e9, 25)
    spectra = {name: 1e-24 * scale / offsets ** 2 for name, scale in (("ring", 1.0), ("dac", 0.5), ("bias", 20.0))}
    model_bench.write_results(tmp_path, offsets, spectra)
    out = noise_plot.phase_noise(tmp_path, tmp_path / "plot.png")
    assert out.stat().st_size > 1000
    table = noise_plot.read_table(tmp_path / "free_running.csv")
    assert table["total_dbc"][0] == pytest.approx(10 * np.log10((2 * np.pi * 1e9) ** 2 * 21.5e-24 / 1e6 / 2), abs=1e-3)


def test_plot_refuses_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(noise_plot.PlotError):
        noise_plot.phase_noise(tmp_path, tmp_path / "plot.png")
    (tmp_path / "free_running.csv").write_text("offset_hz,ring_dbc\n1e3,-80\n1e4,nan\n1e5,-120\n")
    with pytest.raises(noise_plot.PlotError):
        noise_plot.phase_noise(tmp_path, tmp_path / "plot.png")
    (tmp_path / "free_running.csv").write_text("offset_hz,ring_dbc\n1e3,-80\n1e4,-100\n1e5,-120\n")
    with pytest.raises(noise_plot.PlotError):
        noise_plot.phase_noise(tmp_path, tmp_path / "plot.png")
    (tmp_path / "free_running.csv").write_text("offset_hz,ring_dbc,dac_dbc,bias_dbc\n1e3,-80,-80,-80\n")
    with pytest.raises(noise_plot.PlotError):
        noise_plot.phase_noise(tmp_path, tmp_path / "plot.png")

