CORNER ?= tt
CONFIG := signoff/ratstrobe.toml
PYTHON := .venv/bin/python
SIM = signoff sim $(CONFIG) $(1) --corner $(CORNER) --out build/make/$@-$(CORNER)

.PHONY: all rtl venv test timing blocks mismatch loop logic flow behavioural timestep clean

# The blocks bench at one corner, with the model's figures from its table
all: rtl venv
	$(call SIM,blocks)

rtl: build/rtl/sigma_delta_cosim.vvp

build/rtl/sigma_delta_cosim.vvp: rtl/sigma_delta_cosim.sv rtl/sigma_delta.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

venv: .venv/installed

.venv/installed: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# One bench at one corner, as sign-off runs it
timing blocks mismatch loop logic: rtl venv
	$(call SIM,$@)

# The logic through the stock OpenROAD flow, with its slow and fast corners in one run
flow:
	$(call SIM,$@)

# The loop with every block replaced by its behavioural stand-in
behavioural: rtl
	RATSTROBE_STANDINS="bias divider selector pfd pump vcdl buffer" $(call SIM,loop)

# Strobe edges at largest steps of 1, 2.5, 5 and 10 ps over the first 10 ns after the standby exit
timestep: rtl
	RATSTROBE_STUDY=timestep $(call SIM,loop)

test: rtl venv
	tclsh tests/run.tcl

clean:
	rm -rf build
