"""S-parameters at single frequency points as ngspice's print gives them, read in memory.

One operating point serves every frequency that a state needs: a linear sp
sweep whose grid holds each of them, and one print of the points wanted. A
one-point sweep gives scalars, which print without an index.
"""

import math
import re
from dataclasses import dataclass

import numpy as np

from . import MeasurementError

NAMES = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")     # row-major: S[0, 0], S[0, 1], S[1, 0], S[1, 1]
MAX_POINTS = 1001
PRINT_REL_TOL = 1e-6        # ngspice prints 7 significant digits
VALUE = re.compile(r"^\s*(frequency|s_[12]_[12])(?:\[(\d+)\])?\s*=\s*(\S+?)\s*,\s*(\S+)\s*$", re.IGNORECASE)


@dataclass(frozen=True)
class Sweep:
    """A linear sp sweep: its points, ends (Hz) and the index of each frequency wanted."""
    points: int
    start_hz: int
    stop_hz: int
    index: dict                 # {frequency wanted (Hz): point}


def sweep(freqs_hz):
    """The shortest linear sweep whose grid holds every frequency (whole hertz)."""
    hz = set()
    for freq in freqs_hz:
        value = float(freq)
        if not math.isfinite(value) or value <= 0 or abs(value - round(value)) > 1e-3:
            raise MeasurementError(f"frequency {freq!r} is not a positive whole number of hertz")
        hz.add(int(round(value)))
    if not hz:
        raise MeasurementError("no frequency to sweep")
    hz = sorted(hz)
    step = 0
    for freq in hz[1:]:
        step = math.gcd(step, freq - hz[0])
    if len(hz) == 1:
        return Sweep(1, hz[0], hz[0], {hz[0]: 0})
    if len(hz) == 2:
        # ngspice-45's linear sweep of two points gives one: the midpoint is added
        return Sweep(3, hz[0], hz[1], {hz[0]: 0, hz[1]: 2})
    points = (hz[-1] - hz[0]) // step + 1
    if points > MAX_POINTS:
        raise MeasurementError(f"a sweep over {hz} Hz needs {points} points, more than {MAX_POINTS}")
    return Sweep(points, hz[0], hz[-1], {freq: (freq - hz[0]) // step for freq in hz})


def commands(plan):
    """The ngspice commands: the sweep, then one print of the points wanted."""
    suffix = ["" if plan.points == 1 else f"[{k}]" for k in sorted(plan.index.values())]
    wanted = " ".join(f"{name}{tail}" for tail in suffix for name in ("frequency",) + NAMES)
    return [f"sp lin {plan.points} {plan.start_hz} {plan.stop_hz} 0", f"print {wanted}"]


def read_points(lines, plan):
    """{frequency wanted (Hz): 2x2 complex S} from the print of commands(plan).

    Every value must be printed once, finite, and each point's printed
    frequency must be the one wanted; anything else fails.
    """
    values = {}
    for line in lines:
        match = VALUE.match(line)
        if not match:
            continue
        name, index = match[1].lower(), match[2]
        if (index is None) != (plan.points == 1):
            raise MeasurementError(f"{line.strip()!r}: an index is expected on a sweep of "
                                   f"{plan.points} points, and none on one point")
        key = (name, int(index or 0))
        if key in values:
            raise MeasurementError(f"{line.strip()!r}: printed twice")
        try:
            value = complex(float(match[3]), float(match[4]))
        except ValueError as error:
            raise MeasurementError(f"{line.strip()!r}: not a complex value") from error
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise MeasurementError(f"{line.strip()!r}: non-finite")
        values[key] = value
    out = {}
    for freq, k in plan.index.items():
        missing = [name for name in ("frequency",) + NAMES if (name, k) not in values]
        if missing:
            raise MeasurementError(f"{freq} Hz (point {k}): {', '.join(missing)} not printed")
        printed = values[("frequency", k)]
        if abs(printed.real - freq) > PRINT_REL_TOL * freq or printed.imag != 0:
            raise MeasurementError(f"point {k} is at {printed.real:.7g} Hz, {freq} Hz expected")
        out[freq] = np.array([values[(name, k)] for name in NAMES], dtype=complex).reshape(2, 2)
    return out
