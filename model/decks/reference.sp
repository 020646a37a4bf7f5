* VREF through a read from power-down
* EN rises at 300 ns with the fast copy until 400 ns, as the sequencer drives them, and VREF is
* read at each tap's SAEN time.
xdiv en fast 0 vref vddr 0 vref_divider
xlatch vref vref 0 q qb vddr 0 sa_latch
vddr vddr 0 pwl(0 0 50n {vdd})
ven en_s 0 pwl(0 0 300n 0 302n {vdd})
ren en_s en 1k
vfast fast_s 0 pwl(0 0 300n 0 302n {vdd} 400n {vdd} 402n 0)
rfast fast_s fast 1k

.options klu method=gear
.tran 0.1n @TSTOP@
.control
set num_threads=1
save vref
run
meas tran vref0 find v(vref) at=@T0@
meas tran vref1 find v(vref) at=@T1@
meas tran vref2 find v(vref) at=@T2@
meas tran vref3 find v(vref) at=@T3@
meas tran vref4 find v(vref) at=@T4@
meas tran vref5 find v(vref) at=@T5@
meas tran vref6 find v(vref) at=@T6@
meas tran vref7 find v(vref) at=@T7@
.endc
.end
