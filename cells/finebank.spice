* finebank: one 4-bit cross-biased cap_cmim bank of the fine shifter, two taps.
* Per bit n and per tap: cap_cmim Cn from the tap, an sg13_hv switch, cap_cmim Cn
* to VSS (the reference, Fig. 7). On, the tap sees Cn/2; off, Cn in series with
* the switch's off capacitance and Cn. Gate from Gn through rhigh; drain and
* source from GBn through rhigh, so that gate and channel always sit at opposite
* rails (cross-biased, the reference's section III.C): off is Vgs = -VDD.
* Ports: TA, TB (the taps), G3..G0 (VDD = bit on), GB3..GB0 (complements), VSS.
* Cn is binary, 0.16/0.32/0.645/1.30 pF, from the joint solve (design/solve.py)
* for a span of 84.4 deg over codes 0 to 15 with two banks. Switch widths are
* 0.06 x Cn / (0.245 fF/um), the cross-biased off capacitance per um: small enough
* that the off leg keeps the ratio (on - off about 0.45 Cn, equation 7 of the
* reference), wide enough for an on-state Q near 40 in the largest bit.
* Gate rhigh 20 kohm x (100 um / W): about 4 ns of gate R*C. Channel rhigh about
* 15 ns / Cn (40 k, 40 k, 22 k, 11 k): under the 30 ns channel budget at 1.45x
* (design review, finding 6), and over 100x the impedance of Cn at 2.4 GHz.
.subckt finebank TA TB G3 G2 G1 G0 GB3 GB2 GB1 GB0 VSS
* bit 0: Cn = 0.16 pF (10.33 um square), switch 40 um (35.2 ohm on), channel bias 40 k
XC0A1 TA N0AA cap_cmim w=10.33u l=10.33u
XM0A N0AA NG0A N0AB VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XC0A2 N0AB VSS cap_cmim w=10.33u l=10.33u
XRG0A G0 NG0A VSS rhigh w=0.5u l=16.8u
XRA0A GB0 N0AA VSS rhigh w=0.5u l=13.42u
XRB0A GB0 N0AB VSS rhigh w=0.5u l=13.42u
XC0B1 TB N0BA cap_cmim w=10.33u l=10.33u
XM0B N0BA NG0B N0BB VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XC0B2 N0BB VSS cap_cmim w=10.33u l=10.33u
XRG0B G0 NG0B VSS rhigh w=0.5u l=16.8u
XRA0B GB0 N0BA VSS rhigh w=0.5u l=13.42u
XRB0B GB0 N0BB VSS rhigh w=0.5u l=13.42u
* bit 1: Cn = 0.32 pF (14.61 um square), switch 80 um (17.6 ohm on), channel bias 40 k
XC1A1 TA N1AA cap_cmim w=14.61u l=14.61u
XM1A N1AA NG1A N1AB VSS sg13_hv_nmos w=80u l=0.45u ng=16 ad=13.6p as=15.3p pd=85.44u ps=96.12u
XC1A2 N1AB VSS cap_cmim w=14.61u l=14.61u
XRG1A G1 NG1A VSS rhigh w=0.5u l=8.35u
XRA1A GB1 N1AA VSS rhigh w=0.5u l=13.42u
XRB1A GB1 N1AB VSS rhigh w=0.5u l=13.42u
XC1B1 TB N1BA cap_cmim w=14.61u l=14.61u
XM1B N1BA NG1B N1BB VSS sg13_hv_nmos w=80u l=0.45u ng=16 ad=13.6p as=15.3p pd=85.44u ps=96.12u
XC1B2 N1BB VSS cap_cmim w=14.61u l=14.61u
XRG1B G1 NG1B VSS rhigh w=0.5u l=8.35u
XRA1B GB1 N1BA VSS rhigh w=0.5u l=13.42u
XRB1B GB1 N1BB VSS rhigh w=0.5u l=13.42u
* bit 2: Cn = 0.645 pF (20.74 um square), switch 160 um (8.8 ohm on), channel bias 22 k
XC2A1 TA N2AA cap_cmim w=20.74u l=20.74u
XM2A N2AA NG2A N2AB VSS sg13_hv_nmos w=160u l=0.45u ng=32 ad=27.2p as=28.9p pd=170.9u ps=181.6u
XC2A2 N2AB VSS cap_cmim w=20.74u l=20.74u
XRG2A G2 NG2A VSS rhigh w=0.5u l=4.12u
XRA2A GB2 N2AA VSS rhigh w=0.5u l=7.33u
XRB2A GB2 N2AB VSS rhigh w=0.5u l=7.33u
XC2B1 TB N2BA cap_cmim w=20.74u l=20.74u
XM2B N2BA NG2B N2BB VSS sg13_hv_nmos w=160u l=0.45u ng=32 ad=27.2p as=28.9p pd=170.9u ps=181.6u
XC2B2 N2BB VSS cap_cmim w=20.74u l=20.74u
XRG2B G2 NG2B VSS rhigh w=0.5u l=4.12u
XRA2B GB2 N2BA VSS rhigh w=0.5u l=7.33u
XRB2B GB2 N2BB VSS rhigh w=0.5u l=7.33u
* bit 3: Cn = 1.3 pF (29.44 um square), switch 320 um (4.4 ohm on), channel bias 11 k
XC3A1 TA N3AA cap_cmim w=29.44u l=29.44u
XM3A N3AA NG3A N3AB VSS sg13_hv_nmos w=320u l=0.45u ng=64 ad=54.4p as=56.1p pd=341.8u ps=352.4u
XC3A2 N3AB VSS cap_cmim w=29.44u l=29.44u
XRG3A G3 NG3A VSS rhigh w=0.5u l=2.01u
XRA3A GB3 N3AA VSS rhigh w=0.5u l=3.61u
XRB3A GB3 N3AB VSS rhigh w=0.5u l=3.61u
XC3B1 TB N3BA cap_cmim w=29.44u l=29.44u
XM3B N3BA NG3B N3BB VSS sg13_hv_nmos w=320u l=0.45u ng=64 ad=54.4p as=56.1p pd=341.8u ps=352.4u
XC3B2 N3BB VSS cap_cmim w=29.44u l=29.44u
XRG3B G3 NG3B VSS rhigh w=0.5u l=2.01u
XRA3B GB3 N3BA VSS rhigh w=0.5u l=3.61u
XRB3B GB3 N3BB VSS rhigh w=0.5u l=3.61u
.ends finebank
