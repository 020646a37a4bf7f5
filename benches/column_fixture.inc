* Sense column with rows 0 and 1 driven and the other columns as loads
* Needs .param rf_row0 rf_row1 (column 0), nb_row0 nb_row1 (columns 1 to 15), and the core-level
* controls en_c fast_c vsel_c pcg_c load_c tap0_c tap1_c tap2_c sel0_c sel1_c as nodes.

* Gear integration. With trapezoidal steps of up to 5 ns, SAEN rang by 0.2 V and a latch's output
* SR stage jumped to the wrong stable state within one 0.5 ns step (mismatch bench, ss, seed 20);
* the same sample read correctly with 0.05 ns steps, with steps of at most 0.2 ns, and with gear.
.option method=gear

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

* rows 0 and 1 with their drivers
xrwl0 sel0_b en_b rwl0 vddc vddr 0 rwl_driver
xrwl1 sel1_b en_b rwl1 vddc vddr 0 rwl_driver
xwwlb0 0 rwl0 wwlb0 vddc vpp 0 wwlb_driver
xwwlb1 0 rwl1 wwlb1 vddc vpp 0 wwlb_driver
crwl0 rwl0 0 25f
crwl1 rwl1 0 25f
cwwlb0 wwlb0 0 25f
cwwlb1 wwlb1 0 25f

* Rows 2 to 15 are held in read as their own drivers would hold them: RWL and WWLb low.
vrest row_rest 0 0

* sense column, data column 0, with its SL driver held off
xsc sl0 rwl0 rwl1 row_rest row_rest row_rest row_rest row_rest row_rest row_rest row_rest
+ row_rest row_rest row_rest row_rest row_rest row_rest wwlb0 wwlb1 row_rest row_rest row_rest
+ row_rest row_rest row_rest row_rest row_rest row_rest row_rest row_rest row_rest row_rest
+ row_rest pcg_h load_h en_h 0 fast_h vsel_h saen vref trip q0 vddr vpp vddc 0 sense_column
+ rf0={rf_row0} rf1={rf_row1}
xsl0 0 sl0 vddc vpp 0 sl_driver
csl0 sl0 0 15f

* sense timing
xsaen trip tap0_h tap1_h tap2_h en_h saen vddr 0 saen_delay

* columns 1 to 15 as loads: rows 0 and 1, front end and latch on the shared VREF and SAEN
xn1r0 rwl0 wwlb0 bl1 0 vpp efuse_cell rfuse={nb_row0}
xn1r1 rwl1 wwlb1 bl1 0 vpp efuse_cell rfuse={nb_row1}
cbl1 bl1 0 50f
xnf1 bl1 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl1 bl1 vref saen lq1 lqb1 vddr 0 sa_latch
xn2r0 rwl0 wwlb0 bl2 0 vpp efuse_cell rfuse={nb_row0}
xn2r1 rwl1 wwlb1 bl2 0 vpp efuse_cell rfuse={nb_row1}
cbl2 bl2 0 50f
xnf2 bl2 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl2 bl2 vref saen lq2 lqb2 vddr 0 sa_latch
xn3r0 rwl0 wwlb0 bl3 0 vpp efuse_cell rfuse={nb_row0}
xn3r1 rwl1 wwlb1 bl3 0 vpp efuse_cell rfuse={nb_row1}
cbl3 bl3 0 50f
xnf3 bl3 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl3 bl3 vref saen lq3 lqb3 vddr 0 sa_latch
xn4r0 rwl0 wwlb0 bl4 0 vpp efuse_cell rfuse={nb_row0}
xn4r1 rwl1 wwlb1 bl4 0 vpp efuse_cell rfuse={nb_row1}
cbl4 bl4 0 50f
xnf4 bl4 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl4 bl4 vref saen lq4 lqb4 vddr 0 sa_latch
xn5r0 rwl0 wwlb0 bl5 0 vpp efuse_cell rfuse={nb_row0}
xn5r1 rwl1 wwlb1 bl5 0 vpp efuse_cell rfuse={nb_row1}
cbl5 bl5 0 50f
xnf5 bl5 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl5 bl5 vref saen lq5 lqb5 vddr 0 sa_latch
xn6r0 rwl0 wwlb0 bl6 0 vpp efuse_cell rfuse={nb_row0}
xn6r1 rwl1 wwlb1 bl6 0 vpp efuse_cell rfuse={nb_row1}
cbl6 bl6 0 50f
xnf6 bl6 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl6 bl6 vref saen lq6 lqb6 vddr 0 sa_latch
xn7r0 rwl0 wwlb0 bl7 0 vpp efuse_cell rfuse={nb_row0}
xn7r1 rwl1 wwlb1 bl7 0 vpp efuse_cell rfuse={nb_row1}
cbl7 bl7 0 50f
xnf7 bl7 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl7 bl7 vref saen lq7 lqb7 vddr 0 sa_latch
xn8r0 rwl0 wwlb0 bl8 0 vpp efuse_cell rfuse={nb_row0}
xn8r1 rwl1 wwlb1 bl8 0 vpp efuse_cell rfuse={nb_row1}
cbl8 bl8 0 50f
xnf8 bl8 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl8 bl8 vref saen lq8 lqb8 vddr 0 sa_latch
xn9r0 rwl0 wwlb0 bl9 0 vpp efuse_cell rfuse={nb_row0}
xn9r1 rwl1 wwlb1 bl9 0 vpp efuse_cell rfuse={nb_row1}
cbl9 bl9 0 50f
xnf9 bl9 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl9 bl9 vref saen lq9 lqb9 vddr 0 sa_latch
xn10r0 rwl0 wwlb0 bl10 0 vpp efuse_cell rfuse={nb_row0}
xn10r1 rwl1 wwlb1 bl10 0 vpp efuse_cell rfuse={nb_row1}
cbl10 bl10 0 50f
xnf10 bl10 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl10 bl10 vref saen lq10 lqb10 vddr 0 sa_latch
xn11r0 rwl0 wwlb0 bl11 0 vpp efuse_cell rfuse={nb_row0}
xn11r1 rwl1 wwlb1 bl11 0 vpp efuse_cell rfuse={nb_row1}
cbl11 bl11 0 50f
xnf11 bl11 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl11 bl11 vref saen lq11 lqb11 vddr 0 sa_latch
xn12r0 rwl0 wwlb0 bl12 0 vpp efuse_cell rfuse={nb_row0}
xn12r1 rwl1 wwlb1 bl12 0 vpp efuse_cell rfuse={nb_row1}
cbl12 bl12 0 50f
xnf12 bl12 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl12 bl12 vref saen lq12 lqb12 vddr 0 sa_latch
xn13r0 rwl0 wwlb0 bl13 0 vpp efuse_cell rfuse={nb_row0}
xn13r1 rwl1 wwlb1 bl13 0 vpp efuse_cell rfuse={nb_row1}
cbl13 bl13 0 50f
xnf13 bl13 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl13 bl13 vref saen lq13 lqb13 vddr 0 sa_latch
xn14r0 rwl0 wwlb0 bl14 0 vpp efuse_cell rfuse={nb_row0}
xn14r1 rwl1 wwlb1 bl14 0 vpp efuse_cell rfuse={nb_row1}
cbl14 bl14 0 50f
xnf14 bl14 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl14 bl14 vref saen lq14 lqb14 vddr 0 sa_latch
xn15r0 rwl0 wwlb0 bl15 0 vpp efuse_cell rfuse={nb_row0}
xn15r1 rwl1 wwlb1 bl15 0 vpp efuse_cell rfuse={nb_row1}
cbl15 bl15 0 50f
xnf15 bl15 pcg_h load_h en_h 0 vddr 0 bl_frontend
xnl15 bl15 vref saen lq15 lqb15 vddr 0 sa_latch
