read and verify thresholds of a cell read from power-down
.param rf_row0=7000 rf_row1=50.44 nb_row0=50.44 nb_row1=50.44
.param vsel_level=0 tap0_level=1 tap1_level=0 tap2_level=0
.include $ROOT/benches/column_fixture.inc
.include $ROOT/benches/read_sequence.inc

.tran 5n 650n
.control
set num_threads=1
save v(q0) v(xsc.bl) v(vref) v(saen)
foreach rr 7000 20000 3000 50
alter @r.xsc.xbits.xcell0.xr1.rsky130_fd_pr__res_generic_po[resistance] = $rr
run
meas tran q_at find v(q0) at=640n
meas tran q_590 find v(q0) at=590n
meas tran bl_at find v(xsc.bl) at=520n
meas tran vref_at find v(vref) at=520n
meas tran tsaen when v(saen)=1.5 rise=1
print @r.xsc.xbits.xcell0.xr1.rsky130_fd_pr__res_generic_po[resistance]
end
.endc
.end
