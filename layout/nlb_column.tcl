# nlb_column layout: 16 bit cells over the column periphery

# Every cell, generated device included, is written under build/layout.
file mkdir build/layout
cd build/layout

# Drawing helpers
# Coordinates are in um. Device pins sit on the generators' 0.005 um grid and
# everything else on a 0.05 um grid.
proc um {value} {format %.3f $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Contacts and vias are painted after the metal of a cell, because painting a
# metal over a contact type replaces the contact.
set cuts {}

proc cut {layer x y half} {
    lappend ::cuts [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc paint_cuts {} {
    foreach item $::cuts {rect {*}$item}
    set ::cuts {}
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut via1 $x $y 0.1
}

# From metal1 up to a metal3 line. The metal2 pad is 0.5 um wide for the
# 0.144 um2 minimum area.
proc via12 {x y {first_via 1}} {
    if {$first_via} {via1 $x $y}
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut via2 $x $y 0.1
}

proc tap {kind x y} {
    if {$kind eq "n"} {set diff nsubdiff; set contact nsc} else {set diff psubdiff; set contact psc}
    rect $diff [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut $contact $x $y 0.08
    return [list $x $y]
}

# From metal2 up to a metal4 track
proc up_to_metal4 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut via2 $x $y 0.1
    cut via3 $x $y 0.1
}

# From a metal3 line up to a metal4 track
proc via3_at {x y} {
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut via3 $x $y 0.1
}

proc open_cell {name} {
    set ::current $name
    load $name
}

# Device generation
# One generated cell per device size. Its pin positions are read back from
# the labels that the generator writes.
proc device {kind w l} {
    set key $kind/$w/$l
    if {[info exists ::devices($key)]} {return $::devices($key)}
    load nlb_scratch
    box values 0 0 0 0
    set name gen[array size ::devices]
    magic::gencell sg13g2::$kind $name w $w l $l nf 1 m 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0
    set def [instance list celldef $name]
    load $def
    save $def
    load $::current
    set pins {}
    set file [open $def.mag]
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq "rlabel"} {
            dict set pins [lindex $line end] \
                [list [expr {[lindex $line 2] / 200.0}] [expr {[lindex $line 3] / 200.0}]]
        }
    }
    close $file
    set ::devices($key) [list $def $pins]
    return $::devices($key)
}

# Places a device with its origin at (x, y) and returns the three pin points:
# the left diffusion, the gate and the right diffusion. The diffusion pins are
# jogged out to 0.75 um from the gate so that three stubs fit side by side.
proc place {kind w l x y} {
    lassign [device $kind $w $l] def pins
    box values 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
    lassign [dict get $pins D] dx dy
    lassign [dict get $pins G] gx gy
    set left [list [expr {$x - 0.75}] [expr {$y + $dy}]]
    set right [list [expr {$x + 0.75}] [expr {$y + $dy}]]
    set gate [list [expr {$x + $gx}] [expr {$y + $gy + 0.1}]]
    rect metal1 [expr {$x - 0.75}] [expr {$y + $dy - 0.08}] [expr {$x + $dx}] [expr {$y + $dy + 0.08}]
    rect metal1 [expr {$x - $dx}] [expr {$y + $dy - 0.08}] [expr {$x + 0.75}] [expr {$y + $dy + 0.08}]
    foreach pin [list $left $gate $right] {via1 {*}$pin}
    return [list $left $gate $right]
}

# Routing
# Pins reach their net's horizontal metal1 or metal4 track through a vertical
# metal2 stub. Every stub and stack pad is recorded, and two of different nets that
# come closer than the metal2 spacing stop the script, since such a short
# would only show up in LVS.
set metal2 {}
set track_vias {}

proc note_metal2 {net x1 y1 x2 y2} {
    foreach item $::metal2 {
        lassign $item other a1 b1 a2 b2
        set dx [expr {max($a1 - $x2, $x1 - $a2)}]
        set dy [expr {max($b1 - $y2, $y1 - $b2)}]
        if {$dx >= 0.21 || $dy >= 0.21} continue
        if {$other ne $net} {
            error "metal2 of $net at [um $x1],[um $y1] meets $other"
        }

        # Two stubs of one net side by side are bridged to avoid a notch
        if {$dx > 0 && $dy < 0} {
            rect metal2 [expr {min($x2, $a2)}] [expr {max($y1, $b1)}] [expr {max($x1, $a1)}] [expr {min($y2, $b2)}]
        } elseif {$dy > 0 && $dx < 0} {
            rect metal2 [expr {max($x1, $a1)}] [expr {min($y2, $b2)}] [expr {min($x2, $a2)}] [expr {max($y1, $b1)}]
        } elseif {$dx > 0 || $dy > 0} {
            error "metal2 of $net at [um $x1],[um $y1] meets its own net at a corner"
        }
    }
    lappend ::metal2 [list $net $x1 $y1 $x2 $y2]
}

proc stub {net pin track_y {metal metal1}} {
    lassign $pin x y
    set y1 [expr {min($y, $track_y) - 0.15}]
    set y2 [expr {max($y, $track_y) + 0.15}]
    note_metal2 $net [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    if {$metal eq "metal4"} {
        note_metal2 $net [expr {$x - 0.25}] [expr {$track_y - 0.15}] [expr {$x + 0.25}] [expr {$track_y + 0.15}]
        up_to_metal4 $x $track_y
        return
    }

    if {[track_via_needed $net $x $track_y]} {via1 $x $track_y}
}

proc stack {net x y {first_via 1}} {
    note_metal2 $net [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    via12 $x $y $first_via
}

# A via that a close neighbour of its net already has on the track is left
# out, because two would break the via spacing and the metal2 bridge joins
# the two anyway.
proc track_via_needed {net x y} {
    foreach other $::track_vias {
        lassign $other other_net other_x other_y
        if {$other_net eq $net && $other_y == $y && abs($other_x - $x) < 0.45} {return 0}
    }
    lappend ::track_vias [list $net $x $y]
    return 1
}

proc track {y x1 x2} {
    rect metal1 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

# Connects pins, given as net name and point, to tracks. Nets with a column
# line also get a stack to metal3 at the line, full-width nets span the cell,
# and the nets listed in upper run on metal4.
proc route {pins tracks lines full width {upper {}}} {
    set span [dict create]
    foreach {net pin} $pins {
        if {[dict exists $lines $net] && ![dict exists $tracks $net]} {
            stack $net {*}$pin
            continue
        }
        stub $net $pin [dict get $tracks $net] [expr {$net in $upper ? "metal4" : "metal1"}]
        dict lappend span $net [lindex $pin 0]
    }
    dict for {net x} $lines {
        if {[dict exists $tracks $net]} {
            set y [dict get $tracks $net]
            stack $net $x $y [track_via_needed $net $x $y]
            dict lappend span $net $x
        }
    }
    dict for {net y} $tracks {
        if {$net in $upper} {
            rect metal4 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
        } elseif {$net in $full} {
            rect metal1 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
        } else {
            set xs [lsort -real [dict get $span $net]]
            track $y [lindex $xs 0] [lindex $xs end]
        }
    }
}

# Column plan
# Bitlines are drawn at the minimum width of 0.2 um, which cuts their
# capacitance, and the supply lines at 0.3 um.
proc line_half {net} {
    expr {[string toupper $net] in {VSS VPWR} ? 0.15 : 0.1}
}

set width 22.0
set lines [dict create VSS 0.4 WBL 6.25 WBLB 8.45 SL 15.85 RBL 19.55 VPWR 21.4]

# Bit cell
# Storage and read-stack nodes take three metal1 tracks under the device
# row. Supplies and wordlines run on metal4 over the row, so the cell pitch,
# and with it the length of the bitlines, is set by the device row and
# three tracks. The read stack sits at the right end, so the storage-node
# tracks stop short of the read bitline. The n-well strip runs the full
# height, so mirrored neighbours share it.
open_cell nlb_bitcell
set cell_tracks [dict create q 0.3 qb 0.8 rs 1.3 VSS 0.3 VPWR 0.95 WWL 1.6 RWL 2.3]
set row 1.95
set cell_pins {}
foreach {name kind w l x left gate right} {
    MPD_q   sg13_lv_nmos 0.15 0.13  2.6  VSS  qb  q
    MPD_qb  sg13_lv_nmos 0.15 0.13  4.8  qb   q   VSS
    MPG_q   sg13_lv_nmos 0.2  0.13  7.0  WBL  WWL q
    MPG_qb  sg13_lv_nmos 0.2  0.13  9.2  WBLB WWL qb
    MPU_q   sg13_lv_pmos 0.15 0.3   11.4 q    qb  VPWR
    MPU_qb  sg13_lv_pmos 0.15 0.3   14.4 VPWR q   qb
    MRD     sg13_lv_nmos 0.3  0.13  16.6 SL   q   rs
    MRA     sg13_lv_nmos 0.3  0.13  18.8 rs   RWL RBL
} {
    lassign [place $kind $w $l $x $row] p1 p2 p3
    lappend cell_pins $left $p1 $gate $p2 $right $p3
}
set tap_y [expr {$row - 0.1}]
set ptap [tap p 1.1 $tap_y]
set ntap [tap n 12.9 $tap_y]
via1 {*}$ptap
via1 {*}$ntap
lappend cell_pins VSS $ptap VPWR $ntap
set cell_lines [dict create]
foreach net {WBL WBLB SL RBL} {dict set cell_lines $net [dict get $lines $net]}
route $cell_pins $cell_tracks $cell_lines {} $width {VSS VPWR RWL WWL}

set cell_height 2.65
rect nwell 10.0 0 15.3 $cell_height
foreach net {WBL WBLB SL RBL VSS VPWR} {
    set x [dict get $lines $net]
    set half [line_half $net]
    rect metal3 [expr {$x - $half}] 0 [expr {$x + $half}] $cell_height
}
foreach net {VSS VPWR} {via3_at [dict get $lines $net] [dict get $cell_tracks $net]}
paint_cuts
save nlb_bitcell

# Column
open_cell nlb_column
set metal2 {}
set track_vias {}
for {set i 0} {$i < 16} {incr i} {
    box values 0 0 0 0
    if {$i % 2 == 0} {
        getcell nlb_bitcell child 0 0 parent 0 [um [expr {$i * $cell_height}]]
    } else {
        getcell nlb_bitcell v child 0 0 parent 0 [um [expr {($i + 1) * $cell_height}]]
    }
}

# Periphery
# The pMOS row hangs from the array, the nMOS row stands below, and one
# channel between them carries every periphery net. Where a pMOS stub and an
# nMOS stub share an x, the pMOS net's track lies above the nMOS net's, and
# the device order and track order below were chosen to allow that. The
# tracks are 0.55 um apart so that stubs ending on neighbouring tracks at
# one x keep the metal2 spacing.
set channel {VPWR wblb VDDP PCHB sl rbl wdb SO slselb WD wbl SLSEL WSEL wn1 wn2 VSS}
set periphery_tracks [dict create]
set y -2.8
foreach net $channel {
    dict set periphery_tracks $net $y
    set y [expr {$y - 0.55}]
}
set pmos_row -1.7
set nmos_row -12.3
set periphery_pins {}
foreach {name kind w l x y left gate right} [list \
    MWK1 sg13_lv_pmos 0.2  0.13 3.65  $pmos_row VDDP   wblb   wbl \
    MWK2 sg13_lv_pmos 0.2  0.13 5.9   $pmos_row wblb   wbl    VDDP \
    MWIP sg13_lv_pmos 0.3  0.13 9.95  $pmos_row VDDP   WD     wdb \
    MSIP sg13_lv_pmos 0.5  0.13 12.85 $pmos_row VDDP   SLSEL  slselb \
    MPCH sg13_lv_pmos 1.2  0.13 15.85 $pmos_row VDDP   PCHB   rbl \
    MSOP sg13_lv_pmos 0.6  0.13 18.1  $pmos_row VDDP   rbl    SO \
    MWD1 sg13_lv_nmos 0.8  0.13 1.85  $nmos_row VSS    wdb    wn1 \
    MSIN sg13_lv_nmos 0.15 0.13 3.9   $nmos_row slselb SLSEL  VSS \
    MWE1 sg13_lv_nmos 0.8  0.13 5.95  $nmos_row wn1    WSEL   wbl \
    MSLU sg13_lv_nmos 1.0  0.13 8.0   $nmos_row sl     slselb VDDP \
    MSLD sg13_lv_nmos 1.0  0.13 10.05 $nmos_row sl     SLSEL  VSS \
    MWE2 sg13_lv_nmos 0.8  0.13 12.1  $nmos_row wblb   WSEL   wn2 \
    MWIN sg13_lv_nmos 0.15 0.13 14.15 $nmos_row VSS    WD     wdb \
    MSON sg13_lv_nmos 0.15 0.13 16.2  $nmos_row VSS    rbl    SO \
    MWD2 sg13_lv_nmos 0.8  0.13 18.25 $nmos_row VSS    WD     wn2 \
] {
    lassign [place $kind $w $l $x $y] p1 p2 p3
    lappend periphery_pins $left $p1 $gate $p2 $right $p3
}
set periphery_lines [dict create rbl 19.55 wbl 6.25 wblb 8.45 sl 15.85 VSS 0.4 VPWR 21.4]
# Input and supply ports run to the left edge as full-width tracks. SO stays
# as short as its two pins allow, since its load slows the read.
route $periphery_pins $periphery_tracks $periphery_lines {VPWR VSS PCHB SLSEL WD WSEL VDDP} $width

# Column lines and supplies down to their periphery tracks
set top [expr {16 * $cell_height}]
dict for {net x} $periphery_lines {
    set half [line_half $net]
    rect metal3 [expr {$x - $half}] [expr {[dict get $periphery_tracks $net] - 0.15}] [expr {$x + $half}] 0
}

# Wells and taps
rect nwell 0.6 -3.4 19.2 -0.7
tap n 10.0 [dict get $periphery_tracks VPWR]
foreach x {5.0 11.0 17.0} {tap p $x [dict get $periphery_tracks VSS]}
paint_cuts

# Ports
# Each label sits on a copy of the wire under it, drawn in this cell, because
# ports must be labelled on metal in the top cell.
proc pin_label {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name center $layer
    port make
}
for {set i 0} {$i < 16} {incr i} {
    foreach net {RWL WWL} {
        set y [dict get $cell_tracks $net]
        if {$i % 2 == 0} {
            set y [expr {$i * $cell_height + $y}]
        } else {
            set y [expr {($i + 1) * $cell_height - $y}]
        }
        pin_label $net$i metal4 0.2 $y
    }
}
foreach net {PCHB SLSEL WD WSEL VDDP} {
    pin_label $net metal1 0.2 [dict get $periphery_tracks $net]
}
set xs {}
foreach {net pin} $periphery_pins {
    if {$net eq "SO"} {lappend xs [lindex $pin 0]}
}
pin_label SO metal1 [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}] [dict get $periphery_tracks SO]
pin_label VPWR metal3 21.4 [expr {$top - 0.3}]
pin_label VSS metal3 0.4 [expr {$top - 0.3}]

select top cell
puts "nlb_column bbox [box values]"
save nlb_column
gds write nlb_column
quit -noprompt
