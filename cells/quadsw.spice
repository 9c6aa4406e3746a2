* quadsw: the switch network of the ambidextrous quadrant selector
* Switches are sg13_hv NMOS at the least length, 0.45 um, for the least
* Ron*Coff; widths from Ron*Coff so that the bypass node stays light.
* Every switch sits at 0 V DC; gates go to 0 or VDD through rhigh. The inner
* nodes X, Y, Z, W are ports, so that the benches can probe them.
* Each switch is m devices of at most 50 um, each drawn as its own PCell with its
* own substrate tie: the kit's PSP puts one substrate network behind all
* fingers of one device. Source (as, the devices' end diffusions) on the side
* drawn so: the ground side of a shunt switch, the schematic's source node of a
* series one. Junctions per device as drawn: 0.34 um end diffusions, 0.38 um
* between gates.
.subckt quadsw A M B X Y Z W G4 G3 G2 G1 G0 H1 H0 VSS
* SA: bypasses L1 (A-M). 75 um, 18 ohm, two devices of 37.5 um: its Ron's rise
* with temperature moves the bypass state's phase (Ron^2/(w L1)): 60 um drifted
* step 31/32 by +3.3 deg at fast_hot against the 2.8 deg of room; its junctions
* load the bypass node at the input: 80 um left the bypass state's return loss
* at 9.01 dB at skew_cold. 75 um shares the two margins.
XMSA A GA M VSS sg13_hv_nmos w=37.5u l=0.45u ng=10 ad=7.125p as=8.25p pd=41.3u ps=49.4u m=2
XRGA G4 GA VSS rhigh w=0.5u l=6.66u
* SB: bypasses L2 (M-B); on in bypass and one-right-handed. 240 um, 5.9 ohm:
* the solve widens it over SA because it carries the -90 state as well.
XMSB M GB B VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u m=6
XRGB G3 GB VSS rhigh w=0.5u l=2.71u
* SG: grounds M in the left-handed state (L1, L2 become shunt). 170 um, 8.3 ohm.
XMSG M GG VSS VSS sg13_hv_nmos w=42.5u l=0.45u ng=10 ad=8.075p as=9.35p pd=46.3u ps=55.4u m=4
XRGG G2 GG VSS rhigh w=0.5u l=3.87u
* SXB: joins X to B in the left-handed state (CX in series). 190 um, 7.4 ohm.
XMSXB X GXB B VSS sg13_hv_nmos w=47.5u l=0.45u ng=10 ad=9.025p as=10.45p pd=51.3u ps=61.4u m=4
XRGXB G2 GXB VSS rhigh w=0.5u l=3.45u
* SXG: grounds CX (input shunt C) in both right-handed states. 320 um, 4.4 ohm:
* Q of CX about 11, matched to the inductors' 12.
XMSXG X GXG VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u m=8
XRGXG G1 GXG VSS rhigh w=0.5u l=2.01u
* SZG: grounds CZ (output shunt C) in both right-handed states. 590 um, 2.4 ohm:
* CZ and CW carry the output shunt of the widest loss path. Drawn 588 um = 12 x 49 um
* (-0.3%): 590 um splits into no equal devices of 40 to 50 um with an even number
* of fingers on the 10 nm grid.
XMSZG Z GZG VSS VSS sg13_hv_nmos w=49u l=0.45u ng=10 ad=9.31p as=10.78p pd=52.8u ps=63.2u m=12
XRGZG G1 GZG VSS rhigh w=0.5u l=1.04u
* SYG: grounds CY (the middle 2C) in the two-right-handed state. 740 um, 1.9 ohm:
* the largest capacitor takes the lowest Ron; its Coff hangs on M only through CY.
* Drawn 736 um = 16 x 46 um (-0.5%): 740 um splits into no equal devices of 40 to
* 50 um with an even number of fingers on the 10 nm grid.
XMSYG Y GYG VSS VSS sg13_hv_nmos w=46u l=0.45u ng=10 ad=8.74p as=10.12p pd=49.8u ps=59.6u m=16
XRGYG G0 GYG VSS rhigh w=0.5u l=0.81u
* SWG: grounds CW in the two-right-handed state only, standing in for M's
* parasitics that land on B in the one-right-handed state (finding 1). 120 um.
XMSWG W GWG VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u m=3
XRGWG G0 GWG VSS rhigh w=0.5u l=5.53u
* SHUNT AND SERIES CAPS
* From the joint solve over all 128 states, then solved again on the
* all-extracted path (design/resolve.py: the boundary steps and the quadrant
* deltas at tt); top plates on the inner nodes, bottom plates (Metal5) on the line.
* CX 1.51 pF: series C of the left-handed section, input shunt C of the right-handed ones
XCX X A cap_cmim w=31.78u l=31.78u
* CY 2.07 pF: the middle shunt, 2C less the M-node parasitics and trim arrays
XCY Y M cap_cmim w=37.10u l=37.10u
* CZ 1.25 pF: output shunt in both right-handed states, less the fine shifter's F0 load
* (the fine trim array and the banks' off legs)
XCZ Z B cap_cmim w=28.78u l=28.78u
* CW 0.15 pF: about the M-node parasitics (design review, finding 1)
XCW W B cap_cmim w=9.93u l=9.93u
* INNER NODE RETURNS
* R*C of each node about 14 ns
* (X 10 k x 1.4 pF, Y 6.8 k x 2.1 pF, Z 10 k x 1.4 pF, W 20 k x 0.18 pF), under
* the 30 ns channel budget at 1.45x rhigh (finding 6); each is over 100x the
* impedance of its capacitor at 2.4 GHz, so it costs no loss.
* Each node returns to a driven level shifter output instead of VSS, at VDD
* when every switch on the node is off and at 0 V when any is on: the off
* switches' drain junctions are then reverse-biased by VDD, as the banks'
* are, and their capacitance on the line through CX, CY and CZ falls. R*C is
* unchanged. X (SXB on in the left-handed state, SXG in the right-handed
* ones) is high only in bypass: G4, SA's drive. Y (SYG) and W (SWG) to H0,
* the complement of G0; Z (SZG) to H1, the complement of G1.
XRX X G4 VSS rhigh w=0.5u l=3.27u
XRY Y H0 VSS rhigh w=0.5u l=2.19u
XRZ Z H1 VSS rhigh w=0.5u l=3.27u
XRW W H0 VSS rhigh w=0.5u l=6.66u
.ends quadsw
