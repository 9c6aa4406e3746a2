# dumshift design notes

Each design failure met while building the IP: what failed, its cause, its
fix. Figures name the run that made them.

## The joint solve

The element values of the quadrant selector and the fine shifter come from
one solve over all 64 states at 2.4 GHz (`design/solve.py` on the nodal model
`design/chain.py`), as the architecture asks (section "Blocks"; design review,
findings 1, 2, 9 and 10). Each sg13_hv switch in the model is the kit
transistor's own two-port admittance at 2.4 GHz, per 100 um, in three bias
states (`design/switch_y.sp`, run by `design/char_switch.py`): on (14.1 ohm per
100 um), off at 0 V DC (34.7 fF per 100 um to ground from a shunt switch's
drain) and off cross-biased with the channel at VDD (24.5 fF per 100 um: the
reverse-biased junctions are smaller). Ron*Coff is 0.49 ps at 0 V and 0.35 ps
cross-biased.

What the solve found (nodal model, typical corner, trim code 4): steps 5.17
to 6.11 deg, RMS error 0.40 deg, return loss 13.5 dB, worst S21 -8.04 dB,
after rounding the values to the cells'. The fixed capacitor at F0 went to
its lower bound (72 fF): the quadrant selector's off legs and junctions on
B = F0 supply the rest of the section's end capacitance in every state, which
is the bypass-node problem of findings 2 and 9 turned into part of the design.

On the transistors (sparam bench at tt in the sign-off run, with the 1.5 kohm
line returns) the same values give steps 2.22 to 8.74 deg and RMS 2.08 deg:
the boundary steps 15/16 (2.2 deg) and 47/48 (8.7 deg) move most.
The nodal model's switches are small-signal at one bias and leave out the
level shifters' and bias resistors' loading and the rhigh's own capacitance;
closing that gap (a solve on the transistors' own per-state S-parameters) is
work for the corners issue.

## Failures

1. **Trim level shifters shorted input to output (rfpath).** The mismatch
   samples of the first sparam run gave steps from -63 to +72 deg while the
   nominal run was clean; within a sample, some states sat about 65 deg off.
   Cause: SPICE names are case-insensitive, and the rfpath subcircuit had
   both the trim logic ports t2..t0 and the level shifters' outputs T2..T0,
   so each trim shifter's input was tied to its own output; which state the
   operating point found depended on gmin stepping. Fix: the shifters'
   outputs are TG2..TG0 and TGB2..TGB0. The settle bench now compares every
   level shifter's output with the decode table after each strobe
   (decode_errors), which would catch such a short.
2. **wrs2p wrote no Touchstone file.** ngspice 45's `sp` analysis makes no
   `Rbase` vector, which `wrs2p` needs. Fix: `let Rbase = 50` before each
   `wrs2p`.
3. **The p1db sweep began at -18 dBm instead of -10 dBm.** `compose powers
   values -10 -6 -2 ...` is read by ngspice as one expression, -10-6-2 = -18.
   Fix: each negative value in parentheses.
4. **Level shifter settling at slow_cold.** With 4 um / 2 um output buffers
   OUT rose to within 2% in 9.71 ns against the 10 ns budget (block bench
   `benches/blocks/lvlshift_tb.sp`, slow_cold). Cause: the buffer PMOS
   (about 1.26 kohm) charging 1 pF and 100 kohm. Fix: 8 um / 4 um buffers,
   6.3 ns.
5. **Level shifter current with VDD up and VDDL down.** With only PMOS
   cross-coupling, both pull-downs off left the losing latch node near
   VDD - |Vtp| and both buffers conducting: 75 to 227 uA per shifter until
   VDDL arrived (block bench, four corners). Fix: two weak cross-coupled hv
   NMOS keepers (0.15 um / 4 um) and the pull-downs widened from 2 um to
   3 um to keep 2.7x margin at skew_cold; the VDD-only current is now about
   0.1 nA (block bench at tt, slow_cold and skew_cold: 0.12 to 0.16 nA;
   `make lvlshift-tb`).
6. **Synthesis left the register's outputs undriven.** Yosys treated the
   kit cells as black boxes with no port directions, and `check -assert`
   failed. Fix: `read_liberty -lib` before synthesis. Four useless buffers on
   the fine path came from the inverter that `dfflibmap` adds cancelling the
   decode's inversion; `opt` between `dfflibmap` and `abc` removes them
   (28 cells to 24).

7. **The function bench took about an hour.** With the 2.4 GHz tone on for
   the whole run and the step held to 10 ps, the first 380 ns took 16 min.
   Fix: the bench's source sends a burst, on 10 ns before each measured
   window (2 ns ramp) and off after it, with `.option trtol=1`; the deck
   refuses to write a window whose largest step is over 10 ps (6.5 to
   8.4 ps measured). 9 min 56 s at tt.
8. **The function bench's port timing was not what it stated.** Driven by a
   kit inverter, strobe (12 clock pins) lagged 154 ps, so the ports saw
   2.07 to 2.11 ns of setup and 1.89 ns of hold against the stated 2.0 ns.
   Fix: word, trim and strobe come from PWL sources through 1 kohm: setup
   2.012 to 2.023 ns, hold 1.970 to 1.976 ns at the ports (the deck prints
   them per word); the settle bench keeps the inverter drivers. The first
   estimate of these times counted whole 0.5 ns steps across the edges;
   each step is now weighted by its overlap with the span.

9. **Settling at slow_cold: 200.3 ns against 200 ns** (sign-off run, settle
   at slow_cold). The worst nodes were the channel nodes of trim bit 2 of
   the fine shifter's arrays after strobe 31 -> 32 (trim 0 -> 4, every bank
   bit on), and the line nodes. Cause: the line's return (2 kohm rppd at
   each port, with the application's 10 pF coupling capacitors on the line)
   has a 55 ns time constant, and every channel node rides on the line
   through its MIM capacitor; trim bit 2's own bias (28 kohm x 1.45 into
   0.53 pF) added to it. Fix: rppd 1.5 kohm (0.14 dB each; settle at
   slow_cold 194.4 ns), then trim bit 2's bias 14 kohm (176.96 ns, worst node
   now bank bit 3's channel after the first strobe; `signoff sim
   signoff/dumshift.toml settle --corner slow_cold`).

## Margins seen at the typical corner

- The line nodes set the settling time (settle at tt: 151 ns, F0, F1, M,
  RFIN, RFOUT after 31 -> 32, when every bank bit turns on): the line dips
  to -0.36 V about 30 ns after the strobe and returns with a time constant
  of about 55 ns, over the architecture's 30 ns budget for the line's return
  (2 kohm rppd at each port). The bank complement drive GB3 feeds eight
  11 kohm channel resistors and lags about 20 ns (rising) to 50 ns (falling).
  The 200 ns row holds at tt; slow_cold (rhigh 1.45x) is the corner to watch.

## Choices a review may ask about

- The quadrant switches take no complement drive (`quadsw` has no gb ports,
  unlike the architecture's port list): their channels sit on the 0 V line
  and its 0 V inner nodes, so they cannot be cross-biased; the complement
  outputs of the five quadrant level shifters are left unloaded.
- `rfpath` is a level between the top and the blocks: the RF path with its
  level shifters, without the register, so that the RF benches drive the
  shifters' inputs through kit inverters while the whole-circuit benches use
  the top with its register.

## CI time

`.ci/run` on a clean clone with an empty HOME, 8 cores: 2654 s (44 min),
over the specification's 30-minute aim. The sign-off run's spec check took
1814 s (the sparam bench's 36 runs of 64 states, the p1db sweeps and the
10-minute function bench at four corners) and the planted fault's rerun of
the function bench at tt 819 s. Shortening the function bench (fewer
words in one run, or its fault aimed at a shorter row) is the first saving.
