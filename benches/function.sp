function: the whole dumshift steering a 2.4 GHz tone, words loaded through the register
.include $ROOT/build/ctrl/dumshift_ctrl.spice
.include $ROOT/cells/dumshift.spice
.include $ROOT/cells/rfpath.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option num_threads=1
* trim code from the search, loaded through the trim port
.param code=32
.param pin_dbm=-10
* open-circuit peak of a 50 ohm source of available power P: 2*sqrt(2*50*P)
.param vpk={2*sqrt(100*1e-3*pow(10, pin_dbm/10))}
.param tb5={floor(code/32)-2*floor(code/64)} tb4={floor(code/16)-2*floor(code/32)}
.param tb3={floor(code/8)-2*floor(code/16)} tb2={floor(code/4)-2*floor(code/8)}
.param tb1={floor(code/2)-2*floor(code/4)} tb0={code-2*floor(code/2)}

* supplies: VDDL first, then VDD after a 10 ns gap
VDDL VDDL 0 pwl(0 0 20n {vddl})
VDD VDD 0 pwl(0 0 30n 0 50n {vdd})

XDUT rfin rfout VDD VDDL 0 word6 word5 word4 word3 word2 word1 word0
+ trim5 trim4 trim3 trim2 trim1 trim0 strobe rst_n dumshift

* the tone from 50 ohm, and the 50 ohm load (ports at 0 V DC); the tone is
* gated by v(gate), 1 from 247 ns after each strobe to just after its window
BS src 0 V = {vpk} * sin(2 * 3.14159265358979 * 2.4e9 * time) * v(gate)
VGATE gate 0 pwl(0 0
+ 345n 0 347n 1 355.5n 1 356n 0
+ 615n 0 617n 1 625.5n 1 626n 0
+ 885n 0 887n 1 895.5n 1 896n 0
+ 1155n 0 1157n 1 1165.5n 1 1166n 0
+ 1425n 0 1427n 1 1436n 1)
* truncation error at ngspice's default factor: the tone keeps the step at 12
* to 15 ps through the bursts (1/33 to 1/28 period; the windows are refused
* above 20 ps, the post above 1/20 period). A factor of 1 held it near 5 ps
* and took twice as long; the phase error figure moved from 1.14 to 1.48 deg
* at tt between the two, within the tone fit's bound 2 pi (f0 h)^2 of 0.5 deg
* at 15 ps (design notes, CI time)
RS src rfin 50
RL rfout 0 50

* logic inputs: PWL sources at the port levels (0 or VDDL), each through
* 1 kohm (about 0.05 ns into the strobe's twelve clock pins, far less into a
* data pin), so the timing at the ports is the PWL timing at every corner
RDst dst strobe 1k
RDrs drs rst_n 1k
RDw6 dw6 word6 1k
RDw5 dw5 word5 1k
RDw4 dw4 word4 1k
RDw3 dw3 word3 1k
RDw2 dw2 word2 1k
RDw1 dw1 word1 1k
RDw0 dw0 word0 1k
RDt5 dt5 trim5 1k
RDt4 dt4 trim4 1k
RDt3 dt3 trim3 1k
RDt2 dt2 trim2 1k
RDt1 dt1 trim1 1k
RDt0 dt0 trim0 1k

* rst_n: low through the ramps, up at 70 ns
VDrs drs 0 pwl(0 0 69.9n 0 70.1n {vddl})
* strobe: high for 10 ns from 100 ns, every 270 ns
VDst dst 0 pwl(0 0 99.9n 0 100.1n {vddl} 109.9n {vddl} 110.1n 0 270n 0) r=0
* word: per strobe at t, the complement of the new value from t - 10 ns,
* the value from t - 2 ns, the complement again from t + 2 ns
.include $ROOT/benches/function_drive.spice
* trim: the code from t - 2 ns to t + 2 ns, its complement otherwise
VDt5 dt5 0 pwl(0 {vddl*(1-tb5)} 97.9n {vddl*(1-tb5)} 98.1n {vddl*tb5} 101.9n {vddl*tb5} 102.1n {vddl*(1-tb5)} 270n {vddl*(1-tb5)}) r=0
VDt4 dt4 0 pwl(0 {vddl*(1-tb4)} 97.9n {vddl*(1-tb4)} 98.1n {vddl*tb4} 101.9n {vddl*tb4} 102.1n {vddl*(1-tb4)} 270n {vddl*(1-tb4)}) r=0
VDt3 dt3 0 pwl(0 {vddl*(1-tb3)} 97.9n {vddl*(1-tb3)} 98.1n {vddl*tb3} 101.9n {vddl*tb3} 102.1n {vddl*(1-tb3)} 270n {vddl*(1-tb3)}) r=0
VDt2 dt2 0 pwl(0 {vddl*(1-tb2)} 97.9n {vddl*(1-tb2)} 98.1n {vddl*tb2} 101.9n {vddl*tb2} 102.1n {vddl*(1-tb2)} 270n {vddl*(1-tb2)}) r=0
VDt1 dt1 0 pwl(0 {vddl*(1-tb1)} 97.9n {vddl*(1-tb1)} 98.1n {vddl*tb1} 101.9n {vddl*tb1} 102.1n {vddl*(1-tb1)} 270n {vddl*(1-tb1)}) r=0
VDt0 dt0 0 pwl(0 {vddl*(1-tb0)} 97.9n {vddl*(1-tb0)} 98.1n {vddl*tb0} 101.9n {vddl*tb0} 102.1n {vddl*(1-tb0)} 270n {vddl*(1-tb0)}) r=0

.save v(src) v(rfout) v(strobe) v(VDDL)
.save v(word6) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0)
.save v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 10p 1436n 0 1n
set tranplot = $curplot
* the logic threshold at the ports: VDDL/2
let half = v(vddl)[length(v(vddl)) - 1] / 2
* per-step vectors for the port timing: a crossing instant is the start of a
* 2 ns span plus the time spent on the old side of VDDL/2 within it, each
* step weighed by its overlap with the span and placed on the side of the
* mean of its two ends
let n = length(time)
let ta = time[0,n-2]
let tb = time[1,n-1]
let st_lo = (v(strobe)[0,n-2] + v(strobe)[1,n-1]) lt 2 * half
compose strobes values 100n 370n 640n 910n 1180n
compose words values 0 43 85 127 30
compose weights values 64 32 16 8 4 2 1 32 16 8 4 2 1
let code = 32
echo "# index word" > function_words.txt
let k = 0
while k < 5
  let ts = strobes[k]
  let wd = words[k]
  set ks = "$&k"
  set wds = "$&wd"
  * port timing: strobe's rising edge in [ts - 1 ns, ts + 1 ns], the data
  * edges in [ts - 3 ns, ts - 1 ns] and [ts + 1 ns, ts + 3 ns]; the overlap of
  * each step with a span [a, b] is max(0, min(tb, b) - max(ta, a))
  let sa = ts - 1n
  let sb = ts + 1n
  let x = (tb + sb - abs(tb - sb)) / 2 - (ta + sa + abs(ta - sa)) / 2
  let ov0 = (x + abs(x)) / 2
  let sa = ts - 3n
  let sb = ts - 1n
  let x = (tb + sb - abs(tb - sb)) / 2 - (ta + sa + abs(ta - sa)) / 2
  let ov1 = (x + abs(x)) / 2
  let sa = ts + 1n
  let sb = ts + 3n
  let x = (tb + sb - abs(tb - sb)) / 2 - (ta + sa + abs(ta - sa)) / 2
  let ov2 = (x + abs(x)) / 2
  let tst = ts - 1n + mean(ov0 * st_lo) * (n - 1)
  let setup = 1
  let hold = 1
  let j = 0
  foreach port word6 word5 word4 word3 word2 word1 word0 trim5 trim4 trim3 trim2 trim1 trim0
    let val = wd
    if j > 6
      let val = code
    end
    * the port's level during set-up and hold (it rises at ts - 2 ns if 1)
    let b = floor(val / weights[j]) - 2 * floor(val / (2 * weights[j]))
    let lo = (v($port)[0,n-2] + v($port)[1,n-1]) lt 2 * half
    let tin = ts - 3n + mean(ov1 * (b * lo + (1 - b) * (1 - lo))) * (n - 1)
    let tout = ts + 1n + mean(ov2 * (b * (1 - lo) + (1 - b) * lo)) * (n - 1)
    if tst - tin < setup
      let setup = tst - tin
    end
    if tout - tst < hold
      let hold = tout - tst
    end
    let j = j + 1
  end
  let setup_ns = setup * 1e9
  let hold_ns = hold * 1e9
  set sus = "$&setup_ns"
  set hos = "$&hold_ns"
  echo "$ks $wds" >> function_words.txt
  * the settled window: 250 ns to 255 ns after the strobe (12 whole periods)
  let t0 = ts + 250n
  let t1 = ts + 255n
  compose cut-tstart values $&t0
  compose cut-tstop values $&t1
  cutout src rfout
  let nw = length(time)
  let hmax_ps = vecmax(time[1,nw-1] - time[0,nw-2]) * 1e12
  let vout_pk = sqrt(2 * mean(rfout * rfout))
  if hmax_ps le 20
    wrdata function_k{$ks}.data src rfout
  else
    echo "function: window $ks: largest step $&hmax_ps ps is over 20 ps; window not written"
  end
  echo "# k$ks word $wds port_setup_ns=$sus port_hold_ns=$hos vout_peak_v=$&vout_pk max_step_ps=$&hmax_ps"
  setplot $tranplot
  let k = k + 1
end
.endc
.end
