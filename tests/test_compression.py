"""Compression fit on a limiter of known 1 dB point (an ideal hard clipper)."""

import sys
from pathlib import Path

import numpy as np
import pytest

from dumshift import MeasurementError
from dumshift.compression import dbm_from_peak, input_p1db
from dumshift.tone import fundamental

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402


def test_dbm_from_peak():
    assert dbm_from_peak(np.sqrt(0.1)) == pytest.approx(0.0, abs=1e-12)     # 1 mW on 50 ohm
    assert dbm_from_peak(1.0) == pytest.approx(10.0, abs=1e-12)


def test_clipper_closed_form_is_continuous_and_known():
    assert make_cases.clipper_fundamental(1.0) == 1.0
    assert make_cases.clipper_fundamental(1.0 + 1e-9) == pytest.approx(1.0, abs=1e-4)
    assert make_cases.clipper_fundamental(1e6) == pytest.approx(4 / np.pi / 1e6, rel=1e-6)   # square wave


@pytest.mark.parametrize("word", sorted(make_cases.P1DB_CLIP_V))
def test_limiter_on_a_fine_sweep(word):
    pins = np.concatenate(([-20.0, -14.0], np.arange(-4.0, 8.01, 0.5)))
    pouts = [pin + make_cases.p1db_gain_db(word, pin) for pin in pins]
    fit = input_p1db(pins, pouts)
    assert fit.gain_ss_db == pytest.approx(20 * np.log10(make_cases.P1DB_GAIN), abs=1e-12)
    assert fit.p1db_in_dbm == pytest.approx(make_cases.p1db_expected(word), abs=0.01)


def test_limiter_through_the_tone_fit_on_a_non_uniform_time_base():
    word = 62
    rng = np.random.default_rng(7)
    pins = np.concatenate(([-20.0, -14.0], np.arange(-3.0, 2.01, 0.5)))
    pouts = []
    for pin in pins:
        t = make_cases.jittered_time(rng, 0.0, 10.5)
        drive = make_cases.P1DB_GAIN * make_cases.input_peak_v(pin) * np.cos(2 * np.pi * make_cases.F0 * t + 0.4)
        v = np.clip(drive, -make_cases.P1DB_CLIP_V[word], make_cases.P1DB_CLIP_V[word])
        pouts.append(dbm_from_peak(fundamental(t, v, make_cases.F0, 10).amplitude))
    fit = input_p1db(pins, pouts)
    assert fit.p1db_in_dbm == pytest.approx(make_cases.p1db_expected(word), abs=0.03)


def test_interpolation_is_linear_in_db_and_order_free():
    pins = [4.0, -20.0, 0.0, -10.0, 2.0]
    gains = {-20.0: 10.0, -10.0: 10.0, 0.0: 9.8, 2.0: 9.5, 4.0: 8.5}
    fit = input_p1db(pins, [pin + gains[pin] for pin in pins])
    assert fit.p1db_in_dbm == pytest.approx(2.0 + 2.0 * 0.5 / 1.0)
    assert fit.bracket == (3, 4)


def test_first_crossing_after_gain_expansion():
    pins = [-20.0, -10.0, 0.0, 2.0, 4.0, 6.0]
    gains = [10.0, 10.05, 10.5, 9.0, 8.0, 10.0]     # expands, compresses, recovers
    fit = input_p1db(pins, np.add(pins, gains))
    target = 10.025 - 1.0
    assert fit.p1db_in_dbm == pytest.approx(0.0 + 2.0 * (10.5 - target) / (10.5 - 9.0))


def test_no_compression_raises():
    pins = [-20.0, -10.0, 0.0, 5.0]
    with pytest.raises(MeasurementError, match="never reaches"):
        input_p1db(pins, np.add(pins, [3.0, 3.0, 2.5, 2.01]))


def test_non_linear_low_end_raises():
    pins = [-20.0, -10.0, 0.0, 5.0]
    with pytest.raises(MeasurementError, match="not linear"):
        input_p1db(pins, np.add(pins, [3.0, 2.85, 1.0, 0.0]))


def test_bad_sweeps_raise():
    with pytest.raises(MeasurementError):
        input_p1db([-20.0, -10.0], [-10.0, 0.0])
    with pytest.raises(MeasurementError, match="repeats"):
        input_p1db([-20.0, -10.0, -10.0, 0.0], [-10.0, 0.0, 0.0, 5.0])
    with pytest.raises(MeasurementError):
        input_p1db([-20.0, -10.0, 0.0], [-10.0, np.nan, 5.0])
