* function drive: word ports through 1 kohm, written by benches/drive.py
VDw6 dw6 0 pwl(0 {vddl}
+ 97.9n {vddl} 98.1n 0
+ 101.9n 0 102.1n {vddl}
+ 367.9n {vddl} 368.1n 0
+ 371.9n 0 372.1n {vddl}
+ 629.9n {vddl} 630.1n 0
+ 637.9n 0 638.1n {vddl}
+ 641.9n {vddl} 642.1n 0
+ 907.9n 0 908.1n {vddl}
+ 911.9n {vddl} 912.1n 0
+ 1169.9n 0 1170.1n {vddl}
+ 1177.9n {vddl} 1178.1n 0
+ 1181.9n 0 1182.1n {vddl})
VDw5 dw5 0 pwl(0 {vddl}
+ 97.9n {vddl} 98.1n 0
+ 101.9n 0 102.1n {vddl}
+ 359.9n {vddl} 360.1n 0
+ 367.9n 0 368.1n {vddl}
+ 371.9n {vddl} 372.1n 0
+ 629.9n 0 630.1n {vddl}
+ 637.9n {vddl} 638.1n 0
+ 641.9n 0 642.1n {vddl}
+ 899.9n {vddl} 900.1n 0
+ 907.9n 0 908.1n {vddl}
+ 911.9n {vddl} 912.1n 0
+ 1169.9n 0 1170.1n {vddl}
+ 1177.9n {vddl} 1178.1n 0
+ 1181.9n 0 1182.1n {vddl})
VDw4 dw4 0 pwl(0 {vddl}
+ 97.9n {vddl} 98.1n 0
+ 101.9n 0 102.1n {vddl}
+ 367.9n {vddl} 368.1n 0
+ 371.9n 0 372.1n {vddl}
+ 629.9n {vddl} 630.1n 0
+ 637.9n 0 638.1n {vddl}
+ 641.9n {vddl} 642.1n 0
+ 907.9n 0 908.1n {vddl}
+ 911.9n {vddl} 912.1n 0
+ 1177.9n 0 1178.1n {vddl}
+ 1181.9n {vddl} 1182.1n 0)
VDw3 dw3 0 pwl(0 {vddl}
+ 97.9n {vddl} 98.1n 0
+ 101.9n 0 102.1n {vddl}
+ 359.9n {vddl} 360.1n 0
+ 367.9n 0 368.1n {vddl}
+ 371.9n {vddl} 372.1n 0
+ 629.9n 0 630.1n {vddl}
+ 637.9n {vddl} 638.1n 0
+ 641.9n 0 642.1n {vddl}
+ 899.9n {vddl} 900.1n 0
+ 907.9n 0 908.1n {vddl}
+ 911.9n {vddl} 912.1n 0
+ 1177.9n 0 1178.1n {vddl}
+ 1181.9n {vddl} 1182.1n 0)
VDw2 dw2 0 pwl(0 {vddl}
+ 97.9n {vddl} 98.1n 0
+ 101.9n 0 102.1n {vddl}
+ 367.9n {vddl} 368.1n 0
+ 371.9n 0 372.1n {vddl}
+ 629.9n {vddl} 630.1n 0
+ 637.9n 0 638.1n {vddl}
+ 641.9n {vddl} 642.1n 0
+ 907.9n 0 908.1n {vddl}
+ 911.9n {vddl} 912.1n 0
+ 1177.9n 0 1178.1n {vddl}
+ 1181.9n {vddl} 1182.1n 0)
VDw1 dw1 0 pwl(0 {vddl}
+ 97.9n {vddl} 98.1n 0
+ 101.9n 0 102.1n {vddl}
+ 359.9n {vddl} 360.1n 0
+ 367.9n 0 368.1n {vddl}
+ 371.9n {vddl} 372.1n 0
+ 629.9n 0 630.1n {vddl}
+ 637.9n {vddl} 638.1n 0
+ 641.9n 0 642.1n {vddl}
+ 899.9n {vddl} 900.1n 0
+ 907.9n 0 908.1n {vddl}
+ 911.9n {vddl} 912.1n 0
+ 1177.9n 0 1178.1n {vddl}
+ 1181.9n {vddl} 1182.1n 0)
VDw0 dw0 0 pwl(0 {vddl}
+ 97.9n {vddl} 98.1n 0
+ 101.9n 0 102.1n {vddl}
+ 359.9n {vddl} 360.1n 0
+ 367.9n 0 368.1n {vddl}
+ 371.9n {vddl} 372.1n 0
+ 637.9n 0 638.1n {vddl}
+ 641.9n {vddl} 642.1n 0
+ 907.9n 0 908.1n {vddl}
+ 911.9n {vddl} 912.1n 0
+ 1169.9n 0 1170.1n {vddl}
+ 1177.9n {vddl} 1178.1n 0
+ 1181.9n 0 1182.1n {vddl})
