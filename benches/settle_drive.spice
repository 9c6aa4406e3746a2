* settle drive: complements into the kit inverters, written by benches/drive.py
VIw5 iw5 0 pwl(0 {vddl}
+ 2294.9n {vddl} 2295.1n 0
+ 2694.9n 0 2695.1n {vddl}
+ 3094.9n {vddl} 3095.1n 0
+ 4694.9n 0 4695.1n {vddl})
VIw4 iw4 0 pwl(0 {vddl}
+ 1094.9n {vddl} 1095.1n 0
+ 1494.9n 0 1495.1n {vddl}
+ 1894.9n {vddl} 1895.1n 0
+ 2294.9n 0 2295.1n {vddl}
+ 2694.9n {vddl} 2695.1n 0
+ 3094.9n 0 3095.1n {vddl}
+ 3494.9n {vddl} 3495.1n 0
+ 3894.9n 0 3895.1n {vddl}
+ 4294.9n {vddl} 4295.1n 0
+ 4694.9n 0 4695.1n {vddl})
VIw3 iw3 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 1094.9n 0 1095.1n {vddl}
+ 1494.9n {vddl} 1495.1n 0
+ 2294.9n 0 2295.1n {vddl}
+ 2694.9n {vddl} 2695.1n 0
+ 3494.9n 0 3495.1n {vddl}
+ 3894.9n {vddl} 3895.1n 0
+ 4694.9n 0 4695.1n {vddl})
VIw2 iw2 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 1094.9n 0 1095.1n {vddl}
+ 1494.9n {vddl} 1495.1n 0
+ 2294.9n 0 2295.1n {vddl}
+ 2694.9n {vddl} 2695.1n 0
+ 3494.9n 0 3495.1n {vddl}
+ 3894.9n {vddl} 3895.1n 0
+ 4694.9n 0 4695.1n {vddl})
VIw1 iw1 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 1094.9n 0 1095.1n {vddl}
+ 1494.9n {vddl} 1495.1n 0
+ 2294.9n 0 2295.1n {vddl}
+ 2694.9n {vddl} 2695.1n 0
+ 3494.9n 0 3495.1n {vddl}
+ 3894.9n {vddl} 3895.1n 0
+ 4694.9n 0 4695.1n {vddl})
VIw0 iw0 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 1094.9n 0 1095.1n {vddl}
+ 1494.9n {vddl} 1495.1n 0
+ 2294.9n 0 2295.1n {vddl}
+ 2694.9n {vddl} 2695.1n 0
+ 3494.9n 0 3495.1n {vddl}
+ 3894.9n {vddl} 3895.1n 0
+ 4694.9n 0 4695.1n {vddl})
VIt5 it5 0 pwl(0 0
+ 694.9n 0 695.1n {vddl}
+ 1094.9n {vddl} 1095.1n 0
+ 1894.9n 0 1895.1n {vddl}
+ 2294.9n {vddl} 2295.1n 0)
VIt4 it4 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 1094.9n 0 1095.1n {vddl}
+ 1494.9n {vddl} 1495.1n 0
+ 1894.9n 0 1895.1n {vddl})
VIt3 it3 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 1094.9n 0 1095.1n {vddl}
+ 1494.9n {vddl} 1495.1n 0
+ 1894.9n 0 1895.1n {vddl})
VIt2 it2 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 1094.9n 0 1095.1n {vddl}
+ 1494.9n {vddl} 1495.1n 0
+ 1894.9n 0 1895.1n {vddl})
VIt1 it1 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 1094.9n 0 1095.1n {vddl}
+ 1494.9n {vddl} 1495.1n 0
+ 1894.9n 0 1895.1n {vddl})
VIt0 it0 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 1094.9n 0 1095.1n {vddl}
+ 1494.9n {vddl} 1495.1n 0
+ 1894.9n 0 1895.1n {vddl})
VIst ist 0 pwl(0 {vddl}
+ 699.9n {vddl} 700.1n 0
+ 709.9n 0 710.1n {vddl}
+ 1099.9n {vddl} 1100.1n 0
+ 1109.9n 0 1110.1n {vddl}
+ 1499.9n {vddl} 1500.1n 0
+ 1509.9n 0 1510.1n {vddl}
+ 1899.9n {vddl} 1900.1n 0
+ 1909.9n 0 1910.1n {vddl}
+ 2299.9n {vddl} 2300.1n 0
+ 2309.9n 0 2310.1n {vddl}
+ 2699.9n {vddl} 2700.1n 0
+ 2709.9n 0 2710.1n {vddl}
+ 3099.9n {vddl} 3100.1n 0
+ 3109.9n 0 3110.1n {vddl}
+ 3499.9n {vddl} 3500.1n 0
+ 3509.9n 0 3510.1n {vddl}
+ 3899.9n {vddl} 3900.1n 0
+ 3909.9n 0 3910.1n {vddl}
+ 4299.9n {vddl} 4300.1n 0
+ 4309.9n 0 4310.1n {vddl}
+ 4699.9n {vddl} 4700.1n 0
+ 4709.9n 0 4710.1n {vddl})
