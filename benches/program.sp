program path of one cell

* supplies
vdd_read vddr 0 {vdd}
vdd_core vddc 0 {vcore}
vdd_core_sl vddc_sl 0 {vcore}
vpp_array vpp_array 0 {vpp}
vpp_sl vpp_sl 0 {vpp}
vpp_row vpp_row 0 {vpp}

* logic outputs, unselected rows up before SL and both dropped together
vrow_high row_high_in 0 pwl(0 0 100n 0 101n {vcore} 2.2u {vcore} 2.201u 0)
vsl_enable sl_enable_in 0 pwl(0 0 300n 0 301n {vcore} 2.2u {vcore} 2.201u 0)

.include $ROOT/benches/program_path.inc

* simulate the pulse and its release
.tran 1n 3u

.control
set num_threads=1
* keep the link currents, read from the link resistors themselves
* The drawn part of the link follows the res corner and temperature, so V over rfuse
* would be off by up to 20 percent away from tt at 27 C.
save v(sl) i(vpp_array) i(vpp_sl)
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
let run_end = -1e30
let ilink_mid = -1e30
let isl_mid = -1e30
let ivpp_mid = -1e30

* sample the pulse at its middle
meas tran run_end find v(sl) at=2.99u
meas tran ilink_mid find @r.xcell0.xr1.rsky130_fd_pr__res_generic_po[i] at=1.25u
meas tran isl_mid find i(vpp_sl) at=1.25u
meas tran ivpp_mid find i(vpp_array) at=1.25u

* find the largest link current of the unselected rows over the run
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

* report only what was measured
if run_end > -1e29
  if ilink_mid > -1e29
    let iprog_ma = -ilink_mid * 1e3
    echo "iprog_ma = $&iprog_ma"
  end
  if isl_mid > -1e29
    let isl_ma = -isl_mid * 1e3
    echo "isl_ma = $&isl_ma"
  end
  if ivpp_mid > -1e29
    let ivpp_ma = -ivpp_mid * 1e3
    echo "ivpp_ma = $&ivpp_ma"
  end
  if vecmin(other) >= 0
    let ilink_other_max_ua = vecmax(other) * 1e6
    echo "ilink_other_max_ua = $&ilink_other_max_ua"
  end
end
.endc
.end
