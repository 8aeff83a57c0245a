# Expanded-netlist check on small decks with and without a renamed net
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts check_nets.tcl]

set nets_scratch [file join [::tcltest::temporaryDirectory] nets_scratch]
file mkdir $nets_scratch

# A leaf with 100 signal ports and a supply, placed inside a mid-level cell
# whose supply net is given; the long instance line is what ngspice mishandles.
proc long_line_deck {path supply} {
    set ports {}
    set nodes {A}
    for {set i 0} {$i < 100} {incr i} {
        lappend ports p$i
        if {$i > 0} {
            lappend nodes n$i
        }
    }
    set channel [open $path w]
    puts $channel "* long instance line, supply net $supply"
    puts $channel ".param vdd=1.2"
    puts $channel ".subckt leaf [join $ports] $supply VSS"
    puts $channel "R1 p0 $supply 1k"
    puts $channel "R2 p1 VSS 1k"
    puts $channel ".ends"
    puts $channel ".subckt mid A $supply VSS"
    puts $channel "Xleaf [join $nodes] $supply VSS leaf"
    puts $channel ".ends"
    puts $channel "Vs $supply 0 1.2"
    puts $channel "Xdut a $supply 0 mid"
    puts $channel "Ra a 0 1k"
    puts $channel ".control\nlisting e\nquit 0\n.endc\n.end"
    close $channel
    return $path
}

test check-nets-1.1 {a supply named after a parameter is found on the long line} -body {
    ::check_nets::check [long_line_deck $nets_scratch/fault.sp VDD]
} -returnCodes error -match glob -result {*1 device nodes*r.xdut.xleaf.r1: xdut.\{vdd\}*}

test check-nets-1.2 {the same circuit with the supply renamed passes and counts its devices} -body {
    ::check_nets::check [long_line_deck $nets_scratch/clean.sp VPWR]
} -result 4

test check-nets-1.3 {scan reads nodes only, not parameter values} -body {
    ::check_nets::scan "  5 : r.x1.r1 a {b} 1k\n  6 : m.x1.m1 d g s b nmos w={w}\n  7 : .model foo"
} -result {2 {{r.x1.r1: {b}}}}

test check-nets-2.1 {missing deck fails} -body {
    ::check_nets::check [file join $nets_scratch nokit.sp]
} -returnCodes error -match glob -result {*deck not found*nokit.sp}

test check-nets-2.2 {a deck that ngspice cannot read fails} -body {
    ::check_nets::check [file join $root tests cases garbled_deck.sp]
} -returnCodes error -match glob -result {check_nets: ngspice*}

test check-nets-2.3 {a listing with no device fails} -body {
    set channel [open $nets_scratch/empty.sp w]
    puts $channel "* nothing\n.control\nlisting e\nquit 0\n.endc\n.end"
    close $channel
    ::check_nets::check $nets_scratch/empty.sp
} -returnCodes error -match glob -result {*shows no device*}

test check-nets-2.4 {a top that no block defines fails} -body {
    ::check_nets::macro_deck $nets_scratch/top.sp nokit [list [file join $root spice nlb_bitcell.sp]] {vdd=1.2}
} -returnCodes error -match glob -result {*no block defines nokit*}

# Standalone run only, because the runner reads the counts afterwards
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    cleanupTests
}
