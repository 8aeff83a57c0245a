# Tests of the waveform measurements
source [file join [file dirname [file dirname [file normalize [info script]]]] benches waves.tcl]

proc write_table {path header rows} {
    set file [open $path w]
    puts $file $header
    foreach row $rows {
        puts $file $row
    }
    close $file
    return $path
}

set scratch [file join [::tcltest::temporaryDirectory] waves_scratch]
file mkdir $scratch

test waves-read-1 {columns by name, v() optional} -body {
    set table [waves::read [write_table $scratch/a.txt "time v(clk) i(vvdd)" {
        "0 0 -1e-6" "1e-9 1.2 -3e-6"}]]
    list [waves::column $table clk] [waves::column $table i(vvdd)]
} -result {{0 1.2} {-1e-6 -3e-6}}

test waves-read-missing {a missing file fails} -body {
    waves::read $scratch/none.txt
} -returnCodes error -match glob -result {*missing*}

test waves-read-garbled {a word in a number column fails} -body {
    waves::read [write_table $scratch/b.txt "time v(a)" {"0 0" "1e-9 nan?"}]
} -returnCodes error -match glob -result {*not a number*}

test waves-read-short {a short row fails} -body {
    waves::read [write_table $scratch/c.txt "time v(a) v(b)" {"0 0 0" "1e-9 1"}]
} -returnCodes error -match glob -result {*fields*}

test waves-read-header {a table without its header fails} -body {
    waves::read [write_table $scratch/d.txt "0 0" {"1e-9 1"}]
} -returnCodes error -match glob -result {*header*}

test waves-read-twice {a column named twice fails} -body {
    waves::read [write_table $scratch/e.txt "time v(a) time" {"0 0 0" "1e-9 1 1e-9"}]
} -returnCodes error -match glob -result {*twice*}

test waves-column-unknown {an unknown column fails} -body {
    waves::column [dict create time {0 1} v(a) {0 1}] b
} -returnCodes error -match glob -result {*no column b*}

# ramp from 0 at 1 ns to 1.2 at 2 ns, back to 0 at 4 ns
set ramp_times {0 1e-9 2e-9 4e-9}
set ramp_values {0 0 1.2 0}

test waves-crossings-rise {rising mid-supply crossing of a known ramp} -body {
    format %.3e [lindex [waves::crossings $ramp_times $ramp_values 0.6 rise] 0]
} -result 1.500e-09

test waves-crossings-fall {falling crossing is not the rising one} -body {
    format %.3e [lindex [waves::crossings $ramp_times $ramp_values 0.6 fall] 0]
} -result 3.000e-09

test waves-value-at {interpolation between samples} -body {
    format %.3f [waves::value_at $ramp_times $ramp_values 3e-9]
} -result 0.600

test waves-value-outside {a time outside the waveform fails} -body {
    waves::value_at $ramp_times $ramp_values 5e-9
} -returnCodes error -match glob -result {*outside*}

test waves-mean {trapezoid mean of a known ramp} -body {
    format %.4f [waves::mean $ramp_times $ramp_values 1e-9 2e-9]
} -result 0.6000

test waves-mean-window {mean over a window that cuts samples} -body {
    format %.4f [waves::mean $ramp_times $ramp_values 0 4e-9]
} -result 0.4500

test waves-extremes-order {peak found whichever way round it lies} -body {
    set result {}
    foreach values {{0.1 0.9 0.2 0.3} {0.3 0.2 0.9 0.1}} {
        lassign [waves::extremes {0 1 2 3} $values 0 3] low high
        lappend result [format "%.2f %.2f" $low $high]
    }
    set result
} -result {{0.10 0.90} {0.10 0.90}}

test waves-period {mean spacing of edges} -body {
    format %.3e [waves::period {1e-8 2e-8 3e-8 4e-8}]
} -result 1.000e-08

test waves-period-short {one edge gives no period} -body {
    waves::period {1e-8}
} -returnCodes error -match glob -result {*fewer than two*}
