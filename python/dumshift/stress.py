"""Largest gate-drain and gate-source voltages of the hv switches over a record."""

import numpy as np

from . import MeasurementError


def largest_voltages(columns, switches):
    """{'vgd': (volts, switch), 'vgs': (volts, switch)} over every sample.

    columns maps a node name to its waveform; switches lists (name, gate,
    drain, source) by node name.
    """
    if not switches:
        raise MeasurementError("no switches listed")
    worst = {"vgd": (-1.0, ""), "vgs": (-1.0, "")}
    for name, gate, drain, source in switches:
        for key, other in (("vgd", drain), ("vgs", source)):
            missing = [node for node in (gate, other) if node not in columns]
            if missing:
                raise MeasurementError(f"switch {name}: waveform of {', '.join(missing)} missing")
            value = float(np.max(np.abs(np.asarray(columns[gate]) - np.asarray(columns[other]))))
            if not np.isfinite(value):
                raise MeasurementError(f"switch {name}: non-finite voltage")
            if value > worst[key][0]:
                worst[key] = (value, name)
    return worst
