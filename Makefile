# the kit and the flow for every tool that make starts, since Magic's start-up file falls back to a kit under HOME
# when PDK_ROOT is not in the environment
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT PDK FLOW_HOME

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CELLS := fdsm_gm fdsm_vco fdsm_buf fdsm_quant fdsm_reg
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
CONFIG := signoff/fdsm.toml
CORNER ?= tt
SHELL := bash
.SHELLFLAGS := -o pipefail -c

.DELETE_ON_ERROR:

.PHONY: all setup netlists main test sim signoff decimator flow trim table tuning dac spectrum ideal-attempts datasheet trim-range \
	headroom \
	trim30 timestep record-length record-tuning record-system record-power record-curves supply-split supply crossings clean layout \
	layout-png

all: netlists

setup:
	python3 -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib

netlists: $(NETLISTS)

# xschem needs its user folder, which CI does not have, and finds the local symbols from xschem/ only
$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $*.sch > $(abspath $(@D))/$*.log 2>&1
	@test -s $@ && ! grep -q 'IS MISSING' $@ || { cat $(@D)/$*.log; grep 'IS MISSING' $@; rm -f $@; exit 1; }

# the whole circuit at the typical corner: trim, then -FS, 0 and +FS through the quantizer
main: setup netlists layout
	signoff sim $(CONFIG) system --corner tt --at jobs=3

test: setup
	python3 -m pytest -q

sim: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists layout
	signoff run $(CONFIG)

# the decimator in Icarus against its reference, and its stock OpenROAD flow
decimator:
	signoff sim $(CONFIG) decimator --corner tt

flow:
	signoff sim $(CONFIG) flow --corner tt

# a recorded run in runs/: the command and the commit on the first line, then what signoff printed and each run's
# own log; a failed run leaves the earlier record in place
define record
@mkdir -p runs $(BUILD)/runs
{ echo "make $@: $(RUN) --out $(BUILD)/$@, commit $$(git describe --always --dirty --abbrev=12)" && \
  $(RUN) --out $(BUILD)/$@ && tail -n +1 $$(find $(BUILD)/$@/spec -name command.log | sort); } | tee $(BUILD)/runs/$@.txt
mv $(BUILD)/runs/$@.txt runs/$@.txt
endef

# the same for runs whose misses are kept in the record too, which still ends the target with the run's status
define record_misses
@mkdir -p runs $(BUILD)/runs
{ echo "make $@: $(RUN) --out $(BUILD)/$@, commit $$(git describe --always --dirty --abbrev=12)" && \
  $(RUN) --out $(BUILD)/$@; } | tee $(BUILD)/runs/$@.txt; \
status=$$?; mv $(BUILD)/runs/$@.txt runs/$@.txt; exit $$status
endef

# production trim: the code for 5 MHz at zero input and 27 C, at tt
trim: RUN = signoff sim $(CONFIG) trim --corner tt --samples 0

# production correction table at tt, 17 points of about an hour of CPU each; TABLE_JOBS sets the parallel ngspice runs
TABLE_JOBS ?= 3
table: RUN = signoff sim $(CONFIG) table --corner tt --at jobs=$(TABLE_JOBS)

# tuning curves and trim DAC steps at the three corners for the datasheet
tuning: RUN = signoff sim $(CONFIG) tuning --corner tt,ss_cold,ff_hot --samples 0 -j 3
dac: RUN = signoff sim $(CONFIG) dac --corner tt,ss_cold,ff_hot --samples 0 -j 3

# the model at tt, whose sine before and after its correction table makes the datasheet's spectrum
spectrum: RUN = signoff sim $(CONFIG) model --corner tt

# the ideal bench's three recorded attempts: the row's own record, the record four times longer, and the tones on the
# coherent bins either side of 1 kHz at both lengths
IDEAL_ATTEMPTS := runs/ideal-attempt-1.txt runs/ideal-attempt-2.txt runs/ideal-attempt-3.txt
IDEAL := signoff sim $(CONFIG) ideal --corner tt
runs/ideal-attempt-1.txt: RUN = $(IDEAL)
runs/ideal-attempt-1.txt: RUNS = 1
runs/ideal-attempt-2.txt: RUN = $(IDEAL) --at words=16384
runs/ideal-attempt-2.txt: RUNS = 1
runs/ideal-attempt-3.txt: RUN = $(IDEAL) --at words=4096,16384 --at tone_hz=900,1125 -j 4
runs/ideal-attempt-3.txt: RUNS = 4

# the supply shift of the trimmed centre at tt split between the transconductor, the DAC and the ring's regulator,
# each on its own supply, on their schematics
supply-split: RUN = signoff sim $(CONFIG) supply --corner tt --samples 0 --at split=1

# the trimmed centre across the supply at 27 C at the three corners' process and passives, 10 mismatch samples each
supply: RUN = signoff sim $(CONFIG) supply --corner tt,ss_cold,ff_hot --samples 10 -j 3

# the headroom bench at the three corners, which prints the IBIAS pin's voltage beside the judged devices' headroom
headroom: RUN = signoff sim $(CONFIG) headroom --corner tt,ss_cold,ff_hot --samples 0 -j 3

trim table tuning dac spectrum record-tuning record-system record-power record-curves supply-split supply headroom: netlists layout
	$(record)

# the row misses in every attempt, which fails signoff sim, so a record is kept once each of its runs gave its figure
ideal-attempts: $(IDEAL_ATTEMPTS)

.PHONY: $(IDEAL_ATTEMPTS)
$(IDEAL_ATTEMPTS): netlists layout
	@mkdir -p runs $(BUILD)/runs
	{ echo "make $@: $(RUN) --out $(BUILD)/$(basename $(@F)), commit $$(git describe --always --dirty --abbrev=12)"; \
	  $(RUN) --out $(BUILD)/$(basename $(@F)); tail -n +1 $$(find $(BUILD)/$(basename $(@F))/spec -name command.log | sort); \
	} | tee $(BUILD)/runs/$(@F)
	test "$$(grep -c '^ideal tt[ :].*sqnr_db=' $(BUILD)/runs/$(@F))" = $(RUNS)
	mv $(BUILD)/runs/$(@F) $@

# the datasheet's plots from runs/ and its table of rows from signoff values, by default those of the last sign-off;
# VALUES can name other values.csv files
VALUES ?= $(BUILD)/signoff/fdsm/spec/values.csv
# the model bench's run at tt whose sine makes the spectrum: make spectrum's, or a sign-off's
SPECTRUM_RUN ?= $(BUILD)/spectrum/spec/model/tt
PLOT := PYTHONPATH=. python3

datasheet: setup
	$(PLOT) doc/plots/tuning.py runs/tuning.txt doc/fdsm_tuning.png
	$(PLOT) doc/plots/dac.py runs/dac.txt doc/fdsm_dac.png
	$(PLOT) doc/plots/table.py runs/table.txt doc/fdsm_table.png
	$(PLOT) doc/plots/spectrum.py $(SPECTRUM_RUN) doc/fdsm_spectrum.png
	python3 -m tools.datasheet $(VALUES)

# trim range at the three corners with IBIAS 5 and 10 % low and high, 10 mismatch samples each, for the IBIAS tolerance
# that the trim covers at each corner; a sample that misses the centre frequency is recorded too, once each of the 120
# runs has given its code
TRIM_RANGE := signoff sim $(CONFIG) trim --corner tt,ss_cold,ff_hot --samples 10 \
	--at ibias=4.5e-6,4.75e-6,5.25e-6,5.5e-6 -j 3
trim-range: netlists layout
	@mkdir -p runs $(BUILD)/runs
	{ echo "make $@: $(TRIM_RANGE) --out $(BUILD)/$@, commit $$(git describe --always --dirty --abbrev=12)"; \
	  $(TRIM_RANGE) --out $(BUILD)/$@; tail -n +1 $$(find $(BUILD)/$@/spec -name command.log | sort); \
	} | tee $(BUILD)/runs/$@.txt
	test "$$(grep -c '^code = ' $(BUILD)/runs/$@.txt)" = 120
	mv $(BUILD)/runs/$@.txt runs/$@.txt

# trim with 30 mismatch samples at each corner, too long for CI; JOBS=N limits the cores, and the result is kept in runs/
trim30: RUN = signoff sim $(CONFIG) trim --corner tt,ss_cold,ff_hot --samples 30 $(if $(JOBS),-j $(JOBS))
trim30: netlists layout
	$(record_misses)

# the trimmed centre at tt with the largest time step of 1.5 ns and then halved; the result is kept in runs/
timestep: RUN = signoff sim $(CONFIG) trim --corner tt --samples 0 --at tmax=1.5e-9,0.75e-9 -j 2
timestep: netlists layout
	$(record)

# the shortened records against twice their length or more at the three corners: ring frequencies over 2, 3 and 10
# periods after 0.15 and 0.3 us (tuning, with its trim), the system bench over 200 and 400 clocks, power averaged
# over 4 and 10 us at tt, and the model's and the agreement's VCO curves of 5 and 9 points (9 kept)
RECORD_CORNERS := --corner tt,ss_cold,ff_hot --samples 0
record-tuning: RUN = signoff sim $(CONFIG) tuning $(RECORD_CORNERS) --at periods=2,3,10 --at settle_us=0.15,0.3 -j 4
record-system: RUN = signoff sim $(CONFIG) system $(RECORD_CORNERS) --at clocks=200,400 -j 6
record-power: RUN = signoff sim $(CONFIG) power --corner tt --at window_us=4,10 -j 2
record-curves: RUN = signoff sim $(CONFIG) model agreement $(RECORD_CORNERS) --at vco_points=5,9 -j 3
record-length: record-tuning record-system record-power record-curves

# drawn blocks, redrawn on every call because it takes a second and a copied GDS can look newer than its script;
# a script error leaves no GDS
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
DRAWN := fdsm_vco fdsm_gm

layout:
	@mkdir -p $(BUILD)/gds
	for cell in $(DRAWN); do \
	  rm -f $(BUILD)/gds/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > $(BUILD)/layout_$$cell.log 2>&1; \
	  test -s $(BUILD)/gds/$$cell.gds || { tail -20 $(BUILD)/layout_$$cell.log; exit 1; }; \
	done

layout-png: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/plot.py $(BUILD)/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# each block's shortest bench at the crossings of signoff/crossings.toml, the trim with the 10 mismatch samples of its
# row at each crossing; the result is kept in runs/, misses too
CROSSING_BENCHES := gmsweep headroom noise startup trim overrange tuning
CROSSING_CORNERS := ss_cold_hv_rhigh,ss_cold_hv_rlow,ff_hot_lv_rhigh,ff_hot_lv_rlow,sf_cold_lv_rhigh
CROSSING_JOBS ?= 3
crossings: RUN = signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(CROSSING_JOBS)
crossings: netlists layout
	$(record_misses)

clean:
	rm -rf $(BUILD)
