# DurableThermVFC build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
export PDK := ihp-sg13g2

CELLS := $(basename $(notdir $(wildcard xschem/tvfc_*.sch)))
NETLISTS := $(addprefix build/netlists/,$(addsuffix .spice,$(CELLS)))

.PHONY: all setup netlists main test clean

all: setup netlists rtl

# install the Python packages that the project imports
setup: build/.setup

build/.setup:
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	@touch $@

netlists: $(NETLISTS)

# netlist one leaf cell
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(dir $@)) $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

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
