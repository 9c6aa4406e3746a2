lvlshift_drive: the eleven level shifters outside the core, each into its real next stage
*
* The shifters of the RF path (rfpath) outside the fine core, wired as
* rfpath wires them: the quadrant drive XLQ4..XLQ0 into the selector's gate
* rhigh and inner-node returns (G4 into X's, H1 into Z's, H0 into Y's and
* W's), the trim drive XLT5..XLT0 into the four trim arrays' gate rhigh
* (TGn) and channel rhigh (TGBn, eight channel returns a bit), the arrays
* at their sizes across the inductor models, the line held by its 1.5 kohm
* rppd returns and the application's 10 pF into 50 ohm at each port. The
* fine core is a block of its own and is left out. The shifters are the
* extracted blocks, the next stages their schematics; signoff supplies
* both, with the corner's models, temperature, {vdd} and {vddl}.
*
* Each input from its own kit inverter on VDDL, as the register's bits come.
* The quadrant inputs step through states that the decode gives (bypass
* q4 q3 from 100 to 500 ns, left-handed q2 from 600 to 1000 ns, two
* right-handed q1 q0 from 1100 to 1500 ns): G4 returns X, which SXB and SXG
* ground when on, so G4 never sees them on. Every trim input rises at 100 ns
* and falls at 500 ns with the bypass state, so that the line and the
* arrays' channels take every kick at once. Each state is held 400 ns, ten
* times the 40 ns budget (the architecture, section Budgets, level shifter
* output), long after the slowest node that an edge moves (a trim channel,
* R*C within 30 ns) has settled.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option num_threads=1

VVDD  vdd  0 {vdd}
VVDDL vddl 0 {vddl}
VIN   inb  0 pwl(0 {vddl} 99.9n {vddl} 100.1n 0 499.9n 0 500.1n {vddl})
VINL  inbl 0 pwl(0 {vddl} 599.9n {vddl} 600.1n 0 999.9n 0 1000.1n {vddl})
VINR  inbr 0 pwl(0 {vddl} 1099.9n {vddl} 1100.1n 0 1499.9n 0 1500.1n {vddl})

* QUADRANT DRIVE
XDQ4 in_q4 inb vddl 0 sg13g2_inv_1
XDQ3 in_q3 inb vddl 0 sg13g2_inv_1
XDQ2 in_q2 inbl vddl 0 sg13g2_inv_1
XDQ1 in_q1 inbr vddl 0 sg13g2_inv_1
XDQ0 in_q0 inbr vddl 0 sg13g2_inv_1
XLQ4 in_q4 G4 NC4 vdd vddl 0 lvlshift
XLQ3 in_q3 G3 NC3 vdd vddl 0 lvlshift
XLQ2 in_q2 G2 NC2 vdd vddl 0 lvlshift
XLQ1 in_q1 G1 H1 vdd vddl 0 lvlshift_x2
XLQ0 in_q0 G0 H0 vdd vddl 0 lvlshift_x2

* TRIM DRIVE
XDT5 in_t5 inb vddl 0 sg13g2_inv_1
XDT4 in_t4 inb vddl 0 sg13g2_inv_1
XDT3 in_t3 inb vddl 0 sg13g2_inv_1
XDT2 in_t2 inb vddl 0 sg13g2_inv_1
XDT1 in_t1 inb vddl 0 sg13g2_inv_1
XDT0 in_t0 inb vddl 0 sg13g2_inv_1
XLT5 in_t5 TG5 TGB5 vdd vddl 0 lvlshift_x4
XLT4 in_t4 TG4 TGB4 vdd vddl 0 lvlshift_x2
XLT3 in_t3 TG3 TGB3 vdd vddl 0 lvlshift
XLT2 in_t2 TG2 TGB2 vdd vddl 0 lvlshift
XLT1 in_t1 TG1 TGB1 vdd vddl 0 lvlshift
XLT0 in_t0 TG0 TGB0 vdd vddl 0 lvlshift

* NEXT STAGES, as rfpath wires them
XQ RFIN M F0 X Y Z W G4 G3 G2 G1 G0 H1 H0 0 quadsw
XL1 RFIN M inductor l=3.112n
XL2 M F0 inductor l=3.446n
XT1 RFIN M TG5 TG4 TG3 TG2 TG1 TG0 TGB5 TGB4 TGB3 TGB2 TGB1 TGB0 0 ltrim_l1
XT2 M F0 TG5 TG4 TG3 TG2 TG1 TG0 TGB5 TGB4 TGB3 TGB2 TGB1 TGB0 0 ltrim_l2
XLF1 F0 F1 inductor l=2.133n
XLF2 F1 RFOUT inductor l=2.133n
XT3 F0 F1 TG5 TG4 TG3 TG2 TG1 TG0 TGB5 TGB4 TGB3 TGB2 TGB1 TGB0 0 ltrim_lf
XT4 F1 RFOUT TG5 TG4 TG3 TG2 TG1 TG0 TGB5 TGB4 TGB3 TGB2 TGB1 TGB0 0 ltrim_lf
XRRI RFIN 0 0 rppd w=1u l=5.53u b=0
XRRO RFOUT 0 0 rppd w=1u l=5.53u b=0
CCI RFIN pin 10p
RPI pin 0 50
CCO RFOUT pout 10p
RPO pout 0 50

.control
set num_threads=1
save vdd vddl in_q4 in_q3 in_q2 in_q1 in_q0 in_t5 in_t4 in_t3 in_t2 in_t1 in_t0
save g4 nc4 g3 nc3 g2 nc2 g1 h1 g0 h0 tg5 tgb5 tg4 tgb4 tg3 tgb3 tg2 tgb2 tg1 tgb1 tg0 tgb0
save xlq4.x xlq4.y xlq3.x xlq3.y xlq2.x xlq2.y xlq1.x xlq1.y xlq0.x xlq0.y
save xlt5.x xlt5.y xlt4.x xlt4.y xlt3.x xlt3.y xlt2.x xlt2.y xlt1.x xlt1.y xlt0.x xlt0.y
tran 20p 1900n 0 0.1n

meas tran vddv  avg v(vdd)  from=1n to=90n
meas tran vddlv avg v(vddl) from=1n to=90n
let band = 0.02*vddv
let half = vddlv/2

* INPUT EDGES
* each shifter's IN crossing VDDL/2, rising and falling
set inputs = ( q4 q3 q2 q1 q0 t5 t4 t3 t2 t1 t0 )
foreach s $inputs
  meas tran tr_$s when v(in_$s)=$&half rise=1
  meas tran tf_$s when v(in_$s)=$&half fall=1
end

* 2% TIMES
* For each output and edge: from its shifter's IN crossing to the last
* sample outside 2% of VDD about the rail that the logic gives it (OUT
* follows IN, OUTB is its complement), within the state's 400 ns; the worse
* edge is printed as OUTPUT_ns, the worst of each variant as settle_xN_ns,
* the worst of all as settle_max_ns. An output that never leaves that band
* after an edge has not switched: the run then prints no settle_max_ns, so
* that the row fails on a missing figure rather than on a zero. One that
* never settles counts the whole state, which fails the row.
set outs    = ( g4 nc4 g3 nc3 g2 nc2 g1 h1  g0 h0  tg5 tgb5 tg4 tgb4 tg3 tgb3 tg2 tgb2 tg1 tgb1 tg0 tgb0 )
set of      = ( q4 q4  q3 q3  q2 q2  q1 q1  q0 q0  t5  t5   t4  t4   t3  t3   t2  t2   t1  t1   t0  t0 )
set follows = ( 1  0   1  0   1  0   1  0   1  0   1   0    1   0    1   0    1   0    1   0    1   0 )
set variant = ( x1 x1  x1 x1  x1 x1  x2 x2  x2 x2  x4  x4   x2  x2   x1  x1   x1  x1   x1  x1   x1  x1 )
let settle_x1 = 0
let settle_x2 = 0
let settle_x4 = 0
let unswitched = 0
let n = 0
foreach o $outs
  let n = n + 1
  set s = $of[$&n]
  set v = $variant[$&n]
  let t_r = tr_$s
  let t_f = tf_$s
  let rail1 = vddv*$follows[$&n]
  let rail2 = vddv - rail1
  let w1 = (time ge t_r)*(time lt t_f)
  let w2 = time ge t_f
  let s1 = vecmax(time*w1*(abs(v($o) - rail1) gt band)) - t_r
  let s2 = vecmax(time*w2*(abs(v($o) - rail2) gt band)) - t_f
  if s1 le 0 or s2 le 0
    echo "lvlshift_drive: $o of $s did not switch (last time outside the band $&s1, $&s2 s after the edges)"
    let unswitched = unswitched + 1
  end
  let t = (s1 + s2 + abs(s1 - s2))/2*1e9
  echo "{$o}_ns = $&t"
  let settle_$v = (settle_$v + t + abs(settle_$v - t))/2
end
let settle_x1_ns = settle_x1
let settle_x2_ns = settle_x2
let settle_x4_ns = settle_x4
print settle_x1_ns settle_x2_ns settle_x4_ns

* RAILS
* Every latch node (X, Y) and every output against VSS and VDD over the whole
* record, for the devices' voltages (design review, finding 26): the lowest
* and the highest over VDD of each shifter's latch nodes and of each output,
* then the worst of all as latch_low_v, latch_over_v, out_low_v, out_over_v.
let latch_low_v = 0
let latch_over_v = 0
foreach l xlq4 xlq3 xlq2 xlq1 xlq0 xlt5 xlt4 xlt3 xlt2 xlt1 xlt0
  let lx = vecmin(v({$l}.x))
  let ly = vecmin(v({$l}.y))
  let lo = (lx + ly - abs(lx - ly))/2
  let hx = vecmax(v({$l}.x))
  let hy = vecmax(v({$l}.y))
  let hi = (hx + hy + abs(hx - hy))/2 - vddv
  echo "latch nodes of $l: lowest $&lo V, over VDD $&hi V"
  let latch_low_v = (latch_low_v + lo - abs(latch_low_v - lo))/2
  let latch_over_v = (latch_over_v + hi + abs(latch_over_v - hi))/2
end
let out_low_v = 0
let out_over_v = 0
foreach o $outs
  let lo = vecmin(v($o))
  let hi = vecmax(v($o)) - vddv
  echo "output $o: lowest $&lo V, over VDD $&hi V"
  let out_low_v = (out_low_v + lo - abs(out_low_v - lo))/2
  let out_over_v = (out_over_v + hi + abs(out_over_v - hi))/2
end
print latch_low_v latch_over_v out_low_v out_over_v
if unswitched eq 0
  let settle_max_ns = (settle_x1_ns + settle_x2_ns + abs(settle_x1_ns - settle_x2_ns))/2
  let settle_max_ns = (settle_max_ns + settle_x4_ns + abs(settle_max_ns - settle_x4_ns))/2
  print settle_max_ns
else
  echo "lvlshift_drive: $&unswitched outputs did not switch; no settle_max_ns"
end
.endc
.end
