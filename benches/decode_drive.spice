* decode drive: complements into the kit inverters, written by benches/drive.py
VIw6 iw6 0 pwl(0 {vddl}
+ 594.9n {vddl} 595.1n 0
+ 644.9n 0 645.1n {vddl}
+ 694.9n {vddl} 695.1n 0
+ 894.9n 0 895.1n {vddl})
VIw5 iw5 0 pwl(0 {vddl}
+ 444.9n {vddl} 445.1n 0
+ 494.9n 0 495.1n {vddl}
+ 544.9n {vddl} 545.1n 0
+ 594.9n 0 595.1n {vddl}
+ 644.9n {vddl} 645.1n 0
+ 694.9n 0 695.1n {vddl}
+ 744.9n {vddl} 745.1n 0
+ 794.9n 0 795.1n {vddl}
+ 844.9n {vddl} 845.1n 0
+ 894.9n 0 895.1n {vddl})
VIw4 iw4 0 pwl(0 {vddl}
+ 394.9n {vddl} 395.1n 0
+ 444.9n 0 445.1n {vddl}
+ 494.9n {vddl} 495.1n 0
+ 594.9n 0 595.1n {vddl}
+ 644.9n {vddl} 645.1n 0
+ 744.9n 0 745.1n {vddl}
+ 794.9n {vddl} 795.1n 0
+ 894.9n 0 895.1n {vddl})
VIw3 iw3 0 pwl(0 {vddl}
+ 394.9n {vddl} 395.1n 0
+ 444.9n 0 445.1n {vddl}
+ 494.9n {vddl} 495.1n 0
+ 594.9n 0 595.1n {vddl}
+ 644.9n {vddl} 645.1n 0
+ 744.9n 0 745.1n {vddl}
+ 794.9n {vddl} 795.1n 0
+ 894.9n 0 895.1n {vddl})
VIw2 iw2 0 pwl(0 {vddl}
+ 394.9n {vddl} 395.1n 0
+ 444.9n 0 445.1n {vddl}
+ 494.9n {vddl} 495.1n 0
+ 594.9n 0 595.1n {vddl}
+ 644.9n {vddl} 645.1n 0
+ 744.9n 0 745.1n {vddl}
+ 794.9n {vddl} 795.1n 0
+ 894.9n 0 895.1n {vddl})
VIw1 iw1 0 pwl(0 {vddl}
+ 394.9n {vddl} 395.1n 0
+ 444.9n 0 445.1n {vddl}
+ 494.9n {vddl} 495.1n 0
+ 594.9n 0 595.1n {vddl}
+ 644.9n {vddl} 645.1n 0
+ 744.9n 0 745.1n {vddl}
+ 794.9n {vddl} 795.1n 0
+ 894.9n 0 895.1n {vddl})
VIw0 iw0 0 pwl(0 {vddl}
+ 394.9n {vddl} 395.1n 0
+ 444.9n 0 445.1n {vddl}
+ 494.9n {vddl} 495.1n 0
+ 594.9n 0 595.1n {vddl}
+ 644.9n {vddl} 645.1n 0
+ 744.9n 0 745.1n {vddl}
+ 794.9n {vddl} 795.1n 0
+ 894.9n 0 895.1n {vddl}
+ 944.9n {vddl} 945.1n 0)
VIt5 it5 0 pwl(0 0
+ 394.9n 0 395.1n {vddl}
+ 444.9n {vddl} 445.1n 0
+ 544.9n 0 545.1n {vddl}
+ 594.9n {vddl} 595.1n 0)
VIt4 it4 0 pwl(0 {vddl}
+ 394.9n {vddl} 395.1n 0
+ 444.9n 0 445.1n {vddl}
+ 494.9n {vddl} 495.1n 0
+ 544.9n 0 545.1n {vddl})
VIt3 it3 0 pwl(0 {vddl}
+ 394.9n {vddl} 395.1n 0
+ 444.9n 0 445.1n {vddl}
+ 494.9n {vddl} 495.1n 0
+ 544.9n 0 545.1n {vddl})
VIt2 it2 0 pwl(0 {vddl}
+ 394.9n {vddl} 395.1n 0
+ 444.9n 0 445.1n {vddl}
+ 494.9n {vddl} 495.1n 0
+ 544.9n 0 545.1n {vddl})
VIt1 it1 0 pwl(0 {vddl}
+ 394.9n {vddl} 395.1n 0
+ 444.9n 0 445.1n {vddl}
+ 494.9n {vddl} 495.1n 0
+ 544.9n 0 545.1n {vddl})
VIt0 it0 0 pwl(0 {vddl}
+ 394.9n {vddl} 395.1n 0
+ 444.9n 0 445.1n {vddl}
+ 494.9n {vddl} 495.1n 0
+ 544.9n 0 545.1n {vddl})
VIst ist 0 pwl(0 {vddl}
+ 399.9n {vddl} 400.1n 0
+ 409.9n 0 410.1n {vddl}
+ 449.9n {vddl} 450.1n 0
+ 459.9n 0 460.1n {vddl}
+ 499.9n {vddl} 500.1n 0
+ 509.9n 0 510.1n {vddl}
+ 549.9n {vddl} 550.1n 0
+ 559.9n 0 560.1n {vddl}
+ 599.9n {vddl} 600.1n 0
+ 609.9n 0 610.1n {vddl}
+ 649.9n {vddl} 650.1n 0
+ 659.9n 0 660.1n {vddl}
+ 699.9n {vddl} 700.1n 0
+ 709.9n 0 710.1n {vddl}
+ 749.9n {vddl} 750.1n 0
+ 759.9n 0 760.1n {vddl}
+ 799.9n {vddl} 800.1n 0
+ 809.9n 0 810.1n {vddl}
+ 849.9n {vddl} 850.1n 0
+ 859.9n 0 860.1n {vddl}
+ 899.9n {vddl} 900.1n 0
+ 909.9n 0 910.1n {vddl}
+ 949.9n {vddl} 950.1n 0
+ 959.9n 0 960.1n {vddl})
