* niplinebuffer periphery header, VDDP pull-down and wordline clamps
.subckt nlb_power HDR_OFF CLAMP_IN CLAMP
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30 WWL31
+ WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46 WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62 WWL63
+ VPWR VDDP VSS

* header gate driver, always on
XMh1n hg_b HDR_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMh1p hg_b HDR_OFF VPWR VPWR sg13_lv_pmos w=1.0u l=0.13u
XMh2n hg hg_b VSS VSS sg13_lv_nmos w=2.0u l=0.13u $ pulls the header gate down in about 1 ns on wake
XMh2p hg hg_b VPWR VPWR sg13_lv_pmos w=4.0u l=0.13u $ about 0.7 pF of thick-oxide gate

* periphery header
* Forty fingers of 10 um give about 2.8 mA in saturation at ss, so VDDP reaches 95 %
* within about 7 ns of release.
XMhdr VDDP hg VPWR VPWR sg13_hv_pmos w=400u l=0.4u ng=40

* VDDP pull-down, on with the header off
* Without it the periphery only leaks down and the sleep state depends on how long it lasted.
XMpd VDDP hg VSS VSS sg13_lv_nmos w=4.0u l=0.13u $ empties about 5 pF in a few ns

* VDDP decoupling
* Holds the drop across the header during read and write current peaks.
Xdec1 VDDP VSS cap_cmim w=40u l=40u $ about 2.4 pF
Xdec2 VDDP VSS cap_cmim w=40u l=40u $ about 2.4 pF

* clamp net buffer, always on
XMc1n clamp_b CLAMP_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMc1p clamp_b CLAMP_IN VPWR VPWR sg13_lv_pmos w=1.0u l=0.13u
XMc2n CLAMP clamp_b VSS VSS sg13_lv_nmos w=2.0u l=0.13u $ 80 clamp gates and the periphery blocking inputs
XMc2p CLAMP clamp_b VPWR VPWR sg13_lv_pmos w=4.0u l=0.13u
Cw_clamp CLAMP VSS 30f $ wire load

* wordline clamps, always on
* Each holds its wordline at VSS while the drivers are unpowered or ramping.
XMcr0 RWL0 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ read wordline clamp
XMcr1 RWL1 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcr2 RWL2 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcr3 RWL3 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcr4 RWL4 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcr5 RWL5 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcr6 RWL6 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcr7 RWL7 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcr8 RWL8 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcr9 RWL9 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcr10 RWL10 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcr11 RWL11 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcr12 RWL12 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcr13 RWL13 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcr14 RWL14 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcr15 RWL15 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw0 WWL0 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ local write wordline clamp
XMcw1 WWL1 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw2 WWL2 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw3 WWL3 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw4 WWL4 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw5 WWL5 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw6 WWL6 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw7 WWL7 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw8 WWL8 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw9 WWL9 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw10 WWL10 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw11 WWL11 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw12 WWL12 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw13 WWL13 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw14 WWL14 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw15 WWL15 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw16 WWL16 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw17 WWL17 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw18 WWL18 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw19 WWL19 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw20 WWL20 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw21 WWL21 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw22 WWL22 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw23 WWL23 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw24 WWL24 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw25 WWL25 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw26 WWL26 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw27 WWL27 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw28 WWL28 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw29 WWL29 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw30 WWL30 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw31 WWL31 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw32 WWL32 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw33 WWL33 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw34 WWL34 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw35 WWL35 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw36 WWL36 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw37 WWL37 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw38 WWL38 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw39 WWL39 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw40 WWL40 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw41 WWL41 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw42 WWL42 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw43 WWL43 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw44 WWL44 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw45 WWL45 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw46 WWL46 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw47 WWL47 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw48 WWL48 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw49 WWL49 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw50 WWL50 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw51 WWL51 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw52 WWL52 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw53 WWL53 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw54 WWL54 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw55 WWL55 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw56 WWL56 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw57 WWL57 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw58 WWL58 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw59 WWL59 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw60 WWL60 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw61 WWL61 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw62 WWL62 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcw63 WWL63 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends nlb_power
