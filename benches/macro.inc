* Whole macro, for a bench that adds its own logic

.include $ROOT/spice/link_series.spice
.include $ROOT/spice/bit_column.spice
.include $ROOT/spice/sense_column.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/achene_trim.spice

* Bitline capacitance added to every column, 0 unless a bench row sets it
.param cbl_added=0

* macro
xdut en fast vsel pcg load hold prog tap0 tap1 tap2 row0 row1 row2 row3 row4 row5 row6 row7 row8
+ row9 row10 row11 row12 row13 row14 row15 row16 whi0 whi1 whi2 whi3 whi4 whi5 whi6 whi7 whi8 whi9
+ whi10 whi11 whi12 whi13 whi14 whi15 whi16 slen0 slen1 slen2 slen3 slen4 slen5 slen6 slen7 slen8
+ slen9 slen10 slen11 slen12 slen13 slen14 qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qc12
+ qc13 qc14 qc15 qc16 vddr vpp vddc 0 achene_trim cbl_added={cbl_added}
