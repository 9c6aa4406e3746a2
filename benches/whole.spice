* whole: dumshift in its application, for the settle and decode benches
* supplies: VDDL first, then VDD after a 20 ns gap, each over 100 ns
VDDL VDDL 0 pwl(0 0 100n {vddl})
VDD VDD 0 pwl(0 0 120n 0 220n {vdd})
* the drivers' own supply, ramped as VDDL (kept out of the idle current)
VDRV VDRV 0 pwl(0 0 100n {vddl})

XDUT rfin rfout VDD VDDL 0 word6 word5 word4 word3 word2 word1 word0
+ trim5 trim4 trim3 trim2 trim1 trim0 strobe rst_n dumshift

* the application's AC coupling: 10 pF into a 50 ohm port at each side
CCI rfin pin 10p
RPI pin 0 50
CCO rfout pout 10p
RPO pout 0 50

* logic drivers: a kit inverter per input, fed its complement
XDw6 word6 iw6 VDRV 0 sg13g2_inv_1
XDw5 word5 iw5 VDRV 0 sg13g2_inv_1
XDw4 word4 iw4 VDRV 0 sg13g2_inv_1
XDw3 word3 iw3 VDRV 0 sg13g2_inv_1
XDw2 word2 iw2 VDRV 0 sg13g2_inv_1
XDw1 word1 iw1 VDRV 0 sg13g2_inv_1
XDw0 word0 iw0 VDRV 0 sg13g2_inv_1
XDt5 trim5 it5 VDRV 0 sg13g2_inv_1
XDt4 trim4 it4 VDRV 0 sg13g2_inv_1
XDt3 trim3 it3 VDRV 0 sg13g2_inv_1
XDt2 trim2 it2 VDRV 0 sg13g2_inv_1
XDt1 trim1 it1 VDRV 0 sg13g2_inv_1
XDt0 trim0 it0 VDRV 0 sg13g2_inv_1
XDst strobe ist VDRV 0 sg13g2_inv_1
XDrs rst_n irs VDRV 0 sg13g2_inv_1

* rst_n: low through the ramps, up at 300 ns
VIrs irs 0 pwl(0 {vddl} 299.9n {vddl} 300.1n 0)
