.subckt pair IN EN OUT VDD VSS
Xfirst mid_net IN VDD VSS sg13g2_inv_1
Xsecond_0 OUT mid_net EN VDD VSS sg13g2_nand2_1
.ends pair
