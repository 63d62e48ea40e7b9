* Half-bridge switching into the speaker load
.param vtop={vddh}
vh vddh 0 {vddh}
va vdda 0 {vdd}
vfl vfl 0 {max(vddh-2.65, 0.8)}
vcnon vcn_on 0 {0.83*vdd}
vcpon vcp_on 0 {max(vddh-0.83*vdd, 0)}
vcnoff vcn_off 0 {vddh/2+0.5}
vcpoff vcp_off 0 {vddh/2-0.5}
vmid mid 0 {vddh/2}

* Comparator stand-in: a 150 kHz square through 1 k with 2 ns edges
vin in_src 0 pulse(0 {vdd} 1u 2n 2n 3.331u 6.667u)
rin in_src in 1k
vrun run 0 pwl(0 0 0.5u 0 0.502u {vdd})
vbon bon 0 {vdd}

xdut in run bon out vfl vcn_on vcp_on vcn_off vcp_off vdda 0 vddh 0 halfbridge

* Speaker half: 8 ohm and the coil to the bridge midpoint
rload out coil 4
lcoil coil mid 16.5u

.tran 0.2n 30u 0 0.5n
.meas tran tr_out trig v(out) val={0.1*vtop} rise=3 targ v(out) val={0.9*vtop} rise=3
.meas tran tf_out trig v(out) val={0.9*vtop} fall=3 targ v(out) val={0.1*vtop} fall=3
.meas tran iload_max max i(lcoil) from=20u to=30u
.meas tran ivddh avg i(vh) from=16.667u to=30u
.meas tran vx_max max v(xdut.x) from=20u to=30u
.meas tran vy_min min v(xdut.y) from=20u to=30u
.meas tran out_max max v(out) from=20u to=30u
.meas tran out_min min v(out) from=20u to=30u
.end
