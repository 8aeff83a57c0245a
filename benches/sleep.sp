* niplinebuffer sleep, retention and wake with CLK running
.param period_ns=10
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
save v(clk) v(vpwr) v(sleep) v(q0) v(q1) v(q2) v(q3) i(vpwr) v(xdut.vddp)
save v(xdut.xarray.xcol0.xcell0.q) v(xdut.xarray.xcol0.xcell1.q) v(xdut.xarray.xcol0.xcell2.q) v(xdut.xarray.xcol0.xcell3.q) v(xdut.xarray.xcol0.xcell4.q) v(xdut.xarray.xcol0.xcell5.q) v(xdut.xarray.xcol0.xcell6.q) v(xdut.xarray.xcol0.xcell7.q) v(xdut.xarray.xcol0.xcell8.q) v(xdut.xarray.xcol0.xcell9.q) v(xdut.xarray.xcol0.xcell10.q) v(xdut.xarray.xcol0.xcell11.q) v(xdut.xarray.xcol0.xcell12.q) v(xdut.xarray.xcol0.xcell13.q) v(xdut.xarray.xcol0.xcell14.q) v(xdut.xarray.xcol0.xcell15.q)
save v(xdut.xarray.xcol1.xcell0.q) v(xdut.xarray.xcol1.xcell1.q) v(xdut.xarray.xcol1.xcell2.q) v(xdut.xarray.xcol1.xcell3.q) v(xdut.xarray.xcol1.xcell4.q) v(xdut.xarray.xcol1.xcell5.q) v(xdut.xarray.xcol1.xcell6.q) v(xdut.xarray.xcol1.xcell7.q) v(xdut.xarray.xcol1.xcell8.q) v(xdut.xarray.xcol1.xcell9.q) v(xdut.xarray.xcol1.xcell10.q) v(xdut.xarray.xcol1.xcell11.q) v(xdut.xarray.xcol1.xcell12.q) v(xdut.xarray.xcol1.xcell13.q) v(xdut.xarray.xcol1.xcell14.q) v(xdut.xarray.xcol1.xcell15.q)
save v(xdut.xarray.xcol2.xcell0.q) v(xdut.xarray.xcol2.xcell1.q) v(xdut.xarray.xcol2.xcell2.q) v(xdut.xarray.xcol2.xcell3.q) v(xdut.xarray.xcol2.xcell4.q) v(xdut.xarray.xcol2.xcell5.q) v(xdut.xarray.xcol2.xcell6.q) v(xdut.xarray.xcol2.xcell7.q) v(xdut.xarray.xcol2.xcell8.q) v(xdut.xarray.xcol2.xcell9.q) v(xdut.xarray.xcol2.xcell10.q) v(xdut.xarray.xcol2.xcell11.q) v(xdut.xarray.xcol2.xcell12.q) v(xdut.xarray.xcol2.xcell13.q) v(xdut.xarray.xcol2.xcell14.q) v(xdut.xarray.xcol2.xcell15.q)
save v(xdut.xarray.xcol3.xcell0.q) v(xdut.xarray.xcol3.xcell1.q) v(xdut.xarray.xcol3.xcell2.q) v(xdut.xarray.xcol3.xcell3.q) v(xdut.xarray.xcol3.xcell4.q) v(xdut.xarray.xcol3.xcell5.q) v(xdut.xarray.xcol3.xcell6.q) v(xdut.xarray.xcol3.xcell7.q) v(xdut.xarray.xcol3.xcell8.q) v(xdut.xarray.xcol3.xcell9.q) v(xdut.xarray.xcol3.xcell10.q) v(xdut.xarray.xcol3.xcell11.q) v(xdut.xarray.xcol3.xcell12.q) v(xdut.xarray.xcol3.xcell13.q) v(xdut.xarray.xcol3.xcell14.q) v(xdut.xarray.xcol3.xcell15.q)
save v(xdut.xarray.xcol4.xcell0.q) v(xdut.xarray.xcol4.xcell1.q) v(xdut.xarray.xcol4.xcell2.q) v(xdut.xarray.xcol4.xcell3.q) v(xdut.xarray.xcol4.xcell4.q) v(xdut.xarray.xcol4.xcell5.q) v(xdut.xarray.xcol4.xcell6.q) v(xdut.xarray.xcol4.xcell7.q) v(xdut.xarray.xcol4.xcell8.q) v(xdut.xarray.xcol4.xcell9.q) v(xdut.xarray.xcol4.xcell10.q) v(xdut.xarray.xcol4.xcell11.q) v(xdut.xarray.xcol4.xcell12.q) v(xdut.xarray.xcol4.xcell13.q) v(xdut.xarray.xcol4.xcell14.q) v(xdut.xarray.xcol4.xcell15.q)
save v(xdut.xarray.xcol5.xcell0.q) v(xdut.xarray.xcol5.xcell1.q) v(xdut.xarray.xcol5.xcell2.q) v(xdut.xarray.xcol5.xcell3.q) v(xdut.xarray.xcol5.xcell4.q) v(xdut.xarray.xcol5.xcell5.q) v(xdut.xarray.xcol5.xcell6.q) v(xdut.xarray.xcol5.xcell7.q) v(xdut.xarray.xcol5.xcell8.q) v(xdut.xarray.xcol5.xcell9.q) v(xdut.xarray.xcol5.xcell10.q) v(xdut.xarray.xcol5.xcell11.q) v(xdut.xarray.xcol5.xcell12.q) v(xdut.xarray.xcol5.xcell13.q) v(xdut.xarray.xcol5.xcell14.q) v(xdut.xarray.xcol5.xcell15.q)
save v(xdut.xarray.xcol6.xcell0.q) v(xdut.xarray.xcol6.xcell1.q) v(xdut.xarray.xcol6.xcell2.q) v(xdut.xarray.xcol6.xcell3.q) v(xdut.xarray.xcol6.xcell4.q) v(xdut.xarray.xcol6.xcell5.q) v(xdut.xarray.xcol6.xcell6.q) v(xdut.xarray.xcol6.xcell7.q) v(xdut.xarray.xcol6.xcell8.q) v(xdut.xarray.xcol6.xcell9.q) v(xdut.xarray.xcol6.xcell10.q) v(xdut.xarray.xcol6.xcell11.q) v(xdut.xarray.xcol6.xcell12.q) v(xdut.xarray.xcol6.xcell13.q) v(xdut.xarray.xcol6.xcell14.q) v(xdut.xarray.xcol6.xcell15.q)
save v(xdut.xarray.xcol7.xcell0.q) v(xdut.xarray.xcol7.xcell1.q) v(xdut.xarray.xcol7.xcell2.q) v(xdut.xarray.xcol7.xcell3.q) v(xdut.xarray.xcol7.xcell4.q) v(xdut.xarray.xcol7.xcell5.q) v(xdut.xarray.xcol7.xcell6.q) v(xdut.xarray.xcol7.xcell7.q) v(xdut.xarray.xcol7.xcell8.q) v(xdut.xarray.xcol7.xcell9.q) v(xdut.xarray.xcol7.xcell10.q) v(xdut.xarray.xcol7.xcell11.q) v(xdut.xarray.xcol7.xcell12.q) v(xdut.xarray.xcol7.xcell13.q) v(xdut.xarray.xcol7.xcell14.q) v(xdut.xarray.xcol7.xcell15.q)
save v(xdut.xarray.xcol8.xcell0.q) v(xdut.xarray.xcol8.xcell1.q) v(xdut.xarray.xcol8.xcell2.q) v(xdut.xarray.xcol8.xcell3.q) v(xdut.xarray.xcol8.xcell4.q) v(xdut.xarray.xcol8.xcell5.q) v(xdut.xarray.xcol8.xcell6.q) v(xdut.xarray.xcol8.xcell7.q) v(xdut.xarray.xcol8.xcell8.q) v(xdut.xarray.xcol8.xcell9.q) v(xdut.xarray.xcol8.xcell10.q) v(xdut.xarray.xcol8.xcell11.q) v(xdut.xarray.xcol8.xcell12.q) v(xdut.xarray.xcol8.xcell13.q) v(xdut.xarray.xcol8.xcell14.q) v(xdut.xarray.xcol8.xcell15.q)
save v(xdut.xarray.xcol9.xcell0.q) v(xdut.xarray.xcol9.xcell1.q) v(xdut.xarray.xcol9.xcell2.q) v(xdut.xarray.xcol9.xcell3.q) v(xdut.xarray.xcol9.xcell4.q) v(xdut.xarray.xcol9.xcell5.q) v(xdut.xarray.xcol9.xcell6.q) v(xdut.xarray.xcol9.xcell7.q) v(xdut.xarray.xcol9.xcell8.q) v(xdut.xarray.xcol9.xcell9.q) v(xdut.xarray.xcol9.xcell10.q) v(xdut.xarray.xcol9.xcell11.q) v(xdut.xarray.xcol9.xcell12.q) v(xdut.xarray.xcol9.xcell13.q) v(xdut.xarray.xcol9.xcell14.q) v(xdut.xarray.xcol9.xcell15.q)
save v(xdut.xarray.xcol10.xcell0.q) v(xdut.xarray.xcol10.xcell1.q) v(xdut.xarray.xcol10.xcell2.q) v(xdut.xarray.xcol10.xcell3.q) v(xdut.xarray.xcol10.xcell4.q) v(xdut.xarray.xcol10.xcell5.q) v(xdut.xarray.xcol10.xcell6.q) v(xdut.xarray.xcol10.xcell7.q) v(xdut.xarray.xcol10.xcell8.q) v(xdut.xarray.xcol10.xcell9.q) v(xdut.xarray.xcol10.xcell10.q) v(xdut.xarray.xcol10.xcell11.q) v(xdut.xarray.xcol10.xcell12.q) v(xdut.xarray.xcol10.xcell13.q) v(xdut.xarray.xcol10.xcell14.q) v(xdut.xarray.xcol10.xcell15.q)
save v(xdut.xarray.xcol11.xcell0.q) v(xdut.xarray.xcol11.xcell1.q) v(xdut.xarray.xcol11.xcell2.q) v(xdut.xarray.xcol11.xcell3.q) v(xdut.xarray.xcol11.xcell4.q) v(xdut.xarray.xcol11.xcell5.q) v(xdut.xarray.xcol11.xcell6.q) v(xdut.xarray.xcol11.xcell7.q) v(xdut.xarray.xcol11.xcell8.q) v(xdut.xarray.xcol11.xcell9.q) v(xdut.xarray.xcol11.xcell10.q) v(xdut.xarray.xcol11.xcell11.q) v(xdut.xarray.xcol11.xcell12.q) v(xdut.xarray.xcol11.xcell13.q) v(xdut.xarray.xcol11.xcell14.q) v(xdut.xarray.xcol11.xcell15.q)
save v(xdut.xarray.xcol12.xcell0.q) v(xdut.xarray.xcol12.xcell1.q) v(xdut.xarray.xcol12.xcell2.q) v(xdut.xarray.xcol12.xcell3.q) v(xdut.xarray.xcol12.xcell4.q) v(xdut.xarray.xcol12.xcell5.q) v(xdut.xarray.xcol12.xcell6.q) v(xdut.xarray.xcol12.xcell7.q) v(xdut.xarray.xcol12.xcell8.q) v(xdut.xarray.xcol12.xcell9.q) v(xdut.xarray.xcol12.xcell10.q) v(xdut.xarray.xcol12.xcell11.q) v(xdut.xarray.xcol12.xcell12.q) v(xdut.xarray.xcol12.xcell13.q) v(xdut.xarray.xcol12.xcell14.q) v(xdut.xarray.xcol12.xcell15.q)
save v(xdut.xarray.xcol13.xcell0.q) v(xdut.xarray.xcol13.xcell1.q) v(xdut.xarray.xcol13.xcell2.q) v(xdut.xarray.xcol13.xcell3.q) v(xdut.xarray.xcol13.xcell4.q) v(xdut.xarray.xcol13.xcell5.q) v(xdut.xarray.xcol13.xcell6.q) v(xdut.xarray.xcol13.xcell7.q) v(xdut.xarray.xcol13.xcell8.q) v(xdut.xarray.xcol13.xcell9.q) v(xdut.xarray.xcol13.xcell10.q) v(xdut.xarray.xcol13.xcell11.q) v(xdut.xarray.xcol13.xcell12.q) v(xdut.xarray.xcol13.xcell13.q) v(xdut.xarray.xcol13.xcell14.q) v(xdut.xarray.xcol13.xcell15.q)
save v(xdut.xarray.xcol14.xcell0.q) v(xdut.xarray.xcol14.xcell1.q) v(xdut.xarray.xcol14.xcell2.q) v(xdut.xarray.xcol14.xcell3.q) v(xdut.xarray.xcol14.xcell4.q) v(xdut.xarray.xcol14.xcell5.q) v(xdut.xarray.xcol14.xcell6.q) v(xdut.xarray.xcol14.xcell7.q) v(xdut.xarray.xcol14.xcell8.q) v(xdut.xarray.xcol14.xcell9.q) v(xdut.xarray.xcol14.xcell10.q) v(xdut.xarray.xcol14.xcell11.q) v(xdut.xarray.xcol14.xcell12.q) v(xdut.xarray.xcol14.xcell13.q) v(xdut.xarray.xcol14.xcell14.q) v(xdut.xarray.xcol14.xcell15.q)
save v(xdut.xarray.xcol15.xcell0.q) v(xdut.xarray.xcol15.xcell1.q) v(xdut.xarray.xcol15.xcell2.q) v(xdut.xarray.xcol15.xcell3.q) v(xdut.xarray.xcol15.xcell4.q) v(xdut.xarray.xcol15.xcell5.q) v(xdut.xarray.xcol15.xcell6.q) v(xdut.xarray.xcol15.xcell7.q) v(xdut.xarray.xcol15.xcell8.q) v(xdut.xarray.xcol15.xcell9.q) v(xdut.xarray.xcol15.xcell10.q) v(xdut.xarray.xcol15.xcell11.q) v(xdut.xarray.xcol15.xcell12.q) v(xdut.xarray.xcol15.xcell13.q) v(xdut.xarray.xcol15.xcell14.q) v(xdut.xarray.xcol15.xcell15.q)
run
linearize
set wr_singlescale
set wr_vecnames
wrdata sleep.txt v(clk) v(vpwr) v(sleep) v(q0) v(q1) v(q2) v(q3) i(vpwr) v(xdut.vddp) v(xdut.xarray.xcol0.xcell0.q) v(xdut.xarray.xcol0.xcell1.q) v(xdut.xarray.xcol0.xcell2.q) v(xdut.xarray.xcol0.xcell3.q) v(xdut.xarray.xcol0.xcell4.q) v(xdut.xarray.xcol0.xcell5.q) v(xdut.xarray.xcol0.xcell6.q) v(xdut.xarray.xcol0.xcell7.q) v(xdut.xarray.xcol0.xcell8.q) v(xdut.xarray.xcol0.xcell9.q) v(xdut.xarray.xcol0.xcell10.q) v(xdut.xarray.xcol0.xcell11.q) v(xdut.xarray.xcol0.xcell12.q) v(xdut.xarray.xcol0.xcell13.q) v(xdut.xarray.xcol0.xcell14.q) v(xdut.xarray.xcol0.xcell15.q) v(xdut.xarray.xcol1.xcell0.q) v(xdut.xarray.xcol1.xcell1.q) v(xdut.xarray.xcol1.xcell2.q) v(xdut.xarray.xcol1.xcell3.q) v(xdut.xarray.xcol1.xcell4.q) v(xdut.xarray.xcol1.xcell5.q) v(xdut.xarray.xcol1.xcell6.q) v(xdut.xarray.xcol1.xcell7.q) v(xdut.xarray.xcol1.xcell8.q) v(xdut.xarray.xcol1.xcell9.q) v(xdut.xarray.xcol1.xcell10.q) v(xdut.xarray.xcol1.xcell11.q) v(xdut.xarray.xcol1.xcell12.q) v(xdut.xarray.xcol1.xcell13.q) v(xdut.xarray.xcol1.xcell14.q) v(xdut.xarray.xcol1.xcell15.q) v(xdut.xarray.xcol2.xcell0.q) v(xdut.xarray.xcol2.xcell1.q) v(xdut.xarray.xcol2.xcell2.q) v(xdut.xarray.xcol2.xcell3.q) v(xdut.xarray.xcol2.xcell4.q) v(xdut.xarray.xcol2.xcell5.q) v(xdut.xarray.xcol2.xcell6.q) v(xdut.xarray.xcol2.xcell7.q) v(xdut.xarray.xcol2.xcell8.q) v(xdut.xarray.xcol2.xcell9.q) v(xdut.xarray.xcol2.xcell10.q) v(xdut.xarray.xcol2.xcell11.q) v(xdut.xarray.xcol2.xcell12.q) v(xdut.xarray.xcol2.xcell13.q) v(xdut.xarray.xcol2.xcell14.q) v(xdut.xarray.xcol2.xcell15.q) v(xdut.xarray.xcol3.xcell0.q) v(xdut.xarray.xcol3.xcell1.q) v(xdut.xarray.xcol3.xcell2.q) v(xdut.xarray.xcol3.xcell3.q) v(xdut.xarray.xcol3.xcell4.q) v(xdut.xarray.xcol3.xcell5.q) v(xdut.xarray.xcol3.xcell6.q) v(xdut.xarray.xcol3.xcell7.q) v(xdut.xarray.xcol3.xcell8.q) v(xdut.xarray.xcol3.xcell9.q) v(xdut.xarray.xcol3.xcell10.q) v(xdut.xarray.xcol3.xcell11.q) v(xdut.xarray.xcol3.xcell12.q) v(xdut.xarray.xcol3.xcell13.q) v(xdut.xarray.xcol3.xcell14.q) v(xdut.xarray.xcol3.xcell15.q) v(xdut.xarray.xcol4.xcell0.q) v(xdut.xarray.xcol4.xcell1.q) v(xdut.xarray.xcol4.xcell2.q) v(xdut.xarray.xcol4.xcell3.q) v(xdut.xarray.xcol4.xcell4.q) v(xdut.xarray.xcol4.xcell5.q) v(xdut.xarray.xcol4.xcell6.q) v(xdut.xarray.xcol4.xcell7.q) v(xdut.xarray.xcol4.xcell8.q) v(xdut.xarray.xcol4.xcell9.q) v(xdut.xarray.xcol4.xcell10.q) v(xdut.xarray.xcol4.xcell11.q) v(xdut.xarray.xcol4.xcell12.q) v(xdut.xarray.xcol4.xcell13.q) v(xdut.xarray.xcol4.xcell14.q) v(xdut.xarray.xcol4.xcell15.q) v(xdut.xarray.xcol5.xcell0.q) v(xdut.xarray.xcol5.xcell1.q) v(xdut.xarray.xcol5.xcell2.q) v(xdut.xarray.xcol5.xcell3.q) v(xdut.xarray.xcol5.xcell4.q) v(xdut.xarray.xcol5.xcell5.q) v(xdut.xarray.xcol5.xcell6.q) v(xdut.xarray.xcol5.xcell7.q) v(xdut.xarray.xcol5.xcell8.q) v(xdut.xarray.xcol5.xcell9.q) v(xdut.xarray.xcol5.xcell10.q) v(xdut.xarray.xcol5.xcell11.q) v(xdut.xarray.xcol5.xcell12.q) v(xdut.xarray.xcol5.xcell13.q) v(xdut.xarray.xcol5.xcell14.q) v(xdut.xarray.xcol5.xcell15.q) v(xdut.xarray.xcol6.xcell0.q) v(xdut.xarray.xcol6.xcell1.q) v(xdut.xarray.xcol6.xcell2.q) v(xdut.xarray.xcol6.xcell3.q) v(xdut.xarray.xcol6.xcell4.q) v(xdut.xarray.xcol6.xcell5.q) v(xdut.xarray.xcol6.xcell6.q) v(xdut.xarray.xcol6.xcell7.q) v(xdut.xarray.xcol6.xcell8.q) v(xdut.xarray.xcol6.xcell9.q) v(xdut.xarray.xcol6.xcell10.q) v(xdut.xarray.xcol6.xcell11.q) v(xdut.xarray.xcol6.xcell12.q) v(xdut.xarray.xcol6.xcell13.q) v(xdut.xarray.xcol6.xcell14.q) v(xdut.xarray.xcol6.xcell15.q) v(xdut.xarray.xcol7.xcell0.q) v(xdut.xarray.xcol7.xcell1.q) v(xdut.xarray.xcol7.xcell2.q) v(xdut.xarray.xcol7.xcell3.q) v(xdut.xarray.xcol7.xcell4.q) v(xdut.xarray.xcol7.xcell5.q) v(xdut.xarray.xcol7.xcell6.q) v(xdut.xarray.xcol7.xcell7.q) v(xdut.xarray.xcol7.xcell8.q) v(xdut.xarray.xcol7.xcell9.q) v(xdut.xarray.xcol7.xcell10.q) v(xdut.xarray.xcol7.xcell11.q) v(xdut.xarray.xcol7.xcell12.q) v(xdut.xarray.xcol7.xcell13.q) v(xdut.xarray.xcol7.xcell14.q) v(xdut.xarray.xcol7.xcell15.q) v(xdut.xarray.xcol8.xcell0.q) v(xdut.xarray.xcol8.xcell1.q) v(xdut.xarray.xcol8.xcell2.q) v(xdut.xarray.xcol8.xcell3.q) v(xdut.xarray.xcol8.xcell4.q) v(xdut.xarray.xcol8.xcell5.q) v(xdut.xarray.xcol8.xcell6.q) v(xdut.xarray.xcol8.xcell7.q) v(xdut.xarray.xcol8.xcell8.q) v(xdut.xarray.xcol8.xcell9.q) v(xdut.xarray.xcol8.xcell10.q) v(xdut.xarray.xcol8.xcell11.q) v(xdut.xarray.xcol8.xcell12.q) v(xdut.xarray.xcol8.xcell13.q) v(xdut.xarray.xcol8.xcell14.q) v(xdut.xarray.xcol8.xcell15.q) v(xdut.xarray.xcol9.xcell0.q) v(xdut.xarray.xcol9.xcell1.q) v(xdut.xarray.xcol9.xcell2.q) v(xdut.xarray.xcol9.xcell3.q) v(xdut.xarray.xcol9.xcell4.q) v(xdut.xarray.xcol9.xcell5.q) v(xdut.xarray.xcol9.xcell6.q) v(xdut.xarray.xcol9.xcell7.q) v(xdut.xarray.xcol9.xcell8.q) v(xdut.xarray.xcol9.xcell9.q) v(xdut.xarray.xcol9.xcell10.q) v(xdut.xarray.xcol9.xcell11.q) v(xdut.xarray.xcol9.xcell12.q) v(xdut.xarray.xcol9.xcell13.q) v(xdut.xarray.xcol9.xcell14.q) v(xdut.xarray.xcol9.xcell15.q) v(xdut.xarray.xcol10.xcell0.q) v(xdut.xarray.xcol10.xcell1.q) v(xdut.xarray.xcol10.xcell2.q) v(xdut.xarray.xcol10.xcell3.q) v(xdut.xarray.xcol10.xcell4.q) v(xdut.xarray.xcol10.xcell5.q) v(xdut.xarray.xcol10.xcell6.q) v(xdut.xarray.xcol10.xcell7.q) v(xdut.xarray.xcol10.xcell8.q) v(xdut.xarray.xcol10.xcell9.q) v(xdut.xarray.xcol10.xcell10.q) v(xdut.xarray.xcol10.xcell11.q) v(xdut.xarray.xcol10.xcell12.q) v(xdut.xarray.xcol10.xcell13.q) v(xdut.xarray.xcol10.xcell14.q) v(xdut.xarray.xcol10.xcell15.q) v(xdut.xarray.xcol11.xcell0.q) v(xdut.xarray.xcol11.xcell1.q) v(xdut.xarray.xcol11.xcell2.q) v(xdut.xarray.xcol11.xcell3.q) v(xdut.xarray.xcol11.xcell4.q) v(xdut.xarray.xcol11.xcell5.q) v(xdut.xarray.xcol11.xcell6.q) v(xdut.xarray.xcol11.xcell7.q) v(xdut.xarray.xcol11.xcell8.q) v(xdut.xarray.xcol11.xcell9.q) v(xdut.xarray.xcol11.xcell10.q) v(xdut.xarray.xcol11.xcell11.q) v(xdut.xarray.xcol11.xcell12.q) v(xdut.xarray.xcol11.xcell13.q) v(xdut.xarray.xcol11.xcell14.q) v(xdut.xarray.xcol11.xcell15.q) v(xdut.xarray.xcol12.xcell0.q) v(xdut.xarray.xcol12.xcell1.q) v(xdut.xarray.xcol12.xcell2.q) v(xdut.xarray.xcol12.xcell3.q) v(xdut.xarray.xcol12.xcell4.q) v(xdut.xarray.xcol12.xcell5.q) v(xdut.xarray.xcol12.xcell6.q) v(xdut.xarray.xcol12.xcell7.q) v(xdut.xarray.xcol12.xcell8.q) v(xdut.xarray.xcol12.xcell9.q) v(xdut.xarray.xcol12.xcell10.q) v(xdut.xarray.xcol12.xcell11.q) v(xdut.xarray.xcol12.xcell12.q) v(xdut.xarray.xcol12.xcell13.q) v(xdut.xarray.xcol12.xcell14.q) v(xdut.xarray.xcol12.xcell15.q) v(xdut.xarray.xcol13.xcell0.q) v(xdut.xarray.xcol13.xcell1.q) v(xdut.xarray.xcol13.xcell2.q) v(xdut.xarray.xcol13.xcell3.q) v(xdut.xarray.xcol13.xcell4.q) v(xdut.xarray.xcol13.xcell5.q) v(xdut.xarray.xcol13.xcell6.q) v(xdut.xarray.xcol13.xcell7.q) v(xdut.xarray.xcol13.xcell8.q) v(xdut.xarray.xcol13.xcell9.q) v(xdut.xarray.xcol13.xcell10.q) v(xdut.xarray.xcol13.xcell11.q) v(xdut.xarray.xcol13.xcell12.q) v(xdut.xarray.xcol13.xcell13.q) v(xdut.xarray.xcol13.xcell14.q) v(xdut.xarray.xcol13.xcell15.q) v(xdut.xarray.xcol14.xcell0.q) v(xdut.xarray.xcol14.xcell1.q) v(xdut.xarray.xcol14.xcell2.q) v(xdut.xarray.xcol14.xcell3.q) v(xdut.xarray.xcol14.xcell4.q) v(xdut.xarray.xcol14.xcell5.q) v(xdut.xarray.xcol14.xcell6.q) v(xdut.xarray.xcol14.xcell7.q) v(xdut.xarray.xcol14.xcell8.q) v(xdut.xarray.xcol14.xcell9.q) v(xdut.xarray.xcol14.xcell10.q) v(xdut.xarray.xcol14.xcell11.q) v(xdut.xarray.xcol14.xcell12.q) v(xdut.xarray.xcol14.xcell13.q) v(xdut.xarray.xcol14.xcell14.q) v(xdut.xarray.xcol14.xcell15.q) v(xdut.xarray.xcol15.xcell0.q) v(xdut.xarray.xcol15.xcell1.q) v(xdut.xarray.xcol15.xcell2.q) v(xdut.xarray.xcol15.xcell3.q) v(xdut.xarray.xcol15.xcell4.q) v(xdut.xarray.xcol15.xcell5.q) v(xdut.xarray.xcol15.xcell6.q) v(xdut.xarray.xcol15.xcell7.q) v(xdut.xarray.xcol15.xcell8.q) v(xdut.xarray.xcol15.xcell9.q) v(xdut.xarray.xcol15.xcell10.q) v(xdut.xarray.xcol15.xcell11.q) v(xdut.xarray.xcol15.xcell12.q) v(xdut.xarray.xcol15.xcell13.q) v(xdut.xarray.xcol15.xcell14.q) v(xdut.xarray.xcol15.xcell15.q)
.endc
.end
