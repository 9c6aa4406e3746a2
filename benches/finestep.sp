finestep: the 16 fine codes of the drawn core at 2.4 GHz
* finecore with Lf1 and Lf2 as the lumped models, ideal 50 ohm ends at F0
* and F2 (the architecture, section Drawn core). Fine code k sets b = ~k;
* each step is the S21 phase from code k to k+1, wrapped to +/-180 deg.
.option num_threads=1
.param s_b3=1 s_b2=1 s_b1=1 s_b0=1
VDD VDD 0 {vdd}
VDDL VDDL 0 {vddl}
XDUT F0 F1 F2 b3 b2 b1 b0 VDD VDDL 0 finecore
XLf1 F0 F1 inductor l=2.35n
XLf2 F1 F2 inductor l=2.35n
VP1 F0 0 dc 0 ac 1 portnum 1 z0 50
VP2 F2 0 dc 0 ac 1 portnum 2 z0 50
Vb3 b3 0 {vddl*s_b3}
Vb2 b2 0 {vddl*s_b2}
Vb1 b1 0 {vddl*s_b1}
Vb0 b0 0 {vddl*s_b0}
.control
set num_threads=1
let phase = vector(16)
let k = 0
while k < 16
  let sb0 = 1 - (k - 2*floor(k/2))
  let sb1 = 1 - (floor(k/2) - 2*floor(k/4))
  let sb2 = 1 - (floor(k/4) - 2*floor(k/8))
  let sb3 = 1 - (floor(k/8) - 2*floor(k/16))
  alterparam s_b3 = $&sb3
  alterparam s_b2 = $&sb2
  alterparam s_b1 = $&sb1
  alterparam s_b0 = $&sb0
  reset
  sp lin 1 2.4e9 2.4e9 0
  let p = 180/pi*ph(S_2_1)
  let const.phase[const.k] = p
  let const.k = const.k + 1
end
setplot const
let step = vector(15)
let j = 0
while j < 15
  let d = phase[j+1] - phase[j]
  let s = d - 360*floor((d + 180)/360)
  let step[j] = s
  echo "# step $&j $&s"
  let j = j + 1
end
let fine_step_min_deg = vecmin(step)
let fine_step_max_deg = vecmax(step)
let fine_span_deg = phase[15] - phase[0]
print fine_step_min_deg fine_step_max_deg fine_span_deg
.endc
.end
