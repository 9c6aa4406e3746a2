"""Amplitude and phase of the fundamental of a waveform on ngspice's non-uniform time base."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasurementError

_SMALL_THETA = 1e-2     # below this half-angle per step, series replace closed forms


@dataclass
class Tone:
    """The fundamental of a waveform over its last `periods` whole periods."""
    amplitude: float        # peak amplitude A, in the waveform's unit
    phase_deg: float        # phi of A cos(w0 t + phi), t as in the record, in (-180, 180]
    periods: int            # N, the whole periods used
    max_step: float         # largest time step inside the window (s)
    error_bound: float      # 2 pi (f0 max_step)^2: relative amplitude (and phase, rad) bound

    @property
    def complex(self):
        return self.amplitude * np.exp(1j * np.radians(self.phase_deg))


def error_bound(f0, max_step):
    """Bound of the fit's relative error for a pure tone (see the module text)."""
    return 2.0 * np.pi * (f0 * max_step) ** 2


def fundamental(t, x, f0, periods):
    """Tone of x(t) at f0 over the last `periods` whole periods of the record.

    t must be non-decreasing (repeated instants, which ngspice writes at some
    breakpoints, are allowed; the first value of a repeated instant is
    dropped). Raises MeasurementError if the record is shorter than `periods`
    periods, or if the data are not usable.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise MeasurementError("time and waveform must be 1-D arrays of one length")
    if int(periods) != periods or periods < 1:
        raise MeasurementError(f"periods must be a positive whole number, got {periods}")
    periods = int(periods)
    if not f0 > 0:
        raise MeasurementError(f"f0 must be positive, got {f0}")
    if t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasurementError("the record is empty or holds non-finite values")
    dt = np.diff(t)
    if np.any(dt < 0):
        k = int(np.flatnonzero(dt < 0)[0])
        raise MeasurementError(f"time runs backwards at sample {k + 1} ({t[k]} s -> {t[k + 1]} s)")
    keep = np.concatenate((dt > 0, [True]))     # of a repeated instant, keep the last value
    t, x = t[keep], x[keep]

    span = periods / f0
    t_end = t[-1]
    t_start = t_end - span
    if t_start < t[0]:
        # allow rounding of the printed time values, one part in 1e6 of a period
        if t[0] - t_start > 1e-6 / f0:
            raise MeasurementError(
                f"record of {(t_end - t[0]) * f0:.4f} periods at {f0} Hz is shorter "
                f"than the {periods} periods asked for")
        t_start = t[0]
    # window: interpolated value at t_start, then the samples after it
    first = int(np.searchsorted(t, t_start, side="right"))
    x_start = np.interp(t_start, t, x)
    tw = np.concatenate(([t_start], t[first:]))
    xw = np.concatenate(([x_start], x[first:]))
    keep = np.concatenate((np.diff(tw) > 0, [True]))
    tw, xw = tw[keep], xw[keep]
    if tw.size < 2:
        raise MeasurementError("no samples inside the window")

    w0 = 2.0 * np.pi * f0
    h = np.diff(tw)
    centre = 0.5 * (tw[1:] + tw[:-1])
    mean = 0.5 * (xw[1:] + xw[:-1])
    slope = np.diff(xw) / h
    theta = 0.5 * w0 * h                    # half-angle of the weight over a step
    small = theta < _SMALL_THETA
    safe = np.where(small, 1.0, theta)
    # integral over a step of x = mean + slope*u, u in (-h/2, h/2), times exp(-j w0 (centre + u)):
    #   exp(-j w0 centre) * [mean * h * sinc(theta) - j * slope * 2 (sin theta - theta cos theta) / w0^2]
    sinc = np.where(small, 1.0 - theta ** 2 / 6.0 + theta ** 4 / 120.0, np.sin(safe) / safe)
    # 2 (sin theta - theta cos theta) / w0^2 = (w0 h^3 / 12) * g(theta), g -> 1 as theta -> 0
    g = np.where(small,
                 1.0 - theta ** 2 / 10.0 + theta ** 4 / 280.0,
                 3.0 * (np.sin(safe) - safe * np.cos(safe)) / safe ** 3)
    # with the phase of the weight taken about t_end, the sum keeps its precision late in long records
    phase = np.exp(-1j * w0 * (centre - t_end))
    integral = np.sum(phase * (mean * h * sinc - 1j * slope * w0 * h ** 3 / 12.0 * g))
    coefficient = 2.0 / span * integral * np.exp(-1j * np.mod(w0 * t_end, 2.0 * np.pi))

    max_step = float(h.max())
    return Tone(
        amplitude=float(np.abs(coefficient)),
        phase_deg=float(180.0 - np.mod(180.0 - np.degrees(np.angle(coefficient)), 360.0)),
        periods=periods,
        max_step=max_step,
        error_bound=float(error_bound(f0, max_step)),
    )


def _vector_name(name):
    """Compare vector names as ngspice prints them: v(rfout) and rfout are one vector."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, written with wr_singlescale and wr_vecnames.

    names lists the expected columns, the scale first (for example
    ["time", "v(rfout)"]); the file's header line must name the same vectors
    in that order. Lines starting with '#' before the header are skipped.
    Returns a list of 1-D arrays, one per column. Raises FileNotFoundError
    for a missing file and MeasurementError for one that does not hold the
    expected columns.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"waveform file missing: {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise MeasurementError(f"{path}: empty")
    header = lines[0].split()
    if [_vector_name(word) for word in header] != [_vector_name(word) for word in names]:
        raise MeasurementError(
            f"{path}: header {' '.join(header)!r}, expected {' '.join(names)!r} "
            "(wrdata with set wr_singlescale and set wr_vecnames)")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: expected {len(names)} columns and two or more rows")
    return [data[:, column] for column in range(len(names))]


def fundamental_until(t, x, f0, t_end, periods):
    """Tone of x(t) at f0 over the `periods` whole periods that end at t_end, inside the record.

    The record is cut at t_end, its value there interpolated when t_end falls
    between samples, and the cut record goes to fundamental(). Raises
    MeasurementError if t_end lies outside the record (beyond one part in 1e6
    of a period), or as fundamental() does.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 2:
        raise MeasurementError("time and waveform must be 1-D arrays of one length, two samples or more")
    slack = 1e-6 / f0
    if not (t[0] - slack <= t_end <= t[-1] + slack):
        raise MeasurementError(f"window end {t_end} s lies outside the record ({t[0]} s to {t[-1]} s)")
    t_end = min(max(t_end, t[0]), t[-1])
    upto = int(np.searchsorted(t, t_end, side="right"))       # the samples at or before t_end
    if t[upto - 1] == t_end:
        return fundamental(t[:upto], x[:upto], f0, periods)
    return fundamental(np.append(t[:upto], t_end), np.append(x[:upto], np.interp(t_end, t, x)), f0, periods)


def read_raw(path, names):
    """Columns of an ngspice binary rawfile of one real plot (set filetype=binary, then write).

    names lists the columns wanted, each as the rawfile names its vector (the
    scale 'time', node voltages 'v(node)' or bare 'node' alike); all of them
    must be in the file. Returns {name: 1-D array}. Raises FileNotFoundError
    for a missing file and MeasurementError for one that cannot be read.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"waveform file missing: {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: no 'Binary:' section (write it with set filetype=binary)")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields, variables, in_variables = {}, [], False
    for line in header:
        if in_variables and line[:1].isspace():
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise MeasurementError(f"{path}: unreadable variable line {line!r}")
            variables.append(parts[1])
            continue
        in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path}: header without variable and point counts ({error})") from error
    if "complex" in fields.get("flags", "").lower():
        raise MeasurementError(f"{path}: a complex plot, a real one (transient) expected")
    if len(variables) != count:
        raise MeasurementError(f"{path}: {len(variables)} variables listed, {count} announced")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasurementError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    column = {_vector_name(name): k for k, name in enumerate(variables)}
    missing = [name for name in names if _vector_name(name) not in column]
    if missing:
        raise MeasurementError(f"{path}: no vector {', '.join(missing)}")
    return {name: table[:, column[_vector_name(name)]].copy() for name in names}
