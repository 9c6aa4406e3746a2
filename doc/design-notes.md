# dumshift design notes

These notes keep the reasoning behind the element values and every design
failure met on the way, with its cause and fix. Each figure names the run that
made it.

## The trim

The kit moves every cap_cmim by about 10% at its cap corners and leaves the
lumped inductors where they are, so without a trim the quadrant boundary
steps move by 15 to 25 deg. The first cut's three-bit trim, one array shape
for all four inductors, could not cancel it (design review, findings 14, 20
and 21). The trim is now one cell, ltrim, with a size parameter:

- six binary bits, trim[5:0], reset to the mid code 32;
- per bit a cap_cmim, an sg13_hv switch and a cap_cmim, cross-biased like a
  bank bit, top plates on the switch and bottom plates on the line;
- bit n is 12 fF x size x 2^n of plate and 3 um x size x 2^n of switch,
  built from two-finger devices of at most 50 um, because the kit's
  substrate loss per micron grows with the fingers of one device;
- the size is in proportion to 1/L of the inductor across it, so that one
  code moves w^2 L C_t alike in L1 and L2: sizes 0.992 (L1), 0.872 (L2) and
  1.66 (Lf1, Lf2) in the first cut, 1.36, 1.23 and 2.35 today (section The
  range in codes), the fine arrays at 1.22 to 1.26 times the quadrant
  arrays' relative tuning.

The reach, on the nodal model with the tt switch table (`make design`,
design/trim_table.md): the quadrant arrays give +12.0% of the typical L_eff
at the top code with the arrays at MIM 0.9 and -12.6% at the bottom code at
MIM 1.1. The code step is 0.45% of L_eff at MIM 0.9 and at the codes the
search picks, but 0.53% at the top codes at MIM 1.0 and 0.62% at MIM 1.1,
because L/(1 - x) stretches the top of a binary array. The fine arrays step
0.55 to 0.57% by design. One code moves the boundary steps by about -0.56,
-0.72 and -0.08 deg, so quantisation on step 31/32 stays within about
+/-0.37 deg.

Residual on the nodal model at the code the search rule picks, cell values
rounded (design/trim_table.md):

| switches | MIM | code | 15/16 | 31/32 | 47/48 | worst distance |
|---|---|---|---|---|---|---|
| tt | 0.9 | 60 | 6.24 | 5.12 | 5.99 | 0.61 |
| tt | 1.0 | 32 | 5.66 | 5.33 | 5.48 | 0.29 |
| tt | 1.1 | 9 | 5.30 | 5.92 | 4.97 | 0.65 |
| ss | 0.9 | 60 | 5.99 | 4.72 | 6.21 | 0.91 |
| ss | 1.0 | 31 | 6.02 | 5.58 | 5.81 | 0.40 |
| ss | 1.1 | 8 | 5.74 | 6.07 | 5.30 | 0.44 |

Every boundary step is within 1.5 deg of 5.625 deg. At the top code with
the ff switch table at 125 C and 3.6 V, MIM 0.9, fast_hot's rhigh and rppd,
the worst S21 on the model is -9.11 dB, above the -9.3 dB budget of finding
24.

### The search

The code is found as a production test would find it: at 27 C, VDD 3.3 V
and VDDL 1.2 V with the corner's process, resistor and MIM models and the
sample's own mismatch draw, from the three boundary steps at 2.4 GHz
(python/dumshift/trim.py). It is a successive approximation in six probes on
the signed errors, keeping the probed code whose largest distance from
5.625 deg is least. Each RF bench runs it in one ngspice session (pipe
mode), then returns the session to the corner's own temperature and supplies
and measures with the code frozen. Because the session keeps its circuit,
the mismatch draw is the same; the sparam bench probes the frozen code
again after the measurement and prints the difference, 0 deg in every run
so far.

Each state is set by altering the driver sources, with no `reset`: one
state costs about 0.17 s, nearly all of it the operating point of the
extracted chain (2,979 equations, 56 iterations of gmin stepping), whatever
the number of frequency points. The search's 36 states therefore cost 55 to
78% of the 64-state measurement in single runs (sparam at tt), not the half
that finding 23 asks for. Three attempts are recorded:

1. probes at 2.4 GHz alone and states set by altering the drivers, with no
   `reset` a state: 0.35 s a state, 45 to 65%;
2. noopiter and KLU (section CI time): 0.17 s a state, 43 to 75% over
   the sign-off runs of commits 1410500 and d94023f, because the
   measurement's states got cheaper alike;
3. a 1 Gohm rshunt in place of 1 Tohm, so that the direct Newton step
   might converge and the operating point cost a few iterations: it still
   fails after 100 iterations, and gmin stepping still takes 56, from zero
   in every state.

The ratio stays near 36/64 while each state's cost is its own operating
point from zero. It is on the pending list.

## The element values

The joint solve (design/solve.py on the nodal model design/chain.py) finds
L1, L2, Lf, CX, CY, CZ, CW and the fine shifter's fixed caps at trim code 32,
MIM 1.0, with the tt switch table, holding the bank capacitors and all
switch widths at the drawn core's. Its targets are the budgets with margin,
the three boundary steps at 5.625 deg, and the fast_hot top-code loss.

The values were checked on the transistors with `design/onchip.py`: the RF
path with the extracted core, the level shifters and the trim at code 32,
in the eight states that set the quadrant deltas and the fine span. It
runs a Newton step on finite differences if they are off; at tt none was
needed:

| figure | at fine code 0 | at fine code 15 | budget |
|---|---|---|---|
| delta bypass to +90 | 90.14 | 89.67 | 90 +/- 1 |
| delta bypass to +180 | 179.71 | 180.32 | 180 +/- 1 |
| delta bypass to +270 | 269.66 | 270.43 | 270 +/- 1 |

Boundary steps 5.76, 5.67 and 4.96 deg (5.625 +/- 1.5), fine spans 83.9 to
85.2 deg per quadrant (84.4 +/- 1.5).

## The drawn core

finecore is drawn by `layout/finecore.py` from the kit's PCells, with
explicit wires (`make layout`). Four quarters, one a tap, are mirrored about
the core's centre: every bit has one leg in each, the F0 legs NW, the F2
legs NE and the two F1 legs, which are electrically alike, SW and SE, so
every bit's centroid is the centre. Each leg's units form
one block beside its switch, and each switch is a row of 40 um devices
(ng=8), each its own PCell with a substrate tie under it; one ring of dummy
units closes the array. The core is 213 um x 344 um and holds 60 bank
switch devices (512 fingers) and the four level shifters.
`signoff run signoff/finecore.toml`: zero DRC errors, LVS match (235
devices as netgen joins them, 10 ports), 2,280 fF of extracted wiring.

Extracted switch-node capacitance (`make switch-nodes`), the same in every
leg, fF:

| bit | node | to line | to ground | across the switch | to gate | other | total |
|---|---|---|---|---|---|---|---|
| 3 | tap side | 16.2 | 15.0 | 20.2 | 9.8 | 0.0 | 61.2 |
| 3 | ground side | 0.7 | 30.9 | 20.2 | 8.2 | 3.6 | 63.7 |
| 2 | tap side | 8.5 | 7.5 | 10.2 | 4.1 | 2.6 | 33.0 |
| 2 | ground side | 0.4 | 14.7 | 10.2 | 5.1 | 3.7 | 34.1 |
| 1 | tap side | 4.9 | 3.5 | 5.1 | 2.5 | 1.8 | 17.8 |
| 1 | ground side | 0.0 | 9.0 | 5.1 | 2.1 | 1.8 | 18.0 |
| 0 | tap side | 2.7 | 2.6 | 2.5 | 1.3 | 0.9 | 9.9 |
| 0 | ground side | 0.0 | 6.4 | 2.5 | 1.1 | 0.9 | 10.8 |

Most of it is the switch's own drain-source strips, about 0.063 fF per
micron of width, which no layout removes; the joint solve takes the
switches' admittances at their drawn geometry.

## The bank switches as devices of 40 um

Magic extracts each gate finger as a device of its own, but the kit's PSP
model puts one substrate network behind all the fingers of one device
(failure 10). With each bank switch written as one device of up to 64
fingers, the schematic lost bit 3's weight to that network: core-alone
step 7/8 at fast_hot 3.34 deg against the row's 3.625 deg. Each switch is
now 2^n devices of 40 um (ng=8), m= in the schematic and one PCell each
in the layout, as the trim's switches are. The schematic's core-alone
steps, `signoff sim signoff/finecore.toml finestep --schematic`, against
the extraction's (`signoff run signoff/finecore.toml`), deg:

| core alone | fast_hot | tt |
|---|---|---|
| schematic, steps 0/1 to 14/15 | 4.27 to 6.15 (7/8: 4.53) | 4.70 to 6.53 (7/8: 4.85) |
| schematic, fine span | 71.6 | 77.0 |
| extracted, steps 0/1 to 14/15 | 4.10 to 5.49 (7/8: 4.21) | 4.55 to 5.82 (7/8: 4.58) |
| extracted, fine span | 67.5 | 73.2 |

The first redraw took every device's end diffusions to the lower bar, which
is the tap side in bit 2's band: the extra junction there cut bit 2's
weight, and the fast_hot step 3/4 fell from 4.07 to 3.88 deg. The end
diffusions now lie on the ground side in every bit, as the schematic's
source (as=8.5p) does, and step 3/4 is 4.10 deg.

The extraction's fine span is 3.8 deg short of the schematic's at tt;
without the extracted switch-node wiring it is 76.9 deg, so the wiring in
the table above is all of the difference. On the whole chain at tt
(`signoff sim signoff/dumshift.toml sparam --corner tt --samples 0`, with
and without `--schematic`):

| boundary step, deg | 15/16 | 31/32 | 47/48 | trim code | RMS error |
|---|---|---|---|---|---|
| extracted core | 6.07 | 5.99 | 4.79 | 31 | 0.43 |
| schematic core | 6.80 | 7.52 | 3.67 | 26 | 1.33 |

The extracted boundary steps are 0.73 to 1.53 deg from the schematic's,
outside the 0.5 deg that the architecture asks for (section Drawn core).
The single 64-finger device had hidden this: its lost weight happened to
match what the wiring costs the extraction. The element values were solved
on the extracted core, so the schematic now misses them by the wiring, and
the drawn cell's schematic may hold no estimated loads. Three attempts are
recorded:

1. one 64-finger device a switch: within 0.33 deg at tt, but only because
   the schematic's device lost as much weight as the wiring costs;
2. devices of 40 um, as above: 0.73 to 1.53 deg;
3. the strips' estimated capacitance in the bank's schematic: LVS refuses
   the extra capacitors, so it was taken out again.

Nearly all of the gap is the switches' own drain-source strips (about
0.063 fF per micron), which no layout removes. The sign-off simulates the
extracted core, so every RF figure includes them; the schematic's figures
are the ones that miss. It stays on the pending list.

## Crossings

Each block's shortest bench at the crossings of the specification's ranges,
once, outside CI (`make crossings`: `signoff sim benches/offline.toml sparam`
and `settle` at each crossing, nominal draw, extracted five-bit core, commit
9c07d8e; the drift is each boundary step at the crossing less its value at
27 C, code frozen):

| crossing | trim code | 7-bit steps, deg | 7-bit RMS, deg | drift 31/32, 63/64, 95/96, deg | least RL, dB | worst S21, dB | settling, ns | decode errors |
|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 3.6 V / 1.32 V, rhigh and MIM wcs | 13 | 1.07 to 3.21 | 1.23 | -1.39, -1.57, -0.28 | 12.6 | -6.59 | 147.3 | 0 |
| ff, 125 C, 3.0 V / 1.08 V, rhigh and MIM bcs | 55 | 2.60 to 5.92 | 0.97 | +2.92, +2.59, +0.51 | 12.2 | -9.23 | 99.6 | 0 |
| ss, 125 C, 3.0 V / 1.08 V, rhigh and MIM wcs | 13 | 2.61 to 6.42 | 1.68 | +2.57, +3.55, +0.23 | 12.7 | -8.64 | 149.9 | 0 |
| ff, -40 C, 3.6 V / 1.32 V, rhigh and MIM bcs | 55 | 1.29 to 3.26 | 1.50 | -1.54, -1.27, -0.42 | 11.0 | -7.71 | 98.5 | 0 |
| ff, 27 C, MIM wcs | 11 | 2.24 to 3.72 | 0.81 | 0, 0, 0 | 13.2 | -6.76 | 128.3 | 0 |
| ss, 27 C, MIM bcs | 57 | 1.86 to 3.92 | 0.86 | 0, 0, 0 | 11.4 | -8.63 | 119.1 | 0 |

Every 6-bit row holds at every crossing. The 7-bit largest-step row fails
at both hot, low-supply crossings: 5.92 deg (ff) and 6.42 deg (ss) against
5.625 deg, because steps 31/32 and 63/64 drift by 2.6 to 3.6 deg from 27 C
with the code frozen. The on switches' Ron rises with temperature and with
the lower gate drive of 3.0 V, and the search at 27 C and 3.3 V cannot see
it. These cases are kept on the pending list (finding 27); the locked
corners pair heat with the high supply. The idle current at ff and 125 C
is 1.2 uA at 3.0 V, mostly the register's leakage; the specification sets
the static current at typical alone. The level shifters are checked at
every corner by their block bench (`make lvlshift-tb`).

The RF path's crossings were run again on the re-centred trim, with the
temperature table and the channel codes (section The trim in use).

## The benches as the application sees them

In the application the ports are AC-coupled and a tone is present while words
change. The p1db, settle and switching benches are built that way (design
review, findings 26, 29, 30 and 43). Figures below name their runs; the
sign-off figures are in the datasheet.

### P1dB in the application's coupling

The p1db bench (benches/p1db.py, benches/p1db_ports.spice) drives the RF path
through 10 pF from a 50 ohm source into 10 pF and a 50 ohm load; the path's
own 1.5 kohm returns hold the line's DC. The trim code is searched at 27 C
with the coupling capacitors shorted, as sparam sees the ports. Each word's
sweep is one transient whose source envelope is a staircase: every level is
reached by a ramp of three periods and held until the fundamentals of the
output's last two 10-period windows agree within 0.05 dB (the bench fails
otherwise), every level approached from below. The levels are -10 and
0 dBm, a first level about 2 dB under the word's least P1dB seen at tt and
fast_hot, then levels aimed 0.3 dB past the 1 dB point that the last two
predict.

The coupling changes the result. The off switches clip the line's negative
swing and charge the coupling capacitors, so the line biases itself
positive: on word 94 at tt, +0.16 V at 11 dBm, +1.0 V at 17 dBm and +2.6 V
at 23 dBm (exploratory runs). That raises P1dB on the words whose clipping
switches are the selector's and the trim's (30, 94, 126: 18.6 to 23.0 dBm
at tt) and leaves the left-handed word 62 near its DC-coupled figure
(13.05 dBm at tt, 11.44 dBm at fast_hot; `signoff sim
signoff/dumshift.toml p1db --corner tt|fast_hot --samples 0`, before the
level shifters were redrawn). Word 62 now sets the row.

The self-biasing words need 35 to 65 periods a level, which makes the bench
about twice as long as the 10 ns records were. `make p1db-long` (word 94 at
fast_hot, each level held four times as long as it took to settle) gave
22.15 dBm against 21.81 dBm from the same levels as first settled and
21.75 dBm in the normal run: on the self-biasing words the output still
rises 0.05 to 0.08 dB after the 0.05 dB rule is met, so the figure is
pessimistic there by about 0.4 dB. Word 62, which sets the row, settles
within 25 periods and is not affected. On the build with the level shifters
redrawn, `make p1db-long` takes both words at fast_hot (commit 49f8d3a):
word 62 11.3423 dBm from the levels as first settled and 11.3457 dBm held
four times as long (+0.003 dB; 11.34 dBm in the sign-off run), word 94
22.24 against 22.42 dBm (+0.18 dB).

The device voltages at the P1dB power are each device's and the line's,
interpolated linearly in dBm between the two settled levels that bracket the
P1dB, as the P1dB itself is. A record of its own at that power, ramped from
the operating point, held 0.84 to 1.03 dB of compression (a check of the
fit) but built the line's self-bias again and took a third of the bench's
time; it was dropped for CI time.

### Settling by node class

settle (benches/settle_post.py) names two classes at each strobe. A node
steps when its settled level differs from its level at the strobe by more
than VDD/2: switch gates whose bit changes, bank and trim channel nodes
whose switch turns on or off, and the selector's inner nodes X, Y, Z, W
where their level changes (they are cross-biased: X returned to G4, Y and W
to H0, Z to H1). It settles within 2% of its own step. Every other node is
only disturbed (the line, X to W when their level stays, trim channels on
a word strobe, gates and channels whose switch does not change) and
settles within 2% of VDD. The rule agrees with the decode at every node and
strobe (0 of 1,788 disagree, settle at fast_hot). The slowest disturbed
node is the line: F1 at 157.1 ns at slow_cold after the strobe 63 -> 64
that turns all five fine bits on; the slowest stepping node is X at
150.4 ns (slow_cold, 32 -> 31). The line's lowest voltage over the strobes
is printed with its strobe and node: -0.418 V (F1, 63 -> 64, 36.5 ns after
it) at slow_cold, -0.440 V (RFOUT, the same strobe) at fast_hot (settle,
`--samples 0`, before the level shifters were redrawn).

### The RF switching time

The switching bench (benches/switching.sp, switching_post.py) holds a
-10 dBm tone through a strobe on the RF path in the application's coupling,
the decoded drive stepping at the strobe. Each whole period after it is
fitted by least squares on the simulator's own samples with a DC offset and
slope beside the tone, so that the line's return does not leak into the
phasor; the output over the source gives each period's gain and phase. The
settled values are the mean of the last 10 periods before 200 ns, and the
record is refused unless the 10 before them agree within 0.05 deg and
0.01 dB. Four strobes were measured at tt and slow_cold (`signoff sim
signoff/dumshift.toml switching`, three and two strobes a record):

| strobe | tt | slow_cold |
|---|---|---|
| 63 -> 64 (all five fine bits on, the line's deepest dip) | 49.6 ns | 67.9 ns |
| 64 -> 127 (all five fine bits off) | 21.2 ns | 33.3 ns |
| 127 -> 0 (all five on, to bypass) | 69.2 ns | 86.3 ns |
| 0 -> 127 (all five off, from bypass) | 17.9 ns | not run |

The bench in CI applies the slowest, 127 -> 0, at every corner. The line's
dip does not set the switching time: 63 -> 64, with the deepest dip
(-0.40 V with the tone at tt), settles sooner than 127 -> 0 (-0.34 V). At
0 dBm the same records are slower (97, 78 and 72 ns for the first three
strobes at tt): the line's rectified bias moves with the state.

### Device voltages

`dumshift.devices` lists every hv device of a composed deck by ngspice's
flattened node names, the level shifters' included (286 instances, 212
distinct), and takes each device's source and drain from the bias at every
sample (the lower diffusion of an NMOS, the higher of a PMOS): Magic's
extraction names a device's two diffusions in no particular order. settle
prints every device's largest VGS, VGD and VDS over the strobes, and p1db at
0 dBm and at the P1dB power, with the largest of each kind as figures.

### The level shifters kept within their rails

With every device measured, the level shifters were the worst over the
strobes: 4.42 V (VGS and VGD) and 4.08 V (VDS) at fast_hot, 3.55 V at
slow_cold, against 3.87 V on the selector's switches (settle,
`--samples 0`). Two causes:

- **The latch nodes dipped below ground, to -0.46 V.** When IN rises, INB
  falls within 0.1 ns and Y's pull-down lets go; X then falls 3.6 V in about
  0.8 ns while Y is held only by its keeper, whose gate is X (0.3 x 8 um),
  and the fall couples into Y through that gate and 5.1 fF of side-by-side
  X and Y track, until Y's drain junction clamps it.
- **Outputs rose above VDD in the drawn core, by up to 0.48 V.** A shifter's
  two outputs switch about 3 ns apart (the rising one leads, its latch node
  falling through the strong pull-down), and neighbouring bus lines in the
  core were coupled by 85 to 107 fF each (Metal3 at 0.6 um pitch over the
  core's height): the rising line kicks its complement and the next bit's
  line, still held high, above VDD.

Three attempts (the level shifters' configuration and settle at fast_hot):

1. Keepers gated by their own node's buffer output, the X and Y tracks
   apart: the latch low from -0.45 to -0.12 V, no effect on the overshoot;
   it failed the power-up case (160 uA a shifter with VDDL down, against
   0.16 nA) and the skew_cold flip margin.
2. The keeper as a 0.3/0.45 um switch gated by the other node in series with
   a 0.3/8 um device gated by VDD (1/17 of the old keeper's gate area on the
   node), the pull-downs 3.2 um for the flip margin: power-up current back to
   0.17 nA.
3. The core's bus at 1.1 um pitch with a grounded shield between each pair
   of lines: g0 to gb0 from 107 fF to 11 fF, the overshoot from 0.30 to
   0.045 V.

Result: the level shifters' worst 3.835 V (VGS, VGD) and 3.788 V (VDS) at
fast_hot and 3.143 V at slow_cold, below the selector's switches; outputs
within 0.09 V of the rails; the latch's lowest -0.19 V. The lvlshift row
holds (34.35 ns worst, fast_hot, against 40 ns) and finecore's own
configuration passes. The shifters grow by about 21% (lvlshift 791, x2
855, x4 984 um^2) and the core by 10% (91,735 um^2), its width set by the
row of shifters and the wider bus.

## The model

The real-number model (`model/dumshift_model.sv`) gives the complex gain of
the registered state from 2.2 to 2.7 GHz. The register and decode are the
RTL's own instance, and the blocks are picked by the drive patterns q and b
that it puts out. The model cascades four ABCD matrices at 50 ohm: the
input line return as a shunt admittance, the quadrant selector's full
two-port in that q, the fine shifter's in that b, and the output line
return. Between the parameter file's 10 MHz points each S-parameter is
interpolated linearly. The parameter file holds its blocks in sections, one
for each trim code, with the line returns (no trim array) once in a shared
section; the model takes the section of the registered code and stops with
$fatal, naming the code, on any code that the file holds no section for. The
file says which code was searched at which channel, and the carrier's code
(2.4 GHz) is the one that the logic bench loads. Icarus has no unpacked structs, so a complex number
is the bit pattern of its two reals, and it cannot pass a string parameter
on to an instance, so a bench names the parameter file by the macro
MODEL_PARAMS.

The model bench (`signoff sim signoff/dumshift.toml model --corner CORNER`)
searches its own trim code on the chain at 27 C. At the corner it then
measures the chain in all 128 states at 2.4 GHz, and the blocks at the
frozen code from 2.2 to 2.7 GHz, 51 points. At tt on the nominal draw it
also searches the codes at 2.442 and 2.4835 GHz, measures the chain in 128
states at each of those frequencies at its code and the blocks at those
codes, and prints the model's agreement there (phase_agree_2442_deg,
phase_agree_2483_5_deg, trim_code_2442, trim_code_2483_5), which no row
judges. On the re-centred trim (`make model-params`, `signoff sim
signoff/dumshift.toml model --corner tt`) the codes are 34, 28 and 22 and the
model agrees with the chain within 0.0076 deg at all three. The two channels
add about 90 s to the tt run (11 s a search, 25 to 30 s a chain of 128
states, 23 s the blocks at three codes); the other corners are as before. The blocks are cut from the RF
path's own sections at F0 (`python/dumshift/blocks.py`), each with the
path's whole drive, so no element value is written twice. A cut that is not
clean (a block reaching past F0, a wire load on F0 alone) stops the bench.
The block fixtures hold the other block's controls at word 0's patterns.
`make model-params` writes the committed tt parameter file from the bench's
own run: the three searched codes only (850 kB).

From the sign-off run in CI of commit d94023f, extracted core:

| corner | trim code | phase_agree_max_deg | blocks' S21 alone, deg |
|---|---|---|---|
| tt | 31 | 0.0092 | 2.97 |
| slow_cold | 9 | 0.0059 | 4.04 |
| fast_hot | 58 | 0.030 | 2.06 |
| skew_cold | 31 | 0.0032 | 3.02 |

A run of the bench takes 23 to 30 s on a shared machine. The
blocks' S21 multiplied alone would miss the chain by 2.1 to 4.0 deg, over
the specification's 1.5 deg at every corner, because the reflections between
the blocks (design review, finding 10) are only in the full two-ports. The
remaining difference varies smoothly with the state, so it is probably a
coupling between the blocks other than through F0 (the trim drive is shared,
for one) rather than rounding. We have not traced it. Across the band the
model agrees with the sparam bench's own tt run (11 points a state, a
separate simulation) within 0.014 deg and 0.005 dB. That check was run once,
on the core before its switches were split, and is not a committed script.

### Records across the band

`make model-records` runs the model bench with its band set (`signoff sim
benches/offline.toml model_band --corner tt`: the blocks at every code
between those searched at 2.400 and 2.4835 GHz, 13 codes at tt, 3.5 min),
then the model in every state from 2.2 to 2.7 GHz in 5 MHz steps, once at
the carrier's code and once at the channel codes: within the band the
interpolated code of `dumshift.channel.channel_code`, outside it the code
searched at the nearer end, held. It writes `doc/model_records.md` and
`doc/model_phase_error.png`. Phase error is taken against ideal 2.8125 deg
steps, with the offset removed at each frequency:

| span | use | largest RMS error, deg | worst error, deg | S21, dB |
|---|---|---|---|---|
| 2.400 to 2.4835 GHz | one code (34) | 4.61 | 9.47 | -8.73 to -5.06 |
| 2.400 to 2.4835 GHz | channel codes (34 to 22) | 0.73 | 1.79 | -7.87 to -4.88 |
| 2.2 to 2.7 GHz | one code | 18.64 | 41.90 | -12.80 to -4.78 |
| 2.2 to 2.7 GHz | channel codes | 11.94 | 25.84 | -9.59 to -4.78 |

The states' delays differ, so away from the trimmed frequency the error fans
out, most in the two-right-handed states (word[6:5] = 10). With the channel
codes the whole ISM band stays within 0.73 deg RMS, as at the carrier;
outside it the held end code leaves the fan-out of one code, smaller above
the band because that code is the 2.4835 GHz one.

### The planted fault

`tests/faults/fine_bit0_on_quadrant_drive.patch` wires the fine core's bit 0
input to q0 (rh2) in place of b0. In the chain both banks' bit 0 then
follows rh2, while the fine shifter's block is simulated with q0 low. In a
scratch copy at tt the bench gave phase_agree_max_deg = 6.17 deg, with 5.99
to 6.17 deg in words 32 to 47 and within 0.01 deg in the others. A slip
inside one block moves the chain and its block alike, so the model row
catches only a slip in the wiring between the blocks.

## The logic bench

The logic bench (`make logic`) drives the model, whose register and decode
are the RTL's own instance, through strobe at the least setup and hold of
the ports table: word and trim arrive 2.0 ns ahead of the rising edge and
turn to their complements 2.0 ns after it. The strobe is high for 10 ns,
as in the whole-circuit benches, because the ports table sets no pulse
width. After each edge, after the hold, after the falling edge and ahead of
the next edge, q, b and t are compared with the quadrant state table. The
sequences cover:

- all 64 words at the model's trim code, and again in falling order against
  every trim code;
- the trim ends, the mid code, a walking one and a walking zero;
- reset between strobes, a strobe during reset, and reset while strobe is
  high, released before it falls (no load may follow);
- at the model's trim code, the S21 of every word at 2.4 GHz, taken while
  the inputs already carry the complement: each step within 0 to 11.25
  deg, the RMS error within 5 deg and every state's error within 11.25 deg,
  the limits of the step, RMS error and function rows.

The reset test drives strobe, word and trim unknown until reset and the
data unknown outside every setup and hold window, and counts each unknown
output at its checkpoints and at every output change after the first reset.
Both benches run on the RTL and on the synthesised netlist with the kit's
cell models, and each failed check prints one line.

Neither the RTL nor the kit's cell models carry timing (every specify delay
and timing check limit of the cell models is zero). A word just outside the
window, 1.9 ns, is therefore latched as the value present at the edge, and
those cases show only that nothing samples the inputs away from the rising
edge. The real setup and hold margins are the flow's slack rows. Icarus
cannot parse the cell models' ifnone on edge-sensitive paths, so the
netlist is compiled with -gno-specify, which drops only those zero delays.
The benches need Icarus 13, because version 12 leaves the delayed clock and
data of the kit's flip-flops undriven.

## The logic's flow

`make flow` (`flow/run.sh`, the flow bench) takes `rtl/dumshift_ctrl.sv`
through the kit's stock OpenROAD flow, synthesis included, to a routed
design in build/flow, with the platform's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners in every step, so that repair sees both.
The constraints (`flow/constraint.sdc`):

- strobe at 200 ns: the ports table sets no least period or pulse width,
  and a new word is of use only once the last one has settled (the
  settling row, 200 ns);
- word, trim and rst_n: input delays of 198 ns (-max) and 2.0 ns (-min)
  against strobe at the port, the ports table's 2.0 ns setup and hold;
  rst_n's release is timed by recovery and removal in the same window;
- q, b and t: valid 5 ns after the strobe, the register's share of the
  settling budget, into 20 fF (a level shifter's input and its wire); no
  hold requirement, since no clock samples them;
- a 5% derate, early and late, on cell and net delays, in the SDC itself,
  so that every step and the final report time with it.

The flow synthesises the RTL itself; its netlist adds port buffers and a
clock tree that the whole-circuit benches' netlist (`make ctrl`) does not
have. The figures come from the final report (routed, extracted, both
corners in one session), the router's log and the SDC that report read.

| figure | value | path |
|---|---|---|
| worst setup slack | 1.29 ns | rst_n release to b[0], recovery, slow |
| worst setup slack of the data | 1.75 ns | word[5] to q[3], slow |
| worst hold slack | 1.81 ns | trim[1] to t[1], slow |
| router violations | 0 | 4 after the first pass, 0 after the second |
| derate | 5% | without it, 1.34 ns and 1.83 ns |
| cells | 62 | 15 flip-flops, 12 gates, 29 port buffers, 6 in the clock tree |

So the inputs need 0.71 ns of setup and 0.19 ns of hold at the ports
against the 2.0 ns that the ports table gives. One run takes about a
minute on two threads.

## Seven bits

Each fine bank has a fifth bit, a new least bit of half the old bit 0's
weight, so the fine code runs over 32 values and the shifter has 128 states
of 2.8125 deg. The 6-bit shifter is the same IP with word[0] held low: its
figures are the even words of the same runs. The span of fine codes 0 to 31
is 31 half steps (87.19 deg), so the quadrant boundary steps (words 31/32,
63/64 and 95/96) are 2.81 deg, and the trim search now aims them there.

### The least bit

- Bit 0 is one cap_cmim pair of 7.23 um and one 20 um switch (ng=4) per
  leg; bits 1 to 4 are the old bits 0 to 3. The gate rhigh is doubled with
  1/W; the channel returns are bit 1's.
- The half-area plate of 7.30 um gave the drawn bit 0 a weight of +1.66 to
  +2.00% over half of bit 1 (`signoff run signoff/finecore.toml`, finestep,
  `lsb_weight_err_pct`, at the four corners). Cause: a small plate has
  relatively more fringe from TopMetal1 to its Metal5 wiring (4.00 fF on
  the ground side against half of bit 1's 2.58 fF). Fix: 7.23 um plates,
  -0.19% at tt and -0.01% at fast_hot drawn; the schematic alone is then
  1.2% light.
- The drawn core's inner band had no room for bit 0's 33.7 um gate rhigh
  beside its switch (95 um of resistors against 64.8 um of channel). Fix:
  the small bits' rhigh in lanes above and below their switches.
- The lane rhigh's via stacks left Metal2 and Metal3 pads under the least
  area (12 M2.d and 12 M3.d errors, `signoff run signoff/finecore.toml
  --only drc,lvs`). Fix: 0.4 um patches on both layers.
- The script reads every size from the schematic files, so a schematic
  change redraws the core; the GDS did not rebuild on a schematic change
  until the cells were listed as its make sources.

### The joint solve

The nodal model (design/chain.py) now carries the five-bit banks, all 128
states, and the layout loads the selector and the trim arrays will add when
drawn (design review, finding 31): 63 aF/um of switch width across each
selector switch and 47 aF/um to VSS, and the cap_cmim bottom plates of the
selector and the trim arrays (7 aF/um^2 and 28 aF/um of edge). They sit in
cells/loads.spice (design/loads.py), outside the cells that LVS compares;
quadsw gained X, Y, Z and W as ports for them. On the 6-bit values the loads
move the quadrant deltas from 90.14, 89.47 and 90.08 deg to 91.76, 88.26
and 90.25 deg (nodal model, trim code 32), as the review predicted.

The solve (`make design`) targets every step within 2.81 +/- 1.0 deg, the
three boundary steps at 2.8125 deg, return loss 14 dB, worst S21 -7.5 dB,
S21 flatness 2.6 dB and the fast_hot top code's S21 at -9.1 dB. Its figures
on the nodal model (design/trim_table.md), tt switches, MIM 1.0, code 33:
boundary steps 3.30, 2.14 and 2.63 deg, RMS 0.53 deg, deltas 90.54, 89.60
and 89.77 deg, least RL 12.2 dB, worst S21 -7.49 dB; the worst boundary
distance over the MIM corners is 1.24 deg; fast_hot's top code -9.36 dB.

On the transistors with the schematic core (`signoff sim
signoff/dumshift.toml sparam --corner tt --schematic --samples 0`) the same
values found code 33 and gave 7-bit steps of 2.15 to 3.33 deg, RMS 0.55 deg
and a delta spread of 0.83 deg.

The drawn core then moved the deltas to 89.73, 87.75 and 91.08 deg (spread
3.33 deg, tt, code 37): its wiring loads the two right-handed state's middle
node differently from the schematic (finding 22). The transistor-level
Newton of design/onchip.py over all seven quadrant values diverged
(deltas 94, 189 and 274 deg by its third step). Cause: finite differences of
the inductors swamp the small delta errors within its 15% step. Fix: CY
alone, which acts on the two-right-handed state only, 2.06 to 2.00 pF:
deltas 89.72, 89.43 and 89.41 deg (spread 0.31 deg). With the core drawn, tt
found code 37 and fast_hot code 61, against the budget of 4 codes from
either end (finding 34). Fix: all four inductors 2.7% larger, five codes of
L_eff: codes 32, 13, 55 and 32 at tt, slow_cold, fast_hot and skew_cold
(`signoff sim signoff/dumshift.toml sparam --corner tt,slow_cold,fast_hot,skew_cold
--samples 0`).

### The trim range

The channel trim needs the quadrant arrays' bottom code at -17% of L_eff at
MIM 1.1 with the top code still +12% at MIM 0.9 (finding 35). On the nodal
model the arrays large enough for that put so much bottom-plate and
off-switch capacitance on F0, F1 and F2 that the fixed line caps reach their
floor and the sections can no longer be matched. Three attempts, each a
full solve:

| attempt | least RL, dB | RMS, deg | deltas, deg |
|---|---|---|---|
| -17%, fine arrays at 1.2 times the quadrant arrays' size x L | 10.0 | 2.53 | 92.5, 93.5, 88.8 |
| -17%, fine arrays at 1.0 times | 10.9 | 1.45 | 91.9, 91.7, 88.5 |
| -17%, SA 60 um and SB 160 um for a lighter bypass node | 11.0 | 3.73 | 94.4, 94.3, 90.0 |
| -16%, as built otherwise | 10.6 | 1.62 | 91.6, 92.1, 89.0 |
| -15% | 11.4 | 1.02 | 91.0, 91.0, 89.0 |
| -14% (taken) | 12.4 | 0.67 | 90.7, 90.1, 89.4 |

The arrays are sized for -14.1% (design/trim_table.md), and the -17% budget
stays open. The code step is now 0.52 to 0.73% on the quadrant arrays and
0.66 to 0.95% on the fine ones, against 0.5%: L/(1 - x) stretches the top
of a binary array, and with 63 codes no binary array reaches -17% to +12%
with its largest step under 0.65%, even with no fixed capacitance at all.

### Temperature drift

The boundary steps at the corner's temperature less their 27 C values with
the code frozen (sparam's `drift_*` figures), transistors, schematic core,
nominal draw:

| SA, SB | fast_hot 31/32 | fast_hot 63/64 | skew_cold 31/32 | skew_cold 63/64 | S21 flatness at fast_hot |
|---|---|---|---|---|---|
| 100 um, 240 um (kept) | +1.64 | +1.20 | -1.53 | -1.56 | 2.85 dB |
| 80 um, 200 um | +2.09 | +1.29 | -1.92 | -1.64 | 2.57 dB |
| 120 um, 320 um | +1.28 | +1.13 | -1.23 | -1.50 | 3.14 dB |

The drift follows the bypass switches' Ron, which rises with temperature,
and not their junctions: narrower SA and SB, planned to lighten the bypass
node, made it worse. Wider ones bring it within +/-1.5 deg at the locked
corners but miss the flatness stretch row and the 12 dB return-loss budget,
so the widths stay. On the drawn core the drift is +1.60 and +1.10 deg at
fast_hot and -1.49 and -1.46 deg at skew_cold (the run above). The bypass
node keeps about 0.80 pF.

### Level shifters sized per load

The shifter sized for 1 pF and 100 kohm drove GB4 (eight channel returns
of both banks, about 1.5 kohm into 14 pF) to 2% in 110.6 ns at slow_cold,
GB3 in 73 ns, GB2 in 45 ns and TGB5 in 47 ns (all sixteen shifters of the RF
path into their real loads, mos_ss, 3.0 V, -40 C, wcs). Four times the
buffer fingers everywhere left GB4 at 48 ns and slowed the small bits, as
the larger buffer gates load the weak latch PMOS. Fix: four variants of
the one cell that differ only in the output buffers' 2 um fingers (4/2,
8/4, 16/8 and 32/16), each on the load it drives. The block bench (`make
lvlshift-tb`) loads every shifter with its real next stage; the worst 2%
times are 23.8, 30.4, 20.6 and 18.8 ns at tt, slow_cold, fast_hot and
skew_cold, within 40 ns. The finecore's x8 shifter put its output exit
0.06 um from its last PMOS's gate contact (M3.b, `signoff run
signoff/finecore.toml`); the cell is now 0.4 um wider.

The channel returns of bits 3 and 4 reached 30 ns at 1.45x rhigh with the
on-state node's junctions and gate (20.7 ns at tt, 32 ns at slow_cold).
Fix: 6.50 and 3.20 um (21.4 and 10.7 kohm), about 27 ns.

## The trim follows the channel and the temperature

The production test now searches the trim code at 27 C at 2.400, 2.442 and
2.4835 GHz, and any other channel's code is the linear interpolation between
the two nearest searched codes, rounded (`python/dumshift/channel.py`). The
system adds the offset of its temperature band to that code, saturating at 0
and 63. The locked rows keep the stricter use, the 2.4 GHz code frozen at
27 C.

### The range in codes

What the range must give is written in codes at the search's own conditions
(27 C, 3.3 V, the corner's process, resistor and MIM models). At 2.400 GHz
with the MIM at 0.9 the code must sit at most 59, so that the table's +2 and
two codes more fit below 63. At 2.4835 GHz with the MIM at 1.1 it must sit
at least 3, for the table's -1 and two codes. The binding cases are the
crossings rather than the locked corners, since a slow NMOS wants about two
codes more than a fast one at the same MIM: ss with MIM 0.9 at the top, ff
with MIM 1.1 at the bottom. On the 7-bit build the searches gave 57 and 55
at the top (mim_bcs_ss, fast_hot) and stopped at code 1 at the bottom
(mim_wcs_ff and slow_cold at 2.4835 GHz, about -1.9 and +0.2 by
extrapolation), so the span of codes between those cases was four codes too
long and the range was both too narrow and set too high.

The joint solve now centres the typical corner at code 30 of the nodal model
(TRIM_DESIGN in design/chain.py), and the quadrant arrays reach +18% of
L_eff at code 63 with the MIM at 0.9 and -15.2% at code 0 with the MIM at
1.1, both against code 30 (size x L 4.19 nH, 15% more than before). The
solve needed three changes before it matched the sections again, each a full
solve on the nodal model (design/solve.py):

| solve | steps, deg | RMS, deg | least RL, dB | deltas, deg | fast_hot loss, dB |
|---|---|---|---|---|---|
| as before, loss target -9.1 dB at code 63 | 2.27 to 6.13 | 1.97 | 10.4 | 91.83, 92.72, 88.92 | -9.72 |
| loss target at code 59 | 2.54 to 4.88 | 1.18 | 11.2 | 91.28, 91.28, 88.98 | -9.54 |
| and the target at -9.5 dB | 2.61 to 4.27 | 0.77 | 11.9 | 91.03, 90.30, 89.25 | -9.80 |
| and the boundary steps weighted 10 (taken) | 2.62 to 3.30 | 0.69 | 11.7 | 90.43, 90.41, 89.69 | -9.83 |

The fast_hot loss target sat at code 63 of the model, which the bigger
arrays cannot hold at -9.1 dB, and its weight pulled every other value off.
The model's codes sit about four below the transistors' (the drawn core's
wiring, as in finding 22), so its code 59 stands for the transistors' top
code, and -9.5 dB keeps half a decibel to the row. CF0 stays at its 10 fF
floor. The inductors are the solve's own values: the former 2.7% over them
is gone, because the transistors' tt code of 34 is where the margins at both
ends are equal.

The searches on the transistors (`signoff sim signoff/dumshift.toml sparam
--corner tt,slow_cold,fast_hot,skew_cold --samples 0` and `signoff sim
benches/offline.toml sparam --corner` at the six crossings, nominal draw):

| search conditions | corners | 2.400 GHz | 2.442 GHz | 2.4835 GHz |
|---|---|---|---|---|
| tt | tt | 34 | 28 | 22 |
| ss, rhigh and MIM wcs | slow_cold, slow_cold_high, slow_hot_low | 17 | 12 | 6 |
| ff, rhigh and MIM bcs | fast_hot, fast_hot_low, fast_cold_high | 55 | 48 | 42 |
| sf, rhigh wcs | skew_cold | 35 | 28 | 22 |
| ff, MIM wcs | mim_wcs_ff | 16 | 10 | 5 |
| ss, MIM bcs | mim_bcs_ss | 57 | 50 | 43 |

Every code sits within 3 to 59 where it must, with two codes to spare at
both ends (57 against 59 at the top, 5 against 3 at the bottom). The level
shifters still settle within 40 ns into the larger arrays (`make
lvlshift-tb`: worst 30.1 ns at slow_cold), the drawn core with its new CF1
and CF2 ends SIGNOFF PASS (`signoff run signoff/finecore.toml`: half steps
1.88 to 3.50 deg), and the trim cell still follows the nodal model within
0.4 fF (design/char_trim.md).

### The temperature table

The table comes from one run at tt on the nominal draw (`make temp-table`:
the code searched at 3.3 V and 1.2 V from -40 to 125 C at the three
channels), made again on the all-extracted path with the final values of
section The blocks drawn. Against the 27 C codes (34, 28, 22, as before the
blocks were drawn):

| temperature, C | -40, -25, -10 | 0, 10, 27 | 45 | 70 | 85 | 100 | 110, 125 |
|---|---|---|---|---|---|---|---|
| offset at 2.400 / 2.442 / 2.4835 GHz | -1 | 0 | +1 | +2 / +1 / +2 | +2 | +3 / +2 / +2 | +3 |

The bands take the offset that most of the three channels found, each edge
halfway between the temperatures searched, to the nearest 5 C: -1 up to
-5 C, 0 below 35 C, +1 from 35 C, +2 from 60 C, +3 from 105 C (an edge
belongs to the band farther from 27 C). The channels disagree by one code
at 70 and 100 C, so a table of one offset a band leaves up to one code at
some channels. Before the blocks were drawn the same run gave -1 up to
0 C, 0 up to 50 C, +1 from 50 C and +2 from 90 C; with the selector's
switches as devices of their own (SA 60 um, inner nodes to VSS) it gave
-2 at -40 C and +4 at 125 C at 2.400 GHz: the narrower bypass switch
drifted more.

### The move per code

Each boundary step moves 0.75, 1.11 and 0.09 deg per code (31/32, 63/64 and
95/96, at the searched codes: sparam's per_code figures, largest 1.09 to
1.13 deg at every corner and crossing), against the budget of 0.9 deg
(finding 42). The move is the range divided among 63 codes, so it grew with
the range. Three attempts are recorded:

1. the 7-bit build's arrays: 0.95 deg on step 63/64, but the range too
   short for the channel trim;
2. the re-centred arrays: 1.09 to 1.13 deg;
3. the fine arrays' tuning against the quadrant arrays' (0.9 to 1.5 times,
   nodal model, the values held): 0.88 to 1.12 deg on step 63/64, and below
   1.0 times the residual at MIM 0.9 grows to 3.4 to 6.7 deg, so the ratio
   stays 1.2.

The move sets the search's residual, half a code (about 0.55 deg on step
63/64, against the 0.45 deg in the boundary-step budget). A seventh trim bit
would halve it; it stays on the pending list.

### The trim in use

sparam prints on the nominal draw, beside the locked rows, the same figures
with the table's code at 2.4 GHz and, with and without the table, at 2.421,
2.442, 2.462 and 2.4835 GHz (the datasheet's section Figures). At the four
locked corners with the table every step lies within 0.71 to 3.85 deg, the
7-bit RMS error within 0.45 to 1.05 deg, the least return loss at 11.38 dB
and the worst S21 at -9.57 dB (fast_hot, code 57); the drift of the boundary
steps from 27 C is within +0.26 and -0.83 deg, against +1.77 and -1.63 deg
with the code frozen. With the code frozen the 7-bit RMS error reaches
1.27 deg at skew_cold at 2.421 GHz, over the 1.2 deg budget.

At the crossings (`signoff sim benches/offline.toml sparam`, nominal draw)
the table brings the hot, low-supply cases back within the locked rows: the
largest 7-bit step at ss, 125 C, 3.0 V is 5.58 deg with the table against
7.66 deg frozen, and 4.24 against 5.85 deg at ff. Their drift with the table
is still +1.27 to +1.78 deg at ss and up to +1.60 deg at ff, over the
+/-1.5 deg budget, and the 7-bit RMS error at ss is 1.46 to 1.74 deg with
the table: the table is characterised at 3.3 V, and at 3.0 V the drift is
about one code more. With the code frozen the 7-bit RMS error at the
crossings reaches 1.21 to 1.22 deg at ss, -40 C, 3.6 V, 1.21 deg at ff,
125 C, 3.0 V, 1.28 to 1.66 deg at ff, -40 C, 3.6 V and 1.93 to 2.24 deg at
ss, 125 C, 3.0 V. At ff, -40 C, 3.6 V the least return loss is 10.49 dB
frozen and 10.54 dB with the table (budget 10.5 dB) and the 7-bit RMS error
with the table 1.08 to 1.41 deg. These stay on the pending list.

The crossings, sparam alone (`signoff sim benches/offline.toml sparam
--corner slow_cold_high,fast_hot_low,slow_hot_low,fast_cold_high,mim_wcs_ff,mim_bcs_ss`,
nominal draw, commit 26ad780's values; settle was not run again at them).
Codes at 2.400 and 2.4835 GHz; 7-bit steps at 2.4 GHz; 7-bit RMS over the
five channels; drift of steps 31/32, 63/64, 95/96 from 27 C; least return
loss with the code frozen; worst S21 with the table:

| crossing | codes | frozen: steps, deg | frozen: RMS, deg | frozen: drift, deg | offset | table: steps, deg | table: RMS, deg | table: drift, deg | least RL, dB | worst S21, dB |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 3.6 V / 1.32 V, rhigh and MIM wcs | 17, 6 | 0.98 to 3.25 | 1.00 to 1.22 | -1.48, -1.71, -0.28 | -1 | 1.73 to 3.23 | 0.89 to 1.02 | -0.72, -0.60, -0.18 | 12.15 | -6.72 |
| ff, 125 C, 3.0 V / 1.08 V, rhigh and MIM bcs | 55, 42 | 2.59 to 5.85 | 0.83 to 1.20 | +3.13, +2.86, +0.58 | +2 | 2.62 to 4.24 | 0.58 to 0.71 | +1.60, +0.79, +0.37 | 11.94 | -9.88 |
| ss, 125 C, 3.0 V / 1.08 V, rhigh and MIM wcs | 17, 6 | 2.53 to 7.66 | 1.93 to 2.24 | +2.72, +3.86, +0.24 | +2 | 2.37 to 5.58 | 1.46 to 1.74 | +1.27, +1.78, +0.08 | 13.16 | -8.98 |
| ff, -40 C, 3.6 V / 1.32 V, rhigh and MIM bcs | 55, 42 | 0.98 to 3.08 | 1.28 to 1.66 | -1.66, -1.39, -0.45 | -1 | 1.76 to 3.16 | 1.08 to 1.41 | -0.88, -0.28, -0.33 | 10.49 | -7.92 |
| ff, 27 C, MIM wcs | 16, 5 | 1.83 to 3.83 | 0.85 to 0.86 | 0, 0, 0 | 0 | as frozen | as frozen | 0, 0, 0 | 12.86 | -7.05 |
| ss, 27 C, MIM bcs | 57, 43 | 2.10 to 3.72 | 0.65 to 0.93 | 0, 0, 0 | 0 | as frozen | as frozen | 0, 0, 0 | 10.91 | -9.03 |

## The blocks drawn

The quadrant selector, the three sizes of trim array and the three level
shifters used outside the core are drawn by one short KLayout script each
from the kit's SG13_dev PCells, with explicit wires (layout/quadsw.py,
layout/ltrim.py, layout/lvlshift.py, on the primitives of layout/kit.py
and layout/shifter.py that finecore.py shares). Each script reads every
size from its schematic and stops on anything its floor plan cannot hold.
Each block has its own kind-analog configuration with one row, and
`signoff/dumshift.toml` gives every block its layout key, so that every RF
figure is on extracted netlists; the estimated strip, wiring and plate
loads (cells/loads.spice, design/loads.py) are gone.

| block | size, um | area, um^2 | its configuration's row (figure, run) |
|---|---|---|---|
| quadsw | 147.0 x 98.1 | 14,417 | every state's S21 with L1 and L2 between 50 ohm ends at least -5.0 dB: -4.70 dB worst (left-handed, fast_hot; `signoff run signoff/quadsw.toml`) |
| ltrim_l1, ltrim_l2, ltrim_lf | 99.9 x 77.6, 106.9 x 73.7, 109.7 x 91.2 | 7,751, 7,875, 10,007 | the range at the MIM corners against the re-centred range: margin +0.66% of L_eff (top, fast_hot) and +0.23% (bottom, slow_cold) (`signoff run signoff/ltrim.toml`) |
| lvlshift, lvlshift_x2, lvlshift_x4 | 36.0, 39.3, 46.0 x 18.2 | 655, 716, 836 | every shifter outside the core into its real next stage within 2% of its rail: 35.3 ns worst (G4, which also returns X, fast_hot) against 40 ns (`signoff run -j 4 signoff/lvlshift.toml`) |

The level shifters were later redrawn with new keepers and the core's bus shielded (section The level shifters kept within their rails): lvlshift 791, x2 855, x4 984 um^2, finecore 91,735 um^2.

The selector's switches are devices of at most 50 um, each its own PCell
with its own substrate tie, and m= in the schematic (SZG 588 um and SYG
736 um: 590 and 740 um split into no equal devices with an even number of
fingers on the 10 nm grid). The trim arrays' schematic is
cells/ltrim.spice's own sizing rules evaluated at each size into numbers
that LVS compares (design/ltrim_cells.py, `make ltrim-cells`, generated
into cells/ltrim_sized.spice). The level shifters' sizes are unchanged:
the lvlshift row holds at every corner.

### Solved again on the extracted path

The first sparam run on the all-extracted path (tt, nominal draw,
`signoff sim signoff/dumshift.toml sparam --corner tt --samples 0`) found
code 34 but deltas of 94.2, 90.0 and 86.8 deg (spread 7.4 deg), 7-bit
steps from -0.58 to 6.18 deg and a least return loss of 8.35 dB, under the
9 dB row. The return loss was the bypass state's input (word 0). Single
states on the transistors (word 0, tt, code 34, one `sp` point at
2.4 GHz, scratch decks with each block as schematic or extraction):

| selector | trim arrays | input return loss, dB |
|---|---|---|
| schematic, one device a switch (before this build) | schematic | 14.21 |
| schematic, devices of at most 50 um | schematic | 11.14 |
| schematic, devices of at most 50 um | extracted | 9.89 |
| extracted | schematic | 9.27 |
| extracted | extracted | 8.35 |
| schematic, SA 70 um | extracted | 11.10 |
| schematic, SA 60 um | extracted | 11.76 |

Most of the loss of match is the switches' junctions: the kit's PSP puts
one substrate network behind all fingers of one device, so the one-device
switches of the earlier schematic hid most of their junction capacitance
(design/char_switch.py: 0.05 mS per 100 um on a 148-finger device against
0.41 mS on a 20-finger one). Drawn as devices of 50 um with their own ties,
the switches show it, and the off shunt switches' junctions reach the line
through CX, CY and CZ. The rest is the wiring of the two drawn blocks. The
nodal model (design/chain.py) now takes each selector switch as its share
of 40 um devices and carries the drawn blocks' extraction (the selector's
wiring beyond the strip estimates, each trim array's strap and the strips
and node wiring of its switches); on it, 30% less width on SA gives the
bypass state 1.35 dB, on any other switch at most 0.28 dB.

SA at 60 um (two devices of 30 um) gave the bypass state its return loss
back (10.27 dB at tt after the values were solved again, below), but its
Ron, which rises with temperature, moves the bypass state's phase by about
Ron^2/(w L1): with the code frozen at 27 C, as the locked rows use it, step
31/32 moved +3.30 deg at fast_hot and -2.85 deg at skew_cold, and the first
clean-clone CI run on the extracted path (commit 51e016e) failed the 7-bit
step rows there (largest step 5.72 deg at fast_hot, least -0.40 deg at
skew_cold). The two rows pull SA's width apart: the return loss wants it
narrow, the drift wide. Two changes take both:

- **The inner nodes cross-biased**, as the banks' off switches are: X
  returns through its rhigh to G4 (at VDD only in bypass, where SXB and SXG
  are both off), Z to H1 and Y and W to H0, the complements of G1 and G0
  from the same level shifters. The off shunt switches' drain junctions are
  then reverse-biased by VDD. On the schematic selector (word 0, tt, code
  34, the scratch decks above) this gave the bypass state 0.8 dB: 9.97 to
  10.80 dB with SA 100 um, 11.90 to 12.71 dB with SA 60 um.
- **SA 75 um** (two devices of 37.5 um) and the boundary steps aimed for
  their drift: design/resolve.py aims steps 31/32 and 63/64 at 3.4 deg and
  95/96 at 2.2 deg at 27 C, so that the first two, which drift, sit in the
  middle of the 0 to 5.625 deg window at fast_hot and skew_cold, while the
  search's balance of the signed errors finds the same code.

The values were solved again on the transistors (design/resolve.py, `make
resolve`): the sparam bench's boundary steps and deltas at tt, moved to
code 34 by the model's move per code, and one damped Newton step on CX,
CY, CZ, CW, CF1, CF2, Lf and L1 with L2, with the nodal model's
sensitivities (an undamped step sent CW to nothing and CF2 to 4 pF: the
six figures hardly see CW). Each step was followed by the same sparam run
(`signoff sim signoff/dumshift.toml sparam --corner tt --samples 0`), and
the corners by `--corner fast_hot,skew_cold,slow_cold`:

| values | code at tt | boundary steps at tt, deg | deltas at tt, deg | least RL, dB | step 31/32 drift at fast_hot / skew_cold, deg | least 7-bit step at skew_cold, deg |
|---|---|---|---|---|---|---|
| the 16th issue's, SA 100 um | 34 | 6.18, 2.91, -0.58 | 94.2, 90.0, 86.8 | 8.35 (tt) | | |
| SA 60 um | 38 | 6.60, -1.18, -1.26 | 96.9, 88.1, 88.4 | 9.93 (tt) | | |
| first step: L1, L2 +5.2%, Lf -0.9%, CX +13%, CZ -10% | 35 | 3.04, 2.14, 2.59 | 91.0, 89.0, 89.7 | 10.22 (tt) | | |
| second step (CI run of 51e016e) | 34 | 2.67, 3.21, 2.93 | 90.4, 89.8, 89.7 | 9.30 (skew_cold) | +3.30 / -2.85 | -0.40 |
| cross-biased, SA 80 um, one step | 33 | 2.89, 2.79, 3.87 | 90.2, 89.2, 90.5 | 9.01 (skew_cold) | +2.32 / -2.19 | 0.02 |
| SA 75 um, one step aimed (these values) | see the Figures of the datasheet | | | | | |

The trim arrays' sizes follow the inductors (size x L held at 4.39 nH or
more, the range row's), so ltrim_l1, ltrim_l2 and ltrim_lf are 1.41, 1.28
and 2.48. The boundary steps now move 0.7 and 1.1 to 1.4 deg a code (steps
31/32 and 63/64), more than before: the trim-step item of the pending list
carries it.

## Failures

1. **Trim level shifters shorted input to output (rfpath).** The mismatch
   samples of the first sparam run gave steps from -63 to +72 deg. Cause:
   SPICE names are case-insensitive, and rfpath had both the ports t2..t0
   and the shifter outputs T2..T0. Fix: the outputs are TG and TGB.
2. **wrs2p wrote no Touchstone file.** ngspice 45's `sp` makes no `Rbase`
   vector. Fix: `let Rbase = 50` before each `wrs2p`.
3. **The p1db sweep began at -18 dBm.** `compose powers values -10 -6 -2`
   is one expression to ngspice. Fix: the sweep now lives in the bench's
   Python, which sets each power itself.
4. **Level shifter settling at slow_cold.** 4 um / 2 um output buffers
   settled in 9.71 ns against the 10 ns budget. Fix: 8 um / 4 um, 6.3 ns.
5. **Level shifter current with VDD up and VDDL down.** 75 to 227 uA per
   shifter until VDDL arrived. Fix: weak cross-coupled hv NMOS keepers,
   drawn 0.3 um / 8 um (the kit's least hv width at the first cut's 0.15/4
   ratio), and 3 um pull-downs.
6. **Synthesis left the register's outputs undriven.** Fix:
   `read_liberty -lib` before synthesis.
7. **The function bench took about an hour.** Fix: the tone is a burst
   around each measured window, with `.option trtol=1`.
8. **The function bench's port timing was not what it stated.** Fix: word,
   trim and strobe from PWL sources through 1 kohm.
9. **Settling at slow_cold: 200.3 ns.** Cause: the line's return, 2 kohm
   rppd with the application's 10 pF coupling, and trim bit 2's bias. Fix:
   1.5 kohm line returns.
10. **The nodal model's switch did not scale with width.** The first cut's
    quadrant deltas were 86.4, 87.7 and 93.3 deg on the transistors against
    90 on the model. Cause: the kit's hv NMOS puts one substrate resistance
    of about 0.002 ng/W behind all the junctions of a device, so a switch
    of many fingers does not scale from a 100 um one (on-state junction
    susceptance 0.41 mS per 100 um at 100 um, 0.05 mS at 740 um). Fix: each
    switch is characterised at its own width (design/char_switch.py).
11. **The rhigh's own capacitance weakened the small trim bits.** The LSB's
    weight fell to 0.58. Cause: a 600 kohm channel rhigh puts about 10 fF
    on a 12 fF node. Fix: each bias resistor solves R (C + k R) = tau, and
    the small bits' plates are enlarged for what does not scale.
12. **The small trim bits' gates missed their time budget.** The 20 kohm x
    (100 um / W) rule gave the LSB 11 ns at 1.45x rhigh. Fix: every gate
    rhigh from the same rule at 4.5 ns.
13. **The first trim missed the fast_hot S21 budget.** -9.57 dB at the top
    code. Cause: 5 um fingers carry a lossy substrate shunt, and their off
    drain-source capacitance cut each bit's weight. Fix: two-finger
    devices at 3 um per 12 fF, and the fast_hot loss as a solve target.
14. **The solve left the boundary steps apart.** 1.45 deg residual at MIM
    0.9. Fix: the three boundary steps as solve targets.
15. **rhigh is about 9.5% above the cells' first figures.** The kit's rhigh
    at 0.5 um width is 3238 ohm/um (it applies xw = -0.04 um), not
    2957 ohm/um. Fix: the model uses drawn lengths.
16. **Level shifter DRC and LVS in the drawn core.** The PCells draw their
    active area in pieces, and F0's exit went to F2's strap. Fix: merged
    extents, and the right strap.
17. **The tap capacitors had their top plate on the tap** (finding 16).
    Fix: flipped in the schematic and drawn so.
18. **The extraction named the symmetric legs' nets by place.** The
    benches probe every switch node by its schematic name. Fix: a text
    label on every probed net in the top cell; the bank nets read
    xba_n0aa in the flat netlist.
19. **The sparam session ran out of memory.** ngspice kept every analysis
    as a plot, about 97 MB each with the extracted core. Fix: `destroy all`
    after each analysis.
20. **A false operating point in one mismatch sample.** At slow_cold,
    sample 5, the search found code 32 and the step rows failed (-14.1
    deg). Cause: the direct Newton step converged to 32.7 V on a bank gate
    drive; the extraction leaves metal pieces tied to ground only through
    1e15 ohm. Fix: `.option rshunt=1e12` in the RF benches' fixture.

21. **The long P1dB record stopped after 600 s.** The session waited at
    most 600 s for each ngspice answer, and a 100 ns transient of the
    extracted chain takes longer. Cause: a wall-clock limit of the bench's
    own on top of signoff's bench time-out. Fix: the bench sets none; the
    time-out is signoff's alone.
22. **The function bench overran its 30 minutes at slow_cold.** With the
    extracted core the whole circuit takes 14 min at tt and over 30 min at
    slow_cold on a loaded machine. Fix: the tone bursts are 10.5 ns instead
    of 17 ns (a 12-period window, 3 ns of full tone ahead of it), the
    largest step between bursts 1 ns, and the time-out 60 minutes;
    slow_cold then took 24.4 min with three other runs beside it
    (phase error 0.90 deg).

23. **The stock power grid did not fit the logic's core.** At 30%
    utilisation the 820 um^2 of cells gave a core 51.8 um wide, and the
    platform's TopMetal1 straps (13.6 um offset, 40 um in all) stopped the
    flow with PDN-0185. Fix: 20% utilisation, a core of about 62 um.
24. **The first level shifter bench printed every time as 0.** `strcut`
    is not an ngspice command. Fix: one loop per variant, the rail read
    from the final state, and `make lvlshift-tb` failing on an error line
    or a missing figure.
25. **settle and p1db gave no value with the schematic core.** They named
    the bank nodes only as the flat extraction does (`xba_n0aa`), while the
    schematic keeps `xba.n0aa`. Fix: settle saves both forms and its post
    reads either; p1db picks the form from the netlist.
26. **signoff found no variant of the level shifter.** It takes only a
    cell's own subcircuit from its file. Fix: each variant is a cell of the
    configuration, from the same file.
27. **The model bench could not cut the RF path.** One subcircuit of
    estimated loads spanned both blocks. Fix: selector_loads and
    fine_loads, one for each side of F0.
28. **The model bench labelled a schematic run as extracted.** signoff
    writes the netlist without comments, so the comparison with the
    schematic's text never matched. Fix: the statements alone are compared.
29. **The level shifter bench stopped at its first corner.** ngspice
    found no subcircuit selector_loads. Cause: rfpath instantiates the
    estimated loads of cells/loads.spice, which the block bench did not
    include. Fix: the bench includes it.
30. **sparam failed at two crossings on the channel figures.** Two
    channels that share one code are measured in one sweep of each state,
    and ngspice 45's linear sweep of two points gives one point. Fix: such
    a sweep takes three points, and the reader fails on any printed
    frequency other than the ones wanted.
31. **The re-centred solve left the sections unmatched.** RMS error
    1.97 deg and least return loss 10.4 dB on the nodal model. Cause: the
    fast_hot loss target at the model's code 63, which the larger arrays
    cannot meet, outweighed the phase terms. Fix: the target at the model's
    code 59 (the transistors' top code) and -9.5 dB, and the boundary steps
    weighted 10 (section The range in codes).

32. **The drawn trim arrays missed the re-centred range.** The extraction
    gave +17.5% at MIM 0.9 and -14.7% at MIM 1.1 against +18.0% and
    -15.2% (`signoff run signoff/ltrim.toml`). Cause: the kit PCell's
    drain-source strips across each switch (0.053 fF/um) raise code 0's
    transfer, and each switch node's wiring lowers code 63's. Fix: the
    nodal model's arrays carry both (design/chain.py, TRIM_STRIP and
    TRIM_WIRE), which asks for size x L of 4.34 nH; the arrays are drawn at
    4.39 nH: margins +0.56% and +0.16%.
33. **The drawn trim arrays' line nodes carried 37 to 46 fF.** Cause:
    Metal5 straps under the TopMetal2 and full-width plate runs. Fix:
    TopMetal2 straps alone, one via stack a plate, 2 um Metal5 runs: 29 to
    36 fF.
34. **DRC slivers in the trim arrays.** Cause: 5 nm offsets between the
    PCells' snapped origins and wires placed from off-grid centres
    (Gat.b, M1.a, TM1.b), and Metal2's least area at the Metal1 to Metal3
    vias. Fix: the rows' and plates' origins on the grid, 0.4 um Metal2
    pads.
35. **The selector's mirrored rows left a gap.** The mirror was taken
    about the block's origin instead of the pair's shared drain bar. Fix:
    mirrored about the bar.
36. **The selector's gate resistor ran into a neighbour's ties** (DRC
    Act.c, Sal.c, Cnt.f). Fix: in blocks of several rows the gate resistor
    stands upright beside a Metal2 riser, and SXG is mirrored so that its
    gate end faces west.
37. **TopMetal1 spacing at the selector's capacitors (TM1.b).** The kit's
    cmim PCell does not keep its TopMetal1 at one inset from the MIM (0.105
    um on CY, -0.055 um on CZ). Fix: the script reads it from the PCell.
38. **LVS short of G1 to VSS in the selector.** SXG's G1 drop landed on
    the VSS pin stub. Fix: the pins are placed clear of every drop.
39. **The selector's junctions were 10% low in the schematic.** The
    finebank's convention (0.34 um on every strip) differs from the drawn
    strips (0.34 um at the ends, 0.38 um between gates). Fix: the
    schematic takes the drawn strips, and the script fails if they differ
    by more than 1%.
40. **The bypass state's return loss fell to 8.35 dB on the extracted
    path** (section Solved again on the extracted path). Cause: the
    selector's switches as devices of their own show their junctions,
    which the one-device schematic hid, and the drawn blocks' wiring. Fix:
    SA 60 um and the values solved again: 10.27 dB at tt.
41. **The deltas spread 7.4 deg on the extracted path.** Cause: the
    selector's junctions and the arrays' wiring load the three quadrant
    states unequally. Fix: design/resolve.py, two steps: 0.68 deg.
42. **SA at 60 um broke the 7-bit step rows at fast_hot and skew_cold.**
    Clean-clone CI of 51e016e: largest step 5.72 deg at fast_hot, least
    -0.40 deg at skew_cold, code frozen. Cause: the narrower SA's Ron,
    rising with temperature, moves the bypass state's phase (step 31/32
    +3.30 and -2.85 deg). Fix: the selector's inner nodes cross-biased (its
    off shunt switches' junctions reverse-biased, 0.8 dB of return loss),
    SA 75 um, and the boundary steps aimed for their drift.
43. **The model fault's patch no longer applied** in that CI run: rfpath's
    lines had moved. Fix: the patch made again on the new lines.
44. **A clean-clone CI run passed in 150 s without the whole run.** The
    whole configuration's run was a phony target of the pattern rule
    `signoff-%`, and make takes no pattern rule for a phony target, so it
    did nothing and said nothing. Fix: a static pattern rule names every
    configuration's run.
45. **The switching bench's settled phase rippled by 0.2 deg.** At steps
    of 20 ps (1/21 period) the truncation-error control left a numerical
    ripple of about 0.2 deg on the per-period phase, and the switching time
    came out 123 to 134 ns against about 50 ns at 10 ps (tt, 0 dBm and
    -10 dBm records); a looser truncation factor (30) left 0.8 deg. Fix:
    steps of at most 10 ps and ngspice's default factor: 0.05 deg a period.
46. **VGS and VGD were swapped on extracted devices.** Magic names a
    device's two diffusions in no particular order (the drawn output
    buffers' NMOS come out with VSS as the drain), so the netlist's order
    said nothing about which gate voltage was VGS. Fix: source and drain
    from the bias at every sample (dumshift.devices.oriented).
47. **settle's post stopped on a missing level-shifter node** (xdut.xrf.nc4),
    then on the new keeper nodes. Fix: settle.sp saves every terminal of
    every hv device, both name forms of the drawn core's; a missing one
    fails the post.
48. **The level shifters reached 4.42 V** (section The level shifters kept
    within their rails). Fix: keepers as series pairs, pull-downs 3.2 um,
    the core's bus shielded at 1.1 um pitch.
49. **The first keeper fix drew 160 uA a shifter at power-up** (VDDL down, a
    latch node left half way let go). Fix: the keeper's series device gated
    by VDD.
50. **The shielded bus shorted bank nodes to ground and left an open (LVS),
    then failed DRC minimum area on Metal2 and Metal4.** A wider ground
    strap touched bit 4's bar stacks; Metal2 was drawn on one side of its
    line only. Fix: the strap capped at 13.5 um, Metal2 drawn on either
    side, small pads at the shields' vias.
51. **The core kept a stale drawing of its shifters.** The rule for
    build/layout/finecore.gds did not depend on layout/shifter.py and
    layout/kit.py. Fix: it does.
52. **The p1db bench's pauses dropped the save list, its trim search ran on
    10 pF, and ngspice's vector slices read wrong.** `delete all` at a pause
    also cleared the saved nodes; the search conditions' reset undid the
    coupling capacitors' short; cutting vectors to a time range in
    ngspice-45 returned garbage. Fix: only the pause is deleted, the short
    follows the reset and is checked, the device nodes are written whole to
    a binary file and cut in Python.
53. **A step down in power settled falsely.** On word 94 at fast_hot, from
    20 to 15 dBm the windows agreed within 0.01 dB after 25 periods and the
    gain then fell 0.3 dB over 45 more: the line's self-bias drains through
    the returns slowly. Fix: every level approached from below.
54. **sparam's nominal run at fast_hot took 1,450 s**, the critical path of
    the sign-off run: gmin stepping from the start needed 2,090 iterations
    an operating point at 125 C on the nominal draw. Fix: the direct Newton
    step first at 27 and 125 C, gmin stepping first at -40 C (section CI
    time); 208 s, every figure equal.
55. **The trim arrays broke latch-up rule LU.b, and the first fix broke
    the 7-bit largest step.** Each switch device had one tie, under its
    south end; fingers over 18.2 um put the north end more than 20 um from
    it (bit 5 of ltrim_l1 and ltrim_l2, bits 5 and 4 of ltrim_lf). The kit
    deck flags only active that touches no grown tie, so sign-off passed
    it. A full-width tie at every north end added up to 0.82 fF from N<k>B
    to VSS and made step7_max 5.663 deg at fast_hot, against 5.625 (the
    clean-clone run of 81dc082, not kept). Fix: one small tie west of each
    row whose far end lies beyond 18 um, on the VSS drop (at most 0.08 fF
    added); step7_max 5.39 to 5.59 deg at fast_hot (the clean-clone CI run
    of 1dbd276).

## CI time

`.ci/run` on a clean clone took 3,366 s at commit bd3a7fc, against the
30-minute aim. Three changes bring the benches down without touching a
figure:

- **Merged fingers.** Magic writes every gate finger of the core as a
  transistor of its own, 560 of them. `layout/parallel.py` (`make core`)
  merges fingers that share all four nets, model and geometry into one
  instance of the kit's device with m=, which multiplies the model's
  currents and charges, so the circuit is the same: 88 instances. Its test
  simulates a merged and an unmerged switch against each other. The RF
  benches simulate this netlist (the `extracted` key of the core's cell);
  the drawn core's own sign-off keeps Magic's netlist. Note that the m
  copies of one switch share one mismatch draw, at the sigma of the whole
  width, which is the sigma of the average of its fingers; the legs and
  bits stay separate instances.
- **KLU.** ngspice's default Sparse 1.3 solver fills in on the extracted
  core's coupling capacitances: 13 ms a factorisation of the whole
  circuit's 4,804 equations, two thirds of the settle run. KLU factors the
  same matrix in 0.25 ms.
- **noopiter.** The direct Newton step never converges from zero on the RF
  path and falls to gmin stepping after its 100 iterations. Going to gmin
  stepping at once halves each operating point (56 iterations).

Single runs, one bench at one corner with two to three others beside it,
`signoff sim signoff/dumshift.toml BENCH --corner C --samples 0`:

| bench, corner | Magic's netlist | merged | merged, KLU, noopiter | figure, before and after |
|---|---|---|---|---|
| sparam, tt | 87 s | 35 s | 27 s | rms_err_deg 0.33925, equal |
| settle, slow_cold | 932 s (sign-off run) | 658 s | 160 s | settle_max_ns 173.840, equal |
| p1db, fast_hot | 1,152 s (sign-off run) | 367 s | 347 s | p1db_min_dbm 10.566, equal |
| function, slow_cold | 1,803 s (sign-off run) | 1,351 s | 341 s | phase_err_max_deg 0.90381 and 0.90372 |

With these, `.ci/run` on a clean clone with an empty HOME took 982 s at
commit 84db25c (spec check 760 s, the crossed-drive fault 181 s) while
three other jobs shared the machine. With the model, logic and flow benches
and their two faults added and the banks' switches split, it took 1,209 s
at commit 1410500 on a quiet machine: pytest 26 s, the drawn core's
sign-off under a minute, the spec check 781 s and the three faults 369 s,
every fault caught, and both configurations ending SIGNOFF PASS. That is
within the 30 minutes, but over the 15 minutes aimed at for a quiet
machine. The longest runs are the p1db and function benches, about 340 s a
corner each. KLU shortened p1db by only 5%, so its 28 transients spend
their time in the device evaluations, not in the solver.

The faults run side by side, so the fault stage lasts as long as its
longest rerun: the crossed-drive fault's four settle runs of 4.4 us, about
300 s. The decode check now has a bench of its own (`benches/decode.sp`):
the settle bench's strobe sequence 50 ns apart from 400 ns, every level
shifter output read 10 ns before the next strobe, in a record of 960 ns.
It takes 72 s at slow_cold against settle's 160 s, and with the crossed
drive planted it counts 16 errors at tt, as settle did. settle still
prints its own count over the long record.

With it, `.ci/run` on a clean clone took 813 s at commit d94023f on a
quiet machine (the spec check 599 s, the three faults 160 s) and 983 s at
commit ab91a28 (738 s and 177 s), every figure as before and both
configurations ending SIGNOFF PASS. The spec check varies by a fifth
between runs, so CI lies about at the 15 minutes aimed at, well within
the 30.

The search still costs more than half of the measurement it precedes (78%
of it in the sparam run at tt above), because each state's operating point
is most of its cost in both and the search has 36 states against 64. It
stays on the pending list.

With seven bits, `.ci/run` on a clean clone with an empty HOME took 1,314 s
at commit 1233110 (pytest 39 s, the drawn core's sign-off
about 70 s, the spec check 978 s, the three faults 238 s), within the 30
minutes but over the 15 aimed at. The 128 states double the sparam and
model runs; the function bench at four corners is the longest. The search
now costs 22 to 31% of the sparam measurement (the 36 runs of the sign-off
run of 9c07d8e), within the half allowed, so that item is closed.

With the trim following the channel and the temperature, sparam's nominal
run at each corner adds the two channel searches and the 128 states at each
code in use (about 2 minutes at tt and 4 at the hot and cold corners), and
the model bench adds the two channels at tt (about 90 s). `.ci/run` on a
clean clone with an empty HOME took 1,359 s at commit d4bc61a (pytest 67 s,
the spec check 969 s, the three faults 243 s), both configurations ending
SIGNOFF PASS: within the 30 minutes, over the 15 aimed at.

With every block of the RF path drawn and extracted, `.ci/run` on a clean
clone with an empty HOME took 1,722 s at commit ef24fe3 (the unit tests and
the four drawn blocks' configurations side by side, about 150 s; the spec
check 1,285 s; the three faults 284 s), all five configurations ending
SIGNOFF PASS: within the 30 minutes, over the 15 aimed at. The extracted
selector, arrays and shifters add nodes to every RF bench (sparam at tt on
the nominal draw 3.6 to 4.5 minutes against about 3), and the level
shifters' bench steps through three quadrant states (1.9 us).
Running the whole configuration beside them, to take their 150 s off the
critical path, failed in CI (commit d4dbf76): the flow bench's OpenROAD make
inherited the parent make's job flags. The sequential order of ef24fe3 is kept.

With the benches in the application's coupling (p1db's settled staircase,
the switching bench, settle's node classes), a whole sign-off run took
1,893 s at commit 2cc5578 on a quiet machine (the spec check 1,673 s, the
faults 219 s), SIGNOFF PASS. Its critical path was sparam's nominal run at
fast_hot: 1,450 s against 213 s at tt. On the nominal draw at 125 C,
ngspice's gmin stepping (noopiter, chosen for the whole configuration when
the direct Newton step failed from zero) took 2,090 iterations an operating
point, 1.4 s a state, where the direct Newton step converges in 45; the
mismatch samples at the same corner were not slowed (about 48 s each). The
RF benches now choose the first step by temperature (`rfbench.op_start`,
set after every reset): the direct Newton step at 27 and 125 C (33 and 45
iterations on one state), gmin stepping first at -40 C (70 against 171).
The operating point is the same to the printed digits either way. The
[spice] options keep noopiter for the deck benches, which take one
operating point each. sparam at fast_hot on the nominal draw then took
208 s alone (`signoff sim signoff/dumshift.toml sparam --corner fast_hot
--samples 0`), its 92 figures equal to the last digit, and the model bench
at fast_hot 38 s against 195 s.

`.ci/run` on a clean clone with an empty HOME then took 1,595 s at commit
e03620a (pytest 125 s beside the four blocks' configurations at the start,
the spec check 1,274 s, the three faults 306 s), all five configurations
SIGNOFF PASS, every figure as in the run of 2cc5578 (p1db in the sixth
digit): within the 30 minutes, over the 15 aimed at. The shares of the
spec check's 9,300 job-seconds: sparam about 3,600 (32 samples of 40 to
180 s, the slowest at the start beside pytest and the blocks'
configurations; the nominal runs 200 to 290 s), p1db about 2,400 (560 to
700 s a corner), settle and function about 870 each, switching 680, decode
550, model 290. With eight runs side by side each runs about 2.5 times slower
than alone (p1db's transient: 2.0 s per simulated ns at tt in CI, 0.8 s
alone), so the spec check is set by the machine's throughput, not by one
run. The faults run side by side with two workers each, so the crossed
drive's four decode runs take two rounds of about 150 s. Saving every hv
device's nodes through the p1db sweep costs nothing measurable (15 ns of
one level, 11.8 s with and without the saves).

A second clean-clone run, at commit 8e34b3d (the same benches; function and
switching sharing their search code), took 1,728 s (the spec check 1,464 s,
the faults 249 s), every run 15 to 25% slower than in the first, all five
configurations SIGNOFF PASS. A third, at commit b3e643c (documents only
since), took 1,392 s (the spec check 1,130 s, the faults 248 s). A fourth,
at commit 4388cff (since b3e643c the p1db post's unused record removed and
documents changed), took 1,965 s (the spec check 1,645 s, the faults
279 s), all five configurations SIGNOFF PASS. A fifth, at commit 1dbd276
(the trim arrays' north ties), took 2,256 s (the spec check 1,849 s, the
faults 384 s), all five configurations SIGNOFF PASS. A sixth, at commit
905d211 (documents, plots and the model's parameter file since 1dbd276),
took 3,082 s (the spec check 2,670 s, the faults 388 s), all five
configurations SIGNOFF PASS and every figure of the spec check as in the
run of 1dbd276. The six runs' lengths differ by up to 121%, so CI lies
between 23 and 51 minutes: the 30 minutes that the specification aims at
are not held on every run. Where the time
goes in one whole-circuit run (decode at tt alone, 91 s): 77 of 90 s in the
devices' evaluation, 21,507 Newton iterations over 4,640 accepted and 1,644
rejected time points, so neither the solver nor the saved vectors are worth
cutting further; what remains is the number of simulated time points, which
the rows' records set.

