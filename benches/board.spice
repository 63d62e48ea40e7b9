* Board, package and speaker around the channel

* One package pin: package lead, then the bond wires in parallel
.subckt pin board pad wires=1
rlead board lead_r 1m
llead lead_r lead 70p
clead lead 0 200f
rwire lead wire_r {100m/wires}
lwire wire_r pad {1n/wires}
cwire pad 0 {30f*wires}
.ends pin

.subckt board inp_src inn_src en_src fsel_src g1_src g0_src ibias_src vbat vana spk_p spk_m
* Battery with its board capacitor
rbat vbat bvddh 50m
rbulk bvddh bulk_r 5m
lbulk bulk_r bulk_l 0.5n
cbulk bulk_l 0 10u

* Analog supply
rana vana bvdda 1
cana bvdda 0 1u

* Signal sources through 100 ohm
rinp inp_src binp 100
rinn inn_src binn 100
ren en_src ben 100
rfsel fsel_src bfsel 100
rg1 g1_src bg1 100
rg0 g0_src bg0 100

* Package
xp_vddh bvddh vddh pin wires=3
xp_vssh 0 vssh pin wires=5
xp_vdda bvdda vdda pin wires=3
xp_vssa 0 vssa pin wires=3
xp_outp spk_p outp pin wires=5
xp_outn spk_m outn pin wires=5
xp_inp binp inp pin
xp_inn binn inn pin
xp_en ben en pin
xp_fsel bfsel fsel pin
xp_g1 bg1 g1 pin
xp_g0 bg0 g0 pin
xp_ibias ibias_src ibias pin

xchip inp inn outp outn en fsel g1 g0 ibias vddh vssh vdda vssa channel

* Speaker: 8 ohm and a 33 uH coil of 0.1 ohm (Q = 31 at 150 kHz)
rspeaker spk_p speaker_r 8
lcoil speaker_r coil_r 33u
rcoil coil_r spk_m 0.1
.ends board
