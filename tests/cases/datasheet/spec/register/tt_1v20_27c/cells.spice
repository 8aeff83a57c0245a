* test netlist
.subckt nlb_dff d q
.ends
