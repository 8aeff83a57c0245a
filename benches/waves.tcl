# Waveform tables written by ngspice wrdata, and the measurements on them
namespace eval waves {}

# Reads a table written with wr_singlescale and wr_vecnames set.
# Returns a dict of column name to list of values; "time" is the first column.
proc waves::read {path} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set file [open $path]
    set header [gets $file]
    set names [regexp -all -inline {\S+} $header]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        close $file
        error "waveform file $path has no header line starting with time"
    }
    set width [llength $names]
    foreach name $names {
        if {[info exists column($name)]} {
            close $file
            error "waveform file $path names column $name twice"
        }
        set column($name) {}
    }
    set row 1
    while {[gets $file line] >= 0} {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {![llength $values]} {
            continue
        }
        if {[llength $values] != $width} {
            close $file
            error "waveform file $path line $row has [llength $values] fields, expected $width"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                close $file
                error "waveform file $path line $row: $value is not a number"
            }
            lappend column($name) $value
        }
    }
    close $file
    if {[llength $column(time)] < 2} {
        error "waveform file $path holds fewer than two samples"
    }
    set result [dict create]
    foreach name $names {
        dict set result [string tolower $name] $column($name)
    }
    return $result
}

# A node is found by its name alone or as v(name)
proc waves::column {table name} {
    set key [string tolower $name]
    foreach candidate [list $key "v($key)"] {
        if {[dict exists $table $candidate]} {
            return [dict get $table $candidate]
        }
    }
    error "waveform has no column $name"
}

# Mean over [start, stop] by the trapezoid rule
proc waves::mean {times values start stop} {
    if {$stop <= $start} {
        error "empty averaging window"
    }
    set points [list $start [value_at $times $values $start]]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend points $time $value
        }
    }
    lappend points $stop [value_at $times $values $stop]
    set area 0.0
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($stop - $start)}]
}

# Times where the signal crosses the threshold in the given direction (rise or fall),
# by linear interpolation between samples.
proc waves::crossings {times values threshold direction} {
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous < $threshold && $value >= $threshold}]
        set down [expr {$previous > $threshold && $value <= $threshold}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set fraction [expr {($threshold - $previous) / double($value - $previous)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

# Index of the last sample at or before the given time
proc waves::index_at {times at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at lies outside the waveform"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc waves::value_at {times values at} {
    set low [index_at $times $at]
    set high [expr {min($low + 1, [llength $times] - 1)}]
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Smallest and largest value over [start, stop], sample points and both ends included
proc waves::extremes {times values start stop} {
    set low [value_at $times $values $start]
    set high $low
    set last [value_at $times $values $stop]
    set low [expr {min($low, $last)}]
    set high [expr {max($high, $last)}]
    set index [expr {[index_at $times $start] + 1}]
    set count [llength $times]
    while {$index < $count && [lindex $times $index] < $stop} {
        set value [lindex $values $index]
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
        incr index
    }
    return [list $low $high]
}

# Clock period from the mean spacing of rising edges, in seconds.
proc waves::period {edges} {
    if {[llength $edges] < 2} {
        error "fewer than two clock edges"
    }
    return [expr {([lindex $edges end] - [lindex $edges 0]) / double([llength $edges] - 1)}]
}
