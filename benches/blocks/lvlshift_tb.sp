* lvlshift bench: delay, settling, static current and power-up order of one level shifter
*
* Corner header (tt). A corner run replaces the two .lib sections, .temp and
* the supply parameters {vdd}, {vddl}; the corners are the architecture's,
* section Corners (skew_cold: mos_sf, 3.6 V, 1.08 V, -40 C is the hard one).
.param vdd=3.3 vddl=1.2
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../../cells/lvlshift.spice
.option num_threads=1

* Load on each output: the rhigh feeds into switch gates and bank bias nodes,
* modelled as 1 pF to VSS on each output and 100 kohm to VSS on OUT.

* ---- DUT: switching, settling and static current ----
* IN rises at 20 ns and falls at 520 ns, 1 ns edges; each state is held
* 500 ns so the static current is read long after settling.
VVDD  vdd  0 {vdd}
VVDDL vddl 0 {vddl}
VIN   in   0 pwl(0 0 20n 0 21n {vddl} 520n {vddl} 521n 0)
XDUT  in outp outbp vdd vddl 0 lvlshift
* ammeters: the current delivered to the loads, taken out of the supply current
VMO   outp  out  0
VMOB  outbp outb 0
CLO   out  0 1p
RLO   out  0 100k
CLOB  outb 0 1p

* ---- power-up order: four shifters, each supply ramps over 100 ns ----
* A: VDD first (10 to 110 ns), then VDDL (300 to 400 ns)
* B: VDDL first (10 to 110 ns), then VDD (300 to 400 ns)
* IN follows VDDL for the IN-high case (a VDDL-domain driver holding a 1),
* and sits at VSS for the IN-low case. Judged at 900 to 1000 ns.
VDDA  vdda  0 pwl(0 0 10n 0 110n {vdd})
VDDLA vddla 0 pwl(0 0 300n 0 400n {vddl})
VDDB  vddb  0 pwl(0 0 300n 0 400n {vdd})
VDDLB vddlb 0 pwl(0 0 10n 0 110n {vddl})
XPAH  vddla pah pahb vdda vddla 0 lvlshift
XPAL  0     pal palb vdda vddla 0 lvlshift
XPBH  vddlb pbh pbhb vddb vddlb 0 lvlshift
XPBL  0     pbl pblb vddb vddlb 0 lvlshift
CPAH  pah  0 1p
RPAH  pah  0 100k
CPAHB pahb 0 1p
CPAL  pal  0 1p
RPAL  pal  0 100k
CPALB palb 0 1p
CPBH  pbh  0 1p
RPBH  pbh  0 100k
CPBHB pbhb 0 1p
CPBL  pbl  0 1p
RPBL  pbl  0 100k
CPBLB pblb 0 1p

.control
set num_threads=1
tran 20p 1000n 0 20p

* supplies as seen by the DUT
meas tran vddv  avg v(vdd)  from=1n to=10n
meas tran vddlv avg v(vddl) from=1n to=10n
let vin50  = vddlv/2
let vout50 = vddv/2
let band   = 0.02*vddv

* delay: IN 50% to OUT 50%
meas tran tin_r  when v(in)=$&vin50  rise=1
meas tran tin_f  when v(in)=$&vin50  fall=1
meas tran tout_r when v(out)=$&vout50 rise=1
meas tran tout_f when v(out)=$&vout50 fall=1
let delay_rise_ns = (tout_r - tin_r)*1e9
let delay_fall_ns = (tout_f - tin_f)*1e9

* settling: from the start of IN's edge to the last sample outside 2% of VDD
* around the final value (the mean over the last 20 ns before the next edge),
* OUT and OUTB, both directions
meas tran vo_h  avg v(out)  from=500n to=520n
meas tran vob_l avg v(outb) from=500n to=520n
meas tran vo_l  avg v(out)  from=980n to=1000n
meas tran vob_h avg v(outb) from=980n to=1000n
let w1 = (time ge 20n)*(time lt 520n)
let w2 = (time ge 520n)*(time le 1000n)
let s1 = vecmax(time*w1*(abs(v(out)-vo_h)   gt band)) - 20n
let s2 = vecmax(time*w1*(abs(v(outb)-vob_l) gt band)) - 20n
let s3 = vecmax(time*w2*(abs(v(out)-vo_l)   gt band)) - 520n
let s4 = vecmax(time*w2*(abs(v(outb)-vob_h) gt band)) - 520n
let sv = vector(4)
let sv[0] = s1
let sv[1] = s2
let sv[2] = s3
let sv[3] = s4
let settle_ns = vecmax(sv)*1e9

* static current from VDD and VDDL together, less the current delivered to
* the loads, averaged over the last 100 ns of each state
meas tran idd_h  avg i(vvdd)  from=420n to=520n
meas tran idl_h  avg i(vvddl) from=420n to=520n
meas tran io_h   avg i(vmo)   from=420n to=520n
meas tran iob_h  avg i(vmob)  from=420n to=520n
meas tran idd_l  avg i(vvdd)  from=900n to=1000n
meas tran idl_l  avg i(vvddl) from=900n to=1000n
meas tran io_l   avg i(vmo)   from=900n to=1000n
meas tran iob_l  avg i(vmob)  from=900n to=1000n
let iq_high_na = -(idd_h + idl_h + io_h + iob_h)*1e9
let iq_low_na  = -(idd_l + idl_l + io_l + iob_l)*1e9
let iq_na = (abs(iq_high_na) + abs(iq_low_na) + abs(abs(iq_high_na) - abs(iq_low_na)))/2

* power-up: OUT at VDD and OUTB at VSS for IN high (and the reverse for IN
* low), each within 2% of VDD, once both supplies are up
meas tran pah_v  avg v(pah)  from=900n to=1000n
meas tran pahb_v avg v(pahb) from=900n to=1000n
meas tran pal_v  avg v(pal)  from=900n to=1000n
meas tran palb_v avg v(palb) from=900n to=1000n
meas tran pbh_v  avg v(pbh)  from=900n to=1000n
meas tran pbhb_v avg v(pbhb) from=900n to=1000n
meas tran pbl_v  avg v(pbl)  from=900n to=1000n
meas tran pblb_v avg v(pblb) from=900n to=1000n
let hi = vddv - band
let pwrup_err = (pah_v lt hi) + (pahb_v gt band) + (pal_v gt band) + (palb_v lt hi)
let pwrup_err = pwrup_err + (pbh_v lt hi) + (pbhb_v gt band) + (pbl_v gt band) + (pblb_v lt hi)

* current from VDD of one shifter while VDDL is still down (order A, before
* its VDDL ramp), less the current into the 100 kohm loads: with no pull-down
* on, the latch's losing node parks between the rails and the buffer on it
* conducts. Printed for the record; not a target of this block.
meas tran ipu  find i(vdda) at=290n
meas tran vpah find v(pah)  at=290n
meas tran vpal find v(pal)  at=290n
let iq_vddonly_ua = (-ipu - (vpah + vpal)/100e3)/2*1e6

print delay_rise_ns delay_fall_ns settle_ns iq_na iq_high_na iq_low_na pwrup_err iq_vddonly_ua
.endc
.end
