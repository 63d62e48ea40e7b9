comparator delay, A-to-B match and offset at both ends of the carrier

* carrier ends and loop-filter levels
.param vlow = {vdd*1.25/2.65}
.param vhigh = {vdd*2.25/2.65}
.param vo1 = 1.40
.param vff = 0.1
.param step = 0.3
.param drive = 0.02
.param edge = 2n

* supplies, one per instance for the current
Vdda vdda_a 0 {vdd}
Vddb vdda_b 0 {vdd}
Vbias vbias 0 {vdd}
Iba vbias iba 10u
Rba vbias iba 10Meg
Ibb vbias ibb 10u
Rbb vbias ibb 10Meg

* first-integrator outputs, 0.2 V differential through 10 k
Vo1p o1p_drive 0 {vo1 + vff}
Vo1n o1n_drive 0 {vo1 - vff}
Ro1p o1p_drive o1p 10k
Ro1n o1n_drive o1n 10k

* second-integrator outputs, set so that A and B both cross at tri = vlow, then vhigh, then vlow
Vo2p o2p_drive 0 pwl(0 {vlow - vff} 5u {vlow - vff} {5u + edge} {vhigh - vff} 30.5u {vhigh - vff} {30.5u + edge} {vlow - vff})
Vo2n o2n_drive 0 pwl(0 {vlow + vff} 5u {vlow + vff} {5u + edge} {vhigh + vff} 30.5u {vhigh + vff} {30.5u + edge} {vlow + vff})
Ro2p o2p_drive o2p 10k
Ro2n o2n_drive o2n 10k

* carrier stand-in through 1 k: steps to 20 mV overdrive each way, then a slow ramp for the offset
Vtri tri_drive 0 pwl(
+ 0 {vlow + step}
+ 1u {vlow + step}  {1u + edge} {vlow - drive}
+ 2u {vlow - drive} {2u + edge} {vlow - step}
+ 3u {vlow - step}  {3u + edge} {vlow + drive}
+ 4u {vlow + drive} {4u + edge} {vlow + step}
+ 5u {vhigh + step}
+ 6u {vhigh + step}  {6u + edge} {vhigh - drive}
+ 7u {vhigh - drive} {7u + edge} {vhigh - step}
+ 8u {vhigh - step}  {8u + edge} {vhigh + drive}
+ 9u {vhigh + drive} {9u + edge} {vhigh + 0.05}
+ 10u {vhigh + 0.05} 20u {vhigh - 0.05} 30u {vhigh + 0.05}
+ 30.5u {vlow + 0.05} 31u {vlow + 0.05} 41u {vlow - 0.05} 51u {vlow + 0.05})
Rtri tri_drive tri 1k

XA o2p tri o1p o1n outa iba vdda_a 0 comparator
XB o2n tri o1n o1p outb ibb vdda_b 0 comparator

* half-bridge inputs
Cla outa 0 0.1p
Clb outb 0 0.1p

* levels read back in the control section
Vlevels low 0 {vlow}
Vlevelh high 0 {vhigh}
Rlevell low 0 1Meg
Rlevelh high 0 1Meg

.tran 0.2n 51u 0 0.2n
.save v(tri) v(outa) v(outb) v(low) v(high) v(vdda_a) i(Vdda) i(Vddb)

.control
set num_threads=1
run

let half = v(vdda_a)[0]/2
let level_low = v(low)[0]
let level_high = v(high)[0]
let failed = 0

* delays from the tri crossing to the output crossing mid-supply
let tin_low_rise_a = -1
let tout_low_rise_a = -1
meas tran tin_low_rise_a when v(tri)=$&level_low fall=1 td=0.9u
meas tran tout_low_rise_a when v(outa)=$&half rise=1 td=0.9u
if tin_low_rise_a < 0 or tout_low_rise_a < 0
  let failed = 1
end
let delay_low_rise_a = (tout_low_rise_a - tin_low_rise_a)/1n
let tin_low_fall_a = -1
let tout_low_fall_a = -1
meas tran tin_low_fall_a when v(tri)=$&level_low rise=1 td=2.9u
meas tran tout_low_fall_a when v(outa)=$&half fall=1 td=2.9u
if tin_low_fall_a < 0 or tout_low_fall_a < 0
  let failed = 1
end
let delay_low_fall_a = (tout_low_fall_a - tin_low_fall_a)/1n
let tin_high_rise_a = -1
let tout_high_rise_a = -1
meas tran tin_high_rise_a when v(tri)=$&level_high fall=1 td=5.9u
meas tran tout_high_rise_a when v(outa)=$&half rise=1 td=5.9u
if tin_high_rise_a < 0 or tout_high_rise_a < 0
  let failed = 1
end
let delay_high_rise_a = (tout_high_rise_a - tin_high_rise_a)/1n
let tin_high_fall_a = -1
let tout_high_fall_a = -1
meas tran tin_high_fall_a when v(tri)=$&level_high rise=1 td=7.9u
meas tran tout_high_fall_a when v(outa)=$&half fall=1 td=7.9u
if tin_high_fall_a < 0 or tout_high_fall_a < 0
  let failed = 1
end
let delay_high_fall_a = (tout_high_fall_a - tin_high_fall_a)/1n

let tin_low_rise_b = -1
let tout_low_rise_b = -1
meas tran tin_low_rise_b when v(tri)=$&level_low fall=1 td=0.9u
meas tran tout_low_rise_b when v(outb)=$&half rise=1 td=0.9u
if tin_low_rise_b < 0 or tout_low_rise_b < 0
  let failed = 1
end
let delay_low_rise_b = (tout_low_rise_b - tin_low_rise_b)/1n
let tin_low_fall_b = -1
let tout_low_fall_b = -1
meas tran tin_low_fall_b when v(tri)=$&level_low rise=1 td=2.9u
meas tran tout_low_fall_b when v(outb)=$&half fall=1 td=2.9u
if tin_low_fall_b < 0 or tout_low_fall_b < 0
  let failed = 1
end
let delay_low_fall_b = (tout_low_fall_b - tin_low_fall_b)/1n
let tin_high_rise_b = -1
let tout_high_rise_b = -1
meas tran tin_high_rise_b when v(tri)=$&level_high fall=1 td=5.9u
meas tran tout_high_rise_b when v(outb)=$&half rise=1 td=5.9u
if tin_high_rise_b < 0 or tout_high_rise_b < 0
  let failed = 1
end
let delay_high_rise_b = (tout_high_rise_b - tin_high_rise_b)/1n
let tin_high_fall_b = -1
let tout_high_fall_b = -1
meas tran tin_high_fall_b when v(tri)=$&level_high rise=1 td=7.9u
meas tran tout_high_fall_b when v(outb)=$&half fall=1 td=7.9u
if tin_high_fall_b < 0 or tout_high_fall_b < 0
  let failed = 1
end
let delay_high_fall_b = (tout_high_fall_b - tin_high_fall_b)/1n

let low = vector(4)
let low[0] = delay_low_rise_a
let low[1] = delay_low_fall_a
let low[2] = delay_low_rise_b
let low[3] = delay_low_fall_b
let delay_low_ns = vecmax(low)
let high = vector(4)
let high[0] = delay_high_rise_a
let high[1] = delay_high_fall_a
let high[2] = delay_high_rise_b
let high[3] = delay_high_fall_b
let delay_high_ns = vecmax(high)
let gaps = vector(4)
let gaps[0] = abs(delay_low_rise_a - delay_low_rise_b)
let gaps[1] = abs(delay_low_fall_a - delay_low_fall_b)
let gaps[2] = abs(delay_high_rise_a - delay_high_rise_b)
let gaps[3] = abs(delay_high_fall_a - delay_high_fall_b)
let match_ns = vecmax(gaps)

* offset from the slow ramps, mean of the two switching points
let up_high_a = -1
let down_high_a = -1
meas tran up_high_a find v(tri) when v(outa)=$&half rise=1 td=10u
meas tran down_high_a find v(tri) when v(outa)=$&half fall=1 td=20u
if up_high_a < 0 or down_high_a < 0
  let failed = 1
end
let offset_high_a = abs((up_high_a + down_high_a)/2 - level_high)/1m
let up_low_a = -1
let down_low_a = -1
meas tran up_low_a find v(tri) when v(outa)=$&half rise=1 td=31u
meas tran down_low_a find v(tri) when v(outa)=$&half fall=1 td=41u
if up_low_a < 0 or down_low_a < 0
  let failed = 1
end
let offset_low_a = abs((up_low_a + down_low_a)/2 - level_low)/1m
let up_high_b = -1
let down_high_b = -1
meas tran up_high_b find v(tri) when v(outb)=$&half rise=1 td=10u
meas tran down_high_b find v(tri) when v(outb)=$&half fall=1 td=20u
if up_high_b < 0 or down_high_b < 0
  let failed = 1
end
let offset_high_b = abs((up_high_b + down_high_b)/2 - level_high)/1m
let up_low_b = -1
let down_low_b = -1
meas tran up_low_b find v(tri) when v(outb)=$&half rise=1 td=31u
meas tran down_low_b find v(tri) when v(outb)=$&half fall=1 td=41u
if up_low_b < 0 or down_low_b < 0
  let failed = 1
end
let offset_low_b = abs((up_low_b + down_low_b)/2 - level_low)/1m
let offsets = vector(4)
let offsets[0] = offset_high_a
let offsets[1] = offset_low_a
let offsets[2] = offset_high_b
let offsets[3] = offset_low_b
let offset_mv = vecmax(offsets)

* quiescent current of each instance, while both outputs rest
let ia = 0
let ib = 0
meas tran ia avg i(Vdda) from=0.5u to=0.9u
meas tran ib avg i(Vddb) from=0.5u to=0.9u
let ivdda_ua = -ia/1u
if ib < ia
  let ivdda_ua = -ib/1u
end

if failed = 0
  echo delay_low_ns = $&delay_low_ns
  echo delay_high_ns = $&delay_high_ns
  echo match_ns = $&match_ns
  echo offset_mv = $&offset_mv
  echo ivdda_ua = $&ivdda_ua
else
  echo comparator bench: a measurement failed
end
.endc

.end
