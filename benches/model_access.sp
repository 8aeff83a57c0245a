* niplinebuffer short access run for the model: three reads in three groups
.include SIGNOFF_HEADER
.include STANDARD_CELLS
.include SIGNOFF_NETLIST
.include ROOT/spice/nlb_array.sp
.include ROOT/spice/niplinebuffer.sp
.param period_ns=10 duty=0.5

* pins and array contents, written by benches/model.tcl
.include model_access.inc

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

.tran 50p {period_ns*stop_periods*1e-9} 0 0.1n

.control
save v(clk) v(vpwr) v(q0) v(q1) v(q2) v(q3)
run
rusage all
linearize
set wr_singlescale
set wr_vecnames
wrdata model_access.txt v(clk) v(vpwr) v(q0) v(q1) v(q2) v(q3)
.endc
.end
