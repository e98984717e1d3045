# sieslice

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
PYTHON := .venv/bin/python
CORNER ?= tt

.PHONY: all netlists venv lane pad clock test signoff pending clean

all: netlists

venv: .venv/stamp

.venv/stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# leaf netlists from the schematics
netlists: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: cells/%.sch cells/netlist.tcl cells/sym/nfet.sym cells/sym/pfet.sym
	tclsh cells/netlist.tcl build/netlist $*

# the lane at one corner, outside signoff: errors, eye, energy, eye plot
lane: netlists venv
	SIESLICE_PNG=$(CURDIR)/doc/eye_$(CORNER).png tclsh benches/sieslice.tcl lane --corner $(CORNER)

pad: netlists venv
	tclsh benches/sieslice.tcl pad --corner $(CORNER)

# the clock path in its lane load at one corner: spacings and edge offsets
CLOCK_RUN ?= build/bench/clock/$(CORNER)
clock: netlists venv
	rm -rf $(CLOCK_RUN)
	mkdir -p $(CLOCK_RUN)
	$(PYTHON) benches/corner.py $(CORNER) $(CLOCK_RUN)/header.spice $(CLOCK_ARGS) >/dev/null
	cat build/netlist/*.spice > $(CLOCK_RUN)/cells.spice
	ln -s $(CURDIR)/lane $(CLOCK_RUN)/lane
	printf 'osdi %s/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n' "$${PDK_ROOT:-/opt/pdk}" > $(CLOCK_RUN)/.spiceinit
	cd $(CLOCK_RUN) && ngspice -b $(CURDIR)/benches/clock_tb.sp -o run.log
	grep -q 'clock_tb run complete' $(CLOCK_RUN)/run.log
	grep ' = ' $(CLOCK_RUN)/run.log
	$(PYTHON) benches/phases.py $(CLOCK_RUN)/wave.txt --from 2e-9

channel: venv
	$(PYTHON) benches/channel.py report

test: netlists venv
	$(PYTHON) -m pytest -q tests

signoff: netlists venv
	signoff run signoff/sieslice.toml

clean:
	rm -rf build
