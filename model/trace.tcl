#!/usr/bin/env tclsh
# Synthetic image-line trace for the model's cycle player
#
#   tclsh model/trace.tcl idle|sleep PATH

namespace eval trace {
    variable pixels 64
    variable horizontal_blanking 16
    variable active_lines 1080
    variable vertical_blanking 45

    # SLEEP falls this many cycles ahead of the first active line, the wake
    # of the sequencer (first access at the second edge after release)
    variable wake_lead 2
}

# Test image: a diagonal ramp with a slower vertical band, four bits a pixel
proc trace::pixel {x y} {
    return [expr {(($x ^ $y) + ($y >> 2)) & 15}]
}

# One cycle: rst_n sleep re ra we wa d expected
proc trace::cycle {rst_n sleep re ra we wa d expected} {
    return "$rst_n $sleep $re $ra $we $wa $d $expected\n"
}

# A frame opens with its vertical blanking, awake and idle or asleep, and
# then carries its active lines. Every active cycle reads the pixel of the
# previous line and writes the new one at the same address, and every line
# ends with horizontal blanking spent awake and idle.
proc trace::frame {blanking} {
    variable pixels
    variable horizontal_blanking
    variable active_lines
    variable vertical_blanking
    variable wake_lead
    if {$blanking ni {idle sleep}} {
        error "vertical blanking must be idle or sleep, not '$blanking'"
    }
    set line_cycles [expr {$pixels + $horizontal_blanking}]

    # reset, then the vertical blanking
    set text [cycle 0 0 0 0 0 0 0 -1]
    set blank [expr {$vertical_blanking * $line_cycles}]
    for {set index 0} {$index < $blank} {incr index} {
        set sleep [expr {$blanking eq "sleep" && $index < $blank - $wake_lead}]
        append text [cycle 1 $sleep 0 0 0 0 0 -1]
    }

    # active lines; the first reads the previous frame, which is not checked
    for {set y 0} {$y < $active_lines} {incr y} {
        for {set x 0} {$x < $pixels} {incr x} {
            set expected [expr {$y > 0 ? [pixel $x [expr {$y - 1}]] : -1}]
            append text [cycle 1 0 1 $x 1 $x [pixel $x $y] $expected]
        }
        for {set index 0} {$index < $horizontal_blanking} {incr index} {
            append text [cycle 1 0 0 0 0 0 0 -1]
        }
    }
    return $text
}

proc trace::lines {} {
    return [expr {$trace::active_lines + $trace::vertical_blanking}]
}

proc trace::write {blanking path} {
    set text [frame $blanking]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq "trace.tcl"} {
    if {[llength $argv] != 2 || [catch {trace::write {*}$argv} message]} {
        puts stderr "usage: trace.tcl idle|sleep PATH[expr {[info exists message] ? "\n$message" : ""}]"
        exit 1
    }
}
