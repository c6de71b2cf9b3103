PYTHON ?= .venv/bin/python
BUILD := build

.PHONY: all setup rtl layout flow convert signoff cells models test check crossings edges clean

all: rtl

setup: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# RTL
rtl: $(BUILD)/rtl/pumrange_control

$(BUILD)/rtl/pumrange_control: rtl/pumrange_control.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# LAYOUT
# The gain-8 stage and the ramp core, each drawn by a Magic script with the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/gds/gain8.gds $(BUILD)/gds/ramp_core.gds

$(BUILD)/gds/gain8.gds: scripts/layout/gain8.tcl scripts/layout/draw.tcl
	@mkdir -p $(dir $@)
	GAIN8_OUT=$(dir $@) magic -dnull -noconsole -rcfile $(MAGICRC) $<

$(BUILD)/gds/ramp_core.gds: scripts/layout/ramp_core.tcl scripts/layout/draw.tcl
	@mkdir -p $(dir $@)
	RAMP_CORE_OUT=$(dir $@) magic -dnull -noconsole -rcfile $(MAGICRC) $<

# CONTROL LOGIC FLOW
# The stock OpenROAD flow on sky130hd, then OpenSTA at each library corner and an antenna check of every
# net. The logic benches and the power bench read its results. Set NUM_CORES to hold it to fewer cores.
# The flow's own make must not inherit this one's job server, which breaks its stage order.
FLOW_SOURCES := rtl/pumrange_control.sv scripts/flow.sh $(wildcard flow/*)

flow: $(BUILD)/flow/done

$(BUILD)/flow/done: $(FLOW_SOURCES)
	@rm -f $@
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL scripts/flow.sh $(BUILD)/flow
	touch $@

# MAIN JOB
convert: setup rtl layout
	PATH="$(CURDIR)/.venv/bin:$$PATH" signoff sim signoff/pumrange.toml convert --corner tt

# SWEEPS OUTSIDE CI
# Each block's shortest bench at the crossings of the specification's ranges, and the edge
# conversions at the three corners. Run with -j4; every log lands in build/sweeps/.
CROSSING_CORNERS := ss_hot_low ff_hot_low ff_cold_high ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := gain ota_loop settling threshold ramp_reference ramp_comparator hold track_hold startup
CROSSING_LOGS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(BUILD)/sweeps/crossings.$(bench).$(corner).log))
EDGE_LOGS := $(foreach corner,tt ss_cold ff_hot,$(BUILD)/sweeps/edges.edges.$(corner).log)

crossings: setup rtl layout $(CROSSING_LOGS)

edges: setup rtl layout $(EDGE_LOGS)

$(BUILD)/sweeps/%.log:
	@mkdir -p $(dir $@)
	@PATH="$(CURDIR)/.venv/bin:$$PATH" signoff sim sweeps/$(word 1,$(subst ., ,$*)).toml $(word 2,$(subst ., ,$*)) \
	  --corner $(word 3,$(subst ., ,$*)) --samples 0 --out $(BUILD)/sweeps/$* > $@.part 2>&1; status=$$?; mv $@.part $@; \
	  [ $$status -eq 0 ] || echo "$* exited $$status, see $@"

# SIGN-OFF AND TESTS
# The drawn cells are signed off while the flow runs, and the converter after both.
signoff:
	$(MAKE) -j2 cells flow
	$(MAKE) models

cells: setup rtl layout
	PATH="$(CURDIR)/.venv/bin:$$PATH" signoff run signoff/gain8.toml
	PATH="$(CURDIR)/.venv/bin:$$PATH" signoff run signoff/ramp_core.toml

models: setup rtl layout flow
	PATH="$(CURDIR)/.venv/bin:$$PATH" signoff run signoff/pumrange.toml

test: setup
	$(PYTHON) -m pytest -q tests

check: signoff test

clean:
	rm -rf $(BUILD)
