"""The quadrant selector: the layout script's reading of the schematic, and the block bench's parts."""

import dataclasses
import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "quadsw.spice"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sys.path.insert(0, str(ROOT / "layout"))
drawn = load("quadsw_layout", ROOT / "layout" / "quadsw.py")
bench = load("quadsw_bench", ROOT / "benches" / "blocks" / "quadsw.py")


def edited(tmp_path, old, new, source=SCHEMATIC, name="quadsw.spice"):
    text = source.read_text()
    assert text.count(old) == 1
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# ---- the layout script -----------------------------------------------------
def test_every_switch_is_devices_of_at_most_50_um_in_the_floor_plan():
    switches = drawn.SWITCHES
    assert sorted(switches) == sorted(drawn.PLAN)
    for sw in switches.values():
        width = sw.finger * sw.fingers
        assert width <= 50 and sw.fingers % 2 == 0
        assert sw.devices % drawn.PLAN[sw.name][2] == 0
    totals = {name: round(sw.finger * sw.fingers * sw.devices, 3) for name, sw in switches.items()}
    assert totals == {"SA": 75, "SB": 240, "SG": 170, "SXB": 190, "SXG": 320, "SZG": 588, "SYG": 736, "SWG": 120}
    assert {name: sw.port for name, sw in switches.items()} == {
        "SA": "G4", "SB": "G3", "SG": "G2", "SXB": "G2", "SXG": "G1", "SZG": "G1", "SYG": "G0", "SWG": "G0"}
    assert {sw.drain: (sw.return_l, sw.return_port) for sw in switches.values() if sw.return_l} == {
        "X": (3.27, "G4"), "Y": (2.19, "H0"), "Z": (3.27, "H1"), "W": (6.66, "H0")}


def test_the_ports_and_the_drives_of_the_node_returns():
    ports, _ = drawn.subcircuits(SCHEMATIC)["quadsw"]
    assert ports == drawn.PORTS == list(bench.SELECTOR_PORTS)
    assert ports[-3:] == ["H1", "H0", "VSS"]


def test_a_node_returned_to_vss_is_refused(tmp_path):
    path = edited(tmp_path, "XRZ Z H1 VSS", "XRZ Z VSS VSS")
    with pytest.raises(ValueError, match="XRZ"):
        drawn.read_schematic(path)


def test_the_schematics_junctions_are_the_drawn_ones():
    for sw in drawn.SWITCHES.values():
        drawn.device(sw)
    sw = drawn.SWITCHES["SYG"]
    off = dataclasses.replace(sw, junctions=dict(sw.junctions, ad=sw.junctions["ad"] * 1.02))
    with pytest.raises(ValueError, match="junctions"):
        drawn.device(off)


def test_a_switch_on_other_nets_is_refused(tmp_path):
    path = edited(tmp_path, "XMSXB X GXB B VSS", "XMSXB X GXB M VSS")
    with pytest.raises(ValueError, match="XMSXB"):
        drawn.read_schematic(path)


def test_a_device_count_the_rows_cannot_hold_is_refused(tmp_path):
    text = SCHEMATIC.read_text()
    line = next(line for line in text.splitlines() if line.startswith("XMSYG"))
    path = edited(tmp_path, line, line.replace("m=16", "m=15"))
    with pytest.raises(ValueError, match="rows"):
        drawn.read_schematic(path)


def test_a_missing_node_return_is_refused(tmp_path):
    path = edited(tmp_path, "XRW W H0 VSS rhigh w=0.5u l=6.66u\n", "")
    with pytest.raises(ValueError, match="return"):
        drawn.read_schematic(path)


def test_a_block_of_rows_shares_its_drain_bars():
    block = drawn.switch_block(drawn.SWITCHES["SYG"])
    node = drawn.row_heights(drawn.SWITCHES["SYG"])["node"]
    assert [sign for _, sign in block.rows] == [1, -1, 1, -1]
    assert len(block.nodes) == 2 and block.nodes[0] == pytest.approx(node)
    with pytest.raises(ValueError, match="riser"):
        drawn.switch_block(drawn.SWITCHES["SYG"], "right")


# ---- the block bench -------------------------------------------------------
def test_the_inductors_come_from_the_rf_path():
    l1, l2 = bench.inductors()
    assert (l1, l2) == (pytest.approx(3.112e-9), pytest.approx(3.446e-9))


def test_inductors_elsewhere_are_refused(tmp_path):
    path = edited(tmp_path, "XL2 M F0 inductor", "XL2 M RFOUT inductor", ROOT / "cells" / "rfpath.spice",
                  "rfpath.spice")
    with pytest.raises(bench.MeasurementError, match="XL2"):
        bench.inductors(path)


def test_each_state_drives_its_gates():
    text = bench.deck(3.6, 3e-9, 3.4e-9)
    assert "XL1 A M inductor l=3e-09" in text and "XL2 M B inductor l=3.4e-09" in text
    assert "XDUT A M B X Y Z W G4 G3 G2 G1 G0 H1 H0 0 quadsw" in text
    states = text.split("echo @@state ")[1:]
    assert [state.split()[0] for state in states] == ["bypass", "lh", "rh2", "rh1"]
    blocks = text.split(".control")[1].split("echo @@state ")
    levels, returns = [], []
    for block in blocks[:4]:
        for prefix, out in (("alter VG", levels), ("alter VH", returns)):
            alters = [line for line in block.splitlines() if line.startswith(prefix)]
            out.append("".join("1" if line.endswith("= 3.6") else "0" for line in alters))
    assert levels == ["11000", "00100", "00011", "01010"]
    assert returns == ["11", "11", "00", "01"]      # H1, H0: the complements of G1, G0


def test_the_log_is_read_strictly():
    log = "\n".join(f"@@state {name}\ns_2_1 = {0.5 + k / 10:.3f},-0.1" for k, name in
                    enumerate(["bypass", "lh", "rh2", "rh1"]))
    s21 = bench.read_s21(log)
    lines = bench.figures(s21)
    worst = 20 * math.log10(abs(complex(0.5, -0.1)))
    assert lines[-1] == f"s21_min_db = {worst:.4f}"
    assert "phase_lh_deg" in lines[3]
    with pytest.raises(bench.MeasurementError, match="rh1"):
        bench.read_s21(log.rsplit("@@state", 1)[0])
    with pytest.raises(bench.MeasurementError, match="twice"):
        bench.read_s21(log + "\n@@state lh\n")
