* nlb_indelay: input delay ahead of a register, for the input hold time
.subckt nlb_indelay A Y VPWR VDDP VSS
XMin_p a_b A VDDP VPWR sg13_lv_pmos w=0.15u l=0.13u $ minimum, the only pin load
XMin_n a_b A VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as above
XMout_p Y a_b VDDP VPWR sg13_lv_pmos w=0.15u l=0.7u $ long channel, sets the delay of a rising pin
XMout_n Y a_b VSS VSS sg13_lv_nmos w=0.15u l=1.4u $ long channel, sets the delay of a falling pin
.ends nlb_indelay
