#!/usr/bin/env tclsh
# Sleep sequencer benches in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]
set rtl [file join $root rtl nlb_sleep_seq.sv]

proc die {message} {
    puts stderr "sequencer: $message"
    exit 1
}

# Run folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne {}} {
    set run_dir $env(SIGNOFF_DIR)
    file mkdir $run_dir
    set own_dir 0
} else {
    if {[catch {exec mktemp -d} run_dir]} {
        die "cannot make a run folder: $run_dir"
    }
    set own_dir 1
}

proc run {command} {
    if {[catch {exec -ignorestderr {*}$command 2>@1} output]} {
        return -code error $output
    }
    return $output
}

# Compile, run and take one figure
proc bench {name figure} {
    global root rtl run_dir
    set image [file join $run_dir $name.vvp]
    set testbench [file join $root tb $name.sv]
    if {[catch {run [list iverilog -g2012 -o $image $rtl $testbench]} output]} {
        return -code error "$name did not compile:\n$output"
    }
    if {[catch {run [list vvp -n $image]} output]} {
        return -code error "$name failed to run:\n$output"
    }
    set channel [open [file join $run_dir $name.log] w]
    puts $channel $output
    close $channel
    set lines [regexp -all -inline -line "^$figure = (\\d+)\$" $output]
    if {[llength $lines] != 2} {
        return -code error "$name printed no single '$figure' line"
    }
    return [lindex $lines 1]
}

set status [catch {
    set failures [bench nlb_sleep_seq_tb failures]
    set unknowns [bench nlb_sleep_seq_reset_tb reset_unknowns]
} message]
if {$own_dir} {
    file delete -force $run_dir
}
if {$status} {
    die $message
}

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
