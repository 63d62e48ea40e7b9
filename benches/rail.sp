* rail: VFL and cascode levels, gate-charge load, power-down current, device voltages

Vdda vdda_s 0 dc {vdd}
Rdda vdda_s vdda 1
Cdda vdda 0 1u

* static copies at three batteries, on their own VDDA
Vdda2 vdda2 0 dc {vdd}
V27 vh27 0 dc 2.7
I27 0 ib27 dc 10u
R27 ib27 0 10Meg
X27 ib27 vdda2 vfl27 vcn27 vcp27 vdda2 0 vh27 0 rail
V36 vh36 0 dc 3.6
I36 0 ib36 dc 10u
R36 ib36 0 10Meg
X36 ib36 vdda2 vfl36 vcn36 vcp36 vdda2 0 vh36 0 rail
V48 vh48 0 dc 4.8
I48 0 ib48 dc 10u
R48 ib48 0 10Meg
X48 ib48 vdda2 vfl48 vcn48 vcp48 vdda2 0 vh48 0 rail

* sequenced copy at {vddh}: off, enable at 10 us, load from 40 us, off at 100 us
Vbat vbat 0 dc {vddh}
Rbat vbat vddh 0.05
Cbat vddh 0 10u
Ion 0 ib pwl(0 0 10u 0 10.1u 10u 100u 10u 100.1u 0)
Rib ib 0 10Meg
Vbon bon_s 0 pwl(0 0 10u 0 10.1u {vdd} 100u {vdd} 100.1u 0)
Rbon bon_s bon 1k
Xd ib bon vfl vcn vcp vdda 0 vddh 0 rail

* Psw gate of each half-bridge: 49 pF swung between VDDH and VFL at 580 kHz
* The pull-down lands on VFL through 88 ohm, about 30 mA peak and 130 pC per edge.
Vdrv drv 0 pulse(0 1 40u 5n 5n 0.857u 1.724u)
Vdrvn drvn 0 pulse(1 0 40u 5n 5n 0.867u 1.724u)
.model swon sw vt=0.5 vh=0.05 ron=88 roff=1e9
.model swup sw vt=0.5 vh=0.05 ron=50 roff=1e9
Sd1 gate1 vfl drv 0 swon
Su1 gate1 vddh drvn 0 swup
Cg1 gate1 vddh 49p
Sd2 gate2 vfl drv 0 swon
Su2 gate2 vddh drvn 0 swup
Cg2 gate2 vddh 49p

* mid-node clamp gates on the two levels, about 10 pC per edge from each half-bridge
Vkick kick 0 pulse(0 1 40u 5n 5n 0.857u 1.724u)
Rkn1 kick kn1 100
Ckn1 kn1 vcn 10p
Rkn2 kick kn2 100
Ckn2 kn2 vcn 10p
Rkp1 kick kp1 100
Ckp1 kp1 vcp 10p
Rkp2 kick kp2 100
Ckp2 kp2 vcp 10p

* The operating point fails at the slow corner without a shunt on the floating power-down nodes.
* 1 T per node adds well under 1 nA to the power-down current.
.option rshunt=1e12

.control
set num_threads=1
tran 20n 0.8m 0 100n

meas tran vfl_2v7 avg v(vfl27) from=80u to=90u
meas tran vcn_on_2v7 avg v(vcn27) from=80u to=90u
meas tran vcp_on_2v7 avg v(vcp27) from=80u to=90u
meas tran vfl_3v6 avg v(vfl36) from=80u to=90u
meas tran vcn_on_3v6 avg v(vcn36) from=80u to=90u
meas tran vcp_on_3v6 avg v(vcp36) from=80u to=90u
meas tran vfl_4v8 avg v(vfl48) from=80u to=90u
meas tran vcn_on_4v8 avg v(vcn48) from=80u to=90u
meas tran vcp_on_4v8 avg v(vcp48) from=80u to=90u

meas tran i_pd avg i(vbat) from=2u to=9u
meas tran i_on avg i(vbat) from=35u to=39u
meas tran i_vdda_on avg i(vdda) from=35u to=39u
meas tran vfl_30 find v(vfl) at=30u
meas tran vcn_30 find v(vcn) at=30u
meas tran vcp_30 find v(vcp) at=30u
meas tran vfl_q avg v(vfl) from=35u to=39.9u
meas tran vcn_q avg v(vcn) from=35u to=39.9u
meas tran vcp_q avg v(vcp) from=35u to=39.9u
let vfl_settle_level = vfl_q + 0.05
meas tran vfl_hi max v(vfl) from=40u to=99u
meas tran vfl_lo min v(vfl) from=40u to=99u
meas tran vcn_hi max v(vcn) from=40u to=99u
meas tran vcn_lo min v(vcn) from=40u to=99u
meas tran vcp_hi max v(vcp) from=40u to=99u
meas tran vcp_lo min v(vcp) from=40u to=99u
meas tran t_vfl_set when v(vfl)=$&vfl_settle_level fall=1
meas tran vfl_end avg v(vfl) from=0.75m to=0.8m

if t_vfl_set > 0
  let vfl_settle_us = 1e6*(t_vfl_set - 10u)
  echo "vfl_settle_us = $&vfl_settle_us"
end
let ivddh_pd_ua = -1e6*i_pd
echo "ivddh_pd_ua = $&ivddh_pd_ua"
let ivddh_on_ua = -1e6*i_on
echo "ivddh_on_ua = $&ivddh_on_ua"
let ivdda_on_ua = -1e6*i_vdda_on
echo "ivdda_on_ua = $&ivdda_on_ua"
let vfl_dev_mv = 1e3*max(vfl_hi - vfl_q, vfl_q - vfl_lo)
let vcn_on_dev_mv = 1e3*max(vcn_hi - vcn_q, vcn_q - vcn_lo)
let vcp_on_dev_mv = 1e3*max(vcp_hi - vcp_q, vcp_q - vcp_lo)
echo "vfl_dev_mv = $&vfl_dev_mv"
let vfl_20us_err_mv = 1e3*abs(vfl_30 - vfl_q)
let vcn_on_20us_err_mv = 1e3*abs(vcn_30 - vcn_q)
let vcp_on_20us_err_mv = 1e3*abs(vcp_30 - vcp_q)
echo "vfl_20us_err_mv = $&vfl_20us_err_mv"
echo "vcn_on_20us_err_mv = $&vcn_on_20us_err_mv"
echo "vcp_on_20us_err_mv = $&vcp_on_20us_err_mv"
echo "vcn_on_dev_mv = $&vcn_on_dev_mv"
echo "vcp_on_dev_mv = $&vcp_on_dev_mv"

* device voltages of the sequenced copy
let s_f = vecmax(abs(v(vfl) - v(xd.m1)))
let s_f = max(s_f, vecmax(abs(v(vfl) - v(xd.g))))
let s_f = max(s_f, vecmax(abs(v(xd.g) - v(xd.m1))))
let s_c1 = vecmax(abs(v(xd.m1) - v(xd.q)))
let s_c1 = max(s_c1, vecmax(abs(v(xd.gc1) - v(xd.q))))
let s_c1 = max(s_c1, vecmax(abs(v(xd.gc1) - v(xd.m1))))
let s_fp = vecmax(abs(v(vcp) - v(xd.m2)))
let s_fp = max(s_fp, vecmax(abs(v(vcp) - v(xd.gp))))
let s_fp = max(s_fp, vecmax(abs(v(xd.gp) - v(xd.m2))))
let s_c2 = vecmax(abs(v(xd.m2) - v(xd.q)))
let s_c2 = max(s_c2, vecmax(abs(v(xd.gc2) - v(xd.q))))
let s_c2 = max(s_c2, vecmax(abs(v(xd.gc2) - v(xd.m2))))
let s_snk = vecmax(abs(v(xd.g) - v(xd.sg)))
let s_snk = max(s_snk, vecmax(abs(v(xd.gp) - v(xd.sp))))
let s_snk = max(s_snk, vecmax(abs(v(xd.gc1) - v(xd.s1))))
let s_snk = max(s_snk, vecmax(abs(v(xd.gc2) - v(xd.s2))))
let s_snk = max(s_snk, vecmax(abs(v(xd.g) - v(vdda))))
let s_snk = max(s_snk, vecmax(abs(v(xd.gp) - v(vdda))))
let s_snk = max(s_snk, vecmax(abs(v(xd.gc1) - v(vdda))))
let s_snk = max(s_snk, vecmax(abs(v(xd.gc2) - v(vdda))))
let s_snk = max(s_snk, vecmax(abs(v(xd.sg))))
let s_snk = max(s_snk, vecmax(abs(v(xd.sp))))
let s_fl = vecmax(abs(v(xd.g) - v(xd.vb)))
let s_fl = max(s_fl, vecmax(abs(v(xd.vb))))
let s_q = vecmax(abs(v(xd.q)))
let s_q = max(s_q, vecmax(abs(v(xd.q) - v(vdda))))
let s_rep = vecmax(abs(v(xd.a) - v(xd.g)))
let s_rep = max(s_rep, vecmax(abs(v(xd.b) - v(xd.gp))))
let s_rep = max(s_rep, vecmax(abs(v(xd.m1) - v(vdda))))
let s_rep = max(s_rep, vecmax(abs(v(xd.m2) - v(vdda))))
let s_sink = vecmax(abs(v(vfl) - v(xd.sinkd)))
let s_sink = max(s_sink, vecmax(abs(v(vdda) - v(vfl))))
let s_sink = max(s_sink, vecmax(abs(v(vdda) - v(xd.sinkd))))
let s_sink = max(s_sink, vecmax(abs(v(xd.sinkd))))
let s_sink = max(s_sink, vecmax(abs(v(xd.drive))))
let s_sink = max(s_sink, vecmax(abs(v(xd.drive) - v(xd.sinkd))))
let s_sense = vecmax(abs(v(vfl) - v(xd.m3)))
let s_sense = max(s_sense, vecmax(abs(v(xd.g) - v(xd.m3))))
let s_sense = max(s_sense, vecmax(abs(v(xd.m3) - v(xd.n3))))
let s_sense = max(s_sense, vecmax(abs(v(xd.gc1) - v(xd.n3))))
let s_sense = max(s_sense, vecmax(abs(v(xd.gc1) - v(xd.m3))))
let s_sense = max(s_sense, vecmax(abs(v(xd.n3) - v(xd.drive))))
let s_sense = max(s_sense, vecmax(abs(v(xd.qg) - v(xd.n3))))
let s_sense = max(s_sense, vecmax(abs(v(xd.qg) - v(xd.drive))))
let s_sense = max(s_sense, vecmax(abs(v(xd.m3) - v(vdda))))
let s_sense = max(s_sense, vecmax(abs(v(xd.n3) - v(vdda))))
let s_sense = max(s_sense, vecmax(abs(v(xd.hold) - v(xd.drive))))
let s_sense = max(s_sense, vecmax(abs(v(xd.hold))))
echo "stress_follower_v = $&s_f"
echo "stress_cascode_v = $&s_c1"
echo "stress_vcp_follower_v = $&s_fp"
echo "stress_vcp_cascode_v = $&s_c2"
echo "stress_sinks_v = $&s_snk"
echo "stress_floor_v = $&s_fl"
echo "stress_return_v = $&s_q"
echo "stress_replica_v = $&s_rep"
echo "stress_sink_v = $&s_sink"
echo "stress_sense_v = $&s_sense"
let stress_max_v = max(max(max(s_f, s_c1), max(s_fp, s_c2)), max(max(s_snk, s_fl), max(s_q, s_rep)))
let stress_max_v = max(stress_max_v, max(s_sink, s_sense))
echo "stress_max_v = $&stress_max_v"
.endc
.end
