* Fuse array

.subckt array SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ ENC HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HI8 HI9 HI10 HI11 HI12 HI13 HI14 HI15 SLEN0 SLEN1 SLEN2 SLEN3
+ SLEN4 SLEN5 SLEN6 SLEN7 SLEN8 SLEN9 SLEN10 SLEN11 SLEN12 SLEN13 EN PCG LOAD PROG FAST VSEL SAEN
+ TRIP VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDR VPP VDDC VSS

* sense column, data column 0
xsense SL0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14
+ WWLB15 PCG LOAD EN PROG FAST VSEL SAEN VREF TRIP Q0 VDDR VPP VDDC VSS sense_column rf0={rf_0_0}
+ rf1={rf_1_0} rf2={rf_2_0} rf3={rf_3_0} rf4={rf_4_0} rf5={rf_5_0} rf6={rf_6_0} rf7={rf_7_0}
+ rf8={rf_8_0} rf9={rf_9_0} rf10={rf_10_0} rf11={rf_11_0} rf12={rf_12_0} rf13={rf_13_0}
+ rf14={rf_14_0} rf15={rf_15_0}

* data columns 1 to 13
xcol1 BL1 SL1 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14
+ WWLB15 PCG LOAD EN PROG SAEN VREF Q1 VDDR VPP VDDC VSS bit_column rf0={rf_0_1} rf1={rf_1_1}
+ rf2={rf_2_1} rf3={rf_3_1} rf4={rf_4_1} rf5={rf_5_1} rf6={rf_6_1} rf7={rf_7_1} rf8={rf_8_1}
+ rf9={rf_9_1} rf10={rf_10_1} rf11={rf_11_1} rf12={rf_12_1} rf13={rf_13_1} rf14={rf_14_1}
+ rf15={rf_15_1}
xcol2 BL2 SL2 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14
+ WWLB15 PCG LOAD EN PROG SAEN VREF Q2 VDDR VPP VDDC VSS bit_column rf0={rf_0_2} rf1={rf_1_2}
+ rf2={rf_2_2} rf3={rf_3_2} rf4={rf_4_2} rf5={rf_5_2} rf6={rf_6_2} rf7={rf_7_2} rf8={rf_8_2}
+ rf9={rf_9_2} rf10={rf_10_2} rf11={rf_11_2} rf12={rf_12_2} rf13={rf_13_2} rf14={rf_14_2}
+ rf15={rf_15_2}
xcol3 BL3 SL3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14
+ WWLB15 PCG LOAD EN PROG SAEN VREF Q3 VDDR VPP VDDC VSS bit_column rf0={rf_0_3} rf1={rf_1_3}
+ rf2={rf_2_3} rf3={rf_3_3} rf4={rf_4_3} rf5={rf_5_3} rf6={rf_6_3} rf7={rf_7_3} rf8={rf_8_3}
+ rf9={rf_9_3} rf10={rf_10_3} rf11={rf_11_3} rf12={rf_12_3} rf13={rf_13_3} rf14={rf_14_3}
+ rf15={rf_15_3}
xcol4 BL4 SL4 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14
+ WWLB15 PCG LOAD EN PROG SAEN VREF Q4 VDDR VPP VDDC VSS bit_column rf0={rf_0_4} rf1={rf_1_4}
+ rf2={rf_2_4} rf3={rf_3_4} rf4={rf_4_4} rf5={rf_5_4} rf6={rf_6_4} rf7={rf_7_4} rf8={rf_8_4}
+ rf9={rf_9_4} rf10={rf_10_4} rf11={rf_11_4} rf12={rf_12_4} rf13={rf_13_4} rf14={rf_14_4}
+ rf15={rf_15_4}
xcol5 BL5 SL5 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14
+ WWLB15 PCG LOAD EN PROG SAEN VREF Q5 VDDR VPP VDDC VSS bit_column rf0={rf_0_5} rf1={rf_1_5}
+ rf2={rf_2_5} rf3={rf_3_5} rf4={rf_4_5} rf5={rf_5_5} rf6={rf_6_5} rf7={rf_7_5} rf8={rf_8_5}
+ rf9={rf_9_5} rf10={rf_10_5} rf11={rf_11_5} rf12={rf_12_5} rf13={rf_13_5} rf14={rf_14_5}
+ rf15={rf_15_5}
xcol6 BL6 SL6 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14
+ WWLB15 PCG LOAD EN PROG SAEN VREF Q6 VDDR VPP VDDC VSS bit_column rf0={rf_0_6} rf1={rf_1_6}
+ rf2={rf_2_6} rf3={rf_3_6} rf4={rf_4_6} rf5={rf_5_6} rf6={rf_6_6} rf7={rf_7_6} rf8={rf_8_6}
+ rf9={rf_9_6} rf10={rf_10_6} rf11={rf_11_6} rf12={rf_12_6} rf13={rf_13_6} rf14={rf_14_6}
+ rf15={rf_15_6}
xcol7 BL7 SL7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14
+ WWLB15 PCG LOAD EN PROG SAEN VREF Q7 VDDR VPP VDDC VSS bit_column rf0={rf_0_7} rf1={rf_1_7}
+ rf2={rf_2_7} rf3={rf_3_7} rf4={rf_4_7} rf5={rf_5_7} rf6={rf_6_7} rf7={rf_7_7} rf8={rf_8_7}
+ rf9={rf_9_7} rf10={rf_10_7} rf11={rf_11_7} rf12={rf_12_7} rf13={rf_13_7} rf14={rf_14_7}
+ rf15={rf_15_7}
xcol8 BL8 SL8 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14
+ WWLB15 PCG LOAD EN PROG SAEN VREF Q8 VDDR VPP VDDC VSS bit_column rf0={rf_0_8} rf1={rf_1_8}
+ rf2={rf_2_8} rf3={rf_3_8} rf4={rf_4_8} rf5={rf_5_8} rf6={rf_6_8} rf7={rf_7_8} rf8={rf_8_8}
+ rf9={rf_9_8} rf10={rf_10_8} rf11={rf_11_8} rf12={rf_12_8} rf13={rf_13_8} rf14={rf_14_8}
+ rf15={rf_15_8}
xcol9 BL9 SL9 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14
+ WWLB15 PCG LOAD EN PROG SAEN VREF Q9 VDDR VPP VDDC VSS bit_column rf0={rf_0_9} rf1={rf_1_9}
+ rf2={rf_2_9} rf3={rf_3_9} rf4={rf_4_9} rf5={rf_5_9} rf6={rf_6_9} rf7={rf_7_9} rf8={rf_8_9}
+ rf9={rf_9_9} rf10={rf_10_9} rf11={rf_11_9} rf12={rf_12_9} rf13={rf_13_9} rf14={rf_14_9}
+ rf15={rf_15_9}
xcol10 BL10 SL10 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13
+ WWLB14 WWLB15 PCG LOAD EN PROG SAEN VREF Q10 VDDR VPP VDDC VSS bit_column rf0={rf_0_10}
+ rf1={rf_1_10} rf2={rf_2_10} rf3={rf_3_10} rf4={rf_4_10} rf5={rf_5_10} rf6={rf_6_10} rf7={rf_7_10}
+ rf8={rf_8_10} rf9={rf_9_10} rf10={rf_10_10} rf11={rf_11_10} rf12={rf_12_10} rf13={rf_13_10}
+ rf14={rf_14_10} rf15={rf_15_10}
xcol11 BL11 SL11 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13
+ WWLB14 WWLB15 PCG LOAD EN PROG SAEN VREF Q11 VDDR VPP VDDC VSS bit_column rf0={rf_0_11}
+ rf1={rf_1_11} rf2={rf_2_11} rf3={rf_3_11} rf4={rf_4_11} rf5={rf_5_11} rf6={rf_6_11} rf7={rf_7_11}
+ rf8={rf_8_11} rf9={rf_9_11} rf10={rf_10_11} rf11={rf_11_11} rf12={rf_12_11} rf13={rf_13_11}
+ rf14={rf_14_11} rf15={rf_15_11}
xcol12 BL12 SL12 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13
+ WWLB14 WWLB15 PCG LOAD EN PROG SAEN VREF Q12 VDDR VPP VDDC VSS bit_column rf0={rf_0_12}
+ rf1={rf_1_12} rf2={rf_2_12} rf3={rf_3_12} rf4={rf_4_12} rf5={rf_5_12} rf6={rf_6_12} rf7={rf_7_12}
+ rf8={rf_8_12} rf9={rf_9_12} rf10={rf_10_12} rf11={rf_11_12} rf12={rf_12_12} rf13={rf_13_12}
+ rf14={rf_14_12} rf15={rf_15_12}
xcol13 BL13 SL13 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13
+ WWLB14 WWLB15 PCG LOAD EN PROG SAEN VREF Q13 VDDR VPP VDDC VSS bit_column rf0={rf_0_13}
+ rf1={rf_1_13} rf2={rf_2_13} rf3={rf_3_13} rf4={rf_4_13} rf5={rf_5_13} rf6={rf_6_13} rf7={rf_7_13}
+ rf8={rf_8_13} rf9={rf_9_13} rf10={rf_10_13} rf11={rf_11_13} rf12={rf_12_13} rf13={rf_13_13}
+ rf14={rf_14_13} rf15={rf_15_13}

* reference columns
xref0 BL14 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14
+ WWLB15 PCG LOAD EN PROG SAEN VREF Q14 VDDR VPP VDDC VSS ref0_column
xref1 BL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14
+ WWLB15 PCG LOAD EN PROG SAEN VREF Q15 VDDR VPP VDDC VSS ref1_column

* row drivers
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

* source-line drivers
xsl0 SLEN0 SL0 VDDC VPP VSS sl_driver
xsl1 SLEN1 SL1 VDDC VPP VSS sl_driver
xsl2 SLEN2 SL2 VDDC VPP VSS sl_driver
xsl3 SLEN3 SL3 VDDC VPP VSS sl_driver
xsl4 SLEN4 SL4 VDDC VPP VSS sl_driver
xsl5 SLEN5 SL5 VDDC VPP VSS sl_driver
xsl6 SLEN6 SL6 VDDC VPP VSS sl_driver
xsl7 SLEN7 SL7 VDDC VPP VSS sl_driver
xsl8 SLEN8 SL8 VDDC VPP VSS sl_driver
xsl9 SLEN9 SL9 VDDC VPP VSS sl_driver
xsl10 SLEN10 SL10 VDDC VPP VSS sl_driver
xsl11 SLEN11 SL11 VDDC VPP VSS sl_driver
xsl12 SLEN12 SL12 VDDC VPP VSS sl_driver
xsl13 SLEN13 SL13 VDDC VPP VSS sl_driver

* estimated row wire loads, 16 pitches of 6 um at 0.2 fF/um plus vias
crwl0 RWL0 VSS 25f
cwwlb0 WWLB0 VSS 25f
crwl1 RWL1 VSS 25f
cwwlb1 WWLB1 VSS 25f
crwl2 RWL2 VSS 25f
cwwlb2 WWLB2 VSS 25f
crwl3 RWL3 VSS 25f
cwwlb3 WWLB3 VSS 25f
crwl4 RWL4 VSS 25f
cwwlb4 WWLB4 VSS 25f
crwl5 RWL5 VSS 25f
cwwlb5 WWLB5 VSS 25f
crwl6 RWL6 VSS 25f
cwwlb6 WWLB6 VSS 25f
crwl7 RWL7 VSS 25f
cwwlb7 WWLB7 VSS 25f
crwl8 RWL8 VSS 25f
cwwlb8 WWLB8 VSS 25f
crwl9 RWL9 VSS 25f
cwwlb9 WWLB9 VSS 25f
crwl10 RWL10 VSS 25f
cwwlb10 WWLB10 VSS 25f
crwl11 RWL11 VSS 25f
cwwlb11 WWLB11 VSS 25f
crwl12 RWL12 VSS 25f
cwwlb12 WWLB12 VSS 25f
crwl13 RWL13 VSS 25f
cwwlb13 WWLB13 VSS 25f
crwl14 RWL14 VSS 25f
cwwlb14 WWLB14 VSS 25f
crwl15 RWL15 VSS 25f
cwwlb15 WWLB15 VSS 25f

* estimated source-line wire loads, 16 cell pitches
csl0 SL0 VSS 15f
csl1 SL1 VSS 15f
csl2 SL2 VSS 15f
csl3 SL3 VSS 15f
csl4 SL4 VSS 15f
csl5 SL5 VSS 15f
csl6 SL6 VSS 15f
csl7 SL7 VSS 15f
csl8 SL8 VSS 15f
csl9 SL9 VSS 15f
csl10 SL10 VSS 15f
csl11 SL11 VSS 15f
csl12 SL12 VSS 15f
csl13 SL13 VSS 15f
.ends array
