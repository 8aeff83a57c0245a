# Figures of the slice deck on stub waveforms with known crossings
set root [file dirname [file dirname [file normalize [info script]]]]

set slice_scratch [file join [::tcltest::temporaryDirectory] slice_scratch]
file mkdir $slice_scratch

# The deck's parameters and everything from its .tran line on, so the stub
# runs the same saves and measurements as the bench
proc slice_control {} {
    set file [open [file join $::root benches slice.sp]]
    set lines [split [read $file] \n]
    close $file
    set kept {}
    set tail 0
    foreach line $lines {
        if {[string match {.tran *} $line]} {
            set tail 1
        }
        if {$tail || [regexp {^\.(param|csparam) } $line]} {
            lappend kept $line
        }
    }
    if {!$tail} {
        error "slice.sp has no .tran line"
    }
    return [join $kept \n]
}

# Step through VDDP/2 centred on each time (ns), starting from a level
proc steps {start times} {
    set level [expr {$start ? 1.08 : 0.0}]
    set points [list 0 $level]
    foreach time $times {
        lappend points [format %.3fn [expr {$time - 0.01}]] $level
        set level [expr {1.08 - $level}]
        lappend points [format %.3fn [expr {$time + 0.01}]] $level
    }
    return "pwl([join $points { }])"
}

# Default stub: E0 at 5 ns and E1 at 15 ns, sense enable at 18.2 ns
proc slice_defaults {} {
    return [dict create \
        sae {0 {8.2 12.2 18.2}} \
        so {17.40 17.45 17.42 17.50} \
        mux {{0 17.60} {0 17.70} {0 17.65} {0 17.55}} \
        nets {mux0 mux1 mux2 mux3}]
}

proc slice_run {name changes} {
    set case [dict merge [slice_defaults] $changes]
    set deck [file join $::slice_scratch $name.sp]
    set out [open $deck w]
    puts $out "* slice stub $name"
    puts $out ".param vdd=1.08"
    puts $out "Vvddp VDDP 0 1.08"
    puts $out "Vclk CLK 0 0"
    puts $out "Vren REN 0 0"
    puts $out "Vrwl RWL15 0 0"
    puts $out "Vwwl WWL60 0 [steps 0 {11.3 14.2}]"
    puts $out ".subckt stub_cell"
    puts $out "Vq q 0 [steps 0 {11.8}]"
    puts $out "Vqb qb 0 [steps 1 {11.6}]"
    puts $out ".ends"
    puts $out ".subckt stub_column"
    puts $out "Xcell15 stub_cell"
    puts $out ".ends"
    foreach column {0 4 8 12} {
        puts $out "Xcol$column stub_column"
    }
    puts $out ".subckt stub_readout"
    puts $out "Vsae sae 0 [steps {*}[dict get $case sae]]"
    foreach net [dict get $case nets] {
        set bit [string range $net end end]
        puts $out "Vmux$bit $net 0 [steps {*}[lindex [dict get $case mux] $bit]]"
    }
    puts $out ".ends"
    puts $out "Xreadout stub_readout"
    foreach column {0 4 8 12} time [dict get $case so] {
        puts $out "Vso$column SO$column 0 [steps 0 [list $time]]"
    }
    foreach bit {0 1 2 3} {
        puts $out "Vq$bit Q$bit 0 [steps 0 {18.5}]"
    }
    puts $out [slice_control]
    close $out

    set status [catch {exec -ignorestderr sh -c "cd '$::slice_scratch' && ngspice -b '$deck' 2>&1"} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(read_margin_ps|sense_margin_ps|write_margin_ps|errors) = (\S+)$} $line -> figure value]} {
            dict set figures $figure [format %.1f $value]
        }
    }
    return [list [expr {$status ? "failed" : "ran"}] $figures]
}

test slice-margin-1 {read margin at the last mux output, sense margin at the last SO} -body {
    slice_run known {}
} -result {ran {read_margin_ps 500.0 sense_margin_ps 700.0 write_margin_ps 2400.0 errors 0.0}}

test slice-margin-2 {the latest mux output is found in either order} -body {
    list [lindex [slice_run first_last {mux {{0 17.80} {0 17.70} {0 17.65} {0 17.55}}}] 1 1] \
        [lindex [slice_run last_last {mux {{0 17.55} {0 17.70} {0 17.65} {0 17.85}}}] 1 1]
} -result {400.0 350.0}

test slice-margin-3 {a mux output after the sense enable gives a negative margin} -body {
    lindex [slice_run late {mux {{0 17.60} {0 17.70} {0 17.65} {0 18.50}}}] 1 1
} -result -300.0

test slice-margin-4 {an early glitch does not stand in for the data} -body {
    lindex [slice_run glitch {mux {{0 17.60} {0 {16.80 17.00 17.90}} {0 17.65} {0 17.55}}}] 1 1
} -result 300.0

test slice-margin-5 {a falling mux output gives no figure} -body {
    slice_run falling {mux {{0 17.60} {0 17.70} {1 17.65} {0 17.55}}}
} -result {failed {}}

test slice-margin-6 {a mux output that never rises gives no figure} -body {
    slice_run flat {mux {{0 {}} {0 17.70} {0 17.65} {0 17.55}}}
} -result {failed {}}

test slice-margin-7 {a mux output missing from the circuit gives no figure} -body {
    slice_run missing {nets {mux0 mux1 mux2}}
} -result {failed {}}

test slice-margin-8 {a mux output that rose before E1 only gives no figure} -body {
    slice_run before {mux {{0 17.60} {0 17.70} {0 14.00} {0 17.55}}}
} -result {failed {}}
