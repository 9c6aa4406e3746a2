#!/usr/bin/env python3
"""The datasheet's figure tables, from the spec folder of one sign-off run.

Rewrites the part of doc/datasheet.md between its two figure markers, or
prints it with --print. Every value is read from the run: values.csv for the
rows, and the benches' own printed figures (command.log, post.log) for the
trim codes and device voltages.
"""

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot", "skew_cold")
CONFIGS = (ROOT / "signoff" / "dumshift.limits.toml", ROOT / "signoff" / "dumshift.toml")
DATASHEET = ROOT / "doc" / "datasheet.md"
BEGIN = "<!-- figures: begin -->"
END = "<!-- figures: end -->"
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9.eE+-]+)$")

# which view each bench's figures come from
SOURCE = {
    "sparam": "extracted blocks",
    "p1db": "extracted blocks",
    "switching": "extracted blocks",
    "settle": "extracted blocks, logic at transistor level",
    "decode": "extracted blocks, logic at transistor level",
    "function": "extracted blocks, logic at transistor level",
    "model": "model against the extracted blocks",
    "logic": "RTL and synthesised netlist (Icarus)",
    "flow": "routed logic (OpenROAD)",
}


class FigureError(Exception):
    pass


def rows():
    """Every [[spec]] row of the configuration, in order."""
    out = []
    for path in CONFIGS:
        with path.open("rb") as handle:
            out += tomllib.load(handle).get("spec", [])
    if not out:
        raise FigureError("no [[spec]] row in the configuration")
    return out


def values(spec_dir):
    """{row: {corner: [values of its samples or its one run]}} from values.csv."""
    path = spec_dir / "values.csv"
    if not path.exists():
        raise FigureError(f"{path} is missing")
    table = defaultdict(lambda: defaultdict(list))
    with path.open() as handle:
        for record in csv.DictReader(handle):
            if not record["value"]:
                continue
            corner = record["where"].split()[0] if record["where"] else "-"
            table[record["row"]][corner].append(float(record["value"]))
    return table


def printed(spec_dir, bench, corner):
    """The 'name = number' lines that one run of a bench printed."""
    folder = spec_dir / bench / corner
    for name in ("command.log", "post.log"):
        path = folder / name
        if path.exists():
            out = {}
            for line in path.read_text().splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    out[match.group(1)] = float(match.group(2))
            return out
    raise FigureError(f"{folder}: no command.log or post.log")


def number(value, digits=3):
    return f"{value:.{digits}g}" if abs(value) < 1000 else f"{value:.0f}"


def cell(samples):
    if not samples:
        return "not run"
    low, high = number(min(samples)), number(max(samples))
    text = low if low == high else f"{low} to {high}"
    return text + (f" ({len(samples)} samples)" if len(samples) > 1 else "")


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def row_table(spec_dir):
    table = values(spec_dir)
    lines = ["| row | figure | limit | unit | " + " | ".join(CORNERS) + " | source |",
             "|---|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows():
        bench = row["figure"].split(".")[0]
        corners = row.get("corners", CORNERS)
        data = table.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
            elif corner in data:
                cells.append(cell(data[corner]))
            elif "-" in data and len(corners) == 1:
                cells.append(cell(data["-"]))
            else:
                cells.append("not measured")
        lines.append(f"| {row['name']} | {row['figure']} | {limit(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {bench}, {SOURCE.get(bench, bench)} |")
    return lines


def extra_table(spec_dir):
    """Figures that are no row: trim codes, per-word P1dB, device voltages."""
    wanted = [
        ("sparam", "trim_code", "trim code found by the search", "", 0),
        ("sparam", "step_31_32_deg", "boundary step 31/32, nominal draw", "deg", 3),
        ("sparam", "step_63_64_deg", "boundary step 63/64, nominal draw", "deg", 3),
        ("sparam", "step_95_96_deg", "boundary step 95/96, nominal draw", "deg", 3),
        ("sparam", "delta_spread_deg", "spread of the three quadrant deltas, nominal draw", "deg", 3),
        ("sparam", "drift_31_32_deg", "drift of step 31/32 from 27 C, code frozen", "deg", 3),
        ("sparam", "drift_63_64_deg", "drift of step 63/64 from 27 C, code frozen", "deg", 3),
        ("sparam", "drift_95_96_deg", "drift of step 95/96 from 27 C, code frozen", "deg", 3),
        ("sparam", "table_offset", "temperature table's offset at the corner", "", 0),
        ("sparam", "table_drift_31_32_deg", "drift of step 31/32 from 27 C, with the table", "deg", 3),
        ("sparam", "table_drift_63_64_deg", "drift of step 63/64 from 27 C, with the table", "deg", 3),
        ("sparam", "table_drift_95_96_deg", "drift of step 95/96 from 27 C, with the table", "deg", 3),
        ("sparam", "per_code_max_deg", "largest move of a boundary step per code, searched codes", "deg", 3),
        ("p1db", "p1db_w30_dbm", "input P1dB, word 30", "dBm", 3),
        ("p1db", "p1db_w62_dbm", "input P1dB, word 62", "dBm", 3),
        ("p1db", "p1db_w94_dbm", "input P1dB, word 94", "dBm", 3),
        ("p1db", "p1db_w126_dbm", "input P1dB, word 126", "dBm", 3),
        ("p1db", "line_min_v", "lowest line-node voltage, RF at 0 dBm", "V", 3),
        ("p1db", "line_min_p1db_v", "lowest line-node voltage, RF at the P1dB power", "V", 3),
        ("settle", "line_min_v", "lowest line-node voltage over the strobes", "V", 3),
        ("settle", "iq_ua", "static current", "uA", 2),
    ]
    runs = {(bench, corner): printed(spec_dir, bench, corner)
            for bench in sorted({w[0] for w in wanted}) for corner in CORNERS}
    lines = ["| figure | unit | " + " | ".join(CORNERS) + " | bench |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for bench, name, about, unit, digits in wanted:
        cells = []
        for corner in CORNERS:
            run = runs[(bench, corner)]
            if name not in run:
                raise FigureError(f"{bench} at {corner} printed no {name}")
            value = run[name]
            cells.append(f"{value:.0f}" if digits == 0 else f"{value:.{digits}g}")
        lines.append(f"| {about} | {unit} | " + " | ".join(cells) + f" | {bench} |")
    return lines


KINDS = (("selector", "selector switches"), ("bank", "bank switches"), ("trim", "trim switches"),
         ("shifter", "level shifters"))


def voltage_table(spec_dir):
    """The largest VGS, VGD and VDS of every hv device: over the strobes by kind (settle), and at 0 dBm and
    at the P1dB power over every device (p1db)."""
    runs = {(bench, corner): printed(spec_dir, bench, corner) for bench in ("settle", "p1db") for corner in CORNERS}
    cases = [("settle", f"{key}_{tag}_max_v", f"{label}, over the strobes", key)
             for tag, label in KINDS for key in ("vgs", "vgd", "vds")]
    cases += [("p1db", f"{key}_max_v", "every hv device, RF at 0 dBm", key) for key in ("vgs", "vgd", "vds")]
    cases += [("p1db", f"{key}_p1db_max_v", "every hv device, RF at the P1dB power", key)
              for key in ("vgs", "vgd", "vds")]
    lines = ["| devices, condition | voltage | " + " | ".join(CORNERS) + " | bench |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for bench, name, about, key in cases:
        cells = []
        for corner in CORNERS:
            run = runs[(bench, corner)]
            if name not in run:
                raise FigureError(f"{bench} at {corner} printed no {name}")
            cells.append(f"{run[name]:.2f} V")
        lines.append(f"| {about} | {key.upper()} | " + " | ".join(cells) + f" | {bench} |")
    return lines


CHANNELS = (("", "2.400"), ("ch2421_", "2.421"), ("ch2442_", "2.442"), ("ch2462_", "2.462"),
            ("ch2483_5_", "2.4835"))


def in_use_table(spec_dir):
    """The sparam bench's nominal draw at each channel, with the code frozen and with the table's."""
    runs = {corner: printed(spec_dir, "sparam", corner) for corner in CORNERS}
    lines = ["| GHz | code | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for prefix, ghz in CHANNELS:
        for use, extra in (("searched at 27 C" if prefix in ("", "ch2442_", "ch2483_5_") else "interpolated", ""),
                           ("with the table's offset", "table_")):
            names = [f"{prefix}{extra}{name}" for name in ("trim_code", "rms7_err_deg", "step7_min_deg",
                                                             "step7_max_deg", "rl_min_db", "s21_min_db")]
            if not prefix and extra:
                names[0] = "table_trim_code"
            cells = []
            for corner in CORNERS:
                missing = [name for name in names if name not in runs[corner]]
                if missing:
                    raise FigureError(f"sparam at {corner} printed no {', '.join(missing)}")
                code, rms, low, high, rl, s21 = (runs[corner][name] for name in names)
                cells.append(f"{code:.0f}: {rms:.2f}, {low:.2f} to {high:.2f}, {rl:.1f}, {s21:.2f}")
            lines.append(f"| {ghz} | {use} | " + " | ".join(cells) + " |")
    return lines


def section(spec_dir, label):
    return [BEGIN,
            f"<!-- generated by scripts/figures.py from {label}; do not edit by hand -->",
            "",
            *row_table(spec_dir),
            "",
            *extra_table(spec_dir),
            "",
            "The trim code in use at each channel, nominal draw (sparam): code: 7-bit RMS error (deg), "
            "least to largest 7-bit step (deg), least return loss (dB), worst S21 (dB).",
            "",
            *in_use_table(spec_dir),
            "",
            "The largest voltage across each pair of terminals of the hv devices, source and drain taken from "
            "the bias at every sample (settle from the reset's release; p1db over the settled windows, at the "
            "P1dB power interpolated between the two levels that bracket it), largest over the four words:",
            "",
            *voltage_table(spec_dir),
            END]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, nargs="?", default=ROOT / "build" / "signoff" / "dumshift" / "spec",
                        help="the spec folder of a sign-off run")
    parser.add_argument("--label", default="the sign-off run", help="the run named in the generated note")
    parser.add_argument("--print", action="store_true", help="print the tables instead of writing the datasheet")
    args = parser.parse_args()
    try:
        lines = section(args.run, args.label)
        if args.print:
            print("\n".join(lines))
            return
        text = DATASHEET.read_text()
        if text.count(BEGIN) != 1 or text.count(END) != 1:
            raise FigureError(f"{DATASHEET} must hold each figure marker once")
        head, rest = text.split(BEGIN)
        _, tail = rest.split(END)
        DATASHEET.write_text(head + "\n".join(lines) + tail)
    except (OSError, FigureError, tomllib.TOMLDecodeError, ValueError) as error:
        sys.exit(f"figures: {error}")


if __name__ == "__main__":
    main()
