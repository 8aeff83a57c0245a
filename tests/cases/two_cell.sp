.subckt pair IN EN OUT VPWR VSS
Xfirst mid_net IN VPWR VSS sg13g2_inv_1
Xsecond_0 OUT mid_net EN VPWR VSS sg13g2_nand2_1
.ends pair
