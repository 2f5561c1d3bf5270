# obleff: layout extraction of one cell from a library GDS (hdll: sky130_fd_sc_hdll.gds).
# Run in batch: magic -dnull -noconsole -rcfile <kit magicrc> this.tcl
# The CDL is read with readspice after the GDS and before load, so the cell's ports take
# the CDL's order (the plain netlist's). Device junction areas and perimeters and every
# parasitic capacitance (cthresh 0), no resistances (see docs/extraction.md).
drc off
gds readonly true
gds read {{layout_path}}
readspice {{cdl_path}}
load {{cell}}
select top cell
extract path {{work_dir}}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p {{work_dir}} -o {{spice_path}}
quit -noprompt
