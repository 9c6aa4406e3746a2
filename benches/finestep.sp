finestep: the 32 fine codes of the drawn core at 2.4 GHz
* finecore with Lf1 and Lf2 as the lumped models, ideal 50 ohm ends at F0
* and F2 (the architecture, section Drawn blocks). Fine code k sets b = ~k;
* each half step is the S21 phase from code k to k+1, wrapped to +/-180 deg.
* The least bit's weight against half of bit 1, from codes 0 to 3: bit 0's
* two steps (0/1, 2/3) against half of bit 1's two (0/2, 1/3), all four
* centred on code 1.5, so that the phase's curvature over the codes cancels.
.option num_threads=1
.param s_b4=1 s_b3=1 s_b2=1 s_b1=1 s_b0=1
VDD VDD 0 {vdd}
VDDL VDDL 0 {vddl}
XDUT F0 F1 F2 b4 b3 b2 b1 b0 VDD VDDL 0 finecore
XLf1 F0 F1 inductor l=2.141n
XLf2 F1 F2 inductor l=2.141n
VP1 F0 0 dc 0 ac 1 portnum 1 z0 50
VP2 F2 0 dc 0 ac 1 portnum 2 z0 50
Vb4 b4 0 {vddl*s_b4}
Vb3 b3 0 {vddl*s_b3}
Vb2 b2 0 {vddl*s_b2}
Vb1 b1 0 {vddl*s_b1}
Vb0 b0 0 {vddl*s_b0}
.control
set num_threads=1
let phase = vector(32)
let k = 0
while k < 32
  let sb0 = 1 - (k - 2*floor(k/2))
  let sb1 = 1 - (floor(k/2) - 2*floor(k/4))
  let sb2 = 1 - (floor(k/4) - 2*floor(k/8))
  let sb3 = 1 - (floor(k/8) - 2*floor(k/16))
  let sb4 = 1 - (floor(k/16) - 2*floor(k/32))
  alterparam s_b4 = $&sb4
  alterparam s_b3 = $&sb3
  alterparam s_b2 = $&sb2
  alterparam s_b1 = $&sb1
  alterparam s_b0 = $&sb0
  reset
  sp lin 1 2.4e9 2.4e9 0
  let p = 180/pi*ph(S_2_1)
  let const.phase[const.k] = p
  echo "# code $&k phase $&p"
  let const.k = const.k + 1
end
setplot const
let step = vector(31)
let fine_span_deg = 0
let j = 0
while j < 31
  let d = phase[j+1] - phase[j]
  let s = d - 360*floor((d + 180)/360)
  let step[j] = s
  let fine_span_deg = fine_span_deg + s
  echo "# step $&j $&s"
  let j = j + 1
end
let fine_step_min_deg = vecmin(step)
let fine_step_max_deg = vecmax(step)
let lsb_weight_err_pct = 100*(2*(step[0] + step[2])/(step[0] + step[1] + step[1] + step[2]) - 1)
print fine_step_min_deg fine_step_max_deg fine_span_deg lsb_weight_err_pct
.endc
.end
