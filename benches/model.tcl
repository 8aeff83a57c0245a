#!/usr/bin/env tclsh
# Model bench: block runs, the model in Icarus and a short transistor access run

set here [file dirname [file normalize [info script]]]
source [file join $here waves.tcl]
source [file join $here cycles.tcl]
source [file join $here stimulus.tcl]
source [file join $here check.tcl]
source [file join [file dirname $here] model trace.tcl]

namespace eval model {
    variable root [file dirname $::here]

    # The block run stops after its last cycle, in periods
    variable stop 9.05
    variable access_stop 5.1

    # Timeline of the leakage run, in ns. CLK runs at 100 MHz through the
    # first part of sleep, as in the sleep bench, and is stopped for the rest.
    # The clock starts only one period ahead of its window to save run time.
    variable clock_period 10
    variable awake_window {100 200}
    variable clamp_on 200
    variable header_off 205
    variable clock_running {260 375}
    variable running_window {270 370}
    variable stopped_window {380 480}
    variable release 485
    variable clamp_off 500
    variable wake_window 15
    variable leakage_stop 502

    # The twelve columns left out of the block run
    variable columns_present 4
    variable columns_left_out 12
}

# Fitting
# A fit errors out on a missing crossing or column rather than give a value.
namespace eval fit {}

proc fit::half {waves name at} {
    set times [waves::column $waves time]
    return [expr {[waves::value_at $times [waves::column $waves $name] $at] / 2.0}]
}

# First crossing of a column after a time, below a limit
proc fit::first {waves name direction threshold after before} {
    set times [waves::column $waves time]
    foreach time [waves::crossings $times [waves::column $waves $name] $threshold $direction] {
        if {$time > $after && $time < $before} {
            return $time
        }
    }
    error "$name does not $direction through $threshold between $after and $before s"
}

proc fit::last {waves name direction threshold after before} {
    set times [waves::column $waves time]
    set found ""
    foreach time [waves::crossings $times [waves::column $waves $name] $threshold $direction] {
        if {$time > $after && $time < $before} {
            set found $time
        }
    }
    if {$found eq ""} {
        error "$name does not $direction through $threshold between $after and $before s"
    }
    return $found
}

proc fit::worst {dictionary key value} {
    if {![dict exists $dictionary $key] || $value > [dict get $dictionary $key]} {
        dict set dictionary $key $value
    }
    return $dictionary
}

# Stage delays of the read path, worst over the reads, in seconds. reads is
# a list of cycle index, word read and word held on Q before it. The clock
# is taken at the pin, CKB, REN, RWL15, the sense enable and the mux outputs
# through half of VDDP at the edge.
proc fit::read_delays {waves edges reads} {
    set period [waves::period $edges]
    set delays [dict create]
    foreach {index word before} $reads {
        set edge [lindex $edges $index]
        set stop [expr {$edge + $period}]
        set half [half $waves vddp $edge]
        set ckb [first $waves ckb rise $half $edge $stop]
        set ren [first $waves ren rise $half $ckb $stop]
        set sae [first $waves xreadout.sae rise $half $ren $stop]
        set rwl [first $waves rwl15 rise $half $ren $stop]
        set delays [worst $delays t_clock [expr {$ckb - $edge}]]
        set delays [worst $delays t_enable [expr {$ren - $ckb}]]
        set delays [worst $delays t_sense [expr {$sae - $ren}]]
        set delays [worst $delays t_wordline [expr {$rwl - $ren}]]
        set mux_last ""
        for {set bit 0} {$bit < 4} {incr bit} {
            if {($word >> $bit) & 1} {
                set mux [last $waves xreadout.mux$bit rise $half $rwl $stop]
                if {$mux_last eq "" || $mux > $mux_last} {
                    set mux_last $mux
                }
            }
        }
        if {$mux_last ne ""} {
            set delays [worst $delays t_bitline [expr {$mux_last - $rwl}]]
        }
    }
    foreach key {t_clock t_enable t_sense t_wordline t_bitline} {
        if {![dict exists $delays $key]} {
            error "no read gives $key"
        }
    }
    return $delays
}

# Sense enable to the last Q bit crossing half of VPWR, worst over the reads
# for rising and for falling bits, in seconds
proc fit::output_delays {waves edges reads} {
    set supply [lindex [waves::column $waves vpwr] 0]
    set period [waves::period $edges]
    set delays [dict create]
    foreach {index word before} $reads {
        set edge [lindex $edges $index]
        set stop [expr {$edge + $period}]
        set sae [first $waves xreadout.sae rise [half $waves vddp $edge] $edge $stop]
        for {set bit 0} {$bit < 4} {incr bit} {
            set now [expr {($word >> $bit) & 1}]
            if {$now != (($before >> $bit) & 1)} {
                set direction [expr {$now ? "rise" : "fall"}]
                set q [last $waves q$bit $direction [expr {$supply / 2.0}] $sae $stop]
                set delays [worst $delays t_output_$direction [expr {$q - $sae}]]
            }
        }
    }
    foreach key {t_output_rise t_output_fall} {
        if {![dict exists $delays $key]} {
            error "no read gives $key"
        }
    }
    return $delays
}

# Charge drawn from both supplies over [start, stop], as energy in joules
proc fit::energy {waves start stop} {
    set times [waves::column $waves time]
    set supply [lindex [waves::column $waves vpwr] 0]
    set duration [expr {$stop - $start}]
    set main [waves::mean $times [waves::column $waves i(vpwr)] $start $stop]
    set columns [waves::mean $times [waves::column $waves i(vcolumns)] $start $stop]
    return [expr {-($main + $columns) * $supply * $duration}]
}

# Mean current of both supplies and of the column supply alone, in amperes
proc fit::currents {waves start stop} {
    set times [waves::column $waves time]
    set main [waves::mean $times [waves::column $waves i(vpwr)] $start $stop]
    set columns [waves::mean $times [waves::column $waves i(vcolumns)] $start $stop]
    return [list [expr {-($main + $columns)}] [expr {-$columns}]]
}

proc fit::mean {values} {
    if {![llength $values]} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Leakage awake with the clock stopped, and asleep with the clock running and
# stopped, with the columns left out counted at the present columns' current,
# in amperes, and the wake: VDDP from the header turning on to 95 % of the
# supply, in seconds, and the charge of the wake over the awake leakage, in
# joules
proc fit::leakage {waves} {
    set supply [lindex [waves::column $waves vpwr] 0]
    set scale [expr {double($model::columns_left_out) / $model::columns_present}]
    set edges [check::rising $waves clk]
    foreach window {awake running stopped} {
        lassign [set model::${window}_window] from to
        set expected [expr {$window eq "running" ? ($to - $from) / $model::clock_period : 0}]
        set count 0
        foreach edge $edges {
            if {$edge >= $from * 1e-9 && $edge < $to * 1e-9} {
                incr count
            }
        }
        if {$count != $expected} {
            error "CLK rises $count times in the $window window, not $expected"
        }
        lassign [currents $waves [expr {$from * 1e-9}] [expr {$to * 1e-9}]] present($window) columns
        set left_out($window) [expr {$scale * $columns}]
        set current($window) [expr {$present($window) + $left_out($window)}]
    }

    set release [expr {$model::release * 1e-9}]
    set wake_stop [expr {$release + $model::wake_window * 1e-9}]
    set header_on [first $waves hdr_off fall [expr {$supply / 2.0}] [expr {$release - 5e-9}] $wake_stop]
    set charged [first $waves vddp rise [expr {0.95 * $supply}] $header_on $wake_stop]
    set wake [expr {[energy $waves $release $wake_stop] - $present(awake) * $supply * ($wake_stop - $release)}]
    return [dict create \
        i_awake $current(awake) \
        i_sleep $current(running) \
        i_sleep_stopped $current(stopped) \
        i_left_out $left_out(awake) \
        t_vddp [expr {$charged - $header_on}] \
        e_wake $wake]
}

# Clock edges and stage delays of the block run, whose cycles are those of
# cycles::model_block
proc fit::block_delays {waves} {
    set table [cycles::model_block]
    set edges [check::rising $waves clk]
    if {[llength $edges] != [llength $table]} {
        error "[llength $edges] clock edges for [llength $table] cycles"
    }

    # Q before the first read is unknown, so it is taken as unchanged
    set reads {}
    foreach {index word} [cycles::expected_reads $table [cycles::model_block_preset] 0] {
        if {$index == $cycles::model_first_read} {
            set held $word
        }
        lappend reads $index $word $held
        set held $word
    }
    return [list $edges $reads [read_delays $waves $edges $reads]]
}

# Every model parameter from the block and leakage runs, in ns, pJ and uA
proc fit::parameters {waves leakage} {
    lassign [block_delays $waves] edges reads delays
    set delays [dict merge $delays [output_delays $waves $edges $reads]]
    set period [waves::period $edges]
    set supply [lindex [waves::column $waves vpwr] 0]

    # energy of each kind of cycle, the columns left out at their leakage
    set left_out [expr {[dict get $leakage i_left_out] * $supply * $period}]
    foreach kind {idle read write read_write} {
        set values {}
        foreach index [set cycles::model_$kind] {
            set edge [lindex $edges $index]
            lappend values [expr {[energy $waves $edge [expr {$edge + $period}]] + $left_out}]
        }
        set cycle($kind) [mean $values]
    }

    return [dict create \
        supply_v $supply \
        period_ns [format %.2f [expr {$period * 1e9}]] \
        t_clock_ns [expr {[dict get $delays t_clock] * 1e9}] \
        t_enable_ns [expr {[dict get $delays t_enable] * 1e9}] \
        t_sense_ns [expr {[dict get $delays t_sense] * 1e9}] \
        t_wordline_ns [expr {[dict get $delays t_wordline] * 1e9}] \
        t_bitline_ns [expr {[dict get $delays t_bitline] * 1e9}] \
        t_output_rise_ns [expr {[dict get $delays t_output_rise] * 1e9}] \
        t_output_fall_ns [expr {[dict get $delays t_output_fall] * 1e9}] \
        t_vddp_ns [expr {[dict get $leakage t_vddp] * 1e9}] \
        e_idle_pj [expr {$cycle(idle) * 1e12}] \
        e_read_pj [expr {($cycle(read) - $cycle(idle)) * 1e12}] \
        e_write_pj [expr {($cycle(write) - $cycle(idle)) * 1e12}] \
        e_read_write_pj [expr {($cycle(read_write) - $cycle(idle)) * 1e12}] \
        e_wake_pj [expr {[dict get $leakage e_wake] * 1e12}] \
        i_awake_ua [expr {[dict get $leakage i_awake] * 1e6}] \
        i_sleep_ua [expr {[dict get $leakage i_sleep] * 1e6}] \
        i_sleep_stopped_ua [expr {[dict get $leakage i_sleep_stopped] * 1e6}]]
}

# Stimulus of the block run
proc model::at {periods} {
    return [format {{period_ns*1e-9*%g}} $periods]
}

# Array contents of group 0 and the write bitlines of an earlier write of 1
proc model::group_presets {memory} {
    set text "\n* group 0 contents\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        set column [expr {4 * $bit}]
        append text ".ic v(xcol$column.wbl)={vdd} v(xcol$column.wblb)=0\n"
        for {set row 0} {$row < 16} {incr row} {
            set one [expr {([lindex $memory $row] >> $bit) & 1}]
            set q [expr {$one ? "{vdd}" : "0"}]
            set qb [expr {$one ? "0" : "{vdd}"}]
            append text ".ic v(xcol$column.xcell${row}_q)=$q v(xcol$column.xcell${row}_qb)=$qb\n"
        }
    }
    return $text
}

proc model::block_stimulus {} {
    variable stop
    set table [cycles::model_block]
    set count [llength $table]

    # pins, with a clock that stops after the last cycle
    set text ".param stop_periods=$stop\n[stimulus::sources $table]"
    set clock "Vclk clk_source 0 pwl(\n+ 0 0\n"
    for {set index 1} {$index <= $count} {incr index} {
        append clock "+ [at $index] 0 [format {{period_ns*1e-9*%d+100e-12}} $index] {vdd}\n"
        append clock "+ [format {{period_ns*1e-9*(%d+duty)}} $index] {vdd} [format {{period_ns*1e-9*(%d+duty)+100e-12}} $index] 0\n"
    }
    append clock "+ )\n"
    if {![regsub {Vclk clk_source 0 pulse\([^\n]*\)\n} $text $clock text]} {
        error "no clock source in the stimulus"
    }

    # sequencer outputs, awake
    append text "\n* sequencer outputs\n"
    append text [stimulus::pwl_source hdr_off HDR_OFF {0 0} vpwr]
    append text [stimulus::pwl_source clamp_in CLAMP_IN {0 0} vpwr]
    append text [stimulus::pwl_source ready READY {0 {vdd}} vpwr]
    append text [group_presets [cycles::model_block_preset]]
    return $text
}

# A level change at a time in ns, with a 100 ps edge
proc model::step_ns {time from to} {
    return [list ${time}e-9 $from [expr {$time + 0.1}]e-9 $to]
}

# Clock high for half of each period, from a rising edge at start to the
# falling edge at stop, and low outside
proc model::clock_ns {start stop} {
    variable clock_period
    set high [expr {$clock_period / 2}]
    set points {0 0}
    for {set rise $start} {$rise + $high <= $stop} {incr rise $clock_period} {
        lappend points {*}[step_ns $rise 0 {{vdd}}] {*}[step_ns [expr {$rise + $high}] {{vdd}} 0]
    }
    if {[lindex $points end-3] != "${stop}e-9"} {
        error "a clock from $start ns does not fall at $stop ns"
    }
    return $points
}

# Pins held low, then sleep and wake as the sequencer orders them, with the
# clock running through the first part of sleep
proc model::leakage_stimulus {} {
    variable clamp_on
    variable header_off
    variable clock_running
    variable release
    variable clamp_off
    variable leakage_stop
    set text ".param stop_ns=$leakage_stop period_ns=$model::clock_period duty=0.5\n"
    set sources [stimulus::sources [list [cycles::defaults]]]
    set clock "* clock, running through the first part of sleep\nVclk clk_source 0 pwl(\n"
    foreach {time value} [clock_ns {*}$clock_running] {
        append clock "+ $time $value\n"
    }
    append clock "+ )\n"
    if {![regsub {\* clock[^\n]*\nVclk clk_source 0 pulse\([^\n]*\)\n} $sources $clock sources]} {
        error "no clock source in the stimulus"
    }
    append text $sources
    append text "\n* sequencer outputs\n"
    append text [stimulus::pwl_source hdr_off HDR_OFF [concat {0 0} [step_ns $header_off 0 {{vdd}}] [step_ns $release {{vdd}} 0]] vpwr]
    append text [stimulus::pwl_source clamp_in CLAMP_IN [concat {0 0} [step_ns $clamp_on 0 {{vdd}}] [step_ns $clamp_off {{vdd}} 0]] vpwr]
    append text [stimulus::pwl_source ready READY [concat {0 {vdd}} [step_ns $clamp_on {{vdd}} 0] [step_ns $clamp_off 0 {{vdd}}]] vpwr]
    append text [group_presets [cycles::model_block_preset]]
    return $text
}

proc model::access_stimulus {} {
    variable access_stop
    return ".param stop_periods=$access_stop\n[stimulus::sources [cycles::model_access]]\n[stimulus::presets [cycles::model_access_preset]]"
}

# Runs
proc model::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A deck from its template, with the header, the kit's standard cells and the
# netlist that signoff gives
proc model::deck {template run_dir} {
    global env
    variable root
    set text [read_file [file join $root benches $template.sp]]
    set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set text [string map [list \
        "SIGNOFF_HEADER\n" "$env(SIGNOFF_HEADER)\n" \
        "SIGNOFF_NETLIST\n" "$env(SIGNOFF_NETLIST)\n" \
        "STANDARD_CELLS\n" "$cells\n" \
        "ROOT/" "$root/"] $text]
    set path [file join $run_dir $template.sp]
    write_file $path $text
    return $path
}

# The simulator setup that signoff gives its own decks: one thread, the
# kit's compiled models and the operating point from the configuration
proc model::spiceinit {run_dir} {
    global env
    variable root
    set config [read_file [file join $root signoff niplinebuffer.toml]]
    if {![regexp {\ninit = \[([^\]]*)\]} $config -> init]} {
        error "no \[spice\] init in the configuration"
    }
    set text "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        append text "osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $model.osdi]\n"
    }
    foreach line [regexp -all -inline {"[^"]*"} $init] {
        append text "[string trim $line {"}]\n"
    }
    write_file [file join $run_dir .spiceinit] $text
}

proc model::ngspice {deck run_dir output} {
    set log [file join $run_dir [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $run_dir
    set status [catch {exec ngspice -b $deck >$log 2>@1} message]
    cd $here
    check_log [file tail $deck] [read_file $log]
    if {$status} {
        error "ngspice failed on [file tail $deck]: $message"
    }
    set path [file join $run_dir $output]
    if {![file exists $path]} {
        error "ngspice wrote no $output"
    }
    return $path
}

# A log that stops or names an error fails, and every analysis must have run
# at the corner's temperature, which signoff checks only for its own decks
proc model::check_log {deck text} {
    foreach pattern {{[Tt]imestep too small} {[Ee]rror}} {
        if {[regexp -line "^.*$pattern.*$" $text line]} {
            error "ngspice on $deck: [string trim $line]"
        }
    }
    check_temperature $text $::env(SIGNOFF_TEMP)
}

proc model::check_temperature {log expected} {
    set found [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} $log]
    if {![llength $found]} {
        error "the ngspice log names no analysis temperature"
    }
    foreach {line temperature} $found {
        if {![string is double -strict $temperature] || abs($temperature - $expected) > 0.01} {
            error "ngspice ran at $temperature C, not at $expected C"
        }
    }
}

# The waveform must reach the end of the transient
proc model::complete {waves stop} {
    set end [lindex [waves::column $waves time] end]
    if {$end < 0.999 * $stop} {
        error "waveform ends at $end s, before $stop s"
    }
}

# Fitted parameters as plusargs
proc model::plusargs {parameters} {
    set arguments {}
    dict for {name value} $parameters {
        lappend arguments +$name=$value
    }
    return $arguments
}

# The model in Icarus on one cycle file, as a dict of what it prints
proc model::icarus {run_dir parameters cycles {extra {}}} {
    variable root
    set image [file join $run_dir model.vvp]
    if {![file exists $image]} {
        if {[catch {exec iverilog -g2012 -o $image [file join $root rtl nlb_sleep_seq.sv] \
                [file join $root model niplinebuffer.sv] [file join $root model niplinebuffer_tb.sv] 2>@1} message]} {
            error "the model did not compile: $message"
        }
    }
    if {[catch {exec vvp -n $image +cycles=$cycles {*}[plusargs $parameters] {*}$extra 2>@1} output]} {
        error "the model failed on [file tail $cycles]: $output"
    }
    write_file [file join $run_dir [file rootname [file tail $cycles]].log] $output
    set result [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    foreach name {read_errors reads_checked access_ns wake_ns energy_pj cycles sleep_cycles reads writes late_reads} {
        if {![dict exists $result $name]} {
            error "the model printed no $name on [file tail $cycles]"
        }
    }
    return $result
}

# The sequencer's own testbench at the pins of the model, as its failures
proc model::sequencer {run_dir parameters} {
    variable root
    set image [file join $run_dir sequencer_model.vvp]
    if {[catch {exec iverilog -g2012 -DMODEL -o $image [file join $root rtl nlb_sleep_seq.sv] \
            [file join $root model niplinebuffer.sv] [file join $root tb nlb_sleep_seq_tb.sv] 2>@1} message]} {
        error "the sequencer testbench did not compile on the model: $message"
    }
    if {[catch {exec vvp -n $image {*}[plusargs $parameters] 2>@1} output]} {
        error "the sequencer testbench failed on the model: $output"
    }
    write_file [file join $run_dir sequencer_model.log] $output
    return [sequencer_failures $output]
}

# Failures of a testbench run, which counts only if it checked reads
proc model::sequencer_failures {output} {
    foreach name {reads_checked failures} {
        set lines [regexp -all -inline -line "^$name = (\\d+)\$" $output]
        if {[llength $lines] != 2} {
            error "the sequencer testbench printed no single '$name' line"
        }
        set count($name) [lindex $lines 1]
    }
    if {!$count(reads_checked)} {
        error "the sequencer testbench checked no read"
    }
    return $count(failures)
}

# A cycle table as a cycle file for the model's testbench, with the read of
# each cycle checked against the memory that the table writes, or only the
# reads of the cycles listed
proc model::cycle_file {path table memory {checked all}} {
    set reads [cycles::expected_reads $table $memory 0]
    if {$checked ne "all"} {
        set reads [dict filter $reads script {index word} {expr {$index in $checked}}]
    }
    set text ""
    set index 0
    foreach cycle [cycles::filled $table] {
        set expected [expr {[dict exists $reads $index] ? [dict get $reads $index] : -1}]
        append text [join [list [dict get $cycle rst_n] [dict get $cycle sleep] [dict get $cycle re] \
            [dict get $cycle ra] [dict get $cycle we] [dict get $cycle wa] [dict get $cycle d] $expected]] "\n"
        incr index
    }
    write_file $path $text
}

# Reads of the sleep table that are served: the two entry reads, and every
# read from the second edge after release on
proc model::sleep_checked {table} {
    set checked [list [expr {$cycles::sleep_entry - 1}] $cycles::sleep_entry]
    for {set index [expr {$cycles::sleep_release + 1}]} {$index < [llength $table]} {incr index} {
        lappend checked $index
    }
    return $checked
}

proc model::preset_file {path memory} {
    set text ""
    foreach word $memory {
        append text [format "%x\n" $word]
    }
    write_file $path $text
}

proc model::main {} {
    global env
    variable root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set run_dir $env(SIGNOFF_DIR)
    file mkdir $run_dir
    spiceinit $run_dir

    # block run and fit
    write_file [file join $run_dir model_block.inc] [block_stimulus]
    set deck [deck model_block $run_dir]
    set waves [waves::read [ngspice $deck $run_dir model_block.txt]]
    set period [waves::period [check::rising $waves clk]]
    complete $waves [expr {$model::stop * $period}]

    # The access equation holds only while the sense enable comes after the
    # bitline. Otherwise the model reads wrong, so the margin is the last
    # figure and neither the model nor the macro is run further.
    lassign [fit::block_delays $waves] edges reads delays
    set margin [expr {1e12 * ([dict get $delays t_sense] - [dict get $delays t_wordline] - [dict get $delays t_bitline])}]
    puts "read_margin_ps = $margin"
    if {$margin < 0} {
        puts stderr "model.tcl: the sense enable comes [expr {-$margin}] ps before the bitline, so the model reads wrong and its access is not compared"
        return
    }

    write_file [file join $run_dir model_leakage.inc] [leakage_stimulus]
    # leakage run and the rest of the fit
    set deck [deck model_leakage $run_dir]
    set leakage [waves::read [ngspice $deck $run_dir model_leakage.txt]]
    complete $leakage [expr {$model::leakage_stop * 1e-9}]
    set parameters [fit::parameters $waves [fit::leakage $leakage]]
    set fitted [dict remove $parameters e_read_write_pj i_sleep_stopped_ua]
    set channel [open [file join $run_dir model_parameters.txt] w]
    dict for {name value} $parameters {
        puts $channel "$name $value"
    }
    close $channel

    # sequencer testbench on the model
    set sequencer_failures [sequencer $run_dir $fitted]

    # model: read energy, as the difference between runs of 64 and 32 reads,
    # so that the reset and the closing cycles drop out
    foreach count {32 64} {
        set reads [list [cycles::warmup]]
        for {set index 0} {$index < $count} {incr index} {
            lappend reads [dict create re 1 ra [expr {$index % 64}] we 0]
        }
        cycle_file [file join $run_dir model_reads_$count.txt] $reads [lrepeat 64 0]
        set result [icarus $run_dir $fitted [file join $run_dir model_reads_$count.txt]]
        set read_energy($count) [dict get $result energy_pj]
    }
    set e_read [expr {($read_energy(64) - $read_energy(32)) / 32.0}]

    # wake, on the cycles of the sleep bench
    set table [cycles::sleep]
    set memory [cycles::sleep_preset]
    cycle_file [file join $run_dir model_sleep_cycles.txt] $table $memory [sleep_checked $table]
    preset_file [file join $run_dir model_sleep_preset.hex] $memory
    set result [icarus $run_dir $fitted [file join $run_dir model_sleep_cycles.txt] \
        [list +preset=[file join $run_dir model_sleep_preset.hex] +wake_word=[lindex $memory $cycles::sleep_word]]]
    if {[dict get $result read_errors] || [dict get $result wake_ns] < 0} {
        error "the model reads [dict get $result read_errors] words wrong around sleep, or never wakes"
    }
    set wake [dict get $result wake_ns]

    # line traces, with the vertical blanking awake and asleep
    foreach blanking {idle sleep} {
        set path [file join $run_dir trace_$blanking.txt]
        trace::write $blanking $path
        set result [icarus $run_dir $fitted $path]
        if {[dict get $result read_errors] || ![dict get $result reads_checked]} {
            error "the model reads [dict get $result read_errors] of [dict get $result reads_checked] pixels wrong on the $blanking trace"
        }
        set energy [dict get $result energy_pj]
        set time [expr {[dict get $result cycles] * [dict get $parameters period_ns]}]
        set line_energy($blanking) [expr {$energy / [trace::lines]}]
        set power($blanking) [expr {1e3 * $energy / $time}]
        set sleep_share($blanking) [expr {100.0 * [dict get $result sleep_cycles] / [dict get $result cycles]}]
        set pixels($blanking) [dict get $result reads_checked]
    }

    # model and transistors on the same access run
    set table [cycles::model_access]
    set memory [cycles::model_access_preset]
    cycle_file [file join $run_dir model_access_cycles.txt] $table $memory
    preset_file [file join $run_dir model_access_preset.hex] $memory
    set result [icarus $run_dir $fitted [file join $run_dir model_access_cycles.txt] \
        [list +preset=[file join $run_dir model_access_preset.hex]]]
    if {[dict get $result read_errors] || [dict get $result late_reads]} {
        error "the model reads [dict get $result read_errors] of [dict get $result reads_checked] words wrong"
    }
    set model_access [dict get $result access_ns]

    write_file [file join $run_dir model_access.inc] [access_stimulus]
    set deck [deck model_access $run_dir]
    set waves [waves::read [ngspice $deck $run_dir model_access.txt]]
    complete $waves [expr {$model::access_stop * $period}]
    lassign [check::access_of $table $memory $waves] transistor_access bits
    set transistor_access [expr {$transistor_access * 1e9}]

    puts "sequencer_failures = $sequencer_failures"
    puts "e_read_pj = $e_read"
    puts "t_wake_ns = $wake"
    foreach blanking {idle sleep} {
        puts "line_energy_${blanking}_pj = $line_energy($blanking)"
        puts "power_${blanking}_uw = $power($blanking)"
        puts "sleep_share_${blanking}_pct = $sleep_share($blanking)"
        puts "pixels_checked_${blanking} = $pixels($blanking)"
    }
    dict for {name value} $parameters {
        puts "fit_$name = $value"
    }
    puts "access_model_ns = $model_access"
    puts "access_transistor_ns = $transistor_access"
    puts "access_error_pct = [expr {100.0 * abs($model_access - $transistor_access) / $transistor_access}]"
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    if {[catch {model::main} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
