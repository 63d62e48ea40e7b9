* Idle power from both supplies at zero input
.include ../cells/channel.spice
.include board.spice
.include pins.spice

* Channel transients run at reltol 1e-3 with KLU and a 10 ns step.
.option reltol=1e-3 klu

* Only what the measurement reads is kept: every node of the channel costs about 30 MB per simulated us.
.save v(xboard.xchip.tri) v(levels) v(vbat) i(vbat) v(vana) i(vana)

.param period={fsel > 0.5 ? 1/580k : 1/150k}
.param settle=60u
.param stop={settle + 46*period}

vbat vbat 0 {vddh}
vinp inp_src 0 1.325
vinn inn_src 0 1.325
ven en_src 0 pwl(0 0 1u 0 1.1u {vdd})
vlevels levels 0 {0.66*vdd}

.tran 10n {stop} 0 10n

.control
run
let sim_us = 1e6*time[length(time) - 1]
echo "sim_us = $&sim_us"
let middle = v(levels)[0]
let supply = -(v(vbat)*i(vbat) + v(vana)*i(vana))
meas tran start when v(xboard.xchip.tri)=$&middle rise=1 td=60u
meas tran finish when v(xboard.xchip.tri)=$&middle rise=41 td=60u
meas tran power avg supply from=$&start to=$&finish
let power_mw = 1e3*power
echo "power_mw = $&power_mw"
.endc
.end
