import numpy as np
import pytest

from model import dco_figures, track

AT = 200e-9
SHAPE = np.array([0.0, 0.4, -0.3, 0.2, 0.5, -0.6, 0.1, -0.2, 0.3, -0.4]) * 1e-12    # the divider's load, s


def edges(lag, before=1.000e-9, after=1.015e-9, tau=0.3e-9, stop=AT + 40e-9, first=0.37e-9, shape=SHAPE):
    """Edges whose period steps at AT and whose phase falls behind by lag with time constant tau, with a 10-edge shape."""
    found, t = [], first
    while t < AT:
        found.append(t)
        t += before
    phase = (AT - first) / before
    count = int(np.ceil(phase))
    while True:
        ideal = AT + (count - phase) * after
        late = ideal + lag * (1 - np.exp(-(ideal - AT) / tau))
        if late > stop:
            break
        found.append(late)
        count += 1
    found = np.array(found)
    return found + shape[np.arange(found.size) % shape.size]


# DISTURBANCE
@pytest.mark.parametrize("lag", [8e-12, -5e-12, 0.0])
def test_disturbance_of_a_known_phase_step(lag):
    lines = track.move_lines(edges(lag), AT)
    assert track.disturbance(lines, AT) == pytest.approx(lag, abs=0.05e-12)
    assert 1 / lines[1][0] == pytest.approx(1 / 1.015e-9, rel=1e-6)
    assert 1 / lines[0][0] == pytest.approx(1e9, rel=1e-6)


def test_disturbance_with_a_faster_ring_after_the_move():
    lines = track.move_lines(edges(3e-12, before=1.015e-9, after=1.0e-9), AT)
    assert track.disturbance(lines, AT) == pytest.approx(3e-12, abs=0.05e-12)


def test_divider_shape_is_taken_out():
    # Without the shape taken out, the fit over 12 edges reads the load as phase
    rough = track.move_lines(edges(2e-12), AT, pattern=1)
    fitted = track.move_lines(edges(2e-12), AT)
    assert abs(track.disturbance(rough, AT) - 2e-12) > 0.05e-12
    assert track.disturbance(fitted, AT) == pytest.approx(2e-12, abs=0.05e-12)


def test_lost_or_doubled_edge_fails():
    found = edges(2e-12)
    middle = np.searchsorted(found, AT + 2e-9)
    with pytest.raises(track.TrackError):
        track.move_lines(np.delete(found, middle), AT)
    with pytest.raises(track.TrackError):
        track.move_lines(np.sort(np.append(found, found[middle] + 0.4e-9)), AT)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short", "empty", "none after"])
def test_garbled_edges_fail(garble):
    found = edges(2e-12)
    if garble == "nan":
        found[150] = np.nan
    elif garble == "backwards":
        found = found[::-1]
    elif garble == "short":
        found = found[(found > AT - 5e-9) & (found < AT + 8e-9)]
    elif garble == "empty":
        found = np.array([])
    else:
        found = found[found < AT + 3e-9]
    with pytest.raises(track.TrackError):
        track.move_lines(found, AT)


# STEP
def test_step_of_a_set_unit():
    # 30 codes set, code moved by 29: the ring ends one code of 0.5 MHz slower
    assert track.unit_step(track.UP, 29, 1000e6, 999.5e6, 0.5e6) == pytest.approx(30.0)


def test_step_of_a_cleared_unit():
    # 30 codes cleared, code moved down by 31: the ring ends one code slower
    assert track.unit_step(track.DOWN, 31, 1000e6, 999.5e6, 0.5e6) == pytest.approx(30.0)


def test_step_sign_follows_the_direction():
    up = track.unit_step(track.UP, 30, 1000e6, 1001e6, 0.5e6)
    down = track.unit_step(track.DOWN, 30, 1000e6, 1001e6, 0.5e6)
    assert (up, down) == pytest.approx((28.0, 32.0))


@pytest.mark.parametrize("arguments", [
    (0, 30, 1e9, 1e9, 0.5e6),               # no direction
    (1, 30, 1e9, 1e9, 0.0),                 # no gain
    (1, 30, 1e9, 1e9, -0.5e6),
    (1, 30, np.nan, 1e9, 0.5e6),
    (-1, 30, 1e9, -1e9, 0.5e6),
])
def test_garbled_step_fails(arguments):
    with pytest.raises(track.TrackError):
        track.unit_step(*arguments)


# PREDICTION
def test_prediction_follows_the_logic():
    # A 30-code step: the logic's scaling is 30 x 30 x 51 / 2^17 = 0.3502 codes
    scaling = 30 * 30 * 51 / 2 ** 17
    assert track.predicted(30.0, track.UP) == pytest.approx(30 - scaling)
    assert track.predicted(30.0, track.DOWN) == pytest.approx(30 + scaling)
    assert track.predicted(30.5, track.UP) == pytest.approx(30.5 - 30.5 * 30 * 51 / 2 ** 17)


def test_prediction_matches_the_band_step_misfit():
    # Steps that the logic predicts exactly give no misfit in the dco bench's arithmetic
    steps = [30.0]
    for _ in range(4):
        steps.append(track.predicted(steps[-1], track.UP))
    assert dco_figures.step_misfit(steps) < 0.02


def test_negative_step_is_learnt_as_zero():
    assert track.predicted(-3.0, track.UP) == 0.0
    assert track.predicted(-3.0, track.DOWN) == 0.0


def test_garbled_prediction_fails():
    with pytest.raises(track.TrackError):
        track.predicted(np.nan, track.UP)
    with pytest.raises(track.TrackError):
        track.predicted(30.0, 0)


# FIGURES
def move(disturbance, step, prediction=float("nan"), code_change=30):
    found = track.Move(8, track.UP, AT, code_change, prediction)
    found.step, found.disturbance = step, disturbance
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_worst_disturbance_and_misfit_in_either_order(order):
    moves = [move(2e-12, 30.0, 29.5), move(-7e-12, 30.0, 31.2), move(4e-12, 30.0, 30.1)][::order]
    found = track.figures(moves)
    assert found["hop_disturbance_ps"] == pytest.approx(7.0)
    assert found["hop_step_misfit_codes"] == pytest.approx(1.2)


def test_learning_move_is_left_out_of_the_disturbance():
    moves = [move(-15e-12, 30.0, code_change=0), move(3e-12, 30.0, 30.4)]
    assert track.figures(moves)["hop_disturbance_ps"] == pytest.approx(3.0)


@pytest.mark.parametrize("moves", [
    [],
    [move(3e-12, 30.0, code_change=0)],                    # no re-centred move
    [move(3e-12, 30.0)],                                    # no prediction
    [move(np.nan, 30.0, 30.1)],                             # not measured
    [move(3e-12, np.nan, 30.1)],
])
def test_figures_of_missing_moves_fail(moves):
    with pytest.raises(track.TrackError):
        track.figures(moves)


# RESTING LEVEL
def test_vr_shift_of_a_known_step():
    t = np.arange(0, 60e-9, 5e-12)
    ripple = 0.008 * np.sin(2 * np.pi * 3e9 * t)         # three times a 1 GHz ring
    v = 0.55 + ripple + np.where(t > 30e-9, 0.003 * np.exp(-(t - 30e-9) / 5e-9), 0.0)
    assert track.vr_shift(t, v, 30e-9, 46e-9) == pytest.approx(0.003, rel=0.15)
    assert track.vr_shift(t, 0.55 + ripple, 30e-9, 46e-9) < 0.3e-3


def test_vr_shift_needs_the_wave():
    t = np.arange(0, 60e-9, 5e-12)
    v = np.full_like(t, 0.55)
    with pytest.raises(track.TrackError):
        track.vr_shift(t, v, 30e-9, 70e-9)
    with pytest.raises(track.TrackError):
        track.vr_shift(t, np.where(t > 40e-9, np.nan, v), 30e-9, 46e-9)


# DECK
def test_word_changes_touch_only_the_units_that_move():
    lines = track.changes(1.8, (5, 100, 8), (5, 100, 9))
    assert lines == ["alter vt8 dc = 1.8"]
    lines = track.changes(1.8, (5, 100, 8), (5, 131, 7))
    assert "alter vt7 dc = 0.0" in lines and not any(line.startswith("alter vt8") for line in lines)
    assert sum(line.startswith("alter vd") for line in lines) == bin(100 ^ 131).count("1")


def test_deck_starts_at_the_word_given():
    text = track.deck({"header": "h.spice", "netlist": "n.spice", "vdd": "1.8"}, 3, 128, 8)
    assert "vt7 t7_source 0 dc 1.8" in text and "vt8 t8_source 0 dc 0.0" in text


# MISMATCH
def unit_lines(count=3 * track.UNITS, width="1.5", odd=None):
    lines = []
    for number in range(count):
        size = odd if odd and number == 7 else f"W={width} L={width} m=1"
        lines.append(f"xtc{number % 3 + 1}_{number // 3} n{number % 3 + 1} tp{number} sky130_fd_pr__cap_mim_m3_1 {size}")
    return "\n".join(["xc10 n1 s10 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1"] + lines) + "\n"


def test_unit_size_is_read_from_the_tracking_capacitors():
    assert track.unit_size(unit_lines()) == (1.5, 1.5, 1.0)


@pytest.mark.parametrize("netlist", [
    unit_lines(count=3 * track.UNITS - 1),
    unit_lines(odd="W=1.5 L=1.6 m=1"),
    unit_lines(odd="L=1.5 m=1"),
    unit_lines(odd="W=x L=1.5"),
    "",
])
def test_missing_or_unequal_units_fail(netlist):
    with pytest.raises(track.TrackError):
        track.unit_size(netlist)


def test_mismatch_share_of_a_known_unit():
    # 3 sigma of two units of three 1.5 um capacitors at 0.47 % um
    share = track.mismatch_share(4.7e-3, (1.5, 1.5, 1.0))
    assert share == pytest.approx(3 * 2 ** 0.5 * 0.0047 / 1.5 / 3 ** 0.5, rel=1e-9)
    assert share * 36 == pytest.approx(0.2763, abs=1e-4)
    assert track.mismatch_share(4.7e-3, (3.0, 3.0, 1.0)) == pytest.approx(share / 2)


@pytest.mark.parametrize("size", [(1.5, 1.5, 2.0), (0.0, 1.5, 1.0), (np.nan, 1.5, 1.0)])
def test_garbled_mismatch_share_fails(size):
    with pytest.raises(track.TrackError):
        track.mismatch_share(4.7e-3, size)


def header(tmp_path, switch="0", coefficient="4.700e-03"):
    models = tmp_path / "models_global.spice"
    models.write_text(f".param\n+ sw_mm_cmim = {coefficient} ;  MIM capacitor\n")
    other = tmp_path / "models_fet.spice"
    other.write_text("* no matching here\n")
    lines = [f".param MC_MM_SWITCH={switch}", f".include {other}", f".include {models}"] if switch is not None else [f".include {models}"]
    return "\n".join(lines) + "\n"


def test_matching_is_read_from_the_kit(tmp_path):
    assert track.mim_matching(header(tmp_path)) == (pytest.approx(4.7e-3), False)
    assert track.mim_matching(header(tmp_path, switch="1")) == (pytest.approx(4.7e-3), True)


@pytest.mark.parametrize("switch, coefficient", [(None, "4.7e-3"), ("yes", "4.7e-3"), ("0", "0"), ("0", "-1e-3")])
def test_garbled_matching_fails(tmp_path, switch, coefficient):
    with pytest.raises(track.TrackError):
        track.mim_matching(header(tmp_path, switch, coefficient))


def test_matching_missing_from_the_kit_fails(tmp_path):
    with pytest.raises(track.TrackError):
        track.mim_matching(".param MC_MM_SWITCH=0\n.include /nonexistent/models_global.spice\n")


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_widens_each_misfit_by_its_own_step(order):
    # 0.5 code off on a 40-code step beats 0.7 code off on a 20-code step once 2 % of the step is added
    moves = [move(2e-12, 40.0, 40.5), move(3e-12, 20.0, 20.7)][::order]
    found = track.figures(moves, 0.02)
    assert found["hop_step_misfit_codes"] == pytest.approx(1.3)
    assert found["hop_step_misfit_nominal_codes"] == pytest.approx(0.7)
    assert found["mismatch_bound_codes"] == pytest.approx(0.8)
    assert track.figures(moves)["hop_step_misfit_codes"] == pytest.approx(0.7)


@pytest.mark.parametrize("spread", [-0.01, np.nan])
def test_garbled_mismatch_in_the_figures_fails(spread):
    with pytest.raises(track.TrackError):
        track.figures([move(2e-12, 40.0, 40.5)], spread)


def test_move_lines_name_the_learning_moves():
    rough, again, hop = move(-9e-12, 23.0, code_change=0), move(-1e-12, 23.4, code_change=23), move(1e-12, 23.1, 23.2)
    for found in (rough, again, hop):
        found.frequency, found.vr_shift = 1e9, 1e-3
    assert "learning, code held" in rough.line(-40)
    assert "learning again, code moved +23" in again.line(-40) and "logic's step" not in again.line(-40)
    assert "logic's step 23.20" in hop.line(-40) and "learning" not in hop.line(-40)


def test_lock_span_holds_a_pattern_fit_at_the_slowest_band():
    # One line and the divider's pattern take PATTERN + 1 unknowns, which need one edge more
    assert int(track.LOCK_SPAN * 0.8e9) >= track.PATTERN + 2
