# cacsync build and checks

CELLS := mixer_core ota integrator bias clkdrv
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

# xschem wants a .xschem folder in HOME, and several runs at once need undo in memory
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'

NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL := rtl/cacsync_seq.sv rtl/cacsync_seq_cosim.sv
VVP := build/rtl/cacsync_seq.vvp

BENCH_INPUTS := build/bench/clock_detect.txt

.PHONY: all netlists rtl bench-inputs detect test tcltest signoff clean

all: netlists rtl bench-inputs

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch | build/xschem $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

rtl: $(VVP)

$(VVP): $(RTL) | build/rtl
	iverilog -g2012 -o $@ -s cacsync_seq_cosim $(RTL)

bench-inputs: $(BENCH_INPUTS)

# CLK and RST_N events: RST_N released in tick 26, 1400 CLK cycles
build/bench/clock_detect.txt: scripts/clock_source.tcl | build/bench
	tclsh $< $@ 26 1400

build/xschem build/rtl build/bench $(XSCHEM_HOME)/.xschem:
	mkdir -p $@

# one detect run at the typical corner
detect: all
	signoff sim signoff/cacsync.toml detect --corner tt

tcltest:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/cacsync.toml

test: all tcltest signoff
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
