* dumshift: top cell, the state register and the RF path
.subckt dumshift RFIN RFOUT VDD VDDL VSS word6 word5 word4 word3 word2 word1 word0
+ trim5 trim4 trim3 trim2 trim1 trim0 strobe rst_n
* RF path first, so that its mismatch draw comes in the same order as in the RF benches
XRF RFIN RFOUT q4 q3 q2 q1 q0 b4 b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 VDD VDDL VSS rfpath
XCTRL strobe rst_n word6 word5 word4 word3 word2 word1 word0 trim5 trim4 trim3 trim2 trim1 trim0
+ q4 q3 q2 q1 q0 b4 b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 VDDL VSS dumshift_ctrl
* register output wiring, 5 fF each (estimates)
CWQ4 q4 VSS 5f
CWQ3 q3 VSS 5f
CWQ2 q2 VSS 5f
CWQ1 q1 VSS 5f
CWQ0 q0 VSS 5f
CWB4 b4 VSS 5f
CWB3 b3 VSS 5f
CWB2 b2 VSS 5f
CWB1 b1 VSS 5f
CWB0 b0 VSS 5f
CWT5 t5 VSS 5f
CWT4 t4 VSS 5f
CWT3 t3 VSS 5f
CWT2 t2 VSS 5f
CWT1 t1 VSS 5f
CWT0 t0 VSS 5f
.ends dumshift
