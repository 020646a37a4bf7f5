* Bit columns

* Data column with per-row fuse resistance
.subckt bit_column BL SL RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12
+ WWLB13 WWLB14 WWLB15 PCG LOAD EN PROG SAEN VREF Q VDDR VPP VDDC VSS rf0=50.44 rf1=50.44 rf2=50.44
+ rf3=50.44 rf4=50.44 rf5=50.44 rf6=50.44 rf7=50.44 rf8=50.44 rf9=50.44 rf10=50.44 rf11=50.44
+ rf12=50.44 rf13=50.44 rf14=50.44 rf15=50.44

* Cells, row 0 nearest the front end
xcell0 RWL0 WWLB0 BL SL VPP efuse_cell rfuse={rf0}
xcell1 RWL1 WWLB1 BL SL VPP efuse_cell rfuse={rf1}
xcell2 RWL2 WWLB2 BL SL VPP efuse_cell rfuse={rf2}
xcell3 RWL3 WWLB3 BL SL VPP efuse_cell rfuse={rf3}
xcell4 RWL4 WWLB4 BL SL VPP efuse_cell rfuse={rf4}
xcell5 RWL5 WWLB5 BL SL VPP efuse_cell rfuse={rf5}
xcell6 RWL6 WWLB6 BL SL VPP efuse_cell rfuse={rf6}
xcell7 RWL7 WWLB7 BL SL VPP efuse_cell rfuse={rf7}
xcell8 RWL8 WWLB8 BL SL VPP efuse_cell rfuse={rf8}
xcell9 RWL9 WWLB9 BL SL VPP efuse_cell rfuse={rf9}
xcell10 RWL10 WWLB10 BL SL VPP efuse_cell rfuse={rf10}
xcell11 RWL11 WWLB11 BL SL VPP efuse_cell rfuse={rf11}
xcell12 RWL12 WWLB12 BL SL VPP efuse_cell rfuse={rf12}
xcell13 RWL13 WWLB13 BL SL VPP efuse_cell rfuse={rf13}
xcell14 RWL14 WWLB14 BL SL VPP efuse_cell rfuse={rf14}
xcell15 RWL15 WWLB15 BL SL VPP efuse_cell rfuse={rf15}

* The wire load is 1 fF for each of 16 cell pitches plus 4 fF for the run to the latch.
* The cell drains come from the cells' own junction areas.
* Bitline wire, estimated
cwire BL VSS 20f

* Front end, latch and down-shifter
xfront BL PCG LOAD EN PROG VDDR VSS bl_frontend
xlatch BL VREF SAEN LATCHQ LATCHQB VDDR VSS sa_latch
xshift LATCHQ Q VDDC VSS ls_down
.ends bit_column

* Reference column of unblown fuses
.subckt ref0_column BL RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12
+ WWLB13 WWLB14 WWLB15 PCG LOAD EN PROG SAEN VREF Q VDDR VPP VDDC VSS

* Cells with their p-wells on VSS
xcell0 RWL0 WWLB0 BL VSS VPP efuse_cell
xcell1 RWL1 WWLB1 BL VSS VPP efuse_cell
xcell2 RWL2 WWLB2 BL VSS VPP efuse_cell
xcell3 RWL3 WWLB3 BL VSS VPP efuse_cell
xcell4 RWL4 WWLB4 BL VSS VPP efuse_cell
xcell5 RWL5 WWLB5 BL VSS VPP efuse_cell
xcell6 RWL6 WWLB6 BL VSS VPP efuse_cell
xcell7 RWL7 WWLB7 BL VSS VPP efuse_cell
xcell8 RWL8 WWLB8 BL VSS VPP efuse_cell
xcell9 RWL9 WWLB9 BL VSS VPP efuse_cell
xcell10 RWL10 WWLB10 BL VSS VPP efuse_cell
xcell11 RWL11 WWLB11 BL VSS VPP efuse_cell
xcell12 RWL12 WWLB12 BL VSS VPP efuse_cell
xcell13 RWL13 WWLB13 BL VSS VPP efuse_cell
xcell14 RWL14 WWLB14 BL VSS VPP efuse_cell
xcell15 RWL15 WWLB15 BL VSS VPP efuse_cell

* Bitline wire, estimated
cwire BL VSS 20f

* Front end, latch and down-shifter
xfront BL PCG LOAD EN PROG VDDR VSS bl_frontend
xlatch BL VREF SAEN LATCHQ LATCHQB VDDR VSS sa_latch
xshift LATCHQ Q VDDC VSS ls_down
.ends ref0_column

* Reference column of 12 kOhm resistors
.subckt ref1_column BL RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12
+ WWLB13 WWLB14 WWLB15 PCG LOAD EN PROG SAEN VREF Q VDDR VPP VDDC VSS

* Cells with their p-wells on VSS
xcell0 RWL0 WWLB0 BL VSS VPP ref12k_cell
xcell1 RWL1 WWLB1 BL VSS VPP ref12k_cell
xcell2 RWL2 WWLB2 BL VSS VPP ref12k_cell
xcell3 RWL3 WWLB3 BL VSS VPP ref12k_cell
xcell4 RWL4 WWLB4 BL VSS VPP ref12k_cell
xcell5 RWL5 WWLB5 BL VSS VPP ref12k_cell
xcell6 RWL6 WWLB6 BL VSS VPP ref12k_cell
xcell7 RWL7 WWLB7 BL VSS VPP ref12k_cell
xcell8 RWL8 WWLB8 BL VSS VPP ref12k_cell
xcell9 RWL9 WWLB9 BL VSS VPP ref12k_cell
xcell10 RWL10 WWLB10 BL VSS VPP ref12k_cell
xcell11 RWL11 WWLB11 BL VSS VPP ref12k_cell
xcell12 RWL12 WWLB12 BL VSS VPP ref12k_cell
xcell13 RWL13 WWLB13 BL VSS VPP ref12k_cell
xcell14 RWL14 WWLB14 BL VSS VPP ref12k_cell
xcell15 RWL15 WWLB15 BL VSS VPP ref12k_cell

* Bitline wire, estimated
cwire BL VSS 20f

* Front end, latch and down-shifter
xfront BL PCG LOAD EN PROG VDDR VSS bl_frontend
xlatch BL VREF SAEN LATCHQ LATCHQB VDDR VSS sa_latch
xshift LATCHQ Q VDDC VSS ls_down
.ends ref1_column
