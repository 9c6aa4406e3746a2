* inductor: the lumped inductor model of dumshift (a model, not a kit device).
* L in series with R = 2*pi*2.4 GHz*l/12, so that Q = 12 at 2.4 GHz
* (the specification, section Environment). The inductors stay outside the
* drawn core; the kit has no inductor model for ngspice.
.subckt inductor P N l=3.32n
L1 P 1 {l}
R1 1 N {2*3.14159265358979*2.4e9*l/12}
.ends inductor
