# Drive part of the half-bridge, cell hb_drive, placed left of the stack

namespace eval drive {
    variable device_gap 2.0
    variable track_space 0.3
    variable trunk_space 0.4
    variable stubs {}
    variable row_y 0.0
    variable channels {}

    # Track and trunk widths of the heavier nets
    variable width_of {
        vddh 2.0 vssh 2.0 vdda 1.5 vssa 1.5 vfl 1.5 ng 2.0 pg 2.0 nh 1.5 ph 2.0
        n3 0.8 h3 0.8 nsb 0.8 pgh 0.8 nk 0.8 pk 0.8 out 1.0
    }

    # Ports of the block, each on its trunk
    variable ports {in run bon vfl vdda vssa vddh vssh ng pg nk pk}
}

proc drive::rect {layer left bottom right top} {
    box {*}[lmap value [list $left $bottom $right $top] {format %.3fum $value}]
    paint $layer
}

proc drive::width {net} {
    variable width_of
    if {[dict exists $width_of $net]} {return [dict get $width_of $net]}
    return 0.3
}

proc drive::stub {net x bottom} {
    variable stubs
    lappend stubs [list $net $x $bottom]
}

# One kit cell, centred on x y
# A second cell of the same parameters is a copy of the first, because the generator cannot place
# two identical capacitors in one cell.
proc drive::place {cell instance x y args} {
    variable made
    set key [list $cell {*}$args]
    if {[info exists made($key)]} {
        set at [list [format %.3fum $x] [format %.3fum $y]]
        box {*}$at {*}$at
        getcell $made($key) child 0 0 parent {*}$at
        select clear
        return
    }
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$cell $instance {*}$args
    select cell $instance
    set made($key) [instance list celldef]
    lassign [box values] left bottom right top
    set dx [expr {$x - ($left + $right) / 2.0}]
    set dy [expr {$y - ($bottom + $top) / 2.0}]
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [format %.3fum [expr {abs($dx)}]]}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [format %.3fum [expr {abs($dy)}]]}
    select clear
}

# Tie a ring's Metal1 at x y up to Metal3
# The Metal2 pad reaches outward beyond the ring to make up its area (M2.d).
proc drive::tie {net x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.4}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    stub $net $x [expr {$y - 0.15}]
}

# MOS device with its own guard ring
# Diffusion stripes alternate between first and second, the even ones (both ends) on first. Gates are
# contacted at both ends, and every terminal goes up in Metal3 to the channel above the row.
proc drive::mos {name type w l nf first gate second bulk x y} {
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]
    place sg13_hv_$type $name $x $y w $w l $l nf $nf guard 1 conn_gates 1 topc 1 botc 1 \
        viagate 100 viasrc 0 viadrn 0 doports 0

    # Source and drain stripes
    # The generator's own stripe vias come too close to its gate straps (M2.b), so ours stop 0.21 um short.
    # A stripe too short for that gets one via and a wide pad (M2.d).
    set reach [expr {$w / 2.0 - 0.185}]
    set narrow [expr {$reach < 0.1}]
    if {$narrow} {set reach 0.1}
    for {set index 0} {$index <= $nf} {incr index} {
        set sx [expr {$x + $index * $pitch - $half}]
        set net [expr {$index % 2 ? $second : $first}]
        if {$narrow} {
            rect metal2 [expr {$sx - 0.35}] [expr {$y - 0.105}] [expr {$sx + 0.35}] [expr {$y + 0.105}]
        } else {
            rect metal2 [expr {$sx - 0.145}] [expr {$y - $reach - 0.05}] [expr {$sx + 0.145}] [expr {$y + $reach + 0.05}]
        }
        rect via1 [expr {$sx - 0.1}] [expr {$y - $reach}] [expr {$sx + 0.1}] [expr {$y + $reach}]
        rect via2 [expr {$sx - 0.1}] [expr {$y - $reach}] [expr {$sx + 0.1}] [expr {$y + $reach}]
        stub $net $sx [expr {$y - $reach - 0.05}]
    }

    # Gate straps
    set bar [expr {$w / 2.0 + 0.22}]
    for {set index 0} {$index < $nf} {incr index} {
        set gx [expr {$x + ($index + 0.5) * $pitch - $half}]
        foreach side {-1 1} {
            set gy [expr {$y + $side * $bar}]
            rect via2 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
        }
        stub $gate $gx [expr {$y - $bar - 0.15}]
    }

    tie $bulk [expr {$x - $half - 0.51}] [expr {$y + $w / 2.0 + 0.59}]
}

# rppd in bars of equal length joined in series
proc drive::resistor {name length bars first second x y} {
    set segment [expr {$length / $bars}]
    place rppd $name $x $y w 0.5 l $segment nx $bars bar 0 doports 0
    set span [expr {($bars - 1) * 0.98}]
    set end [expr {$segment / 2.0 + 0.24}]
    for {set index 0} {$index < $bars - 1} {incr index} {
        set left [expr {$x - $span / 2.0 + $index * 0.98 - 0.18}]
        set right [expr {$left + 1.34}]
        set ey [expr {$index % 2 ? $y - $end : $y + $end}]
        rect metal2 $left [expr {$ey - 0.185}] $right [expr {$ey + 0.185}]
    }
    set last_end [expr {$bars % 2 ? $y + $end : $y - $end}]
    foreach {net bx by} [list $first [expr {$x - $span / 2.0}] [expr {$y - $end}] \
            $second [expr {$x + $span / 2.0}] $last_end] {
        rect metal2 [expr {$bx - 0.18}] [expr {$by - 0.3}] [expr {$bx + 0.18}] [expr {$by + 0.3}]
        rect via2 [expr {$bx - 0.1}] [expr {$by - 0.1}] [expr {$bx + 0.1}] [expr {$by + 0.1}]
        stub $net $bx [expr {$by - 0.15}]
    }
    tie vssh [expr {$x - $span / 2.0 - 0.81}] [expr {$y + $segment / 2.0 + 0.99}]
    variable blocks
    lappend blocks [list [expr {$x - $span / 2.0 - 0.43}] [expr {$y - $segment / 2.0 - 0.61}] \
        [expr {$x + $span / 2.0 + 0.43}] [expr {$y + $segment / 2.0 + 0.61}]]
}

# EXTBlock over the resistors
# Magic writes no EXTBlock (111/0), without which an rppd is no device. The rectangles go into a small
# GDS written here and read back with gds readonly, so that Magic passes them on unchanged.
proc drive::record {type datatype {data ""}} {
    return [binary format Scc [expr {4 + [string length $data]}] $type $datatype]$data
}

proc drive::marker {cell layer file} {
    variable blocks
    set name [binary format a* $cell]
    if {[string length $name] % 2} {append name \0}
    set stream [record 0 2 [binary format S 600]]
    append stream [record 1 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append stream [record 2 6 $name]
    append stream [record 3 5 [binary format H* 3e4189374bc6a7ef3944b82fa09b5a51]]
    append stream [record 5 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append stream [record 6 6 $name]
    foreach block $blocks {
        lassign [lmap value $block {expr {round($value * 1000)}}] left bottom right top
        append stream [record 8 0]
        append stream [record 13 2 [binary format S $layer]]
        append stream [record 14 2 [binary format S 0]]
        append stream [record 16 3 [binary format I10 [list $left $bottom $right $bottom $right $top $left $top $left $bottom]]]
        append stream [record 17 0]
    }
    append stream [record 7 0] [record 4 0]
    set channel [open $file wb]
    puts -nonewline $channel $stream
    close $channel
}

# Half sizes of an item, from its centre to the edge of its well
proc drive::extent {item} {
    lassign $item kind
    if {$kind eq "res"} {
        lassign $item kind name length bars
        return [list [expr {($bars - 1) * 0.49 + 0.81 + 0.77}] [expr {$length / $bars / 2.0 + 0.99 + 0.77}]]
    }
    lassign $item kind name type w l nf
    return [list [expr {$nf * ($l + 0.38) / 2.0 + 1.28}] [expr {$w / 2.0 + 1.36}]]
}

# Row of devices and the channel above it
# An isolated group sits in a deep n-well box whose NWell ring is 0.7 um from an inner p+ ring, so that
# the ring's ThickGateOx merges with the ring inside (TGO.f). The ring goes to vddh.
proc drive::row {left items} {
    variable row_y
    variable device_gap
    variable stubs
    variable channels
    set stubs {}
    set cursor $left
    set top $row_y
    set iso {}
    set placed {}

    # Places
    foreach item $items {
        lassign $item kind
        if {$kind eq "iso"} {
            set iso_left [expr {$cursor + 2.56}]
            set cursor [expr {$iso_left + 1.0 - 0.615}]
            set iso_items {}
            continue
        }
        if {$kind eq "end"} {
            set iso_right [expr {$cursor - 0.615 + 1.0}]
            set inner_top 0
            foreach entry $iso_items {
                set inner_top [expr {max($inner_top, [lindex $entry 1] + [lindex $entry 2] - 0.615)}]
            }
            set inner_top [expr {$inner_top + 1.0}]
            lappend iso [list $iso_left [expr {$row_y + 2.56}] $iso_right $inner_top]
            set cursor [expr {$iso_right + 2.56 + $device_gap}]
            set top [expr {max($top, $inner_top + 2.56)}]
            unset iso_items
            continue
        }
        lassign [extent $item] hx hy
        set x [expr {$cursor + $hx}]
        if {[info exists iso_items]} {
            set y [expr {$row_y + 2.56 + 1.0 - 0.615 + $hy}]
            lappend iso_items [list $x $y $hy]
            set cursor [expr {$x + $hx + 1.0 - 2 * 0.615}]
        } else {
            set y [expr {$row_y + $hy}]
            set cursor [expr {$x + $hx + $device_gap}]
        }
        set top [expr {max($top, $y + $hy)}]
        lappend placed [list $item $x $y]
    }
    set right [expr {$cursor - $device_gap}]

    foreach entry $placed {
        lassign $entry item x y
        lassign $item kind
        if {$kind eq "res"} {
            lassign $item kind name length bars first second
            resistor $name $length $bars $first $second $x $y
        } else {
            lassign $item kind name type w l nf first gate second bulk
            mos $name $type $w $l $nf $first $gate $second $bulk $x $y
        }
    }

    # Isolation boxes
    foreach box $iso {
        lassign $box inner_left inner_bottom inner_right inner_top
        set outer [lmap value [list $inner_left $inner_bottom $inner_right $inner_top] sign {-1 -1 1 1} {
            expr {$value + $sign * 0.31}
        }]
        lassign $outer ol ob or ot
        foreach {l b r t} [list $ol $ob $or $inner_bottom  $ol $inner_top $or $ot \
                $ol $ob $inner_left $ot  $inner_right $ob $or $ot] {
            rect hvpsd $l $b $r $t
        }
        set boxes [list [expr {$ol - 1.445}] [expr {$ob - 1.445}] [expr {$or + 1.445}] [expr {$ot + 1.445}]]
        box {*}[lmap value $boxes {format %.3fum $value}]
        sg13g2::hvdeep_nwell_draw
        rect pwell [expr {$ol - 0.7}] [expr {$ob - 0.7}] [expr {$or + 0.7}] [expr {$ot + 0.7}]
        tie vddh [expr {[lindex $boxes 0] + 1.0}] [expr {[lindex $boxes 3] + 0.03}]
    }

    # Channel
    variable track_space
    set nets {}
    foreach entry $stubs {
        set net [lindex $entry 0]
        if {$net ni $nets} {lappend nets $net}
    }
    set y [expr {$top + 1.0}]
    set tracks {}
    foreach net $nets {
        set tw [width $net]
        dict set tracks $net [expr {$y + $tw / 2.0}]
        set y [expr {$y + $tw + $track_space}]
    }
    foreach entry $stubs {
        lassign $entry net x bottom
        set ty [dict get $tracks $net]
        set tw [width $net]
        rect metal3 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$ty + $tw / 2.0}]
        rect via3 [expr {$x - 0.1}] [expr {$ty - $tw / 2.0 + 0.05}] [expr {$x + 0.1}] [expr {$ty + $tw / 2.0 - 0.05}]
        if {![info exists span($net)]} {set span($net) [list $x $x]}
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
    foreach net $nets {
        lassign $span($net) low high
        lappend channels [list $net [dict get $tracks $net] [expr {$low - 0.15}] [expr {$high + 0.15}]]
    }
    set band [list $row_y $top]
    set row_y [expr {$y + 1.0}]
    return [list $right $band]
}

# Trunks
# Nets that leave their channel get a Metal3 trunk right of the rows, across the whole height of the
# block, and each of their tracks runs on to it.
proc drive::trunks {left height extra} {
    variable channels
    variable ports
    variable trunk_space
    set count {}
    foreach channel $channels {dict incr count [lindex $channel 0]}
    set trunk_nets {}
    foreach net [dict keys $count] {
        if {[dict get $count $net] > 1 || $net in $ports || $net in $extra} {lappend trunk_nets $net}
    }
    foreach net [concat $ports $extra] {
        if {$net ni $trunk_nets} {lappend trunk_nets $net}
    }
    set x $left
    set places {}
    foreach net $trunk_nets {
        set tw [expr {max([width $net], 0.3)}]
        set tx [expr {$x + $tw / 2.0}]
        dict set places $net $tx
        rect metal3 $x 0 [expr {$x + $tw}] $height
        set x [expr {$x + $tw + $trunk_space}]
    }
    set extended {}
    foreach channel $channels {
        lassign $channel net ty low high
        set cw [width $net]
        if {[dict exists $places $net]} {
            set tx [dict get $places $net]
            set tw [expr {max([width $net], 0.3)}]
            set high [expr {$tx + $tw / 2.0}]
            rect via3 [expr {$tx - $tw / 2.0 + 0.05}] [expr {$ty - $cw / 2.0 + 0.05}] \
                [expr {$tx + $tw / 2.0 - 0.05}] [expr {$ty + $cw / 2.0 - 0.05}]
        }
        rect metal4 $low [expr {$ty - $cw / 2.0}] $high [expr {$ty + $cw / 2.0}]
        lappend extended [list $net $ty $low $high]
    }
    set channels $extended
    return [list $x $places]
}

# Track of net in a channel that runs under x, with its centre between low and high
proc drive::track {net x low high} {
    variable channels
    foreach channel $channels {
        lassign $channel name ty left right
        if {$name eq $net && $ty > $low && $ty < $high && $x > $left && $x < $right} {return $ty}
    }
    error "no $net track under $x between $low and $high"
}

# Via from a channel track up to Metal5, over x
proc drive::drop {net x ty} {
    set tw [width $net]
    set half [expr {max($tw / 2.0 - 0.05, 0.1)}]
    rect via4 [expr {$x - 0.5}] [expr {$ty - $half}] [expr {$x + 0.5}] [expr {$ty + $half}]
}

# MIM capacitor with its bottom plate dropped to a track of bottom and its top plate reached through an
# island of Metal5 right of it
proc drive::capacitor {name size top bottom x y} {
    place cap_cmim $name $x $y w $size l $size lmax 200 wmax 200 doports 0
    set half [expr {$size / 2.0 + 0.6}]
    set ty [track $bottom $x [expr {$y - $half + 1}] [expr {$y + $half - 1}]]
    drop $bottom $x $ty
    set ix [expr {$x + $half + 3.0}]
    set ty [track $top $ix [expr {$y - 30}] [expr {$y + 30}]]
    rect metal5 [expr {$ix - 1.5}] [expr {$ty - 1.5}] [expr {$ix + 1.5}] [expr {$ty + 1.5}]
    rect via5 [expr {$ix - 0.8}] [expr {$ty - 0.8}] [expr {$ix + 0.8}] [expr {$ty + 0.8}]
    drop $top $ix $ty
    rect metal6 $x [expr {$y - 1.5}] [expr {$ix + 1.5}] [expr {$y + 1.5}]
    rect metal6 [expr {$ix - 1.5}] [expr {min($y, $ty) - 1.5}] [expr {$ix + 1.5}] [expr {max($y, $ty) + 1.5}]
}

proc drive::pin {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}

proc drive::fingers {name type l count nets} {
    set items {}
    for {set index 0} {$index < $count} {incr index} {
        lappend items [list mos ${name}_$index $type 10 $l 100 {*}$nets]
    }
    return $items
}

load hb_drive -silent

# Rows, bottom to top
# N hold-off and predriver next to the Nsw gate bus, the P side next to Psw. The hold-off devices are
# split into parallel cells of 100 fingers, which LVS merges.
set drive_rows {}

lappend drive_rows [concat \
    [drive::fingers xnh1 nmos 0.6 2 {ng n3 nh vssh}] \
    [drive::fingers xnh2 nmos 0.6 1 {nh nsb vssh vssh}]]

lappend drive_rows [concat [drive::fingers xnh2b nmos 0.6 1 {nh nsb vssh vssh}] {
    {mos xn4_n nmos 10 0.6 8 ng n3 vssh vssh}
    {mos xn3_n nmos 10 0.6 5 n3 n2 vssh vssh}
    {mos xn2_n nmos 7 0.6 1 n2 n1 vssh vssh}
    {mos xn1_n nmos 2 0.6 1 n1 b vssh vssh}
    {mos xnsb3 nmos 10 0.6 4 nsb nsb2 vssa vssh}
    {mos xnsb2 nmos 4 0.6 1 nsb2 nsb1 vssa vssh}
    {mos xnsb nmos 4 0.6 1 nsb1 nsense vssa vssh}
    {mos xnk2_n nmos 10 0.6 6 nk nka vssa vssh}
    {mos xnk1_n nmos 6 0.6 1 nka n2 vssa vssh}
    {mos xpk2_n nmos 10 0.6 6 pk pka vssa vssh}
    {mos xpk1_n nmos 6 0.6 1 pka ab vssa vssh}
    {mos xns1_n nmos 8 0.6 1 ngb_s ng vssa vssh}
    {mos xns2_n nmos 1 0.6 1 nsense ngb_s vssa vssh}
    {mos xa_na nmos 1 0.6 1 a db vssa vssh}
    {mos xa_nb nmos 1 0.6 1 a nsense vssa vssh}
    {mos xb_na nmos 1 0.6 1 b d vssa vssh}
    {mos xb_nb nmos 1 0.6 1 b psense vssa vssh}
    {mos xb_nc nmos 1 0.6 1 b bonb vssa vssh}
    {mos xd_n nmos 1 0.6 1 d db vssa vssh}
    {mos xrun_na nmos 2 0.6 1 db in mid_db vssh}
    {mos xrun_nb nmos 2 0.6 1 mid_db run vssa vssh}
    {mos xbon_n nmos 1 0.6 1 bonb bon vssa vssh}
    {mos xps1_n nmos 4 0.6 1 psb ps3 vssa vssh}
    {mos xps2_n nmos 1 0.6 1 psense psb vssa vssh}
    {mos xps_en nmos 2 0.6 1 ps4 runl vssa vssh}
    {mos xps_nc nmos 2 0.6 1 ps2b vdda ps3 vssh}
    {mos xrl_n nmos 2 0.6 1 runb run vssa vssh}
    {mos xrl2_n nmos 2 0.6 1 runl runb vssa vssh}
    {mos xrl3_n nmos 1 0.6 1 runlb runl vssa vssh}
    {mos xai_n nmos 4 0.6 1 ab a vssa vssh}
    {mos xls_en1 nmos 6 0.6 1 ls5 runl vssh vssh}
    {mos xls_n1 nmos 2 0.6 1 ls1 a ls5 vssh}
    {iso}
    {mos xls_c1 nmos 12 0.6 4 ls3 vdda ls1 ls1}
    {end}
    {mos xls_en2 nmos 6 0.6 1 ls6 runl vssh vssh}
    {mos xls_n2 nmos 2 0.6 1 ls2 ab ls6 vssh}
    {iso}
    {mos xls_c2 nmos 12 0.6 4 ls4 vdda ls2 ls2}
    {end}
}]

lappend drive_rows {
    {mos xn4_p pmos 10 0.5 20 ng n3 vdda vdda}
    {mos xn3_p pmos 10 0.5 12 n3 n2 vdda vdda}
    {mos xn2_p pmos 18 0.5 1 n2 n1 vdda vdda}
    {mos xn1_p pmos 5 0.5 1 n1 b vdda vdda}
    {mos xnsb3p pmos 10 0.5 10 nsb nsb2 vdda vdda}
    {mos xnsb2p pmos 10 0.5 1 nsb2 nsb1 vdda vdda}
    {mos xnsbp pmos 10 0.5 1 nsb1 nsense vdda vdda}
    {mos xnk2_p pmos 10 0.5 15 nk nka vdda vdda}
    {mos xnk1_p pmos 15 0.5 1 nka n2 vdda vdda}
    {mos xpk2_p pmos 10 0.5 15 pk pka vdda vdda}
    {mos xpk1_p pmos 15 0.5 1 pka ab vdda vdda}
    {mos xns1_p pmos 1 2 1 ngb_s ng vdda vdda}
    {mos xns2_p pmos 2 0.5 1 nsense ngb_s vdda vdda}
    {mos xa_pa pmos 4 0.5 1 a_mid db vdda vdda}
    {mos xa_pb pmos 4 0.5 1 a nsense a_mid vdda}
    {mos xb_pa pmos 6 0.5 1 b_mid1 d vdda vdda}
    {mos xb_pb pmos 6 0.5 1 b_mid2 psense b_mid1 vdda}
    {mos xb_pc pmos 6 0.5 1 b bonb b_mid2 vdda}
    {mos xd_p pmos 2 0.5 1 d db vdda vdda}
    {mos xrun_pa pmos 2 0.5 1 db in vdda vdda}
    {mos xrun_pb pmos 2 0.5 1 db run vdda vdda}
    {mos xbon_p pmos 2 0.5 1 bonb bon vdda vdda}
    {mos xps1_p pmos 1 2 1 psb ps3 vdda vdda}
    {mos xps2_p pmos 2 0.5 1 psense psb vdda vdda}
    {mos xps_park3 pmos 1 0.5 1 ps3 bon vdda vdda}
    {mos xrl_p pmos 2 0.5 1 runr run vdda vdda}
    {mos xrl2_p pmos 4 0.5 1 runl runb vdda vdda}
    {mos xrl3_p pmos 2 0.5 1 runlb runl vdda vdda}
    {mos xai_p pmos 10 0.5 1 ab a vdda vdda}
    {mos xls_park1 pmos 1 0.5 1 ls1 bon vdda vdda}
    {mos xls_park2 pmos 1 0.5 1 ls2 bon vdda vdda}
}

lappend drive_rows [concat {
    {res xrl_r 385 16 runr runb}
    {res xps_rt 192 8 ps2 ps2b}
    {res xps_r 75 3 ps3 ps4}
    {mos xps_pc pmos 4 0.5 1 ps2 vfl ps1 ps1}
    {mos xps_sw pmos 8 0.5 2 ps1 pg vddh vddh}
    {mos xls_p1 pmos 10 0.5 6 ls3 vfl lp lp}
    {mos xls_p2 pmos 10 0.5 6 ls4 vfl ln ln}
    {mos xlt_p1 pmos 1.5 0.5 1 lp ln vddh vddh}
    {mos xlt_p2 pmos 1.5 0.5 1 ln lp vddh vddh}
    {mos xh1_p pmos 12 0.5 1 h1 lp vddh vddh}
    {mos xh2_p pmos 10 0.5 2 h2 h1 vddh vddh}
    {mos xh3_p pmos 10 0.5 16 h3 h2 vddh vddh}
    {mos xh4_p pmos 10 0.5 30 pg h3 vddh vddh}
    {mos xpgip pmos 10 0.5 1 pgb pg vddh vddh}
    {mos xpgb1_p pmos 10 0.5 1 pgc pgb vddh vddh}
    {mos xpgb2_p pmos 10 0.5 10 pgh pgc vddh vddh}
} [drive::fingers xph1 pmos 0.5 1 {pg h3 ph vddh}]]

lappend drive_rows [concat {
    {iso}
    {mos xps_park1 nmos 1 0.6 1 vddh vfl ps1 vfl}
    {mos xlt_n1 nmos 0.5 6 1 lp ln vfl vfl}
    {mos xlt_n2 nmos 0.5 6 1 ln lp vfl vfl}
    {mos xh1_n nmos 1 1.5 1 h1 lp vfl vfl}
    {mos xh2_n nmos 8 0.6 1 h2 h1 vfl vfl}
    {mos xh3_n nmos 10 0.6 6 h3 h2 vfl vfl}
    {mos xh4_n nmos 10 0.6 12 pg h3 vfl vfl}
    {mos xpgi nmos 1 2 1 pgb pg vfl vfl}
    {mos xpgb1_n nmos 4 0.6 1 pgc pgb vfl vfl}
    {mos xpgb2_n nmos 10 0.6 4 pgh pgc vfl vfl}
    {end}
} [drive::fingers xph1b pmos 0.5 2 {pg h3 ph vddh}]]

lappend drive_rows [drive::fingers xph1c pmos 0.5 3 {pg h3 ph vddh}]
lappend drive_rows [drive::fingers xph2 pmos 0.5 3 {ph pgh vddh vddh}]
lappend drive_rows [drive::fingers xph2b pmos 0.5 3 {ph pgh vddh vddh}]

set drive_right 0
set drive_bands {}
foreach items $drive_rows {
    lassign [drive::row 0 $items] right band
    set drive_right [expr {max($drive_right, $right)}]
    lappend drive_bands $band
}
set drive_height $drive::row_y

# Resistor marker and trunks
drive::marker hb_drive_extblock 111 hb_drive_extblock.gds
gds readonly true
gds read hb_drive_extblock.gds
gds readonly false
load hb_drive -silent
box 0um 0um 0um 0um
getcell hb_drive_extblock child 0 0 parent 0um 0um
lassign [drive::trunks [expr {$drive_right + 2.0}] $drive_height {runb ln}] drive_width drive_trunks
puts [format "hb_drive rows %.2f um wide, %.2f um high" $drive_right $drive_height]

# Slope capacitors
# MIM.g allows 5625 um2 in one MIM, so each 40 pF is six units of 66.67 um in two rows of three.
# The units of one capacitor share a Metal5 bottom plate, which drops onto the gate's tracks below,
# and Metal6 bridges join every top plate to out. The units stand 1.3 um apart, which keeps their top
# plates 1.7 um apart (TM1.b).
set slope_unit 66.67
set slope_pitch [expr {$slope_unit + 1.3}]
set slope_bottoms [list ng 0.0 pg [expr {$drive_height - 2 * $slope_pitch}]]
foreach {gate bottom} $slope_bottoms {
    for {set row 0} {$row < 2} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            set x [expr {($column + 0.5) * $slope_pitch}]
            set y [expr {$bottom + ($row + 0.5) * $slope_pitch}]
            drive::place cap_cmim x${gate}_cap_${row}_$column $x $y w $slope_unit l $slope_unit \
                lmax 200 wmax 200 doports 0
            if {$column < 2} {
                drive::rect metal6 $x [expr {$y - 2.5}] [expr {$x + $slope_pitch}] [expr {$y + 2.5}]
            }
            if {$row == 0} {
                drive::rect metal6 [expr {$x - 2.5}] $y [expr {$x + 2.5}] [expr {$y + $slope_pitch}]
            }
        }
    }
    set top [expr {$bottom + 2 * $slope_pitch}]
    drive::rect metal5 0 $bottom [expr {3 * $slope_pitch}] $top
    foreach channel $drive::channels {
        lassign $channel net ty left right
        if {$net ne $gate || $ty < $bottom + 1 || $ty > $top - 1} continue
        for {set x [expr {max($left, 0) + 2}]} {$x < min($right, 3 * $slope_pitch) - 2} {set x [expr {$x + 10}]} {
            drive::drop $gate $x $ty
        }
    }
}
set x [expr {1.5 * $slope_pitch}]
drive::rect metal6 [expr {$x - 2.5}] $x [expr {$x + 2.5}] [expr {[lindex $slope_bottoms 3] + 0.5 * $slope_pitch}]

# Run hold and latch capacitors
set x 240.0
drive::capacitor xrl_c 58 runb vssa $x [drive::track vssa $x 30 120]
set x 286.0
drive::capacitor xlt_cn 10 ln vfl $x [drive::track vfl $x 100 200]

# Ports
foreach net $drive::ports {
    drive::pin $net metal3 [dict get $drive_trunks $net] [expr {$drive_height - 0.5}]
}
drive::pin out metal6 [expr {1.5 * $slope_pitch}] [expr {$drive_height - 1.5 * $slope_pitch}]
