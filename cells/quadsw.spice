* quadsw: the switch network of the ambidextrous quadrant selector
* Switches are sg13_hv NMOS at the least length, 0.45 um, for the least
* Ron*Coff; widths from Ron*Coff so that the bypass node stays light.
* Every switch sits at 0 V DC; gates go to 0 or VDD through rhigh. The inner
* nodes X, Y, Z, W are ports for the estimated layout loads (cells/loads.spice).
.subckt quadsw A M B X Y Z W G4 G3 G2 G1 G0 VSS
* SA: bypasses L1 (A-M). 100 um, 14 ohm: in bypass it is in series with SB;
* wider would add its junctions to the bypass node.
XMSA A GA M VSS sg13_hv_nmos w=100u l=0.45u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XRGA G4 GA VSS rhigh w=0.5u l=6.66u
* SB: bypasses L2 (M-B); on in bypass and one-right-handed. 240 um, 5.9 ohm:
* the solve widens it over SA because it carries the -90 state as well.
XMSB M GB B VSS sg13_hv_nmos w=240u l=0.45u ng=48 ad=40.8p as=42.5p pd=256.3u ps=267u
XRGB G3 GB VSS rhigh w=0.5u l=2.71u
* SG: grounds M in the left-handed state (L1, L2 become shunt). 170 um, 8.3 ohm.
XMSG M GG VSS VSS sg13_hv_nmos w=170u l=0.45u ng=34 ad=28.9p as=30.6p pd=181.6u ps=192.2u
XRGG G2 GG VSS rhigh w=0.5u l=3.87u
* SXB: joins X to B in the left-handed state (CX in series). 190 um, 7.4 ohm.
XMSXB X GXB B VSS sg13_hv_nmos w=190u l=0.45u ng=38 ad=32.3p as=34p pd=202.9u ps=213.6u
XRGXB G2 GXB VSS rhigh w=0.5u l=3.45u
* SXG: grounds CX (input shunt C) in both right-handed states. 320 um, 4.4 ohm:
* Q of CX about 11, matched to the inductors' 12.
XMSXG X GXG VSS VSS sg13_hv_nmos w=320u l=0.45u ng=64 ad=54.4p as=56.1p pd=341.8u ps=352.4u
XRGXG G1 GXG VSS rhigh w=0.5u l=2.01u
* SZG: grounds CZ (output shunt C) in both right-handed states. 590 um, 2.4 ohm:
* CZ and CW carry the output shunt of the widest loss path.
XMSZG Z GZG VSS VSS sg13_hv_nmos w=590u l=0.45u ng=118 ad=100.3p as=102p pd=630.1u ps=640.8u
XRGZG G1 GZG VSS rhigh w=0.5u l=1.04u
* SYG: grounds CY (the middle 2C) in the two-right-handed state. 740 um, 1.9 ohm:
* the largest capacitor takes the lowest Ron; its Coff hangs on M only through CY.
XMSYG Y GYG VSS VSS sg13_hv_nmos w=740u l=0.45u ng=148 ad=125.8p as=127.5p pd=790.3u ps=801u
XRGYG G0 GYG VSS rhigh w=0.5u l=0.81u
* SWG: grounds CW in the two-right-handed state only, standing in for M's
* parasitics that land on B in the one-right-handed state (finding 1). 120 um.
XMSWG W GWG VSS VSS sg13_hv_nmos w=120u l=0.45u ng=24 ad=20.4p as=22.1p pd=128.2u ps=138.8u
XRGWG G0 GWG VSS rhigh w=0.5u l=5.53u
* SHUNT AND SERIES CAPS
* From the joint solve over all 128 states; top plates on the inner nodes,
* bottom plates (Metal5) on the line.
* CX 1.41 pF: series C of the left-handed section, input shunt C of the right-handed ones
XCX X A cap_cmim w=30.58u l=30.58u
* CY 2.03 pF: the middle shunt, 2C less the M-node parasitics and trim arrays; 2.6% under
* the nodal solve's value to level the quadrant deltas on the extracted core
XCY Y M cap_cmim w=36.75u l=36.75u
* CZ 1.37 pF: output shunt in both right-handed states, with the fine shifter's F0 load
XCZ Z B cap_cmim w=30.13u l=30.13u
* CW 0.15 pF: about the M-node parasitics (design review, finding 1)
XCW W B cap_cmim w=9.93u l=9.93u
* INNER NODE RETURNS
* R*C of each node about 14 ns
* (X 10 k x 1.4 pF, Y 6.8 k x 2.1 pF, Z 10 k x 1.4 pF, W 20 k x 0.18 pF), under
* the 30 ns channel budget at 1.45x rhigh (finding 6); each is over 100x the
* impedance of its capacitor at 2.4 GHz, so it costs no loss.
XRX X VSS VSS rhigh w=0.5u l=3.27u
XRY Y VSS VSS rhigh w=0.5u l=2.19u
XRZ Z VSS VSS rhigh w=0.5u l=3.27u
XRW W VSS VSS rhigh w=0.5u l=6.66u
.ends quadsw
