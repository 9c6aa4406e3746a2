* rfpath: the RF path of dumshift with its level shifters, everything but the
* state register: the quadrant selector (quadsw with L1, L2), the fine shifter
* (finecore with Lf1, Lf2), a trim array across each inductor, the line's DC
* returns and eight level shifters (five quadrant, three trim).
* The RF benches (sparam, p1db) drive its logic inputs; the top (dumshift)
* adds the register. Ports: RFIN, RFOUT; q4..q0 = byp1 byp2 lh rh rh2;
* b3..b0 (fine, 1 = bit on); t2..t0 (trim code); VDD, VDDL, VSS.
.subckt rfpath RFIN RFOUT q4 q3 q2 q1 q0 b3 b2 b1 b0 t2 t1 t0 VDD VDDL VSS
* quadrant level shifters: OUT to the switch gates; the quadrant switches sit at
* 0 V DC and take no complement (their channels cannot be cross-biased on a 0 V line)
XLQ4 q4 G4 NC4 VDD VDDL VSS lvlshift
XLQ3 q3 G3 NC3 VDD VDDL VSS lvlshift
XLQ2 q2 G2 NC2 VDD VDDL VSS lvlshift
XLQ1 q1 G1 NC1 VDD VDDL VSS lvlshift
XLQ0 q0 G0 NC0 VDD VDDL VSS lvlshift
* trim level shifters: true to the trim gates, complement to their channels
XLT2 t2 TG2 TGB2 VDD VDDL VSS lvlshift
XLT1 t1 TG1 TGB1 VDD VDDL VSS lvlshift
XLT0 t0 TG0 TGB0 VDD VDDL VSS lvlshift
XQ RFIN M F0 G4 G3 G2 G1 G0 VSS quadsw
* Inductors (lumped models, Q = 12, outside the drawn core), drawn smaller than
* the section's L_eff so that the trim array across each brings them up to it at
* the typical code (finding 5); values from the joint solve (design/solve.py).
XL1 RFIN M inductor l=3.02n
XL2 M F0 inductor l=3.28n
XLF1 F0 F1 inductor l=2.35n
XLF2 F1 RFOUT inductor l=2.35n
XT1 RFIN M TG2 TG1 TG0 TGB2 TGB1 TGB0 VSS ltrim
XT2 M F0 TG2 TG1 TG0 TGB2 TGB1 TGB0 VSS ltrim
XT3 F0 F1 TG2 TG1 TG0 TGB2 TGB1 TGB0 VSS ltrim
XT4 F1 RFOUT TG2 TG1 TG0 TGB2 TGB1 TGB0 VSS ltrim
XF F0 F1 RFOUT b3 b2 b1 b0 VDD VDDL VSS finecore
* Line DC returns (design review, finding 3): 1.5 kohm of kit rppd from each
* port to VSS, 0.14 dB each; the banks' switching charge leaves the line through
* them within the settling time. 2 kohm (the architecture's first figure) left
* the line, with the application's 10 pF coupling capacitors on it, a 55 ns time
* constant and the slow_cold settling at 200.3 ns (design notes); 1.5 kohm cuts
* it by a quarter. w = 1 um, 5.53 um long: 260 ohm/sq plus the heads.
XRRI RFIN VSS VSS rppd w=1u l=5.53u
XRRO RFOUT VSS VSS rppd w=1u l=5.53u
* Estimated wire loads (estimates, not devices): routing of each line node and
* the MIM plates' coupling to the substrate, 20 fF each, to be replaced by the
* extraction of the drawn core.
CWA RFIN VSS 20f
CWM M VSS 20f
CWB F0 VSS 20f
CWF1 F1 VSS 20f
CWF2 RFOUT VSS 20f
.ends rfpath
