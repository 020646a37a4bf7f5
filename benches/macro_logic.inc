* Whole macro with its sequencer through d_cosim
* Needs .param vpp_level, and the user inputs clk rstn wake rd verify pgm addr7..addr0 din as nodes.

.include $ROOT/spice/bit_column.spice
.include $ROOT/spice/sense_column.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/achene_trim.spice
.include $ROOT/tests/logic/achene_cosim.spice

* sequencer
xlogic clk rstn wake rd verify pgm addr7 addr6 addr5 addr4 addr3 addr2 addr1 addr0 din dq15 dq14
+ dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 en fast vsel pcg load prog tap2
+ tap1 tap0 cap row15 row14 row13 row12 row11 row10 row9 row8 row7 row6 row5 row4 row3 row2 row1
+ row0 whi15 whi14 whi13 whi12 whi11 whi10 whi9 whi8 whi7 whi6 whi5 whi4 whi3 whi2 whi1 whi0
+ slen13 slen12 slen11 slen10 slen9 slen8 slen7 slen6 slen5 slen4 slen3 slen2 slen1 slen0 busy
+ valid cal_fail ref_err cal_tap2 cal_tap1 cal_tap0 achene_logic_cosim vcore={vcore}

* macro
xdut clk en fast vsel pcg load prog tap0 tap1 tap2 cap row0 row1 row2 row3 row4 row5 row6 row7
+ row8 row9 row10 row11 row12 row13 row14 row15 whi0 whi1 whi2 whi3 whi4 whi5 whi6 whi7 whi8
+ whi9 whi10 whi11 whi12 whi13 whi14 whi15 slen0 slen1 slen2 slen3 slen4 slen5 slen6 slen7 slen8
+ slen9 slen10 slen11 slen12 slen13 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13
+ dq14 dq15 vddr vpp vddc 0 achene_trim

* DOUT and flag pin loads
cdq0 dq0 0 10f
cdq1 dq1 0 10f
cdq2 dq2 0 10f
cdq3 dq3 0 10f
cdq4 dq4 0 10f
cdq5 dq5 0 10f
cdq6 dq6 0 10f
cdq7 dq7 0 10f
cdq8 dq8 0 10f
cdq9 dq9 0 10f
cdq10 dq10 0 10f
cdq11 dq11 0 10f
cdq12 dq12 0 10f
cdq13 dq13 0 10f
