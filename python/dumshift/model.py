"""The model's parameter file, its driver's plan and output, and the model's figures."""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import F0_HZ, LSB6_DEG, LSB_DEG, N_STATES, N_STATES6, MeasurementError
from .channel import BAND_HZ, CHANNEL_SEARCH_HZ, channel_code
from .phase import db20, fit_phase, wrap_deg
from .word import FINE_CODES, QUADRANT_Q

BLOCK_KEYS = ("returns", "quadrant", "fine")
PATTERN_BITS = {"returns": 0, "quadrant": 5, "fine": 5}
PATTERNS = {"returns": 1, "quadrant": len(QUADRANT_Q), "fine": FINE_CODES}     # blocks of each key a code
TRIM_CODES = 64
GRID_TOL_HZ = 1.0
MODEL_BAND_HZ = (2.2e9, 2.7e9)          # what the model answers; its grid must cover it

ROOT = Path(__file__).resolve().parents[2]
MODEL_SOURCES = ("rtl/dumshift_ctrl.sv", "model/dumshift_model.sv", "benches/model_drive.sv")

OUTPUT_LINE = re.compile(r"^model word (\d+) trim (\d+) freq_hz (\S+) s21 (\S+) (\S+) phase_deg (\S+)$")
DONE_LINE = f"model done {N_STATES} words"
SECTION_WORDS = ("shared", "trim")


@dataclass
class Block:
    """One block's two-port on the grid: S of shape (points, 2, 2) at 50 ohm."""
    key: str                # returns, quadrant or fine
    pattern: str            # the drive pattern simulated (q or b, binary), "" for the returns
    freqs_hz: np.ndarray
    s: np.ndarray


@dataclass
class Params:
    """A parameter file: blocks at each trim code it holds, and the codes searched at the channels."""
    comments: list          # header lines without '# '
    carrier: int            # the code searched at 2.4 GHz
    searched: dict          # {channel frequency (Hz): code searched there at 27 C}
    sections: dict          # {trim code: [Block]}, the blocks simulated at that code
    shared: list = field(default_factory=list)      # [Block] that no trim code changes

    def blocks(self, code):
        """{(key, pattern): Block} at a code the file holds."""
        if code not in self.sections:
            raise MeasurementError(f"the parameters hold no blocks at trim code {code} "
                                   f"(they hold {sorted(self.sections)})")
        return {(b.key, b.pattern): b for b in [*self.shared, *self.sections[code]]}


def uniform_grid(freqs_hz):
    """(points, first, step) of a uniformly spaced grid; MeasurementError otherwise."""
    freqs = np.asarray(freqs_hz, dtype=float)
    if freqs.ndim != 1 or freqs.size < 2:
        raise MeasurementError("a grid of at least two frequency points is needed")
    step = (freqs[-1] - freqs[0]) / (freqs.size - 1)
    if step <= 0 or np.max(np.abs(freqs - (freqs[0] + step * np.arange(freqs.size)))) > GRID_TOL_HZ:
        raise MeasurementError("the frequency points are not uniformly spaced and rising")
    return freqs.size, float(freqs[0]), float(step)


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < TRIM_CODES:
        raise MeasurementError(f"trim code {code!r} outside 0..{TRIM_CODES - 1}")
    return int(code)


def search_frequency(freq_hz):
    """The channel of CHANNEL_SEARCH_HZ that freq_hz names (within 1 Hz)."""
    for channel in CHANNEL_SEARCH_HZ:
        if abs(float(freq_hz) - channel) <= GRID_TOL_HZ:
            return channel
    raise MeasurementError(f"{freq_hz} Hz is not a searched channel {list(CHANNEL_SEARCH_HZ)}")


def check_block(block, grid):
    name = f"{block.key} {block.pattern}".strip()
    if block.key not in BLOCK_KEYS:
        raise MeasurementError(f"unknown block {block.key!r}")
    if len(block.pattern) != PATTERN_BITS[block.key] or set(block.pattern) - set("01"):
        raise MeasurementError(f"{block.key}: drive pattern {block.pattern!r} is not "
                               f"{PATTERN_BITS[block.key]} binary digits")
    s = np.asarray(block.s, dtype=complex)
    if s.shape != (grid[0], 2, 2) or not np.all(np.isfinite(s)):
        raise MeasurementError(f"{name}: S of shape ({grid[0]}, 2, 2), finite, expected")
    if uniform_grid(block.freqs_hz) != grid:
        raise MeasurementError(f"{name}: another frequency grid than the first block's")


def check_params(params):
    """The file's rules; returns its grid (points, first, step). MeasurementError where one is broken.

    Every code holds every block, in its own section or once in the shared
    one; a key is shared or in every section, never both. The carrier's code
    is the code searched at 2.4 GHz, and every searched code has a section.
    """
    if not params.sections:
        raise MeasurementError("no trim code sections")
    everything = [*params.shared, *(b for blocks in params.sections.values() for b in blocks)]
    if not everything:
        raise MeasurementError("no blocks")
    grid = uniform_grid(everything[0].freqs_hz)
    last = grid[1] + (grid[0] - 1) * grid[2]
    if grid[1] > MODEL_BAND_HZ[0] + GRID_TOL_HZ or last < MODEL_BAND_HZ[1] - GRID_TOL_HZ:
        raise MeasurementError(f"the grid {grid[1]:.6g} to {last:.6g} Hz does not cover "
                               f"{MODEL_BAND_HZ[0]:.3g} to {MODEL_BAND_HZ[1]:.3g} Hz")
    for block in everything:
        check_block(block, grid)

    def patterns(blocks, where):
        out = {}
        for block in blocks:
            if block.pattern in out.setdefault(block.key, set()):
                raise MeasurementError(f"{where}: {block.key} {block.pattern} twice".rstrip())
            out[block.key].add(block.pattern)
        return out

    shared = patterns(params.shared, "shared")
    for code, blocks in params.sections.items():
        check_code(code)
        own = patterns(blocks, f"trim {code}")
        for key in BLOCK_KEYS:
            if key in shared and key in own:
                raise MeasurementError(f"trim {code}: {key} both in its section and in the shared one")
            found = shared.get(key, own.get(key, set()))
            if len(found) != PATTERNS[key]:
                raise MeasurementError(f"trim {code}: {len(found)} {key} blocks, {PATTERNS[key]} expected")
        first = params.sections[next(iter(params.sections))]
        if {(b.key, b.pattern) for b in blocks} != {(b.key, b.pattern) for b in first}:
            raise MeasurementError(f"trim {code}: other drive patterns than the first section's")

    check_code(params.carrier)
    if params.carrier not in params.sections:
        raise MeasurementError(f"no section at the carrier's code {params.carrier}")
    channels = {}
    for freq, code in params.searched.items():
        channel = search_frequency(freq)
        if channel in channels:
            raise MeasurementError(f"two codes searched at {channel:.6g} Hz")
        channels[channel] = check_code(code)
        if code not in params.sections:
            raise MeasurementError(f"no section at code {code}, searched at {channel:.6g} Hz")
    if channels.get(F0_HZ) != params.carrier:
        raise MeasurementError(f"the code searched at {F0_HZ:.6g} Hz ({channels.get(F0_HZ)}) is not "
                               f"the carrier's ({params.carrier})")
    return grid


def block_rows(block):
    lead = f"{block.key} {block.pattern} " if block.pattern else f"{block.key} "
    for f, m in zip(block.freqs_hz, np.asarray(block.s, dtype=complex)):
        parts = (m[0, 0], m[1, 0], m[0, 1], m[1, 1])
        yield lead + f"{f:.9e} " + " ".join(f"{p.real:.8e} {p.imag:.8e}" for p in parts)


def write_params(path, params):
    """Write the parameter file that the SystemVerilog model reads.

    params.comments are the header lines (without '# '); the first names the
    writer. Every block must share one uniform grid.
    """
    if not params.comments:
        raise ValueError("the first comment line must name the writer")
    grid = check_params(params)
    lines = [f"# {line}" for line in params.comments]
    lines += ["# rows: block, drive pattern (q or b), frequency (Hz), then S11 S21 S12 S22 as real and",
              "# imaginary parts, 50 ohm at both ports; the returns' port 1 is RFIN and port 2 RFOUT",
              "# sections: 'shared' holds the blocks that no trim code changes, 'trim N' those at code N;",
              "# 'carrier' is the code searched at 2.4 GHz, 'searched' a channel (Hz) and its code",
              f"grid {grid[0]} {grid[1]:.9e} {grid[2]:.9e}",
              f"carrier {params.carrier}"]
    lines += [f"searched {f:.9e} {params.searched[f]}" for f in sorted(params.searched)]
    if params.shared:
        lines.append("shared")
        lines += [row for block in params.shared for row in block_rows(block)]
    for code in sorted(params.sections):
        lines.append(f"trim {code}")
        lines += [row for block in params.sections[code] for row in block_rows(block)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """A parameter file as Params; MeasurementError on any line the model would refuse."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"parameter file missing: {path}")
    comments, grid, carrier, searched = [], None, None, {}
    rows = {}               # {(section, key, pattern): [(freq, S)]}, section None for shared
    seen, section = set(), False

    def integer(token, where):
        if not re.fullmatch(r"\d+", token):
            raise MeasurementError(f"{where}: {token!r} is not a number")
        return int(token)

    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path}, line {number}"
        fields = line.split()
        if not fields:
            continue
        key = fields[0]
        if key == "#":
            if section is False and not rows:
                comments.append(line[2:] if line.startswith("# ") else line[1:].strip())
            continue
        if key == "grid":
            if grid is not None or len(fields) != 4:
                raise MeasurementError(f"{where}: a second or unreadable grid line")
            try:
                grid = (integer(fields[1], where), float(fields[2]), float(fields[3]))
            except ValueError as error:
                raise MeasurementError(f"{where}: unreadable grid line") from error
            if grid[0] < 2 or not grid[2] > 0:
                raise MeasurementError(f"{where}: a grid of {grid[0]} points, step {grid[2]}")
        elif key == "carrier":
            if carrier is not None or len(fields) != 2:
                raise MeasurementError(f"{where}: a second or unreadable carrier line")
            carrier = integer(fields[1], where)
        elif key == "searched":
            if len(fields) != 3:
                raise MeasurementError(f"{where}: 'searched FREQ CODE' expected")
            try:
                freq = float(fields[1])
            except ValueError as error:
                raise MeasurementError(f"{where}: unreadable searched line") from error
            channel = search_frequency(freq)
            if channel in searched:
                raise MeasurementError(f"{where}: a second code searched at {channel:.6g} Hz")
            searched[channel] = integer(fields[2], where)
        elif key in SECTION_WORDS:
            if key == "shared" and len(fields) == 1:
                section = None
            elif key == "trim" and len(fields) == 2:
                section = check_code(integer(fields[1], where))
            else:
                raise MeasurementError(f"{where}: unreadable section line {line.strip()!r}")
            if section in seen:
                raise MeasurementError(f"{where}: a second section {line.strip()!r}")
            seen.add(section)
        elif key in BLOCK_KEYS:
            if section is False:
                raise MeasurementError(f"{where}: a block row before the first section line")
            pattern = fields[1] if PATTERN_BITS[key] else ""
            values = fields[2:] if PATTERN_BITS[key] else fields[1:]
            if len(values) != 9:
                raise MeasurementError(f"{where}: a row without a frequency and eight parts")
            try:
                freq, *parts = (float(v) for v in values)
            except ValueError as error:
                raise MeasurementError(f"{where}: a row without a frequency and eight parts") from error
            m = [complex(parts[2 * n], parts[2 * n + 1]) for n in range(4)]
            rows.setdefault((section, key, pattern), []).append((freq, [[m[0], m[2]], [m[1], m[3]]]))
        else:
            raise MeasurementError(f"{where}: unknown line {key!r}")
    if grid is None or carrier is None:
        raise MeasurementError(f"{path}: no grid or no carrier line")
    freqs = grid[1] + grid[2] * np.arange(grid[0])
    shared, sections = [], {code: [] for code in seen if code is not None}
    for (where, key, pattern), points in rows.items():
        got = np.array([f for f, _ in points])
        if got.size != grid[0] or np.max(np.abs(got - freqs)) > GRID_TOL_HZ:
            name = "shared" if where is None else f"trim {where}"
            raise MeasurementError(f"{path}: {name}, {key} {pattern}: {got.size} points off the grid's "
                                   f"{grid[0]}".replace("  ", " "))
        block = Block(key, pattern, freqs, np.array([s for _, s in points], dtype=complex))
        (shared if where is None else sections[where]).append(block)
    params = Params(comments, carrier, searched, sections, shared)
    try:
        check_params(params)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from error
    return params


# ---- the trim codes that a record takes

def band_codes(searched):
    """Every code between the lowest and highest of the codes searched at the three channels:
    all that a channel of the band can take."""
    if sorted(search_frequency(f) for f in searched) != sorted(CHANNEL_SEARCH_HZ):
        raise MeasurementError(f"codes searched at {sorted(searched)} Hz, {list(CHANNEL_SEARCH_HZ)} expected")
    codes = [check_code(code) for code in searched.values()]
    return list(range(min(codes), max(codes) + 1))


def record_codes(freqs_hz, searched):
    """The code in use at each frequency: the channel's code within the band (channel.channel_code),
    and outside it the code searched at the nearer end of the band, held."""
    out = []
    for freq in np.asarray(freqs_hz, dtype=float):
        if not math.isfinite(freq):
            raise MeasurementError(f"frequency {freq} is not finite")
        held = min(max(freq, BAND_HZ[0]), BAND_HZ[1])
        out.append(channel_code(held, searched))
    return out


# ---- the driver: its plan, its output and a run in Icarus

def write_plan(path, plan):
    """The driver's plan: one line 'frequency (Hz) trim code' a point, taken for every word."""
    if not plan:
        raise MeasurementError("an empty plan")
    lines = []
    for freq, code in plan:
        freq = float(freq)
        if not MODEL_BAND_HZ[0] <= freq <= MODEL_BAND_HZ[1]:
            raise MeasurementError(f"{freq} Hz is outside the model's {MODEL_BAND_HZ[0]:.3g} to "
                                   f"{MODEL_BAND_HZ[1]:.3g} Hz")
        lines.append(f"{freq:.9e} {check_code(code)}")
    Path(path).write_text("\n".join(lines) + "\n")


@dataclass
class ModelOutput:
    """The model's S21 per state, shape (points, 128), at the driver's points (frequency and trim code)."""
    freqs_hz: np.ndarray
    s21: np.ndarray
    codes: np.ndarray = None        # the registered trim code at each point, where the driver printed it

    def take(self, points):
        """The output at some of its points (indices or a mask), in that order."""
        codes = None if self.codes is None else np.asarray(self.codes)[points]
        return ModelOutput(np.asarray(self.freqs_hz)[points], np.asarray(self.s21)[points], codes)


def read_model_output(text):
    """The driver's lines: every word 0..127 at the same points (frequency, trim code), then its end line."""
    rows = {}
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line == DONE_LINE:
            done = True
            continue
        if not line.startswith("model "):
            continue
        if done:
            raise MeasurementError(f"line {number}: model output after its end line")
        match = OUTPUT_LINE.match(line)
        if not match:
            raise MeasurementError(f"line {number}: {line!r} is not a model output line")
        try:
            word, code = int(match.group(1)), int(match.group(2))
            freq, real, imag, _ = (float(match.group(k)) for k in range(3, 7))
        except ValueError as error:
            raise MeasurementError(f"line {number}: {line!r}: {error}") from error
        if not 0 <= word < N_STATES:
            raise MeasurementError(f"line {number}: word {word} outside 0..{N_STATES - 1}")
        if not 0 <= code < TRIM_CODES:
            raise MeasurementError(f"line {number}: trim code {code} outside 0..{TRIM_CODES - 1}")
        if not (np.isfinite(real) and np.isfinite(imag)) or real == imag == 0:
            raise MeasurementError(f"line {number}: S21 zero or non-finite")
        rows.setdefault(word, []).append(((freq, code), complex(real, imag)))
    if not done:
        raise MeasurementError("the model's output ends before its end line")
    missing = [word for word in range(N_STATES) if word not in rows]
    if missing:
        raise MeasurementError(f"no model output for words {missing}")
    points = [point for point, _ in rows[0]]
    for word in range(N_STATES):
        if [point for point, _ in rows[word]] != points:
            raise MeasurementError(f"word {word}: other frequencies or codes than word 0's")
    s21 = np.array([[value for _, value in rows[word]] for word in range(N_STATES)]).T
    return ModelOutput(np.array([f for f, _ in points]), s21, np.array([c for _, c in points]))


def simulate(params, plan, work_dir, root=ROOT):
    """The SystemVerilog model in Icarus, every word at each (frequency, trim code) of plan: ModelOutput.

    The driver loads each word and code through the register's strobe; a code
    that the parameter file holds no blocks for stops the model.
    """
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not installed")
    work = Path(work_dir)
    plan_file = work / "plan.txt"
    write_plan(plan_file, plan)
    image = work / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), f'-DMODEL_PARAMS="{Path(params).resolve()}"',
               *(str(Path(root) / source) for source in MODEL_SOURCES)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (work / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed; see {work / 'iverilog.log'}")
    result = subprocess.run(["vvp", "-n", str(image), f"+plan={plan_file}"], cwd=work, capture_output=True,
                            text=True)
    (work / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"the model stopped (vvp exit {result.returncode}): "
                               + " | ".join((result.stdout + result.stderr).splitlines()[-3:]))
    output = read_model_output(result.stdout)
    want = [(float(f), int(c)) for f, c in plan]
    got = list(zip(output.freqs_hz, output.codes))
    if len(got) != len(want) or any(abs(f - g) > GRID_TOL_HZ or c != d for (f, c), (g, d) in zip(want, got)):
        raise MeasurementError(f"the driver printed other points than its plan; see {work / 'vvp.log'}")
    return output


@dataclass
class Agreement:
    difference_deg: np.ndarray      # model phase less chain phase per state, in (-180, 180]
    max_deg: float
    worst_state: int


def agreement(model_s21, chain_s21):
    """Phase difference between the model and the transistors, state by state."""
    model = np.asarray(model_s21, dtype=complex)
    chain = np.asarray(chain_s21, dtype=complex)
    if model.shape != (N_STATES,) or chain.shape != (N_STATES,):
        raise MeasurementError(f"S21 of {N_STATES} states from each side expected, "
                               f"got {model.shape} and {chain.shape}")
    for name, values in (("model", model), ("chain", chain)):
        if not np.all(np.isfinite(values)) or np.any(values == 0):
            raise MeasurementError(f"{name}: S21 zero or non-finite in some state")
    difference = wrap_deg(np.degrees(np.angle(model)) - np.degrees(np.angle(chain)))
    worst = int(np.argmax(np.abs(difference)))
    return Agreement(difference, float(abs(difference[worst])), worst)


@dataclass
class BandRecord:
    """Phase error (offset removed at each frequency) and S21 across the band."""
    freqs_hz: np.ndarray
    error_deg: np.ndarray           # (frequencies, states)
    rms_err_deg: np.ndarray         # per frequency
    worst_err_deg: np.ndarray       # largest |error| per frequency
    step_min_deg: np.ndarray        # per frequency
    step_max_deg: np.ndarray        # per frequency
    s21_db: np.ndarray              # (frequencies, states)
    codes: np.ndarray = None        # the trim code at each frequency, where the output gave it


def even_words(output):
    """The 6-bit use: the even words (word[0] low) as states 0..63."""
    s21 = np.asarray(output.s21, dtype=complex)
    if s21.ndim != 2 or s21.shape[1] != N_STATES:
        raise MeasurementError(f"S21 of shape (frequencies, {N_STATES}) expected, got {s21.shape}")
    return ModelOutput(np.asarray(output.freqs_hz, dtype=float), s21[:, 0::2], output.codes)


def band_record(output, bits=7):
    """The model's phase error against ideal steps and its S21, frequency by frequency.

    bits is 7 (all 128 states, 2.8125 deg steps) or 6 (even_words, 5.625 deg).
    """
    states, lsb_deg = {7: (N_STATES, LSB_DEG), 6: (N_STATES6, LSB6_DEG)}[bits]
    s21 = np.asarray(output.s21, dtype=complex)
    if s21.ndim != 2 or s21.shape[1] != states or s21.shape[0] < 1:
        raise MeasurementError(f"S21 of shape (frequencies, {states}) expected, got {s21.shape}")
    fits = [fit_phase(row, lsb_deg) for row in s21]
    error = np.array([fit.error_deg for fit in fits])
    return BandRecord(
        freqs_hz=np.asarray(output.freqs_hz, dtype=float),
        error_deg=error,
        rms_err_deg=np.array([fit.rms_err_deg for fit in fits]),
        worst_err_deg=np.max(np.abs(error), axis=1),
        step_min_deg=np.array([fit.step_min_deg for fit in fits]),
        step_max_deg=np.array([fit.step_max_deg for fit in fits]),
        s21_db=db20(s21),
        codes=None if output.codes is None else np.asarray(output.codes),
    )
