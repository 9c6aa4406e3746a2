#!/usr/bin/env python3
"""Yosys gate netlist on sg13g2_stdcell to one SPICE subcircuit with VDDL and VSS ports."""

import argparse
import os
import re
import sys

SUPPLY_PINS = ("VDD", "VSS")
BEHAVIOURAL = {"always", "always_ff", "always_comb", "initial", "reg", "logic",
               "parameter", "localparam", "generate", "function", "task", "supply0",
               "supply1", "tri", "integer"}


class NetlistError(Exception):
    """A fault in the netlist or the library; the message says which."""


# ---------------------------------------------------------------------------
# Kit library: cell name -> pin order from its .subckt line.

def read_cell_pins(path):
    cells = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    # Join continuation lines ('+' at the start of the next line).
    text = re.sub(r"\n[ \t]*\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        pins = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
        cells[words[1]] = pins
    if not cells:
        raise NetlistError("no .subckt found in %s" % path)
    return cells


# ---------------------------------------------------------------------------
# Verilog tokens.

TOKEN_RE = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<lcomment>//[^\n]*)
  | (?P<bcomment>/\*.*?\*/)
  | (?P<attr>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<const>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<ident>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{}:;,.=\#])
    """,
    re.VERBOSE | re.DOTALL,
)


def tokenize(text):
    tokens = []
    pos = 0
    while pos < len(text):
        match = TOKEN_RE.match(text, pos)
        if not match:
            line = text.count("\n", 0, pos) + 1
            raise NetlistError("line %d: cannot read %r" % (line, text[pos:pos + 20]))
        kind = match.lastgroup
        pos = match.end()
        if kind in ("space", "lcomment", "bcomment", "attr"):
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "ident", value[1:]
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.pos = 0

    def peek(self, offset=0):
        index = self.pos + offset
        return self.tokens[index] if index < len(self.tokens) else (None, None)

    def take(self, expected=None):
        kind, value = self.peek()
        if kind is None:
            raise NetlistError("unexpected end of file")
        if expected is not None and value != expected:
            raise NetlistError("expected %r, found %r" % (expected, value))
        self.pos += 1
        return kind, value

    def ident(self):
        kind, value = self.take()
        if kind != "ident":
            raise NetlistError("expected a name, found %r" % value)
        return value

    def number(self):
        kind, value = self.take()
        if kind != "number":
            raise NetlistError("expected a number, found %r" % value)
        return int(value)


# ---------------------------------------------------------------------------
# Module model. A net bit is (name, index) with index None for a scalar.

class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []      # names in header order
        self.ranges = {}          # name -> (msb, lsb) or None
        self.directions = {}      # port name -> input/output/inout
        self.instances = []       # (cell, name, {pin: bit or None})
        self.assigns = []         # (bit, bit)

    def bits(self, name):
        if name not in self.ranges:
            raise NetlistError("module %s: undeclared net %r" % (self.name, name))
        rng = self.ranges[name]
        if rng is None:
            return [(name, None)]
        msb, lsb = rng
        step = -1 if msb >= lsb else 1
        return [(name, i) for i in range(msb, lsb + step, step)]


def declare(module, name, rng):
    old = module.ranges.get(name, "new")
    if old != "new" and old is not None and rng is not None and old != rng:
        raise NetlistError("module %s: %r declared with two ranges" % (module.name, name))
    if old == "new" or old is None:
        module.ranges[name] = rng


def parse_range(parser):
    if parser.peek()[1] != "[":
        return None
    parser.take("[")
    msb = parser.number()
    parser.take(":")
    lsb = parser.number()
    parser.take("]")
    return (msb, lsb)


def parse_expr(parser, module):
    """A connection: name, name[i], name[m:l], {a, b, ...} or a constant.
    Returns a list of bits, most significant first; a constant bit is
    ('const', '0' or '1' or 'x')."""
    kind, value = parser.peek()
    if value == "{":
        parser.take("{")
        bits = []
        while True:
            bits.extend(parse_expr(parser, module))
            if parser.peek()[1] == ",":
                parser.take(",")
                continue
            parser.take("}")
            return bits
    if kind == "const":
        parser.take()
        return parse_const(value)
    name = parser.ident()
    if parser.peek()[1] != "[":
        return module.bits(name)
    parser.take("[")
    first = parser.number()
    if parser.peek()[1] == ":":
        parser.take(":")
        second = parser.number()
        parser.take("]")
        step = -1 if first >= second else 1
        wanted = [(name, i) for i in range(first, second + step, step)]
    else:
        parser.take("]")
        wanted = [(name, first)]
    declared = set(module.bits(name))
    for bit in wanted:
        if bit not in declared:
            raise NetlistError("module %s: %s[%d] is outside its range" % (module.name, name, bit[1]))
    return wanted


def parse_const(text):
    match = re.match(r"(\d*)\s*'[sS]?([bBoOdDhH])\s*([0-9a-fA-FxXzZ_?]+)$", text)
    width_text, base, digits = match.groups()
    digits = digits.replace("_", "").lower()
    base = base.lower()
    if base == "b":
        bits = list(digits)
    elif base in ("h", "o") and not re.search("[xz?]", digits):
        per = 4 if base == "h" else 3
        bits = list("".join(format(int(d, 16), "0%db" % per) for d in digits))
    elif base == "d" and digits.isdigit():
        bits = list(format(int(digits), "b"))
    else:
        raise NetlistError("cannot read constant %r" % text)
    width = int(width_text) if width_text else len(bits)
    bits = (["0"] * width + bits)[-width:]
    return [("const", "x" if b in "xz?" else b) for b in bits]


def parse_module(parser):
    parser.take("module")
    module = Module(parser.ident())
    if parser.peek()[1] == "#":
        raise NetlistError("module %s: parameters are not expected in a gate netlist" % module.name)
    if parser.peek()[1] == "(":
        parser.take("(")
        while parser.peek()[1] != ")":
            if parser.peek()[1] in ("input", "output", "inout"):
                raise NetlistError("module %s: ANSI port declarations are not read; "
                                   "use write_verilog" % module.name)
            module.port_order.append(parser.ident())
            if parser.peek()[1] == ",":
                parser.take(",")
        parser.take(")")
    parser.take(";")

    while True:
        kind, value = parser.peek()
        if value == "endmodule":
            parser.take()
            break
        if value in ("input", "output", "inout", "wire"):
            parser.take()
            while parser.peek()[1] in ("wire", "logic", "reg", "signed"):
                parser.take()
            rng = parse_range(parser)
            while True:
                name = parser.ident()
                declare(module, name, rng)
                if value != "wire":
                    module.directions[name] = value
                if parser.peek()[1] == ",":
                    parser.take(",")
                    continue
                break
            parser.take(";")
        elif value == "assign":
            parser.take()
            lhs = parse_expr(parser, module)
            parser.take("=")
            rhs = parse_expr(parser, module)
            parser.take(";")
            if len(lhs) != len(rhs):
                raise NetlistError("module %s: assign of %d bits to %d bits"
                                   % (module.name, len(rhs), len(lhs)))
            module.assigns.extend(zip(lhs, rhs))
        elif kind == "ident" and value in BEHAVIOURAL:
            raise NetlistError("module %s: '%s' is not gate-level; synthesise first"
                               % (module.name, value))
        elif kind == "ident":
            cell = parser.ident()
            if parser.peek()[1] == "#":
                raise NetlistError("instance of %s: parameters are not expected" % cell)
            inst = parser.ident()
            parser.take("(")
            pins = {}
            while parser.peek()[1] != ")":
                if parser.peek()[1] != ".":
                    raise NetlistError("instance %s: connect pins by name (.PIN(net))" % inst)
                parser.take(".")
                pin = parser.ident()
                parser.take("(")
                if parser.peek()[1] == ")":
                    bits = []
                else:
                    bits = parse_expr(parser, module)
                parser.take(")")
                if pin in pins:
                    raise NetlistError("instance %s: pin %s connected twice" % (inst, pin))
                if len(bits) > 1:
                    raise NetlistError("instance %s: pin %s gets %d bits; kit cell pins are scalar"
                                       % (inst, pin, len(bits)))
                pins[pin] = bits[0] if bits else None
                if parser.peek()[1] == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            module.instances.append((cell, inst, pins))
        else:
            raise NetlistError("module %s: unexpected %r" % (module.name, value))

    for name in module.port_order:
        if name not in module.directions:
            raise NetlistError("module %s: port %s has no direction" % (module.name, name))
    return module


def parse_verilog(text):
    parser = Parser(tokenize(text))
    modules = {}
    while parser.peek()[0] is not None:
        if parser.peek()[1] != "module":
            raise NetlistError("expected 'module', found %r" % parser.peek()[1])
        module = parse_module(parser)
        modules[module.name] = module
    if not modules:
        raise NetlistError("no module in the netlist")
    return modules


# ---------------------------------------------------------------------------
# Nets: assigns merge bits into one node; names made SPICE-safe.

def bit_text(bit):
    name, index = bit
    return name if index is None else "%s[%d]" % (name, index)


def safe_name(bit):
    name, index = bit
    split = re.match(r"(.+)\[(\d+)\]$", name)
    if index is None and split:  # an escaped bus bit, \word[5] after splitnets
        name, index = split.group(1), int(split.group(2))
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if index is not None:
        base += str(index)
    return base


class Nets:
    """Union of bits joined by assign statements."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        root = bit
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[bit] != root:
            self.parent[bit], bit = root, self.parent[bit]
        return root

    def union(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[rb] = ra


def convert(module, cell_pins, power, ground, header):
    port_bits = []
    for name in module.port_order:
        port_bits.extend(module.bits(name))
    port_set = set(port_bits)

    nets = Nets()
    for lhs, rhs in module.assigns:
        if lhs[0] == "const" or rhs[0] == "const":
            raise NetlistError("assign of a constant (%s = %s); map constants to tie cells"
                               % (bit_text(lhs), bit_text(rhs)))
        nets.union(lhs, rhs)

    # Each merged node takes the name of its port bit; two ports on one node
    # cannot be one SPICE node under two names.
    node_port = {}
    for bit in port_bits:
        root = nets.find(bit)
        if root in node_port:
            raise NetlistError("ports %s and %s are one net; insert a buffer cell"
                               % (bit_text(node_port[root]), bit_text(bit)))
        node_port[root] = bit

    taken = {power.lower(), ground.lower(), "0", "gnd"}
    names = {}

    def claim(wanted):
        candidate, suffix = wanted, 1
        while candidate.lower() in taken:
            candidate = "%s_%d" % (wanted, suffix)
            suffix += 1
        taken.add(candidate.lower())
        return candidate

    port_names = []
    for bit in port_bits:
        wanted = safe_name(bit)
        if wanted.lower() in taken:
            raise NetlistError("port %s clashes with another port or a supply as %s"
                               % (bit_text(bit), wanted))
        names[nets.find(bit)] = claim(wanted)
        port_names.append(names[nets.find(bit)])

    def node(bit):
        root = nets.find(bit)
        if root not in names:
            names[root] = claim(safe_name(root))
        return names[root]

    lines = []
    for line in header:
        lines.append("* " + line if line else "*")
    lines.append("")
    lines.append(".subckt %s %s %s %s" % (safe_name((module.name, None)),
                                          " ".join(port_names), power, ground))
    inst_names = set()
    counts = {}
    for cell, inst, pins in module.instances:
        if cell not in cell_pins:
            raise NetlistError("instance %s: unknown cell %s (not in the kit library)" % (inst, cell))
        order = cell_pins[cell]
        for pin in pins:
            if pin not in order:
                raise NetlistError("instance %s: cell %s has no pin %s" % (inst, cell, pin))
            if pin in SUPPLY_PINS:
                raise NetlistError("instance %s: supply pin %s in the netlist; the converter "
                                   "ties VDD to %s and VSS to %s" % (inst, pin, power, ground))
        nodes = []
        for pin in order:
            if pin == "VDD":
                nodes.append(power)
            elif pin == "VSS":
                nodes.append(ground)
            else:
                bit = pins.get(pin)
                if bit is None:
                    raise NetlistError("instance %s (%s): pin %s is unconnected" % (inst, cell, pin))
                if bit[0] == "const":
                    raise NetlistError("instance %s (%s): constant on pin %s; map constants "
                                       "to tie cells" % (inst, cell, pin))
                nodes.append(node(bit))
        xname = "X" + re.sub(r"[^A-Za-z0-9_]", "_", inst)
        while xname.lower() in inst_names:
            xname += "_"
        inst_names.add(xname.lower())
        lines.append("%s %s %s" % (xname, " ".join(nodes), cell))
        counts[cell] = counts.get(cell, 0) + 1
    lines.append(".ends %s" % safe_name((module.name, None)))
    lines.append("")
    return "\n".join(lines), counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("verilog", help="structural Verilog from Yosys")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to convert (default: the only module)")
    parser.add_argument("--lib", help="kit stdcell SPICE library (default: under $PDK_ROOT)")
    parser.add_argument("--power", default="VDDL", help="node for the cells' VDD pin")
    parser.add_argument("--ground", default="VSS", help="node for the cells' VSS pin")
    parser.add_argument("--source", action="append", default=[],
                        help="a source the Verilog was made from, named in the header")
    args = parser.parse_args(argv)

    lib = args.lib
    if lib is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            print("v2spice: PDK_ROOT is not set and no --lib given", file=sys.stderr)
            return 2
        lib = os.path.join(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                           "spice", "sg13g2_stdcell.spice")
    try:
        cell_pins = read_cell_pins(lib)
        with open(args.verilog, encoding="utf-8") as handle:
            modules = parse_verilog(handle.read())
        if args.top:
            if args.top not in modules:
                raise NetlistError("no module %s in %s" % (args.top, args.verilog))
            module = modules[args.top]
        elif len(modules) == 1:
            module = next(iter(modules.values()))
        else:
            raise NetlistError("several modules; name one with --top")
        made_from = args.verilog
        if args.source:
            made_from += " (synthesised from %s)" % ", ".join(args.source)
        header = [
            "Generated by scripts/v2spice.py from %s." % made_from,
            "Do not edit: change the source and run make.",
            "Cells: %s, pins in the order of each cell's .subckt line;" % os.path.basename(lib),
            "each cell's VDD pin is tied to %s and VSS to %s; no .global, and no" % (args.power, args.ground),
            ".include: the benches include the kit's stdcell library.",
        ]
        text, counts = convert(module, cell_pins, args.power, args.ground, header)
    except (NetlistError, OSError) as err:
        print("v2spice: %s" % err, file=sys.stderr)
        return 1

    out_dir = os.path.dirname(args.output)
    if out_dir:
        os.makedirs(out_dir, exist_ok=True)
    tmp = args.output + ".tmp"
    with open(tmp, "w", encoding="utf-8") as handle:
        handle.write(text)
    os.replace(tmp, args.output)
    total = sum(counts.values())
    print("v2spice: %s: %d cells (%s)" % (args.output, total,
          ", ".join("%d %s" % (n, c) for c, n in sorted(counts.items()))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
