* SAEN time at each delay tap
* The replica bitline and the delay line see the same controls as the bitline, and SAEN drives
* one latch.
xrep pcg load en trip vddr vpp 0 rbl replica_bl
xdelay trip tap0 tap1 tap2 en 0 saen vddr 0 saen_delay
xlatch vref vref saen q qb vddr 0 sa_latch
vref vref 0 @VREF@

* supplies and controls
.include @DECKS@/read_controls.inc
vtap0 tap0_s 0 0
rtap0 tap0_s tap0 1k
vtap1 tap1_s 0 0
rtap1 tap1_s tap1 1k
vtap2 tap2_s 0 0
rtap2 tap2_s tap2 1k

.options klu method=gear
.tran 0.1n 650n
.control
set num_threads=1
save saen
let high = @VDD@
let half = @VDD@ / 2
foreach tap 0 1 2 3 4 5 6 7
    let bit2 = $tap ge 4
    let bit1 = ($tap - 4 * bit2) ge 2
    let bit0 = $tap - 4 * bit2 - 2 * bit1
    let level = bit0 * high
    alter @vtap0[dc] = $&level
    let level = bit1 * high
    alter @vtap1[dc] = $&level
    let level = bit2 * high
    alter @vtap2[dc] = $&level
    run
    meas tran t_saen when v(saen)=$&half rise=1 from=450n
    echo "t_saen$tap = $&t_saen"
    destroy
end
.endc
.end
