read and verify thresholds of a cell read from power-down
* The link of row 0 in column 0 is searched on a log scale, each trial a full read from
* power-down at tap 1. The read threshold is searched with the fifteen neighbours of row 0
* unblown and then open, and both results are printed under one name. The verify threshold is
* searched with VPP at the read supply and then at the program supply, where the byte program
* loop makes its verify reads, and both are printed under one name too.
.param rf_row0=7000 rf_row1=50.44 nb_row0=50.44 nb_row1=50.44
.param vsel_level=0 tap0_level=1 tap1_level=0 tap2_level=0
.include $ROOT/benches/column_fixture.inc
.include $ROOT/benches/read_sequence.inc
.csparam vpp_program = {vpp}

* Skip devices whose terminals have not moved. Every trial decided the same without bypass at
* tt, ff and ss (design notes).
.options bypass=1

.tran 5n 350n
.control
set num_threads=1
save v(q0) v(vddc)

* Each run makes a new plot, so the search keeps its state in variables, not vectors.
* Searches: 0 read with unblown neighbours, 1 read with open neighbours, 2 verify, 3 verify with
* VPP at the program supply and VDDR still at the read supply.
* Search 0 bisects 5 to 10 kOhm in 5 trials (last bracket 2.2 %): the CI runs read 5.6 to
* 7.7 kOhm at every corner and temperature, and a threshold outside 5 to 10 kOhm fails its row
* anyway. The others start from its result: open neighbours raised it by 2 to 5 % at tt and
* ff, so search 1 takes 0.98 to 1.1 times it in 3 trials (1.5 %); verify over read was 2.2 to
* 2.5 at every corner (CI run of 6e820f8), so search 2 takes 2.1 to 2.65 times it in 4 trials
* (1.5 %). A search that never sees both outcomes prints no figure, so its row fails.
set vhalf = 0
set th0 = 0
set th2 = 0
let level = @vpp[dc]
set vpp_read = $&level
foreach search 0 1 2 3
    set trials = 5
    if $search eq 0
        alter @vvsel[dc] = 0
        set low = 5000
        set high = 10000
    end
    if $search eq 1
        alter @vvsel[dc] = 0
        let bound = $th0 * 0.98
        set low = $&bound
        let bound = $th0 * 1.1
        set high = $&bound
        set trials = 3
    end
    if $search eq 2
        let level = 2 * $vhalf
        alter @vvsel[dc] = $&level
        let bound = $th0 * 2.1
        set low = $&bound
        let bound = $th0 * 2.65
        set high = $&bound
        set trials = 4
    end
    * Only drivers held at 0 V and the deep n-well see VPP, so 0.96 to 1.04 times search 2 (1 %)
    if $search eq 3
        let bound = $th2 * 0.96
        set low = $&bound
        let bound = $th2 * 1.04
        set high = $&bound
        set trials = 3
        * skip without a verify figure at the read supply
        if $th2 eq 0
            set trials = 0
        end
        let level = 2 * $vhalf
        alter @vvsel[dc] = $&level
        alter @vpp[dc] = $&vpp_program
        echo "threshold: search 3 with VPP at $&vpp_program V"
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
    * repeat takes a literal count, so trials beyond this search's count are skipped
    set done = 0
    repeat 5
        if $done lt $trials
            let trial = sqrt($low * $high)
            set trial = $&trial
            let gap = $trial - 50.44
            alter @rgap0[resistance] = $&gap
            run
            let vh = v(vddc)[length(v(vddc)) - 1] / 2
            set vhalf = $&vh
            meas tran q_read find v(q0) at=340n
            if q_read gt $vhalf
                set high = $trial
                set bit = 1
                let count = $ones + 1
                set ones = $&count
            else
                set low = $trial
                set bit = 0
                let count = $zeros + 1
                set zeros = $&count
            end
            let count = $done + 1
            set done = $&count
            echo "threshold: search $search trial $done at $trial Ohm read $bit"
        end
    end
    let threshold = sqrt($low * $high)
    let threshold_kohm = threshold / 1000
    if $search eq 0
        set th0 = $&threshold
    end
    echo "threshold: search $search ended between $low and $high Ohm"
    if $ones eq 0 | $zeros eq 0
        echo "threshold: search $search never changed its decision, so no figure"
    else
        if $search eq 2
            set th2 = $&threshold
        end
        if $search ge 2
            echo "rth_verify_kohm = $&threshold_kohm"
        else
            echo "rth_read_kohm = $&threshold_kohm"
        end
    end
end
alter @vpp[dc] = $vpp_read
.endc
.end
