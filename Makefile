CORNER ?= tt
BLOCKS := bias divider selector pfd pump vcdl buffer
LIMITS := signoff/ratstrobe.limits.toml
RUN := build/loop/$(CORNER)
SPICEINIT := build/spice/.spiceinit

.PHONY: all loop behavioural timestep rtl test clean

all: loop

rtl: build/rtl/sigma_delta_cosim.vvp

build/rtl/sigma_delta_cosim.vvp: rtl/sigma_delta_cosim.sv rtl/sigma_delta.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(SPICEINIT):
	mkdir -p $(@D)
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi %s\n' \
		"$$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > $@

build/$(CORNER)/header.spice: $(LIMITS) scripts/header.tcl
	mkdir -p $(@D)
	tclsh scripts/header.tcl $(LIMITS) $(CORNER) $@ > build/$(CORNER)/corner.sh

build/$(CORNER)/netlist.spice: $(wildcard $(BLOCKS:%=circuits/%.sp))
	mkdir -p $(@D)
	cat $^ > $@

# The locked loop at one corner, as the signoff bench runs it
loop: rtl $(SPICEINIT) build/$(CORNER)/header.spice build/$(CORNER)/netlist.spice
	rm -rf $(RUN) && mkdir -p $(RUN)
	. build/$(CORNER)/corner.sh && SPICE_USERINIT_DIR=$(CURDIR)/build/spice \
		SIGNOFF_HEADER=build/$(CORNER)/header.spice SIGNOFF_NETLIST=build/$(CORNER)/netlist.spice \
		SIGNOFF_DIR=$(RUN) tclsh scripts/loop.tcl

# The same loop with every block replaced by its behavioural stand-in
behavioural:
	$(MAKE) loop RUN=build/behavioural/$(CORNER) RATSTROBE_STANDINS="$(BLOCKS)"

# Strobe edges at time steps of 1, 2.5 and 5 ps over the first 20 ns after the standby exit
timestep:
	$(MAKE) loop RUN=build/timestep/$(CORNER) RATSTROBE_STUDY=timestep

test: rtl
	tclsh tests/run.tcl

clean:
	rm -rf build
