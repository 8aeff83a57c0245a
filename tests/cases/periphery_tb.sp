* Periphery testbench: nlb_rowdec and nlb_write with pin drivers and wordline loads

* Run from tests/cases. For another corner, change the library sections and the parameters.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 period=10n toggle=0
.temp 27

.include ../../spice/nlb_dff.sp
.include ../../spice/nlb_indelay.sp
.include ../../spice/nlb_rowdec.sp
.include ../../spice/nlb_write.sp
.option method=gear

* supplies, VDDP through the header resistance
Vdd vdd 0 {vdd}
Vhdr vdd_hdr 0 {vdd}
Rhdr vdd_hdr vddp 60
Cdecouple vddp 0 2p
Vreg vddp_reg 0 {vdd}

* clock, edge k at k periods
Vclk clk_src 0 PULSE(0 {vdd} {period-50p} 100p 100p {period/2-100p} {period})
Xclk_buf clk clk_src vdd 0 sg13g2_buf_2

* clamp, on across edges 11 and 12, off in the low phase after edge 12
Vclamp clamp_src 0 PWL(0 0 {10*period+0.2n} 0 {10*period+0.3n} {vdd} {12.5*period} {vdd} {12.5*period+0.1n} 0)
Xclamp_buf clamp clamp_src vdd 0 sg13g2_buf_2

* inputs launched 200 ps after the previous edge; toggle=1 flips every input every cycle
Vre re_src 0 PWL(0 {vdd*(1*(1-toggle)+1*toggle)}
+ {1*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {1*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {2*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {2*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {3*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {3*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {4*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {4*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {5*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {5*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {6*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {6*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {7*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {7*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {8*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {8*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {9*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {9*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {10*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {10*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {11*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {11*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {12*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {12*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ )
Xre_buf re re_src vdd 0 sg13g2_buf_2
Vra0 ra0_src 0 PWL(0 {vdd*(0*(1-toggle)+0*toggle)}
+ {1*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {1*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {2*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {2*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {3*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {3*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {4*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {4*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {5*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {5*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {6*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {6*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {7*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {7*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {8*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {8*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {9*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {9*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {10*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {10*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {11*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {11*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {12*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {12*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ )
Xra0_buf ra0 ra0_src vdd 0 sg13g2_buf_2
Vra1 ra1_src 0 PWL(0 {vdd*(0*(1-toggle)+0*toggle)}
+ {1*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {1*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {2*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {2*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {3*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {3*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {4*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {4*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {5*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {5*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {6*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {6*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {7*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {7*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {8*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {8*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {9*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {9*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {10*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {10*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {11*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {11*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {12*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {12*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ )
Xra1_buf ra1 ra1_src vdd 0 sg13g2_buf_2
Vra2 ra2_src 0 PWL(0 {vdd*(0*(1-toggle)+0*toggle)}
+ {1*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {1*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {2*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {2*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {3*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {3*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {4*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {4*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {5*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {5*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {6*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {6*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {7*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {7*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {8*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {8*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {9*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {9*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {10*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {10*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {11*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {11*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {12*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {12*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ )
Xra2_buf ra2 ra2_src vdd 0 sg13g2_buf_2
Vra3 ra3_src 0 PWL(0 {vdd*(0*(1-toggle)+0*toggle)}
+ {1*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {1*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {2*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {2*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {3*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {3*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {4*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {4*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {5*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {5*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {6*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {6*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {7*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {7*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {8*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {8*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {9*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {9*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {10*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {10*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {11*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {11*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {12*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {12*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ )
Xra3_buf ra3 ra3_src vdd 0 sg13g2_buf_2
Vra4 ra4_src 0 PWL(0 {vdd*(0*(1-toggle)+0*toggle)}
+ {1*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {1*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {2*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {2*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {3*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {3*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {4*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {4*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {5*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {5*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {6*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {6*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {7*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {7*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {8*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {8*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {9*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {9*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {10*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {10*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {11*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {11*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {12*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {12*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ )
Xra4_buf ra4 ra4_src vdd 0 sg13g2_buf_2
Vra5 ra5_src 0 PWL(0 {vdd*(0*(1-toggle)+0*toggle)}
+ {1*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {1*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {2*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {2*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {3*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {3*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {4*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {4*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {5*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {5*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {6*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {6*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {7*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {7*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {8*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {8*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {9*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {9*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {10*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {10*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {11*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {11*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {12*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {12*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ )
Xra5_buf ra5 ra5_src vdd 0 sg13g2_buf_2
Vwe we_src 0 PWL(0 {vdd*(1*(1-toggle)+1*toggle)}
+ {1*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {1*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {2*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {2*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {3*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {3*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {4*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {4*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {5*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {5*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {6*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {6*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {7*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {7*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {8*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {8*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {9*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {9*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {10*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {10*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {11*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {11*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {12*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {12*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ )
Xwe_buf we we_src vdd 0 sg13g2_buf_2
Vwa0 wa0_src 0 PWL(0 {vdd*(0*(1-toggle)+1*toggle)}
+ {1*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {1*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {2*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {2*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {3*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {3*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {4*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {4*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {5*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {5*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {6*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {6*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {7*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {7*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {8*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {8*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {9*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {9*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {10*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {10*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {11*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {11*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {12*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {12*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ )
Xwa0_buf wa0 wa0_src vdd 0 sg13g2_buf_2
Vwa1 wa1_src 0 PWL(0 {vdd*(0*(1-toggle)+1*toggle)}
+ {1*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {1*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {2*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {2*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {3*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {3*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {4*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {4*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {5*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {5*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {6*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {6*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {7*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {7*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {8*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {8*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {9*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {9*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {10*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {10*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {11*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {11*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {12*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {12*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ )
Xwa1_buf wa1 wa1_src vdd 0 sg13g2_buf_2
Vwa2 wa2_src 0 PWL(0 {vdd*(0*(1-toggle)+1*toggle)}
+ {1*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {1*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {2*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {2*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {3*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {3*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {4*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {4*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {5*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {5*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {6*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {6*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {7*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {7*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {8*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {8*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {9*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {9*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {10*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {10*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {11*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {11*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {12*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {12*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ )
Xwa2_buf wa2 wa2_src vdd 0 sg13g2_buf_2
Vwa3 wa3_src 0 PWL(0 {vdd*(0*(1-toggle)+1*toggle)}
+ {1*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {1*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {2*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {2*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {3*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {3*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {4*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {4*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {5*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {5*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {6*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {6*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {7*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {7*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {8*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {8*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {9*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {9*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {10*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {10*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {11*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {11*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {12*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {12*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ )
Xwa3_buf wa3 wa3_src vdd 0 sg13g2_buf_2
Vwa4 wa4_src 0 PWL(0 {vdd*(0*(1-toggle)+1*toggle)}
+ {1*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {1*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {2*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {2*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {3*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {3*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {4*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {4*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {5*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {5*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {6*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {6*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {7*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {7*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {8*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {8*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {9*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {9*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {10*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {10*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {11*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {11*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {12*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {12*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ )
Xwa4_buf wa4 wa4_src vdd 0 sg13g2_buf_2
Vwa5 wa5_src 0 PWL(0 {vdd*(0*(1-toggle)+1*toggle)}
+ {1*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {1*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {2*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {2*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {3*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {3*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {4*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {4*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {5*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {5*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {6*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {6*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {7*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {7*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {8*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {8*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {9*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {9*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {10*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {10*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {11*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {11*period+0.3n} {vdd*(1*(1-toggle)+0*toggle)}
+ {12*period+0.2n} {vdd*(1*(1-toggle)+0*toggle)} {12*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ )
Xwa5_buf wa5 wa5_src vdd 0 sg13g2_buf_2
Vready ready_src 0 PWL(0 {vdd*(1*(1-toggle)+1*toggle)}
+ {1*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {1*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {2*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {2*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {3*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {3*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {4*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {4*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {5*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {5*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {6*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {6*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {7*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {7*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {8*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {8*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {9*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {9*period+0.3n} {vdd*(0*(1-toggle)+1*toggle)}
+ {10*period+0.2n} {vdd*(0*(1-toggle)+1*toggle)} {10*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {11*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {11*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {12*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {12*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ )
Xready_buf ready ready_src vdd 0 sg13g2_buf_2
Vd0 d0_src 0 PWL(0 {vdd*(1*(1-toggle)+1*toggle)}
+ {1*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {1*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {2*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {2*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {3*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {3*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {4*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {4*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {5*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {5*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {6*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {6*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {7*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {7*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {8*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {8*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {9*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {9*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {10*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {10*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {11*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {11*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {12*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {12*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ )
Xd0_buf d0 d0_src vdd 0 sg13g2_buf_2
Vd1 d1_src 0 PWL(0 {vdd*(0*(1-toggle)+0*toggle)}
+ {1*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {1*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {2*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {2*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {3*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {3*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {4*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {4*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {5*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {5*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {6*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {6*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {7*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {7*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {8*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {8*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {9*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {9*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {10*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {10*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {11*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {11*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {12*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {12*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ )
Xd1_buf d1 d1_src vdd 0 sg13g2_buf_2
Vd2 d2_src 0 PWL(0 {vdd*(1*(1-toggle)+1*toggle)}
+ {1*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {1*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {2*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {2*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {3*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {3*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {4*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {4*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {5*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {5*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {6*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {6*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {7*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {7*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {8*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {8*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {9*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {9*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {10*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {10*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {11*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {11*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {12*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {12*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ )
Xd2_buf d2 d2_src vdd 0 sg13g2_buf_2
Vd3 d3_src 0 PWL(0 {vdd*(0*(1-toggle)+0*toggle)}
+ {1*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {1*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {2*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {2*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {3*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {3*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {4*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {4*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {5*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {5*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {6*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {6*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {7*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {7*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {8*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {8*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {9*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {9*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {10*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {10*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ {11*period+0.2n} {vdd*(0*(1-toggle)+0*toggle)} {11*period+0.3n} {vdd*(1*(1-toggle)+1*toggle)}
+ {12*period+0.2n} {vdd*(1*(1-toggle)+1*toggle)} {12*period+0.3n} {vdd*(0*(1-toggle)+0*toggle)}
+ )
Xd3_buf d3 d3_src vdd 0 sg13g2_buf_2

* blocks under test
Xrowdec clk re ra0 ra1 ra2 ra3 ra4 ra5 we wa0 wa1 wa2 wa3 wa4 wa5 ready clamp
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11
+ wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24
+ wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37
+ wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50
+ wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63
+ ren raq4 raq5 weq waq4 waq5 ckb vdd vddp 0 nlb_rowdec
Xwrite ckb d0 d1 d2 d3 weq waq4 waq5 wd0 wd1 wd2 wd3 wsel0 wsel1 wsel2 wsel3 vdd vddp 0 nlb_write

* wordline loads: 16 read gates plus 8 fF, 8 pass gates plus 3 fF
Crwl0 rwl0 0 21f
Crwl1 rwl1 0 21f
Crwl2 rwl2 0 21f
Crwl3 rwl3 0 21f
Crwl4 rwl4 0 21f
Crwl5 rwl5 0 21f
Crwl6 rwl6 0 21f
Crwl7 rwl7 0 21f
Crwl8 rwl8 0 21f
Crwl9 rwl9 0 21f
Crwl10 rwl10 0 21f
Crwl11 rwl11 0 21f
Crwl12 rwl12 0 21f
Crwl13 rwl13 0 21f
Crwl14 rwl14 0 21f
Crwl15 rwl15 0 21f
Cwwl0 wwl0 0 8f
Cwwl1 wwl1 0 8f
Cwwl2 wwl2 0 8f
Cwwl3 wwl3 0 8f
Cwwl4 wwl4 0 8f
Cwwl5 wwl5 0 8f
Cwwl6 wwl6 0 8f
Cwwl7 wwl7 0 8f
Cwwl8 wwl8 0 8f
Cwwl9 wwl9 0 8f
Cwwl10 wwl10 0 8f
Cwwl11 wwl11 0 8f
Cwwl12 wwl12 0 8f
Cwwl13 wwl13 0 8f
Cwwl14 wwl14 0 8f
Cwwl15 wwl15 0 8f
Cwwl16 wwl16 0 8f
Cwwl17 wwl17 0 8f
Cwwl18 wwl18 0 8f
Cwwl19 wwl19 0 8f
Cwwl20 wwl20 0 8f
Cwwl21 wwl21 0 8f
Cwwl22 wwl22 0 8f
Cwwl23 wwl23 0 8f
Cwwl24 wwl24 0 8f
Cwwl25 wwl25 0 8f
Cwwl26 wwl26 0 8f
Cwwl27 wwl27 0 8f
Cwwl28 wwl28 0 8f
Cwwl29 wwl29 0 8f
Cwwl30 wwl30 0 8f
Cwwl31 wwl31 0 8f
Cwwl32 wwl32 0 8f
Cwwl33 wwl33 0 8f
Cwwl34 wwl34 0 8f
Cwwl35 wwl35 0 8f
Cwwl36 wwl36 0 8f
Cwwl37 wwl37 0 8f
Cwwl38 wwl38 0 8f
Cwwl39 wwl39 0 8f
Cwwl40 wwl40 0 8f
Cwwl41 wwl41 0 8f
Cwwl42 wwl42 0 8f
Cwwl43 wwl43 0 8f
Cwwl44 wwl44 0 8f
Cwwl45 wwl45 0 8f
Cwwl46 wwl46 0 8f
Cwwl47 wwl47 0 8f
Cwwl48 wwl48 0 8f
Cwwl49 wwl49 0 8f
Cwwl50 wwl50 0 8f
Cwwl51 wwl51 0 8f
Cwwl52 wwl52 0 8f
Cwwl53 wwl53 0 8f
Cwwl54 wwl54 0 8f
Cwwl55 wwl55 0 8f
Cwwl56 wwl56 0 8f
Cwwl57 wwl57 0 8f
Cwwl58 wwl58 0 8f
Cwwl59 wwl59 0 8f
Cwwl60 wwl60 0 8f
Cwwl61 wwl61 0 8f
Cwwl62 wwl62 0 8f
Cwwl63 wwl63 0 8f

* other loads: readout on REN and RAQ, column write drivers on WD and WSEL
Cren ren 0 10f
Craq4 raq4 0 5f
Craq5 raq5 0 5f
Cwd0 wd0 0 3f
Cwsel0 wsel0 0 8f
Cwd1 wd1 0 3f
Cwsel1 wsel1 0 8f
Cwd2 wd2 0 3f
Cwsel2 wsel2 0 8f
Cwd3 wd3 0 3f
Cwsel3 wsel3 0 8f

* one register on its own supply, data toggling every cycle
Vreg_d reg_d_src 0 PULSE(0 {vdd} {period+0.2n} 100p 100p {period-100p} {2*period})
Xreg_d_buf reg_d reg_d_src vdd 0 sg13g2_buf_2
Xreg reg_d ckb 0 reg_q reg_qb vdd vddp_reg 0 nlb_dff
Creg_q reg_q 0 5f

.save v(clk) v(ckb) v(clamp) v(ren) v(vddp)
.save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
.save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
.save v(wwl16) v(wwl17) v(wwl18) v(wwl19) v(wwl20) v(wwl21) v(wwl22) v(wwl23) v(wwl24) v(wwl25) v(wwl26) v(wwl27) v(wwl28) v(wwl29) v(wwl30) v(wwl31)
.save v(wwl32) v(wwl33) v(wwl34) v(wwl35) v(wwl36) v(wwl37) v(wwl38) v(wwl39) v(wwl40) v(wwl41) v(wwl42) v(wwl43) v(wwl44) v(wwl45) v(wwl46) v(wwl47)
.save v(wwl48) v(wwl49) v(wwl50) v(wwl51) v(wwl52) v(wwl53) v(wwl54) v(wwl55) v(wwl56) v(wwl57) v(wwl58) v(wwl59) v(wwl60) v(wwl61) v(wwl62) v(wwl63)
.save v(xrowdec.pulse) v(xrowdec.clk_delayed)
.save v(xrowdec.ra0_q) v(xrowdec.ra0_qb) v(xrowdec.ra1_q) v(xrowdec.ra1_qb) v(xrowdec.ra2_q) v(xrowdec.ra2_qb) v(xrowdec.ra3_q) v(xrowdec.ra3_qb)
.save v(xrowdec.read_high0) v(xrowdec.read_high1) v(xrowdec.read_high2) v(xrowdec.read_high3)
.save i(Vhdr) i(Vreg)

.csparam vdd_c={vdd} period_c={period} toggle_c={toggle}
.tran 50p {14*period}

.control
run
let per = period_c
let vd = vdd_c
let tgl = toggle_c
let half = vd/2
let low = vd/10
* 99 marks a cycle with no wordline
compose read_row values 0 1 2 3 4 5 0 1 99 99 99 99 15
compose write_line values 0 4 8 12 16 20 99 63 99 99 99 99 62
let fails = 0
let ren_min = 1
let margin_min = 1
let rwl_min = 1
let gap_min = 1
let glitch_max = 0
let start_max = 0
let start_min = 1
let width_min = 1
let width_max = 0
let end_min = 1
let old_fall = -1

* read and write phase of every cycle, checked in the functional run only
let k = 1
if tgl > 0.5
  let k = 14
end
while k < 14
  let t_edge = k*per
  let t_fall = t_edge + per/2
  let t_next = t_edge + per
  let expect_r = read_row[k-1]
  let expect_w = write_line[k-1]

  let count_r = 0
  let i = 0
  while i < 16
    meas tran peak max v(rwl$&i) from=$&t_edge to=$&t_next
    if peak > half
      let count_r = count_r + 1
    end
    if i ne expect_r
      if peak > glitch_max
        let glitch_max = peak
      end
    end
    let i = i + 1
  end

  let count_w = 0
  let i = 0
  while i < 64
    meas tran peak max v(wwl$&i) from=$&t_edge to=$&t_next
    if peak > half
      let count_w = count_w + 1
    end
    if i ne expect_w
      if peak > glitch_max
        let glitch_max = peak
      end
    end
    let i = i + 1
  end

  let ok = 1
  if expect_r > 90
    if count_r > 0
      let ok = 0
    end
  else
    if count_r ne 1
      let ok = 0
    end
  end
  if expect_w > 90
    if count_w > 0
      let ok = 0
    end
  else
    if count_w ne 1
      let ok = 0
    end
  end
  if ok = 0
    let fails = fails + 1
  end

  let t_before = t_edge - 0.5n
  let t_after = t_edge + 0.5n
  meas tran t_clk when v(clk)=$&half rise=1 from=$&t_before to=$&t_after
  meas tran t_clkf when v(clk)=$&half fall=1 from=$&t_edge to=$&t_next

  let ren_d = -1
  let rwl_d = -1
  let margin = -1
  if expect_r < 90
    meas tran t_ren when v(ren)=$&half rise=1 from=$&t_edge to=$&t_fall
    let r = expect_r
    meas tran t_rwl when v(rwl$&r)=$&half rise=1 from=$&t_edge to=$&t_fall
    meas tran t_rwl_start when v(rwl$&r)=$&low rise=1 from=$&t_edge to=$&t_fall
    let settle = t_clk
    foreach node xrowdec.ra0_q xrowdec.ra0_qb xrowdec.ra1_q xrowdec.ra1_qb xrowdec.read_high0 xrowdec.read_high1 xrowdec.read_high2 xrowdec.read_high3
      let t_last = -1
      meas tran t_last when v($node)=$&half cross=LAST from=$&t_edge to=$&t_ren
      if t_last > settle
        let settle = t_last
      end
    end
    let ren_d = t_ren - t_clk
    let rwl_d = t_rwl - t_clk
    let margin = t_ren - settle
    if ren_d < ren_min
      let ren_min = ren_d
    end
    if margin < margin_min
      let margin_min = margin
    end
    if rwl_d < rwl_min
      let rwl_min = rwl_d
    end
    if old_fall > 0
      let gap = t_rwl_start - old_fall
      if gap < gap_min
        let gap_min = gap
      end
    end
    meas tran old_fall when v(rwl$&r)=$&low fall=1 from=$&t_fall to=$&t_next
  else
    let old_fall = -1
  end

  let start = -1
  let width = -1
  let end_margin = -1
  if expect_w < 90
    let j = expect_w
    let t_late = t_next + 0.5n
    meas tran t_up when v(wwl$&j)=$&half rise=1 from=$&t_edge to=$&t_late
    meas tran t_down when v(wwl$&j)=$&half fall=1 from=$&t_up to=$&t_late
    let start = t_up - t_clkf
    let width = t_down - t_up
    let end_margin = t_next - t_down
    if start > start_max
      let start_max = start
    end
    if start < start_min
      let start_min = start
    end
    if width < width_min
      let width_min = width
    end
    if width > width_max
      let width_max = width
    end
    if end_margin < end_min
      let end_min = end_margin
    end
  end

  echo "cycle $&k read_row $&expect_r rwl_high $&count_r write_line $&expect_w wwl_high $&count_w ren_ns $&ren_d rwl_ns $&rwl_d margin_ns $&margin wp_start_ns $&start wp_width_ns $&width wp_end_margin_ns $&end_margin"
  let k = k + 1
end

* energy over cycles 2 to 9, toggle=1 has every input switching
let t_from = 2*per
let t_to = 10*per
meas tran q_periphery integ i(Vhdr) from=$&t_from to=$&t_to
meas tran q_register integ i(Vreg) from=$&t_from to=$&t_to
let e_periphery_fj = -q_periphery*vd/8*1e15
let e_register_fj = -q_register*vd/8*1e15

echo "RESULT toggle $&tgl"
if tgl < 0.5
  echo "RESULT cycle_failures = $&fails"
  echo "RESULT unexpected_wordline_max_v = $&glitch_max"
  echo "RESULT ren_after_clk_min_ns = $&ren_min"
  echo "RESULT ren_margin_over_decode_min_ns = $&margin_min"
  echo "RESULT rwl_after_clk_min_ns = $&rwl_min"
  echo "RESULT rwl_gap_after_previous_row_min_ns = $&gap_min"
  echo "RESULT wp_start_after_clk_fall_ns = $&start_min .. $&start_max"
  echo "RESULT wp_width_ns = $&width_min .. $&width_max"
  echo "RESULT wp_end_before_next_edge_min_ns = $&end_min"
end
echo "RESULT e_periphery_fj_per_cycle = $&e_periphery_fj"
echo "RESULT e_register_fj_per_cycle = $&e_register_fj"
.endc
.end
