* Second integrator, rppd-degenerated gm-C with its own CMFB
.subckt gmc inp inn outp outn ib fsel run vdda vssa

* bias reference and mirrors
XMB0 ib ib vssa vssa sg13_hv_nmos w=16u l=2u ng=2  ; 10 uA at 0.15 V overdrive
XMT1 s1 ib vssa vssa sg13_hv_nmos w=16u l=2u ng=2  ; 10 uA, low Vdsat for the 1.05 V input low
XMT2 s2 ib vssa vssa sg13_hv_nmos w=16u l=2u ng=2  ; 10 uA
XMBC pcref ib vssa vssa sg13_hv_nmos w=8u l=2u ng=1  ; 5 uA for the PMOS cascode bias

* cascode bias
XRPC vdda pcsrc vssa rppd w=1u l=194u  ; 50 k, 0.25 V across the loads
XPCB pcref pcref pcsrc vdda sg13_hv_pmos w=20u l=1u ng=2  ; replica of the cascode at half current

* degenerated input pair
XM1 outn inp s1 vssa sg13_hv_nmos w=40u l=1u ng=4  ; weak inversion, 2/gm near 7 k
XM2 outp inn s2 vssa sg13_hv_nmos w=40u l=1u ng=4  ; weak inversion, 2/gm near 7 k
XRD s1 s2 vssa rppd w=1u l=792u  ; 204 k, the pair adds about 44 k for tau2

* loads
XL1 dn pl vdda vdda sg13_hv_pmos w=20u l=2u ng=2  ; 10 uA, small gate area keeps the CMFB pole high
XL2 dp pl vdda vdda sg13_hv_pmos w=20u l=2u ng=2  ; 10 uA
XC1 outn pcref dn vdda sg13_hv_pmos w=40u l=1u ng=4  ; weak inversion keeps the output up to VDDA - 0.3 V
XC2 outp pcref dp vdda sg13_hv_pmos w=40u l=1u ng=4

* C2 bank, 8 units fixed and 23 switched
XIFP fselb fsel vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XIFN fselb fsel vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1
XCA outp outn cap_cmim w=37u l=37u m=8  ; 2.06 pF unit, same as C1
XCB c2 outn cap_cmim w=37u l=37u m=23
XFN outp fselb c2 vssa sg13_hv_nmos w=10u l=0.6u ng=1  ; 1 k, zero far above the carrier
XFP outp fsel c2 vdda sg13_hv_pmos w=20u l=0.5u ng=2
XKN c2 fsel outn vssa sg13_hv_nmos w=2u l=0.6u ng=1  ; shorts the idle bank so it never floats
XKP c2 fselb outn vdda sg13_hv_pmos w=4u l=0.5u ng=1

* integrator reset while run is low
XIRP runb run vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XIRN runb run vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1
XRN outp runb outn vssa sg13_hv_nmos w=4u l=0.6u ng=1  ; clears C2 within 1 us
XRP outp run outn vdda sg13_hv_pmos w=8u l=0.5u ng=1

* common-mode reference
XRT vdda vref vssa rppd w=1u l=648u  ; 167 k
XRB vref refsw vssa rppd w=1u l=1260u  ; 325 k, 1.75 V of 2.65 V
XNR refsw ib vssa vssa sg13_hv_nmos w=40u l=0.6u ng=4  ; cuts the divider with the bias
XCR vref vssa cap_cmim w=26u l=26u  ; 1 pF filter

* CMFB, degenerated pairs for the +-0.5 V output swing
XQA1 vdda outp qa1 vssa sg13_hv_nmos w=4u l=2u ng=1
XQA2 pl vref qa2 vssa sg13_hv_nmos w=4u l=2u ng=1
XRQA qa1 qa2 vssa rppd w=0.5u l=970u  ; 500 k, sets the CM loop crossover near 2 MHz
XQTA1 qa1 ib vssa vssa sg13_hv_nmos w=6.4u l=2u ng=1  ; 4 uA
XQTA2 qa2 ib vssa vssa sg13_hv_nmos w=6.4u l=2u ng=1  ; 4 uA
XQB1 vdda outn qb1 vssa sg13_hv_nmos w=4u l=2u ng=1
XQB2 pl vref qb2 vssa sg13_hv_nmos w=4u l=2u ng=1
XRQB qb1 qb2 vssa rppd w=0.5u l=970u  ; 500 k
XQTB1 qb1 ib vssa vssa sg13_hv_nmos w=6.4u l=2u ng=1  ; 4 uA
XQTB2 qb2 ib vssa vssa sg13_hv_nmos w=6.4u l=2u ng=1  ; 4 uA
XLD pl pl vdda vdda sg13_hv_pmos w=16u l=2u ng=2  ; 8 uA, mirrors 1:1.25 into the loads

* outputs low without bias
XPU off ib vdda vdda sg13_hv_pmos w=1u l=20u ng=1  ; weak pull-up, about 1 uA while biased
XPN off ib vssa vssa sg13_hv_nmos w=10u l=0.6u ng=1
XOP outp off vssa vssa sg13_hv_nmos w=2u l=0.6u ng=1
XON outn off vssa vssa sg13_hv_nmos w=2u l=0.6u ng=1

.ends gmc
