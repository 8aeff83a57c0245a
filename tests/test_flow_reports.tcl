# Readers of the flow reports
package require tcltest 2
namespace import -force ::tcltest::*

set case_dir [file join [file dirname [file normalize [info script]]] cases]
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts flow_reports.tcl]

proc flow_case {name} {
    return [::flow_reports::read_report [file join $::case_dir $name]]
}

test flow-route-1.1 {last router iteration gives the count} -body {
    ::flow_reports::route_violations [flow_case flow_route_two.log]
} -result 2

test flow-route-1.2 {log and report agree} -body {
    ::flow_reports::drc_violations [flow_case flow_route_two.log] [flow_case flow_drc_two.rpt]
} -result 2

test flow-route-1.3 {empty report is a clean route} -body {
    ::flow_reports::drc_violations "\[INFO DRT-0199\]   Number of violations = 0.\n" {}
} -result 0

test flow-route-2.1 {log and report that disagree fail} -body {
    ::flow_reports::drc_violations "\[INFO DRT-0199\]   Number of violations = 0.\n" [flow_case flow_drc_two.rpt]
} -returnCodes error -match glob -result {*gives 0 violations and the DRC report lists 2}

test flow-route-2.2 {log without a count fails} -body {
    ::flow_reports::route_violations "\[INFO DRT-0199\]   Number of violations = two.\n"
} -returnCodes error -match glob -result {*no violation count}

test flow-route-2.3 {garbled DRC report fails} -body {
    ::flow_reports::drc_entries [flow_case flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {*not understood*}

test flow-route-2.4 {missing report fails} -body {
    ::flow_reports::read_report [file join $case_dir flow_none.rpt]
} -returnCodes error -match glob -result {report not found:*flow_none.rpt}

test flow-antenna-1.1 {net violations counted} -body {
    ::flow_reports::antenna_violations "\[INFO ANT-0002\] Found 3 net violations.\n\[INFO ANT-0001\] Found 5 pin violations.\n"
} -result 3

test flow-antenna-2.1 {missing antenna count fails} -body {
    ::flow_reports::antenna_violations "\[INFO ANT-0001\] Found 0 pin violations.\n"
} -returnCodes error -match glob -result {*no single net and pin count}

test flow-slack-1.1 {worst of every group, setup and hold, at each corner} -body {
    set tables [::flow_reports::slack_tables [flow_case flow_slack.rpt]]
    list [::flow_reports::worst_slack $tables slow] [::flow_reports::worst_slack $tables fast]
} -result {0.3903 -0.1028}

test flow-slack-1.2 {corners and checks in the other order, worst in setup at slow} -body {
    set tables [::flow_reports::slack_tables [flow_case flow_slack_swapped.rpt]]
    list [::flow_reports::worst_slack $tables slow] [::flow_reports::worst_slack $tables fast]
} -result {0.4500 0.0900}

test flow-slack-2.1 {slack that is not a number fails} -body {
    ::flow_reports::slack_tables [flow_case flow_slack_garbled.rpt]
} -returnCodes error -match glob -result {*line not understood: clk*INF}

test flow-slack-2.2 {corner missing from the report fails} -body {
    set tables [::flow_reports::slack_tables [flow_case flow_slack.rpt]]
    ::flow_reports::worst_slack $tables typical
} -returnCodes error -match glob -result {*no setup table at corner typical}

test flow-slack-2.3 {empty table fails} -body {
    set tables [::flow_reports::slack_tables "corner slow setup\nGroup  Slack\n---\n\ncorner slow hold\nclk 0.1\n"]
    ::flow_reports::worst_slack $tables slow
} -returnCodes error -match glob -result {*no path group in the setup table*}

test flow-slack-2.4 {no paths found fails} -body {
    ::flow_reports::slack_tables "corner slow setup\nNo paths found.\n"
} -returnCodes error -match glob -result {*not understood: No paths found.}

test flow-derate-1.1 {derate read back from write_sdc} -body {
    ::flow_reports::derate_pct [flow_case flow_applied.sdc]
} -result 5

test flow-derate-1.2 {smallest of cell and net, early and late} -body {
    ::flow_reports::derate_pct [flow_case flow_applied_split.sdc]
} -result 3

test flow-derate-1.3 {no derate gives 0 %} -body {
    ::flow_reports::derate_pct "current_design nlb_sleep_seq\n"
} -result 0

test flow-derate-1.4 {late derate alone gives 0 %} -body {
    ::flow_reports::derate_pct "set_timing_derate -late 1.0500\n"
} -result 0

test flow-derate-2.1 {derate without a factor fails} -body {
    ::flow_reports::derate_pct "set_timing_derate -early\n"
} -returnCodes error -match glob -result {*without a factor*}

test flow-derate-2.2 {derate on named objects fails} -body {
    ::flow_reports::derate_pct "set_timing_derate -early 0.95 \[get_cells u1\]\n"
} -returnCodes error -match glob -result {*not understood*}

test flow-gate-1.1 {clock gate kept} -body {
    ::flow_reports::check_clock_gate [flow_case flow_final.v]
} -result clock_gate

test flow-gate-2.1 {resized clock gate fails} -body {
    ::flow_reports::check_clock_gate [flow_case flow_final_resized.v]
} -returnCodes error -match glob -result {*not clock_gate (sg13g2_or2_1)*}

test flow-gate-2.2 {netlist without the gate fails} -body {
    ::flow_reports::check_clock_gate "module m; sg13g2_inv_1 u (.A(a), .Y(y)); endmodule\n"
} -returnCodes error -match glob -result {*holds 0 OR2 cells*}
