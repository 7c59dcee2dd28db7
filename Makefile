# DurableThermVFC build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
export PDK := ihp-sg13g2

CELLS := $(basename $(notdir $(wildcard xschem/tvfc_*.sch)))
NETLISTS := $(addprefix build/netlists/,$(addsuffix .spice,$(CELLS)))

.PHONY: all setup netlists schematics main test clean

all: setup netlists rtl

# install the Python packages that the project imports
setup: build/.setup

build/.setup:
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	@touch $@

netlists: $(NETLISTS)

# netlist one leaf cell
build/netlists/%.spice: xschem/%.sch spice/tvfc_wire_loads.spice spice/wire_loads.py
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(dir $@)) $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	$(PYTHON) spice/wire_loads.py $@

# type out the generated leaf schematics from their device lists
GENERATED := bias comparator converter latch level_down level_up mirror opamp_lin
schematics:
	cd xschem/gen && for cell in $(GENERATED); do $(PYTHON) $$cell.py ../tvfc_$$cell.sch || exit 1; done

clean:
	rm -rf build

include rtl.mk

# main job: wake-up and calibration of the whole circuit at the typical corner
main: setup netlists rtl
	signoff sim signoff/tvfc.toml main --corner tt

# unit tests, then the whole sign-off of every configuration
test: setup netlists rtl
	$(PYTHON) -m pytest -q tests
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# comparator offset over 30 mismatch samples at the typical corner, with its sigma
.PHONY: cmp-offset
cmp-offset: netlists
	signoff sim signoff/tvfc.toml cmp_offset --corner tt --samples 30 -j 2
