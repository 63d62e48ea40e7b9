OTA input offset in a unity-gain DC servo

* supply and bias
VDDA vdda 0 {vdd}
IB vdda ib 10u
RB vdda ib 10Meg

XDUT inp inn outp outn ib vdda 0 ota

* Each output is fed back to the opposite-phase input, shifted to the level the virtual ground takes
* in the channel at gain code 3 (inputs at VDDA/2, bridge at VDDH/2). The loop nulls the differential
* output, so v(inp) - v(inn) is the input offset to within 1/A0.
VIC vic 0 {(3*vdd/2 + vddh/2)/4}
BFP inn 0 v = v(outp) - 1.40 + v(vic)
BFN inp 0 v = v(outn) - 1.40 + v(vic)

* channel load, C1 in series with Ccm, gm-C and comparator inputs
CLP outp 0 24.6p
CLN outn 0 24.6p
XWP outp 0 cparasitic c=150f
XWN outn 0 cparasitic c=150f

.control
set num_threads=1
op
let offset_mv = (v(inp) - v(inn))/1m
let vod_mv = (v(outp) - v(outn))/1m
let vocm = (v(outp) + v(outn))/2
echo offset_mv = $&offset_mv
echo vod_mv = $&vod_mv
echo vocm_v = $&vocm
.endc

.end
