import numpy as np
import pytest

from model.oscillator import Oscillator, OscillatorError


def bank(**extra):
    return Oscillator.from_bank(1.6e9, [0.02, 0.04, 0.08, 0.16, 0.32, 0.64], 0.1, **extra)


def test_band_zero_is_fastest_and_code_is_linear():
    osc = bank()
    assert osc.frequency(0, 0) == pytest.approx(1.6e9)
    assert osc.frequency(0, 255) == pytest.approx(1.76e9)
    assert osc.frequency(0, 127.5) == pytest.approx(1.68e9)
    assert osc.frequency(63, 0) == pytest.approx(1.6e9 / 2.26)
    assert osc.code_gain(0) == pytest.approx(0.16e9 / 255)


def test_centre_and_band_step():
    osc = bank()
    target = osc.frequency(5, 100)
    assert osc.centre(5, target) == pytest.approx(100)
    step = osc.band_step(5)
    assert step > 0
    assert osc.frequency(6, 127.5 + step) == pytest.approx(osc.frequency(5, 127.5))


def test_temperature_interpolates_between_rows():
    osc = bank(temperatures=(-40.0, 27.0, 125.0), drift=-1e-3)
    assert osc.frequency(0, 0, -40.0) == pytest.approx(1.6e9 * 1.067)
    assert osc.frequency(0, 0, 76.0) == pytest.approx(1.6e9 * (1 - 0.049))
    assert osc.frequency(0, 0, 200.0) < osc.frequency(0, 0, 125.0)


def test_garbled_tables_fail():
    with pytest.raises(OscillatorError):
        Oscillator((27.0,), np.ones((1, 63)), np.ones((1, 63)) * 2)
    with pytest.raises(OscillatorError):
        Oscillator((27.0,), np.ones((1, 64)) * 2, np.ones((1, 64)))
    with pytest.raises(OscillatorError):
        Oscillator((27.0, 27.0), np.ones((2, 64)), np.ones((2, 64)) * 2)
    with pytest.raises(OscillatorError):
        bank().frequency(64, 0)


# TRACKING WORD
def with_units(periods, lags=None):
    osc = bank()
    return Oscillator(osc.temperatures, osc.low, osc.high, np.asarray(periods, dtype=float).reshape(1, 16), lags)


def test_middle_word_runs_without_a_unit_table_and_no_other_word_does():
    osc = bank()
    assert osc.frequency(3, 100, track=0x00ff) == osc.frequency(3, 100)
    for track in (0x01ff, 0x007f, 0x0000, 0xffff):
        with pytest.raises(OscillatorError):
            osc.frequency(3, 100, track=track)
    with pytest.raises(OscillatorError):
        osc.centre(3, 1e9, track=0x01ff)


def test_word_adds_the_periods_of_its_set_units():
    # Unit k adds (k + 1) ps, so setting unit 8 adds 9 ps and releasing unit 7 takes 8 ps off
    osc = with_units([(k + 1) * 1e-12 for k in range(16)])
    middle = osc.frequency(3, 100)
    assert osc.frequency(3, 100, track=0x01ff) == pytest.approx(1 / (1 / middle + 9e-12), rel=1e-12)
    assert osc.frequency(3, 100, track=0x007f) == pytest.approx(1 / (1 / middle - 8e-12), rel=1e-12)
    assert osc.frequency(3, 100, track=0x0000) == pytest.approx(1 / (1 / middle - 36e-12), rel=1e-12)
    # Units 8 and 9 set in place of 6 and 7, not a thermometer word
    assert osc.frequency(3, 100, track=0x033f) == pytest.approx(1 / (1 / middle + 4e-12), rel=1e-12)


def test_centre_and_unit_step_follow_the_word():
    osc = with_units(np.full(16, 10e-12))
    target = osc.frequency(3, 100, track=0x01ff)
    assert osc.centre(3, target, track=0x01ff) == pytest.approx(100, abs=1e-9)
    step = osc.unit_step(3, 8, target)
    assert step == pytest.approx(osc.centre(3, target, track=0x01ff) - osc.centre(3, target), rel=1e-12)
    # 10 ps at 1.5 GHz is 1.5 % of the frequency, about 38 codes of a 10 % fine range
    assert 30 < step < 45 and osc.unit_step(3, 9, target) > step > osc.unit_step(3, 7, target)


def test_from_bank_builds_a_unit_table():
    osc = bank(temperatures=(-40.0, 27.0), drift=-1e-3, unit_shares=0.01)
    assert osc.unit.shape == (2, 16)
    assert osc.unit[1] == pytest.approx(np.full(16, 0.01 / 1.6e9))
    assert osc.unit[0] == pytest.approx(np.full(16, 0.01 / (1.6e9 * 1.067)))
    shares = np.linspace(0.01, 0.02, 16)
    assert bank(unit_shares=shares).unit[0] == pytest.approx(shares / 1.6e9)
    assert bank().unit is None and bank().unit_lags is None


@pytest.mark.parametrize("periods, lags", [(np.zeros(15), None), (np.full(16, np.nan), None),
                                           (np.zeros(16), np.zeros((1, 16))),
                                           (np.zeros(16), np.full((1, 16, 2), 1e-6)),
                                           (np.zeros(16), np.full((1, 16, 2), np.inf))])
def test_garbled_unit_tables_fail(periods, lags):
    osc = bank()
    with pytest.raises(OscillatorError):
        Oscillator(osc.temperatures, osc.low, osc.high, np.asarray(periods).reshape(1, -1), lags)


def test_unmeasured_lags_may_be_nan():
    lags = np.full((1, 16, 2), np.nan)
    lags[0, 3, 0] = 20e-12
    assert with_units(np.zeros(16), lags).unit_lags[0, 3, 0] == 20e-12
    for shares in (0.0, -0.01, np.nan):
        with pytest.raises(OscillatorError):
            bank(unit_shares=shares)
    with pytest.raises(OscillatorError):
        with_units(np.zeros(16)).frequency(3, 100, track=1 << 16)
