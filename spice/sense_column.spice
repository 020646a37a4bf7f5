* Sense column

.subckt sense_column SL RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12
+ WWLB13 WWLB14 WWLB15 PCG LOAD EN PROG FAST VSEL SAEN VREF TRIP Q VDDR VPP VDDC VSS rf0=50.44
+ rf1=50.44 rf2=50.44 rf3=50.44 rf4=50.44 rf5=50.44 rf6=50.44 rf7=50.44 rf8=50.44 rf9=50.44
+ rf10=50.44 rf11=50.44 rf12=50.44 rf13=50.44 rf14=50.44 rf15=50.44

* data column 0
xbits BL SL RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14
+ WWLB15 PCG LOAD EN PROG SAEN VREF Q VDDR VPP VDDC VSS bit_column rf0={rf0} rf1={rf1} rf2={rf2}
+ rf3={rf3} rf4={rf4} rf5={rf5} rf6={rf6} rf7={rf7} rf8={rf8} rf9={rf9} rf10={rf10} rf11={rf11}
+ rf12={rf12} rf13={rf13} rf14={rf14} rf15={rf15}

* shared reference and sense timing
xvref EN FAST VSEL VREF VDDR VSS vref_divider
xreplica PCG LOAD EN TRIP VDDR VPP VSS replica_bl
.ends sense_column
