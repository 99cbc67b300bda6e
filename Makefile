# wake_osc build, tests and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/wake_osc.toml

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists rtl test sim signoff clean

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem needs the kit selected and a settings folder in HOME
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(notdir $@) $(notdir $<)
	@test -s $@

rtl: build/rtl/wake_sequencer.vvp build/rtl/wake_run_bench.vvp build/rtl/wake_mid_bench.vvp \
     build/rtl/wake_pulse_bench.vvp

build/rtl/wake_sequencer.vvp: rtl/wake_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# sequencer and bench-side stimulus of the wake benches, one top module each
build/rtl/%_bench.vvp: rtl/wake_sequencer.sv benches/wake_stimulus.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s $*_bench -o $@ $^

test:
	tclsh tests/run.tcl

sim: all
	signoff sim $(CONFIG) osc --corner tt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# osc_core: the hand-written level with the comparator below it, and its
# layout drawn by one Magic script. The xschem netlist leaves its own
# subcircuit lines commented, so they are restored here.
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

build/netlist/comparator_subckt.spice: build/netlist/comparator.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

build/netlist/osc_core.spice: spice/osc_core.spice build/netlist/comparator_subckt.spice
	cat $^ > $@

layout: build/netlist/osc_core.spice build/layout/osc_core.gds

build/layout/osc_core.gds: layout/osc_core.tcl build/netlist/comparator.spice
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/osc_core.tcl < /dev/null \
	  > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@

layout-png: doc/osc_core_layout.png

doc/osc_core_layout.png: scripts/layout_png.py build/layout/osc_core.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/osc_core.gds $@

# Datasheet: plots and the results table from one sign-off run folder.
# COMMIT names the commit that the run was made from. The wake plot can
# come from another run folder (WAKE_RUN, WAKE_COMMIT).
RUN         ?= build/signoff/wake_osc
WAKE_RUN    ?= $(RUN)
WAKE_COMMIT ?= $(COMMIT)
VENV        := build/venv

.PHONY: plots datasheet

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install matplotlib numpy

plots: $(VENV)/bin/python
	@test -n "$(COMMIT)" || { echo "make plots needs COMMIT, the commit of $(RUN)"; exit 1; }
	$(VENV)/bin/python scripts/datasheet_plots.py --run $(RUN) --commit $(COMMIT) \
	  --wake-run $(WAKE_RUN) --wake-commit $(WAKE_COMMIT) --out doc

datasheet: plots
	tclsh scripts/datasheet_table.tcl -run $(RUN) -commit $(COMMIT) \
	  -output doc/datasheet_results.rst -open doc/datasheet_open.rst

# Sequencer: its bench in Icarus around the model, and the stock flow
.PHONY: sequencer-tb flow

sequencer-tb:
	tclsh scripts/sequencer_tb.tcl

flow:
	tclsh scripts/flow.tcl
