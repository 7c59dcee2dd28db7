# DurableThermVFC build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
export PDK := ihp-sg13g2

CELLS := $(basename $(notdir $(wildcard xschem/tvfc_*.sch)))
NETLISTS := $(addprefix build/netlists/,$(addsuffix .spice,$(CELLS)))

.PHONY: all setup netlists layout plot main test clean crossings coverage model-params datasheet

all: setup netlists rtl layout logic

# install the Python packages that the project imports
setup: build/.setup

build/.setup:
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest klayout matplotlib
	@touch $@

netlists: $(NETLISTS) build/netlists/tvfc_core.spice

# netlist one leaf cell
build/netlists/%.spice: xschem/%.sch spice/tvfc_wire_loads.spice spice/wire_loads.py
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(dir $@)) $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	$(PYTHON) spice/wire_loads.py $@

# the drawn core with its three leaf cells, as one schematic
CORE_CELLS := tvfc_converter tvfc_mirror tvfc_trim_cap
build/netlists/tvfc_core.spice: spice/tvfc_core.spice $(addprefix build/netlists/,$(addsuffix .spice,$(CORE_CELLS)))
	cat $^ > $@

# draw the core in Magic, then add EXTBlock over the rppd bodies, which Magic leaves out
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/tvfc_core.gds

build/layout/tvfc_core.gds: layout/tvfc_core.tcl layout/extblock.py
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/tvfc_core.tcl) magic.gds < /dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep -i "error" build/layout/magic.log && exit 1 || true
	@grep "core size" build/layout/magic.log
	klayout -zz -r layout/extblock.py -rd source=build/layout/magic.gds -rd target=$@

# measure LU.b and the wide-metal spacing rules on the drawn core
.PHONY: rules
rules: layout
	$(PYTHON) layout/rules.py build/layout/tvfc_core.gds tvfc_core

clean:
	rm -rf build

include rtl.mk

# main job: wake-up and calibration of the whole circuit at the typical corner
main: setup netlists rtl layout
	signoff sim signoff/tvfc.toml main --corner tt

# unit tests, then the whole sign-off of every configuration
test: setup netlists rtl layout logic
	$(MAKE) --no-print-directory rules
	$(PYTHON) -m pytest -q tests
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# each block's shortest bench at the crossings of the specification's ranges, and the phase margins
# at the rest of the crossings (outside CI)
CROSSING_BENCHES := bias pm_lin pm_conv pm_dummy switches cmp_delay mirror_dc startup loop_delay coverage
CROSSING_CORNERS := ss_cold ff_hot_low ss_hot ff_cold ss_fast_passives ff_slow_passives
PM_BENCHES := pm_lin pm_conv pm_dummy
PM_CORNERS := ff_cold_low ss_cold_high ss_hot_high tt_cold_low tt_cold_high tt_hot_low tt_hot_high
crossings: setup netlists rtl
	@mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	  signoff sim signoff/crossings/tvfc_crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 4 \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	  tail -n 3 build/crossings/$$corner.log; \
	done
	for corner in $(PM_CORNERS); do \
	  signoff sim signoff/crossings/tvfc_crossings.toml $(PM_BENCHES) --corner $$corner --samples 0 -j 3 \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	  tail -n 3 build/crossings/$$corner.log; \
	done
	$(PYTHON) -m tvfc.report crossings build/crossings doc/crossings.rst "commit $(shell git rev-parse --short HEAD)" \
	  $(CROSSING_CORNERS) $(PM_CORNERS)

# thirty mismatch samples of the comparators' offset and of the trim coverage (outside CI)
coverage: setup netlists rtl
	signoff sim signoff/tvfc.toml cmp_offset --corner tt --samples 30 -j 4 --out build/coverage/offset | tee build/coverage-offset.log
	signoff sim signoff/tvfc.toml coverage --corner ss_cold,ff_hot --samples 30 -j 4 --out build/coverage/trim | tee build/coverage-trim.log

# picture of the drawn core for the documents
plot: doc/tvfc_core_layout.png

doc/tvfc_core_layout.png: build/layout/tvfc_core.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd source=$< -rd target=$@ -rd width=700 -rd height=1000

# model parameters at the sign-off's corners for the logic's testbench (outside CI)
MODEL_CORNERS := tt ss_cold ff_hot
model-params: setup netlists rtl layout
	signoff sim signoff/tvfc.toml caltime --corner $(shell echo $(MODEL_CORNERS) | tr ' ' ',') -j 3 --out build/model-params
	for corner in $(MODEL_CORNERS); do \
	  $(PYTHON) -m tvfc.model params build/model-params/spec/caltime/$$corner model/params/$$corner.args || exit 1; \
	done

include flow/flow.mk

# datasheet curves and characteristics table from the last sign-off run (outside CI)
DATASHEET_RUN ?= signoff run at $(shell git rev-parse --short HEAD)
datasheet: setup
	$(PYTHON) doc/plots.py build/signoff/tvfc/spec "$(DATASHEET_RUN)"
	$(PYTHON) doc/characteristics.py "$(DATASHEET_RUN)" doc/characteristics.rst build/signoff/tvfc/spec build/signoff/tvfc_core/spec
