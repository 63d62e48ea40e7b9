* Junction drop of the stacks at 0.37 A in power-down, fed by the real bias, divider and rail
.option rshunt=1e11
vh vddh 0 {vddh}
va vdda 0 {vdd}
iref vdda ibias 10u
ven en 0 0
xbias ibias en ib_ota ib_gmc ib_car ib_cmpa ib_cmpb ib_rail ib_hb ib_spare bon run vdda 0 bias
xdivider vcn_off vcp_off vddh 0 divider
xrail ib_rail bon vfl vcn_on vcp_on vdda 0 vddh 0 rail
rib1 ib_ota 0 100k
rib2 ib_gmc 0 100k
rib3 ib_car 0 100k
rib4 ib_cmpa 0 100k
rib5 ib_cmpb 0 100k
rib6 ib_spare 0 100k
vin in 0 0

xdut in run bon out ib_hb vfl vcn_on vcp_on vcn_off vcp_off vdda 0 vddh 0 halfbridge

iforce out 0 0
.dc iforce -0.37 0.37 0.37
.meas dc vhigh find v(out) at=-0.37
.meas dc vlow find v(out) at=0.37
.meas dc vf_high param='vhigh - vddh'
.meas dc vf_low param='-vlow'
.end
