* niplinebuffer checkerboard and complement through both ports
.param period_ns=10 duty=0.5 pattern=0
.include ../spice/nlb_array.sp
.include ../spice/niplinebuffer.sp
.include stim/patterns.inc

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

* the half in use, for the checker
Vpattern pattern_node 0 {pattern}

* A step longer than 0.1 ns lets Newton diverge across the register edges
* often enough to stop the 50 MHz halves.
.tran 100p {period_ns*69.25e-9} 0 {min(period_ns*0.01e-9, 0.1e-9)}

.control
save v(clk) v(clk_source) v(vpwr) v(pattern_node) v(q0) v(q1) v(q2) v(q3)
save v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.pchb0) v(xdut.pchb1) v(xdut.pchb2) v(xdut.pchb3)
save v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15) v(xdut.wwl16) v(xdut.wwl17) v(xdut.wwl18) v(xdut.wwl19) v(xdut.wwl20) v(xdut.wwl21) v(xdut.wwl22) v(xdut.wwl23) v(xdut.wwl24) v(xdut.wwl25) v(xdut.wwl26) v(xdut.wwl27) v(xdut.wwl28) v(xdut.wwl29) v(xdut.wwl30) v(xdut.wwl31) v(xdut.wwl32) v(xdut.wwl33) v(xdut.wwl34) v(xdut.wwl35) v(xdut.wwl36) v(xdut.wwl37) v(xdut.wwl38) v(xdut.wwl39) v(xdut.wwl40) v(xdut.wwl41) v(xdut.wwl42) v(xdut.wwl43) v(xdut.wwl44) v(xdut.wwl45) v(xdut.wwl46) v(xdut.wwl47) v(xdut.wwl48) v(xdut.wwl49) v(xdut.wwl50) v(xdut.wwl51) v(xdut.wwl52) v(xdut.wwl53) v(xdut.wwl54) v(xdut.wwl55) v(xdut.wwl56) v(xdut.wwl57) v(xdut.wwl58) v(xdut.wwl59) v(xdut.wwl60) v(xdut.wwl61) v(xdut.wwl62) v(xdut.wwl63)
run
rusage all
linearize
set wr_singlescale
set wr_vecnames
wrdata patterns.txt v(clk) v(clk_source) v(vpwr) v(pattern_node) v(q0) v(q1) v(q2) v(q3) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.pchb0) v(xdut.pchb1) v(xdut.pchb2) v(xdut.pchb3) v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15) v(xdut.wwl16) v(xdut.wwl17) v(xdut.wwl18) v(xdut.wwl19) v(xdut.wwl20) v(xdut.wwl21) v(xdut.wwl22) v(xdut.wwl23) v(xdut.wwl24) v(xdut.wwl25) v(xdut.wwl26) v(xdut.wwl27) v(xdut.wwl28) v(xdut.wwl29) v(xdut.wwl30) v(xdut.wwl31) v(xdut.wwl32) v(xdut.wwl33) v(xdut.wwl34) v(xdut.wwl35) v(xdut.wwl36) v(xdut.wwl37) v(xdut.wwl38) v(xdut.wwl39) v(xdut.wwl40) v(xdut.wwl41) v(xdut.wwl42) v(xdut.wwl43) v(xdut.wwl44) v(xdut.wwl45) v(xdut.wwl46) v(xdut.wwl47) v(xdut.wwl48) v(xdut.wwl49) v(xdut.wwl50) v(xdut.wwl51) v(xdut.wwl52) v(xdut.wwl53) v(xdut.wwl54) v(xdut.wwl55) v(xdut.wwl56) v(xdut.wwl57) v(xdut.wwl58) v(xdut.wwl59) v(xdut.wwl60) v(xdut.wwl61) v(xdut.wwl62) v(xdut.wwl63)
.endc
.end
