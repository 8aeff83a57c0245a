* niplinebuffer read access from CLK to Q, first reads after a group change
.param period_ns=10 duty=0.5
.include ../spice/nlb_array.sp
.include ../spice/niplinebuffer.sp
.include stim/access.inc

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

.tran 50p {period_ns*12.25e-9} 0 0.1n

.control
save v(clk) v(vpwr) v(q0) v(q1) v(q2) v(q3) v(xdut.vddp)
save v(xdut.slsel0) v(xdut.slsel1) v(xdut.slsel2) v(xdut.slsel3) v(xdut.rwl5) v(xdut.rwl10) v(xdut.rwl15)
run
rusage all
linearize
set wr_singlescale
set wr_vecnames
wrdata access.txt v(clk) v(vpwr) v(q0) v(q1) v(q2) v(q3) v(xdut.vddp) v(xdut.slsel0) v(xdut.slsel1) v(xdut.slsel2) v(xdut.slsel3) v(xdut.rwl5) v(xdut.rwl10) v(xdut.rwl15)
.endc
.end
