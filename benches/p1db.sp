p1db: input-referred 1 dB compression of the dumshift RF path, transient power sweep
* The RF path at transistor level with its level shifters (cells/rfpath.spice),
* set by kit inverters at the shifters' inputs to words 15, 31, 47 and 63 (the
* four quadrant states with fine code 15, the least capacitance), trim at its
* typical code 4. A 2.4 GHz tone from a 50 ohm source into a 50 ohm load is
* stepped in available power; each point is a transient of 10 ns (24 periods,
* 5 ps steps) from the operating point, and benches/p1db_post.py takes the
* fundamental of the last 10 periods. At the 0 dBm point of each word the
* deck prints the largest gate-drain and gate-source voltage of any hv switch
* in the RF path (design review, finding 7), for the datasheet against the
* kit's rating, and the lowest voltage of any line node (the forward bias of
* the line's junctions to the substrate, finding 11).
.include $ROOT/cells/rfpath.spice
.include $ROOT/cells/finecore.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option num_threads=1
.param s_q4=0 s_q3=0 s_q2=0 s_q1=0 s_q0=0 pin_dbm=-10
* open-circuit peak of a 50 ohm source of available power P: 2*sqrt(2*50*P)
.param vpk={2*sqrt(100*1e-3*pow(10, pin_dbm/10))}
VDD VDD 0 {vdd}
VDDL VDDL 0 {vddl}
XDUT RFIN RFOUT q4 q3 q2 q1 q0 b3 b2 b1 b0 t2 t1 t0 VDD VDDL 0 rfpath
VS src 0 dc 0 sin(0 {vpk} 2.4e9)
RS src RFIN 50
RL RFOUT 0 50
* state drivers: a kit inverter per shifter input, fed its complement;
* fine code 15: every bank bit off; trim code 4
VIq4 iq4 0 {vddl*(1-s_q4)}
XIq4 q4 iq4 VDDL 0 sg13g2_inv_1
VIq3 iq3 0 {vddl*(1-s_q3)}
XIq3 q3 iq3 VDDL 0 sg13g2_inv_1
VIq2 iq2 0 {vddl*(1-s_q2)}
XIq2 q2 iq2 VDDL 0 sg13g2_inv_1
VIq1 iq1 0 {vddl*(1-s_q1)}
XIq1 q1 iq1 VDDL 0 sg13g2_inv_1
VIq0 iq0 0 {vddl*(1-s_q0)}
XIq0 q0 iq0 VDDL 0 sg13g2_inv_1
VIb3 ib3 0 {vddl}
XIb3 b3 ib3 VDDL 0 sg13g2_inv_1
VIb2 ib2 0 {vddl}
XIb2 b2 ib2 VDDL 0 sg13g2_inv_1
VIb1 ib1 0 {vddl}
XIb1 b1 ib1 VDDL 0 sg13g2_inv_1
VIb0 ib0 0 {vddl}
XIb0 b0 ib0 VDDL 0 sg13g2_inv_1
VIt2 it2 0 0
XIt2 t2 it2 VDDL 0 sg13g2_inv_1
VIt1 it1 0 {vddl}
XIt1 t1 it1 VDDL 0 sg13g2_inv_1
VIt0 it0 0 {vddl}
XIt0 t0 it0 VDDL 0 sg13g2_inv_1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
echo "# word index pin_dbm" > p1db_points.txt
compose powers values (-10) 0 6 10 13 16 18 20
let wq = 0
while wq < 4
  let word = 16*wq + 15
  let byp1 = wq eq 0
  let byp2 = (wq eq 0) | (wq eq 3)
  let lh = wq eq 1
  let rh = wq ge 2
  let rh2 = wq eq 2
  alterparam s_q4 = $&byp1
  alterparam s_q3 = $&byp2
  alterparam s_q2 = $&lh
  alterparam s_q1 = $&rh
  alterparam s_q0 = $&rh2
  set wd = $&word
  let k = 0
  while k < length(powers)
    let p = powers[k]
    alterparam pin_dbm = $&p
    reset
    tran 5p 10n 0 5p
    set ks = $&k
    echo "$wd $ks $&p" >> p1db_points.txt
    wrdata p1db_w{$wd}_p{$ks}.data v(rfout)
    if p eq 0
      let vgd = 0
      let vgs = 0
    let m = vecmax(abs(v(xdut.xq.ga)-v(rfin)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xq.ga)-v(xdut.m)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xq.gb)-v(xdut.m)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xq.gb)-v(xdut.f0)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xq.gg)-v(xdut.m)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xq.gg)-0))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xq.gxb)-v(xdut.xq.x)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xq.gxb)-v(xdut.f0)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xq.gxg)-v(xdut.xq.x)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xq.gxg)-0))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xq.gzg)-v(xdut.xq.z)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xq.gzg)-0))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xq.gyg)-v(xdut.xq.y)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xq.gyg)-0))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xq.gwg)-v(xdut.xq.w)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xq.gwg)-0))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xf.xba.ng0a)-v(xdut.xf.xba.n0aa)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xf.xba.ng0a)-v(xdut.xf.xba.n0ab)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xf.xba.ng0b)-v(xdut.xf.xba.n0ba)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xf.xba.ng0b)-v(xdut.xf.xba.n0bb)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xf.xba.ng1a)-v(xdut.xf.xba.n1aa)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xf.xba.ng1a)-v(xdut.xf.xba.n1ab)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xf.xba.ng1b)-v(xdut.xf.xba.n1ba)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xf.xba.ng1b)-v(xdut.xf.xba.n1bb)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xf.xba.ng2a)-v(xdut.xf.xba.n2aa)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xf.xba.ng2a)-v(xdut.xf.xba.n2ab)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xf.xba.ng2b)-v(xdut.xf.xba.n2ba)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xf.xba.ng2b)-v(xdut.xf.xba.n2bb)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xf.xba.ng3a)-v(xdut.xf.xba.n3aa)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xf.xba.ng3a)-v(xdut.xf.xba.n3ab)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xf.xba.ng3b)-v(xdut.xf.xba.n3ba)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xf.xba.ng3b)-v(xdut.xf.xba.n3bb)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xf.xbb.ng0a)-v(xdut.xf.xbb.n0aa)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xf.xbb.ng0a)-v(xdut.xf.xbb.n0ab)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xf.xbb.ng0b)-v(xdut.xf.xbb.n0ba)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xf.xbb.ng0b)-v(xdut.xf.xbb.n0bb)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xf.xbb.ng1a)-v(xdut.xf.xbb.n1aa)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xf.xbb.ng1a)-v(xdut.xf.xbb.n1ab)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xf.xbb.ng1b)-v(xdut.xf.xbb.n1ba)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xf.xbb.ng1b)-v(xdut.xf.xbb.n1bb)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xf.xbb.ng2a)-v(xdut.xf.xbb.n2aa)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xf.xbb.ng2a)-v(xdut.xf.xbb.n2ab)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xf.xbb.ng2b)-v(xdut.xf.xbb.n2ba)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xf.xbb.ng2b)-v(xdut.xf.xbb.n2bb)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xf.xbb.ng3a)-v(xdut.xf.xbb.n3aa)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xf.xbb.ng3a)-v(xdut.xf.xbb.n3ab)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xf.xbb.ng3b)-v(xdut.xf.xbb.n3ba)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xf.xbb.ng3b)-v(xdut.xf.xbb.n3bb)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xt1.ng0)-v(xdut.xt1.n0a)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xt1.ng0)-v(xdut.xt1.n0b)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xt1.ng1)-v(xdut.xt1.n1a)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xt1.ng1)-v(xdut.xt1.n1b)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xt1.ng2)-v(xdut.xt1.n2a)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xt1.ng2)-v(xdut.xt1.n2b)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xt2.ng0)-v(xdut.xt2.n0a)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xt2.ng0)-v(xdut.xt2.n0b)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xt2.ng1)-v(xdut.xt2.n1a)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xt2.ng1)-v(xdut.xt2.n1b)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xt2.ng2)-v(xdut.xt2.n2a)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xt2.ng2)-v(xdut.xt2.n2b)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xt3.ng0)-v(xdut.xt3.n0a)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xt3.ng0)-v(xdut.xt3.n0b)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xt3.ng1)-v(xdut.xt3.n1a)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xt3.ng1)-v(xdut.xt3.n1b)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xt3.ng2)-v(xdut.xt3.n2a)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xt3.ng2)-v(xdut.xt3.n2b)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xt4.ng0)-v(xdut.xt4.n0a)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xt4.ng0)-v(xdut.xt4.n0b)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xt4.ng1)-v(xdut.xt4.n1a)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xt4.ng1)-v(xdut.xt4.n1b)))
    if m > vgs
      let vgs = m
    end
    let m = vecmax(abs(v(xdut.xt4.ng2)-v(xdut.xt4.n2a)))
    if m > vgd
      let vgd = m
    end
    let m = vecmax(abs(v(xdut.xt4.ng2)-v(xdut.xt4.n2b)))
    if m > vgs
      let vgs = m
    end
      let vmin = vecmin(v(rfin))
      let m = vecmin(v(xdut.m))
      if m < vmin
        let vmin = m
      end
      let m = vecmin(v(xdut.f0))
      if m < vmin
        let vmin = m
      end
      let m = vecmin(v(xdut.f1))
      if m < vmin
        let vmin = m
      end
      let m = vecmin(v(rfout))
      if m < vmin
        let vmin = m
      end
      echo "vgd_max_w{$wd}_v = $&vgd"
      echo "vgs_max_w{$wd}_v = $&vgs"
      echo "line_min_w{$wd}_v = $&vmin"
    end
    let k = k + 1
  end
  let wq = wq + 1
end
.endc
.end
