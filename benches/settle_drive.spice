* settle drive: complements into the kit inverters, written by benches/drive.py
VIw6 iw6 0 pwl(0 {vddl}
+ 1894.9n {vddl} 1895.1n 0
+ 2194.9n 0 2195.1n {vddl}
+ 2494.9n {vddl} 2495.1n 0
+ 3694.9n 0 3695.1n {vddl})
VIw5 iw5 0 pwl(0 {vddl}
+ 994.9n {vddl} 995.1n 0
+ 1294.9n 0 1295.1n {vddl}
+ 1594.9n {vddl} 1595.1n 0
+ 1894.9n 0 1895.1n {vddl}
+ 2194.9n {vddl} 2195.1n 0
+ 2494.9n 0 2495.1n {vddl}
+ 2794.9n {vddl} 2795.1n 0
+ 3094.9n 0 3095.1n {vddl}
+ 3394.9n {vddl} 3395.1n 0
+ 3694.9n 0 3695.1n {vddl})
VIw4 iw4 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 994.9n 0 995.1n {vddl}
+ 1294.9n {vddl} 1295.1n 0
+ 1894.9n 0 1895.1n {vddl}
+ 2194.9n {vddl} 2195.1n 0
+ 2794.9n 0 2795.1n {vddl}
+ 3094.9n {vddl} 3095.1n 0
+ 3694.9n 0 3695.1n {vddl})
VIw3 iw3 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 994.9n 0 995.1n {vddl}
+ 1294.9n {vddl} 1295.1n 0
+ 1894.9n 0 1895.1n {vddl}
+ 2194.9n {vddl} 2195.1n 0
+ 2794.9n 0 2795.1n {vddl}
+ 3094.9n {vddl} 3095.1n 0
+ 3694.9n 0 3695.1n {vddl})
VIw2 iw2 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 994.9n 0 995.1n {vddl}
+ 1294.9n {vddl} 1295.1n 0
+ 1894.9n 0 1895.1n {vddl}
+ 2194.9n {vddl} 2195.1n 0
+ 2794.9n 0 2795.1n {vddl}
+ 3094.9n {vddl} 3095.1n 0
+ 3694.9n 0 3695.1n {vddl})
VIw1 iw1 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 994.9n 0 995.1n {vddl}
+ 1294.9n {vddl} 1295.1n 0
+ 1894.9n 0 1895.1n {vddl}
+ 2194.9n {vddl} 2195.1n 0
+ 2794.9n 0 2795.1n {vddl}
+ 3094.9n {vddl} 3095.1n 0
+ 3694.9n 0 3695.1n {vddl})
VIw0 iw0 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 994.9n 0 995.1n {vddl}
+ 1294.9n {vddl} 1295.1n 0
+ 1894.9n 0 1895.1n {vddl}
+ 2194.9n {vddl} 2195.1n 0
+ 2794.9n 0 2795.1n {vddl}
+ 3094.9n {vddl} 3095.1n 0
+ 3694.9n 0 3695.1n {vddl}
+ 3994.9n {vddl} 3995.1n 0)
VIt5 it5 0 pwl(0 0
+ 694.9n 0 695.1n {vddl}
+ 994.9n {vddl} 995.1n 0
+ 1594.9n 0 1595.1n {vddl}
+ 1894.9n {vddl} 1895.1n 0)
VIt4 it4 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 994.9n 0 995.1n {vddl}
+ 1294.9n {vddl} 1295.1n 0
+ 1594.9n 0 1595.1n {vddl})
VIt3 it3 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 994.9n 0 995.1n {vddl}
+ 1294.9n {vddl} 1295.1n 0
+ 1594.9n 0 1595.1n {vddl})
VIt2 it2 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 994.9n 0 995.1n {vddl}
+ 1294.9n {vddl} 1295.1n 0
+ 1594.9n 0 1595.1n {vddl})
VIt1 it1 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 994.9n 0 995.1n {vddl}
+ 1294.9n {vddl} 1295.1n 0
+ 1594.9n 0 1595.1n {vddl})
VIt0 it0 0 pwl(0 {vddl}
+ 694.9n {vddl} 695.1n 0
+ 994.9n 0 995.1n {vddl}
+ 1294.9n {vddl} 1295.1n 0
+ 1594.9n 0 1595.1n {vddl})
VIst ist 0 pwl(0 {vddl}
+ 699.9n {vddl} 700.1n 0
+ 709.9n 0 710.1n {vddl}
+ 999.9n {vddl} 1000.1n 0
+ 1009.9n 0 1010.1n {vddl}
+ 1299.9n {vddl} 1300.1n 0
+ 1309.9n 0 1310.1n {vddl}
+ 1599.9n {vddl} 1600.1n 0
+ 1609.9n 0 1610.1n {vddl}
+ 1899.9n {vddl} 1900.1n 0
+ 1909.9n 0 1910.1n {vddl}
+ 2199.9n {vddl} 2200.1n 0
+ 2209.9n 0 2210.1n {vddl}
+ 2499.9n {vddl} 2500.1n 0
+ 2509.9n 0 2510.1n {vddl}
+ 2799.9n {vddl} 2800.1n 0
+ 2809.9n 0 2810.1n {vddl}
+ 3099.9n {vddl} 3100.1n 0
+ 3109.9n 0 3110.1n {vddl}
+ 3399.9n {vddl} 3400.1n 0
+ 3409.9n 0 3410.1n {vddl}
+ 3699.9n {vddl} 3700.1n 0
+ 3709.9n 0 3710.1n {vddl}
+ 3999.9n {vddl} 4000.1n 0
+ 4009.9n 0 4010.1n {vddl})
