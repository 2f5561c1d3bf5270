# OpenSTA: read a Liberty written by obleff, report its cells, time a small netlist made
# of them and report its power. Run: sta -no_init -no_splash -exit tcl/sta_read_liberty.tcl
# with the environment variables OBLEFF_LIB (Liberty) and OBLEFF_NETLIST (Verilog)
# and OBLEFF_TOP (its top module). Every Warning or Error line fails the check.
read_liberty $::env(OBLEFF_LIB)
set lib [lindex [get_libs *] 0]
foreach cell [get_lib_cells */*] {
  report_lib_cell [get_full_name $cell]
}
if {[info exists ::env(OBLEFF_NETLIST)]} {
  read_verilog $::env(OBLEFF_NETLIST)
  link_design $::env(OBLEFF_TOP)
  create_clock -name vclk -period 1e6
  set_input_delay 0 -clock vclk [all_inputs]
  set_output_delay 0 -clock vclk [all_outputs]
  set_input_transition 0.02 [all_inputs]
  set_load 0.005 [all_outputs]
  report_checks -path_delay max -digits 4
  report_checks -path_delay min -digits 4
  # The power groups (internal_power, leakage_power) read and used.
  set_power_activity -input -activity 0.1 -duty 0.5
  report_power -digits 6
}
puts "OBLEFF_STA_DONE"
