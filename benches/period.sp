* Simulation cost of the channel: a fixed count of carrier periods after enable
.include ../cells/channel.spice
.include board.spice
.include pins.spice

* Channel transients run at reltol 1e-3 with KLU and a 10 ns step.
.option reltol=1e-3 klu

* Only what the measurement reads is kept: every node of the channel costs about 30 MB per simulated us.
.save v(spk_p) v(spk_m) v(xboard.xchip.tri) v(levels)

* The run is timed from the analysis time that ngspice prints at its end, and window_us gives
* the length of the nine whole carrier periods that follow the 30 us enable sequence.
.param period={fsel > 0.5 ? 1/580k : 1/150k}
.param stop={30u + 10*period}

vbat vbat 0 {vddh}
vinp inp_src 0 1.45
vinn inn_src 0 1.2
ven en_src 0 pwl(0 0 1u 0 1.1u {vdd})
vlevels levels 0 {0.66*vdd}

.tran 10n {stop} 0 10n

.control
run
let sim_us = 1e6*time[length(time) - 1]
echo "sim_us = $&sim_us"
rusage all
let middle = v(levels)[0]
meas tran first when v(xboard.xchip.tri)=$&middle rise=1 td=30u
meas tran last when v(xboard.xchip.tri)=$&middle rise=10 td=30u
let window_us = 1e6*(last - first)
let out = v(spk_p) - v(spk_m)
wrdata channel.txt out
echo "window_us = $&window_us"
.endc
.end
