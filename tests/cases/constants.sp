.subckt tied IN OUT LOW VDD VSS
Xgate Low_1 IN VDD VDD VSS sg13g2_nand2_1
Xinvert OUT Low_1 VDD VSS sg13g2_inv_1
Xdrive LOW OUT VDD VSS sg13g2_inv_1
.ends tied
