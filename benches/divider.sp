* divider: levels, current, battery step and edge charge
* A sweeps the battery, B carries the cascode-gate holds of both half-bridges at {vddh}, C sees the 4.4 to 4.8 V step.

* A: static levels
Vsa vddh_a 0 dc {vddh}
Xa a_vcn a_vcp vddh_a 0 divider

* B: the holds of both half-bridges, 4 Meg from each cascode gate, while the gates swing with the edges
* The gates swing about 1 V either side of their references at the carrier rate (output stage plan).
Vsb vbat_b 0 dc {vddh}
Rsb vbat_b vddh_b 0.05
Cbb vddh_b 0 10u
Xb b_vcn b_vcp vddh_b 0 divider
Vgn gate_n 0 pulse({vdd-0.9} {vdd+1.1} 5u 5n 5n 3.33u 6.67u)
Vgp gate_p 0 pulse({vddh-3.55} {vddh-1.55} 5u 5n 5n 3.33u 6.67u)
Rhn1 gate_n b_vcn 4Meg
Rhn2 gate_n b_vcn 4Meg
Rhp1 gate_p b_vcp 4Meg
Rhp2 gate_p b_vcp 4Meg

* C: battery step with 10 us edges
Vsc vbat_c 0 pwl(0 4.4 20u 4.4 30u 4.8)
Rsc vbat_c vddh_c 0.05
Xc c_vcn c_vcp vddh_c 0 divider

.control
set num_threads=1
dc vsa 2.6 4.9 0.05
meas dc vcn_off_2v7 find v(a_vcn) at=2.7
meas dc vcp_off_2v7 find v(a_vcp) at=2.7
meas dc vcn_off_3v6 find v(a_vcn) at=3.6
meas dc vcp_off_3v6 find v(a_vcp) at=3.6
meas dc vcn_off_4v8 find v(a_vcn) at=4.8
meas dc vcp_off_4v8 find v(a_vcp) at=4.8
meas dc vcn_4v4 find v(a_vcn) at=4.4
meas dc vcp_4v4 find v(a_vcp) at=4.4
meas dc i_4v8 find i(vsa) at=4.8
let idiv_4v8_ua = -1e6*i_4v8
echo "idiv_4v8_ua = $&idiv_4v8_ua"
set n44 = $&vcn_4v4
set n48 = $&vcn_off_4v8
set p44 = $&vcp_4v4
set p48 = $&vcp_off_4v8

tran 10n 90u 0 20n
let dvn = abs(v(b_vcn) - v(b_vcn)[0])
let dvp = abs(v(b_vcp) - v(b_vcp)[0])
let edge_vcn_mv = 1e3*vecmax(dvn)
let edge_vcp_mv = 1e3*vecmax(dvp)
echo "edge_vcn_mv = $&edge_vcn_mv"
echo "edge_vcp_mv = $&edge_vcp_mv"
let frac = (v(vddh_c) - 4.4)/0.4
let errn = abs(v(c_vcn) - $n44 - frac*($n48 - $n44))
let errp = abs(v(c_vcp) - $p44 - frac*($p48 - $p44))
let step_vcn_mv = 1e3*vecmax(errn)
let step_vcp_mv = 1e3*vecmax(errp)
echo "step_vcn_mv = $&step_vcn_mv"
echo "step_vcp_mv = $&step_vcp_mv"
.endc
.end
