settle: whole-circuit settling by node class, the line's dip, idle current, decode check and every hv device's voltages of dumshift
* Strobes 300 ns apart from 700 ns; word and trim set up 5 ns ahead:
*   k  strobe   word  trim   what moves
*   1   700 ns   31    31    fine 0 -> 31, every trim bit
*   2  1000 ns   32    32    boundary 31 -> 32, every bank and trim bit
*   3  1300 ns   31    63    back 32 -> 31, trim bits 0 to 4 on
*   4  1600 ns   63     0    bypass -> left-handed at fine 31, every trim bit off
*   5  1900 ns   64    32    boundary 63 -> 64
*   6  2200 ns   63    32    back 64 -> 63
*   7  2500 ns   95    32    left -> two right-handed at fine 31
*   8  2800 ns   96    32    boundary 95 -> 96
*   9  3100 ns   95    32    back 96 -> 95
*  10  3400 ns  127    32    two -> one right-handed at fine 31
*  11  3700 ns    0    32    127 -> 0, every bank bit on
*  12  4000 ns    1    32    word[0] alone, bank bit 0 off
.include $ROOT/build/ctrl/dumshift_ctrl.spice
.include $ROOT/cells/dumshift.spice
.include $ROOT/cells/rfpath.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option num_threads=1

.include $ROOT/benches/whole.spice
* word, trim and strobe schedule, as in the table above
.include $ROOT/benches/settle_drive.spice

* saved vectors: supplies, ports, the level shifters' outputs (decode check),
* the settled nodes and every terminal of every hv device
.save v(VDD) v(VDDL) i(VDD) i(VDDL)
.save v(strobe) v(rst_n) v(word6) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0)
.save v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* level shifter outputs: quadrant gate drives G4..G0 (byp1 byp2 lh rh rh2),
* fine true G4..G0 and complement GB4..GB0, trim true TG5..TG0 and complement TGB5..TGB0
.save v(xdut.xrf.g4) v(xdut.xrf.g3) v(xdut.xrf.g2) v(xdut.xrf.g1) v(xdut.xrf.g0)
.save v(xdut.xrf.xf.g4) v(xdut.xrf.xf.g3) v(xdut.xrf.xf.g2) v(xdut.xrf.xf.g1) v(xdut.xrf.xf.g0)
.save v(xdut.xrf.xf.gb4) v(xdut.xrf.xf.gb3) v(xdut.xrf.xf.gb2) v(xdut.xrf.xf.gb1) v(xdut.xrf.xf.gb0)
.save v(xdut.xrf.tg5) v(xdut.xrf.tg4) v(xdut.xrf.tg3) v(xdut.xrf.tg2) v(xdut.xrf.tg1) v(xdut.xrf.tg0)
.save v(xdut.xrf.tgb5) v(xdut.xrf.tgb4) v(xdut.xrf.tgb3) v(xdut.xrf.tgb2) v(xdut.xrf.tgb1) v(xdut.xrf.tgb0)
* the level shifters' other terminals, for every hv device's voltages: the
* register outputs that drive their inputs, the quadrant shifters' complements
* (H1 and H0 return Z, and Y and W; NC4 to NC2 are left open), and each
* shifter's inner nodes (inverted input INB, latch nodes X and Y)
.save v(xdut.q4) v(xdut.q3) v(xdut.q2) v(xdut.q1) v(xdut.q0)
.save v(xdut.b4) v(xdut.b3) v(xdut.b2) v(xdut.b1) v(xdut.b0)
.save v(xdut.t5) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)
.save v(xdut.xrf.nc4) v(xdut.xrf.nc3) v(xdut.xrf.nc2) v(xdut.xrf.h1) v(xdut.xrf.h0)
.save v(xdut.xrf.xlq4.inb) v(xdut.xrf.xlq4.x) v(xdut.xrf.xlq4.y) v(xdut.xrf.xlq4.kx) v(xdut.xrf.xlq4.ky)
.save v(xdut.xrf.xlq3.inb) v(xdut.xrf.xlq3.x) v(xdut.xrf.xlq3.y) v(xdut.xrf.xlq3.kx) v(xdut.xrf.xlq3.ky)
.save v(xdut.xrf.xlq2.inb) v(xdut.xrf.xlq2.x) v(xdut.xrf.xlq2.y) v(xdut.xrf.xlq2.kx) v(xdut.xrf.xlq2.ky)
.save v(xdut.xrf.xlq1.inb) v(xdut.xrf.xlq1.x) v(xdut.xrf.xlq1.y) v(xdut.xrf.xlq1.kx) v(xdut.xrf.xlq1.ky)
.save v(xdut.xrf.xlq0.inb) v(xdut.xrf.xlq0.x) v(xdut.xrf.xlq0.y) v(xdut.xrf.xlq0.kx) v(xdut.xrf.xlq0.ky)
.save v(xdut.xrf.xlt5.inb) v(xdut.xrf.xlt5.x) v(xdut.xrf.xlt5.y) v(xdut.xrf.xlt5.kx) v(xdut.xrf.xlt5.ky)
.save v(xdut.xrf.xlt4.inb) v(xdut.xrf.xlt4.x) v(xdut.xrf.xlt4.y) v(xdut.xrf.xlt4.kx) v(xdut.xrf.xlt4.ky)
.save v(xdut.xrf.xlt3.inb) v(xdut.xrf.xlt3.x) v(xdut.xrf.xlt3.y) v(xdut.xrf.xlt3.kx) v(xdut.xrf.xlt3.ky)
.save v(xdut.xrf.xlt2.inb) v(xdut.xrf.xlt2.x) v(xdut.xrf.xlt2.y) v(xdut.xrf.xlt2.kx) v(xdut.xrf.xlt2.ky)
.save v(xdut.xrf.xlt1.inb) v(xdut.xrf.xlt1.x) v(xdut.xrf.xlt1.y) v(xdut.xrf.xlt1.kx) v(xdut.xrf.xlt1.ky)
.save v(xdut.xrf.xlt0.inb) v(xdut.xrf.xlt0.x) v(xdut.xrf.xlt0.y) v(xdut.xrf.xlt0.kx) v(xdut.xrf.xlt0.ky)
* the drawn core's five level shifters, flat (xls4_x) and hierarchical (xls4.x)
.save v(xdut.xrf.xf.xls4_inb) v(xdut.xrf.xf.xls4_x) v(xdut.xrf.xf.xls4_y) v(xdut.xrf.xf.xls4_kx) v(xdut.xrf.xf.xls4_ky)
.save v(xdut.xrf.xf.xls4.inb) v(xdut.xrf.xf.xls4.x) v(xdut.xrf.xf.xls4.y) v(xdut.xrf.xf.xls4.kx) v(xdut.xrf.xf.xls4.ky)
.save v(xdut.xrf.xf.xls3_inb) v(xdut.xrf.xf.xls3_x) v(xdut.xrf.xf.xls3_y) v(xdut.xrf.xf.xls3_kx) v(xdut.xrf.xf.xls3_ky)
.save v(xdut.xrf.xf.xls3.inb) v(xdut.xrf.xf.xls3.x) v(xdut.xrf.xf.xls3.y) v(xdut.xrf.xf.xls3.kx) v(xdut.xrf.xf.xls3.ky)
.save v(xdut.xrf.xf.xls2_inb) v(xdut.xrf.xf.xls2_x) v(xdut.xrf.xf.xls2_y) v(xdut.xrf.xf.xls2_kx) v(xdut.xrf.xf.xls2_ky)
.save v(xdut.xrf.xf.xls2.inb) v(xdut.xrf.xf.xls2.x) v(xdut.xrf.xf.xls2.y) v(xdut.xrf.xf.xls2.kx) v(xdut.xrf.xf.xls2.ky)
.save v(xdut.xrf.xf.xls1_inb) v(xdut.xrf.xf.xls1_x) v(xdut.xrf.xf.xls1_y) v(xdut.xrf.xf.xls1_kx) v(xdut.xrf.xf.xls1_ky)
.save v(xdut.xrf.xf.xls1.inb) v(xdut.xrf.xf.xls1.x) v(xdut.xrf.xf.xls1.y) v(xdut.xrf.xf.xls1.kx) v(xdut.xrf.xf.xls1.ky)
.save v(xdut.xrf.xf.xls0_inb) v(xdut.xrf.xf.xls0_x) v(xdut.xrf.xf.xls0_y) v(xdut.xrf.xf.xls0_kx) v(xdut.xrf.xf.xls0_ky)
.save v(xdut.xrf.xf.xls0.inb) v(xdut.xrf.xf.xls0.x) v(xdut.xrf.xf.xls0.y) v(xdut.xrf.xf.xls0.kx) v(xdut.xrf.xf.xls0.ky)
* line nodes RFIN, M, F0 (= B), F1, RFOUT and quadsw's inner nodes X, Y, Z, W
.save v(rfin) v(xdut.xrf.m) v(xdut.xrf.f0) v(xdut.xrf.f1) v(rfout)
.save v(xdut.xrf.x) v(xdut.xrf.y) v(xdut.xrf.z) v(xdut.xrf.w)
* quadsw switch gates (gate side of each gate rhigh)
.save v(xdut.xrf.xq.ga) v(xdut.xrf.xq.gb) v(xdut.xrf.xq.gg) v(xdut.xrf.xq.gxb)
.save v(xdut.xrf.xq.gxg) v(xdut.xrf.xq.gzg) v(xdut.xrf.xq.gyg) v(xdut.xrf.xq.gwg)
* fine bank A: switch gates, then both channel nodes of each switch. The
* drawn core's extracted netlist is flat (xba_n0aa), its schematic keeps the
* bank instances (xba.n0aa): both forms are saved, and the post reads the one
* that the run holds.
.save v(xdut.xrf.xf.xba_ng0a) v(xdut.xrf.xf.xba_ng0b) v(xdut.xrf.xf.xba_ng1a) v(xdut.xrf.xf.xba_ng1b)
.save v(xdut.xrf.xf.xba.ng0a) v(xdut.xrf.xf.xba.ng0b) v(xdut.xrf.xf.xba.ng1a) v(xdut.xrf.xf.xba.ng1b)
.save v(xdut.xrf.xf.xba_ng2a) v(xdut.xrf.xf.xba_ng2b) v(xdut.xrf.xf.xba_ng3a) v(xdut.xrf.xf.xba_ng3b)
.save v(xdut.xrf.xf.xba.ng2a) v(xdut.xrf.xf.xba.ng2b) v(xdut.xrf.xf.xba.ng3a) v(xdut.xrf.xf.xba.ng3b)
.save v(xdut.xrf.xf.xba_ng4a) v(xdut.xrf.xf.xba_ng4b)
.save v(xdut.xrf.xf.xba.ng4a) v(xdut.xrf.xf.xba.ng4b)
.save v(xdut.xrf.xf.xba_n0aa) v(xdut.xrf.xf.xba_n0ab) v(xdut.xrf.xf.xba_n0ba) v(xdut.xrf.xf.xba_n0bb)
.save v(xdut.xrf.xf.xba.n0aa) v(xdut.xrf.xf.xba.n0ab) v(xdut.xrf.xf.xba.n0ba) v(xdut.xrf.xf.xba.n0bb)
.save v(xdut.xrf.xf.xba_n1aa) v(xdut.xrf.xf.xba_n1ab) v(xdut.xrf.xf.xba_n1ba) v(xdut.xrf.xf.xba_n1bb)
.save v(xdut.xrf.xf.xba.n1aa) v(xdut.xrf.xf.xba.n1ab) v(xdut.xrf.xf.xba.n1ba) v(xdut.xrf.xf.xba.n1bb)
.save v(xdut.xrf.xf.xba_n2aa) v(xdut.xrf.xf.xba_n2ab) v(xdut.xrf.xf.xba_n2ba) v(xdut.xrf.xf.xba_n2bb)
.save v(xdut.xrf.xf.xba.n2aa) v(xdut.xrf.xf.xba.n2ab) v(xdut.xrf.xf.xba.n2ba) v(xdut.xrf.xf.xba.n2bb)
.save v(xdut.xrf.xf.xba_n3aa) v(xdut.xrf.xf.xba_n3ab) v(xdut.xrf.xf.xba_n3ba) v(xdut.xrf.xf.xba_n3bb)
.save v(xdut.xrf.xf.xba.n3aa) v(xdut.xrf.xf.xba.n3ab) v(xdut.xrf.xf.xba.n3ba) v(xdut.xrf.xf.xba.n3bb)
.save v(xdut.xrf.xf.xba_n4aa) v(xdut.xrf.xf.xba_n4ab) v(xdut.xrf.xf.xba_n4ba) v(xdut.xrf.xf.xba_n4bb)
.save v(xdut.xrf.xf.xba.n4aa) v(xdut.xrf.xf.xba.n4ab) v(xdut.xrf.xf.xba.n4ba) v(xdut.xrf.xf.xba.n4bb)
* fine bank B
.save v(xdut.xrf.xf.xbb_ng0a) v(xdut.xrf.xf.xbb_ng0b) v(xdut.xrf.xf.xbb_ng1a) v(xdut.xrf.xf.xbb_ng1b)
.save v(xdut.xrf.xf.xbb.ng0a) v(xdut.xrf.xf.xbb.ng0b) v(xdut.xrf.xf.xbb.ng1a) v(xdut.xrf.xf.xbb.ng1b)
.save v(xdut.xrf.xf.xbb_ng2a) v(xdut.xrf.xf.xbb_ng2b) v(xdut.xrf.xf.xbb_ng3a) v(xdut.xrf.xf.xbb_ng3b)
.save v(xdut.xrf.xf.xbb.ng2a) v(xdut.xrf.xf.xbb.ng2b) v(xdut.xrf.xf.xbb.ng3a) v(xdut.xrf.xf.xbb.ng3b)
.save v(xdut.xrf.xf.xbb_ng4a) v(xdut.xrf.xf.xbb_ng4b)
.save v(xdut.xrf.xf.xbb.ng4a) v(xdut.xrf.xf.xbb.ng4b)
.save v(xdut.xrf.xf.xbb_n0aa) v(xdut.xrf.xf.xbb_n0ab) v(xdut.xrf.xf.xbb_n0ba) v(xdut.xrf.xf.xbb_n0bb)
.save v(xdut.xrf.xf.xbb.n0aa) v(xdut.xrf.xf.xbb.n0ab) v(xdut.xrf.xf.xbb.n0ba) v(xdut.xrf.xf.xbb.n0bb)
.save v(xdut.xrf.xf.xbb_n1aa) v(xdut.xrf.xf.xbb_n1ab) v(xdut.xrf.xf.xbb_n1ba) v(xdut.xrf.xf.xbb_n1bb)
.save v(xdut.xrf.xf.xbb.n1aa) v(xdut.xrf.xf.xbb.n1ab) v(xdut.xrf.xf.xbb.n1ba) v(xdut.xrf.xf.xbb.n1bb)
.save v(xdut.xrf.xf.xbb_n2aa) v(xdut.xrf.xf.xbb_n2ab) v(xdut.xrf.xf.xbb_n2ba) v(xdut.xrf.xf.xbb_n2bb)
.save v(xdut.xrf.xf.xbb.n2aa) v(xdut.xrf.xf.xbb.n2ab) v(xdut.xrf.xf.xbb.n2ba) v(xdut.xrf.xf.xbb.n2bb)
.save v(xdut.xrf.xf.xbb_n3aa) v(xdut.xrf.xf.xbb_n3ab) v(xdut.xrf.xf.xbb_n3ba) v(xdut.xrf.xf.xbb_n3bb)
.save v(xdut.xrf.xf.xbb.n3aa) v(xdut.xrf.xf.xbb.n3ab) v(xdut.xrf.xf.xbb.n3ba) v(xdut.xrf.xf.xbb.n3bb)
.save v(xdut.xrf.xf.xbb_n4aa) v(xdut.xrf.xf.xbb_n4ab) v(xdut.xrf.xf.xbb_n4ba) v(xdut.xrf.xf.xbb_n4bb)
.save v(xdut.xrf.xf.xbb.n4aa) v(xdut.xrf.xf.xbb.n4ab) v(xdut.xrf.xf.xbb.n4ba) v(xdut.xrf.xf.xbb.n4bb)
* trim arrays XT1..XT4: switch gates and both channel nodes of each switch
.save v(xdut.xrf.xt1.g0) v(xdut.xrf.xt1.n0a) v(xdut.xrf.xt1.n0b)
.save v(xdut.xrf.xt1.g1) v(xdut.xrf.xt1.n1a) v(xdut.xrf.xt1.n1b)
.save v(xdut.xrf.xt1.g2) v(xdut.xrf.xt1.n2a) v(xdut.xrf.xt1.n2b)
.save v(xdut.xrf.xt1.g3) v(xdut.xrf.xt1.n3a) v(xdut.xrf.xt1.n3b)
.save v(xdut.xrf.xt1.g4) v(xdut.xrf.xt1.n4a) v(xdut.xrf.xt1.n4b)
.save v(xdut.xrf.xt1.g5) v(xdut.xrf.xt1.n5a) v(xdut.xrf.xt1.n5b)
.save v(xdut.xrf.xt2.g0) v(xdut.xrf.xt2.n0a) v(xdut.xrf.xt2.n0b)
.save v(xdut.xrf.xt2.g1) v(xdut.xrf.xt2.n1a) v(xdut.xrf.xt2.n1b)
.save v(xdut.xrf.xt2.g2) v(xdut.xrf.xt2.n2a) v(xdut.xrf.xt2.n2b)
.save v(xdut.xrf.xt2.g3) v(xdut.xrf.xt2.n3a) v(xdut.xrf.xt2.n3b)
.save v(xdut.xrf.xt2.g4) v(xdut.xrf.xt2.n4a) v(xdut.xrf.xt2.n4b)
.save v(xdut.xrf.xt2.g5) v(xdut.xrf.xt2.n5a) v(xdut.xrf.xt2.n5b)
.save v(xdut.xrf.xt3.g0) v(xdut.xrf.xt3.n0a) v(xdut.xrf.xt3.n0b)
.save v(xdut.xrf.xt3.g1) v(xdut.xrf.xt3.n1a) v(xdut.xrf.xt3.n1b)
.save v(xdut.xrf.xt3.g2) v(xdut.xrf.xt3.n2a) v(xdut.xrf.xt3.n2b)
.save v(xdut.xrf.xt3.g3) v(xdut.xrf.xt3.n3a) v(xdut.xrf.xt3.n3b)
.save v(xdut.xrf.xt3.g4) v(xdut.xrf.xt3.n4a) v(xdut.xrf.xt3.n4b)
.save v(xdut.xrf.xt3.g5) v(xdut.xrf.xt3.n5a) v(xdut.xrf.xt3.n5b)
.save v(xdut.xrf.xt4.g0) v(xdut.xrf.xt4.n0a) v(xdut.xrf.xt4.n0b)
.save v(xdut.xrf.xt4.g1) v(xdut.xrf.xt4.n1a) v(xdut.xrf.xt4.n1b)
.save v(xdut.xrf.xt4.g2) v(xdut.xrf.xt4.n2a) v(xdut.xrf.xt4.n2b)
.save v(xdut.xrf.xt4.g3) v(xdut.xrf.xt4.n3a) v(xdut.xrf.xt4.n3b)
.save v(xdut.xrf.xt4.g4) v(xdut.xrf.xt4.n4a) v(xdut.xrf.xt4.n4b)
.save v(xdut.xrf.xt4.g5) v(xdut.xrf.xt4.n5a) v(xdut.xrf.xt4.n5b)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* 0.1 ns print step; steps held to 0.5 ns at most so that no late excursion
* between two points is missed at the 2% band
tran 0.1n 4700n 0 0.5n
wrdata settle.data all
.endc
.end
