column read of an unblown cell
.param rf_row0=50.44 rf_row1=50.44 nb_row0=50.44 nb_row1=50.44
.param vsel_level=0 tap0_level=1 tap1_level=1 tap2_level=1
.include $ROOT/benches/column_fixture.inc
.include $ROOT/benches/read_sequence.inc

.tran 5n 800n
.control
set num_threads=1
save v(xsc.xbits.xcell0.N1) v(wwlb0) v(xsc.bl) v(q0) v(saen) v(vref)
run

* Link current of row 0 while the load is on
let ilink = (v(xsc.xbits.xcell0.N1) - v(wwlb0)) / 50.44
meas tran ilink_max max ilink from=450n to=600n
meas tran vbl_end find v(xsc.bl) at=590n
meas tran vwwlb_end find v(wwlb0) at=590n
let iread_unblown_ua = ilink_max * 1e6
echo "iread_unblown_ua = $&iread_unblown_ua"
.endc
.end
