* Bias mirror and enable sequencer
.subckt bias ibias en ib_ota ib_gmc ib_car ib_cmpa ib_cmpb ib_rail ib_hba ib_hbb bon run vdda vssa

* reference diode
XMref ibias ibias vssa vssa sg13_hv_nmos w=4u l=4u ng=1 $ about 1.0 V at 10 uA, long for matching

* NMOS copies, gated by bon
XMcopy1 nd1 ibias vssa vssa sg13_hv_nmos w=4u l=4u ng=1 $ copy for the PMOS master
XMgate1 pg bon nd1 vssa sg13_hv_nmos w=4u l=0.6u ng=1 $ series switch, small drop
XMcopy2 nd2 ibias vssa vssa sg13_hv_nmos w=4u l=4u ng=1 $ copy for the cascode bias
XMgate2 pc bon nd2 vssa sg13_hv_nmos w=4u l=0.6u ng=1 $ series switch, small drop

* PMOS master, wide-swing cascode
XMpm xm pg vdda vdda sg13_hv_pmos w=8u l=2u ng=1 $ same as each output source
XMpmc pg pc xm vdda sg13_hv_pmos w=8u l=1u ng=1 $ cascode, same as outputs
XMpb pc pc vdda vdda sg13_hv_pmos w=1.5u l=2u ng=1 $ weak diode sets the cascode gate about 0.3 V lower

* off state pulls both gates to the rail
XMpgoff pg bon vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 $ leakage only
XMpcoff pc bon vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 $ leakage only

* outputs, 10 uA each
XMo1 x1 pg vdda vdda sg13_hv_pmos w=8u l=2u ng=1 $ 10 uA source
XMo1c ib_ota pc x1 vdda sg13_hv_pmos w=8u l=1u ng=1 $ cascode for output resistance
XMo2 x2 pg vdda vdda sg13_hv_pmos w=8u l=2u ng=1 $ 10 uA source
XMo2c ib_gmc pc x2 vdda sg13_hv_pmos w=8u l=1u ng=1 $ cascode
XMo3 x3 pg vdda vdda sg13_hv_pmos w=8u l=2u ng=1 $ 10 uA source
XMo3c ib_car pc x3 vdda sg13_hv_pmos w=8u l=1u ng=1 $ cascode
XMo4 x4 pg vdda vdda sg13_hv_pmos w=8u l=2u ng=1 $ 10 uA source
XMo4c ib_cmpa pc x4 vdda sg13_hv_pmos w=8u l=1u ng=1 $ cascode
XMo5 x5 pg vdda vdda sg13_hv_pmos w=8u l=2u ng=1 $ 10 uA source
XMo5c ib_cmpb pc x5 vdda sg13_hv_pmos w=8u l=1u ng=1 $ cascode
XMo6 x6 pg vdda vdda sg13_hv_pmos w=8u l=2u ng=1 $ 10 uA source
XMo6c ib_rail pc x6 vdda sg13_hv_pmos w=8u l=1u ng=1 $ cascode
XMo7 x7 pg vdda vdda sg13_hv_pmos w=8u l=2u ng=1 $ 10 uA source
XMo7c ib_hba pc x7 vdda sg13_hv_pmos w=8u l=1u ng=1 $ cascode
XMo8 x8 pg vdda vdda sg13_hv_pmos w=8u l=2u ng=1 $ 10 uA source
XMo8c ib_hbb pc x8 vdda sg13_hv_pmos w=8u l=1u ng=1 $ cascode

* enable input buffer
XMi1n enb en vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1 $ minimum logic
XMi1p enb en vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 $ minimum logic
XMi2n enbuf enb vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1 $ minimum logic
XMi2p enbuf enb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 $ minimum logic

* RC delay, both directions
Xrd enbuf dly vssa rppd w=0.5u l=2800u $ 5.6 k squares, 1.46 Meg
Xcd dly vssa cap_cmim w=100u l=100u $ 15 pF, RC near 22 us
Xpd dly vssa cparasitic c=20f $ wire on the slow node

* Schmitt trigger on the slow ramp
XMs1n sn dly vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1 $ lower stack
XMs2n dlyn dly sn vssa sg13_hv_nmos w=1u l=0.6u ng=1 $ upper stack
XMs3n vdda dlyn sn vssa sg13_hv_nmos w=1u l=0.6u ng=1 $ feedback sets the upper threshold
XMs1p sp dly vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 $ upper stack
XMs2p dlyn dly sp vdda sg13_hv_pmos w=2u l=0.5u ng=1 $ lower stack
XMs3p vssa dlyn sp vdda sg13_hv_pmos w=2u l=0.5u ng=1 $ feedback sets the lower threshold
XMs4n dlyd dlyn vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1 $ minimum logic
XMs4p dlyd dlyn vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 $ minimum logic

* bon = en or delayed en
XMo_n1 bonn enbuf vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1 $ NOR pull-down
XMo_n2 bonn dlyd vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1 $ NOR pull-down
XMo_p1 bonm enbuf vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1 $ NOR series pull-up
XMo_p2 bonn dlyd bonm vdda sg13_hv_pmos w=4u l=0.5u ng=1 $ NOR series pull-up
XMbn bon bonn vssa vssa sg13_hv_nmos w=4u l=0.6u ng=1 $ drives the switches here and in the rail
XMbp bon bonn vdda vdda sg13_hv_pmos w=8u l=0.5u ng=1 $ drives the switches here and in the rail

* run = en and delayed en
XMa_n1 runn enbuf ram vssa sg13_hv_nmos w=2u l=0.6u ng=1 $ NAND series pull-down
XMa_n2 ram dlyd vssa vssa sg13_hv_nmos w=2u l=0.6u ng=1 $ NAND series pull-down
XMa_p1 runn enbuf vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 $ NAND pull-up
XMa_p2 runn dlyd vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 $ NAND pull-up
XMrn run runn vssa vssa sg13_hv_nmos w=4u l=0.6u ng=1 $ drives both half-bridges
XMrp run runn vdda vdda sg13_hv_pmos w=8u l=0.5u ng=1 $ drives both half-bridges
.ends bias
