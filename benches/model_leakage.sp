* niplinebuffer model leakage and wake: one column group with its periphery
.include SIGNOFF_HEADER
.include STANDARD_CELLS
.include SIGNOFF_NETLIST

* supplies
* The four columns take VPWR from their own source, so that their cell
* leakage can be scaled to the twelve columns left out.
Vpwr vpwr 0 {vdd}
Vcolumns vpwr_columns 0 {vdd}
Vbench bench_vdd 0 {vdd}

* pins held, sequencer outputs and array contents, written by benches/model.tcl
.include model_leakage.inc

* VDDP preset to the supply, as after a long awake period
.ic v(VDDP)={vdd}

* periphery
Xpower HDR_OFF CLAMP_IN CLAMP
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30 WWL31
+ WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46 WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62 WWL63
+ vpwr VDDP 0 nlb_power
Xrowdec CLK RE RA0 RA1 RA2 RA3 RA4 RA5 WE WA0 WA1 WA2 WA3 WA4 WA5 READY CLAMP
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30 WWL31
+ WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46 WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62 WWL63
+ REN RAQ4 RAQ5 WEQ WAQ4 WAQ5 CKB vpwr VDDP 0 nlb_rowdec
Xwrite CKB D0 D1 D2 D3 WEQ WAQ4 WAQ5 WD0 WD1 WD2 WD3 WSEL0 WSEL1 WSEL2 WSEL3 vpwr VDDP 0 nlb_write

* readout
* The columns of groups 1 to 3 are left out. Their SO inputs sit at 0, the
* level of a precharged column, which the NAND with a low group select
* ignores, so a read of another group returns 0000.
Xreadout REN RAQ4 RAQ5
+ SO0 0 0 0 SO4 0 0 0 SO8 0 0 0 SO12 0 0 0
+ CLAMP PCHB0 PCHB1 PCHB2 PCHB3 SLSEL0 SLSEL1 SLSEL2 SLSEL3 Q0 Q1 Q2 Q3 vpwr VDDP 0 nlb_readout

* columns of group 0, one per bit
xcol0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL4 WWL8 WWL12 WWL16 WWL20 WWL24 WWL28 WWL32 WWL36 WWL40 WWL44 WWL48 WWL52 WWL56 WWL60
+ PCHB0 SLSEL0 WD0 WSEL0 SO0 vpwr_columns VDDP 0 nlb_column
xcol4 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL4 WWL8 WWL12 WWL16 WWL20 WWL24 WWL28 WWL32 WWL36 WWL40 WWL44 WWL48 WWL52 WWL56 WWL60
+ PCHB0 SLSEL0 WD1 WSEL0 SO4 vpwr_columns VDDP 0 nlb_column
xcol8 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL4 WWL8 WWL12 WWL16 WWL20 WWL24 WWL28 WWL32 WWL36 WWL40 WWL44 WWL48 WWL52 WWL56 WWL60
+ PCHB0 SLSEL0 WD2 WSEL0 SO8 vpwr_columns VDDP 0 nlb_column
xcol12 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL4 WWL8 WWL12 WWL16 WWL20 WWL24 WWL28 WWL32 WWL36 WWL40 WWL44 WWL48 WWL52 WWL56 WWL60
+ PCHB0 SLSEL0 WD3 WSEL0 SO12 vpwr_columns VDDP 0 nlb_column

* read wordline loads
* The twelve drawn columns left out carry 1.5 fF of wordline each in the
* column's extraction. Their read-access gates are lumped into one device
* per wordline with grounded terminals, which gives the full channel
* capacitance and errs towards a slow wordline.
Cw_rwl0 RWL0 0 18f $ wire load
Cw_rwl1 RWL1 0 18f $ wire load
Cw_rwl2 RWL2 0 18f $ wire load
Cw_rwl3 RWL3 0 18f $ wire load
Cw_rwl4 RWL4 0 18f $ wire load
Cw_rwl5 RWL5 0 18f $ wire load
Cw_rwl6 RWL6 0 18f $ wire load
Cw_rwl7 RWL7 0 18f $ wire load
Cw_rwl8 RWL8 0 18f $ wire load
Cw_rwl9 RWL9 0 18f $ wire load
Cw_rwl10 RWL10 0 18f $ wire load
Cw_rwl11 RWL11 0 18f $ wire load
Cw_rwl12 RWL12 0 18f $ wire load
Cw_rwl13 RWL13 0 18f $ wire load
Cw_rwl14 RWL14 0 18f $ wire load
Cw_rwl15 RWL15 0 18f $ wire load
XMrl0 0 RWL0 0 0 sg13_lv_nmos w=3.6u l=0.13u
XMrl1 0 RWL1 0 0 sg13_lv_nmos w=3.6u l=0.13u
XMrl2 0 RWL2 0 0 sg13_lv_nmos w=3.6u l=0.13u
XMrl3 0 RWL3 0 0 sg13_lv_nmos w=3.6u l=0.13u
XMrl4 0 RWL4 0 0 sg13_lv_nmos w=3.6u l=0.13u
XMrl5 0 RWL5 0 0 sg13_lv_nmos w=3.6u l=0.13u
XMrl6 0 RWL6 0 0 sg13_lv_nmos w=3.6u l=0.13u
XMrl7 0 RWL7 0 0 sg13_lv_nmos w=3.6u l=0.13u
XMrl8 0 RWL8 0 0 sg13_lv_nmos w=3.6u l=0.13u
XMrl9 0 RWL9 0 0 sg13_lv_nmos w=3.6u l=0.13u
XMrl10 0 RWL10 0 0 sg13_lv_nmos w=3.6u l=0.13u
XMrl11 0 RWL11 0 0 sg13_lv_nmos w=3.6u l=0.13u
XMrl12 0 RWL12 0 0 sg13_lv_nmos w=3.6u l=0.13u
XMrl13 0 RWL13 0 0 sg13_lv_nmos w=3.6u l=0.13u
XMrl14 0 RWL14 0 0 sg13_lv_nmos w=3.6u l=0.13u
XMrl15 0 RWL15 0 0 sg13_lv_nmos w=3.6u l=0.13u

* local write wordline loads
* Only the wordlines of words 1 to 3 get a wire load here, four drawn
* columns at 3.0 fF each. Those of word 0 cross the four columns of the
* slice, whose extraction carries the wire.
Cw_wwl1 WWL1 0 12f $ wire load
Cw_wwl2 WWL2 0 12f $ wire load
Cw_wwl3 WWL3 0 12f $ wire load
Cw_wwl5 WWL5 0 12f $ wire load
Cw_wwl6 WWL6 0 12f $ wire load
Cw_wwl7 WWL7 0 12f $ wire load
Cw_wwl9 WWL9 0 12f $ wire load
Cw_wwl10 WWL10 0 12f $ wire load
Cw_wwl11 WWL11 0 12f $ wire load
Cw_wwl13 WWL13 0 12f $ wire load
Cw_wwl14 WWL14 0 12f $ wire load
Cw_wwl15 WWL15 0 12f $ wire load
Cw_wwl17 WWL17 0 12f $ wire load
Cw_wwl18 WWL18 0 12f $ wire load
Cw_wwl19 WWL19 0 12f $ wire load
Cw_wwl21 WWL21 0 12f $ wire load
Cw_wwl22 WWL22 0 12f $ wire load
Cw_wwl23 WWL23 0 12f $ wire load
Cw_wwl25 WWL25 0 12f $ wire load
Cw_wwl26 WWL26 0 12f $ wire load
Cw_wwl27 WWL27 0 12f $ wire load
Cw_wwl29 WWL29 0 12f $ wire load
Cw_wwl30 WWL30 0 12f $ wire load
Cw_wwl31 WWL31 0 12f $ wire load
Cw_wwl33 WWL33 0 12f $ wire load
Cw_wwl34 WWL34 0 12f $ wire load
Cw_wwl35 WWL35 0 12f $ wire load
Cw_wwl37 WWL37 0 12f $ wire load
Cw_wwl38 WWL38 0 12f $ wire load
Cw_wwl39 WWL39 0 12f $ wire load
Cw_wwl41 WWL41 0 12f $ wire load
Cw_wwl42 WWL42 0 12f $ wire load
Cw_wwl43 WWL43 0 12f $ wire load
Cw_wwl45 WWL45 0 12f $ wire load
Cw_wwl46 WWL46 0 12f $ wire load
Cw_wwl47 WWL47 0 12f $ wire load
Cw_wwl49 WWL49 0 12f $ wire load
Cw_wwl50 WWL50 0 12f $ wire load
Cw_wwl51 WWL51 0 12f $ wire load
Cw_wwl53 WWL53 0 12f $ wire load
Cw_wwl54 WWL54 0 12f $ wire load
Cw_wwl55 WWL55 0 12f $ wire load
Cw_wwl57 WWL57 0 12f $ wire load
Cw_wwl58 WWL58 0 12f $ wire load
Cw_wwl59 WWL59 0 12f $ wire load
Cw_wwl61 WWL61 0 12f $ wire load
Cw_wwl62 WWL62 0 12f $ wire load
Cw_wwl63 WWL63 0 12f $ wire load

* output loads, one standard-cell input each
Xload0 q0_load Q0 bench_vdd 0 sg13g2_inv_1
Xload1 q1_load Q1 bench_vdd 0 sg13g2_inv_1
Xload2 q2_load Q2 bench_vdd 0 sg13g2_inv_1
Xload3 q3_load Q3 bench_vdd 0 sg13g2_inv_1
Cw_q0 q0_load 0 2f $ wire load
Cw_q1 q1_load 0 2f $ wire load
Cw_q2 q2_load 0 2f $ wire load
Cw_q3 q3_load 0 2f $ wire load


* Nothing switches but the clock, the sleep entry and the wake, so the
* maximum step is long and the leakage windows are as long as those of the
* sleep bench.
* The charge of each clock edge is far larger than that of the sleep current
* over a period, so we tighten the charge tolerance to integrate it closely.
* Without it the sleep current moved by 3 % and the tt run stopped with
* "timestep too small" 1.5 ns after release.
.option chgtol=3e-15
.tran 1n {stop_ns*1e-9} 0 0.5n

.control
save v(CLK) v(VDDP) v(HDR_OFF) v(vpwr) i(vpwr) i(vcolumns)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata model_leakage.txt v(CLK) v(VDDP) v(HDR_OFF) v(vpwr) i(vpwr) i(vcolumns)
.endc
.end
