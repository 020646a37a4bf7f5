read decisions at fixed links over the fuse tails
* The link of row 0 in column 0 is set to each value in turn, each trial a full read from
* power-down at tap 1 with the fifteen neighbours of row 0 unblown. 3000 Ohm ends the unblown
* tail and starts the blown one, so it is read once.
.param rf_row0=50.44 rf_row1=50.44 nb_row0=50.44 nb_row1=50.44
.param vsel_level=0 tap0_level=1 tap1_level=0 tap2_level=0
.include $ROOT/benches/column_fixture.inc
.include $ROOT/benches/read_sequence.inc

* Skip devices whose terminals have not moved, as the threshold bench does
.options bypass=1

.tran 5n 350n
.control
set num_threads=1
save v(q0) v(vddc) v(vddr) v(saen) v(bl0) v(vref)

* Names are the link in Ohm, with p for the decimal point
foreach name 50p44 100 200 500 1000 2000 3000 4000 5000 6000 7000 8000 9000 10000 12000 15000 20000
    * Set the programmed part, the drawn 50.44 Ohm less, never below 1 mOhm
    if $name eq 50p44
        set gap = 0.001
    else
        let gap = $name - 50.44
        set gap = $&gap
    end
    alter @rgap0[resistance] = $gap
    run

    * Decide the bit from the latch output, captured as the sequencer does
    let vcore_half = v(vddc)[length(v(vddc)) - 1] / 2
    let vread_half = v(vddr)[length(v(vddr)) - 1] / 2
    meas tran q_read find v(q0) at=340n
    let settled = abs(q_read - vcore_half) gt 0.8 * vcore_half
    let bit = q_read gt vcore_half

    * Bitline and VREF when SAEN fires
    meas tran t_saen when v(saen)=$&vread_half rise=1 from=150n
    meas tran bl_saen find v(bl0) at=t_saen
    meas tran vref_saen find v(vref) at=t_saen
    let bl_mv = bl_saen * 1000
    let vref_mv = vref_saen * 1000

    * A latch output away from both rails gives no decision, so its row fails
    if settled
        echo "tail_sweep: $name Ohm read $&bit, bitline $&bl_mv mV and VREF $&vref_mv mV at SAEN"
        echo "read_r$name = $&bit"
    else
        echo "tail_sweep: $name Ohm left the latch output at $&q_read V, no decision"
    end
    echo "bl_r{$name}_mv = $&bl_mv"
    echo "vref_r{$name}_mv = $&vref_mv"
end
.endc
.end
