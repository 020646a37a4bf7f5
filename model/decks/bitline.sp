* Bitline charge through the load with row 0 selected
* Controls arrive at read-domain levels through 1 kOhm with 2 ns edges, as in the sense column's
* own read. The bitline carries its drawn wiring, sixteen cell drains and the latch input.
xfe bl pcg load en 0 vddr 0 bl_frontend
xlatch bl vref 0 q qb vddr 0 sa_latch
cwire bl 0 @CWIRE@
vref vref 0 @VREF@

xcell0 rwl0 link0 bl 0 vpp 0 efuse_cell
xpath0 link0 row0 link_series
rgap0 row0 0 @RGAP@
xcell1 0 link1 bl 0 vpp 0 efuse_cell
xcell2 0 link1 bl 0 vpp 0 efuse_cell
xcell3 0 link1 bl 0 vpp 0 efuse_cell
xcell4 0 link1 bl 0 vpp 0 efuse_cell
xcell5 0 link1 bl 0 vpp 0 efuse_cell
xcell6 0 link1 bl 0 vpp 0 efuse_cell
xcell7 0 link1 bl 0 vpp 0 efuse_cell
xcell8 0 link1 bl 0 vpp 0 efuse_cell
xcell9 0 link1 bl 0 vpp 0 efuse_cell
xcell10 0 link1 bl 0 vpp 0 efuse_cell
xcell11 0 link1 bl 0 vpp 0 efuse_cell
xcell12 0 link1 bl 0 vpp 0 efuse_cell
xcell13 0 link1 bl 0 vpp 0 efuse_cell
xcell14 0 link1 bl 0 vpp 0 efuse_cell
xcell15 0 link1 bl 0 vpp 0 efuse_cell
rlinks link1 0 3

* supplies and controls
.include @DECKS@/read_controls.inc
vrwl0 rwl0_s 0 pwl(0 0 400n 0 410n {vdd})
rrwl0 rwl0_s rwl0 500

.options klu method=gear
.tran 0.1n 700n
.control
set num_threads=1
save bl
run
let final = v(bl)[length(v(bl)) - 1]
let level10 = 0.1 * final
let level63 = 0.632 * final
meas tran t10 when v(bl)=$&level10 rise=1 from=450n
meas tran t63 when v(bl)=$&level63 rise=1 from=450n
echo "v_final = $&final"
echo "t10 = $&t10"
echo "t63 = $&t63"
.endc
.end
