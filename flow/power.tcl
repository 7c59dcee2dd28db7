# Logic power while it calibrates, at the typical Liberty corner

read_liberty $::env(TIMING_LIB)
read_verilog $::env(LOGIC_NETLIST)
link_design tvfc_cal
read_sdc $::env(TVFC_SDC)

# Activity of a calibration
# The clock runs at full rate, and every other net toggles ACTIVITY times a cycle.
set_power_activity -global -activity $::env(ACTIVITY) -duty 0.5
set_power_activity -input_ports [get_ports {rst_n pd}] -activity 0.0 -duty 1.0
report_power -digits 9

# Flip-flops behind the trial and hold gates
# OpenSTA gives them the full clock, so their clock power is listed apart and
# scaled by the edges that their gates pass.
set gated {}
foreach pin [get_pins -of_objects [get_nets {tclk hclk}] -filter "direction == input"] {
  lappend gated [get_cells -of_objects $pin]
}
puts "gated flip-flops [llength $gated]"
report_power -instances $gated -digits 9
