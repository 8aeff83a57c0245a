* niplinebuffer sleep, retention and wake with CLK running
.param period_ns=10 duty=0.5
.include ../spice/nlb_array.sp
.include ../spice/niplinebuffer.sp
.include stim/sleep.inc

Vpwr vpwr 0 {vdd}
Vbench bench_vdd 0 {vdd}
Xdut CLK RE RA0 RA1 RA2 RA3 RA4 RA5 WE WA0 WA1 WA2 WA3 WA4 WA5 D0 D1 D2 D3 SLEEP RST_N Q0 Q1 Q2 Q3 READY vpwr 0 niplinebuffer

* output loads, one standard-cell input each, on the bench supply
Xload0 q0_load Q0 bench_vdd 0 sg13g2_inv_1
Xload1 q1_load Q1 bench_vdd 0 sg13g2_inv_1
Xload2 q2_load Q2 bench_vdd 0 sg13g2_inv_1
Xload3 q3_load Q3 bench_vdd 0 sg13g2_inv_1
Xloadr ready_load READY bench_vdd 0 sg13g2_inv_1
Cw_q0 q0_load 0 2f $ wire load
Cw_q1 q1_load 0 2f $ wire load
Cw_q2 q2_load 0 2f $ wire load
Cw_q3 q3_load 0 2f $ wire load
Cw_ready ready_load 0 2f $ wire load

.tran 100p {period_ns*26.25e-9} 0 0.1n

.control
save v(clk) v(vpwr) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) i(vpwr) v(xdut.vddp)
save v(xdut.xarray.xcol0.xcell0_q) v(xdut.xarray.xcol0.xcell1_q) v(xdut.xarray.xcol0.xcell2_q) v(xdut.xarray.xcol0.xcell3_q) v(xdut.xarray.xcol0.xcell4_q) v(xdut.xarray.xcol0.xcell5_q) v(xdut.xarray.xcol0.xcell6_q) v(xdut.xarray.xcol0.xcell7_q) v(xdut.xarray.xcol0.xcell8_q) v(xdut.xarray.xcol0.xcell9_q) v(xdut.xarray.xcol0.xcell10_q) v(xdut.xarray.xcol0.xcell11_q) v(xdut.xarray.xcol0.xcell12_q) v(xdut.xarray.xcol0.xcell13_q) v(xdut.xarray.xcol0.xcell14_q) v(xdut.xarray.xcol0.xcell15_q)
save v(xdut.xarray.xcol1.xcell0_q) v(xdut.xarray.xcol1.xcell1_q) v(xdut.xarray.xcol1.xcell2_q) v(xdut.xarray.xcol1.xcell3_q) v(xdut.xarray.xcol1.xcell4_q) v(xdut.xarray.xcol1.xcell5_q) v(xdut.xarray.xcol1.xcell6_q) v(xdut.xarray.xcol1.xcell7_q) v(xdut.xarray.xcol1.xcell8_q) v(xdut.xarray.xcol1.xcell9_q) v(xdut.xarray.xcol1.xcell10_q) v(xdut.xarray.xcol1.xcell11_q) v(xdut.xarray.xcol1.xcell12_q) v(xdut.xarray.xcol1.xcell13_q) v(xdut.xarray.xcol1.xcell14_q) v(xdut.xarray.xcol1.xcell15_q)
save v(xdut.xarray.xcol2.xcell0_q) v(xdut.xarray.xcol2.xcell1_q) v(xdut.xarray.xcol2.xcell2_q) v(xdut.xarray.xcol2.xcell3_q) v(xdut.xarray.xcol2.xcell4_q) v(xdut.xarray.xcol2.xcell5_q) v(xdut.xarray.xcol2.xcell6_q) v(xdut.xarray.xcol2.xcell7_q) v(xdut.xarray.xcol2.xcell8_q) v(xdut.xarray.xcol2.xcell9_q) v(xdut.xarray.xcol2.xcell10_q) v(xdut.xarray.xcol2.xcell11_q) v(xdut.xarray.xcol2.xcell12_q) v(xdut.xarray.xcol2.xcell13_q) v(xdut.xarray.xcol2.xcell14_q) v(xdut.xarray.xcol2.xcell15_q)
save v(xdut.xarray.xcol3.xcell0_q) v(xdut.xarray.xcol3.xcell1_q) v(xdut.xarray.xcol3.xcell2_q) v(xdut.xarray.xcol3.xcell3_q) v(xdut.xarray.xcol3.xcell4_q) v(xdut.xarray.xcol3.xcell5_q) v(xdut.xarray.xcol3.xcell6_q) v(xdut.xarray.xcol3.xcell7_q) v(xdut.xarray.xcol3.xcell8_q) v(xdut.xarray.xcol3.xcell9_q) v(xdut.xarray.xcol3.xcell10_q) v(xdut.xarray.xcol3.xcell11_q) v(xdut.xarray.xcol3.xcell12_q) v(xdut.xarray.xcol3.xcell13_q) v(xdut.xarray.xcol3.xcell14_q) v(xdut.xarray.xcol3.xcell15_q)
save v(xdut.xarray.xcol4.xcell0_q) v(xdut.xarray.xcol4.xcell1_q) v(xdut.xarray.xcol4.xcell2_q) v(xdut.xarray.xcol4.xcell3_q) v(xdut.xarray.xcol4.xcell4_q) v(xdut.xarray.xcol4.xcell5_q) v(xdut.xarray.xcol4.xcell6_q) v(xdut.xarray.xcol4.xcell7_q) v(xdut.xarray.xcol4.xcell8_q) v(xdut.xarray.xcol4.xcell9_q) v(xdut.xarray.xcol4.xcell10_q) v(xdut.xarray.xcol4.xcell11_q) v(xdut.xarray.xcol4.xcell12_q) v(xdut.xarray.xcol4.xcell13_q) v(xdut.xarray.xcol4.xcell14_q) v(xdut.xarray.xcol4.xcell15_q)
save v(xdut.xarray.xcol5.xcell0_q) v(xdut.xarray.xcol5.xcell1_q) v(xdut.xarray.xcol5.xcell2_q) v(xdut.xarray.xcol5.xcell3_q) v(xdut.xarray.xcol5.xcell4_q) v(xdut.xarray.xcol5.xcell5_q) v(xdut.xarray.xcol5.xcell6_q) v(xdut.xarray.xcol5.xcell7_q) v(xdut.xarray.xcol5.xcell8_q) v(xdut.xarray.xcol5.xcell9_q) v(xdut.xarray.xcol5.xcell10_q) v(xdut.xarray.xcol5.xcell11_q) v(xdut.xarray.xcol5.xcell12_q) v(xdut.xarray.xcol5.xcell13_q) v(xdut.xarray.xcol5.xcell14_q) v(xdut.xarray.xcol5.xcell15_q)
save v(xdut.xarray.xcol6.xcell0_q) v(xdut.xarray.xcol6.xcell1_q) v(xdut.xarray.xcol6.xcell2_q) v(xdut.xarray.xcol6.xcell3_q) v(xdut.xarray.xcol6.xcell4_q) v(xdut.xarray.xcol6.xcell5_q) v(xdut.xarray.xcol6.xcell6_q) v(xdut.xarray.xcol6.xcell7_q) v(xdut.xarray.xcol6.xcell8_q) v(xdut.xarray.xcol6.xcell9_q) v(xdut.xarray.xcol6.xcell10_q) v(xdut.xarray.xcol6.xcell11_q) v(xdut.xarray.xcol6.xcell12_q) v(xdut.xarray.xcol6.xcell13_q) v(xdut.xarray.xcol6.xcell14_q) v(xdut.xarray.xcol6.xcell15_q)
save v(xdut.xarray.xcol7.xcell0_q) v(xdut.xarray.xcol7.xcell1_q) v(xdut.xarray.xcol7.xcell2_q) v(xdut.xarray.xcol7.xcell3_q) v(xdut.xarray.xcol7.xcell4_q) v(xdut.xarray.xcol7.xcell5_q) v(xdut.xarray.xcol7.xcell6_q) v(xdut.xarray.xcol7.xcell7_q) v(xdut.xarray.xcol7.xcell8_q) v(xdut.xarray.xcol7.xcell9_q) v(xdut.xarray.xcol7.xcell10_q) v(xdut.xarray.xcol7.xcell11_q) v(xdut.xarray.xcol7.xcell12_q) v(xdut.xarray.xcol7.xcell13_q) v(xdut.xarray.xcol7.xcell14_q) v(xdut.xarray.xcol7.xcell15_q)
save v(xdut.xarray.xcol8.xcell0_q) v(xdut.xarray.xcol8.xcell1_q) v(xdut.xarray.xcol8.xcell2_q) v(xdut.xarray.xcol8.xcell3_q) v(xdut.xarray.xcol8.xcell4_q) v(xdut.xarray.xcol8.xcell5_q) v(xdut.xarray.xcol8.xcell6_q) v(xdut.xarray.xcol8.xcell7_q) v(xdut.xarray.xcol8.xcell8_q) v(xdut.xarray.xcol8.xcell9_q) v(xdut.xarray.xcol8.xcell10_q) v(xdut.xarray.xcol8.xcell11_q) v(xdut.xarray.xcol8.xcell12_q) v(xdut.xarray.xcol8.xcell13_q) v(xdut.xarray.xcol8.xcell14_q) v(xdut.xarray.xcol8.xcell15_q)
save v(xdut.xarray.xcol9.xcell0_q) v(xdut.xarray.xcol9.xcell1_q) v(xdut.xarray.xcol9.xcell2_q) v(xdut.xarray.xcol9.xcell3_q) v(xdut.xarray.xcol9.xcell4_q) v(xdut.xarray.xcol9.xcell5_q) v(xdut.xarray.xcol9.xcell6_q) v(xdut.xarray.xcol9.xcell7_q) v(xdut.xarray.xcol9.xcell8_q) v(xdut.xarray.xcol9.xcell9_q) v(xdut.xarray.xcol9.xcell10_q) v(xdut.xarray.xcol9.xcell11_q) v(xdut.xarray.xcol9.xcell12_q) v(xdut.xarray.xcol9.xcell13_q) v(xdut.xarray.xcol9.xcell14_q) v(xdut.xarray.xcol9.xcell15_q)
save v(xdut.xarray.xcol10.xcell0_q) v(xdut.xarray.xcol10.xcell1_q) v(xdut.xarray.xcol10.xcell2_q) v(xdut.xarray.xcol10.xcell3_q) v(xdut.xarray.xcol10.xcell4_q) v(xdut.xarray.xcol10.xcell5_q) v(xdut.xarray.xcol10.xcell6_q) v(xdut.xarray.xcol10.xcell7_q) v(xdut.xarray.xcol10.xcell8_q) v(xdut.xarray.xcol10.xcell9_q) v(xdut.xarray.xcol10.xcell10_q) v(xdut.xarray.xcol10.xcell11_q) v(xdut.xarray.xcol10.xcell12_q) v(xdut.xarray.xcol10.xcell13_q) v(xdut.xarray.xcol10.xcell14_q) v(xdut.xarray.xcol10.xcell15_q)
save v(xdut.xarray.xcol11.xcell0_q) v(xdut.xarray.xcol11.xcell1_q) v(xdut.xarray.xcol11.xcell2_q) v(xdut.xarray.xcol11.xcell3_q) v(xdut.xarray.xcol11.xcell4_q) v(xdut.xarray.xcol11.xcell5_q) v(xdut.xarray.xcol11.xcell6_q) v(xdut.xarray.xcol11.xcell7_q) v(xdut.xarray.xcol11.xcell8_q) v(xdut.xarray.xcol11.xcell9_q) v(xdut.xarray.xcol11.xcell10_q) v(xdut.xarray.xcol11.xcell11_q) v(xdut.xarray.xcol11.xcell12_q) v(xdut.xarray.xcol11.xcell13_q) v(xdut.xarray.xcol11.xcell14_q) v(xdut.xarray.xcol11.xcell15_q)
save v(xdut.xarray.xcol12.xcell0_q) v(xdut.xarray.xcol12.xcell1_q) v(xdut.xarray.xcol12.xcell2_q) v(xdut.xarray.xcol12.xcell3_q) v(xdut.xarray.xcol12.xcell4_q) v(xdut.xarray.xcol12.xcell5_q) v(xdut.xarray.xcol12.xcell6_q) v(xdut.xarray.xcol12.xcell7_q) v(xdut.xarray.xcol12.xcell8_q) v(xdut.xarray.xcol12.xcell9_q) v(xdut.xarray.xcol12.xcell10_q) v(xdut.xarray.xcol12.xcell11_q) v(xdut.xarray.xcol12.xcell12_q) v(xdut.xarray.xcol12.xcell13_q) v(xdut.xarray.xcol12.xcell14_q) v(xdut.xarray.xcol12.xcell15_q)
save v(xdut.xarray.xcol13.xcell0_q) v(xdut.xarray.xcol13.xcell1_q) v(xdut.xarray.xcol13.xcell2_q) v(xdut.xarray.xcol13.xcell3_q) v(xdut.xarray.xcol13.xcell4_q) v(xdut.xarray.xcol13.xcell5_q) v(xdut.xarray.xcol13.xcell6_q) v(xdut.xarray.xcol13.xcell7_q) v(xdut.xarray.xcol13.xcell8_q) v(xdut.xarray.xcol13.xcell9_q) v(xdut.xarray.xcol13.xcell10_q) v(xdut.xarray.xcol13.xcell11_q) v(xdut.xarray.xcol13.xcell12_q) v(xdut.xarray.xcol13.xcell13_q) v(xdut.xarray.xcol13.xcell14_q) v(xdut.xarray.xcol13.xcell15_q)
save v(xdut.xarray.xcol14.xcell0_q) v(xdut.xarray.xcol14.xcell1_q) v(xdut.xarray.xcol14.xcell2_q) v(xdut.xarray.xcol14.xcell3_q) v(xdut.xarray.xcol14.xcell4_q) v(xdut.xarray.xcol14.xcell5_q) v(xdut.xarray.xcol14.xcell6_q) v(xdut.xarray.xcol14.xcell7_q) v(xdut.xarray.xcol14.xcell8_q) v(xdut.xarray.xcol14.xcell9_q) v(xdut.xarray.xcol14.xcell10_q) v(xdut.xarray.xcol14.xcell11_q) v(xdut.xarray.xcol14.xcell12_q) v(xdut.xarray.xcol14.xcell13_q) v(xdut.xarray.xcol14.xcell14_q) v(xdut.xarray.xcol14.xcell15_q)
save v(xdut.xarray.xcol15.xcell0_q) v(xdut.xarray.xcol15.xcell1_q) v(xdut.xarray.xcol15.xcell2_q) v(xdut.xarray.xcol15.xcell3_q) v(xdut.xarray.xcol15.xcell4_q) v(xdut.xarray.xcol15.xcell5_q) v(xdut.xarray.xcol15.xcell6_q) v(xdut.xarray.xcol15.xcell7_q) v(xdut.xarray.xcol15.xcell8_q) v(xdut.xarray.xcol15.xcell9_q) v(xdut.xarray.xcol15.xcell10_q) v(xdut.xarray.xcol15.xcell11_q) v(xdut.xarray.xcol15.xcell12_q) v(xdut.xarray.xcol15.xcell13_q) v(xdut.xarray.xcol15.xcell14_q) v(xdut.xarray.xcol15.xcell15_q)
run
rusage all
linearize
set wr_singlescale
set wr_vecnames
wrdata sleep.txt v(clk) v(vpwr) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) i(vpwr) v(xdut.vddp) v(xdut.xarray.xcol0.xcell0_q) v(xdut.xarray.xcol0.xcell1_q) v(xdut.xarray.xcol0.xcell2_q) v(xdut.xarray.xcol0.xcell3_q) v(xdut.xarray.xcol0.xcell4_q) v(xdut.xarray.xcol0.xcell5_q) v(xdut.xarray.xcol0.xcell6_q) v(xdut.xarray.xcol0.xcell7_q) v(xdut.xarray.xcol0.xcell8_q) v(xdut.xarray.xcol0.xcell9_q) v(xdut.xarray.xcol0.xcell10_q) v(xdut.xarray.xcol0.xcell11_q) v(xdut.xarray.xcol0.xcell12_q) v(xdut.xarray.xcol0.xcell13_q) v(xdut.xarray.xcol0.xcell14_q) v(xdut.xarray.xcol0.xcell15_q) v(xdut.xarray.xcol1.xcell0_q) v(xdut.xarray.xcol1.xcell1_q) v(xdut.xarray.xcol1.xcell2_q) v(xdut.xarray.xcol1.xcell3_q) v(xdut.xarray.xcol1.xcell4_q) v(xdut.xarray.xcol1.xcell5_q) v(xdut.xarray.xcol1.xcell6_q) v(xdut.xarray.xcol1.xcell7_q) v(xdut.xarray.xcol1.xcell8_q) v(xdut.xarray.xcol1.xcell9_q) v(xdut.xarray.xcol1.xcell10_q) v(xdut.xarray.xcol1.xcell11_q) v(xdut.xarray.xcol1.xcell12_q) v(xdut.xarray.xcol1.xcell13_q) v(xdut.xarray.xcol1.xcell14_q) v(xdut.xarray.xcol1.xcell15_q) v(xdut.xarray.xcol2.xcell0_q) v(xdut.xarray.xcol2.xcell1_q) v(xdut.xarray.xcol2.xcell2_q) v(xdut.xarray.xcol2.xcell3_q) v(xdut.xarray.xcol2.xcell4_q) v(xdut.xarray.xcol2.xcell5_q) v(xdut.xarray.xcol2.xcell6_q) v(xdut.xarray.xcol2.xcell7_q) v(xdut.xarray.xcol2.xcell8_q) v(xdut.xarray.xcol2.xcell9_q) v(xdut.xarray.xcol2.xcell10_q) v(xdut.xarray.xcol2.xcell11_q) v(xdut.xarray.xcol2.xcell12_q) v(xdut.xarray.xcol2.xcell13_q) v(xdut.xarray.xcol2.xcell14_q) v(xdut.xarray.xcol2.xcell15_q) v(xdut.xarray.xcol3.xcell0_q) v(xdut.xarray.xcol3.xcell1_q) v(xdut.xarray.xcol3.xcell2_q) v(xdut.xarray.xcol3.xcell3_q) v(xdut.xarray.xcol3.xcell4_q) v(xdut.xarray.xcol3.xcell5_q) v(xdut.xarray.xcol3.xcell6_q) v(xdut.xarray.xcol3.xcell7_q) v(xdut.xarray.xcol3.xcell8_q) v(xdut.xarray.xcol3.xcell9_q) v(xdut.xarray.xcol3.xcell10_q) v(xdut.xarray.xcol3.xcell11_q) v(xdut.xarray.xcol3.xcell12_q) v(xdut.xarray.xcol3.xcell13_q) v(xdut.xarray.xcol3.xcell14_q) v(xdut.xarray.xcol3.xcell15_q) v(xdut.xarray.xcol4.xcell0_q) v(xdut.xarray.xcol4.xcell1_q) v(xdut.xarray.xcol4.xcell2_q) v(xdut.xarray.xcol4.xcell3_q) v(xdut.xarray.xcol4.xcell4_q) v(xdut.xarray.xcol4.xcell5_q) v(xdut.xarray.xcol4.xcell6_q) v(xdut.xarray.xcol4.xcell7_q) v(xdut.xarray.xcol4.xcell8_q) v(xdut.xarray.xcol4.xcell9_q) v(xdut.xarray.xcol4.xcell10_q) v(xdut.xarray.xcol4.xcell11_q) v(xdut.xarray.xcol4.xcell12_q) v(xdut.xarray.xcol4.xcell13_q) v(xdut.xarray.xcol4.xcell14_q) v(xdut.xarray.xcol4.xcell15_q) v(xdut.xarray.xcol5.xcell0_q) v(xdut.xarray.xcol5.xcell1_q) v(xdut.xarray.xcol5.xcell2_q) v(xdut.xarray.xcol5.xcell3_q) v(xdut.xarray.xcol5.xcell4_q) v(xdut.xarray.xcol5.xcell5_q) v(xdut.xarray.xcol5.xcell6_q) v(xdut.xarray.xcol5.xcell7_q) v(xdut.xarray.xcol5.xcell8_q) v(xdut.xarray.xcol5.xcell9_q) v(xdut.xarray.xcol5.xcell10_q) v(xdut.xarray.xcol5.xcell11_q) v(xdut.xarray.xcol5.xcell12_q) v(xdut.xarray.xcol5.xcell13_q) v(xdut.xarray.xcol5.xcell14_q) v(xdut.xarray.xcol5.xcell15_q) v(xdut.xarray.xcol6.xcell0_q) v(xdut.xarray.xcol6.xcell1_q) v(xdut.xarray.xcol6.xcell2_q) v(xdut.xarray.xcol6.xcell3_q) v(xdut.xarray.xcol6.xcell4_q) v(xdut.xarray.xcol6.xcell5_q) v(xdut.xarray.xcol6.xcell6_q) v(xdut.xarray.xcol6.xcell7_q) v(xdut.xarray.xcol6.xcell8_q) v(xdut.xarray.xcol6.xcell9_q) v(xdut.xarray.xcol6.xcell10_q) v(xdut.xarray.xcol6.xcell11_q) v(xdut.xarray.xcol6.xcell12_q) v(xdut.xarray.xcol6.xcell13_q) v(xdut.xarray.xcol6.xcell14_q) v(xdut.xarray.xcol6.xcell15_q) v(xdut.xarray.xcol7.xcell0_q) v(xdut.xarray.xcol7.xcell1_q) v(xdut.xarray.xcol7.xcell2_q) v(xdut.xarray.xcol7.xcell3_q) v(xdut.xarray.xcol7.xcell4_q) v(xdut.xarray.xcol7.xcell5_q) v(xdut.xarray.xcol7.xcell6_q) v(xdut.xarray.xcol7.xcell7_q) v(xdut.xarray.xcol7.xcell8_q) v(xdut.xarray.xcol7.xcell9_q) v(xdut.xarray.xcol7.xcell10_q) v(xdut.xarray.xcol7.xcell11_q) v(xdut.xarray.xcol7.xcell12_q) v(xdut.xarray.xcol7.xcell13_q) v(xdut.xarray.xcol7.xcell14_q) v(xdut.xarray.xcol7.xcell15_q) v(xdut.xarray.xcol8.xcell0_q) v(xdut.xarray.xcol8.xcell1_q) v(xdut.xarray.xcol8.xcell2_q) v(xdut.xarray.xcol8.xcell3_q) v(xdut.xarray.xcol8.xcell4_q) v(xdut.xarray.xcol8.xcell5_q) v(xdut.xarray.xcol8.xcell6_q) v(xdut.xarray.xcol8.xcell7_q) v(xdut.xarray.xcol8.xcell8_q) v(xdut.xarray.xcol8.xcell9_q) v(xdut.xarray.xcol8.xcell10_q) v(xdut.xarray.xcol8.xcell11_q) v(xdut.xarray.xcol8.xcell12_q) v(xdut.xarray.xcol8.xcell13_q) v(xdut.xarray.xcol8.xcell14_q) v(xdut.xarray.xcol8.xcell15_q) v(xdut.xarray.xcol9.xcell0_q) v(xdut.xarray.xcol9.xcell1_q) v(xdut.xarray.xcol9.xcell2_q) v(xdut.xarray.xcol9.xcell3_q) v(xdut.xarray.xcol9.xcell4_q) v(xdut.xarray.xcol9.xcell5_q) v(xdut.xarray.xcol9.xcell6_q) v(xdut.xarray.xcol9.xcell7_q) v(xdut.xarray.xcol9.xcell8_q) v(xdut.xarray.xcol9.xcell9_q) v(xdut.xarray.xcol9.xcell10_q) v(xdut.xarray.xcol9.xcell11_q) v(xdut.xarray.xcol9.xcell12_q) v(xdut.xarray.xcol9.xcell13_q) v(xdut.xarray.xcol9.xcell14_q) v(xdut.xarray.xcol9.xcell15_q) v(xdut.xarray.xcol10.xcell0_q) v(xdut.xarray.xcol10.xcell1_q) v(xdut.xarray.xcol10.xcell2_q) v(xdut.xarray.xcol10.xcell3_q) v(xdut.xarray.xcol10.xcell4_q) v(xdut.xarray.xcol10.xcell5_q) v(xdut.xarray.xcol10.xcell6_q) v(xdut.xarray.xcol10.xcell7_q) v(xdut.xarray.xcol10.xcell8_q) v(xdut.xarray.xcol10.xcell9_q) v(xdut.xarray.xcol10.xcell10_q) v(xdut.xarray.xcol10.xcell11_q) v(xdut.xarray.xcol10.xcell12_q) v(xdut.xarray.xcol10.xcell13_q) v(xdut.xarray.xcol10.xcell14_q) v(xdut.xarray.xcol10.xcell15_q) v(xdut.xarray.xcol11.xcell0_q) v(xdut.xarray.xcol11.xcell1_q) v(xdut.xarray.xcol11.xcell2_q) v(xdut.xarray.xcol11.xcell3_q) v(xdut.xarray.xcol11.xcell4_q) v(xdut.xarray.xcol11.xcell5_q) v(xdut.xarray.xcol11.xcell6_q) v(xdut.xarray.xcol11.xcell7_q) v(xdut.xarray.xcol11.xcell8_q) v(xdut.xarray.xcol11.xcell9_q) v(xdut.xarray.xcol11.xcell10_q) v(xdut.xarray.xcol11.xcell11_q) v(xdut.xarray.xcol11.xcell12_q) v(xdut.xarray.xcol11.xcell13_q) v(xdut.xarray.xcol11.xcell14_q) v(xdut.xarray.xcol11.xcell15_q) v(xdut.xarray.xcol12.xcell0_q) v(xdut.xarray.xcol12.xcell1_q) v(xdut.xarray.xcol12.xcell2_q) v(xdut.xarray.xcol12.xcell3_q) v(xdut.xarray.xcol12.xcell4_q) v(xdut.xarray.xcol12.xcell5_q) v(xdut.xarray.xcol12.xcell6_q) v(xdut.xarray.xcol12.xcell7_q) v(xdut.xarray.xcol12.xcell8_q) v(xdut.xarray.xcol12.xcell9_q) v(xdut.xarray.xcol12.xcell10_q) v(xdut.xarray.xcol12.xcell11_q) v(xdut.xarray.xcol12.xcell12_q) v(xdut.xarray.xcol12.xcell13_q) v(xdut.xarray.xcol12.xcell14_q) v(xdut.xarray.xcol12.xcell15_q) v(xdut.xarray.xcol13.xcell0_q) v(xdut.xarray.xcol13.xcell1_q) v(xdut.xarray.xcol13.xcell2_q) v(xdut.xarray.xcol13.xcell3_q) v(xdut.xarray.xcol13.xcell4_q) v(xdut.xarray.xcol13.xcell5_q) v(xdut.xarray.xcol13.xcell6_q) v(xdut.xarray.xcol13.xcell7_q) v(xdut.xarray.xcol13.xcell8_q) v(xdut.xarray.xcol13.xcell9_q) v(xdut.xarray.xcol13.xcell10_q) v(xdut.xarray.xcol13.xcell11_q) v(xdut.xarray.xcol13.xcell12_q) v(xdut.xarray.xcol13.xcell13_q) v(xdut.xarray.xcol13.xcell14_q) v(xdut.xarray.xcol13.xcell15_q) v(xdut.xarray.xcol14.xcell0_q) v(xdut.xarray.xcol14.xcell1_q) v(xdut.xarray.xcol14.xcell2_q) v(xdut.xarray.xcol14.xcell3_q) v(xdut.xarray.xcol14.xcell4_q) v(xdut.xarray.xcol14.xcell5_q) v(xdut.xarray.xcol14.xcell6_q) v(xdut.xarray.xcol14.xcell7_q) v(xdut.xarray.xcol14.xcell8_q) v(xdut.xarray.xcol14.xcell9_q) v(xdut.xarray.xcol14.xcell10_q) v(xdut.xarray.xcol14.xcell11_q) v(xdut.xarray.xcol14.xcell12_q) v(xdut.xarray.xcol14.xcell13_q) v(xdut.xarray.xcol14.xcell14_q) v(xdut.xarray.xcol14.xcell15_q) v(xdut.xarray.xcol15.xcell0_q) v(xdut.xarray.xcol15.xcell1_q) v(xdut.xarray.xcol15.xcell2_q) v(xdut.xarray.xcol15.xcell3_q) v(xdut.xarray.xcol15.xcell4_q) v(xdut.xarray.xcol15.xcell5_q) v(xdut.xarray.xcol15.xcell6_q) v(xdut.xarray.xcol15.xcell7_q) v(xdut.xarray.xcol15.xcell8_q) v(xdut.xarray.xcol15.xcell9_q) v(xdut.xarray.xcol15.xcell10_q) v(xdut.xarray.xcol15.xcell11_q) v(xdut.xarray.xcol15.xcell12_q) v(xdut.xarray.xcol15.xcell13_q) v(xdut.xarray.xcol15.xcell14_q) v(xdut.xarray.xcol15.xcell15_q)
.endc
.end
