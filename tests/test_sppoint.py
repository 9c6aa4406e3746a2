"""Sweep plans through the channels and ngspice's printed S-parameters read back."""

import numpy as np
import pytest

from dumshift import MeasurementError
from dumshift.sppoint import commands, read_points, sweep

# S11, S12, S21, S22 all unequal, so a swapped element shows
KNOWN = {
    2421000000: np.array([[0.1 - 0.2j, -0.3 + 0.25j], [-0.4 + 0.24j, -0.1 - 0.09j]]),
    2462000000: np.array([[-0.05 + 0.21j, 0.33 - 0.1j], [0.37 + 0.29j, 0.12 - 0.08j]]),
}


def printed(plan, s_by_freq, echo=True):
    """The lines ngspice prints for commands(plan), with its echo of the command."""
    lines = [f"ngspice 10025 -> {commands(plan)[1]}"] if echo else []
    for freq, k in plan.index.items():
        tail = "" if plan.points == 1 else f"[{k}]"
        lines.append(f"frequency{tail} = {freq:.6e},0.000000e+00")
        for name, value in zip(("s_1_1", "s_1_2", "s_2_1", "s_2_2"), s_by_freq[freq].ravel()):
            lines.append(f"{name}{tail} = {value.real:.6e},{value.imag:.6e}")
    return lines


def test_one_frequency_is_one_point():
    plan = sweep([2.442e9])
    assert (plan.points, plan.start_hz, plan.stop_hz, plan.index) == (1, 2442000000, 2442000000, {2442000000: 0})
    assert commands(plan) == ["sp lin 1 2442000000 2442000000 0",
                              "print frequency s_1_1 s_1_2 s_2_1 s_2_2"]


@pytest.mark.parametrize("freqs, points, index", [
    ((2.421e9, 2.442e9, 2.462e9), 42, {2421000000: 0, 2442000000: 21, 2462000000: 41}),   # 1 MHz grid
    ((2.4835e9, 2.442e9, 2.462e9), 84, {2442000000: 0, 2462000000: 40, 2483500000: 83}),  # 0.5 MHz, any order
    # repeats collapse; two frequencies take three points (ngspice's two-point sweep gives one)
    ((2.4e9, 2.4835e9, 2.4e9), 3, {2400000000: 0, 2483500000: 2}),
    ((2.442e9, 2.442001e9), 3, {2442000000: 0, 2442001000: 2}),
])
def test_the_grid_holds_every_frequency(freqs, points, index):
    plan = sweep(freqs)
    assert (plan.points, plan.index) == (points, index)
    step = (plan.stop_hz - plan.start_hz) / (plan.points - 1)
    for freq, k in plan.index.items():
        assert plan.start_hz + k * step == freq


@pytest.mark.parametrize("freqs", [[], [float("nan")], [-2.4e9], [2.4e9 + 0.5],
                                   [2.4e9, 2.4e9 + 1e3, 2.5e9]])          # 100,001 points
def test_a_bad_sweep_fails(freqs):
    with pytest.raises(MeasurementError):
        sweep(freqs)


def test_the_print_reads_back_element_by_element():
    plan = sweep(KNOWN)
    out = read_points(printed(plan, KNOWN), plan)
    assert set(out) == set(KNOWN)
    for freq, s in KNOWN.items():
        np.testing.assert_allclose(out[freq], s, atol=1e-6)


def test_a_one_point_sweep_prints_scalars():
    plan = sweep([2421000000])
    s = {2421000000: KNOWN[2421000000]}
    np.testing.assert_allclose(read_points(printed(plan, s), plan)[2421000000], s[2421000000], atol=1e-6)
    indexed = [line.replace(" = ", "[0] = ") for line in printed(plan, s, echo=False)]
    with pytest.raises(MeasurementError, match="index"):
        read_points(indexed, plan)


def replace(name, text):
    """Change the line of one printed value."""
    return lambda lines: [f"{name} = {text}" if line.startswith(f"{name} = ") else line for line in lines]


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("s_2_2[2] ")], "s_2_2 not printed"),
    (replace("s_2_1[0]", "1.0e-01x,3.0e-01"), "not a complex value"),
    (replace("s_1_2[2]", "3.300000e-01 1.000000e-01"), "s_1_2 not printed"),
    (replace("s_1_1[0]", "nan,0.0"), "non-finite"),
    (replace("frequency[2]", "2.463000e+09,0.000000e+00"), "2462000000 Hz expected"),
    (replace("frequency[2]", "2.441500e+09,0.000000e+00"), "2462000000 Hz expected"),   # the midpoint's
    (lambda lines: lines + [lines[3]], "printed twice"),
    (lambda lines: [], "not printed"),
])
def test_a_missing_or_garbled_print_fails(change, message):
    plan = sweep([2421000000, 2462000000])
    assert plan.points == 3
    lines = printed(plan, KNOWN, echo=False)
    read_points(lines, plan)
    with pytest.raises(MeasurementError, match=message):
        read_points(change(lines), plan)
