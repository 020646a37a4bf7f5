VDDC lost during a program pulse

* supplies
* VDDC lost during a pulse, second review case R2-1
* The pulse runs from 0.3 us; VDDC falls linearly to 0 V over t_fall from t_loss. The SL driver
* and its enable buffer see VDDC 50 mV above the row drivers, which stands for an SL driver whose
* up-shifter and VDDC monitor trip 50 mV lower than those of every row (the review takes 30 mV).
.param t_fall=10u
.param t_loss=1u
* the pulse is on row 0, so row 1 holds the first raised WWLb
.param prog_row=0
.param t_lag={0.05 * t_fall / vcore}
.param t_end={t_loss + t_fall + t_lag + 3u}
vdd_read vddr 0 {vdd}
vdd_core vddc 0 pwl(0 0 50n {vcore} {t_loss} {vcore} {t_loss + t_fall} 0)
vdd_core_sl vddc_sl 0 pwl(0 0 50n {vcore} {t_loss + t_lag} {vcore} {t_loss + t_lag + t_fall} 0)
vpp_array vpp_array 0 {vpp}
vpp_sl vpp_sl 0 {vpp}
vpp_row vpp_row 0 {vpp}

* logic outputs: unselected rows up at 0.1 us, SL at 0.3 us, both held until VDDC goes
vrow_high row_high_in 0 pwl(0 0 100n 0 101n {vcore})
vsl_enable sl_enable_in 0 pwl(0 0 300n 0 301n {vcore})

.include $ROOT/benches/program_path.inc

* simulate the pulse, the loss of VDDC and the release
* KLU: at tt with the 1 us fall it took 98 s in place of 114 s, with every figure within 0.1 %
.options klu
.tran {t_fall / 2000} {t_end}

.control
set num_threads=1
* link currents, read from the link resistors themselves
save v(sl) v(vddc) v(wwlb1)
save @r.xcell0.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xcell1.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xcell2.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xcell3.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xcell4.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xcell5.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xcell6.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xcell7.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xcell8.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xcell9.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xcell10.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xcell11.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xcell12.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xcell13.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xcell14.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xcell15.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xcell16.xr1.rsky130_fd_pr__res_generic_po[i]
run

* preset every measure, since a failed one keeps its old value
let ilink_mid = -1e30
let sl_end = -1e30
meas tran ilink_mid find @r.xcell0.xr1.rsky130_fd_pr__res_generic_po[i] at=0.8u
let sl_off_vddc = -1e30
let wwlb_off_vddc = -1e30
* half of the SL level during the pulse; the loss starts at t_loss = 1 us
let vsl_half = vecmax(v(sl)) / 2
meas tran t_sl_off when v(sl)=$&vsl_half fall=1 from=1u
meas tran sl_off_vddc find v(vddc) at=$&t_sl_off
meas tran t_wwlb_off when v(wwlb1)=$&vsl_half fall=1 from=1u
meas tran wwlb_off_vddc find v(vddc) at=$&t_wwlb_off
let t_last = time[length(time) - 1] - 10n
meas tran sl_end find v(sl) at=$&t_last

* the largest link current of the unselected rows over the whole run
let other = vector(16) * 0 - 1
let other[0] = vecmax(abs(@r.xcell1.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[1] = vecmax(abs(@r.xcell2.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[2] = vecmax(abs(@r.xcell3.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[3] = vecmax(abs(@r.xcell4.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[4] = vecmax(abs(@r.xcell5.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[5] = vecmax(abs(@r.xcell6.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[6] = vecmax(abs(@r.xcell7.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[7] = vecmax(abs(@r.xcell8.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[8] = vecmax(abs(@r.xcell9.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[9] = vecmax(abs(@r.xcell10.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[10] = vecmax(abs(@r.xcell11.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[11] = vecmax(abs(@r.xcell12.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[12] = vecmax(abs(@r.xcell13.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[13] = vecmax(abs(@r.xcell14.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[14] = vecmax(abs(@r.xcell15.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[15] = vecmax(abs(@r.xcell16.xr1.rsky130_fd_pr__res_generic_po[i]))

* the same from the start of the loss at t_loss = 1 us on
let after = time gt 1u
let lossmax = vector(16) * 0 - 1
let lossmax[0] = vecmax(abs(@r.xcell1.xr1.rsky130_fd_pr__res_generic_po[i]) * after)
let lossmax[1] = vecmax(abs(@r.xcell2.xr1.rsky130_fd_pr__res_generic_po[i]) * after)
let lossmax[2] = vecmax(abs(@r.xcell3.xr1.rsky130_fd_pr__res_generic_po[i]) * after)
let lossmax[3] = vecmax(abs(@r.xcell4.xr1.rsky130_fd_pr__res_generic_po[i]) * after)
let lossmax[4] = vecmax(abs(@r.xcell5.xr1.rsky130_fd_pr__res_generic_po[i]) * after)
let lossmax[5] = vecmax(abs(@r.xcell6.xr1.rsky130_fd_pr__res_generic_po[i]) * after)
let lossmax[6] = vecmax(abs(@r.xcell7.xr1.rsky130_fd_pr__res_generic_po[i]) * after)
let lossmax[7] = vecmax(abs(@r.xcell8.xr1.rsky130_fd_pr__res_generic_po[i]) * after)
let lossmax[8] = vecmax(abs(@r.xcell9.xr1.rsky130_fd_pr__res_generic_po[i]) * after)
let lossmax[9] = vecmax(abs(@r.xcell10.xr1.rsky130_fd_pr__res_generic_po[i]) * after)
let lossmax[10] = vecmax(abs(@r.xcell11.xr1.rsky130_fd_pr__res_generic_po[i]) * after)
let lossmax[11] = vecmax(abs(@r.xcell12.xr1.rsky130_fd_pr__res_generic_po[i]) * after)
let lossmax[12] = vecmax(abs(@r.xcell13.xr1.rsky130_fd_pr__res_generic_po[i]) * after)
let lossmax[13] = vecmax(abs(@r.xcell14.xr1.rsky130_fd_pr__res_generic_po[i]) * after)
let lossmax[14] = vecmax(abs(@r.xcell15.xr1.rsky130_fd_pr__res_generic_po[i]) * after)
let lossmax[15] = vecmax(abs(@r.xcell16.xr1.rsky130_fd_pr__res_generic_po[i]) * after)

* report only what was measured
if ilink_mid > -1e29
  let iprog_ma = -ilink_mid * 1e3
  echo "iprog_ma = $&iprog_ma"
end
if sl_end > -1e29
  echo "sl_end_v = $&sl_end"
end
* VDDC of the row drivers when SL and then WWLb of row 1 fell through half of VPP
if sl_off_vddc > -1e29
  echo "sl_off_vddc_v = $&sl_off_vddc"
end
if wwlb_off_vddc > -1e29
  echo "wwlb_off_vddc_v = $&wwlb_off_vddc"
end
if vecmin(other) >= 0
  let ilink_other_max_ua = vecmax(other) * 1e6
  echo "ilink_other_max_ua = $&ilink_other_max_ua"
end
if vecmin(lossmax) >= 0
  let ilink_loss_max_ua = vecmax(lossmax) * 1e6
  echo "ilink_loss_max_ua = $&ilink_loss_max_ua"
end
.endc
.end
