"""The trim arrays' drawing rules (layout/ltrim.py): rhigh drawn as segments in series, and the sized
schematic read back."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import ltrim  # noqa: E402
from kit import subcircuits  # noqa: E402


@pytest.mark.parametrize("total, start, direction", [(128.345, 2.3, +1), (128.345, -2.3, -1), (24.25, 11.7, -1),
                                                     (5.79, -11.3, +1), (3.0, 5.0, +1)])
def test_segments_add_up_and_stay_inside(total, start, direction):
    low, high, avoid = -31.0, 31.0, [(-4.2, 4.2), (10.5, 11.7)]
    pieces, heads = ltrim.segments(total, start, direction, low, high, avoid)
    lengths = [round(b - a - 2 * ltrim.HEAD, 3) for a, b in pieces]
    assert sum(round(length / 0.005) for length in lengths) == round(total / 0.005)
    assert min(lengths) >= min(total, ltrim.MIN_SEGMENT) - 1e-9
    assert heads[0] == start and len(heads) == len(pieces) + 1
    for n, (a, b) in enumerate(pieces):
        assert {a, b} == {heads[n], heads[n + 1]}
        assert low - 1e-9 <= a < b <= high + 1e-9
    assert not any(lo <= h <= hi for h in heads[1:] for lo, hi in avoid)
    assert (pieces[0][1] > start) == (direction > 0)


def test_segments_refuse_what_does_not_fit():
    with pytest.raises(ValueError):
        ltrim.segments(50.0, 0.0, +1, -1.0, 1.0, [])


def test_every_sized_cell_reads_as_six_bits():
    for name, (ports, devices) in subcircuits(ltrim.SIZED).items():
        bits = ltrim.bits_of(name, ports, devices)
        assert sorted(bits) == list(range(6))
        assert all(b["fingers"] == 2 and b["finger"] > 0.3 for b in bits.values())


def test_a_device_on_another_net_is_refused():
    name, (ports, devices) = next(iter(subcircuits(ltrim.SIZED).items()))
    moved = [(d, ["N0B", "P"] if d.upper() == "XC0A" else nets, model, values) for d, nets, model, values in devices]
    with pytest.raises(ValueError):
        ltrim.bits_of(name, ports, moved)
