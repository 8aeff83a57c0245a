# Gate-level Verilog to SPICE subcircuit conversion

namespace eval ::netlist_spice {
    # kit supply pin and the net it lands on; no net may share a name with a
    # deck parameter such as vdd, because ngspice renames those on long lines
    variable supplies {VDD VPWR VSS VSS}
}

# File input
proc ::netlist_spice::read_text {path} {
    if {![file isfile $path]} {
        error "netlist_spice: input file not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Kit subcircuit pin orders
proc ::netlist_spice::spice_pin_orders {spice_lib_text} {
    set joined [regsub -all {\n[ \t]*\+} $spice_lib_text { }]
    set orders [dict create]
    foreach line [split $joined \n] {
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> cell rest]} {
            continue
        }
        set pins {}
        foreach word $rest {
            if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
                break
            }
            lappend pins $word
        }
        dict set orders [string tolower $cell] [list $cell $pins]
    }
    return $orders
}

# Tokens of a Verilog netlist, each as {kind text line}
proc ::netlist_spice::tokenize {text} {
    set tokens {}
    set line 1
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set rest [string range $text $position end]
        if {[regexp {^[ \t\r]+} $rest match]} {
        } elseif {[regexp {^\n} $rest match]} {
            incr line
        } elseif {[regexp {^//[^\n]*} $rest match]} {
        } elseif {[string match /\** $rest]} {
            set close [string first */ $rest 2]
            if {$close < 0} {
                error "netlist_spice: line $line: unterminated comment"
            }
            set match [string range $rest 0 [expr {$close + 1}]]
            incr line [regexp -all \n $match]
        } elseif {[regexp {^\(\*} $rest]} {
            set close [string first *) $rest 2]
            if {$close < 0} {
                error "netlist_spice: line $line: unterminated attribute"
            }
            set match [string range $rest 0 [expr {$close + 1}]]
            incr line [regexp -all \n $match]
        } elseif {[regexp {^\\(\S+)} $rest match name]} {
            lappend tokens [list id $name $line]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$]*} $rest match]} {
            lappend tokens [list id $match $line]
        } elseif {[regexp {^[0-9]*'[sS]?[bBdDhHoO][0-9a-fA-FxXzZ_]+} $rest match]} {
            lappend tokens [list const $match $line]
        } elseif {[regexp {^[0-9]+} $rest match]} {
            lappend tokens [list number $match $line]
        } elseif {[regexp {^[().,;=\[\]:]} $rest match]} {
            lappend tokens [list punct $match $line]
        } else {
            error "netlist_spice: line $line: unexpected character '[string index $rest 0]'"
        }
        incr position [string length $match]
    }
    return $tokens
}

# Parser state and helpers
proc ::netlist_spice::peek {} {
    variable tokens
    variable cursor
    if {$cursor >= [llength $tokens]} {
        return {eof {} end}
    }
    return [lindex $tokens $cursor]
}

proc ::netlist_spice::fail {message} {
    lassign [peek] kind text line
    if {$kind eq "eof"} {
        error "netlist_spice: end of input: $message"
    }
    error "netlist_spice: line $line: $message, found '$text'"
}

proc ::netlist_spice::take {kind {text {}}} {
    variable cursor
    lassign [peek] found_kind found_text
    if {$found_kind ne $kind || ($text ne {} && $found_text ne $text)} {
        if {$text ne {}} {
            fail "expected '$text'"
        }
        fail "expected $kind"
    }
    incr cursor
    return $found_text
}

proc ::netlist_spice::at {kind {text {}}} {
    lassign [peek] found_kind found_text
    return [expr {$found_kind eq $kind && ($text eq {} || $found_text eq $text)}]
}

# One net reference: a scalar, a bit select or a constant
proc ::netlist_spice::net_reference {} {
    variable widths
    if {[at const]} {
        set constant [take const]
        if {![regexp {^1?'[bBhHdD]([01])$} $constant -> bit]} {
            fail "unsupported constant"
        }
        return [expr {$bit ? "1'b1" : "1'b0"}]
    }
    set name [take id]
    if {[at punct \[]} {
        take punct \[
        set index [take number]
        take punct \]
        return "$name\[$index\]"
    }
    if {[dict exists $widths $name] && [llength [dict get $widths $name]] > 1} {
        fail "bus '$name' used without a bit select"
    }
    return $name
}

# Declarations: input, output, inout, wire
proc ::netlist_spice::declaration {module_ports} {
    variable widths
    variable directions
    set keyword [take id]
    set bits {{}}
    if {[at punct \[]} {
        take punct \[
        set msb [take number]
        take punct :
        set lsb [take number]
        take punct \]
        set step [expr {$msb >= $lsb ? -1 : 1}]
        set bits {}
        for {set index $msb} {$index != $lsb + $step} {incr index $step} {
            lappend bits $index
        }
    }
    while 1 {
        set name [take id]
        dict set widths $name $bits
        if {$keyword ne "wire"} {
            if {$name ni $module_ports} {
                error "netlist_spice: $keyword '$name' is not in the module port list"
            }
            dict set directions $name $keyword
        }
        if {[at punct ,]} {
            take punct ,
            continue
        }
        take punct \;
        break
    }
}

# Cell instance with named connections only
proc ::netlist_spice::instance {} {
    set cell [take id]
    set name [take id]
    take punct (
    set connections [dict create]
    if {![at punct )]} {
        while 1 {
            take punct .
            set pin [take id]
            take punct (
            if {[at punct )]} {
                set net {}
            } else {
                set net [net_reference]
            }
            take punct )
            if {[dict exists $connections $pin]} {
                error "netlist_spice: instance '$name' connects pin '$pin' twice"
            }
            dict set connections $pin $net
            if {[at punct ,]} {
                take punct ,
                continue
            }
            break
        }
    }
    take punct )
    take punct \;
    return [list $cell $name $connections]
}

# Parse one module of a flat netlist
proc ::netlist_spice::parse_module {verilog_text top} {
    variable tokens [tokenize $verilog_text]
    variable cursor 0
    variable widths [dict create]
    variable directions [dict create]

    while 1 {
        if {[at eof]} {
            error "netlist_spice: module '$top' not found"
        }
        take id module
        set name [take id]
        if {$name eq $top} {
            break
        }
        while {![at id endmodule]} {
            if {[at eof]} {
                fail "missing endmodule"
            }
            incr cursor
        }
        take id endmodule
    }

    set ports {}
    if {[at punct (]} {
        take punct (
        if {![at punct )]} {
            lappend ports [take id]
            while {[at punct ,]} {
                take punct ,
                lappend ports [take id]
            }
        }
        take punct )
    }
    take punct \;

    set assigns {}
    set instances {}
    while {![at id endmodule]} {
        if {[at id input] || [at id output] || [at id inout] || [at id wire]} {
            declaration $ports
        } elseif {[at id assign]} {
            take id assign
            set target [net_reference]
            take punct =
            set source [net_reference]
            take punct \;
            lappend assigns [list $target $source]
        } elseif {[at id]} {
            lappend instances [instance]
        } else {
            fail "expected a declaration, assign or cell instance"
        }
    }
    take id endmodule

    foreach port $ports {
        if {![dict exists $directions $port]} {
            error "netlist_spice: port '$port' has no direction"
        }
    }
    return [list $ports $widths $assigns $instances]
}

# Net aliases from assign statements
proc ::netlist_spice::find {parents net} {
    while {[dict exists $parents $net]} {
        set net [dict get $parents $net]
    }
    return $net
}

# Legal SPICE node or instance name, unique without regard to case
proc ::netlist_spice::safe_name {name used_var} {
    upvar $used_var used
    set base [regsub -all {[^A-Za-z0-9_]} [regsub -all {\]} $name {}] _]
    if {$base eq {}} {
        set base n
    }
    set candidate $base
    set suffix 1
    while {[dict exists $used [string tolower $candidate]]} {
        set candidate ${base}_$suffix
        incr suffix
    }
    dict set used [string tolower $candidate] 1
    return $candidate
}

proc ::netlist_spice::netlist_to_spice {verilog_text spice_lib_text top} {
    variable supplies
    set orders [spice_pin_orders $spice_lib_text]
    if {[dict size $orders] == 0} {
        error "netlist_spice: the SPICE library defines no subcircuit"
    }
    lassign [parse_module $verilog_text $top] ports widths assigns instances

    # Port bits in header order
    set port_bits {}
    foreach port $ports {
        set bits [dict get $widths $port]
        if {$bits eq {{}}} {
            lappend port_bits $port
        } else {
            foreach index $bits {
                lappend port_bits "$port\[$index\]"
            }
        }
    }

    # Resolve assigns, keeping port and constant names as roots
    set parents [dict create]
    foreach pair $assigns {
        lassign $pair target source
        set target [find $parents $target]
        set source [find $parents $source]
        if {$target eq $source} {
            continue
        }
        set target_fixed [expr {$target in $port_bits || [string match *'* $target]}]
        set source_fixed [expr {$source in $port_bits || [string match *'* $source]}]
        if {$target_fixed && $source_fixed} {
            error "netlist_spice: assign joins '$target' and '$source' directly; a buffer or tie cell is needed"
        }
        if {$target_fixed} {
            dict set parents $source $target
        } else {
            dict set parents $target $source
        }
    }

    # Names
    set used [dict create]
    set supply_nets [dict values $supplies]
    foreach supply $supply_nets {
        dict set used [string tolower $supply] 1
    }
    dict set used 0 1
    dict set used gnd 1
    set node_names [dict create 1'b1 [lindex $supply_nets 0] 1'b0 [lindex $supply_nets 1]]
    foreach bit $port_bits {
        dict set node_names $bit [safe_name $bit used]
    }
    set instance_names [dict create]

    # Cell lines
    set lines {}
    foreach entry $instances {
        lassign $entry cell name connections
        set key [string tolower $cell]
        if {![dict exists $orders $key]} {
            error "netlist_spice: cell '$cell' (instance '$name') is not defined in the SPICE library"
        }
        lassign [dict get $orders $key] spice_cell pins
        dict for {pin net} $connections {
            if {[lsearch -exact -nocase $pins $pin] < 0} {
                error "netlist_spice: cell '$cell' has no pin '$pin' (instance '$name')"
            }
        }
        set nodes {}
        foreach pin $pins {
            set net {}
            dict for {given given_net} $connections {
                if {[string equal -nocase $given $pin]} {
                    set net $given_net
                }
            }
            if {$net eq {}} {
                set supply [lsearch -exact -inline -nocase [dict keys $supplies] $pin]
                if {$supply ne {}} {
                    lappend nodes [dict get $supplies $supply]
                    continue
                }
                error "netlist_spice: pin '$pin' of instance '$name' ($cell) is not connected"
            }
            set net [find $parents $net]
            if {![dict exists $node_names $net]} {
                dict set node_names $net [safe_name $net used]
            }
            lappend nodes [dict get $node_names $net]
        }
        set instance_name [safe_name X$name instance_names]
        lappend lines "$instance_name [join $nodes] $spice_cell"
    }

    set header [concat [lmap bit $port_bits {dict get $node_names $bit}] $supply_nets]
    set text ".subckt $top [join $header]\n"
    foreach line $lines {
        append text $line \n
    }
    append text ".ends $top\n"
    return $text
}

proc netlist_to_spice {verilog_text spice_lib_text top} {
    return [::netlist_spice::netlist_to_spice $verilog_text $spice_lib_text $top]
}

proc netlist_file_to_spice {verilog_path spice_lib_path top} {
    set verilog_text [::netlist_spice::read_text $verilog_path]
    set spice_lib_text [::netlist_spice::read_text $spice_lib_path]
    return [netlist_to_spice $verilog_text $spice_lib_text $top]
}
