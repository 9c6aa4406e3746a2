"""The trim arrays' range bench (benches/blocks/ltrim_range.py): the arrays found in the RF path, the fine
arrays' scaled targets, and the MIM section of a corner header."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import ltrim_range  # noqa: E402


def test_each_array_finds_its_inductor():
    found = ltrim_range.arrays()
    assert found["ltrim_l1"] == (pytest.approx(3.112e-9), False)
    assert found["ltrim_l2"] == (pytest.approx(3.446e-9), False)
    assert found["ltrim_lf"] == (pytest.approx(2.133e-9), True)


@pytest.mark.parametrize("target", [0.18, -0.152])
def test_the_scaled_target_moves_x_by_the_ratio(target):
    x_q, ratio = 0.157, 1.2
    # the quadrant array's end from its target, then the fine array's from its scaled target
    x_q_end = 1 - (1 - x_q) / (1 + target)
    x_f = ratio * x_q
    t_f = ltrim_range.scaled(target, x_f, ratio)
    x_f_end = 1 - (1 - x_f) / (1 + t_f)
    assert x_f_end - x_f == pytest.approx(ratio * (x_q_end - x_q), rel=1e-12)
    assert ltrim_range.scaled(target, x_q, 1.0) == pytest.approx(target, rel=1e-12)


def test_the_header_s_mim_section_is_found_once():
    header = ".lib /k/cornerMOShv.lib mos_ff\n.lib /k/models/cornerCAP.lib cap_bcs\n.temp 125\n"
    found = ltrim_range.CAP_LIB.findall(header)
    assert [m[1] for m in found] == ["cap_bcs"]
    typical = ltrim_range.CAP_LIB.sub(lambda m: m.group(1) + "cap_typ", header)
    assert "cornerCAP.lib cap_typ\n" in typical and "mos_ff" in typical
