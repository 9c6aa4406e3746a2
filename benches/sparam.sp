sparam: the 64 states of the dumshift RF path, S-parameters 2.2 to 2.7 GHz
* The RF path at transistor level with its level shifters (cells/rfpath.spice);
* each state is set by kit inverters (sg13g2_inv_1 on VDDL) at the shifters'
* inputs, as the register's cells would drive them. For each word 0..63 the
* control loop sets the decode of the architecture ("Quadrant selector states":
* q = byp1 byp2 lh rh rh2 from word[5:4]; b = ~word[3:0]), re-solves the
* operating point and writes state_NN.s2p (50 ohm ports) into the run folder.
* The trim is held at its typical code 4 here; benches/sparam_post.py makes the
* figures with python/dumshift.
.include $ROOT/cells/rfpath.spice
.include $ROOT/cells/finecore.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option num_threads=1
* wanted logic level of each shifter input (1 = VDDL), set per state below
.param s_q4=1 s_q3=1 s_q2=0 s_q1=0 s_q0=0 s_b3=1 s_b2=1 s_b1=1 s_b0=1 s_t2=1 s_t1=0 s_t0=0
VDD VDD 0 {vdd}
VDDL VDDL 0 {vddl}
XDUT RFIN RFOUT q4 q3 q2 q1 q0 b3 b2 b1 b0 t2 t1 t0 VDD VDDL 0 rfpath
* 50 ohm ports at 0 V DC: the line's bias, as the application's coupling leaves it
VP1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
VP2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50
* state drivers: a kit inverter per shifter input, fed its complement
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
VIb3 ib3 0 {vddl*(1-s_b3)}
XIb3 b3 ib3 VDDL 0 sg13g2_inv_1
VIb2 ib2 0 {vddl*(1-s_b2)}
XIb2 b2 ib2 VDDL 0 sg13g2_inv_1
VIb1 ib1 0 {vddl*(1-s_b1)}
XIb1 b1 ib1 VDDL 0 sg13g2_inv_1
VIb0 ib0 0 {vddl*(1-s_b0)}
XIb0 b0 ib0 VDDL 0 sg13g2_inv_1
VIt2 it2 0 {vddl*(1-s_t2)}
XIt2 t2 it2 VDDL 0 sg13g2_inv_1
VIt1 it1 0 {vddl*(1-s_t1)}
XIt1 t1 it1 VDDL 0 sg13g2_inv_1
VIt0 it0 0 {vddl*(1-s_t0)}
XIt0 t0 it0 VDDL 0 sg13g2_inv_1
* one ngspice run loops the 64 states
.control
set num_threads=1
let w = 0
while w < 64
  let wq = floor(w/16)
  let sb0 = 1 - (w - 2*floor(w/2))
  let sb1 = 1 - (floor(w/2) - 2*floor(w/4))
  let sb2 = 1 - (floor(w/4) - 2*floor(w/8))
  let sb3 = 1 - (floor(w/8) - 2*floor(w/16))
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
  alterparam s_b3 = $&sb3
  alterparam s_b2 = $&sb2
  alterparam s_b1 = $&sb1
  alterparam s_b0 = $&sb0
  reset
  sp lin 11 2.2e9 2.7e9 0
  let Rbase = 50
  set ws = $&w
  if w < 10
    wrs2p state_0{$ws}.s2p
  else
    wrs2p state_{$ws}.s2p
  end
  let w = w + 1
end
echo "trim_code = 4"
.endc
.end
