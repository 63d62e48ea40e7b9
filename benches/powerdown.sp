* Battery current in power-down with the divider running
.include ../cells/channel.spice
.include board.spice
.include pins.spice

vbat vbat 0 {vddh}
vinp inp_src 0 1.325
vinn inn_src 0 1.325
ven en_src 0 0

* One phase, power-down, for the stress bench that reads the same run
vphase phase 0 1

.tran 100n 60u 0 200n
.meas tran ibattery avg i(vbat) from=40u to=60u
.meas tran ianalog avg i(vana) from=40u to=60u
.meas tran ivddh_ua param='-1e6*ibattery'
.meas tran ivdda_ua param='-1e6*ianalog'
.end
