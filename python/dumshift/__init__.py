"""dumshift product code: the figures of the phase shifter from simulation output, and its trim search."""

F0_HZ = 2.4e9           # the carrier: every figure is taken at 2.4 GHz
LSB_DEG = 2.8125        # ideal phase step, 360 deg / 128 states
N_STATES = 128          # 7-bit word: codes 0..127
LSB6_DEG = 5.625        # 6-bit use (word[0] low): 360 deg / 64 states
N_STATES6 = 64
Z0_OHM = 50.0           # port reference impedance of every bench


class MeasurementError(ValueError):
    """A figure could not be measured from the data given."""


__all__ = ["F0_HZ", "LSB_DEG", "N_STATES", "LSB6_DEG", "N_STATES6", "Z0_OHM", "MeasurementError"]
