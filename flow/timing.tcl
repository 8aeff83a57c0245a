# Timing and antenna check of the routed sequencer, for scripts/flow_seq.tcl

foreach name {NLB_RESULTS NLB_SDC NLB_OUT SLOW_LIB FAST_LIB} {
  if { ![info exists ::env($name)] } {
    puts stderr "timing: $name is not set"
    exit 1
  }
}
set results $::env(NLB_RESULTS)
set out $::env(NLB_OUT)

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(NLB_SDC)

# Parasitics extracted by the flow, the same for both corners
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

# Derates as the timer holds them
write_sdc $out/applied.sdc

# Worst slack of each path group
set report $out/slack.rpt
file delete $report
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}

report_checks -path_delay max -scenes slow -digits 4 > $out/paths_slow.rpt
report_checks -path_delay min -scenes fast -digits 4 > $out/paths_fast.rpt

check_antennas -report_file $out/antenna.rpt
