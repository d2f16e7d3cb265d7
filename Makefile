# cacsync build and checks

CELLS := mixer_core ota integrator bias clkdrv clkdrv_c2 clkdrv_single clkdrv_single_c2
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

# xschem wants a .xschem folder in HOME, and several runs at once need undo in memory
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'

NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL := rtl/cacsync_seq.sv rtl/cacsync_seq_cosim.sv
VVP := build/rtl/cacsync_seq.vvp

BENCH_INPUTS := build/bench/clock_detect.txt build/bench/clock_startup.txt

CONFIGS := signoff/cacsync.toml signoff/mixer_core.toml

.PHONY: all netlists rtl bench-inputs layout extract layout-png flow flow-png detect datasheet-plots test tcltest seq-check seq-bench signoff clean
.PHONY: crossings mismatch input-range convergence transistor-beat level-dependence theta-sweep theta-ideal-cd \
    level-ideal-cd

all: netlists rtl bench-inputs layout extract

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

# beat bench: 880 sample clocks of 16 ticks and a few to spare
build/bench/clock_beat.txt: scripts/clock_source.tcl | build/bench
	tclsh $< $@ 26 14200

# startup bench: RST_N released in tick 400, one sample clock after the last supply ramp
build/bench/clock_startup.txt: scripts/clock_source.tcl | build/bench
	tclsh $< $@ 400 1420

build/xschem build/rtl build/bench build/layout build/extracted $(XSCHEM_HOME)/.xschem:
	mkdir -p $@

# mixer_core drawn in Magic; the script writes the GDS into build/layout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/mixer_core.gds

build/layout/mixer_core.gds: layout/mixer_core.tcl | build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ && ! grep -Eiq 'error|failure|failed' build/layout/magic.log || \
	    { rm -f $@; echo "Magic failed on $< (see build/layout/magic.log)"; exit 1; }
	@grep -m1 'mixer_core size' build/layout/magic.log

# mixer_core extracted again with each switch's fingers merged into one instance
extract: build/extracted/mixer_core.spice

build/extracted/mixer_core.spice: layout/extract.tcl build/layout/mixer_core.gds build/xschem/mixer_core.spice | build/extracted
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/extracted/magic.log 2>&1
	@test -s $@ && ! grep -Eiq 'error|failure|failed' build/extracted/magic.log || \
	    { rm -f $@; echo "Magic failed on $< (see build/extracted/magic.log)"; exit 1; }
	@grep -m1 'Devs merged' build/extracted/magic.log

layout-png: build/layout/mixer_core.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/mixer_core_layout.png

# sequencer through the stock OpenROAD flow; the run stays in build/flow
FLOW_RUN := build/flow
FLOW_GDS := $(FLOW_RUN)/results/ihp-sg13g2/cacsync_seq/base/6_final.gds

flow:
	bash flow/run.sh $(FLOW_RUN)

$(FLOW_GDS): rtl/cacsync_seq.sv $(wildcard flow/*)
	bash flow/run.sh $(FLOW_RUN)

flow-png: $(FLOW_GDS)
	$(PYTHON_EXE) layout/plot_layout.py $< doc/cacsync_seq_layout.png 600

# one detect run at the typical corner
detect: all
	signoff sim signoff/cacsync.toml detect --corner tt

# the co-simulated sequencer against its weight table and gap rules, outside signoff
SEQ_DIR := $(CURDIR)/build/seq
seq-check: all
	mkdir -p $(SEQ_DIR)
	printf '* sequencer check\n.param dvdd=1.2\n' > $(SEQ_DIR)/header.spice
	printf '* no cells\n' > $(SEQ_DIR)/cells.spice
	SIGNOFF_DIR=$(SEQ_DIR) SIGNOFF_HEADER=$(SEQ_DIR)/header.spice SIGNOFF_NETLIST=$(SEQ_DIR)/cells.spice \
	    tclsh scripts/simulate.tcl -sequencer benches/seq_cosim.sp cosim
	tclsh scripts/seq_check.tcl $(SEQ_DIR)/cosim/seq.dat > $(SEQ_DIR)/figures.txt
	@cat $(SEQ_DIR)/figures.txt
	@grep -qx 'seq_errors = 0' $(SEQ_DIR)/figures.txt || { echo 'sequencer check failed'; exit 1; }

# the sequencer's Icarus testbench and reset test, as the signoff bench seq runs them
seq-bench:
	tclsh scripts/seq_bench.tcl $(CURDIR)/build/seq_bench

# The datasheet's curves from the model, tones and linearity benches at tt, drawn with gnuplot.
# The PNGs in doc/plots are committed with this generator.
DATASHEET_RUN := build/datasheet

datasheet-plots: all
	signoff sim signoff/cacsync.toml model tones linearity --corner tt --samples 0 --out $(DATASHEET_RUN)
	tclsh scripts/datasheet_plots.tcl $(DATASHEET_RUN) doc/plots

tcltest:
	tclsh tests/all.tcl

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# every configuration runs whole, and the pending list is printed whatever signoff says
test: all tcltest seq-check
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

# Outside CI: each block's shortest bench at the crossings of the ranges, the whole detector
# under mismatch, and with the source common mode 0.25 V off VCM (vector error and
# compression). The design notes keep the results, failures too.
crossings: all
	@status=0; signoff sim benches/crossings.toml ota_settle ota_loop clkdrv mixer --out build/crossings \
	    > build/crossings.txt 2>&1 || status=$$?; cat build/crossings.txt; exit $$status

mismatch: all
	@status=0; signoff sim benches/characterisation.toml detect linearity --corner tt --out build/mismatch \
	    > build/mismatch.txt 2>&1 || status=$$?; cat build/mismatch.txt; exit $$status

input-range: all
	@status=0; signoff sim benches/characterisation.toml input_high input_low linearity_high linearity_low \
	    --corner tt,ss,ff --out build/input-range \
	    > build/input-range.txt 2>&1 || status=$$?; cat build/input-range.txt; exit $$status

# Outside CI: every bench that reads a small difference once more at tt, at ten times CI's
# tolerance (benches/convergence.toml). The mixer and OTA decks set their own reltol, so their
# tight copies are made here from the CI decks with that one value changed. The copies sit in
# build/ itself, where their decks' includes of ../build/xschem still resolve.
CONVERGENCE_DECKS := $(addprefix build/,mixer_tight.sp ota_settle_tight.sp)
CONVERGENCE_BENCHES := detect_tight tones_tight linearity_tight startup_tight supply_tight \
    mixer_tight ota_settle_tight clkdrv_skew_tight

convergence: all $(CONVERGENCE_DECKS)
	@status=0; signoff sim benches/convergence.toml $(CONVERGENCE_BENCHES) --corner tt --out build/convergence \
	    > build/convergence.txt 2>&1 || status=$$?; cat build/convergence.txt; exit $$status

# Each copy must differ from its source in exactly the lines named, or it is not made.
define tighten
sed 's/^\(\.options .*\)reltol=1e-4/\1reltol=1e-5/' $< > $@
@test "$$(diff $< $@ | grep -c '^>')" = 1 || { rm -f $@; echo "$<: no .options line with reltol=1e-4"; exit 1; }
endef

build/%_tight.sp: benches/%.sp
	@mkdir -p build
	$(tighten)

# The beat of a 101 kHz input on the transistors at tt: full and half scale at reltol 1e-4 and
# full scale at the deck's own 1e-3. On three cores they take about 1 h 40 min of wall.
transistor-beat: all build/bench/clock_beat.txt
	@status=0; signoff sim benches/beat.toml beat_full beat_half beat_full_coarse --corner tt --out build/beat \
	    > build/beat.txt 2>&1 || status=$$?; cat build/beat.txt; exit $$status

# The detector's level dependence at every corner at reltol 1e-5, for the comparison with the
# model's level_change_pct, and at tt and ss again with chgtol 1e-13 (benches/level.toml).
# About 45 min of CPU; each run at reltol 1e-5 takes about 1.5 to 2 times one of CI.
level-dependence: all
	@status=0; signoff sim benches/level.toml linearity_converged --corner tt,ss,ff --out build/level \
	    > build/level.txt 2>&1 || status=$$?; \
	signoff sim benches/level.toml linearity_converged_chgtol --corner tt,ss --out build/level-chgtol \
	    >> build/level.txt 2>&1 || status=$$?; cat build/level.txt; exit $$status

# Settled I and Q of a 100 kHz input at five input phases on the transistors at tt: full scale
# at reltol 1e-4 and at the deck's own 1e-3, half scale at 1e-4, and the model's own sweep
# (benches/theta.toml). The phases are fitted once signoff has run them. About 45 min of CPU,
# 25 min on two cores.
THETA_PHASES := 0:0 22:22.5 45:45 67:67.5 90:90
THETA_BENCHES := $(foreach p,$(THETA_PHASES),theta_$(firstword $(subst :, ,$(p))) \
    theta_$(firstword $(subst :, ,$(p)))_coarse theta_$(firstword $(subst :, ,$(p)))_half) model_theta
theta_records = $(foreach p,$(THETA_PHASES),$(lastword $(subst :, ,$(p))) \
    build/theta/spec/theta_$(firstword $(subst :, ,$(p)))$(1)/tt/detect/detect.dat)

theta-sweep: all
	@status=0; signoff sim benches/theta.toml $(THETA_BENCHES) --corner tt --out build/theta \
	    > build/theta.txt 2>&1 || status=$$?; cat build/theta.txt; test $$status = 0
	@echo "reltol 1e-4:"; tclsh scripts/theta.tcl 5.6640625e-6 3 1.0 $(call theta_records,)
	@echo "reltol 1e-3:"; tclsh scripts/theta.tcl 5.6640625e-6 3 1.0 $(call theta_records,_coarse)
	@echo "half scale:"; tclsh scripts/theta.tcl 5.6640625e-6 3 0.5 $(call theta_records,_half)

# The full-scale sweep at reltol 1e-4 with Cd's output-side switches ideal
# (benches/ideal_cd.toml). About 17 min of CPU.
IDEAL_CD_NETLISTS := $(CELLS:%=build/ideal_cd/%.spice)

theta-ideal-cd: all $(IDEAL_CD_NETLISTS)
	@status=0; signoff sim benches/ideal_cd.toml $(foreach p,$(THETA_PHASES),ideal_cd_$(firstword $(subst :, ,$(p)))) \
	    --corner tt --out build/theta-ideal-cd > build/theta-ideal-cd.txt 2>&1 || status=$$?; \
	    cat build/theta-ideal-cd.txt; test $$status = 0
	@tclsh scripts/theta.tcl 5.6640625e-6 3 1.0 $(foreach p,$(THETA_PHASES),$(lastword $(subst :, ,$(p))) \
	    build/theta-ideal-cd/spec/ideal_cd_$(firstword $(subst :, ,$(p)))/tt/detect/detect.dat)

# The linearity bench's three runs at CI's tolerance at every corner with the same ideal
# switches (benches/ideal_cd.toml). About 20 min of CPU, 7 min on three cores.
level-ideal-cd: all $(IDEAL_CD_NETLISTS)
	@status=0; signoff sim benches/ideal_cd.toml linearity_ideal_cd --corner tt,ss,ff \
	    --out build/level-ideal-cd > build/level-ideal-cd.txt 2>&1 || status=$$?; \
	    cat build/level-ideal-cd.txt; test $$status = 0

build/ideal_cd/%.spice: build/xschem/%.spice
	@mkdir -p build/ideal_cd
	cp $< $@

# Each CMOS pair becomes one switch, and the switch model goes inside the subcircuit.
build/ideal_cd/integrator.spice: build/xschem/integrator.spice
	@mkdir -p build/ideal_cd
	sed -e 's/^XM3N DPO DCI OUTP VSS .*/SM3 DPO OUTP DCI VSS ideal_cd/' -e '/^XM3P OUTP DCIB DPO /d' \
	    -e 's/^XM4N DNO DCI OUTN VSS .*/SM4 DNO OUTN DCI VSS ideal_cd/' -e '/^XM4P OUTN DCIB DNO /d' \
	    -e 's/^\*\*\.ends/.model ideal_cd sw vt=1.65 vh=0.2 ron=2k roff=1e13\n**.ends/' $< > $@
	@test "$$(diff $< $@ | grep -c '^[<>]')" = 7 || { rm -f $@; echo "$<: XM3 and XM4 not found as expected"; exit 1; }

clean:
	rm -rf build
