* nlb_array: 16 x 16 bit cells in 16 columns

.subckt nlb_array RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30 WWL31
+ WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46 WWL47
+ WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62 WWL63
+ PCHB0 PCHB1 PCHB2 PCHB3 SLSEL0 SLSEL1 SLSEL2 SLSEL3 WD0 WD1 WD2 WD3 WSEL0 WSEL1 WSEL2 WSEL3
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15
+ VPWR VDDP VSS

* bit 0
xcol0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL4 WWL8 WWL12 WWL16 WWL20 WWL24 WWL28 WWL32 WWL36 WWL40 WWL44 WWL48 WWL52 WWL56 WWL60
+ PCHB0 SLSEL0 WD0 WSEL0 SO0 VPWR VDDP VSS nlb_column
xcol1 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL1 WWL5 WWL9 WWL13 WWL17 WWL21 WWL25 WWL29 WWL33 WWL37 WWL41 WWL45 WWL49 WWL53 WWL57 WWL61
+ PCHB1 SLSEL1 WD0 WSEL1 SO1 VPWR VDDP VSS nlb_column
xcol2 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL2 WWL6 WWL10 WWL14 WWL18 WWL22 WWL26 WWL30 WWL34 WWL38 WWL42 WWL46 WWL50 WWL54 WWL58 WWL62
+ PCHB2 SLSEL2 WD0 WSEL2 SO2 VPWR VDDP VSS nlb_column
xcol3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL3 WWL7 WWL11 WWL15 WWL19 WWL23 WWL27 WWL31 WWL35 WWL39 WWL43 WWL47 WWL51 WWL55 WWL59 WWL63
+ PCHB3 SLSEL3 WD0 WSEL3 SO3 VPWR VDDP VSS nlb_column

* bit 1
xcol4 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL4 WWL8 WWL12 WWL16 WWL20 WWL24 WWL28 WWL32 WWL36 WWL40 WWL44 WWL48 WWL52 WWL56 WWL60
+ PCHB0 SLSEL0 WD1 WSEL0 SO4 VPWR VDDP VSS nlb_column
xcol5 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL1 WWL5 WWL9 WWL13 WWL17 WWL21 WWL25 WWL29 WWL33 WWL37 WWL41 WWL45 WWL49 WWL53 WWL57 WWL61
+ PCHB1 SLSEL1 WD1 WSEL1 SO5 VPWR VDDP VSS nlb_column
xcol6 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL2 WWL6 WWL10 WWL14 WWL18 WWL22 WWL26 WWL30 WWL34 WWL38 WWL42 WWL46 WWL50 WWL54 WWL58 WWL62
+ PCHB2 SLSEL2 WD1 WSEL2 SO6 VPWR VDDP VSS nlb_column
xcol7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL3 WWL7 WWL11 WWL15 WWL19 WWL23 WWL27 WWL31 WWL35 WWL39 WWL43 WWL47 WWL51 WWL55 WWL59 WWL63
+ PCHB3 SLSEL3 WD1 WSEL3 SO7 VPWR VDDP VSS nlb_column

* bit 2
xcol8 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL4 WWL8 WWL12 WWL16 WWL20 WWL24 WWL28 WWL32 WWL36 WWL40 WWL44 WWL48 WWL52 WWL56 WWL60
+ PCHB0 SLSEL0 WD2 WSEL0 SO8 VPWR VDDP VSS nlb_column
xcol9 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL1 WWL5 WWL9 WWL13 WWL17 WWL21 WWL25 WWL29 WWL33 WWL37 WWL41 WWL45 WWL49 WWL53 WWL57 WWL61
+ PCHB1 SLSEL1 WD2 WSEL1 SO9 VPWR VDDP VSS nlb_column
xcol10 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL2 WWL6 WWL10 WWL14 WWL18 WWL22 WWL26 WWL30 WWL34 WWL38 WWL42 WWL46 WWL50 WWL54 WWL58 WWL62
+ PCHB2 SLSEL2 WD2 WSEL2 SO10 VPWR VDDP VSS nlb_column
xcol11 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL3 WWL7 WWL11 WWL15 WWL19 WWL23 WWL27 WWL31 WWL35 WWL39 WWL43 WWL47 WWL51 WWL55 WWL59 WWL63
+ PCHB3 SLSEL3 WD2 WSEL3 SO11 VPWR VDDP VSS nlb_column

* bit 3
xcol12 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL4 WWL8 WWL12 WWL16 WWL20 WWL24 WWL28 WWL32 WWL36 WWL40 WWL44 WWL48 WWL52 WWL56 WWL60
+ PCHB0 SLSEL0 WD3 WSEL0 SO12 VPWR VDDP VSS nlb_column
xcol13 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL1 WWL5 WWL9 WWL13 WWL17 WWL21 WWL25 WWL29 WWL33 WWL37 WWL41 WWL45 WWL49 WWL53 WWL57 WWL61
+ PCHB1 SLSEL1 WD3 WSEL1 SO13 VPWR VDDP VSS nlb_column
xcol14 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL2 WWL6 WWL10 WWL14 WWL18 WWL22 WWL26 WWL30 WWL34 WWL38 WWL42 WWL46 WWL50 WWL54 WWL58 WWL62
+ PCHB2 SLSEL2 WD3 WSEL2 SO14 VPWR VDDP VSS nlb_column
xcol15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL3 WWL7 WWL11 WWL15 WWL19 WWL23 WWL27 WWL31 WWL35 WWL39 WWL43 WWL47 WWL51 WWL55 WWL59 WWL63
+ PCHB3 SLSEL3 WD3 WSEL3 SO15 VPWR VDDP VSS nlb_column

* read wordline wire from the drivers to the array edge
Cw_rwl0 RWL0 VSS 2f $ wire load
Cw_rwl1 RWL1 VSS 2f $ wire load
Cw_rwl2 RWL2 VSS 2f $ wire load
Cw_rwl3 RWL3 VSS 2f $ wire load
Cw_rwl4 RWL4 VSS 2f $ wire load
Cw_rwl5 RWL5 VSS 2f $ wire load
Cw_rwl6 RWL6 VSS 2f $ wire load
Cw_rwl7 RWL7 VSS 2f $ wire load
Cw_rwl8 RWL8 VSS 2f $ wire load
Cw_rwl9 RWL9 VSS 2f $ wire load
Cw_rwl10 RWL10 VSS 2f $ wire load
Cw_rwl11 RWL11 VSS 2f $ wire load
Cw_rwl12 RWL12 VSS 2f $ wire load
Cw_rwl13 RWL13 VSS 2f $ wire load
Cw_rwl14 RWL14 VSS 2f $ wire load
Cw_rwl15 RWL15 VSS 2f $ wire load

.ends nlb_array
