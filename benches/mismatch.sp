column reads under mismatch, fuses at 500 Ohm and 12 kOhm
* Row 0 holds 500 Ohm links and row 1 holds 12 kOhm links in every column. Row 0 is read
* first, then row 1, both at the calibrated tap 1, and each column's latch is checked.
.param rf_row0=500 rf_row1=12k nb_row0=500 nb_row1=12k
.param vsel_level=0 tap0_level=1 tap1_level=0 tap2_level=0
.include $ROOT/benches/column_fixture.inc

* Supplies, VPP tied to the read supply outside program mode. They stand at their levels from
* the operating point on, with EN low, so each sample starts in power-down without a supply ramp.
vddr vddr 0 {vdd}
vpp vpp 0 {vdd}
vddc vddc 0 {vcore}

* EN and FAST one cycle ahead, then reads launched at 150 ns (row 0) and 350 ns (row 1)
ven en_s 0 pwl(0 0 50n 0 51n {vcore} 650n {vcore} 651n 0)
ren en_s en_c 100
vfast fast_s 0 pwl(0 0 50n 0 51n {vcore} 150n {vcore} 151n 0)
rfast fast_s fast_c 100
vpcg pcg_s 0 pwl(0 0 150n 0 151n {vcore} 200n {vcore} 201n 0 350n 0 351n {vcore} 400n {vcore} 401n 0)
rpcg pcg_s pcg_c 100
vload load_s 0 pwl(0 0 200n 0 201n {vcore} 350n {vcore} 351n 0 400n 0 401n {vcore} 550n {vcore} 551n 0)
rload load_s load_c 100
vsel0 sel0_s 0 pwl(0 0 150n 0 151n {vcore} 350n {vcore} 351n 0)
rsel0 sel0_s sel0_c 100
vsel1 sel1_s 0 pwl(0 0 350n 0 351n {vcore} 550n {vcore} 551n 0)
rsel1 sel1_s sel1_c 100
vvsel vsel_s 0 0
rvsel vsel_s vsel_c 100
vtap0 tap0_s 0 {tap0_level*vcore}
rtap0 tap0_s tap0_c 100
vtap1 tap1_s 0 {tap1_level*vcore}
rtap1 tap1_s tap1_c 100
vtap2 tap2_s 0 {tap2_level*vcore}
rtap2 tap2_s tap2_c 100

* Skip devices whose terminals have not moved. All 30 samples at ss made the same decisions
* without it, with margins within 0.05 mV (design notes).
.options bypass=1

.tran 5n 600n
.control
set num_threads=1
save vddr vddc vref saen bl0 q0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ lq1 lq2 lq3 lq4 lq5 lq6 lq7 lq8 lq9 lq10 lq11 lq12 lq13 lq14 lq15
run
let vhigh = v(vddr)[length(v(vddr)) - 1] / 2
* column 0 is the drawn sense column: its latch is read at its port Q, after the down-shifter
let vhigh_core = v(vddc)[length(v(vddc)) - 1] / 2

* Check each latch before the next precharge, and the bitline margin at SAEN
let read_errors = 0
let margin_mv = 1e3
foreach read 0 1
    if $read eq 0
        let t_check = 340n
        meas tran t_saen when v(saen)=$&vhigh rise=1 from=200n
    else
        let t_check = 540n
        meas tran t_saen when v(saen)=$&vhigh rise=1 from=400n
    end
    meas tran vref_at find v(vref) at=$&t_saen
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        if $column eq 0
            meas tran bl_at find v(bl0) at=$&t_saen
            meas tran q_at find v(q0) at=$&t_check
            let decided = q_at gt vhigh_core
        else
            meas tran bl_at find v(bl$column) at=$&t_saen
            meas tran q_at find v(lq$column) at=$&t_check
            let decided = q_at gt vhigh
        end
        if decided ne $read
            let read_errors = read_errors + 1
        end
        let margin = (bl_at - vref_at) * 1e3
        if $read eq 0
            let margin = -margin
        end
        if margin lt margin_mv
            let margin_mv = margin
        end
    end
end
echo "read_errors = $&read_errors"
echo "margin_mv = $&margin_mv"
.endc
.end
