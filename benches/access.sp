row address to DOUT at tap 7, two reads of opposite data from power-down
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

* Reads of rows 5, 4 and 5 with no WAKE, so the reset tap 7 is in use. Rows 4 and 5 of the
* stored pattern are complements, so every DOUT bit changes in the last two reads.
vrstn rstn_s 0 pwl(0 0 300n 0 301n {vcore})
rrstn rstn_s rstn 100
vrd rd_s 0 pwl(0 0 500n 0 501n {vcore} 1000n {vcore} 1001n 0 1200n 0 1201n {vcore} 1700n {vcore} 1701n 0
+ 1900n 0 1901n {vcore} 2400n {vcore} 2401n 0)
rrd rd_s rd 100
vaddr6 addr6_s 0 pwl(0 0 500n 0 501n {vcore})
raddr6 addr6_s addr6 100
vaddr4 addr4_s 0 pwl(0 0 500n 0 501n {vcore} 1200n {vcore} 1201n 0 1900n 0 1901n {vcore})
raddr4 addr4_s addr4 100
vlow user_low 0 0
rwake user_low wake 100
rverify user_low verify 100
rpgm user_low pgm 100
rdin user_low din 100
raddr7 user_low addr7 100
raddr5 user_low addr5 100
raddr3 user_low addr3 100
raddr2 user_low addr2 100
raddr1 user_low addr1 100
raddr0 user_low addr0 100

* KLU and gear integration, step tolerance held at 7 (XSPICE devices would cut trtol to 1).
* With trapezoidal steps and trtol=7 a latch flipped within one step after SAEN in a tt wake;
* gear gave the same decisions and figures at trtol 7 and 1 (design notes).
.options klu method=gear xtrtol=7

.tran 5n 2600n
.control
set num_threads=1
save vddc xdut.clk_g xdut.q0 xdut.q1 xdut.q2 xdut.q3 xdut.q4 xdut.q5 xdut.q6 xdut.q7 xdut.q8
+ xdut.q9 xdut.q10 xdut.q11 xdut.q12 xdut.q13 xdut.q14 xdut.q15 addr4 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13
run
let vhalf = v(vddc)[length(v(vddc)) - 1] / 2

* Time each DOUT bit from the ADDR change of the last two reads
* A bit that never crosses leaves t_dout at -1, and the figure is then withheld.
let t_row_to_dout_ns = 0
let missing = 0
foreach edge fall rise
    meas tran t_addr when v(addr4)=$&vhalf $edge=1 from=1100n
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13
        let t_dout = -1
        meas tran t_dout when v(dq$bit)=$&vhalf cross=1 from=$&t_addr
        if t_dout lt 0
            echo "access: DOUT$bit did not change after the $edge of ADDR4"
            let missing = missing + 1
        end
        let delay_ns = (t_dout - t_addr) * 1e9
        if delay_ns gt t_row_to_dout_ns
            let t_row_to_dout_ns = delay_ns
        end
    end
end
if missing eq 0
    echo "t_row_to_dout_ns = $&t_row_to_dout_ns"
end

* Hold margin: from each capture edge of the gated clock to the first change of any latch
* output after it, over the three reads. Bits that do not change after a capture give no time.
let t_hold_ns = 1e6
let changes = 0
foreach capture 1 2 3
    meas tran t_cap when v(xdut.clk_g)=$&vhalf rise=$capture
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let t_change = -1
        meas tran t_change when v(xdut.q$bit)=$&vhalf cross=1 from=$&t_cap
        if t_change gt t_cap
            let changes = changes + 1
            let hold_ns = (t_change - t_cap) * 1e9
            if hold_ns lt t_hold_ns
                let t_hold_ns = hold_ns
            end
        end
    end
end
if changes gt 0
    echo "access: $&changes latch output changes after the three capture edges"
    echo "t_hold_ns = $&t_hold_ns"
else
    echo "access: no latch output changed after a capture edge, so no hold figure"
end
.endc
.end
