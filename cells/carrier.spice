* awabridge relaxation triangle carrier
.subckt carrier tri ib fsel vdda vssa

* bias and ready detect
XMB ib ib vssa vssa sg13_hv_nmos w=5u l=2u ng=1      $ 10 uA diode, Vov near 0.15 V
XRD vdda rdyn vssa rppd w=0.5u l=1946u               $ 1 Meg weak pull-up, 2.6 uA once ib flows
XMD rdyn ib vssa vssa sg13_hv_nmos w=5u l=2u ng=1    $ sinks up to 10 uA, beats the pull-up
XIRP rdy rdyn vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1  $ minimum logic
XIRN rdy rdyn vssa vssa sg13_hv_nmos w=0.5u l=0.6u ng=1

* threshold ladder, 8:20:25 units of 10 k
XRL1 vdda lad1 vssa rppd w=1u l=38.42u  $ 10 k unit, 5 uA string
XRL2 lad1 lad2 vssa rppd w=1u l=38.42u
XRL3 lad2 lad3 vssa rppd w=1u l=38.42u
XRL4 lad3 lad4 vssa rppd w=1u l=38.42u
XRL5 lad4 lad5 vssa rppd w=1u l=38.42u
XRL6 lad5 lad6 vssa rppd w=1u l=38.42u
XRL7 lad6 lad7 vssa rppd w=1u l=38.42u
XRL8 lad7 vh vssa rppd w=1u l=38.42u
XRL9 vh lad9 vssa rppd w=1u l=38.42u
XRL10 lad9 lad10 vssa rppd w=1u l=38.42u
XRL11 lad10 lad11 vssa rppd w=1u l=38.42u
XRL12 lad11 lad12 vssa rppd w=1u l=38.42u
XRL13 lad12 lad13 vssa rppd w=1u l=38.42u
XRL14 lad13 lad14 vssa rppd w=1u l=38.42u
XRL15 lad14 lad15 vssa rppd w=1u l=38.42u
XRL16 lad15 lad16 vssa rppd w=1u l=38.42u
XRL17 lad16 lad17 vssa rppd w=1u l=38.42u
XRL18 lad17 lad18 vssa rppd w=1u l=38.42u
XRL19 lad18 lad19 vssa rppd w=1u l=38.42u
XRL20 lad19 lad20 vssa rppd w=1u l=38.42u
XRL21 lad20 lad21 vssa rppd w=1u l=38.42u
XRL22 lad21 lad22 vssa rppd w=1u l=38.42u
XRL23 lad22 lad23 vssa rppd w=1u l=38.42u
XRL24 lad23 lad24 vssa rppd w=1u l=38.42u
XRL25 lad24 lad25 vssa rppd w=1u l=38.42u
XRL26 lad25 lad26 vssa rppd w=1u l=38.42u
XRL27 lad26 lad27 vssa rppd w=1u l=38.42u
XRL28 lad27 vl vssa rppd w=1u l=38.42u
XRL29 vl lad29 vssa rppd w=1u l=38.42u
XRL30 lad29 lad30 vssa rppd w=1u l=38.42u
XRL31 lad30 lad31 vssa rppd w=1u l=38.42u
XRL32 lad31 lad32 vssa rppd w=1u l=38.42u
XRL33 lad32 lad33 vssa rppd w=1u l=38.42u
XRL34 lad33 lad34 vssa rppd w=1u l=38.42u
XRL35 lad34 lad35 vssa rppd w=1u l=38.42u
XRL36 lad35 lad36 vssa rppd w=1u l=38.42u
XRL37 lad36 lad37 vssa rppd w=1u l=38.42u
XRL38 lad37 lad38 vssa rppd w=1u l=38.42u
XRL39 lad38 lad39 vssa rppd w=1u l=38.42u
XRL40 lad39 lad40 vssa rppd w=1u l=38.42u
XRL41 lad40 lad41 vssa rppd w=1u l=38.42u
XRL42 lad41 lad42 vssa rppd w=1u l=38.42u
XRL43 lad42 lad43 vssa rppd w=1u l=38.42u
XRL44 lad43 lad44 vssa rppd w=1u l=38.42u
XRL45 lad44 lad45 vssa rppd w=1u l=38.42u
XRL46 lad45 lad46 vssa rppd w=1u l=38.42u
XRL47 lad46 lad47 vssa rppd w=1u l=38.42u
XRL48 lad47 lad48 vssa rppd w=1u l=38.42u
XRL49 lad48 lad49 vssa rppd w=1u l=38.42u
XRL50 lad49 lad50 vssa rppd w=1u l=38.42u
XRL51 lad50 lad51 vssa rppd w=1u l=38.42u
XRL52 lad51 lad52 vssa rppd w=1u l=38.42u
XRL53 lad52 foot vssa rppd w=1u l=38.42u
XMF foot ib vssa vssa sg13_hv_nmos w=40u l=1u ng=4   $ deep triode at 5 uA, about 1 mV drop, off with ib
XCH vh vssa cap_cmim w=26u l=26u                     $ 1 pF holds the tap against kickback
XCL vl vssa cap_cmim w=26u l=26u

* set current, vl across 13 units
XO1 ot ib vssa vssa sg13_hv_nmos w=2.5u l=2u ng=1    $ 5 uA tail
XO2 od vl ot vssa sg13_hv_nmos w=4u l=1u ng=1        $ input pair
XO3 ao x ot vssa sg13_hv_nmos w=4u l=1u ng=1
XO4 od od vdda vdda sg13_hv_pmos w=4u l=1u ng=1      $ mirror load
XO5 ao od vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XCC ao vssa cap_cmim w=18u l=18u                     $ 0.5 pF dominant pole
XO6 ao rdyn vssa vssa sg13_hv_nmos w=0.5u l=0.6u ng=1  $ holds the follower off without ib
XMS pb ao x vssa sg13_hv_nmos w=8u l=1u ng=2         $ follower, 19 uA
XRS1 x set1 vssa rppd w=1u l=18.6u  $ 4.9 k units, 63 k, trimmed for the comparator delay
XRS2 set1 set2 vssa rppd w=1u l=18.6u
XRS3 set2 set3 vssa rppd w=1u l=18.6u
XRS4 set3 set4 vssa rppd w=1u l=18.6u
XRS5 set4 set5 vssa rppd w=1u l=18.6u
XRS6 set5 set6 vssa rppd w=1u l=18.6u
XRS7 set6 set7 vssa rppd w=1u l=18.6u
XRS8 set7 set8 vssa rppd w=1u l=18.6u
XRS9 set8 set9 vssa rppd w=1u l=18.6u
XRS10 set9 set10 vssa rppd w=1u l=18.6u
XRS11 set10 set11 vssa rppd w=1u l=18.6u
XRS12 set11 set12 vssa rppd w=1u l=18.6u
XRS13 set12 vssa vssa rppd w=1u l=18.6u

* pmos mirror, low-voltage cascode
XP0 pa rdy vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1   $ off without ib
XP1 p1 pa vdda vdda sg13_hv_pmos w=20u l=2u ng=2     $ Vov about 0.1 V for headroom at the top of the ramp
XP2 pa pb p1 vdda sg13_hv_pmos w=20u l=1u ng=2
XRC1 pa pc vssa rppd w=1u l=19.08u                   $ 10 k, 0.19 V sets the cascode gate
XRC2 pc pb vssa rppd w=1u l=19.08u
XP3 p3 pa vdda vdda sg13_hv_pmos w=20u l=2u ng=2     $ charge source
XP4 pch pb p3 vdda sg13_hv_pmos w=20u l=1u ng=2
XP5 p5 pa vdda vdda sg13_hv_pmos w=20u l=2u ng=2     $ feeds the nmos mirror
XP6 na pb p5 vdda sg13_hv_pmos w=20u l=1u ng=2

* nmos mirror, low-voltage cascode
XN0 na rdyn vssa vssa sg13_hv_nmos w=0.5u l=0.6u ng=1  $ off without ib
XRN1 na nc1 vssa rppd w=1u l=19.08u                  $ 15 k, 0.29 V
XRN2 nc1 nc2 vssa rppd w=1u l=19.08u
XRN3 nc2 nb vssa rppd w=1u l=19.08u
XN2 nb na n2 vssa sg13_hv_nmos w=8u l=1u ng=2
XN1 n2 nb vssa vssa sg13_hv_nmos w=8u l=2u ng=2
XN3 n3 nb vssa vssa sg13_hv_nmos w=8u l=2u ng=2      $ discharge sink
XN4 tri na n4 vssa sg13_hv_nmos w=8u l=1u ng=2

* ramp switches
XSP tri g pch vdda sg13_hv_pmos w=10u l=0.5u ng=2    $ 15 mV at 19 uA
XSN n4 g n3 vssa sg13_hv_nmos w=4u l=0.6u ng=1       $ inside the cascode, so its gate drive does not depend on tri
XTP tri rdyn vssa vssa sg13_hv_nmos w=0.5u l=0.6u ng=1  $ parks tri at 0 V without ib

* upper threshold comparator
XH1 ht ib vssa vssa sg13_hv_nmos w=6u l=2u ng=1     $ 12 uA tail
XH2 hd vh ht vssa sg13_hv_nmos w=4u l=1u ng=1
XH3 ho tri ht vssa sg13_hv_nmos w=4u l=1u ng=1
XH4 hd hd vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XH5 ho hd vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XH6 h2 ho vdda vdda sg13_hv_pmos w=8u l=0.5u ng=1   $ twice the load, 12 uA at balance
XH7 h2 ib vssa vssa sg13_hv_nmos w=6u l=2u ng=1     $ 12 uA sink
XH8 ho rdy vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1
XH9 h2 rdyn vssa vssa sg13_hv_nmos w=0.5u l=0.6u ng=1
XH10 hb h2 vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XH11 hb h2 vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1

* lower threshold comparator
XK1 kt ib vssa vssa sg13_hv_nmos w=6u l=2u ng=1     $ 12 uA tail
XK2 kd tri kt vssa sg13_hv_nmos w=4u l=1u ng=1
XK3 ko vl kt vssa sg13_hv_nmos w=4u l=1u ng=1
XK4 kd kd vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XK5 ko kd vdda vdda sg13_hv_pmos w=4u l=1u ng=1
XK6 k2 ko vdda vdda sg13_hv_pmos w=8u l=0.5u ng=1   $ twice the load, 12 uA at balance
XK7 k2 ib vssa vssa sg13_hv_nmos w=6u l=2u ng=1     $ 12 uA sink
XK8 ko rdy vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1
XK9 k2 rdy vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1    $ minimum, only holds k2 against leakage
XK10 kb k2 vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XK11 kb k2 vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1

* set-reset latch, q high while charging
* Without ib, XK9 holds kb low and the latch powers down set. With both inputs released
* it could rest metastable, with every gate at mid-rail drawing crowbar current.
XQ1 q kb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XQ2 q qb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XQ3 q kb q1 vssa sg13_hv_nmos w=2u l=0.6u ng=1
XQ4 q1 qb vssa vssa sg13_hv_nmos w=2u l=0.6u ng=1
XQ5 qb hb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XQ6 qb q vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XQ7 qb hb q2 vssa sg13_hv_nmos w=2u l=0.6u ng=1
XQ8 q2 q vssa vssa sg13_hv_nmos w=2u l=0.6u ng=1
XG1 g q vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1      $ drives both ramp switches
XG2 g q vssa vssa sg13_hv_nmos w=2u l=0.6u ng=1

* capacitor bank, 8 fixed and 23 switched units of 2.06 pF
XFP fselb fsel vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
XFN fselb fsel vssa vssa sg13_hv_nmos w=0.5u l=0.6u ng=1
XCB1 tri vssa cap_cmim w=37u l=37u  $ 37 um square, same unit as C1
XCB2 tri vssa cap_cmim w=37u l=37u
XCB3 tri vssa cap_cmim w=37u l=37u
XCB4 tri vssa cap_cmim w=37u l=37u
XCB5 tri vssa cap_cmim w=37u l=37u
XCB6 tri vssa cap_cmim w=37u l=37u
XCB7 tri vssa cap_cmim w=37u l=37u
XCB8 tri vssa cap_cmim w=37u l=37u
XCB9 tri bank cap_cmim w=37u l=37u
XCB10 tri bank cap_cmim w=37u l=37u
XCB11 tri bank cap_cmim w=37u l=37u
XCB12 tri bank cap_cmim w=37u l=37u
XCB13 tri bank cap_cmim w=37u l=37u
XCB14 tri bank cap_cmim w=37u l=37u
XCB15 tri bank cap_cmim w=37u l=37u
XCB16 tri bank cap_cmim w=37u l=37u
XCB17 tri bank cap_cmim w=37u l=37u
XCB18 tri bank cap_cmim w=37u l=37u
XCB19 tri bank cap_cmim w=37u l=37u
XCB20 tri bank cap_cmim w=37u l=37u
XCB21 tri bank cap_cmim w=37u l=37u
XCB22 tri bank cap_cmim w=37u l=37u
XCB23 tri bank cap_cmim w=37u l=37u
XCB24 tri bank cap_cmim w=37u l=37u
XCB25 tri bank cap_cmim w=37u l=37u
XCB26 tri bank cap_cmim w=37u l=37u
XCB27 tri bank cap_cmim w=37u l=37u
XCB28 tri bank cap_cmim w=37u l=37u
XCB29 tri bank cap_cmim w=37u l=37u
XCB30 tri bank cap_cmim w=37u l=37u
XCB31 tri bank cap_cmim w=37u l=37u
XSB bank fselb vssa vssa sg13_hv_nmos w=20u l=0.6u ng=4  $ 110 ohm, small step at each turn
XWT tri vssa cparasitic c=40f                         $ tri routing

.ends carrier
