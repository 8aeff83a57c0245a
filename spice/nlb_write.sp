* nlb_write: write data registers and word-select enables
.subckt nlb_write CKB D0 D1 D2 D3 WEQ WAQ4 WAQ5 WD0 WD1 WD2 WD3
+ WSEL0 WSEL1 WSEL2 WSEL3 VPWR VDDP VSS

* input delays, for the hold time at the pins
Xdelay_d0 D0 d0_delayed VPWR VDDP VSS nlb_indelay
Xdelay_d1 D1 d1_delayed VPWR VDDP VSS nlb_indelay
Xdelay_d2 D2 d2_delayed VPWR VDDP VSS nlb_indelay
Xdelay_d3 D3 d3_delayed VPWR VDDP VSS nlb_indelay

* data registers, Q drives the column write drivers directly
Xreg_d0 d0_delayed CKB VSS WD0 wd0_b VPWR VDDP VSS nlb_dff
Xreg_d1 d1_delayed CKB VSS WD1 wd1_b VPWR VDDP VSS nlb_dff
Xreg_d2 d2_delayed CKB VSS WD2 wd2_b VPWR VDDP VSS nlb_dff
Xreg_d3 d3_delayed CKB VSS WD3 wd3_b VPWR VDDP VSS nlb_dff
Cw_wd0 WD0 VSS 10f $ wire load
Cw_wd1 WD1 VSS 10f $ wire load
Cw_wd2 WD2 VSS 10f $ wire load
Cw_wd3 WD3 VSS 10f $ wire load

* word address complements
XMwa4_p waq4_b WAQ4 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u $ two decoder gates
XMwa4_n waq4_b WAQ4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ two decoder gates
XMwa5_p waq5_b WAQ5 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u $ two decoder gates
XMwa5_n waq5_b WAQ5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ two decoder gates

* word select 0
XMsel0_p0 wsel0_b WEQ VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u $ one driver gate
XMsel0_p1 wsel0_b waq5_b VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u $ one driver gate
XMsel0_p2 wsel0_b waq4_b VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u $ one driver gate
XMsel0_n0 wsel0_b WEQ wsel0_s1 VSS sg13_lv_nmos w=0.4u l=0.13u $ three in series
XMsel0_n1 wsel0_s1 waq5_b wsel0_s2 VSS sg13_lv_nmos w=0.4u l=0.13u $ three in series
XMsel0_n2 wsel0_s2 waq4_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ three in series
XMsel0_dp WSEL0 wsel0_b VDDP VPWR sg13_lv_pmos w=0.8u l=0.13u $ 8 enable gates and 10 fF, settles in the high phase
XMsel0_dn WSEL0 wsel0_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ as above
Cw_wsel0 WSEL0 VSS 10f $ wire load

* word select 1
XMsel1_p0 wsel1_b WEQ VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u $ one driver gate
XMsel1_p1 wsel1_b waq5_b VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u $ one driver gate
XMsel1_p2 wsel1_b WAQ4 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u $ one driver gate
XMsel1_n0 wsel1_b WEQ wsel1_s1 VSS sg13_lv_nmos w=0.4u l=0.13u $ three in series
XMsel1_n1 wsel1_s1 waq5_b wsel1_s2 VSS sg13_lv_nmos w=0.4u l=0.13u $ three in series
XMsel1_n2 wsel1_s2 WAQ4 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ three in series
XMsel1_dp WSEL1 wsel1_b VDDP VPWR sg13_lv_pmos w=0.8u l=0.13u $ 8 enable gates and 10 fF, settles in the high phase
XMsel1_dn WSEL1 wsel1_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ as above
Cw_wsel1 WSEL1 VSS 10f $ wire load

* word select 2
XMsel2_p0 wsel2_b WEQ VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u $ one driver gate
XMsel2_p1 wsel2_b WAQ5 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u $ one driver gate
XMsel2_p2 wsel2_b waq4_b VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u $ one driver gate
XMsel2_n0 wsel2_b WEQ wsel2_s1 VSS sg13_lv_nmos w=0.4u l=0.13u $ three in series
XMsel2_n1 wsel2_s1 WAQ5 wsel2_s2 VSS sg13_lv_nmos w=0.4u l=0.13u $ three in series
XMsel2_n2 wsel2_s2 waq4_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ three in series
XMsel2_dp WSEL2 wsel2_b VDDP VPWR sg13_lv_pmos w=0.8u l=0.13u $ 8 enable gates and 10 fF, settles in the high phase
XMsel2_dn WSEL2 wsel2_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ as above
Cw_wsel2 WSEL2 VSS 10f $ wire load

* word select 3
XMsel3_p0 wsel3_b WEQ VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u $ one driver gate
XMsel3_p1 wsel3_b WAQ5 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u $ one driver gate
XMsel3_p2 wsel3_b WAQ4 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u $ one driver gate
XMsel3_n0 wsel3_b WEQ wsel3_s1 VSS sg13_lv_nmos w=0.4u l=0.13u $ three in series
XMsel3_n1 wsel3_s1 WAQ5 wsel3_s2 VSS sg13_lv_nmos w=0.4u l=0.13u $ three in series
XMsel3_n2 wsel3_s2 WAQ4 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ three in series
XMsel3_dp WSEL3 wsel3_b VDDP VPWR sg13_lv_pmos w=0.8u l=0.13u $ 8 enable gates and 10 fF, settles in the high phase
XMsel3_dn WSEL3 wsel3_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ as above
Cw_wsel3 WSEL3 VSS 10f $ wire load

.ends nlb_write
