import re

import numpy as np
import pytest

from model import loop


def test_register_stimulus_writes_presets_then_control(tmp_path):
    path = tmp_path / "registers.txt"
    loop.register_stimulus(path, 20, 100)
    rows = [line.split() for line in path.read_text().splitlines()]
    writes = [(float(row[0]), [int(bit[0]) for bit in row[1:]]) for row in rows if row[2] == "1s"]
    decoded = []
    for at, bits in writes:
        address = sum(bit << index for index, bit in enumerate(bits[2:6]))
        value = sum(bit << index for index, bit in enumerate(bits[6:14]))
        decoded.append((address, value))
        edge = (at - loop.REF_START) / loop.REF_PERIOD
        assert edge % 1 == pytest.approx(0.5), "data must change half a period before the edge"
    assert decoded == [(loop.BAND_PRESET, 20), (loop.CODE_PRESET, 100), (loop.CTRL, 0b01101)]
    assert (writes[-1][0] - loop.REF_START) / loop.REF_PERIOD == pytest.approx(loop.ENABLE_EDGE - 0.5)


def test_reference_source_puts_edges_where_asked():
    edges = loop.REF_START + loop.REF_PERIOD * np.arange(4)
    edges[2:] += 1.5e-9
    text = loop.reference_source(edges, 1.8)
    numbers = [float(word) for word in re.search(r"pwl\((.*)\)", text)[1].split()]
    times, volts = np.array(numbers[0::2]), np.array(numbers[1::2])
    rising = [t for t, v, previous in zip(times[1:], volts[1:], volts[:-1]) if v > previous]
    assert np.array(rising) - loop.REF_EDGE / 2 == pytest.approx(edges, abs=1e-15)
    assert np.all(np.diff(times) > 0)


def test_reference_source_keeps_time_increasing_for_the_largest_shift():
    edges = loop.REF_START + loop.REF_PERIOD * np.arange(4)
    edges[2:] -= 0.4 * loop.REF_PERIOD
    numbers = [float(word) for word in re.search(r"pwl\((.*)\)", loop.reference_source(edges, 1.8))[1].split()]
    assert np.all(np.diff(numbers[0::2]) > 0)
