* Cascoded half-bridge with level shifter, break-before-make predrivers and cascode gate restore
.subckt halfbridge in run bon out vfl vcn_on vcp_on vcn_off vcp_off vdda vssa vddh vssh

* Enable gating
xbon_n bonb bon vssa vssa sg13_hv_nmos w=1u l=0.6u    $ minimum logic
xbon_p bonb bon vdda vdda sg13_hv_pmos w=2u l=0.5u
xrun_na db in mid_db vssa sg13_hv_nmos w=2u l=0.6u    $ stacked pair, twice the inverter width
xrun_nb mid_db run vssa vssa sg13_hv_nmos w=2u l=0.6u
xrun_pa db in vdda vdda sg13_hv_pmos w=2u l=0.5u
xrun_pb db run vdda vdda sg13_hv_pmos w=2u l=0.5u
xd_n d db vssa vssa sg13_hv_nmos w=1u l=0.6u
xd_p d db vdda vdda sg13_hv_pmos w=2u l=0.5u

* Break-before-make: P request waits for the N gate to fall, N request for the P gate to rise
xa_na a db vssa vssa sg13_hv_nmos w=1u l=0.6u
xa_nb a nsense vssa vssa sg13_hv_nmos w=1u l=0.6u
xa_pa a_mid db vdda vdda sg13_hv_pmos w=4u l=0.5u    $ series pair of the NOR
xa_pb a nsense a_mid vdda sg13_hv_pmos w=4u l=0.5u
xb_na b d vssa vssa sg13_hv_nmos w=1u l=0.6u
xb_nb b psense vssa vssa sg13_hv_nmos w=1u l=0.6u
xb_nc b bonb vssa vssa sg13_hv_nmos w=1u l=0.6u
xb_pa b_mid1 d vdda vdda sg13_hv_pmos w=6u l=0.5u    $ three in series
xb_pb b_mid2 psense b_mid1 vdda sg13_hv_pmos w=6u l=0.5u
xb_pc b bonb b_mid2 vdda sg13_hv_pmos w=6u l=0.5u

* N gate sense
* The detector trips near 0.8 V so that Nsw is nearly off before the P request rises.
xns1_n ngb_s ng vssa vssa sg13_hv_nmos w=8u l=0.6u    $ strong pull-down sets a low threshold
xns1_p ngb_s ng vdda vdda sg13_hv_pmos w=1u l=2u      $ weak load
xns2_n nsense ngb_s vssa vssa sg13_hv_nmos w=1u l=0.6u
xns2_p nsense ngb_s vdda vdda sg13_hv_pmos w=2u l=0.5u

* P gate sense, shifted down through a PMOS and an NMOS cascode
xps_sw ps1 pg vddh vddh sg13_hv_pmos w=1u l=1u        $ trips near VDDH - Vth, as Psw does
xps_pc ps2 vfl ps1 ps1 sg13_hv_pmos w=4u l=0.5u        $ holds ps1 above VFL, own n-well
xps_nc ps2 vdda ps3 vssa sg13_hv_nmos w=2u l=0.6u     $ holds ps3 below VDDA
xps_r ps3 vssa vssa rppd w=0.5u l=75u                  $ 150 k, about 12 uA while Psw is on
xps1_n psb ps3 vssa vssa sg13_hv_nmos w=4u l=0.6u      $ low threshold, near 0.7 V
xps1_p psb ps3 vdda vdda sg13_hv_pmos w=1u l=2u
xps2_n psense psb vssa vssa sg13_hv_nmos w=1u l=0.6u
xps2_p psense psb vdda vdda sg13_hv_pmos w=2u l=0.5u

* N predriver
xn1_n n1 b vssh vssh sg13_hv_nmos w=2u l=0.6u         $ taper by about 3.5
xn1_p n1 b vdda vdda sg13_hv_pmos w=5u l=0.5u
xn2_n n2 n1 vssh vssh sg13_hv_nmos w=7u l=0.6u
xn2_p n2 n1 vdda vdda sg13_hv_pmos w=18u l=0.5u
xn3_n n3 n2 vssh vssh sg13_hv_nmos w=25u l=0.6u
xn3_p n3 n2 vdda vdda sg13_hv_pmos w=60u l=0.5u
xn4_n ng n3 vssh vssh sg13_hv_nmos w=80u l=0.6u       $ 38 pF Nsw gate in about 5 ns
xn4_p ng n3 vdda vdda sg13_hv_pmos w=200u l=0.5u

* Level shifter: cascoded pull-downs into a latch between VDDH and VFL
xai_n ab a vssa vssa sg13_hv_nmos w=1u l=0.6u
xai_p ab a vdda vdda sg13_hv_pmos w=2u l=0.5u
xls_n1 ls1 a vssh vssh sg13_hv_nmos w=6u l=0.6u       $ overpowers the latch PMOS
xls_n2 ls2 ab vssh vssh sg13_hv_nmos w=6u l=0.6u
xls_c1 ls3 vdda ls1 vssh sg13_hv_nmos w=6u l=0.6u     $ keeps the pull-down below VDDA
xls_c2 ls4 vdda ls2 vssh sg13_hv_nmos w=6u l=0.6u
xls_p1 ls3 vfl lp lp sg13_hv_pmos w=10u l=0.5u        $ keeps the latch above VFL, own n-well against body effect
xls_p2 ls4 vfl ln ln sg13_hv_pmos w=10u l=0.5u
xlt_p1 lp ln vddh vddh sg13_hv_pmos w=1u l=2u         $ weak latch, flipped by the pull-downs
xlt_p2 ln lp vddh vddh sg13_hv_pmos w=1u l=2u
* The high-side NMOS sit in an isolated p-well on VFL.
xlt_n1 lp ln vfl vfl sg13_hv_nmos w=1u l=1u
xlt_n2 ln lp vfl vfl sg13_hv_nmos w=1u l=1u

* Latch power-up state
* In power-down VFL sits at VDDH and the latch has no supply. The capacitor drags ln down with VFL
* at enable, so the latch comes up with lp high and Psw off while the N side holds the output low.
* Left symmetric, the latch came up either way and pg could follow VFL down into a shoot-through.
* No capacitor goes on lp, because the weak latch PMOS pulls lp up at every P turn-off.
xlt_cn ln vfl cap_cmim w=10u l=10u   $ 150 fF, several times the natural load of ln

* P predriver between VDDH and VFL
xh1_n h1 lp vfl vfl sg13_hv_nmos w=2u l=0.6u          $ taper by about 4
xh1_p h1 lp vddh vddh sg13_hv_pmos w=5u l=0.5u
xh2_n h2 h1 vfl vfl sg13_hv_nmos w=8u l=0.6u
xh2_p h2 h1 vddh vddh sg13_hv_pmos w=20u l=0.5u
xh3_n h3 h2 vfl vfl sg13_hv_nmos w=30u l=0.6u
xh3_p h3 h2 vddh vddh sg13_hv_pmos w=80u l=0.5u
xh4_n pg h3 vfl vfl sg13_hv_nmos w=120u l=0.6u        $ 80 pF Psw gate in about 5 ns
xh4_p pg h3 vddh vddh sg13_hv_pmos w=300u l=0.5u

* Stacked output stage
xpsw y pg vddh vddh sg13_hv_pmos w=40000u l=0.5u ng=400       $ 0.25 ohm at ss 85 C
xpcasc out vcp y y sg13_hv_pmos w=40000u l=0.5u ng=400        $ own n-well on y, 0.35 ohm with 2.2 V of gate drive
xncasc out vcn x vssh sg13_hv_nmos w=16000u l=0.6u ng=160     $ 0.3 ohm at ss 85 C with VCN 2.1 V
xnsw x ng vssh vssh sg13_hv_nmos w=16000u l=0.6u ng=160        $ 0.2 ohm at ss 85 C

* Mid-node split during edges
xcx out x cap_cmim w=36u l=37u      $ 2 pF, about a tenth of the x node
xcy out y cap_cmim w=36u l=37u

* Cascode gates ride the output and are restored between edges
* Each gate is held by its own decoupling and a strong restore switch, so the gate's own
* capacitance cannot bootstrap it with the output. The small coupling caps then set how far
* it rides during an edge, about a tenth of the output step.
xccn out vcn cap_cmim w=36u l=37u   $ 2 pF
xccp out vcp cap_cmim w=36u l=37u
xdcn vcn vssh cap_cmim w=150u l=178u   $ 40 pF, same order as the 38 pF Ncasc gate
xdcp vcp vddh cap_cmim w=150u l=178u
xrn_on vcn n1 vcn_on vcn sg13_hv_pmos w=80u l=0.5u    $ 10 ns with the 80 pF gate node
xrn_off vcn n2 vcn_off vcn sg13_hv_pmos w=80u l=0.5u
xrp_on vcp h3 vcp_on vcp sg13_hv_nmos w=60u l=0.6u    $ isolated p-well on vcp
xrp_off vcp h2 vcp_off vcp sg13_hv_nmos w=60u l=0.6u

* Wire loads
xw1 ng vssh cparasitic c=400f
xw2 pg vddh cparasitic c=400f
xw3 lp vddh cparasitic c=10f
xw4 ln vddh cparasitic c=10f
xw5 vcn vssh cparasitic c=50f
xw6 vcp vddh cparasitic c=50f
.ends halfbridge
