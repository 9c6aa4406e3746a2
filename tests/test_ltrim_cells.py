"""The sized trim arrays (design/ltrim_cells.py) against ngspice's own evaluation of cells/ltrim.spice."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import ltrim_cells  # noqa: E402

SIZED = ROOT / "cells" / "ltrim_sized.spice"

# Stand-ins for the kit's devices: each size that the schematic gives a device
# is the resistance of a resistor inside it, so ngspice's evaluation of the
# .func and .param lines can be printed without the kit.
STUBS = """
.subckt cap_cmim t b w=1 l=1
Rw t b {w*1e6}
Rl t 0 {l*1e6}
.ends
.subckt rhigh a b s w=1 l=1
Rw a 0 {w*1e6}
Rl a b {l*1e6}
.ends
.subckt sg13_hv_nmos d g s b w=1 l=1 ng=1 ad=0 as=0 pd=0 ps=0
Rw d s {w*1e6}
Rl d 0 {l*1e6}
Rng g 0 {ng}
Rad d 0 {ad*1e12}
Ras d 0 {as*1e12}
Rpd d 0 {pd*1e6}
Rps d 0 {ps*1e6}
.ends
"""
STUB_KEYS = {"cap_cmim": {"w": 1e-6, "l": 1e-6}, "rhigh": {"w": 1e-6, "l": 1e-6},
             "sg13_hv_nmos": {"w": 1e-6, "l": 1e-6, "ng": 1, "ad": 1e-12, "as": 1e-12, "pd": 1e-6, "ps": 1e-6}}


def ngspice_values(size, devices, tmp_path):
    """{(device, key): value} as ngspice evaluates cells/ltrim.spice at a size."""
    ports, _, _ = ltrim_cells.read()
    probes = []
    for name, _, model, keys, _, _ in devices:
        for key, unit in STUB_KEYS[model].items():
            if key in keys:
                probes.append((name, key, unit, f"@r.x1.{name.lower()}.r{key}[resistance]"))
        if "m" in keys:
            probes.append((name, "m", 1, f"@r.x1.{name.lower()}.rw[m]"))
    deck = ["ltrim sizing rules", STUBS, f".include {ROOT / 'cells' / 'ltrim.spice'}",
            f"X1 {' '.join('0' for _ in ports)} ltrim size={size}", ".control", "set num_threads=1", "op"]
    deck += [f"print {probe}" for *_, probe in probes]
    deck += [".endc", ".end", ""]
    (tmp_path / "rules.sp").write_text("\n".join(deck))
    run = subprocess.run(["ngspice", "-b", "rules.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    printed = dict(re.findall(r"^(@\S+) = (\S+)$", run.stdout, re.MULTILINE))
    missing = [probe for *_, probe in probes if probe.lower() not in printed]
    assert not missing, f"ngspice printed no {missing[:3]}"
    return {(name, key): float(printed[probe.lower()]) * unit for name, key, unit, probe in probes}


@pytest.mark.parametrize("size", [1.23, 1.36, 2.35])
def test_every_size_is_ngspice_s_own_evaluation(size, tmp_path):
    _, rules, devices = ltrim_cells.read()
    expected = ngspice_values(size, devices, tmp_path)
    _, sized = ltrim_cells.sized(rules, devices, size)
    for name, _, model, drawn, exact in sized:
        for key, value in exact.items():
            assert value == pytest.approx(expected[(name, key)], rel=1e-6), (name, key)
        # drawn within rounding of the exact value
        if model in ("cap_cmim", "rhigh"):
            assert abs(drawn["l"] - exact["l"]) <= 2.5e-9 + 1e-15, name
        else:
            assert abs(drawn["w"] - exact["w"]) <= drawn["ng"] * 5e-9 + 1e-15, name


def test_drawn_values_sit_on_their_grids():
    _, rules, devices = ltrim_cells.read()
    _, sized = ltrim_cells.sized(rules, devices, 2.35)
    for name, _, model, drawn, _ in sized:
        grid, keys = (10e-9, ["w"]) if "mos" in model else (5e-9, ["w", "l"])
        for key in keys:
            step = drawn[key] / (drawn.get("ng", 1) if key == "w" and "mos" in model else 1) / grid
            assert step == pytest.approx(round(step), abs=1e-6), (name, key, drawn[key])


def test_the_committed_file_is_the_generator_s_output(capsys):
    text = SIZED.read_text()
    sizes = re.search(r"^\* Sizes: (.*)$", text, re.MULTILINE).group(1)
    args = [f"{name}={size}" for name, size in (pair.split() for pair in sizes.split(", "))]
    make = re.search(r"^LTRIM_SIZES\s*=\s*(.*)$", (ROOT / "Makefile").read_text(), re.MULTILINE).group(1)
    assert args == [
        f"{name}={float(size):g}" for name, size in (arg.split("=") for arg in make.split())]
    ltrim_cells.main(args)
    assert capsys.readouterr().out == text


@pytest.mark.parametrize("line", ["R9 P N 1k", ".param cap9=12f*size", ".func odd(x) x*2"])
def test_a_line_it_cannot_read_fails(line, tmp_path):
    text = (ROOT / "cells" / "ltrim.spice").read_text().replace(".ends ltrim", f"{line}\n.ends ltrim")
    path = tmp_path / "ltrim.spice"
    path.write_text(text)
    with pytest.raises(ltrim_cells.SourceError):
        ltrim_cells.read(path)
