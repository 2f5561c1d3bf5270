# obleff: layout extraction of cells from a library GDS (hdll: sky130_fd_sc_hdll.gds), read
# once for all the cells asked for.
# Run in batch: magic -dnull -noconsole -rcfile <kit magicrc> this.tcl
# The CDL is read with readspice after the GDS and before load, so the cells' ports take
# the CDL's order (the plain netlist's). Device junction areas and perimeters and every
# parasitic capacitance (cthresh 0), no resistances (see docs/extraction.md).
drc off
gds readonly true
gds read {{layout_path}}
readspice {{cdl_path}}
foreach cell [list {{cells}}] spice [list {{spice_paths}}] {
  load $cell
  select top cell
  extract path {{work_dir}}
  extract all
  ext2spice lvs
  ext2spice cthresh 0
  ext2spice -p {{work_dir}} -o $spice
}
quit -noprompt
