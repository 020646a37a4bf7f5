* Latch decision with the impedances of its two inputs
* INP comes from a source of the bitline's resistance and capacitance at the threshold, INN from
* the divider itself. SAEN rises at 20 ns and Q is read at 70 ns.
xlatch inp vref saen q qb vddr 0 sa_latch
xdiv en 0 0 vref vddr 0 vref_divider
cq q 0 5f
cqb qb 0 5f
vinp inp_s 0 @VREF@
rinp inp_s inp @RSOURCE@
cinp inp 0 @CBITLINE@
vddr vddr 0 {vdd}
ven en 0 {vdd}
vsaen saen_s 0 pwl(0 0 20n 0 22n {vdd})
rsaen saen_s saen 1k

.options klu method=gear
.tran 0.1n 70n
.control
set num_threads=1
save q vref

* Bisect the source level at which Q turns high
let low = -@SPAN@
let high = @SPAN@
repeat @STEPS@
    let trial = (low + high) / 2
    let level = @VREF@ + trial
    alter @vinp[dc] = $&level
    run
    let decided = v(q)[length(v(q)) - 1]
    if decided gt @VDD@ / 2
        let high = trial
    else
        let low = trial
    end
    destroy
end

* Refer the decision to INN as the divider holds it
let level = @VREF@ + (low + high) / 2
alter @vinp[dc] = $&level
run
meas tran inn find v(vref) at=19n
let offset = level - inn
echo "offset = $&offset"
.endc
.end
