* Closed-loop gain from the mean differential output at +-50 % full-scale DC input
.include ../cells/channel.spice
.include board.spice
.include pins.spice

* Channel transients run at reltol 1e-3 with KLU and a 10 ns step.
.option reltol=1e-3 klu

* Only what the measurement reads is kept: every node of the channel costs about 30 MB per simulated us.
.save v(spk_p) v(spk_m) v(xboard.xchip.tri) v(levels) v(first_mark) v(flip_mark) v(second_mark) v(expect)

* Each polarity settles 50 us and is averaged over 8 carrier periods, counted on the carrier itself.
* Eight periods of the slowest carrier (16 % under nominal at the slow corner) still end before the
* input steps, which 10 did not.
.param gain={gsel == 3 ? 3 : 1 + 0.5*gsel}
.param period={fsel > 0.5 ? 1/580k : 1/150k}
.param settle=75u
.param flip={settle + 11.5*period}
.param stop={flip + 51u + 11.5*period}

vbat vbat 0 {vddh}
vinp inp_src 0 pwl(0 1.575 {flip} 1.575 {flip + 1u} 1.075)
vinn inn_src 0 pwl(0 1.075 {flip} 1.075 {flip + 1u} 1.575)
ven en_src 0 pwl(0 0 1u 0 1.1u {vdd})
vlevels levels 0 {0.66*vdd}
vfirst first_mark 0 {settle}
vflip flip_mark 0 {flip}
vsecond second_mark 0 {flip + 51u}
vexpect expect 0 {gain}

.tran 10n {stop} 0 10n

.control
run
let sim_us = 1e6*time[length(time) - 1]
echo "sim_us = $&sim_us"
let middle = v(levels)[0]
let first = v(first_mark)[0]
let second = v(second_mark)[0]
let out = v(spk_p) - v(spk_m)
meas tran start_pos when v(xboard.xchip.tri)=$&middle rise=1 td=$&first
meas tran stop_pos when v(xboard.xchip.tri)=$&middle rise=9 td=$&first
meas tran start_neg when v(xboard.xchip.tri)=$&middle rise=1 td=$&second
meas tran stop_neg when v(xboard.xchip.tri)=$&middle rise=9 td=$&second
meas tran out_pos avg out from=$&start_pos to=$&stop_pos
meas tran out_neg avg out from=$&start_neg to=$&stop_neg
let measured = (out_pos - out_neg)/1.0
let error_db = 20*log10(measured/v(expect)[0])
let late = stop_pos - v(flip_mark)[0]
if late > 0
  echo "gain: the positive window ends after the input step"
else
  echo "gain_vv = $&measured"
  echo "error_db = $&error_db"
end
.endc
.end
