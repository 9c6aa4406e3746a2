* dumshift: the 6-bit passive phase shifter for 2.4 GHz, top cell.
* The state register (ctrl, synthesised to sg13g2_stdcell from
* rtl/dumshift_ctrl.sv and converted by scripts/v2spice.py; its netlist is built
* by `make ctrl` into build/ctrl/dumshift_ctrl.spice, which the benches include)
* and the RF path with its level shifters (rfpath).
* Ports (architecture, "Top ports"): RFIN, RFOUT (50 ohm, 0 V DC); VDD (3.0 to
* 3.6 V); VDDL (1.08 to 1.32 V); VSS; word5..word0, trim2..trim0, strobe, rst_n
* (VDDL logic). strobe's rising edge latches word and trim; rst_n low loads
* word 0 and the typical trim code 4.
* The cells of the register take VDDL as their supply through their own VDDL
* port (no .global; design review, finding 4).
.subckt dumshift RFIN RFOUT VDD VDDL VSS word5 word4 word3 word2 word1 word0
+ trim2 trim1 trim0 strobe rst_n
XCTRL strobe rst_n word5 word4 word3 word2 word1 word0 trim2 trim1 trim0
+ q4 q3 q2 q1 q0 b3 b2 b1 b0 t2 t1 t0 VDDL VSS dumshift_ctrl
XRF RFIN RFOUT q4 q3 q2 q1 q0 b3 b2 b1 b0 t2 t1 t0 VDD VDDL VSS rfpath
* estimated wire loads of the register's outputs to the level shifters (estimates)
CWQ4 q4 VSS 5f
CWQ3 q3 VSS 5f
CWQ2 q2 VSS 5f
CWQ1 q1 VSS 5f
CWQ0 q0 VSS 5f
CWB3 b3 VSS 5f
CWB2 b2 VSS 5f
CWB1 b1 VSS 5f
CWB0 b0 VSS 5f
CWT2 t2 VSS 5f
CWT1 t1 VSS 5f
CWT0 t0 VSS 5f
.ends dumshift
