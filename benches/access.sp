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
* RSTN spans one clock edge, its release passes two flip-flops, and a request must be seen low
* after that
vrstn rstn_s 0 pwl(0 0 250n 0 251n {vcore})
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
raddr5 user_low addr5 100
raddr3 user_low addr3 100
raddr2 user_low addr2 100
raddr1 user_low addr1 100
raddr0 user_low addr0 100

* KLU and gear at the standard step tolerance, with device bypass. No standard cell of the
* capture path is simulated here; make step-check repeats wake and memory at trtol=1 without
* bypass (design notes).
.options klu method=gear xtrtol=7 bypass=1

.tran 5n 2600n
.control
set num_threads=1
save vddc clk capture addr4 qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qc12 qc13 qc14 qc15 qc16
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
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
        meas tran t_dout when v(dout$bit)=$&vhalf cross=1 from=$&t_addr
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

* Write the logic boundary for the setup and hold margins of the three captures
set wr_singlescale
set wr_vecnames
wrdata capture.txt v(clk) v(capture) v(vddc) v(qc0) v(qc1) v(qc2) v(qc3) v(qc4) v(qc5) v(qc6)
+ v(qc7) v(qc8) v(qc9) v(qc10) v(qc11) v(qc12) v(qc13) v(qc14) v(qc15) v(qc16)
.endc
.end
