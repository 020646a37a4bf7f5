column read of an unblown cell
.param rf_row0=50.44 rf_row1=50.44 nb_row0=50.44 nb_row1=50.44
.param vsel_level=0 tap0_level=1 tap1_level=1 tap2_level=1
.include $ROOT/benches/column_fixture.inc
.include $ROOT/benches/read_sequence.inc

* Skip devices whose terminals have not moved, as the threshold bench does. The peak read current
* at tt moved by less than 0.1 % (design notes, "The read sequence 250 ns earlier").
.options bypass=1

.tran 5n 550n
.control
set num_threads=1
save @rgap0[i] v(saen)
run

* Peak current of the row 0 link over the whole read, EN high from 50 to 450 ns, latch kickback
* at SAEN included. It is taken from rgap0, the link's programmed part in series with it, because
* the drawn column's devices are renumbered by extraction; the link end between them carries only
* its wiring capacitance.
let ilink = abs(@rgap0[i])
meas tran ilink_max max ilink from=50n to=500n
meas tran ilink_before_saen max ilink from=50n to=220n
meas tran t_saen when v(saen)=1.5 rise=1 from=200n
let iread_unblown_ua = ilink_max * 1e6
let ibefore_ua = ilink_before_saen * 1e6
echo "column_read: SAEN at $&t_saen s, link current before 220 ns $&ibefore_ua uA"
echo "iread_unblown_ua = $&iread_unblown_ua"
.endc
.end
