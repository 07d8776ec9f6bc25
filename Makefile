# Alconvey build, benches and sign-off
SHELL := /bin/bash

# the same defaults as .ci/run; Magic's start-up file and the flow read them from the environment
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT PDK FLOW_HOME
# xschem stops at once without a home folder, and a shell with only PATH set has none
HOME ?= $(CURDIR)/build/home
export HOME
# parallel simulations of the make targets run outside CI
JOBS ?= 4
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := ccii_follower ccii_output ccii_zmirror ccii_bias ccii_testsw ccii_pulldown
CORE_LEAVES := ccii_follower ccii_output ccii_zmirror
NETLISTS := $(LEAVES:%=build/cells/%.spice) build/cells/ccii_mode.spice build/cells/ccii_core.spice

.PHONY: all netlist model flow logic layout extracted picture plots pmload tt test signoff check mismatch crossings clean

all: netlist

netlist: $(NETLISTS)

# xschem needs a ~/.xschem folder, and parallel runs share undo files unless told not to
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' \
	  --tcl 'set undo_type memory' -o $(@D) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# the drawn block's schematic: ccii_core with its three leaves, without their wire loads
build/cells/ccii_core.spice: cells/ccii_core.spice $(CORE_LEAVES:%=build/cells/%.spice)
	@mkdir -p $(@D)
	cat $^ | grep -v '^Cw' >$@

# ccii_mode from its RTL through the stock OpenROAD flow; the circuit simulates the routed netlist
FLOW_RESULTS := build/flow/results/sky130hd/ccii_mode/base
FLOW_SOURCES := rtl/ccii_mode.sv flow/config.mk flow/ccii_mode.sdc flow/unrouted.tcl flow/flow.py
MODE_PORTS := VDD VSS EN TM0 TM1 enable enb sw_x sw_xb sw_z sw_zb

# The stock flow does not see a change of config.mk or of its hooks, so every run starts afresh.
$(FLOW_RESULTS)/6_final.cdl: $(FLOW_SOURCES)
	rm -rf build/flow
	python3 flow/flow.py

$(FLOW_RESULTS)/6_final.v: $(FLOW_RESULTS)/6_final.cdl

build/cells/ccii_mode.spice: $(FLOW_RESULTS)/6_final.cdl flow/routed_spice.py
	@mkdir -p $(@D)
	python3 flow/routed_spice.py $< $@ --cell ccii_mode --ports "$(MODE_PORTS)"

flow: $(FLOW_RESULTS)/6_final.cdl
	python3 flow/flow.py --reports-only

logic: $(FLOW_RESULTS)/6_final.v
	python3 benches/logic.py

# Verilog-A model of the conveyor, compiled for ngspice
model: build/alconvey.osdi

build/alconvey.osdi: model/alconvey.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# ccii_core drawn in Magic from one Tcl script, written flat as GDS
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/gds/ccii_core.gds

build/gds/ccii_core.gds: layout/ccii_core.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -s $@ || { tail -20 build/layout.log; echo "Magic wrote no GDS"; exit 1; }

# Magic's netlist of the core with each transistor's fingers merged, which the models configuration
# simulates: ngspice sets up about a thousand single-finger instances twenty times slower
extracted: build/extracted/ccii_core_merged.spice

build/extracted/ccii_core_merged.spice: build/gds/ccii_core.gds build/cells/ccii_core.spice layout/merge_fingers.py
	signoff extract signoff/core.toml ccii_core >build/extract.log 2>&1 || { cat build/extract.log; exit 1; }
	python3 layout/merge_fingers.py build/extracted/ccii_core.spice $@

# picture of the drawn core for the documents, from KLayout's Python module
PYTHON_EXE ?= python3

picture: doc/ccii_core_layout.png

doc/ccii_core_layout.png: build/gds/ccii_core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py

# the datasheet's plots from bench runs at tt, outside CI (plots/alconvey_plots.toml)
plots: netlist model layout extracted
# signoff sim exits 1 when a row is missed; a miss of a row that is not on signoff/pending stops here,
# and a run that failed otherwise leaves curves missing, on which doc/plots.py fails
	signoff sim plots/alconvey_plots.toml model filter zsweep zac zswing noise --corner tt -j $(JOBS) --out build/plots >build/plots.log 2>&1 \
	  || ! grep '^row .*, missed' build/plots.log | sed 's/^row \([^,]*\),.*/alconvey:spec:\1/' \
	    | grep -qvxFf <(cut -d' ' -f1 signoff/pending) || { cat build/plots.log; exit 1; }
	python3 doc/plots.py build/plots/spec

# the datasheet's phase margin against the load at X, 3 to 50 pF at every CI corner, outside CI
pmload: netlist model layout extracted
	signoff sim plots/alconvey_plots.toml pmload -j $(JOBS) --out build/pmload >build/pmload.log 2>&1 \
	  || { cat build/pmload.log; exit 1; }
	grep '^pmload' build/pmload.log
	python3 doc/plots.py build/pmload/spec pmload

tt: netlist model layout extracted
	signoff sim signoff/alconvey.toml func --corner tt

test: netlist model
	python3 -m pytest -q tests

# every configuration in signoff/, one after the other
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlist model layout extracted
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

check: test signoff

# 300 mismatch samples of the statistical rows at every CI corner, outside CI; figures go in doc/records.rst
MISMATCH_CORNERS := tt ss_cold ff_hot

mismatch: netlist model layout extracted
	@mkdir -p build
	@set -e; for corner in $(MISMATCH_CORNERS); do for bench in offset zcopy; do \
	  log=build/mismatch_$${bench}_$$corner.log; \
	  signoff sim signoff/alconvey.toml $$bench --corner $$corner --samples 300 -j $(JOBS) --out build/mismatch >$$log 2>&1 \
	    || { cat $$log; exit 1; }; \
	  grep '^row' $$log; done; done

# the whole circuit's short benches at the crossings of the ranges, outside CI; figures go in doc/records.rst.
# A missed row is a figure to record, so only a run that gave no value stops the target.
CROSSING_CORNERS := ss_hot_low ff_hot_low ff_cold_high tt_cold tt_passives_high tt_passives_low
CROSSING_BENCHES := zx bw loop offset zcopy startup zac zswing zsine noise step
# the leaf schematics' device rows at the four crossings that the CI corners miss
SCHEMATIC_CROSSINGS := ss_hot_low ff_hot_low ff_cold_high tt_cold
SCHEMATIC_BENCHES := zloop opsat

crossings: netlist model layout extracted
	@mkdir -p build
	@set -e; for corner in $(CROSSING_CORNERS); do \
	  log=build/crossings_$$corner.log; \
	  signoff sim crossings/alconvey_crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(JOBS) --out build/crossings >$$log 2>&1 \
	    || { grep -q '^row' $$log && ! grep -q 'not measured' $$log; } || { cat $$log; exit 1; }; \
	  grep '^row' $$log; done
	@set -e; for corner in $(SCHEMATIC_CROSSINGS); do \
	  log=build/crossings_schematic_$$corner.log; \
	  signoff sim crossings/schematic_crossings.toml $(SCHEMATIC_BENCHES) --corner $$corner -j $(JOBS) --out build/crossings_schematic >$$log 2>&1 \
	    || { grep -q '^row' $$log && ! grep -q 'not measured' $$log; } || { cat $$log; exit 1; }; \
	  grep '^row' $$log; done

clean:
	rm -rf build
