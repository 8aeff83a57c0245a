.subckt tied IN OUT LOW VPWR VSS
Xgate Low_1 IN VPWR VPWR VSS sg13g2_nand2_1
Xinvert OUT Low_1 VPWR VSS sg13g2_inv_1
Xdrive LOW OUT VPWR VSS sg13g2_inv_1
.ends tied
