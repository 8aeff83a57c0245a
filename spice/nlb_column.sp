* nlb_column: 16-cell column with precharge, SSD driver, sense inverter and write driver
* Drawn in layout/nlb_column.tcl, and simulated from its extraction, which
* carries the wiring capacitance.

.subckt nlb_column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PCHB SLSEL WD WSEL SO VPWR VDDP VSS

* cells
xcell0 WWL0 wbl wblb RWL0 rbl sl VPWR VSS nlb_bitcell
xcell1 WWL1 wbl wblb RWL1 rbl sl VPWR VSS nlb_bitcell
xcell2 WWL2 wbl wblb RWL2 rbl sl VPWR VSS nlb_bitcell
xcell3 WWL3 wbl wblb RWL3 rbl sl VPWR VSS nlb_bitcell
xcell4 WWL4 wbl wblb RWL4 rbl sl VPWR VSS nlb_bitcell
xcell5 WWL5 wbl wblb RWL5 rbl sl VPWR VSS nlb_bitcell
xcell6 WWL6 wbl wblb RWL6 rbl sl VPWR VSS nlb_bitcell
xcell7 WWL7 wbl wblb RWL7 rbl sl VPWR VSS nlb_bitcell
xcell8 WWL8 wbl wblb RWL8 rbl sl VPWR VSS nlb_bitcell
xcell9 WWL9 wbl wblb RWL9 rbl sl VPWR VSS nlb_bitcell
xcell10 WWL10 wbl wblb RWL10 rbl sl VPWR VSS nlb_bitcell
xcell11 WWL11 wbl wblb RWL11 rbl sl VPWR VSS nlb_bitcell
xcell12 WWL12 wbl wblb RWL12 rbl sl VPWR VSS nlb_bitcell
xcell13 WWL13 wbl wblb RWL13 rbl sl VPWR VSS nlb_bitcell
xcell14 WWL14 wbl wblb RWL14 rbl sl VPWR VSS nlb_bitcell
xcell15 WWL15 wbl wblb RWL15 rbl sl VPWR VSS nlb_bitcell

* read bitline precharge
XMPCH rbl PCHB VDDP VPWR sg13_lv_pmos w=1.2u l=0.13u $ holds an unselected RBL against a full read stack and restores it in a half cycle

* selective sourceline drive
XMSIP slselb SLSEL VDDP VPWR sg13_lv_pmos w=0.5u l=0.13u  $ drives only the M1 gate, sized to turn M1 on within tens of ps
XMSIN slselb SLSEL VSS  VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, M1 may turn off slowly while M2 grounds SL
XMSLU VDDP slselb sl VSS sg13_lv_nmos w=1.0u l=0.13u      $ lifts SL within 0.1 ns of deselection to stop the read current early
XMSLD sl SLSEL VSS VSS sg13_lv_nmos w=1.0u l=0.13u        $ sinks one read current with under 0.1 V of SL rise

* skewed sense inverter
XMSOP SO rbl VDDP VPWR sg13_lv_pmos w=0.6u l=0.13u  $ strong pull-up puts the trip point high for an early read
XMSON SO rbl VSS  VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, only resets SO during precharge

* write driver
XMWIP wdb WD VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u     $ local data inverter
XMWIN wdb WD VSS  VSS sg13_lv_nmos w=0.15u l=0.13u    $ local data inverter
XMWK1 wbl  wblb VDDP VPWR sg13_lv_pmos w=0.2u l=0.13u  $ weak keeper, the pull-down stack must win at sf
XMWK2 wblb wbl  VDDP VPWR sg13_lv_pmos w=0.2u l=0.13u  $ weak keeper, the pull-down stack must win at sf
XMWE1 wbl  WSEL wn1 VSS sg13_lv_nmos w=0.8u l=0.13u   $ stack pulls WBL to ground through the pass gate load in 0.3 ns
XMWD1 wn1  wdb  VSS VSS sg13_lv_nmos w=0.8u l=0.13u   $ stack pulls WBL to ground through the pass gate load in 0.3 ns
XMWE2 wblb WSEL wn2 VSS sg13_lv_nmos w=0.8u l=0.13u   $ mirror of the WBL stack
XMWD2 wn2  WD   VSS VSS sg13_lv_nmos w=0.8u l=0.13u   $ mirror of the WBL stack

.ends nlb_column
