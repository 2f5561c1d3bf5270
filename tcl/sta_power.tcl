# OpenSTA: the power of `obleff check`'s timed path. Reads the Liberty, the chain's Verilog
# and SPEF; the input toggles once per clock period (activity 1, duty 0.5), the clock period
# being half the input cycle that ngspice ran. Prints internal, switching, leakage and total
# power (W). Environment: OBLEFF_LIB, OBLEFF_NETLIST, OBLEFF_SPEF, OBLEFF_SLEW (ns),
# OBLEFF_LOAD (pF), OBLEFF_PERIOD (ns), OBLEFF_TIED_LOW / OBLEFF_TIED_HIGH (instance/pin
# lists tied to 1'b0 / 1'b1). Every Warning or Error line fails the check.
read_liberty $::env(OBLEFF_LIB)
read_verilog $::env(OBLEFF_NETLIST)
link_design chain
read_spef $::env(OBLEFF_SPEF)
# The slews of the tied states' own groups, as the timed path takes them (tcl/sta_when_constants.tcl):
# internal_power is looked up at those slews.
source [file join [file dirname [info script]] sta_when_constants.tcl]
obleff_disable_false_when
create_clock -name vclk -period $::env(OBLEFF_PERIOD)
set_input_delay 0 -clock vclk [get_ports a]
set_output_delay 0 -clock vclk [get_ports z]
set_input_transition $::env(OBLEFF_SLEW) [get_ports a]
set_load $::env(OBLEFF_LOAD) [get_ports z]
set_power_activity -input -activity 1 -duty 0.5
# OpenSTA does not carry the netlist's 1'b0 / 1'b1 into its activity propagation (a side
# input tied low read as duty 0.5 halved nor2_1's output activity: 17.9 % low on a chain of
# inv_1 and nor2_1 at 1.8 V); the tied pins are set here.
foreach {pins duty} [list $::env(OBLEFF_TIED_LOW) 0 $::env(OBLEFF_TIED_HIGH) 1] {
  if {$pins ne ""} { set_power_activity -pins [get_pins $pins] -activity 0 -duty $duty }
}
report_power -digits 6
# The design's totals: internal, switching, leakage, total (the first group design_power returns).
puts "OBLEFF_POWER [lrange [sta::design_power [sta::cmd_scene]] 0 3]"
