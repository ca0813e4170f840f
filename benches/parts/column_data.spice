* DATA pins of a column frame, row 0 first (written by benches/gen_column_data.py)
* Each code is held from half a row before its row starts to half a row after.
VDATA0 data0_source 0 pwl(0 {0*vddl} 7.005e-07 {0*vddl} 7.015e-07 {1*vddl} 1.7005e-06 {1*vddl} 1.7015e-06 {0*vddl} 3.7005e-06 {0*vddl} 3.7015e-06 {1*vddl} 4.7005e-06 {1*vddl} 4.7015e-06 {0*vddl} 1.37005e-05 {0*vddl} 1.37015e-05 {1*vddl} 1.47005e-05 {1*vddl} 1.47015e-05 {0*vddl})
RDATA0 data0_source data0 50
VDATA1 data1_source 0 pwl(0 {0*vddl} 7.005e-07 {0*vddl} 7.015e-07 {1*vddl} 1.7005e-06 {1*vddl} 1.7015e-06 {0*vddl} 2.7005e-06 {0*vddl} 2.7015e-06 {1*vddl} 3.7005e-06 {1*vddl} 3.7015e-06 {0*vddl} 1.37005e-05 {0*vddl} 1.37015e-05 {1*vddl} 1.47005e-05 {1*vddl} 1.47015e-05 {0*vddl})
RDATA1 data1_source data1 50
VDATA2 data2_source 0 pwl(0 {0*vddl} 7.005e-07 {0*vddl} 7.015e-07 {1*vddl} 1.7005e-06 {1*vddl} 1.7015e-06 {0*vddl} 2.7005e-06 {0*vddl} 2.7015e-06 {1*vddl} 3.7005e-06 {1*vddl} 3.7015e-06 {0*vddl} 1.37005e-05 {0*vddl} 1.37015e-05 {1*vddl} 1.47005e-05 {1*vddl} 1.47015e-05 {0*vddl})
RDATA2 data2_source data2 50
VDATA3 data3_source 0 pwl(0 {0*vddl} 7.005e-07 {0*vddl} 7.015e-07 {1*vddl} 1.7005e-06 {1*vddl} 1.7015e-06 {0*vddl} 2.7005e-06 {0*vddl} 2.7015e-06 {1*vddl} 3.7005e-06 {1*vddl} 3.7015e-06 {0*vddl} 1.37005e-05 {0*vddl} 1.37015e-05 {1*vddl})
RDATA3 data3_source data3 50
VDATA4 data4_source 0 pwl(0 {0*vddl} 7.005e-07 {0*vddl} 7.015e-07 {1*vddl} 1.7005e-06 {1*vddl} 1.7015e-06 {0*vddl} 2.7005e-06 {0*vddl} 2.7015e-06 {1*vddl} 3.7005e-06 {1*vddl} 3.7015e-06 {0*vddl} 1.07005e-05 {0*vddl} 1.07015e-05 {1*vddl} 1.27005e-05 {1*vddl} 1.27015e-05 {0*vddl} 1.37005e-05 {0*vddl} 1.37015e-05 {1*vddl} 1.47005e-05 {1*vddl} 1.47015e-05 {0*vddl})
RDATA4 data4_source data4 50
VDATA5 data5_source 0 pwl(0 {0*vddl} 7.005e-07 {0*vddl} 7.015e-07 {1*vddl} 1.7005e-06 {1*vddl} 1.7015e-06 {0*vddl} 2.7005e-06 {0*vddl} 2.7015e-06 {1*vddl} 3.7005e-06 {1*vddl} 3.7015e-06 {0*vddl} 4.7005e-06 {0*vddl} 4.7015e-06 {1*vddl} 6.7005e-06 {1*vddl} 6.7015e-06 {0*vddl} 8.7005e-06 {0*vddl} 8.7015e-06 {1*vddl} 1.17005e-05 {1*vddl} 1.17015e-05 {0*vddl} 1.37005e-05 {0*vddl} 1.37015e-05 {1*vddl} 1.47005e-05 {1*vddl} 1.47015e-05 {0*vddl})
RDATA5 data5_source data5 50
VDATA6 data6_source 0 pwl(0 {0*vddl} 7.005e-07 {0*vddl} 7.015e-07 {1*vddl} 1.7005e-06 {1*vddl} 1.7015e-06 {0*vddl} 2.7005e-06 {0*vddl} 2.7015e-06 {1*vddl} 3.7005e-06 {1*vddl} 3.7015e-06 {0*vddl} 4.7005e-06 {0*vddl} 4.7015e-06 {1*vddl} 5.7005e-06 {1*vddl} 5.7015e-06 {0*vddl} 6.7005e-06 {0*vddl} 6.7015e-06 {1*vddl} 8.7005e-06 {1*vddl} 8.7015e-06 {0*vddl} 9.7005e-06 {0*vddl} 9.7015e-06 {1*vddl} 1.17005e-05 {1*vddl} 1.17015e-05 {0*vddl} 1.37005e-05 {0*vddl} 1.37015e-05 {1*vddl})
RDATA6 data6_source data6 50
VDATA7 data7_source 0 pwl(0 {0*vddl} 7.005e-07 {0*vddl} 7.015e-07 {1*vddl} 1.7005e-06 {1*vddl} 1.7015e-06 {0*vddl} 2.7005e-06 {0*vddl} 2.7015e-06 {1*vddl} 3.7005e-06 {1*vddl} 3.7015e-06 {0*vddl} 4.7005e-06 {0*vddl} 4.7015e-06 {1*vddl} 5.7005e-06 {1*vddl} 5.7015e-06 {0*vddl} 6.7005e-06 {0*vddl} 6.7015e-06 {1*vddl} 7.7005e-06 {1*vddl} 7.7015e-06 {0*vddl} 8.7005e-06 {0*vddl} 8.7015e-06 {1*vddl} 9.7005e-06 {1*vddl} 9.7015e-06 {0*vddl} 1.07005e-05 {0*vddl} 1.07015e-05 {1*vddl} 1.17005e-05 {1*vddl} 1.17015e-05 {0*vddl} 1.27005e-05 {0*vddl} 1.27015e-05 {1*vddl} 1.37005e-05 {1*vddl} 1.37015e-05 {0*vddl} 1.47005e-05 {0*vddl} 1.47015e-05 {1*vddl})
RDATA7 data7_source data7 50
