* Fuse array

.subckt array SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 ENC HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HI8 HI9 HI10 HI11 HI12 HI13 HI14 HI15 HI16 SLEN0 SLEN1
+ SLEN2 SLEN3 SLEN4 SLEN5 SLEN6 SLEN7 SLEN8 SLEN9 SLEN10 SLEN11 SLEN12 SLEN13 SLEN14 EN PCG LOAD
+ PROG FAST VSEL SAEN TRIP VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 VDDR VPP
+ VDDC VSS cbl_added=0

* sense column, data column 0
xsense BL0 RBL SL0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 RWL16 LINK0_0 LINK1_0 LINK2_0 LINK3_0 LINK4_0 LINK5_0 LINK6_0 LINK7_0 LINK8_0 LINK9_0
+ LINK10_0 LINK11_0 LINK12_0 LINK13_0 LINK14_0 LINK15_0 LINK16_0 PCG LOAD EN PROG FAST VSEL SAEN
+ VREF TRIP Q0 VDDR VPP VDDC VSS sense_column

* data columns 1 to 13, and the spare column S as column 14
xcol1 BL1 SL1 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 LINK0_1 LINK1_1 LINK2_1 LINK3_1 LINK4_1 LINK5_1 LINK6_1 LINK7_1 LINK8_1 LINK9_1 LINK10_1
+ LINK11_1 LINK12_1 LINK13_1 LINK14_1 LINK15_1 LINK16_1 PCG LOAD EN PROG SAEN VREF Q1 VDDR VPP VDDC
+ VSS bit_column
xcol2 BL2 SL2 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 LINK0_2 LINK1_2 LINK2_2 LINK3_2 LINK4_2 LINK5_2 LINK6_2 LINK7_2 LINK8_2 LINK9_2 LINK10_2
+ LINK11_2 LINK12_2 LINK13_2 LINK14_2 LINK15_2 LINK16_2 PCG LOAD EN PROG SAEN VREF Q2 VDDR VPP VDDC
+ VSS bit_column
xcol3 BL3 SL3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 LINK0_3 LINK1_3 LINK2_3 LINK3_3 LINK4_3 LINK5_3 LINK6_3 LINK7_3 LINK8_3 LINK9_3 LINK10_3
+ LINK11_3 LINK12_3 LINK13_3 LINK14_3 LINK15_3 LINK16_3 PCG LOAD EN PROG SAEN VREF Q3 VDDR VPP VDDC
+ VSS bit_column
xcol4 BL4 SL4 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 LINK0_4 LINK1_4 LINK2_4 LINK3_4 LINK4_4 LINK5_4 LINK6_4 LINK7_4 LINK8_4 LINK9_4 LINK10_4
+ LINK11_4 LINK12_4 LINK13_4 LINK14_4 LINK15_4 LINK16_4 PCG LOAD EN PROG SAEN VREF Q4 VDDR VPP VDDC
+ VSS bit_column
xcol5 BL5 SL5 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 LINK0_5 LINK1_5 LINK2_5 LINK3_5 LINK4_5 LINK5_5 LINK6_5 LINK7_5 LINK8_5 LINK9_5 LINK10_5
+ LINK11_5 LINK12_5 LINK13_5 LINK14_5 LINK15_5 LINK16_5 PCG LOAD EN PROG SAEN VREF Q5 VDDR VPP VDDC
+ VSS bit_column
xcol6 BL6 SL6 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 LINK0_6 LINK1_6 LINK2_6 LINK3_6 LINK4_6 LINK5_6 LINK6_6 LINK7_6 LINK8_6 LINK9_6 LINK10_6
+ LINK11_6 LINK12_6 LINK13_6 LINK14_6 LINK15_6 LINK16_6 PCG LOAD EN PROG SAEN VREF Q6 VDDR VPP VDDC
+ VSS bit_column
xcol7 BL7 SL7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 LINK0_7 LINK1_7 LINK2_7 LINK3_7 LINK4_7 LINK5_7 LINK6_7 LINK7_7 LINK8_7 LINK9_7 LINK10_7
+ LINK11_7 LINK12_7 LINK13_7 LINK14_7 LINK15_7 LINK16_7 PCG LOAD EN PROG SAEN VREF Q7 VDDR VPP VDDC
+ VSS bit_column
xcol8 BL8 SL8 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 LINK0_8 LINK1_8 LINK2_8 LINK3_8 LINK4_8 LINK5_8 LINK6_8 LINK7_8 LINK8_8 LINK9_8 LINK10_8
+ LINK11_8 LINK12_8 LINK13_8 LINK14_8 LINK15_8 LINK16_8 PCG LOAD EN PROG SAEN VREF Q8 VDDR VPP VDDC
+ VSS bit_column
xcol9 BL9 SL9 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 LINK0_9 LINK1_9 LINK2_9 LINK3_9 LINK4_9 LINK5_9 LINK6_9 LINK7_9 LINK8_9 LINK9_9 LINK10_9
+ LINK11_9 LINK12_9 LINK13_9 LINK14_9 LINK15_9 LINK16_9 PCG LOAD EN PROG SAEN VREF Q9 VDDR VPP VDDC
+ VSS bit_column
xcol10 BL10 SL10 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 RWL16 LINK0_10 LINK1_10 LINK2_10 LINK3_10 LINK4_10 LINK5_10 LINK6_10 LINK7_10 LINK8_10
+ LINK9_10 LINK10_10 LINK11_10 LINK12_10 LINK13_10 LINK14_10 LINK15_10 LINK16_10 PCG LOAD EN PROG
+ SAEN VREF Q10 VDDR VPP VDDC VSS bit_column
xcol11 BL11 SL11 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 RWL16 LINK0_11 LINK1_11 LINK2_11 LINK3_11 LINK4_11 LINK5_11 LINK6_11 LINK7_11 LINK8_11
+ LINK9_11 LINK10_11 LINK11_11 LINK12_11 LINK13_11 LINK14_11 LINK15_11 LINK16_11 PCG LOAD EN PROG
+ SAEN VREF Q11 VDDR VPP VDDC VSS bit_column
xcol12 BL12 SL12 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 RWL16 LINK0_12 LINK1_12 LINK2_12 LINK3_12 LINK4_12 LINK5_12 LINK6_12 LINK7_12 LINK8_12
+ LINK9_12 LINK10_12 LINK11_12 LINK12_12 LINK13_12 LINK14_12 LINK15_12 LINK16_12 PCG LOAD EN PROG
+ SAEN VREF Q12 VDDR VPP VDDC VSS bit_column
xcol13 BL13 SL13 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 RWL16 LINK0_13 LINK1_13 LINK2_13 LINK3_13 LINK4_13 LINK5_13 LINK6_13 LINK7_13 LINK8_13
+ LINK9_13 LINK10_13 LINK11_13 LINK12_13 LINK13_13 LINK14_13 LINK15_13 LINK16_13 PCG LOAD EN PROG
+ SAEN VREF Q13 VDDR VPP VDDC VSS bit_column
xcol14 BL14 SL14 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 RWL16 LINK0_14 LINK1_14 LINK2_14 LINK3_14 LINK4_14 LINK5_14 LINK6_14 LINK7_14 LINK8_14
+ LINK9_14 LINK10_14 LINK11_14 LINK12_14 LINK13_14 LINK14_14 LINK15_14 LINK16_14 PCG LOAD EN PROG
+ SAEN VREF Q14 VDDR VPP VDDC VSS bit_column

* Bitline wires of the data, spare and reference columns, the drawn sense column's extracted
* bitline wiring (156.7 fF, signoff extract of layout/sense_column.tcl: 0.9 fF of it to the
* shared VREF, the rest taken to VSS), kept out of the column subcircuits because bit_column is
* also part of the drawn column's schematic; the cell drains come from the cells' junction areas.
* The sense column and its replica bitline carry their own extracted wiring. The references load
* like the data columns, so that calibration sees their bitline.
cwire1 BL1 VSS 155.8f
cvref1 BL1 VREF 0.9f
cwire2 BL2 VSS 155.8f
cvref2 BL2 VREF 0.9f
cwire3 BL3 VSS 155.8f
cvref3 BL3 VREF 0.9f
cwire4 BL4 VSS 155.8f
cvref4 BL4 VREF 0.9f
cwire5 BL5 VSS 155.8f
cvref5 BL5 VREF 0.9f
cwire6 BL6 VSS 155.8f
cvref6 BL6 VREF 0.9f
cwire7 BL7 VSS 155.8f
cvref7 BL7 VREF 0.9f
cwire8 BL8 VSS 155.8f
cvref8 BL8 VREF 0.9f
cwire9 BL9 VSS 155.8f
cvref9 BL9 VREF 0.9f
cwire10 BL10 VSS 155.8f
cvref10 BL10 VREF 0.9f
cwire11 BL11 VSS 155.8f
cvref11 BL11 VREF 0.9f
cwire12 BL12 VSS 155.8f
cvref12 BL12 VREF 0.9f
cwire13 BL13 VSS 155.8f
cvref13 BL13 VREF 0.9f
cwire14 BL14 VSS 155.8f
cvref14 BL14 VREF 0.9f
cwire15 BL15 VSS 155.8f
cvref15 BL15 VREF 0.9f
cwire16 BL16 VSS 155.8f
cvref16 BL16 VREF 0.9f

* Bitline capacitance added by a bench, 0 in the design. A bitline slower than the replica
* makes the early taps fail, so a wake bench can show calibration keeping a later tap.
cadded0 BL0 VSS {cbl_added}
cadded1 BL1 VSS {cbl_added}
cadded2 BL2 VSS {cbl_added}
cadded3 BL3 VSS {cbl_added}
cadded4 BL4 VSS {cbl_added}
cadded5 BL5 VSS {cbl_added}
cadded6 BL6 VSS {cbl_added}
cadded7 BL7 VSS {cbl_added}
cadded8 BL8 VSS {cbl_added}
cadded9 BL9 VSS {cbl_added}
cadded10 BL10 VSS {cbl_added}
cadded11 BL11 VSS {cbl_added}
cadded12 BL12 VSS {cbl_added}
cadded13 BL13 VSS {cbl_added}
cadded14 BL14 VSS {cbl_added}
cadded15 BL15 VSS {cbl_added}
cadded16 BL16 VSS {cbl_added}

* Link path of each cell (heads, contacts and straps, which extraction drops) and the programmed
* part of its link, row r and column c, between the link end and WWLb. The programmed part is a
* state that a deck sets (rf_r_c, or alter on rgap_r_c), so both stay outside the drawn cells.
* Row 16 holds the repair code, column 14 is S.
xpath_0_0 LINK0_0 PATH0_0 link_series
rgap_0_0 PATH0_0 WWLB0 'max(rf_0_0 - 50.44, 1m)'
xpath_0_1 LINK0_1 PATH0_1 link_series
rgap_0_1 PATH0_1 WWLB0 'max(rf_0_1 - 50.44, 1m)'
xpath_0_2 LINK0_2 PATH0_2 link_series
rgap_0_2 PATH0_2 WWLB0 'max(rf_0_2 - 50.44, 1m)'
xpath_0_3 LINK0_3 PATH0_3 link_series
rgap_0_3 PATH0_3 WWLB0 'max(rf_0_3 - 50.44, 1m)'
xpath_0_4 LINK0_4 PATH0_4 link_series
rgap_0_4 PATH0_4 WWLB0 'max(rf_0_4 - 50.44, 1m)'
xpath_0_5 LINK0_5 PATH0_5 link_series
rgap_0_5 PATH0_5 WWLB0 'max(rf_0_5 - 50.44, 1m)'
xpath_0_6 LINK0_6 PATH0_6 link_series
rgap_0_6 PATH0_6 WWLB0 'max(rf_0_6 - 50.44, 1m)'
xpath_0_7 LINK0_7 PATH0_7 link_series
rgap_0_7 PATH0_7 WWLB0 'max(rf_0_7 - 50.44, 1m)'
xpath_0_8 LINK0_8 PATH0_8 link_series
rgap_0_8 PATH0_8 WWLB0 'max(rf_0_8 - 50.44, 1m)'
xpath_0_9 LINK0_9 PATH0_9 link_series
rgap_0_9 PATH0_9 WWLB0 'max(rf_0_9 - 50.44, 1m)'
xpath_0_10 LINK0_10 PATH0_10 link_series
rgap_0_10 PATH0_10 WWLB0 'max(rf_0_10 - 50.44, 1m)'
xpath_0_11 LINK0_11 PATH0_11 link_series
rgap_0_11 PATH0_11 WWLB0 'max(rf_0_11 - 50.44, 1m)'
xpath_0_12 LINK0_12 PATH0_12 link_series
rgap_0_12 PATH0_12 WWLB0 'max(rf_0_12 - 50.44, 1m)'
xpath_0_13 LINK0_13 PATH0_13 link_series
rgap_0_13 PATH0_13 WWLB0 'max(rf_0_13 - 50.44, 1m)'
xpath_0_14 LINK0_14 PATH0_14 link_series
rgap_0_14 PATH0_14 WWLB0 'max(rf_0_14 - 50.44, 1m)'
xpath_1_0 LINK1_0 PATH1_0 link_series
rgap_1_0 PATH1_0 WWLB1 'max(rf_1_0 - 50.44, 1m)'
xpath_1_1 LINK1_1 PATH1_1 link_series
rgap_1_1 PATH1_1 WWLB1 'max(rf_1_1 - 50.44, 1m)'
xpath_1_2 LINK1_2 PATH1_2 link_series
rgap_1_2 PATH1_2 WWLB1 'max(rf_1_2 - 50.44, 1m)'
xpath_1_3 LINK1_3 PATH1_3 link_series
rgap_1_3 PATH1_3 WWLB1 'max(rf_1_3 - 50.44, 1m)'
xpath_1_4 LINK1_4 PATH1_4 link_series
rgap_1_4 PATH1_4 WWLB1 'max(rf_1_4 - 50.44, 1m)'
xpath_1_5 LINK1_5 PATH1_5 link_series
rgap_1_5 PATH1_5 WWLB1 'max(rf_1_5 - 50.44, 1m)'
xpath_1_6 LINK1_6 PATH1_6 link_series
rgap_1_6 PATH1_6 WWLB1 'max(rf_1_6 - 50.44, 1m)'
xpath_1_7 LINK1_7 PATH1_7 link_series
rgap_1_7 PATH1_7 WWLB1 'max(rf_1_7 - 50.44, 1m)'
xpath_1_8 LINK1_8 PATH1_8 link_series
rgap_1_8 PATH1_8 WWLB1 'max(rf_1_8 - 50.44, 1m)'
xpath_1_9 LINK1_9 PATH1_9 link_series
rgap_1_9 PATH1_9 WWLB1 'max(rf_1_9 - 50.44, 1m)'
xpath_1_10 LINK1_10 PATH1_10 link_series
rgap_1_10 PATH1_10 WWLB1 'max(rf_1_10 - 50.44, 1m)'
xpath_1_11 LINK1_11 PATH1_11 link_series
rgap_1_11 PATH1_11 WWLB1 'max(rf_1_11 - 50.44, 1m)'
xpath_1_12 LINK1_12 PATH1_12 link_series
rgap_1_12 PATH1_12 WWLB1 'max(rf_1_12 - 50.44, 1m)'
xpath_1_13 LINK1_13 PATH1_13 link_series
rgap_1_13 PATH1_13 WWLB1 'max(rf_1_13 - 50.44, 1m)'
xpath_1_14 LINK1_14 PATH1_14 link_series
rgap_1_14 PATH1_14 WWLB1 'max(rf_1_14 - 50.44, 1m)'
xpath_2_0 LINK2_0 PATH2_0 link_series
rgap_2_0 PATH2_0 WWLB2 'max(rf_2_0 - 50.44, 1m)'
xpath_2_1 LINK2_1 PATH2_1 link_series
rgap_2_1 PATH2_1 WWLB2 'max(rf_2_1 - 50.44, 1m)'
xpath_2_2 LINK2_2 PATH2_2 link_series
rgap_2_2 PATH2_2 WWLB2 'max(rf_2_2 - 50.44, 1m)'
xpath_2_3 LINK2_3 PATH2_3 link_series
rgap_2_3 PATH2_3 WWLB2 'max(rf_2_3 - 50.44, 1m)'
xpath_2_4 LINK2_4 PATH2_4 link_series
rgap_2_4 PATH2_4 WWLB2 'max(rf_2_4 - 50.44, 1m)'
xpath_2_5 LINK2_5 PATH2_5 link_series
rgap_2_5 PATH2_5 WWLB2 'max(rf_2_5 - 50.44, 1m)'
xpath_2_6 LINK2_6 PATH2_6 link_series
rgap_2_6 PATH2_6 WWLB2 'max(rf_2_6 - 50.44, 1m)'
xpath_2_7 LINK2_7 PATH2_7 link_series
rgap_2_7 PATH2_7 WWLB2 'max(rf_2_7 - 50.44, 1m)'
xpath_2_8 LINK2_8 PATH2_8 link_series
rgap_2_8 PATH2_8 WWLB2 'max(rf_2_8 - 50.44, 1m)'
xpath_2_9 LINK2_9 PATH2_9 link_series
rgap_2_9 PATH2_9 WWLB2 'max(rf_2_9 - 50.44, 1m)'
xpath_2_10 LINK2_10 PATH2_10 link_series
rgap_2_10 PATH2_10 WWLB2 'max(rf_2_10 - 50.44, 1m)'
xpath_2_11 LINK2_11 PATH2_11 link_series
rgap_2_11 PATH2_11 WWLB2 'max(rf_2_11 - 50.44, 1m)'
xpath_2_12 LINK2_12 PATH2_12 link_series
rgap_2_12 PATH2_12 WWLB2 'max(rf_2_12 - 50.44, 1m)'
xpath_2_13 LINK2_13 PATH2_13 link_series
rgap_2_13 PATH2_13 WWLB2 'max(rf_2_13 - 50.44, 1m)'
xpath_2_14 LINK2_14 PATH2_14 link_series
rgap_2_14 PATH2_14 WWLB2 'max(rf_2_14 - 50.44, 1m)'
xpath_3_0 LINK3_0 PATH3_0 link_series
rgap_3_0 PATH3_0 WWLB3 'max(rf_3_0 - 50.44, 1m)'
xpath_3_1 LINK3_1 PATH3_1 link_series
rgap_3_1 PATH3_1 WWLB3 'max(rf_3_1 - 50.44, 1m)'
xpath_3_2 LINK3_2 PATH3_2 link_series
rgap_3_2 PATH3_2 WWLB3 'max(rf_3_2 - 50.44, 1m)'
xpath_3_3 LINK3_3 PATH3_3 link_series
rgap_3_3 PATH3_3 WWLB3 'max(rf_3_3 - 50.44, 1m)'
xpath_3_4 LINK3_4 PATH3_4 link_series
rgap_3_4 PATH3_4 WWLB3 'max(rf_3_4 - 50.44, 1m)'
xpath_3_5 LINK3_5 PATH3_5 link_series
rgap_3_5 PATH3_5 WWLB3 'max(rf_3_5 - 50.44, 1m)'
xpath_3_6 LINK3_6 PATH3_6 link_series
rgap_3_6 PATH3_6 WWLB3 'max(rf_3_6 - 50.44, 1m)'
xpath_3_7 LINK3_7 PATH3_7 link_series
rgap_3_7 PATH3_7 WWLB3 'max(rf_3_7 - 50.44, 1m)'
xpath_3_8 LINK3_8 PATH3_8 link_series
rgap_3_8 PATH3_8 WWLB3 'max(rf_3_8 - 50.44, 1m)'
xpath_3_9 LINK3_9 PATH3_9 link_series
rgap_3_9 PATH3_9 WWLB3 'max(rf_3_9 - 50.44, 1m)'
xpath_3_10 LINK3_10 PATH3_10 link_series
rgap_3_10 PATH3_10 WWLB3 'max(rf_3_10 - 50.44, 1m)'
xpath_3_11 LINK3_11 PATH3_11 link_series
rgap_3_11 PATH3_11 WWLB3 'max(rf_3_11 - 50.44, 1m)'
xpath_3_12 LINK3_12 PATH3_12 link_series
rgap_3_12 PATH3_12 WWLB3 'max(rf_3_12 - 50.44, 1m)'
xpath_3_13 LINK3_13 PATH3_13 link_series
rgap_3_13 PATH3_13 WWLB3 'max(rf_3_13 - 50.44, 1m)'
xpath_3_14 LINK3_14 PATH3_14 link_series
rgap_3_14 PATH3_14 WWLB3 'max(rf_3_14 - 50.44, 1m)'
xpath_4_0 LINK4_0 PATH4_0 link_series
rgap_4_0 PATH4_0 WWLB4 'max(rf_4_0 - 50.44, 1m)'
xpath_4_1 LINK4_1 PATH4_1 link_series
rgap_4_1 PATH4_1 WWLB4 'max(rf_4_1 - 50.44, 1m)'
xpath_4_2 LINK4_2 PATH4_2 link_series
rgap_4_2 PATH4_2 WWLB4 'max(rf_4_2 - 50.44, 1m)'
xpath_4_3 LINK4_3 PATH4_3 link_series
rgap_4_3 PATH4_3 WWLB4 'max(rf_4_3 - 50.44, 1m)'
xpath_4_4 LINK4_4 PATH4_4 link_series
rgap_4_4 PATH4_4 WWLB4 'max(rf_4_4 - 50.44, 1m)'
xpath_4_5 LINK4_5 PATH4_5 link_series
rgap_4_5 PATH4_5 WWLB4 'max(rf_4_5 - 50.44, 1m)'
xpath_4_6 LINK4_6 PATH4_6 link_series
rgap_4_6 PATH4_6 WWLB4 'max(rf_4_6 - 50.44, 1m)'
xpath_4_7 LINK4_7 PATH4_7 link_series
rgap_4_7 PATH4_7 WWLB4 'max(rf_4_7 - 50.44, 1m)'
xpath_4_8 LINK4_8 PATH4_8 link_series
rgap_4_8 PATH4_8 WWLB4 'max(rf_4_8 - 50.44, 1m)'
xpath_4_9 LINK4_9 PATH4_9 link_series
rgap_4_9 PATH4_9 WWLB4 'max(rf_4_9 - 50.44, 1m)'
xpath_4_10 LINK4_10 PATH4_10 link_series
rgap_4_10 PATH4_10 WWLB4 'max(rf_4_10 - 50.44, 1m)'
xpath_4_11 LINK4_11 PATH4_11 link_series
rgap_4_11 PATH4_11 WWLB4 'max(rf_4_11 - 50.44, 1m)'
xpath_4_12 LINK4_12 PATH4_12 link_series
rgap_4_12 PATH4_12 WWLB4 'max(rf_4_12 - 50.44, 1m)'
xpath_4_13 LINK4_13 PATH4_13 link_series
rgap_4_13 PATH4_13 WWLB4 'max(rf_4_13 - 50.44, 1m)'
xpath_4_14 LINK4_14 PATH4_14 link_series
rgap_4_14 PATH4_14 WWLB4 'max(rf_4_14 - 50.44, 1m)'
xpath_5_0 LINK5_0 PATH5_0 link_series
rgap_5_0 PATH5_0 WWLB5 'max(rf_5_0 - 50.44, 1m)'
xpath_5_1 LINK5_1 PATH5_1 link_series
rgap_5_1 PATH5_1 WWLB5 'max(rf_5_1 - 50.44, 1m)'
xpath_5_2 LINK5_2 PATH5_2 link_series
rgap_5_2 PATH5_2 WWLB5 'max(rf_5_2 - 50.44, 1m)'
xpath_5_3 LINK5_3 PATH5_3 link_series
rgap_5_3 PATH5_3 WWLB5 'max(rf_5_3 - 50.44, 1m)'
xpath_5_4 LINK5_4 PATH5_4 link_series
rgap_5_4 PATH5_4 WWLB5 'max(rf_5_4 - 50.44, 1m)'
xpath_5_5 LINK5_5 PATH5_5 link_series
rgap_5_5 PATH5_5 WWLB5 'max(rf_5_5 - 50.44, 1m)'
xpath_5_6 LINK5_6 PATH5_6 link_series
rgap_5_6 PATH5_6 WWLB5 'max(rf_5_6 - 50.44, 1m)'
xpath_5_7 LINK5_7 PATH5_7 link_series
rgap_5_7 PATH5_7 WWLB5 'max(rf_5_7 - 50.44, 1m)'
xpath_5_8 LINK5_8 PATH5_8 link_series
rgap_5_8 PATH5_8 WWLB5 'max(rf_5_8 - 50.44, 1m)'
xpath_5_9 LINK5_9 PATH5_9 link_series
rgap_5_9 PATH5_9 WWLB5 'max(rf_5_9 - 50.44, 1m)'
xpath_5_10 LINK5_10 PATH5_10 link_series
rgap_5_10 PATH5_10 WWLB5 'max(rf_5_10 - 50.44, 1m)'
xpath_5_11 LINK5_11 PATH5_11 link_series
rgap_5_11 PATH5_11 WWLB5 'max(rf_5_11 - 50.44, 1m)'
xpath_5_12 LINK5_12 PATH5_12 link_series
rgap_5_12 PATH5_12 WWLB5 'max(rf_5_12 - 50.44, 1m)'
xpath_5_13 LINK5_13 PATH5_13 link_series
rgap_5_13 PATH5_13 WWLB5 'max(rf_5_13 - 50.44, 1m)'
xpath_5_14 LINK5_14 PATH5_14 link_series
rgap_5_14 PATH5_14 WWLB5 'max(rf_5_14 - 50.44, 1m)'
xpath_6_0 LINK6_0 PATH6_0 link_series
rgap_6_0 PATH6_0 WWLB6 'max(rf_6_0 - 50.44, 1m)'
xpath_6_1 LINK6_1 PATH6_1 link_series
rgap_6_1 PATH6_1 WWLB6 'max(rf_6_1 - 50.44, 1m)'
xpath_6_2 LINK6_2 PATH6_2 link_series
rgap_6_2 PATH6_2 WWLB6 'max(rf_6_2 - 50.44, 1m)'
xpath_6_3 LINK6_3 PATH6_3 link_series
rgap_6_3 PATH6_3 WWLB6 'max(rf_6_3 - 50.44, 1m)'
xpath_6_4 LINK6_4 PATH6_4 link_series
rgap_6_4 PATH6_4 WWLB6 'max(rf_6_4 - 50.44, 1m)'
xpath_6_5 LINK6_5 PATH6_5 link_series
rgap_6_5 PATH6_5 WWLB6 'max(rf_6_5 - 50.44, 1m)'
xpath_6_6 LINK6_6 PATH6_6 link_series
rgap_6_6 PATH6_6 WWLB6 'max(rf_6_6 - 50.44, 1m)'
xpath_6_7 LINK6_7 PATH6_7 link_series
rgap_6_7 PATH6_7 WWLB6 'max(rf_6_7 - 50.44, 1m)'
xpath_6_8 LINK6_8 PATH6_8 link_series
rgap_6_8 PATH6_8 WWLB6 'max(rf_6_8 - 50.44, 1m)'
xpath_6_9 LINK6_9 PATH6_9 link_series
rgap_6_9 PATH6_9 WWLB6 'max(rf_6_9 - 50.44, 1m)'
xpath_6_10 LINK6_10 PATH6_10 link_series
rgap_6_10 PATH6_10 WWLB6 'max(rf_6_10 - 50.44, 1m)'
xpath_6_11 LINK6_11 PATH6_11 link_series
rgap_6_11 PATH6_11 WWLB6 'max(rf_6_11 - 50.44, 1m)'
xpath_6_12 LINK6_12 PATH6_12 link_series
rgap_6_12 PATH6_12 WWLB6 'max(rf_6_12 - 50.44, 1m)'
xpath_6_13 LINK6_13 PATH6_13 link_series
rgap_6_13 PATH6_13 WWLB6 'max(rf_6_13 - 50.44, 1m)'
xpath_6_14 LINK6_14 PATH6_14 link_series
rgap_6_14 PATH6_14 WWLB6 'max(rf_6_14 - 50.44, 1m)'
xpath_7_0 LINK7_0 PATH7_0 link_series
rgap_7_0 PATH7_0 WWLB7 'max(rf_7_0 - 50.44, 1m)'
xpath_7_1 LINK7_1 PATH7_1 link_series
rgap_7_1 PATH7_1 WWLB7 'max(rf_7_1 - 50.44, 1m)'
xpath_7_2 LINK7_2 PATH7_2 link_series
rgap_7_2 PATH7_2 WWLB7 'max(rf_7_2 - 50.44, 1m)'
xpath_7_3 LINK7_3 PATH7_3 link_series
rgap_7_3 PATH7_3 WWLB7 'max(rf_7_3 - 50.44, 1m)'
xpath_7_4 LINK7_4 PATH7_4 link_series
rgap_7_4 PATH7_4 WWLB7 'max(rf_7_4 - 50.44, 1m)'
xpath_7_5 LINK7_5 PATH7_5 link_series
rgap_7_5 PATH7_5 WWLB7 'max(rf_7_5 - 50.44, 1m)'
xpath_7_6 LINK7_6 PATH7_6 link_series
rgap_7_6 PATH7_6 WWLB7 'max(rf_7_6 - 50.44, 1m)'
xpath_7_7 LINK7_7 PATH7_7 link_series
rgap_7_7 PATH7_7 WWLB7 'max(rf_7_7 - 50.44, 1m)'
xpath_7_8 LINK7_8 PATH7_8 link_series
rgap_7_8 PATH7_8 WWLB7 'max(rf_7_8 - 50.44, 1m)'
xpath_7_9 LINK7_9 PATH7_9 link_series
rgap_7_9 PATH7_9 WWLB7 'max(rf_7_9 - 50.44, 1m)'
xpath_7_10 LINK7_10 PATH7_10 link_series
rgap_7_10 PATH7_10 WWLB7 'max(rf_7_10 - 50.44, 1m)'
xpath_7_11 LINK7_11 PATH7_11 link_series
rgap_7_11 PATH7_11 WWLB7 'max(rf_7_11 - 50.44, 1m)'
xpath_7_12 LINK7_12 PATH7_12 link_series
rgap_7_12 PATH7_12 WWLB7 'max(rf_7_12 - 50.44, 1m)'
xpath_7_13 LINK7_13 PATH7_13 link_series
rgap_7_13 PATH7_13 WWLB7 'max(rf_7_13 - 50.44, 1m)'
xpath_7_14 LINK7_14 PATH7_14 link_series
rgap_7_14 PATH7_14 WWLB7 'max(rf_7_14 - 50.44, 1m)'
xpath_8_0 LINK8_0 PATH8_0 link_series
rgap_8_0 PATH8_0 WWLB8 'max(rf_8_0 - 50.44, 1m)'
xpath_8_1 LINK8_1 PATH8_1 link_series
rgap_8_1 PATH8_1 WWLB8 'max(rf_8_1 - 50.44, 1m)'
xpath_8_2 LINK8_2 PATH8_2 link_series
rgap_8_2 PATH8_2 WWLB8 'max(rf_8_2 - 50.44, 1m)'
xpath_8_3 LINK8_3 PATH8_3 link_series
rgap_8_3 PATH8_3 WWLB8 'max(rf_8_3 - 50.44, 1m)'
xpath_8_4 LINK8_4 PATH8_4 link_series
rgap_8_4 PATH8_4 WWLB8 'max(rf_8_4 - 50.44, 1m)'
xpath_8_5 LINK8_5 PATH8_5 link_series
rgap_8_5 PATH8_5 WWLB8 'max(rf_8_5 - 50.44, 1m)'
xpath_8_6 LINK8_6 PATH8_6 link_series
rgap_8_6 PATH8_6 WWLB8 'max(rf_8_6 - 50.44, 1m)'
xpath_8_7 LINK8_7 PATH8_7 link_series
rgap_8_7 PATH8_7 WWLB8 'max(rf_8_7 - 50.44, 1m)'
xpath_8_8 LINK8_8 PATH8_8 link_series
rgap_8_8 PATH8_8 WWLB8 'max(rf_8_8 - 50.44, 1m)'
xpath_8_9 LINK8_9 PATH8_9 link_series
rgap_8_9 PATH8_9 WWLB8 'max(rf_8_9 - 50.44, 1m)'
xpath_8_10 LINK8_10 PATH8_10 link_series
rgap_8_10 PATH8_10 WWLB8 'max(rf_8_10 - 50.44, 1m)'
xpath_8_11 LINK8_11 PATH8_11 link_series
rgap_8_11 PATH8_11 WWLB8 'max(rf_8_11 - 50.44, 1m)'
xpath_8_12 LINK8_12 PATH8_12 link_series
rgap_8_12 PATH8_12 WWLB8 'max(rf_8_12 - 50.44, 1m)'
xpath_8_13 LINK8_13 PATH8_13 link_series
rgap_8_13 PATH8_13 WWLB8 'max(rf_8_13 - 50.44, 1m)'
xpath_8_14 LINK8_14 PATH8_14 link_series
rgap_8_14 PATH8_14 WWLB8 'max(rf_8_14 - 50.44, 1m)'
xpath_9_0 LINK9_0 PATH9_0 link_series
rgap_9_0 PATH9_0 WWLB9 'max(rf_9_0 - 50.44, 1m)'
xpath_9_1 LINK9_1 PATH9_1 link_series
rgap_9_1 PATH9_1 WWLB9 'max(rf_9_1 - 50.44, 1m)'
xpath_9_2 LINK9_2 PATH9_2 link_series
rgap_9_2 PATH9_2 WWLB9 'max(rf_9_2 - 50.44, 1m)'
xpath_9_3 LINK9_3 PATH9_3 link_series
rgap_9_3 PATH9_3 WWLB9 'max(rf_9_3 - 50.44, 1m)'
xpath_9_4 LINK9_4 PATH9_4 link_series
rgap_9_4 PATH9_4 WWLB9 'max(rf_9_4 - 50.44, 1m)'
xpath_9_5 LINK9_5 PATH9_5 link_series
rgap_9_5 PATH9_5 WWLB9 'max(rf_9_5 - 50.44, 1m)'
xpath_9_6 LINK9_6 PATH9_6 link_series
rgap_9_6 PATH9_6 WWLB9 'max(rf_9_6 - 50.44, 1m)'
xpath_9_7 LINK9_7 PATH9_7 link_series
rgap_9_7 PATH9_7 WWLB9 'max(rf_9_7 - 50.44, 1m)'
xpath_9_8 LINK9_8 PATH9_8 link_series
rgap_9_8 PATH9_8 WWLB9 'max(rf_9_8 - 50.44, 1m)'
xpath_9_9 LINK9_9 PATH9_9 link_series
rgap_9_9 PATH9_9 WWLB9 'max(rf_9_9 - 50.44, 1m)'
xpath_9_10 LINK9_10 PATH9_10 link_series
rgap_9_10 PATH9_10 WWLB9 'max(rf_9_10 - 50.44, 1m)'
xpath_9_11 LINK9_11 PATH9_11 link_series
rgap_9_11 PATH9_11 WWLB9 'max(rf_9_11 - 50.44, 1m)'
xpath_9_12 LINK9_12 PATH9_12 link_series
rgap_9_12 PATH9_12 WWLB9 'max(rf_9_12 - 50.44, 1m)'
xpath_9_13 LINK9_13 PATH9_13 link_series
rgap_9_13 PATH9_13 WWLB9 'max(rf_9_13 - 50.44, 1m)'
xpath_9_14 LINK9_14 PATH9_14 link_series
rgap_9_14 PATH9_14 WWLB9 'max(rf_9_14 - 50.44, 1m)'
xpath_10_0 LINK10_0 PATH10_0 link_series
rgap_10_0 PATH10_0 WWLB10 'max(rf_10_0 - 50.44, 1m)'
xpath_10_1 LINK10_1 PATH10_1 link_series
rgap_10_1 PATH10_1 WWLB10 'max(rf_10_1 - 50.44, 1m)'
xpath_10_2 LINK10_2 PATH10_2 link_series
rgap_10_2 PATH10_2 WWLB10 'max(rf_10_2 - 50.44, 1m)'
xpath_10_3 LINK10_3 PATH10_3 link_series
rgap_10_3 PATH10_3 WWLB10 'max(rf_10_3 - 50.44, 1m)'
xpath_10_4 LINK10_4 PATH10_4 link_series
rgap_10_4 PATH10_4 WWLB10 'max(rf_10_4 - 50.44, 1m)'
xpath_10_5 LINK10_5 PATH10_5 link_series
rgap_10_5 PATH10_5 WWLB10 'max(rf_10_5 - 50.44, 1m)'
xpath_10_6 LINK10_6 PATH10_6 link_series
rgap_10_6 PATH10_6 WWLB10 'max(rf_10_6 - 50.44, 1m)'
xpath_10_7 LINK10_7 PATH10_7 link_series
rgap_10_7 PATH10_7 WWLB10 'max(rf_10_7 - 50.44, 1m)'
xpath_10_8 LINK10_8 PATH10_8 link_series
rgap_10_8 PATH10_8 WWLB10 'max(rf_10_8 - 50.44, 1m)'
xpath_10_9 LINK10_9 PATH10_9 link_series
rgap_10_9 PATH10_9 WWLB10 'max(rf_10_9 - 50.44, 1m)'
xpath_10_10 LINK10_10 PATH10_10 link_series
rgap_10_10 PATH10_10 WWLB10 'max(rf_10_10 - 50.44, 1m)'
xpath_10_11 LINK10_11 PATH10_11 link_series
rgap_10_11 PATH10_11 WWLB10 'max(rf_10_11 - 50.44, 1m)'
xpath_10_12 LINK10_12 PATH10_12 link_series
rgap_10_12 PATH10_12 WWLB10 'max(rf_10_12 - 50.44, 1m)'
xpath_10_13 LINK10_13 PATH10_13 link_series
rgap_10_13 PATH10_13 WWLB10 'max(rf_10_13 - 50.44, 1m)'
xpath_10_14 LINK10_14 PATH10_14 link_series
rgap_10_14 PATH10_14 WWLB10 'max(rf_10_14 - 50.44, 1m)'
xpath_11_0 LINK11_0 PATH11_0 link_series
rgap_11_0 PATH11_0 WWLB11 'max(rf_11_0 - 50.44, 1m)'
xpath_11_1 LINK11_1 PATH11_1 link_series
rgap_11_1 PATH11_1 WWLB11 'max(rf_11_1 - 50.44, 1m)'
xpath_11_2 LINK11_2 PATH11_2 link_series
rgap_11_2 PATH11_2 WWLB11 'max(rf_11_2 - 50.44, 1m)'
xpath_11_3 LINK11_3 PATH11_3 link_series
rgap_11_3 PATH11_3 WWLB11 'max(rf_11_3 - 50.44, 1m)'
xpath_11_4 LINK11_4 PATH11_4 link_series
rgap_11_4 PATH11_4 WWLB11 'max(rf_11_4 - 50.44, 1m)'
xpath_11_5 LINK11_5 PATH11_5 link_series
rgap_11_5 PATH11_5 WWLB11 'max(rf_11_5 - 50.44, 1m)'
xpath_11_6 LINK11_6 PATH11_6 link_series
rgap_11_6 PATH11_6 WWLB11 'max(rf_11_6 - 50.44, 1m)'
xpath_11_7 LINK11_7 PATH11_7 link_series
rgap_11_7 PATH11_7 WWLB11 'max(rf_11_7 - 50.44, 1m)'
xpath_11_8 LINK11_8 PATH11_8 link_series
rgap_11_8 PATH11_8 WWLB11 'max(rf_11_8 - 50.44, 1m)'
xpath_11_9 LINK11_9 PATH11_9 link_series
rgap_11_9 PATH11_9 WWLB11 'max(rf_11_9 - 50.44, 1m)'
xpath_11_10 LINK11_10 PATH11_10 link_series
rgap_11_10 PATH11_10 WWLB11 'max(rf_11_10 - 50.44, 1m)'
xpath_11_11 LINK11_11 PATH11_11 link_series
rgap_11_11 PATH11_11 WWLB11 'max(rf_11_11 - 50.44, 1m)'
xpath_11_12 LINK11_12 PATH11_12 link_series
rgap_11_12 PATH11_12 WWLB11 'max(rf_11_12 - 50.44, 1m)'
xpath_11_13 LINK11_13 PATH11_13 link_series
rgap_11_13 PATH11_13 WWLB11 'max(rf_11_13 - 50.44, 1m)'
xpath_11_14 LINK11_14 PATH11_14 link_series
rgap_11_14 PATH11_14 WWLB11 'max(rf_11_14 - 50.44, 1m)'
xpath_12_0 LINK12_0 PATH12_0 link_series
rgap_12_0 PATH12_0 WWLB12 'max(rf_12_0 - 50.44, 1m)'
xpath_12_1 LINK12_1 PATH12_1 link_series
rgap_12_1 PATH12_1 WWLB12 'max(rf_12_1 - 50.44, 1m)'
xpath_12_2 LINK12_2 PATH12_2 link_series
rgap_12_2 PATH12_2 WWLB12 'max(rf_12_2 - 50.44, 1m)'
xpath_12_3 LINK12_3 PATH12_3 link_series
rgap_12_3 PATH12_3 WWLB12 'max(rf_12_3 - 50.44, 1m)'
xpath_12_4 LINK12_4 PATH12_4 link_series
rgap_12_4 PATH12_4 WWLB12 'max(rf_12_4 - 50.44, 1m)'
xpath_12_5 LINK12_5 PATH12_5 link_series
rgap_12_5 PATH12_5 WWLB12 'max(rf_12_5 - 50.44, 1m)'
xpath_12_6 LINK12_6 PATH12_6 link_series
rgap_12_6 PATH12_6 WWLB12 'max(rf_12_6 - 50.44, 1m)'
xpath_12_7 LINK12_7 PATH12_7 link_series
rgap_12_7 PATH12_7 WWLB12 'max(rf_12_7 - 50.44, 1m)'
xpath_12_8 LINK12_8 PATH12_8 link_series
rgap_12_8 PATH12_8 WWLB12 'max(rf_12_8 - 50.44, 1m)'
xpath_12_9 LINK12_9 PATH12_9 link_series
rgap_12_9 PATH12_9 WWLB12 'max(rf_12_9 - 50.44, 1m)'
xpath_12_10 LINK12_10 PATH12_10 link_series
rgap_12_10 PATH12_10 WWLB12 'max(rf_12_10 - 50.44, 1m)'
xpath_12_11 LINK12_11 PATH12_11 link_series
rgap_12_11 PATH12_11 WWLB12 'max(rf_12_11 - 50.44, 1m)'
xpath_12_12 LINK12_12 PATH12_12 link_series
rgap_12_12 PATH12_12 WWLB12 'max(rf_12_12 - 50.44, 1m)'
xpath_12_13 LINK12_13 PATH12_13 link_series
rgap_12_13 PATH12_13 WWLB12 'max(rf_12_13 - 50.44, 1m)'
xpath_12_14 LINK12_14 PATH12_14 link_series
rgap_12_14 PATH12_14 WWLB12 'max(rf_12_14 - 50.44, 1m)'
xpath_13_0 LINK13_0 PATH13_0 link_series
rgap_13_0 PATH13_0 WWLB13 'max(rf_13_0 - 50.44, 1m)'
xpath_13_1 LINK13_1 PATH13_1 link_series
rgap_13_1 PATH13_1 WWLB13 'max(rf_13_1 - 50.44, 1m)'
xpath_13_2 LINK13_2 PATH13_2 link_series
rgap_13_2 PATH13_2 WWLB13 'max(rf_13_2 - 50.44, 1m)'
xpath_13_3 LINK13_3 PATH13_3 link_series
rgap_13_3 PATH13_3 WWLB13 'max(rf_13_3 - 50.44, 1m)'
xpath_13_4 LINK13_4 PATH13_4 link_series
rgap_13_4 PATH13_4 WWLB13 'max(rf_13_4 - 50.44, 1m)'
xpath_13_5 LINK13_5 PATH13_5 link_series
rgap_13_5 PATH13_5 WWLB13 'max(rf_13_5 - 50.44, 1m)'
xpath_13_6 LINK13_6 PATH13_6 link_series
rgap_13_6 PATH13_6 WWLB13 'max(rf_13_6 - 50.44, 1m)'
xpath_13_7 LINK13_7 PATH13_7 link_series
rgap_13_7 PATH13_7 WWLB13 'max(rf_13_7 - 50.44, 1m)'
xpath_13_8 LINK13_8 PATH13_8 link_series
rgap_13_8 PATH13_8 WWLB13 'max(rf_13_8 - 50.44, 1m)'
xpath_13_9 LINK13_9 PATH13_9 link_series
rgap_13_9 PATH13_9 WWLB13 'max(rf_13_9 - 50.44, 1m)'
xpath_13_10 LINK13_10 PATH13_10 link_series
rgap_13_10 PATH13_10 WWLB13 'max(rf_13_10 - 50.44, 1m)'
xpath_13_11 LINK13_11 PATH13_11 link_series
rgap_13_11 PATH13_11 WWLB13 'max(rf_13_11 - 50.44, 1m)'
xpath_13_12 LINK13_12 PATH13_12 link_series
rgap_13_12 PATH13_12 WWLB13 'max(rf_13_12 - 50.44, 1m)'
xpath_13_13 LINK13_13 PATH13_13 link_series
rgap_13_13 PATH13_13 WWLB13 'max(rf_13_13 - 50.44, 1m)'
xpath_13_14 LINK13_14 PATH13_14 link_series
rgap_13_14 PATH13_14 WWLB13 'max(rf_13_14 - 50.44, 1m)'
xpath_14_0 LINK14_0 PATH14_0 link_series
rgap_14_0 PATH14_0 WWLB14 'max(rf_14_0 - 50.44, 1m)'
xpath_14_1 LINK14_1 PATH14_1 link_series
rgap_14_1 PATH14_1 WWLB14 'max(rf_14_1 - 50.44, 1m)'
xpath_14_2 LINK14_2 PATH14_2 link_series
rgap_14_2 PATH14_2 WWLB14 'max(rf_14_2 - 50.44, 1m)'
xpath_14_3 LINK14_3 PATH14_3 link_series
rgap_14_3 PATH14_3 WWLB14 'max(rf_14_3 - 50.44, 1m)'
xpath_14_4 LINK14_4 PATH14_4 link_series
rgap_14_4 PATH14_4 WWLB14 'max(rf_14_4 - 50.44, 1m)'
xpath_14_5 LINK14_5 PATH14_5 link_series
rgap_14_5 PATH14_5 WWLB14 'max(rf_14_5 - 50.44, 1m)'
xpath_14_6 LINK14_6 PATH14_6 link_series
rgap_14_6 PATH14_6 WWLB14 'max(rf_14_6 - 50.44, 1m)'
xpath_14_7 LINK14_7 PATH14_7 link_series
rgap_14_7 PATH14_7 WWLB14 'max(rf_14_7 - 50.44, 1m)'
xpath_14_8 LINK14_8 PATH14_8 link_series
rgap_14_8 PATH14_8 WWLB14 'max(rf_14_8 - 50.44, 1m)'
xpath_14_9 LINK14_9 PATH14_9 link_series
rgap_14_9 PATH14_9 WWLB14 'max(rf_14_9 - 50.44, 1m)'
xpath_14_10 LINK14_10 PATH14_10 link_series
rgap_14_10 PATH14_10 WWLB14 'max(rf_14_10 - 50.44, 1m)'
xpath_14_11 LINK14_11 PATH14_11 link_series
rgap_14_11 PATH14_11 WWLB14 'max(rf_14_11 - 50.44, 1m)'
xpath_14_12 LINK14_12 PATH14_12 link_series
rgap_14_12 PATH14_12 WWLB14 'max(rf_14_12 - 50.44, 1m)'
xpath_14_13 LINK14_13 PATH14_13 link_series
rgap_14_13 PATH14_13 WWLB14 'max(rf_14_13 - 50.44, 1m)'
xpath_14_14 LINK14_14 PATH14_14 link_series
rgap_14_14 PATH14_14 WWLB14 'max(rf_14_14 - 50.44, 1m)'
xpath_15_0 LINK15_0 PATH15_0 link_series
rgap_15_0 PATH15_0 WWLB15 'max(rf_15_0 - 50.44, 1m)'
xpath_15_1 LINK15_1 PATH15_1 link_series
rgap_15_1 PATH15_1 WWLB15 'max(rf_15_1 - 50.44, 1m)'
xpath_15_2 LINK15_2 PATH15_2 link_series
rgap_15_2 PATH15_2 WWLB15 'max(rf_15_2 - 50.44, 1m)'
xpath_15_3 LINK15_3 PATH15_3 link_series
rgap_15_3 PATH15_3 WWLB15 'max(rf_15_3 - 50.44, 1m)'
xpath_15_4 LINK15_4 PATH15_4 link_series
rgap_15_4 PATH15_4 WWLB15 'max(rf_15_4 - 50.44, 1m)'
xpath_15_5 LINK15_5 PATH15_5 link_series
rgap_15_5 PATH15_5 WWLB15 'max(rf_15_5 - 50.44, 1m)'
xpath_15_6 LINK15_6 PATH15_6 link_series
rgap_15_6 PATH15_6 WWLB15 'max(rf_15_6 - 50.44, 1m)'
xpath_15_7 LINK15_7 PATH15_7 link_series
rgap_15_7 PATH15_7 WWLB15 'max(rf_15_7 - 50.44, 1m)'
xpath_15_8 LINK15_8 PATH15_8 link_series
rgap_15_8 PATH15_8 WWLB15 'max(rf_15_8 - 50.44, 1m)'
xpath_15_9 LINK15_9 PATH15_9 link_series
rgap_15_9 PATH15_9 WWLB15 'max(rf_15_9 - 50.44, 1m)'
xpath_15_10 LINK15_10 PATH15_10 link_series
rgap_15_10 PATH15_10 WWLB15 'max(rf_15_10 - 50.44, 1m)'
xpath_15_11 LINK15_11 PATH15_11 link_series
rgap_15_11 PATH15_11 WWLB15 'max(rf_15_11 - 50.44, 1m)'
xpath_15_12 LINK15_12 PATH15_12 link_series
rgap_15_12 PATH15_12 WWLB15 'max(rf_15_12 - 50.44, 1m)'
xpath_15_13 LINK15_13 PATH15_13 link_series
rgap_15_13 PATH15_13 WWLB15 'max(rf_15_13 - 50.44, 1m)'
xpath_15_14 LINK15_14 PATH15_14 link_series
rgap_15_14 PATH15_14 WWLB15 'max(rf_15_14 - 50.44, 1m)'
xpath_16_0 LINK16_0 PATH16_0 link_series
rgap_16_0 PATH16_0 WWLB16 'max(rf_16_0 - 50.44, 1m)'
xpath_16_1 LINK16_1 PATH16_1 link_series
rgap_16_1 PATH16_1 WWLB16 'max(rf_16_1 - 50.44, 1m)'
xpath_16_2 LINK16_2 PATH16_2 link_series
rgap_16_2 PATH16_2 WWLB16 'max(rf_16_2 - 50.44, 1m)'
xpath_16_3 LINK16_3 PATH16_3 link_series
rgap_16_3 PATH16_3 WWLB16 'max(rf_16_3 - 50.44, 1m)'
xpath_16_4 LINK16_4 PATH16_4 link_series
rgap_16_4 PATH16_4 WWLB16 'max(rf_16_4 - 50.44, 1m)'
xpath_16_5 LINK16_5 PATH16_5 link_series
rgap_16_5 PATH16_5 WWLB16 'max(rf_16_5 - 50.44, 1m)'
xpath_16_6 LINK16_6 PATH16_6 link_series
rgap_16_6 PATH16_6 WWLB16 'max(rf_16_6 - 50.44, 1m)'
xpath_16_7 LINK16_7 PATH16_7 link_series
rgap_16_7 PATH16_7 WWLB16 'max(rf_16_7 - 50.44, 1m)'
xpath_16_8 LINK16_8 PATH16_8 link_series
rgap_16_8 PATH16_8 WWLB16 'max(rf_16_8 - 50.44, 1m)'
xpath_16_9 LINK16_9 PATH16_9 link_series
rgap_16_9 PATH16_9 WWLB16 'max(rf_16_9 - 50.44, 1m)'
xpath_16_10 LINK16_10 PATH16_10 link_series
rgap_16_10 PATH16_10 WWLB16 'max(rf_16_10 - 50.44, 1m)'
xpath_16_11 LINK16_11 PATH16_11 link_series
rgap_16_11 PATH16_11 WWLB16 'max(rf_16_11 - 50.44, 1m)'
xpath_16_12 LINK16_12 PATH16_12 link_series
rgap_16_12 PATH16_12 WWLB16 'max(rf_16_12 - 50.44, 1m)'
xpath_16_13 LINK16_13 PATH16_13 link_series
rgap_16_13 PATH16_13 WWLB16 'max(rf_16_13 - 50.44, 1m)'
xpath_16_14 LINK16_14 PATH16_14 link_series
rgap_16_14 PATH16_14 WWLB16 'max(rf_16_14 - 50.44, 1m)'

* reference columns
xref0 BL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13
+ WWLB14 WWLB15 WWLB16 PCG LOAD EN PROG SAEN VREF Q15 VDDR VPP VDDC VSS ref0_column
xref1 BL16 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13
+ WWLB14 WWLB15 WWLB16 PCG LOAD EN PROG SAEN VREF Q16 VDDR VPP VDDC VSS ref1_column

* row drivers, row 16 the repair row
xrwl0 SEL0 ENC RWL0 VDDC VDDR VSS rwl_driver
xrwl1 SEL1 ENC RWL1 VDDC VDDR VSS rwl_driver
xrwl2 SEL2 ENC RWL2 VDDC VDDR VSS rwl_driver
xrwl3 SEL3 ENC RWL3 VDDC VDDR VSS rwl_driver
xrwl4 SEL4 ENC RWL4 VDDC VDDR VSS rwl_driver
xrwl5 SEL5 ENC RWL5 VDDC VDDR VSS rwl_driver
xrwl6 SEL6 ENC RWL6 VDDC VDDR VSS rwl_driver
xrwl7 SEL7 ENC RWL7 VDDC VDDR VSS rwl_driver
xrwl8 SEL8 ENC RWL8 VDDC VDDR VSS rwl_driver
xrwl9 SEL9 ENC RWL9 VDDC VDDR VSS rwl_driver
xrwl10 SEL10 ENC RWL10 VDDC VDDR VSS rwl_driver
xrwl11 SEL11 ENC RWL11 VDDC VDDR VSS rwl_driver
xrwl12 SEL12 ENC RWL12 VDDC VDDR VSS rwl_driver
xrwl13 SEL13 ENC RWL13 VDDC VDDR VSS rwl_driver
xrwl14 SEL14 ENC RWL14 VDDC VDDR VSS rwl_driver
xrwl15 SEL15 ENC RWL15 VDDC VDDR VSS rwl_driver
xrwl16 SEL16 ENC RWL16 VDDC VDDR VSS rwl_driver
xwwlb0 HI0 RWL0 WWLB0 VDDC VPP VSS wwlb_driver
xwwlb1 HI1 RWL1 WWLB1 VDDC VPP VSS wwlb_driver
xwwlb2 HI2 RWL2 WWLB2 VDDC VPP VSS wwlb_driver
xwwlb3 HI3 RWL3 WWLB3 VDDC VPP VSS wwlb_driver
xwwlb4 HI4 RWL4 WWLB4 VDDC VPP VSS wwlb_driver
xwwlb5 HI5 RWL5 WWLB5 VDDC VPP VSS wwlb_driver
xwwlb6 HI6 RWL6 WWLB6 VDDC VPP VSS wwlb_driver
xwwlb7 HI7 RWL7 WWLB7 VDDC VPP VSS wwlb_driver
xwwlb8 HI8 RWL8 WWLB8 VDDC VPP VSS wwlb_driver
xwwlb9 HI9 RWL9 WWLB9 VDDC VPP VSS wwlb_driver
xwwlb10 HI10 RWL10 WWLB10 VDDC VPP VSS wwlb_driver
xwwlb11 HI11 RWL11 WWLB11 VDDC VPP VSS wwlb_driver
xwwlb12 HI12 RWL12 WWLB12 VDDC VPP VSS wwlb_driver
xwwlb13 HI13 RWL13 WWLB13 VDDC VPP VSS wwlb_driver
xwwlb14 HI14 RWL14 WWLB14 VDDC VPP VSS wwlb_driver
xwwlb15 HI15 RWL15 WWLB15 VDDC VPP VSS wwlb_driver
xwwlb16 HI16 RWL16 WWLB16 VDDC VPP VSS wwlb_driver

* source-line drivers, each through its column's tap contacts and p-well, S's as column 14
xsl0 SLEN0 SLD0 VDDC VPP VSS sl_driver
xwell0 SLD0 SL0 well_series
xsl1 SLEN1 SLD1 VDDC VPP VSS sl_driver
xwell1 SLD1 SL1 well_series
xsl2 SLEN2 SLD2 VDDC VPP VSS sl_driver
xwell2 SLD2 SL2 well_series
xsl3 SLEN3 SLD3 VDDC VPP VSS sl_driver
xwell3 SLD3 SL3 well_series
xsl4 SLEN4 SLD4 VDDC VPP VSS sl_driver
xwell4 SLD4 SL4 well_series
xsl5 SLEN5 SLD5 VDDC VPP VSS sl_driver
xwell5 SLD5 SL5 well_series
xsl6 SLEN6 SLD6 VDDC VPP VSS sl_driver
xwell6 SLD6 SL6 well_series
xsl7 SLEN7 SLD7 VDDC VPP VSS sl_driver
xwell7 SLD7 SL7 well_series
xsl8 SLEN8 SLD8 VDDC VPP VSS sl_driver
xwell8 SLD8 SL8 well_series
xsl9 SLEN9 SLD9 VDDC VPP VSS sl_driver
xwell9 SLD9 SL9 well_series
xsl10 SLEN10 SLD10 VDDC VPP VSS sl_driver
xwell10 SLD10 SL10 well_series
xsl11 SLEN11 SLD11 VDDC VPP VSS sl_driver
xwell11 SLD11 SL11 well_series
xsl12 SLEN12 SLD12 VDDC VPP VSS sl_driver
xwell12 SLD12 SL12 well_series
xsl13 SLEN13 SLD13 VDDC VPP VSS sl_driver
xwell13 SLD13 SL13 well_series
xsl14 SLEN14 SLD14 VDDC VPP VSS sl_driver
xwell14 SLD14 SL14 well_series

* estimated row wire loads, 17 pitches of 6 um at 0.2 fF/um plus vias
crwl0 RWL0 VSS 26.5f
cwwlb0 WWLB0 VSS 26.5f
crwl1 RWL1 VSS 26.5f
cwwlb1 WWLB1 VSS 26.5f
crwl2 RWL2 VSS 26.5f
cwwlb2 WWLB2 VSS 26.5f
crwl3 RWL3 VSS 26.5f
cwwlb3 WWLB3 VSS 26.5f
crwl4 RWL4 VSS 26.5f
cwwlb4 WWLB4 VSS 26.5f
crwl5 RWL5 VSS 26.5f
cwwlb5 WWLB5 VSS 26.5f
crwl6 RWL6 VSS 26.5f
cwwlb6 WWLB6 VSS 26.5f
crwl7 RWL7 VSS 26.5f
cwwlb7 WWLB7 VSS 26.5f
crwl8 RWL8 VSS 26.5f
cwwlb8 WWLB8 VSS 26.5f
crwl9 RWL9 VSS 26.5f
cwwlb9 WWLB9 VSS 26.5f
crwl10 RWL10 VSS 26.5f
cwwlb10 WWLB10 VSS 26.5f
crwl11 RWL11 VSS 26.5f
cwwlb11 WWLB11 VSS 26.5f
crwl12 RWL12 VSS 26.5f
cwwlb12 WWLB12 VSS 26.5f
crwl13 RWL13 VSS 26.5f
cwwlb13 WWLB13 VSS 26.5f
crwl14 RWL14 VSS 26.5f
cwwlb14 WWLB14 VSS 26.5f
crwl15 RWL15 VSS 26.5f
cwwlb15 WWLB15 VSS 26.5f
crwl16 RWL16 VSS 26.5f
cwwlb16 WWLB16 VSS 26.5f

* estimated source-line wire loads, 17 cell pitches
csl0 SL0 VSS 16f
csl1 SL1 VSS 16f
csl2 SL2 VSS 16f
csl3 SL3 VSS 16f
csl4 SL4 VSS 16f
csl5 SL5 VSS 16f
csl6 SL6 VSS 16f
csl7 SL7 VSS 16f
csl8 SL8 VSS 16f
csl9 SL9 VSS 16f
csl10 SL10 VSS 16f
csl11 SL11 VSS 16f
csl12 SL12 VSS 16f
csl13 SL13 VSS 16f
csl14 SL14 VSS 16f
.ends array
