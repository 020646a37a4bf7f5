* Program path of one column: the logic's kit buffers, the RWL, WWLb and SL drivers, sixteen
* unblown cells with row 0 selected, and wire estimates. Shared by the program and vddc_loss benches.
* Needs the nodes vddr, vddc, vpp_row, vpp_sl and vpp_array, vddc_sl (the core supply of the SL
* driver and its buffer), and the logic outputs row_high_in (rows 1 to 15) and sl_enable_in.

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

* Program path wires, estimated from the kit's sheet resistances (metal 0.125 Ohm/sq, deep n-well
* 2.2 kOhm/sq): each WWLb line 130 um of 1 um metal 2 across the sixteen columns, with the
* selected cell at its far end; SL 80 um of 1 um metal 1 down the column; the VPP feed 3 Ohm; and
* for each cell 0.1 square of deep n-well to the column's n-well ring, beyond the NPN's own rc.
rsl sl sl_column 10
rvpp vpp_array vpp_ring 3
rwwlb0 wwlb0 link0 16
rwwlb1 wwlb1 link1 16
rwwlb2 wwlb2 link2 16
rwwlb3 wwlb3 link3 16
rwwlb4 wwlb4 link4 16
rwwlb5 wwlb5 link5 16
rwwlb6 wwlb6 link6 16
rwwlb7 wwlb7 link7 16
rwwlb8 wwlb8 link8 16
rwwlb9 wwlb9 link9 16
rwwlb10 wwlb10 link10 16
rwwlb11 wwlb11 link11 16
rwwlb12 wwlb12 link12 16
rwwlb13 wwlb13 link13 16
rwwlb14 wwlb14 link14 16
rwwlb15 wwlb15 link15 16
rdnw0 vpp_ring dnw0 220
rdnw1 vpp_ring dnw1 220
rdnw2 vpp_ring dnw2 220
rdnw3 vpp_ring dnw3 220
rdnw4 vpp_ring dnw4 220
rdnw5 vpp_ring dnw5 220
rdnw6 vpp_ring dnw6 220
rdnw7 vpp_ring dnw7 220
rdnw8 vpp_ring dnw8 220
rdnw9 vpp_ring dnw9 220
rdnw10 vpp_ring dnw10 220
rdnw11 vpp_ring dnw11 220
rdnw12 vpp_ring dnw12 220
rdnw13 vpp_ring dnw13 220
rdnw14 vpp_ring dnw14 220
rdnw15 vpp_ring dnw15 220

* one column of unblown cells, the bitline left floating
xcell0 rwl0 link0 bl sl_column dnw0 0 efuse_cell
xcell1 rwl1 link1 bl sl_column dnw1 0 efuse_cell
xcell2 rwl2 link2 bl sl_column dnw2 0 efuse_cell
xcell3 rwl3 link3 bl sl_column dnw3 0 efuse_cell
xcell4 rwl4 link4 bl sl_column dnw4 0 efuse_cell
xcell5 rwl5 link5 bl sl_column dnw5 0 efuse_cell
xcell6 rwl6 link6 bl sl_column dnw6 0 efuse_cell
xcell7 rwl7 link7 bl sl_column dnw7 0 efuse_cell
xcell8 rwl8 link8 bl sl_column dnw8 0 efuse_cell
xcell9 rwl9 link9 bl sl_column dnw9 0 efuse_cell
xcell10 rwl10 link10 bl sl_column dnw10 0 efuse_cell
xcell11 rwl11 link11 bl sl_column dnw11 0 efuse_cell
xcell12 rwl12 link12 bl sl_column dnw12 0 efuse_cell
xcell13 rwl13 link13 bl sl_column dnw13 0 efuse_cell
xcell14 rwl14 link14 bl sl_column dnw14 0 efuse_cell
xcell15 rwl15 link15 bl sl_column dnw15 0 efuse_cell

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
