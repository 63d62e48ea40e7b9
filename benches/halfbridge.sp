* Both half-bridges with bias, divider and rail: enable, full-scale switching both ways, disable
.include board.spice
.option rshunt=1e11

* Comparator output stage, as driven into each half-bridge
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

* Phases: 1 enable, 2 current out of A, 3 current into A, 4 disable
vphase phase 0 pwl(0 1 30u 1 30.01u 2 55u 2 55.01u 3 80u 3 80.01u 4)
ven en 0 pwl(0 0 2u 0 2.01u {vdd} 80u {vdd} 80.01u 0)

* 150 kHz with duties 0.84 and 0.16, swapped at 55 us, for about 0.36 A in the coil
bina ina_s 0 v='(time < 55u ? (sin(2*pi*150k*time) > -0.876 ? 1 : 0) : (sin(2*pi*150k*time) > 0.876 ? 1 : 0)) * {vdd}'
binb inb_s 0 v='(time < 55u ? (sin(2*pi*150k*time) > 0.876 ? 1 : 0) : (sin(2*pi*150k*time) > -0.876 ? 1 : 0)) * {vdd}'
rina ina_s ina_f 1k
cina ina_f 0 2p
rinb inb_s inb_f 1k
cinb inb_f 0 2p
xsha ina_f ina vdda vssa logicbuf
xshb inb_f inb vdda vssa logicbuf

xbias ibias en ib_ota ib_gmc ib_car ib_cmpa ib_cmpb ib_rail ib_hba ib_hbb bon run vdda vssa bias
xdivider vcn_off vcp_off vddh vssh divider
xrail ib_rail bon vfl vcn_on vcp_on vdda vssa vddh vssh rail
xa ina run bon outa ib_hba vfl vcn_on vcp_on vcn_off vcp_off vdda vssa vddh vssh halfbridge
xb inb run bon outb ib_hbb vfl vcn_on vcp_on vcn_off vcp_off vdda vssa vddh vssh halfbridge

* The other blocks' bias inputs
rib1 ib_ota vssa 100k
rib2 ib_gmc vssa 100k
rib3 ib_car vssa 100k
rib4 ib_cmpa vssa 100k
rib5 ib_cmpb vssa 100k

* Speaker
xp_outa spk_p outa pin wires=5
xp_outb spk_m outb pin wires=5
rspeaker spk_p speaker_r 8
lcoil speaker_r coil_r 33u
rcoil coil_r spk_m 0.1

.option reltol=1e-3 klu
.tran 10n 100u 0 2n
.meas tran icoil_pos avg i(lcoil) from=50u to=53.33u
.meas tran icoil_neg avg i(lcoil) from=74u to=77.33u
.meas tran ivddh avg i(vbat) from=46u to=52.67u
.meas tran out_max max v(outa) from=30u to=80u
.meas tran out_min min v(outa) from=30u to=80u
.meas tran tr_out trig v(outa) val={0.1*vddh} td=50u rise=1 targ v(outa) val={0.9*vddh} td=50u rise=1
.meas tran tf_out trig v(outa) val={0.9*vddh} td=50u fall=1 targ v(outa) val={0.1*vddh} td=50u fall=1
.meas tran pg_min min v(xa.pg) from=40u to=80u
.meas tran pg_max max v(xa.pg) from=40u to=80u
.meas tran ng_max max v(xa.ng) from=40u to=80u
.meas tran ivdda avg i(vana) from=46u to=52.67u
.end
