"""RF switching time: how long after a strobe the output tone's phase and amplitude stay settled.

The tone is held through the strobes. Each whole period after a strobe is
fitted, by least squares on the simulator's own samples (each weighed by the
time it stands for), with

    x(t) = a + b (t - tc) + Re{X exp(j w0 t)},

so that the line's slow return after a strobe (a DC offset moving across the
period) does not leak into the phasor X. The output's phasor over the
source's gives the gain and phase of that period. The settled values are the
mean of the last SETTLED_PERIODS periods before the next strobe; the record is
refused unless the SETTLED_PERIODS periods before those agree with them within
SETTLED_DEG and SETTLED_DB. The switching time is the end of the last period
whose phase is more than PHASE_TOL_DEG, or whose gain more than AMP_TOL_DB,
from the settled values, counted from the strobe.
"""

from dataclasses import dataclass

import numpy as np

from . import MeasurementError

PHASE_TOL_DEG = 0.5          # the architecture's band (Budgets, RF switching time)
AMP_TOL_DB = 0.1
SETTLED_PERIODS = 10         # periods of each settled window
# the last two settled windows agree within a tenth of the band: above the
# simulator's own ripple at 10 ps steps (about 0.05 deg a period, averaged over
# 10 periods), and an exponential tail of 30 ns then leaves at most about
# 0.36 deg between the settled values and the final ones
SETTLED_DEG = 0.05
SETTLED_DB = 0.01
MIN_POINTS = 8               # samples a period needs for its fit


@dataclass
class Switching:
    time_s: float            # switching time after the strobe
    gain_db: float           # settled gain (output over source)
    phase_deg: float         # settled phase (output over source)
    settled_deg: float       # the last two settled windows' phase difference
    settled_db: float        # and gain difference
    worst_deg: float         # largest phase excursion from settled after the strobe
    worst_db: float          # largest gain excursion


def period_phasor(t, x, start, f0):
    """X of x(t) over [start, start + 1/f0] (see the module text)."""
    stop = start + 1.0 / f0
    inside = (t >= start) & (t <= stop)
    tt, xx = t[inside], x[inside]
    if tt.size < MIN_POINTS:
        raise MeasurementError(f"{tt.size} samples in the period from {start * 1e9:.3f} ns; "
                               f"{MIN_POINTS} or more needed")
    h = np.diff(tt)
    weight = np.concatenate(([h[0]], h[:-1] + h[1:], [h[-1]])) / 2
    w0 = 2 * np.pi * f0
    basis = np.stack([np.ones_like(tt), tt - 0.5 * (start + stop), np.cos(w0 * tt), np.sin(w0 * tt)], axis=1)
    root = np.sqrt(weight)
    coef, *_ = np.linalg.lstsq(basis * root[:, None], xx * root, rcond=None)
    return complex(coef[2], -coef[3])


def envelope(t, source, output, start, stop, f0):
    """(ends after start, complex gain) of every whole period in [start, stop]."""
    t = np.asarray(t, dtype=float)
    keep = np.concatenate((np.diff(t) > 0, [True]))       # of a repeated instant, the last value
    t, source, output = t[keep], np.asarray(source, float)[keep], np.asarray(output, float)[keep]
    periods = int(np.floor((stop - start) * f0 + 1e-9))
    if periods < 3 * SETTLED_PERIODS:
        raise MeasurementError(f"{periods} whole periods between {start * 1e9:.2f} and {stop * 1e9:.2f} ns; "
                               f"{3 * SETTLED_PERIODS} or more needed")
    ends, gains = [], []
    for k in range(periods):
        begin = start + k / f0
        ref = period_phasor(t, source, begin, f0)
        if abs(ref) == 0:
            raise MeasurementError(f"no tone at the source in the period from {begin * 1e9:.3f} ns")
        gains.append(period_phasor(t, output, begin, f0) / ref)
        ends.append((k + 1) / f0)
    return np.array(ends), np.array(gains)


def switching_time(ends, gains):
    """Switching after one strobe from its envelope (ends counted from the strobe)."""
    gains = np.asarray(gains, dtype=complex)
    if gains.size < 3 * SETTLED_PERIODS or np.any(gains == 0) or not np.all(np.isfinite(gains)):
        raise MeasurementError("envelope too short, or a period without output tone")
    last = np.mean(gains[-SETTLED_PERIODS:])
    before = np.mean(gains[-2 * SETTLED_PERIODS:-SETTLED_PERIODS])
    settled_deg = abs(float(np.degrees(np.angle(before / last))))
    settled_db = abs(float(20 * np.log10(abs(before) / abs(last))))
    if settled_deg > SETTLED_DEG or settled_db > SETTLED_DB:
        raise MeasurementError(f"not settled at the end of the record: the last two {SETTLED_PERIODS}-period "
                               f"windows differ by {settled_deg:.4f} deg and {settled_db:.4f} dB "
                               f"(at most {SETTLED_DEG} deg and {SETTLED_DB} dB)")
    phase = np.degrees(np.angle(gains / last))
    amp = 20 * np.log10(np.abs(gains) / abs(last))
    out = (np.abs(phase) > PHASE_TOL_DEG) | (np.abs(amp) > AMP_TOL_DB)
    time = float(ends[np.flatnonzero(out)[-1]]) if out.any() else 0.0
    return Switching(time_s=time, gain_db=float(20 * np.log10(abs(last))),
                     phase_deg=float(np.degrees(np.angle(last))), settled_deg=settled_deg,
                     settled_db=settled_db, worst_deg=float(np.max(np.abs(phase))),
                     worst_db=float(np.max(np.abs(amp))))
