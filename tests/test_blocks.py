"""The cut of the RF path into the model's blocks: rfpath itself, a small path, and unclean cuts."""

from pathlib import Path

import pytest

from dumshift import MeasurementError
from dumshift.blocks import cut, fixture

ROOT = Path(__file__).resolve().parent.parent
PATH = Path(__file__).parent / "cases" / "blocks" / "path.spice"


def names(elements):
    return [element.name for element in elements]


def variant(tmp_path, *pairs):
    text = PATH.read_text()
    for old, new in pairs:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "path.spice"
    path.write_text(text)
    return path


def test_rfpath_cuts_at_f0():
    parts = cut(ROOT / "cells/rfpath.spice")
    assert names(parts.drive) == [f"XLQ{k}" for k in range(4, -1, -1)] + [f"XLT{k}" for k in range(5, -1, -1)]
    assert names(parts.quadrant) == ["XQ", "XL1", "XL2", "XT1", "XT2"]
    assert names(parts.fine) == ["XLF1", "XLF2", "XT3", "XT4", "XF"]
    assert names(parts.returns) == ["XRRI", "XRRO"]
    # both banks on the register's five fine bits, most significant first
    assert parts.fine[-1].nodes == ("F0", "F1", "RFOUT", "b4", "b3", "b2", "b1", "b0", "VDD", "VDDL", "VSS")
    fine = fixture(parts, "rfpath_fine", "fine").splitlines()
    assert fine[0] == (".subckt rfpath_fine F0 RFOUT q4 q3 q2 q1 q0 b4 b3 b2 b1 b0 "
                       "t5 t4 t3 t2 t1 t0 VDD VDDL VSS")


def test_the_small_path_and_its_fixtures():
    parts = cut(PATH, "path")
    assert names(parts.quadrant) == ["XQ", "XL1", "XT1", "CWM"]
    assert names(parts.fine) == ["XLF1", "XF", "CWO"]
    assert parts.quadrant[2].nodes == ("RFIN", "M", "TG0", "TGB0", "VSS")
    quadrant = fixture(parts, "path_quadrant", "quadrant").splitlines()
    assert quadrant[0] == ".subckt path_quadrant RFIN F0 q1 q0 b0 t0 VDD VDDL VSS"
    assert quadrant[1:4] == ["XLQ1 q1 G1 NC1 VDD VDDL VSS lvlshift", "XLQ0 q0 G0 NC0 VDD VDDL VSS lvlshift",
                             "XLT0 t0 TG0 TGB0 VDD VDDL VSS lvlshift"]
    assert "XT1 RFIN M TG0 TGB0\n+ VSS ltrim size=1" in "\n".join(quadrant)
    assert quadrant[-1] == ".ends path_quadrant"
    fine = fixture(parts, "path_fine", "fine").splitlines()
    assert fine[0] == ".subckt path_fine F0 RFOUT q1 q0 b0 t0 VDD VDDL VSS"
    assert [line.split()[0] for line in fine[4:-1]] == ["XLF1", "XF", "CWO"]
    returns = fixture(parts, "path_returns", "returns").splitlines()
    assert returns[0] == ".subckt path_returns RFIN RFOUT q1 q0 b0 t0 VDD VDDL VSS"
    assert [line.split()[0] for line in returns[4:-1]] == ["XRRI", "XRRO"]


@pytest.mark.parametrize("old, new, words", [
    ("XLF1 F0 RFOUT", "XLF1 M RFOUT", "meet at M as well as at F0"),
    ("XL1 RFIN M", "XL1 RFIN RFOUT", "meet at RFOUT as well as at F0"),
    ("CWM M VSS", "CWM F0 VSS", "belongs to neither block or to both"),
    ("XRRO RFOUT VSS", "XRRO M VSS", "is not a shunt at RFIN or RFOUT"),
    ("* FINE SHIFTER", "* FINE BANKS", "sections the cut does not know: FINE BANKS"),
    ("XQ RFIN M F0", "XQ RFIN M M", "the quadrant selector must reach RFIN and F0"),
    ("CWO RFOUT VSS 10f", "VWO RFOUT VSS 0", "of a kind the cut does not know"),
])
def test_an_unclean_cut_fails(tmp_path, old, new, words):
    with pytest.raises(MeasurementError, match=words):
        cut(variant(tmp_path, (old, new)), "path")


def test_a_fine_shifter_that_misses_rfout_fails(tmp_path):
    path = variant(tmp_path, ("XLF1 F0 RFOUT", "XLF1 F0 F2"), ("XF F0 RFOUT", "XF F0 F2"),
                   ("CWO RFOUT VSS", "CWO F2 VSS"))
    with pytest.raises(MeasurementError, match="the fine shifter F0 and RFOUT"):
        cut(path, "path")


def test_a_drive_net_shared_by_both_blocks_is_allowed(tmp_path):
    # a fine element driven from the quadrant drive is a wiring matter, which the cut leaves to the bench
    parts = cut(variant(tmp_path, ("XF F0 RFOUT b0", "XF F0 RFOUT q0")), "path")
    assert "q0" in parts.fine[1].nodes


def test_a_missing_subcircuit_fails():
    with pytest.raises(MeasurementError, match="0 definitions of subcircuit rfpath"):
        cut(PATH)
