"""Writes cells/ltrim_sized.spice: the trim array ltrim at each size the RF
path uses, as subcircuits of numbers that LVS can compare and the layout can
draw. cells/ltrim.spice stays the one source of the sizing rules: its own
.func and .param lines are parsed and evaluated here for each size, as
ngspice evaluates them, and each value is then rounded to what can be drawn:
finger width on the 10 nm grid, plate sides and rhigh lengths on the 5 nm
grid. The junction areas and perimeters follow the rounded device.

usage: python3 design/ltrim_cells.py NAME=SIZE ... > cells/ltrim_sized.spice
(make ltrim-cells: ltrim_l1=1.36 ltrim_l2=1.23 ltrim_lf=2.35)
"""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "cells" / "ltrim.spice"
GENERATOR = "design/ltrim_cells.py"
CELL = "ltrim"

FINGER_GRID = 10e-9     # a finger under 0.3 um that is no multiple of 10 nm gets no contacts
DRAW_GRID = 5e-9        # the layout's grid
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?P<scale>meg|[tgkmunpf])?[a-z]*"
                   r"|(?P<name>[a-z_][a-z0-9_]*)|(?P<op>[-+*/(),]))", re.IGNORECASE)
BUILTIN = {"sqrt": math.sqrt, "ceil": math.ceil, "floor": math.floor, "abs": abs, "exp": math.exp,
           "log": math.log, "min": min, "max": max}


class SourceError(ValueError):
    pass


def number(text):
    """A SPICE number with its scale letter, as ngspice reads it."""
    match = TOKEN.fullmatch(text.strip())
    if not match or not match.group("number"):
        raise SourceError(f"not a number: {text}")
    return float(match.group("number")) * SCALE.get((match.group("scale") or "").lower(), 1.0)


def translate(expr):
    """A SPICE expression as Python source over the names _v (values) and _f (functions)."""
    out, pos, tokens = [], 0, []
    expr = expr.strip()
    while pos < len(expr):
        match = TOKEN.match(expr, pos)
        if not match or match.end() == pos:
            raise SourceError(f"cannot read '{expr[pos:]}' in {{{expr}}}")
        tokens.append(match)
        pos = match.end()
    for k, token in enumerate(tokens):
        if token.group("number"):
            out.append(repr(number(token.group(0))))
        elif token.group("name"):
            name = token.group("name").lower()
            call = k + 1 < len(tokens) and tokens[k + 1].group("op") == "("
            out.append(f"_f[{name!r}]" if call else f"_v[{name!r}]")
        else:
            out.append(token.group("op"))
    return " ".join(out)


def calls(expr):
    """The functions that an expression calls, outermost first."""
    return [m.group(1).lower() for m in re.finditer(r"([a-z_][a-z0-9_]*)\s*\(", expr, re.IGNORECASE)]


class Rules:
    """The .func and .param lines of one subcircuit, evaluated as ngspice does."""

    def __init__(self, funcs, params, defaults):
        self.funcs, self.params, self.defaults = funcs, params, defaults

    def functions(self, values):
        table = dict(BUILTIN)
        for name, (args, body, _) in self.funcs.items():
            code = compile(translate(body), f".func {name}", "eval")

            def function(*actual, _args=args, _code=code, _name=name):
                if len(actual) != len(_args):
                    raise SourceError(f".func {_name} takes {len(_args)} arguments, given {len(actual)}")
                scope = dict(values)
                scope.update(zip(_args, actual))
                return eval(_code, {"__builtins__": {}}, {"_v": scope, "_f": table})
            table[name] = function
        return table

    def evaluate(self, expr, values):
        try:
            return eval(compile(translate(expr), "{}", "eval"), {"__builtins__": {}},
                        {"_v": values, "_f": self.functions(values)})
        except KeyError as missing:
            raise SourceError(f"{{{expr}}}: {missing} is not defined") from None

    def values(self, **given):
        """Every .param of the subcircuit at the given instance parameters, in order."""
        values = {k: v for k, v in self.defaults.items()}
        values.update({k.lower(): v for k, v in given.items()})
        for name, expr, _ in self.params:
            values[name] = self.evaluate(expr, values)
        return values


def logical_lines(text):
    """(comment lines before it, line) for each line, continuations joined."""
    lines, comment = [], []
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*"):
            comment.append(line[1:].strip())
        elif line.startswith("+"):
            if not lines:
                raise SourceError(f"continuation with nothing before it: {line}")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((comment, line))
            comment = []
    return lines


def read(path=SOURCE, cell=CELL):
    """The ports, the sizing rules and the devices of one subcircuit. A device is
    (name, nets, model, {key: expression or number text}, comment lines, section)."""
    ports, funcs, params, devices, defaults = None, {}, [], [], {}
    inside, section = False, ""
    for comment, line in logical_lines(Path(path).read_text()):
        headings = [c for c in comment if re.fullmatch(r"[A-Z][A-Z0-9 ]+", c)]
        if headings:
            section = headings[-1]
            comment = comment[comment.index(headings[-1]) + 1:]
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == cell:
            inside = True
            ports = [w for w in words[2:] if "=" not in w]
            defaults = {k.lower(): number(v) for k, v in (w.split("=", 1) for w in words[2:] if "=" in w)}
        elif not inside:
            continue
        elif keyword == ".ends":
            break
        elif keyword == ".func":
            match = re.fullmatch(r"\.func\s+([a-z_]\w*)\s*\(([^)]*)\)\s*\{(.*)\}", line, re.IGNORECASE)
            if not match:
                raise SourceError(f"{path}: .func not read: {line}")
            args = [a.strip().lower() for a in match.group(2).split(",")]
            funcs[match.group(1).lower()] = (args, match.group(3), comment)
        elif keyword == ".param":
            body = line[len(".param"):]
            found = re.findall(r"([a-z_]\w*)\s*=\s*\{([^}]*)\}", body, re.IGNORECASE)
            if re.sub(r"([a-z_]\w*)\s*=\s*\{([^}]*)\}", "", body, flags=re.IGNORECASE).strip():
                raise SourceError(f"{path}: .param not read: {line}")
            for k, (name, expr) in enumerate(found):
                params.append((name.lower(), expr, comment if k == 0 else []))
        elif keyword[0] == "x":
            pairs = re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line)
            bare = re.sub(r"(\w+)=(\{[^}]*\}|\S+)", "", line).split()
            if len(bare) < 3:
                raise SourceError(f"{path}: device not read: {line}")
            devices.append((bare[0], bare[1:-1], bare[-1], {k.lower(): v for k, v in pairs}, comment, section))
        else:
            raise SourceError(f"{path}: line not read: {line}")
    if ports is None:
        raise SourceError(f"{path}: no subcircuit {cell}")
    return ports, Rules(funcs, params, defaults), devices


def value(rules, text, values):
    return rules.evaluate(text[1:-1], values) if text.startswith("{") else number(text)


def on_grid(x, step):
    return round(x / step) * step


def sized(rules, devices, size):
    """Each device's drawn values at a size: (name, nets, model, {key: value}, exact {key: value})."""
    values = rules.values(size=size)
    out = []
    for name, nets, model, keys, comment, section in devices:
        exact = {k: value(rules, v, values) for k, v in keys.items()}
        drawn = dict(exact)
        if model == "cap_cmim":
            drawn["w"], drawn["l"] = on_grid(exact["w"], DRAW_GRID), on_grid(exact["l"], DRAW_GRID)
        elif model == "rhigh":
            drawn["l"] = on_grid(exact["l"], DRAW_GRID)
            if abs(drawn["w"] - on_grid(drawn["w"], DRAW_GRID)) > 1e-12:
                raise SourceError(f"{name}: rhigh width {drawn['w']} off the grid")
        elif "mos" in model:
            fingers = int(exact.get("ng", 1))
            drawn["w"] = on_grid(exact["w"] / fingers, FINGER_GRID) * fingers
            if abs(exact["m"] - round(exact["m"])) > 1e-9:
                raise SourceError(f"{name}: m = {exact['m']} is no whole number of devices")
            drawn["m"] = round(exact["m"])
            # the junctions of the drawn device: its width's parameter taken at the rounded width
            width = re.fullmatch(r"\{\s*(\w+)\s*\}", keys["w"])
            if not width:
                raise SourceError(f"{name}: w={keys['w']} is no single parameter, so ad, as, pd, ps cannot follow it")
            rounded = dict(values, **{width.group(1).lower(): drawn["w"]})
            for key in ("ad", "as", "pd", "ps"):
                drawn[key] = value(rules, keys[key], rounded)
        else:
            raise SourceError(f"{name}: no drawing grid known for {model}")
        out.append((name, nets, model, drawn, exact))
    return values, out


def own(comment):
    """A rule's own comment: the lines after the last one that closes a sentence
    (a section's opening words end with a full stop, a rule's comment does not)."""
    ends = [k for k, line in enumerate(comment) if line.endswith(".")]
    return comment[ends[-1] + 1:] if ends else comment


def brief(comment):
    """The first clause of a rule's own comment."""
    text = " ".join(own(comment))
    return re.split(r";\s|\.\s", text, maxsplit=1)[0].strip()


def wrap(text, width=100):
    """Comment lines of at most width characters."""
    lines, line = [], "*"
    for word in text.split():
        if len(line) + 1 + len(word) > width and line != "*":
            lines.append(line)
            line = "*"
        line += " " + word
    return lines + ([line] if line != "*" else [])


def si(x, unit):
    """A value in the unit's own scale: fF, um, kohm."""
    return {"fF": f"{x * 1e15:.2f} fF", "um": f"{x * 1e6:.2f} um", "ohm": f"{x / 1e3:.1f} kohm",
            "s": f"{x * 1e9:.1f} ns"}[unit]


def reason(rules, keys, values, model):
    """Why a device has its size: the sizing rules it goes through, briefly, outermost first,
    and the value that the outermost rule turns into a size (a capacitance or a resistance)."""
    lead = {"cap_cmim": "w", "rhigh": "l"}.get(model, "m")
    text = keys.get(lead, "").strip("{} ")
    parts = [brief(rules.funcs[name][2]) for name in calls(text) if name in rules.funcs and rules.funcs[name][2]]
    inner = re.fullmatch(r"\w+\s*\((\w+\s*\(.*\))\)", text)
    unit = {"cap_cmim": "fF", "rhigh": "ohm"}.get(model)
    if inner and unit:
        parts.append(f"{inner.group(1)} = {si(rules.evaluate(inner.group(1), values), unit)}")
    return "; ".join(parts)


def fmt(key, x):
    if key in ("ad", "as"):
        return f"{x * 1e12:.5g}p"
    if key in ("w", "l", "pd", "ps"):
        return f"{x * 1e6:.6g}u"
    return f"{x:.6g}"


def subcircuit(name, size, ports, rules, devices):
    values, drawn = sized(rules, devices, size)
    lines = [f"* {name}: ltrim at size {size:g}", f".subckt {name} {' '.join(ports)}"]
    section = None
    for (dname, nets, model, keys, comment, heading), (_, _, _, value_of, _) in zip(devices, drawn):
        if heading != section:
            section = heading
            lines.append(f"* {heading}")
            bit = re.search(r"(\d+)$", heading)
            if bit:
                k = bit.group(1)
                mine = [(p, c) for p, _, c in rules.params if p.endswith(k) and not p[:-1].endswith("_")]
                lines.append("* " + ", ".join(f"{p} = {values[p] * (1e15 if p.startswith('cap') else 1e6):.4g} "
                                              f"{'fF' if p.startswith('cap') else 'um'}" for p, _ in mine))
                for _, c in mine:
                    lines += [f"* {text}" for text in c]
        lines += [f"* {text}" for text in comment]
        lines += wrap(reason(rules, keys, values, model))
        words = [dname, *nets, model] + [f"{k}={fmt(k, value_of[k])}" for k in keys]
        lines.append(" ".join(words))
    lines.append(f".ends {name}")
    return lines


def main(argv):
    cells = []
    for arg in argv:
        match = re.fullmatch(r"([a-z_]\w*)=([0-9.]+)", arg, re.IGNORECASE)
        if not match:
            sys.exit(f"usage: python3 {GENERATOR} NAME=SIZE ...  (not read: {arg})")
        cells.append((match.group(1), float(match.group(2))))
    if not cells:
        sys.exit(f"usage: python3 {GENERATOR} NAME=SIZE ...")
    ports, rules, devices = read()
    out = [f"* ltrim_sized: the trim array at each size of the RF path, in numbers",
           f"* Generated by {GENERATOR} from cells/ltrim.spice (make ltrim-cells); do not edit.",
           "* Each value is that file's own sizing rule evaluated at the size, then rounded to",
           "* what can be drawn: finger width on the 10 nm grid, plate sides and rhigh lengths on",
           "* the 5 nm grid; junction areas and perimeters follow the rounded device.",
           "* Sizes: " + ", ".join(f"{name} {size:g}" for name, size in cells)]
    for name, size in cells:
        out.append("")
        out += subcircuit(name, size, ports, rules, devices)
    print("\n".join(out))


if __name__ == "__main__":
    main(sys.argv[1:])
