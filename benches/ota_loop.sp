* OTA phase margin in the first integrator, differential and common-mode loops

* supplies, bias and logic
VDDA vdda 0 {vdd}
IB vdda ib 10u
RB vdda ib 10Meg
VG1 g1s 0 {vdd*floor(gsel/2)}
VG0 g0s 0 {vdd*(gsel-2*floor(gsel/2))}
VFS fss 0 {vdd*fsel}
RG1 g1s g1 1k
RG0 g0s g0 1k
RFS fss fsel 1k

* inputs at common mode through 100 ohm, bridge outputs at VDDH/2 through 0.1 ohm
VIN vin 0 1.325
RINP vin inp 100
RINN vin inn 100
VBR vbr 0 {vddh/2}
RBP vbr outp 0.1
RBN vbr outn 0.1

XNET inp inn outp outn sp sn o1p o1n g1 g0 fsel vdda vdda 0 network
XOTA sp sn ap an ib vdda 0 ota

* probes between the OTA outputs and the integrator
VMP ap xp 0
VMN an xn 0
IIP 0 xp dc 0 ac 0
IIN 0 xn dc 0 ac 0
VIP xp o1p dc 0 ac 0
VIN2 xn o1n dc 0 ac 0

* gm-C and comparator inputs on the integrator outputs
XLP o1p 0 cparasitic c=150f
XLN o1n 0 cparasitic c=150f

* AC ground for the CMFB gate, open unless the switch resistor is lowered
CCM xota.pcm cmg 1
RCM cmg vdda 1e12

.control
set num_threads=1
op
print v(sp) v(sn) v(o1p) v(o1n) v(xota.pcm)

* differential loop, voltage then current injection
alter VIP acmag=0.5
alter VIN2 acmag=0.5
alter @VIN2[acphase]=180
ac dec 20 10 1g
let tv = -(v(xp)-v(xn))/(v(o1p)-v(o1n))
set pv = $curplot

alter VIP acmag=0
alter VIN2 acmag=0
alter IIP acmag=0.5
alter IIN acmag=0.5
alter @IIN[acphase]=180
ac dec 20 10 1g
let ti = -(i(VMP)-i(VMN))/(i(VIP)-i(VIN2))
set pi = $curplot

* common-mode loop from the closed- and open-loop output impedance
alter @IIN[acphase]=0
ac dec 20 10 1g
let zcl = (v(xp)+v(xn))/2
set pc = $curplot

alter RCM 1e-3
ac dec 20 10 1g
let zol = (v(xp)+v(xn))/2
let tcm = zol/{$pc}.zcl - 1
let tv2 = {$pv}.tv
let ti2 = {$pi}.ti
let tdm = (tv2*ti2 - 1)/(tv2 + ti2 + 2)

let tdm_db = db(tdm)
let tdm_ph = 180/pi*ph(tdm)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*ph(tcm)
let fc_dm = -1
let fc_cm = -1
meas ac fc_dm when tdm_db=0 fall=last
meas ac fc_cm when tcm_db=0 fall=last
if fc_dm < 0
  echo "differential crossover not found"
  quit 1
end
if fc_cm < 0
  echo "common-mode crossover not found"
  quit 1
end
meas ac ph_dm find tdm_ph at=fc_dm
meas ac ph_cm find tcm_ph at=fc_cm
let pm_dm_deg = 180 + ph_dm
let pm_cm_deg = 180 + ph_cm
let pm_deg = pm_dm_deg
if pm_cm_deg < pm_dm_deg
  let pm_deg = pm_cm_deg
end
let fc_dm_mhz = fc_dm/1e6
let fc_cm_mhz = fc_cm/1e6
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "fc_dm_mhz = $&fc_dm_mhz"
echo "fc_cm_mhz = $&fc_cm_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
