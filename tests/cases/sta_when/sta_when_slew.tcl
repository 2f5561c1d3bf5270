# OpenSTA on when_groups.lib: a chain a -> O (B1) -> I -> z with O's A1 and A2 set by the
# netlist (OBLEFF_NETLIST, module top: input a, output z) or by set_case_analysis on its ports
# p and q (OBLEFF_CASE "p q", each 0 or 1). Prints O's output slews and the path's arrival for
# each input edge, first as OpenSTA gives them on its own (OBLEFF_PLAIN), then after
# tcl/sta_when_constants.tcl (OBLEFF_WHEN), with how many edges it disabled.
read_liberty [file join [file dirname [info script]] when_groups.lib]
read_verilog $::env(OBLEFF_NETLIST)
link_design top
create_clock -name vclk -period 1000
set_input_delay 0 -clock vclk [get_ports a]
set_output_delay 0 -clock vclk [get_ports z]
set_input_transition 0.1 [get_ports a]
set_load 0.001 [get_ports z]
if {[info exists ::env(OBLEFF_CASE)] && $::env(OBLEFF_CASE) ne ""} {
  lassign $::env(OBLEFF_CASE) p q
  set_case_analysis $p [get_ports p]
  set_case_analysis $q [get_ports q]
}
proc arrival {edge} {
  set path [find_timing_paths -${edge}_from [get_ports a] -to [get_ports z] -path_delay max]
  set points [get_property [lindex $path 0] points]
  return [get_property [lindex $points end] arrival]
}
proc report {tag} {
  set y [get_pins u1/Y]
  puts "$tag slew_max_fall [get_property $y slew_max_fall] slew_min_fall [get_property $y slew_min_fall]\
        slew_max_rise [get_property $y slew_max_rise] slew_min_rise [get_property $y slew_min_rise]\
        arrival_rise [arrival rise] arrival_fall [arrival fall]"
}
report OBLEFF_PLAIN
source [file join [file dirname [info script]] .. .. .. tcl sta_when_constants.tcl]
puts "OBLEFF_DISABLED [obleff_disable_false_when]"
report OBLEFF_WHEN
