# dumshift datasheet

dumshift is a 7-bit passive phase shifter for 2.4 GHz on IHP SG13G2. It
covers 360 degrees in 128 states of 2.8125 degrees between 50-ohm ports, for
the beam-steering transmit path. An ambidextrous quadrant selector (bypass,
+90, +180 and +270 degrees of phase advance) is followed by a two-section
lumped-line fine shifter loaded by two 5-bit cross-biased cap_cmim banks.
A 6-bit trim across each of the four lumped inductors cancels the kit's MIM
spread. The switches are sg13_hv NMOS, driven through 1.2-to-3.3 V level
shifters, sized per load, from a state register on the 1.2 V logic supply.

The same IP serves as a 6-bit shifter of 64 states of 5.625 degrees with
word[0] held low: the 6-bit word drives word[6:1], and its figures are the
even words of the 7-bit ones.

Every block of the RF path is drawn and simulated extracted (capacitance
only); the four inductors are lumped models with a Q of 12 and are never
drawn. The blocks, each with its own sign-off configuration (DRC, LVS,
extraction and one row on the block alone):

| block | what it holds | size, um | area, um^2 | on the path | its row (`signoff run signoff/BLOCK.toml`) |
|---|---|---|---|---|---|
| finecore | the fine shifter's two banks and their five level shifters, the shifters' bus shielded | 253.6 x 361.7 | 91,735 | 1 | every fine half step of the core alone within 1.81 to 3.81 deg |
| quadsw | the quadrant selector's eight switches, CX, CY, CZ, CW | 147.0 x 98.1 | 14,417 | 1 | every state's S21 with L1 and L2 between 50 ohm ends at least -5.0 dB: -4.70 dB worst (fast_hot) |
| ltrim_l1, ltrim_l2, ltrim_lf | the 6-bit trim arrays across L1, L2, and Lf1 and Lf2 | 99.9 x 77.6, 106.9 x 73.7, 109.7 x 91.2 | 7,751, 7,875, 10,007 | 1, 1, 2 | the range at the MIM corners against the re-centred range: +0.66% and +0.23% of L_eff to spare |
| lvlshift, lvlshift_x2, lvlshift_x4 | the level shifters outside the core | 40.8, 44.1, 50.7 x 19.4 | 791, 855, 984 | 7, 3, 1 | within 2% of the rail in 40 ns into the real next stage: 34.4 ns worst (fast_hot) |

The drawn blocks on the path add up to 150,877 um^2 (the inductors, the
line returns and the register not counted).

![the drawn blocks: finecore](finecore_layout.png)

![quadsw](quadsw_layout.png)

![ltrim_l1, ltrim_l2, ltrim_lf](ltrim_layout.png)

![lvlshift, lvlshift_x2, lvlshift_x4](lvlshift_layout.png)

## Ports

| port | direction | level | function |
|---|---|---|---|
| RFIN, RFOUT | RF | 0 V DC, 50 ohm | 1.5 kohm rppd to VSS inside each, the line's DC return; AC-couple both in the application |
| VDD | supply | 3.0 to 3.6 V | level shifters and switch drive; bring VDDL up with or before VDD: while VDD is up and VDDL is not, the switch drives are undefined and the selector can draw current from VDD |
| VDDL | supply | 1.08 to 1.32 V | state register and the level shifters' input stage; up with or before VDD (see VDD) |
| VSS | ground | 0 V | |
| word[6:0] | input | VDDL | [6:5] quadrant, [4:0] fine code; for 6-bit use hold word[0] low and drive the 6-bit word on word[6:1] |
| trim[5:0] | input | VDDL | inductor trim code |
| strobe | input | VDDL | rising edge latches word and trim |
| rst_n | input | VDDL | low (asynchronous) loads word 0 and trim code 32 |

## Timing

| parameter | value | unit |
|---|---|---|
| word and trim set-up before strobe's rising edge | 2.0 at least | ns |
| word and trim hold after strobe's rising edge | 2.0 at least | ns |
| settling after the strobe: a node that steps within 2% of its step, a node only disturbed (the line, the selector's inner nodes, the trim channels on a word strobe) within 2% of VDD | 156 at most (slow_cold; limit 200) | ns |
| RF switching time: output phase within 0.5 deg and amplitude within 0.1 dB of settled after the strobe 127 -> 0, a -10 dBm tone held | 85.8 at most (slow_cold; limit 200) | ns |

The settling and switching figures are those of the sign-off run in
Figures (settle, switching) at the four corners.

The decoded controls are registered, so the level shifters see one change
a strobe and never a decode glitch.

## States

| word[6:5] | state | phase relative to bypass | switches on |
|---|---|---|---|
| 00 | bypass | 0 deg | SA, SB |
| 01 | left-handed section | +90 deg | SG, SXB |
| 10 | two right-handed sections | +180 deg | SXG, SYG, SZG, SWG |
| 11 | one right-handed section | +270 deg | SB, SXG, SZG |

word[4:0] sets the fine code. The decode turns a bank bit on (more
capacitance) where the word's bit is 0, so fine code 31 is the least
capacitance and the phase advance rises with the whole word, 2.8125 deg a
step (5.625 deg a step of the 6-bit word). After reset the shifter is in
bypass with every bank bit on.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 125 | C |
| frequency | 2.2 | 2.4 | 2.7 | GHz |
| RF input power, linear operation | | | 0 | dBm |

The sign-off corners are tt (3.3 V, 1.2 V, 27 C), slow_cold (ss, 3.0 V,
1.08 V, -40 C, resistors and MIM wcs), fast_hot (ff, 3.6 V, 1.32 V, 125 C,
bcs) and skew_cold (sf, 3.6 V, 1.08 V, -40 C, resistors wcs).

## Trim procedure

The trim code sets an ltrim array across each of the four inductors. It is
found per die by a production test, follows the channel, and follows the
die's temperature through a table held by the system. A higher code gives
more phase lag on every section.

### The search at 27 C

1. Bring the die to 27 C with VDD at 3.3 V and VDDL at 1.2 V.
2. At the channel's frequency, load code 32 and measure the three quadrant
   boundary steps of the 7-bit word (words 31 to 32, 63 to 64 and 95 to
   96).
3. Every step falls as the code rises, so the code is found by successive
   approximation on the signed errors in six probes: from the largest
   positive and the largest negative distance from 2.8125 deg, each probe
   sets the next bit. The code kept is the probed one whose largest
   distance from 2.8125 deg is least (`python/dumshift/trim.py`).
4. Repeat at 2.400, 2.442 and 2.4835 GHz and store the three codes.

### The channel's code

A channel at the searched frequencies takes its own code. Any other
channel from 2.400 to 2.4835 GHz takes the linear interpolation in
frequency between the two nearest searched codes, rounded half up
(`python/dumshift/channel.py`). The codes fall by about one code every
7 MHz, so a code shared by a group of channels would move the boundary
steps by several degrees at the group's edges.

### The temperature table

The system adds the offset of the die temperature's band to the channel's
code and saturates the sum: code = min(63, max(0, code + offset)). The
table was characterised once at tt on the nominal draw, at 3.3 V and 1.2 V,
by the same search at temperatures from -40 to 125 C (`make temp-table`);
each band takes the offset that most of the three channels found, on the
all-extracted path.

| die temperature | offset, codes |
|---|---|
| -40 C to -5 C | -1 |
| above -5 C, below 35 C | 0 |
| 35 C to below 60 C | +1 |
| 60 C to below 105 C | +2 |
| 105 C to 125 C | +3 |

The code is loaded through trim[5:0] with every word, and the same code
serves the 6-bit use. The locked rows of the specification keep the
stricter use: the 2.400 GHz code frozen at 27 C, every figure at the
corner's own temperature and supplies. The table's use and the channel
codes are printed beside them (section Figures).

The RF benches run this procedure at each corner and mismatch sample, at
27 C, 3.3 V and 1.2 V with the corner's process, resistor and MIM models,
then measure at the corner's own temperature and supplies. The codes found
on the nominal draw:

| corner | 2.400 GHz | 2.421 GHz | 2.442 GHz | 2.462 GHz | 2.4835 GHz | offset at the corner |
|---|---|---|---|---|---|---|
| tt | 34 | 31 | 28 | 25 | 22 | 0 |
| slow_cold | 18 | 15 | 12 | 10 | 7 | -1 |
| fast_hot | 54 | 51 | 47 | 44 | 41 | +3 |
| skew_cold | 35 | 32 | 29 | 26 | 23 | -1 |

At the four corners the code, with the table's offset, sits at least two
codes from either end (57 at most at fast_hot, 2.400 GHz; 6 at least at
slow_cold, 2.4835 GHz). The crossings of the specification's ranges were
searched on the build before the blocks were drawn (at most 57 and at least
5) and not again, and they are not closed: the return-loss row fails at the
bypass state's input at the fast, cold crossing (ff, -40 C, at both ends of
the supply), at the code searched at 27 C and with the table's offset
alike, the input's return loss falling there as the code rises and as the
die cools, and when cold with the MIM at bcs against slow transistors
(section Not met). One code moves the boundary steps by up to 1.33 deg, so
the search leaves each within about 0.67 deg of its aim.

## Figures

All figures below come from one sign-off run, `signoff run
signoff/dumshift.toml` of commit 1dbd276 as CI runs it (`make test`, on a
clean clone). Every block of the RF path is simulated as extracted
(capacitance only, Magic, with its parallel fingers merged into instances
with m=): the selector, the four trim arrays, the eleven level shifters
outside the core and the core. Each RF figure is at the trim code that its
bench's own search found. The step rows hold 8 fixed-seed mismatch samples
a corner.

<!-- figures: begin -->
<!-- generated by scripts/figures.py from the clean-clone CI sign-off run of commit 1dbd276; do not edit by hand -->

| row | figure | limit | unit | tt | slow_cold | fast_hot | skew_cold | source |
|---|---|---|---|---|---|---|---|---|
| step_min | sparam.step_min_deg | >= 0 | deg | 5.23 to 5.32 (8 samples) | 4.51 to 4.63 (8 samples) | 5.3 to 5.31 (8 samples) | 3.34 to 3.48 (8 samples) | sparam, extracted blocks |
| step_max | sparam.step_max_deg | <= 11.25 | deg | 6.39 to 6.49 (8 samples) | 6.13 (8 samples) | 8.29 to 8.49 (8 samples) | 6.07 to 6.09 (8 samples) | sparam, extracted blocks |
| rms_error | sparam.rms_err_deg | <= 5 | deg | 0.586 | 0.617 | 1.32 | 1.07 | sparam, extracted blocks |
| return_loss | sparam.rl_min_db | >= 9 | dB | 9.94 | 9.98 | 9.89 | 9.11 | sparam, extracted blocks |
| s21_worst | sparam.s21_min_db | >= -10 | dB | -8.04 | -7.09 | -9.49 | -7.56 | sparam, extracted blocks |
| p1db | p1db.p1db_min_dbm | >= 0 | dBm | 13.2 | 14.3 | 11.3 | 13.7 | p1db, extracted blocks |
| settling | settle.settle_max_ns | <= 200 | ns | 126 | 156 | 93.7 | 143 | settle, extracted blocks, logic at transistor level |
| static_current | settle.iq_ua | <= 1 | uA | 0.00753 |  |  |  | settle, extracted blocks, logic at transistor level |
| function_tt | function.phase_err_max_deg | <= 11.25 | deg | 1.48 |  |  |  | function, extracted blocks, logic at transistor level |
| function | function.phase_err_max_deg | <= 11.25 | deg | 1.48 | 2.29 | 2.07 | 3.43 | function, extracted blocks, logic at transistor level |
| model_agreement | model.phase_agree_max_deg | <= 1.5 | deg | 0.00611 | 0.00291 | 0.0223 | 0.00227 | model, model against the extracted blocks |
| logic_bench | logic.failures | <= 0 |  | 0 |  |  |  | logic, RTL and synthesised netlist (Icarus) |
| logic_reset | logic.unknown_outputs | <= 0 |  | 0 |  |  |  | logic, RTL and synthesised netlist (Icarus) |
| flow_setup | flow.setup_slack_ns | >= 0 | ns | 1.51 |  |  |  | flow, routed logic (OpenROAD) |
| flow_hold | flow.hold_slack_ns | >= 0 | ns | 1.81 |  |  |  | flow, routed logic (OpenROAD) |
| flow_routing | flow.route_violations | <= 0 |  | 0 |  |  |  | flow, routed logic (OpenROAD) |
| flow_derate | flow.derate_pct | >= 5 | % | 5 |  |  |  | flow, routed logic (OpenROAD) |
| step7_min | sparam.step7_min_deg | >= 0 | deg | 2.25 to 2.36 (8 samples) | 1.57 to 1.69 (8 samples) | 2.63 to 2.64 (8 samples) | 0.313 to 0.41 (8 samples) | sparam, extracted blocks |
| step7_max | sparam.step7_max_deg | <= 5.625 | deg | 3.3 to 3.4 (8 samples) | 3.17 to 3.18 (8 samples) | 5.39 to 5.59 (8 samples) | 3.12 (8 samples) | sparam, extracted blocks |
| rms7_error | sparam.rms7_err_deg | <= 2.5 | deg | 0.591 | 0.638 | 1.31 | 1.08 | sparam, extracted blocks |
| rms_error_stretch | sparam.rms_err_deg | <= 3 (stretch) | deg | 0.586 | 0.617 | 1.32 | 1.07 | sparam, extracted blocks |
| s21_flatness_stretch | sparam.s21_pp_db | <= 3 (stretch) | dB | 2.99 | 2.74 | 3.27 | 3 | sparam, extracted blocks |
| rms7_error_stretch | sparam.rms7_err_deg | <= 1.5 (stretch) | deg | 0.591 | 0.638 | 1.31 | 1.08 | sparam, extracted blocks |
| decode_check | decode.decode_errors | <= 0 |  | 0 | 0 | 0 | 0 | decode, extracted blocks, logic at transistor level |
| rf_switching | switching.switch_max_ns | <= 200 | ns | 67.9 | 85.8 | 47.1 | 82.5 | switching, extracted blocks |

| figure | unit | tt | slow_cold | fast_hot | skew_cold | bench |
|---|---|---|---|---|---|---|
| trim code found by the search |  | 34 | 18 | 54 | 35 | sparam |
| boundary step 31/32, nominal draw | deg | 3.08 | 1.63 | 5.48 | 0.425 | sparam |
| boundary step 63/64, nominal draw | deg | 3.36 | 2.08 | 5.05 | 0.372 | sparam |
| boundary step 95/96, nominal draw | deg | 2.33 | 1.76 | 2.93 | 2.03 | sparam |
| spread of the three quadrant deltas, nominal draw | deg | 1.43 | 1.02 | 3.15 | 1.85 | sparam |
| drift of step 31/32 from 27 C, code frozen | deg | 0 | -1.19 | 2.47 | -2.34 | sparam |
| drift of step 63/64 from 27 C, code frozen | deg | 0 | -1.26 | 1.68 | -1.98 | sparam |
| drift of step 95/96 from 27 C, code frozen | deg | 0 | 0.129 | -0.032 | -0.249 | sparam |
| temperature table's offset at the corner |  | 0 | -1 | 3 | -1 | sparam |
| drift of step 31/32 from 27 C, with the table | deg | 0 | -0.488 | 0.0932 | -1.5 | sparam |
| drift of step 63/64 from 27 C, with the table | deg | 0 | -0.141 | -1.88 | -0.633 | sparam |
| drift of step 95/96 from 27 C, with the table | deg | 0 | 0.236 | -0.376 | -0.189 | sparam |
| largest move of a boundary step per code, searched codes | deg | 1.33 | 1.31 | 1.31 | 1.14 | sparam |
| input P1dB, word 30 | dBm | 18.7 | 18 | 18.7 | 19.3 | p1db |
| input P1dB, word 62 | dBm | 13.2 | 14.3 | 11.3 | 13.7 | p1db |
| input P1dB, word 94 | dBm | 22.8 | 23.3 | 22.2 | 23.3 | p1db |
| input P1dB, word 126 | dBm | 20.3 | 20 | 20.3 | 20.8 | p1db |
| lowest line-node voltage, RF at 0 dBm | V | -0.346 | -0.331 | -0.36 | -0.355 | p1db |
| lowest line-node voltage, RF at the P1dB power | V | -1.98 | -1.97 | -1.96 | -2.06 | p1db |
| lowest line-node voltage over the strobes | V | -0.449 | -0.416 | -0.437 | -0.42 | settle |
| static current | uA | 0.0075 | 0.00066 | 1.7 | 0.002 | settle |

The trim code in use at each channel, nominal draw (sparam): code: 7-bit RMS error (deg), least to largest 7-bit step (deg), least return loss (dB), worst S21 (dB).

| GHz | code | tt | slow_cold | fast_hot | skew_cold |
|---|---|---|---|---|---|
| 2.400 | searched at 27 C | 34: 0.59, 2.33 to 3.36, 9.9, -8.04 | 18: 0.64, 1.63 to 3.17, 10.0, -7.09 | 54: 1.31, 2.63 to 5.48, 9.9, -9.49 | 35: 1.08, 0.37 to 3.12, 9.1, -7.56 |
| 2.400 | with the table's offset | 34: 0.59, 2.33 to 3.36, 9.9, -8.04 | 17: 0.62, 1.87 to 3.20, 10.1, -6.99 | 57: 0.74, 1.49 to 3.11, 9.6, -9.95 | 34: 0.76, 1.27 to 3.10, 9.2, -7.44 |
| 2.421 | interpolated | 31: 0.54, 2.45 to 3.16, 10.0, -7.90 | 15: 0.62, 1.86 to 3.17, 10.0, -6.95 | 51: 1.09, 2.64 to 5.07, 9.9, -9.40 | 32: 1.10, 0.28 to 3.12, 9.2, -7.41 |
| 2.421 | with the table's offset | 31: 0.54, 2.45 to 3.16, 10.0, -7.90 | 14: 0.62, 1.99 to 3.44, 10.1, -6.84 | 54: 0.76, 0.73 to 3.09, 9.7, -9.83 | 31: 0.80, 1.35 to 3.10, 9.2, -7.30 |
| 2.442 | searched at 27 C | 28: 0.54, 2.39 to 3.23, 10.0, -7.74 | 12: 0.59, 1.90 to 3.17, 10.1, -6.78 | 47: 1.21, 2.63 to 5.61, 10.0, -9.15 | 29: 1.13, 0.14 to 3.12, 9.2, -7.26 |
| 2.442 | with the table's offset | 28: 0.54, 2.39 to 3.23, 10.0, -7.74 | 11: 0.61, 2.10 to 3.50, 10.1, -6.70 | 50: 0.73, 1.22 to 3.26, 9.8, -9.56 | 28: 0.79, 1.43 to 3.11, 9.3, -7.14 |
| 2.462 | interpolated | 25: 0.52, 2.52 to 3.34, 10.1, -7.60 | 10: 0.67, 1.68 to 3.18, 10.1, -6.72 | 44: 1.18, 2.63 to 5.54, 10.1, -8.99 | 26: 1.09, 0.32 to 3.12, 9.2, -7.10 |
| 2.462 | with the table's offset | 25: 0.52, 2.52 to 3.34, 10.1, -7.60 | 9: 0.58, 2.03 to 3.16, 10.1, -6.63 | 47: 0.75, 0.74 to 3.18, 9.8, -9.43 | 25: 0.82, 1.47 to 3.11, 9.3, -7.01 |
| 2.4835 | searched at 27 C | 22: 0.51, 2.60 to 3.48, 10.1, -7.45 | 7: 0.65, 1.86 to 3.17, 10.1, -6.59 | 41: 1.02, 2.64 to 5.26, 10.1, -8.88 | 23: 1.17, 0.09 to 3.12, 9.3, -6.98 |
| 2.4835 | with the table's offset | 22: 0.51, 2.60 to 3.48, 10.1, -7.45 | 6: 0.59, 2.12 to 3.18, 10.2, -6.48 | 44: 0.79, 0.31 to 3.09, 9.9, -9.28 | 22: 0.83, 1.45 to 3.11, 9.3, -6.86 |

The largest voltage across each pair of terminals of the hv devices, source and drain taken from the bias at every sample (settle from the reset's release; p1db over the settled windows, at the P1dB power interpolated between the two levels that bracket it), largest over the four words:

| devices, condition | voltage | tt | slow_cold | fast_hot | skew_cold | bench |
|---|---|---|---|---|---|---|
| selector switches, over the strobes | VGS | 3.54 V | 3.21 V | 3.87 V | 3.84 V | settle |
| selector switches, over the strobes | VGD | 3.54 V | 3.21 V | 3.87 V | 3.84 V | settle |
| selector switches, over the strobes | VDS | 3.47 V | 3.17 V | 3.85 V | 3.80 V | settle |
| bank switches, over the strobes | VGS | 3.31 V | 3.01 V | 3.61 V | 3.61 V | settle |
| bank switches, over the strobes | VGD | 3.39 V | 3.06 V | 3.72 V | 3.65 V | settle |
| bank switches, over the strobes | VDS | 0.23 V | 0.24 V | 0.22 V | 0.21 V | settle |
| trim switches, over the strobes | VGS | 3.42 V | 3.12 V | 3.71 V | 3.74 V | settle |
| trim switches, over the strobes | VGD | 3.42 V | 3.12 V | 3.71 V | 3.74 V | settle |
| trim switches, over the strobes | VDS | 0.06 V | 0.05 V | 0.06 V | 0.07 V | settle |
| level shifters, over the strobes | VGS | 3.50 V | 3.14 V | 3.83 V | 3.73 V | settle |
| level shifters, over the strobes | VGD | 3.50 V | 3.14 V | 3.83 V | 3.73 V | settle |
| level shifters, over the strobes | VDS | 3.46 V | 3.13 V | 3.79 V | 3.72 V | settle |
| every hv device, RF at 0 dBm | VGS | 3.43 V | 3.13 V | 3.73 V | 3.72 V | p1db |
| every hv device, RF at 0 dBm | VGD | 3.57 V | 3.25 V | 3.88 V | 3.87 V | p1db |
| every hv device, RF at 0 dBm | VDS | 3.57 V | 3.27 V | 3.87 V | 3.87 V | p1db |
| every hv device, RF at the P1dB power | VGS | 5.13 V | 5.03 V | 5.11 V | 5.60 V | p1db |
| every hv device, RF at the P1dB power | VGD | 7.06 V | 7.07 V | 6.93 V | 7.76 V | p1db |
| every hv device, RF at the P1dB power | VDS | 6.37 V | 6.60 V | 6.32 V | 6.92 V | p1db |
<!-- figures: end -->

The plots are made by `make plots` (`scripts/plots.py`) from the same
run's spec folder, extracted core:

![phase and phase error per word at every corner](sparam_phase.png)

![S21 and return loss per word at every corner](sparam_match.png)

![compression of the four quadrant words at every corner](p1db.png)

![the slowest settling after a strobe, slow_cold](settle.png)

## Across the band

The rows hold at 2.4 GHz, at the code found there. Across the band the
states' delays differ, so with one code the phase error fans out away from
the trimmed frequency. The real-number model with the tt band set of the
model bench (blocks at every code from 22 to 34, extracted core; `make
model-records`, `doc/model_records.md`) gives, with one code (34, found at
2.400 GHz) and with the channel codes (found at 27 C at 2.400, 2.442 and
2.4835 GHz: 34, 28 and 22; interpolated between them, and the nearer end's
code held outside the band):

| frequency | one code: worst / RMS error | S21 | channel code: worst / RMS error | S21 |
|---|---|---|---|---|
| 2.200 GHz | 21.0 / 9.56 deg | -7.3 to -4.8 dB | 34: 21.0 / 9.56 deg | -7.3 to -4.8 dB |
| 2.400 GHz | 1.44 / 0.58 deg | -7.9 to -5.1 dB | 34: 1.44 / 0.58 deg | -7.9 to -5.1 dB |
| 2.442 GHz | 5.28 / 2.30 deg | -8.3 to -5.1 dB | 28: 1.61 / 0.61 deg | -7.6 to -5.0 dB |
| 2.4835 GHz | 9.47 / 4.61 deg | -8.7 to -5.2 dB | 22: 1.73 / 0.66 deg | -7.4 to -4.9 dB |
| 2.700 GHz | 41.9 / 18.6 deg | -12.8 to -5.4 dB | 22: 25.8 / 11.9 deg | -9.6 to -5.1 dB |

With one code the quadrants fan out across the ISM band (4.61 deg RMS at
2.4835 GHz); with the channel's code the RMS error stays within 0.73 deg
from 2.400 to 2.4835 GHz. The transistors give the same picture at every
corner: the sparam bench measures the 128 states at 2.421, 2.442, 2.462 and
2.4835 GHz at each channel's code, with and without the temperature table
(section Figures).

![the model's phase error across the band, every state, tt](model_phase_error.png)

## Model

`model/dumshift_model.sv` is a real-number SystemVerilog model of the
whole IP. It holds the RTL's own register and decode, and returns the
complex gain of the registered state from 2.2 to 2.7 GHz by cascading the
full two-ports of the input line return, the quadrant selector in its
state, the fine shifter at its code (32 fine codes) and the output line
return, at the registered trim code, from the section of its parameter file
for that code (it stops on a code the file does not hold). The model bench
makes the parameter file from block simulations at each corner and compares
the model's phase at 2.4 GHz with the whole extracted chain in all 128 states
(row model_agreement above); at tt it does the same at 2.442 and 2.4835 GHz
at their own codes (within 0.0076 deg), and the committed tt file holds
those three codes.

## Logic

The state register is synthesised to sg13g2_stdcell (29 cells, 16
flip-flops) and simulated at transistor level in the whole-circuit benches.
Its own checks are in the figures above: the self-checking Icarus bench
around the model, which checks the 7-bit decode and the model's 7-bit and
6-bit phase (logic_bench), the reset test on the RTL and on the
synthesised netlist (logic_reset), and the kit's stock OpenROAD flow with
its slow and fast corners and a 5% derate (the flow rows), with strobe
timed at a 200 ns period and the ports' 2.0 ns set-up and hold as input
delays.

## Device voltages

- **The process specification's figure.** The SG13G2 Process Specification
  (section 2.4, HV-NMOS) states a VGS of 3.3 V at most at 27 C for gate
  lengths of at least 0.6 um (section 2.5, HV-PMOS: 3.3 V for at least
  0.5 um). The kit's model card carries safe-operating-area check limits
  of 3.0 V with the check switched off.
- **The kit's practice.** The kit's own IO library runs its hv devices,
  most of them at 0.6 um, from a 3.0 to 3.6 V supply, the same range as
  this IP's VDD.
- **The measured figures.** The table at the end of Figures gives, at every
  corner, the largest VGS, VGD and VDS of every hv device: the selector's,
  bank and trim switches and the level shifters over the strobes (settle),
  and every device at 0 dBm and at the P1dB power (p1db). An on switch has
  its gate at VDD over its 0 V channel, and an off bank, trim or selector
  shunt switch its channel at VDD under a 0 V gate, so every switch holds
  VDD across its gate oxide continuously; the RF swing and the strobes come
  on top. At the P1dB power the line swings several volts and the off
  switches see far more than the rating: P1dB is a figure of the
  compression, not an operating point.
- **The condition within the stated figure.** Only VDD plus the RF peak at
  most 3.3 V is within the process specification's figure: VDD 3.0 V with
  the RF input at 0 dBm at most (the slow_cold column at 0 dBm), not "VDD
  at most 3.3 V" alone. At VDD above 3.0 V, and over the strobes at 3.6 V,
  the devices exceed it; the excess stands on the pending list with these
  figures.

## Not met

Every row of the specification, the 7-bit rows included, is met at the four
sign-off corners and every mismatch sample in the run above, on the
extracted netlists of every block, and all five sign-off configurations end
SIGNOFF PASS. The margins are thin in three places: the largest 7-bit step
at fast_hot (5.59 against 5.625 deg), the least 7-bit step at skew_cold
(0.31 deg) and the least return loss at skew_cold (9.11 against 9 dB). The
S21 flatness stretch row is missed at fast_hot (3.27 dB against 3 dB); the
other stretch rows are met. These items are not met or not built, and stand
on the pending list:

- The hv devices' gate voltages exceed the process specification's 3.3 V
  above VDD 3.0 V, over the strobes and with the RF on (up to 3.88 V at
  0 dBm, 7.76 V VGD at the P1dB power; section Device voltages).
- With the code frozen at 27 C the boundary steps drift by +2.47 deg at
  fast_hot and -2.34 deg at skew_cold against a +/-1.5 deg budget; with the
  temperature table they drift by -1.88 to +0.24 deg at the four corners.
- The least return loss is 9.11 to 9.98 dB at the four corners against the
  plan's 10.5 dB (the bypass state's input, whose node carries the
  switches' junctions); the quadrant deltas spread by up to 3.15 deg at
  fast_hot against the plan's 1.8 deg; one trim code moves a boundary step
  by up to 1.33 deg against the plan's 0.9 deg; the S21 flatness is 3.27 dB
  at fast_hot against the plan's 2.8 dB; the rows are met at the four
  sign-off corners.
- The crossings of the specification's ranges were not run again with the
  blocks drawn, and they are not closed: the return-loss row fails at the
  fast, cold crossing (ff, -40 C, at both ends of the supply) and when cold
  with the MIM at bcs against slow transistors, at the bypass state's
  input, whose node carries the drawn selector's junctions and the trim
  array across L1; the sign-off corners pair fast transistors with 125 C
  only.
- The line returns' R*C and the line junctions' current are not measured.
