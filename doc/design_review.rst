dumshift design review
======================

The plan and the first cut were reviewed against the specification before
design work went on. Each finding below keeps its failing case, its
severity, the fix (or why there is none) and the test or run that covers it.
Severity is *high* where a row of the specification fails without the fix,
*medium* where a budget or a margin fails, and *low* where only the
documentation or the flow is at stake.

Results of findings 1 to 25 and of the second review's cases are those of
the 6-bit build's sign-off run in CI (commit d94023f). Results of findings
26 to 43 are from the sign-off run ``signoff run signoff/dumshift.toml`` of
the 7-bit build with the re-centred trim (commit 55f109e), with the drawn
five-bit core extracted and the other blocks at transistor level from their
schematics with their estimated layout loads, each RF figure at the trim
code that the bench's own search found at 27 C; the crossings are the
runs of ``signoff sim benches/offline.toml sparam`` at the same values
(design notes, The trim in use). Rows 9, 22, 28, 31, 32 and 41 give the
build with every block drawn and extracted (the selector, the trim arrays
and the level shifters in their own configurations); its figures are in
the datasheet's Figures, from its sign-off run. The crossings were not run
again on that build. Rows 9, 26, 29, 30 and 43 give the sign-off run in CI
(``.ci/run`` on a clean clone, commit 1dbd276), with the level shifters
redrawn within their rails and the benches in the application's coupling;
row 28 gives the level shifters' own configuration in the same run.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 1
     - One right-handed state (word[5:4] = 11) lands M's parasitics on B;
       0.5 pF gives a quadrant delta of 79.4 deg and step 47/48 of -5 deg.
     - high
     - CW with SWG from B to VSS, on with rh2 alone; values solved over all
       four states.
     - sparam, step 47/48 and step_min: step 47/48 4.79 deg at tt (trim code 31), step_min 4.75 deg over the tt samples: met
   * - 2
     - Bypass state: A = M = B = F0 carry every junction and off leg with no
       inductor to absorb them; 0.5 pF gives step 15/16 of 16.3 deg.
     - high
     - Deltas targeted relative to the simulated bypass phase; the bypass
       node is part of the chain solve (the fine shifter's F0 capacitor
       absorbs it).
     - sparam, step 15/16 and return loss per state: step 15/16 6.07 deg at tt; return loss at least 13.0 dB in every state and corner (fast_hot): met
   * - 3
     - AC-coupled ports: the banks' switching charge has no DC return; the
       line steps to about -1 V and iq stays above 1 uA for microseconds.
     - high
     - 1.5 kohm rppd from RFIN and RFOUT to VSS (2 kohm settled at 200.3 ns
       at slow_cold); settle runs with AC-coupled ports and settles the line.
     - settle, settle_max_ns and iq_ua: settle with 10 pF coupling into 50 ohm: 123.5 ns at tt, 174.0 ns at slow_cold; idle current 0.0069 uA at tt: met
   * - 4
     - A register netlist without VDDL and VSS ports, or with .global VDD,
       runs the 1.2 V logic from 3.3 V.
     - high
     - ctrl has VDDL and VSS ports, each cell's VDD on VDDL, no .global.
     - tests/test_v2spice.py; settle at skew_cold (VDDL 1.08 V): 155.5 ns, 0 decode errors, 0.0020 uA idle at skew_cold: met
   * - 5
     - The MIM corners move every cap_cmim by 10% and not the inductors:
       step_min -9.2 deg at +10%, step_max 17.6 deg at -10%.
     - high
     - An ltrim array across each inductor and a trim search in each RF
       bench (revised by findings 14, 20 and 21).
     - sparam at slow_cold and fast_hot with trim_code printed: trim codes 9 at slow_cold, 58 at fast_hot; steps 4.71 to 6.03 deg at slow_cold and 4.70 to 7.55 deg at fast_hot over all samples: met
   * - 6
     - Settling budgeted per node: with the gate-channel coupling and rhigh
       at 1.45x, the gate settles at 253 ns.
     - high
     - Gate R*C at most 10 ns, channel R*C at most 30 ns at 1.45x rhigh.
     - settle at slow_cold: 174.0 ns at slow_cold: met
   * - 7
     - Off bank switches at VDD 3.6 V see about 3.9 V gate-drain at 0 dBm.
     - medium
     - p1db prints the largest gate-drain and gate-source voltage at 0 dBm;
       the datasheet states them against the device rating.
     - p1db at fast_hot and skew_cold, vgd_max_v and vgs_max_v: vgd/vgs up to 3.87/3.86 V at fast_hot (3.56 V at tt), stated in the datasheet (Device voltages) against the kit model card's 3.0 V check limits; the device's rating is not known (pending)
   * - 8
     - rhigh at slow_cold is 1.45x typical, not 1.25x.
     - medium
     - As finding 6.
     - settle at slow_cold: as finding 6
   * - 9
     - Loss-sized quadrant switches hang 1.98 pF on the bypass node: chain
       return loss 3.4 to 4.4 dB.
     - high
     - Switches sized from Ron*Coff, return loss judged on the chain.
     - sparam, rl_min_db at the four sign-off corners (row 44: not at the fast, cold crossing): least return loss 9.11 dB at skew_cold (9.89 to 9.98 dB at the other corners) on the build with every block drawn (the sign-off run named above): met. The 0.5 pF budget on the bypass node is not met (the drawn selector's junctions, pending); the chain solve absorbs it
   * - 10
     - Block return losses of 17 and 14 dB move a boundary step by up to
       3.2 deg; a model multiplying the blocks' S21 spends the 1.5 deg row.
     - high
     - Quadrant values solved with the fine shifter as the load; the model
       cascades full two-ports.
     - sparam boundary steps: boundary steps at tt 6.07, 5.99, 4.79 deg: met; model, phase_agree_max_deg at every corner: 0.0032 to 0.030 deg, where the blocks' S21 alone would miss by 2.1 to 4.0 deg: met
   * - 11
     - At +5 dBm the line junctions at 0 V conduct near 0.4 V at 125 C.
     - medium
     - P1dB at least +3 dBm at fast_hot from the transient; line swing
       printed.
     - p1db at fast_hot, p1db_min_dbm and line_min_v: P1dB 10.6 dBm at fast_hot (word 47), 12.2 at tt; lowest line node -0.38 V at 0 dBm: met. The junction current itself is not printed (pending)
   * - 12
     - S21 flatness (stretch) had no budget: 3.3 dB pp before bank loss.
     - low
     - A peak-to-peak line in the budget, quadrant loss spread evenly.
     - sparam, s21_pp_db (stretch row): 2.71 dB at tt, 3.02 dB at fast_hot (stretch row missed there)
   * - 13
     - Not faults, checked by the reviewers.
     - --
     - --
     - decode_check (decode bench); no state shorts the line (s21_min_db)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 14
     - One shared 3-bit trim code cannot close fast_hot: at MIM 0.9 the top
       code leaves step 47/48 near 13.5 deg on the transistors.
     - high
     - Six bits, C_t in proportion to 1/L per array, steps of at most 0.5%
       of L_eff (with findings 20 and 21).
     - nodal residual table in the design notes; sparam at every corner:
       residual within 0.91 deg on the nodal model; step rows met at every corner and sample
   * - 15
     - A trim reference made of one state pair picks a failing code (code 2
       at ss and MIM 1.1 gives step 31/32 of -0.8 deg).
     - high
     - The search uses the three boundary steps and keeps the code whose
       largest distance from 5.625 deg is least.
     - tests/test_trim.py; sparam at slow_cold: the search keeps code 9 at slow_cold in every sample; steps 4.71 to 6.03 deg
   * - 16
     - The bank's MIM bottom plate on the switch node cuts each bit's swing
       and raises every boundary step by about 1.2 deg.
     - high
     - Bottom plate on the line node in the schematic and the layout alike,
       also in ltrim.
     - sparam on the extracted core against the schematic: bottom plates on the line in finebank, ltrim and quadsw; met; at tt the extracted core's boundary steps (6.07, 5.99, 4.79 deg) lie 0.73 to 1.53 deg from the schematic core's (6.80, 7.52, 3.67 deg), because the schematic cannot carry the switches' drain-source strips (pending; design notes)
   * - 17
     - When every bank bit turns on the line dips about 0.36 V, so an on
       quadrant switch sees about 4.0 V at VDD 3.6 V.
     - medium
     - settle prints the largest gate-source and gate-drain voltage of every
       hv switch over the whole record; the datasheet states it.
     - settle at fast_hot and skew_cold, vgd_max_v and vgs_max_v: over the record: 3.93 V at fast_hot, 3.90 V at skew_cold (gate-drain and gate-source alike, switch SB), stated in the datasheet against the kit model card's 3.0 V check limits; the device's rating is not known (pending)
   * - 18
     - CI at 2,362 to 2,654 s, the planted fault's rerun of the function
       bench taking 506 to 819 s.
     - low
     - The crossed-drive fault is aimed at the decode check, which the
       short decode bench makes (the settle sequence at 50 ns).
     - the time that ``.ci/run`` prints: 813 s and 983 s on clean clones (spec check 599 and 738 s, the three faults 160 and 177 s): met
   * - 19
     - Not faults, checked by the reviewers.
     - --
     - --
     - settle lists every gate, channel, inner and line node
   * - 20
     - The arrays' own C_t is 0.9x at bcs, so the top code gives +9.8%
       against the +11.5% needed; 2.8 deg residual at the end stop.
     - high
     - Top code at least +12% with the arrays at MIM 0.9, bottom code at
       least -11% at MIM 1.1.
     - nodal residual table; sparam at fast_hot: fast_hot picks code 58 of 63; steps 4.70 to 7.55 deg
   * - 21
     - A uniform L_eff scale moves step 47/48 by 0.02 deg per 1%, leaving a
       1.5 deg floor.
     - high
     - Fine arrays at about 1.24x the quadrant arrays' relative tuning; six
       bits.
     - nodal residual table; step rows at every corner: step 47/48 4.70 to 4.77 deg at fast_hot, 4.71 to 4.77 at slow_cold
   * - 22
     - Scattered common-centroid units load the switch nodes with 6 to
       21 fF and raise the boundary steps by about 2.7 deg.
     - high
     - Each leg's units in one block beside its switch; common centroid at
       the level of the legs with a dummy ring. Since every block is drawn
       (the selector, the trim arrays, the level shifters), every RF figure
       is on extracted netlists, and the values are solved again on them.
     - extracted switch-node capacitance; sparam on the extracted core:
       switch-node capacitance 10 to 64 fF (design notes): met. With every
       block drawn the schematic path's figures are far from the extracted
       path's (the selector's and the arrays' wiring), which the
       extracted-vs-schematic item of the pending list records
   * - 23
     - Six probes of six states at 0.86 s each are 56% of the measurement;
       a plain bisection on a V-shaped objective fails; the longest bench
       started last.
     - medium
     - Successive approximation on the signed errors, probes at 2.4 GHz
       alone, states set by altering the drivers (no reset per state); the
       function bench listed first.
     - the search time each RF bench prints against its measurement:
       the search costs 43 to 75% of the sparam measurement in the sign-off runs of 1410500 and d94023f, over its half (pending; three attempts in the design notes); the function bench is listed first; CI 813 to 983 s
   * - 24
     - The top trim codes cost S21 at fast_hot: about -9.4 dB against the
       -10 dB row.
     - medium
     - The trim's loss budgeted at the top code on the nodal model.
     - nodal table (S21 at the top code, ff, 125 C); sparam at fast_hot:
       worst S21 -9.11 dB at the top code on the model; -8.61 dB at fast_hot on the transistors (code 58): met
   * - 25
     - Not faults, checked by the reviewers.
     - --
     - --
     - --

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 1
     - A trim searched again at each corner's temperature and supply hides
       the code's drift over temperature.
     - high
     - Search at 27 C, 3.3 V and 1.2 V with the corner's process, resistor,
       MIM and mismatch draw; freeze the code; measure at the corner's own
       temperature and supplies, in the same simulator session.
     - sparam, p1db and function print trim_code; sparam's draw check
       probes the frozen code again after the measurement: code 31 at tt and skew_cold, 9 at slow_cold, 58 at fast_hot; draw check 0 deg in all 36 runs
   * - 2
     - No row detects crossed control bits between the logic and the level
       shifters.
     - high
     - The decode bench runs the settle bench's strobe sequence 50 ns
       apart and compares every level shifter output with the decode table
       after each strobe (row decode_check); the planted crossed-drive fault
       is aimed at it. settle still prints its own count over the long
       record.
     - decode, decode_errors at every corner: 0 decode errors at every corner; the crossed-drive fault is caught by decode_check (16 errors)
   * - 3
     - Setup and hold of word and trim to strobe were undefined.
     - medium
     - 2.0 ns setup and hold in the port table; the function bench drives
       exactly these; the flow is to use them as input delays.
     - function, port_setup_ns and port_hold_ns per word: 2.02 to 2.04 ns setup and 1.96 ns hold at the ports (tt);
       flow with 2.0 ns input delays at its slow and fast corners and a 5% derate: setup slack 1.29 ns, hold slack 1.81 ns, 0 routing violations: met

Review of the 6-bit build and of the 7-bit plan
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 26
     - Every on switch has VDD from gate to its 0 V channel; 3.56 V at tt
       and 0 dBm, 3.93 V over the strobes at fast_hot, against the 3.3 V
       VGS of the SG13G2 Process Specification, section 2.4.
     - medium
     - The specification's drive to the rails is kept (a clamped gate rail
       costs static current and droops under the strobe's charge). Every hv
       device is measured, the level shifters' included, source and drain
       from the bias. That showed the level shifters at 4.42 V at fast_hot
       (latch nodes below ground, outputs above VDD); their keepers and the
       core's shielded bus bring them under the switches (design notes, The
       level shifters kept within their rails). The datasheet states the
       process specification's figure, the kit IO library's 3.0 to 3.6 V
       practice, every kind's measured figures at each corner and the
       condition (VDD plus the RF peak at most 3.3 V).
     - settle (over the strobes, by kind) and p1db (at 0 dBm and at the P1dB
       power): over the strobes the largest VGS and VGD 3.87 V on the selector switches,
       3.83 V on the level shifters, 3.74 V on the trim and 3.72 V on the
       bank switches (fast_hot or skew_cold; 3.01 to 3.21 V at slow_cold);
       at 0 dBm 3.88 V (VGD, fast_hot); at the P1dB power up to 5.60 V VGS
       and 7.76 V VGD on the trim and selector switches (skew_cold); open, on the pending list (device-voltage-rating)
   * - 27
     - Code frozen at 27 C: the boundary steps drift up to +2.0 deg at
       125 C and about -1 deg at -40 C, against the 7-bit steps' 2.8 deg of
       room.
     - high
     - Drift printed by sparam at every corner (each boundary step at the
       corner less its value at 27 C, same draw, code frozen) and by
       ``make crossings`` at the process ends at both supplies. Narrower SA
       and SB made it worse (+2.09 deg), wider ones bring it within 1.5 deg
       but miss the flatness stretch row; the widths stay.
     - sparam drift figures, code frozen: +1.77 and +1.28 deg at fast_hot,
       -1.60 and -1.63 deg at skew_cold, -0.79 and -1.04 deg at slow_cold;
       every 7-bit step row met (0.60 to 4.47 deg over 32 samples); the
       +/-1.5 deg budget missed at fast_hot and skew_cold with the code
       frozen, met with the temperature table (finding 36), on the pending
       list
   * - 28
     - GB3 drives 1.5 kohm into 14 pF and settles in 110 ns at slow_cold;
       the block bench loaded 1 pF and 100 kohm.
     - medium
     - Four variants of the level shifter, differing only in the output
       buffers' fingers, each on its load (x8 on fine bit 4, x4 on fine bit
       3 and trim bit 5, x2 on fine bit 2, quadrant G1 and G0 and trim bit
       4). Channel returns of bits 3 and 4 shortened for their on-state
       node. The block bench loads every shifter with its real next stage.
     - the level shifters' own configuration (``signoff run
       signoff/lvlshift.toml``, the drawn shifters into the selector's gate
       and inner-node returns and the drawn-size trim arrays): worst 34.4 ns (G4)
       at fast_hot against 40 ns, SIGNOFF PASS: met
   * - 29
     - P1dB from an unsettled 10 ns record in a DC-coupled bench.
     - medium
     - The application's coupling (10 pF into 50 ohm at each port, the
       1.5 kohm returns holding the line), every level ramped up from below
       and held until the last two 10-period windows agree within 0.05 dB
       (the bench fails otherwise), words 30, 62, 94 and 126; device
       voltages at 0 dBm and at the P1dB power. The line biases itself
       positive through the clipping switches, which raises P1dB on words
       30, 94 and 126; word 62 sets the row.
     - p1db: least P1dB 11.3 dBm (word 62 at fast_hot; 13.2, 14.3 and 13.7
       dBm at tt, slow_cold and skew_cold), every level settled; ``make
       p1db-long`` (fast_hot, each level held four times as long): word 62
       11.35 against 11.34 dBm from the levels as first settled, word 94
       22.42 against 22.24 dBm, so the row's word is settled and the
       self-biasing words are pessimistic by about 0.2 dB; met
   * - 30
     - One 2% of VDD band for every node; nothing measures the RF
       switching time.
     - medium
     - settle names two classes at each strobe: a node that steps (its
       settled level more than VDD/2 from its level at the strobe) within 2%
       of its own step, every other node within 2% of VDD, each class's
       worst printed. The switching bench holds a -10 dBm tone through a
       strobe in the application's coupling and times the output's phase
       to 0.5 deg and amplitude to 0.1 dB of settled, on the slowest of
       four strobes measured.
     - settle: worst 156 ns at slow_cold, in the disturbed class (line node F1 after
       63 -> 64; the stepping class's worst 150 ns, selector inner node X
       after 32 -> 31); 126, 93.7 and 143 ns at tt, fast_hot and skew_cold; switching (row rf_switching, at most 200 ns):
       127 -> 0 in 67.9 ns at tt, 85.8 ns at slow_cold, 47.1 ns at fast_hot
       and 82.5 ns at skew_cold; met
   * - 31
     - The selector's drain-source strips and bottom plates, about 0.16 pF
       across and 0.1 pF to ground, are in no schematic; drawn later, they
       move the boundary steps by up to 1.5 deg.
     - high
     - Estimated strips (63 aF/um across, 47 aF/um to VSS) and bottom plates
       of the selector and the trim arrays in cells/loads.spice, outside the
       cells that LVS compares, in the 7-bit solve; then the selector and
       the trim arrays drawn, the estimates removed, and the values solved
       again on the all-extracted path (design/resolve.py: the sparam
       bench's boundary steps and deltas at tt with the nodal model's
       sensitivities). The selector's switches as devices of at most 50 um
       showed junctions that the one-device schematic hid: the selector's
       inner nodes are now cross-biased and SA is 75 um (design notes, The
       blocks drawn).
     - sparam at tt on the all-extracted path before the solve: deltas
       94.2, 90.0 and 86.8 deg, least return loss 8.35 dB; after it: see the
       datasheet's Figures (the sign-off run), every locked row at every
       corner
   * - 32
     - The selector's own row at -4.5 dB fails at fast_hot.
     - low
     - The row is set at -5.0 dB in the selector's own configuration
       (signoff/quadsw.toml), on the drawn selector alone with L1 and L2
       between 50 ohm ends.
     - ``signoff run signoff/quadsw.toml``: -4.70 dB worst (left-handed,
       fast_hot), SIGNOFF PASS: met
   * - 33
     - Deltas of 91.5, 88.5 and 90.0 deg meet a per-delta budget but leave
       no code that centres the boundary steps.
     - high
     - The spread of the three deltas at the found code is a solve target
       and is printed; on the drawn core CY levels the two-right-handed
       state.
     - sparam delta_spread_deg: 0.33 deg at tt (budget 1.8), 0.66, 1.08 and
       1.80 deg at slow_cold, fast_hot and skew_cold, code frozen; boundary
       steps 0.65 to 4.41 deg; the budget missed by 0.003 deg at skew_cold,
       on the pending list
   * - 34
     - fast_hot finds code 58 of 63; the search runs near its end stop.
     - medium
     - The range re-centred on its asymmetric need (finding 37): tt
       finds code 34, and every search leaves the table's largest offset
       towards that end plus 2 codes.
     - sparam trim_code: 34, 17, 55 and 35 at tt, slow_cold, fast_hot and
       skew_cold; at most 57 at 2.400 GHz and at least 5 at 2.4835 GHz at
       every corner and crossing, against 59 and 3: met
   * - 35
     - One code found at 2.400 GHz leaves the upper ISM channels
       non-monotonic.
     - high
     - The trim follows the channel: the code searched at 27 C at 2.400,
       2.442 and 2.4835 GHz, the range re-centred to reach the top channel
       at MIM 1.1 (findings 37 to 42).
     - sparam at 2.442 and 2.4835 GHz with the searched codes at every
       corner: 7-bit RMS 0.48 to 1.19 deg, every step 1.22 to 4.33 deg,
       code frozen: met

Review of the 7-bit build and of the trim procedure
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 36
     - The frozen code at a slow-NMOS corner, 125 C, 3.0 V: steps 31/32 and
       63/64 drift +2.3 and +2.9 deg; the largest 7-bit step is 6.04 deg
       against 5.625.
     - high
     - A temperature table of code offsets, characterised at tt on the
       nominal draw (``make temp-table``): -1 up to 0 C, +1 from 50 C, +2
       from 90 C, added to the 27 C code. The locked rows keep the frozen
       code.
     - sparam's table figures at every corner: drift within +0.26 and
       -0.83 deg, 7-bit steps 0.71 to 3.85 deg, RMS 0.45 to 1.05 deg at
       every channel: met; at ss, 125 C, 3.0 V the largest step is 5.58 deg
       with the table (7.66 deg frozen), its drift +1.78 deg and RMS 1.74
       deg: over the budgets, on the pending list
   * - 37
     - slow_cold at 2.4835 GHz: the search stops at code 1, and the cold
       offset has no code below it.
     - high
     - The range re-centred to its asymmetric need: the solve centres tt
       at the model's code 30 and the quadrant arrays reach +18% at MIM
       0.9 and -15.2% at MIM 1.1 against it (design notes, The range in
       codes); the return-loss budget is 10.5 dB at every channel and
       corner.
     - sparam at 2.4835 GHz: code 6 at slow_cold and 5 at ff with MIM wcs
       (at least 3); least return loss 11.29 dB at the four corners and every
       channel: met; 10.49 dB at ff, -40 C, 3.6 V, on the pending list
   * - 38
     - A code shared by a channel group misses the channels between the
       search points by about 3.5 deg on a boundary step.
     - high
     - Any channel's code is interpolated linearly between the two nearest
       searched codes and rounded (``python/dumshift/channel.py``).
     - tests/test_channel.py; sparam at 2.421 and 2.462 GHz with the
       interpolated codes at every corner: steps 0.52 to 4.21 deg and RMS
       0.52 to 1.27 deg frozen, steps 1.29 to 3.56 deg and RMS 0.58 to
       1.05 deg with the table: the steps met,
       the frozen RMS over 1.2 deg at skew_cold at 2.421 GHz, on the pending
       list
   * - 39
     - The table's offset can overrun the code's ends: a 6-bit sum that
       wraps puts -1 at code 63.
     - high
     - code = min(63, max(0, code27 + offset)) in the product code and the
       datasheet; each end's margin is the largest offset towards it plus
       two codes.
     - tests/test_channel.py at both end stops; sparam prints the codes
       with and without the offset at every corner: 5 to 57 in use: met
   * - 40
     - Re-centring puts fast_hot on the lossiest codes, and only the frozen
       code's S21 is judged.
     - medium
     - The solve takes the fast_hot loss at the model's code 59 (the
       transistors' top code) at -9.5 dB; sparam prints S21 and return
       loss with the table's code at every channel.
     - sparam: worst S21 -9.57 dB with the table at fast_hot (code 57),
       -9.88 dB at ff, 125 C, 3.0 V: met; the S21 flatness 3.09 dB frozen
       and 3.27 dB with the table at fast_hot, over the 2.8 dB budget and the
       3 dB stretch row, on the pending list
   * - 41
     - Drawing the selector and the arrays before re-sizing them draws
       twice.
     - medium
     - The range, the inductors and the arrays are sized first on the
       estimated loads; then drawn once. The drawn arrays' strips and node
       wiring cost range, so the nodal model carries them and the arrays
       were drawn again at size x L of 4.39 nH (from 4.19 nH).
     - the arrays' own configuration (``signoff run signoff/ltrim.toml``):
       the range at the MIM corners exceeds the re-centred range by 0.66% of
       L_eff at the top (fast_hot) and 0.23% at the bottom (slow_cold),
       SIGNOFF PASS: met
   * - 42
     - No 6-bit array meets the 0.5% code step over the needed range.
     - medium
     - The budget protects the search residual: each boundary step moves
       at most 0.9 deg per code at every code in use; a seventh trim bit
       only if the phase budget is missed.
     - sparam per_code_max_deg: 1.09 to 1.13 deg at every corner and
       crossing; three attempts in the design notes; on the pending list
   * - 43
     - The line dips to -0.42 V at slow_cold at the strobe that turns all
       five fine bits on.
     - medium
     - Measured: settle prints the line's lowest voltage over the strobes
       with its strobe and node. The dip sets neither the switching time
       (63 -> 64, the deepest dip, settles sooner than 127 -> 0: 67.9
       against 86.3 ns at slow_cold, design notes, The RF switching time)
       nor the largest device voltage (the on switches' VDD with the RF at
       0 dBm is as large). No change to the line returns, the bits' order or
       the banks' bias.
     - settle, line_min_v: -0.449 V at tt, -0.416 V at slow_cold, -0.437 V at fast_hot and
       -0.421 V at skew_cold, each after the strobe 63 -> 64 (node F1, RFOUT
       at fast_hot); met (no limit; the settling and switching
       rows hold)
   * - 44
     - Bypass input return loss under 9 dB at ff, -40 C, 3.0 and 3.6 V,
       and ss cold, MIM bcs; VDD before VDDL turns SA, SB, SG, SXB on.
     - high
     - None (documents); VDDL with or before VDD.
     - Pending (return-loss-cold-crossing).
