* quadsw: the switch network of the ambidextrous quadrant selector.
* Ports: A (RFIN side of L1), M (between L1 and L2), B (output, = F0),
* gate drives from the level shifters (0 or VDD):
*   G4 = byp1 (SA), G3 = byp2 (SB), G2 = lh (SG, SXB), G1 = rh (SXG, SZG),
*   G0 = rh2 (SYG, SWG); VSS.
* States (architecture, "Quadrant selector states"): bypass SA SB; left-handed
* SG SXB (L1, L2 shunt, CX series); two right-handed SXG SYG SZG SWG
* (C, L1, 2C, L2, C); one right-handed SB SXG SZG (C, L1, C).
* Element values come from the joint solve over all 64 states at 2.4 GHz with
* every switch's admittance and the fine shifter as the load (design/solve.py):
* CX, CY, CZ are the ideal 1.33/2.66/1.33 pF less the parasitics each absorbs,
* and widths are set from Ron*Coff (0.49 ps at 0 V DC), not from loss alone, so
* that the bypass node A = M = B stays light (design review, findings 2 and 9).
* Every switch sits at 0 V DC: X, Y, Z, W return to VSS through rhigh, and the
* line through the rppd returns of the top; gates go to 0 or VDD through rhigh
* of 20 kohm x (100 um / W), about 4 ns of gate R*C.
* Switches: sg13_hv NMOS, l = 0.45 um (the device's least length: least Ron*Coff),
* 5 um fingers.
.subckt quadsw A M B G4 G3 G2 G1 G0 VSS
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
* CX 1.40 pF: series C of the left-handed section and input shunt C of the right-handed ones.
XCX A X cap_cmim w=30.55u l=30.55u
* CY 2.13 pF: the middle shunt (2C less the M-node parasitics and trim arrays).
XCY M Y cap_cmim w=37.68u l=37.68u
* CZ 1.41 pF: output shunt in both right-handed states (with the fine shifter's F0 load).
XCZ B Z cap_cmim w=30.66u l=30.66u
* CW 0.176 pF: about the M-node parasitics (finding 1).
XCW B W cap_cmim w=10.83u l=10.83u
* DC returns of the inner nodes to VSS: R*C of each node about 14 ns
* (X 10 k x 1.4 pF, Y 6.8 k x 2.1 pF, Z 10 k x 1.4 pF, W 20 k x 0.18 pF), under
* the 30 ns channel budget at 1.45x rhigh (finding 6); each is over 100x the
* impedance of its capacitor at 2.4 GHz, so it costs no loss.
XRX X VSS VSS rhigh w=0.5u l=3.27u
XRY Y VSS VSS rhigh w=0.5u l=2.19u
XRZ Z VSS VSS rhigh w=0.5u l=3.27u
XRW W VSS VSS rhigh w=0.5u l=6.66u
.ends quadsw
