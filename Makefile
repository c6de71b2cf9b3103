PYTHON ?= .venv/bin/python
BUILD := build

.PHONY: all setup rtl layout convert signoff test check clean

all: rtl

setup: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# RTL
rtl: $(BUILD)/rtl/pumrange_control

$(BUILD)/rtl/pumrange_control: rtl/pumrange_control.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# LAYOUT
# The gain-8 stage, drawn by a Magic script with the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/gds/gain8.gds

$(BUILD)/gds/gain8.gds: scripts/layout/gain8.tcl
	mkdir -p $(dir $@)
	GAIN8_OUT=$(dir $@) magic -dnull -noconsole -rcfile $(MAGICRC) $<

# MAIN JOB
convert: setup rtl layout
	PATH="$(CURDIR)/.venv/bin:$$PATH" signoff sim signoff/pumrange.toml convert --corner tt

# SIGN-OFF AND TESTS
signoff: setup rtl layout
	PATH="$(CURDIR)/.venv/bin:$$PATH" signoff run signoff/gain8.toml
	PATH="$(CURDIR)/.venv/bin:$$PATH" signoff run signoff/pumrange.toml

test: setup
	$(PYTHON) -m pytest -q tests

check: signoff test

clean:
	rm -rf $(BUILD)
