* gm-C common-mode loop phase margin

* supplies, bias and logic
VDDA vdda 0 {vdd}
IB vdda ib 10u
RB vdda ib 10Meg
VFS fss 0 {vdd*fsel}
RFS fss fsel 1k

* OTA outputs at their common mode
VO1 o1 0 1.40
RIP o1 inp 100
RIN o1 inn 100

XGMC inp inn outp outn ib fsel vdda vdda 0 gmc

* comparator inputs and wire
CLP outp 0 50f
CLN outn 0 50f
XWP outp 0 cparasitic c=20f
XWN outn 0 cparasitic c=20f

* common-mode test current
IIP 0 outp dc 0 ac 0.5
IIN 0 outn dc 0 ac 0.5

* AC ground for the load gates, open unless the switch resistor is lowered
CCM xgmc.pl cmg 1
RCM cmg vdda 1e12

.control
set num_threads=1
op
print v(outp) v(outn) v(xgmc.pl) v(xgmc.s1) v(xgmc.vref)

ac dec 20 10 1g
let zcl = (v(outp)+v(outn))/2
set pc = $curplot

alter RCM 1e-3
ac dec 20 10 1g
let zol = (v(outp)+v(outn))/2
let tcm = zol/{$pc}.zcl - 1
let tcm_db = db(tcm)
let tcm_ph = 180/pi*ph(tcm)
let fc_cm = -1
meas ac fc_cm when tcm_db=0 fall=last
if fc_cm < 0
  echo "common-mode crossover not found"
  quit 1
end
meas ac ph_cm find tcm_ph at=fc_cm
meas ac t0_db find tcm_db at=10
let pm_deg = 180 + ph_cm
let fc_mhz = fc_cm/1e6
echo "fc_mhz = $&fc_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
