import numpy as np
import pytest

from dumshift import MeasurementError
from dumshift.stress import largest_voltages

T = np.linspace(0, 1, 5)
COLUMNS = {"g1": np.array([3.3, 3.3, 3.3, 3.3, 3.3]), "d1": np.array([0.0, -0.4, 0.0, 0.2, 0.0]),
           "s1": np.zeros(5), "g2": np.zeros(5), "d2": np.array([3.3, 3.3, 3.6, 3.3, 3.3]),
           "s2": np.array([3.3, 3.3, 3.3, 3.0, 3.3])}
SWITCHES = [("a", "g1", "d1", "s1"), ("b", "g2", "d2", "s2")]


def test_worst_switch_in_either_order():
    for order in (SWITCHES, SWITCHES[::-1]):
        worst = largest_voltages(COLUMNS, order)
        assert worst["vgd"] == (pytest.approx(3.7), "a")
        assert worst["vgs"] == (pytest.approx(3.3), order[0][0])


def test_gate_below_channel_counts_by_magnitude():
    worst = largest_voltages(COLUMNS, [("b", "g2", "d2", "s2")])
    assert worst["vgd"] == (pytest.approx(3.6), "b")


def test_missing_node_fails():
    with pytest.raises(MeasurementError, match="d3"):
        largest_voltages(COLUMNS, [("c", "g1", "d3", "s1")])


def test_no_switches_fails():
    with pytest.raises(MeasurementError):
        largest_voltages(COLUMNS, [])


def test_non_finite_fails():
    columns = dict(COLUMNS, d1=np.array([0.0, np.nan, 0.0, 0.0, 0.0]))
    with pytest.raises(MeasurementError):
        largest_voltages(columns, SWITCHES)
