# Stacked output stage of the half-bridge (Psw, Pcasc, Ncasc, Nsw), written as halfbridge.gds

units microns
snap internal
drc off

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
load halfbridge -silent
box 0um 0um 0um 0um
getcell stack child 0 0 parent 0um 0um
gds write halfbridge.gds
quit -noprompt
