# dumshift review table

Each finding of the design review of the plan (the design review, numbered as
there), the run that shows it, and its result now. Unless a row says
otherwise, the runs are the sign-off run `signoff run signoff/dumshift.toml`
on the schematic (transistor level, no layout yet) of this revision; a
figure at tt alone is from `signoff sim signoff/dumshift.toml BENCH --corner
tt`. The trim is at its typical code 4 everywhere: the trim search is not
built yet.

| # | finding | shown by | result |
|---|---|---|---|
| 1 | one-right-handed state moves M's parasitics onto B | sparam at tt: step_min and step 47/48 | CW with SWG in quadsw, values from the joint solve over all states. tt: step_min 2.22 deg, step 47/48 8.74 deg: met |
| 2 | bypass-state parasitics have no inductor to absorb them | sparam at tt: step 15/16 and RL per state | tt: step 15/16 2.22 deg, RL at least 13.03 dB in every state: met at tt. The bypass node is not at 0.26 pF (see 9); the solve moved the fine shifter's F0 capacitor down instead (design notes, "The joint solve") |
| 3 | the line has almost no DC return while the banks switch | settle at tt with AC-coupled ports: settle_max_ns, iq_ua | settle with 10 pF coupling into 50 ohm at each port: settle_max 123.0 ns at tt (177.0 slow_cold, 93.7 fast_hot, 153.0 skew_cold), iq 0.0057 uA at tt: met. The line returns are 1.5 kohm of rppd, not 2 kohm: with 2 kohm the line's return time constant was 55 ns and slow_cold settled at 200.3 ns (design notes, failure 9); the architecture's 30 ns budget for the line's return is not met (pending, line-return-budget) while the row is met |
| 4 | the logic has no supply ports; its cells' VDD is the analog rail | settle at skew_cold (VDDL 1.08 V) | the register's netlist has VDDL and VSS ports, every cell's VDD on VDDL, no .global (scripts/v2spice.py, tested by tests/test_v2spice.py). settle at skew_cold (VDDL 1.08 V, VDD 3.6 V): 153.0 ns, 0 decode errors, idle current 0.0017 uA of which the VDDL share is printed by the bench: met |
| 5 | the MIM corners push the quadrant boundary steps out of the window | sparam at slow_cold and fast_hot with the trim code printed | not met: the ltrim arrays are built (3 bits across each inductor), the trim search is not. At code 4: slow_cold step_min -17.4 deg (step 31/32; -17.5 in mismatch sample 7), fast_hot step_max 22.3 deg (step 31/32; 22.4 in sample 8). Pending, for the corners issue |
| 6 | settling was budgeted per node, without gate-channel coupling and rhigh's temperature coefficient | settle at slow_cold | slow_cold (ss, rhigh wcs, -40 C): 177.0 ns against 200 ns, worst node a bank bit-3 channel node after the first strobe: met, 23 ns of margin |
| 7 | off bank switches may exceed the hv device's voltage rating | p1db: largest gate-drain and gate-source voltage at 0 dBm | printed at every corner: 3.54/3.57 V at tt, 3.24/3.27 V at slow_cold, 3.84/3.86 V at fast_hot, 3.84/3.87 V at skew_cold (gate-drain/gate-source). Above the 3.6 V supply by 0.27 V at VDD 3.6 V. The kit's rating is not in the documentation shipped with the kit here: open, to be stated in the datasheet with the off channel moved to a lower rail if over |
| 8 | settling derate (rhigh 1.45x at slow_cold) | settle at slow_cold | as 6 |
| 9 | loss-sized quadrant switches break return loss in bypass | sparam at tt: RL per state; the bypass-node capacitance table | RL: 13.03 dB least at tt, 11.25 dB at slow_cold, 15.11 dB at fast_hot, 12.78 dB at skew_cold: the 9 dB row is met at every corner. The budget of 0.5 pF on the bypass node is not met: the quadrant switches hang 0.80 pF on A = M = B at tt and 0.82 pF with the slow switch models (nodal model of quadsw with the kit switches' admittances, design notes). The joint solve absorbed it into the fine shifter's F0; open as a budget item |
| 10 | the two blocks' interaction was not budgeted | sparam at tt (boundary steps); the model bench | quadrant values solved with the fine shifter as the load (design/solve.py). Boundary steps at tt 2.22, 3.62, 8.74 deg. The model bench is not built (later issue) |
| 11 | the P1dB budget's wording could not be met | p1db at fast_hot | p1db_min 11.97 dBm at fast_hot (12.44 tt, 12.75 slow_cold, 12.52 skew_cold) against +3 dBm budget and 0 dBm row: met. Lowest line node voltage at 0 dBm -0.35 V (fast_hot), under the 0.4 V junction turn-on. The peak junction current is not printed yet: the kit's PSP devices expose no junction current to the deck; pending |
| 12 | S21 flatness (stretch) had no budget | sparam: s21_pp_db | 2.67 dB at tt (stretch row, at most 3 dB); 3.82 dB at slow_cold (missed, stretch) |
| 13 | not faults, checked | — | the decode (tests of the register, decode_check in settle), no state shorts the line (sparam: S21 at least -9.13 dB in every state and corner) |

## Second review of the plan (cases filed on the tracker)

| case | held for the plan? | what is done | status |
|---|---|---|---|
| 1. trim searched again at each corner's temperature and supply | yes: a search at the corner's own temperature and supplies would hide the code's drift over temperature | rule for the trim search (not built): search with the corner's process, resistor, MIM and mismatch sample at 27 C, 3.3 V and 1.2 V, freeze that code, then measure every RF figure at the corner's own temperature and supplies | not built yet; on the pending list as `trim-search` |
| 2. no row detects crossed control bits between the logic and the level shifters | yes: the sparam bench drives the shifters itself and settle timed each node to its own final value | the settle bench compares every level shifter's output with the decode table after each strobe, with strobes that set each bit alone; figure settle.decode_errors, row decode_check (at most 0, every corner) of the project's configuration | fixed: 0 decode errors at all four corners |
| 3. setup and hold of word and trim to strobe were undefined | yes | the port table states 2.0 ns setup and 2.0 ns hold for word and trim against strobe's rising edge (README, "Ports"); the function bench changes word and trim exactly 2.0 ns before and 2.0 ns after each strobe edge; the flow (not built) is to use exactly these as its input delays | function bench: 4.22 deg at tt with the ports at 2.012 to 2.023 ns setup and 1.970 to 1.976 ns hold: fixed for the ports and the bench; flow not built yet (pending) |
