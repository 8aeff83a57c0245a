#!/usr/bin/env tclsh
# Expanded-netlist check: no device may land on a net that ngspice renamed
#
# On a subcircuit instance line of about 100 nodes or more, ngspice 45 turns a
# node whose name equals a .param into a new floating net called {name}. We
# expand the whole macro with `listing e` and fail on any node holding a brace.

source [file join [file dirname [file normalize [info script]]] netlist_spice.tcl]

namespace eval ::check_nets {}

# ngspice on one deck, in its own folder, returning the expanded listing
proc ::check_nets::listing {deck {spiceinit {}}} {
    if {![file isfile $deck]} {
        error "check_nets: deck not found: $deck"
    }
    set run_dir [exec mktemp -d]
    try {
        if {$spiceinit ne {}} {
            file copy $spiceinit [file join $run_dir .spiceinit]
        }
        set copy [file join $run_dir deck.sp]
        file copy $deck $copy
        # ngspice warns on stderr that it cuts long listing lines; kept apart,
        # so that the warning cannot split a device line of the listing
        set status [catch {exec -ignorestderr sh -c "cd '$run_dir' && ngspice -b deck.sp 2>errors.txt"} output]
        set errors [::netlist_spice::read_text [file join $run_dir errors.txt]]
    } finally {
        file delete -force $run_dir
    }
    if {$status} {
        error "check_nets: ngspice failed on $deck:\n$errors\n$output"
    }
    foreach pattern {{[Ee]rror} {unknown subckt} {[Cc]ould not find}} {
        if {[regexp -line "^.*$pattern.*$" "$errors\n$output" line]} {
            error "check_nets: ngspice reported a problem on $deck: $line"
        }
    }
    return $output
}

# Device lines of a listing and the renamed nets among their nodes
proc ::check_nets::scan {output} {
    set devices 0
    set renamed {}
    foreach line [split $output \n] {
        if {![regexp {^\s*\d+\s*:\s*(\S+)\s+(.*)$} $line -> name rest]} {
            continue
        }
        if {[string index $name 0] eq "."} {
            continue
        }
        incr devices
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[string first = $word] >= 0} {
                break
            }
            if {[string first "\{" $word] >= 0} {
                lappend renamed "$name: $word"
            }
        }
    }
    return [list $devices $renamed]
}

# Whole check on one deck; returns the device count or fails with every renamed net
proc ::check_nets::check {deck {spiceinit {}}} {
    lassign [scan [listing $deck $spiceinit]] devices renamed
    if {$devices == 0} {
        error "check_nets: the listing of $deck shows no device"
    }
    if {[llength $renamed] > 0} {
        set shown [lrange $renamed 0 19]
        set more [expr {[llength $renamed] - [llength $shown]}]
        set text "check_nets: [llength $renamed] device nodes of $deck sit on renamed nets:\n  [join $shown "\n  "]"
        if {$more > 0} {
            append text "\n  ... and $more more"
        }
        error $text
    }
    return $devices
}

# Wrapper deck around a top cell: kit models at typical, the kit cells, the
# project's blocks and every parameter that a bench of the macro defines
proc ::check_nets::macro_deck {path top blocks params} {
    global env
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    set models [file join $kit libs.tech ngspice models]
    set text "* $top expanded for the net check\n"
    foreach {file section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
                             cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
        append text ".lib [file join $models $file] $section\n"
    }
    append text ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
    append text ".param [join $params]\n"
    set ports {}
    foreach block $blocks {
        if {![file isfile $block]} {
            error "check_nets: block not found: $block"
        }
        append text ".include [file normalize $block]\n"
        set joined [regsub -all {\n\+} [::netlist_spice::read_text $block] { }]
        if {[regexp -nocase -line "^\\.subckt\\s+$top\\s+(.*)$" $joined -> found]} {
            set ports $found
        }
    }
    if {$ports eq {}} {
        error "check_nets: no block defines $top"
    }
    append text "Xdut [string tolower [join $ports]] $top\n"
    append text ".control\nlisting e\nquit 0\n.endc\n.end\n"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Command line: a deck, or --top NAME with its block files
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--top" && [llength $argv] >= 3} {
        if {![info exists env(PDK_ROOT)]} {
            puts stderr "check_nets: PDK_ROOT is not set"
            exit 1
        }
        set top [lindex $argv 1]
        set deck [file join [exec mktemp -d] $top.sp]
        set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
        set env(PDK) ihp-sg13g2
        set params {vdd=1.2 period_ns=10 pattern=0}
        if {[catch {
            ::check_nets::macro_deck $deck $top [lrange $argv 2 end] $params
            set devices [::check_nets::check $deck $spiceinit]
        } message]} {
            file delete -force [file dirname $deck]
            puts stderr $message
            exit 1
        }
        file delete -force [file dirname $deck]
        puts "check_nets: $top expands to $devices devices, none on a renamed net"
    } elseif {[llength $argv] == 1} {
        if {[catch {::check_nets::check [lindex $argv 0]} message]} {
            puts stderr $message
            exit 1
        }
        puts "check_nets: [lindex $argv 0] expands to $message devices, none on a renamed net"
    } else {
        puts stderr "usage: tclsh scripts/check_nets.tcl DECK | --top CELL BLOCK.sp..."
        exit 2
    }
}
