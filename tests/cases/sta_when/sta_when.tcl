# OpenSTA on one cell of a written Liberty with its side inputs tied to constants, read as the
# README says (tcl/sta_when_constants.tcl): the arrival at z for each edge of a and the slews of
# u1's output, so that a test can see which `when` group OpenSTA took for each.
# Environment: OBLEFF_LIB, OBLEFF_NETLIST (module top: input a, output z), OBLEFF_SLEW (ns),
# OBLEFF_LOAD (pF).
read_liberty $::env(OBLEFF_LIB)
read_verilog $::env(OBLEFF_NETLIST)
link_design top
create_clock -name vclk -period 1e9
set_input_delay 0 -clock vclk [get_ports a]
set_output_delay 0 -clock vclk [get_ports z]
set_input_transition $::env(OBLEFF_SLEW) [get_ports a]
set_load $::env(OBLEFF_LOAD) [get_ports z]
source [file join [file dirname [info script]] .. .. .. tcl sta_when_constants.tcl]
puts "OBLEFF_DISABLED [obleff_disable_false_when]"
proc arrival {edge} {
  set path [find_timing_paths -${edge}_from [get_ports a] -to [get_ports z] -path_delay max]
  set points [get_property [lindex $path 0] points]
  return [get_property [lindex $points end] arrival]
}
puts "OBLEFF_STA rise [arrival rise]"
puts "OBLEFF_STA fall [arrival fall]"
puts "OBLEFF_SLEW fall [get_property [get_pins u1/Y] slew_max_fall] [get_property [get_pins u1/Y] slew_min_fall]"
puts "OBLEFF_SLEW rise [get_property [get_pins u1/Y] slew_max_rise] [get_property [get_pins u1/Y] slew_min_rise]"
