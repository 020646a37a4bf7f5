* Sense column with every row driven and the other columns as loads
* Needs .param rf_row0 rf_row1 (column 0), nb_row0 nb_row1 (columns 1 to 15), and the core-level
* controls en_c fast_c vsel_c pcg_c load_c tap0_c tap1_c tap2_c sel0_c sel1_c as nodes.

* Gear integration. With trapezoidal steps of up to 5 ns, SAEN rang by 0.2 V and a latch's output
* SR stage jumped to the wrong stable state within one 0.5 ns step (mismatch bench, ss, seed 20);
* the same sample read correctly with 0.05 ns steps, with steps of at most 0.2 ns, and with gear.
.options klu method=gear

.include $ROOT/spice/link_series.spice
.include $ROOT/spice/bit_column.spice
.include $ROOT/spice/sense_column.spice

* shift the controls up as the macro does
xb_en en_c 0 0 vddc vddc en_b sky130_fd_sc_hd__buf_2
xup_en en_b en_h vddc vddr 0 ls_up
xb_fast fast_c 0 0 vddc vddc fast_b sky130_fd_sc_hd__buf_2
xup_fast fast_b fast_h vddc vddr 0 ls_up
xb_vsel vsel_c 0 0 vddc vddc vsel_b sky130_fd_sc_hd__buf_2
xup_vsel vsel_b vsel_h vddc vddr 0 ls_up
xb_pcg pcg_c 0 0 vddc vddc pcg_b sky130_fd_sc_hd__buf_2
xup_pcg pcg_b pcg_h vddc vddr 0 ls_up
xb_load load_c 0 0 vddc vddc load_b sky130_fd_sc_hd__buf_2
xup_load load_b load_h vddc vddr 0 ls_up
xb_tap0 tap0_c 0 0 vddc vddc tap0_b sky130_fd_sc_hd__buf_2
xup_tap0 tap0_b tap0_h vddc vddr 0 ls_up
xb_tap1 tap1_c 0 0 vddc vddc tap1_b sky130_fd_sc_hd__buf_2
xup_tap1 tap1_b tap1_h vddc vddr 0 ls_up
xb_tap2 tap2_c 0 0 vddc vddc tap2_b sky130_fd_sc_hd__buf_2
xup_tap2 tap2_b tap2_h vddc vddr 0 ls_up
xb_sel0 sel0_c 0 0 vddc vddc sel0_b sky130_fd_sc_hd__buf_2
xb_sel1 sel1_c 0 0 vddc vddc sel1_b sky130_fd_sc_hd__buf_2

* Every row has its own drivers. Rows 2 to 16 stay unselected, as in a read of row 0 or 1.
xb_rest 0 0 0 vddc vddc rest_b sky130_fd_sc_hd__buf_2
xrwl0 sel0_b en_b rwl0 vddc vddr 0 rwl_driver
xrwl1 sel1_b en_b rwl1 vddc vddr 0 rwl_driver
xrwl2 rest_b en_b rwl2 vddc vddr 0 rwl_driver
xrwl3 rest_b en_b rwl3 vddc vddr 0 rwl_driver
xrwl4 rest_b en_b rwl4 vddc vddr 0 rwl_driver
xrwl5 rest_b en_b rwl5 vddc vddr 0 rwl_driver
xrwl6 rest_b en_b rwl6 vddc vddr 0 rwl_driver
xrwl7 rest_b en_b rwl7 vddc vddr 0 rwl_driver
xrwl8 rest_b en_b rwl8 vddc vddr 0 rwl_driver
xrwl9 rest_b en_b rwl9 vddc vddr 0 rwl_driver
xrwl10 rest_b en_b rwl10 vddc vddr 0 rwl_driver
xrwl11 rest_b en_b rwl11 vddc vddr 0 rwl_driver
xrwl12 rest_b en_b rwl12 vddc vddr 0 rwl_driver
xrwl13 rest_b en_b rwl13 vddc vddr 0 rwl_driver
xrwl14 rest_b en_b rwl14 vddc vddr 0 rwl_driver
xrwl15 rest_b en_b rwl15 vddc vddr 0 rwl_driver
xrwl16 rest_b en_b rwl16 vddc vddr 0 rwl_driver
xwwlb0 0 rwl0 wwlb0 vddc vpp 0 wwlb_driver
xwwlb1 0 rwl1 wwlb1 vddc vpp 0 wwlb_driver
xwwlb2 0 rwl2 wwlb2 vddc vpp 0 wwlb_driver
xwwlb3 0 rwl3 wwlb3 vddc vpp 0 wwlb_driver
xwwlb4 0 rwl4 wwlb4 vddc vpp 0 wwlb_driver
xwwlb5 0 rwl5 wwlb5 vddc vpp 0 wwlb_driver
xwwlb6 0 rwl6 wwlb6 vddc vpp 0 wwlb_driver
xwwlb7 0 rwl7 wwlb7 vddc vpp 0 wwlb_driver
xwwlb8 0 rwl8 wwlb8 vddc vpp 0 wwlb_driver
xwwlb9 0 rwl9 wwlb9 vddc vpp 0 wwlb_driver
xwwlb10 0 rwl10 wwlb10 vddc vpp 0 wwlb_driver
xwwlb11 0 rwl11 wwlb11 vddc vpp 0 wwlb_driver
xwwlb12 0 rwl12 wwlb12 vddc vpp 0 wwlb_driver
xwwlb13 0 rwl13 wwlb13 vddc vpp 0 wwlb_driver
xwwlb14 0 rwl14 wwlb14 vddc vpp 0 wwlb_driver
xwwlb15 0 rwl15 wwlb15 vddc vpp 0 wwlb_driver
xwwlb16 0 rwl16 wwlb16 vddc vpp 0 wwlb_driver

* Row wires, estimated
crwl0 rwl0 0 25f
cwwlb0 wwlb0 0 25f
crwl1 rwl1 0 25f
cwwlb1 wwlb1 0 25f
crwl2 rwl2 0 25f
cwwlb2 wwlb2 0 25f
crwl3 rwl3 0 25f
cwwlb3 wwlb3 0 25f
crwl4 rwl4 0 25f
cwwlb4 wwlb4 0 25f
crwl5 rwl5 0 25f
cwwlb5 wwlb5 0 25f
crwl6 rwl6 0 25f
cwwlb6 wwlb6 0 25f
crwl7 rwl7 0 25f
cwwlb7 wwlb7 0 25f
crwl8 rwl8 0 25f
cwwlb8 wwlb8 0 25f
crwl9 rwl9 0 25f
cwwlb9 wwlb9 0 25f
crwl10 rwl10 0 25f
cwwlb10 wwlb10 0 25f
crwl11 rwl11 0 25f
cwwlb11 wwlb11 0 25f
crwl12 rwl12 0 25f
cwwlb12 wwlb12 0 25f
crwl13 rwl13 0 25f
cwwlb13 wwlb13 0 25f
crwl14 rwl14 0 25f
cwwlb14 wwlb14 0 25f
crwl15 rwl15 0 25f
cwwlb15 wwlb15 0 25f
crwl16 rwl16 0 25f
cwwlb16 wwlb16 0 25f

* Sense column, data column 0, with its SL driver held off. The link path of each of its cells
* is xpath0 to xpath16, and the programmed part rgap0 to rgap16, between the link end and the
* row's WWLb line.
xsc bl0 rbl sl0 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwl16 link0 link1 link2 link3 link4 link5 link6 link7 link8 link9 link10 link11 link12 link13 link14
+ link15 link16 pcg_h load_h en_h 0 fast_h vsel_h saen vref trip q0 vddr vpp vddc 0 sense_column

xpath0 link0 path0 link_series
rgap0 path0 wwlb0 'max(rf_row0 - 50.44, 1m)'
xpath1 link1 path1 link_series
rgap1 path1 wwlb1 'max(rf_row1 - 50.44, 1m)'
xpath2 link2 path2 link_series
rgap2 path2 wwlb2 1m
xpath3 link3 path3 link_series
rgap3 path3 wwlb3 1m
xpath4 link4 path4 link_series
rgap4 path4 wwlb4 1m
xpath5 link5 path5 link_series
rgap5 path5 wwlb5 1m
xpath6 link6 path6 link_series
rgap6 path6 wwlb6 1m
xpath7 link7 path7 link_series
rgap7 path7 wwlb7 1m
xpath8 link8 path8 link_series
rgap8 path8 wwlb8 1m
xpath9 link9 path9 link_series
rgap9 path9 wwlb9 1m
xpath10 link10 path10 link_series
rgap10 path10 wwlb10 1m
xpath11 link11 path11 link_series
rgap11 path11 wwlb11 1m
xpath12 link12 path12 link_series
rgap12 path12 wwlb12 1m
xpath13 link13 path13 link_series
rgap13 path13 wwlb13 1m
xpath14 link14 path14 link_series
rgap14 path14 wwlb14 1m
xpath15 link15 path15 link_series
rgap15 path15 wwlb15 1m
xpath16 link16 path16 link_series
rgap16 path16 wwlb16 1m
xsl0 0 sld0 vddc vpp 0 sl_driver
xwell0 sld0 sl0 well_series
csl0 sl0 0 15f

* sense timing
xsaen trip tap0_h tap1_h tap2_h en_h 0 saen vddr 0 saen_delay

* Capture buffer of the core, with 5 fF for its flip-flop and wire (estimated)
xrx0 q0 0 0 vddc vddc qc0 sky130_fd_sc_hd__buf_1
cqc0 qc0 0 5f

* columns 1 to 15 as loads: rows 0 and 1, front end, latch on the shared VREF and SAEN,
* down-shifter and capture buffer. cbl is the drawn sense column's extracted bitline wiring
* (150.2 fF, signoff extract of layout/sense_column.tcl at 17 rows, less the 0.9 fF to the shared
* VREF that cvr carries) and the drains of the 15 cells left out, about 6.4 fF each: 3.1 fF from
* the junction areas and 3.3 fF of overlap along MN1's two 6 um gate edges (cgdo 0.275 fF/um).
xn1r0 rwl0 ln1r0 bl1 0 vpp 0 efuse_cell
xpn1r0 ln1r0 pn1r0 link_series
rgn1r0 pn1r0 wwlb0 'max(nb_row0 - 50.44, 1m)'
xn1r1 rwl1 ln1r1 bl1 0 vpp 0 efuse_cell
xpn1r1 ln1r1 pn1r1 link_series
rgn1r1 pn1r1 wwlb1 'max(nb_row1 - 50.44, 1m)'
cbl1 bl1 0 245f
cvr1 bl1 vref 0.9f
xnf1 bl1 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl1 bl1 vref saen lq1 lqb1 vddr 0 sa_latch
xns1 lq1 nq1 vddc 0 ls_down
xnrx1 nq1 0 0 vddc vddc nqc1 sky130_fd_sc_hd__buf_1
cnqc1 nqc1 0 5f
xn2r0 rwl0 ln2r0 bl2 0 vpp 0 efuse_cell
xpn2r0 ln2r0 pn2r0 link_series
rgn2r0 pn2r0 wwlb0 'max(nb_row0 - 50.44, 1m)'
xn2r1 rwl1 ln2r1 bl2 0 vpp 0 efuse_cell
xpn2r1 ln2r1 pn2r1 link_series
rgn2r1 pn2r1 wwlb1 'max(nb_row1 - 50.44, 1m)'
cbl2 bl2 0 245f
cvr2 bl2 vref 0.9f
xnf2 bl2 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl2 bl2 vref saen lq2 lqb2 vddr 0 sa_latch
xns2 lq2 nq2 vddc 0 ls_down
xnrx2 nq2 0 0 vddc vddc nqc2 sky130_fd_sc_hd__buf_1
cnqc2 nqc2 0 5f
xn3r0 rwl0 ln3r0 bl3 0 vpp 0 efuse_cell
xpn3r0 ln3r0 pn3r0 link_series
rgn3r0 pn3r0 wwlb0 'max(nb_row0 - 50.44, 1m)'
xn3r1 rwl1 ln3r1 bl3 0 vpp 0 efuse_cell
xpn3r1 ln3r1 pn3r1 link_series
rgn3r1 pn3r1 wwlb1 'max(nb_row1 - 50.44, 1m)'
cbl3 bl3 0 245f
cvr3 bl3 vref 0.9f
xnf3 bl3 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl3 bl3 vref saen lq3 lqb3 vddr 0 sa_latch
xns3 lq3 nq3 vddc 0 ls_down
xnrx3 nq3 0 0 vddc vddc nqc3 sky130_fd_sc_hd__buf_1
cnqc3 nqc3 0 5f
xn4r0 rwl0 ln4r0 bl4 0 vpp 0 efuse_cell
xpn4r0 ln4r0 pn4r0 link_series
rgn4r0 pn4r0 wwlb0 'max(nb_row0 - 50.44, 1m)'
xn4r1 rwl1 ln4r1 bl4 0 vpp 0 efuse_cell
xpn4r1 ln4r1 pn4r1 link_series
rgn4r1 pn4r1 wwlb1 'max(nb_row1 - 50.44, 1m)'
cbl4 bl4 0 245f
cvr4 bl4 vref 0.9f
xnf4 bl4 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl4 bl4 vref saen lq4 lqb4 vddr 0 sa_latch
xns4 lq4 nq4 vddc 0 ls_down
xnrx4 nq4 0 0 vddc vddc nqc4 sky130_fd_sc_hd__buf_1
cnqc4 nqc4 0 5f
xn5r0 rwl0 ln5r0 bl5 0 vpp 0 efuse_cell
xpn5r0 ln5r0 pn5r0 link_series
rgn5r0 pn5r0 wwlb0 'max(nb_row0 - 50.44, 1m)'
xn5r1 rwl1 ln5r1 bl5 0 vpp 0 efuse_cell
xpn5r1 ln5r1 pn5r1 link_series
rgn5r1 pn5r1 wwlb1 'max(nb_row1 - 50.44, 1m)'
cbl5 bl5 0 245f
cvr5 bl5 vref 0.9f
xnf5 bl5 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl5 bl5 vref saen lq5 lqb5 vddr 0 sa_latch
xns5 lq5 nq5 vddc 0 ls_down
xnrx5 nq5 0 0 vddc vddc nqc5 sky130_fd_sc_hd__buf_1
cnqc5 nqc5 0 5f
xn6r0 rwl0 ln6r0 bl6 0 vpp 0 efuse_cell
xpn6r0 ln6r0 pn6r0 link_series
rgn6r0 pn6r0 wwlb0 'max(nb_row0 - 50.44, 1m)'
xn6r1 rwl1 ln6r1 bl6 0 vpp 0 efuse_cell
xpn6r1 ln6r1 pn6r1 link_series
rgn6r1 pn6r1 wwlb1 'max(nb_row1 - 50.44, 1m)'
cbl6 bl6 0 245f
cvr6 bl6 vref 0.9f
xnf6 bl6 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl6 bl6 vref saen lq6 lqb6 vddr 0 sa_latch
xns6 lq6 nq6 vddc 0 ls_down
xnrx6 nq6 0 0 vddc vddc nqc6 sky130_fd_sc_hd__buf_1
cnqc6 nqc6 0 5f
xn7r0 rwl0 ln7r0 bl7 0 vpp 0 efuse_cell
xpn7r0 ln7r0 pn7r0 link_series
rgn7r0 pn7r0 wwlb0 'max(nb_row0 - 50.44, 1m)'
xn7r1 rwl1 ln7r1 bl7 0 vpp 0 efuse_cell
xpn7r1 ln7r1 pn7r1 link_series
rgn7r1 pn7r1 wwlb1 'max(nb_row1 - 50.44, 1m)'
cbl7 bl7 0 245f
cvr7 bl7 vref 0.9f
xnf7 bl7 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl7 bl7 vref saen lq7 lqb7 vddr 0 sa_latch
xns7 lq7 nq7 vddc 0 ls_down
xnrx7 nq7 0 0 vddc vddc nqc7 sky130_fd_sc_hd__buf_1
cnqc7 nqc7 0 5f
xn8r0 rwl0 ln8r0 bl8 0 vpp 0 efuse_cell
xpn8r0 ln8r0 pn8r0 link_series
rgn8r0 pn8r0 wwlb0 'max(nb_row0 - 50.44, 1m)'
xn8r1 rwl1 ln8r1 bl8 0 vpp 0 efuse_cell
xpn8r1 ln8r1 pn8r1 link_series
rgn8r1 pn8r1 wwlb1 'max(nb_row1 - 50.44, 1m)'
cbl8 bl8 0 245f
cvr8 bl8 vref 0.9f
xnf8 bl8 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl8 bl8 vref saen lq8 lqb8 vddr 0 sa_latch
xns8 lq8 nq8 vddc 0 ls_down
xnrx8 nq8 0 0 vddc vddc nqc8 sky130_fd_sc_hd__buf_1
cnqc8 nqc8 0 5f
xn9r0 rwl0 ln9r0 bl9 0 vpp 0 efuse_cell
xpn9r0 ln9r0 pn9r0 link_series
rgn9r0 pn9r0 wwlb0 'max(nb_row0 - 50.44, 1m)'
xn9r1 rwl1 ln9r1 bl9 0 vpp 0 efuse_cell
xpn9r1 ln9r1 pn9r1 link_series
rgn9r1 pn9r1 wwlb1 'max(nb_row1 - 50.44, 1m)'
cbl9 bl9 0 245f
cvr9 bl9 vref 0.9f
xnf9 bl9 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl9 bl9 vref saen lq9 lqb9 vddr 0 sa_latch
xns9 lq9 nq9 vddc 0 ls_down
xnrx9 nq9 0 0 vddc vddc nqc9 sky130_fd_sc_hd__buf_1
cnqc9 nqc9 0 5f
xn10r0 rwl0 ln10r0 bl10 0 vpp 0 efuse_cell
xpn10r0 ln10r0 pn10r0 link_series
rgn10r0 pn10r0 wwlb0 'max(nb_row0 - 50.44, 1m)'
xn10r1 rwl1 ln10r1 bl10 0 vpp 0 efuse_cell
xpn10r1 ln10r1 pn10r1 link_series
rgn10r1 pn10r1 wwlb1 'max(nb_row1 - 50.44, 1m)'
cbl10 bl10 0 245f
cvr10 bl10 vref 0.9f
xnf10 bl10 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl10 bl10 vref saen lq10 lqb10 vddr 0 sa_latch
xns10 lq10 nq10 vddc 0 ls_down
xnrx10 nq10 0 0 vddc vddc nqc10 sky130_fd_sc_hd__buf_1
cnqc10 nqc10 0 5f
xn11r0 rwl0 ln11r0 bl11 0 vpp 0 efuse_cell
xpn11r0 ln11r0 pn11r0 link_series
rgn11r0 pn11r0 wwlb0 'max(nb_row0 - 50.44, 1m)'
xn11r1 rwl1 ln11r1 bl11 0 vpp 0 efuse_cell
xpn11r1 ln11r1 pn11r1 link_series
rgn11r1 pn11r1 wwlb1 'max(nb_row1 - 50.44, 1m)'
cbl11 bl11 0 245f
cvr11 bl11 vref 0.9f
xnf11 bl11 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl11 bl11 vref saen lq11 lqb11 vddr 0 sa_latch
xns11 lq11 nq11 vddc 0 ls_down
xnrx11 nq11 0 0 vddc vddc nqc11 sky130_fd_sc_hd__buf_1
cnqc11 nqc11 0 5f
xn12r0 rwl0 ln12r0 bl12 0 vpp 0 efuse_cell
xpn12r0 ln12r0 pn12r0 link_series
rgn12r0 pn12r0 wwlb0 'max(nb_row0 - 50.44, 1m)'
xn12r1 rwl1 ln12r1 bl12 0 vpp 0 efuse_cell
xpn12r1 ln12r1 pn12r1 link_series
rgn12r1 pn12r1 wwlb1 'max(nb_row1 - 50.44, 1m)'
cbl12 bl12 0 245f
cvr12 bl12 vref 0.9f
xnf12 bl12 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl12 bl12 vref saen lq12 lqb12 vddr 0 sa_latch
xns12 lq12 nq12 vddc 0 ls_down
xnrx12 nq12 0 0 vddc vddc nqc12 sky130_fd_sc_hd__buf_1
cnqc12 nqc12 0 5f
xn13r0 rwl0 ln13r0 bl13 0 vpp 0 efuse_cell
xpn13r0 ln13r0 pn13r0 link_series
rgn13r0 pn13r0 wwlb0 'max(nb_row0 - 50.44, 1m)'
xn13r1 rwl1 ln13r1 bl13 0 vpp 0 efuse_cell
xpn13r1 ln13r1 pn13r1 link_series
rgn13r1 pn13r1 wwlb1 'max(nb_row1 - 50.44, 1m)'
cbl13 bl13 0 245f
cvr13 bl13 vref 0.9f
xnf13 bl13 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl13 bl13 vref saen lq13 lqb13 vddr 0 sa_latch
xns13 lq13 nq13 vddc 0 ls_down
xnrx13 nq13 0 0 vddc vddc nqc13 sky130_fd_sc_hd__buf_1
cnqc13 nqc13 0 5f
xn14r0 rwl0 ln14r0 bl14 0 vpp 0 efuse_cell
xpn14r0 ln14r0 pn14r0 link_series
rgn14r0 pn14r0 wwlb0 'max(nb_row0 - 50.44, 1m)'
xn14r1 rwl1 ln14r1 bl14 0 vpp 0 efuse_cell
xpn14r1 ln14r1 pn14r1 link_series
rgn14r1 pn14r1 wwlb1 'max(nb_row1 - 50.44, 1m)'
cbl14 bl14 0 245f
cvr14 bl14 vref 0.9f
xnf14 bl14 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl14 bl14 vref saen lq14 lqb14 vddr 0 sa_latch
xns14 lq14 nq14 vddc 0 ls_down
xnrx14 nq14 0 0 vddc vddc nqc14 sky130_fd_sc_hd__buf_1
cnqc14 nqc14 0 5f
xn15r0 rwl0 ln15r0 bl15 0 vpp 0 efuse_cell
xpn15r0 ln15r0 pn15r0 link_series
rgn15r0 pn15r0 wwlb0 'max(nb_row0 - 50.44, 1m)'
xn15r1 rwl1 ln15r1 bl15 0 vpp 0 efuse_cell
xpn15r1 ln15r1 pn15r1 link_series
rgn15r1 pn15r1 wwlb1 'max(nb_row1 - 50.44, 1m)'
cbl15 bl15 0 245f
cvr15 bl15 vref 0.9f
xnf15 bl15 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl15 bl15 vref saen lq15 lqb15 vddr 0 sa_latch
xns15 lq15 nq15 vddc 0 ls_down
xnrx15 nq15 0 0 vddc vddc nqc15 sky130_fd_sc_hd__buf_1
cnqc15 nqc15 0 5f
