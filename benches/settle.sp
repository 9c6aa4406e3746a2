settle: whole-circuit settling, idle current and decode check of dumshift
* The whole circuit: the top cell dumshift with its state register at
* transistor level (the synthesised netlist on kit standard cells) and the RF
* path with every level shifter. RF ports AC-coupled into 50 ohm as in the
* application (10 pF to 50 ohm to VSS at RFIN and at RFOUT), so the line's only
* DC return is its own pair of rppd resistors (design review, finding 3); no RF.
* Power-up: VDDL ramps 0 to 100 ns, VDD 120 to 220 ns, rst_n low until 300 ns.
* Then eleven strobes, 400 ns apart from 700 ns, each with word and trim set
* up 5 ns before the rising edge and held to the next set-up, strobe high
* 10 ns. The sequence moves every control both ways:
*   k  strobe   word  trim   what moves
*   1   700 ns   15    3     fine 0 -> 15 (every bank bit off), trim 4 -> 3 (every trim bit)
*   2  1100 ns   16    4     boundary 15 -> 16 (bypass -> left-handed, every bank bit on), trim 3 -> 4
*   3  1500 ns   15    7     back 16 -> 15 (every bank bit off), trim 4 -> 7
*   4  1900 ns   31    0     bypass -> left-handed at fine 15, trim 7 -> 0
*   5  2300 ns   32    4     boundary 31 -> 32 (left -> two right-handed), trim 0 -> 4
*   6  2700 ns   31    4     back 32 -> 31
*   7  3100 ns   47    4     left -> two right-handed at fine 15
*   8  3500 ns   48    4     boundary 47 -> 48 (two -> one right-handed)
*   9  3900 ns   47    4     back 48 -> 47
*  10  4300 ns   63    4     two -> one right-handed at fine 15
*  11  4700 ns    0    4     63 -> 0 (one right-handed -> bypass, every bank bit on)
* and ends on 700 ns of idle, to 5400 ns. Logic inputs come from kit
* inverters (sg13g2_inv_1) on their own VDDL-level supply, fed by PWL
* complements with 0.2 ns edges, so that the idle current read from VDD and
* VDDL is the IP's alone. The deck writes settle.data (wrdata of the saved
* vectors); benches/settle_post.py takes the strobes and the loaded word and
* trim from the port waveforms themselves and prints settle_max_ns, iq_ua and
* decode_errors.
.include $ROOT/build/ctrl/dumshift_ctrl.spice
.include $ROOT/cells/dumshift.spice
.include $ROOT/cells/rfpath.spice
.include $ROOT/cells/finecore.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option num_threads=1

* supplies: VDDL first, then VDD after a 20 ns gap, each over 100 ns
VDDL VDDL 0 pwl(0 0 100n {vddl})
VDD VDD 0 pwl(0 0 120n 0 220n {vdd})
* the drivers' own supply, ramped as VDDL (kept out of the idle current)
VDRV VDRV 0 pwl(0 0 100n {vddl})

XDUT rfin rfout VDD VDDL 0 word5 word4 word3 word2 word1 word0
+ trim2 trim1 trim0 strobe rst_n dumshift

* the application's AC coupling: 10 pF into a 50 ohm port at each side
CCI rfin pin 10p
RPI pin 0 50
CCO rfout pout 10p
RPO pout 0 50

* logic drivers: a kit inverter per input, fed its complement
XDw5 word5 iw5 VDRV 0 sg13g2_inv_1
XDw4 word4 iw4 VDRV 0 sg13g2_inv_1
XDw3 word3 iw3 VDRV 0 sg13g2_inv_1
XDw2 word2 iw2 VDRV 0 sg13g2_inv_1
XDw1 word1 iw1 VDRV 0 sg13g2_inv_1
XDw0 word0 iw0 VDRV 0 sg13g2_inv_1
XDt2 trim2 it2 VDRV 0 sg13g2_inv_1
XDt1 trim1 it1 VDRV 0 sg13g2_inv_1
XDt0 trim0 it0 VDRV 0 sg13g2_inv_1
XDst strobe ist VDRV 0 sg13g2_inv_1
XDrs rst_n irs VDRV 0 sg13g2_inv_1

* rst_n: low through the ramps, up at 300 ns
VIrs irs 0 pwl(0 {vddl} 299.9n {vddl} 300.1n 0)
* word and trim (complements): each change 5 ns before its strobe, 0.2 ns edges;
* before the first strobe word 0 and trim 4, the reset state
VIw5 iw5 0 pwl(0 {vddl}
+ 2294.9n {vddl} 2295.1n 0
+ 2694.9n 0 2695.1n {vddl}
+ 3094.9n {vddl} 3095.1n 0
+ 4694.9n 0 4695.1n {vddl})
VIw4 iw4 0 pwl(0 {vddl}
+ 1094.9n {vddl} 1095.1n 0
+ 1494.9n 0 1495.1n {vddl}
+ 1894.9n {vddl} 1895.1n 0
+ 2294.9n 0 2295.1n {vddl}
+ 2694.9n {vddl} 2695.1n 0
+ 3094.9n 0 3095.1n {vddl}
+ 3494.9n {vddl} 3495.1n 0
+ 3894.9n 0 3895.1n {vddl}
+ 4294.9n {vddl} 4295.1n 0
+ 4694.9n 0 4695.1n {vddl})
VIw3 iw3 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 1094.9n 0 1095.1n {vddl}
+ 1494.9n {vddl} 1495.1n 0
+ 2294.9n 0 2295.1n {vddl}
+ 2694.9n {vddl} 2695.1n 0
+ 3494.9n 0 3495.1n {vddl}
+ 3894.9n {vddl} 3895.1n 0
+ 4694.9n 0 4695.1n {vddl})
VIw2 iw2 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 1094.9n 0 1095.1n {vddl}
+ 1494.9n {vddl} 1495.1n 0
+ 2294.9n 0 2295.1n {vddl}
+ 2694.9n {vddl} 2695.1n 0
+ 3494.9n 0 3495.1n {vddl}
+ 3894.9n {vddl} 3895.1n 0
+ 4694.9n 0 4695.1n {vddl})
VIw1 iw1 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 1094.9n 0 1095.1n {vddl}
+ 1494.9n {vddl} 1495.1n 0
+ 2294.9n 0 2295.1n {vddl}
+ 2694.9n {vddl} 2695.1n 0
+ 3494.9n 0 3495.1n {vddl}
+ 3894.9n {vddl} 3895.1n 0
+ 4694.9n 0 4695.1n {vddl})
VIw0 iw0 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 1094.9n 0 1095.1n {vddl}
+ 1494.9n {vddl} 1495.1n 0
+ 2294.9n 0 2295.1n {vddl}
+ 2694.9n {vddl} 2695.1n 0
+ 3494.9n 0 3495.1n {vddl}
+ 3894.9n {vddl} 3895.1n 0
+ 4694.9n 0 4695.1n {vddl})
VIt2 it2 0 pwl(0 0
+ 694.9n 0 695.1n {vddl}
+ 1094.9n {vddl} 1095.1n 0
+ 1894.9n 0 1895.1n {vddl}
+ 2294.9n {vddl} 2295.1n 0)
VIt1 it1 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 1094.9n 0 1095.1n {vddl}
+ 1494.9n {vddl} 1495.1n 0
+ 1894.9n 0 1895.1n {vddl})
VIt0 it0 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 1094.9n 0 1095.1n {vddl}
+ 1494.9n {vddl} 1495.1n 0
+ 1894.9n 0 1895.1n {vddl})
VIst ist 0 pwl(0 {vddl}
+ 699.9n {vddl} 700.1n 0 709.9n 0 710.1n {vddl}
+ 1099.9n {vddl} 1100.1n 0 1109.9n 0 1110.1n {vddl}
+ 1499.9n {vddl} 1500.1n 0 1509.9n 0 1510.1n {vddl}
+ 1899.9n {vddl} 1900.1n 0 1909.9n 0 1910.1n {vddl}
+ 2299.9n {vddl} 2300.1n 0 2309.9n 0 2310.1n {vddl}
+ 2699.9n {vddl} 2700.1n 0 2709.9n 0 2710.1n {vddl}
+ 3099.9n {vddl} 3100.1n 0 3109.9n 0 3110.1n {vddl}
+ 3499.9n {vddl} 3500.1n 0 3509.9n 0 3510.1n {vddl}
+ 3899.9n {vddl} 3900.1n 0 3909.9n 0 3910.1n {vddl}
+ 4299.9n {vddl} 4300.1n 0 4309.9n 0 4310.1n {vddl}
+ 4699.9n {vddl} 4700.1n 0 4709.9n 0 4710.1n {vddl}
+ )

* saved vectors: supplies, ports, the level shifters' outputs (decode check)
* and the settled nodes
.save v(VDD) v(VDDL) i(VDD) i(VDDL)
.save v(strobe) v(rst_n) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0)
.save v(trim2) v(trim1) v(trim0)
* level shifter outputs: quadrant gate drives G4..G0 (byp1 byp2 lh rh rh2),
* fine true G3..G0 and complement GB3..GB0, trim true TG2..TG0 and complement TGB2..TGB0
.save v(xdut.xrf.g4) v(xdut.xrf.g3) v(xdut.xrf.g2) v(xdut.xrf.g1) v(xdut.xrf.g0)
.save v(xdut.xrf.xf.g3) v(xdut.xrf.xf.g2) v(xdut.xrf.xf.g1) v(xdut.xrf.xf.g0)
.save v(xdut.xrf.xf.gb3) v(xdut.xrf.xf.gb2) v(xdut.xrf.xf.gb1) v(xdut.xrf.xf.gb0)
.save v(xdut.xrf.tg2) v(xdut.xrf.tg1) v(xdut.xrf.tg0)
.save v(xdut.xrf.tgb2) v(xdut.xrf.tgb1) v(xdut.xrf.tgb0)
* line nodes RFIN, M, F0 (= B), F1, RFOUT and quadsw's inner nodes X, Y, Z, W
.save v(rfin) v(xdut.xrf.m) v(xdut.xrf.f0) v(xdut.xrf.f1) v(rfout)
.save v(xdut.xrf.xq.x) v(xdut.xrf.xq.y) v(xdut.xrf.xq.z) v(xdut.xrf.xq.w)
* quadsw switch gates (gate side of each gate rhigh)
.save v(xdut.xrf.xq.ga) v(xdut.xrf.xq.gb) v(xdut.xrf.xq.gg) v(xdut.xrf.xq.gxb)
.save v(xdut.xrf.xq.gxg) v(xdut.xrf.xq.gzg) v(xdut.xrf.xq.gyg) v(xdut.xrf.xq.gwg)
* fine bank A: switch gates, then both channel nodes of each switch
.save v(xdut.xrf.xf.xba.ng0a) v(xdut.xrf.xf.xba.ng0b) v(xdut.xrf.xf.xba.ng1a) v(xdut.xrf.xf.xba.ng1b)
.save v(xdut.xrf.xf.xba.ng2a) v(xdut.xrf.xf.xba.ng2b) v(xdut.xrf.xf.xba.ng3a) v(xdut.xrf.xf.xba.ng3b)
.save v(xdut.xrf.xf.xba.n0aa) v(xdut.xrf.xf.xba.n0ab) v(xdut.xrf.xf.xba.n0ba) v(xdut.xrf.xf.xba.n0bb)
.save v(xdut.xrf.xf.xba.n1aa) v(xdut.xrf.xf.xba.n1ab) v(xdut.xrf.xf.xba.n1ba) v(xdut.xrf.xf.xba.n1bb)
.save v(xdut.xrf.xf.xba.n2aa) v(xdut.xrf.xf.xba.n2ab) v(xdut.xrf.xf.xba.n2ba) v(xdut.xrf.xf.xba.n2bb)
.save v(xdut.xrf.xf.xba.n3aa) v(xdut.xrf.xf.xba.n3ab) v(xdut.xrf.xf.xba.n3ba) v(xdut.xrf.xf.xba.n3bb)
* fine bank B
.save v(xdut.xrf.xf.xbb.ng0a) v(xdut.xrf.xf.xbb.ng0b) v(xdut.xrf.xf.xbb.ng1a) v(xdut.xrf.xf.xbb.ng1b)
.save v(xdut.xrf.xf.xbb.ng2a) v(xdut.xrf.xf.xbb.ng2b) v(xdut.xrf.xf.xbb.ng3a) v(xdut.xrf.xf.xbb.ng3b)
.save v(xdut.xrf.xf.xbb.n0aa) v(xdut.xrf.xf.xbb.n0ab) v(xdut.xrf.xf.xbb.n0ba) v(xdut.xrf.xf.xbb.n0bb)
.save v(xdut.xrf.xf.xbb.n1aa) v(xdut.xrf.xf.xbb.n1ab) v(xdut.xrf.xf.xbb.n1ba) v(xdut.xrf.xf.xbb.n1bb)
.save v(xdut.xrf.xf.xbb.n2aa) v(xdut.xrf.xf.xbb.n2ab) v(xdut.xrf.xf.xbb.n2ba) v(xdut.xrf.xf.xbb.n2bb)
.save v(xdut.xrf.xf.xbb.n3aa) v(xdut.xrf.xf.xbb.n3ab) v(xdut.xrf.xf.xbb.n3ba) v(xdut.xrf.xf.xbb.n3bb)
* trim arrays XT1..XT4: switch gates and both channel nodes of each switch
.save v(xdut.xrf.xt1.ng0) v(xdut.xrf.xt1.ng1) v(xdut.xrf.xt1.ng2)
.save v(xdut.xrf.xt1.n0a) v(xdut.xrf.xt1.n0b) v(xdut.xrf.xt1.n1a)
.save v(xdut.xrf.xt1.n1b) v(xdut.xrf.xt1.n2a) v(xdut.xrf.xt1.n2b)
.save v(xdut.xrf.xt2.ng0) v(xdut.xrf.xt2.ng1) v(xdut.xrf.xt2.ng2)
.save v(xdut.xrf.xt2.n0a) v(xdut.xrf.xt2.n0b) v(xdut.xrf.xt2.n1a)
.save v(xdut.xrf.xt2.n1b) v(xdut.xrf.xt2.n2a) v(xdut.xrf.xt2.n2b)
.save v(xdut.xrf.xt3.ng0) v(xdut.xrf.xt3.ng1) v(xdut.xrf.xt3.ng2)
.save v(xdut.xrf.xt3.n0a) v(xdut.xrf.xt3.n0b) v(xdut.xrf.xt3.n1a)
.save v(xdut.xrf.xt3.n1b) v(xdut.xrf.xt3.n2a) v(xdut.xrf.xt3.n2b)
.save v(xdut.xrf.xt4.ng0) v(xdut.xrf.xt4.ng1) v(xdut.xrf.xt4.ng2)
.save v(xdut.xrf.xt4.n0a) v(xdut.xrf.xt4.n0b) v(xdut.xrf.xt4.n1a)
.save v(xdut.xrf.xt4.n1b) v(xdut.xrf.xt4.n2a) v(xdut.xrf.xt4.n2b)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* 0.1 ns print step; steps held to 0.5 ns at most so that no late excursion
* between two points is missed at the 2% band
tran 0.1n 5400n 0 0.5n
wrdata settle.data all
.endc
.end
