* nlb_dff: static master-slave register with asynchronous clear
* Both latches take data through clocked inverters, so nothing can drive
* back into the master, and every clock stack holds a device that switches
* off on the early side of the edge in series with one that switches on
* on the late side. The late side is c2 and c3 behind a deliberately slow
* c2 inverter, so the closing latch is off before the other one opens.
* Every clocked device is near minimum because the clock phases swing every
* cycle, and only the output stage is sized for its load.
.subckt nlb_dff D CK CLR Q QB VPWR VDDP VSS

* local clock phases
XMc1_p c1 CK VDDP VPWR sg13_lv_pmos w=0.2u l=0.13u $ quick rise ahead of the slow c2 fall
XMc1_n c1 CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, light load
XMc2_p c2 c1 VDDP VPWR sg13_lv_pmos w=0.15u l=0.13u $ minimum and weak, sets the gap at the rising edge
XMc2_n c2 c1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u $ slow on purpose, sets the gap at the falling edge
XMc3_p c3 c2 VDDP VPWR sg13_lv_pmos w=0.15u l=0.13u $ minimum, two stack gates
XMc3_n c3 c2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as above

* master input, open while CK and c2 are low
XMmin_pd mp1 D VDDP VPWR sg13_lv_pmos w=0.15u l=0.13u $ minimum, the master node is light
XMmin_pc mp2 CK mp1 VPWR sg13_lv_pmos w=0.15u l=0.13u $ as above
XMmin_pl master c2 mp2 VPWR sg13_lv_pmos w=0.15u l=0.13u $ as above
XMmin_nl master c3 mn2 VSS sg13_lv_nmos w=0.15u l=0.13u $ as above
XMmin_nc mn2 c1 mn1 VSS sg13_lv_nmos w=0.15u l=0.13u $ as above
XMmin_nd mn1 D VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as above

* master loop, CLR also clears the master, so a clear released at either
* clock edge leaves Q low
XMmas_pc master_mid CLR VDDP VPWR sg13_lv_pmos w=0.15u l=0.13u $ minimum, drives only the slave stack gates
XMmas_pm master_b master master_mid VPWR sg13_lv_pmos w=0.15u l=0.13u $ as above
XMmas_nm master_b master VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as above
XMmas_nc master_b CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as above
XMmkp_d mk_p master_b VDDP VPWR sg13_lv_pmos w=0.15u l=0.13u $ minimum, holding only
XMmkp_c master c1 mk_p VPWR sg13_lv_pmos w=0.15u l=0.13u $ minimum, holding only
XMmkn_c master CK mk_n VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holding only
XMmkn_d mk_n master_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holding only

* slave input, open while CK and c2 are high
XMsin_pd sp1 master_b VDDP VPWR sg13_lv_pmos w=0.25u l=0.13u $ three in series, sets the Q fall at ss
XMsin_pc sp2 c1 sp1 VPWR sg13_lv_pmos w=0.25u l=0.13u $ as above
XMsin_pl slave c3 sp2 VPWR sg13_lv_pmos w=0.25u l=0.13u $ as above
XMsin_nl slave c2 sn2 VSS sg13_lv_nmos w=0.2u l=0.13u $ three in series into the output NOR
XMsin_nc sn2 CK sn1 VSS sg13_lv_nmos w=0.2u l=0.13u $ as above
XMsin_nd sn1 master_b VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ as above

* output NOR, CLR forces Q low at once
XMq_pc q_mid CLR VDDP VPWR sg13_lv_pmos w=0.7u l=0.13u $ series pair for about 15 fF on Q
XMq_ps Q slave q_mid VPWR sg13_lv_pmos w=0.7u l=0.13u $ as above
XMq_ns Q slave VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ about 15 fF on Q
XMq_nc Q CLR VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ clear only, Q low well inside the clamp time
XMqb_p QB Q VDDP VPWR sg13_lv_pmos w=0.4u l=0.13u $ a few decoder gates on QB
XMqb_n QB Q VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ as above

* slave keeper
XMskp_d sk_p Q VDDP VPWR sg13_lv_pmos w=0.15u l=0.13u $ minimum, holding only
XMskp_c slave CK sk_p VPWR sg13_lv_pmos w=0.15u l=0.13u $ minimum, holding only
XMskn_c slave c1 sk_n VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holding only
XMskn_d sk_n Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holding only

.ends nlb_dff
