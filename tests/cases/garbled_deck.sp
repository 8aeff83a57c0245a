* a deck whose subcircuit is never closed
.subckt half A B
R1 A B 1k
Xinner A B nokit_cell
.end
