#!/usr/bin/env python3
"""Runs the logic bench and the reset test in Icarus, on the RTL and on the synthesised netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "dumshift_ctrl.sv"
NETLIST = ROOT / "build" / "ctrl" / "dumshift_ctrl.v"
MODEL = ROOT / "model" / "dumshift_model.sv"
PARAMS = ROOT / "model" / "params_tt.txt"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
SHOWN_LINES = 40

# The kit's cell models put ifnone on edge-sensitive paths, which Icarus
# cannot parse; their delays are all zero, so the specify blocks are dropped.
KIT_SORRY = re.compile(r"sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path is not supported\.")
DONE = re.compile(r"^(logic_tb|reset_tb) done: (\d+) (checks|observations), (\d+) (failed|unknown)$")


class BenchError(Exception):
    pass


def sources(bench, view):
    files = [BENCH / f"{bench}_tb.sv"]
    if bench == "logic":
        files.append(MODEL)
    if view == "rtl":
        files.append(RTL)
    else:
        files += [NETLIST, CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"]
    return files


def compile_run(bench, view, out, tools, params):
    files = sources(bench, view)
    if bench == "logic":
        files.append(params)
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise BenchError(f"{view} {bench}_tb: missing {', '.join(missing)}")
    if view == "gates" and NETLIST.stat().st_mtime < RTL.stat().st_mtime:
        raise BenchError(f"{NETLIST.relative_to(ROOT)} is older than {RTL.relative_to(ROOT)}: run make ctrl")

    image = out / f"{bench}_{view}.vvp"
    compiler, runtime = tools
    command = [compiler, "-g2012", "-o", str(image), "-s", f"{bench}_tb"]
    if bench == "logic":
        command.append(f'-DMODEL_PARAMS="{params}"')
    if view == "gates":
        command.append("-gno-specify")
    verilog = [str(f) for f in files if f.suffix in (".sv", ".v")]
    compiled = subprocess.run(command + verilog, cwd=ROOT, capture_output=True, text=True)
    messages = (compiled.stdout + compiled.stderr).splitlines()
    kit_sorry = sum(1 for line in messages if KIT_SORRY.search(line))
    for line in messages:
        if not KIT_SORRY.search(line):
            print(f"{view} {bench}_tb: iverilog: {line.replace(f'{ROOT}/', '')}")
    if kit_sorry:
        print(f"{view} {bench}_tb: note: {kit_sorry} ifnone paths of the kit's cell models dropped (-gno-specify, zero delays)")
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"{view} {bench}_tb: iverilog failed (exit {compiled.returncode})")

    ran = subprocess.run([runtime, "-N", str(image)], cwd=ROOT, capture_output=True, text=True)
    (out / f"{bench}_{view}.log").write_text(ran.stdout + ran.stderr)
    counted, done, shown = 0, None, 0
    for line in (ran.stdout + ran.stderr).splitlines():
        match = DONE.match(line)
        if match:
            if done is not None:
                raise BenchError(f"{view} {bench}_tb: two summary lines")
            done = (int(match.group(2)), int(match.group(4)))
            continue
        if "$finish called at" in line:
            continue
        if line.startswith(("FAIL ", "UNKNOWN ", "ERROR", "FATAL")):
            counted += 1
            if shown >= SHOWN_LINES:
                continue
            shown += 1
        print(f"{view} {bench}_tb: {line}")
    if shown < counted:
        print(f"{view} {bench}_tb: {counted - shown} more lines in {image.with_suffix('.log')}")

    if ran.returncode != 0 or done is None:
        raise BenchError(f"{view} {bench}_tb: the simulation ended early (vvp exit {ran.returncode}, no summary)")
    total, failed = done
    if total == 0:
        raise BenchError(f"{view} {bench}_tb: nothing was checked")
    if failed != counted:
        raise BenchError(f"{view} {bench}_tb: {failed} failures in the summary against {counted} lines")
    kind = "checks, {} failed" if bench == "logic" else "observations, {} unknown"
    print(f"{view} {bench}_tb: {total} {kind.format(failed)}")
    return failed


def icarus():
    """iverilog and the vvp beside it, version 13 or later."""
    found = shutil.which("iverilog")
    if found is None:
        raise BenchError("iverilog is not installed")
    compiler = Path(found)
    runtime = compiler.with_name("vvp")
    if not runtime.is_file():
        raise BenchError(f"no vvp beside {compiler}")
    banner = subprocess.run([str(compiler), "-V"], capture_output=True, text=True).stdout
    version = re.search(r"Icarus Verilog version (\d+)\.", banner)
    if version is None:
        raise BenchError(f"{compiler} -V gave no version")
    # Version 12 leaves the delayed clock and data of the kit's flip-flops
    # ($setuphold's delayed signals) undriven, so the netlist would not run.
    if int(version.group(1)) < 13:
        raise BenchError(f"{compiler} is Icarus Verilog {version.group(1)}, 13 or later is needed")
    return str(compiler), str(runtime)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=PARAMS,
                        help="the model's parameter file (default: the committed one at tt)")
    params = parser.parse_args().params.resolve()
    try:
        tools = icarus()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    out = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    out.mkdir(parents=True, exist_ok=True)
    # A figure is printed only when both of its runs finished.
    status = 0
    for bench, figure in (("logic", "failures"), ("reset", "unknown_outputs")):
        counts = []
        for view in ("rtl", "gates"):
            try:
                counts.append(compile_run(bench, view, out, tools, params))
            except BenchError as error:
                print(f"logic: {error}", file=sys.stderr)
                status = 1
        if len(counts) == 2:
            print(f"{figure} = {sum(counts)}")
    return status


if __name__ == "__main__":
    sys.exit(main())
