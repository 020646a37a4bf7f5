* Program path parts that extraction drops

* Link path of one cell, from MN1's source diffusion to the row port, without the marked body
* (the cell's R1). It sits at the row port beside the programmed part, carries the read current
* too, and is built from the kit's contact models, sheet resistances and width biases, so that it
* follows the resistor corner and temperature. Counts are the drawn cell's in
* layout/sense_column.tcl (fuse_cell, link_head); the metal straps between the via stacks are
* under 0.2 Ohm in all and left out.
.subckt link_series LINK ROW
* source: 17 n+ contacts in one column, 16 mcons, 36 via1 and 15 via2 up to the N1 plate on m3
rsource LINK s1 mrcn m=17
rsource_mcon s1 s2 mrcl1 m=16
rsource_via1 s2 s3 mrcvia m=36
rsource_via2 s3 n1 mrcvia2 m=15

* N1 head: 12 via2, 30 via1 and 25 mcons down to its li, then the contact ladder to the body
rnear_via2 n1 n2 mrcvia2 m=12
rnear_via1 n2 n3 mrcvia m=30
rnear_mcon n3 nli mrcl1 m=25
xnear nli body_near head_ladder

* the body is the cell's R1, so the far head starts at the link end
rbody_gap body_near body_far 1m

* LINK head: the same ladder and stack, then the LINK line on m3 to the row port
xfar f_li body_far head_ladder
rfar_mcon f_li f3 mrcl1 m=25
rfar_via1 f3 f4 mrcvia m=30
rfar_via2 f4 ROW mrcvia2 m=12
.ends link_series

* One link head from its li plate to the body's edge: six rows of five poly contacts at 0.34 um
* pitch in a 1.69 um wide poly pad. Current reaches a far row through the poly between rows, so
* the rows are a ladder, not 30 contacts in parallel. The first row's edge is 0.05 um from the
* body, taken at the body's 0.4 um width.
.subckt head_ladder LI BODY
rrow0 LI p0 mrcp1 m=5
rrow1 LI p1 mrcp1 m=5
rrow2 LI p2 mrcp1 m=5
rrow3 LI p3 mrcp1 m=5
rrow4 LI p4 mrcp1 m=5
rrow5 LI p5 mrcp1 m=5
xpoly01 p1 p0 sky130_fd_pr__res_generic_po w=1.69 l=0.34
xpoly12 p2 p1 sky130_fd_pr__res_generic_po w=1.69 l=0.34
xpoly23 p3 p2 sky130_fd_pr__res_generic_po w=1.69 l=0.34
xpoly34 p4 p3 sky130_fd_pr__res_generic_po w=1.69 l=0.34
xpoly45 p5 p4 sky130_fd_pr__res_generic_po w=1.69 l=0.34
xgap p0 BODY sky130_fd_pr__res_generic_po w=0.4 l=0.05
.ends head_ladder

* p-well side of one column's program path, between the SL driver and the column's SL line.
* Only the selected cell of a column conducts, so its tap and p-well spreading are carried once
* a column. The p-well spreading is the kit's isolated p-well sheet (rspwres, with the
* temperature terms of its res_iso_pw) over a third of the 0.3 um source, across the 6 um butted
* edge: uniform injection into the junction, which overstates it where the current crowds to
* the butted edge. The tap is three columns of 17 p+ contacts, the first 0.13 um from the
* butted edge and the next two 0.34 um further on, through the HV p+ sheet between them.
.subckt well_series DRIVER WELL
rspread WELL e r={rspwres * (0.3 / 3) / 6 * (1 + 3.531e-3 * (temper - 30) + 7.238e-6 * (temper - 30) * (temper - 30))}
rtap_sheet1 e c1 rpdiff_v5 w=6 l=0.215
rtap_sheet2 c1 c2 rpdiff_v5 w=6 l=0.34
rtap_sheet3 c2 c3 rpdiff_v5 w=6 l=0.34
rtap1 c1 tli mrcp m=17
rtap2 c2 tli mrcp m=17
rtap3 c3 tli mrcp m=17
rtap_mcon tli t1 mrcl1 m=32
rtap_via1 t1 DRIVER mrcvia m=54
.ends well_series
