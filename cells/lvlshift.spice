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
* 3u/0.45u: about 2.7x the least width that flips the latch (with the keepers) at skew_cold;
* minimum hv length for the most current from 1.08 V of gate drive.
XMNX X IN VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMNY Y INB VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u

* KEEPERS
* With VDD up and VDDL not yet up both pull-downs are off; without these the
* losing latch node floats near VDD - |Vtp| and both buffers conduct (75 to
* 227 uA per shifter). W/L of 0.15/4 is weak enough that the pull-downs (3u,
* widened from 2u for it) still flip the latch with 2.7x width margin at
* skew_cold; drawn as 0.3u/8u, the kit's least hv width at the same W/L.
XMKX X Y VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKY Y X VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1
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
* Each drives 1 pF (rhigh into switch gates and bias nodes) plus 100 kohm.
* PMOS 8u: at slow_cold 4u left the rising output 2% short until 9.7 ns;
* 8u brings it to 6.4 ns and halves the 1.2% drop into 100 kohm.
* NMOS 4u (half the PMOS, for even edges): the falling output waits on the
* slow rise of the latch node, so a wider NMOS than this buys little.
* Fingers of 2u on both, so the pair lays out as one row.
XMPO OUT X VDD VDD sg13_hv_pmos w=8u l=0.45u ng=4
+ ad=1.52p as=2.12p pd=9.52u ps=14.12u
XMNO OUT X VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
+ ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMPOB OUTB Y VDD VDD sg13_hv_pmos w=8u l=0.45u ng=4
+ ad=1.52p as=2.12p pd=9.52u ps=14.12u
XMNOB OUTB Y VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
+ ad=0.76p as=1.36p pd=4.76u ps=9.36u

.ends lvlshift
