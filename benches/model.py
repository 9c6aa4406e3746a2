#!/usr/bin/env python3
"""model: trim search, the chain at 2.4 GHz, its blocks across the band, and the SystemVerilog model against it."""

import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import rfbench  # noqa: E402
from dumshift import F0_HZ, N_STATES, MeasurementError, blocks, model  # noqa: E402
from dumshift.word import FINE_BITS, FINE_CODES, fine_b, quadrant_q  # noqa: E402
from dumshift.touchstone import read_network  # noqa: E402

ROOT = rfbench.ROOT
RFPATH = ROOT / "cells/rfpath.spice"
STATES = ROOT / "benches/rfstates.spice"
MODEL_SOURCES = [ROOT / "rtl/dumshift_ctrl.sv", ROOT / "model/dumshift_model.sv", ROOT / "benches/model_drive.sv"]
GRID = (51, 2.2e9, 2.7e9)       # 10 MHz apart, 2.4 GHz on a point
SWEEP = f"sp lin {GRID[0]} {GRID[1]:.6g} {GRID[2]:.6g} 0"
COMMAND = "signoff sim signoff/dumshift.toml model --corner {corner}"

# the other block's controls stay at word 0's; a sound block does not see them
QUADRANT_WORDS = tuple(quadrant << FINE_BITS for quadrant in range(4))
FINE_WORDS = tuple(range(FINE_CODES))


def quadrant_pattern(word):
    return format(quadrant_q(word), "05b")


def fine_pattern(word):
    return format(fine_b(word), f"0{FINE_BITS}b")


def subcircuit_statements(text, name):
    """The first definition of subcircuit name in a netlist as its statements, comments and .ends
    left out; None if there is none."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        return None
    joined = re.sub(r"\n\+", " ", match.group(0))
    return [line.split() for line in joined.splitlines()
            if line.strip() and not line.startswith("*") and not line.lower().startswith(".ends")]


def core_view(env):
    """'schematic' or 'extracted': the finecore that the bench's netlist defines first (ngspice keeps it)."""
    used = subcircuit_statements(Path(env["netlist"]).read_text(), "finecore")
    if used is None:
        raise rfbench.BenchError(f"{env['netlist']}: no finecore")
    schematic = subcircuit_statements((ROOT / "cells/finecore.spice").read_text(), "finecore")
    return "schematic" if used == schematic else "extracted"


def fixture_deck(run_dir, env, name, title):
    """A fixture deck: the RF path's state drive around one cut part of it."""
    text = STATES.read_text()
    text, count = re.subn(r"^(XDUT\s.*\s)rfpath\s*$", rf"\g<1>{name}", text, flags=re.MULTILINE)
    if count != 1:
        raise rfbench.BenchError(f"{STATES}: {count} XDUT lines of rfpath, one expected")
    body = "\n".join([title, f".include {run_dir / 'blocks.spice'}", f".include {rfbench.STDCELL}",
                      text, ".option num_threads=1", ".end"])
    return rfbench.compose(f"{name}.sp", run_dir, env, body=body)


def simulate_blocks(run_dir, env, code):
    """Each block across the band at the frozen code, at the corner: [model.Block]."""
    cut = blocks.cut(RFPATH)
    parts = (("returns", "the two line returns", (0,), None),
             ("quadrant", "the quadrant selector, RFIN to F0", QUADRANT_WORDS, quadrant_pattern),
             ("fine", "the fine shifter, F0 to RFOUT", FINE_WORDS, fine_pattern))
    (run_dir / "blocks.spice").write_text("* blocks of rfpath, cut at F0 by the model bench\n"
                                          + "\n".join(blocks.fixture(cut, f"rfpath_{part}", part)
                                                      for part, _, _, _ in parts) + "\n")
    vddl = float(env["vddl"])
    out = []
    for part, what, words, pattern in parts:
        deck = fixture_deck(run_dir, env, f"rfpath_{part}", f"model: {what} between 50 ohm ports")
        session = rfbench.Session(deck, run_dir, log_name=f"{part}.log")
        try:
            for word in words:
                rfbench.set_state(session, word, code, vddl)
                name = f"{part}_{word:02d}.s2p"
                session.run([SWEEP, "let Rbase = 50", f"wrs2p {name}", "destroy all"])
                network = read_network(run_dir / name)
                out.append(model.Block(part, pattern(word) if pattern else "", network.f, network.s))
        finally:
            session.close()
    return out


def run_model(run_dir, params):
    """The SystemVerilog model in Icarus, every word at 2.4 GHz: S21 per word."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise rfbench.BenchError(f"{tool} is not installed")
    image = run_dir / "model.vvp"
    compile_log = run_dir / "iverilog.log"
    command = ["iverilog", "-g2012", "-o", str(image), f'-DMODEL_PARAMS="{params}"',
               *map(str, MODEL_SOURCES)]
    with compile_log.open("w") as handle:
        if subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode != 0:
            raise rfbench.BenchError(f"iverilog failed; see {compile_log}")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise rfbench.BenchError(f"the model stopped (vvp exit {result.returncode}): "
                                 + " | ".join(result.stdout.splitlines()[-3:]))
    output = model.read_model_output(result.stdout)
    if output.freqs_hz.size != 1 or abs(output.freqs_hz[0] - F0_HZ) > 1.0:
        raise MeasurementError(f"the driver printed {output.freqs_hz} Hz, only {F0_HZ} Hz expected")
    return output.s21[0]


def product_of_s21(block_list, freqs_hz):
    """S21 of each word as the product of its blocks' S21 alone, at 2.4 GHz (no reflections)."""
    point = int(np.argmin(np.abs(freqs_hz - F0_HZ)))
    s21 = {(block.key, block.pattern): block.s[point, 1, 0] for block in block_list}
    return np.array([s21[("quadrant", quadrant_pattern(word))] * s21[("fine", fine_pattern(word))]
                     for word in range(N_STATES)])


def main():
    timing = {}
    try:
        env = rfbench.environment()
        run_dir = Path(env["dir"])
        deck = rfbench.rf_deck(run_dir, env, "model: the dumshift RF path between 50 ohm ports")
        session = rfbench.Session(deck, run_dir)
        try:
            result, timing["search"] = rfbench.search(session, env)
            start = time.monotonic()
            chain = rfbench.s21_at_carrier(session, range(N_STATES), result.code, float(env["vddl"]))
            timing["chain"] = time.monotonic() - start
        finally:
            session.close()
        chain = np.array([chain[word] for word in range(N_STATES)])

        start = time.monotonic()
        block_list = simulate_blocks(run_dir, env, result.code)
        timing["blocks"] = time.monotonic() - start
        params = run_dir / "params.txt"
        view = core_view(env)
        model.write_params(params, [
            f"Written by the model bench (benches/model.py) at corner {env['corner']}: "
            + COMMAND.format(corner=env["corner"]) + (" --schematic" if view == "schematic" else ""),
            f"{env['temp']} C, VDD {env['vdd']} V, VDDL {env['vddl']} V; blocks cut from rfpath at F0, "
            f"finecore {view}; trim code from the bench's own search at 27 C"], result.code, block_list)

        start = time.monotonic()
        model_s21 = run_model(run_dir, params)
        timing["model"] = time.monotonic() - start
        figure = model.agreement(model_s21, chain)
        product = model.agreement(product_of_s21(block_list, block_list[0].freqs_hz), chain)
    except (OSError, rfbench.BenchError, MeasurementError) as error:
        rfbench.fail("model", error)

    for line in rfbench.search_comments(result, timing["search"]):
        print(line)
    print(f"# chain at {env['temp']} C, {env['vdd']} V, {env['vddl']} V, {N_STATES} states at 2.4 GHz: "
          f"{timing['chain']:.1f} s; blocks {GRID[0]} points each: {timing['blocks']:.1f} s; "
          f"model in Icarus: {timing['model']:.1f} s")
    chain_deg = np.degrees(np.angle(chain))
    for word in range(N_STATES):
        print(f"# state {word:03d} chain_deg={chain_deg[word]:.4f} model_minus_chain_deg="
              f"{figure.difference_deg[word]:.5f} s21_product_minus_chain_deg={product.difference_deg[word]:.4f}")
    print(f"# the blocks' S21 alone, multiplied, would differ by up to {product.max_deg:.3f} deg "
          f"(state {product.worst_state})")
    print(f"# worst state {figure.worst_state}; parameters in {params}")
    print(f"phase_agree_max_deg = {figure.max_deg:.6f}")
    print(f"trim_code = {result.code}")


if __name__ == "__main__":
    main()
