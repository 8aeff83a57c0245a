# Figures of the macro benches from the waveforms that their decks write
#
#   tclsh benches/check.tcl BENCH [FILE]
#
# FILE defaults to BENCH.txt in $SIGNOFF_DIR. Prints "name = value" lines and
# exits non-zero, printing no figure, when a waveform or an edge is missing.

set here [file dirname [file normalize [info script]]]
source [file join $here waves.tcl]
source [file join $here cycles.tcl]

namespace eval check {
    # Read data is sampled this long before the next rising edge
    variable setup 0.1e-9
}

# Rising crossings of a waveform at mid-supply
proc check::rising {waves name} {
    set times [waves::column $waves time]
    set half [expr {[lindex [waves::column $waves vpwr] 0] / 2.0}]
    return [waves::crossings $times [waves::column $waves $name] $half rise]
}

# Rising CLK edges at mid-supply, one for each cycle of the table and one more
proc check::edges {table waves} {
    set edges [rising $waves clk]
    if {[llength $edges] < [llength $table] + 1} {
        error "[llength $edges] clock edges for [llength $table] cycles"
    }
    return $edges
}

proc check::bit {waves name at} {
    set times [waves::column $waves time]
    set half [expr {[lindex [waves::column $waves vpwr] 0] / 2.0}]
    return [expr {[waves::value_at $times [waves::column $waves $name] $at] > $half}]
}

# Wrong bits among the expected reads, each sampled just before the next edge
proc check::read_errors {table memory pattern waves edges} {
    variable setup
    set wrong 0
    set checked 0
    foreach {index word} [cycles::expected_reads $table $memory $pattern] {
        set at [expr {[lindex $edges [expr {$index + 1}]] - $setup}]
        for {set bit 0} {$bit < $cycles::bits} {incr bit} {
            if {[bit $waves q$bit $at] != (($word >> $bit) & 1)} {
                incr wrong
            }
            incr checked
        }
    }
    return [list $wrong $checked]
}

# Whether a line goes above mid-supply anywhere in [start, stop]
proc check::active {waves name start stop} {
    set times [waves::column $waves time]
    set half [expr {[lindex [waves::column $waves vpwr] 0] / 2.0}]
    lassign [waves::extremes $times [waves::column $waves $name] $start $stop] low high
    return [expr {$high > $half}]
}

# Wordlines and precharge releases other than the addressed ones, or the
# addressed one missing. The read window is the high phase plus 0.5 ns, the
# write window the low phase, and every write wordline must be closed again
# at the next rising edge.
proc check::select_errors {table waves edges} {
    set errors 0
    set index 0
    foreach cycle [cycles::filled $table] {
        set edge [lindex $edges $index]
        set next [lindex $edges [expr {$index + 1}]]
        set middle [expr {($edge + $next) / 2.0}]
        set read_row [expr {[dict get $cycle re] ? [cycles::row_of [dict get $cycle ra]] : -1}]
        set read_group [expr {[dict get $cycle re] ? [dict get $cycle ra] >> 4 : -1}]
        set write_line -1
        if {[dict get $cycle we]} {
            set address [dict get $cycle wa]
            set write_line [expr {4 * [cycles::row_of $address] + ($address >> 4)}]
        }
        for {set row 0} {$row < 16} {incr row} {
            if {[active $waves xdut.rwl$row $edge [expr {$middle + 0.5e-9}]] != ($row == $read_row)} {
                incr errors
            }
        }
        for {set group 0} {$group < 4} {incr group} {
            if {[active $waves xdut.pchb$group $edge [expr {$middle + 0.5e-9}]] != ($group == $read_group)} {
                incr errors
            }
        }
        for {set line 0} {$line < 64} {incr line} {
            if {[active $waves xdut.wwl$line $middle $next] != ($line == $write_line)} {
                incr errors
            }
            if {[bit $waves xdut.wwl$line $next]} {
                incr errors
            }
        }
        incr index
    }
    return $errors
}

# The clock figure is taken on the bench clock ahead of its pin buffer, whose
# delay drifts by some fs over a run and moves the mean period of the pin
# edges off the source's by a few parts in 1e7. It is rounded to six digits,
# so that the rounding of the edge arithmetic cannot show 100 MHz as
# 99.99999999999999.
proc check::patterns {waves} {
    set table [cycles::patterns]
    set edges [edges $table $waves]
    set pattern [expr {round([lindex [waves::column $waves pattern_node] 0])}]
    lassign [read_errors $table [cycles::patterns_preset $pattern] $pattern $waves $edges] wrong checked
    set selects [select_errors $table $waves $edges]
    return [list bit_errors [expr {$wrong + $selects}] bits_checked $checked \
        read_bit_errors $wrong select_errors $selects \
        clock_mhz [format %.6g [expr {1e-6 / [waves::period [rising $waves clk_source]]}]]]
}

# Q bits that leave the last read's word anywhere in a cycle that serves no
# read, from the first read on. Q changes once per read and must hold until
# the next one.
proc check::held_errors {table memory pattern waves edges} {
    set times [waves::column $waves time]
    set half [expr {[lindex [waves::column $waves vpwr] 0] / 2.0}]
    set reads [cycles::expected_reads $table $memory $pattern]
    set changed 0
    set checked 0
    set last ""
    for {set index 0} {$index < [llength $table]} {incr index} {
        if {[dict exists $reads $index]} {
            set last [dict get $reads $index]
            continue
        }
        if {$last eq ""} {
            continue
        }
        set edge [lindex $edges $index]
        set next [lindex $edges [expr {$index + 1}]]
        for {set bit 0} {$bit < $cycles::bits} {incr bit} {
            lassign [waves::extremes $times [waves::column $waves q$bit] $edge $next] low high
            if {(($last >> $bit) & 1) ? $low <= $half : $high >= $half} {
                incr changed
            }
            incr checked
        }
    }
    return [list $changed $checked]
}

proc check::between {times start stop} {
    set result {}
    foreach time $times {
        if {$time > $start && $time < $stop} {
            lappend result $time
        }
    }
    return $result
}

# Select lead of every read that follows a change of the registered group:
# from the old group's SLSEL falling to the read row's RWL rising, both
# through VDDP/2, as cycle index and seconds. The last fall of the old
# select and the first rise of the wordline in the cycle are taken, so a
# glitch can only shorten the lead.
proc check::select_leads {table waves edges} {
    set times [waves::column $waves time]
    set vddp [waves::column $waves xdut.vddp]
    set leads {}
    set previous ""
    set index 0
    foreach cycle [cycles::filled $table] {
        set group [expr {[dict get $cycle ra] >> 4}]
        if {[dict get $cycle re] && $previous ne "" && $group != $previous} {
            set edge [lindex $edges $index]
            set next [lindex $edges [expr {$index + 1}]]
            set half [expr {[waves::value_at $times $vddp $edge] / 2.0}]
            set row [cycles::row_of [dict get $cycle ra]]
            set falls [between [waves::crossings $times [waves::column $waves xdut.slsel$previous] $half fall] $edge $next]
            set rises [between [waves::crossings $times [waves::column $waves xdut.rwl$row] $half rise] $edge $next]
            if {![llength $falls]} {
                error "SLSEL$previous does not fall in the read of cycle $index"
            }
            if {![llength $rises]} {
                error "RWL$row does not rise in the read of cycle $index"
            }
            lappend leads $index [expr {[lindex $rises 0] - [lindex $falls end]}]
        }
        set previous $group
        incr index
    }
    if {![llength $leads]} {
        error "no read follows a group change"
    }
    return $leads
}

# CLK to the last Q bit crossing mid-supply, worst over every read whose
# data changes, in seconds; a changing bit without a crossing is an error
proc check::worst_access {table memory waves edges} {
    set times [waves::column $waves time]
    set half [expr {[lindex [waves::column $waves vpwr] 0] / 2.0}]
    set worst 0.0
    set measured 0
    set previous ""
    foreach {index word} [cycles::expected_reads $table $memory 0] {
        set edge [lindex $edges $index]
        set next [lindex $edges [expr {$index + 1}]]
        if {$previous ne ""} {
            for {set bit 0} {$bit < $cycles::bits} {incr bit} {
                set now [expr {($word >> $bit) & 1}]
                if {$now == (($previous >> $bit) & 1)} {
                    continue
                }
                set direction [expr {$now ? "rise" : "fall"}]
                set found [between [waves::crossings $times [waves::column $waves q$bit] $half $direction] $edge $next]
                if {![llength $found]} {
                    error "Q$bit does not $direction in the read of cycle $index"
                }
                set worst [expr {max($worst, [lindex $found end] - $edge)}]
                incr measured
            }
        }
        set previous $word
    }
    if {!$measured} {
        error "no read changed Q"
    }
    return $worst
}

# Worst access of a table and the bits it read, for the model bench; any
# wrong read bit gives no figure
proc check::access_of {table memory waves} {
    set edges [edges $table $waves]
    lassign [read_errors $table $memory 0 $waves $edges] wrong checked
    if {$wrong} {
        error "$wrong of $checked bits read wrong, so no access time is given"
    }
    return [list [worst_access $table $memory $waves $edges] $checked]
}

# Any wrong read bit, or a Q bit that moves in an unserved cycle, gives no
# access figure
proc check::access {waves} {
    set table [cycles::access]
    set memory [cycles::access_preset]
    set edges [edges $table $waves]
    lassign [read_errors $table $memory 0 $waves $edges] wrong checked
    lassign [held_errors $table $memory 0 $waves $edges] changed held
    if {$wrong || $changed} {
        error "$wrong of $checked bits read wrong and $changed of $held held bits changed, so no access time is given"
    }
    set worst [worst_access $table $memory $waves $edges]

    set leads [select_leads $table $waves $edges]
    set figures [list t_clk_q_ns [expr {$worst * 1e9}] wrong_bits [expr {$wrong + $changed}] \
        bits_checked [expr {$checked + $held}] \
        select_lead_ps [expr {[tcl::mathfunc::min {*}[dict values $leads]] * 1e12}]]
    foreach {index lead} $leads {
        lappend figures select_lead_cycle${index}_ps [expr {$lead * 1e12}]
    }
    return $figures
}

proc check::supply_power {waves start stop} {
    set times [waves::column $waves time]
    set vdd [lindex [waves::column $waves vpwr] 0]
    set current [waves::mean $times [waves::column $waves i(vpwr)] $start $stop]
    return [expr {-$current * $vdd}]
}

# Mean supply power over the measured cycles after the warm-up accesses. The
# header carries the whole periphery; the rest is the array, the sequencer,
# the header and clamp drivers and the output stage.
proc check::power {waves} {
    set table [cycles::power]
    set edges [edges $table $waves]
    lassign [read_errors $table [cycles::power_preset] 0 $waves $edges] wrong checked
    set start [lindex $edges [expr {1 + $cycles::power_warmup}]]
    set stop [lindex $edges [expr {1 + $cycles::power_warmup + $cycles::power_cycles}]]
    set power [supply_power $waves $start $stop]
    set times [waves::column $waves time]
    set vdd [lindex [waves::column $waves vpwr] 0]
    set header [waves::column $waves {@n.xdut.xpower.xmhdr.nsg13_hv_pmos[ids]}]
    set periphery [expr {abs([waves::mean $times $header $start $stop]) * $vdd}]
    return [list active_uw [expr {$power * 1e6}] \
        energy_pj_per_cycle [expr {$power * [waves::period $edges] * 1e12}] \
        periphery_uw [expr {$periphery * 1e6}] always_on_uw [expr {($power - $periphery) * 1e6}] \
        wrong_bits $wrong]
}

# Wrong Q bits of the reads taken at E0 and E1 of entry, each seen just
# before the next edge
proc check::entry_read_errors {table memory waves edges entry} {
    variable setup
    set filled [cycles::filled $table]
    set errors 0
    foreach index [list [expr {$entry - 1}] $entry] {
        set cycle [lindex $filled $index]
        if {![dict get $cycle re]} {
            error "no read is presented in cycle $index of entry"
        }
        set word [lindex $memory [dict get $cycle ra]]
        set at [expr {[lindex $edges [expr {$index + 1}]] - $setup}]
        for {set bit 0} {$bit < $cycles::bits} {incr bit} {
            if {[bit $waves q$bit $at] != (($word >> $bit) & 1)} {
                incr errors
            }
        }
    }
    return $errors
}

# VDDP furthest from VSS over the last 100 ns before release. The pull-down
# can leave it some tens of microvolts below VSS, which counts as a distance
# too, so the figure is never negative.
proc check::sleep_vddp {waves release} {
    set times [waves::column $waves time]
    lassign [waves::extremes $times [waves::column $waves xdut.vddp] \
        [expr {$release - 105e-9}] [expr {$release - 5e-9}]] low high
    return [expr {max(abs($low), abs($high))}]
}

proc check::sleep {waves} {
    set table [cycles::sleep]
    set edges [edges $table $waves]
    set times [waves::column $waves time]
    set vdd [lindex [waves::column $waves vpwr] 0]
    set half [expr {$vdd / 2.0}]

    set entry_errors [entry_read_errors $table [cycles::sleep_preset] $waves $edges $cycles::sleep_entry]

    # current over the last 100 ns before release
    set release [waves::crossings $times [waves::column $waves sleep] $half fall]
    if {[llength $release] != 1} {
        error "SLEEP falls [llength $release] times"
    }
    set release [lindex $release 0]
    set current [waves::mean $times [waves::column $waves i(vpwr)] \
        [expr {$release - 105e-9}] [expr {$release - 5e-9}]]
    set vddp [sleep_vddp $waves $release]

    # first time after release that Q shows the stored word
    set lowest {}
    set columns {}
    for {set bit 0} {$bit < $cycles::bits} {incr bit} {
        lappend columns [waves::column $waves q$bit]
    }
    foreach q0 [lindex $columns 0] q1 [lindex $columns 1] q2 [lindex $columns 2] q3 [lindex $columns 3] {
        lappend lowest [expr {min($q0, $q1, $q2, $q3)}]
    }
    set wake ""
    foreach time [waves::crossings $times $lowest $half rise] {
        if {$time > $release} {
            set wake [expr {$time - $release}]
            break
        }
    }
    if {$wake eq ""} {
        error "Q never shows the stored word after release"
    }

    # every storage node against its preset
    set memory [cycles::sleep_preset]
    set end [lindex $times end]
    set lost 0
    for {set address 0} {$address < $cycles::words} {incr address} {
        for {set bit 0} {$bit < $cycles::bits} {incr bit} {
            set node "xdut.xarray.xcol[cycles::column_of $address $bit].xcell[cycles::row_of $address]_q"
            if {[bit $waves $node $end] != (([lindex $memory $address] >> $bit) & 1)} {
                incr lost
            }
        }
    }
    return [list i_sleep_ua [expr {-$current * 1e6}] bits_lost $lost t_wake_ns [expr {$wake * 1e9}] \
        vddp_sleep_v $vddp entry_read_errors $entry_errors]
}

proc check::main {arguments} {
    global env
    set bench [lindex $arguments 0]
    if {$bench ni {patterns access power sleep}} {
        error "usage: check.tcl patterns|access|power|sleep \[FILE\]"
    }
    if {[llength $arguments] > 1} {
        set path [lindex $arguments 1]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) $bench.txt]
    } else {
        error "no waveform file given and SIGNOFF_DIR is not set"
    }
    set figures [check::$bench [waves::read $path]]
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "check.tcl"} {
    if {[catch {check::main $argv} message]} {
        puts stderr "check.tcl: $message"
        exit 1
    }
}
