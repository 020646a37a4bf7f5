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
  full-pattern repair-record tail-sweep plots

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
rtl: $(BUILD)/rtl/achene_logic.vvp $(BUILD)/rtl/memory_cosim.vvp

$(BUILD)/rtl/achene_logic.vvp: rtl/achene_logic.sv tests/logic/achene_cosim.sv tests/logic/build_cosim.sh
	sh tests/logic/build_cosim.sh $@

# The memory bench's tester around the sequencer, with its program and a 10-cycle pulse (README):
# $(1) the folder of memory_program.svh, $(2) the image, written with its model line beside it
MEMORY_PULSE := 10
define memory_image
	@mkdir -p $(dir $(2))
	iverilog -g2012 -Wall -s memory_cosim -Pmemory_cosim.PULSE_CYCLES=$(MEMORY_PULSE) -I $(1) \
	  -o $(2) rtl/achene_logic.sv tests/logic/achene_cosim.sv benches/memory_tester.sv
	printf '%s\n' '* d_cosim model of the memory tester and the logic' \
	  '.model memory_cosim d_cosim simulation="ivlng" delay=3n irreversible=1' \
	  '+ sim_args=["$(abspath $(2))"]' > $(2:.vvp=.inc)
endef

$(BUILD)/rtl/memory_cosim.vvp: rtl/achene_logic.sv tests/logic/achene_cosim.sv benches/memory_tester.sv \
  $(BUILD)/cases/memory_program.svh
	$(call memory_image,$(BUILD)/cases,$@)

# Write the stored and programmed patterns as parameters
cases: $(BUILD)/cases/stored_pattern.spice $(BUILD)/cases/memory_links.spice

$(BUILD)/cases/memory_program.svh $(BUILD)/cases/memory_links.spice &: tests/cases/memory_ops.txt \
  benches/stimulus.py benches/pattern.py
	@mkdir -p $(BUILD)/cases
	$(PYTHON) benches/stimulus.py $< $(BUILD)/cases/memory_program.svh $(BUILD)/cases/memory_links.spice

# The stored pattern carries a preset repair, S in place of column 6
$(BUILD)/cases/stored_pattern.spice: tests/cases/stored_pattern.txt benches/pattern.py
	@mkdir -p $(BUILD)/cases
	$(PYTHON) benches/pattern.py params $< $@ --repair 6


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

# A memory deck of its own, outside CI: $(1) the stimulus arguments, $(2) its folder, $(3) its name.
# The folder gets the tester's program and links, an image of the tester with that program, and
# benches/memory.sp reading both.
define memory_deck
	@mkdir -p $(2)
	$(PYTHON) benches/stimulus.py $(1) $(2)/memory_program.svh $(2)/links.spice
	$(call memory_image,$(2),$(2)/memory_cosim.vvp)
	sed -e "s|build/cases/memory_links.spice|$(2)/links.spice|" \
	  -e "s|build/rtl/memory_cosim.inc|$(2)/memory_cosim.inc|" benches/memory.sp > $(2)/$(3).sp
	@if [ $$(grep -c "$(2)/" $(2)/$(3).sp) -ne 2 ]; then \
	  echo "benches/memory.sp no longer includes the links and the tester that $(3) replaces"; exit 1; fi
endef

# Full pattern, outside CI: tests/cases/full_pattern.txt in eight parts of two rows, each deck
# the memory bench with the part's links and program (records/full_pattern.toml)
FULL := $(BUILD)/full_pattern
FULL_PARTS := 0_1 2_3 4_5 6_7 8_9 10_11 12_13 14_15
# Three parts run at once by default, about 1.8 GB each, so that one tail-sweep run fits beside
# them on four cores
FULL_JOBS ?= 3
FULL_DECKS := $(foreach part,$(FULL_PARTS),$(FULL)/rows_$(part)/rows_$(part).sp)
full-pattern: all $(FULL_DECKS)
	cp $(FULL_DECKS) $(FULL)/

# Keep signoff's exit status through tee
	{ signoff run -j $(FULL_JOBS) records/full_pattern.toml; echo $$? > $(FULL)/status; } 2>&1 \
	  | tee $(BUILD)/full_pattern.log
	@exit $$(cat $(FULL)/status)

$(FULL)/%.sp: tests/cases/full_pattern.txt benches/stimulus.py benches/memory.sp benches/memory_tester.sv \
  rtl/achene_logic.sv tests/logic/achene_cosim.sv
	$(call memory_deck,$< --rows $(subst _,-,$(patsubst rows_%,%,$(notdir $*))),$(FULL)/$(notdir $*),$(notdir $*))

# Repair of a dead link on transistors, outside CI (records/repair_record.toml): byte 7 bit 6 never
# blows, its column is copied to S, the code is written and a wake reads the byte and the copied
# ones through S. About 40 pulses and 80 reads, so it runs for close to an hour on one core.
REPAIR := $(BUILD)/repair_record
repair-record: all
	$(call memory_deck,tests/cases/repair_ops.txt,$(REPAIR),repair)
	{ signoff run records/repair_record.toml; echo $$? > $(REPAIR)/status; } 2>&1 \
	  | tee $(BUILD)/repair_record.log
	@exit $$(cat $(REPAIR)/status)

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
