"""A channel's figures on states of known phase and match; the move per code; the table's offsets."""

import numpy as np
import pytest

from dumshift import LSB_DEG, N_STATES, MeasurementError
from dumshift.inuse import (channel_figures, largest_move, move_per_code, neighbour_code, offsets_against,
                            state_boundary_steps)

RIPPLE_DEG = 0.4        # phase error +0.4, -0.4, ... about the ideal line: RMS 0.4, steps LSB -+ 0.8


def states(rl_in=None, rl_out=None, s21_db=None, ripple=RIPPLE_DEG, start_deg=170.0):
    """S of the 128 states: phase rising by LSB_DEG a word with the ripple; return loss and S21 given."""
    word = np.arange(N_STATES)
    phase = start_deg + LSB_DEG * word + ripple * np.where(word % 2, -1.0, 1.0)
    rl_in = np.full(N_STATES, 15.0) if rl_in is None else rl_in
    rl_out = np.full(N_STATES, 14.0) if rl_out is None else rl_out
    s21_db = np.full(N_STATES, -6.0) if s21_db is None else s21_db
    s = np.empty((N_STATES, 2, 2), dtype=complex)
    s[:, 0, 0] = 10 ** (-rl_in / 20) * np.exp(0.3j * word)
    s[:, 1, 1] = 10 ** (-rl_out / 20) * np.exp(-0.2j * word)
    s[:, 1, 0] = s[:, 0, 1] = 10 ** (s21_db / 20) * np.exp(1j * np.radians(phase))
    return s


def dip(value, where, base):
    out = np.full(N_STATES, base)
    out[where] = value
    return out


def test_a_channel_of_known_phase_and_match():
    fig = channel_figures(states(rl_in=dip(11.0, 5, 15.0), rl_out=dip(10.5, 100, 14.0), s21_db=dip(-7.5, 77, -6.0)))
    assert fig.rms7_err_deg == pytest.approx(RIPPLE_DEG, abs=1e-9)
    assert fig.step7_min_deg == pytest.approx(LSB_DEG - 2 * RIPPLE_DEG, abs=1e-9)
    assert fig.step7_max_deg == pytest.approx(LSB_DEG + 2 * RIPPLE_DEG, abs=1e-9)
    assert fig.rl_min_db == pytest.approx(10.5, abs=1e-9)
    assert fig.s21_min_db == pytest.approx(-7.5, abs=1e-9)


def test_the_worse_port_either_way():
    assert channel_figures(states(rl_in=dip(10.5, 5, 15.0), rl_out=dip(11.0, 100, 14.0))).rl_min_db \
        == pytest.approx(10.5, abs=1e-9)
    assert channel_figures(states(rl_in=dip(11.0, 5, 15.0), rl_out=dip(10.5, 100, 14.0))).rl_min_db \
        == pytest.approx(10.5, abs=1e-9)
    assert channel_figures(states(s21_db=dip(-7.5, 0, -6.0))).s21_min_db == pytest.approx(-7.5, abs=1e-9)
    assert channel_figures(states(s21_db=dip(-7.5, 127, -6.0))).s21_min_db == pytest.approx(-7.5, abs=1e-9)


def test_a_bad_channel_fails():
    with pytest.raises(MeasurementError):
        channel_figures(states()[:64])              # not 128 states
    s = states()
    s[40, 1, 0] = 0
    with pytest.raises(MeasurementError):
        channel_figures(s)                          # phase undefined
    s = states()
    s[3, 1, 1] = complex("nan")
    with pytest.raises(MeasurementError):
        channel_figures(s)
    s = states()
    s[:, 0, 0] = s[:, 1, 1] = 0
    with pytest.raises(MeasurementError, match="non-finite"):
        channel_figures(s)                          # infinite return loss at both ports


def test_boundary_steps_of_the_states():
    s = states(ripple=0.0)
    s[32:, 1, 0] *= np.exp(1j * np.radians(0.5))    # step 31/32 +0.5
    s[64:, 1, 0] *= np.exp(-1j * np.radians(1.25))  # step 63/64 -1.25
    np.testing.assert_allclose(state_boundary_steps(s), LSB_DEG + np.array([0.5, -1.25, 0.0]), atol=1e-9)
    with pytest.raises(MeasurementError):
        state_boundary_steps(s[:96])


@pytest.mark.parametrize("code, other", [(0, 1), (32, 33), (62, 63), (63, 62)])
def test_the_neighbour_is_one_up_but_at_the_top(code, other):
    assert neighbour_code(code) == other


@pytest.mark.parametrize("code", [-1, 64, 3.0, True])
def test_no_neighbour_of_a_bad_code(code):
    with pytest.raises(MeasurementError):
        neighbour_code(code)


def test_the_move_per_code_is_the_same_either_way():
    slope = np.array([-0.65, -0.95, -0.07])         # deg per code

    def steps(code):
        return np.array([2.7, 2.6, 3.0]) + slope * (code - 40)

    np.testing.assert_allclose(move_per_code(40, steps(40), 41, steps(41)), slope, atol=1e-12)
    np.testing.assert_allclose(move_per_code(63, steps(63), 62, steps(62)), slope, atol=1e-12)


@pytest.mark.parametrize("args", [
    (32, [3.0, 2.8, 3.1], 32, [2.3, 1.9, 3.0]),            # one code
    (32, [3.0, 2.8], 33, [2.3, 1.9]),                      # two steps
    (32, [3.0, float("nan"), 3.1], 33, [2.3, 1.9, 3.0]),
    (32, [3.0, 2.8, 3.1], 64, [2.3, 1.9, 3.0]),            # past the top code
])
def test_a_bad_move_fails(args):
    with pytest.raises(MeasurementError):
        move_per_code(*args)


def test_the_largest_move_in_either_order_and_sign():
    moves = [np.array([-0.5, 0.2, 0.1]), np.array([0.3, -0.95, 0.0])]
    assert largest_move(moves) == pytest.approx(0.95)
    assert largest_move(moves[::-1]) == pytest.approx(0.95)
    assert largest_move([np.array([0.97, -0.95, 0.0]), moves[0]]) == pytest.approx(0.97)
    for bad in ([], [np.array([0.1, float("nan"), 0.2])]):
        with pytest.raises(MeasurementError):
            largest_move(bad)


def test_offsets_against_the_reference():
    assert offsets_against({-40: 30, 27: 32, 125: 35}, 27) == {-40: -2, 27: 0, 125: 3}
    with pytest.raises(MeasurementError):
        offsets_against({-40: 30, 125: 35}, 27)
    with pytest.raises(MeasurementError):
        offsets_against({-40: 30, 27: 64}, 27)
