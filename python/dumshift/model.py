"""The model's parameter file, the driver's output, and the model's figures."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import LSB6_DEG, LSB_DEG, N_STATES, N_STATES6, MeasurementError
from .phase import db20, fit_phase, wrap_deg

BLOCK_KEYS = ("returns", "quadrant", "fine")
PATTERN_BITS = {"returns": 0, "quadrant": 5, "fine": 5}
TRIM_CODES = 64
GRID_TOL_HZ = 1.0

OUTPUT_LINE = re.compile(r"^model word (\d+) freq_hz (\S+) s21 (\S+) (\S+) phase_deg (\S+)$")
DONE_LINE = f"model done {N_STATES} words"


@dataclass
class Block:
    """One block's two-port on the grid: S of shape (points, 2, 2) at 50 ohm."""
    key: str                # returns, quadrant or fine
    pattern: str            # the drive pattern simulated (q or b, binary), "" for the returns
    freqs_hz: np.ndarray
    s: np.ndarray


def uniform_grid(freqs_hz):
    """(points, first, step) of a uniformly spaced grid; MeasurementError otherwise."""
    freqs = np.asarray(freqs_hz, dtype=float)
    if freqs.ndim != 1 or freqs.size < 2:
        raise MeasurementError("a grid of at least two frequency points is needed")
    step = (freqs[-1] - freqs[0]) / (freqs.size - 1)
    if step <= 0 or np.max(np.abs(freqs - (freqs[0] + step * np.arange(freqs.size)))) > GRID_TOL_HZ:
        raise MeasurementError("the frequency points are not uniformly spaced and rising")
    return freqs.size, float(freqs[0]), float(step)


def write_params(path, comments, trim_code, blocks):
    """Write the parameter file that the SystemVerilog model reads.

    comments are the header lines (without '# '); the first names the writer.
    Every block must share one uniform grid.
    """
    if not comments:
        raise ValueError("the first comment line must name the writer")
    if not 0 <= trim_code < TRIM_CODES:
        raise MeasurementError(f"trim code {trim_code} outside 0..{TRIM_CODES - 1}")
    if not blocks:
        raise MeasurementError("no blocks")
    grid = uniform_grid(blocks[0].freqs_hz)
    lines = [f"# {line}" for line in comments]
    lines += ["# rows: block, drive pattern (q or b), frequency (Hz), then S11 S21 S12 S22 as real and",
              "# imaginary parts, 50 ohm at both ports; the returns' port 1 is RFIN and port 2 RFOUT",
              f"trim {trim_code}", f"grid {grid[0]} {grid[1]:.9e} {grid[2]:.9e}"]
    for block in blocks:
        if block.key not in BLOCK_KEYS:
            raise MeasurementError(f"unknown block {block.key!r}")
        if len(block.pattern) != PATTERN_BITS[block.key] or set(block.pattern) - set("01"):
            raise MeasurementError(f"{block.key}: drive pattern {block.pattern!r} is not "
                                   f"{PATTERN_BITS[block.key]} binary digits")
        s = np.asarray(block.s, dtype=complex)
        if s.shape != (grid[0], 2, 2) or not np.all(np.isfinite(s)):
            raise MeasurementError(f"{block.key} {block.pattern}: S of shape ({grid[0]}, 2, 2), finite, expected")
        if uniform_grid(block.freqs_hz) != grid:
            raise MeasurementError(f"{block.key} {block.pattern}: another frequency grid than the first block's")
        lead = f"{block.key} {block.pattern} " if block.pattern else f"{block.key} "
        for f, m in zip(block.freqs_hz, s):
            parts = (m[0, 0], m[1, 0], m[0, 1], m[1, 1])
            lines.append(lead + f"{f:.9e} " + " ".join(f"{p.real:.8e} {p.imag:.8e}" for p in parts))
    Path(path).write_text("\n".join(lines) + "\n")


@dataclass
class ModelOutput:
    """The model's S21 per state, shape (frequencies, 128), on the driver's frequencies."""
    freqs_hz: np.ndarray
    s21: np.ndarray


def read_model_output(text):
    """The driver's lines: every word 0..127 at the same frequencies, then its end line."""
    rows = {}
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line == DONE_LINE:
            done = True
            continue
        if not line.startswith("model "):
            continue
        if done:
            raise MeasurementError(f"line {number}: model output after its end line")
        match = OUTPUT_LINE.match(line)
        if not match:
            raise MeasurementError(f"line {number}: {line!r} is not a model output line")
        try:
            word = int(match.group(1))
            freq, real, imag, _ = (float(match.group(k)) for k in range(2, 6))
        except ValueError as error:
            raise MeasurementError(f"line {number}: {line!r}: {error}") from error
        if not 0 <= word < N_STATES:
            raise MeasurementError(f"line {number}: word {word} outside 0..{N_STATES - 1}")
        if not (np.isfinite(real) and np.isfinite(imag)) or real == imag == 0:
            raise MeasurementError(f"line {number}: S21 zero or non-finite")
        rows.setdefault(word, []).append((freq, complex(real, imag)))
    if not done:
        raise MeasurementError("the model's output ends before its end line")
    missing = [word for word in range(N_STATES) if word not in rows]
    if missing:
        raise MeasurementError(f"no model output for words {missing}")
    freqs = [f for f, _ in rows[0]]
    for word in range(N_STATES):
        if [f for f, _ in rows[word]] != freqs:
            raise MeasurementError(f"word {word}: other frequencies than word 0's")
    s21 = np.array([[value for _, value in rows[word]] for word in range(N_STATES)]).T
    return ModelOutput(np.array(freqs), s21)


@dataclass
class Agreement:
    difference_deg: np.ndarray      # model phase less chain phase per state, in (-180, 180]
    max_deg: float
    worst_state: int


def agreement(model_s21, chain_s21):
    """Phase difference between the model and the transistors, state by state."""
    model = np.asarray(model_s21, dtype=complex)
    chain = np.asarray(chain_s21, dtype=complex)
    if model.shape != (N_STATES,) or chain.shape != (N_STATES,):
        raise MeasurementError(f"S21 of {N_STATES} states from each side expected, "
                               f"got {model.shape} and {chain.shape}")
    for name, values in (("model", model), ("chain", chain)):
        if not np.all(np.isfinite(values)) or np.any(values == 0):
            raise MeasurementError(f"{name}: S21 zero or non-finite in some state")
    difference = wrap_deg(np.degrees(np.angle(model)) - np.degrees(np.angle(chain)))
    worst = int(np.argmax(np.abs(difference)))
    return Agreement(difference, float(abs(difference[worst])), worst)


@dataclass
class BandRecord:
    """Phase error (offset removed at each frequency) and S21 across the band."""
    freqs_hz: np.ndarray
    error_deg: np.ndarray           # (frequencies, states)
    rms_err_deg: np.ndarray         # per frequency
    worst_err_deg: np.ndarray       # largest |error| per frequency
    step_min_deg: np.ndarray        # per frequency
    step_max_deg: np.ndarray        # per frequency
    s21_db: np.ndarray              # (frequencies, states)


def even_words(output):
    """The 6-bit use: the even words (word[0] low) as states 0..63."""
    s21 = np.asarray(output.s21, dtype=complex)
    if s21.ndim != 2 or s21.shape[1] != N_STATES:
        raise MeasurementError(f"S21 of shape (frequencies, {N_STATES}) expected, got {s21.shape}")
    return ModelOutput(np.asarray(output.freqs_hz, dtype=float), s21[:, 0::2])


def band_record(output, bits=7):
    """The model's phase error against ideal steps and its S21, frequency by frequency.

    bits is 7 (all 128 states, 2.8125 deg steps) or 6 (even_words, 5.625 deg).
    """
    states, lsb_deg = {7: (N_STATES, LSB_DEG), 6: (N_STATES6, LSB6_DEG)}[bits]
    s21 = np.asarray(output.s21, dtype=complex)
    if s21.ndim != 2 or s21.shape[1] != states or s21.shape[0] < 1:
        raise MeasurementError(f"S21 of shape (frequencies, {states}) expected, got {s21.shape}")
    fits = [fit_phase(row, lsb_deg) for row in s21]
    error = np.array([fit.error_deg for fit in fits])
    return BandRecord(
        freqs_hz=np.asarray(output.freqs_hz, dtype=float),
        error_deg=error,
        rms_err_deg=np.array([fit.rms_err_deg for fit in fits]),
        worst_err_deg=np.max(np.abs(error), axis=1),
        step_min_deg=np.array([fit.step_min_deg for fit in fits]),
        step_max_deg=np.array([fit.step_max_deg for fit in fits]),
        s21_db=db20(s21),
    )
