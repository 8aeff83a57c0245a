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

proc tap {kind x y} {
    if {$kind eq "n"} {set diff nsubdiff; set contact nsc} else {set diff psubdiff; set contact psc}
    rect $diff [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut $contact $x $y 0.08
    return [list $x $y]
}

# From metal2 up to a metal4 track. The pads stand along the stub, so that
# stubs on neighbouring grid columns keep the metal2 spacing.
proc up_to_metal4 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut via2 $x $y 0.1
    cut via3 $x $y 0.1
}

proc via4_at {x y} {
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut via4 $x $y 0.1
}

proc open_cell {name} {
    set ::current $name
    load $name
}

# Device generation
# One generated cell per device size. Its pin positions are read back from
# the labels that the generator writes.
proc device {kind w l {side top}} {
    set key $kind/$w/$l/$side
    if {[info exists ::devices($key)]} {return $::devices($key)}
    load nlb_scratch
    box values 0 0 0 0
    set name gen[array size ::devices]
    magic::gencell sg13g2::$kind $name w $w l $l nf 1 m 1 \
        topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}] \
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
        note_metal2 $net [expr {$x - 0.15}] [expr {$track_y - 0.25}] [expr {$x + 0.15}] [expr {$track_y + 0.25}]
        up_to_metal4 $x $track_y
        return
    }

    if {[track_via_needed $net $x $track_y]} {via1 $x $track_y}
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

# Column plan
# Column lines are drawn at the minimum width of 0.2 um, which cuts their
# capacitance.
set cell_width 7.3
set lines [dict create WBL 0.65 SL 3.95 WBLB 5.3 RBL 6.95]
set straps [dict create VPWR 0.35 VSS 2.3]

# Bit cell
# Two device rows on a 0.55 um pin grid: the latch and pass gates in the
# lower row, where neighbours share their diffusion pins, and the pull-ups
# with the read stack in the upper row. The storage-node tracks run on
# metal1 between the rows. VSS and VPWR run on metal4 along the cell edges,
# where mirrored neighbours share them together with the taps, so the two
# wordlines have the middle of the cell to themselves.
proc grid {column} {expr {0.9 + 0.55 * $column}}

# Places a device with its diffusion pins at height y and returns the left
# diffusion, gate and right diffusion pins, the diffusion pins jogged out to
# the neighbouring grid columns. The gate contact goes on the top or the
# bottom side. Vias are left to the routing.
proc place_on_grid {kind w l column y {side top}} {
    lassign [device $kind $w $l $side] def pins
    lassign [dict get $pins D] dx dy
    lassign [dict get $pins G] gx gy
    set x [grid $column]
    set origin [expr {$y - $dy}]
    box values 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $origin]
    rect metal1 [expr {$x - 0.55}] [expr {$y - 0.08}] [expr {$x + $dx}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - $dx}] [expr {$y - 0.08}] [expr {$x + 0.55}] [expr {$y + 0.08}]
    set gate_y [expr {$origin + $gy + ($side eq "top" ? 0.1 : -0.1)}]
    list [list [expr {$x - 0.55}] $y] [list [expr {$x + $gx}] $gate_y] [list [expr {$x + 0.55}] $y]
}

# Column-line pin: via stack to metal3 with the metal2 pad standing up from
# the pin, away from the mirrored neighbour
proc line_stack {net x y} {
    note_metal2 $net [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.35}]
    via1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.35}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut via2 $x $y 0.1
}

open_cell nlb_bitcell
set cell_height 3.2
set lower 0.4
set upper 2.45
set cell_tracks [dict create VSS 0 WWL 0.55 q 1.4 qb 1.91 RWL 2.1 VPWR $cell_height]
set cell_pins {}
foreach {name kind w l column y left gate right} [list \
    MPG_q   sg13_lv_nmos 0.2  0.13 1 $lower WBL  WWL q \
    MPD_q   sg13_lv_nmos 0.15 0.13 3 $lower q    qb  VSS \
    MPD_qb  sg13_lv_nmos 0.15 0.13 5 $lower VSS  q   qb \
    MPG_qb  sg13_lv_nmos 0.2  0.13 7 $lower qb   WWL WBLB \
    MPU_q   sg13_lv_pmos 0.15 0.3  1 $upper q    qb  VPWR \
    MPU_qb  sg13_lv_pmos 0.15 0.3  4 $upper VPWR q   qb \
    MRD     sg13_lv_nmos 0.3  0.13 7 $upper SL   q   rs \
    MRA     sg13_lv_nmos 0.3  0.13 9 $upper rs   RWL RBL \
] {
    lassign [place_on_grid $kind $w $l $column $y] p1 p2 p3
    lappend cell_pins $left $p1 $gate $p2 $right $p3
}

# The read-stack node is only the shared jog, and the two pull-up sources
# are joined in metal1 and routed once. The read bitline pin is jogged one
# more grid column out, away from the read wordline stub.
rect metal1 [grid 2] [expr {$upper - 0.08}] [grid 3] [expr {$upper + 0.08}]
rect metal1 [grid 10] [expr {$upper - 0.08}] [grid 11] [expr {$upper + 0.08}]
lappend cell_pins RBL [list [grid 11] $upper]
set routed {}
foreach {net pin} $cell_pins {
    if {$net eq "rs" || ($net eq "VPWR" && [lindex $pin 0] == [grid 3])} continue
    if {$net eq "RBL" && [lindex $pin 0] == [grid 10]} continue
    if {"$net $pin" in $routed} continue
    lappend routed "$net $pin"
    if {$net in {WBL WBLB SL RBL}} {
        line_stack $net {*}$pin
        continue
    }
    via1 {*}$pin
    stub $net $pin [dict get $cell_tracks $net] [expr {$net in {VSS VPWR WWL RWL} ? "metal4" : "metal1"}]
}
foreach net {q qb} {
    set xs {}
    foreach {other pin} $cell_pins {if {$other eq $net} {lappend xs [lindex $pin 0]}}
    track [dict get $cell_tracks $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Taps on the cell edges, shared with the mirrored neighbour
tap n [grid 2] $cell_height
via1 [grid 2] $cell_height
tap p [grid 9] 0
via1 [grid 9] 0
note_metal2 VSS [expr {[grid 9] - 0.15}] -0.25 [expr {[grid 9] + 0.15}] 0.25
up_to_metal4 [grid 9] 0

# Metal4 rails and wordlines
foreach net {VSS VPWR} {
    set y [dict get $cell_tracks $net]
    rect metal4 0 [expr {$y - 0.15}] $cell_width [expr {$y + 0.15}]
}
foreach net {WWL RWL} {
    set y [dict get $cell_tracks $net]
    rect metal4 0 [expr {$y - 0.1}] $cell_width [expr {$y + 0.1}]
}

# The n-well reaches past the upper edge so that the top cell of the column
# still encloses its tap.
rect nwell [expr {[grid 1] - 0.85}] 1.95 [expr {[grid 4] + 0.85}] [expr {$cell_height + 0.3}]

# Bitlines and straps
# WBL and SL run beside their pin columns, off the storage-node stubs, and
# abut the stack pads. The supply straps run on metal5, so no bitline runs
# next to a supply.
foreach net {WBL WBLB SL RBL} {
    set x [dict get $lines $net]
    rect metal3 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $cell_height
}
dict for {net x} $straps {
    rect metal5 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $cell_height
    via4_at $x [dict get $cell_tracks $net]
}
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

# Periphery helpers
proc snap {value} {expr {floor($value / 0.05 + 1e-6) * 0.05}}

# Height of the gate pin over the diffusion pins, negative for a bottom
# contact
proc gate_offset {kind w side} {
    lassign [device $kind $w 0.13 $side] def pins
    set offset [expr {[lindex [dict get $pins G] 1] - [lindex [dict get $pins D] 1]}]
    expr {$offset + ($side eq "top" ? 0.1 : -0.1)}
}

# The diffusion contacts of the wider devices reach up to the pin pads, so
# their jogs are drawn as tall as the pads to fill the notch between them.
proc row {kind side y devices} {
    set pins {}
    foreach {w column left gate right} $devices {
        lassign [place_on_grid $kind $w 0.13 $column $y $side] p1 p2 p3
        lappend pins $left $p1 $gate $p2 $right $p3
        if {$w >= 0.5} {
            set dx [lindex [dict get [lindex [device $kind $w 0.13 $side] 1] D] 0]
            set x [grid $column]
            rect metal1 [expr {$x - 0.55}] [expr {$y - 0.15}] [expr {$x + $dx}] [expr {$y + 0.15}]
            rect metal1 [expr {$x - $dx}] [expr {$y - 0.15}] [expr {$x + 0.55}] [expr {$y + 0.15}]
        }
    }
    return $pins
}

proc gate_reach {kind side devices} {
    set reach 0
    foreach {w column left gate right} $devices {
        set reach [expr {max($reach, abs([gate_offset $kind $w $side]))}]
    }
    return $reach
}

# Stubs every pin of a row to its net's track in targets. Pins shared by two
# devices are routed once, and nets without a target stay in the row.
set stubbed {}
set spans [dict create]
proc connect {pins targets} {
    foreach {net pin} $pins {
        if {![dict exists $targets $net] || "$net $pin" in $::stubbed} continue
        lappend ::stubbed "$net $pin"
        set y [dict get $targets $net]
        via1 {*}$pin
        stub $net $pin $y
        dict lappend ::spans "$net $y" [lindex $pin 0]
    }
}

# A column line comes straight down on metal3 and lands on its device pin,
# with a short foot where the pin sits beside the line.
proc land {x pin} {
    lassign $pin pin_x pin_y
    rect metal3 [expr {$x - 0.1}] $pin_y [expr {$x + 0.1}] 0
    rect metal3 [expr {min($x, $pin_x) - 0.15}] [expr {$pin_y - 0.15}] [expr {max($x, $pin_x) + 0.15}] [expr {$pin_y + 0.15}]
    cut via2 $pin_x $pin_y 0.1
}

# Supply tap or track up to a metal5 strap
proc up_to_metal5 {net x y} {
    via1 $x $y
    up_to_metal4 $x $y
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via4_at $x $y
    note_metal2 $net [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    track_via_needed $net $x $y
}

# Periphery
# Two pairs of rows on the bit cell's pin grid, each a pMOS row over an nMOS
# row with one channel of metal1 tracks between them: the precharge, sense
# inverter and sourceline driver under the array, then the write driver.
# Gate contacts face the channel. Where a pMOS pin and an nMOS pin share a
# grid column, the upper row's net has the upper track, and the device and
# track orders below were chosen for that. Each column line runs straight
# down to a pin of its net.
set track_pitch 0.55
set read_pmos_y -1.8

# Width, grid column, left pin, gate, right pin
set read_pmos {
    0.5 4  VDDP  SLSEL  slselb
    0.6 8  SO    rbl    VDDP
    1.2 10 VDDP  PCHB   rbl
}
set read_nmos {
    0.15 1  slselb SLSEL  VSS
    1.0  4  VDDP   slselb sl
    1.0  6  sl     SLSEL  VSS
    0.15 10 VSS    rbl    SO
}
set write_nmos {
    0.8  1  wbl  WSEL wn1
    0.8  3  wn1  wdb  VSS
    0.8  5  VSS  WD   wn2
    0.8  7  wn2  WSEL wblb
    0.15 10 wdb  WD   VSS
}
set write_pmos {
    0.2 5  wbl  wblb VDDP
    0.2 7  VDDP wbl  wblb
    0.3 10 wdb  WD   VDDP
}

# Rows and channels from the top down. SO and slselb share a track, one on
# each side of the channel.
set track_y [snap [expr {$read_pmos_y - [gate_reach sg13_lv_pmos bottom $read_pmos] - 0.5}]]
set read_channel [dict create]
foreach nets {PCHB rbl VDDP SLSEL {SO slselb}} {
    foreach net $nets {dict set read_channel $net $track_y}
    set last $track_y
    set track_y [expr {$track_y - $track_pitch}]
}
set read_nmos_y [snap [expr {$last - 0.5 - [gate_reach sg13_lv_nmos top $read_nmos]}]]
set vss_y [snap [expr {$read_nmos_y - 1.3}]]
set write_nmos_y [snap [expr {$vss_y - 1.15}]]
set track_y [snap [expr {$write_nmos_y - [gate_reach sg13_lv_nmos bottom $write_nmos] - 0.5}]]
set write_channel [dict create]
foreach net {WSEL WD wdb wbl wblb} {
    dict set write_channel $net $track_y
    set last $track_y
    set track_y [expr {$track_y - $track_pitch}]
}
set write_pmos_y [snap [expr {$last - 0.5 - [gate_reach sg13_lv_pmos top $write_pmos]}]]
set vddp_y [snap [expr {$write_pmos_y - 0.8}]]
set bottom [expr {$vddp_y - 0.45}]

set read_pmos_pins [row sg13_lv_pmos bottom $read_pmos_y $read_pmos]
set read_nmos_pins [row sg13_lv_nmos top $read_nmos_y $read_nmos]
set write_nmos_pins [row sg13_lv_nmos bottom $write_nmos_y $write_nmos]
set write_pmos_pins [row sg13_lv_pmos top $write_pmos_y $write_pmos]

# Supplies
# VSS comes down its strap to the track between the nMOS rows, and VPWR
# down its strap to one n-tap in each pMOS row. The lower VDDP track is
# joined to the port track on metal3.
set vpwr_x [dict get $straps VPWR]
set vss_strap [dict get $straps VSS]
set vss_x [grid 2]
rect metal5 [expr {$vss_strap - 0.15}] $vss_y [expr {$vss_strap + 0.15}] 0
rect metal5 [expr {$vss_x - 0.15}] [expr {$vss_y - 0.15}] [expr {$vss_strap + 0.15}] [expr {$vss_y + 0.15}]
up_to_metal5 VSS $vss_x $vss_y
dict lappend spans "VSS $vss_y" $vss_x
foreach x [list [grid 0] [grid 6]] {tap p $x $vss_y}

rect metal5 [expr {$vpwr_x - 0.15}] [expr {$write_pmos_y - 0.15}] [expr {$vpwr_x + 0.15}] 0
foreach {x y} [list [grid 1] $read_pmos_y [grid 1] $write_pmos_y] {
    tap n $x $y
    rect metal5 [expr {$vpwr_x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    up_to_metal5 VPWR $x $y
}

set join_x [grid 3]
set vddp_top [dict get $read_channel VDDP]
track_via_needed VDDP $join_x $vddp_top
via1 $join_x $vddp_top
rect metal3 [expr {$join_x - 0.15}] [expr {$vddp_top - 0.15}] [expr {$join_x + 0.15}] [expr {$vddp_top + 0.15}]
rect metal3 [expr {$join_x - 0.1}] $vddp_y [expr {$join_x + 0.1}] $vddp_top
cut via2 $join_x $vddp_top 0.1
via1 $join_x $vddp_y
rect metal2 [expr {$join_x - 0.15}] [expr {$vddp_y - 0.35}] [expr {$join_x + 0.15}] [expr {$vddp_y + 0.15}]
rect metal3 [expr {$join_x - 0.15}] [expr {$vddp_y - 0.15}] [expr {$join_x + 0.15}] [expr {$vddp_y + 0.15}]
cut via2 $join_x $vddp_y 0.1
note_metal2 VDDP [expr {$join_x - 0.15}] [expr {$vddp_y - 0.35}] [expr {$join_x + 0.15}] [expr {$vddp_y + 0.15}]
track_via_needed VDDP $join_x $vddp_y
dict lappend spans "VDDP $vddp_y" $join_x

# Channels
connect $read_pmos_pins $read_channel
connect $read_nmos_pins [dict merge $read_channel [dict create VSS $vss_y]]
connect $write_nmos_pins [dict merge $write_channel [dict create VSS $vss_y]]
connect $write_pmos_pins [dict merge $write_channel [dict create VDDP $vddp_y]]

# Ports and supplies span the column so that abutting columns share them.
# SO stays as short as its two pins allow, since its load slows the read.
dict for {key xs} $spans {
    lassign $key net y
    if {$net in {PCHB SLSEL WD WSEL VDDP VSS}} {
        rect metal1 0 [expr {$y - 0.15}] $cell_width [expr {$y + 0.15}]
    } else {
        set xs [lsort -real $xs]
        track $y [lindex $xs 0] [lindex $xs end]
    }
}

# Column lines
# The sourceline pin has no stub, so it gets its own metal2 pad.
proc pin_of {pins net column} {
    foreach {other pin} $pins {
        if {$other eq $net && abs([lindex $pin 0] - [grid $column]) < 0.01} {return $pin}
    }
    error "no $net pin in grid column $column"
}
land [dict get $lines RBL] [pin_of $read_pmos_pins rbl 11]
land [dict get $lines WBL] [pin_of $write_nmos_pins wbl 0]
land [dict get $lines WBLB] [pin_of $write_nmos_pins wblb 8]
set sl_pin [pin_of $read_nmos_pins sl 5]
lassign $sl_pin x y
via1 $x $y
rect metal2 [expr {$x - 0.15}] [expr {$y - 0.35}] [expr {$x + 0.15}] [expr {$y + 0.15}]
note_metal2 sl [expr {$x - 0.15}] [expr {$y - 0.35}] [expr {$x + 0.15}] [expr {$y + 0.15}]
land [dict get $lines SL] $sl_pin

# Wells
# Both wells span the column and merge with the mirrored neighbours'.
rect nwell 0 [expr {$read_pmos_y - 1.2}] $cell_width [expr {$read_pmos_y + 1.0}]
rect nwell 0 $bottom $cell_width [expr {$write_pmos_y + 0.75}]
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
foreach net {PCHB SLSEL VDDP} {
    pin_label $net metal1 0.2 [dict get $read_channel $net]
}
foreach net {WD WSEL} {
    pin_label $net metal1 0.2 [dict get $write_channel $net]
}
set so_xs [dict get $spans "SO [dict get $read_channel SO]"]
pin_label SO metal1 [expr {([tcl::mathfunc::min {*}$so_xs] + [tcl::mathfunc::max {*}$so_xs]) / 2}] [dict get $read_channel SO]
set top [expr {16 * $cell_height}]
pin_label VPWR metal5 [dict get $straps VPWR] [expr {$top - 0.3}]
pin_label VSS metal5 [dict get $straps VSS] [expr {$top - 0.3}]

select top cell
puts "nlb_column bbox [box values]"
save nlb_column
gds write nlb_column
quit -noprompt
