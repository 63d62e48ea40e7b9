* Device stress: enable, full-scale switching, battery step and disable at 4.8 V
.include ../cells/channel.spice
.include board.spice
.include pins.spice

* Channel transients run at reltol 1e-3 with KLU and a 10 ns step.
.option reltol=1e-3 klu

* Phases: 1 enable from power-down, 2 full-scale switching, 3 battery step, 4 disable
vphase phase 0 pwl(0 1 30u 1 30.01u 2 70u 2 70.01u 3 130u 3 130.01u 4)

* The battery dips to 4.4 V and returns while the bridge switches at full scale.
vbat vbat 0 pwl(0 {vddh} 70u {vddh} 80u {vddh-0.4} 100u {vddh-0.4} 110u {vddh})
vinp inp_src 0 pwl(0 1.325 30u 1.325 40u 1.825)
vinn inn_src 0 pwl(0 1.325 30u 1.325 40u 0.825)
ven en_src 0 pwl(0 0 5u 0 5.1u {vdd} 130u {vdd} 130.1u 0)

.tran 10n 165u 0 10n
.end
