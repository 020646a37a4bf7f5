column read of an unblown cell, from power-down and right after a blown cell
.param rf_row0=50.44 rf_row1=100k nb_row0=50.44 nb_row1=50.44
.include $ROOT/benches/column_fixture.inc

* Supplies at their levels from the operating point on, with EN low, as in the other fixture benches
vddr vddr 0 {vdd}
vpp vpp 0 {vdd}
vddc vddc 0 {vcore}

* Three reads at the sequencer's timing, 1 ns edges through 100 Ohm: row 0 from power-down, then
* row 1 (100 kOhm) and row 0 again, each launched one cycle after the capture edge of the read
* before, with every row off and PCG high in that cycle
ven en_s 0 pwl(0 0 50n 0 51n {vcore} 1050n {vcore} 1051n 0)
ren en_s en_c 100
vfast fast_s 0 pwl(0 0 50n 0 51n {vcore} 150n {vcore} 151n 0)
rfast fast_s fast_c 100
vpcg pcg_s 0 pwl(0 0 150n 0 151n {vcore} 200n {vcore} 201n 0 350n 0 351n {vcore} 500n {vcore} 501n 0
+ 650n 0 651n {vcore} 800n {vcore} 801n 0)
rpcg pcg_s pcg_c 100
vload load_s 0 pwl(0 0 200n 0 201n {vcore} 350n {vcore} 351n 0 500n 0 501n {vcore} 650n {vcore} 651n 0
+ 800n 0 801n {vcore} 950n {vcore} 951n 0)
rload load_s load_c 100
vsel0 sel0_s 0 pwl(0 0 150n 0 151n {vcore} 350n {vcore} 351n 0 750n 0 751n {vcore} 950n {vcore} 951n 0)
rsel0 sel0_s sel0_c 100
vsel1 sel1_s 0 pwl(0 0 450n 0 451n {vcore} 650n {vcore} 651n 0)
rsel1 sel1_s sel1_c 100
vvsel vsel_s 0 0
rvsel vsel_s vsel_c 100
vtap0 tap0_s 0 {vcore}
rtap0 tap0_s tap0_c 100
vtap1 tap1_s 0 {vcore}
rtap1 tap1_s tap1_c 100
vtap2 tap2_s 0 {vcore}
rtap2 tap2_s tap2_c 100

* Skip devices whose terminals have not moved, as the threshold bench does. The peak read current
* at tt moved by less than 0.1 % (design notes, "The read sequence 250 ns earlier").
.options bypass=1

.tran 5n 1000n
.control
set num_threads=1
save @rgap0[i] v(saen) v(bl0)
run

* Peak current of the row 0 link over each of its reads, latch kickback at SAEN included. It is
* taken from rgap0, the link's programmed part in series with it, because the drawn column's
* devices are renumbered by extraction; the link end between them carries only its wiring
* capacitance.
let ilink = abs(@rgap0[i])
meas tran ilink_first max ilink from=50n to=350n
meas tran ilink_after_blown max ilink from=750n to=1000n
meas tran bl_at_capture find v(bl0) at=650n
meas tran bl_at_launch find v(bl0) at=750n
let iread_first_ua = ilink_first * 1e6
let iread_after_blown_ua = ilink_after_blown * 1e6
echo "column_read: row 0 from power-down $&iread_first_ua uA, after row 1 $&iread_after_blown_ua uA (bitline at $&bl_at_capture V at row 1's capture, $&bl_at_launch V at the launch)"
let iread_unblown_ua = max(ilink_first, ilink_after_blown) * 1e6
echo "iread_unblown_ua = $&iread_unblown_ua"
.endc
.end
