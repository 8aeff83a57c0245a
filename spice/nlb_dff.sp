* nlb_dff: static master-slave register with asynchronous clear
.subckt nlb_dff D CK CLR Q QB VPWR VDDP VSS

* input buffer, so the pin sees a gate
XMdin_p db D VDDP VPWR sg13_lv_pmos w=0.22u l=0.13u $ minimum, only the master gate to drive
XMdin_n db D VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum

* local clock inversion
XMckn_p ckn CK VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u $ four gates of load, kept fast to shorten the phase overlap
XMckn_n ckn CK VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ as above

* master, open while CK is low
* CLR also clears the master, so a clear released at either clock edge leaves Q low
XMmin_n db ckn master VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
XMmin_p db CK master VPWR sg13_lv_pmos w=0.15u l=0.13u $ minimum
XMmas_pc master_mid CLR VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u $ series pair, internal node only
XMmas_pm master_b master master_mid VPWR sg13_lv_pmos w=0.3u l=0.13u $ as above
XMmas_nm master_b master VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
XMmas_nc master_b CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
XMmfb_p master_f master_b VDDP VPWR sg13_lv_pmos w=0.6u l=0.13u $ must beat the output inverter through the slave hold gate at the clock edge
XMmfb_n master_f master_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ as above
XMmhold_n master_f CK master VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holding only
XMmhold_p master_f ckn master VPWR sg13_lv_pmos w=0.15u l=0.13u $ minimum, holding only

* slave, open while CK is high
XMsin_n master_f CK slave VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
XMsin_p master_f ckn slave VPWR sg13_lv_pmos w=0.15u l=0.13u $ minimum

* output NOR, CLR forces Q low at once
XMq_pc q_mid CLR VDDP VPWR sg13_lv_pmos w=0.4u l=0.13u $ series pair sized for about 15 fF on Q
XMq_ps Q slave q_mid VPWR sg13_lv_pmos w=0.4u l=0.13u $ as above
XMq_ns Q slave VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ about 15 fF on Q
XMq_nc Q CLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ clears against the slave hold path
XMqb_p QB Q VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u $ a few decoder gates on QB
XMqb_n QB Q VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ as above
XMshold_n QB ckn slave VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holding only
XMshold_p QB CK slave VPWR sg13_lv_pmos w=0.15u l=0.13u $ minimum, holding only

.ends nlb_dff
