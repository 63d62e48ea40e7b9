* Junction drop of the stacks at 0.37 A with both stacks off
vh vddh 0 {vddh}
va vdda 0 {vdd}
vfl vfl 0 {vddh}
vcnoff vcn_off 0 {vddh/2+0.5}
vcpoff vcp_off 0 {vddh/2-0.5}
vcnon vcn_on 0 {0.83*vdd}
vcpon vcp_on 0 {max(vddh-0.83*vdd, 0)}
vin in 0 0
vrun run 0 0
iib vdda ib 10u
vbon bon 0 0

xdut in run bon out ib vfl vcn_on vcp_on vcn_off vcp_off vdda 0 vddh 0 halfbridge

iforce out 0 0
.dc iforce -0.37 0.37 0.37
.meas dc vhigh find v(out) at=-0.37
.meas dc vlow find v(out) at=0.37
.meas dc vf_high param='vhigh - vddh'
.meas dc vf_low param='-vlow'
.end
