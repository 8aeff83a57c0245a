* test netlist
* nlb_column, extracted by Magic
.subckt nlb_column a b
.ends
