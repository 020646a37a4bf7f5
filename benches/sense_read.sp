normal-read threshold of the sense column alone, read from power-down
* The column first calibrates its SAEN tap as a wake does, against an unblown link and a 12 kOhm
* link in row 0: the first tap that reads both correctly, plus one, at most 7. The link of row 0
* is then searched on a log scale at that tap, each trial a full read from power-down.
* Controls arrive at read-domain levels through 1 kOhm, about an up-shifter's output, with 2 ns
* edges. SAEN comes from its own delay line, the next stage of TRIP.
.param rgap_row0=7000
.include $ROOT/build/xschem/saen_delay.spice
.include $ROOT/spice/link_series.spice

* supplies, VPP tied to the read supply outside program mode
vddr vddr 0 pwl(0 0 50n {vdd})
vpp vpp 0 pwl(0 0 50n {vdd})
vddc vddc 0 pwl(0 0 50n {vcore})

* EN and FAST one cycle ahead of the launch at 400 ns, then PCG, LOAD and row 0
ven en_s 0 pwl(0 0 300n 0 302n {vdd} 700n {vdd} 702n 0)
ren en_s en 1k
vfast fast_s 0 pwl(0 0 300n 0 302n {vdd} 400n {vdd} 402n 0)
rfast fast_s fast 1k
vpcg pcg_s 0 pwl(0 0 400n 0 402n {vdd} 450n {vdd} 452n 0)
rpcg pcg_s pcg 1k
vload load_s 0 pwl(0 0 450n 0 452n {vdd} 600n {vdd} 602n 0)
rload load_s load 1k
vrwl0 rwl0_s 0 pwl(0 0 400n 0 410n {vdd} 600n {vdd} 610n 0)
rrwl0 rwl0_s rwl0 500
vlow low_s 0 0
rprog low_s prog 1k
rvsel low_s vsel 1k
rsl low_s sl 100

* SAEN delay taps, set by the calibration below
vtap0 tap0_s 0 0
rtap0 tap0_s tap0 1k
vtap1 tap1_s 0 0
rtap1 tap1_s tap1 1k
vtap2 tap2_s 0 0
rtap2 tap2_s tap2 1k
xsaen trip tap0 tap1 tap2 en 0 saen vddr 0 saen_delay

* Unselected read word lines held by their drivers' pull-downs
rrwl1 low_s rwl1 500
rrwl2 low_s rwl2 500
rrwl3 low_s rwl3 500
rrwl4 low_s rwl4 500
rrwl5 low_s rwl5 500
rrwl6 low_s rwl6 500
rrwl7 low_s rwl7 500
rrwl8 low_s rwl8 500
rrwl9 low_s rwl9 500
rrwl10 low_s rwl10 500
rrwl11 low_s rwl11 500
rrwl12 low_s rwl12 500
rrwl13 low_s rwl13 500
rrwl14 low_s rwl14 500
rrwl15 low_s rwl15 500
rrwl16 low_s rwl16 500

* Link path and programmed part of row 0's link, then every row line through its WWLb read
* pull-down
xpath0 link0 path0 link_series
rgap0 path0 wwlb0 {rgap_row0}
rwwlb0 wwlb0 0 50
rwwlb1 link1 0 50
rwwlb2 link2 0 50
rwwlb3 link3 0 50
rwwlb4 link4 0 50
rwwlb5 link5 0 50
rwwlb6 link6 0 50
rwwlb7 link7 0 50
rwwlb8 link8 0 50
rwwlb9 link9 0 50
rwwlb10 link10 0 50
rwwlb11 link11 0 50
rwwlb12 link12 0 50
rwwlb13 link13 0 50
rwwlb14 link14 0 50
rwwlb15 link15 0 50
rwwlb16 link16 0 50

* Output into the core buffer that receives it, and that buffer's estimated load
xrx q 0 0 vddc vddc qc sky130_fd_sc_hd__buf_1
cqc qc 0 5f

* the drawn column
xdut bl rbl sl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14
+ rwl15 rwl16 link0 link1 link2 link3 link4 link5 link6 link7 link8 link9 link10 link11 link12
+ link13 link14 link15 link16 pcg load en prog fast vsel saen vref trip q vddr vpp vddc 0 sense_column

.options klu method=gear
.tran 5n 650n
.control
set num_threads=1
save q vddc vddr
run
let vh = v(vddc)[length(v(vddc)) - 1] / 2
set vhalf = $&vh
let vr = v(vddr)[length(v(vddr)) - 1]
set vread = $&vr

* Calibrate: keep the first tap that reads the unblown link as 0 and 12 kOhm as 1, plus one
set chosen = -1
foreach tap 0 1 2 3 4 5 6 7
    if $chosen lt 0
        let bit2 = $tap ge 4
        let bit1 = ($tap - 4 * bit2) ge 2
        let bit0 = $tap - 4 * bit2 - 2 * bit1
        let level = bit0 * $vread
        alter @vtap0[dc] = $&level
        let level = bit1 * $vread
        alter @vtap1[dc] = $&level
        let level = bit2 * $vread
        alter @vtap2[dc] = $&level
        alter @rgap0[resistance] = 0.001
        run
        meas tran q_unblown find v(q) at=590n
        set unblown_read = $&q_unblown
        alter @rgap0[resistance] = 11949.56
        run
        meas tran q_blown find v(q) at=590n
        if $unblown_read lt $vhalf & q_blown gt $vhalf
            let next = $tap + 1
            if next gt 7
                let next = 7
            end
            set chosen = $&next
        end
    end
end
if $chosen lt 0
    echo "sense_read: no tap read both reference links correctly, so no figure"
    set chosen = 7
    set calibrated = 0
else
    set calibrated = 1
end
echo "sense_read: calibrated tap $chosen"
let bit2 = $chosen ge 4
let bit1 = ($chosen - 4 * bit2) ge 2
let bit0 = $chosen - 4 * bit2 - 2 * bit1
let level = bit0 * $vread
alter @vtap0[dc] = $&level
let level = bit1 * $vread
alter @vtap1[dc] = $&level
let level = bit2 * $vread
alter @vtap2[dc] = $&level

* Bisect on a log scale; both outcomes must have been seen
set low = 2000
set high = 30000
set ones = 0
set zeros = 0
repeat 8
    let trial = sqrt($low * $high)
    set trial = $&trial
    let gap = $trial - 50.44
    alter @rgap0[resistance] = $&gap
    run
    meas tran q_read find v(q) at=590n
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
echo "sense_read: search ended between $low and $high Ohm"
if $ones eq 0 | $zeros eq 0
    echo "sense_read: the search never changed its decision, so no figure"
else if $calibrated eq 0
    echo "sense_read: calibration failed, so no figure"
else
    echo "rth_read_kohm = $&threshold_kohm"
end
.endc
.end
