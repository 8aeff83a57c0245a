#!/usr/bin/env tclsh
# Sleep sequencer through the stock ORFS flow, with its routed figures

set script_dir [file dirname [file normalize [info script]]]
set root [file dirname $script_dir]
source [file join $script_dir flow_reports.tcl]

proc die {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[llength $argv] != 0} {
    puts stderr "usage: tclsh scripts/flow_seq.tcl"
    exit 2
}
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
if {![file isfile [file join $flow_home Makefile]]} {
    die "no ORFS flow in $flow_home"
}

set top nlb_sleep_seq
set work [file join $root build flow]
set design_config [file join $root flow config.mk]
set base [list ihp-sg13g2 $top base]
set results [file join $work results {*}$base]
set logs [file join $work logs {*}$base]
set reports [file join $work reports {*}$base]
set timing_dir [file join $work timing]

# Every run starts from nothing
file delete -force $work
file mkdir $timing_dir

set make [list make -C $flow_home DESIGN_CONFIG=$design_config WORK_HOME=$work NUM_CORES=1]

proc timed {name command log} {
    global work
    set times [file join $work $name.time]
    set status [catch {exec /usr/bin/time -o $times -f "%e %U %S" {*}$command >& $log}]
    if {$status} {
        die "$name failed, see $log"
    }
    if {[catch {
        lassign [::flow_reports::read_report $times] wall user system
        set cpu [expr {$user + $system}]
    }] || ![string is double -strict $wall]} {
        die "no run time for $name in $times"
    }
    return [list $wall $cpu]
}

# Synthesis to routing and extraction
set flow_times [timed flow [concat $make [list [file join $logs 6_report.log]]] [file join $work flow.log]]

# Corner libraries as the flow used them
if {[catch {exec {*}$make print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} variables]} {
    die "cannot read the flow's corner libraries: $variables"
}
foreach corner {SLOW FAST} {
    if {![regexp -line "^${corner}_LIB_FILES: (\\S+)\\s*\$" $variables -> library] || ![file isfile $library]} {
        die "no single $corner library in the flow configuration"
    }
    set env(${corner}_LIB) $library
}

# Timing and antenna check of the routed design
set env(NLB_RESULTS) $results
set env(NLB_SDC) [file join $root flow constraint.sdc]
set env(NLB_OUT) $timing_dir
set timing_log [file join $timing_dir timing.log]
set timing_times [timed timing [list openroad -no_init -exit [file join $root flow timing.tcl]] $timing_log]

if {[catch {
    ::flow_reports::check_clock_gate [::flow_reports::read_report [file join $results 6_final.v]]
    set drc [::flow_reports::drc_violations \
        [::flow_reports::read_report [file join $logs 5_2_route.log]] \
        [::flow_reports::read_report [file join $reports 5_route_drc.rpt]]]
    set antenna [::flow_reports::antenna_violations [::flow_reports::read_report $timing_log]]
    set tables [::flow_reports::slack_tables [::flow_reports::read_report [file join $timing_dir slack.rpt]]]
    set slack_slow [::flow_reports::worst_slack $tables slow]
    set slack_fast [::flow_reports::worst_slack $tables fast]
    set derate [::flow_reports::derate_pct [::flow_reports::read_report [file join $timing_dir applied.sdc]]]
} message]} {
    die $message
}

set wall [expr {[lindex $flow_times 0] + [lindex $timing_times 0]}]
set cpu [expr {[lindex $flow_times 1] + [lindex $timing_times 1]}]
puts [format "flow: %.0f s wall, %.0f s CPU (ORFS %.0f s CPU, timing %.0f s CPU), %d DRC and %d antenna violations" \
    $wall $cpu [lindex $flow_times 1] [lindex $timing_times 1] $drc $antenna]
puts "violations = [expr {$drc + $antenna}]"
puts "slack_slow_ns = $slack_slow"
puts "slack_fast_ns = $slack_fast"
puts "derate_pct = $derate"
