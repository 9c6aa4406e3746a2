# dumshift

dumshift is a 6-bit passive phase shifter for 2.4 GHz on IHP SG13G2, an IP
block for the beam-steering transmit path of an industrial wireless
sensor-hub chip. It covers 360 degrees in 64 states of 5.625 degrees with a
50-ohm match in every state. An ambidextrous quadrant selector (bypass, +90,
+180 and +270 degrees from two lumped inductors used as series elements in
right-handed sections and as shunt elements in a left-handed one) is followed
by a two-section lumped-line fine shifter loaded by two 4-bit cross-biased
cap_cmim banks. The switches are sg13_hv NMOS, driven from a 1.2 V state
register through 1.2-to-3.3 V level shifters. The technique is that of
"A Highly Compact 2.4GHz Passive 6-bit Phase Shifter with Ambidextrous
Quadrant Selector" (Cook and Rogers).

```
 word[5:0] trim[2:0] strobe rst_n   (VDDL, 1.2 V logic)
      |       |        |
  +---v-------v--------v---+ q[4:0] +-----------+ gates (VDD, 3.3 V)
  | dumshift_ctrl: register|------->| lvlshift x5|---------------+
  | and decode (stdcells)  | t[2:0] | lvlshift x3|--> ltrim x4 (one across each inductor)
  +------------------------+ b[3:0] +-----------+                |
                    |                                            v
 RFIN -o--[ L1 ]--o M--[ L2 ]--o F0 --[ Lf1 ]-- F1 --[ Lf2 ]-- F2 -o RFOUT
       |          |            |      |              |            |
       +------ quadsw: SA SB SG SXB SXG SYG SZG SWG, CX CY CZ CW -+
                                      +- finecore: 4 lvlshift,      -+
                                         bank A (F0, F1), bank B (F1, F2)
 L1, L2, Lf1, Lf2: lumped inductor models, Q = 12, outside the drawn core.
 RFIN, RFOUT: 2 kohm rppd to VSS, the line's DC return.
```

## Results

Every figure is from the schematic (transistor level, kit models, estimated
wire loads; the core is not drawn yet), from the sign-off configuration
`signoff/dumshift.toml`. Figures of the sign-off run of this revision
(`signoff run signoff/dumshift.toml`, as `make test` and CI run it), per
corner, nominal; the step rows also hold 8 fixed-seed mismatch samples a
corner, whose extremes the pending list and `docs/review.md` give. The trim
is held at its typical code 4 (no trim search yet).

| figure (bench) | limit | tt | slow_cold | fast_hot | skew_cold |
|---|---|---|---|---|---|
| least step, deg (sparam) | >= 0 | 2.22 | -17.39 | 4.36 | 1.32 |
| largest step, deg (sparam) | <= 11.25 | 8.74 | 7.69 | 22.34 | 8.45 |
| RMS phase error, deg (sparam) | <= 5 (stretch 3) | 2.08 | 8.43 | 5.12 | 2.51 |
| least return loss, dB (sparam) | > 9 | 13.03 | 11.25 | 15.11 | 12.78 |
| worst S21, dB (sparam) | >= -10 | -8.25 | -9.13 | -8.24 | -7.71 |
| S21 peak to peak, dB (sparam) | stretch <= 3 | 2.67 | 3.82 | 2.10 | 2.66 |
| input P1dB, least of 4 words, dBm (p1db) | >= 0 | 12.44 | 12.75 | 11.97 | 12.52 |
| settling after the strobe, ns (settle) | <= 200 | 123.0 | 177.0 | 93.7 | 153.0 |
| static current, uA (settle) | <= 1 at tt | 0.0057 | 0.0005 | 1.08 | 0.0017 |
| level shifter outputs against the decode (settle) | 0 | 0 | 0 | 0 | 0 |
| phase error of 5 words through the register, deg (function) | <= 11.25 | 4.22 | 14.25 | 6.92 | 4.93 |
| largest gate-drain / gate-source voltage of an hv switch at 0 dBm, V (p1db) | for the datasheet | 3.54 / 3.57 | 3.24 / 3.27 | 3.84 / 3.86 | 3.84 / 3.87 |

At typical every row is met, function_tt among them. At slow_cold and
fast_hot the MIM corners move the quadrant boundary steps out of the window
(-17.4 deg at step 31/32 at slow_cold, 22.3 deg at fast_hot), and the
function row misses at slow_cold: the trim arrays are built, the trim search
that sets their code per die is not. The static current at fast_hot
(1.08 uA, mostly the register's leakage at 125 C) is not a row: the
specification sets that limit at typical.

![phase error, S21 and return loss per code at tt](docs/sparam_tt.png)

The plot is made by `scripts/plot_sparam.py` from the sparam bench's run at
tt in this sign-off run.

Rows not met and parts not built are listed in `signoff/pending`, which CI
prints, with their reasons.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace (installed
on the machine; `signoff help`). It runs the benches at the locked corners
and judges every row of the specification; only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

## Set-up and use

On a fresh machine with the tools and the IHP kit under PDK_ROOT (ngspice,
Yosys, signoff, Python 3), two commands do all the set-up:

```
make sim     # the main job: the whole circuit at typical, logic included
make test    # the tests: pytest, then `signoff run signoff/dumshift.toml`
```

Both install the Python packages of `requirements.txt` (once, `make deps`)
and build the register's netlist from source (`make ctrl`) first; `.ci/run`
runs `make test`. Other targets: `make design` (the
joint solve of the RF element values), `make lvlshift-tb` (the level
shifter's block bench at the four corners).

## Ports

| port | kind | level |
|---|---|---|
| RFIN, RFOUT | RF, 50 ohm, 0 V DC | 2 kohm rppd to VSS inside; AC-couple them in the application |
| VDD | analog supply | 3.0 to 3.6 V |
| VDDL | logic supply | 1.08 to 1.32 V |
| VSS | ground | 0 V |
| word[5:0], trim[2:0] | logic inputs, VDDL | sampled at strobe's rising edge: set up at least 2.0 ns before it and held at least 2.0 ns after it |
| strobe | logic input, VDDL | rising edge latches word and trim |
| rst_n | logic input, VDDL | low (asynchronous): word 0 (bypass, every fine bit on) and trim code 4 |

word[5:4] selects the quadrant (00 bypass, 01 +90, 10 +180, 11 +270 degrees of
phase advance relative to bypass; the architecture's state table), and
word[3:0] the fine code; phase rises with the word.

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE with the reason for each
  size: inductor (model), quadsw, finebank, ltrim, lvlshift, finecore,
  rfpath (the RF path with its level shifters), dumshift (top).
- `rtl/dumshift_ctrl.sv`: the state register and decode;
  `scripts/v2spice.py` turns its synthesised netlist into SPICE (Makefile).
- `benches/`: plain ngspice decks and their post scripts; `benches/blocks/`
  holds block benches outside the sign-off run.
- `python/dumshift/`: product code for the figures (Touchstone reading,
  phase fit, tone fit, compression), tested by `tests/`.
- `design/`: the joint solve of the RF element values.
- `signoff/`: the configuration, the locked limits and the pending list.
- `docs/`: design notes, the review table.
