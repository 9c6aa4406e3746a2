"""dumshift product code: figures from simulation output.

The benches of the 6-bit 2.4 GHz phase shifter leave Touchstone files and
ngspice waveforms; this package turns them into the figures that the
specification's rows judge:

- touchstone:  2-port S-parameters at one frequency, read through scikit-rf;
- phase:       phase fit over the 64 states (unwrap in code order, steps,
               RMS error against ideal 5.625 deg steps), return loss, S21;
- tone:        amplitude and phase of the fundamental of a sampled waveform
               on ngspice's non-uniform time base;
- compression: input-referred 1 dB compression point from a power sweep.

Every function raises MeasurementError (or OSError for a file that cannot be
opened) rather than return a figure that it could not measure.
"""

F0_HZ = 2.4e9           # the carrier: every figure is taken at 2.4 GHz
LSB_DEG = 5.625         # ideal phase step, 360 deg / 64 states
N_STATES = 64           # 6-bit word: codes 0..63
Z0_OHM = 50.0           # port reference impedance of every bench


class MeasurementError(ValueError):
    """A figure could not be measured from the data given."""


__all__ = ["F0_HZ", "LSB_DEG", "N_STATES", "Z0_OHM", "MeasurementError"]
