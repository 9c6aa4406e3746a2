"""The tone fit on a non-uniform time base, and the wrdata reader."""

import numpy as np
import pytest

from dumshift import MeasurementError
from dumshift.tone import error_bound, fundamental, read_wrdata

F0 = 2.4e9
T = 1 / F0


def jittered(seed, periods, per_period, start=0.0, spread=0.8):
    rng = np.random.default_rng(seed)
    steps = T / per_period * (1 - spread / 2 + spread * rng.random(int(periods * per_period * 2) + 10))
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= start + periods * T]


@pytest.mark.parametrize("per_period", [25, 50, 100, 400])
def test_tone_on_a_non_uniform_time_base(per_period):
    t = jittered(per_period, 14.7, per_period, start=83.3e-9)
    w = 2 * np.pi * F0
    x = 0.25 + 0.7 * np.cos(w * t + np.radians(-123.4)) + 0.1 * np.cos(2 * w * t + 1) + 0.05 * np.sin(3 * w * t)
    tone = fundamental(t, x, F0, 10)
    # bound for the tone and its harmonics: each term k of amplitude a_k adds a_k * 2 pi (k f0 h)^2
    bound = (0.7 * 1 + 0.1 * 4 + 0.05 * 9) * error_bound(F0, tone.max_step)
    assert abs(tone.amplitude - 0.7) <= bound
    assert abs(np.radians(tone.phase_deg + 123.4)) * 0.7 <= bound
    assert tone.periods == 10
    if per_period >= 100:
        assert tone.amplitude == pytest.approx(0.7, rel=1e-3)
        assert tone.phase_deg == pytest.approx(-123.4, abs=0.05)


def test_uniform_step_scales_by_sinc_squared_without_phase_error():
    for per_period in (20, 50):
        t = np.arange(0, 12 * per_period + 1) * (T / per_period)
        tone = fundamental(t, 2.0 * np.cos(2 * np.pi * F0 * t + 0.3), F0, 10)
        assert tone.amplitude == pytest.approx(2.0 * np.sinc(1 / per_period) ** 2, rel=1e-9)
        assert tone.phase_deg == pytest.approx(np.degrees(0.3), abs=1e-8)


def test_only_the_last_whole_periods_count():
    t = jittered(3, 25, 200)
    x = np.where(t < t[-1] - 10 * T, 5.0, 1.0) * np.cos(2 * np.pi * F0 * t)
    assert fundamental(t, x, F0, 10).amplitude == pytest.approx(1.0, rel=1e-4)
    assert fundamental(t, x, F0, 20).amplitude > 2.5


def test_phase_is_referred_to_time_zero_and_wraps():
    t = jittered(4, 11, 200, start=1e-6)
    tone = fundamental(t, np.cos(2 * np.pi * F0 * t + np.radians(179.9)), F0, 10)
    assert abs(((tone.phase_deg - 179.9) + 180) % 360 - 180) < 0.01
    assert -180 < tone.phase_deg <= 180


def test_short_record_raises():
    t = jittered(5, 9.5, 100)
    with pytest.raises(MeasurementError, match="shorter"):
        fundamental(t, np.cos(2 * np.pi * F0 * t), F0, 10)


def test_record_of_exactly_n_periods_is_accepted():
    t = np.linspace(0, 10 * T, 1001)
    assert fundamental(t, np.cos(2 * np.pi * F0 * t), F0, 10).amplitude == pytest.approx(np.sinc(0.01) ** 2, rel=1e-9)


def test_repeated_instants_and_backwards_time():
    t = np.linspace(0, 12 * T, 1201)
    x = np.cos(2 * np.pi * F0 * t)
    t2, x2 = np.insert(t, 600, t[600]), np.insert(x, 600, x[600])
    assert fundamental(t2, x2, F0, 10).amplitude == pytest.approx(fundamental(t, x, F0, 10).amplitude, rel=1e-12)
    t3 = t.copy()
    t3[500], t3[501] = t3[501], t3[500]
    with pytest.raises(MeasurementError, match="backwards"):
        fundamental(t3, x, F0, 10)
    with pytest.raises(MeasurementError):
        fundamental(t, x[:-1], F0, 10)
    with pytest.raises(MeasurementError):
        fundamental(t, np.where(t > 5 * T, np.nan, x), F0, 10)


def test_read_wrdata(tmp_path):
    path = tmp_path / "p.data"
    path.write_text(" time            v(src)          v(rfout)        \n"
                    " 0.00000000e+00  1.0e+00  2.0e+00 \n 1.0e-12  3.0e+00  4.0e+00 \n")
    t, src, out = read_wrdata(path, ["time", "v(src)", "v(rfout)"])
    np.testing.assert_allclose(out, [2.0, 4.0])
    with pytest.raises(MeasurementError, match="header"):
        read_wrdata(path, ["time", "v(rfout)", "v(src)"])
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "none.data", ["time", "v(rfout)"])
    path.write_text(" time v(rfout)\n 0 1\n 1e-12\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["time", "v(rfout)"])
