* lvlshift: VDDL to VDD level shifter, true and complement outputs
.subckt lvlshift IN OUT OUTB VDD VDDL VSS

* INPUT INVERTER, VDDL
* lv NMOS at minimum length: lowest off-leakage of the lv lengths (longer
* lv NMOS leak more in this kit); 0.5u drives INB (about 5 fF) in well under 1 ns.
XMNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
* lv PMOS at 0.3u length: about a sixth of the minimum-length off-leakage
* when IN is high; 1u width keeps the INB rise on par with the fall.
XMPI INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.3u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PULL-DOWNS
* At skew_cold they get only 1.08 V of gate drive against a fast PMOS at 3.6 V,
* so the latch PMOS is made weak rather than these wide.
* 3.2u/0.45u: 2.8x the least width that flips the latch (with the keepers,
* 1.1u to 1.15u) at skew_cold; minimum hv length for the most current from
* 1.08 V of gate drive. (3u with the single-device keepers, whose least
* width was 1.05u to 1.1u.)
XMNX X IN VSS VSS sg13_hv_nmos w=3.2u l=0.45u ng=1
+ ad=1.088p as=1.088p pd=7.08u ps=7.08u
XMNY Y INB VSS VSS sg13_hv_nmos w=3.2u l=0.45u ng=1
+ ad=1.088p as=1.088p pd=7.08u ps=7.08u

* KEEPERS
* With VDD up and VDDL not yet up both pull-downs are off; without these the
* losing latch node floats near VDD - |Vtp| and both buffers conduct (75 to
* 227 uA per shifter). Each is gated by the other latch node, so that it
* pulls the losing node down from wherever the power-up left it.
* Each is a pair in series: a short switch on the latch node, gated by the
* other node, then a long device gated by VDD that sets the weakness. As one
* 0.3u/8u device gated by the other node, its 2.4 um2 of gate coupled that
* node's 3.6 V fall into this node just as this node's pull-down let go, and
* the node dipped to -0.46 V (fast_hot, the forward drain junction); the
* 0.3u/0.45u switch couples a seventeenth of that, and the long device's
* gate is a quiet rail. (Gated by its own node's buffer output instead, a
* keeper let go of a node that the power-up left half way: 160 uA per
* shifter with VDDL down.)
* W/L of the pair about 0.036, as the single 0.15/4 was: weak enough that
* the pull-downs flip the latch with 2.8x width margin at skew_cold; the long
* device drawn as 0.3u/8u, the kit's least hv width.
XMRX KX VDD VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKX X Y KX VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRY KY VDD VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKY Y X KY VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u

* LATCH
* 0.3u/0.8u: weak on purpose so the VDDL-driven NMOS wins at skew_cold;
* still lifts the latch node (the buffer gate, about 30 fF) past the buffer's
* threshold in about 2 ns at slow_cold.
XMPX X Y VDD VDD sg13_hv_pmos w=0.3u l=0.8u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPY Y X VDD VDD sg13_hv_pmos w=0.3u l=0.8u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u

* OUTPUT BUFFERS
* Quadrant G4 to G2 (SA, SB, SG and SXB: at most 0.85 pF of gates through
* 9 to 22 kohm), fine bits 1 and 0 (eight 44 kohm channel returns) and the
* trim's bits 3 to 0: 23 ns to 2% at most, slow_cold, GB1.
* PMOS 8u: at slow_cold 4u left the rising output 2% short until 9.7 ns into
* 1 pF; 8u brings it to 6.4 ns. NMOS 4u, half the PMOS, for even edges: the
* falling output waits on the slow rise of the latch node, so a wider NMOS
* than this buys little. Fingers of 2u on both, so the pair lays out as one row.
XMPO OUT X VDD VDD sg13_hv_pmos w=8u l=0.45u ng=4
+ ad=1.52p as=2.12p pd=9.52u ps=14.12u
XMNO OUT X VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
+ ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMPOB OUTB Y VDD VDD sg13_hv_pmos w=8u l=0.45u ng=4
+ ad=1.52p as=2.12p pd=9.52u ps=14.12u
XMNOB OUTB Y VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
+ ad=0.76p as=1.36p pd=4.76u ps=9.36u

.ends lvlshift

* lvlshift_x2: lvlshift with twice the output buffer fingers
.subckt lvlshift_x2 IN OUT OUTB VDD VDDL VSS

* INPUT INVERTER, VDDL
* Input inverter, pull-downs, keepers and latch as in lvlshift.
XMNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPI INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.3u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PULL-DOWNS
XMNX X IN VSS VSS sg13_hv_nmos w=3.2u l=0.45u ng=1
+ ad=1.088p as=1.088p pd=7.08u ps=7.08u
XMNY Y INB VSS VSS sg13_hv_nmos w=3.2u l=0.45u ng=1
+ ad=1.088p as=1.088p pd=7.08u ps=7.08u

* KEEPERS, a series pair each, as in lvlshift
XMRX KX VDD VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKX X Y KX VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRY KY VDD VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKY Y X KY VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u

* LATCH
XMPX X Y VDD VDD sg13_hv_pmos w=0.3u l=0.8u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPY Y X VDD VDD sg13_hv_pmos w=0.3u l=0.8u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u

* OUTPUT BUFFERS
* Twice lvlshift's fingers. Quadrant G1 and G0 (SXG and SZG, or SYG and SWG:
* about 2 pF of gates through 2.9 to 18 kohm), fine bit 2 (eight 44 kohm
* channel returns, 5.5 kohm into about 3 pF) and the trim's bit 4. At
* slow_cold lvlshift left GB2 2% short until 45 ns; this takes 26 ns.
XMPO OUT X VDD VDD sg13_hv_pmos w=16u l=0.45u ng=8
+ ad=3.04p as=3.64p pd=19.04u ps=23.64u
XMNO OUT X VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4
+ ad=1.52p as=2.12p pd=9.52u ps=14.12u
XMPOB OUTB Y VDD VDD sg13_hv_pmos w=16u l=0.45u ng=8
+ ad=3.04p as=3.64p pd=19.04u ps=23.64u
XMNOB OUTB Y VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4
+ ad=1.52p as=2.12p pd=9.52u ps=14.12u

.ends lvlshift_x2

* lvlshift_x4: lvlshift with four times the output buffer fingers
.subckt lvlshift_x4 IN OUT OUTB VDD VDDL VSS

* INPUT INVERTER, VDDL
* Input inverter, pull-downs, keepers and latch as in lvlshift.
XMNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPI INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.3u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PULL-DOWNS
XMNX X IN VSS VSS sg13_hv_nmos w=3.2u l=0.45u ng=1
+ ad=1.088p as=1.088p pd=7.08u ps=7.08u
XMNY Y INB VSS VSS sg13_hv_nmos w=3.2u l=0.45u ng=1
+ ad=1.088p as=1.088p pd=7.08u ps=7.08u

* KEEPERS, a series pair each, as in lvlshift
XMRX KX VDD VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKX X Y KX VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRY KY VDD VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKY Y X KY VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u

* LATCH
XMPX X Y VDD VDD sg13_hv_pmos w=0.3u l=0.8u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPY Y X VDD VDD sg13_hv_pmos w=0.3u l=0.8u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u

* OUTPUT BUFFERS
* Four times lvlshift's fingers. Fine bit 3 (eight 24 kohm channel returns,
* 3 kohm into about 7 pF) and the trim's bit 5 (eight channel returns of the
* four arrays, about 2 kohm into 5 pF). At slow_cold lvlshift left GB3 2%
* short until 73 ns; this takes 28 ns. The rising channel return is the slow
* edge, so the PMOS sets the time.
XMPO OUT X VDD VDD sg13_hv_pmos w=32u l=0.45u ng=16
+ ad=6.08p as=6.68p pd=38.08u ps=42.68u
XMNO OUT X VSS VSS sg13_hv_nmos w=16u l=0.45u ng=8
+ ad=3.04p as=3.64p pd=19.04u ps=23.64u
XMPOB OUTB Y VDD VDD sg13_hv_pmos w=32u l=0.45u ng=16
+ ad=6.08p as=6.68p pd=38.08u ps=42.68u
XMNOB OUTB Y VSS VSS sg13_hv_nmos w=16u l=0.45u ng=8
+ ad=3.04p as=3.64p pd=19.04u ps=23.64u

.ends lvlshift_x4

* lvlshift_x8: lvlshift with eight times the output buffer fingers
.subckt lvlshift_x8 IN OUT OUTB VDD VDDL VSS

* INPUT INVERTER, VDDL
* Input inverter, pull-downs, keepers and latch as in lvlshift.
XMNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPI INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.3u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PULL-DOWNS
XMNX X IN VSS VSS sg13_hv_nmos w=3.2u l=0.45u ng=1
+ ad=1.088p as=1.088p pd=7.08u ps=7.08u
XMNY Y INB VSS VSS sg13_hv_nmos w=3.2u l=0.45u ng=1
+ ad=1.088p as=1.088p pd=7.08u ps=7.08u

* KEEPERS, a series pair each, as in lvlshift
XMRX KX VDD VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKX X Y KX VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRY KY VDD VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKY Y X KY VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u

* LATCH
XMPX X Y VDD VDD sg13_hv_pmos w=0.3u l=0.8u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPY Y X VDD VDD sg13_hv_pmos w=0.3u l=0.8u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u

* OUTPUT BUFFERS
* Eight times lvlshift's fingers. Fine bit 4: GB4 drives eight 12 kohm
* channel returns of both banks, 1.5 kohm into about 14 pF, and G4 3 pF of
* gates through four 6.8 kohm. At slow_cold GB4 reaches 2% in 111 ns with
* lvlshift, 48 ns with four times its fingers and 30 ns with eight. More
* fingers load the weak latch PMOS: eight times already delays G4 to 20 ns,
* against 14 ns with four times.
XMPO OUT X VDD VDD sg13_hv_pmos w=64u l=0.45u ng=32
+ ad=12.16p as=12.76p pd=76.16u ps=80.76u
XMNO OUT X VSS VSS sg13_hv_nmos w=32u l=0.45u ng=16
+ ad=6.08p as=6.68p pd=38.08u ps=42.68u
XMPOB OUTB Y VDD VDD sg13_hv_pmos w=64u l=0.45u ng=32
+ ad=12.16p as=12.76p pd=76.16u ps=80.76u
XMNOB OUTB Y VSS VSS sg13_hv_nmos w=32u l=0.45u ng=16
+ ad=6.08p as=6.68p pd=38.08u ps=42.68u

.ends lvlshift_x8
