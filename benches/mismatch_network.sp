network input and feedback strings, P side against N side at gain codes 3 and 0

* supplies and logic, gain code 3 first
Vdda vdda 0 {vdd}
Vg1 g1 0 {vdd}
Vg0 g0 0 {vdd}
Vfsel fsel 0 0
Vrun run 0 {vdd}

* The OTA holds sp and sn at a virtual ground, so sources stand in for it. Its inputs sit at the level
* they take in the channel at gain code 3 (inputs at VDDA/2, bridge at VDDH/2) and its outputs at 1.40 V.
.param vsum = {(3*vdd/2 + vddh/2)/4}
Vsp sp 0 {vsum}
Vsn sn 0 {vsum}
Vo1p o1p 0 1.40
Vo1n o1n 0 1.40

* 0.2 V across every string, the same on both sides, so the voltage coefficient of rppd drops out
Vinp inp 0 {vsum + 0.2}
Vinn inn 0 {vsum + 0.2}
Voutp outp 0 {vsum - 0.2}
Voutn outn 0 {vsum - 0.2}

XNET inp inn outp outn sp sn o1p o1n g1 g0 fsel run vdda 0 network

.control
set num_threads=1
* The side-to-side error is near 1e-4 of each current, so the currents are converged well below that.
* A tighter abstol or vntol stalls the operating point at gain code 0.
option reltol=1e-6

op
let rin_p = (v(inp) - v(sp))/(-i(Vinp))
let rin_n = (v(inn) - v(sn))/(-i(Vinn))
let rfb_p = (v(outn) - v(sp))/(-i(Voutn))
let rfb_n = (v(outp) - v(sn))/(-i(Voutp))
let gain3 = rfb_p/rin_p
let rin3_match_pct = 100*(rin_p/rin_n - 1)
let rfb_match_pct = 100*(rfb_p/rfb_n - 1)
let ratio3_match_pct = 100*((rfb_p/rin_p)/(rfb_n/rin_n) - 1)
echo gain3 = $&gain3
echo rfb_match_pct = $&rfb_match_pct
echo rin3_match_pct = $&rin3_match_pct
echo ratio3_match_pct = $&ratio3_match_pct

alter Vg1 dc=0
alter Vg0 dc=0
op
let rin_p = (v(inp) - v(sp))/(-i(Vinp))
let rin_n = (v(inn) - v(sn))/(-i(Vinn))
let rfb_p = (v(outn) - v(sp))/(-i(Voutn))
let rfb_n = (v(outp) - v(sn))/(-i(Voutp))
let gain0 = rfb_p/rin_p
let rin0_match_pct = 100*(rin_p/rin_n - 1)
let ratio0_match_pct = 100*((rfb_p/rin_p)/(rfb_n/rin_n) - 1)
echo gain0 = $&gain0
echo rin0_match_pct = $&rin0_match_pct
echo ratio0_match_pct = $&ratio0_match_pct
.endc

.end
