# Half-bridge (output stack, drive and gate blocks), written as halfbridge.gds

units microns
snap internal
drc off

# Drive and gate blocks
# They are drawn first, while the globals of the stack below do not yet exist to capture their variables.
set halfbridge_assembly 1
set layout_folder [file dirname [file normalize [info script]]]
source [file join $layout_folder hb_gates.tcl]
load hb_gates -silent
foreach name {vcn vcp out x y vssh runl vddh vfl vdda runlb ib vcn_on vcp_on vcn_off vcp_off nk pk} {
    findlabel $name
    set gates_pin($name) [lrange [box values] 0 1]
}
select top cell
set gates_bounds [box values]
source [file join $layout_folder hb_drive.tcl]

# Generator geometry
# Fingers are 10 um wide with poly contacts at both ends, which is the ngcon=2 the kit's model assumes.
# A finger then has 67 ohm of gate poly (PMOS, rshg 40) or 28 ohm (NMOS, rshg 20), and all 4,000 Psw
# fingers together 0.02 ohm, far below the predriver and the gate straps. Wider fingers would save little
# area, and a unit of two 20 um rows would leave its middle more than 20 um from a tap (LU.a, LU.b).
# The generator spaces rows by w + 0.44 and fingers by l + 0.38, and centers the guard ring 0.37 um beyond
# the outer gate bar.
set finger 10
set row_pitch 10.44
set ring_offset 0.37
set pmos_pitch 0.88
set nmos_pitch 0.98
set pmos_fingers 500
set nmos_fingers 400

# Metal2 plates in each row, from the gate bar below
set plates {lower {0.45 5.02} upper {5.42 9.99}}

# Stripes, buses and gate buses in Metal3
set stripe 3.0
set stripe_space 0.6
set bus_height 10.0

proc rect {layer left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $layer
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Unit: two rows of fingers in a guard ring
# Source and drain stripes alternate. The even stripes (both ends) go up to a Metal2 plate on the lower half
# of each row and the odd ones to a plate on the upper half, so the stack can pick either in Metal3.
# The generator's own source and drain vias crowd its gate straps (M2.b, and V1.b with two rows), so they
# are left out and drawn here.
proc unit {cell device length pitch fingers gate_bus} {
    global finger row_pitch plates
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

    # Gate bars out to the gate buses on both sides
    foreach bar [list -$row_pitch 0 $row_pitch] {
        foreach side {-1 1} {
            set inner [expr {$side * ($half - 0.5)}]
            set outer [expr {$side * ([lindex $gate_bus 1])}]
            rect metal2 [expr {min($inner, $outer)}] [expr {$bar - 0.145}] [expr {max($inner, $outer)}] [expr {$bar + 0.145}]
            set near [expr {$side * ([lindex $gate_bus 0] + 0.1)}]
            set far [expr {$side * ([lindex $gate_bus 1] - 0.1)}]
            rect via2 [expr {min($near, $far)}] [expr {$bar - 0.1}] [expr {max($near, $far)}] [expr {$bar + 0.1}]
        }
    }
}

set pmos_half [expr {$pmos_fingers * $pmos_pitch / 2.0}]
set nmos_half [expr {$nmos_fingers * $nmos_pitch / 2.0}]

# Gate buses
# The PMOS gate buses run just outside the node buses. The NMOS ones sit outside the isolation box, whose
# NWell ring begins 0.7 um beyond the guard ring diffusion and is 1.55 um wide, and the NMOS node buses
# stop 0.6 um short of them.
set node_half [expr {$pmos_half + 0.5}]
set pmos_gate_bus [list [expr {$node_half + 0.6}] [expr {$node_half + 3.6}]]
set nmos_ring_edge [expr {$nmos_half + 0.66}]
set isolation_edge [expr {$nmos_ring_edge + 0.7 + 1.55}]
set nmos_gate_bus [list [expr {$isolation_edge + 0.5}] [expr {$isolation_edge + 3.5}]]
set nmos_node_half [expr {$isolation_edge - 0.1}]

unit pmos_unit sg13_hv_pmos 0.5 $pmos_pitch $pmos_fingers $pmos_gate_bus
unit nmos_unit sg13_hv_nmos 0.6 $nmos_pitch $nmos_fingers $nmos_gate_bus

load stack -silent

# Devices, bottom to top
# Each device is a column of units whose guard rings overlap, so no point of a unit is more than about
# 11 um from a tap. The gaps are counted from gate bar to gate bar. Between Psw and Pcasc the gap leaves
# 1.92 um between the two NWells (NW.b1 asks 1.8), below Ncasc 0.91 um from the isolation ring to the
# substrate tap of Nsw (NW.f1 asks 0.62), and above Ncasc it makes room for the out bus.
set unit_pitch [expr {2 * $row_pitch + 2 * $ring_offset}]
set unit_height [expr {2 * $row_pitch}]

proc device {name cell count bottom} {
    global unit_pitch unit_height row_pitch bars rows
    set rows($name) {}
    for {set index 0} {$index < $count} {incr index} {
        set y [expr {$bottom + $row_pitch + $index * $unit_pitch}]
        box 0um ${y}um 0um ${y}um
        getcell $cell child 0 0 parent 0um ${y}um
        lappend rows($name) [expr {$y - $row_pitch}] $y
    }
    set top [expr {$bottom + ($count - 1) * $unit_pitch + $unit_height}]
    set bars($name) [list $bottom $top]
    return $top
}

set top [device nsw nmos_unit 2 [expr {$bus_height + 0.15}]]
set top [device ncasc nmos_unit 2 [expr {$top + 4.2}]]
set top [device pcasc pmos_unit 4 [expr {$top + $bus_height + 1.5}]]
set top [device psw pmos_unit 4 [expr {$top + 4.2}]]

lassign $bars(nsw) nsw_bottom nsw_top
lassign $bars(ncasc) ncasc_bottom ncasc_top
lassign $bars(pcasc) pcasc_bottom pcasc_top
lassign $bars(psw) psw_bottom psw_top

# Node buses
set vssh_bus [list [expr {$nsw_bottom - 0.15 - $bus_height}] [expr {$nsw_bottom - 0.15}]]
set x_bus [list [expr {$nsw_top + 0.15}] [expr {$ncasc_bottom - 0.15}]]
set out_bus [list [expr {$ncasc_top + 0.75}] [expr {$pcasc_bottom - 0.75}]]
set y_bus [list [expr {$pcasc_top + 0.15}] [expr {$psw_bottom - 0.15}]]
set vddh_bus [list [expr {$psw_top + 0.15}] [expr {$psw_top + 0.15 + $bus_height}]]
rect metal3 -$nmos_node_half [lindex $vssh_bus 0] $nmos_node_half [lindex $vssh_bus 1]
rect metal3 -$nmos_node_half [lindex $x_bus 0] $nmos_node_half [lindex $x_bus 1]
rect metal3 -$node_half [lindex $out_bus 0] $node_half [lindex $out_bus 1]
rect metal3 -$node_half [lindex $y_bus 0] $node_half [lindex $y_bus 1]
rect metal3 -$node_half [lindex $vddh_bus 0] $node_half [lindex $vddh_bus 1]

# Guard ring ties
# Each ring is taken up to the bus beside it through a row of vias on its outer half. The Metal1 stays
# under 0.3 um wide to keep the wide-metal space to the outer gate bar (M1.e) out of play.
proc band {layer ring direction inner outer half} {
    set from [expr {$ring + $direction * $inner}]
    set to [expr {$ring + $direction * $outer}]
    rect $layer -$half [expr {min($from, $to)}] $half [expr {max($from, $to)}]
}

proc tie {half ring direction} {
    band metal1 $ring $direction -0.08 0.21 [expr {$half + 0.51}]
    band metal2 $ring $direction 0 0.24 [expr {$half + 0.05}]
    band via1 $ring $direction 0 0.2 $half
    band via2 $ring $direction 0 0.2 $half
}

tie $pmos_half [expr {$psw_top + $ring_offset}] 1
tie $pmos_half [expr {$pcasc_top + $ring_offset}] 1
tie $nmos_half [expr {$ncasc_bottom - $ring_offset}] -1
tie $nmos_half [expr {$nsw_bottom - $ring_offset}] -1

# Stripes
# Columns alternate between two nodes. Each device takes a column down to the plates of its node in every
# row and on to the bus beside the device, so the stripes of y, out and x line up through their buses.
set columns [expr {int((2 * $pmos_half + $stripe_space) / ($stripe + $stripe_space))}]
set first [expr {-($columns * ($stripe + $stripe_space) - $stripe_space) / 2.0}]

proc stripes {name half even_columns odd_columns} {
    global bars rows columns first stripe stripe_space plates
    lassign $bars($name) bottom top
    for {set column 0} {$column < $columns} {incr column} {
        set left [expr {$first + $column * ($stripe + $stripe_space)}]
        set right [expr {$left + $stripe}]
        if {$left < -$half || $right > $half} continue
        if {$column % 2 == 0} {
            lassign $even_columns plate bus
        } else {
            lassign $odd_columns plate bus
        }
        rect metal3 $left [expr {min([lindex $bus 0], $bottom + 0.45)}] $right [expr {max([lindex $bus 1], $top - 0.45)}]
        lassign [dict get $plates $plate] from to
        foreach row $rows($name) {
            rect via2 [expr {$left + 0.1}] [expr {$row + $from + 0.1}] [expr {$right - 0.1}] [expr {$row + $to - 0.1}]
        }
    }
}

stripes psw $pmos_half [list lower $vddh_bus] [list upper $y_bus]
stripes pcasc $pmos_half [list upper $out_bus] [list lower $y_bus]
stripes ncasc $nmos_half [list upper $out_bus] [list lower $x_bus]
stripes nsw $nmos_half [list lower $vssh_bus] [list upper $x_bus]

# Gate buses
# A Metal4 strap joins the two buses of each device, so a driver on either side reaches every gate bar.
proc gate_bus {name bus} {
    global bars
    lassign $bars($name) bottom top
    lassign $bus near far
    set middle [expr {($bottom + $top) / 2.0}]
    foreach side {-1 1} {
        set inner [expr {$side * $near}]
        set outer [expr {$side * $far}]
        rect metal3 [expr {min($inner, $outer)}] [expr {$bottom - 0.15}] [expr {max($inner, $outer)}] [expr {$top + 0.15}]
        rect via3 [expr {min($inner, $outer) + 0.1}] [expr {$middle - 0.9}] [expr {max($inner, $outer) - 0.1}] [expr {$middle + 0.9}]
    }
    rect metal4 -$far [expr {$middle - 1}] $far [expr {$middle + 1}]
}
gate_bus psw $pmos_gate_bus
gate_bus pcasc $pmos_gate_bus
gate_bus ncasc $nmos_gate_bus
gate_bus nsw $nmos_gate_bus

# Isolation box
# The kit draws the NWell ring from 0.745 um inside the box to 0.805 um outside it. The box is placed so
# that the ring starts 0.7 um beyond the guard ring diffusion, where its ThickGateOx merges with the units'.
# Standing further off, the ring's own ThickGateOx would be 0.85 um wide and fail TGO.f.
set ring_bottom [expr {$ncasc_bottom - $ring_offset - 0.15}]
set ring_top [expr {$ncasc_top + $ring_offset + 0.15}]
set isolation [list [expr {-$nmos_ring_edge - 1.445}] [expr {$ring_bottom - 1.445}] \
    [expr {$nmos_ring_edge + 1.445}] [expr {$ring_top + 1.445}]]
box {*}[lmap value $isolation {format %.3fum $value}]
sg13g2::hvdeep_nwell_draw
rect pwell [expr {-$nmos_ring_edge - 0.7}] [expr {$ring_bottom - 0.7}] [expr {$nmos_ring_edge + 0.7}] [expr {$ring_top + 0.7}]

# Ports
# Labels sit on bare Metal3 next to the left end of each bus, and iso on the corner of the isolation ring.
set node_label [expr {-$node_half + 0.3}]
set nmos_label [expr {-$nmos_node_half + 0.3}]
set pmos_gate_label [expr {-([lindex $pmos_gate_bus 0] + [lindex $pmos_gate_bus 1]) / 2.0}]
set nmos_gate_label [expr {-([lindex $nmos_gate_bus 0] + [lindex $nmos_gate_bus 1]) / 2.0}]
proc middle {span} {expr {([lindex $span 0] + [lindex $span 1]) / 2.0}}
pin out metal3 $node_label [middle $out_bus]
pin x metal3 $nmos_label [middle $x_bus]
pin y metal3 $node_label [middle $y_bus]
pin vcn metal3 $nmos_gate_label [expr {$ncasc_bottom + 5}]
pin vcp metal3 $pmos_gate_label [expr {$pcasc_bottom + 5}]
pin ng metal3 $nmos_gate_label [expr {$nsw_bottom + 5}]
pin pg metal3 $pmos_gate_label [expr {$psw_bottom + 5}]
pin vddh metal3 $node_label [middle $vddh_bus]
pin vssh metal3 $nmos_label [middle $vssh_bus]
pin iso metal1 [expr {[lindex $isolation 0] - 0.03}] [expr {[lindex $isolation 1] - 0.03}]

select top cell
set bounds [box values]
puts [format "stack %.2f x %.2f um" [expr {[lindex $bounds 2] - [lindex $bounds 0]}] [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]

# Half-bridge
# hb_drive stands 4 um left of the stack with its rows at the stack's heights, hb_gates 4 um right of it.
set stack_bounds $bounds
load halfbridge -silent
box 0um 0um 0um 0um
getcell stack child 0 0 parent 0um 0um
set drive_x [expr {[lindex $stack_bounds 0] - 4.0 - $drive_width}]
box ${drive_x}um 0um ${drive_x}um 0um
getcell hb_drive child 0 0 parent ${drive_x}um 0um
set gates_x [expr {[lindex $stack_bounds 2] + 4.0}]
box ${gates_x}um 0um ${gates_x}um 0um
getcell hb_gates child 0 0 parent ${gates_x}um 0um

proc trunk {net} {
    global drive_x drive_trunks
    expr {$drive_x + [dict get $drive_trunks $net]}
}

# Via stack between two metals; the top vias need larger cuts than the others
proc via_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        set half [dict get {1 0.5 2 0.5 3 0.5 4 0.5 5 0.7 6 1.0} $level]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        foreach metal [list $level [expr {$level + 1}]] {
            set pad [expr {$half + ($metal >= 5 ? 0.6 : 0.1)}]
            rect metal$metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
    }
}

# Gate straps from the drive trunks
# Each runs in Metal4 across a row band of hb_drive, where its trunk field carries no tracks, onto the
# gate bus of its switch. The vias onto the bus keep 1.5 um from the stack's own Metal4 strap at the
# middle of the device, whose via array would not line up with ours (V3.b).
proc strap {net band bus_left bus_right {middle ""}} {
    lassign $band bottom top
    set x [trunk $net]
    set bottom [expr {$bottom + 1.0}]
    set top [expr {$top - 1.0}]
    rect metal4 [expr {$x - 1.0}] $bottom $bus_right $top
    rect via3 [expr {$x - 0.9}] [expr {$bottom + 0.1}] [expr {$x + 0.9}] [expr {$top - 0.1}]
    set spans [list [expr {$bottom + 0.1}] [expr {$top - 0.1}]]
    if {$middle ne ""} {
        set spans [list [lindex $spans 0] [expr {min($top - 0.1, $middle - 1.5)}] \
            [expr {max($bottom + 0.1, $middle + 1.5)}] [lindex $spans 1]]
    }
    foreach {low high} $spans {
        if {$high - $low >= 0.2} {
            rect via3 [expr {$bus_left + 0.1}] $low [expr {$bus_right - 0.1}] $high
        }
    }
}
proc band_within {low high} {
    global drive_bands
    foreach band $drive_bands {
        lassign $band bottom top
        if {$bottom >= $low && $top <= $high && $top - $bottom > 8} {return $band}
    }
    error "no band of hb_drive between $low and $high"
}
strap ng [band_within $nsw_bottom $nsw_top] -[lindex $nmos_gate_bus 1] -[lindex $nmos_gate_bus 0] \
    [middle [list $nsw_bottom $nsw_top]]
strap pg [band_within $psw_bottom $psw_top] -[lindex $pmos_gate_bus 1] -[lindex $pmos_gate_bus 0] \
    [middle [list $psw_bottom $psw_top]]
strap vssh [list [lindex $vssh_bus 0] [lindex $vssh_bus 1]] -$nmos_node_half [expr {-$nmos_node_half + 4}]

# VDDH over the top of hb_drive onto the stack's bus
set x [trunk vddh]
lassign $vddh_bus bottom top
rect metal3 [expr {$x - 1.0}] $drive_height [expr {$x + 1.0}] $top
rect metal3 [expr {$x - 1.0}] [expr {$bottom + 0.3}] -$node_half $top

# OUT from the top plates of the slope capacitors down onto the stack's out bus
set y [middle $out_bus]
set x [expr {-$node_half + 3.0}]
rect metal6 [expr {$drive_x + 2.5 * $slope_pitch}] [expr {$y - 3.5}] $x [expr {$y + 3.5}]
via_stack $x $y 3 6

# Isolation ring of Ncasc, taken to VDDH in Metal5
set x [expr {[lindex $isolation 0] - 0.03}]
set y [expr {$ncasc_bottom + 13.0}]
rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
foreach level {1 2 3 4} {
    set metal [expr {$level + 1}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal$metal [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
}
set top [middle $vddh_bus]
rect metal5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$top + 1.0}]
via_stack $x $top 3 5

# Connections to hb_gates
proc gate_pin {name} {
    global gates_pin gates_x
    lassign $gates_pin($name) x y
    list [expr {$gates_x + $x}] $y
}

# Shared supplies and run signals under both blocks
# Each net has a Metal4 strap of its own below y = 0, reached from the drive trunk going down and by a
# Metal3 riser under the pin of hb_gates.
set level -4.0
foreach net {vssh runl vddh vfl vdda runlb} {
    set x [trunk $net]
    set half [expr {max([drive::width $net], 0.3) / 2.0}]
    lassign [gate_pin $net] px
    rect metal3 [expr {$x - $half}] [expr {$level - 1.0}] [expr {$x + $half}] 0
    rect metal4 [expr {$x - $half}] [expr {$level - 1.0}] [expr {$px + 0.5}] [expr {$level + 1.0}]
    rect via3 [expr {$x - $half + 0.05}] [expr {$level - 0.9}] [expr {$x + $half - 0.05}] [expr {$level + 0.9}]
    rect metal3 [expr {$px - 0.5}] [expr {$level - 1.0}] [expr {$px + 0.5}] -0.6
    rect via3 [expr {$px - 0.4}] [expr {$level - 0.9}] [expr {$px + 0.4}] [expr {$level + 0.9}]
    rect via3 [expr {$px - 0.4}] -1.5 [expr {$px + 0.4}] -0.7
    rect metal4 [expr {$px - 0.5}] -1.6 [expr {$px + 0.5}] 0.3
    if {$net eq "vdda"} {
        rect via4 [expr {$px - 0.4}] -1.5 [expr {$px + 0.4}] -0.7
        rect metal5 [expr {$px - 0.5}] -1.6 [expr {$px + 0.5}] 0.3
    }
    set level [expr {$level - 3.0}]
}

# Requests over the top of the stack
set level [expr {max([lindex $stack_bounds 3], [lindex $gates_bounds 3]) + 4.0}]
foreach net {nk pk} {
    set x [trunk $net]
    set half [expr {[drive::width $net] / 2.0}]
    lassign [gate_pin $net] px py
    rect metal3 [expr {$x - $half}] $drive_height [expr {$x + $half}] [expr {$level + 1.0}]
    rect via3 [expr {$x - $half + 0.05}] [expr {$level - 0.9}] [expr {$x + $half - 0.05}] [expr {$level + 0.9}]
    rect metal4 [expr {$x - $half}] [expr {$level - 1.0}] [expr {$px + 1.1}] [expr {$level + 1.0}]
    via_stack $px $level 4 7
    rect metal7 [expr {$px - 1.1}] [expr {$py - 0.5}] [expr {$px + 1.1}] $level
    set level [expr {$level + 3.0}]
}

# Cascode gates, output and mid nodes to the stack's right side
foreach {net bus span middle} [list \
        vcn $nmos_gate_bus [list $ncasc_bottom $ncasc_top] [middle [list $ncasc_bottom $ncasc_top]] \
        vcp $pmos_gate_bus [list $pcasc_bottom $pcasc_top] [middle [list $pcasc_bottom $pcasc_top]]] {
    lassign [gate_pin $net] px py
    lassign $bus near far
    lassign $span bottom top
    set landing [expr {min(max($py, $bottom + 1.0), $top - 1.0)}]
    if {abs($landing - $middle) < 2.5} {set landing [expr {$middle - 2.5}]}
    rect metal4 [expr {$near + 0.1}] [expr {$py - 1.0}] [expr {$px + 0.6}] [expr {$py + 1.0}]
    rect metal4 [expr {$near + 0.1}] [expr {min($py, $landing) - 1.0}] [expr {$far - 0.1}] [expr {max($py, $landing) + 1.0}]
    rect via3 [expr {$px - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}]
    rect via3 [expr {$near + 0.2}] [expr {$landing - 0.4}] [expr {$far - 0.2}] [expr {$landing + 0.4}]
}
lassign [gate_pin out] px py
set x [expr {$node_half - 3.0}]
via_stack $x [middle $out_bus] 3 6
rect metal6 [expr {$x - 1.1}] [expr {$py - 1.5}] [expr {$px + 1.0}] [expr {$py + 1.5}]
foreach {net bus} [list x $x_bus y $y_bus] {
    lassign [gate_pin $net] px py
    set x [expr {$nmos_node_half - 3.0}]
    via_stack $x [middle $bus] 3 7
    rect metal7 [expr {$x - 1.1}] [expr {$py - 1.0}] [expr {$px + 1.0}] [expr {$py + 1.0}]
}

# Ports
# Each label sits on a patch of the top cell over the pin of its block.
proc port_patch {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.4}] [expr {$x + 0.15}] [expr {$y + 0.4}]
    pin $name $layer $x $y
}
foreach net {ib vcn_on vcp_on vcn_off vcp_off} {
    lassign [gate_pin $net] px py
    port_patch $net metal4 $px $py
}
foreach net {in run bon vfl vdda vssa vddh vssh} {
    port_patch $net metal3 [trunk $net] [expr {$drive_height - 0.5}]
}
port_patch out metal6 [expr {$drive_x + 1.5 * $slope_pitch}] [expr {$drive_height - 1.5 * $slope_pitch}]

select top cell
set bounds [box values]
puts [format "halfbridge %.2f x %.2f um" [expr {[lindex $bounds 2] - [lindex $bounds 0]}] [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
gds write halfbridge.gds
quit -noprompt
