# achene-trim build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))
PYTHON ?= python3
CONFIG := signoff/achene_trim.toml

.PHONY: all netlists rtl cases column crossings test logic-test unit-test wake step-check signoff clean

all: netlists rtl cases column layout

# Collect the sense column's schematic, the drawn block, in one file
COLUMN_CELLS := efuse_cell bl_frontend sa_latch ls_down vref_divider replica_bl
column: $(BUILD)/sense_column/sense_column.spice

$(BUILD)/sense_column/sense_column.spice: $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(COLUMN_CELLS))) \
  spice/bit_column.spice spice/sense_column.spice
	@mkdir -p $(dir $@)
	cat $^ > $@

# Netlist each leaf cell
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: cells/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(BUILD)/xschem \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
# Move each cell's .param defaults onto its .subckt line, because xschem writes no
# parameters there and ngspice then ignores an instance's own value
	awk '/^\.subckt /{head=NR} /^\.param / && head{extra[head]=extra[head] " " substr($$0, 8); next} \
	  {line[NR]=$$0} END{for(i=1;i<=NR;i++) if(i in line) print line[i] extra[i]}' $@ > $@.tmp && mv $@.tmp $@
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# Compile the sequencer for d_cosim
rtl: $(BUILD)/rtl/achene_logic.vvp $(BUILD)/rtl/achene_logic_short.vvp

$(BUILD)/rtl/achene_logic.vvp: rtl/achene_logic.sv tests/logic/achene_cosim.sv tests/logic/build_cosim.sh
	sh tests/logic/build_cosim.sh $@

# Short program pulse for the memory bench, see the README
$(BUILD)/rtl/achene_logic_short.vvp: rtl/achene_logic.sv tests/logic/achene_cosim.sv tests/logic/build_cosim.sh
	sh tests/logic/build_cosim.sh --pulse 10 $@

# Write the stored and programmed patterns as parameters
cases: $(BUILD)/cases/stored_pattern.spice $(BUILD)/cases/unblown_pattern.spice \
  $(BUILD)/cases/memory_stimulus.spice

$(BUILD)/cases/memory_stimulus.spice: tests/cases/memory_ops.txt benches/stimulus.py
	@mkdir -p $(BUILD)/cases
	$(PYTHON) benches/stimulus.py $< $@

$(BUILD)/cases/stored_pattern.spice: tests/cases/stored_pattern.txt benches/pattern.py
	@mkdir -p $(BUILD)/cases
	$(PYTHON) benches/pattern.py params $< $@

$(BUILD)/cases/unblown_pattern.spice: benches/pattern.py
	@mkdir -p $(BUILD)/cases
	$(PYTHON) benches/pattern.py unblown $@

# Tests of the project's own code
test: unit-test logic-test

unit-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

logic-test: rtl
	bash tests/logic/run_logic.sh

# Main job: one wake of the whole macro at typical
# The sequencer's lines in the run log show each read as the co-simulation reaches it.
WAKE_RUN := $(BUILD)/signoff/achene_trim.sim.wake
wake: all
	@rm -rf $(WAKE_RUN)
	@echo "wake: signoff sim $(CONFIG) wake --corner tt, progress from the sequencer follows"
	@signoff sim $(CONFIG) wake --corner tt > $(BUILD)/wake.log 2>&1 & sim=$$!; \
	  tail --pid=$$sim -n +1 -F $(WAKE_RUN)/spec/wake/tt/run.log 2>/dev/null \
	    | grep --line-buffered '^logic:'; \
	  wait $$sim; status=$$?; cat $(BUILD)/wake.log; exit $$status

# Step-tolerance check, outside CI: the wake at every corner and the memory bench at tt, with
# the shipped options and again at trtol=1 without device bypass
STEP := $(BUILD)/stepcheck
step-check: all
	@mkdir -p $(STEP)/decks
	for bench in wake memory; do \
	  sed -e '/^\.options/s/ xtrtol=7//' -e '/^\.options/s/ bypass=1//' benches/$$bench.sp \
	    > $(STEP)/decks/$$bench.sp; \
	  if grep -qE '^\.options.*(xtrtol|bypass)' $(STEP)/decks/$$bench.sp; then \
	    echo "step-check: $$bench.sp still sets a step option"; exit 1; fi; \
	done
	signoff sim $(CONFIG) wake --corner tt,ss,ff,sf,fs -j 5 --out $(STEP)/shipped_wake \
	  > $(STEP)/shipped_wake.log 2>&1 & \
	signoff sim $(CONFIG) memory --corner tt --out $(STEP)/shipped_memory \
	  > $(STEP)/shipped_memory.log 2>&1 & \
	wait
	signoff sim stepcheck/achene_trim_tight.toml wake --corner tt,ss,ff,sf,fs -j 5 \
	  --out $(STEP)/tight_wake > $(STEP)/tight_wake.log 2>&1 & \
	signoff sim stepcheck/achene_trim_tight.toml memory --corner tt --out $(STEP)/tight_memory \
	  > $(STEP)/tight_memory.log 2>&1 & \
	wait
	$(PYTHON) benches/step_check.py $(STEP)/shipped_wake.log $(STEP)/tight_wake.log \
	  $(STEP)/shipped_memory.log $(STEP)/tight_memory.log > $(STEP)/step_check.txt; \
	  status=$$?; cat $(STEP)/step_check.txt; exit $$status

signoff: all
	signoff run $(CONFIG)
	signoff run signoff/sense_column.toml

# Crossing corners of the specification's ranges, outside CI
crossings: all
	signoff run crossings/achene_trim_crossings.toml | tee $(BUILD)/crossings.log

clean:
	rm -rf $(BUILD)

include layout/layout.mk
