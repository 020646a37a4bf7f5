* Bit columns

* Data column; each link end LINKr meets its row line WWLBr through the programmed part, one level up
.subckt bit_column BL SL RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 RWL16 LINK0 LINK1 LINK2 LINK3 LINK4 LINK5 LINK6 LINK7 LINK8 LINK9 LINK10 LINK11 LINK12
+ LINK13 LINK14 LINK15 LINK16 PCG LOAD EN PROG SAEN VREF Q VDDR VPP VDDC VSS

* Cells, row 0 nearest the front end, row 16 the repair row
xcell0 RWL0 LINK0 BL SL VPP VSS efuse_cell
xcell1 RWL1 LINK1 BL SL VPP VSS efuse_cell
xcell2 RWL2 LINK2 BL SL VPP VSS efuse_cell
xcell3 RWL3 LINK3 BL SL VPP VSS efuse_cell
xcell4 RWL4 LINK4 BL SL VPP VSS efuse_cell
xcell5 RWL5 LINK5 BL SL VPP VSS efuse_cell
xcell6 RWL6 LINK6 BL SL VPP VSS efuse_cell
xcell7 RWL7 LINK7 BL SL VPP VSS efuse_cell
xcell8 RWL8 LINK8 BL SL VPP VSS efuse_cell
xcell9 RWL9 LINK9 BL SL VPP VSS efuse_cell
xcell10 RWL10 LINK10 BL SL VPP VSS efuse_cell
xcell11 RWL11 LINK11 BL SL VPP VSS efuse_cell
xcell12 RWL12 LINK12 BL SL VPP VSS efuse_cell
xcell13 RWL13 LINK13 BL SL VPP VSS efuse_cell
xcell14 RWL14 LINK14 BL SL VPP VSS efuse_cell
xcell15 RWL15 LINK15 BL SL VPP VSS efuse_cell
xcell16 RWL16 LINK16 BL SL VPP VSS efuse_cell

* Front end, latch and down-shifter
xfront BL PCG LOAD EN PROG VDDR VSS bl_frontend
xlatch BL VREF SAEN LATCHQ LATCHQB VDDR VSS sa_latch
xshift LATCHQ Q VDDC VSS ls_down
.ends bit_column

* Reference column of unblown fuses, each with its link path (spice/link_series.spice)
.subckt ref0_column BL RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 RWL16 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12
+ WWLB13 WWLB14 WWLB15 WWLB16 PCG LOAD EN PROG SAEN VREF Q VDDR VPP VDDC VSS

* Cells with their p-wells on VSS
xcell0 RWL0 CL0 BL VSS VPP VSS efuse_cell
xpath0 CL0 WWLB0 link_series
xcell1 RWL1 CL1 BL VSS VPP VSS efuse_cell
xpath1 CL1 WWLB1 link_series
xcell2 RWL2 CL2 BL VSS VPP VSS efuse_cell
xpath2 CL2 WWLB2 link_series
xcell3 RWL3 CL3 BL VSS VPP VSS efuse_cell
xpath3 CL3 WWLB3 link_series
xcell4 RWL4 CL4 BL VSS VPP VSS efuse_cell
xpath4 CL4 WWLB4 link_series
xcell5 RWL5 CL5 BL VSS VPP VSS efuse_cell
xpath5 CL5 WWLB5 link_series
xcell6 RWL6 CL6 BL VSS VPP VSS efuse_cell
xpath6 CL6 WWLB6 link_series
xcell7 RWL7 CL7 BL VSS VPP VSS efuse_cell
xpath7 CL7 WWLB7 link_series
xcell8 RWL8 CL8 BL VSS VPP VSS efuse_cell
xpath8 CL8 WWLB8 link_series
xcell9 RWL9 CL9 BL VSS VPP VSS efuse_cell
xpath9 CL9 WWLB9 link_series
xcell10 RWL10 CL10 BL VSS VPP VSS efuse_cell
xpath10 CL10 WWLB10 link_series
xcell11 RWL11 CL11 BL VSS VPP VSS efuse_cell
xpath11 CL11 WWLB11 link_series
xcell12 RWL12 CL12 BL VSS VPP VSS efuse_cell
xpath12 CL12 WWLB12 link_series
xcell13 RWL13 CL13 BL VSS VPP VSS efuse_cell
xpath13 CL13 WWLB13 link_series
xcell14 RWL14 CL14 BL VSS VPP VSS efuse_cell
xpath14 CL14 WWLB14 link_series
xcell15 RWL15 CL15 BL VSS VPP VSS efuse_cell
xpath15 CL15 WWLB15 link_series
xcell16 RWL16 CL16 BL VSS VPP VSS efuse_cell
xpath16 CL16 WWLB16 link_series

* Front end, latch and down-shifter
xfront BL PCG LOAD EN PROG VDDR VSS bl_frontend
xlatch BL VREF SAEN LATCHQ LATCHQB VDDR VSS sa_latch
xshift LATCHQ Q VDDC VSS ls_down
.ends ref0_column

* Reference column of 12 kOhm resistors
.subckt ref1_column BL RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 RWL16 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12
+ WWLB13 WWLB14 WWLB15 WWLB16 PCG LOAD EN PROG SAEN VREF Q VDDR VPP VDDC VSS

* Cells with their p-wells on VSS
xcell0 RWL0 WWLB0 BL VSS VPP VSS ref12k_cell
xcell1 RWL1 WWLB1 BL VSS VPP VSS ref12k_cell
xcell2 RWL2 WWLB2 BL VSS VPP VSS ref12k_cell
xcell3 RWL3 WWLB3 BL VSS VPP VSS ref12k_cell
xcell4 RWL4 WWLB4 BL VSS VPP VSS ref12k_cell
xcell5 RWL5 WWLB5 BL VSS VPP VSS ref12k_cell
xcell6 RWL6 WWLB6 BL VSS VPP VSS ref12k_cell
xcell7 RWL7 WWLB7 BL VSS VPP VSS ref12k_cell
xcell8 RWL8 WWLB8 BL VSS VPP VSS ref12k_cell
xcell9 RWL9 WWLB9 BL VSS VPP VSS ref12k_cell
xcell10 RWL10 WWLB10 BL VSS VPP VSS ref12k_cell
xcell11 RWL11 WWLB11 BL VSS VPP VSS ref12k_cell
xcell12 RWL12 WWLB12 BL VSS VPP VSS ref12k_cell
xcell13 RWL13 WWLB13 BL VSS VPP VSS ref12k_cell
xcell14 RWL14 WWLB14 BL VSS VPP VSS ref12k_cell
xcell15 RWL15 WWLB15 BL VSS VPP VSS ref12k_cell
xcell16 RWL16 WWLB16 BL VSS VPP VSS ref12k_cell

* Front end, latch and down-shifter
xfront BL PCG LOAD EN PROG VDDR VSS bl_frontend
xlatch BL VREF SAEN LATCHQ LATCHQB VDDR VSS sa_latch
xshift LATCHQ Q VDDC VSS ls_down
.ends ref1_column
