"""Phase fit on the known delay line and on wrapped phase; match figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

from dumshift import MeasurementError
from dumshift.phase import fit_phase, match_figures, quadrant_deltas, unwrap_code_order, wrap_deg
from dumshift.touchstone import read_states

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402


def test_wrap_deg_keeps_the_half_open_interval():
    np.testing.assert_allclose(wrap_deg([180, -180, 190, -190, 540, -540, 0, 359.5, -0.25]),
                               [180, 180, -170, 170, 180, 180, 0, -0.5, -0.25])


def test_known_delay_line():
    s = read_states(CASES / "delay", make_cases.F0)
    fit = fit_phase(s[:, 1, 0], make_cases.DELAY_LSB)
    even = fit_phase(s[0::2, 1, 0], 2 * make_cases.DELAY_LSB)
    match = match_figures(s)
    want = make_cases.delay_expected()
    assert fit.step_min_deg == pytest.approx(want["step7_min_deg"], abs=1e-6)
    assert fit.step_max_deg == pytest.approx(want["step7_max_deg"], abs=1e-6)
    assert fit.steps_deg[31] == pytest.approx(want["step_31_32_deg"], abs=1e-6)
    assert fit.steps_deg[63] == pytest.approx(want["step_63_64_deg"], abs=1e-6)
    assert fit.steps_deg[95] == pytest.approx(want["step_95_96_deg"], abs=1e-6)
    assert fit.rms_err_deg == pytest.approx(want["rms7_err_deg"], abs=1e-6)
    assert even.step_min_deg == pytest.approx(want["step_min_deg"], abs=1e-6)
    assert even.step_max_deg == pytest.approx(want["step_max_deg"], abs=1e-6)
    assert even.rms_err_deg == pytest.approx(want["rms_err_deg"], abs=1e-6)
    assert match.rl_min_db == pytest.approx(want["rl_min_db"], abs=1e-6)
    assert match.s21_min_db == pytest.approx(want["s21_min_db"], abs=1e-6)
    assert match.s21_pp_db == pytest.approx(want["s21_pp_db"], abs=1e-6)
    # the unwrapped phase is continuous across the +-180 crossing between codes 30 and 31
    np.testing.assert_allclose(fit.phase_deg, [make_cases.delay_phase_deg(k) for k in range(128)], atol=1e-6)
    raw = np.degrees(np.angle(s[:, 1, 0]))
    assert raw[30] > 170 and raw[31] < -170


def test_quadrant_deltas_of_the_delay_line():
    s = read_states(CASES / "delay", make_cases.F0)
    deltas = quadrant_deltas(fit_phase(s[:, 1, 0], make_cases.DELAY_LSB).phase_deg)
    want = make_cases.delay_expected()
    np.testing.assert_allclose(deltas, [want["delta_1_deg"], want["delta_2_deg"], want["delta_3_deg"]], atol=1e-6)


def test_quadrant_deltas_pick_each_quadrant_start():
    # unequal deltas in both orders: each comes from its own pair of quadrant starts
    for shift in ((91.5, 88.5, 90.0), (88.5, 91.5, 90.0)):
        starts = np.concatenate(([10.0], 10.0 + np.cumsum(shift)))
        phase = np.repeat(starts, 32) + np.tile(2.8125 * np.arange(32), 4)
        np.testing.assert_allclose(quadrant_deltas(phase), shift, atol=1e-9)


@pytest.mark.parametrize("phase", [np.zeros(127), np.zeros((4, 32)), np.r_[np.zeros(127), np.nan]])
def test_quadrant_deltas_reject_bad_input(phase):
    with pytest.raises(MeasurementError):
        quadrant_deltas(phase)


def test_wrapped_phase_with_large_steps():
    # steps up to +-179 deg: the raw angle wraps at almost every code
    steps = np.array([179.0, -179.0, 170.0, 175.5, -120.0, 179.5, 5.625, 100.0, 179.9] * 7)
    phase = 37.0 + np.concatenate(([0.0], np.cumsum(steps)))
    fit = fit_phase(np.exp(1j * np.radians(phase)))
    np.testing.assert_allclose(fit.steps_deg, steps, atol=1e-9)
    np.testing.assert_allclose(fit.phase_deg, phase, atol=1e-8)


def test_a_step_of_exactly_180_is_plus_180():
    np.testing.assert_allclose(unwrap_code_order([10.0, -170.0, 10.0]), [10.0, 190.0, 370.0])


def test_a_step_of_190_is_read_as_minus_170():
    phase = np.array([0.0, 190.0, 195.0])
    fit = fit_phase(np.exp(1j * np.radians(phase)))
    np.testing.assert_allclose(fit.steps_deg, [-170.0, 5.0], atol=1e-9)


def test_falling_phase_gives_negative_steps():
    phase = -np.arange(64) * 5.625 + 10.0
    fit = fit_phase(np.exp(1j * np.radians(phase)), 5.625)
    assert fit.step_min_deg == pytest.approx(-5.625)
    assert fit.step_max_deg == pytest.approx(-5.625)
    # against rising ideal steps the error is a ramp of slope -11.25 deg/code about its mean
    assert fit.rms_err_deg == pytest.approx(11.25 * np.sqrt((64 ** 2 - 1) / 12), rel=1e-9)


def test_rms_error_of_a_sine_and_offset_removal():
    k = np.arange(64)
    error = 2.0 * np.sin(2 * np.pi * k / 64)          # mean zero, RMS 2/sqrt(2)
    for offset in (0.0, 123.0, -250.0):
        fit = fit_phase(np.exp(1j * np.radians(offset + k * 5.625 + error)), 5.625)
        assert fit.rms_err_deg == pytest.approx(np.sqrt(2.0), abs=1e-9)
        np.testing.assert_allclose(fit.error_deg, error, atol=1e-9)


def test_unwrap_rejects_bad_input():
    with pytest.raises(MeasurementError):
        unwrap_code_order([1.0])
    with pytest.raises(MeasurementError):
        unwrap_code_order([1.0, np.nan])
    with pytest.raises(MeasurementError):
        fit_phase([1.0, 0.0, 1j])


def test_match_figures_take_the_worst_port_and_state():
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 0, 0] = [0.1, 0.2, 0.05]           # 20, 13.98, 26.02 dB
    s[:, 1, 1] = [0.3, 0.01, 0.1]           # 10.46, 40, 20 dB
    s[:, 1, 0] = [0.5, 0.25, 0.9]
    match = match_figures(s)
    assert match.rl_min_db == pytest.approx(-20 * np.log10(0.3))
    assert match.s21_min_db == pytest.approx(20 * np.log10(0.25))
    assert match.s21_pp_db == pytest.approx(20 * np.log10(0.9 / 0.25))
    with pytest.raises(MeasurementError):
        match_figures(np.zeros((3, 2)))
