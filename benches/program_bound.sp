Program path of one cell with the vertical NPN of every cell
.param prog_row=0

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

* Each of a cell's two sources (1.8 um2) with its p-well and the deep n-well as the kit's fixed
* npn_05v5 of 2 um2, collector straight on the VPP ring. No cell schematic holds this device, its
* emitter is larger than the source and the deep n-well's own resistance is left out, so the run
* bounds the link current from above.
xnpn0a vpp_ring well0 xcell0.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn0b vpp_ring well0 xcell0.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn1a vpp_ring well1 xcell1.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn1b vpp_ring well1 xcell1.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn2a vpp_ring well2 xcell2.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn2b vpp_ring well2 xcell2.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn3a vpp_ring well3 xcell3.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn3b vpp_ring well3 xcell3.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn4a vpp_ring well4 xcell4.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn4b vpp_ring well4 xcell4.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn5a vpp_ring well5 xcell5.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn5b vpp_ring well5 xcell5.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn6a vpp_ring well6 xcell6.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn6b vpp_ring well6 xcell6.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn7a vpp_ring well7 xcell7.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn7b vpp_ring well7 xcell7.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn8a vpp_ring well8 xcell8.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn8b vpp_ring well8 xcell8.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn9a vpp_ring well9 xcell9.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn9b vpp_ring well9 xcell9.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn10a vpp_ring well10 xcell10.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn10b vpp_ring well10 xcell10.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn11a vpp_ring well11 xcell11.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn11b vpp_ring well11 xcell11.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn12a vpp_ring well12 xcell12.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn12b vpp_ring well12 xcell12.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn13a vpp_ring well13 xcell13.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn13b vpp_ring well13 xcell13.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn14a vpp_ring well14 xcell14.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn14b vpp_ring well14 xcell14.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn15a vpp_ring well15 xcell15.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn15b vpp_ring well15 xcell15.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn16a vpp_ring well16 xcell16.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00
xnpn16b vpp_ring well16 xcell16.n1 0 sky130_fd_pr__npn_05v5_W1p00L2p00

* simulate the pulse and its release
* KLU, and the step left to the truncation-error control: against a 1 ns step cap at ss this
* ran in 6.4 s in place of 43 s with the link current 0.02 % and the largest unselected link
* current unchanged (design notes, "The program bench's step")
.options klu
.tran 10n 3u

.control
set num_threads=1
let row = @vrow_index[dc]
set row = "$&row"
echo "program_bound: pulse on row $row"

* keep the link currents, read from the link resistors themselves
* The drawn part of the link follows the res corner and temperature, so V over rfuse
* would be off by up to 20 percent away from tt at 27 C.
save v(sl) v(vpp_sl) i(vpp_array) i(vpp_sl) v(sl_outer{$row}) v(well{$row}) v(xcell{$row}.n1)
save v(cell_link{$row}) v(link{$row}) v(wwlb{$row})
save @m.xwwlb{$row}.xmnw.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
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
let run_end = -1e30
let ilink_mid = -1e30
let isl_mid = -1e30
let ivpp_mid = -1e30

* sample the pulse at its middle
meas tran run_end find v(sl) at=2.99u
meas tran ilink_mid find @r.xcell{$row}.xr1.rsky130_fd_pr__res_generic_po[i] at=1.25u
meas tran isl_mid find i(vpp_sl) at=1.25u
meas tran ivpp_mid find i(vpp_array) at=1.25u

* split the supply over the path at the same instant
meas tran v_pp find v(vpp_sl) at=1.25u
meas tran v_sl find v(sl) at=1.25u
meas tran v_line find v(sl_outer{$row}) at=1.25u
meas tran v_well find v(well{$row}) at=1.25u
meas tran v_source find v(xcell{$row}.n1) at=1.25u
meas tran v_body find v(cell_link{$row}) at=1.25u
meas tran v_row find v(link{$row}) at=1.25u
meas tran v_drain find v(wwlb{$row}) at=1.25u
meas tran v_dsat find @m.xwwlb{$row}.xmnw.msky130_fd_pr__nfet_g5v0d10v5[vdsat] at=1.25u

* find the largest link current of the unselected rows over the run
let other = vector(17) * 0 - 1
let other[0] = vecmax(abs(@r.xcell0.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[1] = vecmax(abs(@r.xcell1.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[2] = vecmax(abs(@r.xcell2.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[3] = vecmax(abs(@r.xcell3.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[4] = vecmax(abs(@r.xcell4.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[5] = vecmax(abs(@r.xcell5.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[6] = vecmax(abs(@r.xcell6.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[7] = vecmax(abs(@r.xcell7.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[8] = vecmax(abs(@r.xcell8.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[9] = vecmax(abs(@r.xcell9.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[10] = vecmax(abs(@r.xcell10.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[11] = vecmax(abs(@r.xcell11.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[12] = vecmax(abs(@r.xcell12.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[13] = vecmax(abs(@r.xcell13.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[14] = vecmax(abs(@r.xcell14.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[15] = vecmax(abs(@r.xcell15.xr1.rsky130_fd_pr__res_generic_po[i]))
let other[16] = vecmax(abs(@r.xcell16.xr1.rsky130_fd_pr__res_generic_po[i]))
let picked = vector(17) eq row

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
  let sl_driver_v = v_pp - v_sl
  let sl_wire_v = v_sl - v_line
  let well_v = v_line - v_well
  let junction_v = v_well - v_source
  let link_body_v = v_source - v_body
  let link_path_v = v_body - v_row
  let row_wire_v = v_row - v_drain
  let pulldown_vds_v = v_drain
  let pulldown_margin_v = v_drain - v_dsat
  echo "sl_driver_v = $&sl_driver_v"
  echo "sl_wire_v = $&sl_wire_v"
  echo "well_v = $&well_v"
  echo "junction_v = $&junction_v"
  echo "link_body_v = $&link_body_v"
  echo "link_path_v = $&link_path_v"
  echo "row_wire_v = $&row_wire_v"
  echo "pulldown_vds_v = $&pulldown_vds_v"
  echo "pulldown_margin_v = $&pulldown_margin_v"
  if vecmin(other) >= 0
    let ilink_other_max_ua = vecmax(other * (1 - picked)) * 1e6
    echo "ilink_other_max_ua = $&ilink_other_max_ua"
  end
end
.endc
.end
