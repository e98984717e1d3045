# sieslice

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
PYTHON := .venv/bin/python
CORNER ?= tt

.PHONY: all netlists venv lane pad test signoff pending clean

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

channel: venv
	$(PYTHON) benches/channel.py report

test: netlists venv
	$(PYTHON) -m pytest -q tests

signoff: netlists venv
	signoff run signoff/sieslice.toml

clean:
	rm -rf build
