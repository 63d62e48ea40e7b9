* bias_sequence: enable timing and output currents of the bias block

* supplies and reference
Vdda vdda_s 0 dc {vdd}
Rdda vdda_s vdda 1
Cdda vdda 0 1u
Iref 0 ibias dc 10u
Rref ibias 0 10Meg

* enable with 100 ns edges
Ven en_s 0 pwl(0 0 10u 0 10.1u {vdd} 80u {vdd} 80.1u 0)
Ren en_s en 1k

Xdut ibias en ota gmc car cmpa cmpb rail hba hbb bon run vdda 0 bias

* receiving diodes behind ammeters
Vmota ota ota_d 0
XLota ota_d ota_d 0 0 sg13_hv_nmos w=4u l=2u ng=1
Vmgmc gmc gmc_d 0
XLgmc gmc_d gmc_d 0 0 sg13_hv_nmos w=4u l=2u ng=1
Vmcar car car_d 0
XLcar car_d car_d 0 0 sg13_hv_nmos w=4u l=2u ng=1
Vmcmpa cmpa cmpa_d 0
XLcmpa cmpa_d cmpa_d 0 0 sg13_hv_nmos w=4u l=2u ng=1
Vmcmpb cmpb cmpb_d 0
XLcmpb cmpb_d cmpb_d 0 0 sg13_hv_nmos w=4u l=2u ng=1
Vmrail rail rail_d 0
XLrail rail_d rail_d 0 0 sg13_hv_nmos w=4u l=2u ng=1
Vmhba hba hba_d 0
XLhba hba_d hba_d 0 0 sg13_hv_nmos w=4u l=2u ng=1
Vmhbb hbb hbb_d 0
XLhbb hbb_d hbb_d 0 0 sg13_hv_nmos w=4u l=2u ng=1

* logic loads: rail switches on bon, two half-bridges on run
Cbon bon 0 1p
Crun run 0 0.5p


.control
set num_threads=1
tran 20n 160u 0 50n
let vhalf = 0.5*v(vdda_s)[0]
meas tran t_en_rise when v(en)=$&vhalf rise=1
meas tran t_run_rise when v(run)=$&vhalf rise=1
meas tran t_bon_rise when v(bon)=$&vhalf rise=1
meas tran t_en_fall when v(en)=$&vhalf fall=1
meas tran t_run_fall when v(run)=$&vhalf fall=1
meas tran t_bon_fall when v(bon)=$&vhalf fall=1
meas tran i_ota avg i(vmota) from=60u to=75u
meas tran i_gmc avg i(vmgmc) from=60u to=75u
meas tran i_car avg i(vmcar) from=60u to=75u
meas tran i_cmpa avg i(vmcmpa) from=60u to=75u
meas tran i_cmpb avg i(vmcmpb) from=60u to=75u
meas tran i_rail avg i(vmrail) from=60u to=75u
meas tran i_hba avg i(vmhba) from=60u to=75u
meas tran i_hbb avg i(vmhbb) from=60u to=75u
meas tran i_dda_on avg i(vdda) from=60u to=75u
meas tran i_dda_pd avg i(vdda) from=140u to=160u
meas tran i_out_pd avg i(vmota) from=140u to=160u
if t_run_rise > 0
  let run_delay_us = 1e6*(t_run_rise - t_en_rise)
  echo "run_delay_us = $&run_delay_us"
end
if t_bon_rise > 0
  let bon_on_delay_us = 1e6*(t_bon_rise - t_en_rise)
  echo "bon_on_delay_us = $&bon_on_delay_us"
end
if t_bon_fall > 0
  let bon_off_delay_us = 1e6*(t_bon_fall - t_en_fall)
  echo "bon_off_delay_us = $&bon_off_delay_us"
end
if t_run_fall > 0
  let run_off_delay_us = 1e6*(t_run_fall - t_en_fall)
  echo "run_off_delay_us = $&run_off_delay_us"
end
let ib_ota_ua = 1e6*i_ota
let ib_gmc_ua = 1e6*i_gmc
let ib_car_ua = 1e6*i_car
let ib_cmpa_ua = 1e6*i_cmpa
let ib_cmpb_ua = 1e6*i_cmpb
let ib_rail_ua = 1e6*i_rail
let ib_hba_ua = 1e6*i_hba
let ib_hbb_ua = 1e6*i_hbb
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_gmc_ua = $&ib_gmc_ua"
echo "ib_car_ua = $&ib_car_ua"
echo "ib_cmpa_ua = $&ib_cmpa_ua"
echo "ib_cmpb_ua = $&ib_cmpb_ua"
echo "ib_rail_ua = $&ib_rail_ua"
echo "ib_hba_ua = $&ib_hba_ua"
echo "ib_hbb_ua = $&ib_hbb_ua"
let own_ua = -1e6*i_dda_on - ib_ota_ua - ib_gmc_ua - ib_car_ua - ib_cmpa_ua - ib_cmpb_ua - ib_rail_ua - ib_hba_ua - ib_hbb_ua
echo "ivdda_own_ua = $&own_ua"
let ivdda_pd_ua = -1e6*i_dda_pd
echo "ivdda_pd_ua = $&ivdda_pd_ua"
let iout_pd_na = 1e9*i_out_pd
echo "iout_pd_na = $&iout_pd_na"
.endc
.end
