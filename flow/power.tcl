# Logic power while it calibrates, at the typical Liberty corner

read_liberty $::env(TIMING_LIB)
read_verilog $::env(LOGIC_NETLIST)
link_design tvfc_cal
read_spef $::env(LOGIC_SPEF)
set ::clock_tree_built 1
read_sdc $::env(TVFC_SDC)

# Activity of a calibration
# The clock runs at full rate, and every other net toggles ACTIVITY times a cycle.
set_power_activity -global -activity $::env(ACTIVITY) -duty 0.5
set_power_activity -input_ports [get_ports {rst_n pd}] -activity 0.0 -duty 1.0
report_power -digits 9

# Cells behind the trial and hold gates
# OpenSTA gives them the full clock, so they are listed apart and scaled by the
# edges that their gates pass.
proc clock_fanout { nets } {
  set cells {}
  while { [llength $nets] } {
    set next {}
    foreach net $nets {
      foreach pin [get_pins -of_objects $net -filter "direction == input"] {
        set cell [get_cells -of_objects $pin]
        lappend cells $cell
        if { [string match sg13g2_buf_* [get_property $cell ref_name]] } {
          lappend next [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
        }
      }
    }
    set nets $next
  }
  return $cells
}
set gated [clock_fanout [get_nets -of_objects [get_pins {trial_gate/GCLK hold_gate/GCLK}]]]
puts "gated cells [llength $gated]"
report_power -instances $gated -digits 9
