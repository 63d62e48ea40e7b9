* OTA open-loop gain, bandwidth, CMRR and supply current

* supply and bias
VDDA vdda 0 {vdd}
IB vdda ib 10u
RB vdda ib 10Meg

XDUT inp inn outp outn ib vdda 0 ota

* DC feedback through large inductors, shifted to set the input common mode (VIC)
* and the differential output (VDO), and AC drive through large capacitors
VIC vic 0 1.40
VDO vdo 0 0
BFP fbp 0 v = v(outp) - 1.40 + v(vic) - 0.5*v(vdo)
BFN fbn 0 v = v(outn) - 1.40 + v(vic) + 0.5*v(vdo)
LFP fbp inn 1e9
LFN fbn inp 1e9
CIP inp drvp 1
CIN inn drvn 1
VDP drvp 0 dc 0 ac 0.5
VDN drvn 0 dc 0 ac -0.5

* channel load, C1 in series with Ccm, gm-C and comparator inputs
CLP outp 0 24.6p
CLN outn 0 24.6p
XWP outp 0 cparasitic c=150f
XWN outn 0 cparasitic c=150f

.control
set num_threads=1
save all
op
let ivdda = -i(VDDA)*1e6
let ivdda_ua = ivdda
echo "ivdda_ua = $&ivdda_ua"
print v(outp) v(outn) v(inp) v(xdut.tail) v(xdut.foldn) v(xdut.sinkn) v(xdut.pcref) v(xdut.ncref) v(xdut.pcm) v(xdut.vref) v(xdut.off)

ac dec 20 1 1g
let ad = (v(outp)-v(outn))/(v(inp)-v(inn))
let ad_db = db(ad)
meas ac a0_db find ad_db at=1
meas ac ugb_hz when ad_db=0 fall=last
let ugb_mhz = ugb_hz/1e6
echo "ugb_mhz = $&ugb_mhz"
let ph = 180/pi*cph(ad)
meas ac ph_ugb find ph at=ugb_hz

ac lin 1 217 217
let ad217 = db((v(outp)-v(outn))/(v(inp)-v(inn)))
set ad217 = "$&ad217"

alter VDN ac = 0.5
ac lin 1 217 217
let acm = db((v(outp)+v(outn))/(v(inp)+v(inn)))
let cmrr_db = $ad217 - acm
echo "cmrr_db = $&cmrr_db"

* gain at the ends of the input common-mode range and of the output swing
alter VDN ac = -0.5
alter VIC dc = 1.23
ac lin 1 1 1
let a0_icm_low_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "a0_icm_low_db = $&a0_icm_low_db"

alter VIC dc = 1.96
ac lin 1 1 1
let a0_icm_high_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "a0_icm_high_db = $&a0_icm_high_db"

alter VIC dc = 1.40
alter VDO dc = 0.8
op
let out_high = v(outp)
let out_low = v(outn)
echo "out_high_v = $&out_high"
echo "out_low_v = $&out_low"
ac lin 1 1 1
let a0_swing_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "a0_swing_db = $&a0_swing_db"
.endc
.end
