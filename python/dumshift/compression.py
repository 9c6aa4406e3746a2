"""Input-referred 1 dB compression point from a power sweep."""

from dataclasses import dataclass

import numpy as np

from . import MeasurementError

LINEAR_TOL_DB = 0.1     # the two lowest points' gains agree this closely
COMPRESSION_DB = 1.0


@dataclass
class Compression:
    p1db_in_dbm: float      # input-referred 1 dB compression point
    gain_ss_db: float       # small-signal gain
    pin_dbm: np.ndarray     # the sweep, sorted by input power
    gain_db: np.ndarray     # gain of each point
    bracket: tuple          # indices (into the sorted sweep) of the two points interpolated


def input_p1db(pin_dbm, pout_dbm, compression_db=COMPRESSION_DB, linear_tol_db=LINEAR_TOL_DB):
    """Input-referred compression point of a sweep (see the module text)."""
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.ndim != 1 or pin.shape != pout.shape:
        raise MeasurementError("input and output powers must be 1-D arrays of one length")
    if pin.size < 3:
        raise MeasurementError(f"a sweep of {pin.size} points cannot give a 1 dB point (3 or more needed)")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise MeasurementError("non-finite power in the sweep")
    order = np.argsort(pin, kind="stable")
    pin, pout = pin[order], pout[order]
    if np.any(np.diff(pin) == 0):
        raise MeasurementError(f"the sweep repeats an input power ({pin[np.flatnonzero(np.diff(pin) == 0)[0]]} dBm)")
    gain = pout - pin
    if abs(gain[1] - gain[0]) > linear_tol_db:
        raise MeasurementError(
            f"the low end of the sweep is not linear: gain {gain[0]:.4f} dB at {pin[0]} dBm and "
            f"{gain[1]:.4f} dB at {pin[1]} dBm differ by more than {linear_tol_db} dB")
    gain_ss = 0.5 * (gain[0] + gain[1])
    target = gain_ss - compression_db
    below = np.flatnonzero(gain[2:] <= target)
    if below.size == 0:
        raise MeasurementError(
            f"the sweep never reaches {compression_db} dB of compression: small-signal gain "
            f"{gain_ss:.4f} dB, gain {gain[-1]:.4f} dB at the highest input {pin[-1]} dBm")
    i = int(below[0]) + 2
    # gain[i-1] > target >= gain[i]: interpolate Pin linearly in dB
    fraction = (gain[i - 1] - target) / (gain[i - 1] - gain[i])
    p1db = pin[i - 1] + fraction * (pin[i] - pin[i - 1])
    return Compression(p1db_in_dbm=float(p1db), gain_ss_db=float(gain_ss),
                       pin_dbm=pin, gain_db=gain, bracket=(i - 1, i))


def dbm_from_peak(volts_peak, r_ohm=50.0):
    """Power in dBm of a sine of peak amplitude volts_peak across r_ohm."""
    power_w = np.asarray(volts_peak, dtype=float) ** 2 / (2.0 * r_ohm)
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(power_w / 1e-3)
