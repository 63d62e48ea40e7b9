* Stack resistance of one half-bridge at 0.37 A, N stack then P stack
vh vddh 0 {vddh}
va vdda 0 {vdd}
vfl vfl 0 {max(vddh-2.65, 0.8)}
vcnon vcn_on 0 {0.83*vdd}
vcpon vcp_on 0 {max(vddh-0.83*vdd, 0)}
vcnoff vcn_off 0 {vddh/2+0.5}
vcpoff vcp_off 0 {vddh/2-0.5}
vin in_src 0 pwl(0 0 2u 0 2.002u {vdd})
rin in_src in 1k
vrun run 0 pwl(0 0 0.2u 0 0.202u {vdd})
iib vdda ib 10u
vbon bon 0 {vdd}

xdut in run bon out ib vfl vcn_on vcp_on vcn_off vcp_off vdda 0 vddh 0 halfbridge

* 0.37 A into the output while the N stack is on, then out of it while the P stack is on
iforce 0 out pwl(0 0.37 2u 0.37 2.05u -0.37)

.tran 1n 4u 0 20n
.meas tran vn find v(out) at=1.9u
.meas tran vp find v(out) at=3.9u
.meas tran rn_ohm param='vn/0.37'
.meas tran rp_ohm param='(vddh - vp)/0.37'
.end
