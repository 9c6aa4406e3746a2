"""Figures of the trim code in use: a channel's states at its own frequency, the
boundary steps' move per code, and the temperature table's offsets."""

from dataclasses import dataclass

import numpy as np

from . import LSB_DEG, N_STATES, MeasurementError
from .channel import CODE_MAX, check_code
from .phase import fit_phase, match_figures
from .trim import PROBE_WORDS, boundary_steps


@dataclass
class ChannelFigures:
    """The 7-bit phase and match figures of the 128 states at one frequency."""
    rms7_err_deg: float
    step7_min_deg: float
    step7_max_deg: float
    rl_min_db: float            # both ports, every state
    s21_min_db: float


def channel_figures(s):
    """From S matrices of the 128 states in word order, shape (128, 2, 2)."""
    s = np.asarray(s, dtype=complex)
    if s.shape != (N_STATES, 2, 2):
        raise MeasurementError(f"S of {N_STATES} states of shape ({N_STATES}, 2, 2) expected, got {s.shape}")
    fit = fit_phase(s[:, 1, 0], LSB_DEG)
    match = match_figures(s)
    figures = ChannelFigures(fit.rms_err_deg, fit.step_min_deg, fit.step_max_deg, match.rl_min_db,
                             match.s21_min_db)
    if not np.all(np.isfinite(list(vars(figures).values()))):
        raise MeasurementError("non-finite channel figures (S11 and S22 exactly 0 in every state)")
    return figures


def state_boundary_steps(s):
    """Boundary steps 31/32, 63/64, 95/96 (deg) from S matrices of the 128 states in word order."""
    s = np.asarray(s, dtype=complex)
    if s.shape != (N_STATES, 2, 2):
        raise MeasurementError(f"S of {N_STATES} states of shape ({N_STATES}, 2, 2) expected, got {s.shape}")
    return boundary_steps({word: s[word, 1, 0] for word in PROBE_WORDS})


def neighbour_code(code):
    """The code probed beside a searched one: one up, or one down at the top code."""
    check_code(code)
    return code + 1 if code < CODE_MAX else code - 1


def move_per_code(code, steps, other, other_steps):
    """Each boundary step's change per code from `code` to `other` (deg per code, signed)."""
    check_code(code)
    check_code(other)
    if other == code:
        raise MeasurementError(f"the move per code needs two codes, got {code} twice")
    steps, other_steps = np.asarray(steps, dtype=float), np.asarray(other_steps, dtype=float)
    if steps.shape != (3,) or other_steps.shape != (3,):
        raise MeasurementError("three boundary steps at each code expected")
    if not (np.all(np.isfinite(steps)) and np.all(np.isfinite(other_steps))):
        raise MeasurementError("non-finite boundary steps")
    return (other_steps - steps) / (other - code)


def largest_move(moves):
    """The largest |move| (deg per code) over every boundary step of every probe."""
    values = [value for move in moves for value in np.ravel(np.asarray(move, dtype=float))]
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite moves per code")
    return float(np.max(np.abs(values)))


def offsets_against(codes, reference):
    """{key: code - codes[reference]}: each code's offset from the reference's (e.g. 27 C)."""
    if reference not in codes:
        raise MeasurementError(f"no code at the reference {reference!r}")
    for code in codes.values():
        check_code(code)
    return {key: code - codes[reference] for key, code in codes.items()}
