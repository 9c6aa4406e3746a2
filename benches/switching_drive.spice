* switching drive: the decoded quadrant and bank levels, complements into the kit inverters,
* written by benches/drive.py
VIq4 iq4 0 pwl(0 {vddl}
+ 9.9n {vddl} 10.1n 0)
VIq3 iq3 0 pwl(0 0)
VIq2 iq2 0 pwl(0 {vddl})
VIq1 iq1 0 pwl(0 0
+ 9.9n 0 10.1n {vddl})
VIq0 iq0 0 pwl(0 {vddl})
VIb4 ib4 0 pwl(0 {vddl}
+ 9.9n {vddl} 10.1n 0)
VIb3 ib3 0 pwl(0 {vddl}
+ 9.9n {vddl} 10.1n 0)
VIb2 ib2 0 pwl(0 {vddl}
+ 9.9n {vddl} 10.1n 0)
VIb1 ib1 0 pwl(0 {vddl}
+ 9.9n {vddl} 10.1n 0)
VIb0 ib0 0 pwl(0 {vddl}
+ 9.9n {vddl} 10.1n 0)
