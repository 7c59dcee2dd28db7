# Calibration logic

PDK_ROOT ?= /opt/pdk
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RTL_CELLS := build/rtl/sg13g2_lgcp_1.v $(STDCELL_VERILOG)/sg13g2_udp.v

.PHONY: rtl test-rtl

rtl: build/rtl/tvfc_cal_cosim.vvp

# Take the clock gate alone from the kit's cell models
# The rest of sg13g2_stdcell.v does not parse in Icarus (ifnone on edge paths).
build/rtl/sg13g2_lgcp_1.v: $(STDCELL_VERILOG)/sg13g2_stdcell.v
	@mkdir -p $(dir $@)
	{ echo '`timescale 1ns/10ps'; sed -n '/^module sg13g2_lgcp_1 /,/^endmodule/p' $<; } > $@
	@grep -q '^endmodule' $@ || { echo "no sg13g2_lgcp_1 in $<"; rm -f $@; exit 1; }

# Build the d_cosim model
build/rtl/tvfc_cal_cosim.vvp: tests/rtl/tvfc_cal_cosim.sv rtl/tvfc_cal.sv $(RTL_CELLS)
	iverilog -g2012 -s tvfc_cal_cosim -o $@ $^

test-rtl:
	bash tests/rtl/run_rtl.sh

# Build the model's wake-up bench
MODEL_SOURCES := model/tvfc_model_tb.sv model/tvfc_analog.sv rtl/tvfc_cal.sv $(RTL_CELLS) model/tvfc_model_harness.svh
rtl: build/rtl/tvfc_model_tb.vvp

build/rtl/tvfc_model_tb.vvp: $(MODEL_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -I model -s tvfc_model_tb -o $@ $(filter %.sv %.v,$^)
