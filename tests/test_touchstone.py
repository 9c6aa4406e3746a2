"""Touchstone reading: the known delay line, the 2.4 GHz point, missing files."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from dumshift import MeasurementError
from dumshift.touchstone import read_network, read_states, s_at

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402

F0 = make_cases.F0


def test_state_file_gives_the_closed_form_at_2g4():
    for code in (0, 31, 32, 95, 127):
        s = s_at(read_network(CASES / "delay" / f"state_{code:03d}.s2p"), F0)
        np.testing.assert_allclose(s, make_cases.delay_s(code, F0), rtol=0, atol=1e-8)


def test_takes_the_2g4_point_not_a_neighbour():
    network = read_network(CASES / "delay" / "state_005.s2p")
    assert len(network.f) == len(make_cases.DELAY_FREQS)
    s = s_at(network, F0)
    for f in make_cases.DELAY_FREQS:
        if f != F0:
            assert abs(s[1, 0] - make_cases.delay_s(5, f)[1, 0]) > 0.05


def test_read_states_reads_all_128_in_code_order():
    s = read_states(CASES / "delay", F0)
    assert s.shape == (128, 2, 2)
    np.testing.assert_allclose(s[40], make_cases.delay_s(40, F0), rtol=0, atol=1e-8)


def test_missing_state_file_raises_and_names_it(tmp_path):
    shutil.copytree(CASES / "delay", tmp_path / "run")
    (tmp_path / "run" / "state_037.s2p").unlink()
    with pytest.raises(FileNotFoundError, match="state_037.s2p"):
        read_states(tmp_path / "run", F0)


def test_missing_single_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_network(tmp_path / "state_000.s2p")


def test_sweep_without_2g4_raises_and_does_not_interpolate():
    network = read_network(CASES / "no_2g4.s2p")
    assert network.f.min() < F0 < network.f.max()      # interpolation would be possible
    with pytest.raises(MeasurementError, match="no frequency point"):
        s_at(network, F0)


def test_frequency_tolerance_is_1_hz():
    s = np.zeros((1, 2, 2), dtype=complex)
    s[0, 1, 0] = s[0, 0, 1] = 0.5
    inside = skrf.Network(frequency=skrf.Frequency.from_f([F0 + 0.9], unit="hz"), s=s, z0=50)
    outside = skrf.Network(frequency=skrf.Frequency.from_f([F0 + 1.1], unit="hz"), s=s, z0=50)
    assert s_at(inside, F0)[1, 0] == 0.5
    with pytest.raises(MeasurementError):
        s_at(outside, F0)


def test_wrong_reference_impedance_raises(tmp_path):
    text = (CASES / "delay" / "state_000.s2p").read_text().replace("# Hz S RI R 50", "# Hz S RI R 75")
    (tmp_path / "state_000.s2p").write_text(text)
    with pytest.raises(MeasurementError, match="reference impedance"):
        read_network(tmp_path / "state_000.s2p")


def test_unreadable_file_raises(tmp_path):
    (tmp_path / "state_000.s2p").write_text("# Hz S RI R 50\n 2.4e9 not numbers\n")
    with pytest.raises(MeasurementError):
        read_network(tmp_path / "state_000.s2p")
