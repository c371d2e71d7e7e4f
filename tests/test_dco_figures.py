import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import dco_figures

CASES = Path(__file__).parent / "cases"
LINEAR = CASES / "dco_table_linear.txt"


def linear_table():
    """Band b spans 1000 - 10 b to 1025 - 10 b MHz, as in the linear case file."""
    low = 1000.0 - 10.0 * np.arange(64)
    return np.column_stack([low, low + 25.0])


def test_linear_table_reads_in_band_order():
    assert dco_figures.read_table(LINEAR) == pytest.approx(linear_table())


def test_linear_table_figures():
    found = dco_figures.figures(dco_figures.read_table(LINEAR))
    assert found["f_low_mhz"] == pytest.approx(370.0)
    assert found["f_high_mhz"] == pytest.approx(1025.0)
    assert found["overlap_min"] == pytest.approx(0.6)
    assert found["band_step_max_codes"] == pytest.approx(102.0)
    assert found["band_step_min_codes"] == pytest.approx(102.0)
    assert found["fine_range_pct"] == pytest.approx(100 * 25 / 1012.5)
    assert found["fine_range_max_pct"] == pytest.approx(100 * 25 / 382.5)
    assert dco_figures.step_misfit(dco_figures.band_steps(dco_figures.read_table(LINEAR))) == pytest.approx(102 * 102 * 51 / 2 ** 17)


def test_reversed_band_order_gives_negative_steps():
    found = dco_figures.figures(linear_table()[::-1])
    assert found["band_step_max_codes"] == pytest.approx(-102.0)
    assert found["band_step_min_codes"] == pytest.approx(-102.0)
    assert found["overlap_min"] == pytest.approx(0.6)


def test_swapped_codes_fail():
    with pytest.raises(dco_figures.FigureError):
        dco_figures.figures(linear_table()[:, ::-1])


@pytest.mark.parametrize("band", [5, 60])
def test_worst_pair_is_found_wherever_it_lies(band):
    table = linear_table()
    table[band + 1] -= 10.0
    found = dco_figures.figures(table)
    assert found["overlap_min"] == pytest.approx(0.2)
    assert found["band_step_max_codes"] == pytest.approx(204.0)
    assert found["band_step_min_codes"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("band", [3, 58])
def test_extremes_are_found_wherever_they_lie(band):
    table = linear_table()
    table[band] = [200.0, 1500.0]
    found = dco_figures.figures(table)
    assert found["f_low_mhz"] == pytest.approx(200.0)
    assert found["f_high_mhz"] == pytest.approx(1500.0)


# STEP MISFIT

def binary_bank(heavy=1.0, unit=1 / 80, bit=2):
    """1/f = (1 + b unit) / base with one bit heavy times its weight, and a fine range of 10 % of the code-0 frequency."""
    bits = (np.arange(64)[:, None] >> np.arange(6)) & 1
    weights = np.array([1.0, 2, 4, 8, 16, 32])
    weights[bit] *= heavy
    load = 1 + unit * bits @ weights
    low = 1500.0 / load
    return np.column_stack([low, 1.1 * low])


def test_binary_bank_is_predicted_within_a_fraction_of_a_code():
    # A swapped sign of the scaling misses by about 0.9 code here, none or double by about 0.4
    assert dco_figures.step_misfit(dco_figures.band_steps(binary_bank())) < 0.1


def test_heavy_bit_misfit():
    # The step is K (C3 - C2) / (C3 + C2) with K = 2 * 255 * 1.05 / 0.1 = 5355. Bit 2 at 1.3 times
    # its weight gives S2 = 5355 * 1 / 165 = 32.45 and S3 = 5355 * 2.2 / 168.2 = 70.04, and a hop
    # down from boundary 3 predicts 70.04 + 70.04 * 70 * 51 / 2^17 = 71.95, a miss of 39.50.
    # A swapped sign gives 40.71, a doubled scaling 41.40 and none 38.80.
    assert dco_figures.step_misfit(dco_figures.band_steps(binary_bank(1.3))) == pytest.approx(39.50, abs=0.1)


def test_constant_steps_miss_by_the_scaling():
    assert dco_figures.step_misfit(np.full(63, 34.0)) == pytest.approx(34 * 34 * 51 / 2 ** 17)


@pytest.mark.parametrize("big, small", [(5, 50), (50, 5)])
def test_worst_misfit_is_found_wherever_it_lies(big, small):
    # A step d above its neighbours at 34 is worst predicted below it, d + c(34 + d)
    steps = np.full(63, 34.0)
    steps[big] += 10.0
    steps[small] += 6.0
    assert dco_figures.step_misfit(steps) == pytest.approx(10 + 44 * 44 * 51 / 2 ** 17)


def test_negative_steps_are_learnt_as_zero():
    assert dco_figures.step_misfit(dco_figures.band_steps(linear_table()[::-1])) == pytest.approx(102.0)


@pytest.mark.parametrize("steps", [[34.0], [34.0, np.nan, 33.0], np.full((2, 63), 34.0)])
def test_garbled_steps_fail(steps):
    with pytest.raises(dco_figures.FigureError):
        dco_figures.step_misfit(steps)


def test_garbled_table_has_no_misfit():
    table = binary_bank()
    table[30, 1] = np.nan
    with pytest.raises(dco_figures.FigureError):
        dco_figures.figures(table)
    with pytest.raises(dco_figures.FigureError):
        dco_figures.band_steps(table[:, ::-1])


def garble(tmp_path, edit):
    lines = LINEAR.read_text().splitlines()
    path = tmp_path / "dco_table.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: lines[1:],                                   # no header
    lambda lines: lines[:-1],                                  # a band's code missing
    lambda lines: lines + [lines[5]],                          # a line twice
    lambda lines: lines[:7] + ["3 0 abc"] + lines[8:],         # not a number
    lambda lines: lines[:7] + ["3 0 nan"] + lines[8:],         # not finite
    lambda lines: lines[:7] + ["3 0 -950"] + lines[8:],        # negative
    lambda lines: lines[:7] + ["3 128 950"] + lines[8:],       # code outside the sweep
    lambda lines: lines[:7] + ["64 0 950"] + lines[8:],        # band outside the bank
    lambda lines: lines[:7] + ["3 0 950 1"] + lines[8:],       # extra column
    lambda lines: [],                                          # empty
])
def test_garbled_tables_fail(tmp_path, edit):
    with pytest.raises(dco_figures.FigureError):
        dco_figures.read_table(garble(tmp_path, edit))


def test_missing_table_fails(tmp_path):
    with pytest.raises(dco_figures.FigureError):
        dco_figures.read_table(tmp_path / "dco_table.txt")


def test_figures_need_the_whole_bank():
    with pytest.raises(dco_figures.FigureError):
        dco_figures.figures(linear_table()[:32])


def test_written_table_reads_back(tmp_path):
    dco_figures.write_table(tmp_path / "dco_table.txt", linear_table())
    assert dco_figures.read_table(tmp_path / "dco_table.txt") == pytest.approx(linear_table())


# MEASUREMENT FROM THE BENCH'S WAVES

T0, TSEG, TSETTLE, VTH = 40e-9, 8e-9, 3e-9, 0.9


def sweep_output(folder, table, word, step=5e-12):
    """The files of one sweep, the tracking word at one end, with a sine at each segment's frequency."""
    lines = ["quarter t0 tseg tsettle vth"]
    for quarter in range(4):
        lines.append(f"{quarter} {T0} {TSEG} {TSETTLE} {VTH}")
        t = np.arange(0, T0 + 32 * TSEG + 1e-9, step)
        f = np.full_like(t, table[16 * quarter, 0] * 1e6)
        for segment in range(32):
            band, column = 16 * quarter + segment // 2, (segment + segment // 2) % 2
            f[t >= T0 + segment * TSEG] = table[band, column] * 1e6
        phase = np.concatenate([[0], np.cumsum(f[:-1] * step)])
        v = VTH * (1 + np.sin(2 * np.pi * phase))
        np.savetxt(folder / f"dco_wave{word}_{quarter}.txt", np.column_stack([t, v]))
    (folder / f"dco_segments{word}.txt").write_text("\n".join(lines) + "\n")


def bench_output(folder, table, set_table=None):
    """The files the bench would write, with the set end of the tracking word at set_table (default table)."""
    sweep_output(folder, table, 0)
    sweep_output(folder, table if set_table is None else set_table, 1)
    carry_output(folder, table)
    return folder


def carry_output(folder, table, step=5e-12):
    """The carry runs' files: each band alone at its code-0 frequency."""
    lines = ["band start stop vth"]
    t = np.arange(0, 48e-9, step)
    for band in dco_figures.CARRY_BANDS:
        v = VTH * (1 + np.sin(2 * np.pi * table[band, 0] * 1e6 * t))
        np.savetxt(folder / f"dco_carry{band}.txt", np.column_stack([t, v]))
        lines.append(f"{band} 24e-9 47.8e-9 {VTH}")
    (folder / "dco_carry.txt").write_text("\n".join(lines) + "\n")
    return folder


def carry_figure(folder, table):
    carry = dco_figures.read_carry(folder / "dco_carry.txt")
    waves = {band: dco_figures.read_wave(folder / f"dco_carry{band}.txt") for band in dco_figures.CARRY_BANDS}
    return dco_figures.carry_misfit(table, carry, waves)


def test_carry_runs_of_a_binary_bank_fit_within_a_fraction_of_a_code(tmp_path):
    # Steps 23.08, 22.87 and 22.67 codes; no scaling misses by 0.21 code and a swapped sign by 0.41
    table = binary_bank()
    misfit, steps = carry_figure(carry_output(tmp_path, table), table)
    assert steps == pytest.approx([23.077, 22.870, 22.667], abs=0.05)
    assert misfit < 0.1


def test_carry_runs_find_a_heavy_top_bit(tmp_path):
    # Bit 5 at 1.1 times its weight: steps 23.08, 94.70 and 22.04 codes, and the carry predicted
    # from the boundary above misses by 75.08; no scaling gives 72.66 and a swapped sign 76.12.
    table = binary_bank(1.1, bit=5)
    misfit, steps = carry_figure(carry_output(tmp_path, table), table)
    assert steps[1] == pytest.approx(94.695, abs=0.05)
    assert misfit == pytest.approx(75.082, abs=0.1)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("band start", "bands start"),          # header
    lambda text: text.rsplit("\n", 2)[0] + "\n",                    # a band missing
    lambda text: text + "31 24e-9 47.8e-9 0.9\n",                   # a band twice
    lambda text: text.replace("30 24e-9", "29 24e-9"),               # not a carry band
    lambda text: text.replace("31 24e-9 47.8e-9", "31 47.8e-9 24e-9"),   # window backwards
    lambda text: text.replace("32 24e-9 47.8e-9 0.9", "32 24e-9 0.9"),  # a column missing
    lambda text: text.replace("33 24e-9", "33 abc"),                  # not a number
])
def test_garbled_carry_windows_fail(tmp_path, edit):
    carry_output(tmp_path, binary_bank())
    path = tmp_path / "dco_carry.txt"
    path.write_text(edit(path.read_text()))
    with pytest.raises(dco_figures.FigureError):
        dco_figures.read_carry(path)


def test_missing_carry_run_fails(tmp_path):
    root = Path(__file__).parent.parent
    bench_output(tmp_path, linear_table())
    (tmp_path / "dco_carry32.txt").unlink()
    done = subprocess.run([sys.executable, "-m", "model.dco_figures", str(tmp_path)], cwd=root,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0


def measured(folder, word=0):
    segments = dco_figures.read_segments(folder / f"dco_segments{word}.txt")
    waves = [dco_figures.read_wave(folder / f"dco_wave{word}_{quarter}.txt") for quarter in range(4)]
    return dco_figures.measure_table(segments, waves)


def test_segment_frequency_of_a_known_sine():
    t = np.arange(0, 20e-9, 2e-12)
    v = 0.9 * (1 + np.sin(2 * np.pi * 1.234e9 * t))
    assert dco_figures.segment_frequency(t, v, 0.9, 5e-9, 8e-9) == pytest.approx(1.234e9, rel=1e-5)


def test_segment_frequency_needs_a_period():
    t = np.arange(0, 20e-9, 2e-12)
    v = 0.9 * (1 + np.sin(2 * np.pi * 0.1e9 * t))
    with pytest.raises(dco_figures.FigureError):
        dco_figures.segment_frequency(t, v, 0.9, 2e-9, 6e-9)
    with pytest.raises(dco_figures.FigureError):
        dco_figures.segment_frequency(t, v, 0.9, 15e-9, 25e-9)


def test_waves_give_the_table_back(tmp_path):
    found = measured(bench_output(tmp_path, linear_table()))
    assert found == pytest.approx(linear_table(), rel=2e-4)


def test_codes_and_bands_land_in_their_places(tmp_path):
    table = linear_table()
    table[20] = [800.0, 812.5]
    table[21] = [790.0, 802.5]
    found = measured(bench_output(tmp_path, table))
    assert found[20] == pytest.approx([800.0, 812.5], rel=2e-4)
    assert found[21] == pytest.approx([790.0, 802.5], rel=2e-4)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("quarter t0", "quarters t0"),            # header
    lambda text: text.rsplit("\n", 2)[0] + "\n",                    # a quarter missing
    lambda text: text + "2 4e-08 8e-09 3e-09 0.9\n",                 # a quarter twice
    lambda text: text.replace("3e-09 0.9", "9e-09 0.9", 1),          # no window left
    lambda text: text.replace("3e-09 0.9", "3e-09 nan", 1),          # not finite
])
def test_garbled_segments_fail(tmp_path, edit):
    bench_output(tmp_path, linear_table())
    path = tmp_path / "dco_segments0.txt"
    path.write_text(edit(path.read_text()))
    with pytest.raises(dco_figures.FigureError):
        dco_figures.read_segments(path)


@pytest.mark.parametrize("edit", [
    lambda data: data[::-1],                   # time backwards
    lambda data: data[:, :1],                  # one column
    lambda data: np.where(data == data[100, 1], np.nan, data),     # not finite
])
def test_garbled_waves_fail(tmp_path, edit):
    t = np.arange(0, 2e-9, 5e-12)
    np.savetxt(tmp_path / "wave.txt", edit(np.column_stack([t, np.sin(1e10 * t)])))
    with pytest.raises(dco_figures.FigureError):
        dco_figures.read_wave(tmp_path / "wave.txt")


def test_short_wave_fails(tmp_path):
    bench_output(tmp_path, linear_table())
    path = tmp_path / "dco_wave0_3.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:50000]) + "\n")
    with pytest.raises(dco_figures.FigureError):
        measured(tmp_path)


def command(folder):
    root = Path(__file__).parent.parent
    return subprocess.run([sys.executable, "-m", "model.dco_figures", str(folder)], cwd=root,
                          capture_output=True, text=True, timeout=120)


def printed(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def test_command_prints_figures(tmp_path):
    bench_output(tmp_path, linear_table())
    done = command(tmp_path)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found["overlap_min"] == pytest.approx([0.6, 0.6], abs=1e-3)
    assert found["f_low_mhz"] == pytest.approx([370, 370], rel=1e-4)
    assert found["step_misfit_codes"] == pytest.approx([102 * 102 * 51 / 2 ** 17], abs=0.1)
    assert (tmp_path / "dco_table0.txt").is_file() and (tmp_path / "dco_table1.txt").is_file()


@pytest.mark.parametrize("order", [(1.0, 0.8), (0.8, 1.0)])
def test_both_ends_of_the_word_are_printed_in_their_places(tmp_path, order):
    # The set end is slower; each end's figures go out under the rows' names and under its own
    clear, set_end = (linear_table() * scale for scale in order)
    bench_output(tmp_path, clear, set_end)
    found = printed(command(tmp_path).stdout)
    assert found["f_high_mhz"] == pytest.approx([clear.max(), set_end.max()], rel=1e-4)
    assert found["f_low_mhz"] == pytest.approx([clear.min(), set_end.min()], rel=1e-4)
    assert found["f_high_mhz_clear"] == pytest.approx([clear.max()], rel=1e-4)
    assert found["f_high_mhz_set"] == pytest.approx([set_end.max()], rel=1e-4)


def test_command_fails_without_the_set_end(tmp_path):
    bench_output(tmp_path, linear_table())
    (tmp_path / "dco_wave1_2.txt").unlink()
    assert command(tmp_path).returncode != 0


def test_command_fails_with_a_garbled_set_end(tmp_path):
    bench_output(tmp_path, linear_table())
    path = tmp_path / "dco_segments1.txt"
    path.write_text(path.read_text().replace("quarter t0", "quarter start"))
    assert command(tmp_path).returncode != 0


def test_command_fails_without_the_waves(tmp_path):
    root = Path(__file__).parent.parent
    done = subprocess.run([sys.executable, "-m", "model.dco_figures", str(tmp_path)], cwd=root,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
