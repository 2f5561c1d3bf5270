# obleff: layout extraction of one cell from its Magic layout (hd: libs.ref/.../mag).
# Run in batch: magic -dnull -noconsole -rcfile <kit magicrc> this.tcl
# Writes a SPICE subcircuit with device junction areas and perimeters (ad/as/pd/ps) and
# every parasitic capacitance (cthresh 0), no resistances (see docs/extraction.md).
# The .ext files go to the work folder: the kit is read where it lies, never written.
drc off
load {{layout_path}}
select top cell
extract path {{work_dir}}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p {{work_dir}} -o {{spice_path}}
quit -noprompt
