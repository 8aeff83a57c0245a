# Tests of the seq_race deck's sweep and measurement, on stand-ins for the sequencer
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]

set race_dir [file join [::tcltest::temporaryDirectory] race_scratch]
file mkdir $race_dir
model::spiceinit $race_dir

# The bench deck at tt, with a sequencer whose outputs and state bits are
# behavioural sources given as expressions of its pins
proc race_run {name header clamp bits {extra {}}} {
    global env root race_dir
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set deck [model::read_file [file join $root benches seq_race.sp]]
    set text "* seq_race stand-in $name\n"
    append text ".lib [file join $models cornerMOSlv.lib] mos_tt\n"
    append text ".option method=gear klu abstol=1e-10\n.temp 27\n.param vdd=1.2\n.include $cells\n"
    append text ".subckt nlb_sleep_seq CLK RST_N SLEEP HEADER_OFF CLAMP READY VPWR VSS\n"
    append text "Bheader HEADER_OFF VSS V = $header\nBclamp CLAMP VSS V = $clamp\nRready READY VPWR 1k\n"
    foreach bit {2 1 0} expression $bits {
        if {$expression ne {}} {
            append text "Bstate$bit state_$bit VSS V = $expression\n"
        }
    }
    append text $extra
    append text ".ends nlb_sleep_seq\n"
    append text [string range $deck [string first \n $deck] end]
    set path [file join $race_dir $name.sp]
    model::write_file $path $text
    set here [pwd]
    cd $race_dir
    catch {exec ngspice -b $path 2>@1} output
    cd $here
    set errors [regexp -all -inline -line {^.*[Ee]rror.*$} $output]
    set figures [regexp -all -inline -line {^unsafe_ps = (\S+)$} $output]
    set points [regexp -all -inline -line {^sweep mode (\d) lead (-?\d+) ps: state (\S+),} $output]
    set codes [lmap {line mode lead code} $points {set code}]
    set leads [lmap {line mode lead code} $points {list $mode $lead}]
    return [list [llength $errors] [lindex $figures 1] $codes $leads]
}

test seq-race-known {HEADER_OFF following SLEEP with the clamps released: the longest SLEEP high time, at the first fall point} -body {
    lassign [race_run follow {v(SLEEP)} 0 {v(VPWR) v(VPWR)/2 0}] errors worst codes
    list $errors [expr {abs($worst - 11730) < 60}] [llength $codes] [lsort -unique $codes]
} -result {0 1 10 1x0}

test seq-race-order {HEADER_OFF as the inverse of SLEEP: the longest time now at the last fall point} -body {
    lassign [race_run inverse {v(VPWR)-v(SLEEP)} 0 {0 v(VPWR) v(VPWR)}] errors worst codes
    list $errors [expr {abs($worst - 8590) < 60}] [lsort -unique $codes]
} -result {0 1 011}

test seq-race-clamped {no time counts while CLAMP is high} -body {
    lassign [race_run clamped {v(SLEEP)} {v(VPWR)} {v(VPWR) v(VPWR) v(VPWR)}] errors worst codes
    list $errors $worst [lsort -unique $codes]
} -result {0 0 111}

test seq-race-fine {20 ps steps fill exactly the coarse intervals whose ends differ} -body {
    # state_1 shows SLEEP delayed by a matched line, so it changes with the lead
    set line "Bline line_in VSS V = v(SLEEP)\nTline line_in VSS state_1 VSS Z0=50 TD=1.75n\nRline state_1 VSS 50\n"
    lassign [race_run fine 0 0 {v(VPWR) {} 0} $line] errors worst codes leads
    set coarse {}
    set fine {}
    foreach pair $leads code $codes {
        lassign $pair mode lead
        if {$mode == 0 && ($lead - 60) % 80 == 0} {
            dict set coarse $lead $code
        } elseif {$mode == 0} {
            lappend fine $lead
        }
    }
    set expected {}
    foreach start {60 140 220 300} {
        if {[dict get $coarse $start] ne [dict get $coarse [expr {$start + 80}]]} {
            lappend expected [expr {$start + 20}] [expr {$start + 40}] [expr {$start + 60}]
        }
    }
    list $errors $worst [expr {[llength $expected] > 0}] [expr {$fine eq $expected}]
} -result {0 0 1 1}

test seq-race-missing {a state bit that the netlist lacks stops the deck} -body {
    lassign [race_run missing {v(SLEEP)} 0 {v(VPWR) {} 0}] errors worst codes
    expr {$errors > 0}
} -result 1

file delete -force $race_dir
