* Whole macro with its sequencer through d_cosim
* Needs the user inputs clk rstn wake rd verify pgm byte_mode addr7..addr0 din7..din0 as nodes.

.include $ROOT/benches/macro.inc
.include $ROOT/tests/logic/achene_cosim.spice

* sequencer
xlogic clk rstn wake rd verify pgm byte_mode addr7 addr6 addr5 addr4 addr3 addr2 addr1 addr0 din7
+ din6 din5 din4 din3 din2 din1 din0 qc16 qc15 qc14 qc13 qc12 qc11 qc10 qc9 qc8 qc7 qc6 qc5 qc4 qc3
+ qc2 qc1 qc0 en fast vsel pcg load hold prog tap2 tap1 tap0 row16 row15 row14 row13 row12 row11
+ row10 row9 row8 row7 row6 row5 row4 row3 row2 row1 row0 whi16 whi15 whi14 whi13 whi12 whi11 whi10
+ whi9 whi8 whi7 whi6 whi5 whi4 whi3 whi2 whi1 whi0 slen14 slen13 slen12 slen11 slen10 slen9 slen8
+ slen7 slen6 slen5 slen4 slen3 slen2 slen1 slen0 dout13 dout12 dout11 dout10 dout9 dout8 dout7
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0 busy valid cal_fail ref_err pgm_fail cal_tap2 cal_tap1
+ cal_tap0 repair4 repair3 repair2 repair1 repair0 capture achene_logic_cosim vcore={vcore}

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
