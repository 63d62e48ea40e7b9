* Loop filter time constants, network, OTA and gm-C as in the channel

* supplies, bias and logic
VDDA vdda 0 {vdd}
IBO vdda ibo 10u
RBO vdda ibo 10Meg
IBG vdda ibg 10u
RBG vdda ibg 10Meg
VG1 g1s 0 {vdd*floor(gsel/2)}
VG0 g0s 0 {vdd*(gsel-2*floor(gsel/2))}
VFS fss 0 {vdd*fsel}
RG1 g1s g1 1k
RG0 g0s g0 1k
RFS fss fsel 1k

* inputs at common mode, bridge outputs driven differentially through 0.1 ohm
VIN vin 0 1.325
RINP vin inp 100
RINN vin inn 100
VBP vbp 0 dc {vddh/2} ac 0.5
VBN vbn 0 dc {vddh/2} ac 0.5 180
RBP vbp outp 0.1
RBN vbn outn 0.1

XNET inp inn outp outn sp sn o1p o1n g1 g0 fsel vdda vdda 0 network
XOTA sp sn o1p o1n ibo vdda 0 ota
XGMC o1p o1n o2p o2n ibg fsel vdda vdda 0 gmc

* comparator inputs and wire
CFP o1p 0 100f
CFN o1n 0 100f
CSP o2p 0 50f
CSN o2n 0 50f
XWF1 o1p 0 cparasitic c=40f
XWF2 o1n 0 cparasitic c=40f
XWS1 o2p 0 cparasitic c=20f
XWS2 o2n 0 cparasitic c=20f

.control
set num_threads=1
op
print v(sp) v(o1p) v(o1n) v(o2p) v(o2n)
let ivdda_ua = -i(VDDA)*1e6
echo "ivdda_ua = $&ivdda_ua"

ac dec 20 1 10meg
let h1 = (v(o1p)-v(o1n))/(v(outp)-v(outn))
let h2 = (v(o2p)-v(o2n))/(v(o1p)-v(o1n))
let hc = (v(o2p)-v(o2n)+v(o1p)-v(o1n))/(v(outp)-v(outn))
let h1_mag = mag(h1)
let h2_mag = mag(h2)
let hc_mag = mag(hc)
let h2_db = db(h2)
meas ac o1_gain_10k find h1_mag at=10k
meas ac gmc_gain_10k find h2_mag at=10k
meas ac sum_gain_10k find hc_mag at=10k
meas ac gmc_a0_db find h2_db at=1
let tau1_us = 1e6/(2*pi*10e3*o1_gain_10k)
let tau2_us = 1e6/(2*pi*10e3*gmc_gain_10k)
echo "tau1_us = $&tau1_us"
echo "tau2_us = $&tau2_us"
.endc
.end
