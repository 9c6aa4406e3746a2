#!/usr/bin/env python3
"""p1db: input P1dB of words 30, 62, 94 and 126 in the application's coupling, every power from a settled
record; the largest voltages of every hv device at 0 dBm and at each word's P1dB power.

One ngspice session (benches/rfbench.py) on the RF path in its application's coupling
(benches/p1db_ports.spice: 10 pF into 50 ohm at each port; the path's own 1.5 kohm returns hold the
line's DC). The trim code is searched first at 27 C with the coupling capacitors shorted, the production
test's 50 ohm ports as in sparam; then, at the corner, per word two transients, each paused at every
check:

- The sweep record. The source's open-circuit envelope is a staircase: each level is reached by a linear
  ramp of RAMP_PERIODS from the level before and held until the fundamentals of the output's last two
  10-period windows agree within p1db_post.SETTLED_DB (first checked FIRST_CHECK_PERIODS into the hold,
  then every MIN_ to MAX_EXTEND_PERIODS, at most MAX_HOLD_PERIODS). Rectification on the coupling
  capacitors sets the line's DC, which drains through the returns (750 ohm x 20 pF) and is carried from
  level to level. Levels: -10 and 0 dBm (the small-signal gain; 0 dBm is also the datasheet's
  device-voltage power), then FIRST_DBM, then each level aimed AIM_OVER_DB above the 1 dB point that
  the secant through the last two predicts, MIN_STEP_DB to MAX_STEP_DB above the last, until the gain
  is 1 dB down. If FIRST_DBM is already 1 dB down, the record starts again FIRST_BACK_DB lower.
- The device voltages at the P1dB power (compression.input_p1db over the sweep's levels): each device's
  interpolated linearly in dBm between the two settled levels that bracket the P1dB.

Every level is approached from below. A step down drains the line's DC through the returns so slowly
that two windows can agree while the gain still moves (word 94 at fast_hot, 20 to 15 dBm: the windows
0.01 dB apart 25 periods into the hold, the gain 0.3 dB lower 45 periods later).

Every hv device of the composed deck (dumshift.devices) and the line nodes are saved; each device's
largest |VGS|, |VGD| and |VDS| and the line's lowest voltage are taken over the last two windows of the
0 dBm level and of the two levels that bracket the P1dB. p1db_post.py then fits each word's P1dB from
the records and fails unless every level is settled.
"""

import argparse
import math
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import p1db_post  # noqa: E402
import rfbench  # noqa: E402
from dumshift import F0_HZ, MeasurementError, devices, trim  # noqa: E402
from dumshift.compression import COMPRESSION_DB  # noqa: E402
from dumshift.tone import read_raw, read_wrdata  # noqa: E402

WORDS = (30, 62, 94, 126)       # 7-bit fine code 30, the 6-bit fine code 15
LINEAR_DBM = (-10.0, 0.0)       # the two lowest levels: linear within 0.1 dB (compression.input_p1db)
STRESS_DBM = 0.0                # the datasheet's device voltages at this power, and at each word's P1dB
# first level above the linear ones, per word: about 2 dB under its least P1dB at tt and fast_hot
# (w30 18.56, w62 11.44, w94 21.75, w126 20.31 dBm), so that the secant's next level brackets it
FIRST_DBM = {30: 16.0, 62: 9.0, 94: 19.0, 126: 17.0}
FIRST_BACK_DB = 6.0             # a record whose first level is already 1 dB down starts again this much lower
FLOOR_DBM = 5.0                 # ... but never below this
AIM_OVER_DB = 0.3               # each next level aimed this far above the predicted 1 dB point
MIN_STEP_DB = 0.5
MAX_STEP_DB = 3.0               # the fit's two points at most 3 dB apart, as the former grid
TOP_DBM = 32.0                  # a word not 1 dB down at this power fails
RAMP_PERIODS = 3                # each level reached by a linear ramp of the envelope over 3 periods
FIRST_CHECK_PERIODS = 25        # two windows and the ramp's 3 to 5 periods of ringing
MIN_EXTEND_PERIODS = 5          # an unsettled level is checked again 5 to 20 periods later
MAX_EXTEND_PERIODS = 20
MAX_HOLD_PERIODS = 300          # a level not settled within 125 ns fails
MAX_LEVELS = 10                 # levels of one record
STEP_PS = 10                    # largest time step: 1/42 period (p1db_post.MAX_STEP_PERIODS: 1/20)
TSTOP_NS = 1000                 # the transient's end, never reached: each record ends at a pause
PERIOD = 1.0 / F0_HZ
STOPPED = re.compile(r"^\s*(\d+)\s*:\s*condition met: stop", re.MULTILINE)

PORTS = {"RFIN": "rfin", "RFOUT": "rfout", "VSS": "0"}
INSIDE = "xdut."
OUTPUT = "pout"                 # across the 50 ohm load


def source_peak(pin_dbm):
    """Open-circuit peak of the 50 ohm source for an available power."""
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def p1db_deck(run_dir, env):
    """The RF path in its application's coupling, with the corner's header and cells, for a session."""
    body = "\n".join(["p1db: the dumshift RF path, 10 pF into 50 ohm at each port",
                      f".param ftone={F0_HZ:.9g}",
                      ".include $ROOT/cells/rfpath.spice",
                      f".include {rfbench.STDCELL}", ".include $ROOT/benches/p1db_ports.spice",
                      ".option num_threads=1", ".end"])
    return rfbench.compose("p1db.sp", run_dir, env, body=body)


def coupling(session):
    """The coupling capacitors' values now (F)."""
    lines = session.run(["print @cci[capacitance] @cco[capacitance]"])
    values = [float(line.split("=", 1)[1]) for line in lines if line.strip().lower().startswith("@cc")]
    if len(values) != 2:
        raise rfbench.BenchError("the coupling capacitors' values were not printed")
    return values


def search(session, env):
    """The trim code at 27 C between 50 ohm ports, as sparam finds it: the coupling capacitors shorted
    (1 F) after the search conditions' reset; the corner's reset brings back the deck's 10 pF."""
    start = time.monotonic()
    rfbench.to_search_conditions(session)
    session.run(["alter cci 1", "alter cco 1"])
    if coupling(session) != [1.0, 1.0]:
        raise rfbench.BenchError("the coupling capacitors were not shorted for the trim search")
    result = trim.search(lambda code: rfbench.s21_at_carrier(session, trim.PROBE_WORDS, code, rfbench.SEARCH_VDDL))
    rfbench.to_corner(session, env)
    if coupling(session) != [10e-12, 10e-12]:
        raise rfbench.BenchError("the coupling capacitors are not 10 pF after the trim search")
    return result, time.monotonic() - start


class Record:
    """One transient of one word from the operating point, paused at each check; its envelope grows level
    by level, each level from below."""

    def __init__(self, session, run_dir, word, hold_factor, log):
        self.session, self.word, self.hold_factor, self.log = session, word, hold_factor, log
        self.path = p1db_post.record_path(run_dir, word)
        self.corners = [(0.0, 0.0)]     # the envelope's pwl corners (s, open-circuit peak V)
        self.measured = []              # each level as it ends
        self.at_settling = []           # each level as measured when it first settled
        self.started = False
        self.now = 0.0
        session.run(["destroy all"])    # the word's last record, if any: a new transient follows

    def _advance(self, t_stop):
        """Simulate on to the first step past t_stop; return the output record."""
        start = "resume" if self.started else f"tran {STEP_PS}p {TSTOP_NS}n 0 {STEP_PS}p"
        lines = self.session.run([f"stop when time > {t_stop:.9e}", start])
        self.started = True
        stops = STOPPED.findall("\n".join(lines))
        if len(stops) != 1:
            raise rfbench.BenchError(f"word {self.word}: the transient did not pause after {t_stop * 1e9:.3f} ns")
        # only this stop is deleted: 'delete all' would drop the save list as well
        self.session.run([f"delete {stops[0]}", f"wrdata {self.path.name} v({OUTPUT})"])
        t, v = read_wrdata(self.path, p1db_post.VECTORS)
        if t[-1] < t_stop:
            raise rfbench.BenchError(f"word {self.word}: the record ends at {t[-1] * 1e9:.3f} ns, "
                                     f"before the pause at {t_stop * 1e9:.3f} ns")
        self.now = float(t[-1])
        return t, v

    def level(self, pin_dbm):
        """Ramp up to pin_dbm, hold it until settled (then hold_factor times as long); its Measured."""
        if len(self.measured) >= MAX_LEVELS:
            raise MeasurementError(f"word {self.word}: {MAX_LEVELS} levels in one record without a result")
        amplitude = source_peak(pin_dbm)
        if amplitude <= self.corners[-1][1]:
            raise MeasurementError(f"word {self.word}: a level of {pin_dbm:.4f} dBm would be a step down")
        hold_start = self.now + RAMP_PERIODS * PERIOD
        self.corners += ([(self.now, self.corners[-1][1])] if self.now > 0 else []) + [(hold_start, amplitude)]
        self.session.run(["alter @venv[pwl] = [ " + " ".join(f"{t:.12g} {v:.9g}" for t, v in self.corners) + " ]"])
        index = len(self.measured)
        check_at = hold_start + FIRST_CHECK_PERIODS * PERIOD
        history = []
        while True:
            t, v = self._advance(check_at)
            measured = self._measure(t, v, index, pin_dbm, hold_start)
            history.append((self.now, measured.moved_db))
            if abs(measured.moved_db) <= p1db_post.SETTLED_DB:
                break
            if self.now - hold_start > MAX_HOLD_PERIODS * PERIOD:
                raise MeasurementError(
                    f"word {self.word}, {pin_dbm:.4f} dBm: not settled within {MAX_HOLD_PERIODS} periods "
                    f"(last two windows {measured.moved_db:+.4f} dB apart)")
            check_at = self.now + extension(history) * PERIOD
        settled_periods = (self.now - hold_start) * F0_HZ
        self.at_settling.append(measured)
        if self.hold_factor > 1:
            t, v = self._advance(hold_start + self.hold_factor * (self.now - hold_start))
            measured = self._measure(t, v, index, pin_dbm, hold_start)
            self.log(f"# w{self.word:02d} p{index:02d} held {self.hold_factor:g} times as long: output "
                     f"{measured.pout_dbm - self.at_settling[-1].pout_dbm:+.4f} dB from the level as settled")
        p1db_post.check(measured)
        self.measured.append(measured)
        self.log(f"# w{self.word:02d} p{index:02d} {pin_dbm:.4f} dBm: settled after "
                 f"{settled_periods:.1f} periods, held {(self.now - hold_start) * F0_HZ:.1f}, gain "
                 f"{measured.gain_db:.4f} dB, last two windows {measured.moved_db:+.4f} dB apart, "
                 f"{len(history)} checks")
        return measured

    def _measure(self, t, v, index, pin_dbm, hold_start):
        level = p1db_post.Level(self.word, index, pin_dbm, hold_start, self.now)
        return p1db_post.measure(t, v, level)


def extension(history):
    """Periods to the next check: from the decay of the window difference over the last two checks,
    the time it needs to fall to 80% of the limit, within MIN_ to MAX_EXTEND_PERIODS."""
    if len(history) < 2:
        return MIN_EXTEND_PERIODS
    (t1, d1), (t2, d2) = history[-2:]
    if d1 * d2 <= 0 or abs(d2) >= abs(d1):
        return MIN_EXTEND_PERIODS
    per_period = math.log(abs(d1) / abs(d2)) / ((t2 - t1) * F0_HZ)
    needed = math.log(abs(d2) / (0.8 * p1db_post.SETTLED_DB)) / per_period
    return min(max(needed, MIN_EXTEND_PERIODS), MAX_EXTEND_PERIODS)


def next_level(measured, gain_ss):
    """The next sweep level: AIM_OVER_DB above the 1 dB point predicted from the last two levels, the
    nearer of the secants of compression (dB) and of its logarithm against input power."""
    (p1, c1), (p2, c2) = [(m.level.pin_dbm, gain_ss - m.gain_db) for m in measured[-2:]]
    step = MAX_STEP_DB
    if c2 > c1:
        step = (COMPRESSION_DB - c2) * (p2 - p1) / (c2 - c1)
        if c1 > 0.05:       # compression growing geometrically reaches 1 dB sooner than on its secant
            step = min(step, math.log(COMPRESSION_DB / c2) * (p2 - p1) / math.log(c2 / c1))
        step += AIM_OVER_DB
    return p2 + min(max(step, MIN_STEP_DB), MAX_STEP_DB)


def sweep_word(session, run_dir, word, hold_factor, log):
    """One word's sweep record (the state set): (Record, compression fit)."""
    first = FIRST_DBM.get(word, 17.0)
    while True:
        record = Record(session, run_dir, word, hold_factor, log)
        for pin in LINEAR_DBM:
            record.level(pin)
        gain_ss = float(np.mean([m.gain_db for m in record.measured]))
        top = record.level(first)
        if gain_ss - top.gain_db < COMPRESSION_DB or first <= FLOOR_DBM:
            break
        log(f"# w{word:02d}: already {gain_ss - top.gain_db:.3f} dB down at {first:.1f} dBm: the sweep starts "
            f"again lower")
        first = max(first - FIRST_BACK_DB, FLOOR_DBM)
    while gain_ss - record.measured[-1].gain_db < COMPRESSION_DB:
        pin = next_level(record.measured, gain_ss)
        if pin > TOP_DBM:
            raise MeasurementError(f"word {word}: not {COMPRESSION_DB} dB down at "
                                   f"{record.measured[-1].level.pin_dbm:.3f} dBm, the next level would pass "
                                   f"{TOP_DBM} dBm")
        record.level(pin)
    fit = p1db_post.fit(record.measured)
    if hold_factor > 1:
        early = p1db_post.fit(record.at_settling)
        log(f"# w{word:02d} P1dB {early.p1db_in_dbm:.4f} dBm from the levels as settled, {fit.p1db_in_dbm:.4f} dBm "
            f"held {hold_factor:g} times as long ({fit.p1db_in_dbm - early.p1db_in_dbm:+.4f} dB)")
    return record, fit


def stress(session, record, hv, nodes, index):
    """({device: {'vgs', 'vgd', 'vds'}}, lowest line voltage) over the last two windows of a level of the
    record that the session holds."""
    raw = record.path.with_suffix(".raw")
    session.run([f"write {raw.name} " + " ".join(f"v({n})" for n in nodes)])
    columns = read_raw(raw, ["time"] + [f"v({n})" for n in nodes])
    raw.unlink()
    level = next(m.level for m in record.measured if m.level.index == index)
    t = columns["time"]
    inside = (t >= level.end - 2 * p1db_post.PERIODS * PERIOD) & (t <= level.end)
    window = {n: columns[f"v({n})"][inside] for n in nodes}
    line_min = min(float(np.min(window[n])) for n in rfbench.line_nodes(INSIDE, PORTS))
    return devices.largest(window, hv), line_min


def measure_word(session, run_dir, word, code, vddl, hv, nodes, hold_factor, log):
    """A word's levels and its device voltages: ([Level], {'0 dBm': (...), 'P1dB': (...)}).

    The voltages at the P1dB power are each device's, and the line's lowest, interpolated linearly in
    dBm between the two settled levels that bracket the P1dB, as the P1dB itself is: a record of its own
    at that power would have to build the line's self-bias again from the operating point (a third of
    the bench's time on the self-biasing words)."""
    rfbench.set_state(session, word, code, vddl)
    sweep, fit = sweep_word(session, run_dir, word, hold_factor, log)
    index_at = {m.level.pin_dbm: m.level.index for m in sweep.measured}
    voltages = {"0 dBm": stress(session, sweep, hv, nodes, index_at[STRESS_DBM])}
    p_lo, p_hi = (float(fit.pin_dbm[k]) for k in fit.bracket)
    (v_lo, line_lo), (v_hi, line_hi) = (stress(session, sweep, hv, nodes, index_at[p]) for p in (p_lo, p_hi))
    share = (fit.p1db_in_dbm - p_lo) / (p_hi - p_lo)
    at_p1db = {path: {key: v_lo[path][key] + share * (v_hi[path][key] - v_lo[path][key]) for key in v_lo[path]}
               for path in v_lo}
    voltages["P1dB"] = (at_p1db, line_lo + share * (line_hi - line_lo))
    log(f"# w{word:02d} device voltages at P1dB {fit.p1db_in_dbm:.4f} dBm: interpolated between the levels "
        f"at {p_lo:.4f} and {p_hi:.4f} dBm")
    session.run(["destroy all"])
    return [m.level for m in sweep.measured], voltages


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--words", type=int, nargs="+", default=list(WORDS))
    parser.add_argument("--hold-factor", type=float, default=1.0,
                        help="hold each level this many times as long as it took to settle")
    args = parser.parse_args()
    lines = []
    start = time.monotonic()
    try:
        env = rfbench.environment()
        run_dir = Path(env["dir"])
        deck = p1db_deck(run_dir, env)
        hv = devices.hv_devices(deck)
        nodes = sorted(set(devices.nodes_of(hv)) | set(rfbench.line_nodes(INSIDE, PORTS)) - {"0"})
        session = rfbench.Session(deck, run_dir, env["temp"])
        try:
            session.run(["set wr_singlescale", "set wr_vecnames", "option numdgt=7", "set filetype=binary",
                         f"save v({OUTPUT}) " + " ".join(f"v({n})" for n in nodes)])
            result, search_s = search(session, env)
            lines += rfbench.search_comments(result, search_s)
            levels, voltages = [], {}
            for word in args.words:
                word_levels, word_voltages = measure_word(session, run_dir, word, result.code, float(env["vddl"]),
                                                          hv, nodes, args.hold_factor, lines.append)
                levels += word_levels
                voltages.update({(word, condition): value for condition, value in word_voltages.items()})
        finally:
            session.close()
        write_levels(run_dir, levels)
    except (OSError, rfbench.BenchError, MeasurementError) as error:
        for line in lines:
            print(line)
        rfbench.fail("p1db", error)
    for line in lines:
        print(line)
    figures = device_figures(hv, voltages, args.words)
    print(f"# p1db bench: {time.monotonic() - start:.1f} s")
    print(f"trim_code = {result.code}")
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    sys.stdout.flush()
    p1db_post.main(required=tuple(args.words))


def write_levels(run_dir, levels):
    rows = ["# p1db levels: word, index, available power (dBm), hold start and level end (ns) in the word's record"]
    rows += [f"{lv.word} {lv.index:02d} {lv.pin_dbm:.6f} {lv.hold_start * 1e9:.6f} {lv.end * 1e9:.6f}"
             for lv in levels]
    (Path(run_dir) / p1db_post.LEVELS).write_text("\n".join(rows) + "\n")


def device_figures(hv, voltages, words):
    """Print the device reports; return the figures [(name, value)]."""
    figures = []
    for condition, suffix in (("0 dBm", ""), ("P1dB", "_p1db")):
        merged = {}
        for word in words:
            per_device, line_min = voltages[(word, condition)]
            worst = devices.worst(per_device)
            print(f"# w{word:02d} at {condition}: " + ", ".join(f"{key} {worst[key][0]:.3f} V ({worst[key][1]})"
                                                               for key in ("vgs", "vgd", "vds"))
                  + f", lowest line node {line_min:.3f} V")
            for path, values in per_device.items():
                merged[path] = {key: max(values[key], merged.get(path, {}).get(key, 0.0)) for key in values}
        for line in devices.report(merged, hv, f"{condition}, largest over words {', '.join(map(str, words))}:"):
            print(line)
        worst = devices.worst(merged)
        figures += [(f"vgs{suffix}_max_v", worst["vgs"][0]), (f"vgd{suffix}_max_v", worst["vgd"][0]),
                    (f"vds{suffix}_max_v", worst["vds"][0]),
                    (f"line_min{suffix}_v", min(voltages[(word, condition)][1] for word in words))]
    return figures


if __name__ == "__main__":
    main()
