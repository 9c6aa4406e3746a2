* finecore: the drawn core, two banks with their level shifters and the fixed line caps
.subckt finecore F0 F1 F2 b4 b3 b2 b1 b0 VDD VDDL VSS
XLS4 b4 G4 GB4 VDD VDDL VSS lvlshift_x8
XLS3 b3 G3 GB3 VDD VDDL VSS lvlshift_x4
XLS2 b2 G2 GB2 VDD VDDL VSS lvlshift_x2
XLS1 b1 G1 GB1 VDD VDDL VSS lvlshift
XLS0 b0 G0 GB0 VDD VDDL VSS lvlshift
XBA F0 F1 G4 G3 G2 G1 G0 GB4 GB3 GB2 GB1 GB0 VSS finebank
XBB F1 F2 G4 G3 G2 G1 G0 GB4 GB3 GB2 GB1 GB0 VSS finebank
* FIXED LINE CAPS
* F0 10 fF only: the quadrant selector's and trim arrays' parasitics on B = F0 make up the rest
* of the section's end capacitance in every quadrant state.
XCF0 F0 VSS cap_cmim w=2.55u l=2.55u
* F1 0.62 pF: the middle node (2C) less both banks' off legs and the fine trim arrays' loads
XCF1 F1 VSS cap_cmim w=20.35u l=20.35u
* F2 0.15 pF: the output end (C) less bank B's off legs and a trim array's plates
XCF2 F2 VSS cap_cmim w=9.87u l=9.87u
.ends finecore
