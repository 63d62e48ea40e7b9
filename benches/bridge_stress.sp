* One half-bridge with bias, divider and rail into the speaker: enable, full-scale switching both ways, disable
.include board.spice

* The bias, divider and rail are the bench around the half-bridge, so their schematics come in here and
* only the half-bridge is the cell under test.
.include ../cells/bias.spice
.include ../cells/divider.spice
.include ../cells/rail.spice
.option rshunt=1e11

* Comparator output stage, as driven into the half-bridge
.subckt logicbuf in out vdda vssa
xn1 mid in vssa vssa sg13_hv_nmos w=2u l=0.6u
xp1 mid in vdda vdda sg13_hv_pmos w=4u l=0.5u
xn2 out mid vssa vssa sg13_hv_nmos w=4u l=0.6u
xp2 out mid vdda vdda sg13_hv_pmos w=8u l=0.5u
.ends logicbuf

* Supplies through board and package
vbat vbat 0 {vddh}
rbat vbat bvddh 50m
rbulk bvddh bulk_r 5m
lbulk bulk_r bulk_l 0.5n
cbulk bulk_l 0 10u
xp_vddh bvddh vddh pin wires=3
xp_vssh 0 vssh pin wires=5
vana vana 0 {vdd}
rana vana bvdda 1
cana bvdda 0 1u
xp_vdda bvdda vdda pin wires=3
xp_vssa 0 vssa pin wires=3
iref vssa ibias 10u

* Phases: 1 enable, 2 current out of the output, 3 current into it, 4 disable
* The disable phase lasts 30 us, so that it holds the fall of bon, 18 to 26 us after en.
vphase phase 0 pwl(0 1 30u 1 30.01u 2 48u 2 48.01u 3 66u 3 66.01u 4)
ven en 0 pwl(0 0 2u 0 2.01u {vdd} 66u {vdd} 66.01u 0)

* 150 kHz with duties 0.84 and 0.16, swapped at 48 us, for about 0.36 A in the coil
bina ina_s 0 v='(time < 48u ? (sin(2*pi*150k*time) > -0.876 ? 1 : 0) : (sin(2*pi*150k*time) > 0.876 ? 1 : 0)) * {vdd}'
binb inb_s 0 v='(time < 48u ? (sin(2*pi*150k*time) > 0.876 ? 1 : 0) : (sin(2*pi*150k*time) > -0.876 ? 1 : 0)) * {vdd}'
rina ina_s ina_f 1k
cina ina_f 0 2p
rinb inb_s inb_f 1k
cinb inb_f 0 2p
xsha ina_f ina vdda vssa logicbuf

xbias ibias en ib_ota ib_gmc ib_car ib_cmpa ib_cmpb ib_rail ib_hba ib_hbb bon run vdda vssa bias
xdivider vcn_off vcp_off vddh vssh divider
xrail ib_rail bon vfl vcn_on vcp_on vdda vssa vddh vssh rail
xa ina run bon outa ib_hba vfl vcn_on vcp_on vcn_off vcp_off vdda vssa vddh vssh halfbridge

* Far end of the speaker
* An ideal switch between the on-chip rails with the other stack's 0.5 ohm stands in for the second
* half-bridge, which is not part of this bench. It holds its level through A's dead times.
bfar farend 0 v='v(vssh) + (v(vddh) - v(vssh)) * v(run) * v(inb_f) / ({vdd} * {vdd})'
rfar farend outb 0.5

* The other blocks' bias inputs
rib1 ib_ota vssa 100k
rib2 ib_gmc vssa 100k
rib3 ib_car vssa 100k
rib4 ib_cmpa vssa 100k
rib5 ib_cmpb vssa 100k
rib6 ib_hbb vssa 100k

* Speaker
xp_outa spk_p outa pin wires=5
xp_outb spk_m outb pin wires=5
rspeaker spk_p speaker_r 8
lcoil speaker_r coil_r 33u
rcoil coil_r spk_m 0.1

.option reltol=1e-3 klu
.tran 10n 96u 0 2n
.end
