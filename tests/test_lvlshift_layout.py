"""The standalone level shifter blocks (layout/lvlshift.py): one top cell a file, its pins where the brief puts
them, every device of its schematic drawn, and the checks that refuse a drawing with a net not at its edge."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import klayout.db as db  # noqa: E402

import lvlshift  # noqa: E402
from shifter import SHIFTERS  # noqa: E402

# port: (metal, label layer, edge of the block it must sit on, "across" for the rail along the bottom, or None)
PINS = {"IN": ("Metal3", (30, 25), "top"), "OUT": ("Metal3", (30, 25), "bottom"),
        "OUTB": ("Metal3", (30, 25), "bottom"), "VDD": ("Metal4", (50, 25), None),
        "VDDL": ("Metal2", (10, 25), None), "VSS": ("Metal1", (8, 25), "across")}
PIN_LAYER = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
DEVICE_CELLS = ("nmos", "pmos", "nmosHV", "pmosHV")


@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    drawn = {}
    for name in lvlshift.VARIANTS:
        _, path = lvlshift.block(name, str(folder))
        written = db.Layout()
        written.read(path)
        drawn[name] = written
    return drawn


def labels(written, layer):
    top = written.top_cell()
    index = written.find_layer(*layer)
    if index is None:
        return {}
    return {shape.text_string: shape.text_dtrans.disp for shape in top.shapes(index).each() if shape.is_text()}


def pins(written, layer):
    top = written.top_cell()
    index = written.find_layer(*layer)
    return [shape.dbox for shape in top.shapes(index).each() if shape.is_box()] if index is not None else []


@pytest.mark.parametrize("name", lvlshift.VARIANTS)
def test_one_top_cell_of_its_own_name(blocks, name):
    written = blocks[name]
    assert [cell.name for cell in written.top_cells()] == [name]


@pytest.mark.parametrize("name", lvlshift.VARIANTS)
def test_every_port_labelled_on_its_metal_at_its_edge(blocks, name):
    written = blocks[name]
    box = written.top_cell().dbbox()
    assert sorted(SHIFTERS[name][0]) == sorted(PINS)
    for port, (metal, layer, edge) in PINS.items():
        found = labels(written, layer)
        assert port in found, f"{name}: {port} has no label on {metal}"
        point = found[port]
        pin = [b for b in pins(written, PIN_LAYER[metal]) if b.contains(db.DPoint(point.x, point.y))]
        assert len(pin) == 1, f"{name}: {port}'s label is on {len(pin)} pin shapes"
        if edge == "top":
            assert pin[0].top == pytest.approx(box.top)
        elif edge == "bottom":
            assert pin[0].bottom == pytest.approx(box.bottom)
        elif edge == "across":
            assert (pin[0].left, pin[0].right) == (pytest.approx(box.left), pytest.approx(box.right))
    # no label on a layer that holds none of the ports
    assert set().union(*(labels(written, layer) for _, layer, _ in PINS.values())) == set(PINS)


@pytest.mark.parametrize("name", lvlshift.VARIANTS)
def test_every_device_of_the_schematic_drawn(blocks, name):
    written = blocks[name]
    placed = [inst.cell.basic_name() for inst in written.top_cell().each_inst()
              if inst.cell.basic_name() in DEVICE_CELLS]
    assert len(placed) == len(SHIFTERS[name][1])


def test_the_wider_buffers_make_the_wider_block(blocks):
    widths = [blocks[name].top_cell().dbbox().width() for name in lvlshift.VARIANTS]
    assert widths == sorted(widths) and len(set(widths)) == len(widths)


def test_one_refuses_none_and_several():
    boxes = [db.DBox(0, 0, 1, 1), db.DBox(2, 0, 3, 1)]
    assert lvlshift.one(boxes, "Metal3", "IN", lambda b: b.left > 1) == boxes[1]
    with pytest.raises(ValueError, match="0 Metal3 shapes"):
        lvlshift.one(boxes, "Metal3", "IN", lambda b: b.left > 5)
    with pytest.raises(ValueError, match="2 Metal3 shapes"):
        lvlshift.one(boxes, "Metal3", "IN", lambda b: b.left >= 0)


def test_latch_nodes_not_side_by_side():
    """X and Y each have a track between them: side by side, X's fast fall kicked Y below VSS while Y's pull-down
    was letting go (design notes, level shifter latch nodes)."""
    from shifter import TRACKS, TRACK_Y
    assert abs(TRACKS.index("X") - TRACKS.index("Y")) > 1
    assert abs(TRACK_Y["X"] - TRACK_Y["Y"]) > 0.6 + 1e-9
