wake of the whole macro with the stored pattern
* The array holds the pattern with a preset repair: column 6 holds its complement, S its bits,
* and row 16 the code, so every bit of column 6 reads right only through the substitution.
.include $ROOT/build/cases/stored_pattern.spice
.include $ROOT/build/rtl/achene_logic.inc
.include $ROOT/benches/macro_logic.inc

* supplies, VPP tied to the read supply outside program mode
vddr vddr 0 pwl(0 0 100n {vdd})
vpp vpp 0 pwl(0 0 100n {vdd})
vddc vddc 0 pwl(0 0 100n {vcore})

* 10 MHz clock through the pad's 50 Ohm
vclk clk_s 0 pulse(0 {vcore} 199.5n 1n 1n 49n 100n)
rclk clk_s clk 50

* user inputs, changed just after a clock edge
* RSTN spans one clock edge, its release passes two flip-flops, and a request must be seen low
* after that
vrstn rstn_s 0 pwl(0 0 250n 0 251n {vcore})
rrstn rstn_s rstn 100
vwake wake_s 0 pwl(0 0 520n 0 521n {vcore} 1020n {vcore} 1021n 0)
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

.tran 10n 9u
.control
set num_threads=1
save vddr vpp vddc valid wake cal_fail ref_err busy i(vddr) i(vpp) i(vddc) clk capture
save qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qc12 qc13 qc14 qc15 qc16
save en cal_tap2 cal_tap1 cal_tap0 xdut.saen xdut.vref xdut.xarray.bl0
* Nothing is measured after VALID, so the run ends once VALID is high at the lowest core supply
* (1.4 V is above half of the highest); a wake that never sets VALID runs to 9 us and fails.
stop when v(valid) > 1.4
run

* Time the wake from WAKE to VALID
let vhalf = v(vddc)[length(v(vddc)) - 1] / 2
meas tran t_wake_start when v(wake)=$&vhalf rise=1
meas tran t_valid when v(valid)=$&vhalf rise=1
let t_wake_us = (t_valid - t_wake_start) * 1e6
echo "t_wake_us = $&t_wake_us"

* Average all supplies over the wake
let isupply = -(i(vddr) + i(vpp) + i(vddc))
meas tran iboot_mean avg isupply from=t_wake_start to=t_valid
let iboot_mean_ma = iboot_mean * 1e3
echo "iboot_mean_ma = $&iboot_mean_ma"

* Print the sequencer's final state for the bit count
foreach name busy valid cal_fail ref_err
    let level = xlogic.d_$name
    let last = level[length(level) - 1]
    echo "$name = $&last"
end
let kept_tap = 0
foreach bit 2 1 0
    let level = xlogic.d_cal_tap$bit
    let kept_tap = 2 * kept_tap + level[length(level) - 1]
end
echo "kept_tap = $&kept_tap"
let repair = 0
foreach bit 4 3 2 1 0
    let level = xlogic.d_repair$bit
    let repair = 2 * repair + level[length(level) - 1]
end
echo "repair = $&repair"
let r = 0
repeat 16
    let word = 0
    let c = 13
    repeat 14
        let n = 14 * r + c
        let level = xlogic.trim$&n
        let word = 2 * word + level[length(level) - 1]
        let c = c - 1
    end
    echo "trim_row$&r = $&word"
    let r = r + 1
end

* Write the logic boundary for the setup and hold margins of every capture
set wr_singlescale
set wr_vecnames
wrdata capture.txt v(clk) v(capture) v(vddc) v(qc0) v(qc1) v(qc2) v(qc3) v(qc4) v(qc5) v(qc6)
+ v(qc7) v(qc8) v(qc9) v(qc10) v(qc11) v(qc12) v(qc13) v(qc14) v(qc15) v(qc16)

* Write the datasheet's wake waveforms, column 0 as the drawn column sees it
wrdata wake_waves.txt v(wake) v(en) v(xdut.saen) v(xdut.xarray.bl0) v(xdut.vref) v(qc0)
+ v(cal_tap2) v(cal_tap1) v(cal_tap0) v(valid)
.endc
.end
