"""2-port Touchstone files at one frequency point, read through scikit-rf."""

from pathlib import Path

import numpy as np
import skrf

from . import N_STATES, Z0_OHM, MeasurementError

FREQ_TOL_HZ = 1.0       # a frequency point must lie this close to the one asked for


def read_network(path, z0=Z0_OHM):
    """The 2-port network in one Touchstone file.

    Raises FileNotFoundError for a missing file and MeasurementError for a
    file that is unreadable, not 2-port, or not referred to z0 at both ports.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"Touchstone file missing: {path}")
    try:
        network = skrf.Network(str(path))
    except Exception as error:  # scikit-rf raises several types on bad input
        raise MeasurementError(f"{path}: not a readable Touchstone file ({error})") from error
    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports}-port, a 2-port file is expected")
    if len(network.f) == 0:
        raise MeasurementError(f"{path}: no frequency points")
    if not np.allclose(network.z0, z0, rtol=0, atol=1e-9):
        raise MeasurementError(f"{path}: reference impedance {network.z0[0]} ohm, {z0} ohm expected")
    if not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: non-finite S-parameters")
    return network


def s_at(network, f_hz, tol_hz=FREQ_TOL_HZ):
    """The 2x2 complex S matrix of a network at the frequency point f_hz.

    network is a skrf.Network or a path. The network must hold exactly one
    frequency point within tol_hz of f_hz; otherwise MeasurementError.
    """
    if not isinstance(network, skrf.Network):
        network = read_network(network)
    where = np.flatnonzero(np.abs(network.f - f_hz) <= tol_hz)
    name = network.name or "network"
    if where.size == 0:
        nearest = network.f[np.argmin(np.abs(network.f - f_hz))]
        raise MeasurementError(
            f"{name}: no frequency point within {tol_hz} Hz of {f_hz} Hz "
            f"(nearest {nearest} Hz); the sweep must include it, no interpolation is done")
    if where.size > 1:
        raise MeasurementError(f"{name}: {where.size} frequency points within {tol_hz} Hz of {f_hz} Hz")
    return np.array(network.s[where[0]], dtype=complex)


def state_path(folder, code):
    """The file of state `code` in a bench's run folder: state_NNN.s2p."""
    return Path(folder) / f"state_{code:03d}.s2p"


def read_states(folder, f_hz, n_states=N_STATES, tol_hz=FREQ_TOL_HZ):
    """S matrices of states 0..n_states-1 at f_hz, shape (n_states, 2, 2).

    Reads state_000.s2p .. state_127.s2p from folder. Raises FileNotFoundError
    naming every missing file before reading any, and MeasurementError for a
    file that cannot give S at f_hz.
    """
    paths = [state_path(folder, code) for code in range(n_states)]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"{folder}: missing state files {', '.join(missing)}")
    return np.array([s_at(read_network(path), f_hz, tol_hz) for path in paths])
