import numpy as np
import pytest

from dumshift import MeasurementError
from dumshift import switching as sw

F0 = 2.4e9


def record(tau_ns=20.0, step_deg=10.0, stop_ns=220.0, dc_dip=0.3, seed=1):
    """A tone whose phase settles exponentially after a strobe at 0, on a jittered time base,
    with a slow DC dip on the output (the line's return) that must not leak into the phase."""
    rng = np.random.default_rng(seed)
    h = 10e-12 * (0.6 + 0.8 * rng.random(int(stop_ns * 1e-9 / 10e-12) + 10))
    t = np.concatenate(([0.0], np.cumsum(h)))
    t = t[t <= stop_ns * 1e-9]
    w = 2 * np.pi * F0
    decay = np.exp(-t / (tau_ns * 1e-9))
    phase = np.radians(step_deg) * decay
    src = np.sin(w * t)
    out = 0.3 * (1 - 0.05 * decay) * np.sin(w * t + 1.0 + phase) - dc_dip * decay
    return t, src, out


def expected_time(tau_ns=20.0, step_deg=10.0):
    # phase tolerance: step * exp(-t/tau) = 0.5 deg; amplitude: 20 log10(1 - 0.05 exp(-t/tau)) = -0.1 dB
    t_phase = tau_ns * np.log(step_deg / sw.PHASE_TOL_DEG)
    t_amp = tau_ns * np.log(0.05 / (1 - 10 ** (-sw.AMP_TOL_DB / 20)))
    return max(t_phase, t_amp)


def test_switching_time_of_an_exponential_settling():
    t, src, out = record()
    ends, gains = sw.envelope(t, src, out, 0.0, t[-1], F0)
    result = sw.switching_time(ends, gains)
    # the period that ends last outside the band: within one period of the exact crossing
    assert result.time_s * 1e9 == pytest.approx(expected_time(), abs=1.0 / F0 * 1e9 + 0.05)
    assert result.phase_deg == pytest.approx(np.degrees(1.0), abs=0.01)
    assert result.gain_db == pytest.approx(20 * np.log10(0.3), abs=0.001)


def test_slow_dc_dip_does_not_leak_into_the_phase():
    t, src, out = record(step_deg=0.0, dc_dip=0.5)
    ends, gains = sw.envelope(t, src, out, 0.0, t[-1], F0)
    phase = np.degrees(np.angle(gains / gains[-1]))
    assert np.max(np.abs(phase)) < 0.05     # a tenth of the band, from a dip larger than the tone


def test_record_not_settled_fails():
    t, src, out = record(tau_ns=120.0, step_deg=20.0)
    ends, gains = sw.envelope(t, src, out, 0.0, t[-1], F0)
    with pytest.raises(MeasurementError, match="not settled"):
        sw.switching_time(ends, gains)


def test_short_record_fails():
    t, src, out = record(stop_ns=10.0)
    with pytest.raises(MeasurementError, match="whole periods"):
        sw.envelope(t, src, out, 0.0, t[-1], F0)


def test_coarse_record_fails():
    t, src, out = record()
    keep = np.arange(t.size) % 8 == 0
    with pytest.raises(MeasurementError, match="samples"):
        sw.envelope(t[keep], src[keep], out[keep], 0.0, t[keep][-1], F0)
