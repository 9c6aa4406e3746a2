# dumshift

dumshift is a 7-bit passive phase shifter for 2.4 GHz on IHP SG13G2, an IP
block for the beam-steering transmit path of an industrial wireless
sensor-hub chip. It covers 360 degrees in 128 states of 2.8125 degrees with
a 50-ohm match in every state. An ambidextrous quadrant selector (bypass,
+90, +180 and +270 degrees from two lumped inductors used as series elements
in right-handed sections and as shunt elements in a left-handed one) is
followed by a two-section lumped-line fine shifter loaded by two 5-bit
cross-biased cap_cmim banks. A 6-bit switched-capacitor trim across each
inductor cancels the kit's MIM spread, with its code found at 27 C as a
production test would find it, at 2.400, 2.442 and 2.4835 GHz; any channel
takes the code interpolated between those, and the system adds an offset
from a temperature table. The switches are sg13_hv NMOS, driven from a
1.2 V state register through 1.2-to-3.3 V level shifters sized for their
loads. The same IP is the 6-bit shifter of the specification (64 states of
5.625 degrees) with word[0] held low. The technique is that of "A Highly
Compact 2.4GHz Passive 6-bit Phase Shifter with Ambidextrous Quadrant
Selector" (Cook and Rogers).

```
 word[6:0] trim[5:0] strobe rst_n   (VDDL, 1.2 V logic)
      |       |        |
  +---v-------v--------v---+ q[4:0] +------------+ gates (VDD, 3.3 V)
  | dumshift_ctrl: register|------->| lvlshift x5 |--------------+
  | and decode (stdcells)  | t[5:0] | lvlshift x6 |--> ltrim x4 (one across each inductor)
  +------------------------+ b[4:0] +------------+                |
                    |                                             v
 RFIN -o--[ L1 ]--o M--[ L2 ]--o F0 --[ Lf1 ]-- F1 --[ Lf2 ]-- F2 -o RFOUT
       |          |            |      |              |            |
       +------ quadsw: SA SB SG SXB SXG SYG SZG SWG, CX CY CZ CW -+
                                      +- finecore: 5 lvlshift,---------+
                                         bank A (F0, F1), bank B (F1, F2)
 Every block drawn and extracted: quadsw, ltrim (three sizes), lvlshift
 (three variants), finecore. L1, L2, Lf1, Lf2: lumped inductor models,
 Q = 12, never drawn.
 RFIN, RFOUT: 1.5 kohm rppd to VSS inside, the line's DC return.
```

## Results

Every figure below is from the sign-off run of commit 1dbd276 in its
clean-clone CI run (`signoff run signoff/dumshift.toml`, as `make test` runs
it): every block of the RF path drawn and extracted (capacitance only), each
RF figure at the trim code that the bench's own search found at 27 C and
2.4 GHz, frozen; P1dB and the RF switching time in the application's
coupling (10 pF into 50 ohm at each port). The step rows hold 8 fixed-seed
mismatch samples a corner; their range is given. The 6-bit rows are the even
words of the same runs. The datasheet (`doc/datasheet.md`) has every row
with its source, the figures at each channel's code and with the temperature
table, the device voltages, the drawn blocks with their areas and the
model's records across the band.

| figure (bench) | limit | tt | slow_cold | fast_hot | skew_cold |
|---|---|---|---|---|---|
| trim code found at 2.400 GHz (sparam) | | 34 | 18 | 54 | 35 |
| 7-bit least step, deg, 8 samples (sparam) | >= 0 | 2.25 to 2.36 | 1.57 to 1.69 | 2.63 to 2.64 | 0.31 to 0.41 |
| 7-bit largest step, deg, 8 samples (sparam) | <= 5.625 | 3.30 to 3.40 | 3.17 to 3.18 | 5.39 to 5.59 | 3.12 |
| 7-bit RMS phase error, deg (sparam) | <= 2.5 (stretch 1.5) | 0.59 | 0.64 | 1.31 | 1.08 |
| 6-bit least step, deg, 8 samples (sparam) | >= 0 | 5.23 to 5.32 | 4.51 to 4.63 | 5.30 to 5.31 | 3.34 to 3.48 |
| 6-bit largest step, deg, 8 samples (sparam) | <= 11.25 | 6.39 to 6.49 | 6.13 | 8.29 to 8.49 | 6.07 to 6.08 |
| 6-bit RMS phase error, deg (sparam) | <= 5 (stretch 3) | 0.59 | 0.62 | 1.32 | 1.07 |
| least return loss, 128 states, dB (sparam) | >= 9 | 9.94 | 9.98 | 9.89 | 9.11 |
| worst S21, 128 states, dB (sparam) | >= -10 | -8.04 | -7.09 | -9.49 | -7.56 |
| S21 peak to peak, 128 states, dB (sparam) | stretch <= 3 | 2.99 | 2.74 | 3.27 | 3.00 |
| input P1dB, least of words 30, 62, 94, 126, settled levels, dBm (p1db) | >= 0 | 13.2 | 14.3 | 11.3 | 13.7 |
| settling after the strobe, worst of both node classes, ns (settle) | <= 200 | 126 | 156 | 94 | 143 |
| RF switching time, 127 -> 0, tone held, ns (switching) | <= 200 | 67.9 | 85.8 | 47.1 | 82.5 |
| static current, uA (settle) | <= 1 at tt | 0.0075 | 0.00066 | 1.7 | 0.0020 |
| level shifter outputs against the decode (decode) | 0 | 0 | 0 | 0 | 0 |
| phase error of 5 words through the register, odd words among them, deg (function) | <= 11.25 | 1.48 | 2.29 | 2.07 | 3.43 |
| model against the extracted chain, 128 states, deg (model) | <= 1.5 | 0.0061 | 0.0029 | 0.022 | 0.0023 |

The logic's own rows hold once, with no analog corner: the logic bench
around the model has 0 failures and the reset test 0 unknown outputs
(logic), and the kit's stock OpenROAD flow routes the 7-bit register with 0
violations, 1.51 ns of setup and 1.81 ns of hold slack at its slow and fast
corners with a 5% derate (flow). The drawn blocks' own configurations end
SIGNOFF PASS in the same CI run: finecore (each fine half step of the core
alone within its row), quadsw (every state's S21 alone with L1 and L2 at
least -5.0 dB: -4.70 dB worst, fast_hot), ltrim (the arrays' range at the
MIM corners 0.66% and 0.23% of L_eff beyond the re-centred range) and
lvlshift (every shifter outside the core within 2% of its rail in 34.4 ns
at most, against 40 ns).

Every row of the specification, the 7-bit rows included, is met at the four
sign-off corners and every sample, and all five configurations end SIGNOFF
PASS; the margins are thin on the largest 7-bit step at fast_hot, the least
at skew_cold and the return loss at skew_cold. The S21 flatness stretch row
is missed at fast_hot (3.27 dB against 3 dB). On the nominal draw sparam
also prints, beside the locked rows, the figures with the temperature
table's code and at 2.421, 2.442, 2.462 and 2.4835 GHz with each channel's
code: with the table the 7-bit RMS error lies within 0.51 to 0.83 deg at
every channel and corner. The model at tt agrees with the chain within
0.0065 deg at 2.400, 2.442 and 2.4835 GHz (`make model-params`). Several
budgets of the plan are missed (the return loss's 10.5 dB, the boundary
steps' drift and move per code, the deltas' spread, the flatness), the hv
devices see up to 3.88 V at 0 dBm and over the strobes and up to 7.8 V at
the P1dB power against the 3.3 V that the SG13G2 Process Specification
states (datasheet, Device voltages), the crossings were not run again with
the blocks drawn and are not closed (the return-loss row fails at the fast,
cold crossing, ff and -40 C at both ends of the supply, and when cold with
the MIM at bcs against slow transistors, at the bypass state's input), and
the next revision's items are not built: all are on the pending list with
their figures.

![phase and phase error per word at every corner](doc/sparam_phase.png)

![S21 and return loss per word at every corner](doc/sparam_match.png)

These plots, the compression curves (`doc/p1db.png`) and the slowest
settling waveform (`doc/settle.png`) are made by `make plots`
(`scripts/plots.py`) from the spec folder of the sign-off run, extracted
core. The drawn blocks are shown in `doc/finecore_layout.png`,
`doc/quadsw_layout.png`, `doc/ltrim_layout.png` and `doc/lvlshift_layout.png`.

Items not met or not known are listed in `signoff/pending`, which CI
prints, with their reasons, and in the datasheet's section Not met.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace (installed
on the machine; `signoff help`). It runs the benches at the locked corners
and judges every row of the specification; only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list. Five configurations are signed: `signoff/dumshift.toml`
(kind models, every row of the specification, on the extracted netlists of
every block of the RF path) and one of kind analog for each drawn block,
with its DRC, LVS, extraction and its own row: `signoff/finecore.toml` (the
fine core's half steps), `signoff/quadsw.toml` (the selector alone with L1
and L2 between 50 ohm ends, every state's S21 at least -5.0 dB),
`signoff/ltrim.toml` (the trim arrays' range at the MIM corners against the
re-centred range) and `signoff/lvlshift.toml` (every level shifter outside
the core within 2% of its rail in 40 ns into its real next stage).

## Set-up and use

On a fresh machine with the tools and the IHP kit under PDK_ROOT (ngspice,
Yosys, Icarus Verilog 13, KLayout, Magic, netgen, signoff, Python 3), two
commands do all the set-up:

```
make sim     # the main job: the whole circuit at typical, logic included
make test    # the tests: pytest, the drawn blocks' sign-off and the whole sign-off side by side
```

Both install the Python packages of `requirements.txt` (once, `make deps`),
build the register's netlist from source (`make ctrl`) and draw every block
and extract it (`make blocks`) first; `.ci/run` runs `make test`. Other targets:

| target | what it does |
|---|---|
| `make design` | the joint solve of the RF values on the nodal model with the drawn blocks' extracted loads, its trim table and the trim cell against the model |
| `make resolve` | the quadrant and fine values solved again on the all-extracted path: sparam at tt, then one damped Newton step with the nodal model's sensitivities (design/resolve.py prints the new values) |
| `make ltrim-cells` | the trim array's sizing rules (cells/ltrim.spice) evaluated at the RF path's three sizes into cells/ltrim_sized.spice |
| `make layout-png` | the layout plots of the drawn blocks in doc/ |
| `make switch-nodes` | the extracted capacitance of every switch node of the drawn core |
| `make lvlshift-tb` | the level shifter's block bench at the four corners |
| `make logic` | the logic bench around the model and the reset test, in Icarus, on the RTL and on the synthesised netlist |
| `make flow` | the control logic through the kit's stock OpenROAD flow to a routed design (build/flow), slow and fast corners, 5% derate |
| `make model-params` | the model bench at tt, whose parameter file (the codes searched at 2.400, 2.442 and 2.4835 GHz) is committed as `model/params_tt.txt` |
| `make model-records` | the model bench's band set at tt (blocks at every channel code), then the model across 2.2 to 2.7 GHz in every state at the carrier's code and at the channel codes, into `doc/model_records.md` and its plot (outside CI) |
| `make plots` | the datasheet's plots in doc/ from a sign-off run folder (RUN=..., default build/signoff/dumshift/spec) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, with the boundary steps' temperature drift (outside CI) |
| `make temp-table` | the trim code searched from -40 to 125 C at 2.400, 2.442 and 2.4835 GHz, tt, nominal draw: the temperature table's source (outside CI) |
| `make p1db-long` | the P1dB sweep in the application's coupling with each level held four times as long as it took to settle, words 62 (the least P1dB) and 94 (the slowest to settle) at fast_hot (outside CI) |

## Ports

| port | kind | level |
|---|---|---|
| RFIN, RFOUT | RF, 50 ohm, 0 V DC | 1.5 kohm rppd to VSS inside; AC-couple them in the application |
| VDD | analog supply | 3.0 to 3.6 V; bring VDDL up with or before VDD: while VDD is up and VDDL is not, the switch drives are undefined and the selector can draw current from VDD |
| VDDL | logic supply | 1.08 to 1.32 V; up with or before VDD (see VDD) |
| VSS | ground | 0 V |
| word[6:0] | logic input, VDDL | [6:5] quadrant, [4:0] fine code; 6-bit use: word[0] held low, the 6-bit word on word[6:1] |
| trim[5:0] | logic input, VDDL | inductor trim code |
| strobe | logic input, VDDL | rising edge latches word and trim: set up at least 2.0 ns before it and held at least 2.0 ns after it |
| rst_n | logic input, VDDL | low (asynchronous): word 0 (bypass, every fine bit on) and the mid trim code 32 |

word[6:5] selects the quadrant (00 bypass, 01 +90, 10 +180, 11 +270 degrees of
phase advance relative to bypass), and word[4:0] the fine code; phase rises
with the word. The trim code is found once per die at 27 C, VDD 3.3 V and
VDDL 1.2 V from the three quadrant boundary steps of the 7-bit word (words
31/32, 63/64 and 95/96, each aimed at 2.8125 degrees) at 2.400, 2.442 and
2.4835 GHz: a higher code gives more phase lag on every section. A channel
takes the code interpolated in frequency between the two nearest searched
codes, and the system adds the temperature table's offset, saturating at 0
and 63 (datasheet, Trim procedure). The same code serves the 6-bit use.

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE with the reason for each
  size: inductor (model), quadsw, finebank, ltrim, lvlshift (four variants
  that differ in their output buffers), finecore (the drawn core), rfpath
  (the RF path with its level shifters), dumshift (top); ltrim_sized.spice
  is ltrim at the RF path's three sizes in numbers, generated by
  `design/ltrim_cells.py`.
- `layout/`: one KLayout script a drawn block (finecore, quadsw, ltrim,
  lvlshift) from the kit's PCells with explicit wires, on the shared
  primitives of kit.py and shifter.py, and the merge of each extraction's
  parallel fingers (`make blocks`).
- `model/`: the real-number SystemVerilog model and its tt parameters, at
  the codes searched at the three channels.
- `rtl/dumshift_ctrl.sv`: the state register and decode;
  `scripts/v2spice.py` turns its synthesised netlist into SPICE (Makefile).
- `flow/`: the logic's configuration, constraints and run script for the
  kit's stock OpenROAD flow.
- `benches/`: ngspice decks and the RF benches, which search the trim code
  before they measure (p1db and switching in the application's coupling,
  10 pF into 50 ohm at each port); `benches/logic/` holds the Icarus benches of the
  logic; `benches/offline.toml` holds the runs recorded outside CI, the
  model's band set among them.
- `python/dumshift/`: product code for the figures (Touchstone reading,
  phase fit, tone fit, compression, every hv device's voltages, the RF
  switching time), the trim search, the
  channel's code and the temperature table, tested by `tests/`.
- `design/`: the nodal model, the joint solve, the solve again on the extracted path and the trim table.
- `signoff/`: the configurations, the locked limits and the pending list.
- `doc/`: the datasheet, design notes, the design review table, the plots.
