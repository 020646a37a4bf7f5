* achene-trim logic through d_cosim

.subckt achene_logic_cosim clk rstn wake rd verify pgm byte_mode addr7 addr6 addr5 addr4 addr3
+ addr2 addr1 addr0 din7 din6 din5 din4 din3 din2 din1 din0 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6
+ q5 q4 q3 q2 q1 q0 en fast vsel pcg load hold prog tap2 tap1 tap0 row16 row15 row14 row13 row12
+ row11 row10 row9 row8 row7 row6 row5 row4 row3 row2 row1 row0 whi16 whi15 whi14 whi13 whi12 whi11
+ whi10 whi9 whi8 whi7 whi6 whi5 whi4 whi3 whi2 whi1 whi0 slen14 slen13 slen12 slen11 slen10 slen9
+ slen8 slen7 slen6 slen5 slen4 slen3 slen2 slen1 slen0 dout13 dout12 dout11 dout10 dout9 dout8
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 busy valid cal_fail ref_err pgm_fail cal_tap2
+ cal_tap1 cal_tap0 repair4 repair3 repair2 repair1 repair0 capture vcore=1.8

* Bridge the inputs
ainputs [ clk rstn wake rd verify pgm byte_mode addr7 addr6 addr5 addr4 addr3 addr2 addr1 addr0
+ din7 din6 din5 din4 din3 din2 din1 din0 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ ] [ d_clk d_rstn d_wake d_rd d_verify d_pgm d_byte_mode d_addr7 d_addr6 d_addr5 d_addr4 d_addr3
+ d_addr2 d_addr1 d_addr0 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0 d_q16 d_q15 d_q14
+ d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 ] input_bridge
.model input_bridge adc_bridge in_low={vcore/2} in_high={vcore/2}
+ rise_delay=1n fall_delay=1n

* Run the sequencer
* Vector ports reach d_cosim most significant bit first, and trim row r column c is trim<14r+c>.
asequencer [ d_clk d_rstn d_wake d_rd d_verify d_pgm d_byte_mode d_addr7 d_addr6 d_addr5 d_addr4
+ d_addr3 d_addr2 d_addr1 d_addr0 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0 d_q16
+ d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 ] [ d_en
+ d_fast d_vsel d_pcg d_load d_hold d_prog d_tap2 d_tap1 d_tap0 d_row16 d_row15 d_row14 d_row13
+ d_row12 d_row11 d_row10 d_row9 d_row8 d_row7 d_row6 d_row5 d_row4 d_row3 d_row2 d_row1 d_row0
+ d_whi16 d_whi15 d_whi14 d_whi13 d_whi12 d_whi11 d_whi10 d_whi9 d_whi8 d_whi7 d_whi6 d_whi5 d_whi4
+ d_whi3 d_whi2 d_whi1 d_whi0 d_slen14 d_slen13 d_slen12 d_slen11 d_slen10 d_slen9 d_slen8 d_slen7
+ d_slen6 d_slen5 d_slen4 d_slen3 d_slen2 d_slen1 d_slen0 d_dout13 d_dout12 d_dout11 d_dout10
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_busy d_valid
+ d_cal_fail d_ref_err d_pgm_fail d_cal_tap2 d_cal_tap1 d_cal_tap0 d_repair4 d_repair3 d_repair2
+ d_repair1 d_repair0 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2
+ trim1 trim0 trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16
+ trim15 trim14 trim41 trim40 trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30
+ trim29 trim28 trim55 trim54 trim53 trim52 trim51 trim50 trim49 trim48 trim47 trim46 trim45 trim44
+ trim43 trim42 trim69 trim68 trim67 trim66 trim65 trim64 trim63 trim62 trim61 trim60 trim59 trim58
+ trim57 trim56 trim83 trim82 trim81 trim80 trim79 trim78 trim77 trim76 trim75 trim74 trim73 trim72
+ trim71 trim70 trim97 trim96 trim95 trim94 trim93 trim92 trim91 trim90 trim89 trim88 trim87 trim86
+ trim85 trim84 trim111 trim110 trim109 trim108 trim107 trim106 trim105 trim104 trim103 trim102
+ trim101 trim100 trim99 trim98 trim125 trim124 trim123 trim122 trim121 trim120 trim119 trim118
+ trim117 trim116 trim115 trim114 trim113 trim112 trim139 trim138 trim137 trim136 trim135 trim134
+ trim133 trim132 trim131 trim130 trim129 trim128 trim127 trim126 trim153 trim152 trim151 trim150
+ trim149 trim148 trim147 trim146 trim145 trim144 trim143 trim142 trim141 trim140 trim167 trim166
+ trim165 trim164 trim163 trim162 trim161 trim160 trim159 trim158 trim157 trim156 trim155 trim154
+ trim181 trim180 trim179 trim178 trim177 trim176 trim175 trim174 trim173 trim172 trim171 trim170
+ trim169 trim168 trim195 trim194 trim193 trim192 trim191 trim190 trim189 trim188 trim187 trim186
+ trim185 trim184 trim183 trim182 trim209 trim208 trim207 trim206 trim205 trim204 trim203 trim202
+ trim201 trim200 trim199 trim198 trim197 trim196 trim223 trim222 trim221 trim220 trim219 trim218
+ trim217 trim216 trim215 trim214 trim213 trim212 trim211 trim210 d_capture ] achene_cosim

* Bridge the outputs
aoutputs [ d_en d_fast d_vsel d_pcg d_load d_hold d_prog d_tap2 d_tap1 d_tap0 d_row16 d_row15
+ d_row14 d_row13 d_row12 d_row11 d_row10 d_row9 d_row8 d_row7 d_row6 d_row5 d_row4 d_row3 d_row2
+ d_row1 d_row0 d_whi16 d_whi15 d_whi14 d_whi13 d_whi12 d_whi11 d_whi10 d_whi9 d_whi8 d_whi7 d_whi6
+ d_whi5 d_whi4 d_whi3 d_whi2 d_whi1 d_whi0 d_slen14 d_slen13 d_slen12 d_slen11 d_slen10 d_slen9
+ d_slen8 d_slen7 d_slen6 d_slen5 d_slen4 d_slen3 d_slen2 d_slen1 d_slen0 d_dout13 d_dout12
+ d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_busy d_valid d_cal_fail d_ref_err d_pgm_fail d_cal_tap2 d_cal_tap1 d_cal_tap0 d_repair4
+ d_repair3 d_repair2 d_repair1 d_repair0 d_capture ] [ en fast vsel pcg load hold prog tap2 tap1
+ tap0 row16 row15 row14 row13 row12 row11 row10 row9 row8 row7 row6 row5 row4 row3 row2 row1 row0
+ whi16 whi15 whi14 whi13 whi12 whi11 whi10 whi9 whi8 whi7 whi6 whi5 whi4 whi3 whi2 whi1 whi0
+ slen14 slen13 slen12 slen11 slen10 slen9 slen8 slen7 slen6 slen5 slen4 slen3 slen2 slen1 slen0
+ dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 busy
+ valid cal_fail ref_err pgm_fail cal_tap2 cal_tap1 cal_tap0 repair4 repair3 repair2 repair1
+ repair0 capture ] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vcore} out_undef={vcore/2}
+ input_load=1f t_rise=0.5n t_fall=0.5n

.ends achene_logic_cosim
