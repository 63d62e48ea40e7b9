* awabridge channel: blocks, on-chip routing and wire loads
.subckt channel inp inn outp outn en fsel g1 g0 ibias vddh vssh vdda vssa

* Bias, supplies and cascode levels
xbias ibias en ib_ota ib_gmc ib_car ib_cmpa ib_cmpb ib_rail ib_hba ib_hbb bon run vdda vssa bias
xdivider vcn_off vcp_off vddh vssh divider
xrail ib_rail bon vfl vcn_on vcp_on vdda vssa vddh vssh rail

* Loop filter
xnetwork inp inn outp outn sp sn o1p o1n g1 g0 fsel run vdda vssa network
xota sp sn o1p o1n ib_ota vdda vssa ota
xgmc o1p o1n o2p o2n ib_gmc fsel run vdda vssa gmc

* Modulator
xcarrier tri ib_car fsel vdda vssa carrier
xcompa o2p tri o1p o1n pwm_a ib_cmpa vdda vssa comparator
xcompb o2n tri o1n o1p pwm_b ib_cmpb vdda vssa comparator

* Bridge
xbridgea pwm_a run bon out_a ib_hba vfl vcn_on vcp_on vcn_off vcp_off vdda vssa vddh_a vssh_a halfbridge
xbridgeb pwm_b run bon out_b ib_hbb vfl vcn_on vcp_on vcn_off vcp_off vdda vssa vddh_b vssh_b halfbridge

* Routing resistance of the power paths, estimated
* Magic extracts capacitance only, so each power path keeps 30 mohm here.
rvddh_a vddh vddh_a 30m
rvddh_b vddh vddh_b 30m
rvssh_a vssh vssh_a 30m
rvssh_b vssh vssh_b 30m
rout_a out_a outp 30m
rout_b out_b outn 30m

* Wire loads between blocks, estimated
xw_o1p o1p vssa cparasitic c=100f
xw_o1n o1n vssa cparasitic c=100f
xw_o2p o2p vssa cparasitic c=80f
xw_o2n o2n vssa cparasitic c=80f
xw_tri tri vssa cparasitic c=150f
xw_pwma pwm_a vssa cparasitic c=100f
xw_pwmb pwm_b vssa cparasitic c=100f
xw_vfl vfl vssh cparasitic c=300f
.ends channel
