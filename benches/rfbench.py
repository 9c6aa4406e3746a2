"""ngspice session, state drive and trim search shared by the RF command benches."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from dumshift import F0_HZ, MeasurementError, runfolder, sppoint, trim  # noqa: E402
from dumshift.word import FINE_BITS, QUADRANT_Q, fine_b, quadrant_q  # noqa: E402,F401

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# production trim conditions: the code is found here and then frozen
SEARCH_VDD, SEARCH_VDDL, SEARCH_TEMP = 3.3, 1.2, 27

# The operating point's first step by temperature. The [spice] options' noopiter (gmin stepping from
# the start) suits -40 C, where the direct Newton step fails from zero (171 iterations against 70 on one
# state of the nominal draw); at 27 and 125 C the Newton step converges in 33 and 45 iterations, where
# gmin stepping takes 63 and, on the nominal draw at 125 C, 2,090 (1.4 s a state). The operating point
# is the same to the printed digits either way. reset restores the header's options, so this follows
# every reset (design notes, CI time).
GMIN_FIRST_BELOW_C = 0.0


def op_start(temp):
    """The option that sets the operating point's first step at a temperature (C)."""
    return "option noopiter" if float(temp) < GMIN_FIRST_BELOW_C else "option noopiter=0"


SENTINEL = "@@dumshift-ready"
FAILURE = re.compile(r"error|too small|singular|no convergence|aborted", re.IGNORECASE)


class BenchError(Exception):
    pass


def environment():
    """Corner conditions that signoff sets for a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDL",
             "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name[8:].lower(): os.environ[name] for name in names}


def compose(deck, run_dir, env, params=None, body=None):
    """A run deck: the bench deck's title, the corner header and cells, then its body.

    params sets a value the deck holds twice: its '.param NAME=' line and the
    'let NAME =' line of its control section.
    """
    lines = (body if body is not None else Path(deck).read_text()).splitlines()
    title, rest = lines[0], lines[1:]
    for name, value in (params or {}).items():
        for form, text in ((rf"^\.param\s+{name}\s*=", f".param {name}={value}"),
                           (rf"^\s*let\s+{name}\s*=", f"let {name} = {value}")):
            hits = [k for k, line in enumerate(rest) if re.match(form, line, re.IGNORECASE)]
            if len(hits) != 1:
                raise BenchError(f"{deck}: {len(hits)} lines set {name}, exactly one of each form expected")
            rest[hits[0]] = text
    text = "\n".join([title, f".include {env['header']}", f".include {env['netlist']}"] + rest) + "\n"
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", str(PDK_ROOT))
    path = Path(run_dir) / Path(deck).name
    path.write_text(text)
    return path


def ngspice_env():
    return dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")


def prepare(run_dir):
    """The kit's .spiceinit (its OSDI models) in the run folder."""
    target = Path(run_dir) / ".spiceinit"
    if not target.exists():
        target.write_text(SPICEINIT.read_text())


def batch(deck, run_dir, log_name="run.log"):
    """One ngspice batch run; a non-zero exit or an error line in its log fails."""
    prepare(run_dir)
    log = Path(run_dir) / log_name
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, env=ngspice_env(),
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if FAILURE.search(line) and "warning" not in line.lower()]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}): "
                         + "; ".join(bad[:3]) + f"; see {log}")
    return text


class Session:
    """One ngspice process in pipe mode: one circuit, one mismatch draw, many analyses."""

    def __init__(self, deck, run_dir, temp, log_name="session.log"):
        prepare(run_dir)
        self.log = (Path(run_dir) / log_name).open("w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=run_dir, env=ngspice_env(),
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.run(["set num_threads=1", op_start(temp)])

    def run(self, commands):
        """Send commands; return the output lines up to the sentinel. Any error line fails."""
        for command in list(commands) + [f"echo {SENTINEL}"]:
            self.log.write(f"> {command}\n")
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError(f"ngspice ended early: {' | '.join(lines[-5:])}; see {self.log.name}")
            self.log.write(line)
            line = line.rstrip("\n")
            if line.strip() == SENTINEL:
                break
            lines.append(line)
        bad = [line for line in lines if FAILURE.search(line) and "warning" not in line.lower()]
        if bad:
            raise BenchError("ngspice: " + "; ".join(bad[:3]) + f"; see {self.log.name}")
        return lines

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()


def levels(word, code):
    """Logic level at each shifter input: {source suffix: 0 or 1}."""
    q, b = quadrant_q(word), fine_b(word)
    out = {f"q{bit}": (q >> bit) & 1 for bit in range(5)}
    out.update({f"b{bit}": (b >> bit) & 1 for bit in range(FINE_BITS)})
    out.update({f"t{bit}": (code >> bit) & 1 for bit in range(6)})
    return out


def set_state(session, word, code, vddl):
    """Each driver inverter gets the complement of its level."""
    session.run([f"alter VI{name} dc = {vddl * (1 - level):.6g}" for name, level in levels(word, code).items()])


def s21_at_carrier(session, words, code, vddl, freq_hz=F0_HZ):
    """S21 at one frequency (the 2.4 GHz carrier unless told) of each word at one trim code: {word: complex}."""
    out = {}
    for word in words:
        set_state(session, word, code, vddl)
        # each analysis leaves a plot behind; drop it, or memory grows by the state
        lines = session.run([f"sp lin 1 {freq_hz:.9g} {freq_hz:.9g} 0", "print s_2_1", "destroy all"])
        values = [line for line in lines if line.strip().lower().startswith("s_2_1")]
        if len(values) != 1:
            raise BenchError(f"word {word}, code {code}: no S21 printed")
        real, imag = (float(x) for x in values[0].split("=", 1)[1].split(","))
        out[word] = complex(real, imag)
    return out


def s_at_points(session, word, code, vddl, plan):
    """S of one word at one trim code at each frequency of a sweep plan (sppoint.sweep): {Hz: 2x2}."""
    set_state(session, word, code, vddl)
    lines = session.run(sppoint.commands(plan) + ["destroy all"])
    try:
        return sppoint.read_points(lines, plan)
    except MeasurementError as error:
        raise BenchError(f"word {word}, code {code}: {error}") from error


def channel_tag(freq_hz):
    """A channel in a figure's name: 2400 for 2.400 GHz, 2483_5 for 2.4835 GHz."""
    return f"{freq_hz / 1e6:.1f}".rstrip("0").rstrip(".").replace(".", "_")


def to_conditions(session, vdd, vddl, temp):
    """Supplies and temperature: reset restores the deck's own .temp, so the option comes after it."""
    session.run([f"alterparam vdd = {vdd}", f"alterparam vddl = {vddl}", "reset", f"option temp = {temp}",
                 op_start(temp)])


def to_search_conditions(session):
    to_conditions(session, SEARCH_VDD, SEARCH_VDDL, SEARCH_TEMP)


def to_corner(session, env):
    session.run([f"alterparam vdd = {env['vdd']}", f"alterparam vddl = {env['vddl']}", "reset",
                 op_start(env["temp"])])


def search(session, env, freq_hz=F0_HZ):
    """Find the trim code at 27 C and nominal supplies at a channel's frequency (2.4 GHz unless told),
    then return the session to the corner."""
    start = time.monotonic()
    to_search_conditions(session)
    result = trim.search(lambda code: s21_at_carrier(session, trim.PROBE_WORDS, code, SEARCH_VDDL, freq_hz))
    to_corner(session, env)
    return result, time.monotonic() - start


def search_comments(result, seconds, freq_hz=F0_HZ):
    lines = [f"# trim search at {freq_hz / 1e9:.4f} GHz, {SEARCH_TEMP} C, {SEARCH_VDD} V, {SEARCH_VDDL} V: "
             f"code {result.code}, "
             f"boundary steps " + " ".join(f"{s:.3f}" for s in result.steps_deg)
             + f" deg, worst distance {result.worst_deg:.3f} deg, {seconds:.1f} s"]
    for code, steps in result.probes:
        lines.append(f"# probe code {code:2d}: " + " ".join(f"{s:.3f}" for s in steps))
    return lines


def rf_deck(run_dir, env, title):
    """The RF path fixture with the corner's header and cells, for a session."""
    body = "\n".join([title, ".include $ROOT/cells/rfpath.spice",
                      f".include {STDCELL}", ".include $ROOT/benches/rfstates.spice",
                      ".option num_threads=1", ".end"])
    return compose("rfstates.sp", run_dir, env, body=body)


def fail(script, error):
    runfolder.fail(script, str(error))


def searched_batch(script, deck):
    """The trim search at 27 C on the RF path, then one batch run of a whole-circuit deck with the code
    found (its '.param code=' and 'let code =' lines); prints the search's comments. Returns the search's
    result and the run's log; any failure ends the bench."""
    try:
        env = environment()
        run_dir = Path(env["dir"])
        probe_deck = rf_deck(run_dir, env, f"{script}: trim search on the dumshift RF path")
        session = Session(probe_deck, run_dir, env["temp"])
        try:
            result, search_s = search(session, env)
        finally:
            session.close()
        log = batch(compose(deck, run_dir, env, params={"code": result.code}), run_dir)
    except (OSError, BenchError, MeasurementError) as error:
        fail(script, error)
    for line in search_comments(result, search_s):
        print(line)
    return result, log


def hv_switches(inside, ports):
    """Every hv switch of the RF path: (name, gate, drain, source) as top-level node names.

    inside is the RF path's instance prefix ('xdut.' or 'xdut.xrf.'); ports maps
    its RFIN, RFOUT and VSS to the nets outside.
    """
    def node(name):
        return ports[name] if name in ports else inside + name

    table = [("sa", "xq.ga", "RFIN", "m"), ("sb", "xq.gb", "m", "f0"), ("sg", "xq.gg", "m", "VSS"),
             ("sxb", "xq.gxb", "x", "f0"), ("sxg", "xq.gxg", "x", "VSS"),
             ("szg", "xq.gzg", "z", "VSS"), ("syg", "xq.gyg", "y", "VSS"),
             ("swg", "xq.gwg", "w", "VSS")]
    # the drawn core's netlist is flat: its bank nets are named xba_n0aa
    for bank in ("xba", "xbb"):
        for bit in range(FINE_BITS):
            for tap in "ab":
                cell = f"xf.{bank}_"
                table.append((f"{bank}{bit}{tap}", f"{cell}ng{bit}{tap}", f"{cell}n{bit}{tap}a",
                              f"{cell}n{bit}{tap}b"))
    for array in range(1, 5):
        for bit in range(6):
            cell = f"xt{array}."
            table.append((f"xt{array}b{bit}", f"{cell}g{bit}", f"{cell}n{bit}a", f"{cell}n{bit}b"))
    return [(name, node(gate), node(drain), node(source)) for name, gate, drain, source in table]


def line_nodes(inside, ports):
    return [ports["RFIN"], inside + "m", inside + "f0", inside + "f1", ports["RFOUT"]]

