* finecore: the fine shifter's loading, the drawn core of dumshift.
* Two identical finebanks (bank A on F0 and F1, bank B on F1 and F2), their
* four level shifters (one per fine bit, true to the gates, complement to the
* channels) and the fixed cap_cmim at each line node. With the inductors Lf1
* (F0-F1) and Lf2 (F1-F2) outside, it forms two C-L-C pi sections: F0 (C),
* F1 (2C), F2 (C) (architecture, "Fine shifter").
* Ports: F0, F1, F2 (line nodes), b3..b0 (VDDL logic, 1 = bit on = more C),
* VDD, VDDL, VSS.
.subckt finecore F0 F1 F2 b3 b2 b1 b0 VDD VDDL VSS
XLS3 b3 G3 GB3 VDD VDDL VSS lvlshift
XLS2 b2 G2 GB2 VDD VDDL VSS lvlshift
XLS1 b1 G1 GB1 VDD VDDL VSS lvlshift
XLS0 b0 G0 GB0 VDD VDDL VSS lvlshift
XBA F0 F1 G3 G2 G1 G0 GB3 GB2 GB1 GB0 VSS finebank
XBB F1 F2 G3 G2 G1 G0 GB3 GB2 GB1 GB0 VSS finebank
* Fixed C from the joint solve (design/solve.py). F0 carries 72 fF only: the
* quadrant selector's own parasitics on B = F0 (bypass node, off legs) make up
* the rest of the section's end capacitance in every quadrant state.
XCF0 F0 VSS cap_cmim w=6.93u l=6.93u
* F1 1.19 pF: the middle node (2C) less both banks' off legs.
XCF1 F1 VSS cap_cmim w=28.17u l=28.17u
* F2 0.54 pF: the output end (C) less bank B's off legs.
XCF2 F2 VSS cap_cmim w=18.97u l=18.97u
.ends finecore
