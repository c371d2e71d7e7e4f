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
