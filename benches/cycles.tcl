# Cycle tables of the macro benches, shared by the stimulus writer and the checkers
#
# A cycle is a dict taken at one rising edge: re ra we wa d sleep rst_n.
# Keys left out keep their earlier value. Data given as "cb" is the physical
# checkerboard of the address, complemented in pattern 1.

namespace eval cycles {
    variable words 64
    variable bits 4
}

# Physical position of a bit: row A[3:0], column 4*b + A[5:4]
proc cycles::row_of {address} {
    return [expr {$address & 15}]
}

proc cycles::column_of {address bit} {
    return [expr {4 * $bit + ($address >> 4)}]
}

proc cycles::checkerboard_word {address} {
    set value 0
    for {set bit 0} {$bit < $cycles::bits} {incr bit} {
        set cell [expr {([row_of $address] + [column_of $address $bit]) % 2}]
        set value [expr {$value | ($cell << $bit)}]
    }
    return $value
}

# Data word of a cycle for a given pattern half
proc cycles::data_value {cycle pattern} {
    set data [dict get $cycle d]
    if {$data eq "cb"} {
        set word [checkerboard_word [dict get $cycle wa]]
        return [expr {$pattern ? ($word ^ 15) : $word}]
    }
    return $data
}

proc cycles::defaults {} {
    return [dict create re 0 ra 0 we 0 wa 0 d 0 sleep 0 rst_n 1]
}

# Warm-up cycle: reset is held over the first edge and released in its high
# phase, READY rises at the following falling edge, and the first access is
# taken one edge later.
proc cycles::warmup {} {
    return [dict merge [defaults] {rst_n 0}]
}

# Checkerboard halves: word i is written in cycle i and read back in cycle i+1.
# Two more words carry 0011 and 0101 so that swapped data bits show.
proc cycles::patterns {} {
    set table [list [warmup]]
    for {set i 0} {$i <= 64} {incr i} {
        set cycle [dict create re [expr {$i > 0}] ra [expr {max($i - 1, 0)}] \
            we [expr {$i < 64}] wa [expr {min($i, 63)}] d cb]
        lappend table $cycle
    }
    lset table end [dict merge [lindex $table end] {we 1 wa 5 d 3}]
    lappend table [dict create re 1 ra 5 we 1 wa 42 d 5]
    lappend table [dict create re 1 ra 42 we 0 wa 42 d 5]
    return $table
}

# Contents before the first access: the complement of the half that is written
proc cycles::patterns_preset {pattern} {
    set memory {}
    for {set address 0} {$address < $cycles::words} {incr address} {
        set word [checkerboard_word $address]
        lappend memory [expr {$pattern ? $word : ($word ^ 15)}]
    }
    return $memory
}

# Access cycles: reads of row 15 walk the four column groups with all bits
# changing, a write to another word toggles every bit, then a read and a
# write of one word in one cycle, and its read-back. The last cycle raises
# RE and WE. In the cycle before, RA points at a word other than the last
# one read, and WA and D would write the complement of the victim word, so
# a register that takes the new 1 one edge early either moves Q in the
# unserved cycle or corrupts the victim, which the last cycle reads.
namespace eval cycles {
    variable access_unread 40
    variable access_victim 26
}

proc cycles::access {} {
    variable access_unread
    variable access_victim
    set table [list [warmup]]
    set data 15
    foreach address {15 31 47 63 15 31} {
        lappend table [dict create re 1 ra $address we 1 wa 16 d $data]
        set data [expr {$data ^ 15}]
    }
    lappend table [dict create re 1 ra 37 we 1 wa 37 d 5]
    lappend table [dict create re 1 ra 37 we 0 wa 37 d 5]

    set complement [expr {[lindex [access_preset] $access_victim] ^ 15}]
    lappend table [dict create re 0 ra $access_unread we 0 wa $access_victim d $complement]
    lappend table [dict create re 1 ra $access_victim we 1 wa 16 d $complement]
    return $table
}

proc cycles::access_preset {} {
    set memory [lrepeat $cycles::words 0]
    foreach {address word} [list 15 0 31 15 47 0 63 15 37 10 16 0 \
            $cycles::access_unread 10 $cycles::access_victim 10] {
        lset memory $address $word
    }
    return $memory
}

# Random traffic on both ports, fixed seed: four warm-up accesses, then the
# measured cycles
namespace eval cycles {
    variable power_warmup 4
    variable power_cycles 16
}

proc cycles::power {} {
    variable power_warmup
    variable power_cycles
    expr {srand(20261219)}
    set table [list [warmup]]
    for {set i 0} {$i < $power_warmup + $power_cycles} {incr i} {
        lappend table [dict create re 1 ra [expr {int(rand() * 64)}] \
            we 1 wa [expr {int(rand() * 64)}] d [expr {int(rand() * 16)}]]
    }
    return $table
}

proc cycles::power_preset {} {
    expr {srand(7)}
    set memory {}
    for {set address 0} {$address < $cycles::words} {incr address} {
        lappend memory [expr {int(rand() * 16)}]
    }
    return $memory
}

# Every key in every cycle, carried over from the cycle before; reset is
# released unless a cycle asks for it
proc cycles::filled {table} {
    set current [defaults]
    set result {}
    foreach cycle $table {
        set current [dict merge $current {rst_n 1} $cycle]
        lappend result $current
    }
    return $result
}

# Expected read data by cycle index: a read returns the word as it stood at the
# start of the cycle, and the write of the same cycle lands afterwards.
proc cycles::expected_reads {table memory pattern} {
    set result {}
    set index 0
    foreach cycle [filled $table] {
        if {[dict get $cycle re]} {
            lappend result $index [lindex $memory [dict get $cycle ra]]
        }
        if {[dict get $cycle we]} {
            lset memory [dict get $cycle wa] [data_value $cycle $pattern]
        }
        incr index
    }
    return $result
}

# Sleep and wake: a read of 1111 is taken at E1 of entry and checked at E2,
# after a read of 0000 at E0, so a dropped E1 read shows in every bit. Then
# sleep with CLK running, then wake with the 1111 read presented every
# cycle. In the unserved cycle E1 of wake, WE is held high with the
# complement of another word, which must not be written.
namespace eval cycles {
    variable sleep_word 21
    variable sleep_before_word 23
    variable sleep_victim 42
    variable sleep_entry 3
    variable sleep_release 20
}

proc cycles::sleep {} {
    variable sleep_word
    variable sleep_before_word
    variable sleep_victim
    variable sleep_entry
    variable sleep_release
    set table [list [warmup]]
    for {set i 1} {$i < $sleep_release + 5} {incr i} {
        set asleep [expr {$i >= $sleep_entry && $i < $sleep_release}]
        set address [expr {$i == $sleep_entry - 1 ? $sleep_before_word : $sleep_word}]
        set cycle [dict create re 1 ra $address we 0 wa $sleep_victim d 0 sleep $asleep]
        if {$i == $sleep_release} {
            dict set cycle we 1
            dict set cycle d [expr {[lindex [sleep_preset] $sleep_victim] ^ 15}]
        }
        lappend table $cycle
    }
    return $table
}

proc cycles::sleep_preset {} {
    set memory {}
    for {set address 0} {$address < $cycles::words} {incr address} {
        lappend memory [checkerboard_word $address]
    }
    lset memory $cycles::sleep_word 15
    return $memory
}

# Model characterisation on one column group: reads and writes of word 15
# (row 15, group 0) one at a time and together, after an idle cycle. The
# clock stops after the last cycle, and the deck then takes the leakage
# awake, the sleep leakage and the wake.
proc cycles::model_block {} {
    set table [list [dict merge [defaults] {re 0 we 0}]]
    lappend table [dict create re 0 ra 15 we 0 wa 15 d 0]
    lappend table [dict create re 1 ra 15 we 0 wa 15 d 0]
    lappend table [dict create re 0 ra 15 we 1 wa 15 d 0]
    lappend table [dict create re 1 ra 15 we 0 wa 15 d 15]
    lappend table [dict create re 0 ra 15 we 1 wa 15 d 15]
    lappend table [dict create re 1 ra 15 we 1 wa 15 d 0]
    lappend table [dict create re 1 ra 15 we 1 wa 15 d 15]
    return $table
}

proc cycles::model_block_preset {} {
    set memory [lrepeat $cycles::words 0]
    lset memory 15 15
    return $memory
}

# Cycle indices of the block table by what they measure. Q is unknown
# before the first read, so its output delay is not taken.
namespace eval cycles {
    variable model_idle {1}
    variable model_read {2 4}
    variable model_write {3 5}
    variable model_read_write {6 7}
    variable model_first_read 2
}

# Short whole-macro access run for the model: reads of row 15 in three
# groups, the second raising and the third lowering every Q bit, while a
# write toggles word 16
proc cycles::model_access {} {
    set table [list [warmup]]
    set data 15
    foreach address {15 31 47} {
        lappend table [dict create re 1 ra $address we 1 wa 16 d $data]
        set data [expr {$data ^ 15}]
    }
    return $table
}

proc cycles::model_access_preset {} {
    set memory [lrepeat $cycles::words 0]
    foreach {address word} {15 0 31 15 47 0 16 0} {
        lset memory $address $word
    }
    return $memory
}
