* Whole macro with its sequencer through d_cosim
* Needs .param vpp_level, and the user inputs clk rstn wake rd verify pgm addr7..addr0 din as nodes.

.include $ROOT/spice/link_series.spice
.include $ROOT/spice/bit_column.spice
.include $ROOT/spice/sense_column.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/achene_trim.spice
.include $ROOT/tests/logic/achene_cosim.spice

* sequencer
xlogic clk rstn wake rd verify pgm addr7 addr6 addr5 addr4 addr3 addr2 addr1 addr0 din qc15 qc14
+ qc13 qc12 qc11 qc10 qc9 qc8 qc7 qc6 qc5 qc4 qc3 qc2 qc1 qc0 en fast vsel pcg load hold prog tap2
+ tap1 tap0 row15 row14 row13 row12 row11 row10 row9 row8 row7 row6 row5 row4 row3 row2 row1
+ row0 whi15 whi14 whi13 whi12 whi11 whi10 whi9 whi8 whi7 whi6 whi5 whi4 whi3 whi2 whi1 whi0
+ slen13 slen12 slen11 slen10 slen9 slen8 slen7 slen6 slen5 slen4 slen3 slen2 slen1 slen0 dout13
+ dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 busy valid
+ cal_fail ref_err cal_tap2 cal_tap1 cal_tap0 capture achene_logic_cosim vcore={vcore}

* Bitline capacitance added to every column, 0 unless a bench row sets it
.param cbl_added=0

* macro
xdut en fast vsel pcg load hold prog tap0 tap1 tap2 row0 row1 row2 row3 row4 row5 row6 row7
+ row8 row9 row10 row11 row12 row13 row14 row15 whi0 whi1 whi2 whi3 whi4 whi5 whi6 whi7 whi8
+ whi9 whi10 whi11 whi12 whi13 whi14 whi15 slen0 slen1 slen2 slen3 slen4 slen5 slen6 slen7 slen8
+ slen9 slen10 slen11 slen12 slen13 qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qc12 qc13
+ qc14 qc15 vddr vpp vddc 0 achene_trim cbl_added={cbl_added}

* DOUT and flag pin loads
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f
cdout8 dout8 0 10f
cdout9 dout9 0 10f
cdout10 dout10 0 10f
cdout11 dout11 0 10f
cdout12 dout12 0 10f
cdout13 dout13 0 10f
