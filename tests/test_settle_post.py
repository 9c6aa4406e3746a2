"""The settle bench's post on small synthetic records: the node classes, the line's dip, the devices."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import settle_post  # noqa: E402
from dumshift import MeasurementError  # noqa: E402

VDD = 3.0
NS = 1e-9
T = np.arange(0.0, 900.5, 0.5) * NS          # 0.5 ns samples, as the deck's largest step
EDGES = np.array([100.0, 400.0, 700.0]) * NS  # three strobes 300 ns apart
ENDS = np.concatenate((EDGES[1:] - settle_post.GUARD_NS * NS, [T[-1]]))


def settling(start, level0, level1, tau_ns, dip=0.0, dip_tau_ns=1.0):
    """A node that holds level0 up to start, then moves to level1 with time constant tau_ns,
    with a dip that decays with dip_tau_ns on top."""
    after = np.clip(T - start, 0.0, None) / NS
    moving = T >= start
    wave = np.full_like(T, level0)
    wave[moving] = level1 + (level0 - level1) * np.exp(-after[moving] / tau_ns)
    wave[moving] -= dip * (np.exp(-after[moving] / dip_tau_ns) - np.exp(-after[moving] / 0.5))
    return wave


# THE CLASS RULE

@pytest.mark.parametrize("before, after, cls", [
    (VDD, 0.0, settle_post.STEP),           # a channel node whose switch turns on
    (0.0, VDD, settle_post.STEP),           # a gate whose bit turns on
    (0.0, 0.0, settle_post.DISTURBED),      # a line node
    (VDD, VDD - 0.05, settle_post.DISTURBED),
    (0.0, 0.5 * VDD, settle_post.DISTURBED),  # exactly half of VDD is not a step
    (0.0, 0.51 * VDD, settle_post.STEP),
])
def test_class_rule(before, after, cls):
    assert settle_post.node_class(before, after, VDD) == cls


def test_band_of_a_step_is_its_own_and_of_a_disturbed_node_vdd():
    assert settle_post.band_of(settle_post.STEP, 0.0, 2.5, VDD) == pytest.approx(0.05)
    assert settle_post.band_of(settle_post.DISTURBED, 0.0, 0.01, VDD) == pytest.approx(0.06)


def test_a_stepping_node_settles_within_two_percent_of_its_step():
    # 0 to 2.5 V with 20 ns: within 2% of 2.5 V after 20 ln(50) ns
    wave = settling(EDGES[0], 0.0, 2.5, 20.0)
    judged = settle_post.judge(T, wave, EDGES[0], ENDS[0], VDD)
    assert judged.cls == settle_post.STEP
    assert judged.band == pytest.approx(0.02 * 2.5, rel=1e-6)
    assert judged.time / NS == pytest.approx(20.0 * np.log(50.0), abs=0.1)


def test_a_disturbed_node_settles_within_two_percent_of_vdd():
    # a line node dipping by about 0.4 V and back with 40 ns: judged against 60 mV, not against its dip
    wave = settling(EDGES[0], 0.0, 0.0, 1.0, dip=0.4, dip_tau_ns=40.0)
    judged = settle_post.judge(T, wave, EDGES[0], ENDS[0], VDD)
    assert judged.cls == settle_post.DISTURBED
    assert judged.band == pytest.approx(0.06)
    peak = -np.min(wave)
    assert 0.3 < peak < 0.4
    assert judged.time / NS == pytest.approx(40.0 * np.log(0.4 / 0.06), abs=0.2)


def test_classes_per_strobe_and_their_worst():
    columns = {"time": T, "vdd": np.full_like(T, VDD),
               # a gate: on at the first strobe (12 ns), off at the third (30 ns)
               "gate": settling(EDGES[0], 0.0, VDD, 12.0) + settling(EDGES[2], 0.0, -VDD, 30.0),
               # a line node: small dips at each strobe, the slowest at the second
               "line": (settling(EDGES[0], 0.0, 0.0, 1.0, dip=0.2, dip_tau_ns=10.0)
                        + settling(EDGES[1], 0.0, 0.0, 1.0, dip=0.4, dip_tau_ns=30.0)
                        + settling(EDGES[2], 0.0, 0.0, 1.0, dip=0.1, dip_tau_ns=10.0))}
    judged = settle_post.judge_strobes(columns, ["gate", "line"], EDGES, ENDS)
    assert [strobe["gate"].cls for strobe in judged] == [settle_post.STEP, settle_post.DISTURBED,
                                                          settle_post.STEP]
    assert all(strobe["line"].cls == settle_post.DISTURBED for strobe in judged)
    time, k, node = settle_post.worst_of(judged, settle_post.STEP)
    assert (k, node) == (3, "gate")
    # the final value is still 3 exp(-200/30) V from zero at the window's end
    assert time / NS == pytest.approx(30.0 * np.log(1.0 / (0.02 + 0.98 * np.exp(-200.0 / 30.0))), rel=0.01)
    time, k, node = settle_post.worst_of(judged, settle_post.DISTURBED)
    assert (k, node) == (2, "line")
    assert settle_post.worst_of(judged)[0] == max(settle_post.worst_of(judged, cls)[0]
                                                  for cls in (settle_post.STEP, settle_post.DISTURBED))


def test_worst_of_a_class_with_no_member():
    columns = {"time": T, "vdd": np.full_like(T, VDD), "line": np.zeros_like(T)}
    judged = settle_post.judge_strobes(columns, ["line"], EDGES, ENDS)
    assert settle_post.worst_of(judged, settle_post.STEP) == (0.0, 0, "")


# THE LINE'S DIP

def test_the_dip_is_found_at_its_strobe_and_node():
    columns = {"a": settling(EDGES[0], 0.0, 0.0, 1.0, dip=0.2, dip_tau_ns=10.0),
               "b": settling(EDGES[1], 0.0, 0.0, 1.0, dip=0.5, dip_tau_ns=20.0)
               + settling(EDGES[2], 0.0, 0.0, 1.0, dip=-0.3, dip_tau_ns=20.0)}
    found = settle_post.extremes(T, columns, ["a", "b"], EDGES, T[-1])
    value, k, node, after = found["min"]
    assert (k, node) == (2, "b")
    assert value == pytest.approx(np.min(columns["b"]))
    # the dip of 0.5 (exp(-t/20) - exp(-t/0.5)) is lowest at 20 x 0.5 / 19.5 x ln(40) ns
    assert after / NS == pytest.approx(20.0 * 0.5 / 19.5 * np.log(40.0), abs=0.5)
    value, k, node, _ = found["max"]
    assert (k, node) == (3, "b")
    assert value > 0.2


def test_the_dip_before_the_first_strobe_is_not_counted():
    wave = np.zeros_like(T)
    wave[(T > 50 * NS) & (T < 60 * NS)] = -1.0     # the supplies' ramp, before any strobe
    wave[(T > 500 * NS) & (T < 510 * NS)] = -0.2
    value, k, _, after = settle_post.extremes(T, {"a": wave}, ["a"], EDGES, T[-1])["min"]
    assert (value, k) == (-0.2, 2)
    assert after / NS == pytest.approx(100.5)


def test_strobe_at():
    assert settle_post.strobe_at(EDGES, 50 * NS) == 0
    assert settle_post.strobe_at(EDGES, 100 * NS) == 1
    assert settle_post.strobe_at(EDGES, 650 * NS) == 2
    assert settle_post.strobe_at(EDGES, 899 * NS) == 3


# NAMES AND DEVICES

def test_level_shifter_nodes_of_schematic_and_extracted_core_read_alike():
    assert settle_post.normal("v(xdut.xrf.xf.xls4.x)") == "xdut.xrf.xf.xls4_x"
    assert settle_post.normal("V(XDUT.XRF.XF.XLS0.INB)") == "xdut.xrf.xf.xls0_inb"
    assert settle_post.normal("v(xdut.xrf.xlq4.x)") == "xdut.xrf.xlq4.x"


def test_every_settled_node_has_a_group():
    groups = {settle_post.group(node) for node in settle_post.settled_nodes()}
    assert groups == {name for name, _ in settle_post.GROUPS}
    assert settle_post.group("xdut.xrf.x") == "selector inner node"
    assert settle_post.group("rfout") == "line node"


DECK = """* a small deck: one shifter-like cell in a hierarchical core
.subckt inv IN OUT VDD VSS
XMN OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP OUT IN VDD VDD sg13_hv_pmos w=2u l=0.45u
.ends inv
.subckt finecore A B VDD VSS
XLS4 A X VDD VSS inv
XBA X B VDD VSS inv
.ends finecore
.subckt rfpath A B VDD VSS
XF A B VDD VSS finecore
.ends rfpath
XDUT in out vdd 0 rfpath
"""


def test_deck_devices_are_named_as_the_saved_vectors(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    devices = settle_post.deck_devices(deck)
    gates = {device[3] for device in devices}
    drains = {device[2] for device in devices}
    assert gates == {"in", "xdut.xf.x"}
    assert drains == {"xdut.xf.x", "out"}


def test_a_terminal_missing_from_the_record_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    devices = settle_post.deck_devices(deck)
    columns = {"time": T, "0": np.zeros_like(T), "in": np.zeros_like(T), "vdd": np.full_like(T, VDD),
               "out": np.zeros_like(T)}
    with pytest.raises(MeasurementError, match="xdut.xf.x"):
        settle_post.device_peaks(columns, devices, T >= 0)
    columns["xdut.xf.x"] = np.full_like(T, VDD)
    columns["in"] = settling(EDGES[0], 0.0, 3.5, 1.0)
    peaks = settle_post.device_peaks(columns, devices, T >= EDGES[1])
    assert max(v["vgs"] for v in peaks.values()) == pytest.approx(3.5, abs=1e-6)


def test_expected_steps_of_the_boundary_63_to_64():
    # lh (q = 00100) to two right-handed (q = 00011): SB, SG, SXB off, SXG, SZG, SYG, SWG on;
    # Z and Y, W move with H1 and H0, X stays with G4; every fine bit turns on; trim 0 -> 32 moves bit 5
    moved = settle_post.expected_steps((63, 0), (64, 32))
    inside = settle_post.INSIDE
    assert {inside + n for n in ("z", "y", "w", "xq.gg", "xq.gxb", "xq.gxg", "xq.gzg", "xq.gyg",
                                 "xq.gwg")} <= moved
    assert not {inside + n for n in ("x", "xq.ga", "xq.gb", "m", "f0", "f1")} & moved
    assert inside + "xf.xbb_n4ba" in moved and inside + "xf.xba_ng0a" in moved
    assert inside + "xt3.n5b" in moved and inside + "xt3.n4b" not in moved
    assert settle_post.expected_steps((1, 32), (1, 32)) == set()
    assert set(settle_post.settled_nodes()) >= settle_post.expected_steps((0, 0), (127, 63))


def test_device_voltages_take_source_and_drain_from_the_bias():
    from dumshift import devices
    # an extracted output buffer: the NMOS listed with VSS as its drain, its output kicked above VDD
    # while its gate dips below ground; the PMOS beside it with VDD as its drain
    columns = {"x": np.array([0.0, -0.4, 3.0]), "out": np.array([3.0, 3.4, 0.0]),
               "vdd": np.array([3.0, 3.0, 3.0])}
    nmos = ("xm15", "sg13_hv_nmos", "0", "x", "out", "0", "finecore")
    pmos = ("xm101", "sg13_hv_pmos", "vdd", "x", "out", "vdd", "finecore")
    v = devices.largest_oriented(columns, [nmos, pmos])
    assert v["xm15"]["vgs"] == pytest.approx(3.0)      # gate to VSS, the source
    assert v["xm15"]["vgd"] == pytest.approx(3.8)      # gate to the output, the drain
    assert v["xm101"]["vgs"] == pytest.approx(3.8)     # the output above VDD is the PMOS's source
    assert v["xm101"]["vds"] == pytest.approx(3.0)
    assert devices.oriented(columns, nmos)["vgd"][1] == pytest.approx(3.8)
