# achene-trim sequencer on sky130hd

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
STD_CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = achene_logic
export DESIGN_NICKNAME = achene_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/achene_logic.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc

# Give ABC the real period, since the SDC states it in ns and the flow reads it as ps
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Floorplan and placement
# Keep the pins clear of the met4 straps' via stacks at the core edge, which the router
# can't space from a met3 pin 1 um away.
export CORE_UTILIZATION = 40
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# Repair at the slow and the fast corner
# The core supply is 1.62 to 1.98 V over -40 to 85 C. Because of temperature inversion the
# cold ss view is the slower one, and the cold ff view has the faster flops and clock buffers.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STD_CELL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(STD_CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair after the port budgets move to the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl
export PORT_BUDGET_SDC = $(SDC_FILE)
