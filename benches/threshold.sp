read and verify thresholds of a cell read from power-down
* The link of row 0 in column 0 is searched on a log scale, each trial a full read from
* power-down at tap 1. The read threshold is searched with the fifteen neighbours of row 0
* unblown and then open, and both results are printed under one name.
.param rf_row0=7000 rf_row1=50.44 nb_row0=50.44 nb_row1=50.44
.param vsel_level=0 tap0_level=1 tap1_level=0 tap2_level=0
.include $ROOT/benches/column_fixture.inc
.include $ROOT/benches/read_sequence.inc

.tran 5n 600n
.control
set num_threads=1
save v(q0) v(vddc)
run
let vh = v(vddc)[length(v(vddc)) - 1] / 2
set vhalf = $&vh

* Each run makes a new plot, so the search keeps its state in variables, not vectors.
* Searches: 0 read with unblown neighbours, 1 read with open neighbours, 2 verify
foreach search 0 1 2
    if $search eq 2
        let level = 2 * $vhalf
        alter @vvsel[dc] = $&level
        set low = 6000
        set high = 40000
    else
        alter @vvsel[dc] = 0
        set low = 2000
        set high = 30000
    end
    set neighbour = 0.001
    if $search eq 1
        set neighbour = 1e6
    end
    foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        alter @rgn{$c}r0[resistance] = $neighbour
    end

    * Bisect on a log scale; both outcomes must have been seen
    set ones = 0
    set zeros = 0
    repeat 7
        let trial = sqrt($low * $high)
        set trial = $&trial
        let gap = $trial - 50.44
        alter @rgap0[resistance] = $&gap
        run
        meas tran q_read find v(q0) at=590n
        if q_read gt $vhalf
            set high = $trial
            let count = $ones + 1
            set ones = $&count
        else
            set low = $trial
            let count = $zeros + 1
            set zeros = $&count
        end
    end
    let threshold_kohm = sqrt($low * $high) / 1000
    echo "threshold: search $search ended between $low and $high Ohm"
    if $ones eq 0 | $zeros eq 0
        echo "threshold: search $search never changed its decision, so no figure"
    else
        if $search eq 2
            echo "rth_verify_kohm = $&threshold_kohm"
        else
            echo "rth_read_kohm = $&threshold_kohm"
        end
    end
end
.endc
.end
