* lvlshift: 1.2 V to 3.3 V level shifter (dumshift, the architecture, section Blocks)
*
* IN    1.2 V logic input (VDDL domain, 1.08 to 1.32 V)
* OUT   VDD when IN is high, rail to rail on VDD (3.0 to 3.6 V)
* OUTB  complement of OUT
*
* An inverter on VDDL (lv devices) makes INB. Two hv NMOS pull-downs, MNX
* driven by IN and MNY driven by INB, pull one side of a cross-coupled hv PMOS
* pair to VSS; an hv inverter on each latch node drives its output. Exactly
* one pull-down is on whenever VDDL is up, so the latch is forced to follow IN
* from either supply order, and no DC path exists in either state.
*
* Sizing rule (the architecture, section Risks): at skew_cold the pull-down
* has only VDDL = 1.08 V on its gate against a fast PMOS with 3.6 V of drive.
* The latch PMOS is made weak (narrow and long) rather than the NMOS wide.
* With the PMOS at 0.3u/0.8u the latch stops flipping below an NMOS width
* of about 0.7u at skew_cold; 2u gives about 3x margin for mismatch and keeps
* the flip fast at slow_cold.
*
* Junction geometry follows the kit's layout convention: source/drain strip
* z1 = 0.34u at the ends, z2 = 0.38u shared between fingers.
*   ng=1: as = ad = w*0.34u, ps = pd = 2*(w+0.34u)
*   ng=2: as = w*0.34u, ad = w*0.19u, ps = 2*w+1.36u,    pd = w+0.76u (one shared drain)
*   ng=4: as = w*0.265u, ad = w*0.19u, ps = 1.5*w+2.12u, pd = w+1.52u (two shared drains)

.subckt lvlshift IN OUT OUTB VDD VDDL VSS

* --- input inverter on VDDL: INB = not IN ---
* lv NMOS at minimum length: lowest off-leakage of the lv lengths (longer
* lv NMOS leak more in this kit); 0.5u drives INB (about 5 fF) in well under 1 ns.
XMNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
* lv PMOS at 0.3u length: about a sixth of the minimum-length off-leakage
* when IN is high; 1u width keeps the INB rise on par with the fall.
XMPI INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.3u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* --- pull-downs: hv NMOS, gate swing only VDDL ---
* 3u/0.45u: about 2.7x the least width that flips the latch (with the keepers) at skew_cold;
* minimum hv length for the most current from 1.08 V of gate drive.
XMNX X IN VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMNY Y INB VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u

* --- keepers: weak cross-coupled hv NMOS, latch node to VSS ---
* With VDD up and VDDL not yet up both pull-downs are off; without these the
* losing latch node floats near VDD - |Vtp| and both buffers conduct (75 to
* 227 uA per shifter). 0.15u/4u: weak enough that the pull-downs (3u, widened
* from 2u for it) still flip the latch with 2.7x width margin at skew_cold.
XMKX X Y VSS VSS sg13_hv_nmos w=0.15u l=4u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMKY Y X VSS VSS sg13_hv_nmos w=0.15u l=4u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u

* --- cross-coupled hv PMOS pair ---
* 0.3u/0.8u: weak on purpose so the VDDL-driven NMOS wins at skew_cold;
* still lifts the latch node (the buffer gate, about 30 fF) past the buffer's
* threshold in about 2 ns at slow_cold.
XMPX X Y VDD VDD sg13_hv_pmos w=0.3u l=0.8u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPY Y X VDD VDD sg13_hv_pmos w=0.3u l=0.8u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u

* --- output buffers: OUT = not X, OUTB = not Y ---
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
