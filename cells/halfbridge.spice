* Cascoded half-bridge with level shifter, break-before-make predrivers and driven cascode gates
.subckt halfbridge in run bon out ib vfl vcn_on vcp_on vcn_off vcp_off vdda vssa vddh vssh

* The substrate is VSSH, tapped by the output stage's guard rings, so every NMOS outside an
* isolated p-well and every rppd body sits on VSSH, also where the source is on VSSA.

* Enable gating
xbon_n bonb bon vssa vssh sg13_hv_nmos w=1u l=0.6u    $ minimum logic
xbon_p bonb bon vdda vdda sg13_hv_pmos w=2u l=0.5u
xrun_na db in mid_db vssh sg13_hv_nmos w=2u l=0.6u    $ stacked pair, twice the inverter width
xrun_nb mid_db run vssa vssh sg13_hv_nmos w=2u l=0.6u
xrun_pa db in vdda vdda sg13_hv_pmos w=2u l=0.5u
xrun_pb db run vdda vdda sg13_hv_pmos w=2u l=0.5u
xd_n d db vssa vssh sg13_hv_nmos w=1u l=0.6u
xd_p d db vdda vdda sg13_hv_pmos w=2u l=0.5u

* Break-before-make: P request waits for the N gate to fall, N request for the P gate to rise
xa_na a db vssa vssh sg13_hv_nmos w=1u l=0.6u
xa_nb a nsense vssa vssh sg13_hv_nmos w=1u l=0.6u
xa_pa a_mid db vdda vdda sg13_hv_pmos w=4u l=0.5u    $ series pair of the NOR
xa_pb a nsense a_mid vdda sg13_hv_pmos w=4u l=0.5u
xb_na b d vssa vssh sg13_hv_nmos w=1u l=0.6u
xb_nb b psense vssa vssh sg13_hv_nmos w=1u l=0.6u
xb_nc b bonb vssa vssh sg13_hv_nmos w=1u l=0.6u
xb_pa b_mid1 d vdda vdda sg13_hv_pmos w=6u l=0.5u    $ three in series
xb_pb b_mid2 psense b_mid1 vdda sg13_hv_pmos w=6u l=0.5u
xb_pc b bonb b_mid2 vdda sg13_hv_pmos w=6u l=0.5u

* N gate sense
* The detector trips near 0.8 V so that Nsw is nearly off before the P request rises.
xns1_n ngb_s ng vssa vssh sg13_hv_nmos w=8u l=0.6u    $ strong pull-down sets a low threshold
xns1_p ngb_s ng vdda vdda sg13_hv_pmos w=1u l=2u      $ weak load
xns2_n nsense ngb_s vssa vssh sg13_hv_nmos w=1u l=0.6u
xns2_p nsense ngb_s vdda vdda sg13_hv_pmos w=2u l=0.5u

* P gate sense, shifted down through a PMOS and an NMOS cascode
xps_sw ps1 pg vddh vddh sg13_hv_pmos w=16u l=0.5u ng=2 $ Psw over 2500 at its length, so the 5 uA trip leaves Psw near 12 mA
xps_pc ps2 vfl ps1 ps1 sg13_hv_pmos w=4u l=0.5u        $ holds ps1 above VFL, own n-well
xps_rt ps2 ps2b vssh rppd w=0.5u l=192u               $ 100 k, drops 1 V above the cascode while Psw is on
xps_nc ps2b vdda ps3 vssh sg13_hv_nmos w=2u l=0.6u    $ holds ps3 below VDDA
xps_r ps3 ps4 vssh rppd w=0.5u l=75u                   $ 150 k, about 12 uA while Psw is on
xps_en ps4 runl vssa vssh sg13_hv_nmos w=2u l=0.6u    $ opens the return in power-down and until run, while VFL may still sit at VDDH
xps1_n psb ps3 vssa vssh sg13_hv_nmos w=4u l=0.6u      $ low threshold, near 0.7 V
xps1_p psb ps3 vdda vdda sg13_hv_pmos w=1u l=2u
xps2_n psense psb vssa vssh sg13_hv_nmos w=1u l=0.6u
xps2_p psense psb vdda vdda sg13_hv_pmos w=2u l=0.5u

* P sense parked in power-down
* With VFL at VDDH, ps1 and ps2 must stay well above ground. ps3 is held at VDDA, so the NMOS
* cascode keeps ps2 within a threshold of VDDA, and ps1 is pulled to VDDH by an NMOS gated by VFL.
* That NMOS stays off while enabled, because the PMOS cascode keeps ps1 a threshold above VFL.
xps_park3 ps3 bon vdda vdda sg13_hv_pmos w=1u l=0.5u  $ leakage only
xps_park1 vddh vfl ps1 vfl sg13_hv_nmos w=1u l=0.6u   $ leakage only, isolated p-well on VFL

* N predriver
xn1_n n1 b vssh vssh sg13_hv_nmos w=2u l=0.6u         $ taper by about 3.5
xn1_p n1 b vdda vdda sg13_hv_pmos w=5u l=0.5u
xn2_n n2 n1 vssh vssh sg13_hv_nmos w=7u l=0.6u
xn2_p n2 n1 vdda vdda sg13_hv_pmos w=18u l=0.5u
xn3_n n3 n2 vssh vssh sg13_hv_nmos w=50u l=0.6u ng=5
xn3_p n3 n2 vdda vdda sg13_hv_pmos w=120u l=0.5u ng=12
xn4_n ng n3 vssh vssh sg13_hv_nmos w=80u l=0.6u ng=8       $ 38 pF Nsw gate in about 5 ns
xn4_p ng n3 vdda vdda sg13_hv_pmos w=200u l=0.5u ng=20

* Level shifter: cascoded pull-downs into a latch between VDDH and VFL
xai_n ab a vssa vssh sg13_hv_nmos w=4u l=0.6u
xai_p ab a vdda vdda sg13_hv_pmos w=10u l=0.5u
* The pull-downs are enabled by run and stay enabled for about 1 us after it falls. Enabled with bon,
* ab would pull ls4 to ground at enable while VFL still sits at VDDH, and xls_p2 would hold the battery.
* The hold after run falls lets the P-off command reach the latch before the enable goes.
xrl_n runb run vssa vssh sg13_hv_nmos w=2u l=0.6u
xrl_p runr run vdda vdda sg13_hv_pmos w=2u l=0.5u
xrl_r runr runb vssh rppd w=0.5u l=385u                 $ 200 k
xrl_c runb vssa cap_cmim w=58u l=58u                     $ 5 pF, 1 us with the 200 k
xrl2_n runl runb vssa vssh sg13_hv_nmos w=2u l=0.6u
xrl2_p runl runb vdda vdda sg13_hv_pmos w=4u l=0.5u
xrl3_n runlb runl vssa vssh sg13_hv_nmos w=1u l=0.6u
xrl3_p runlb runl vdda vdda sg13_hv_pmos w=2u l=0.5u
xls_en1 ls5 runl vssh vssh sg13_hv_nmos w=6u l=0.6u   $ as wide as the pull-down
xls_en2 ls6 runl vssh vssh sg13_hv_nmos w=6u l=0.6u
* At the start of every command the cascode holds VDDH - VDDA plus its gate-source drop at the pull-down
* current, because ls3 and ls4 (with the 150 fF on ln) have not moved yet. So the cascodes sit in isolated
* p-wells, where they lose the body effect, and are wide, while the pull-downs are kept narrow.
xls_n1 ls1 a ls5 vssh sg13_hv_nmos w=2u l=0.6u        $ narrow, still flips the latch at 2.7 V and ss -40 C
xls_n2 ls2 ab ls6 vssh sg13_hv_nmos w=2u l=0.6u
xls_c1 ls3 vdda ls1 ls1 sg13_hv_nmos w=48u l=0.6u ng=4 $ isolated
xls_c2 ls4 vdda ls2 ls2 sg13_hv_nmos w=48u l=0.6u ng=4
xls_p1 ls3 vfl lp lp sg13_hv_pmos w=60u l=0.5u ng=6   $ keeps the latch above VFL, own n-well; 40 times the latch PMOS, so it gets lp to VFL + 0.9 V at ss -40 C
xls_p2 ls4 vfl ln ln sg13_hv_pmos w=60u l=0.5u ng=6

* Level shifter parked in power-down
* The pull-down drains sit at VDDA, so the cascodes hold ls3 and ls4 within a threshold of VDDA
* while the latch and VFL are at VDDH.
xls_park1 ls1 bon vdda vdda sg13_hv_pmos w=1u l=0.5u  $ leakage only
xls_park2 ls2 bon vdda vdda sg13_hv_pmos w=1u l=0.5u

* Latch
* With 1.8 V between VDDH and VFL (2.7 V battery, VFL on its floor) the pull-down leaves the low
* node near VFL + 0.9 V at ss -40 C. The latch must still flip from there, in both directions,
* or a state set at a higher battery voltage could not be cleared at a lower one. With 0.9 V on
* both gates its PMOS must therefore clearly beat its NMOS, which only finishes the swing.
xlt_p1 lp ln vddh vddh sg13_hv_pmos w=1.5u l=0.5u     $ 3 squares, 60 uA at 1.8 V and -40 C, which the cascode takes at 0.9 V
xlt_p2 ln lp vddh vddh sg13_hv_pmos w=1.5u l=0.5u
* The high-side NMOS sit in an isolated p-well on VFL.
xlt_n1 lp ln vfl vfl sg13_hv_nmos w=0.5u l=6u         $ 1/12 square, weaker than the PMOS at the flip
xlt_n2 ln lp vfl vfl sg13_hv_nmos w=0.5u l=6u

* Latch power-up state
* In power-down VFL sits at VDDH and the latch has no supply. The capacitor drags ln down with VFL
* at enable, so the latch comes up with lp high and Psw off while the N side holds the output low.
* Left symmetric, the latch came up either way and pg could follow VFL down into a shoot-through.
* No capacitor goes on lp, because the weak latch PMOS pulls lp up at every P turn-off.
xlt_cn ln vfl cap_cmim w=10u l=10u   $ 150 fF, several times the natural load of ln

* P predriver between VDDH and VFL
xh1_n h1 lp vfl vfl sg13_hv_nmos w=1u l=1.5u          $ trips above VFL + 0.9 V, so h1 follows lp before the latch has flipped
xh1_p h1 lp vddh vddh sg13_hv_pmos w=12u l=0.5u ng=1
xh2_n h2 h1 vfl vfl sg13_hv_nmos w=8u l=0.6u          $ taper by about 4
xh2_p h2 h1 vddh vddh sg13_hv_pmos w=20u l=0.5u ng=2
xh3_n h3 h2 vfl vfl sg13_hv_nmos w=60u l=0.6u ng=6
xh3_p h3 h2 vddh vddh sg13_hv_pmos w=160u l=0.5u ng=16
xh4_n pg h3 vfl vfl sg13_hv_nmos w=120u l=0.6u ng=12        $ 80 pF Psw gate in 6 to 13 ns, 1.8 V at -40 C included
xh4_p pg h3 vddh vddh sg13_hv_pmos w=300u l=0.5u ng=30

* Stacked output stage
xpsw y pg vddh vddh sg13_hv_pmos w=40000u l=0.5u ng=4000      $ 0.25 ohm at ss 85 C, 10 um fingers as drawn
xpcasc out vcp y y sg13_hv_pmos w=40000u l=0.5u ng=4000       $ own n-well on y
xncasc out vcn x x sg13_hv_nmos w=16000u l=0.6u ng=1600       $ isolated p-well on x, so its gate may sit 3.3 V above x
xnsw x ng vssh vssh sg13_hv_nmos w=16000u l=0.6u ng=1600       $ 0.2 ohm at ss 85 C

* Output slope
* Each switch gate sees the output through 40 pF, so the predriver's last stage sets the edge rate near
* 1 V/ns on every edge. A faster drain edge turns the isolated Ncasc on through its own p-well.
xsrn out ng cap_cmim w=163.3u l=163.3u   $ slope
xsrp out pg cap_cmim w=163.3u l=163.3u

* Hold-off
* Once a switch is off, its gate is held within about 0.1 V of its rail against the slope capacitor.
* The hold waits for the gate to leave its plateau, so it does not cut the slope of its own edge.
xnsb nsb1 nsense vssa vssh sg13_hv_nmos w=4u l=0.6u ng=1
xnsbp nsb1 nsense vdda vdda sg13_hv_pmos w=10u l=0.5u ng=1
xnsb2 nsb2 nsb1 vssa vssh sg13_hv_nmos w=4u l=0.6u ng=1
xnsb2p nsb2 nsb1 vdda vdda sg13_hv_pmos w=10u l=0.5u ng=1
xnsb3 nsb nsb2 vssa vssh sg13_hv_nmos w=40u l=0.6u ng=4        $ drives the 2 mm hold-off gate within a few ns
xnsb3p nsb nsb2 vdda vdda sg13_hv_pmos w=100u l=0.5u ng=10
xnh1 ng n3 nh vssh sg13_hv_nmos w=2000u l=0.6u ng=200          $ commanded off
xnh2 nh nsb vssh vssh sg13_hv_nmos w=2000u l=0.6u ng=200       $ and below the sense threshold, 3 ohm in all
xpgi pgb pg vfl vfl sg13_hv_nmos w=1u l=2u ng=1               $ isolated, weak, so the trip point sits near VDDH - 0.8 V
xpgb1_n pgc pgb vfl vfl sg13_hv_nmos w=4u l=0.6u ng=1
xpgb1_p pgc pgb vddh vddh sg13_hv_pmos w=10u l=0.5u ng=1
xpgb2_n pgh pgc vfl vfl sg13_hv_nmos w=40u l=0.6u ng=4        $ drives the 6 mm hold-off gate within a few ns
xpgb2_p pgh pgc vddh vddh sg13_hv_pmos w=100u l=0.5u ng=10
xpgip pgb pg vddh vddh sg13_hv_pmos w=10u l=0.5u ng=1
xph1 pg h3 ph vddh sg13_hv_pmos w=6000u l=0.5u ng=600          $ commanded off
xph2 ph pgh vddh vddh sg13_hv_pmos w=6000u l=0.5u ng=600       $ and above the trip point

* Mid-node clamps
xxc vlm1 vcn_on x vdda sg13_hv_pmos w=2000u l=0.5u ng=200     $ x at most 2.6 to 3.0 V; n-well on VDDA, not on x, which goes 1 V below ground
xyc vhs vcp_on y y sg13_hv_nmos w=2000u l=0.6u ng=200         $ isolated, y at least VDDH - 2.9 V

* Cascode gate drivers
* Each follower gate sums the output (7 pF) and the two request copies nk and pk (7.6 pF each) through
* its own capacitive divider and returns to a replica reference through 20 k. So the gates ride about a
* fifth of each output edge and 0.5 V for each request, and between edges the references set them:
* VCN near VDDA + 0.1 V, VCP near VFL - 0.2 V.
xbn ib ib vssh vssh sg13_hv_nmos w=4u l=2u                    $ 10 uA in
xbp1 bm1c ib vssh vssh sg13_hv_nmos w=1u l=2u                 $ 2.5 uA for the PMOS mirror
xbp1c bm1 vdda bm1c vssh sg13_hv_nmos w=2u l=0.6u              $ takes the battery off the mirror
xbpd bm1 bm1 vddh vddh sg13_hv_pmos w=4u l=2u
xbu1 run1 bm1 vddh vddh sg13_hv_pmos w=4u l=2u                $ into the VCN pull-up reference
xbu2 rup bm1 vddh vddh sg13_hv_pmos w=4u l=2u                 $ into the VCP pull-up reference
xbd1 rdn ib vssh vssh sg13_hv_nmos w=1u l=2u                  $ out of the VCN pull-down reference
xbd2 rdpc ib vssh vssh sg13_hv_nmos w=1u l=2u                 $ out of the VCP pull-down reference
xbd2c rdp vdda rdpc vssh sg13_hv_nmos w=2u l=0.6u              $ takes VDDH off the sink in power-down, where VFL sits at VDDH
xrun run1 run1 rn0 rn0 sg13_hv_nmos w=200u l=0.6u ng=20       $ replica of the pull-up at 1/20 of its width
xrdn rdn rdn rn0 rn0 sg13_hv_pmos w=400u l=0.5u ng=40          $ replica of the pull-down at 1/20
xrup rup rup rp0 rp0 sg13_hv_nmos w=200u l=0.6u ng=20
xrdp rdp rdp rp0 rp0 sg13_hv_pmos w=400u l=0.5u ng=40
xbu3 rn0 bm1 vddh vddh sg13_hv_pmos w=4u l=2u                 $ lifts the VCN references 0.1 V above VDDA
xron rn0 vdda vssh rppd w=0.5u l=77u                           $ 40 k
xbd3 rp0c ib vssh vssh sg13_hv_nmos w=1u l=2u                  $ drops the VCP references 0.2 V below VFL
xbd3c rp0 vdda rp0c rp0c sg13_hv_nmos w=2u l=0.6u              $ isolated, because rp0 sits at VDDH in power-down
xrop rp0 vfl vssh rppd w=0.5u l=154u                           $ 80 k
xcrun run1 vdda cap_cmim w=142u l=142u                        $ 30 pF, holds the reference through the edge current of 20 k
xcrdn rdn vdda cap_cmim w=142u l=142u
xcrup rup vfl cap_cmim w=142u l=142u
xcrdp rdp vfl cap_cmim w=142u l=142u

* Follower supplies, cut in power-down
* VFL sits at VDDH in power-down, which turns the PMOS supply switches off. The return closes with run,
* once VFL and the VCP references have come down from VDDH.
xhs vhs vfl vddh vddh sg13_hv_pmos w=2000u l=0.5u ng=200       $ Y clamp supply
xhm1 vhm1 vfl vddh vddh sg13_hv_pmos w=8000u l=0.5u ng=800     $ pull-up supply, one drop below VDDH
xhm2 vhm vhm vhm1 vhm1 sg13_hv_pmos w=8000u l=0.5u ng=800      $ VCN pull-up supply, keeps it within 3.3 V when VCN is low
xhm3 vhp vhp vhm vhm sg13_hv_pmos w=8000u l=0.5u ng=800        $ VCP pull-up supply, a second drop lower because VCP goes lower
xlm1 vlm vlm vlm1 vlm1 sg13_hv_nmos w=8000u l=0.6u ng=800      $ isolated, keeps the pull-downs within 3.3 V
xlm2 vlm1 runl vssh vssh sg13_hv_nmos w=8000u l=0.6u ng=800
* While the return is open, vlm is held between a threshold below VDDA and a threshold above vcp_off.
* The VCP pull-down gate sits near VFL, which is at VDDH in power-down and takes about 20 us after bon
* to come down, so a return near ground would put 4 V on that gate. Between bon and run the followers
* are already supplied, and the clamp takes their current. After disable the outputs drift up to VDDH,
* and vlm would go up with them.
xlm_pk vdda runlb vlm vssh sg13_hv_nmos w=1u l=0.6u           $ leakage and park charge only
xlm_cl vssh vcp_off vlm vlm sg13_hv_pmos w=4u l=0.5u          $ own n-well; off while running, where vlm sits near 0.5 V
xchm vhm vssh cap_cmim w=116u l=116u                           $ 20 pF
xchp vhp vssh cap_cmim w=116u l=116u
xclm vlm vssh cap_cmim w=116u l=116u

* kick sources
* The networks take the switch states from the requests, which lead the gates by the predriver delay,
* so each cascode gate has moved before its stack starts to carry the coil current.
xnk1_n nka n2 vssa vssh sg13_hv_nmos w=6u l=0.6u
xnk1_p nka n2 vdda vdda sg13_hv_pmos w=15u l=0.5u
xnk2_n nk nka vssa vssh sg13_hv_nmos w=60u l=0.6u ng=6         $ N request, 30 pF of network in about 2 ns
xnk2_p nk nka vdda vdda sg13_hv_pmos w=150u l=0.5u ng=15
xpk1_n pka ab vssa vssh sg13_hv_nmos w=6u l=0.6u
xpk1_p pka ab vdda vdda sg13_hv_pmos w=15u l=0.5u
xpk2_n pk pka vssa vssh sg13_hv_nmos w=60u l=0.6u ng=6         $ inverse of the P request
xpk2_p pk pka vdda vdda sg13_hv_pmos w=150u l=0.5u ng=15

* VCN networks
xrgun gun run1 vssh rppd w=0.5u l=38u                          $ 20 k
xcoun out gun cap_cmim w=68.3u l=68.3u
xcpun pk gun cap_cmim w=71u l=71u                              $ 7.6 pF, 0.5 V as Psw turns off
xcnun nk gun cap_cmim w=71u l=71u                              $ 7.6 pF, 0.5 V as Nsw turns on
xcgun gun vssh cap_cmim w=82u l=82u                            $ rest of the 40 pF with the follower gate
xrgdn gdn rdn vssh rppd w=0.5u l=38u
xcodn out gdn cap_cmim w=68.3u l=68.3u
xcpdn pk gdn cap_cmim w=71u l=71u
xcndn nk gdn cap_cmim w=71u l=71u
xcgdn gdn vssh cap_cmim w=82u l=82u
xmun vhm gun vcn vcn sg13_hv_nmos w=4000u l=0.6u ng=400       $ isolated, about 15 ohm at the edge currents
xmdn vlm gdn vcn vcn sg13_hv_pmos w=8000u l=0.5u ng=800

* VCP networks
* Their rail legs return to VFL, so the networks follow VFL down at enable instead of being pulled
* down by the 2.5 uA of the replicas, which took 40 us.
xrgup gup rup vssh rppd w=0.5u l=38u
xcoup out gup cap_cmim w=68.3u l=68.3u
xcpup pk gup cap_cmim w=71u l=71u
xcnup nk gup cap_cmim w=71u l=71u
xcgup gup vfl cap_cmim w=82u l=82u
xrgdp gdp rdp vssh rppd w=0.5u l=38u
xcodp out gdp cap_cmim w=68.3u l=68.3u
xcpdp pk gdp cap_cmim w=71u l=71u
xcndp nk gdp cap_cmim w=71u l=71u
xcgdp gdp vfl cap_cmim w=82u l=82u
xmup vhp gup vcp vcp sg13_hv_nmos w=4000u l=0.6u ng=400       $ isolated, about 15 ohm at the edge currents
xmdp vlm gdp vcp vcp sg13_hv_pmos w=8000u l=0.5u ng=800

* power-down hold from the divider
xrhn vcn vcn_off vssh rppd w=0.5u l=7700u                      $ 4 Meg
xrhp vcp vcp_off vssh rppd w=0.5u l=7700u

.ends halfbridge

