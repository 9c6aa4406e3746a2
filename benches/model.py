#!/usr/bin/env python3
"""model: trim search, the chain at 2.4 GHz, its blocks across the band, and the SystemVerilog model against it.

At tt on the nominal draw it does the same at the two other searched
channels, 2.442 and 2.4835 GHz, each at its own code. With --band (outside
CI, benches/offline.toml) it also simulates the blocks at every code between
the searched ones, for the band record (make model-records).
"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import rfbench  # noqa: E402
from dumshift import F0_HZ, N_STATES, MeasurementError, blocks, model  # noqa: E402
from dumshift.channel import CHANNEL_SEARCH_HZ  # noqa: E402
from dumshift.word import FINE_BITS, FINE_CODES, fine_b, quadrant_q  # noqa: E402
from dumshift.touchstone import read_network  # noqa: E402

ROOT = rfbench.ROOT
RFPATH = ROOT / "cells/rfpath.spice"
STATES = ROOT / "benches/rfstates.spice"
GRID = (51, 2.2e9, 2.7e9)       # 10 MHz apart, 2.4 GHz on a point
SWEEP = f"sp lin {GRID[0]} {GRID[1]:.6g} {GRID[2]:.6g} 0"
COMMAND = "signoff sim signoff/dumshift.toml model --corner {corner}"
BAND_COMMAND = "signoff sim benches/offline.toml model_band --corner {corner}"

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


def simulate_blocks(run_dir, env, codes, timing):
    """Each block across the band at each code, at the corner: (shared [Block], {code: [Block]}).

    The line returns hold no trim array, so they are simulated once, at the
    first code, and shared. timing gets each code's seconds.
    """
    cut = blocks.cut(RFPATH)
    parts = (("returns", "the two line returns", (0,), None),
             ("quadrant", "the quadrant selector, RFIN to F0", QUADRANT_WORDS, quadrant_pattern),
             ("fine", "the fine shifter, F0 to RFOUT", FINE_WORDS, fine_pattern))
    (run_dir / "blocks.spice").write_text("* blocks of rfpath, cut at F0 by the model bench\n"
                                          + "\n".join(blocks.fixture(cut, f"rfpath_{part}", part)
                                                      for part, _, _, _ in parts) + "\n")
    vddl = float(env["vddl"])
    shared, sections = [], {code: [] for code in codes}
    for part, what, words, pattern in parts:
        deck = fixture_deck(run_dir, env, f"rfpath_{part}", f"model: {what} between 50 ohm ports")
        session = rfbench.Session(deck, run_dir, env["temp"], log_name=f"{part}.log")
        try:
            for code in codes[:1] if part == "returns" else codes:
                start = time.monotonic()
                for word in words:
                    rfbench.set_state(session, word, code, vddl)
                    name = f"{part}_{code:02d}_{word:02d}.s2p"
                    session.run([SWEEP, "let Rbase = 50", f"wrs2p {name}", "destroy all"])
                    network = read_network(run_dir / name)
                    block = model.Block(part, pattern(word) if pattern else "", network.f, network.s)
                    (shared if part == "returns" else sections[code]).append(block)
                timing[code] = timing.get(code, 0.0) + time.monotonic() - start
        finally:
            session.close()
    return shared, sections


def product_of_s21(params, code, freq_hz):
    """S21 of each word as the product of its blocks' S21 alone (no reflections), linear between
    the grid's points as the model takes them."""
    def s21(block):
        return complex(np.interp(freq_hz, block.freqs_hz, block.s[:, 1, 0].real),
                       np.interp(freq_hz, block.freqs_hz, block.s[:, 1, 0].imag))

    found = params.blocks(code)
    return np.array([s21(found[("quadrant", quadrant_pattern(word))]) * s21(found[("fine", fine_pattern(word))])
                     for word in range(N_STATES)])


def nominal_tt(env):
    """The corner and draw at which the bench also takes the other searched channels."""
    return env["corner"] == "tt" and not os.environ.get("SIGNOFF_SEED")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", action="store_true",
                        help="blocks at every code between the searched ones as well (the band record)")
    band = parser.parse_args().band
    timing, searches, chains = {}, {}, {}
    try:
        env = rfbench.environment()
        run_dir = Path(env["dir"])
        channels = CHANNEL_SEARCH_HZ if band or nominal_tt(env) else (F0_HZ,)
        deck = rfbench.rf_deck(run_dir, env, "model: the dumshift RF path between 50 ohm ports")
        session = rfbench.Session(deck, run_dir, env["temp"])
        try:
            for freq in channels:
                searches[freq] = rfbench.search(session, env, freq)
            for freq in channels:
                start = time.monotonic()
                chain = rfbench.s21_at_carrier(session, range(N_STATES), searches[freq][0].code,
                                               float(env["vddl"]), freq)
                chains[freq] = (np.array([chain[word] for word in range(N_STATES)]), time.monotonic() - start)
        finally:
            session.close()
        searched = {freq: result.code for freq, (result, _) in searches.items()}
        carrier = searched[F0_HZ]
        codes = sorted(set(searched.values()) | set(model.band_codes(searched) if band else ()))
        codes.remove(carrier)
        codes.insert(0, carrier)

        start = time.monotonic()
        code_seconds = {}
        shared, sections = simulate_blocks(run_dir, env, codes, code_seconds)
        timing["blocks"] = time.monotonic() - start
        params_path = run_dir / "params.txt"
        view = core_view(env)
        command = (BAND_COMMAND if band else COMMAND).format(corner=env["corner"])
        params = model.Params([
            f"Written by the model bench (benches/model.py) at corner {env['corner']}: "
            + command + (" --schematic" if view == "schematic" else ""),
            f"{env['temp']} C, VDD {env['vdd']} V, VDDL {env['vddl']} V; blocks cut from rfpath at F0, "
            f"finecore {view}; trim codes from the bench's own searches at 27 C"], carrier, searched,
            sections, shared)
        model.write_params(params_path, params)

        start = time.monotonic()
        output = model.simulate(params_path, [(freq, searched[freq]) for freq in channels], run_dir)
        timing["model"] = time.monotonic() - start
        figures = {freq: model.agreement(output.s21[k], chains[freq][0]) for k, freq in enumerate(channels)}
        products = {freq: model.agreement(product_of_s21(params, searched[freq], freq), chains[freq][0])
                    for freq in channels}
    except (OSError, rfbench.BenchError, MeasurementError) as error:
        rfbench.fail("model", error)

    for freq in channels:
        result, seconds = searches[freq]
        for line in rfbench.search_comments(result, seconds, freq):
            print(line)
    for freq in channels:
        print(f"# chain at {env['temp']} C, {env['vdd']} V, {env['vddl']} V, {N_STATES} states at "
              f"{freq / 1e9:.4f} GHz, code {searched[freq]}: {chains[freq][1]:.1f} s")
    for code in codes:
        print(f"# blocks at code {code}, {GRID[0]} points each"
              + (" (the returns with them)" if code == codes[0] else "") + f": {code_seconds[code]:.1f} s")
    print(f"# blocks in all: {timing['blocks']:.1f} s; model in Icarus, {len(channels)} point(s) a word: "
          f"{timing['model']:.1f} s; parameters: {len(codes)} code(s), "
          f"{params_path.stat().st_size / 1e3:.0f} kB")
    chain_deg = np.degrees(np.angle(chains[F0_HZ][0]))
    figure, product = figures[F0_HZ], products[F0_HZ]
    for word in range(N_STATES):
        print(f"# state {word:03d} chain_deg={chain_deg[word]:.4f} model_minus_chain_deg="
              f"{figure.difference_deg[word]:.5f} s21_product_minus_chain_deg={product.difference_deg[word]:.4f}")
    for freq in channels:
        print(f"# {freq / 1e9:.4f} GHz, code {searched[freq]}: model against the chain up to "
              f"{figures[freq].max_deg:.5f} deg (state {figures[freq].worst_state}); the blocks' S21 alone, "
              f"multiplied, would differ by up to {products[freq].max_deg:.3f} deg (state {products[freq].worst_state})")
    print(f"# parameters in {params_path}")
    print(f"phase_agree_max_deg = {figure.max_deg:.6f}")
    print(f"trim_code = {carrier}")
    for freq in channels:
        if freq != F0_HZ:
            print(f"phase_agree_{rfbench.channel_tag(freq)}_deg = {figures[freq].max_deg:.6f}")
            print(f"trim_code_{rfbench.channel_tag(freq)} = {searched[freq]}")


if __name__ == "__main__":
    main()
