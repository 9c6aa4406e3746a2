* inductor: lumped model, Q = 12 at 2.4 GHz; the kit has no inductor model
.subckt inductor P N l=3.32n
L1 P 1 {l}
R1 1 N {2*3.14159265358979*2.4e9*l/12}
.ends inductor
