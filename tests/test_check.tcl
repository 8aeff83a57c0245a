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

proc access_columns {delays {reads {}}} {
    if {![llength $reads]} {
        set reads [cycles::expected_reads [cycles::access] [cycles::access_preset] 0]
    }
    set columns [dict create v(clk) clock v(vpwr) {constant 1.2}]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set columns v(q$bit) [list q_bit $reads $delays $bit]
    }
    return $columns
}

test check-access-known {worst CLK to Q of a known waveform} -body {
    set waves [waves::read [synthesize $scratch/access1.txt 112.5 [access_columns {3 3.0}]]]
    set figures [check::access $waves]
    format "%.2f %d" [dict get $figures t_clk_q_ns] [dict get $figures wrong_bits]
} -result {3.00 0}

test check-access-order {the slow read is found in either place} -body {
    set early [check::access [waves::read [synthesize $scratch/access2.txt 112.5 [access_columns {2 3.5 5 2.5}]]]]
    set late [check::access [waves::read [synthesize $scratch/access3.txt 112.5 [access_columns {2 2.5 5 3.5}]]]]
    format "%.2f %.2f" [dict get $early t_clk_q_ns] [dict get $late t_clk_q_ns]
} -result {3.50 3.50}

test check-access-wrong {wrong data gives no access time} -body {
    set reads [cycles::expected_reads [cycles::access] [cycles::access_preset] 0]
    # the read of the word written in the same cycle returns the new data
    set index [lsearch -exact [dict keys $reads] 7]
    lset reads [expr {2 * $index + 1}] 5
    lset reads [expr {2 * $index + 3}] 10
    check::access [waves::read [synthesize $scratch/access4.txt 112.5 [access_columns {} $reads]]]
} -returnCodes error -result {8 of 32 bits read wrong, so no access time is given}

test check-access-stuck {a bit that never changes fails the run} -body {
    set columns [access_columns {}]
    dict set columns v(q2) {constant 0.0}
    check::access [waves::read [synthesize $scratch/access5.txt 112.5 $columns]]
} -returnCodes error -match glob -result {4 of 32 bits read wrong*}

test check-access-short {a waveform cut short fails the run} -body {
    check::access [waves::read [synthesize $scratch/access6.txt 60 [access_columns {}]]]
} -returnCodes error -match glob -result {*clock edges*}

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
