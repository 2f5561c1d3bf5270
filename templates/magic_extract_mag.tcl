# obleff: layout extraction of cells from their Magic layouts (hd: libs.ref/.../mag).
# Run in batch: magic -dnull -noconsole -rcfile <kit magicrc> this.tcl
# Writes one SPICE subcircuit per cell with device junction areas and perimeters
# (ad/as/pd/ps) and every parasitic capacitance (cthresh 0), no resistances (see
# docs/extraction.md). The .ext files go to the work folder: the kit is read where it lies,
# never written.
drc off
foreach layout [list {{layout_paths}}] spice [list {{spice_paths}}] {
  load $layout
  select top cell
  extract path {{work_dir}}
  extract all
  ext2spice lvs
  ext2spice cthresh 0
  ext2spice -p {{work_dir}} -o $spice
}
quit -noprompt
