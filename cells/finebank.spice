* finebank: one 5-bit cross-biased cap_cmim bank, two taps
* Bits 1 to 4 are 2^(n-1) units of bit 1's plate, one instance a unit as drawn;
* bit 0 is one unit of half the area. Top plates on the switch nodes, bottom
* plates on the tap or VSS.
* Gate rhigh 20 kohm x (100 um / W), about 4 ns; channel rhigh about 15 ns / Cn,
* bits 3 and 4 shortened to hold 27 ns at 1.45x rhigh with the on-state node's
* junctions and gate.
* Each switch is m devices of 40 um (ng=8), each drawn as its own PCell with
* its own substrate tie: the kit's PSP puts one substrate network behind all
* fingers of one device, and one 320 um device loses bit 4's weight to it.
* Source (as, the devices' end diffusions) on the ground side, as drawn.
.subckt finebank TA TB G4 G3 G2 G1 G0 GB4 GB3 GB2 GB1 GB0 VSS
* bit 0: Cn = 0.08 pF as 1 plate of about half a unit, switch 20 um (70 ohm on), channel bias 40 k
* Plate of 7.23 um (78.4 fF of plate and 1.16 fF of edge against bit 1's
* 160.1 and 1.65 fF) and a switch of half the width. The plate is 1.2% under
* half of bit 1 in the schematic because a small plate's fringe to its wiring
* is relatively larger: drawn, its weight is within 0.2% of half of bit 1.
* Gate rhigh doubled with 1/W.
XC0A1a N0AA TA cap_cmim w=7.23u l=7.23u
XM0A N0AA NG0A N0AB VSS sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XC0A2a N0AB VSS cap_cmim w=7.23u l=7.23u
XRG0A G0 NG0A VSS rhigh w=0.5u l=33.7u
XRA0A GB0 N0AA VSS rhigh w=0.5u l=13.42u
XRB0A GB0 N0AB VSS rhigh w=0.5u l=13.42u
XC0B1a N0BA TB cap_cmim w=7.23u l=7.23u
XM0B N0BA NG0B N0BB VSS sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XC0B2a N0BB VSS cap_cmim w=7.23u l=7.23u
XRG0B G0 NG0B VSS rhigh w=0.5u l=33.7u
XRA0B GB0 N0BA VSS rhigh w=0.5u l=13.42u
XRB0B GB0 N0BB VSS rhigh w=0.5u l=13.42u
* bit 1: Cn = 0.16 pF as 1 unit, switch 40 um (35.2 ohm on), channel bias 40 k
XC1A1a N1AA TA cap_cmim w=10.33u l=10.33u
XM1A N1AA NG1A N1AB VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XC1A2a N1AB VSS cap_cmim w=10.33u l=10.33u
XRG1A G1 NG1A VSS rhigh w=0.5u l=16.8u
XRA1A GB1 N1AA VSS rhigh w=0.5u l=13.42u
XRB1A GB1 N1AB VSS rhigh w=0.5u l=13.42u
XC1B1a N1BA TB cap_cmim w=10.33u l=10.33u
XM1B N1BA NG1B N1BB VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XC1B2a N1BB VSS cap_cmim w=10.33u l=10.33u
XRG1B G1 NG1B VSS rhigh w=0.5u l=16.8u
XRA1B GB1 N1BA VSS rhigh w=0.5u l=13.42u
XRB1B GB1 N1BB VSS rhigh w=0.5u l=13.42u
* bit 2: Cn = 0.32 pF as 2 units, switch 2 x 40 um (17.6 ohm on), channel bias 40 k
XC2A1a N2AA TA cap_cmim w=10.33u l=10.33u
XC2A1b N2AA TA cap_cmim w=10.33u l=10.33u
XM2A N2AA NG2A N2AB VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u m=2
XC2A2a N2AB VSS cap_cmim w=10.33u l=10.33u
XC2A2b N2AB VSS cap_cmim w=10.33u l=10.33u
XRG2A G2 NG2A VSS rhigh w=0.5u l=8.35u
XRA2A GB2 N2AA VSS rhigh w=0.5u l=13.42u
XRB2A GB2 N2AB VSS rhigh w=0.5u l=13.42u
XC2B1a N2BA TB cap_cmim w=10.33u l=10.33u
XC2B1b N2BA TB cap_cmim w=10.33u l=10.33u
XM2B N2BA NG2B N2BB VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u m=2
XC2B2a N2BB VSS cap_cmim w=10.33u l=10.33u
XC2B2b N2BB VSS cap_cmim w=10.33u l=10.33u
XRG2B G2 NG2B VSS rhigh w=0.5u l=8.35u
XRA2B GB2 N2BA VSS rhigh w=0.5u l=13.42u
XRB2B GB2 N2BB VSS rhigh w=0.5u l=13.42u
* bit 3: Cn = 0.645 pF as 4 units, switch 4 x 40 um (8.8 ohm on), channel bias 21 k
XC3A1a N3AA TA cap_cmim w=10.33u l=10.33u
XC3A1b N3AA TA cap_cmim w=10.33u l=10.33u
XC3A1c N3AA TA cap_cmim w=10.33u l=10.33u
XC3A1d N3AA TA cap_cmim w=10.33u l=10.33u
XM3A N3AA NG3A N3AB VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u m=4
XC3A2a N3AB VSS cap_cmim w=10.33u l=10.33u
XC3A2b N3AB VSS cap_cmim w=10.33u l=10.33u
XC3A2c N3AB VSS cap_cmim w=10.33u l=10.33u
XC3A2d N3AB VSS cap_cmim w=10.33u l=10.33u
XRG3A G3 NG3A VSS rhigh w=0.5u l=4.12u
XRA3A GB3 N3AA VSS rhigh w=0.5u l=6.50u
XRB3A GB3 N3AB VSS rhigh w=0.5u l=6.50u
XC3B1a N3BA TB cap_cmim w=10.33u l=10.33u
XC3B1b N3BA TB cap_cmim w=10.33u l=10.33u
XC3B1c N3BA TB cap_cmim w=10.33u l=10.33u
XC3B1d N3BA TB cap_cmim w=10.33u l=10.33u
XM3B N3BA NG3B N3BB VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u m=4
XC3B2a N3BB VSS cap_cmim w=10.33u l=10.33u
XC3B2b N3BB VSS cap_cmim w=10.33u l=10.33u
XC3B2c N3BB VSS cap_cmim w=10.33u l=10.33u
XC3B2d N3BB VSS cap_cmim w=10.33u l=10.33u
XRG3B G3 NG3B VSS rhigh w=0.5u l=4.12u
XRA3B GB3 N3BA VSS rhigh w=0.5u l=6.50u
XRB3B GB3 N3BB VSS rhigh w=0.5u l=6.50u
* bit 4: Cn = 1.30 pF as 8 units, switch 8 x 40 um (4.4 ohm on), channel bias 10.7 k
XC4A1a N4AA TA cap_cmim w=10.33u l=10.33u
XC4A1b N4AA TA cap_cmim w=10.33u l=10.33u
XC4A1c N4AA TA cap_cmim w=10.33u l=10.33u
XC4A1d N4AA TA cap_cmim w=10.33u l=10.33u
XC4A1e N4AA TA cap_cmim w=10.33u l=10.33u
XC4A1f N4AA TA cap_cmim w=10.33u l=10.33u
XC4A1g N4AA TA cap_cmim w=10.33u l=10.33u
XC4A1h N4AA TA cap_cmim w=10.33u l=10.33u
XM4A N4AA NG4A N4AB VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u m=8
XC4A2a N4AB VSS cap_cmim w=10.33u l=10.33u
XC4A2b N4AB VSS cap_cmim w=10.33u l=10.33u
XC4A2c N4AB VSS cap_cmim w=10.33u l=10.33u
XC4A2d N4AB VSS cap_cmim w=10.33u l=10.33u
XC4A2e N4AB VSS cap_cmim w=10.33u l=10.33u
XC4A2f N4AB VSS cap_cmim w=10.33u l=10.33u
XC4A2g N4AB VSS cap_cmim w=10.33u l=10.33u
XC4A2h N4AB VSS cap_cmim w=10.33u l=10.33u
XRG4A G4 NG4A VSS rhigh w=0.5u l=2.01u
XRA4A GB4 N4AA VSS rhigh w=0.5u l=3.20u
XRB4A GB4 N4AB VSS rhigh w=0.5u l=3.20u
XC4B1a N4BA TB cap_cmim w=10.33u l=10.33u
XC4B1b N4BA TB cap_cmim w=10.33u l=10.33u
XC4B1c N4BA TB cap_cmim w=10.33u l=10.33u
XC4B1d N4BA TB cap_cmim w=10.33u l=10.33u
XC4B1e N4BA TB cap_cmim w=10.33u l=10.33u
XC4B1f N4BA TB cap_cmim w=10.33u l=10.33u
XC4B1g N4BA TB cap_cmim w=10.33u l=10.33u
XC4B1h N4BA TB cap_cmim w=10.33u l=10.33u
XM4B N4BA NG4B N4BB VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u m=8
XC4B2a N4BB VSS cap_cmim w=10.33u l=10.33u
XC4B2b N4BB VSS cap_cmim w=10.33u l=10.33u
XC4B2c N4BB VSS cap_cmim w=10.33u l=10.33u
XC4B2d N4BB VSS cap_cmim w=10.33u l=10.33u
XC4B2e N4BB VSS cap_cmim w=10.33u l=10.33u
XC4B2f N4BB VSS cap_cmim w=10.33u l=10.33u
XC4B2g N4BB VSS cap_cmim w=10.33u l=10.33u
XC4B2h N4BB VSS cap_cmim w=10.33u l=10.33u
XRG4B G4 NG4B VSS rhigh w=0.5u l=2.01u
XRA4B GB4 N4BA VSS rhigh w=0.5u l=3.20u
XRB4B GB4 N4BB VSS rhigh w=0.5u l=3.20u
.ends finebank
