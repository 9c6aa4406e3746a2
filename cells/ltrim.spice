* ltrim: 3-bit binary trim array across an inductor (design review, finding 5).
* From P to N: a fixed cap_cmim and, per bit, cap_cmim Ct - sg13_hv switch -
* cap_cmim Ct, cross-biased like a bank bit (gate from Tn, channel from TBn,
* both through rhigh). In parallel with the inductor L it gives
* L_eff = L / (1 - w^2 L C_t): the trim code moves every section's L_eff*C back
* to nominal when the kit moves cap_cmim by +-10% and the inductors stay put.
* Step: about 0.055 pF a code (on - off of bit 0), 3.3% of L_eff a code; codes
* 0 to 7 span L_eff from about -12% to +11% of its typical-code value, which
* covers MIM 0.9 to 1.1 on the nodal model (design/chain.py). The typical code
* is 4 (bit 2 on), mid-range.
* Switch widths 0.1 x Ct / (0.245 fF/um): the off leg stays near 0.08 Ct so the
* array's least C stays low; on-state Q about 40 in bit 2.
* Ports: P, N (across the inductor), T2..T0 (VDD = bit on), TB2..TB0, VSS.
.subckt ltrim P N T2 T1 T0 TB2 TB1 TB0 VSS
* fixed 30 fF: with the three off legs, the array's least C (code 0)
XCT P N cap_cmim w=4.47u l=4.47u
* bit 0: Ct = 0.132 pF (9.38 um square), switch 55 um (25.6 ohm on), channel bias 40 k
XC01 P N0A cap_cmim w=9.38u l=9.38u
XM0 N0A NG0 N0B VSS sg13_hv_nmos w=55u l=0.45u ng=10 ad=9.35p as=11.22p pd=58.4u ps=70.08u
XC02 N0B N cap_cmim w=9.38u l=9.38u
XRG0 T0 NG0 VSS rhigh w=0.5u l=12.19u
XRA0 TB0 N0A VSS rhigh w=0.5u l=13.42u
XRB0 TB0 N0B VSS rhigh w=0.5u l=13.42u
* bit 1: Ct = 0.264 pF (13.27 um square), switch 110 um (12.8 ohm on), channel bias 40 k
XC11 P N1A cap_cmim w=13.27u l=13.27u
XM1 N1A NG1 N1B VSS sg13_hv_nmos w=110u l=0.45u ng=20 ad=18.7p as=20.57p pd=116.8u ps=128.5u
XC12 N1B N cap_cmim w=13.27u l=13.27u
XRG1 T1 NG1 VSS rhigh w=0.5u l=6.04u
XRA1 TB1 N1A VSS rhigh w=0.5u l=13.42u
XRB1 TB1 N1B VSS rhigh w=0.5u l=13.42u
* bit 2: Ct = 0.528 pF (18.76 um square), switch 220 um (6.4 ohm on), channel bias 14 k
* (28 k settled at 194 ns at slow_cold; 14 k halves the node R*C to 7 ns nominal)
XC21 P N2A cap_cmim w=18.76u l=18.76u
XM2 N2A NG2 N2B VSS sg13_hv_nmos w=220u l=0.45u ng=40 ad=37.4p as=39.27p pd=233.6u ps=245.3u
XC22 N2B N cap_cmim w=18.76u l=18.76u
XRG2 T2 NG2 VSS rhigh w=0.5u l=2.97u
XRA2 TB2 N2A VSS rhigh w=0.5u l=4.63u
XRB2 TB2 N2B VSS rhigh w=0.5u l=4.63u
.ends ltrim
