* Latch offset in the drawn column, with the impedances of its two inputs
* BL comes from a source of the bitline's resistance at the threshold, with the load and every row
* off, and VREF from the column's own divider. SAEN rises at 20 ns and Q is read at 70 ns.
xcol bl rbl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 en 0 0 0 saen vref trip q vddr vddr vddc 0 sense_column
cq q 0 5f
vbl bl_s 0 @VREF@
rbl bl_s bl @RSOURCE@
vddr vddr 0 {vdd}
vddc vddc 0 {vcore}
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
    alter @vbl[dc] = $&level
    run
    let decided = v(q)[length(v(q)) - 1]
    if decided gt @VCORE@ / 2
        let high = trial
    else
        let low = trial
    end
    destroy
end

* Refer the decision to VREF as the divider holds it
let level = @VREF@ + (low + high) / 2
alter @vbl[dc] = $&level
run
meas tran inn find v(vref) at=19n
let offset = level - inn
echo "offset = $&offset"
.endc
.end
