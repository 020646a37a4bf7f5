* Program path parts that extraction drops
*
* Each part is one resistor whose value is the network of the drawn contacts, stacks and sheets,
* written with the kit's own corner parameters (contact resistances, sheet resistances, width
* biases) and temperature coefficients, so that it follows the resistor corner and temperature
* as the kit's elements do in ngspice. Counts are the drawn cell's in layout/sense_column.tcl
* (fuse_cell, cell_half, link_head).
*
* One element a part keeps the whole-macro netlist small: the same network as separate kit
* elements (commit 962a5e8) put 24 nodes into each of the 224 row ports. Its temperature terms
* are exact for resistors in series: a series string of resistors Ri, each with coefficients
* ai and bi about TNOM, is one resistor sum(Ri) with tc1 = sum(Ri ai) / sum(Ri) and
* tc2 = sum(Ri bi) / sum(Ri). A ladder of contacts q and sheet r is split into its contact and
* sheet shares by Euler's theorem (the ladder is homogeneous of degree 1 in q and r), exact at
* TNOM and to first order in the shift of q / r elsewhere. No expression holds temper, which
* ngspice would evaluate at every iteration. The kit's contact and sheet models give tref 30,
* which ngspice ignores, so they take TNOM (27 C) as here.

* Two resistances in parallel
.func par(a, b) {a * b / (a + b)}
* Six rows of contacts, q each, with r of poly between neighbouring rows, seen from the first
* row: a far row is reached through the rows before it
.func ladder6(q, r) {par(q, r + par(q, r + par(q, r + par(q, r + par(q, r + q)))))}
* Three columns of tap contacts, q each, with r of p+ between neighbouring columns
.func ladder3(q, r) {par(q, r + par(q, r + q))}
* Poly sheet across width w and length l, as the kit's res_generic_po computes it
.func poly(w, l) {sw_rp1 * l / (w - 1e6 * (sw_polycd * 4 - poly_dw))}

* Link path of one cell, from MN1's source diffusion to the row port, without the marked body
* (the cell's R1). It sits at the row port beside the programmed part and carries the read
* current too. Terms:
* - sources: MN1's two sources in parallel, each 17 n+ contacts in one column, then 16 mcons,
*   36 via1 and 15 via2 to the N1 plate;
* - each head's stack: 25 mcons, 30 via1 and 12 via2 between its li and metal 3;
* - each head: six rows of five poly contacts at 0.34 um pitch in a 1.69 um wide pad, and the
*   0.05 um of poly between the body and the first row, taken at the body's 0.4 um width.
* The metal plates and straps between the stacks add under 0.2 Ohm and are left out.
.subckt link_series LINK ROW
.param q = {rcp1 / 5}
.param r = {poly(1.69, 0.34)}
.param qshare = {(ladder6(q * 1.0001, r) - ladder6(q, r)) / 0.0001}
.param rpc = {2 * qshare}
.param rpo = {2 * (ladder6(q, r) - qshare + poly(0.4, 0.05))}
.param rn = {rcn / 34}
.param rl = {rcl1 * (1 / 32 + 2 / 25)}
.param rv1 = {rcvia * (1 / 72 + 2 / 30)}
.param rv2 = {rcvia2 * (1 / 30 + 2 / 12)}
.param rsum = {rpc + rpo + rn + rl + rv1 + rv2}
rpath LINK ROW r={rsum}
+ tc1={(rpc * tc1rcgp + rpo * tc1rsgpu + rn * tc1rcn + rl * tc1rcl1 + rv1 * tc1rvia + rv2 * tc1rvia2) / rsum}
+ tc2={(rpc * tc2rcgp + rpo * tc2rsgpu + rn * tc2rcn + rl * tc2rcl1 + rv1 * tc2rvia + rv2 * tc2rvia2) / rsum}
.ends link_series

* One of MN1's two p-well paths, between an SL line at the cell's row and the cell's p-well. Each
* of MN1's sources has a p+ tap butted on its outside, with its own SL line. Terms:
* - p-well spreading: the kit's isolated p-well sheet (rspwres, with the temperature terms of
*   its res_iso_pw, a = 3.531e-3 and b = 7.238e-6 about 30 C, moved here to TNOM) over a third
*   of the 0.3 um source, across the 6 um butted edge. This is uniform injection into the
*   junction, which overstates it where the current crowds to the butted edge;
* - the tap: three columns of 17 p+ contacts, the first 0.215 um of HV p+ sheet from the butted
*   edge and the next two 0.34 um further on;
* - the tap's 32 mcons and 36 via1 onto its SL line.
.subckt tap_series LINE WELL
.param k = {1 - 3 * 3.531e-3 + 9 * 7.238e-6}
.param rw = {rspwres * (0.3 / 3) / 6 * k}
.param q = {rcp / 17}
.param r = {0.97 * sw_rdp * 0.34 / 6}
.param qshare = {(ladder3(q * 1.0001, r) - ladder3(q, r)) / 0.0001}
.param rpc = {qshare}
.param rsh = {ladder3(q, r) - qshare + 0.97 * sw_rdp * 0.215 / 6}
.param rl = {rcl1 / 32}
.param rv1 = {rcvia / 36}
.param rsum = {rw + rpc + rsh + rl + rv1}
rpath WELL LINE r={rsum}
+ tc1={(rw * (3.531e-3 - 6 * 7.238e-6) / k + rpc * tc1rcp + rsh * tc1rsp_h + rl * tc1rcl1 + rv1 * tc1rvia) / rsum}
+ tc2={(rw * 7.238e-6 / k + rpc * tc2rcp + rsh * tc2rsp_h + rl * tc2rcl1 + rv1 * tc2rvia) / rsum}
.ends tap_series

* p-well side of one cell with both its taps on one node, for a level that carries SL as one
* node a column: only the selected cell conducts, so the part sits once between the column's SL
* driver and its SL line
.subckt well_series DRIVER WELL
xouter DRIVER WELL tap_series
xinner DRIVER WELL tap_series
.ends well_series

* SL lines of the drawn column, kit metal elements so that they follow the corner and
* temperature. The outer line is 2.0 um of metal 2 over the outer taps with 0.59 um of metal 1
* under it in the array, joined at every tap by its via1; the inner line is 0.88 um of metal 2
* over the inner taps, where RWL crosses on metal 1. The two meet only on the column's bus.

* From the column's SL port along its 0.4 um metal 3 bus track (5.79 um to the inner line, 4.21
* um on to the outer), through 2 and 5 via2 onto the lines, and 16.51 um up each line to row 0's
* taps
.subckt sl_feed PORT OUTER INNER
rtrack_inner PORT track_inner sky130_fd_pr__res_generic_m3 w=0.4 l=5.79
rtrack_outer track_inner track_outer sky130_fd_pr__res_generic_m3 w=0.4 l=4.21
rvia_inner track_inner riser_inner r={rcvia2 / 2} tc1={tc1rvia2} tc2={tc2rvia2}
rvia_outer track_outer riser_outer r={rcvia2 / 5} tc1={tc1rvia2} tc2={tc2rvia2}
rriser_inner riser_inner INNER sky130_fd_pr__res_generic_m2 w=0.88 l=16.51
rriser_outer riser_outer OUTER sky130_fd_pr__res_generic_m2 w=2.0 l=16.51
.ends sl_feed

* One row pitch, 8.03 um, of each line
.subckt sl_outer_pitch LOWER UPPER
rmetal2 LOWER UPPER sky130_fd_pr__res_generic_m2 w=2.0 l=8.03
rmetal1 LOWER UPPER sky130_fd_pr__res_generic_m1 w=0.59 l=8.03
.ends sl_outer_pitch

.subckt sl_inner_pitch LOWER UPPER
rmetal2 LOWER UPPER sky130_fd_pr__res_generic_m2 w=0.88 l=8.03
.ends sl_inner_pitch
