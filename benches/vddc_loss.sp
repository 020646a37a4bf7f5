VDDC lost during a program pulse

* supplies
* VDDC lost during a pulse, second review case R2-1
* The pulse runs from 0.3 us; VDDC falls linearly to 0 V over t_fall from t_loss. The SL driver
* and its enable buffer see VDDC 50 mV above the row drivers, which stands for an SL driver whose
* up-shifter and VDDC monitor trip 50 mV lower than those of every row (the review takes 30 mV).
.param t_fall=10u
.param t_loss=1u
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
xbuf_sl sl_enable_in 0 0 vddc_sl vddc_sl sl_enable sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vddc vddc logic_low sky130_fd_sc_hd__buf_2
xbuf_hi1 row_high_in 0 0 vddc vddc hi1 sky130_fd_sc_hd__buf_2
xbuf_hi2 row_high_in 0 0 vddc vddc hi2 sky130_fd_sc_hd__buf_2
xbuf_hi3 row_high_in 0 0 vddc vddc hi3 sky130_fd_sc_hd__buf_2
xbuf_hi4 row_high_in 0 0 vddc vddc hi4 sky130_fd_sc_hd__buf_2
xbuf_hi5 row_high_in 0 0 vddc vddc hi5 sky130_fd_sc_hd__buf_2
xbuf_hi6 row_high_in 0 0 vddc vddc hi6 sky130_fd_sc_hd__buf_2
xbuf_hi7 row_high_in 0 0 vddc vddc hi7 sky130_fd_sc_hd__buf_2
xbuf_hi8 row_high_in 0 0 vddc vddc hi8 sky130_fd_sc_hd__buf_2
xbuf_hi9 row_high_in 0 0 vddc vddc hi9 sky130_fd_sc_hd__buf_2
xbuf_hi10 row_high_in 0 0 vddc vddc hi10 sky130_fd_sc_hd__buf_2
xbuf_hi11 row_high_in 0 0 vddc vddc hi11 sky130_fd_sc_hd__buf_2
xbuf_hi12 row_high_in 0 0 vddc vddc hi12 sky130_fd_sc_hd__buf_2
xbuf_hi13 row_high_in 0 0 vddc vddc hi13 sky130_fd_sc_hd__buf_2
xbuf_hi14 row_high_in 0 0 vddc vddc hi14 sky130_fd_sc_hd__buf_2
xbuf_hi15 row_high_in 0 0 vddc vddc hi15 sky130_fd_sc_hd__buf_2

* read word lines held low by their drivers
xrwl0 logic_low logic_low rwl0 vddc vddr 0 rwl_driver
xrwl1 logic_low logic_low rwl1 vddc vddr 0 rwl_driver
xrwl2 logic_low logic_low rwl2 vddc vddr 0 rwl_driver
xrwl3 logic_low logic_low rwl3 vddc vddr 0 rwl_driver
xrwl4 logic_low logic_low rwl4 vddc vddr 0 rwl_driver
xrwl5 logic_low logic_low rwl5 vddc vddr 0 rwl_driver
xrwl6 logic_low logic_low rwl6 vddc vddr 0 rwl_driver
xrwl7 logic_low logic_low rwl7 vddc vddr 0 rwl_driver
xrwl8 logic_low logic_low rwl8 vddc vddr 0 rwl_driver
xrwl9 logic_low logic_low rwl9 vddc vddr 0 rwl_driver
xrwl10 logic_low logic_low rwl10 vddc vddr 0 rwl_driver
xrwl11 logic_low logic_low rwl11 vddc vddr 0 rwl_driver
xrwl12 logic_low logic_low rwl12 vddc vddr 0 rwl_driver
xrwl13 logic_low logic_low rwl13 vddc vddr 0 rwl_driver
xrwl14 logic_low logic_low rwl14 vddc vddr 0 rwl_driver
xrwl15 logic_low logic_low rwl15 vddc vddr 0 rwl_driver

* row drivers, row 0 selected
xwwlb0 logic_low rwl0 wwlb0 vddc vpp_row 0 wwlb_driver
xwwlb1 hi1 rwl1 wwlb1 vddc vpp_row 0 wwlb_driver
xwwlb2 hi2 rwl2 wwlb2 vddc vpp_row 0 wwlb_driver
xwwlb3 hi3 rwl3 wwlb3 vddc vpp_row 0 wwlb_driver
xwwlb4 hi4 rwl4 wwlb4 vddc vpp_row 0 wwlb_driver
xwwlb5 hi5 rwl5 wwlb5 vddc vpp_row 0 wwlb_driver
xwwlb6 hi6 rwl6 wwlb6 vddc vpp_row 0 wwlb_driver
xwwlb7 hi7 rwl7 wwlb7 vddc vpp_row 0 wwlb_driver
xwwlb8 hi8 rwl8 wwlb8 vddc vpp_row 0 wwlb_driver
xwwlb9 hi9 rwl9 wwlb9 vddc vpp_row 0 wwlb_driver
xwwlb10 hi10 rwl10 wwlb10 vddc vpp_row 0 wwlb_driver
xwwlb11 hi11 rwl11 wwlb11 vddc vpp_row 0 wwlb_driver
xwwlb12 hi12 rwl12 wwlb12 vddc vpp_row 0 wwlb_driver
xwwlb13 hi13 rwl13 wwlb13 vddc vpp_row 0 wwlb_driver
xwwlb14 hi14 rwl14 wwlb14 vddc vpp_row 0 wwlb_driver
xwwlb15 hi15 rwl15 wwlb15 vddc vpp_row 0 wwlb_driver

* column SL driver
xsl sl_enable sl vddc_sl vpp_sl 0 sl_driver

* one column of unblown cells, the bitline left floating
xcell0 rwl0 wwlb0 bl sl vpp_array efuse_cell rfuse=50.44
xcell1 rwl1 wwlb1 bl sl vpp_array efuse_cell rfuse=50.44
xcell2 rwl2 wwlb2 bl sl vpp_array efuse_cell rfuse=50.44
xcell3 rwl3 wwlb3 bl sl vpp_array efuse_cell rfuse=50.44
xcell4 rwl4 wwlb4 bl sl vpp_array efuse_cell rfuse=50.44
xcell5 rwl5 wwlb5 bl sl vpp_array efuse_cell rfuse=50.44
xcell6 rwl6 wwlb6 bl sl vpp_array efuse_cell rfuse=50.44
xcell7 rwl7 wwlb7 bl sl vpp_array efuse_cell rfuse=50.44
xcell8 rwl8 wwlb8 bl sl vpp_array efuse_cell rfuse=50.44
xcell9 rwl9 wwlb9 bl sl vpp_array efuse_cell rfuse=50.44
xcell10 rwl10 wwlb10 bl sl vpp_array efuse_cell rfuse=50.44
xcell11 rwl11 wwlb11 bl sl vpp_array efuse_cell rfuse=50.44
xcell12 rwl12 wwlb12 bl sl vpp_array efuse_cell rfuse=50.44
xcell13 rwl13 wwlb13 bl sl vpp_array efuse_cell rfuse=50.44
xcell14 rwl14 wwlb14 bl sl vpp_array efuse_cell rfuse=50.44
xcell15 rwl15 wwlb15 bl sl vpp_array efuse_cell rfuse=50.44

* wire estimates, WWLb lines also carry the other columns' links
csl sl 0 60f
cbl bl 0 40f
cwwlb0 wwlb0 0 100f
cwwlb1 wwlb1 0 100f
cwwlb2 wwlb2 0 100f
cwwlb3 wwlb3 0 100f
cwwlb4 wwlb4 0 100f
cwwlb5 wwlb5 0 100f
cwwlb6 wwlb6 0 100f
cwwlb7 wwlb7 0 100f
cwwlb8 wwlb8 0 100f
cwwlb9 wwlb9 0 100f
cwwlb10 wwlb10 0 100f
cwwlb11 wwlb11 0 100f
cwwlb12 wwlb12 0 100f
cwwlb13 wwlb13 0 100f
cwwlb14 wwlb14 0 100f
cwwlb15 wwlb15 0 100f

* simulate the pulse, the loss of VDDC and the release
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
let other = vector(15) * 0 - 1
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

* the same from the start of the loss at t_loss = 1 us on
let after = time gt 1u
let lossmax = vector(15) * 0 - 1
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
