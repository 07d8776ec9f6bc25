# Alconvey build, benches and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := ccii_follower ccii_output ccii_zmirror ccii_bias ccii_testsw
CORE_LEAVES := ccii_follower ccii_output ccii_zmirror
NETLISTS := $(LEAVES:%=build/cells/%.spice) build/cells/ccii_mode.spice build/cells/ccii_core.spice

.PHONY: all netlist layout picture tt test signoff check mismatch clean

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

build/cells/ccii_mode.spice: cells/ccii_mode.spice
	@mkdir -p $(@D)
	cp $< $@

# ccii_core drawn in Magic from one Tcl script, written flat as GDS
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/gds/ccii_core.gds

build/gds/ccii_core.gds: layout/ccii_core.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout.log 2>&1
	@grep -q "WIRE conflicts: 0" build/layout.log || { grep WIRE build/layout.log; exit 1; }
	@test -s $@

# picture of the drawn core for the documents, from KLayout's Python module
PYTHON_EXE ?= python3

picture: doc/ccii_core_layout.png

doc/ccii_core_layout.png: build/gds/ccii_core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py

tt: netlist
	signoff sim signoff/alconvey.toml func --corner tt

test: netlist
	python3 -m pytest -q tests

# every configuration in signoff/, one after the other
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlist
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

check: test signoff

# 300 mismatch samples of the statistical rows at tt, outside CI; its figures are recorded in doc/records.rst
mismatch: netlist
	@mkdir -p build
	@set -e; for bench in offset zcopy; do \
	  signoff sim signoff/alconvey.toml $$bench --corner tt --samples 300 >build/mismatch_$$bench.log 2>&1 \
	    || { cat build/mismatch_$$bench.log; exit 1; }; \
	  cat build/mismatch_$$bench.log; done

clean:
	rm -rf build
