"""The trim code, found from the quadrant boundary steps of the 7-bit word.

Conventions (the architecture, section Trim): the boundary step k/k+1 is
phase(S21[k+1]) - phase(S21[k]) in (-180, 180] deg, taken on the word pairs
31/32, 63/64 and 95/96; every boundary step falls as the trim code rises.

Search: successive approximation from the top bit down. Code|bit is probed;
with e = steps - LSB_DEG, g = max(e) + min(e) > 0 means the steps are still
too large, so the bit is kept. The code kept is the probed code whose largest
|e| is least; on a tie, the one nearer the mid code, then the lower one.

Both codes either side of the crossing g = 0 are probed, except code 0,
which no successive approximation of `bits` probes reaches: where the best
code is 0 the search returns code 1, one trim step away.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import LSB_DEG, N_STATES, MeasurementError
from .phase import wrap_deg

BITS = 6
PROBE_WORDS = (31, 32, 63, 64, 95, 96)
PAIRS = tuple(zip(PROBE_WORDS[0::2], PROBE_WORDS[1::2]))     # (31, 32), (63, 64), (95, 96)
TIE_DEG = 1e-9          # worst distances this close are equal (rounding of the phase arithmetic)


def boundary_steps(s21):
    """Steps 31/32, 63/64 and 95/96 (deg) from a mapping word -> complex S21."""
    missing = [word for word in PROBE_WORDS if word not in s21]
    if missing:
        raise MeasurementError(f"S21 of word(s) {missing} missing: the boundary steps need {list(PROBE_WORDS)}")
    value = np.array([[s21[lower], s21[upper]] for lower, upper in PAIRS], dtype=complex)
    if not np.all(np.isfinite(value)) or np.any(value == 0):
        raise MeasurementError("S21 is zero or non-finite in a boundary state: its phase is undefined")
    phase = np.degrees(np.angle(value))
    return wrap_deg(phase[:, 1] - phase[:, 0])


def worst_distance(steps):
    """Largest |step - LSB_DEG| (deg)."""
    steps = np.asarray(steps, dtype=float)
    if steps.size == 0 or not np.all(np.isfinite(steps)):
        raise MeasurementError("no finite boundary steps")
    return float(np.max(np.abs(steps - LSB_DEG)))


@dataclass
class TrimCode:
    """The trim code kept and the probes that found it."""
    code: int
    steps_deg: np.ndarray       # boundary steps 31/32, 63/64, 95/96 at the code
    worst_deg: float            # largest |step - LSB_DEG| at the code
    probes: list                # (code, steps_deg) in probe order


def best_probe(probes, mid_code):
    """(code, steps) of least worst distance; ties: nearer mid_code, then lower code."""
    if not probes:
        raise MeasurementError("no probes")
    worst = [worst_distance(steps) for _, steps in probes]
    least = min(worst)
    tied = [(abs(code - mid_code), code, index)
            for index, ((code, _), distance) in enumerate(zip(probes, worst))
            if distance <= least + TIE_DEG]
    _, _, index = min(tied)
    return probes[index]


def search(probe, bits=BITS):
    """Trim code by successive approximation in exactly `bits` probes.

    probe(code) returns a mapping word -> complex S21 at 2.4 GHz holding at
    least PROBE_WORDS.
    """
    if not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    code = 0
    probes = []
    for bit in (1 << n for n in reversed(range(bits))):
        trial = code | bit
        steps = boundary_steps(probe(trial))
        probes.append((trial, steps))
        error = steps - LSB_DEG
        if error.max() + error.min() > 0:       # steps too large: higher code
            code = trial
    code, steps = best_probe(probes, 1 << (bits - 1))
    return TrimCode(code=code, steps_deg=steps, worst_deg=worst_distance(steps), probes=probes)


def read_probe(path):
    """S21 of the probed states from a file of lines 'word re im': {word: complex}."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"probe file missing: {path}")
    s21 = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path}, line {number}: {line.strip()!r}"
        if len(fields) != 3:
            raise MeasurementError(f"{where}: 'word re im' expected")
        try:
            word, real, imag = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError as error:
            raise MeasurementError(f"{where}: 'word re im' expected") from error
        if not 0 <= word < N_STATES:
            raise MeasurementError(f"{where}: word {word} outside 0..{N_STATES - 1}")
        if not (np.isfinite(real) and np.isfinite(imag)):
            raise MeasurementError(f"{where}: non-finite S21")
        if word in s21:
            raise MeasurementError(f"{where}: word {word} repeated")
        s21[word] = complex(real, imag)
    missing = [word for word in PROBE_WORDS if word not in s21]
    if missing:
        raise MeasurementError(f"{path}: word(s) {missing} missing")
    return s21
