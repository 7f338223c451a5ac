PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CELLS := fdsm_gm fdsm_vco fdsm_buf fdsm_quant
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
CONFIG := signoff/fdsm.toml
CORNER ?= tt

.DELETE_ON_ERROR:

.PHONY: all setup netlists main test sim signoff trim-range crossings clean

all: netlists

setup:
	python3 -m pip install --quiet --disable-pip-version-check pytest numpy

netlists: $(NETLISTS)

# xschem needs its user folder, which CI does not have, and finds the local symbols from xschem/ only
$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $*.sch > $(abspath $(@D))/$*.log 2>&1
	@test -s $@ && ! grep -q 'IS MISSING' $@ || { cat $(@D)/$*.log; grep 'IS MISSING' $@; rm -f $@; exit 1; }

# the whole circuit at the typical corner: trim, then -FS, 0 and +FS through the quantizer
main: setup netlists
	signoff sim $(CONFIG) system --corner tt

test: setup
	python3 -m pytest -q

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists
	signoff run $(CONFIG)

# trim range at tt with IBIAS 25% low and high; the result is kept in runs/
trim-range: netlists
	@mkdir -p runs
	signoff sim $(CONFIG) trim --corner tt --samples 0 --at ibias=3.75e-6,6.25e-6 | tee runs/trim_range.txt

# each block's shortest bench at the crossings of signoff/crossings.toml, misses too; the result is kept in runs/
CROSSING_BENCHES := gmsweep headroom noise startup trim overrange tuning
CROSSING_CORNERS := ss_cold_hv_rhigh,ss_cold_hv_rlow,ff_hot_lv_rhigh,ff_hot_lv_rlow
CROSSING_JOBS ?= 3
crossings: netlists
	@mkdir -p runs
	bash -o pipefail -c 'signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(CROSSING_JOBS) --out $(BUILD)/crossings | tee runs/crossings.txt'

clean:
	rm -rf $(BUILD)
