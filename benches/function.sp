function: the whole dumshift steering a 2.4 GHz tone, words loaded through the register
* The whole circuit: the top cell dumshift with its state register at
* transistor level and the RF path with every level shifter. A -10 dBm
* (available) 2.4 GHz tone from a 50 ohm source drives RFIN; RFOUT is loaded
* by 50 ohm. Power-up: VDDL ramps 0 to 20 ns, VDD 30 to 50 ns, rst_n low
* until 70 ns, which loads word 0 and the typical trim code 4.
* Five words go in through the register, one a strobe, 270 ns apart from
* 100 ns: 0, 21, 42, 63, 15 (every word bit takes both values). Trim is
* loaded at the reset value 4 on every strobe. At the ports, word and trim
* take the new value 2.0 ns before strobe's rising edge and its bitwise
* complement 2.0 ns after it (trim 3), the datasheet's least set-up and hold,
* so a register that needs more of either loads a wrong word; 10 ns before
* each strobe they also sit at the complement, so a set-up failure shows too.
*   k  strobe    word  window (settled, written)
*   0   100 ns    0    350 to 356 ns
*   1   370 ns   21    620 to 626 ns
*   2   640 ns   42    890 to 896 ns
*   3   910 ns   63   1160 to 1166 ns
*   4  1180 ns   15   1430 to 1436 ns
* Logic inputs come from PWL sources with 0.2 ns edges through 1 kohm, so
* the set-up and hold at the ports stay those of the PWL timing at every
* corner (a kit inverter on the strobe, which drives twelve clock pins, lags
* its data by about 0.15 ns). Each window starts 250 ns
* after its strobe (settling is 200 ns at most) and holds 14 whole periods.
* The tone is a burst: it is gated on 10 ns before each window (2 ns ramp)
* and off again after it, so that the long settling stretches between windows
* run on coarse steps; the line's RF transients last a few ns, far inside the
* 8 ns of full tone ahead of the window. trtol = 1 holds the transient step
* under the tone to about 5 ps (under 9 ps at most); the deck checks that no
* step in a window exceeds 10 ps (1/42 period) and writes no window file if one
* does, so the post script fails. The deck writes
* function_words.txt and function_kK.data (time, v(src), v(rfout)) for
* benches/function_post.py, and prints per word the port set-up and hold and
* the output level as comment lines.
.include $ROOT/build/ctrl/dumshift_ctrl.spice
.include $ROOT/cells/dumshift.spice
.include $ROOT/cells/rfpath.spice
.include $ROOT/cells/finecore.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option num_threads=1
.param pin_dbm=-10
* open-circuit peak of a 50 ohm source of available power P: 2*sqrt(2*50*P)
.param vpk={2*sqrt(100*1e-3*pow(10, pin_dbm/10))}

* supplies: VDDL first, then VDD after a 10 ns gap
VDDL VDDL 0 pwl(0 0 20n {vddl})
VDD VDD 0 pwl(0 0 30n 0 50n {vdd})

XDUT rfin rfout VDD VDDL 0 word5 word4 word3 word2 word1 word0
+ trim2 trim1 trim0 strobe rst_n dumshift

* the tone from 50 ohm, and the 50 ohm load (ports at 0 V DC); the tone is
* gated by v(gate), 1 from 240 ns after each strobe to just after its window
BS src 0 V = {vpk} * sin(2 * 3.14159265358979 * 2.4e9 * time) * v(gate)
VGATE gate 0 pwl(0 0
+ 340n 0 342n 1 356.5n 1 357n 0
+ 610n 0 612n 1 626.5n 1 627n 0
+ 880n 0 882n 1 896.5n 1 897n 0
+ 1150n 0 1152n 1 1166.5n 1 1167n 0
+ 1420n 0 1422n 1 1437n 1)
* truncation error: a tighter factor than the default 7, so that the tone
* itself keeps the step near 5 ps through the bursts
.option trtol=1
RS src rfin 50
RL rfout 0 50

* logic inputs: PWL sources at the port levels (0 or VDDL), each through
* 1 kohm (about 0.05 ns into the strobe's twelve clock pins, far less into a
* data pin), so the timing at the ports is the PWL timing at every corner
RDst dst strobe 1k
RDrs drs rst_n 1k
RDw5 dw5 word5 1k
RDw4 dw4 word4 1k
RDw3 dw3 word3 1k
RDw2 dw2 word2 1k
RDw1 dw1 word1 1k
RDw0 dw0 word0 1k
RDt2 dt2 trim2 1k
RDt1 dt1 trim1 1k
RDt0 dt0 trim0 1k

* rst_n: low through the ramps, up at 70 ns
VDrs drs 0 pwl(0 0 69.9n 0 70.1n {vddl})
* strobe: high for 10 ns from each strobe instant
VDst dst 0 pwl(0 0
+ 99.9n 0 100.1n {vddl} 109.9n {vddl} 110.1n 0
+ 369.9n 0 370.1n {vddl} 379.9n {vddl} 380.1n 0
+ 639.9n 0 640.1n {vddl} 649.9n {vddl} 650.1n 0
+ 909.9n 0 910.1n {vddl} 919.9n {vddl} 920.1n 0
+ 1179.9n 0 1180.1n {vddl} 1189.9n {vddl} 1190.1n 0
+ )
* word and trim: per strobe at t, the complement of the new value from
* t - 10 ns, the value from t - 2 ns, the complement again from t + 2 ns;
* trim's value is the reset code 4, its complement 3
VDw5 dw5 0 pwl(0 {vddl}
+ 97.9n {vddl} 98.1n 0
+ 101.9n 0 102.1n {vddl}
+ 367.9n {vddl} 368.1n 0
+ 371.9n 0 372.1n {vddl}
+ 629.9n {vddl} 630.1n 0
+ 637.9n 0 638.1n {vddl}
+ 641.9n {vddl} 642.1n 0
+ 907.9n 0 908.1n {vddl}
+ 911.9n {vddl} 912.1n 0
+ 1169.9n 0 1170.1n {vddl}
+ 1177.9n {vddl} 1178.1n 0
+ 1181.9n 0 1182.1n {vddl})
VDw4 dw4 0 pwl(0 {vddl}
+ 97.9n {vddl} 98.1n 0
+ 101.9n 0 102.1n {vddl}
+ 359.9n {vddl} 360.1n 0
+ 367.9n 0 368.1n {vddl}
+ 371.9n {vddl} 372.1n 0
+ 629.9n 0 630.1n {vddl}
+ 637.9n {vddl} 638.1n 0
+ 641.9n 0 642.1n {vddl}
+ 899.9n {vddl} 900.1n 0
+ 907.9n 0 908.1n {vddl}
+ 911.9n {vddl} 912.1n 0
+ 1169.9n 0 1170.1n {vddl}
+ 1177.9n {vddl} 1178.1n 0
+ 1181.9n 0 1182.1n {vddl})
VDw3 dw3 0 pwl(0 {vddl}
+ 97.9n {vddl} 98.1n 0
+ 101.9n 0 102.1n {vddl}
+ 367.9n {vddl} 368.1n 0
+ 371.9n 0 372.1n {vddl}
+ 629.9n {vddl} 630.1n 0
+ 637.9n 0 638.1n {vddl}
+ 641.9n {vddl} 642.1n 0
+ 907.9n 0 908.1n {vddl}
+ 911.9n {vddl} 912.1n 0
+ 1177.9n 0 1178.1n {vddl}
+ 1181.9n {vddl} 1182.1n 0)
VDw2 dw2 0 pwl(0 {vddl}
+ 97.9n {vddl} 98.1n 0
+ 101.9n 0 102.1n {vddl}
+ 359.9n {vddl} 360.1n 0
+ 367.9n 0 368.1n {vddl}
+ 371.9n {vddl} 372.1n 0
+ 629.9n 0 630.1n {vddl}
+ 637.9n {vddl} 638.1n 0
+ 641.9n 0 642.1n {vddl}
+ 899.9n {vddl} 900.1n 0
+ 907.9n 0 908.1n {vddl}
+ 911.9n {vddl} 912.1n 0
+ 1177.9n 0 1178.1n {vddl}
+ 1181.9n {vddl} 1182.1n 0)
VDw1 dw1 0 pwl(0 {vddl}
+ 97.9n {vddl} 98.1n 0
+ 101.9n 0 102.1n {vddl}
+ 367.9n {vddl} 368.1n 0
+ 371.9n 0 372.1n {vddl}
+ 629.9n {vddl} 630.1n 0
+ 637.9n 0 638.1n {vddl}
+ 641.9n {vddl} 642.1n 0
+ 907.9n 0 908.1n {vddl}
+ 911.9n {vddl} 912.1n 0
+ 1177.9n 0 1178.1n {vddl}
+ 1181.9n {vddl} 1182.1n 0)
VDw0 dw0 0 pwl(0 {vddl}
+ 97.9n {vddl} 98.1n 0
+ 101.9n 0 102.1n {vddl}
+ 359.9n {vddl} 360.1n 0
+ 367.9n 0 368.1n {vddl}
+ 371.9n {vddl} 372.1n 0
+ 629.9n 0 630.1n {vddl}
+ 637.9n {vddl} 638.1n 0
+ 641.9n 0 642.1n {vddl}
+ 899.9n {vddl} 900.1n 0
+ 907.9n 0 908.1n {vddl}
+ 911.9n {vddl} 912.1n 0
+ 1177.9n 0 1178.1n {vddl}
+ 1181.9n {vddl} 1182.1n 0)
VDt2 dt2 0 pwl(0 0
+ 97.9n 0 98.1n {vddl}
+ 101.9n {vddl} 102.1n 0
+ 367.9n 0 368.1n {vddl}
+ 371.9n {vddl} 372.1n 0
+ 637.9n 0 638.1n {vddl}
+ 641.9n {vddl} 642.1n 0
+ 907.9n 0 908.1n {vddl}
+ 911.9n {vddl} 912.1n 0
+ 1177.9n 0 1178.1n {vddl}
+ 1181.9n {vddl} 1182.1n 0)
VDt1 dt1 0 pwl(0 {vddl}
+ 97.9n {vddl} 98.1n 0
+ 101.9n 0 102.1n {vddl}
+ 367.9n {vddl} 368.1n 0
+ 371.9n 0 372.1n {vddl}
+ 637.9n {vddl} 638.1n 0
+ 641.9n 0 642.1n {vddl}
+ 907.9n {vddl} 908.1n 0
+ 911.9n 0 912.1n {vddl}
+ 1177.9n {vddl} 1178.1n 0
+ 1181.9n 0 1182.1n {vddl})
VDt0 dt0 0 pwl(0 {vddl}
+ 97.9n {vddl} 98.1n 0
+ 101.9n 0 102.1n {vddl}
+ 367.9n {vddl} 368.1n 0
+ 371.9n 0 372.1n {vddl}
+ 637.9n {vddl} 638.1n 0
+ 641.9n 0 642.1n {vddl}
+ 907.9n {vddl} 908.1n 0
+ 911.9n 0 912.1n {vddl}
+ 1177.9n {vddl} 1178.1n 0
+ 1181.9n 0 1182.1n {vddl})

.save v(src) v(rfout) v(strobe) v(VDDL)
.save v(word5) v(word4) v(word3) v(word2) v(word1) v(word0) v(trim2) v(trim1) v(trim0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 10p 1437n 0 0.5n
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
compose words values 0 21 42 63 15
compose weights values 32 16 8 4 2 1 4 2 1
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
  foreach port word5 word4 word3 word2 word1 word0 trim2 trim1 trim0
    let val = wd
    if j > 5
      let val = 4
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
  * the settled window: 250 ns to 256 ns after the strobe (14 whole periods)
  let t0 = ts + 250n
  let t1 = ts + 256n
  compose cut-tstart values $&t0
  compose cut-tstop values $&t1
  cutout src rfout
  let nw = length(time)
  let hmax_ps = vecmax(time[1,nw-1] - time[0,nw-2]) * 1e12
  let vout_pk = sqrt(2 * mean(rfout * rfout))
  if hmax_ps le 10
    wrdata function_k{$ks}.data src rfout
  else
    echo "function: window $ks: largest step $&hmax_ps ps is over 10 ps; window not written"
  end
  echo "# k$ks word $wds port_setup_ns=$sus port_hold_ns=$hos vout_peak_v=$&vout_pk max_step_ps=$&hmax_ps"
  setplot $tranplot
  let k = k + 1
end
.endc
.end
