# Tests of the model bench's fits, its cycle files, the line trace and the model
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]

set scratch [file join [::tcltest::temporaryDirectory] model_scratch]
file mkdir $scratch

# A level that steps through each (time ns, value) event with a 20 ps ramp
# centred on the event, so that it crosses half way exactly at that time
proc level {initial events now} {
    set value $initial
    foreach {time target} $events {
        if {$now >= $time + 0.01} {
            set value $target
        } elseif {$now > $time - 0.01} {
            return [expr {$value + ($target - $value) * ($now - $time + 0.01) / 0.02}]
        }
    }
    return $value
}

# A waveform table sampled every 5 ps over [0, stop] ns
proc table {stop columns} {
    set waves [dict create time {}]
    foreach name [dict keys $columns] {
        dict set waves $name {}
    }
    for {set step 0} {$step <= round($stop * 200)} {incr step} {
        set now [expr {$step / 200.0}]
        dict lappend waves time [expr {$now * 1e-9}]
        dict for {name command} $columns {
            dict lappend waves $name [{*}$command $now]
        }
    }
    return $waves
}

# Two reads: cycle 0 at 10 ns returns 1111 over 0000, cycle 1 at 20 ns
# returns 0000 over 1111. The clock, enable and wordline delays are larger
# in different reads, so the worst is taken in both orders.
proc two_reads {{leave_out ""}} {
    set columns [dict create \
        vpwr {constant 1.2} vddp {constant 1.2} \
        ckb {level 0 {10.2 1.2 15 0 20.25 1.2 25 0}} \
        ren {level 0 {10.8 1.2 15 0 20.75 1.2 25 0}} \
        xreadout.sae {level 0 {11.8 1.2 15 0 21.85 1.2 25 0}} \
        rwl15 {level 0 {11.1 1.2 15 0 21.1 1.2 25 0}} \
        xreadout.mux0 {level 0 {11.5 1.2 15.5 0}} \
        xreadout.mux1 {level 0 {11.4 1.2 15.5 0}} \
        xreadout.mux2 {level 0 {11.55 1.2 15.5 0}} \
        xreadout.mux3 {level 0 {11.3 1.2 15.5 0}}]
    foreach bit {0 1 2 3} {
        dict set columns q$bit [list level 0 [list [expr {12.3 - 0.01 * $bit}] 1.2 [expr {22.25 + 0.02 * $bit}] 0]]
    }
    if {$leave_out ne ""} {
        dict unset columns $leave_out
    }
    return [table 30 $columns]
}

proc constant {value now} {
    return $value
}

proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-13}]
}

test model-delays-known {stage delays of two reads, worst of each stage} -body {
    set delays [dict merge [fit::read_delays [two_reads] {10e-9 20e-9 30e-9} {0 15 0 1 0 15}] \
        [fit::output_delays [two_reads] {10e-9 20e-9 30e-9} {0 15 0 1 0 15}]]
    set result {}
    foreach {key expected} {t_clock 0.25e-9 t_enable 0.6e-9 t_sense 1.1e-9 t_wordline 0.35e-9
            t_bitline 0.45e-9 t_output_rise 0.5e-9 t_output_fall 0.46e-9} {
        if {![near [dict get $delays $key] $expected]} {
            lappend result $key [dict get $delays $key]
        }
    }
    set result
} -result {}

test model-delays-one-read {a read of 0000 alone gives no bitline delay} -body {
    fit::read_delays [two_reads] {10e-9 20e-9 30e-9} {1 0 15}
} -returnCodes error -result {no read gives t_bitline}

test model-delays-missing {a missing sense enable gives no figure} -body {
    fit::read_delays [two_reads xreadout.sae] {10e-9 20e-9 30e-9} {0 15 0 1 0 15}
} -returnCodes error -result {waveform has no column xreadout.sae}

test model-delays-no-crossing {a Q bit that never changes gives no figure} -body {
    fit::output_delays [two_reads] {10e-9 20e-9 30e-9} {0 0 15}
} -returnCodes error -match glob -result {q0 does not fall*}

test model-energy-known {charge of both supplies over 10 ns} -body {
    set waves [table 20 {vpwr {constant 1.2} i(vpwr) {constant -1e-3} i(vcolumns) {constant -0.5e-3}}]
    list [near [fit::energy $waves 5e-9 15e-9] 18e-12] {*}[lmap value [fit::currents $waves 5e-9 15e-9] {format %.6g $value}]
} -result {1 0.0015 0.0005}

test model-energy-missing {the column supply must be in the table} -body {
    fit::energy [table 20 {vpwr {constant 1.2} i(vpwr) {constant -1e-3}}] 5e-9 15e-9
} -returnCodes error -result {waveform has no column i(vcolumns)}

# Leakage run: 0.1 uA and 10 nA of columns awake, 0.2 uA and 20 nA asleep
# with the clock running, 50 nA and 5 nA asleep with it stopped, and 0.5 mA
# over the first 2 ns of the wake, sampled every 0.1 ns, so the trapezoid
# loses half a sample at the end of the wake current
proc leakage_current {main now} {
    if {$now >= 485 && $now < 487} {
        return [expr {$main ? -5e-4 : 0.0}]
    }
    if {$now >= 205 && $now < 375} {
        return [expr {$main ? -2e-7 : -2e-8}]
    }
    if {$now >= 375 && $now < 485} {
        return [expr {$main ? -5e-8 : -5e-9}]
    }
    return [expr {$main ? -1e-7 : -1e-8}]
}

proc ramp {t0 v0 t1 v1 now} {
    if {$now <= $t0} {
        return $v0
    }
    if {$now >= $t1} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($now - $t0) / ($t1 - $t0)}]
}

# The clock of the stimulus, from its own points
proc leakage_clock {points now} {
    set value 0.0
    foreach {time level} $points {
        set time [expr {$time * 1e9}]
        set level [expr {$level eq "{vdd}" ? 1.2 : $level}]
        if {$now >= $time} {
            set value $level
        }
    }
    return $value
}

proc leakage_table {{clock ""}} {
    if {$clock eq ""} {
        set clock [model::clock_ns {*}$model::clock_running]
    }
    set waves [dict create time {} clk {} vpwr {} vddp {} hdr_off {} i(vpwr) {} i(vcolumns) {}]
    for {set step 0} {$step <= 5020} {incr step} {
        set now [expr {$step / 10.0}]
        dict lappend waves time [expr {$now * 1e-9}]
        dict lappend waves clk [leakage_clock $clock $now]
        dict lappend waves vpwr 1.2
        dict lappend waves vddp [expr {$now < 300 ? 1.2 : [ramp 486 0 488 1.2 $now]}]
        dict lappend waves hdr_off [expr {$now < 300 ? 0.0 : [ramp 484.9 1.2 485.1 0 $now]}]
        dict lappend waves i(vpwr) [leakage_current 1 $now]
        dict lappend waves i(vcolumns) [leakage_current 0 $now]
    }
    return $waves
}

test model-leakage-known {leakage awake, asleep with the clock running and stopped, VDDP charge and wake energy} -body {
    set leakage [fit::leakage [leakage_table]]
    lmap key {i_awake i_sleep i_sleep_stopped i_left_out t_vddp e_wake} {format %.4g [dict get $leakage $key]}
} -result {1.4e-07 2.8e-07 7e-08 3e-08 2.9e-09 1.17e-12}

test model-leakage-no-wake {a VDDP that never charges gives no figure} -body {
    set waves [leakage_table]
    dict set waves vddp [lrepeat [llength [dict get $waves time]] 0.0]
    fit::leakage $waves
} -returnCodes error -match glob -result {vddp does not rise*}

test model-leakage-stopped-clock {a clock that never runs gives no sleep current} -body {
    fit::leakage [leakage_table {0 0}]
} -returnCodes error -result {CLK rises 0 times in the running window, not 10}

test model-leakage-late-clock {a clock still running in the stopped window gives no sleep current} -body {
    fit::leakage [leakage_table [model::clock_ns 260 395]]
} -returnCodes error -result {CLK rises 2 times in the stopped window, not 0}

test model-leakage-no-clock {a leakage run without its clock gives no figure} -body {
    set waves [leakage_table]
    dict unset waves clk
    fit::leakage $waves
} -returnCodes error -result {waveform has no column clk}

test model-clock-stimulus {clock points of the leakage run} -body {
    set points [model::clock_ns 260 285]
    list [llength $points] [lrange $points 2 9] [lrange $points end-1 end] [catch {model::clock_ns 260 283}]
} -result {26 {260e-9 0 260.1e-9 {{vdd}} 265e-9 {{vdd}} 265.1e-9 0} {285.1e-9 0} 1}

test model-temperature {every analysis of a log at the corner's temperature} -body {
    set log "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\nmore\n"
    list [model::check_temperature $log 85] [model::check_temperature $log 85.0] \
        [catch {model::check_temperature $log 0} message] $message \
        [catch {model::check_temperature "$log[string map {85 0} $log]" 85} message] $message
} -result {{} {} 1 {ngspice ran at 85.000000 C, not at 0 C} 1 {ngspice ran at 0.000000 C, not at 85 C}}

test model-log-stop {a log that stops with a small timestep fails, however it is spelled} -body {
    set ::env(SIGNOFF_TEMP) 27
    set good "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    list [model::check_log deck.sp $good] \
        [catch {model::check_log deck.sp "${good}doAnalyses: TRAN:  Timestep too small; time = 4.8e-07\n"} message] $message \
        [catch {model::check_log deck.sp "${good}Error: no such vector\n"}] \
        [catch {model::check_log deck.sp [string map {27.0 85.0} $good]}]
} -cleanup {
    unset ::env(SIGNOFF_TEMP)
} -result {{} 1 {ngspice on deck.sp: doAnalyses: TRAN:  Timestep too small; time = 4.8e-07} 1 1}

test model-temperature-missing {a log with no analysis temperature fails} -body {
    list [catch {model::check_temperature "Total elapsed time (seconds) = 1\n" 85} message] $message \
        [catch {model::check_temperature "Doing analysis at TEMP = hot and TNOM = 27\n" 85}]
} -result {1 {the ngspice log names no analysis temperature} 1}

test model-parameters-edges {a block run with a missing clock edge gives no parameters} -body {
    fit::parameters [table 20 {vpwr {constant 1.2} clk {level 0 {10 1.2 15 0}}}] {}
} -returnCodes error -result {1 clock edges for 8 cycles}

test model-worst-order {the worst of unequal values is kept in both orders} -body {
    list [dict get [fit::worst [fit::worst {} a 2] a 1] a] [dict get [fit::worst [fit::worst {} a 1] a 2] a]
} -result {2 2}

test model-cycle-file {a table as a cycle file, reads checked against the writes before them} -body {
    set table [list [cycles::warmup] {re 1 ra 3 we 1 wa 3 d 9} {re 1 ra 3 we 0} {re 0 we 1 wa 5 d 4}]
    set path [file join $scratch cycles.txt]
    model::cycle_file $path $table [lrepeat 64 6]
    model::read_file $path
} -result "0 0 0 0 0 0 0 -1\n1 0 1 3 1 3 9 6\n1 0 1 3 0 3 9 9\n1 0 0 3 1 5 4 -1\n"

# Line trace
test trace-idle {idle frame: size, and every active cycle reads and writes one address} -body {
    set lines [split [string trimright [trace::frame idle] \n] \n]
    set wrong 0
    set active 0
    foreach line $lines {
        lassign $line rst_n sleep re ra we wa d expected
        if {$sleep} {
            incr wrong
        }
        if {$re} {
            incr active
            if {!$we || $ra != $wa} {
                incr wrong
            }
        }
    }
    list [llength $lines] $active $wrong
} -result [list [expr {1 + 1125 * 80}] [expr {1080 * 64}] 0]

test trace-expected {a read expects the pixel written one line earlier} -body {
    set lines [split [trace::frame idle] \n]
    set line_start [expr {1 + 45 * 80}]
    set first [lindex $lines [expr {$line_start + 80 + 7}]]
    set before [lindex $lines [expr {$line_start + 7}]]
    list [lindex $first 3] [lindex $first 7] [lindex $before 6] [trace::pixel 7 0] [trace::pixel 7 1] [lindex [lindex $lines $line_start] 7]
} -result [list 7 [trace::pixel 7 0] [trace::pixel 7 0] [trace::pixel 7 0] [trace::pixel 7 1] -1]

test trace-sleep {sleep frame: asleep over the vertical blanking but the wake lead} -body {
    set asleep 0
    set last ""
    set index 0
    foreach line [split [string trimright [trace::frame sleep] \n] \n] {
        if {[lindex $line 1]} {
            incr asleep
            set last $index
        }
        incr index
    }
    list $asleep $last
} -result [list [expr {45 * 80 - 2}] [expr {45 * 80 - 2}]]

test trace-blanking {an unknown blanking mode fails} -body {
    trace::frame nap
} -returnCodes error -result {vertical blanking must be idle or sleep, not 'nap'}

# The model in Icarus with set parameters
set parameters [dict create supply_v 1.2 period_ns 10 t_clock_ns 0.3 t_enable_ns 0.6 t_sense_ns 1.0 \
    t_wordline_ns 0.3 t_bitline_ns 0.4 t_output_rise_ns 0.5 t_output_fall_ns 0.4 t_vddp_ns 7 \
    e_idle_pj 0.5 e_read_pj 0.3 e_write_pj 0.4 e_wake_pj 7 i_awake_ua 1 i_sleep_ua 0.1]
set model_dir [file join $scratch icarus]
file mkdir $model_dir
set access_table [cycles::model_access]
set access_memory [cycles::model_access_preset]
model::cycle_file [file join $model_dir access.txt] $access_table $access_memory
model::preset_file [file join $model_dir preset.hex] $access_memory

test model-access-known {access is the sum of the stages, and the reads are right} -body {
    set result [model::icarus $model_dir $parameters [file join $model_dir access.txt] \
        [list +preset=[file join $model_dir preset.hex]]]
    list [dict get $result access_ns] [dict get $result read_errors] [dict get $result reads_checked] \
        [format %.3f [dict get $result energy_pj]]
} -result {2.400000 0 3 4.100}

test model-access-bitline {a bitline later than the sense enable sets the access and fails the read} -body {
    set late [dict replace $parameters t_bitline_ns 1.2]
    set result [model::icarus $model_dir $late [file join $model_dir access.txt] \
        [list +preset=[file join $model_dir preset.hex]]]
    list [dict get $result late_reads] [expr {[dict get $result read_errors] > 0}]
} -result {3 1}

test model-missing-parameter {a parameter left out stops the model} -body {
    model::icarus $model_dir [dict remove $parameters e_wake_pj] [file join $model_dir access.txt]
} -returnCodes error -match glob -result {*parameter e_wake_pj is not given*}

test model-garbled-cycles {a garbled cycle file stops the model} -body {
    model::write_file [file join $model_dir garbled.txt] "1 0 1 3 1 3 9 6\n1 0 one 3\n"
    model::icarus $model_dir $parameters [file join $model_dir garbled.txt]
} -returnCodes error -match glob -result {*line 2 of*is not a cycle*}

test model-wake {wake on the sleep bench's cycles: two edges after release plus the access} -body {
    set table [cycles::sleep]
    set memory [cycles::sleep_preset]
    model::cycle_file [file join $model_dir sleep.txt] $table $memory [model::sleep_checked $table]
    model::preset_file [file join $model_dir sleep.hex] $memory
    set result [model::icarus $model_dir $parameters [file join $model_dir sleep.txt] \
        [list +preset=[file join $model_dir sleep.hex] +wake_word=15]]
    list [dict get $result read_errors] [format %.2f [dict get $result wake_ns]]
} -result {0 22.35}

# Sequencer testbench at the pins of the model
test model-sequencer-known {no failures, and the same accesses served as on the RTL} -body {
    set failures [model::sequencer $model_dir $parameters]
    set output [model::read_file [file join $model_dir sequencer_model.log]]
    regexp -line {^served accesses = (\d+)$} $output -> served
    regexp -line {^reads_checked = (\d+)$} $output -> reads
    list $failures $served $reads
} -result {0 1392 981}

test model-sequencer-late-reads {reads that miss the sense enable fail the testbench} -body {
    expr {[model::sequencer $model_dir [dict replace $parameters t_bitline_ns 1.2]] > 100}
} -result 1

test model-sequencer-parameter {a parameter left out stops the testbench} -body {
    model::sequencer $model_dir [dict remove $parameters t_vddp_ns]
} -returnCodes error -match glob -result {*parameter t_vddp_ns is not given*}

test model-sequencer-figure {failures of a testbench output} -body {
    model::sequencer_failures "served accesses = 530\nreads_checked = 349\nfailures = 12\n"
} -result 12

test model-sequencer-no-figure {an output without its failures line fails} -body {
    model::sequencer_failures "served accesses = 530\nreads_checked = 349\n"
} -returnCodes error -result {the sequencer testbench printed no single 'failures' line}

test model-sequencer-garbled {a garbled or repeated failures line fails} -body {
    list [catch {model::sequencer_failures "reads_checked = 349\nfailures = 1x\n"}] \
        [catch {model::sequencer_failures "reads_checked = 349\nfailures = 0\nfailures = 3\n"}]
} -result {1 1}

test model-sequencer-no-reads {a run that checked no read fails} -body {
    model::sequencer_failures "reads_checked = 0\nfailures = 0\n"
} -returnCodes error -result {the sequencer testbench checked no read}

file delete -force $scratch
