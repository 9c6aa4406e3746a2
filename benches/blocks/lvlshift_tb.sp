* lvlshift bench: every level shifter into its real next stage, static current and power-up order
*
* Corner header (tt). A corner run replaces the .lib sections, .temp and the
* supply parameters {vdd}, {vddl}; the corners are the architecture's,
* section Corners (skew_cold: mos_sf, 3.6 V, 1.08 V, -40 C is the hard one).
.param vdd=3.3 vddl=1.2
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/lvlshift.spice
.include ../../cells/inductor.spice
.include ../../cells/quadsw.spice
.include ../../cells/ltrim_sized.spice
.include ../../cells/finebank.spice
.include ../../cells/finecore.spice
.include ../../cells/rfpath.spice
.option num_threads=1 method=gear reltol=1e-4

* SHIFTERS INTO THEIR LOADS
* The RF path holds all sixteen shifters, each wired to its own next stage:
* quadsw's gate rhigh, the four ltrim arrays, and both fine banks in finecore.
* Every input moves at once (IN rises at 100 ns, falls at 1100 ns), each from
* a kit inverter; each state is held 1 us so that the line's return has
* settled before the static current is read.
VVDD  vdd  0 {vdd}
VVDDL vddl 0 {vddl}
VDRV  vdrv 0 {vddl}
VIN   inb  0 pwl(0 {vddl} 99.9n {vddl} 100.1n 0 1099.9n 0 1100.1n {vddl})
XDIN  in inb vdrv 0 sg13g2_inv_4
XDUT rfin rfout in in in in in in in in in in in in in in in in vdd vddl 0 rfpath
* the application's AC coupling and the 50 ohm ports; the 1.5 kohm returns are in rfpath
CCI rfin pin 10p
RPI pin 0 50
CCO rfout pout 10p
RPO pout 0 50

* POWER-UP ORDER
* Four shifters of each variant, 1 pF on each output; each supply ramps over
* 100 ns. A: VDD first (10 to 110 ns), then VDDL (300 to 400 ns). B: VDDL
* first, then VDD. IN follows VDDL for the IN-high case (a VDDL-domain driver
* holding a 1) and sits at VSS for the IN-low case. Judged at 900 to 1000 ns.
* Each variant's order A has a VDD source of its own, for its current while
* VDDL is still down.
VDDLA vddla 0 pwl(0 0 300n 0 400n {vddl})
VDDB  vddb  0 pwl(0 0 300n 0 400n {vdd})
VDDLB vddlb 0 pwl(0 0 10n 0 110n {vddl})

* lvlshift
VDDA1 vdda1 0 pwl(0 0 10n 0 110n {vdd})
XP1AH vddla p1ah p1ahb vdda1 vddla 0 lvlshift
XP1AL 0     p1al p1alb vdda1 vddla 0 lvlshift
XP1BH vddlb p1bh p1bhb vddb vddlb 0 lvlshift
XP1BL 0     p1bl p1blb vddb vddlb 0 lvlshift
CP1AH p1ah 0 1p
CP1AHB p1ahb 0 1p
CP1AL p1al 0 1p
CP1ALB p1alb 0 1p
CP1BH p1bh 0 1p
CP1BHB p1bhb 0 1p
CP1BL p1bl 0 1p
CP1BLB p1blb 0 1p

* lvlshift_x2
VDDA2 vdda2 0 pwl(0 0 10n 0 110n {vdd})
XP2AH vddla p2ah p2ahb vdda2 vddla 0 lvlshift_x2
XP2AL 0     p2al p2alb vdda2 vddla 0 lvlshift_x2
XP2BH vddlb p2bh p2bhb vddb vddlb 0 lvlshift_x2
XP2BL 0     p2bl p2blb vddb vddlb 0 lvlshift_x2
CP2AH p2ah 0 1p
CP2AHB p2ahb 0 1p
CP2AL p2al 0 1p
CP2ALB p2alb 0 1p
CP2BH p2bh 0 1p
CP2BHB p2bhb 0 1p
CP2BL p2bl 0 1p
CP2BLB p2blb 0 1p

* lvlshift_x4
VDDA4 vdda4 0 pwl(0 0 10n 0 110n {vdd})
XP4AH vddla p4ah p4ahb vdda4 vddla 0 lvlshift_x4
XP4AL 0     p4al p4alb vdda4 vddla 0 lvlshift_x4
XP4BH vddlb p4bh p4bhb vddb vddlb 0 lvlshift_x4
XP4BL 0     p4bl p4blb vddb vddlb 0 lvlshift_x4
CP4AH p4ah 0 1p
CP4AHB p4ahb 0 1p
CP4AL p4al 0 1p
CP4ALB p4alb 0 1p
CP4BH p4bh 0 1p
CP4BHB p4bhb 0 1p
CP4BL p4bl 0 1p
CP4BLB p4blb 0 1p

* lvlshift_x8
VDDA8 vdda8 0 pwl(0 0 10n 0 110n {vdd})
XP8AH vddla p8ah p8ahb vdda8 vddla 0 lvlshift_x8
XP8AL 0     p8al p8alb vdda8 vddla 0 lvlshift_x8
XP8BH vddlb p8bh p8bhb vddb vddlb 0 lvlshift_x8
XP8BL 0     p8bl p8blb vddb vddlb 0 lvlshift_x8
CP8AH p8ah 0 1p
CP8AHB p8ahb 0 1p
CP8AL p8al 0 1p
CP8ALB p8alb 0 1p
CP8BH p8bh 0 1p
CP8BHB p8bhb 0 1p
CP8BL p8bl 0 1p
CP8BLB p8blb 0 1p

.control
set num_threads=1
tran 20p 2100n 0 0.2n

* supplies as seen by the shifters
meas tran vddv  avg v(vdd)  from=1n to=10n
meas tran vddlv avg v(vddl) from=1n to=10n
let band = 0.02*vddv
meas tran t_rise when v(in)=$&vddlv/2 rise=1
meas tran t_fall when v(in)=$&vddlv/2 fall=1

* 2% TIMES
* From IN's 50% crossing to the last sample outside 2% of VDD about the
* output's rail, for each edge; the worst of the two edges is printed, and
* the worst of each variant's outputs. The rail is the side of VDD/2 that the
* output ends on; an output that ends on the same side in both states counts
* as stuck.
let w1 = (time ge t_rise)*(time lt t_fall)
let w2 = time ge t_fall
let stuck = 0
let worst = 0
foreach node g4 g3 g2 tg3 tg2 tg1 tg0 tgb3 tgb2 tgb1 tgb0 xf.g1 xf.g0 xf.gb1 xf.gb0
  meas tran end1 find v(xdut.$node) at=1099n
  meas tran end2 find v(xdut.$node) at=2099n
  let rail1 = vddv*(end1 gt vddv/2)
  let rail2 = vddv*(end2 gt vddv/2)
  let stuck = stuck + (rail1 eq rail2)
  let s1 = vecmax(time*w1*(abs(v(xdut.$node) - rail1) gt band)) - t_rise
  let s2 = vecmax(time*w2*(abs(v(xdut.$node) - rail2) gt band)) - t_fall
  let s = (s1 + s2 + abs(s1 - s2))/2*1e9
  echo "2% time of $node (lvlshift): $&s ns"
  let worst = (worst + s + abs(worst - s))/2
end
let settle_x1_ns = worst
let worst = 0
foreach node g1 g0 tg4 tgb4 xf.g2 xf.gb2
  meas tran end1 find v(xdut.$node) at=1099n
  meas tran end2 find v(xdut.$node) at=2099n
  let rail1 = vddv*(end1 gt vddv/2)
  let rail2 = vddv*(end2 gt vddv/2)
  let stuck = stuck + (rail1 eq rail2)
  let s1 = vecmax(time*w1*(abs(v(xdut.$node) - rail1) gt band)) - t_rise
  let s2 = vecmax(time*w2*(abs(v(xdut.$node) - rail2) gt band)) - t_fall
  let s = (s1 + s2 + abs(s1 - s2))/2*1e9
  echo "2% time of $node (lvlshift_x2): $&s ns"
  let worst = (worst + s + abs(worst - s))/2
end
let settle_x2_ns = worst
let worst = 0
foreach node tg5 tgb5 xf.g3 xf.gb3
  meas tran end1 find v(xdut.$node) at=1099n
  meas tran end2 find v(xdut.$node) at=2099n
  let rail1 = vddv*(end1 gt vddv/2)
  let rail2 = vddv*(end2 gt vddv/2)
  let stuck = stuck + (rail1 eq rail2)
  let s1 = vecmax(time*w1*(abs(v(xdut.$node) - rail1) gt band)) - t_rise
  let s2 = vecmax(time*w2*(abs(v(xdut.$node) - rail2) gt band)) - t_fall
  let s = (s1 + s2 + abs(s1 - s2))/2*1e9
  echo "2% time of $node (lvlshift_x4): $&s ns"
  let worst = (worst + s + abs(worst - s))/2
end
let settle_x4_ns = worst
let worst = 0
foreach node xf.g4 xf.gb4
  meas tran end1 find v(xdut.$node) at=1099n
  meas tran end2 find v(xdut.$node) at=2099n
  let rail1 = vddv*(end1 gt vddv/2)
  let rail2 = vddv*(end2 gt vddv/2)
  let stuck = stuck + (rail1 eq rail2)
  let s1 = vecmax(time*w1*(abs(v(xdut.$node) - rail1) gt band)) - t_rise
  let s2 = vecmax(time*w2*(abs(v(xdut.$node) - rail2) gt band)) - t_fall
  let s = (s1 + s2 + abs(s1 - s2))/2*1e9
  echo "2% time of $node (lvlshift_x8): $&s ns"
  let worst = (worst + s + abs(worst - s))/2
end
let settle_x8_ns = worst

* STATIC CURRENT
* VDD and VDDL of the sixteen shifters with their loads, averaged over the
* last 200 ns of each state (the input driver has its own supply)
meas tran idd_h avg i(vvdd)  from=900n to=1100n
meas tran idl_h avg i(vvddl) from=900n to=1100n
meas tran idd_l avg i(vvdd)  from=1900n to=2100n
meas tran idl_l avg i(vvddl) from=1900n to=2100n
let iq_high_na = (abs(idd_h) + abs(idl_h))*1e9
let iq_low_na  = (abs(idd_l) + abs(idl_l))*1e9

* POWER-UP
* OUT at VDD and OUTB at VSS for IN high (and the reverse for IN low), each
* within 2% of VDD, once both supplies are up
let pwrup_err = 0
let hi = vddv - band
foreach p p1 p2 p4 p8
  meas tran ah  avg v({$p}ah)  from=900n to=1000n
  meas tran ahb avg v({$p}ahb) from=900n to=1000n
  meas tran al  avg v({$p}al)  from=900n to=1000n
  meas tran alb avg v({$p}alb) from=900n to=1000n
  meas tran bh  avg v({$p}bh)  from=900n to=1000n
  meas tran bhb avg v({$p}bhb) from=900n to=1000n
  meas tran bl  avg v({$p}bl)  from=900n to=1000n
  meas tran blb avg v({$p}blb) from=900n to=1000n
  let pwrup_err = pwrup_err + (ah lt hi) + (ahb gt band) + (al gt band) + (alb lt hi)
  let pwrup_err = pwrup_err + (bh lt hi) + (bhb gt band) + (bl gt band) + (blb lt hi)
end

* current from VDD of one shifter of each variant while VDDL is still down
* (order A, before its VDDL ramp): with no pull-down on, the latch's losing
* node parks between the rails and the buffer on it conducts. Printed for the
* record; not a target of this block.
meas tran ipu1 find i(vdda1) at=290n
meas tran ipu2 find i(vdda2) at=290n
meas tran ipu4 find i(vdda4) at=290n
meas tran ipu8 find i(vdda8) at=290n
let iq_vddonly_x1_ua = -ipu1/2*1e6
let iq_vddonly_x2_ua = -ipu2/2*1e6
let iq_vddonly_x4_ua = -ipu4/2*1e6
let iq_vddonly_x8_ua = -ipu8/2*1e6

print settle_x1_ns settle_x2_ns settle_x4_ns settle_x8_ns stuck iq_high_na iq_low_na pwrup_err
print iq_vddonly_x1_ua iq_vddonly_x2_ua iq_vddonly_x4_ua iq_vddonly_x8_ua
.endc
.end
