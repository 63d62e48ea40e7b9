* Efficiency delivering 300 mW at 1 kHz into 8 ohm
.include ../cells/channel.spice
.include board.spice
.include pins.spice

* Channel transients run at reltol 1e-3 with KLU and a 10 ns step.
.option reltol=1e-3 klu

* Only what the measurement reads is kept: every node of the channel costs about 30 MB per simulated us.
.save v(spk_p) v(xboard.speaker_r) v(vbat) i(vbat) v(vana) i(vana)

* The input is set for 2.3 V peak across the bridge whatever the gain, a little above 300 mW in 8 ohm.
.param gain={gsel == 3 ? 3 : 1 + 0.5*gsel}
.param amplitude={2.3/(2*gain)}

vbat vbat 0 {vddh}
vinp inp_src 0 sin(1.325 {amplitude} 1k)
vinn inn_src 0 sin(1.325 {-amplitude} 1k)
ven en_src 0 pwl(0 0 1u 0 1.1u {vdd})

.tran 10n 1.12m 120u 10n

.control
run
let sim_us = 1e6*time[length(time) - 1]
echo "sim_us = $&sim_us"
let supply = -(v(vbat)*i(vbat) + v(vana)*i(vana))
let across = v(spk_p) - v(xboard.speaker_r)
linearize across supply
let phase = 2*pi*1e3*time
let a1 = 2*mean(across*sin(phase))
let b1 = 2*mean(across*cos(phase))
let pout = (a1^2 + b1^2)/16
let pin = mean(supply)
let efficiency_pct = 100*pout/pin
let pout_mw = 1e3*pout
let pin_mw = 1e3*pin
echo "efficiency_pct = $&efficiency_pct"
echo "pout_mw = $&pout_mw"
echo "pin_mw = $&pin_mw"
.endc
.end
