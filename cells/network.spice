* Input and feedback resistors, C1 bank and common-mode capacitors of the first integrator
.subckt network inp inn outp outn sp sn o1p o1n g1 g0 fsel run vdda vssa

* gain decode
XIG1P g1b g1 vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XIG1N g1b g1 vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1
XIG0P g0b g0 vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XIG0N g0b g0 vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1

* one-hot gain selects
XS3PA s3m g1b vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1
XS3PB sel3 g0b s3m vdda sg13_hv_pmos w=4u l=0.5u ng=1
XS3NA sel3 g1b vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1
XS3NB sel3 g0b vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1
XS3IP sel3b sel3 vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XS3IN sel3b sel3 vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1

XS2PA s2m g1b vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1
XS2PB sel2 g0 s2m vdda sg13_hv_pmos w=4u l=0.5u ng=1
XS2NA sel2 g1b vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1
XS2NB sel2 g0 vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1
XS2IP sel2b sel2 vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XS2IN sel2b sel2 vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1

XS1PA s1m g1 vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1
XS1PB sel1 g0b s1m vdda sg13_hv_pmos w=4u l=0.5u ng=1
XS1NA sel1 g1 vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1
XS1NB sel1 g0b vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1
XS1IP sel1b sel1 vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XS1IN sel1b sel1 vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1

XS0PA s0m g1 vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1
XS0PB sel0 g0 s0m vdda sg13_hv_pmos w=4u l=0.5u ng=1
XS0NA sel0 g1 vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1
XS0NB sel0 g0 vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1
XS0IP sel0b sel0 vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XS0IN sel0b sel0 vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1

* carrier select
XIFP fselb fsel vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XIFN fselb fsel vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1

* feedback string P, 12 units of 33.3 k
XRFP1 outn fp1 vssa rppd w=2u l=257.7u  ; 2 x 257.7 squares, 33.3 k unit shared by every string
XRFP2 fp1 fp2 vssa rppd w=2u l=257.7u
XRFP3 fp2 fp3 vssa rppd w=2u l=257.7u
XRFP4 fp3 fp4 vssa rppd w=2u l=257.7u
XRFP5 fp4 fp5 vssa rppd w=2u l=257.7u
XRFP6 fp5 fp6 vssa rppd w=2u l=257.7u
XRFP7 fp6 fp7 vssa rppd w=2u l=257.7u
XRFP8 fp7 fp8 vssa rppd w=2u l=257.7u
XRFP9 fp8 fp9 vssa rppd w=2u l=257.7u
XRFP10 fp9 fp10 vssa rppd w=2u l=257.7u
XRFP11 fp10 fp11 vssa rppd w=2u l=257.7u
XRFP12 fp11 sp vssa rppd w=2u l=257.7u

* input string P, taps at 4, 6, 8 and 12 units
XRIP1 inp rp1 vssa rppd w=2u l=257.7u
XRIP2 rp1 rp2 vssa rppd w=2u l=257.7u
XRIP3 rp2 rp3 vssa rppd w=2u l=257.7u
XRIP4 rp3 tp3 vssa rppd w=2u l=257.7u
XRIP5 tp3 rp5 vssa rppd w=2u l=257.7u
XRIP6 rp5 tp2 vssa rppd w=2u l=257.7u
XRIP7 tp2 rp7 vssa rppd w=2u l=257.7u
XRIP8 rp7 tp1 vssa rppd w=2u l=257.7u
XRIP9 tp1 rp9 vssa rppd w=2u l=257.7u
XRIP10 rp9 rp10 vssa rppd w=2u l=257.7u
XRIP11 rp10 rp11 vssa rppd w=2u l=257.7u
XRIP12 rp11 tp0 vssa rppd w=2u l=257.7u

* gain switches P at the virtual ground
XGP3N tp3 sel3 sp vssa sg13_hv_nmos w=20u l=0.6u ng=2  ; below 400 ohm, 0.3 % of the 133 k input resistor
XGP3P tp3 sel3b sp vdda sg13_hv_pmos w=40u l=0.5u ng=4
XGP2N tp2 sel2 sp vssa sg13_hv_nmos w=20u l=0.6u ng=2
XGP2P tp2 sel2b sp vdda sg13_hv_pmos w=40u l=0.5u ng=4
XGP1N tp1 sel1 sp vssa sg13_hv_nmos w=20u l=0.6u ng=2
XGP1P tp1 sel1b sp vdda sg13_hv_pmos w=40u l=0.5u ng=4
XGP0N tp0 sel0 sp vssa sg13_hv_nmos w=20u l=0.6u ng=2
XGP0P tp0 sel0b sp vdda sg13_hv_pmos w=40u l=0.5u ng=4

* feedback string N, 12 units of 33.3 k
XRFN1 outp fn1 vssa rppd w=2u l=257.7u  ; 2 x 257.7 squares, 33.3 k unit shared by every string
XRFN2 fn1 fn2 vssa rppd w=2u l=257.7u
XRFN3 fn2 fn3 vssa rppd w=2u l=257.7u
XRFN4 fn3 fn4 vssa rppd w=2u l=257.7u
XRFN5 fn4 fn5 vssa rppd w=2u l=257.7u
XRFN6 fn5 fn6 vssa rppd w=2u l=257.7u
XRFN7 fn6 fn7 vssa rppd w=2u l=257.7u
XRFN8 fn7 fn8 vssa rppd w=2u l=257.7u
XRFN9 fn8 fn9 vssa rppd w=2u l=257.7u
XRFN10 fn9 fn10 vssa rppd w=2u l=257.7u
XRFN11 fn10 fn11 vssa rppd w=2u l=257.7u
XRFN12 fn11 sn vssa rppd w=2u l=257.7u

* input string N, taps at 4, 6, 8 and 12 units
XRIN1 inn rn1 vssa rppd w=2u l=257.7u
XRIN2 rn1 rn2 vssa rppd w=2u l=257.7u
XRIN3 rn2 rn3 vssa rppd w=2u l=257.7u
XRIN4 rn3 tn3 vssa rppd w=2u l=257.7u
XRIN5 tn3 rn5 vssa rppd w=2u l=257.7u
XRIN6 rn5 tn2 vssa rppd w=2u l=257.7u
XRIN7 tn2 rn7 vssa rppd w=2u l=257.7u
XRIN8 rn7 tn1 vssa rppd w=2u l=257.7u
XRIN9 tn1 rn9 vssa rppd w=2u l=257.7u
XRIN10 rn9 rn10 vssa rppd w=2u l=257.7u
XRIN11 rn10 rn11 vssa rppd w=2u l=257.7u
XRIN12 rn11 tn0 vssa rppd w=2u l=257.7u

* gain switches N at the virtual ground
XGN3N tn3 sel3 sn vssa sg13_hv_nmos w=20u l=0.6u ng=2  ; below 400 ohm, 0.3 % of the 133 k input resistor
XGN3P tn3 sel3b sn vdda sg13_hv_pmos w=40u l=0.5u ng=4
XGN2N tn2 sel2 sn vssa sg13_hv_nmos w=20u l=0.6u ng=2
XGN2P tn2 sel2b sn vdda sg13_hv_pmos w=40u l=0.5u ng=4
XGN1N tn1 sel1 sn vssa sg13_hv_nmos w=20u l=0.6u ng=2
XGN1P tn1 sel1b sn vdda sg13_hv_pmos w=40u l=0.5u ng=4
XGN0N tn0 sel0 sn vssa sg13_hv_nmos w=20u l=0.6u ng=2
XGN0P tn0 sel0b sn vdda sg13_hv_pmos w=40u l=0.5u ng=4

* C1 P, 8 units fixed and 23 switched
XC1PA sp o1n cap_cmim w=37u l=37u m=8  ; 2.06 pF unit, 16.5 pF
XC1PB c1p o1n cap_cmim w=37u l=37u m=23
XFPN sp fselb c1p vssa sg13_hv_nmos w=20u l=0.6u ng=2  ; 5 ns with the 47 pF bank
XFPP sp fsel c1p vdda sg13_hv_pmos w=40u l=0.5u ng=4
XKPN c1p fsel o1n vssa sg13_hv_nmos w=2u l=0.6u ng=1  ; shorts the idle bank to its bottom plate, so it never floats
XKPP c1p fselb o1n vdda sg13_hv_pmos w=4u l=0.5u ng=1

* C1 N, 8 units fixed and 23 switched
XC1NA sn o1p cap_cmim w=37u l=37u m=8  ; 2.06 pF unit, 16.5 pF
XC1NB c1n o1p cap_cmim w=37u l=37u m=23
XFNN sn fselb c1n vssa sg13_hv_nmos w=20u l=0.6u ng=2  ; 5 ns with the 47 pF bank
XFNP sn fsel c1n vdda sg13_hv_pmos w=40u l=0.5u ng=4
XKNN c1n fsel o1p vssa sg13_hv_nmos w=2u l=0.6u ng=1
XKNP c1n fselb o1p vdda sg13_hv_pmos w=4u l=0.5u ng=1

* integrator reset
* C1 is shorted while run is low, so the OTA follows at its common mode and the loop starts
* from zero when the bridge starts switching, with no wind-up from the held outputs.
XIRP runb run vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XIRN runb run vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1
XRPN sp runb o1n vssa sg13_hv_nmos w=4u l=0.6u ng=1  ; about 2 k, clears 64 pF within 1 us
XRPP sp run o1n vdda sg13_hv_pmos w=8u l=0.5u ng=1
XRNN sn runb o1p vssa sg13_hv_nmos w=4u l=0.6u ng=1
XRNP sn run o1p vdda sg13_hv_pmos w=8u l=0.5u ng=1

* common-mode capacitors
XCMP sp vssa cap_cmim w=163u l=163u  ; 40 pF
XCMN sn vssa cap_cmim w=163u l=163u  ; 40 pF

.ends network
