* ltrim: 6-bit switched-capacitor trim across an inductor
.subckt ltrim P N T5 T4 T3 T2 T1 T0 TB5 TB4 TB3 TB2 TB1 TB0 VSS size=1

* SIZING RULES
* size is in proportion to 1/L of the inductor across, so that one code moves
* w^2*L*C_t alike in every section (the architecture, section Trim).
* Valid from size 0.6 (bit 0's bias over 100x its plate) to 20 (bit 5's plate
* at the kit's 75 um).
* cap_cmim side for a capacitance: 1.5 fF/um^2 of plate, 40 aF/um of edge
.func side(c) {(sqrt(2.56e-20 + 6e-3*c) - 1.6e-10)/3e-3}
* rhigh length for a resistance at w = 0.5 um: 3238 ohm/um, 318 ohm of heads
.func length(r) {(r - 318)/3238e6}
* rhigh for a node time constant, counting its own 47.5 aF/um at the node end
.func bias(c, tau) {(sqrt(c*c + 5.868e-20*tau) - c)/2.934e-20}
* gate: 4.5 ns with 2.36 fF/um of gate, 6.5 ns at 1.45x rhigh
.func gate(w) {bias(2.36e-9*w, 4.5n)}
* on channel node: 0.44 fF/um of junction, and half the floating gate in
* series with its rhigh's end
.func shunt(w) {4.4e-10*w + 1.18e-9*w*47.5e-12*length(gate(w))
+ /(2.36e-9*w + 47.5e-12*length(gate(w)))}
* channel: 10 ns with the bit's own capacitance, 19 ns at slow_cold with the
* enlarged plate; over 100x the plate's impedance at 2.4 GHz
.func channel(c, w) {bias(c + shunt(w), 10n)}
* on-state transfer of a binary bit
.func transfer(c, w) {c*c/(2*c + 8.8e-10*w)}
* plate that keeps that transfer with the shunt and the channel rhigh's end
* on the node; they do not scale with the bit, so they matter in the small bits
.func plate(c, w) {transfer(c, w) + sqrt(transfer(c, w)*transfer(c, w)
+ + 2*transfer(c, w)*(shunt(w) + 47.5e-12*length(channel(c, w))))}
* switches in two-finger devices of at most 50 um: the kit's substrate loss per
* um grows with the fingers of one device
.func devices(w) {ceil(w/50u)}

* No fixed capacitor: the off switches' own 1.8 units are the least C.

* BIT 0
* 12 fF x size, about 5.2 fF of transfer a code at size 1; switch 3 um x size:
* on-state Q 24 (20 at fast_hot), where a wider switch's drain-source
* capacitance off would cost more range, and so more S21, than its Ron saves
.param cap0={12f*size} width0={3u*size} device0={width0/devices(width0)}
* top plates on the switch nodes, bottom plates on the line (LVS takes the top first)
XC0A N0A P cap_cmim w={side(plate(cap0, width0))} l={side(plate(cap0, width0))}
XM0 N0A G0 N0B VSS sg13_hv_nmos w={device0} l=0.45u ng=2 m={devices(width0)}
+ ad={0.17u*device0} as={0.34u*device0} pd={device0 + 0.68u} ps={2*device0 + 1.36u}
XC0B N0B N cap_cmim w={side(plate(cap0, width0))} l={side(plate(cap0, width0))}
XRG0 T0 G0 VSS rhigh w=0.5u l={length(gate(width0))}
XRA0 TB0 N0A VSS rhigh w=0.5u l={length(channel(cap0, width0))}
XRB0 TB0 N0B VSS rhigh w=0.5u l={length(channel(cap0, width0))}

* BIT 1
.param cap1={24f*size} width1={6u*size} device1={width1/devices(width1)}
XC1A N1A P cap_cmim w={side(plate(cap1, width1))} l={side(plate(cap1, width1))}
XM1 N1A G1 N1B VSS sg13_hv_nmos w={device1} l=0.45u ng=2 m={devices(width1)}
+ ad={0.17u*device1} as={0.34u*device1} pd={device1 + 0.68u} ps={2*device1 + 1.36u}
XC1B N1B N cap_cmim w={side(plate(cap1, width1))} l={side(plate(cap1, width1))}
XRG1 T1 G1 VSS rhigh w=0.5u l={length(gate(width1))}
XRA1 TB1 N1A VSS rhigh w=0.5u l={length(channel(cap1, width1))}
XRB1 TB1 N1B VSS rhigh w=0.5u l={length(channel(cap1, width1))}

* BIT 2
.param cap2={48f*size} width2={12u*size} device2={width2/devices(width2)}
XC2A N2A P cap_cmim w={side(plate(cap2, width2))} l={side(plate(cap2, width2))}
XM2 N2A G2 N2B VSS sg13_hv_nmos w={device2} l=0.45u ng=2 m={devices(width2)}
+ ad={0.17u*device2} as={0.34u*device2} pd={device2 + 0.68u} ps={2*device2 + 1.36u}
XC2B N2B N cap_cmim w={side(plate(cap2, width2))} l={side(plate(cap2, width2))}
XRG2 T2 G2 VSS rhigh w=0.5u l={length(gate(width2))}
XRA2 TB2 N2A VSS rhigh w=0.5u l={length(channel(cap2, width2))}
XRB2 TB2 N2B VSS rhigh w=0.5u l={length(channel(cap2, width2))}

* BIT 3
.param cap3={96f*size} width3={24u*size} device3={width3/devices(width3)}
XC3A N3A P cap_cmim w={side(plate(cap3, width3))} l={side(plate(cap3, width3))}
XM3 N3A G3 N3B VSS sg13_hv_nmos w={device3} l=0.45u ng=2 m={devices(width3)}
+ ad={0.17u*device3} as={0.34u*device3} pd={device3 + 0.68u} ps={2*device3 + 1.36u}
XC3B N3B N cap_cmim w={side(plate(cap3, width3))} l={side(plate(cap3, width3))}
XRG3 T3 G3 VSS rhigh w=0.5u l={length(gate(width3))}
XRA3 TB3 N3A VSS rhigh w=0.5u l={length(channel(cap3, width3))}
XRB3 TB3 N3B VSS rhigh w=0.5u l={length(channel(cap3, width3))}

* BIT 4
.param cap4={192f*size} width4={48u*size} device4={width4/devices(width4)}
XC4A N4A P cap_cmim w={side(plate(cap4, width4))} l={side(plate(cap4, width4))}
XM4 N4A G4 N4B VSS sg13_hv_nmos w={device4} l=0.45u ng=2 m={devices(width4)}
+ ad={0.17u*device4} as={0.34u*device4} pd={device4 + 0.68u} ps={2*device4 + 1.36u}
XC4B N4B N cap_cmim w={side(plate(cap4, width4))} l={side(plate(cap4, width4))}
XRG4 T4 G4 VSS rhigh w=0.5u l={length(gate(width4))}
XRA4 TB4 N4A VSS rhigh w=0.5u l={length(channel(cap4, width4))}
XRB4 TB4 N4B VSS rhigh w=0.5u l={length(channel(cap4, width4))}

* BIT 5
.param cap5={384f*size} width5={96u*size} device5={width5/devices(width5)}
XC5A N5A P cap_cmim w={side(plate(cap5, width5))} l={side(plate(cap5, width5))}
XM5 N5A G5 N5B VSS sg13_hv_nmos w={device5} l=0.45u ng=2 m={devices(width5)}
+ ad={0.17u*device5} as={0.34u*device5} pd={device5 + 0.68u} ps={2*device5 + 1.36u}
XC5B N5B N cap_cmim w={side(plate(cap5, width5))} l={side(plate(cap5, width5))}
XRG5 T5 G5 VSS rhigh w=0.5u l={length(gate(width5))}
XRA5 TB5 N5A VSS rhigh w=0.5u l={length(channel(cap5, width5))}
XRB5 TB5 N5B VSS rhigh w=0.5u l={length(channel(cap5, width5))}
.ends ltrim
