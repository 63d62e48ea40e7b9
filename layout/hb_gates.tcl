# Cascode gate drivers of the half-bridge (cell hb_gates), placed right of the output stack

namespace eval hb_gates {

units microns
snap internal
drc off

# Generator geometry, as in the stack
set finger 10
set row_pitch 10.44
set ring_offset 0.37
set unit_pitch [expr {2 * $row_pitch + 2 * $ring_offset}]
set unit_height [expr {2 * $row_pitch}]
set plates {lower {0.45 5.02} upper {5.42 9.99}}
set stripe 3.0
set stripe_space 0.6

# Wires of the upper metals, kept per net so that shorts between nets show up before extraction
set wires {}
array set spacing {metal4 0.21 metal5 0.21 metal6 1.64 metal7 2.0}

proc rect {layer left bottom right top} {
    box values {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $layer
}

proc wire {net layer left bottom right top} {
    variable wires
    rect $layer $left $bottom $right $top
    lappend wires [list $net $layer $left $bottom $right $top]
}

proc via {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack from metal level `from` up to `to` (6 and 7 are the top metals)
proc stack {net x y from to {size 0.4}} {
    set sizes [dict create 1 $size 2 $size 3 $size 4 $size 5 1.4 6 2.0]
    for {set level $from} {$level < $to} {incr level} {
        set side [dict get $sizes $level]
        via via$level $x $y $side
        set half [expr {$side / 2.0}]
        foreach metal [list $level [expr {$level + 1}]] {
            if {$metal >= 4} {
                wire $net metal$metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            }
        }
    }
}

proc vertical {net layer x from to width} {
    set half [expr {$width / 2.0}]
    wire $net $layer [expr {$x - $half}] [expr {min($from, $to) - $half}] [expr {$x + $half}] [expr {max($from, $to) + $half}]
}

proc horizontal {net layer y from to width} {
    set half [expr {$width / 2.0}]
    wire $net $layer [expr {min($from, $to) - $half}] [expr {$y - $half}] [expr {max($from, $to) + $half}] [expr {$y + $half}]
}

proc middle {span} {
    expr {([lindex $span 0] + [lindex $span 1]) / 2.0}
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Unit: two rows of 10 um fingers in a guard ring, gate bars out to one side
# The plates and vias follow the stack's units. A negative side puts the gate bus on the left.
proc unit {cell device length pitch fingers gate_bus side} {
    variable finger
    variable row_pitch
    variable plates
    load $cell -silent
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$device device w $finger l $length nf $fingers m 2 \
        guard 1 conn_gates 1 viagate 100 viasrc 0 viadrn 0 poverlap 1 doports 0
    select cell device
    set bounds [box values]
    move w [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]um
    move s [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]um
    select clear

    set half [expr {$fingers * $pitch / 2.0}]
    foreach bottom [list -$row_pitch 0] {
        foreach {plate span} $plates {
            lassign $span from to
            rect metal2 [expr {-$half - 0.15}] [expr {$bottom + $from}] [expr {$half + 0.15}] [expr {$bottom + $to}]
        }
        for {set index 0} {$index <= $fingers} {incr index} {
            set x [expr {$index * $pitch - $half}]
            lassign [dict get $plates [expr {$index % 2 ? "upper" : "lower"}]] from to
            rect via1 [expr {$x - 0.1}] [expr {$bottom + $from + 0.1}] [expr {$x + 0.1}] [expr {$bottom + $to - 0.1}]
        }
    }

    foreach bar [list -$row_pitch 0 $row_pitch] {
        set inner [expr {$side * ($half - 0.5)}]
        set outer [expr {$side * [lindex $gate_bus 1]}]
        rect metal2 [expr {min($inner, $outer)}] [expr {$bar - 0.145}] [expr {max($inner, $outer)}] [expr {$bar + 0.145}]
        set near [expr {$side * ([lindex $gate_bus 0] + 0.1)}]
        set far [expr {$side * ([lindex $gate_bus 1] - 0.1)}]
        rect via2 [expr {min($near, $far)}] [expr {$bar - 0.1}] [expr {max($near, $far)}] [expr {$bar + 0.1}]
    }
}

# Unit kinds: device, length, finger pitch, fingers, isolated
array set kinds {
    p200 {sg13_hv_pmos 0.5 0.88 200 0}
    n200 {sg13_hv_nmos 0.6 0.98 200 0}
    i200 {sg13_hv_nmos 0.6 0.98 200 1}
    p100 {sg13_hv_pmos 0.5 0.88 100 0}
    i100 {sg13_hv_nmos 0.6 0.98 100 1}
    p20 {sg13_hv_pmos 0.5 0.88 20 0}
    i10 {sg13_hv_nmos 0.6 0.98 10 1}
}

# Gate bus span from the device centre. An isolated device takes it outside its isolation ring, which
# ends 2.25 um beyond the guard ring diffusion.
proc gate_span {kind} {
    variable kinds
    lassign $kinds($kind) device length pitch fingers isolated
    set half [expr {$fingers * $pitch / 2.0}]
    set near [expr {$isolated ? $half + 0.66 + 2.25 + 0.5 : $half + 1.1}]
    return [list $near [expr {$near + 3.0}]]
}

proc unit_cell {kind side} {
    variable kinds
    set cell u_${kind}_[expr {$side > 0 ? "r" : "l"}]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        lassign $kinds($kind) device length pitch fingers
        unit $cell $device $length $pitch $fingers [gate_span $kind] $side
    }
    return $cell
}

# Device: a column of units from its lowest gate bar at bottom, with node buses of the given heights
# below and above it and its gate bus on one side
proc fet {name kind count cx bottom below above side} {
    variable kinds
    variable row_pitch
    variable unit_pitch
    variable unit_height
    variable devices
    lassign $kinds($kind) device length pitch fingers isolated
    set cell [unit_cell $kind $side]
    load hb_gates -silent
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set y [expr {$bottom + $row_pitch + $index * $unit_pitch}]
        box ${cx}um ${y}um ${cx}um ${y}um
        getcell $cell child 0 0 parent ${cx}um ${y}um
        lappend rows [expr {$y - $row_pitch}] $y
    }
    set top [expr {$bottom + ($count - 1) * $unit_pitch + $unit_height}]
    set half [expr {$fingers * $pitch / 2.0}]
    set node_half [expr {$isolated ? $half + 0.66 + 2.25 - 0.1 : $half + 0.5}]
    set devices($name) [dict create cx $cx bottom $bottom top $top rows $rows half $half \
        node_half $node_half isolated $isolated side $side gate [gate_span $kind] \
        below [list [expr {$bottom - 0.15 - $below}] [expr {$bottom - 0.15}]] \
        above [list [expr {$top + 0.15}] [expr {$top + 0.15 + $above}]]]
    return $top
}

proc dev {name key} {
    variable devices
    return [dict get $devices($name) $key]
}

# Node bus below or above a device, from its left end to its right end (relative to the centre)
proc node_bus {name where {left ""} {right ""}} {
    set cx [dev $name cx]
    set node_half [dev $name node_half]
    if {$left eq ""} {set left [expr {-$node_half}]}
    if {$right eq ""} {set right $node_half}
    lassign [dev $name $where] from to
    rect metal3 [expr {$cx + $left}] $from [expr {$cx + $right}] $to
}

# Stripes: even columns take the lower plates to the bus below, odd ones the upper plates to the bus above
proc stripes {name} {
    variable stripe
    variable stripe_space
    variable plates
    set cx [dev $name cx]
    set half [dev $name half]
    set bottom [dev $name bottom]
    set top [dev $name top]
    set columns [expr {int((2 * $half + $stripe_space) / ($stripe + $stripe_space))}]
    set first [expr {$cx - ($columns * ($stripe + $stripe_space) - $stripe_space) / 2.0}]
    for {set column 0} {$column < $columns} {incr column} {
        set left [expr {$first + $column * ($stripe + $stripe_space)}]
        set right [expr {$left + $stripe}]
        if {$column % 2 == 0} {
            set plate lower
            set from [lindex [dev $name below] 0]
            set to [expr {$top - 0.45}]
        } else {
            set plate upper
            set from [expr {$bottom + 0.45}]
            set to [lindex [dev $name above] 1]
        }
        rect metal3 $left $from $right $to
        lassign [dict get $plates $plate] low high
        foreach row [dev $name rows] {
            rect via2 [expr {$left + 0.1}] [expr {$row + $low + 0.1}] [expr {$right - 0.1}] [expr {$row + $high - 0.1}]
        }
    }
}

# Gate bus, optionally stretched to a y (a diode joins its drain bus this way)
proc gate_bus {name {reach ""}} {
    set cx [dev $name cx]
    set side [dev $name side]
    lassign [dev $name gate] near far
    set from [expr {[dev $name bottom] - 0.15}]
    set to [expr {[dev $name top] + 0.15}]
    if {$reach ne ""} {
        set from [expr {min($from, $reach)}]
        set to [expr {max($to, $reach)}]
    }
    set inner [expr {$cx + $side * $near}]
    set outer [expr {$cx + $side * $far}]
    rect metal3 [expr {min($inner, $outer)}] $from [expr {max($inner, $outer)}] $to
    return [list [expr {min($inner, $outer)}] [expr {max($inner, $outer)}]]
}

# Guard ring tie onto the bus beside it (the stack's band). Without via2 it stops in Metal2.
proc band {layer cx ring direction inner outer left right} {
    set from [expr {$ring + $direction * $inner}]
    set to [expr {$ring + $direction * $outer}]
    rect $layer [expr {$cx + $left}] [expr {min($from, $to)}] [expr {$cx + $right}] [expr {max($from, $to)}]
}

proc tie {name where {through 1}} {
    variable ring_offset
    set cx [dev $name cx]
    set half [dev $name half]
    if {$where eq "below"} {
        set ring [expr {[dev $name bottom] - $ring_offset}]
        set direction -1
    } else {
        set ring [expr {[dev $name top] + $ring_offset}]
        set direction 1
    }
    band metal1 $cx $ring $direction -0.08 0.21 [expr {-$half - 0.51}] [expr {$half + 0.51}]
    band metal2 $cx $ring $direction 0 0.24 [expr {-$half - 0.05}] [expr {$half + 0.05}]
    band via1 $cx $ring $direction 0 0.2 -$half $half
    if {$through} {
        band via2 $cx $ring $direction 0 0.2 -$half $half
    }
    return [expr {$ring + $direction * 0.12}]
}

# Isolation box around an NMOS column, as in the stack. It returns the box's left edge, where the ring is tied.
proc isolate {name} {
    variable ring_offset
    set cx [dev $name cx]
    set ring_edge [expr {[dev $name half] + 0.66}]
    set ring_bottom [expr {[dev $name bottom] - $ring_offset - 0.15}]
    set ring_top [expr {[dev $name top] + $ring_offset + 0.15}]
    rect pwell [expr {$cx - $ring_edge - 0.7}] [expr {$ring_bottom - 0.7}] [expr {$cx + $ring_edge + 0.7}] [expr {$ring_top + 0.7}]
    box {*}[lmap value [list [expr {$cx - $ring_edge - 1.445}] [expr {$ring_bottom - 1.445}] \
        [expr {$cx + $ring_edge + 1.445}] [expr {$ring_top + 1.445}]] {format %.3fum $value}]
    sg13g2::hvdeep_nwell_draw
    return [expr {$cx - $ring_edge - 1.445}]
}

# Isolation box around a small device, drawn as for a column. It returns the box's left edge.
proc isolate_small {x y width length} {
    set left [expr {$x - 0.15}]
    set bottom [expr {$y - 0.15}]
    set right [expr {$x + 1.55 + $length}]
    set top [expr {$y + $width + 1.33}]
    rect pwell [expr {$left - 0.7}] [expr {$bottom - 0.7}] [expr {$right + 0.7}] [expr {$top + 0.7}]
    box {*}[lmap value [list [expr {$left - 1.445}] [expr {$bottom - 1.445}] \
        [expr {$right + 1.445}] [expr {$top + 1.445}]] {format %.3fum $value}]
    sg13g2::hvdeep_nwell_draw
    return [expr {$left - 1.445}]
}

# Small device with its own guard ring. Source and drain come up in Metal4 from the middle of their
# stripes, the gate from the lower gate bar. The source is joined to the ring in Metal2 when tied.
# The generator's Metal2 gate bars end 0.15 um from the stripes (M2.b), so the gate gets its own via, no
# taller than the Metal1 bar, which sits 0.18 um from the ring (M1.b). At 0.5 um length the stripes'
# Metal2 ends 0.19 um beside the pad, so the pad reaches down over the ring instead of up (M2.b).
proc small {name model width length x y tied} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$model $name w $width l $length nf 1 m 1 guard 1 conn_gates 1 viagate 0 doports 0
    set source_x [expr {$x + 0.51}]
    set drain_x [expr {$source_x + $length + 0.38}]
    set middle [expr {$y + 0.59 + $width / 2.0}]
    if {$tied} {
        via via1 $x $middle 0.3
        rect metal2 [expr {$x - 0.15}] [expr {$middle - 0.15}] [expr {$source_x + 0.1}] [expr {$middle + 0.15}]
    }
    set gate_x [expr {($source_x + $drain_x) / 2.0}]
    rect via1 [expr {$gate_x - 0.15}] [expr {$y + 0.265}] [expr {$gate_x + 0.15}] [expr {$y + 0.475}]
    rect metal2 [expr {$gate_x - 0.15}] [expr {$y - 0.05}] [expr {$gate_x + 0.15}] [expr {$y + 0.475}]
    return [dict create s [list $source_x $middle] d [list $drain_x $middle] g [list $gate_x [expr {$y + 0.225}]]]
}

# Metal2 terminal up to Metal4, with pads large enough for the minimum area rules (M2.d, M3.d)
proc terminal {x y} {
    foreach layer {metal2 metal3} {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    via via2 $x $y 0.3
    via via3 $x $y 0.3
}

# Terminal of a small device or resistor taken to a Metal5 track through a Metal4 riser
proc riser {net point track} {
    lassign $point x y
    terminal $x $y
    vertical $net metal4 $x $y $track 0.3
    stack $net $x $track 4 5 0.4
}

# Resistor of the kit's rppd generator, one straight segment; returns its Metal2 heads
# Magic writes no EXTBlock (111/0) for rppd, without which the resistor is no device, so a mask hint
# adds it over the poly.
proc resistor {length x y} {
    set cell rppd_[string map {. p} $length]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell -silent
        box 0um 0um 0um 0um
        magic::gencell sg13g2::rppd device w 0.5 l $length nx 1 bar 0 doports 0
        units microns
        property MASKHINTS_EXTBLOCK [format "0.38 0.38 1.24 %.3f" [expr {$length + 1.6}]]
    }
    load hb_gates -silent
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
    return [list [list [expr {$x + 0.81}] [expr {$y + 0.75}]] [list [expr {$x + 0.81}] [expr {$y + $length + 1.23}]]]
}

# Long resistor: straight segments 1.62 um apart, so that neighbours share a guard ring side, joined
# in Metal2 at alternate ends. Magic extracts the generator's own snake as one shorted body.
# An even count leaves both ends at the bottom.
proc chain {length count x y} {
    set ends {}
    for {set index 0} {$index < $count} {incr index} {
        set heads [resistor $length [expr {$x + 1.62 * $index}] $y]
        if {$index == 0 || $index == $count - 1} {
            lappend ends [lindex $heads 0]
        }
        if {$index < $count - 1} {
            lassign [lindex $heads [expr {$index % 2 ? 0 : 1}]] head_x head_y
            rect metal2 [expr {$head_x - 0.18}] [expr {$head_y - 0.185}] [expr {$head_x + 1.8}] [expr {$head_y + 0.185}]
        }
    }
    return $ends
}

# MIM block: nx by ny units of the kit's cap_cmim on one bottom plate and one top plate
# The units are 1.4 um apart. Returns the MIM extent.
proc caps {tag width height nx ny x y} {
    set cell cap_$tag
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell -silent
        box 0um 0um 0um 0um
        magic::gencell sg13g2::cap_cmim unit w $width l $height nx 1 ny 1 doports 0
    }
    load hb_gates -silent
    for {set column 0} {$column < $nx} {incr column} {
        for {set row 0} {$row < $ny} {incr row} {
            set left [expr {$x + $column * ($width + 1.4) - 0.6}]
            set bottom [expr {$y + $row * ($height + 1.4) - 0.6}]
            box ${left}um ${bottom}um ${left}um ${bottom}um
            getcell $cell child 0 0 parent ${left}um ${bottom}um
        }
    }
    set right [expr {$x + $nx * $width + ($nx - 1) * 1.4}]
    set top [expr {$y + $ny * $height + ($ny - 1) * 1.4}]
    rect metal6 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$right - 0.2}] [expr {$top - 0.2}]
    return [list $x $y $right $top]
}

# Bottom plate, 0.7 um beyond the MIM so that it covers the units' own plates after rounding
proc plate {net left bottom right top} {
    wire $net metal5 [expr {$left - 0.7}] [expr {$bottom - 0.7}] [expr {$right + 0.7}] [expr {$top + 0.7}]
}

# Overlaps of recorded wires on different nets
proc check {} {
    variable wires
    variable spacing
    set faults 0
    set count [llength $wires]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $wires $i] net layer left bottom right top
        set space $spacing($layer)
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $wires $j] other layer2 left2 bottom2 right2 top2
            if {$layer2 ne $layer || $other eq $net} continue
            if {$left2 < $right + $space && $left < $right2 + $space && $bottom2 < $top + $space && $bottom < $top2 + $space} {
                puts "hb_gates: $layer $net \[$left $bottom $right $top\] against $other \[$left2 $bottom2 $right2 $top2\]"
                incr faults
            }
        }
    }
    return $faults
}

# Drop from a Metal2 head to a Metal3 bus through Metal4
proc drop {net point target {land 1}} {
    lassign $point x y
    terminal $x $y
    vertical $net metal4 $x $y $target 0.4
    if {$land} {
        via via3 $x $target 0.4
    }
}

# Metal3 bus to a Metal4 trunk through a Metal5 stub
proc stub {net x y trunk width} {
    stack $net $x $y 3 5 1.0
    horizontal $net metal5 $y $x $trunk $width
    stack $net $trunk $y 4 5 1.0
}

load hb_gates -silent
box 0um 0um 0um 0um

# Followers, next to the stack's gate buses
# VCN pair below, VCP pair above. The wide isolated NMOS reach their shared source bus only in its
# upper (or lower) part, which keeps their stripes clear of the PMOS gate bus that ends at the bus.
set x1 104.0
fet xmdn p200 2 $x1 6.15 4.0 6.55 1
fet xmun i200 1 $x1 55.5 2.75 4.0 1
fet xmup i200 1 $x1 87.0 4.45 2.97 1
fet xmdp p200 2 $x1 114.7 6.52 4.0 1
foreach name {xmdn xmun xmup xmdp} {
    stripes $name
    gate_bus $name
}
foreach name {xmun xmup} {
    set iso_left($name) [isolate $name]
}
tie xmdn above
tie xmun below
tie xmup above
tie xmdp below
node_bus xmdn below
node_bus xmdn above [expr {-$x1}]
node_bus xmun below [expr {-$x1}]
node_bus xmun above
node_bus xmup below
node_bus xmup above [expr {-$x1}]
node_bus xmdp below [expr {-$x1}]
node_bus xmdp above

# Follower supplies
set x2 342.0
fet xlm2 n200 2 $x2 6.15 4.0 6.55 1
fet xlm1 i200 2 $x2 55.5 2.75 4.0 1
fet xhm3 p200 2 $x2 108.0 4.0 6.55 1
fet xhm2 p200 2 $x2 157.35 6.55 6.55 -1
fet xhm1 p200 2 $x2 206.7 6.55 4.0 1
foreach name {xlm2 xlm1 xhm3 xhm2 xhm1} {
    stripes $name
}
set iso_left(xlm1) [isolate xlm1]
tie xlm2 below
tie xlm1 below
tie xhm3 above
tie xhm2 above
tie xhm1 above
set runl_bus [gate_bus xlm2]
set vlm_gate [gate_bus xlm1 [lindex [dev xlm1 above] 1]]
set vhp_gate [gate_bus xhm3 [lindex [dev xhm3 below] 0]]
set vhm_gate [gate_bus xhm2 [lindex [dev xhm2 below] 0]]
set vfl_bus [gate_bus xhm1]
node_bus xlm2 below
node_bus xlm2 above
node_bus xlm1 below
node_bus xlm1 above {} [expr {[lindex $vlm_gate 1] - $x2}]
node_bus xhm3 below {} [expr {[lindex $vhp_gate 1] - $x2}]
node_bus xhm2 below [expr {[lindex $vhm_gate 0] - $x2}]
node_bus xhm2 above
node_bus xhm1 above

# Mid-node clamps and the Y clamp supply
set x3 522.0
fet xxc p100 1 $x3 6.15 4.0 4.0 1
fet xhs p100 1 $x3 35.8 4.0 6.57 -1
fet xyc i100 1 $x3 63.55 3.9 4.0 1
foreach name {xxc xhs xyc} {
    stripes $name
}
set iso_left(xyc) [isolate xyc]
set vdda_ring [tie xxc below 0]
tie xhs below
tie xyc above
set vcn_on_bus [gate_bus xxc]
set vfl_gate [gate_bus xhs]
set vcp_on_bus [gate_bus xyc]
foreach name {xxc xhs xyc} {
    node_bus $name below
    node_bus $name above
}

# Replicas, each pair on its own reference
set replica_pairs {xrun xrdn xrup xrdp}
fet xrun i10 1 492.0 131.15 3.0 3.0 -1
fet xrdn p20 1 522.0 131.15 3.0 3.0 1
fet xrup i10 1 492.0 163.15 3.0 3.0 -1
fet xrdp p20 1 522.0 163.15 3.0 3.0 1
foreach name $replica_pairs {
    stripes $name
    tie $name below
}
foreach name {xrun xrup} {
    set iso_left($name) [isolate $name]
}
foreach {nmos pmos} {xrun xrdn xrup xrdp} {
    set left [gate_bus $nmos [lindex [dev $nmos above] 1]]
    set right [gate_bus $pmos [lindex [dev $pmos above] 1]]
    lassign [dev $nmos below] from to
    rect metal3 [expr {[dev $nmos cx] - [dev $nmos node_half]}] $from [expr {[dev $pmos cx] + [dev $pmos node_half]}] $to
    node_bus $nmos above [expr {[lindex $left 0] - [dev $nmos cx]}]
    node_bus $pmos above {} [expr {[lindex $right 1] - [dev $pmos cx]}]
}

# Bias devices in one row, each in its own guard ring
# Gates come down to the tracks below the row, sources and drains go up to the tracks above.
set row_y 102.0
set bias {
    xbn sg13_hv_nmos 4 2 1 vssh ib ib
    xbp1 sg13_hv_nmos 1 2 1 vssh ib bm1c
    xbd1 sg13_hv_nmos 1 2 1 vssh ib rdn
    xbd2 sg13_hv_nmos 1 2 1 vssh ib rdpc
    xbd3 sg13_hv_nmos 1 2 1 vssh ib rp0c
    xbp1c sg13_hv_nmos 2 0.6 0 bm1c vdda bm1
    xbd2c sg13_hv_nmos 2 0.6 0 rdpc vdda rdp
    xbd3c sg13_hv_nmos 2 0.6 1 rp0c vdda rp0
    xbpd sg13_hv_pmos 4 2 1 vddh bm1 bm1
    xbu1 sg13_hv_pmos 4 2 1 vddh bm1 run1
    xbu2 sg13_hv_pmos 4 2 1 vddh bm1 rup
    xbu3 sg13_hv_pmos 4 2 1 vddh bm1 rn0
}
set below_tracks {ib 99.2 vdda 98.0 bm1 96.8}
set above_tracks {vssh 108.6 vddh 109.8 bm1c 111.0 bm1 112.2 rdn 113.4 rdpc 114.6 rdp 115.8
    rp0c 117.0 rp0 118.2 run1 119.4 rup 120.6 rn0 121.8 vfl 123.0}
# Track ends, widened by every terminal that reaches a track
set index 0
set ends {}
proc reach {key x} {
    variable ends
    if {[dict exists $ends $key]} {
        lassign [dict get $ends $key] low high
        dict set ends $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set ends $key [list $x $x]
    }
}
foreach {name model width length tied source gate drain} $bias {
    set bias_x($name) [expr {470.0 + 8 * $index}]
    set pins [small $name $model $width $length $bias_x($name) $row_y $tied]
    riser $gate [dict get $pins g] [dict get $below_tracks $gate]
    reach below_$gate [lindex [dict get $pins g] 0]
    riser $source [dict get $pins s] [dict get $above_tracks $source]
    reach above_$source [lindex [dict get $pins s] 0]
    if {$drain eq "ib"} {
        riser ib [dict get $pins d] [dict get $below_tracks ib]
        reach below_ib [lindex [dict get $pins d] 0]
    } else {
        riser $drain [dict get $pins d] [dict get $above_tracks $drain]
        reach above_$drain [lindex [dict get $pins d] 0]
    }
    incr index
}

# VCP reference cascode in its own p-well, ring to the VDDH track
set left [isolate_small $bias_x(xbd3c) $row_y 2 0.6]
set y [expr {$row_y + 1.6}]
set track [dict get $above_tracks vddh]
stack vddh $left $y 1 4 0.4
vertical vddh metal4 $left $y $track 0.4
stack vddh $left $track 4 5 0.4
reach above_vddh $left

# Replica references and their supplies
lassign [chain 38.5 2 545.0 128.0] head_rn0 head_vdda
riser rn0 $head_rn0 [dict get $above_tracks rn0]
reach above_rn0 [lindex $head_rn0 0]
riser vdda $head_vdda [dict get $below_tracks vdda]
reach below_vdda [lindex $head_vdda 0]
lassign [chain 77 2 553.0 128.0] head_rp0 head_vfl
riser rp0 $head_rp0 [dict get $above_tracks rp0]
reach above_rp0 [lindex $head_rp0 0]
riser vfl $head_vfl [dict get $above_tracks vfl]
reach above_vfl [lindex $head_vfl 0]

# Channel trunks in Metal4
set trunk(vssh) 439.0
set trunk(runl) 450.0
set trunk(vddh) 455.0
set trunk(vfl) 461.0
set trunk(ib) 466.5
set trunk(vlm) 212.0
set trunk(vhm) 216.5
set trunk(vhp) 221.0
set trunk(gdn) 224.5
set trunk(gun) 227.0
set trunk(gup) 229.5
set trunk(gdp) 232.0

# Risers from the bias tracks to the replica buses
set bus_middle(rn0) [middle [dev xrun below]]
set bus_middle(run1) [middle [dev xrun above]]
set bus_middle(rp0) [middle [dev xrup below]]
set bus_middle(rup) [middle [dev xrup above]]
set risers [list rn0 503.0 $bus_middle(rn0) 0 run1 488.0 $bus_middle(run1) 0 rdn 529.0 $bus_middle(run1) 170.0 \
    rp0 507.0 $bus_middle(rp0) 0 rup 486.0 $bus_middle(rup) 320.0 rdp 531.0 $bus_middle(rup) 340.0]
foreach {net x target top} $risers {
    set track [dict get $above_tracks $net]
    set top [expr {max($target, $top)}]
    vertical $net metal4 $x $track $top 0.6
    stack $net $x $track 4 5 0.6
    via via3 $x $target 0.6
    reach above_$net $x
}

# Tracks
dict for {net y} $below_tracks {
    lassign [dict get $ends below_$net] low high
    if {$net eq "ib"} {set low $trunk(ib); stack ib $trunk(ib) $y 4 5 0.4}
    if {$net eq "vdda"} {set high 592.0}
    if {$net eq "bm1"} {set high 564.0}
    horizontal $net metal5 $y $low $high 0.5
}
dict for {net y} $above_tracks {
    lassign [dict get $ends above_$net] low high
    if {$net in {vssh vddh vfl}} {set low $trunk($net); stack $net $low $y 4 5 0.4}
    if {$net eq "bm1"} {set high 564.0}
    horizontal $net metal5 $y $low $high 0.5
}
stack bm1 564.0 [dict get $below_tracks bm1] 4 5 0.4
stack bm1 564.0 [dict get $above_tracks bm1] 4 5 0.4
vertical bm1 metal4 564.0 [dict get $below_tracks bm1] [dict get $above_tracks bm1] 0.4

# Follower gate resistors, from the replica buses up to the gate lines
set gate_lines {gdn 255.5 gun 257.0 gup 258.5 gdp 260.0}
foreach {name reference gate x target} [list \
        xrgun run1 gun 488.0 $bus_middle(run1) \
        xrgup rup gup 492.0 $bus_middle(rup) \
        xrgdp rdp gdp 516.0 $bus_middle(rup) \
        xrgdn rdn gdn 520.0 $bus_middle(run1)] {
    lassign [resistor 38 $x 200.0] head_reference head_gate
    drop $reference $head_reference $target
    set line [dict get $gate_lines $gate]
    riser $gate $head_gate $line
    horizontal $gate metal5 $line $trunk($gate) [lindex $head_gate 0] 0.6
    stack $gate $trunk($gate) $line 4 5 0.6
}

# Power-down holds, VCN above the followers and VCP under the supply capacitors
lassign [chain 87.5 88 6.0 166.0] head_vcn head_vcn_off
lassign [chain 87.5 88 10.0 270.0] head_vcp head_vcp_off
drop vcn $head_vcn [middle [dev xmun below]]
drop vcp $head_vcp [middle [dev xmup above]]
drop vcn_off $head_vcn_off 0.2 0
drop vcp_off $head_vcp_off 0.2 0

# Return park and clamp, between the followers and the VLM trunk
# Both sources go up to one VLM track onto the trunk. VDDA comes down to the X clamp's VDDA line at the
# bottom edge, and runlb enters from the bottom edge.
set park [small xlm_pk sg13_hv_nmos 1 0.6 198.0 12.0 0]
set clamp [small xlm_cl sg13_hv_pmos 4 0.5 203.0 12.0 1]
lassign [dict get $park g] runlb_x y
terminal $runlb_x $y
vertical runlb metal4 $runlb_x 0.15 $y 0.3
riser vcp_off [dict get $clamp g] 9.0
horizontal vcp_off metal5 9.0 [lindex $head_vcp_off 0] [lindex [dict get $clamp g] 0] 0.5
stack vcp_off [lindex $head_vcp_off 0] 9.0 4 5 0.4
riser vlm [dict get $park s] 18.0
riser vlm [dict get $clamp s] 18.0
horizontal vlm metal5 18.0 [lindex [dict get $park s] 0] $trunk(vlm) 0.5
stack vlm $trunk(vlm) 18.0 4 5 1.0
set vdda_x 207.5
riser vdda [dict get $park d] 20.5
horizontal vdda metal5 20.5 [lindex [dict get $park d] 0] $vdda_x 0.5
stack vdda $vdda_x 20.5 4 5 1.0
vertical vdda metal4 $vdda_x 1.0 20.5 1.0
stack vdda $vdda_x 1.0 4 5 1.0
riser vssh [dict get $clamp d] 22.0
horizontal vssh metal5 22.0 [lindex [dict get $clamp d] 0] $trunk(vssh) 0.5
stack vssh $trunk(vssh) 22.0 4 5 1.0

# Follower buses to the trunks between the first two columns
set drop_left 185.0
set drop_right 255.0
stub vlm $drop_left [middle [dev xmdn below]] $trunk(vlm) 3.0
stub vlm $drop_left [middle [dev xmdp above]] $trunk(vlm) 3.0
stub vhm $drop_left [middle [dev xmun above]] $trunk(vhm) 3.0
stub vhp $drop_left [middle [dev xmup below]] $trunk(vhp) 3.0
stub vlm $drop_right [middle [dev xlm1 above]] $trunk(vlm) 3.0
stub vhp $drop_right [middle [dev xhm3 below]] $trunk(vhp) 3.0
stub vhm $drop_right [middle [dev xhm2 below]] $trunk(vhm) 3.0

# Follower gates out to their trunks in Metal3
foreach {name net} {xmdn gdn xmun gun xmup gup xmdp gdp} {
    set y [expr {([dev $name bottom] + [dev $name top]) / 2.0}]
    set start($net) $y
    set edge [expr {[dev $name cx] + [lindex [dev $name gate] 1]}]
    rect metal3 [expr {$edge - 0.5}] [expr {$y - 0.5}] [expr {$trunk($net) + 0.5}] [expr {$y + 0.5}]
    via via3 $trunk($net) $y 1.0
}

# Isolation rings to VDDH
# The rings of the first two columns meet a Metal5 line above the followers, the others the VDDH trunk.
# The ties sit between gate bars, which reach out of the ring on the gate side.
set vddh_line 163.0
foreach {name x} [list xmun $iso_left(xmun) xmup $iso_left(xmup) xlm1 $iso_left(xlm1)] {
    set y [expr {[dev $name bottom] + 5.2}]
    stack vddh $x $y 1 4 0.4
    vertical vddh metal4 $x $y $vddh_line 1.0
    stack vddh $x $vddh_line 4 5 1.0
}
horizontal vddh metal5 $vddh_line $iso_left(xmun) 260.0 1.0
stack vddh 260.0 $vddh_line 4 5 1.0
set vddh_bus [middle [dev xhm1 above]]
vertical vddh metal4 260.0 $vddh_line $vddh_bus 1.0
via via3 260.0 $vddh_bus 1.0
foreach name {xyc xrun xrup} {
    set y [expr {[dev $name bottom] + 5.2}]
    stack vddh $iso_left($name) $y 1 5 0.4
    horizontal vddh metal5 $y $trunk(vddh) $iso_left($name) 1.0
    stack vddh $trunk(vddh) $y 4 5 1.0
}

# VDDH trunk to the supply column and the Y clamp supply
vertical vddh metal4 $trunk(vddh) 0.5 $vddh_bus 1.0
stub vddh 426.0 $vddh_bus $trunk(vddh) 2.0
stub vddh 480.0 [middle [dev xhs below]] $trunk(vddh) 2.0

# VSSH trunk from the return switch's source bus
set vssh_bus [middle [dev xlm2 below]]
via via3 $trunk(vssh) $vssh_bus 1.0

# Return switch and VFL gates
set y [expr {([dev xlm2 bottom] + [dev xlm2 top]) / 2.0}]
rect metal3 [expr {[lindex $runl_bus 1] - 0.5}] [expr {$y - 0.5}] [expr {$trunk(runl) + 0.5}] [expr {$y + 0.5}]
via via3 $trunk(runl) $y 1.0
vertical runl metal4 $trunk(runl) 0.5 $y 1.0
set y [expr {([dev xhm1 bottom] + [dev xhm1 top]) / 2.0}]
rect metal3 [expr {[lindex $vfl_bus 1] - 0.5}] [expr {$y - 0.5}] [expr {$trunk(vfl) + 0.5}] [expr {$y + 0.5}]
via via3 $trunk(vfl) $y 1.0
set y [expr {([dev xhs bottom] + [dev xhs top]) / 2.0}]
rect metal3 [expr {$trunk(vfl) - 0.5}] [expr {$y - 0.5}] [expr {[lindex $vfl_gate 0] + 0.5}] [expr {$y + 0.5}]
via via3 $trunk(vfl) $y 1.0
vertical ib metal4 $trunk(ib) 0.5 [dict get $below_tracks ib] 1.0

# VLM1 from the supply column to the X clamp drain
set y [expr {[lindex [dev xlm2 above] 1] - 3.0}]
set clamp_drain [middle [dev xxc above]]
stack vlm1 436.0 $y 3 4 1.0
vertical vlm1 metal4 436.0 $y $clamp_drain 1.0
stack vlm1 436.0 $clamp_drain 4 5 1.0
horizontal vlm1 metal5 $clamp_drain 436.0 502.0 2.0
stack vlm1 502.0 $clamp_drain 3 5 1.0

# Clamp gates to the bottom edge
set y [expr {([dev xxc bottom] + [dev xxc top]) / 2.0}]
rect metal3 [expr {[lindex $vcn_on_bus 1] - 0.5}] [expr {$y - 0.5}] 574.5 [expr {$y + 0.5}]
via via3 574.0 $y 1.0
vertical vcn_on metal4 574.0 0.5 $y 1.0
set y [expr {([dev xyc bottom] + [dev xyc top]) / 2.0}]
rect metal3 [expr {[lindex $vcp_on_bus 1] - 0.5}] [expr {$y - 0.5}] 581.5 [expr {$y + 0.5}]
via via3 581.0 $y 1.0
vertical vcp_on metal4 581.0 0.5 $y 1.0

# X clamp well to VDDA
# Its guard ring stops in Metal2 under the X bus and comes out to the left of the device.
set ring_x [expr {$x3 - [dev xxc half] - 2.0}]
rect metal2 [expr {$ring_x - 0.2}] [expr {$vdda_ring - 0.12}] [expr {$x3 - [dev xxc half]}] [expr {$vdda_ring + 0.12}]
via via2 $ring_x $vdda_ring 0.4
via via3 $ring_x $vdda_ring 0.4
vertical vdda metal4 $ring_x $vdda_ring 1.0 0.4
stack vdda $ring_x 1.0 4 5 0.4
horizontal vdda metal5 1.0 $vdda_x 598.0 1.0

# X and Y up to the top metal and across to the left edge
set x_bus [middle [dev xxc below]]
stack x 547.0 $x_bus 3 7 1.0
vertical x metal7 547.0 $x_bus 54.5 4.0
horizontal x metal7 54.5 2.0 547.0 4.0
set y_bus [middle [dev xyc above]]
stack y 502.0 $y_bus 3 7 1.0
vertical y metal7 502.0 $y_bus 198.0 4.0
horizontal y metal7 198.0 2.0 502.0 4.0

# Follower supply capacitors, on one VSSH plate above the first two columns
# Each top plate comes down in TopMetal1 to the top of its trunk.
set supply_y 264.0
caps c29 29.0 29.0 4 4 40.0 $supply_y
caps c29 29.0 29.0 4 4 162.6 $supply_y
set chp [caps c29 29.0 29.0 4 4 285.2 $supply_y]
plate vssh 40.0 $supply_y [lindex $chp 2] [lindex $chp 3]
horizontal vssh metal5 300.0 [expr {[lindex $chp 2] + 0.6}] $trunk(vssh) 3.0
stack vssh $trunk(vssh) 300.0 4 5 1.0
set plate_bottom [expr {$supply_y - 0.2}]
set lowest [dict create vlm [middle [dev xmdn below]] vhm [middle [dev xmun above]] vhp [middle [dev xmup below]]]
foreach {net x y} [list vlm 151.0 256.0 vhm 216.5 259.0 vhp 290.0 252.0] {
    wire $net metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$plate_bottom + 1.0}]
    if {$x != $trunk($net)} {
        horizontal $net metal6 $y $x $trunk($net) 2.0
    }
    stack $net $trunk($net) $y 4 6 1.0
    vertical $net metal4 $trunk($net) $y [dict get $lowest $net] 3.0
}

# Gate networks, one row each: output, P request and N request on the gate plate, then the rail leg
# The rail leg's top plate comes back to the gate plate in TopMetal1 through a tab below the row.
set network_y 392.0
set network_pitch [expr {3 * 27.335 + 2 * 1.4 + 8.0}]
set rail_x 241.0
set rows {}
foreach {net rail} {gun vssh gdn vssh gup vfl gdp vfl} {
    set y $network_y
    set output [caps c22 22.765 22.765 3 3 10.0 $y]
    set pk_caps [caps c23 23.665 23.665 3 3 [expr {[lindex $output 2] + 2.4}] $y]
    set nk_caps [caps c23 23.665 23.665 3 3 [expr {[lindex $pk_caps 2] + 2.4}] $y]
    set leg [caps c27 27.335 27.335 3 3 $rail_x $y]
    plate $net 10.0 $y [expr {$trunk(gdp) + 3.5}] [lindex $nk_caps 3]
    plate $rail {*}$leg
    set tab [expr {$y - 2.5}]
    wire $net metal5 [expr {$trunk($net) - 0.7}] [expr {$y - 3.6}] [expr {$trunk($net) + 0.7}] [expr {$y - 0.5}]
    stack $net $trunk($net) $tab 4 6 1.0
    wire $net metal6 [expr {$trunk($net) - 0.7}] [expr {$y - 3.4}] [expr {$rail_x + 2.5}] [expr {$y - 1.6}]
    wire $net metal6 [expr {$rail_x + 0.2}] [expr {$y - 3.4}] [expr {$rail_x + 2.5}] [expr {$y + 1.0}]
    vertical $net metal4 $trunk($net) $start($net) $tab 1.0
    set rail_tab [expr {$y + 40.0}]
    horizontal $rail metal5 $rail_tab [expr {[lindex $leg 2] + 0.6}] $trunk($rail) 3.0
    stack $rail $trunk($rail) $rail_tab 4 5 1.0
    lappend rows [list $y $output $pk_caps $nk_caps]
    if {$rail eq "vssh"} {set vssh_top $rail_tab}
    set vfl_top $rail_tab
    set network_y [expr {$network_y + $network_pitch}]
}
vertical vssh metal4 $trunk(vssh) 0.5 $vssh_top 1.0
set field_top [expr {$network_y - 8.0 + 0.6}]

# Output and request straps in TopMetal2 over the rows
set strap_top [expr {$field_top + 2.0}]
foreach {net x} {out 43.0 pk 120.0 nk 196.0} {
    set low [expr {$net eq "out" ? 258.0 : [lindex $rows 0 0]}]
    vertical $net metal7 $x $low [expr {$strap_top - 3.0}] 6.0
    foreach row $rows {
        set y [expr {[lindex $row 0] + 35.0}]
        via via6 $x $y 2.0
    }
}
stack out 43.0 258.0 6 7 2.0
vertical out metal6 43.0 105.0 258.0 6.0
horizontal out metal6 105.0 4.0 43.0 8.0

# Replica reference capacitors, 30 pF each, right of the clamps
# The VDDA pair sits at the bottom and the VFL pair above it. Their top plates come out to the left in TopMetal1.
set reference_x 592.0
set crun [caps c28 28.4 28.4 5 5 $reference_x 4.0]
set crdn [caps c28 28.4 28.4 5 5 $reference_x [expr {[lindex $crun 3] + 2.4}]]
plate vdda [lindex $crun 0] [lindex $crun 1] [lindex $crdn 2] [lindex $crdn 3]
wire vdda metal5 594.0 0 598.0 4.0
set crup [caps c28 28.4 28.4 5 5 $reference_x 310.0]
set crdp [caps c28 28.4 28.4 5 5 $reference_x [expr {[lindex $crup 3] + 2.4}]]
plate vfl [lindex $crup 0] [lindex $crup 1] [lindex $crdp 2] [lindex $crdp 3]
horizontal vfl metal5 400.0 $trunk(vfl) $reference_x 2.0
stack vfl $trunk(vfl) 400.0 4 5 1.0
vertical vfl metal4 $trunk(vfl) 0.5 $vfl_top 1.0
foreach {net y riser} {run1 145.0 488.0 rdn 170.0 529.0 rup 320.0 486.0} {
    horizontal $net metal6 $y 583.0 [expr {$reference_x + 1.0}] 2.0
    stack $net 583.0 $y 4 6 1.0
    horizontal $net metal5 $y $riser 583.0 0.6
    stack $net $riser $y 4 5 0.6
}
set y [expr {[lindex $crdp 1] + 10.0}]
horizontal rdp metal6 $y 583.0 [expr {$reference_x + 1.0}] 2.0
vertical rdp metal6 583.0 340.0 $y 2.0
stack rdp 583.0 340.0 4 6 1.0
horizontal rdp metal5 340.0 531.0 583.0 0.6
stack rdp 531.0 340.0 4 5 0.6

# Pins
# VCN, VCP, OUT, X and Y face the stack on the left edge, the rest leave at the bottom or top.
pin vcn metal3 0.3 [middle [dev xmun below]]
pin vcp metal3 0.3 [middle [dev xmup above]]
pin out metal6 0.3 105.0
pin x metal7 0.3 54.5
pin y metal7 0.3 198.0
foreach {name x} [list vcn_off [lindex $head_vcn_off 0] vcp_off [lindex $head_vcp_off 0] vssh $trunk(vssh) \
        runl $trunk(runl) runlb $runlb_x vddh $trunk(vddh) vfl $trunk(vfl) ib $trunk(ib) vcn_on 574.0 vcp_on 581.0] {
    pin $name metal4 $x 0.1
}
pin vdda metal5 596.0 0.1
pin pk metal7 120.0 [expr {$strap_top - 0.1}]
pin nk metal7 196.0 [expr {$strap_top - 0.1}]

set faults [check]
select top cell
set bounds [box values]
puts [format "hb_gates %.2f x %.2f um, %d wire faults" [expr {[lindex $bounds 2] - [lindex $bounds 0]}] \
    [expr {[lindex $bounds 3] - [lindex $bounds 1]}] $faults]
}

if {![info exists halfbridge_assembly]} {
    gds write hb_gates.gds
    quit -noprompt
}
