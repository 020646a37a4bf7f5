# achene-trim build

# Magic's rc file falls back to a path under HOME without these, so pass them to every tool
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))
PYTHON ?= python3
CONFIG := signoff/achene_trim.toml

.PHONY: all netlists rtl cases column crossings test logic-test unit-test wake step-check signoff clean \
  full-pattern tail-sweep plots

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

# Main job: one wake of the whole macro at typical, and its late-tap case beside it
# The sequencer's lines in the run log show each read as the co-simulation reaches it.
WAKE_RUN := $(BUILD)/signoff/achene_trim.sim.wake
wake: all
	@rm -rf $(WAKE_RUN)
	@echo "wake: signoff sim $(CONFIG) wake --corner tt, progress from the sequencer follows"
	@signoff sim $(CONFIG) wake --corner tt -j 2 > $(BUILD)/wake.log 2>&1 & sim=$$!; \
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

# Full pattern, outside CI: tests/cases/full_pattern.txt in eight parts of two rows, each deck
# the memory bench with the part's links and stimulus (records/full_pattern.toml)
FULL := $(BUILD)/full_pattern
FULL_PARTS := 0_1 2_3 4_5 6_7 8_9 10_11 12_13 14_15
# Three parts run at once by default, about 1.8 GB each, so that one tail-sweep run fits beside
# them on four cores
FULL_JOBS ?= 3
full-pattern: all
	@mkdir -p $(FULL)
	for part in $(FULL_PARTS); do \
	  $(PYTHON) benches/stimulus.py tests/cases/full_pattern.txt $(FULL)/rows_$${part}_stimulus.spice \
	    --rows $${part%_*}-$${part#*_} --links $(FULL)/rows_$${part}_links.spice || exit 1; \
	  sed -e "s|build/cases/unblown_pattern.spice|build/full_pattern/rows_$${part}_links.spice|" \
	    -e "s|build/cases/memory_stimulus.spice|build/full_pattern/rows_$${part}_stimulus.spice|" \
	    benches/memory.sp > $(FULL)/rows_$$part.sp; \
	  if [ $$(grep -c "build/full_pattern/rows_$${part}_" $(FULL)/rows_$$part.sp) -ne 2 ]; then \
	    echo "full-pattern: benches/memory.sp no longer includes the links and stimulus it replaces"; exit 1; fi; \
	done

# Keep signoff's exit status through tee
	{ signoff run -j $(FULL_JOBS) records/full_pattern.toml; echo $$? > $(FULL)/status; } 2>&1 \
	  | tee $(BUILD)/full_pattern.log
	@exit $$(cat $(FULL)/status)

# Read decisions at fixed links over the tails of the blown and unblown distributions, outside CI
TAIL_JOBS ?= 1
tail-sweep: all
	@mkdir -p $(BUILD)
	{ signoff run -j $(TAIL_JOBS) records/tail_sweep.toml; echo $$? > $(BUILD)/tail_sweep.status; } 2>&1 \
	  | tee $(BUILD)/tail_sweep.log
	@exit $$(cat $(BUILD)/tail_sweep.status)

# Datasheet curves from the last make signoff
plots:
	$(PYTHON) doc/plots.py $(BUILD)/signoff/achene_trim doc

clean:
	rm -rf $(BUILD)

include layout/layout.mk
