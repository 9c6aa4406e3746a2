# dumshift

dumshift is a 6-bit passive phase shifter for 2.4 GHz on IHP SG13G2, an IP
block for the beam-steering transmit path of an industrial wireless
sensor-hub chip. It covers 360 degrees in 64 states of 5.625 degrees with a
50-ohm match in every state. An ambidextrous quadrant selector (bypass, +90,
+180 and +270 degrees from two lumped inductors used as series elements in
right-handed sections and as shunt elements in a left-handed one) is followed
by a two-section lumped-line fine shifter loaded by two 4-bit cross-biased
cap_cmim banks. A 6-bit switched-capacitor trim across each inductor cancels
the kit's MIM spread, with its code found at 27 C as a production test would
find it. The switches are sg13_hv NMOS, driven from a 1.2 V state register
through 1.2-to-3.3 V level shifters. The technique is that of "A Highly
Compact 2.4GHz Passive 6-bit Phase Shifter with Ambidextrous Quadrant
Selector" (Cook and Rogers).

```
 word[5:0] trim[5:0] strobe rst_n   (VDDL, 1.2 V logic)
      |       |        |
  +---v-------v--------v---+ q[4:0] +------------+ gates (VDD, 3.3 V)
  | dumshift_ctrl: register|------->| lvlshift x5 |--------------+
  | and decode (stdcells)  | t[5:0] | lvlshift x6 |--> ltrim x4 (one across each inductor)
  +------------------------+ b[3:0] +------------+                |
                    |                                             v
 RFIN -o--[ L1 ]--o M--[ L2 ]--o F0 --[ Lf1 ]-- F1 --[ Lf2 ]-- F2 -o RFOUT
       |          |            |      |              |            |
       +------ quadsw: SA SB SG SXB SXG SYG SZG SWG, CX CY CZ CW -+
                                      +- finecore (drawn): 4 lvlshift,-+
                                         bank A (F0, F1), bank B (F1, F2)
 L1, L2, Lf1, Lf2: lumped inductor models, Q = 12, outside the drawn core.
 RFIN, RFOUT: 1.5 kohm rppd to VSS, the line's DC return.
```

## Results

RESULTS_TABLE

![phase error, S21 and return loss per code at tt](doc/sparam_tt.png)

The plot is made by `scripts/plot_sparam.py` from the sparam bench's run at
tt, extracted core. The drawn core is shown in `doc/finecore_layout.png`.

Rows not met and parts not built are listed in `signoff/pending`, which CI
prints, with their reasons.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace (installed
on the machine; `signoff help`). It runs the benches at the locked corners
and judges every row of the specification; only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list. Two configurations are signed: `signoff/dumshift.toml`
(kind models, every row of the specification) and `signoff/finecore.toml`
(kind analog, the drawn core's DRC, LVS, extraction and its own row).

## Set-up and use

On a fresh machine with the tools and the IHP kit under PDK_ROOT (ngspice,
Yosys, KLayout, Magic, netgen, signoff, Python 3), two commands do all the
set-up:

```
make sim     # the main job: the whole circuit at typical, logic included
make test    # the tests: pytest, then signoff run on both configurations
```

Both install the Python packages of `requirements.txt` (once, `make deps`),
build the register's netlist from source (`make ctrl`) and draw the core
(`make layout`) first; `.ci/run` runs `make test`. Other targets:

| target | what it does |
|---|---|
| `make design` | the joint solve of the RF values on the nodal model, its trim table, and the check on the transistors |
| `make switch-nodes` | the extracted capacitance of every switch node of the drawn core |
| `make lvlshift-tb` | the level shifter's block bench at the four corners |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (outside CI) |
| `make p1db-long` | the P1dB sweep with 100 ns at each power, the worst word at fast_hot (outside CI) |

## Ports

| port | kind | level |
|---|---|---|
| RFIN, RFOUT | RF, 50 ohm, 0 V DC | 1.5 kohm rppd to VSS inside; AC-couple them in the application |
| VDD | analog supply | 3.0 to 3.6 V |
| VDDL | logic supply | 1.08 to 1.32 V |
| VSS | ground | 0 V |
| word[5:0], trim[5:0] | logic inputs, VDDL | sampled at strobe's rising edge: set up at least 2.0 ns before it and held at least 2.0 ns after it |
| strobe | logic input, VDDL | rising edge latches word and trim |
| rst_n | logic input, VDDL | low (asynchronous): word 0 (bypass, every fine bit on) and the mid trim code 32 |

word[5:4] selects the quadrant (00 bypass, 01 +90, 10 +180, 11 +270 degrees of
phase advance relative to bypass), and word[3:0] the fine code; phase rises
with the word. The trim code is found once per die at 27 C, VDD 3.3 V and
VDDL 1.2 V from the three quadrant boundary steps (words 15/16, 31/32 and
47/48), then held: a higher code gives more phase lag on every section.

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE with the reason for each
  size: inductor (model), quadsw, finebank, ltrim, lvlshift, finecore (the
  drawn core), rfpath (the RF path with its level shifters), dumshift (top).
- `layout/`: the KLayout script that draws finecore from the kit's PCells.
- `rtl/dumshift_ctrl.sv`: the state register and decode;
  `scripts/v2spice.py` turns its synthesised netlist into SPICE (Makefile).
- `benches/`: ngspice decks and the RF benches, which search the trim code
  before they measure; `benches/offline.toml` holds the runs recorded
  outside CI.
- `python/dumshift/`: product code for the figures (Touchstone reading,
  phase fit, tone fit, compression, device voltages) and the trim search,
  tested by `tests/`.
- `design/`: the nodal model, the joint solve and the trim table.
- `signoff/`: the configurations, the locked limits and the pending list.
- `doc/`: design notes, the design review table, the plots.
