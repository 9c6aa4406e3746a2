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

Every figure below is from the sign-off run of commit 55f109e
(`signoff run signoff/dumshift.toml`, as `make test` runs it): the drawn
five-bit core extracted (capacitance only) and the other blocks at
transistor level from their schematics with their estimated layout loads,
each RF figure at the trim code that the bench's own search found at 27 C
and 2.4 GHz, frozen. The step rows hold 8 fixed-seed mismatch samples a
corner; their range is given. The 6-bit rows are the even words of the same
runs. The datasheet (`doc/datasheet.md`) has every row with its source, the
figures at each channel's code and with the temperature table, the device
voltages and the model's records across the band.

| figure (bench) | limit | tt | slow_cold | fast_hot | skew_cold |
|---|---|---|---|---|---|
| trim code found at 2.400 GHz (sparam) | | 34 | 17 | 55 | 35 |
| 7-bit least step, deg, 8 samples (sparam) | >= 0 | 2.56 to 2.62 | 1.61 to 1.70 | 2.61 | 0.60 to 0.71 |
| 7-bit largest step, deg, 8 samples (sparam) | <= 5.625 | 3.37 to 3.49 | 3.22 | 4.33 to 4.47 | 3.18 |
| 7-bit RMS phase error, deg (sparam) | <= 2.5 (stretch 1.5) | 0.58 | 0.89 | 0.68 | 1.18 |
| 6-bit least step, deg, 8 samples (sparam) | >= 0 | 5.26 | 4.65 to 4.74 | 5.26 | 3.66 to 3.77 |
| 6-bit largest step, deg, 8 samples (sparam) | <= 11.25 | 6.52 to 6.65 | 6.18 to 6.19 | 7.32 to 7.47 | 6.12 |
| 6-bit RMS phase error, deg (sparam) | <= 5 (stretch 3) | 0.58 | 0.88 | 0.69 | 1.18 |
| least return loss, 128 states, dB (sparam) | >= 9 | 12.0 | 12.3 | 11.6 | 11.3 |
| worst S21, 128 states, dB (sparam) | >= -10 | -7.87 | -6.94 | -9.32 | -7.40 |
| S21 peak to peak, 128 states, dB (sparam) | stretch <= 3 | 2.81 | 2.55 | 3.09 | 2.83 |
| input P1dB, least of words 30, 62, 94, 126, dBm (p1db) | >= 0 | 12.1 | 13.4 | 10.8 | 12.2 |
| settling after the strobe, ns (settle) | <= 200 | 127 | 157 | 94.4 | 145 |
| static current, uA (settle) | <= 1 at tt | 0.0074 | 0.00058 | 1.5 | 0.0020 |
| level shifter outputs against the decode (decode) | 0 | 0 | 0 | 0 | 0 |
| phase error of 5 words through the register, odd words among them, deg (function) | <= 11.25 | 1.13 | 1.52 | 0.54 | 2.35 |
| model against the extracted chain, 128 states, deg (model) | <= 1.5 | 0.0076 | 0.0037 | 0.026 | 0.0027 |

The logic's own rows hold once, with no analog corner: the logic bench
around the model has 0 failures and the reset test 0 unknown outputs
(logic), and the kit's stock OpenROAD flow routes the 7-bit register with 0
violations, 1.51 ns of setup and 1.81 ns of hold slack at its slow and fast
corners with a 5% derate (flow). The drawn core's own configuration
(`signoff/finecore.toml`) ends SIGNOFF PASS with each half step of the 32
fine codes between 1.88 and 3.50 deg at every corner (rows 1.81 to 3.81
deg) and the least bit within 0.35% of half of bit 1 (`signoff run
signoff/finecore.toml`, finestep).

Every row of the specification, the 7-bit rows included, is met at every
corner and sample, and both configurations end SIGNOFF PASS; the S21
flatness stretch row is missed at fast_hot (3.09 dB against 3 dB). On the
nominal draw sparam also prints, beside the locked rows, the figures with
the temperature table's code and at 2.421, 2.442, 2.462 and 2.4835 GHz with
each channel's code: at the four corners with the table every 7-bit step
lies within 0.71 to 3.85 deg, the 7-bit RMS error within 0.45 to 1.05 deg
and the least return loss at 11.4 dB or more. The model at tt agrees with
the chain within 0.0076 deg at 2.400, 2.442 and 2.4835 GHz. Several budgets
of the plan are missed (the boundary steps' move per code, the drift at
125 C and 3.0 V with the table, the frozen code's RMS error at 2.421 GHz at
skew_cold, the flatness), and the next revisions' items are not built: all
are on the pending list with their figures.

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
make test    # the tests: pytest and the drawn blocks' sign-off side by side, then the whole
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
| `make p1db-long` | the P1dB sweep with 100 ns at each power, the worst word at fast_hot (outside CI) |

## Ports

| port | kind | level |
|---|---|---|
| RFIN, RFOUT | RF, 50 ohm, 0 V DC | 1.5 kohm rppd to VSS inside; AC-couple them in the application |
| VDD | analog supply | 3.0 to 3.6 V |
| VDDL | logic supply | 1.08 to 1.32 V |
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
  before they measure; `benches/logic/` holds the Icarus benches of the
  logic; `benches/offline.toml` holds the runs recorded outside CI, the
  model's band set among them.
- `python/dumshift/`: product code for the figures (Touchstone reading,
  phase fit, tone fit, compression, device voltages), the trim search, the
  channel's code and the temperature table, tested by `tests/`.
- `design/`: the nodal model, the joint solve, the solve again on the extracted path and the trim table.
- `signoff/`: the configurations, the locked limits and the pending list.
- `doc/`: the datasheet, design notes, the design review table, the plots.
