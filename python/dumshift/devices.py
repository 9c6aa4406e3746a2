"""Every hv device of a deck by ngspice's flattened node names, and its largest VGS, VGD and VDS over a record.

The deck is read as ngspice reads it: its .include files followed (a .lib
section, the kit's model cards, is not), continuation lines joined, and every
X instance expanded through the subcircuits defined in those files. A device
is an instance of one of HV_MODELS; its terminals are drain, gate, source and
bulk in the kit's order. A node inside an instance is named as ngspice names
it: the instance path, lower case, then the local name (xdut.xrf.xq.ga);
ground stays 0.
"""

import re
from pathlib import Path

import numpy as np

from . import MeasurementError

HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
GROUND = ("0", "gnd")


def _logical_lines(path, seen):
    """The file's lines with continuations joined and comments dropped; .include files in place."""
    path = Path(path)
    if path in seen:
        raise MeasurementError(f"{path} is included twice")
    seen.add(path)
    try:
        raw = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    lines = []
    for line in raw:
        text = line.split(";", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if lines:
                lines[-1] += " " + text.lstrip()[1:]
            continue
        lines.append(text.strip())
    out = []
    for line in lines:
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            name = match.group(1).strip("\"'")
            target = Path(name) if Path(name).is_absolute() else path.parent / name
            out.extend(_logical_lines(target, seen))
        else:
            out.append(line)
    return out


def _positional(tokens):
    """Tokens before the first parameter (name=value or 'params:')."""
    out = []
    for token in tokens:
        if "=" in token or token.lower() == "params:":
            break
        out.append(token)
    return out


def read_deck(path):
    """(subcircuits, top instances): {name: (ports, [instance tokens])}, [instance tokens], all lower case."""
    subckts, top, current, in_control = {}, [], None, False
    for line in _logical_lines(path, set()):
        lower = line.lower()
        tokens = lower.split()
        if tokens[0] == ".control":
            in_control = True
        elif tokens[0] == ".endc":
            in_control = False
        elif in_control:
            continue
        elif tokens[0] == ".subckt":
            if current is not None:
                raise MeasurementError(f"{path}: .subckt {tokens[1]} inside {current}")
            positional = _positional(tokens[1:])
            current = positional[0]
            subckts[current] = (positional[1:], [])
        elif tokens[0] == ".ends":
            current = None
        elif tokens[0].startswith("x"):
            (subckts[current][1] if current is not None else top).append(_positional(tokens))
    return subckts, top


def hv_devices(deck):
    """[(instance path, model, drain, gate, source, bulk, block)] of every hv device that the deck
    instantiates; block is the subcircuit that holds it."""
    subckts, top = read_deck(deck)
    devices = []

    def expand(instance, prefix, nodes_of, block=""):
        name, nodes, model = instance[0], instance[1:-1], instance[-1]
        actual = [nodes_of(node) for node in nodes]
        if model in HV_MODELS:
            if len(actual) != 4:
                raise MeasurementError(f"{prefix}{name}: {len(actual)} terminals for {model}, 4 expected")
            devices.append((prefix + name, model, *actual, block))
        elif model in subckts:
            ports, body = subckts[model]
            if len(ports) != len(actual):
                raise MeasurementError(f"{prefix}{name}: {len(actual)} nodes for {model}'s {len(ports)} ports")
            inner = prefix + name + "."
            mapping = dict(zip(ports, actual))

            def local(node, inner=inner, mapping=mapping):
                if node in GROUND:
                    return "0"
                return mapping.get(node, inner + node)

            for child in body:
                expand(child, inner, local, model)

    for instance in top:
        expand(instance, "", lambda node: "0" if node in GROUND else node)
    if not devices:
        raise MeasurementError(f"{deck}: no hv device ({', '.join(HV_MODELS)}) found")
    return devices


def distinct(devices):
    """Devices with the same model and terminals once each (an extraction's parallel fingers):
    [(first instance path, count, model, drain, gate, source, bulk)]."""
    groups = {}
    for path, model, *terminals, _ in devices:
        key = (model, *terminals)
        if key in groups:
            groups[key][1] += 1
        else:
            groups[key] = [path, 1]
    return [(path, count, *key) for key, (path, count) in groups.items()]


def nodes_of(devices):
    """Every terminal node of the devices but ground, sorted."""
    return sorted({node for _, _, *terminals, _ in devices for node in terminals if node != "0"})


def largest(columns, devices):
    """{device path: {'vgs': V, 'vgd': V, 'vds': V}}, each the largest magnitude over the record, source
    and drain taken from the bias at every sample (largest_oriented).

    columns maps a node name to its waveform ('0' may be left out)."""
    return largest_oriented(columns, devices)


def worst(voltages):
    """{'vgs': (V, device), 'vgd': ..., 'vds': ...} over the devices."""
    out = {}
    for key in ("vgs", "vgd", "vds"):
        path = max(voltages, key=lambda p: voltages[p][key])
        out[key] = (voltages[path][key], path)
    return out


def kind(device):
    """The block that a device belongs to: from the subcircuit that holds it; in the drawn core's flat
    extraction, a device on a bank node (xba_, xbb_) is a bank switch, any other one of a level shifter."""
    _, _, *terminals, block = device
    if block.startswith("lvlshift"):
        return "level shifter"
    if block == "quadsw":
        return "selector switch"
    if block.startswith("ltrim"):
        return "trim switch"
    if block == "finebank" or any(re.search(r"\.xb[ab][_.]", node) for node in terminals):
        return "bank switch"
    return "level shifter" if block == "finecore" else "other (" + block + ")"


def report(voltages, devices, label):
    """Comment lines: the worst of each kind with its device, then every distinct device (device_lines)."""
    lines = []
    for name, (count, w) in kind_worst(voltages, devices).items():
        lines.append(f"# {label} {name}, {count} devices: "
                     + ", ".join(f"{key} {w[key][0]:.3f} V ({w[key][1]})" for key in ("vgs", "vgd", "vds")))
    return lines + device_lines(voltages, devices, label)


def oriented(columns, device):
    """{'vgs', 'vgd', 'vds': |V| over the record} of one device, its source and drain taken from the bias
    at every sample: the source is the diffusion terminal nearer its bulk's rail, the lower of the two
    for an NMOS and the higher for a PMOS. An extraction names a MOS's two diffusions in no particular
    order (the drawn output buffers' NMOS come out with VSS as the drain), so the netlist's order says
    nothing about which of the two gate voltages is VGS.

    columns maps a node name to its waveform ('0' may be left out)."""
    path, model, drain, gate, source, _, _ = device
    wave = {}
    for node in (drain, gate, source):
        if node == "0":
            wave[node] = 0.0
        elif node in columns:
            wave[node] = np.asarray(columns[node], dtype=float)
        else:
            raise MeasurementError(f"device {path}: waveform of {node} missing")
    low, high = np.minimum(wave[drain], wave[source]), np.maximum(wave[drain], wave[source])
    src, drn = (low, high) if "nmos" in model else (high, low)
    return {"vgs": np.abs(wave[gate] - src), "vgd": np.abs(wave[gate] - drn), "vds": high - low}


def largest_oriented(columns, devices):
    """{device path: {'vgs': V, 'vgd': V, 'vds': V}} as largest gives, each device's source and drain
    taken from the bias at every sample (oriented)."""
    out = {}
    for device in devices:
        waves = oriented(columns, device)
        values = {key: float(np.max(wave)) for key, wave in waves.items()}
        if not all(np.isfinite(v) for v in values.values()):
            raise MeasurementError(f"device {device[0]}: non-finite voltage")
        out[device[0]] = values
    if not out:
        raise MeasurementError("no devices listed")
    return out


def kind_worst(voltages, devices):
    """{kind: (number of devices, worst(...) over them)}, in the order of the kinds' names."""
    by_kind = {}
    for device in devices:
        by_kind.setdefault(kind(device), []).append(device[0])
    return {name: (len(paths), worst({p: voltages[p] for p in paths})) for name, paths in sorted(by_kind.items())}


def device_lines(voltages, devices, label):
    """Comment lines, one for each distinct device, as report's second part; the two diffusions are
    named in the netlist's order, which need not be the bias's (oriented)."""
    lines = []
    for path, count, model, drain, gate, source, _ in distinct(devices):
        v = voltages[path]
        lines.append(f"# {label} device {path} x{count} {model} g={gate} diffusions {drain} {source}: "
                     f"vgs {v['vgs']:.3f} vgd {v['vgd']:.3f} vds {v['vds']:.3f} V")
    return lines


KIND_TAG = {"selector switch": "selector", "bank switch": "bank", "trim switch": "trim",
            "level shifter": "shifter"}


def kind_figures(voltages, devices):
    """[(figure name, V)]: the largest VGS, VGD and VDS of each kind, e.g. vgs_shifter_max_v."""
    out = []
    for name, (_, w) in kind_worst(voltages, devices).items():
        if name not in KIND_TAG:
            raise MeasurementError(f"a device of no known kind: {name}")
        out += [(f"{key}_{KIND_TAG[name]}_max_v", w[key][0]) for key in ("vgs", "vgd", "vds")]
    return out
