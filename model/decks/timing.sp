* SAEN time at each delay tap
* The replica bitline and the delay line see the same controls as the bitline, and SAEN drives
* one latch.
xrep pcg load en trip vddr vpp 0 rbl replica_bl
xdelay trip tap0 tap1 tap2 en saen vddr 0 saen_delay
xlatch vref vref saen q qb vddr 0 sa_latch
vref vref 0 @VREF@

* supplies and controls
vddr vddr 0 pwl(0 0 50n {vdd})
vpp vpp 0 pwl(0 0 50n {vdd})
ven en_s 0 pwl(0 0 300n 0 302n {vdd})
ren en_s en 1k
vpcg pcg_s 0 pwl(0 0 400n 0 402n {vdd} 450n {vdd} 452n 0)
rpcg pcg_s pcg 1k
vload load_s 0 pwl(0 0 450n 0 452n {vdd})
rload load_s load 1k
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
