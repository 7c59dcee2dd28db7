# Calibration logic as kit cells

FLOW_HOME ?= /opt/orfs/flow
LOGIC_WORK := $(abspath build/logic/orfs)
LOGIC_SYNTH := $(LOGIC_WORK)/results/ihp-sg13g2/tvfc_cal/base/1_2_yosys.v

.PHONY: logic

logic: build/logic/tvfc_cal.spice

# Synthesise with the flow's own step, against the typical Liberty
build/logic/tvfc_cal.v: rtl/tvfc_cal.sv flow/config.mk flow/tvfc_cal.sdc
	@rm -rf $(LOGIC_WORK) && mkdir -p $(LOGIC_WORK)
	cd $(LOGIC_WORK) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(LOGIC_WORK) NUM_CORES=2 $(LOGIC_SYNTH) \
	  > synth.log 2>&1 || { tail -n 20 synth.log; exit 1; }
	cp $(LOGIC_SYNTH) $@

# Write the cells as subcircuits of the kit's SPICE
build/logic/tvfc_cal.spice: build/logic/tvfc_cal.v flow/netlist_spice.py
	$(PYTHON) flow/netlist_spice.py $< $@
