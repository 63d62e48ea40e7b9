* First-integrator OTA, fully differential folded cascode
.subckt ota inp inn outp outn ib vdda vssa

* bias reference and mirrors
XMB0 ib ib vssa vssa sg13_hv_nmos w=8u l=2u ng=1  ; 10 uA at about 0.2 V overdrive
XMT tail ib vssa vssa sg13_hv_nmos w=160u l=2u ng=16  ; 20x, 200 uA tail
XNS1 sinkn ib vssa vssa sg13_hv_nmos w=32u l=2u ng=4  ; 4x, 40 uA output branch
XNS2 sinkp ib vssa vssa sg13_hv_nmos w=32u l=2u ng=4  ; 4x, 40 uA output branch
XMBA pbias ib vssa vssa sg13_hv_nmos w=8u l=2u ng=1  ; 10 uA into the PMOS reference
XMBB pcref ib vssa vssa sg13_hv_nmos w=8u l=2u ng=1  ; 10 uA for the PMOS cascode bias
XPD pbias pbias vdda vdda sg13_hv_pmos w=7.2u l=1u ng=1  ; 1/10.7 of the fixed top source
XPB ncref pbias vdda vdda sg13_hv_pmos w=7.2u l=1u ng=1  ; 10 uA for the NMOS cascode bias

* cascode bias
XRPC vdda pcsrc vssa rppd w=1u l=155u  ; 40 k, 0.4 V across the top sources
XPCB pcref pcref pcsrc vdda sg13_hv_pmos w=10u l=1u ng=1  ; replica of the PMOS cascode at 1/4 current
XNCB ncref ncref ncsrc vssa sg13_hv_nmos w=4u l=1u ng=1  ; replica of the NMOS cascode at 1/4 current
XRNC ncsrc vssa vssa rppd w=1u l=136u  ; 35 k, 0.35 V across the sinks

* input pair
XM1 foldn inp tail vssa sg13_hv_nmos w=200u l=1u ng=20  ; gm about 1.5 mS at 100 uA
XM2 foldp inn tail vssa sg13_hv_nmos w=200u l=1u ng=20  ; gm about 1.5 mS at 100 uA

* folding sources
XP1 foldn pbias vdda vdda sg13_hv_pmos w=77u l=1u ng=8  ; 107 uA fixed, CMFB makes up the rest
XP2 foldp pbias vdda vdda sg13_hv_pmos w=77u l=1u ng=8  ; 107 uA fixed, CMFB makes up the rest
XP3 foldn pcm vdda vdda sg13_hv_pmos w=21.6u l=1u ng=2  ; 30 uA from the CMFB
XP4 foldp pcm vdda vdda sg13_hv_pmos w=21.6u l=1u ng=2  ; 30 uA from the CMFB

* cascodes
XPC1 outn pcref foldn vdda sg13_hv_pmos w=40u l=1u ng=4  ; 40 uA, low overdrive for output swing
XPC2 outp pcref foldp vdda sg13_hv_pmos w=40u l=1u ng=4  ; 40 uA, low overdrive for output swing
XNC1 outn ncref sinkn vssa sg13_hv_nmos w=16u l=1u ng=2  ; 40 uA
XNC2 outp ncref sinkp vssa sg13_hv_nmos w=16u l=1u ng=2  ; 40 uA

* common-mode reference
XRT vdda vref vssa rppd w=1u l=900u  ; 232 k
XRB vref refsw vssa rppd w=1u l=1008u  ; 260 k, 1.40 V of 2.65 V
XNR refsw ib vssa vssa sg13_hv_nmos w=40u l=0.6u ng=4  ; below 1 k, cuts the divider with the bias
XCR vref vssa cap_cmim w=26u l=26u  ; 1 pF filter

* CMFB
XQ1 vdda outp cmt1 vssa sg13_hv_nmos w=4u l=2u ng=1  ; 0.3 V overdrive for +-0.4 V swing
XQ2 pcm vref cmt1 vssa sg13_hv_nmos w=4u l=2u ng=1
XQ3 vdda outn cmt2 vssa sg13_hv_nmos w=4u l=2u ng=1
XQ4 pcm vref cmt2 vssa sg13_hv_nmos w=4u l=2u ng=1
XQT1 cmt1 ib vssa vssa sg13_hv_nmos w=16u l=2u ng=2  ; 20 uA
XQT2 cmt2 ib vssa vssa sg13_hv_nmos w=16u l=2u ng=2  ; 20 uA
XPCM pcm pcm vdda vdda sg13_hv_pmos w=14.4u l=1u ng=2  ; 20 uA, mirrors 1:1.5 into each side

* outputs low without bias
XPU off ib vdda vdda sg13_hv_pmos w=1u l=20u ng=1  ; weak pull-up, about 1 uA while biased
XPN off ib vssa vssa sg13_hv_nmos w=10u l=0.6u ng=1  ; overrides the pull-up at 10 uA bias
XOP outp off vssa vssa sg13_hv_nmos w=2u l=0.6u ng=1
XON outn off vssa vssa sg13_hv_nmos w=2u l=0.6u ng=1

.ends ota
