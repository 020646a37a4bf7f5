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
