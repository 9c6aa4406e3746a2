"""Phase fit and match figures over the shifter's states at one frequency."""

from dataclasses import dataclass

import numpy as np

from . import LSB_DEG, MeasurementError


def wrap_deg(angle):
    """Angle(s) in degrees wrapped to (-180, 180]: -180 maps to +180."""
    return 180.0 - np.mod(180.0 - np.asarray(angle, dtype=float), 360.0)


def unwrap_code_order(angle_deg):
    """Unwrapped phase in code order from angles in degrees (any range).

    The first angle is kept as wrapped to (-180, 180]; each later one is the
    previous plus the step taken in (-180, 180].
    """
    angle = np.asarray(angle_deg, dtype=float)
    if angle.ndim != 1 or angle.size < 2:
        raise MeasurementError("phase unwrap needs a 1-D sequence of at least two states")
    if not np.all(np.isfinite(angle)):
        raise MeasurementError("non-finite phase")
    steps = wrap_deg(np.diff(angle))
    return wrap_deg(angle[0]) + np.concatenate(([0.0], np.cumsum(steps)))


@dataclass
class PhaseFit:
    """The phase figures of states 0..n-1 (degrees)."""
    phase_deg: np.ndarray       # unwrapped phase of each code
    steps_deg: np.ndarray       # steps_deg[k]: code k -> k+1, k = 0..n-2
    step_min_deg: float
    step_max_deg: float
    offset_deg: float           # common offset removed: mean of phase_k - k*lsb
    error_deg: np.ndarray       # per-state error, offset removed
    rms_err_deg: float


def fit_phase(s21, lsb_deg=LSB_DEG):
    """Phase fit from complex S21 of states 0..n-1 in code order."""
    s21 = np.asarray(s21, dtype=complex)
    if s21.ndim != 1 or s21.size < 2:
        raise MeasurementError("the phase fit needs S21 of at least two states in code order")
    if not np.all(np.isfinite(s21)) or np.any(s21 == 0):
        raise MeasurementError("S21 is zero or non-finite in some state: its phase is undefined")
    phase = unwrap_code_order(np.degrees(np.angle(s21)))
    steps = np.diff(phase)
    raw_error = phase - lsb_deg * np.arange(phase.size)
    offset = float(np.mean(raw_error))
    error = raw_error - offset
    return PhaseFit(
        phase_deg=phase,
        steps_deg=steps,
        step_min_deg=float(steps.min()),
        step_max_deg=float(steps.max()),
        offset_deg=offset,
        error_deg=error,
        rms_err_deg=float(np.sqrt(np.mean(error ** 2))),
    )


def db20(x):
    """20 log10 |x|; -inf for zero."""
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(np.asarray(x)))


@dataclass
class MatchFigures:
    """Return loss and insertion figures of states 0..n-1 (dB)."""
    rl_in_db: np.ndarray        # -20 log10 |S11| per state
    rl_out_db: np.ndarray       # -20 log10 |S22| per state
    s21_db: np.ndarray          # 20 log10 |S21| per state
    rl_min_db: float            # least return loss over both ports and all states
    s21_min_db: float           # S21 of the worst state
    s21_pp_db: float            # S21 peak to peak across states


def match_figures(s):
    """Match figures from S matrices of shape (n, 2, 2) (touchstone.read_states)."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] < 1:
        raise MeasurementError(f"S matrices of shape (n, 2, 2) expected, got {s.shape}")
    if not np.all(np.isfinite(s)):
        raise MeasurementError("non-finite S-parameters")
    rl_in = -db20(s[:, 0, 0])
    rl_out = -db20(s[:, 1, 1])
    s21 = db20(s[:, 1, 0])
    return MatchFigures(
        rl_in_db=rl_in,
        rl_out_db=rl_out,
        s21_db=s21,
        rl_min_db=float(min(rl_in.min(), rl_out.min())),
        s21_min_db=float(s21.min()),
        s21_pp_db=float(s21.max() - s21.min()),
    )


def quadrant_deltas(phase_deg, fine_codes=32):
    """Phase from each quadrant's first word to the next quadrant's (deg): three values.

    phase_deg is the unwrapped phase in word order, fine_codes words a
    quadrant. The boundary step into quadrant q is its delta less the fine
    span of quadrant q-1, so the deltas' spread is what one trim code cannot
    take out of the boundary steps.
    """
    phase = np.asarray(phase_deg, dtype=float)
    if phase.ndim != 1 or phase.size != 4 * fine_codes or not np.all(np.isfinite(phase)):
        raise MeasurementError(f"the quadrant deltas need {4 * fine_codes} finite phases in word order")
    starts = phase[::fine_codes]
    return np.diff(starts)
