# The clock gate is the cell that the SPICE netlist simulates, so the
# resizer and the clock tree builder must not swap or remove it. A
# dont_touch instance is skipped by global_connect, so its supplies are
# connected first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells clock_gate]
