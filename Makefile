# sieslice

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
PYTHON := .venv/bin/python
CORNER ?= tt

.PHONY: all netlists venv lane pad pi offset sampler-wires wires2x wires2x-table clock seeds blocks crossed drift crossed-vref cases bathtub channel test signoff pending clean regmap rtl-lint rtl-synth rtl-test fw logic trace flow layout-png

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

# interpolator phase over its 64 codes at one corner
pi: netlists venv
	tclsh benches/sieslice.tcl pi --corner $(CORNER)

# sampler offsets over seeds 1-4 x 8 at one corner
offset: netlists venv
	tclsh benches/sieslice.tcl offset --corner $(CORNER)

# the sampler's own wire loads doubled at one corner, beside the nominal load:
# sampler_tb (with its sampler_check figures), sampler_regen and the offset
# bench, then their figures side by side
SAMPLER_WIRES := build/sampler_wires/$(CORNER)
sampler-wires: netlists venv
	mkdir -p $(SAMPLER_WIRES)
	for load in 1 2; do \
	  { tclsh benches/sieslice.tcl deck benches/sampler_tb.sp --corner $(CORNER) sampler_wire=$$load && \
	    $(PYTHON) benches/sampler_check.py tb build/bench/sampler_tb/$(CORNER)_sampler_wire$$load \
	      --latch $(SAMPLER_LATCH); } > $(SAMPLER_WIRES)/sampler_tb_$$load.txt & gain=$$!; \
	  tclsh benches/sieslice.tcl deck benches/sampler_regen.sp --corner $(CORNER) sampler_wire=$$load \
	    > $(SAMPLER_WIRES)/sampler_regen_$$load.txt & regen=$$!; \
	  wait $$gain; gain=$$?; wait $$regen; regen=$$?; \
	  [ $$gain = 0 ] && [ $$regen = 0 ] || exit 1; \
	done
	for load in 1 2; do \
	  SIESLICE_WORKERS=$${SIESLICE_WORKERS:-3} tclsh benches/sieslice.tcl offset --corner $(CORNER) \
	    sampler_wire=$$load > $(SAMPLER_WIRES)/offset_$$load.txt || exit 1; \
	done
	@for bench in sampler_tb sampler_regen offset; do \
	  echo "$$bench at $(CORNER): nominal, the sampler's nets doubled, change"; \
	  awk '!/^[A-Za-z0-9_]+ = [-+0-9.eE]+$$/ || /cpu|wall|^seed/ { next } \
	    FNR == NR { nominal[$$1] = $$3; order[++n] = $$1; next } { doubled[$$1] = $$3 } \
	    END { for (k = 1; k <= n; k++) if (order[k] in doubled) \
	      printf "  %-30s %12s %12s %+12.4g\n", order[k], nominal[order[k]], doubled[order[k]], \
	        doubled[order[k]] - nominal[order[k]] }' \
	    $(SAMPLER_WIRES)/$${bench}_1.txt $(SAMPLER_WIRES)/$${bench}_2.txt; \
	done

# The whole lane with every wire doubled, at ss and tt side by side, then the
# doubled-wire table: these figures beside the nominal ones and the doubled
# rows of a signoff run's values (WIRES2X_VALUES).  Name both runs:
# make wires2x WIRES2X_RUN="..." WIRES2X_SWEEP_RUN="..."
WIRES2X := build/wires2x
WIRES2X_VALUES ?= build/signoff/sieslice/spec/values.csv
wires2x: netlists venv
	test -n "$(WIRES2X_RUN)" && test -n "$(WIRES2X_SWEEP_RUN)" || { echo "name WIRES2X_RUN and WIRES2X_SWEEP_RUN"; exit 1; }
	mkdir -p $(WIRES2X)
	tclsh benches/sieslice.tcl lane --corner ss cwire=3e-16 > $(WIRES2X)/lane_ss.txt 2> $(WIRES2X)/lane_ss.log & ss=$$!; \
	tclsh benches/sieslice.tcl lane --corner tt cwire=3e-16 > $(WIRES2X)/lane_tt.txt 2> $(WIRES2X)/lane_tt.log & tt=$$!; \
	wait $$ss; ss=$$?; wait $$tt; tt=$$?; [ $$ss = 0 ] && [ $$tt = 0 ]
	$(MAKE) wires2x-table

# the doubled-wire table again from finished sweep outputs
wires2x-table: venv
	$(PYTHON) benches/wire_table.py --values $(WIRES2X_VALUES) \
	  --sweep ss=$(WIRES2X)/lane_ss.txt --sweep tt=$(WIRES2X)/lane_tt.txt \
	  --sweep-run "$(WIRES2X_SWEEP_RUN)" --run "$(WIRES2X_RUN)" --out doc/wires_table.md

# one hand deck at one corner: make deck-tx_tb CORNER=ss [DECK_ARGS="key=value ..."]
# The retimer's stimulus follows the corner: sampler decision and phase buffer delay.
DECK_ARGS_retime_tb_ss := sdel=50p pdel=26p
DECK_ARGS_retime_tb_ff := pdel=14p
deck-%: netlists venv
	tclsh benches/sieslice.tcl deck benches/$*.sp --corner $(CORNER) $(DECK_ARGS_$*_$(CORNER)) $(DECK_ARGS)

# The sampler's deck, then its clocks, summer hold and levels and latch rails
# from the waveforms it wrote (benches/sampler_check.py).  A sampler_wire=N
# override runs in a folder of its own.
SAMPLER_LATCH := q,qb,x1.xlatch.lq,x1.xlatch.lqb
sampler_tb_run = build/bench/sampler_tb/$(CORNER)$(subst =,,$(addprefix _,$(filter sampler_wire=%,$(1))))
deck-sampler_tb: netlists venv
	tclsh benches/sieslice.tcl deck benches/sampler_tb.sp --corner $(CORNER) $(DECK_ARGS)
	$(PYTHON) benches/sampler_check.py tb $(call sampler_tb_run,$(DECK_ARGS)) --latch $(SAMPLER_LATCH)

# the clock path in its lane load at one corner: spacings and edge offsets
clock: netlists venv
	tclsh benches/sieslice.tcl deck benches/clock_tb.sp --corner $(CORNER) $(CLOCK_ARGS)
	$(PYTHON) benches/phases.py build/bench/clock_tb/$(CORNER)/wave.txt --from 2e-9

# the clock path's mismatch seeds alone at one corner: converter duty, spacings, edge offsets
seeds: netlists venv
	tclsh benches/sieslice.tcl seeds --corner $(CORNER)

# pulses, summer and clock path at one corner, then the model's margins
blocks: netlists venv
	tclsh benches/sieslice.tcl blocks --corner $(CORNER)

# crossed corners, once each, outside signoff (benches/crossed.tcl lists
# them); a failing case is recorded in doc/crossed.md and fails the target
# after the page is written.  CROSSED_CASES picks some of them.
CROSSED_CASES ?=
crossed: netlists venv
	SIESLICE_WORKERS=$${SIESLICE_WORKERS:-2} tclsh benches/crossed.tcl $(CROSSED_CASES); \
	status=$$?; $(PYTHON) benches/crossed.py --out doc/crossed.md || exit 1; exit $$status

# the model's lock code at tt over temperature and supply (the drift the
# mission-mode loop must follow), and its section of doc/crossed.md
DRIFT_CASES := blocks_tt blocks_tt_cold blocks_tt_hot blocks_tt_vdd_low blocks_tt_vdd_high
drift: netlists venv
	SIESLICE_WORKERS=$${SIESLICE_WORKERS:-2} tclsh benches/crossed.tcl $(DRIFT_CASES); \
	status=$$?; $(PYTHON) benches/crossed.py --out doc/crossed.md --section drift || exit 1; exit $$status

# the lane on the RTL's codes at ss and ff with the reference held at 0.525 V,
# and its section of doc/crossed.md
crossed-vref: netlists venv
	SIESLICE_WORKERS=$${SIESLICE_WORKERS:-2} tclsh benches/crossed.tcl lane_ss_vref lane_ff_vref; \
	status=$$?; $(PYTHON) benches/crossed.py --out doc/crossed.md --section vref || exit 1; exit $$status

# the blocks' characterisation at tt, ss and ff, kept as the model's test cases
cases: netlists venv
	mkdir -p tests/cases
	for corner in tt ss ff; do \
	  SIESLICE_CASES=1 tclsh benches/sieslice.tcl characterise --corner $$corner || exit 1; \
	  cp build/bench/characterise/$$corner/char.json tests/cases/char_$$corner.json || exit 1; \
	done

# the model's bathtub at tt from the committed characterisation
bathtub: venv
	$(PYTHON) -m model bathtub tests/cases/char_tt.json --png doc/bathtub_tt.png

channel: venv
	$(PYTHON) benches/channel.py report

# The logic's cocotb tests run apart (make rtl-test): their Verilator builds
# take about two minutes on two cores. The reset test (Icarus) stays here.
test: netlists venv
	$(PYTHON) -m pytest -q -n 8 tests --ignore=tests/logic/test_units.py

signoff: netlists venv
	signoff run signoff/sieslice.toml

clean:
	rm -rf build

# register block, C header and register table from the SystemRDL description
REGMAP_OUT := regmap/generated
regmap: venv
	.venv/bin/peakrdl regblock regmap/sieslice.rdl -o $(REGMAP_OUT) --cpuif apb4-flat --default-reset arst_n
	.venv/bin/peakrdl c-header regmap/sieslice.rdl -o $(REGMAP_OUT)/sieslice_regs.h
	.venv/bin/peakrdl markdown regmap/sieslice.rdl -o doc/registers.md
	sed -i '1i <!-- Generated by `make regmap` (peakrdl markdown) from regmap/sieslice.rdl: edit that file, not this one. -->' doc/registers.md

# the logic: lint every block as its own top, then the whole
RTL_SOURCES := $(shell cat rtl/sources.f)
RTL_BLOCKS := $(basename $(notdir $(filter rtl/%,$(RTL_SOURCES))))
rtl-lint:
	@for top in $(filter-out sieslice_pkg,$(RTL_BLOCKS)); do \
	  echo "lint $$top"; \
	  verilator --lint-only -Wall rtl/lint.vlt $(RTL_SOURCES) --top-module $$top || exit 1; \
	done
	@echo "elaborate sieslice_logic (yosys read_slang)"
	@yosys -q -p "read_slang $(RTL_SOURCES); hierarchy -top sieslice_logic"

# the logic through Yosys (read_slang), to the generic cell library
rtl-synth:
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang $(RTL_SOURCES); synth -top sieslice_logic; stat" 

# the logic's unit tests (cocotb on Verilator, two jobs) and the reset test (Icarus)
rtl-test: venv
	$(PYTHON) -m pytest -q tests/logic

# C training code as a shared library (the logic testbench loads it)
FW_FLAGS := -std=c99 -Wall -Wextra -Werror -O2 -fPIC -shared
FW_LIBRARY ?= build/fw/libsieslice_fw.so
fw: $(FW_LIBRARY)

$(FW_LIBRARY): fw/sieslice_fw.c fw/sieslice_fw.h fw/sieslice_codes.h regmap/generated/sieslice_regs.h
	mkdir -p $(dir $@)
	$(CC) $(FW_FLAGS) -Iregmap/generated -Ifw fw/sieslice_fw.c -o $@

# the logic bench outside signoff: RTL training against the model, the reset test
logic: venv
	$(PYTHON) benches/logic.py

# the logic through ORFS on ASAP7 (the flow bench), then its routed layout drawn
FLOW_RESULTS := build/bench/flow/orfs/results/asap7/sieslice_logic/base
flow: venv
	$(PYTHON) benches/flow.py

layout-png:
	test -f $(FLOW_RESULTS)/6_final.gds || { echo "run make flow first"; exit 1; }
	klayout -b -r flow/layout.py -rd gds=$(FLOW_RESULTS)/6_final.gds \
	  -rd lyp=$(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp -rd png=doc/layout_logic.png

# the logic bench's tt training traced from the RTL's signals, into doc/training_trace.png
trace: venv
	$(PYTHON) benches/trace.py
