* Floating rail VFL and on-state cascode levels
.subckt rail ib bon vfl vcn_on vcp_on vdda vssa vddh vssh

* bias input and 5 uA sinks
XMib ib ib vssa vssa sg13_hv_nmos w=4u l=2u ng=1 $ 10 uA diode, about 0.9 V
XMsg sg ib vssh vssh sg13_hv_nmos w=2u l=2u ng=1 $ half of the input current
XMcg g vdda sg vssh sg13_hv_nmos w=40u l=1u ng=4 $ cascode holds the copy near 1.8 V, wide so its Vgs stays low under body effect
XMsp sp ib vssh vssh sg13_hv_nmos w=2u l=2u ng=1 $ half of the input current
XMcp gp vdda sp vssh sg13_hv_nmos w=40u l=1u ng=4 $ cascode
XMs1 s1 ib vssh vssh sg13_hv_nmos w=2u l=2u ng=1 $ half of the input current
XMc1 gc1 vdda s1 vssh sg13_hv_nmos w=40u l=1u ng=4 $ cascode
XMs2 s2 ib vssh vssh sg13_hv_nmos w=2u l=2u ng=1 $ half of the input current
XMc2 gc2 vdda s2 vssh sg13_hv_nmos w=40u l=1u ng=4 $ cascode

* copy drains parked at VDDA in power-down
* Once ib stops, these nodes would otherwise stay near ground while the sink drains rise to VDDH.
XMsgoff sg bon vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 $ leakage only
XMspoff sp bon vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 $ leakage only
XMs1off s1 bon vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 $ leakage only
XMs2off s2 bon vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 $ leakage only

* VFL target, VDDH - 2.65 V
* The replica current runs through the 560 k resistor, so its gate sits one follower drop under the target.
Xra vddh a vssh rppd w=0.5u l=1073u $ 2.15 k squares, 560 k at 4.8 uA
Xca vddh a cap_cmim w=45u l=45u $ 3 pF, a follows battery steps and rises over 2 us at power-down
XMr g g a a sg13_hv_pmos w=80u l=0.5u ng=8 $ replica, at the density of the follower and the sense follower
Xrg vfl g vssh rppd w=0.5u l=3850u $ 7.7 k squares, 2 Meg, holds the gate at VFL when idle

* VFL floor near 0.8 V
* The source follower clamps the follower gate from below once VDDH - 2.65 V drops under the floor.
* Its gate sits at VDDA while bon is low, so it stays within 2.2 V of a gate node pulled up to VDDH.
XMfl vdda vb g vssh sg13_hv_nmos w=10u l=1u ng=1 $ wide for a sharp handover at the floor
Xrv1 vdda vb vssa rppd w=0.5u l=1277u $ 664 k
Xrv2 vb nv vssa rppd w=0.5u l=646u $ 336 k, 0.89 V
Xcv vb vssa cap_cmim w=58u l=58u $ 5 pF, vb moves slower than the follower gate in both directions
XMv nv bon vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1 $ divider off in power-down

* follower gate clamp during the enable ramp
* Three drops keep the gate within 2.4 V of VFL while VFL comes down from VDDH, and keep the gate
* high enough that its sink and floor devices stay under 3.3 V.
XMk1 k1 k1 vfl vfl sg13_hv_pmos w=2u l=0.5u ng=1 $ 0.7 V at 5 uA
XMk2 k2 k2 k1 k1 sg13_hv_pmos w=2u l=0.5u ng=1 $ 0.7 V at 5 uA
XMk3 g g k2 k2 sg13_hv_pmos w=2u l=0.5u ng=1 $ 0.7 V at 5 uA

* VFL follower with cascode
* It pulls VFL down at enable. Once the sink loop runs, it carries only its replica current.
XMf m1 g vfl vfl sg13_hv_pmos w=40u l=0.5u ng=8 $ replica density at 2.5 uA, leaves the rest of the pull-up current to the sink
XMpc1 q gc1 m1 m1 sg13_hv_pmos w=200u l=0.5u ng=20 $ cascode
Xrc1 vfl gc1 vssh rppd w=0.5u l=1000u $ 520 k, cascode gate 2.6 V under VFL
Xrpu vddh vfl vssh rppd w=0.5u l=255u $ 133 k, 20 uA idle current, pulls VFL up when off
Xcfl vddh vfl cap_cmim w=447u l=447u $ 300 pF, carries the first nanoseconds of each edge until the sink has turned on
Xpfl vfl vssh cparasitic c=2p $ routing to both predrivers

* VFL sink
* The sink gate follows every VFL edge through the coupling capacitor, and between edges the sense
* follower integrates onto it. The sense follower sits at replica density, so the loop holds VFL at the
* target however much gate charge the half-bridges return.
XMsinkc vfl vdda sinkd vssh sg13_hv_nmos w=1000u l=0.6u ng=100 $ cascode, keeps VDDH off the sink in power-down and drops 0.15 V at the edge peaks
XMsink sinkd drive vssh vssh sg13_hv_nmos w=4000u l=0.6u ng=400 $ about 12 mA for a 0.3 V rise of VFL
XMsinkoff sinkd bon vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 $ parks the sink drain in power-down, where it floated to 2.95 V under VDDH at the fast corner on the stand-in
Xcsink vfl drive cap_cmim w=183u l=183u $ 50 pF, four times the sink gate, so the gate takes most of each VFL step
XMsense m3 g vfl vfl sg13_hv_pmos w=40u l=0.5u ng=8 $ replica density at the reference current
XMsensec n3 gc1 m3 m3 sg13_hv_pmos w=100u l=0.5u ng=10 $ cascode, wide so its drop leaves the sense follower in saturation at the floor
XMsensesw n3 qg drive vssh sg13_hv_nmos w=2u l=0.6u ng=1 $ closes with the follower return, once the sense cascode gate has left VDDH
XMref drive ib vssh vssh sg13_hv_nmos w=1u l=2u ng=1 $ 2.5 uA reference
XMm3off m3 bon vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 $ leakage only
XMn3off n3 qg vdda vdda sg13_hv_pmos w=20u l=0.5u ng=2 $ takes the first ramp current, as the return park does

* sink held off in power-down and for 7 us after enable
* VFL is still far above its target then, and the sink cascode would see the battery.
XMhold drive hold vssh vssh sg13_hv_nmos w=20u l=0.6u ng=2 $ takes the sense current at enable with the gate under 0.2 V
Xrdelay bon delay vssa rppd w=0.5u l=3850u $ 2 Meg
Xcdelay delay vssa cap_cmim w=58u l=58u $ 5 pF, 10 us with the 2 Meg
XMholdp1 hold bon vdda vdda sg13_hv_pmos w=1u l=2u ng=1 $ long, limits the crossover current while delay rises
XMholdp2 hold delay vdda vdda sg13_hv_pmos w=1u l=2u ng=1
XMholdn1 hold bon holdn vssa sg13_hv_nmos w=1u l=2u ng=1
XMholdn2 holdn delay vssa vssa sg13_hv_nmos w=1u l=2u ng=1

* shared follower return
* The return closes about 1 us after bon rises. The cascode gates need that long to leave VDDH,
* and a return that is already at ground would put the full battery across them.
Xrq bon qg vssa rppd w=0.5u l=962u $ 500 k
Xcq qg vssa cap_cmim w=37u l=37u $ 2 pF
XMq q qg vssh vssh sg13_hv_nmos w=40u l=0.6u ng=4 $ carries the follower peaks
XMqoff q qg vdda vdda sg13_hv_pmos w=20u l=0.5u ng=2 $ parks the return at VDDA until it closes, takes the first ramp current

* The follower drains are parked at VDDA too. Left floating they can sit near VDDH, and the
* cascodes would then see it all when the return closes at enable.
XMm1off m1 bon vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 $ leakage only
XMm2off m2 bon vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 $ leakage only

* vcp_on = VDDH - 2.0 V, the gate of the Y clamps
Xrb vddh b vssh rppd w=0.5u l=828u $ 431 k at 4.6 uA
Xcb vddh b cap_cmim w=45u l=45u $ 3 pF, as for a
XMrp gp gp b b sg13_hv_pmos w=25u l=0.5u ng=5 $ replica at half the idle current
Xrgp vcp_on gp vssh rppd w=0.5u l=3850u $ 2 Meg, holds the gate when idle
XMj1 j1 j1 vcp_on vcp_on sg13_hv_pmos w=2u l=0.5u ng=1 $ ramp clamp
XMj2 j2 j2 j1 j1 sg13_hv_pmos w=2u l=0.5u ng=1 $ ramp clamp
XMj3 gp gp j2 j2 sg13_hv_pmos w=2u l=0.5u ng=1 $ ramp clamp
XMfp m2 gp vcp_on vcp_on sg13_hv_pmos w=50u l=0.5u ng=5 $ follower at 10 uA idle
XMpc2 q gc2 m2 m2 sg13_hv_pmos w=50u l=0.5u ng=5 $ cascode
Xrc2 vcp_on gc2 vssh rppd w=0.5u l=1000u $ 520 k
XMrpp vddh vfl rpp vddh sg13_hv_pmos w=4u l=0.5u ng=1 $ open in power-down, where VFL sits at VDDH, so vcp_on does not pull on the divider through the half-bridges
Xrpp rpp vcp_on vssh rppd w=0.5u l=423u $ 220 k, 10 uA idle current
Xcpo vddh vcp_on cap_cmim w=316u l=316u $ 150 pF, the Y-clamp gates of both half-bridges take a few pC an edge

* vcn_on = 0.68 VDDA, the gate of the X clamps
Xrn1 vdda r1 vssa rppd w=0.5u l=504u $ 262 k
XMrn gn gn r1 r1 sg13_hv_pmos w=10u l=0.5u ng=1 $ replica at 2.5 uA
Xrn2 gn nn vssa rppd w=0.5u l=1073u $ 558 k
XMn nn bon vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1 $ string off in power-down
XMgnoff gn bon vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 $ holds the follower off in power-down
Xcgn vdda gn cap_cmim w=58u l=58u $ 5 pF, gn follows fast VDDA steps as r1 does
XMfn vssh gn vcn_on vcn_on sg13_hv_pmos w=40u l=0.5u ng=4 $ follower at 10 uA idle
Xrpn vdda vcn_on vssa rppd w=0.5u l=87u $ 45 k, 10 uA idle current
Xcno vcn_on vssh cap_cmim w=316u l=316u $ 150 pF, the X-clamp gates of both half-bridges take a few pC an edge
.ends rail
