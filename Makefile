PYTHON ?= .venv/bin/python
BUILD := build

.PHONY: all setup rtl convert signoff test check clean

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

# MAIN JOB
convert: setup rtl
	PATH="$(CURDIR)/.venv/bin:$$PATH" signoff sim signoff/pumrange.toml convert --corner tt

# SIGN-OFF AND TESTS
signoff: setup rtl
	PATH="$(CURDIR)/.venv/bin:$$PATH" signoff run signoff/pumrange.toml

test: setup
	$(PYTHON) -m pytest -q tests

check: signoff test

clean:
	rm -rf $(BUILD)
