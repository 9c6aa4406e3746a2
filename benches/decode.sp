decode: level shifter outputs of the whole dumshift against the decode table after each strobe
* The settle bench's sequence, strobes 50 ns apart from 400 ns, word and trim
* set up 5 ns ahead; each output is read 10 ns before the next strobe, and
* the last state at the end of the record.
.include $ROOT/build/ctrl/dumshift_ctrl.spice
.include $ROOT/cells/dumshift.spice
.include $ROOT/cells/rfpath.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option num_threads=1

.include $ROOT/benches/whole.spice
* word, trim and strobe schedule
.include $ROOT/benches/decode_drive.spice

* saved vectors: supplies, ports and the level shifters' outputs
.save v(VDD) v(VDDL)
.save v(strobe) v(rst_n) v(word6) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0)
.save v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* quadrant gate drives G4..G0 (byp1 byp2 lh rh rh2), fine true G4..G0 and
* complement GB4..GB0, trim true TG5..TG0 and complement TGB5..TGB0
.save v(xdut.xrf.g4) v(xdut.xrf.g3) v(xdut.xrf.g2) v(xdut.xrf.g1) v(xdut.xrf.g0)
.save v(xdut.xrf.xf.g4) v(xdut.xrf.xf.g3) v(xdut.xrf.xf.g2) v(xdut.xrf.xf.g1) v(xdut.xrf.xf.g0)
.save v(xdut.xrf.xf.gb4) v(xdut.xrf.xf.gb3) v(xdut.xrf.xf.gb2) v(xdut.xrf.xf.gb1) v(xdut.xrf.xf.gb0)
.save v(xdut.xrf.tg5) v(xdut.xrf.tg4) v(xdut.xrf.tg3) v(xdut.xrf.tg2) v(xdut.xrf.tg1) v(xdut.xrf.tg0)
.save v(xdut.xrf.tgb5) v(xdut.xrf.tgb4) v(xdut.xrf.tgb3) v(xdut.xrf.tgb2) v(xdut.xrf.tgb1) v(xdut.xrf.tgb0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.1n 1000n 0 1n
wrdata decode.data all
.endc
.end
