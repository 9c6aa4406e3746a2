* p1db_ports: the RF path in the application's coupling, each shifter input driven by a kit inverter
* The deck that includes this file sets .param ftone (the tone's frequency, Hz).
XDUT RFIN RFOUT q4 q3 q2 q1 q0 b4 b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 VDD VDDL 0 rfpath
VDD VDD 0 {vdd}
* The extraction leaves metal pieces tied to ground only through 1e15 ohm. The
* direct Newton step then found a false operating point in one slow_cold sample
* (32.7 V on a bank gate drive); 1 Tohm from every node removes it.
.option rshunt=1e12
VDDL VDDL 0 {vddl}

* PORTS, THE APPLICATION'S COUPLING
* 10 pF into 50 ohm at each side; the RF path's 1.5 kohm returns hold the
* line's DC (RFIN, RFOUT and the line between them float on the coupling).
CCI pin RFIN 10p
CCO RFOUT pout 10p
* 50 ohm port sources, 0 V: the S-parameter ports of the trim search, and the
* source's and the load's 50 ohm in the transient
VP1 pin 0 dc 0 ac 1 portnum 1 z0 50
VP2 pout 0 dc 0 ac 1 portnum 2 z0 50
* The tone: a Norton current beside VP1's 50 ohm, so that the source's
* open-circuit voltage is v(env) * sin(2 pi ftone t); its available power is
* v(env)^2 / (8 * 50 ohm). It depends on time alone, so the S-parameter
* analysis sees it open. The benches alter VENV's pwl: the envelope, ramped.
VENV env 0 pwl(0 0 1 0)
BP1 0 pin I = v(env) * sin(2 * pi * {ftone} * time) / 50

* STATE DRIVERS
* Each source holds the complement of its logic level; the benches alter them per state.
VIq4 iq4 0 0
XIq4 q4 iq4 VDDL 0 sg13g2_inv_1
VIq3 iq3 0 0
XIq3 q3 iq3 VDDL 0 sg13g2_inv_1
VIq2 iq2 0 0
XIq2 q2 iq2 VDDL 0 sg13g2_inv_1
VIq1 iq1 0 0
XIq1 q1 iq1 VDDL 0 sg13g2_inv_1
VIq0 iq0 0 0
XIq0 q0 iq0 VDDL 0 sg13g2_inv_1
VIb4 ib4 0 0
XIb4 b4 ib4 VDDL 0 sg13g2_inv_1
VIb3 ib3 0 0
XIb3 b3 ib3 VDDL 0 sg13g2_inv_1
VIb2 ib2 0 0
XIb2 b2 ib2 VDDL 0 sg13g2_inv_1
VIb1 ib1 0 0
XIb1 b1 ib1 VDDL 0 sg13g2_inv_1
VIb0 ib0 0 0
XIb0 b0 ib0 VDDL 0 sg13g2_inv_1
VIt5 it5 0 0
XIt5 t5 it5 VDDL 0 sg13g2_inv_1
VIt4 it4 0 0
XIt4 t4 it4 VDDL 0 sg13g2_inv_1
VIt3 it3 0 0
XIt3 t3 it3 VDDL 0 sg13g2_inv_1
VIt2 it2 0 0
XIt2 t2 it2 VDDL 0 sg13g2_inv_1
VIt1 it1 0 0
XIt1 t1 it1 VDDL 0 sg13g2_inv_1
VIt0 it0 0 0
XIt0 t0 it0 VDDL 0 sg13g2_inv_1
