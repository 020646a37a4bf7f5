read-domain power-down current in three cases
.include $ROOT/build/cases/stored_pattern.spice
.include $ROOT/build/rtl/achene_logic.inc
.include $ROOT/benches/macro_logic.inc

* VDDC first, then the read supply ramps with the logic in reset. After a full wake the macro
* returns to power-down, and last VDDC is removed with the read supply still up.
vddc vddc 0 pwl(0 0 100n {vcore} 11u {vcore} 12u 0)
vddr vddr 0 pwl(0 0 200n 0 1200n {vdd})
vpp vpp 0 pwl(0 0 200n 0 1200n {vdd})

* 10 MHz clock through the pad's 50 Ohm, stopped with VDDC
vclk clk_s 0 pulse(0 {vcore} 199.5n 1n 1n 49n 100n 108)
rclk clk_s clk 50

* user inputs
vrstn rstn_s 0 pwl(0 0 2850n 0 2851n {vcore} 11u {vcore} 11.001u 0)
rrstn rstn_s rstn 100
vwake wake_s 0 pwl(0 0 3220n 0 3221n {vcore} 3720n {vcore} 3721n 0)
rwake wake_s wake 100
vlow user_low 0 0
rrd user_low rd 100
rverify user_low verify 100
rpgm user_low pgm 100
rdin user_low din 100
raddr7 user_low addr7 100
raddr6 user_low addr6 100
raddr5 user_low addr5 100
raddr4 user_low addr4 100
raddr3 user_low addr3 100
raddr2 user_low addr2 100
raddr1 user_low addr1 100
raddr0 user_low addr0 100

* KLU and gear at the standard step tolerance, with device bypass. No standard cell of the
* capture path is simulated here; make step-check repeats wake and memory at trtol=1 without
* bypass (design notes).
.options klu method=gear xtrtol=7 bypass=1

.tran 5n 14u
.control
set num_threads=1
save vddc valid i(vddr) i(vpp)
run

* Average the read-domain current once each case has settled
let iread = -(i(vddr) + i(vpp))
meas tran ipd_reset avg iread from=2.5u to=2.9u
meas tran t_valid when v(valid)=0.9 rise=1
meas tran ipd_wake avg iread from=10u to=10.9u
meas tran ipd_core_off avg iread from=13.5u to=14u
let ipd_reset_ua = ipd_reset * 1e6
let ipd_wake_ua = ipd_wake * 1e6
let ipd_core_off_ua = ipd_core_off * 1e6
echo "ipd_reset_ua = $&ipd_reset_ua"
echo "ipd_wake_ua = $&ipd_wake_ua"
echo "ipd_core_off_ua = $&ipd_core_off_ua"

* Report the worst of the three
let ipd_read_ua = ipd_reset_ua
if ipd_wake_ua gt ipd_read_ua
    let ipd_read_ua = ipd_wake_ua
end
if ipd_core_off_ua gt ipd_read_ua
    let ipd_read_ua = ipd_core_off_ua
end

* The after-wake case needs the wake over, and the macro idle, before its window at 10 us
if t_valid lt 9.5u
    echo "ipd_read_ua = $&ipd_read_ua"
else
    echo "powerdown: VALID rose at $&t_valid s, too late for the window after the wake"
end
.endc
.end
