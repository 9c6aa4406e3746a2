* rfpath: the RF path of dumshift with its level shifters, all but the register
.subckt rfpath RFIN RFOUT q4 q3 q2 q1 q0 b4 b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 VDD VDDL VSS

* QUADRANT DRIVE
* The quadrant switches sit on the 0 V line. The complements of G1 and G0 (H1,
* H0) hold the off shunt switches' inner nodes Z, and Y and W, at VDD.
XLQ4 q4 G4 NC4 VDD VDDL VSS lvlshift
XLQ3 q3 G3 NC3 VDD VDDL VSS lvlshift
XLQ2 q2 G2 NC2 VDD VDDL VSS lvlshift
XLQ1 q1 G1 H1 VDD VDDL VSS lvlshift_x2
XLQ0 q0 G0 H0 VDD VDDL VSS lvlshift_x2

* TRIM DRIVE
XLT5 t5 TG5 TGB5 VDD VDDL VSS lvlshift_x4
XLT4 t4 TG4 TGB4 VDD VDDL VSS lvlshift_x2
XLT3 t3 TG3 TGB3 VDD VDDL VSS lvlshift
XLT2 t2 TG2 TGB2 VDD VDDL VSS lvlshift
XLT1 t1 TG1 TGB1 VDD VDDL VSS lvlshift
XLT0 t0 TG0 TGB0 VDD VDDL VSS lvlshift

* QUADRANT SELECTOR
XQ RFIN M F0 X Y Z W G4 G3 G2 G1 G0 H1 H0 VSS quadsw
* L1, L2, Lf1 and Lf2 from the joint solve at the nodal model's code 30, then
* solved again on the all-extracted path (design/resolve.py) so that tt finds
* code 34 or 35, which leaves the table's offset and two codes at both ends of
* the range at every corner
XL1 RFIN M inductor l=3.112n
XL2 M F0 inductor l=3.446n
* the trim arrays at size x L of 4.39 nH, the range that the channel trim and
* the temperature table need on the drawn arrays (ltrim_l1 size 1.41, ltrim_l2
* size 1.28); 1.2 times that across Lf1 and Lf2 (ltrim_lf, size 2.48):
* cells/ltrim.spice sized (cells/ltrim_sized.spice)
XT1 RFIN M TG5 TG4 TG3 TG2 TG1 TG0 TGB5 TGB4 TGB3 TGB2 TGB1 TGB0 VSS ltrim_l1
XT2 M F0 TG5 TG4 TG3 TG2 TG1 TG0 TGB5 TGB4 TGB3 TGB2 TGB1 TGB0 VSS ltrim_l2

* FINE SHIFTER
XLF1 F0 F1 inductor l=2.133n
XLF2 F1 RFOUT inductor l=2.133n
XT3 F0 F1 TG5 TG4 TG3 TG2 TG1 TG0 TGB5 TGB4 TGB3 TGB2 TGB1 TGB0 VSS ltrim_lf
XT4 F1 RFOUT TG5 TG4 TG3 TG2 TG1 TG0 TGB5 TGB4 TGB3 TGB2 TGB1 TGB0 VSS ltrim_lf
XF F0 F1 RFOUT b4 b3 b2 b1 b0 VDD VDDL VSS finecore

* LINE RETURNS
* 1.5 kohm, 0.14 dB each: the banks' switching charge leaves the line within
* the settling time (2 kohm settled at 200.3 ns at slow_cold).
XRRI RFIN VSS VSS rppd w=1u l=5.53u
XRRO RFOUT VSS VSS rppd w=1u l=5.53u

.ends rfpath
