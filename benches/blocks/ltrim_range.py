"""ltrim: the drawn trim arrays' range at the MIM corners against the re-centred
range (the architecture, sections "The trim follows the channel" and "Drawn
blocks"; design review, finding 41). A command bench of signoff/ltrim.toml: it
simulates the extracted arrays ($SIGNOFF_NETLIST) at the corner ($SIGNOFF_HEADER).

Each array sits across its inductor L (the value in cells/rfpath.spice); its
P-N transfer capacitance at 2.4 GHz is C_t = -Im(Y_PN)/w, with every bit's gate
and channel drive at the code and P and N at 0 V DC, and
    L_eff = L / (1 - w^2 L C_t),
as design/chain.py's leff defines it. The reference is L_eff at the design code
TRIM_DESIGN with the typical MIM model: at a MIM corner the bench runs a second
deck whose header has its cap_bcs or cap_wcs section replaced by cap_typ, all
the corner's other conditions kept.

Targets (design/solve.py, trim_lsize): the quadrant arrays' top code 63 reaches
TRIM_TOP above the reference at MIM 0.9 (cap bcs), their code 0 TRIM_BOTTOM
below it at MIM 1.1 (cap wcs). The fine arrays have TRIM_RATIO = r times the
quadrant arrays' size x L, and are held to the same targets scaled in
x = w^2 L C_t by r. Derivation: a quadrant array with x_q at the reference
reaches a relative L_eff change T at x_q,end where
    (1 - x_q) / (1 - x_q,end) = 1 + T,  so  x_q,end - x_q = (1 - x_q) T / (1 + T).
The fine array at the same code and MIM has x_f = r x_q, and must move x by r
times as much: x_f,end - x_f = r (1 - x_f / r) T / (1 + T) = (r - x_f) T / (1 + T).
Its L_eff then moves by
    T_f = (1 - x_f) / (1 - x_f,end) - 1 = T (r - x_f) / (1 - x_f - T (r - 1)),
which is T at r = 1; x_f is the fine array's own x at the reference.

Figures, in % of the reference L_eff: each array's reach at both ends
(<array>_top_pct, <array>_bottom_pct) and its targets; range_margin_pct, the
least margin over the arrays at the ends the corner's MIM judges (bcs: the
top, reach - target; wcs: the bottom, target - reach, so that a positive
margin is a reach past the target). A corner with the typical MIM judges no
end and prints the reaches alone.
"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "design"), str(ROOT / "python")]

from chain import TRIM_BITS, TRIM_DESIGN  # noqa: E402
from dumshift.blocks import FINE_SECTION, QUADRANT_SECTION, read_subcircuit  # noqa: E402
from rfbench import BenchError, batch  # noqa: E402
from rfnet import F0  # noqa: E402
from solve import TRIM_BOTTOM, TRIM_RATIO, TRIM_TOP  # noqa: E402

CELLS = ("ltrim_l1", "ltrim_l2", "ltrim_lf")
CODES = (0, TRIM_DESIGN, 2 ** TRIM_BITS - 1)
W = 2 * math.pi * F0
CAP_LIB = re.compile(r"^(\.lib\s+\S*cornerCAP\.lib\s+)(cap_\w+)\s*$", re.IGNORECASE | re.MULTILINE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise BenchError(f"not a value: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def sizes():
    """Each sized cell's ltrim size, from the first lines of cells/ltrim_sized.spice."""
    text = (ROOT / "cells" / "ltrim_sized.spice").read_text()
    found = dict(re.findall(r"^\* (ltrim_\w+): ltrim at size ([0-9.]+)$", text, re.MULTILINE))
    if sorted(found) != sorted(CELLS):
        raise BenchError(f"cells/ltrim_sized.spice holds {sorted(found)}, the bench judges {list(CELLS)}")
    return {cell: float(size) for cell, size in found.items()}


def arrays():
    """{cell: (L, fine)} from the RF path: the inductor across each of the cell's instances, and whether
    they sit in the fine shifter. An instance is the cell's by name, or an ltrim of the cell's size."""
    path = ROOT / "cells" / "rfpath.spice"
    elements = read_subcircuit(path, "rfpath").elements
    inductors = {frozenset(e.nodes): number(re.search(r"\bl=(\S+)", e.text).group(1))
                 for e in elements if re.search(r"\sinductor\s", e.text)}
    size_of = sizes()
    found = {}
    for element in elements:
        words = element.text.replace("\n+", " ").split()
        model = [w for w in words if "=" not in w][-1]
        size = re.search(r"\bsize=([0-9.]+)", element.text)
        for cell in CELLS:
            if model == cell or (model == "ltrim" and size and math.isclose(float(size.group(1)), size_of[cell])):
                pair = frozenset(element.nodes[:2])
                if pair not in inductors:
                    raise BenchError(f"{element.name}: no inductor across {sorted(pair)} in {path}")
                if element.section not in (QUADRANT_SECTION, FINE_SECTION):
                    raise BenchError(f"{element.name} stands in section {element.section}")
                found.setdefault(cell, set()).add((inductors[pair], element.section == FINE_SECTION))
    for cell in CELLS:
        if len(found.get(cell, ())) != 1:
            raise BenchError(f"{cell}: instances across {sorted(found.get(cell, ()))} in {path}; one inductor "
                             "value and one section expected")
    return {cell: next(iter(found[cell])) for cell in CELLS}


def deck(header, netlist):
    """All three arrays side by side, each between its own P and N sources, one code for all, the drive
    at the corner's vdd: every code of CODES in turn, C_t of each array printed from the current through
    its N source (-Im(Y_PN) = Im(i(VN)) with 1 V on P)."""
    lines = ["ltrim range", f".include {header}", f".include {netlist}"]
    lines.append(".param " + " ".join(f"c{k}=0" for k in range(TRIM_BITS)))
    for k in range(TRIM_BITS):
        lines += [f"VT{k} T{k} 0 {{vdd*c{k}}}", f"VTB{k} TB{k} 0 {{vdd*(1-c{k})}}"]
    gates = " ".join([f"T{k}" for k in reversed(range(TRIM_BITS))] + [f"TB{k}" for k in reversed(range(TRIM_BITS))])
    for n, cell in enumerate(CELLS):
        lines += [f"X{n} P{n} N{n} {gates} 0 {cell}", f"VP{n} P{n} 0 dc 0 ac 1", f"VN{n} N{n} 0 dc 0"]
    lines += [".control", "set num_threads=1"]
    for code in CODES:
        lines += [f"alterparam c{k} = {(code >> k) & 1}" for k in range(TRIM_BITS)]
        lines += ["reset", f"ac lin 1 {F0} {F0}"]
        lines += [f"print imag(i(vn{n}))" for n in range(len(CELLS))]
        lines += [f"echo @@ code {code} done"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def transfer(run_dir, name, header, netlist):
    """{(cell, code): C_t} from one ngspice run."""
    path = Path(run_dir) / f"{name}.sp"
    path.write_text(deck(header, netlist))
    log = batch(path, run_dir, f"{name}.log")
    values, block = {}, []
    for line in log.splitlines():
        match = re.match(r"^imag\(i\(vn(\d)\)\)\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
        if match:
            block.append((int(match.group(1)), float(match.group(2))))
        done = re.match(r"^@@ code (\d+) done", line.strip())
        if done:
            code = int(done.group(1))
            if sorted(n for n, _ in block) != list(range(len(CELLS))):
                raise BenchError(f"{name}: code {code} printed {block}; see {name}.log")
            values.update({(CELLS[n], code): value / W for n, value in block})
            block = []
    if len(values) != len(CELLS) * len(CODES):
        raise BenchError(f"{name}: {len(values)} of {len(CELLS) * len(CODES)} capacitances printed; see {name}.log")
    return values


def scaled(target, x_ref, ratio):
    """The fine arrays' relative L_eff target: the quadrant target scaled in w^2 L C_t (see the head)."""
    return target * (ratio - x_ref) / (1 - x_ref - target * (ratio - 1))


def main():
    env = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "CORNER")}
    missing = [name for name, value in env.items() if not value]
    if missing:
        raise BenchError("not set: " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    run_dir = Path(env["DIR"])
    header_text = Path(env["HEADER"]).read_text()
    found = CAP_LIB.findall(header_text)
    if len(found) != 1:
        raise BenchError(f"{env['HEADER']}: {len(found)} cornerCAP.lib sections, one expected")
    mim = found[0][1].lower()
    if mim not in ("cap_typ", "cap_bcs", "cap_wcs"):
        raise BenchError(f"{env['HEADER']}: MIM section {mim}")
    corner = transfer(run_dir, "corner", env["HEADER"], env["NETLIST"])
    if mim == "cap_typ":
        typical = corner
    else:
        # the reference: the same corner with the typical MIM model
        reference = run_dir / "header_cap_typ.spice"
        reference.write_text(CAP_LIB.sub(lambda m: m.group(1) + "cap_typ", header_text))
        typical = transfer(run_dir, "typical", str(reference), env["NETLIST"])
    judged = {"cap_bcs": ("top",), "cap_wcs": ("bottom",), "cap_typ": ()}[mim]
    margins = []
    for cell, (inductance, fine) in arrays().items():
        def leff(c):
            x = W ** 2 * inductance * c
            if x >= 1:
                raise BenchError(f"{cell}: C_t of {c * 1e15:.1f} fF resonates L = {inductance * 1e9:.3f} nH below 2.4 GHz")
            return inductance / (1 - x)
        ref = leff(typical[(cell, TRIM_DESIGN)])
        x_ref = W ** 2 * inductance * typical[(cell, TRIM_DESIGN)]
        ratio = TRIM_RATIO if fine else 1.0
        top = leff(corner[(cell, CODES[-1])]) / ref - 1
        bottom = leff(corner[(cell, 0)]) / ref - 1
        top_target, bottom_target = scaled(TRIM_TOP, x_ref, ratio), scaled(TRIM_BOTTOM, x_ref, ratio)
        short = cell.replace("ltrim_", "")
        print(f"# {cell}: L {inductance * 1e9:.3f} nH, {'fine' if fine else 'quadrant'}; C_t code 0 "
              f"{corner[(cell, 0)] * 1e15:.2f} fF, code {TRIM_DESIGN} {corner[(cell, TRIM_DESIGN)] * 1e15:.2f} fF "
              f"(typical MIM {typical[(cell, TRIM_DESIGN)] * 1e15:.2f} fF), code {CODES[-1]} "
              f"{corner[(cell, CODES[-1])] * 1e15:.2f} fF; w^2 L C_t at the reference {x_ref:.4f}")
        print(f"{short}_top_pct = {100 * top:.3f}")
        print(f"{short}_bottom_pct = {100 * bottom:.3f}")
        print(f"{short}_top_target_pct = {100 * top_target:.3f}")
        print(f"{short}_bottom_target_pct = {100 * bottom_target:.3f}")
        if "top" in judged:
            margins.append(100 * (top - top_target))
        if "bottom" in judged:
            margins.append(100 * (bottom_target - bottom))
    if judged:
        print(f"range_margin_pct = {min(margins):.3f}")
    else:
        print(f"# {env['CORNER']}: typical MIM, no end judged")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"ltrim: {error}", file=sys.stderr)
        sys.exit(1)
