# Gate netlist to SPICE converter
package require tcltest 2
namespace import -force ::tcltest::*

set case_dir [file join [file dirname [file normalize [info script]]] cases]
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts netlist_spice.tcl]

proc case_text {name} {
    return [::netlist_spice::read_text [file join $::case_dir $name]]
}

# The kit's own cell netlist, read where it lies
set kit_file [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

proc kit_cells {} {
    return [::netlist_spice::read_text $::kit_file]
}

proc convert_case {name top} {
    return [netlist_to_spice [case_text $name] [kit_cells] $top]
}

test netlist-spice-1.1 {two cells in the kit's pin order, escaped names made safe} -body {
    convert_case two_cell.v pair
} -result [case_text two_cell.sp]

test netlist-spice-1.2 {constants go to the supplies and names differing in case stay apart} -body {
    convert_case constants.v tied
} -result [case_text constants.sp]

test netlist-spice-1.3 {file front end gives the same text} -body {
    netlist_file_to_spice [file join $case_dir two_cell.v] $kit_file pair
} -result [case_text two_cell.sp]

test netlist-spice-2.1 {cell missing from the SPICE library fails} -body {
    convert_case unknown_cell.v pair
} -returnCodes error -match glob -result {*cell 'nokit_inv_1' (instance 'second') is not defined*}

test netlist-spice-2.2 {unconnected cell pin fails} -body {
    convert_case missing_pin.v pair
} -returnCodes error -match glob -result {*pin 'B' of instance 'second' (sg13g2_nand2_1) is not connected*}

test netlist-spice-2.3 {garbled line fails with its line number} -body {
    convert_case garbled.v pair
} -returnCodes error -match glob -result {*line 6: expected ')', found '.'*}

test netlist-spice-2.4 {missing input file fails} -body {
    netlist_file_to_spice [file join $case_dir nokit.v] $kit_file pair
} -returnCodes error -match glob -result {*input file not found*nokit.v}

test netlist-spice-2.5 {empty connection fails} -body {
    netlist_to_spice {module m(A, Y); input A; output Y; sg13g2_inv_1 u (.A(A), .Y()); endmodule} \
        [kit_cells] m
} -returnCodes error -match glob -result {*pin 'Y' of instance 'u' (sg13g2_inv_1) is not connected*}

test netlist-spice-2.6 {pin unknown to the cell fails} -body {
    netlist_to_spice {module m(A, Y); input A; output Y; sg13g2_inv_1 u (.A(A), .Y(Y), .Z(A)); endmodule} \
        [kit_cells] m
} -returnCodes error -match glob -result {*cell 'sg13g2_inv_1' has no pin 'Z'*}

test netlist-spice-2.7 {missing top module fails} -body {
    convert_case two_cell.v nokit
} -returnCodes error -match glob -result {*module 'nokit' not found*}

test netlist-spice-2.8 {port tied straight to a constant fails} -body {
    netlist_to_spice {module m(Y); output Y; assign Y = 1'b0; endmodule} [kit_cells] m
} -returnCodes error -match glob -result {*a buffer or tie cell is needed*}

test netlist-spice-2.9 {unknown constant fails} -body {
    netlist_to_spice {module m(A, Y); input A; output Y; sg13g2_nand2_1 u (.A(A), .B(1'bx), .Y(Y)); endmodule} \
        [kit_cells] m
} -returnCodes error -match glob -result {*unsupported constant*}

# Standalone run only, because the runner reads the counts afterwards
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    cleanupTests
}
