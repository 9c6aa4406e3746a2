switching: the RF path steering a 2.4 GHz tone held through the strobes, in the application's coupling
* The decoded drive (the state register's outputs) steps at the strobe; the tone
* at -10 dBm is held throughout (the architecture, Benches: the function bench's
* level). One strobe (benches/drive.py, SWITCHING_*), the slowest of the four
* measured at tt and slow_cold (63 -> 64, 64 -> 127, 127 -> 0, 0 -> 127; design
* notes, The RF switching time), recorded 200 ns, the limit:
*   k  strobe  word       what moves
*   1   10 ns  127 -> 0   +270 -> bypass: every quadrant switch, all five fine
*                         bits on at once (the line's dip)
.include $ROOT/cells/rfpath.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option num_threads=1
* as benches/rfstates.spice: 1 Tohm from every node (the extraction's floating metal)
.option rshunt=1e12
* trim code from the search, held
.param code=32
.param pin_dbm=-10
* open-circuit peak of a 50 ohm source of available power P: 2*sqrt(2*50*P)
.param vpk={2*sqrt(100*1e-3*pow(10, pin_dbm/10))}
.param tb5={floor(code/32)-2*floor(code/64)} tb4={floor(code/16)-2*floor(code/32)}
.param tb3={floor(code/8)-2*floor(code/16)} tb2={floor(code/4)-2*floor(code/8)}
.param tb1={floor(code/2)-2*floor(code/4)} tb0={code-2*floor(code/2)}

VDD VDD 0 {vdd}
VDDL VDDL 0 {vddl}
XDUT RFIN RFOUT q4 q3 q2 q1 q0 b4 b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 VDD VDDL 0 rfpath

* the application's coupling: the tone from 50 ohm through 10 pF, 10 pF into the
* 50 ohm load; the RF path's 1.5 kohm returns hold the line. The tone rises over
* 2 ns (five periods) and is held.
BS src 0 V = {vpk} * sin(2 * 3.14159265358979 * 2.4e9 * time) * min(1, time / 2n)
RS src pin 50
CCI pin RFIN 10p
CCO RFOUT pout 10p
RL pout 0 50

* STATE DRIVERS: a kit inverter per shifter input, fed the complement of its level
XIq4 q4 iq4 VDDL 0 sg13g2_inv_1
XIq3 q3 iq3 VDDL 0 sg13g2_inv_1
XIq2 q2 iq2 VDDL 0 sg13g2_inv_1
XIq1 q1 iq1 VDDL 0 sg13g2_inv_1
XIq0 q0 iq0 VDDL 0 sg13g2_inv_1
XIb4 b4 ib4 VDDL 0 sg13g2_inv_1
XIb3 b3 ib3 VDDL 0 sg13g2_inv_1
XIb2 b2 ib2 VDDL 0 sg13g2_inv_1
XIb1 b1 ib1 VDDL 0 sg13g2_inv_1
XIb0 b0 ib0 VDDL 0 sg13g2_inv_1
XIt5 t5 it5 VDDL 0 sg13g2_inv_1
XIt4 t4 it4 VDDL 0 sg13g2_inv_1
XIt3 t3 it3 VDDL 0 sg13g2_inv_1
XIt2 t2 it2 VDDL 0 sg13g2_inv_1
XIt1 t1 it1 VDDL 0 sg13g2_inv_1
XIt0 t0 it0 VDDL 0 sg13g2_inv_1
* the trim code, held
VIt5 it5 0 {vddl*(1-tb5)}
VIt4 it4 0 {vddl*(1-tb4)}
VIt3 it3 0 {vddl*(1-tb3)}
VIt2 it2 0 {vddl*(1-tb2)}
VIt1 it1 0 {vddl*(1-tb1)}
VIt0 it0 0 {vddl*(1-tb0)}
* quadrant and bank levels stepping at the strobes
.include $ROOT/benches/switching_drive.spice

.save v(src) v(pout) v(rfin) v(xdut.m) v(xdut.f0) v(xdut.f1) v(rfout)
.save v(q4) v(q3) v(q2) v(q1) v(q0) v(b4) v(b3) v(b2) v(b1) v(b0) v(vddl)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
let code = 32
echo "# trim code $&code held"
* steps of at most 10 ps, 1/42 period: at 20 ps the truncation-error control
* left a numerical ripple of 0.2 deg on the settled phase (design notes)
tran 10p 210n 0 10p
wrdata switching.data src pout rfin xdut.m xdut.f0 xdut.f1 rfout q4 q3 q2 q1 q0 b4 b3 b2 b1 b0 vddl
.endc
.end
