* awabridge PWM comparator with feedforward sum
.subckt comparator inp inn ffp ffn out ib vdda vssa

* bias and ready detect
XB0 ib ib vssa vssa sg13_hv_nmos w=10u l=2u ng=2         $ 10 uA diode, low Vov for the tails
XRD vdda rdyn vssa rppd w=0.5u l=1946u                   $ 1 Meg weak pull-up, 2.6 uA once ib flows
XMD rdyn ib vssa vssa sg13_hv_nmos w=5u l=2u ng=1        $ sinks up to 5 uA, beats the pull-up
XIRP rdy rdyn vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1     $ minimum logic
XIRN rdy rdyn vssa vssa sg13_hv_nmos w=0.5u l=0.6u ng=1

* cascode bias, vcp 0.3 V under vbp
XPB vbp vbp vdda vdda sg13_hv_pmos w=16u l=1u ng=2        $ 10 uA, one fifth of a folding source
XRB1 vbp rb1 vssa rppd w=1u l=38.42u                     $ 30 k in three 10 k units
XRB2 rb1 rb2 vssa rppd w=1u l=38.42u
XRB3 rb2 vcp vssa rppd w=1u l=38.42u
XNB vcp ib vssa vssa sg13_hv_nmos w=10u l=2u ng=2        $ 10 uA
XPU vbp rdy vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1     $ folding sources off without ib

* main pair, split tails with 15 k between the sources
XT1 s1 ib vssa vssa sg13_hv_nmos w=12u l=2u ng=2         $ 12 uA each, Vds near 0.2 V at 1.05 V input and -40 C
XT2 s2 ib vssa vssa sg13_hv_nmos w=12u l=2u ng=2
XR1A s1 r1 vssa rppd w=1u l=38.42u                       $ 15 k, linear to about 0.25 V differential
XR1B r1 s2 vssa rppd w=1u l=19.08u
XM1 fb inp s1 vssa sg13_hv_nmos w=10u l=1u ng=2          $ weak inversion, 0.36 mS
XM2 fa inn s2 vssa sg13_hv_nmos w=10u l=1u ng=2

* feedforward pair, same devices with 2 x 15 k + 2/gm between the sources for half the transconductance
XT3 s3 ib vssa vssa sg13_hv_nmos w=12u l=2u ng=2
XT4 s4 ib vssa vssa sg13_hv_nmos w=12u l=2u ng=2
XR2 s3 r2 vssa rppd w=1u l=38.42u
XR3 r2 r3 vssa rppd w=1u l=38.42u
XR4 r3 r4 vssa rppd w=1u l=38.42u
XR5 r4 s4 vssa rppd w=1u l=27.2u                         $ 7 k stands for 2/gm of the main pair
XM3 fb ffp s3 vssa sg13_hv_nmos w=10u l=1u ng=2
XM4 fa ffn s4 vssa sg13_hv_nmos w=10u l=1u ng=2

* folding sources and cascodes
XPF1 fa vbp vdda vdda sg13_hv_pmos w=80u l=1u ng=8       $ 50 uA, above both pairs on one side, Vov 0.25 V
XPF2 fb vbp vdda vdda sg13_hv_pmos w=80u l=1u ng=8
XPC1 oa vcp fa vdda sg13_hv_pmos w=16u l=0.5u ng=2       $ 26 uA at balance, kept small to load ob lightly
XPC2 ob vcp fb vdda sg13_hv_pmos w=16u l=0.5u ng=2
XWF1 fa vssa cparasitic c=10f
XWF2 fb vssa cparasitic c=10f

* output mirror
XN1 oa oa m1 vssa sg13_hv_nmos w=8u l=1u ng=1          $ stacked diodes, cascode removes the Vds error at the trip point
XN2 m1 m1 vssa vssa sg13_hv_nmos w=8u l=1u ng=1
XN3 ob oa m2 vssa sg13_hv_nmos w=8u l=1u ng=1
XN4 m2 m1 vssa vssa sg13_hv_nmos w=8u l=1u ng=1
XNO ob rdyn vssa vssa sg13_hv_nmos w=0.5u l=0.6u ng=1    $ output low without ib
XWO ob vssa cparasitic c=5f

* transimpedance stage and buffer
XI1H h1 rdyn vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1      $ header, cut without ib
XI1P o1 ob h1 vdda sg13_hv_pmos w=1u l=1u ng=1            $ weak, about 15 uA while it sits at its threshold
XI1D o1 rdyn vssa vssa sg13_hv_nmos w=0.5u l=0.6u ng=1    $ holds o1 low with ob, so the feedback resistor carries no current
XI1N o1 ob vssa vssa sg13_hv_nmos w=0.5u l=1u ng=1
XRF ob o1 vssa rppd w=0.5u l=387u                        $ 200 k pulls ob back toward the threshold, so a small overdrive does not have to slew it from a rail
XI2P o2 o1 vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1
XI2N o2 o1 vssa vssa sg13_hv_nmos w=2u l=0.6u ng=1
XI3P out o2 vdda vdda sg13_hv_pmos w=12u l=0.5u ng=2      $ 0.1 pF half-bridge input in about 1 ns
XI3N out o2 vssa vssa sg13_hv_nmos w=6u l=0.6u ng=1
XWT out vssa cparasitic c=20f

.ends comparator
