* Stack resistance of one half-bridge at 0.37 A, N stack then P stack, fed by the real bias, divider and rail
.option rshunt=1e11
vh vddh 0 {vddh}
va vdda 0 {vdd}
iref vdda ibias 10u
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
xbias ibias en ib_ota ib_gmc ib_car ib_cmpa ib_cmpb ib_rail ib_hb ib_spare bon run vdda 0 bias
xdivider vcn_off vcp_off vddh 0 divider
xrail ib_rail bon vfl vcn_on vcp_on vdda 0 vddh 0 rail
rib1 ib_ota 0 100k
rib2 ib_gmc 0 100k
rib3 ib_car 0 100k
rib4 ib_cmpa 0 100k
rib5 ib_cmpb 0 100k
rib6 ib_spare 0 100k

* The output stays low through enable; the P stack takes over at 32 us.
vin in_src 0 pwl(0 0 32u 0 32.002u {vdd})
rin in_src in 1k

xdut in run bon out ib_hb vfl vcn_on vcp_on vcn_off vcp_off vdda 0 vddh 0 halfbridge

* 0.37 A into the output while the N stack is on, then out of it while the P stack is on
iforce 0 out pwl(0 0 28u 0 28.5u 0.37 32u 0.37 32.05u -0.37)

.tran 10n 34u 0 20n
.meas tran vn find v(out) at=31.9u
.meas tran vp find v(out) at=33.9u
.meas tran rn_ohm param='vn/0.37'
.meas tran rp_ohm param='(vddh - vp)/0.37'
.end
