# OpenSTA: the timed path of `obleff check`. Reads the Liberty, the chain's Verilog and its
# SPEF, reports the input-to-output path for each input edge (OBLEFF_PLAIN: as OpenSTA gives it
# on its own; OBLEFF_STA: after tcl/sta_when_constants.tcl disabled the timing groups whose `when`
# the netlist's constants make false, which is how obleff's Liberty is to be read), writes an
# SDF, reads it back and reports again (both must agree). Environment: OBLEFF_LIB, OBLEFF_NETLIST, OBLEFF_SPEF,
# OBLEFF_SDF, OBLEFF_SLEW (ns), OBLEFF_LOAD (pF). Every Warning or Error line fails the check.
read_liberty $::env(OBLEFF_LIB)
read_verilog $::env(OBLEFF_NETLIST)
link_design chain
read_spef $::env(OBLEFF_SPEF)
# A virtual clock so the path is constrained (its period only has to exceed the path).
create_clock -name vclk -period 1e9
set_input_delay 0 -clock vclk [get_ports a]
set_output_delay 0 -clock vclk [get_ports z]
set_input_transition $::env(OBLEFF_SLEW) [get_ports a]
set_load $::env(OBLEFF_LOAD) [get_ports z]
proc arrival {edge} {
  set path [find_timing_paths -${edge}_from [get_ports a] -to [get_ports z] -path_delay max]
  # The path end's last point (the output port) carries the arrival time.
  set points [get_property [lindex $path 0] points]
  return [get_property [lindex $points end] arrival]
}
puts "OBLEFF_PLAIN rise [arrival rise]"
puts "OBLEFF_PLAIN fall [arrival fall]"
source [file join [file dirname [info script]] sta_when_constants.tcl]
puts "OBLEFF_WHEN_DISABLED [obleff_disable_false_when]"
puts "OBLEFF_STA rise [arrival rise]"
puts "OBLEFF_STA fall [arrival fall]"
write_sdf -digits 6 $::env(OBLEFF_SDF)
read_sdf $::env(OBLEFF_SDF)
puts "OBLEFF_SDF rise [arrival rise]"
puts "OBLEFF_SDF fall [arrival fall]"
