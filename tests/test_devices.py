import numpy as np
import pytest

from dumshift import MeasurementError
from dumshift import devices

CELLS = """* two levels of subcircuit, a continuation line, a model library that is not read
.subckt inner A B G VSS
XM1 A G B VSS sg13_hv_nmos w=5u l=0.45u m=4
XM2 A G B VSS sg13_hv_nmos w=5u l=0.45u m=2
XM3 A G n1 VSS sg13_lv_nmos w=1u l=0.13u
XP1 n1 G vdd vdd sg13_hv_pmos w=2u
+ l=0.45u
.ends inner
.subckt outer P Q VDD VSS
XI P Q gate VSS inner
XJ Q 0 gate VSS inner
.ends outer
"""


def write_deck(tmp_path, top="XDUT rfin rfout VDD 0 outer\n"):
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.lib /nowhere/models.lib mos_tt\n.include cells.spice\n" + top
                    + ".control\nXnot an instance\n.endc\n.end\n")
    return deck


def test_flattened_names_and_kit_order(tmp_path):
    found = devices.hv_devices(write_deck(tmp_path))
    paths = [d[0] for d in found]
    assert paths == ["xdut.xi.xm1", "xdut.xi.xm2", "xdut.xi.xp1", "xdut.xj.xm1", "xdut.xj.xm2", "xdut.xj.xp1"]
    assert found[0][1:] == ("sg13_hv_nmos", "rfin", "xdut.gate", "rfout", "0", "inner")
    # a local node gets the instance path; a node named as the top's stays global in this reader
    assert found[2][2:5] == ("xdut.xi.n1", "xdut.gate", "xdut.xi.vdd")
    assert found[3][2:5] == ("rfout", "xdut.gate", "0")


def test_distinct_counts_parallel_fingers(tmp_path):
    groups = devices.distinct(devices.hv_devices(write_deck(tmp_path)))
    assert [(g[0], g[1]) for g in groups] == [("xdut.xi.xm1", 2), ("xdut.xi.xp1", 1),
                                              ("xdut.xj.xm1", 2), ("xdut.xj.xp1", 1)]


def test_largest_magnitudes_and_worst(tmp_path):
    found = devices.hv_devices(write_deck(tmp_path))
    columns = {node: np.zeros(3) for node in devices.nodes_of(found)}
    columns["xdut.gate"] = np.array([3.3, 3.3, 3.3])
    columns["rfin"] = np.array([0.0, -0.4, 0.2])
    volts = devices.largest(columns, found)
    # the NMOS's source is the lower diffusion at each sample: rfin at -0.4 V, else rfout
    assert volts["xdut.xi.xm1"] == pytest.approx({"vgs": 3.7, "vgd": 3.3, "vds": 0.4})
    assert volts["xdut.xj.xm1"] == pytest.approx({"vgs": 3.3, "vgd": 3.3, "vds": 0.0})
    worst = devices.worst(volts)
    assert worst["vgs"] == (pytest.approx(3.7), "xdut.xi.xm1")
    lines = devices.report(volts, found, "settle")
    assert any("xdut.xi.xm1 x2" in line for line in lines)


def test_missing_waveform_fails(tmp_path):
    found = devices.hv_devices(write_deck(tmp_path))
    with pytest.raises(MeasurementError, match="xdut.gate"):
        devices.largest({"rfin": np.zeros(2)}, found)


def test_no_hv_device_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no hv device"):
        devices.hv_devices(write_deck(tmp_path, top="R1 a 0 1k\n"))


def test_port_count_mismatch_fails(tmp_path):
    with pytest.raises(MeasurementError, match="ports"):
        devices.hv_devices(write_deck(tmp_path, top="XDUT rfin rfout 0 outer\n"))


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.include missing.spice\n.end\n")
    with pytest.raises(MeasurementError, match="missing.spice"):
        devices.hv_devices(deck)
