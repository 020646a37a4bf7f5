read-domain power-down current in three cases, two runs
.include $ROOT/build/cases/stored_pattern.spice
.include $ROOT/build/rtl/achene_logic.inc
.include $ROOT/benches/macro_logic.inc

* Case 1 ramps the read supply with the logic in reset and ends there. Case 2 ramps it in reset
* too, wakes, returns to power-down and then removes VDDC with the read supply still up.
.param pd_case=2
.param t_release={pd_case == 1 ? 20u : 1451n}
.param t_core_off={pd_case == 1 ? 20u : 9.8u}
.param t_end={pd_case == 1 ? 3u : 12.8u}
vcase pd_case 0 {pd_case}
rcase pd_case 0 1meg
vddc vddc 0 pwl(0 0 100n {vcore} {t_core_off} {vcore} {t_core_off + 1u} 0)
vddr vddr 0 pwl(0 0 200n 0 1200n {vdd})
vpp vpp 0 pwl(0 0 200n 0 1200n {vdd})

* 10 MHz clock through the pad's 50 Ohm, stopped before VDDC falls
vclk clk_s 0 pulse(0 {vcore} 199.5n 1n 1n 49n 100n {floor((t_core_off - 200n) / 100n)})
rclk clk_s clk 50

* user inputs
vrstn rstn_s 0 pwl(0 0 {t_release - 1n} 0 {t_release} {vcore} {t_core_off} {vcore} {t_core_off + 1n} 0)
rrstn rstn_s rstn 100
vwake wake_s 0 pwl(0 0 {t_release + 269n} 0 {t_release + 270n} {vcore} {t_release + 769n} {vcore}
+ {t_release + 770n} 0)
rwake wake_s wake 100
vlow user_low 0 0
rrd user_low rd 100
rverify user_low verify 100
rpgm user_low pgm 100
rbyte user_low byte_mode 100
rdin7 user_low din7 100
rdin6 user_low din6 100
rdin5 user_low din5 100
rdin4 user_low din4 100
rdin3 user_low din3 100
rdin2 user_low din2 100
rdin1 user_low din1 100
rdin0 user_low din0 100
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

.tran 5n {t_end}
.control
set num_threads=1
save vddc valid pd_case i(vddr) i(vpp)
run

* Average the read-domain current once each case has settled
let iread = -(i(vddr) + i(vpp))
let pd_case = v(pd_case)[0]
if pd_case lt 1.5
    meas tran ipd_reset avg iread from=2.5u to=2.9u
    let ipd_reset_ua = ipd_reset * 1e6
    echo "ipd_reset_ua = $&ipd_reset_ua"
    echo "ipd_read_ua = $&ipd_reset_ua"
else
    meas tran t_valid when v(valid)=0.9 rise=1
    meas tran ipd_wake avg iread from=8.8u to=9.7u
    meas tran ipd_core_off avg iread from=12.3u to=12.8u
    let ipd_wake_ua = ipd_wake * 1e6
    let ipd_core_off_ua = ipd_core_off * 1e6
    echo "ipd_wake_ua = $&ipd_wake_ua"
    echo "ipd_core_off_ua = $&ipd_core_off_ua"

    * Report the worse of the two, once the wake is over and the macro idle before its window
    let ipd_read_ua = ipd_wake_ua
    if ipd_core_off_ua gt ipd_read_ua
        let ipd_read_ua = ipd_core_off_ua
    end
    if t_valid lt 8.4u
        echo "ipd_read_ua = $&ipd_read_ua"
    else
        echo "powerdown: VALID rose at $&t_valid s, too late for the window after the wake"
    end
end
.endc
.end
