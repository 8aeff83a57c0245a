* slice: sense-enable and write-pulse margins of one column group under mismatch
.param period_ns=10
.csparam period={period_ns*1e-9}
.csparam supply={vdd}

* supplies
Vpwr vpwr 0 {vdd}
Vbench bench_vdd 0 {vdd}

* sequencer outputs, awake: header on, clamps off, READY high
Vhdr_off hdr_off_source 0 pwl(
+ 0 0
+ )
Xhdr_off_driver HDR_OFF hdr_off_source vpwr 0 sg13g2_buf_2
Vclamp_in clamp_in_source 0 pwl(
+ 0 0
+ )
Xclamp_in_driver CLAMP_IN clamp_in_source vpwr 0 sg13g2_buf_2
Vready ready_source 0 pwl(
+ 0 {vdd}
+ )
Xready_driver READY ready_source vpwr 0 sg13g2_buf_2

* pins
* Edge E0 at half a period reads word 16 (group 1, no column here, so Q = 0000)
* and writes 1111 into word 15 (row 15, group 0), whose cells all hold 0.
* Edge E1 reads word 15 back after the group change.
Vclk clk_source 0 pulse(0 {vdd} {period_ns*0.5e-9} 100e-12 100e-12 {period_ns*0.5e-9-100e-12} {period_ns*1e-9})
Xclk_driver CLK clk_source bench_vdd 0 sg13g2_buf_2
Vre re_source 0 pwl(
+ 0 {vdd}
+ )
Xre_driver RE re_source bench_vdd 0 sg13g2_buf_2
Vra0 ra0_source 0 pwl(
+ 0 0
+ {period_ns*0.5e-9+2e-10} 0
+ {period_ns*0.5e-9+3e-10} {vdd}
+ )
Xra0_driver RA0 ra0_source bench_vdd 0 sg13g2_buf_2
Vra1 ra1_source 0 pwl(
+ 0 0
+ {period_ns*0.5e-9+2e-10} 0
+ {period_ns*0.5e-9+3e-10} {vdd}
+ )
Xra1_driver RA1 ra1_source bench_vdd 0 sg13g2_buf_2
Vra2 ra2_source 0 pwl(
+ 0 0
+ {period_ns*0.5e-9+2e-10} 0
+ {period_ns*0.5e-9+3e-10} {vdd}
+ )
Xra2_driver RA2 ra2_source bench_vdd 0 sg13g2_buf_2
Vra3 ra3_source 0 pwl(
+ 0 0
+ {period_ns*0.5e-9+2e-10} 0
+ {period_ns*0.5e-9+3e-10} {vdd}
+ )
Xra3_driver RA3 ra3_source bench_vdd 0 sg13g2_buf_2
Vra4 ra4_source 0 pwl(
+ 0 {vdd}
+ {period_ns*0.5e-9+2e-10} {vdd}
+ {period_ns*0.5e-9+3e-10} 0
+ )
Xra4_driver RA4 ra4_source bench_vdd 0 sg13g2_buf_2
Vra5 ra5_source 0 pwl(
+ 0 0
+ )
Xra5_driver RA5 ra5_source bench_vdd 0 sg13g2_buf_2
Vwe we_source 0 pwl(
+ 0 {vdd}
+ {period_ns*0.5e-9+2e-10} {vdd}
+ {period_ns*0.5e-9+3e-10} 0
+ )
Xwe_driver WE we_source bench_vdd 0 sg13g2_buf_2
Vwa0 wa0_source 0 pwl(
+ 0 {vdd}
+ )
Xwa0_driver WA0 wa0_source bench_vdd 0 sg13g2_buf_2
Vwa1 wa1_source 0 pwl(
+ 0 {vdd}
+ )
Xwa1_driver WA1 wa1_source bench_vdd 0 sg13g2_buf_2
Vwa2 wa2_source 0 pwl(
+ 0 {vdd}
+ )
Xwa2_driver WA2 wa2_source bench_vdd 0 sg13g2_buf_2
Vwa3 wa3_source 0 pwl(
+ 0 {vdd}
+ )
Xwa3_driver WA3 wa3_source bench_vdd 0 sg13g2_buf_2
Vwa4 wa4_source 0 pwl(
+ 0 0
+ )
Xwa4_driver WA4 wa4_source bench_vdd 0 sg13g2_buf_2
Vwa5 wa5_source 0 pwl(
+ 0 0
+ )
Xwa5_driver WA5 wa5_source bench_vdd 0 sg13g2_buf_2
Vd0 d0_source 0 pwl(
+ 0 {vdd}
+ )
Xd0_driver D0 d0_source bench_vdd 0 sg13g2_buf_2
Vd1 d1_source 0 pwl(
+ 0 {vdd}
+ )
Xd1_driver D1 d1_source bench_vdd 0 sg13g2_buf_2
Vd2 d2_source 0 pwl(
+ 0 {vdd}
+ )
Xd2_driver D2 d2_source bench_vdd 0 sg13g2_buf_2
Vd3 d3_source 0 pwl(
+ 0 {vdd}
+ )
Xd3_driver D3 d3_source bench_vdd 0 sg13g2_buf_2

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
* ignores and which makes a group-1 read return 0000.
Xreadout REN RAQ4 RAQ5
+ SO0 0 0 0 SO4 0 0 0 SO8 0 0 0 SO12 0 0 0
+ CLAMP PCHB0 PCHB1 PCHB2 PCHB3 SLSEL0 SLSEL1 SLSEL2 SLSEL3 Q0 Q1 Q2 Q3 vpwr VDDP 0 nlb_readout

* columns of group 0, one per bit
xcol0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL4 WWL8 WWL12 WWL16 WWL20 WWL24 WWL28 WWL32 WWL36 WWL40 WWL44 WWL48 WWL52 WWL56 WWL60
+ PCHB0 SLSEL0 WD0 WSEL0 SO0 vpwr VDDP 0 nlb_column
xcol4 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL4 WWL8 WWL12 WWL16 WWL20 WWL24 WWL28 WWL32 WWL36 WWL40 WWL44 WWL48 WWL52 WWL56 WWL60
+ PCHB0 SLSEL0 WD1 WSEL0 SO4 vpwr VDDP 0 nlb_column
xcol8 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL4 WWL8 WWL12 WWL16 WWL20 WWL24 WWL28 WWL32 WWL36 WWL40 WWL44 WWL48 WWL52 WWL56 WWL60
+ PCHB0 SLSEL0 WD2 WSEL0 SO8 vpwr VDDP 0 nlb_column
xcol12 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL4 WWL8 WWL12 WWL16 WWL20 WWL24 WWL28 WWL32 WWL36 WWL40 WWL44 WWL48 WWL52 WWL56 WWL60
+ PCHB0 SLSEL0 WD3 WSEL0 SO12 vpwr VDDP 0 nlb_column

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

* write bitlines as left by an earlier write of 0
.ic v(xcol0.wbl)=0 v(xcol0.wblb)={vdd}
.ic v(xcol4.wbl)=0 v(xcol4.wblb)={vdd}
.ic v(xcol8.wbl)=0 v(xcol8.wblb)={vdd}
.ic v(xcol12.wbl)=0 v(xcol12.wblb)={vdd}

* every cell holds 0
.ic v(xcol0.xcell0.q)=0 v(xcol0.xcell0.qb)={vdd} v(xcol4.xcell0.q)=0 v(xcol4.xcell0.qb)={vdd} v(xcol8.xcell0.q)=0 v(xcol8.xcell0.qb)={vdd} v(xcol12.xcell0.q)=0 v(xcol12.xcell0.qb)={vdd}
.ic v(xcol0.xcell1.q)=0 v(xcol0.xcell1.qb)={vdd} v(xcol4.xcell1.q)=0 v(xcol4.xcell1.qb)={vdd} v(xcol8.xcell1.q)=0 v(xcol8.xcell1.qb)={vdd} v(xcol12.xcell1.q)=0 v(xcol12.xcell1.qb)={vdd}
.ic v(xcol0.xcell2.q)=0 v(xcol0.xcell2.qb)={vdd} v(xcol4.xcell2.q)=0 v(xcol4.xcell2.qb)={vdd} v(xcol8.xcell2.q)=0 v(xcol8.xcell2.qb)={vdd} v(xcol12.xcell2.q)=0 v(xcol12.xcell2.qb)={vdd}
.ic v(xcol0.xcell3.q)=0 v(xcol0.xcell3.qb)={vdd} v(xcol4.xcell3.q)=0 v(xcol4.xcell3.qb)={vdd} v(xcol8.xcell3.q)=0 v(xcol8.xcell3.qb)={vdd} v(xcol12.xcell3.q)=0 v(xcol12.xcell3.qb)={vdd}
.ic v(xcol0.xcell4.q)=0 v(xcol0.xcell4.qb)={vdd} v(xcol4.xcell4.q)=0 v(xcol4.xcell4.qb)={vdd} v(xcol8.xcell4.q)=0 v(xcol8.xcell4.qb)={vdd} v(xcol12.xcell4.q)=0 v(xcol12.xcell4.qb)={vdd}
.ic v(xcol0.xcell5.q)=0 v(xcol0.xcell5.qb)={vdd} v(xcol4.xcell5.q)=0 v(xcol4.xcell5.qb)={vdd} v(xcol8.xcell5.q)=0 v(xcol8.xcell5.qb)={vdd} v(xcol12.xcell5.q)=0 v(xcol12.xcell5.qb)={vdd}
.ic v(xcol0.xcell6.q)=0 v(xcol0.xcell6.qb)={vdd} v(xcol4.xcell6.q)=0 v(xcol4.xcell6.qb)={vdd} v(xcol8.xcell6.q)=0 v(xcol8.xcell6.qb)={vdd} v(xcol12.xcell6.q)=0 v(xcol12.xcell6.qb)={vdd}
.ic v(xcol0.xcell7.q)=0 v(xcol0.xcell7.qb)={vdd} v(xcol4.xcell7.q)=0 v(xcol4.xcell7.qb)={vdd} v(xcol8.xcell7.q)=0 v(xcol8.xcell7.qb)={vdd} v(xcol12.xcell7.q)=0 v(xcol12.xcell7.qb)={vdd}
.ic v(xcol0.xcell8.q)=0 v(xcol0.xcell8.qb)={vdd} v(xcol4.xcell8.q)=0 v(xcol4.xcell8.qb)={vdd} v(xcol8.xcell8.q)=0 v(xcol8.xcell8.qb)={vdd} v(xcol12.xcell8.q)=0 v(xcol12.xcell8.qb)={vdd}
.ic v(xcol0.xcell9.q)=0 v(xcol0.xcell9.qb)={vdd} v(xcol4.xcell9.q)=0 v(xcol4.xcell9.qb)={vdd} v(xcol8.xcell9.q)=0 v(xcol8.xcell9.qb)={vdd} v(xcol12.xcell9.q)=0 v(xcol12.xcell9.qb)={vdd}
.ic v(xcol0.xcell10.q)=0 v(xcol0.xcell10.qb)={vdd} v(xcol4.xcell10.q)=0 v(xcol4.xcell10.qb)={vdd} v(xcol8.xcell10.q)=0 v(xcol8.xcell10.qb)={vdd} v(xcol12.xcell10.q)=0 v(xcol12.xcell10.qb)={vdd}
.ic v(xcol0.xcell11.q)=0 v(xcol0.xcell11.qb)={vdd} v(xcol4.xcell11.q)=0 v(xcol4.xcell11.qb)={vdd} v(xcol8.xcell11.q)=0 v(xcol8.xcell11.qb)={vdd} v(xcol12.xcell11.q)=0 v(xcol12.xcell11.qb)={vdd}
.ic v(xcol0.xcell12.q)=0 v(xcol0.xcell12.qb)={vdd} v(xcol4.xcell12.q)=0 v(xcol4.xcell12.qb)={vdd} v(xcol8.xcell12.q)=0 v(xcol8.xcell12.qb)={vdd} v(xcol12.xcell12.q)=0 v(xcol12.xcell12.qb)={vdd}
.ic v(xcol0.xcell13.q)=0 v(xcol0.xcell13.qb)={vdd} v(xcol4.xcell13.q)=0 v(xcol4.xcell13.qb)={vdd} v(xcol8.xcell13.q)=0 v(xcol8.xcell13.qb)={vdd} v(xcol12.xcell13.q)=0 v(xcol12.xcell13.qb)={vdd}
.ic v(xcol0.xcell14.q)=0 v(xcol0.xcell14.qb)={vdd} v(xcol4.xcell14.q)=0 v(xcol4.xcell14.qb)={vdd} v(xcol8.xcell14.q)=0 v(xcol8.xcell14.qb)={vdd} v(xcol12.xcell14.q)=0 v(xcol12.xcell14.qb)={vdd}
.ic v(xcol0.xcell15.q)=0 v(xcol0.xcell15.qb)={vdd} v(xcol4.xcell15.q)=0 v(xcol4.xcell15.qb)={vdd} v(xcol8.xcell15.q)=0 v(xcol8.xcell15.qb)={vdd} v(xcol12.xcell15.q)=0 v(xcol12.xcell15.qb)={vdd}

.tran 50p {period_ns*2.1e-9} 0 {period_ns*1e-11}
.save v(VDDP) v(CLK) v(REN) v(RWL15) v(WWL60) v(xreadout.sae)
+ v(SO0) v(SO4) v(SO8) v(SO12) v(Q0) v(Q1) v(Q2) v(Q3)
+ v(xreadout.mux0) v(xreadout.mux1) v(xreadout.mux2) v(xreadout.mux3)
+ v(xcol0.xcell15.q) v(xcol4.xcell15.q) v(xcol8.xcell15.q) v(xcol12.xcell15.q)
+ v(xcol0.xcell15.qb) v(xcol4.xcell15.qb) v(xcol8.xcell15.qb) v(xcol12.xcell15.qb)

.control
run
rusage all

let e0 = 0.5*period
let e1 = 1.5*period
let cell_half = supply/2

* A failed meas keeps the old value, so each one is checked against a
* sentinel and a failure ends the run without a figure.
let vddp_level = -1
meas tran vddp_level find v(VDDP) at=$&e0
if vddp_level < 0
  echo "slice: no VDDP level"
  quit 1
end
let half = vddp_level/2

* write at E0
let wwl_rise = -1
meas tran wwl_rise when v(WWL60)=$&half rise=1 from=$&e0
let wwl_fall = -1
meas tran wwl_fall when v(WWL60)=$&half fall=1 from=$&e0
if wwl_rise < 0 or wwl_fall < 0
  echo "slice: no write wordline pulse"
  quit 1
end
let flip_last = -1
let q_up = -1
meas tran q_up when v(xcol0.xcell15.q)=$&cell_half rise=1 from=$&e0
let qb_down = -1
meas tran qb_down when v(xcol0.xcell15.qb)=$&cell_half fall=1 from=$&e0
if q_up < 0 or qb_down < 0
  echo "slice: cell of column 0 did not flip"
  quit 1
end
let flip_last = max(flip_last, max(q_up, qb_down))
let q_up = -1
meas tran q_up when v(xcol4.xcell15.q)=$&cell_half rise=1 from=$&e0
let qb_down = -1
meas tran qb_down when v(xcol4.xcell15.qb)=$&cell_half fall=1 from=$&e0
if q_up < 0 or qb_down < 0
  echo "slice: cell of column 4 did not flip"
  quit 1
end
let flip_last = max(flip_last, max(q_up, qb_down))
let q_up = -1
meas tran q_up when v(xcol8.xcell15.q)=$&cell_half rise=1 from=$&e0
let qb_down = -1
meas tran qb_down when v(xcol8.xcell15.qb)=$&cell_half fall=1 from=$&e0
if q_up < 0 or qb_down < 0
  echo "slice: cell of column 8 did not flip"
  quit 1
end
let flip_last = max(flip_last, max(q_up, qb_down))
let q_up = -1
meas tran q_up when v(xcol12.xcell15.q)=$&cell_half rise=1 from=$&e0
let qb_down = -1
meas tran qb_down when v(xcol12.xcell15.qb)=$&cell_half fall=1 from=$&e0
if q_up < 0 or qb_down < 0
  echo "slice: cell of column 12 did not flip"
  quit 1
end
let flip_last = max(flip_last, max(q_up, qb_down))

* reads at E0 and E1
let sae_e0 = -1
meas tran sae_e0 when v(xreadout.sae)=$&half rise=1 from=$&e0
let sae_e1 = -1
meas tran sae_e1 when v(xreadout.sae)=$&half rise=1 from=$&e1
if sae_e0 < 0 or sae_e1 < e1
  echo "slice: no sense enable"
  quit 1
end
let so_last = -1
let so_up = -1
meas tran so_up when v(SO0)=$&half rise=1 from=$&e1
if so_up < 0
  echo "slice: sense inverter of column 0 did not trip"
  quit 1
end
let so_last = max(so_last, so_up)
let so_up = -1
meas tran so_up when v(SO4)=$&half rise=1 from=$&e1
if so_up < 0
  echo "slice: sense inverter of column 4 did not trip"
  quit 1
end
let so_last = max(so_last, so_up)
let so_up = -1
meas tran so_up when v(SO8)=$&half rise=1 from=$&e1
if so_up < 0
  echo "slice: sense inverter of column 8 did not trip"
  quit 1
end
let so_last = max(so_last, so_up)
let so_up = -1
meas tran so_up when v(SO12)=$&half rise=1 from=$&e1
if so_up < 0
  echo "slice: sense inverter of column 12 did not trip"
  quit 1
end
let so_last = max(so_last, so_up)

* mux outputs at the register inputs
* The last rise is taken, so an early glitch cannot stand in for the data.
* The four registers clock on xreadout.sae itself, where sae_e1 is taken.
let mux_last = -1
foreach bit 0 1 2 3
  let mux_up = -1
  meas tran mux_up when v(xreadout.mux$bit)=$&half rise=last from=$&e1
  if mux_up < e1
    echo "slice: mux output of bit $bit did not rise"
    quit 1
  end
  let mux_last = max(mux_last, mux_up)
end

* Q must hold 0000 from the E0 read and 1111 from the E1 read. Each is
* checked from half a period after its edge, the read access limit at
* 100 MHz, until the next capture or the end of the run.
let errors = 0
let after_e0 = e0 + 0.5*period
let after_e1 = e1 + 0.5*period
let q_end = 2.1*period
foreach bit 0 1 2 3
  let q_high = -1
  meas tran q_high max v(Q$bit) from=$&after_e0 to=$&sae_e1
  let q_low = -1
  meas tran q_low min v(Q$bit) from=$&after_e1 to=$&q_end
  if q_high < -0.5 or q_low < -0.5
    echo "slice: no Q$bit levels"
    quit 1
  end
  if q_high > cell_half
    let errors = errors + 1
  end
  if q_low < cell_half
    let errors = errors + 1
  end
end

let read_margin_ps = 1e12*(sae_e1 - mux_last)
let sense_margin_ps = 1e12*(sae_e1 - so_last)
let write_margin_ps = 1e12*(wwl_fall - flip_last)
let write_pulse_ps = 1e12*(wwl_fall - wwl_rise)
echo "read_margin_ps = $&read_margin_ps"
echo "sense_margin_ps = $&sense_margin_ps"
echo "write_margin_ps = $&write_margin_ps"
echo "errors = $&errors"
echo "write_pulse_ps = $&write_pulse_ps"
quit 0
.endc

.end
