carrier start-up, frequency and swing

.param tper = {1/(150k + fsel*430k)}
.param tstop = {12u + 16*tper}

* supplies and bias step
Vdd vdda 0 {vdd}
Vbias vbias 0 {vdd}
Ibias vbias ib pulse(0 10u 0 100n 100n 1 2)
Rbias vbias ib 10Meg

* frequency select through a logic driver
Vfsel fsel_drive 0 {fsel*vdd}
Rfsel fsel_drive fsel 1k

Xcarrier tri ib fsel vdda 0 carrier

* inn pins of both comparators and their routing
Cload tri 0 0.25p

* expected period, read back in the control section
Vperiod period 0 {tper}
Rperiod period 0 1Meg

.tran {tper/400} {tstop} 0 {tper/400}
.save v(tri) i(Vdd) v(period)

.control
set num_threads=1
run

let period = v(period)[0]
let t_end = time[length(time) - 1]
let t_settled = t_end - 4*period
let failed = 0

* final swing over the last four periods
let vmax = -1
let vmin = -1
meas tran vmax max v(tri) from=$&t_settled to=$&t_end
meas tran vmin min v(tri) from=$&t_settled to=$&t_end
if vmax < 0 or vmin < 0
  let failed = 1
end
let swing = vmax - vmin
let vmid = (vmax + vmin)/2

* frequency over three periods near the end
let t_window = t_end - 7*period
let t_first = -1
let t_last = -1
meas tran t_first when v(tri)=$&vmid rise=1 td=$&t_window
meas tran t_last when v(tri)=$&vmid rise=4 td=$&t_window
if t_first < 0 or t_last < 0
  let failed = 1
end
let freq_khz = 3/(t_last - t_first)/1k

* start-up, the end of the first cycle within 5 % of the final swing
let startup_us = -1
let t_prev = -1
meas tran t_prev when v(tri)=$&vmid rise=1
foreach k 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  if startup_us < 0 and t_prev > 0
    let t_next = -1
    meas tran t_next when v(tri)=$&vmid rise=$k
    if t_next > 0
      let cycle_max = -1
      let cycle_min = -1
      meas tran cycle_max max v(tri) from=$&t_prev to=$&t_next
      meas tran cycle_min min v(tri) from=$&t_prev to=$&t_next
      if cycle_max > 0 and cycle_min > 0
        if abs(cycle_max - cycle_min - swing) <= 0.05*swing
          let startup_us = t_next/1u
        end
      end
    end
    let t_prev = t_next
  end
end
if startup_us < 0
  let failed = 1
end

* slope of the middle 80 % of one settled ramp each way, in three segments
let t_fall = -1
meas tran t_fall when v(tri)=$&vmid fall=1 td=$&t_settled
let level10 = vmin + 0.1*swing
let level30 = vmin + 0.3*swing
let level70 = vmin + 0.7*swing
let level90 = vmin + 0.9*swing
let slope_pct = 0
let rise10 = -1
let rise30 = -1
let rise70 = -1
let rise90 = -1
meas tran rise10 when v(tri)=$&level10 rise=1 td=$&t_fall
meas tran rise30 when v(tri)=$&level30 rise=1 td=$&t_fall
meas tran rise70 when v(tri)=$&level70 rise=1 td=$&t_fall
meas tran rise90 when v(tri)=$&level90 rise=1 td=$&t_fall
let fall90 = -1
let fall70 = -1
let fall30 = -1
let fall10 = -1
meas tran fall90 when v(tri)=$&level90 fall=1 td=$&t_first
meas tran fall70 when v(tri)=$&level70 fall=1 td=$&t_first
meas tran fall30 when v(tri)=$&level30 fall=1 td=$&t_first
meas tran fall10 when v(tri)=$&level10 fall=1 td=$&t_first
if t_fall < 0 or rise10 < 0 or rise30 < 0 or rise70 < 0 or rise90 < 0
  let failed = 1
end
if fall90 < 0 or fall70 < 0 or fall30 < 0 or fall10 < 0
  let failed = 1
end
if failed = 0
  let middle = 0.4/(rise70 - rise30)
  let segments = vector(4)
  let segments[0] = 0.2/(rise30 - rise10)/middle - 1
  let segments[1] = 0.2/(rise90 - rise70)/middle - 1
  let middle = 0.4/(fall30 - fall70)
  let segments[2] = 0.2/(fall70 - fall90)/middle - 1
  let segments[3] = 0.2/(fall10 - fall30)/middle - 1
  let slope_pct = 100*maximum(abs(segments))
end

* supply current of the cell alone
let iavg = 0
meas tran iavg avg i(Vdd) from=$&t_settled to=$&t_end
let ivdda_ua = -iavg/1u

if failed = 0
  echo startup_us = $&startup_us
  echo freq_khz = $&freq_khz
  echo vmin = $&vmin
  echo vmax = $&vmax
  echo slope_pct = $&slope_pct
  echo ivdda_ua = $&ivdda_ua
else
  echo carrier bench: a measurement failed
end
.endc

.end
