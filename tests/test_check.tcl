# Tests of the bench figures on synthetic waveforms with known answers
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches check.tcl]

set scratch [file join [::tcltest::temporaryDirectory] check_scratch]
file mkdir $scratch

# Writes a table sampled every 0.1 ns; each column is a command prefix that
# is called with the time in ns and returns the value.
proc synthesize {path stop_ns columns} {
    set file [open $path w]
    puts $file "time [join [dict keys $columns] { }]"
    for {set step 0} {$step <= round($stop_ns * 10)} {incr step} {
        set now [expr {$step / 10.0}]
        set row [list [expr {$now * 1e-9}]]
        foreach command [dict values $columns] {
            lappend row [{*}$command $now]
        }
        puts $file $row
    }
    close $file
    return $path
}

proc constant {value now} {
    return $value
}

# 100 MHz clock, first rising edge at 10 ns
proc clock {now} {
    return [expr {$now >= 10.0 && fmod($now, 10.0) < 5.0 ? 1.2 : 0.0}]
}

# Q bit: the read of cycle k shows up a given delay after edge k
proc q_bit {reads delays bit now} {
    set value 0
    foreach {index word} $reads {
        set delay [expr {[dict exists $delays $index] ? [dict get $delays $index] : 2.0}]
        if {$now >= ($index + 1) * 10.0 + $delay} {
            set value [expr {($word >> $bit) & 1}]
        }
    }
    return [expr {1.2 * $value}]
}

# A line that is high over [start, stop) ns after the edge of each listed cycle
proc pulse {cycles start stop now} {
    foreach index $cycles {
        set edge [expr {($index + 1) * 10.0}]
        if {$now >= $edge + $start && $now < $edge + $stop} {
            return 1.2
        }
    }
    return 0.0
}

# Piecewise-linear signal through time (ns) and value points
proc pwl {points now} {
    lassign $points previous_time previous
    foreach {time value} [lrange $points 2 end] {
        if {$now < $time} {
            if {$now <= $previous_time} {
                return $previous
            }
            return [expr {$previous + ($value - $previous) * ($now - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $previous
}

# Group selects and read wordlines of rows 5, 10 and 15 on a 1.0 V VDDP,
# with 1 ns ramps. The old group's select starts to fall 0.3 ns after the
# edge and the new one to rise 0.5 ns after it; a read wordline starts to
# rise 0.6 ns after the edge unless the cycle is listed, so the select lead
# is 300 ps. Against VPWR/2 the same waveforms would give 500 ps.
proc select_columns {table {wordline_delays {}}} {
    set filled [cycles::filled $table]
    set columns [dict create v(xdut.vddp) {constant 1.0}]
    for {set group 0} {$group < 4} {incr group} {
        set level [expr {([dict get [lindex $filled 0] ra] >> 4) == $group ? 1.0 : 0.0}]
        set points [list 0 $level]
        set index 0
        foreach cycle $filled {
            set target [expr {([dict get $cycle ra] >> 4) == $group ? 1.0 : 0.0}]
            if {$target != $level} {
                set start [expr {($index + 1) * 10.0 + ($target ? 0.5 : 0.3)}]
                lappend points $start $level [expr {$start + 1.0}] $target
                set level $target
            }
            incr index
        }
        dict set columns v(xdut.slsel$group) [list pwl $points]
    }
    foreach row {5 10 15} {
        set points {0 0.0}
        set index 0
        foreach cycle $filled {
            if {[dict get $cycle re] && [cycles::row_of [dict get $cycle ra]] == $row} {
                set delay [expr {[dict exists $wordline_delays $index] ? [dict get $wordline_delays $index] : 0.6}]
                set edge [expr {($index + 1) * 10.0}]
                lappend points [expr {$edge + $delay}] 0.0 [expr {$edge + $delay + 1.0}] 1.0 \
                    [expr {$edge + 5.0}] 1.0 [expr {$edge + 6.0}] 0.0
            }
            incr index
        }
        dict set columns v(xdut.rwl$row) [list pwl $points]
    }
    return $columns
}

proc access_columns {delays {reads {}} {wordline_delays {}}} {
    if {![llength $reads]} {
        set reads [cycles::expected_reads [cycles::access] [cycles::access_preset] 0]
    }
    set columns [dict create v(clk) clock v(vpwr) {constant 1.2}]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set columns v(q$bit) [list q_bit $reads $delays $bit]
    }
    return [dict merge $columns [select_columns [cycles::access] $wordline_delays]]
}

# Length of a synthetic access run in ns, one period past the last edge
set access_ns [expr {([llength [cycles::access]] + 1) * 10.0 + 2.5}]

test check-access-known {worst CLK to Q of a known waveform} -body {
    set waves [waves::read [synthesize $scratch/access1.txt $access_ns [access_columns {3 3.0}]]]
    set figures [check::access $waves]
    format "%.2f %d %d" [dict get $figures t_clk_q_ns] [dict get $figures wrong_bits] [dict get $figures bits_checked]
} -result {3.00 0 40}

test check-access-order {the slow read is found in either place} -body {
    set early [check::access [waves::read [synthesize $scratch/access2.txt $access_ns [access_columns {2 3.5 5 2.5}]]]]
    set late [check::access [waves::read [synthesize $scratch/access3.txt $access_ns [access_columns {2 2.5 5 3.5}]]]]
    format "%.2f %.2f" [dict get $early t_clk_q_ns] [dict get $late t_clk_q_ns]
} -result {3.50 3.50}

test check-access-wrong {wrong data gives no access time} -body {
    set reads [cycles::expected_reads [cycles::access] [cycles::access_preset] 0]
    # the read of the word written in the same cycle returns the new data
    set index [lsearch -exact [dict keys $reads] 7]
    lset reads [expr {2 * $index + 1}] 5
    lset reads [expr {2 * $index + 3}] 10
    check::access [waves::read [synthesize $scratch/access4.txt $access_ns [access_columns {} $reads]]]
} -returnCodes error -result {8 of 36 bits read wrong and 4 of 4 held bits changed, so no access time is given}

test check-access-stuck {a bit that never changes fails the run} -body {
    set columns [access_columns {}]
    dict set columns v(q2) {constant 0.0}
    check::access [waves::read [synthesize $scratch/access5.txt $access_ns $columns]]
} -returnCodes error -match glob -result {4 of 36 bits read wrong and 1 of 4 held bits changed*}

test check-access-short {a waveform cut short fails the run} -body {
    check::access [waves::read [synthesize $scratch/access6.txt 60 [access_columns {}]]]
} -returnCodes error -match glob -result {*clock edges*}

# Early capture of the RE step: the unserved cycle 9 reads its own address
test check-access-early-read {Q changing in an unserved cycle gives no access time} -body {
    set reads [cycles::expected_reads [cycles::access] [cycles::access_preset] 0]
    dict set reads 9 [lindex [cycles::access_preset] $cycles::access_unread]
    set reads [lsort -integer -stride 2 $reads]
    check::access [waves::read [synthesize $scratch/access7.txt $access_ns [access_columns {} $reads]]]
} -returnCodes error -result {0 of 36 bits read wrong and 4 of 4 held bits changed, so no access time is given}

# Early capture of the WE step: the victim takes the complement before its read
test check-access-early-write {a written victim gives no access time} -body {
    set reads [cycles::expected_reads [cycles::access] [cycles::access_preset] 0]
    dict set reads 10 [expr {[dict get $reads 10] ^ 15}]
    check::access [waves::read [synthesize $scratch/access8.txt $access_ns [access_columns {} $reads]]]
} -returnCodes error -result {4 of 36 bits read wrong and 0 of 4 held bits changed, so no access time is given}

proc glitch {inner start stop now} {
    if {$now >= $start && $now < $stop} {
        return [expr {1.2 - [{*}$inner $now]}]
    }
    return [{*}$inner $now]
}

test check-access-glitch {a short pulse on Q inside an unserved cycle is a change} -body {
    set columns [access_columns {}]
    dict set columns v(q1) [list glitch [dict get $columns v(q1)] 104.0 104.3]
    check::access [waves::read [synthesize $scratch/access9.txt $access_ns $columns]]
} -returnCodes error -result {0 of 36 bits read wrong and 1 of 4 held bits changed, so no access time is given}

test check-access-tables {the step cycles of the access table} -body {
    set table [cycles::filled [cycles::access]]
    set memory [cycles::access_preset]
    set reads [cycles::expected_reads [cycles::access] $memory 0]
    lassign [lrange $table end-1 end] before step
    set victim [lindex $memory [dict get $step ra]]
    list [dict get $before re] [dict get $before we] [dict get $step re] [dict get $step we] \
        [expr {[dict get $before wa] == [dict get $step ra]}] [expr {[dict get $before d] ^ $victim}] \
        [expr {[dict get $step d] ^ $victim}] [expr {[dict get $step wa] != [dict get $step ra]}] \
        [expr {[lindex $memory [dict get $before ra]] ^ [dict get $reads 8]}]
} -result {0 0 1 1 1 15 15 1 15}

test check-select-lead-known {select lead against VDDP/2 at every group change} -body {
    set figures [check::access [waves::read [synthesize $scratch/lead1.txt $access_ns [access_columns {}]]]]
    set result [format %.1f [dict get $figures select_lead_ps]]
    foreach {name value} $figures {
        if {[string match select_lead_cycle* $name]} {
            lappend result $name [format %.1f $value]
        }
    }
    set result
} -result {300.0 select_lead_cycle2_ps 300.0 select_lead_cycle3_ps 300.0 select_lead_cycle4_ps 300.0 select_lead_cycle5_ps 300.0 select_lead_cycle6_ps 300.0 select_lead_cycle7_ps 300.0 select_lead_cycle10_ps 300.0}

test check-select-lead-order {the shortest lead is found in either place} -body {
    set first [check::access [waves::read [synthesize $scratch/lead2.txt $access_ns [access_columns {} {} {3 0.45 10 0.7}]]]]
    set second [check::access [waves::read [synthesize $scratch/lead3.txt $access_ns [access_columns {} {} {3 0.7 10 0.45}]]]]
    format "%.1f %.1f %.1f %.1f" [dict get $first select_lead_ps] [dict get $second select_lead_ps] \
        [dict get $first select_lead_cycle10_ps] [dict get $second select_lead_cycle3_ps]
} -result {150.0 150.0 400.0 400.0}

test check-select-lead-negative {a wordline ahead of the select gives a negative lead} -body {
    set figures [check::access [waves::read [synthesize $scratch/lead4.txt $access_ns [access_columns {} {} {7 0.1}]]]]
    format %.1f [dict get $figures select_lead_ps]
} -result -200.0

test check-select-lead-stuck {an old select that never falls fails the run} -body {
    set columns [access_columns {}]
    dict set columns v(xdut.slsel3) {constant 1.0}
    check::access [waves::read [synthesize $scratch/lead5.txt $access_ns $columns]]
} -returnCodes error -result {SLSEL3 does not fall in the read of cycle 5}

test check-select-lead-no-wordline {a read wordline that never rises fails the run} -body {
    set columns [access_columns {}]
    dict set columns v(xdut.rwl10) {constant 0.0}
    check::access [waves::read [synthesize $scratch/lead6.txt $access_ns $columns]]
} -returnCodes error -result {RWL10 does not rise in the read of cycle 10}

test check-select-lead-half-swing {a select that stops short of VDDP/2 fails the run} -body {
    set columns [access_columns {}]
    dict set columns v(xdut.slsel1) [list pwl {0 0.0 20.3 0.0 21.3 1.0 30.3 1.0 31.3 0.6}]
    check::access [waves::read [synthesize $scratch/lead7.txt $access_ns $columns]]
} -returnCodes error -result {SLSEL1 does not fall in the read of cycle 3}

test check-select-lead-missing {a run without VDDP gives no lead} -body {
    set columns [access_columns {}]
    dict unset columns v(xdut.vddp)
    check::access [waves::read [synthesize $scratch/lead8.txt $access_ns $columns]]
} -returnCodes error -result {waveform has no column xdut.vddp}

# Indices of the cycles for which a condition on $cycle holds; the condition
# is evaluated in the caller, with its variable cycle set to each cycle
proc cycles_where {table condition} {
    upvar 1 cycle current
    set result {}
    set index 0
    foreach current [cycles::filled $table] {
        if {[uplevel 1 [list expr $condition]]} {
            lappend result $index
        }
        incr index
    }
    return $result
}

proc pattern_columns {pattern {faults {}}} {
    set table [cycles::patterns]
    set reads [cycles::expected_reads $table [cycles::patterns_preset $pattern] $pattern]
    set columns [dict create v(clk) clock v(clk_source) clock v(vpwr) {constant 1.2} v(pattern_node) [list constant $pattern]]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set columns v(q$bit) [list q_bit $reads {} $bit]
    }
    for {set row 0} {$row < 16} {incr row} {
        set cycles [cycles_where $table {[dict get $cycle re] && [cycles::row_of [dict get $cycle ra]] == $row}]
        dict set columns v(xdut.rwl$row) [list pulse $cycles 1.0 5.2]
    }
    for {set group 0} {$group < 4} {incr group} {
        set cycles [cycles_where $table {[dict get $cycle re] && ([dict get $cycle ra] >> 4) == $group}]
        dict set columns v(xdut.pchb$group) [list pulse $cycles 1.0 5.2]
    }
    for {set line 0} {$line < 64} {incr line} {
        set cycles [cycles_where $table {[dict get $cycle we] &&
            4 * [cycles::row_of [dict get $cycle wa]] + ([dict get $cycle wa] >> 4) == $line}]
        dict set columns v(xdut.wwl$line) [list pulse $cycles 5.5 7.5]
    }
    return [dict merge $columns $faults]
}

test check-patterns-clean {both halves of a clean run} -body {
    set result {}
    foreach pattern {0 1} {
        set figures [check::patterns [waves::read [synthesize $scratch/patterns$pattern.txt 692.5 [pattern_columns $pattern]]]]
        lappend result [dict get $figures bit_errors] [dict get $figures bits_checked] \
            [format %.1f [dict get $figures clock_mhz]]
    }
    set result
} -result {0 264 100.0 0 264 100.0}

# 50 MHz clock, first rising edge at 10 ns
proc slow_clock {now} {
    return [expr {$now >= 10.0 && fmod($now - 10.0, 20.0) < 10.0 ? 1.2 : 0.0}]
}

test check-patterns-source-clock {the clock figure follows the bench source} -body {
    set columns [pattern_columns 0]
    dict set columns v(clk_source) slow_clock
    format %.1f [dict get [check::patterns [waves::read [synthesize $scratch/patterns5.txt 692.5 $columns]]] clock_mhz]
} -result 50.0

test check-patterns-no-source-clock {a run without the source clock gives no figure} -body {
    set columns [pattern_columns 0]
    dict unset columns v(clk_source)
    check::patterns [waves::read [synthesize $scratch/patterns6.txt 692.5 $columns]]
} -returnCodes error -match glob -result *

test check-patterns-wrong-half {data of the other half is all wrong} -body {
    set columns [pattern_columns 1]
    dict set columns v(pattern_node) {constant 0}
    dict get [check::patterns [waves::read [synthesize $scratch/patterns2.txt 692.5 $columns]]] read_bit_errors
} -result 256

test check-patterns-alias {a read wordline of another row is an error} -body {
    # row 4 opens in the read of word 0 (cycle 2) as well as its own
    set faults [dict create v(xdut.rwl4) [list pulse {2 6 22 38 54} 1.0 5.2]]
    set figures [check::patterns [waves::read [synthesize $scratch/patterns3.txt 692.5 [pattern_columns 0 $faults]]]]
    list [dict get $figures select_errors] [dict get $figures bit_errors]
} -result {1 1}

test check-patterns-late-wordline {a write wordline still open at the next edge is an error} -body {
    set faults [dict create v(xdut.wwl0) [list pulse {1} 5.5 10.5]]
    dict get [check::patterns [waves::read [synthesize $scratch/patterns4.txt 692.5 [pattern_columns 0 $faults]]]] select_errors
} -result 1

test check-power-known {power of a known supply current} -body {
    set columns [dict create v(clk) clock v(vpwr) {constant 1.2} i(vpwr) {constant -5e-5} \
        {@n.xdut.xpower.xmhdr.nsg13_hv_pmos[ids]} {constant -3e-5}]
    set reads [cycles::expected_reads [cycles::power] [cycles::power_preset] 0]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set columns v(q$bit) [list q_bit $reads {} $bit]
    }
    set figures [check::power [waves::read [synthesize $scratch/power.txt 222.5 $columns]]]
    format "%.1f %.2f %.1f %.1f %d" [dict get $figures active_uw] [dict get $figures energy_pj_per_cycle] \
        [dict get $figures periphery_uw] [dict get $figures always_on_uw] [dict get $figures wrong_bits]
} -result {60.0 0.60 36.0 24.0 0}

# Twice the current in the warm-up and after the last measured cycle, so a
# window moved by a cycle at either end or taken over the whole run shows
proc window_current {now} {
    return [expr {$now >= 60.0 && $now < 220.0 ? -5e-5 : -1e-4}]
}

test check-power-window {power over the measured cycles only} -body {
    set columns [dict create v(clk) clock v(vpwr) {constant 1.2} i(vpwr) window_current \
        {@n.xdut.xpower.xmhdr.nsg13_hv_pmos[ids]} {constant -3e-5}]
    set reads [cycles::expected_reads [cycles::power] [cycles::power_preset] 0]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set columns v(q$bit) [list q_bit $reads {} $bit]
    }
    set figures [check::power [waves::read [synthesize $scratch/power_window.txt 242.5 $columns]]]
    format "%.1f" [dict get $figures active_uw]
} -result {60.0}

# Sleep entry: reads at E0 (cycle 2) and E1 (cycle 3), Q cleared by the
# clamps half a cycle after E2
proc entry_columns {reads {delays {4 5.0}}} {
    set columns [dict create v(clk) clock v(vpwr) {constant 1.2}]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set columns v(q$bit) [list q_bit $reads $delays $bit]
    }
    return $columns
}

proc entry_errors {path columns {table {}}} {
    if {![llength $table]} {
        set table [cycles::sleep]
    }
    set waves [waves::read [synthesize $path 62.5 $columns]]
    return [check::entry_read_errors $table [cycles::sleep_preset] $waves \
        [check::rising $waves clk] $cycles::sleep_entry]
}

test check-entry-table {the E0 and E1 reads of entry differ in every bit} -body {
    set table [cycles::filled [cycles::sleep]]
    set memory [cycles::sleep_preset]
    set before [lindex $memory [dict get [lindex $table [expr {$cycles::sleep_entry - 1}]] ra]]
    set entry [lindex $memory [dict get [lindex $table $cycles::sleep_entry] ra]]
    list $before $entry [dict get [lindex $table $cycles::sleep_entry] sleep] \
        [dict get [lindex $table [expr {$cycles::sleep_entry - 1}]] sleep]
} -result {0 15 1 0}

test check-entry-known {both entry reads right} -body {
    entry_errors $scratch/entry1.txt [entry_columns {1 15 2 0 3 15 4 0}]
} -result 0

test check-entry-dropped {a dropped E1 read shows in every bit} -body {
    entry_errors $scratch/entry2.txt [entry_columns {1 15 2 0 4 0}]
} -result 4

test check-entry-missed-e0 {a missed E0 read shows in every bit} -body {
    entry_errors $scratch/entry3.txt [entry_columns {1 15 3 15 4 0}]
} -result 4

test check-entry-inverted {both reads inverted} -body {
    entry_errors $scratch/entry4.txt [entry_columns {1 0 2 15 3 0 4 0}]
} -result 8

test check-entry-late {an E1 read that lands after E2 is wrong} -body {
    entry_errors $scratch/entry5.txt [entry_columns {1 15 2 0 3 15 4 0} {3 10.5 4 10.6}]
} -result 4

test check-entry-no-q {a run without Q gives no figure} -body {
    set columns [entry_columns {1 15 2 0 3 15 4 0}]
    dict unset columns v(q3)
    entry_errors $scratch/entry6.txt $columns
} -returnCodes error -result {waveform has no column q3}

test check-entry-no-read {an entry table without the E1 read fails} -body {
    set table [cycles::sleep]
    lset table $cycles::sleep_entry [dict merge [lindex $table $cycles::sleep_entry] {re 0}]
    entry_errors $scratch/entry7.txt [entry_columns {1 15 2 0 3 15 4 0}] $table
} -returnCodes error -result {no read is presented in cycle 3 of entry}

# VDDP in sleep: release at 200 ns, window 95 to 195 ns
test check-vddp-below {VDDP just below VSS gives its distance} -body {
    set waves [waves::read [synthesize $scratch/vddp1.txt 210 {v(xdut.vddp) {constant -5.2e-5}}]]
    format %.3g [check::sleep_vddp $waves 200e-9]
} -result 5.2e-05

test check-vddp-bump {the largest value in the window, in either place} -body {
    set first [waves::read [synthesize $scratch/vddp2.txt 210 {v(xdut.vddp) {pwl {0 1.2 60 0.0 100 0.0 101 0.3 102 0.0 180 0.0 181 0.15 182 0.0}}}]]
    set second [waves::read [synthesize $scratch/vddp3.txt 210 {v(xdut.vddp) {pwl {0 1.2 60 0.0 100 0.0 101 0.15 102 0.0 180 0.0 181 0.3 182 0.0}}}]]
    format "%.2f %.2f" [check::sleep_vddp $first 200e-9] [check::sleep_vddp $second 200e-9]
} -result {0.30 0.30}

test check-vddp-window {VDDP outside the last 100 ns before release is not counted} -body {
    set waves [waves::read [synthesize $scratch/vddp4.txt 210 {v(xdut.vddp) {pwl {0 1.2 90 0.02 94 0.02 95 0.0 195 0.0 196 1.2}}}]]
    format %.3f [check::sleep_vddp $waves 200e-9]
} -result 0.000

test check-vddp-missing {a run without VDDP gives no figure} -body {
    check::sleep_vddp [waves::read [synthesize $scratch/vddp5.txt 210 {v(xdut.sleep) {constant 0}}]] 200e-9
} -returnCodes error -result {waveform has no column xdut.vddp}

test check-vddp-short {a run that ends before the window fails} -body {
    check::sleep_vddp [waves::read [synthesize $scratch/vddp6.txt 150 {v(xdut.vddp) {constant 0}}]] 200e-9
} -returnCodes error -match glob -result {*outside the waveform}
