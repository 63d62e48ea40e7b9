# One sg13_hv_nmos in an isolated p-well, drawn from the kit's generators and written as isolated_nmos.gds

load isolated_nmos -silent
units microns
drc off
snap internal

proc rect {layer left bottom right top} {
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Transistor and p-well guard ring
# The outer stripes are the drain. The middle (source) stripe gets no vias, so the drain strap can cross it in Metal2.
box 0um 0um 0um 0um
magic::gencell sg13g2::sg13_hv_nmos device w 5 l 0.6 nf 2 guard 1 conn_gates 1 viagate 0 viasrc 0 doports 0
select cell device
set bounds [box values]
move w [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]um
move s [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]um
select clear

# Drain strap
rect metal2 -1.08 -2.9 1.08 -2.47

# Isolation box
# The guard ring's diffusion ends at x 1.64 and y 3.24. The NWell ring starts 0.7 um beyond it so that its
# ThickGateOx merges with the transistor's. Standing alone, the ring's ThickGateOx is 0.85 um wide and fails TGO.f.
box -3.085um -4.685um 3.085um 4.685um
sg13g2::hvdeep_nwell_draw

# Isolated p-well
rect pwell -2.34 -3.94 2.34 3.94

# Substrate tap
box -2um -6.7um 2um -6.54um
sg13g2::hvsubconn_draw

# Ports
# Each label sits on a metal patch of the top cell, clear of any contact, so that the GDS holds it on that metal.
rect metal1 -0.13 -0.5 0.13 0.5
rect metal1 -0.3 2.64 0.3 2.8
rect metal1 -1.57 -3.17 -1.0 -3.01
rect metal1 -2.6 -6.7 2.6 -6.54
pin d metal2 0 -2.7
pin g metal1 0 2.72
pin s metal1 0 0
pin b metal1 -1.3 -3.09
pin iso metal1 -3.115 -4.715
pin sub metal1 -2.4 -6.62

select top cell
gds write isolated_nmos.gds
quit -noprompt
