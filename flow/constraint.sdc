# achene-trim sequencer constraints

create_clock -name CLK -period 100 [get_ports clk]

# Name the port groups
set sense_outputs [get_ports {q[*]}]
set chip_inputs [get_ports {wake rd pgm byte_mode verify addr[*] din[*] rstn}]
set strobe_outputs [get_ports {pcg load hold}]
set analog_outputs [get_ports {en fast vsel prog tap[*] row[*] whi[*] slen[*]}]
set chip_outputs [get_ports {dout[*] busy valid cal_fail ref_err pgm_fail cal_tap[*] repair[*] trim[*]}]

# Set drivers and loads
# Each q comes from the kit buffer (buf_1) that receives a down-shifted latch output, and each
# analog-facing output drives one such buffer and a short wire (5 fF). The chip-side pins see
# the 10 fF that the macro benches put on each DOUT pin.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $sense_outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $chip_inputs
set_load 0.005 [concat $strobe_outputs $analog_outputs]
set_load 0.010 $chip_outputs

# Derate both corners by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Count port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# Budget the sense latches
# The locked rows capture_setup and capture_hold guarantee, at every corner, that q settles
# at least 20 ns before the capture edge and first moves at least 50 ns after it.
set_input_delay {*}$outside -max 80 $sense_outputs
set_input_delay {*}$outside -min 50 $sense_outputs

# Budget the chip-side inputs
# The chip launches them from CLK and keeps 30 ns for its own logic and wiring. RD and PGM reach
# the edge detectors without a synchroniser, so their pin requirement is reported. WAKE passes a
# two-flop synchroniser and may come from another clock, where a violation of this budget only
# delays its acceptance by a cycle. It keeps the budget rather than a false path, because the
# path is one flip-flop input that meets it easily and the flow then still reports its pin
# requirement for a WAKE launched from CLK.
# RSTN is asserted asynchronously and released through two flip-flops, which clear every other
# register. It keeps this budget too, so its release is still timed for recovery and removal at
# those two flip-flops.
set_input_delay {*}$outside -max 30 $chip_inputs
set_input_delay {*}$outside -min 0 $chip_inputs

# Budget the analog-facing outputs
# The read benches launch these about 1 ns after the clock edge, and their worst capture setup
# (28.4 ns) is 8.4 ns above the 20 ns taken for q, so each output must switch within 5 ns of
# the edge that launches it. PCG and LOAD also switch on the falling edge and HOLD switches
# only on it, so the three are held to both edges.
set_output_delay {*}$outside -max 95 $analog_outputs
set_output_delay {*}$outside -min 0 $analog_outputs
set_output_delay {*}$outside -max 45 $strobe_outputs
set_output_delay {*}$outside -min 0 $strobe_outputs
set_output_delay {*}$outside -clock_fall -add_delay -max 45 $strobe_outputs
set_output_delay {*}$outside -clock_fall -add_delay -min 0 $strobe_outputs

# Budget the chip-side outputs
# The chip captures them on the next CLK edge and keeps 30 ns for its wiring and setup.
set_output_delay {*}$outside -max 30 $chip_outputs
set_output_delay {*}$outside -min 0 $chip_outputs
