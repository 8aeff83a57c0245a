# Readers of the flow's route, antenna, slack and derate reports

namespace eval ::flow_reports {
    variable number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
}

proc ::flow_reports::read_report {path} {
    if {![file isfile $path]} {
        return -code error "report not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Violations left by the last iteration of the detailed router
proc ::flow_reports::route_violations {log_text} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.\s*$} $log_text]
    if {[llength $counts] == 0} {
        return -code error "route log gives no violation count"
    }
    return [lindex $counts end]
}

# Entries of the router's DRC report; an empty report is a clean route
proc ::flow_reports::drc_entries {report_text} {
    set entries 0
    set expect type
    foreach line [split $report_text \n] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            if {$expect eq "bbox"} {
                return -code error "DRC report entry without a bbox before: $line"
            }
            incr entries
            set expect bbox
        } elseif {[regexp {^\s+srcs:} $line] && $expect eq "bbox"} {
        } elseif {[regexp {^\s+bbox = \(.*\) - \(.*\) on Layer \S+\s*$} $line] && $expect eq "bbox"} {
            set expect type
        } else {
            return -code error "DRC report line not understood: $line"
        }
    }
    if {$expect eq "bbox"} {
        return -code error "DRC report ends inside an entry"
    }
    return $entries
}

# Routing violations, counted by the log and by the report, which must agree
proc ::flow_reports::drc_violations {log_text report_text} {
    set logged [route_violations $log_text]
    set listed [drc_entries $report_text]
    if {$logged != $listed} {
        return -code error "route log gives $logged violations and the DRC report lists $listed"
    }
    return $logged
}

# Nets that break the antenna rule, from check_antennas
proc ::flow_reports::antenna_violations {log_text} {
    set nets [regexp -all -inline -line {^\[INFO ANT-0002\] Found ([0-9]+) net violations\.\s*$} $log_text]
    set pins [regexp -all -inline -line {^\[INFO ANT-0001\] Found ([0-9]+) pin violations\.\s*$} $log_text]
    if {[llength $nets] != 2 || [llength $pins] != 2} {
        return -code error "antenna check gives no single net and pin count"
    }
    return [lindex $nets 1]
}

# Worst slack of each path group, as {corner {setup {group slack ...} hold {...}}}
proc ::flow_reports::slack_tables {report_text} {
    variable number
    set tables [dict create]
    set section {}
    foreach line [split $report_text \n] {
        set line [string trimright $line]
        if {$line eq {} || [regexp {^Group\s+Slack$} $line] || [regexp {^-+$} $line]} {
            continue
        }
        if {[regexp {^corner (\S+) (setup|hold)$} $line -> corner check]} {
            if {[dict exists $tables $corner $check]} {
                return -code error "slack report holds $corner $check twice"
            }
            set section [list $corner $check]
            dict set tables $corner $check {}
        } elseif {$section ne {} && [regexp "^(\\S.*?)\\s+($number)\$" $line -> group slack]} {
            dict set tables {*}$section [concat [dict get $tables {*}$section] [list $group $slack]]
        } else {
            return -code error "slack report line not understood: $line"
        }
    }
    return $tables
}

# Worst of setup and hold over every path group at one corner
proc ::flow_reports::worst_slack {tables corner} {
    set worst {}
    foreach check {setup hold} {
        if {![dict exists $tables $corner $check]} {
            return -code error "slack report has no $check table at corner $corner"
        }
        set rows [dict get $tables $corner $check]
        if {[llength $rows] == 0} {
            return -code error "slack report has no path group in the $check table at corner $corner"
        }
        if {![dict exists $rows clk]} {
            return -code error "slack report has no clk paths in the $check table at corner $corner"
        }
        foreach {group slack} $rows {
            if {$worst eq {} || $slack < $worst} {
                set worst $slack
            }
        }
    }
    return $worst
}

# Smallest global derate, early or late, over cell and net delays of data
# and clock paths, rising and falling, in percent. A combination that no
# line sets stays at 1.0, so it gives 0 %.
proc ::flow_reports::derate_pct {sdc_text} {
    variable number
    foreach type {cell_delay net_delay} {
        foreach timing {early late} {
            foreach path {data clock} {
                foreach edge {rise fall} {
                    set factor($type,$timing,$path,$edge) 1.0
                }
            }
        }
    }
    set lines 0
    foreach line [split $sdc_text \n] {
        if {![regexp {^\s*set_timing_derate\M(.*)$} $line -> arguments]} {
            continue
        }
        incr lines
        set types {}
        set timings {}
        set paths {}
        set edges {}
        set value {}
        foreach word [regexp -all -inline {\S+} $arguments] {
            switch -- $word {
                -cell_delay - -net_delay { lappend types [string range $word 1 end] }
                -cell_check { lappend types cell_check }
                -early - -late { lappend timings [string range $word 1 end] }
                -data - -clock { lappend paths [string range $word 1 end] }
                -rise - -fall { lappend edges [string range $word 1 end] }
                default {
                    if {$value ne {} || ![regexp "^$number\$" $word]} {
                        return -code error "derate line not understood: $line"
                    }
                    set value $word
                }
            }
        }
        if {$value eq {}} {
            return -code error "derate line without a factor: $line"
        }
        if {$types eq {}} { set types {cell_delay net_delay} }
        if {$timings eq {}} { set timings {early late} }
        if {$paths eq {}} { set paths {data clock} }
        if {$edges eq {}} { set edges {rise fall} }
        foreach type $types {
            foreach timing $timings {
                foreach path $paths {
                    foreach edge $edges {
                        set factor($type,$timing,$path,$edge) $value
                    }
                }
            }
        }
    }
    set least {}
    foreach key [array names factor] {
        if {[string match cell_check,* $key]} {
            continue
        }
        set value $factor($key)
        set margin [expr {[string match *,early,* $key] ? 1.0 - $value : $value - 1.0}]
        if {$least eq {} || $margin < $least} {
            set least $margin
        }
    }
    return [format %.4g [expr {100.0 * $least}]]
}

# The one sg13g2_or2_1 of the final netlist must be the clock gate on CLK
proc ::flow_reports::check_clock_gate {verilog_text} {
    set gates [regexp -all -inline {\msg13g2_or2_\d+\s+(\S+)\s*\(([^;]*)\);} $verilog_text]
    if {[llength $gates] != 3} {
        return -code error "final netlist holds [expr {[llength $gates] / 3}] OR2 cells, not the clock gate alone"
    }
    lassign $gates whole name pins
    if {$name ne "clock_gate" || ![string match sg13g2_or2_1* $whole]} {
        return -code error "final netlist's OR2 cell is not clock_gate (sg13g2_or2_1): $name"
    }
    if {![regexp {\.A\(CLK\)} [string map {" " "" "\n" "" "\t" ""} $pins]]} {
        return -code error "clock_gate does not take CLK on its A input"
    }
    return $name
}
