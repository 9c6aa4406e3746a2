"""dumshift product code: the figures of the phase shifter from simulation output, and its trim search."""

F0_HZ = 2.4e9           # the carrier: every figure is taken at 2.4 GHz
LSB_DEG = 5.625         # ideal phase step, 360 deg / 64 states
N_STATES = 64           # 6-bit word: codes 0..63
Z0_OHM = 50.0           # port reference impedance of every bench


class MeasurementError(ValueError):
    """A figure could not be measured from the data given."""


__all__ = ["F0_HZ", "LSB_DEG", "N_STATES", "Z0_OHM", "MeasurementError"]
