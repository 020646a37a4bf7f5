* Program path of one column: the logic's kit buffers, the RWL, WWLb and SL drivers, seventeen
* unblown cells with row prog_row selected, and the column's wires. Shared by the program benches
* and vddc_loss. Needs .param prog_row, the nodes vddr, vddc, vpp_row, vpp_sl and vpp_array,
* vddc_sl (the core supply of the SL driver and its buffer), and the logic outputs row_high_in
* (every row but prog_row) and sl_enable_in.

* link path parts that extraction drops, and the drawn SL lines
.include $ROOT/spice/link_series.spice

* row index for the control blocks
vrow_index row_index 0 {prog_row}

xbuf_sl sl_enable_in 0 0 vddc_sl vddc_sl sl_enable sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vddc vddc logic_low sky130_fd_sc_hd__buf_2

* Decode the selected row: its buffer input is held at 0 V, every other row follows row_high_in
rpick0 row_high_in row_in0 {prog_row == 0 ? 1e9 : 1}
rhold0 row_in0 0 {prog_row == 0 ? 1 : 1e9}
xbuf_hi0 row_in0 0 0 vddc vddc hi0 sky130_fd_sc_hd__buf_2
rpick1 row_high_in row_in1 {prog_row == 1 ? 1e9 : 1}
rhold1 row_in1 0 {prog_row == 1 ? 1 : 1e9}
xbuf_hi1 row_in1 0 0 vddc vddc hi1 sky130_fd_sc_hd__buf_2
rpick2 row_high_in row_in2 {prog_row == 2 ? 1e9 : 1}
rhold2 row_in2 0 {prog_row == 2 ? 1 : 1e9}
xbuf_hi2 row_in2 0 0 vddc vddc hi2 sky130_fd_sc_hd__buf_2
rpick3 row_high_in row_in3 {prog_row == 3 ? 1e9 : 1}
rhold3 row_in3 0 {prog_row == 3 ? 1 : 1e9}
xbuf_hi3 row_in3 0 0 vddc vddc hi3 sky130_fd_sc_hd__buf_2
rpick4 row_high_in row_in4 {prog_row == 4 ? 1e9 : 1}
rhold4 row_in4 0 {prog_row == 4 ? 1 : 1e9}
xbuf_hi4 row_in4 0 0 vddc vddc hi4 sky130_fd_sc_hd__buf_2
rpick5 row_high_in row_in5 {prog_row == 5 ? 1e9 : 1}
rhold5 row_in5 0 {prog_row == 5 ? 1 : 1e9}
xbuf_hi5 row_in5 0 0 vddc vddc hi5 sky130_fd_sc_hd__buf_2
rpick6 row_high_in row_in6 {prog_row == 6 ? 1e9 : 1}
rhold6 row_in6 0 {prog_row == 6 ? 1 : 1e9}
xbuf_hi6 row_in6 0 0 vddc vddc hi6 sky130_fd_sc_hd__buf_2
rpick7 row_high_in row_in7 {prog_row == 7 ? 1e9 : 1}
rhold7 row_in7 0 {prog_row == 7 ? 1 : 1e9}
xbuf_hi7 row_in7 0 0 vddc vddc hi7 sky130_fd_sc_hd__buf_2
rpick8 row_high_in row_in8 {prog_row == 8 ? 1e9 : 1}
rhold8 row_in8 0 {prog_row == 8 ? 1 : 1e9}
xbuf_hi8 row_in8 0 0 vddc vddc hi8 sky130_fd_sc_hd__buf_2
rpick9 row_high_in row_in9 {prog_row == 9 ? 1e9 : 1}
rhold9 row_in9 0 {prog_row == 9 ? 1 : 1e9}
xbuf_hi9 row_in9 0 0 vddc vddc hi9 sky130_fd_sc_hd__buf_2
rpick10 row_high_in row_in10 {prog_row == 10 ? 1e9 : 1}
rhold10 row_in10 0 {prog_row == 10 ? 1 : 1e9}
xbuf_hi10 row_in10 0 0 vddc vddc hi10 sky130_fd_sc_hd__buf_2
rpick11 row_high_in row_in11 {prog_row == 11 ? 1e9 : 1}
rhold11 row_in11 0 {prog_row == 11 ? 1 : 1e9}
xbuf_hi11 row_in11 0 0 vddc vddc hi11 sky130_fd_sc_hd__buf_2
rpick12 row_high_in row_in12 {prog_row == 12 ? 1e9 : 1}
rhold12 row_in12 0 {prog_row == 12 ? 1 : 1e9}
xbuf_hi12 row_in12 0 0 vddc vddc hi12 sky130_fd_sc_hd__buf_2
rpick13 row_high_in row_in13 {prog_row == 13 ? 1e9 : 1}
rhold13 row_in13 0 {prog_row == 13 ? 1 : 1e9}
xbuf_hi13 row_in13 0 0 vddc vddc hi13 sky130_fd_sc_hd__buf_2
rpick14 row_high_in row_in14 {prog_row == 14 ? 1e9 : 1}
rhold14 row_in14 0 {prog_row == 14 ? 1 : 1e9}
xbuf_hi14 row_in14 0 0 vddc vddc hi14 sky130_fd_sc_hd__buf_2
rpick15 row_high_in row_in15 {prog_row == 15 ? 1e9 : 1}
rhold15 row_in15 0 {prog_row == 15 ? 1 : 1e9}
xbuf_hi15 row_in15 0 0 vddc vddc hi15 sky130_fd_sc_hd__buf_2
rpick16 row_high_in row_in16 {prog_row == 16 ? 1e9 : 1}
rhold16 row_in16 0 {prog_row == 16 ? 1 : 1e9}
xbuf_hi16 row_in16 0 0 vddc vddc hi16 sky130_fd_sc_hd__buf_2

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
xrwl16 logic_low logic_low rwl16 vddc vddr 0 rwl_driver

* row drivers
xwwlb0 hi0 rwl0 wwlb0 vddc vpp_row 0 wwlb_driver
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
xwwlb16 hi16 rwl16 wwlb16 vddc vpp_row 0 wwlb_driver

* column SL driver
xsl sl_enable sl vddc_sl vpp_sl 0 sl_driver

* SL up the column as drawn, both lines, with a tap path from each line to each cell's p-well.
* The p-well between rows (about 5 kOhm) is left out.
xfeed sl sl_outer0 sl_inner0 sl_feed
xouter0 sl_outer0 sl_outer1 sl_outer_pitch
xinner0 sl_inner0 sl_inner1 sl_inner_pitch
xouter1 sl_outer1 sl_outer2 sl_outer_pitch
xinner1 sl_inner1 sl_inner2 sl_inner_pitch
xouter2 sl_outer2 sl_outer3 sl_outer_pitch
xinner2 sl_inner2 sl_inner3 sl_inner_pitch
xouter3 sl_outer3 sl_outer4 sl_outer_pitch
xinner3 sl_inner3 sl_inner4 sl_inner_pitch
xouter4 sl_outer4 sl_outer5 sl_outer_pitch
xinner4 sl_inner4 sl_inner5 sl_inner_pitch
xouter5 sl_outer5 sl_outer6 sl_outer_pitch
xinner5 sl_inner5 sl_inner6 sl_inner_pitch
xouter6 sl_outer6 sl_outer7 sl_outer_pitch
xinner6 sl_inner6 sl_inner7 sl_inner_pitch
xouter7 sl_outer7 sl_outer8 sl_outer_pitch
xinner7 sl_inner7 sl_inner8 sl_inner_pitch
xouter8 sl_outer8 sl_outer9 sl_outer_pitch
xinner8 sl_inner8 sl_inner9 sl_inner_pitch
xouter9 sl_outer9 sl_outer10 sl_outer_pitch
xinner9 sl_inner9 sl_inner10 sl_inner_pitch
xouter10 sl_outer10 sl_outer11 sl_outer_pitch
xinner10 sl_inner10 sl_inner11 sl_inner_pitch
xouter11 sl_outer11 sl_outer12 sl_outer_pitch
xinner11 sl_inner11 sl_inner12 sl_inner_pitch
xouter12 sl_outer12 sl_outer13 sl_outer_pitch
xinner12 sl_inner12 sl_inner13 sl_inner_pitch
xouter13 sl_outer13 sl_outer14 sl_outer_pitch
xinner13 sl_inner13 sl_inner14 sl_inner_pitch
xouter14 sl_outer14 sl_outer15 sl_outer_pitch
xinner14 sl_inner14 sl_inner15 sl_inner_pitch
xouter15 sl_outer15 sl_outer16 sl_outer_pitch
xinner15 sl_inner15 sl_inner16 sl_inner_pitch
xtap_outer0 sl_outer0 well0 tap_series
xtap_inner0 sl_inner0 well0 tap_series
xtap_outer1 sl_outer1 well1 tap_series
xtap_inner1 sl_inner1 well1 tap_series
xtap_outer2 sl_outer2 well2 tap_series
xtap_inner2 sl_inner2 well2 tap_series
xtap_outer3 sl_outer3 well3 tap_series
xtap_inner3 sl_inner3 well3 tap_series
xtap_outer4 sl_outer4 well4 tap_series
xtap_inner4 sl_inner4 well4 tap_series
xtap_outer5 sl_outer5 well5 tap_series
xtap_inner5 sl_inner5 well5 tap_series
xtap_outer6 sl_outer6 well6 tap_series
xtap_inner6 sl_inner6 well6 tap_series
xtap_outer7 sl_outer7 well7 tap_series
xtap_inner7 sl_inner7 well7 tap_series
xtap_outer8 sl_outer8 well8 tap_series
xtap_inner8 sl_inner8 well8 tap_series
xtap_outer9 sl_outer9 well9 tap_series
xtap_inner9 sl_inner9 well9 tap_series
xtap_outer10 sl_outer10 well10 tap_series
xtap_inner10 sl_inner10 well10 tap_series
xtap_outer11 sl_outer11 well11 tap_series
xtap_inner11 sl_inner11 well11 tap_series
xtap_outer12 sl_outer12 well12 tap_series
xtap_inner12 sl_inner12 well12 tap_series
xtap_outer13 sl_outer13 well13 tap_series
xtap_inner13 sl_inner13 well13 tap_series
xtap_outer14 sl_outer14 well14 tap_series
xtap_inner14 sl_inner14 well14 tap_series
xtap_outer15 sl_outer15 well15 tap_series
xtap_inner15 sl_inner15 well15 tap_series
xtap_outer16 sl_outer16 well16 tap_series
xtap_inner16 sl_inner16 well16 tap_series

* Row lines and the VPP feed, estimated from the kit's metal sheet resistance (0.125 Ohm/sq): each
* WWLb line 130 um of 2 um metal 2 strapped with 2 um metal 3 across the columns, with the
* selected cell at its far end, and its vias (6 Ohm); the VPP feed 3 Ohm
rvpp vpp_array vpp_ring 3
rwwlb0 wwlb0 link0 6
rwwlb1 wwlb1 link1 6
rwwlb2 wwlb2 link2 6
rwwlb3 wwlb3 link3 6
rwwlb4 wwlb4 link4 6
rwwlb5 wwlb5 link5 6
rwwlb6 wwlb6 link6 6
rwwlb7 wwlb7 link7 6
rwwlb8 wwlb8 link8 6
rwwlb9 wwlb9 link9 6
rwwlb10 wwlb10 link10 6
rwwlb11 wwlb11 link11 6
rwwlb12 wwlb12 link12 6
rwwlb13 wwlb13 link13 6
rwwlb14 wwlb14 link14 6
rwwlb15 wwlb15 link15 6
rwwlb16 wwlb16 link16 6

* one column of unblown cells with their link paths, the bitline left floating
xcell0 rwl0 cell_link0 bl well0 vpp_ring 0 efuse_cell
xseries0 cell_link0 link0 link_series
xcell1 rwl1 cell_link1 bl well1 vpp_ring 0 efuse_cell
xseries1 cell_link1 link1 link_series
xcell2 rwl2 cell_link2 bl well2 vpp_ring 0 efuse_cell
xseries2 cell_link2 link2 link_series
xcell3 rwl3 cell_link3 bl well3 vpp_ring 0 efuse_cell
xseries3 cell_link3 link3 link_series
xcell4 rwl4 cell_link4 bl well4 vpp_ring 0 efuse_cell
xseries4 cell_link4 link4 link_series
xcell5 rwl5 cell_link5 bl well5 vpp_ring 0 efuse_cell
xseries5 cell_link5 link5 link_series
xcell6 rwl6 cell_link6 bl well6 vpp_ring 0 efuse_cell
xseries6 cell_link6 link6 link_series
xcell7 rwl7 cell_link7 bl well7 vpp_ring 0 efuse_cell
xseries7 cell_link7 link7 link_series
xcell8 rwl8 cell_link8 bl well8 vpp_ring 0 efuse_cell
xseries8 cell_link8 link8 link_series
xcell9 rwl9 cell_link9 bl well9 vpp_ring 0 efuse_cell
xseries9 cell_link9 link9 link_series
xcell10 rwl10 cell_link10 bl well10 vpp_ring 0 efuse_cell
xseries10 cell_link10 link10 link_series
xcell11 rwl11 cell_link11 bl well11 vpp_ring 0 efuse_cell
xseries11 cell_link11 link11 link_series
xcell12 rwl12 cell_link12 bl well12 vpp_ring 0 efuse_cell
xseries12 cell_link12 link12 link_series
xcell13 rwl13 cell_link13 bl well13 vpp_ring 0 efuse_cell
xseries13 cell_link13 link13 link_series
xcell14 rwl14 cell_link14 bl well14 vpp_ring 0 efuse_cell
xseries14 cell_link14 link14 link_series
xcell15 rwl15 cell_link15 bl well15 vpp_ring 0 efuse_cell
xseries15 cell_link15 link15 link_series
xcell16 rwl16 cell_link16 bl well16 vpp_ring 0 efuse_cell
xseries16 cell_link16 link16 link_series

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
cwwlb16 wwlb16 0 100f
