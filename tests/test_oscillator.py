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
