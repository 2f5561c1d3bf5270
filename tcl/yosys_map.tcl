# Yosys: map tests/cases/adder4.v onto the cells of a Liberty written by obleff.
# Run: yosys -c tcl/yosys_map.tcl with OBLEFF_LIB, OBLEFF_DESIGN, OBLEFF_MAPPED set.
yosys -import
read_liberty -lib $::env(OBLEFF_LIB)
read_verilog $::env(OBLEFF_DESIGN)
synth -top adder4
abc -liberty $::env(OBLEFF_LIB)
opt_clean
stat -liberty $::env(OBLEFF_LIB)
# Every cell of the mapped netlist must be one of the Liberty's.
select -assert-none t:$*
write_verilog -noattr $::env(OBLEFF_MAPPED)
