achene-trim logic wake through d_cosim

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/rtl/achene_logic.inc
.include $ROOT/tests/logic/achene_cosim.spice

.param vcore=1.8
.temp 27
vddc vddc 0 {vcore}
vlow low 0 0

* Clock and requests
vclk clk 0 pulse(0 {vcore} 50n 0.5n 0.5n 49.5n 100n)
vrstn rstn 0 pwl(0 0 0.3u 0 0.3005u {vcore})
vwake wake 0 pwl(0 0 0.52u 0 0.5205u {vcore} 1.52u {vcore} 1.5205u 0)
vrd rd 0 pwl(0 0 5.22u 0 5.2205u {vcore} 5.72u {vcore} 5.7205u 0)

* Sequencer
xlogic clk rstn wake rd low low low low low low low low low low low
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ en fast vsel pcg load prog tap2 tap1 tap0 cap
+ row15 row14 row13 row12 row11 row10 row9 row8 row7 row6 row5 row4 row3 row2 row1 row0
+ whi15 whi14 whi13 whi12 whi11 whi10 whi9 whi8 whi7 whi6 whi5 whi4 whi3 whi2 whi1 whi0
+ slen13 slen12 slen11 slen10 slen9 slen8 slen7 slen6 slen5 slen4 slen3 slen2 slen1 slen0
+ busy valid cal_fail ref_err cal_tap2 cal_tap1 cal_tap0
+ achene_logic_cosim vcore={vcore}

* Buffer the read controls
xbcap cap 0 0 vddc vddc cap_core sky130_fd_sc_hd__buf_2
xbr0 row0 0 0 vddc vddc data0 sky130_fd_sc_hd__buf_1
xbr1 row1 0 0 vddc vddc data1 sky130_fd_sc_hd__buf_1
xbr2 row2 0 0 vddc vddc data2 sky130_fd_sc_hd__buf_1
xbr3 row3 0 0 vddc vddc data3 sky130_fd_sc_hd__buf_1
xbr4 row4 0 0 vddc vddc data4 sky130_fd_sc_hd__buf_1
xbr5 row5 0 0 vddc vddc data5 sky130_fd_sc_hd__buf_1
xbr6 row6 0 0 vddc vddc data6 sky130_fd_sc_hd__buf_1
xbr7 row7 0 0 vddc vddc data7 sky130_fd_sc_hd__buf_1
xbr8 row8 0 0 vddc vddc data8 sky130_fd_sc_hd__buf_1
xbr9 row9 0 0 vddc vddc data9 sky130_fd_sc_hd__buf_1
xbr10 row10 0 0 vddc vddc data10 sky130_fd_sc_hd__buf_1
xbr11 row11 0 0 vddc vddc data11 sky130_fd_sc_hd__buf_1
xbr12 row12 0 0 vddc vddc data12 sky130_fd_sc_hd__buf_1
xbr13 row13 0 0 vddc vddc data13 sky130_fd_sc_hd__buf_1

* Stand in for the array
* Data column c reads 1 on row c alone, REF0 reads 0, and REF1 reads 1 from tap 2 upwards, so
* calibration settles at tap 3 and the trim register takes a diagonal.
xref1 tap1 tap2 0 0 vddc vddc data15 sky130_fd_sc_hd__or2_1

* Capture as the macro's output flip-flops do
xq0 clk data0 cap_core 0 0 vddc vddc q0 sky130_fd_sc_hd__edfxtp_1
xq1 clk data1 cap_core 0 0 vddc vddc q1 sky130_fd_sc_hd__edfxtp_1
xq2 clk data2 cap_core 0 0 vddc vddc q2 sky130_fd_sc_hd__edfxtp_1
xq3 clk data3 cap_core 0 0 vddc vddc q3 sky130_fd_sc_hd__edfxtp_1
xq4 clk data4 cap_core 0 0 vddc vddc q4 sky130_fd_sc_hd__edfxtp_1
xq5 clk data5 cap_core 0 0 vddc vddc q5 sky130_fd_sc_hd__edfxtp_1
xq6 clk data6 cap_core 0 0 vddc vddc q6 sky130_fd_sc_hd__edfxtp_1
xq7 clk data7 cap_core 0 0 vddc vddc q7 sky130_fd_sc_hd__edfxtp_1
xq8 clk data8 cap_core 0 0 vddc vddc q8 sky130_fd_sc_hd__edfxtp_1
xq9 clk data9 cap_core 0 0 vddc vddc q9 sky130_fd_sc_hd__edfxtp_1
xq10 clk data10 cap_core 0 0 vddc vddc q10 sky130_fd_sc_hd__edfxtp_1
xq11 clk data11 cap_core 0 0 vddc vddc q11 sky130_fd_sc_hd__edfxtp_1
xq12 clk data12 cap_core 0 0 vddc vddc q12 sky130_fd_sc_hd__edfxtp_1
xq13 clk data13 cap_core 0 0 vddc vddc q13 sky130_fd_sc_hd__edfxtp_1
xq14 clk low cap_core 0 0 vddc vddc q14 sky130_fd_sc_hd__edfxtp_1
xq15 clk data15 cap_core 0 0 vddc vddc q15 sky130_fd_sc_hd__edfxtp_1

.tran 1n 6u

.control
set num_threads=1
option seed=1
save vddc clk rstn wake rd en fast pcg load cap busy valid q0 q15
run
let vhalf = v(vddc)[0] / 2

* Time the wake
meas tran t_valid when v(valid)=$&vhalf rise=1
let t_wake_us = (t_valid - 0.55e-6) * 1e6
echo "t_wake_us = $&t_wake_us"

* Print the final state
* Each line is "name = integer" from the last event of the sequencer's own digital nodes, where an
* unknown bit reads 0.5, so any fraction marks an unknown.
foreach name busy valid cal_fail ref_err
    let level = xlogic.d_$name
    let last = level[length(level) - 1]
    echo "$name = $&last"
end

let level = xlogic.d_cal_tap2
let code = 4 * level[length(level) - 1]
let level = xlogic.d_cal_tap1
let code = code + 2 * level[length(level) - 1]
let level = xlogic.d_cal_tap0
let code = code + level[length(level) - 1]
echo "cal_tap = $&code"

let unknown = 0
let mismatches = 0
let r = 0
repeat 16
    let word = 0
    let c = 13
    repeat 14
        let n = 14 * r + c
        let level = xlogic.trim$&n
        let bit = level[length(level) - 1]
        let word = 2 * word + bit
        if bit gt 0.25 & bit lt 0.75
            let unknown = unknown + 1
        end
        if bit gt 0.5 & r ne c
            let mismatches = mismatches + 1
        end
        if bit lt 0.5 & r eq c
            let mismatches = mismatches + 1
        end
        let c = c - 1
    end
    echo "trim_row$&r = $&word"
    let r = r + 1
end
echo "trim_unknown_bits = $&unknown"
echo "trim_mismatches = $&mismatches"

* Read DOUT after the last RD of row 0
let dout = q0[length(q0) - 1] gt vhalf
echo "dout0 = $&dout"
.endc

.end
