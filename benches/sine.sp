* Channel at 1 kHz and half full scale, fundamental gain error
.include ../cells/channel.spice
.include board.spice
.include pins.spice

* Channel transients run at reltol 1e-3 with KLU and a 10 ns step.
.option reltol=1e-3 klu

* Only what the measurement reads is kept: every node of the channel costs about 30 MB per simulated us.
.save v(spk_p) v(spk_m) v(expect)

.param gain={gsel == 3 ? 3 : 1 + 0.5*gsel}
.param amplitude=0.25

vbat vbat 0 {vddh}
vinp inp_src 0 sin(1.325 {amplitude} 1k)
vinn inn_src 0 sin(1.325 {-amplitude} 1k)
ven en_src 0 pwl(0 0 1u 0 1.1u {vdd})
vexpect expect 0 {2*amplitude*gain}

.tran 10n 1.12m 120u 10n

.control
run
let sim_us = 1e6*time[length(time) - 1]
echo "sim_us = $&sim_us"
linearize v(spk_p) v(spk_m) v(expect)
let out = v(spk_p) - v(spk_m)
let phase = 2*pi*1e3*time
let a1 = 2*mean(out*sin(phase))
let b1 = 2*mean(out*cos(phase))
let fundamental = sqrt(a1^2 + b1^2)
let error_db = 20*log10(fundamental/mean(v(expect)))
let pout_mw = 1e3*(fundamental*8/8.1)^2/16
wrdata sine.txt out
echo "error_db = $&error_db"
echo "fundamental_v = $&fundamental"
echo "pout_mw = $&pout_mw"
.endc
.end
