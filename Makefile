# wake_osc build, tests and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/wake_osc.toml

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists rtl test sim signoff clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem needs the kit selected and a settings folder in HOME
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(notdir $@) $(notdir $<)
	@test -s $@

rtl: build/rtl/wake_sequencer.vvp

build/rtl/wake_sequencer.vvp: rtl/wake_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

test:
	tclsh tests/run.tcl

sim: all
	signoff sim $(CONFIG) osc --corner tt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
