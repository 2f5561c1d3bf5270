# `--netlist extracted`: cells re-extracted from their layouts with Magic

The kit's plain netlists hold the transistors and nothing else: no wiring capacitance and
no source/drain junction areas, so plain characterisation lands within 25 % of the shipped
tables but not closer. `obleff char --netlist extracted` re-extracts every cell from its
layout and characterises that netlist instead.

## How a cell is extracted
- Magic in batch, with the kit's rcfile:
  `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc <script>`.
- hd: the cell's own layout `libs.ref/sky130_fd_sc_hd/mag/<cell>.mag`
  (`templates/magic_extract_mag.tcl`).
- hdll: the library GDS `sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds`, then the CDL read with
  `readspice` before `load`, so the cell's ports take the CDL's order
  (`templates/magic_extract_gds.tcl`).
- `extract all`, then `ext2spice lvs` (ngspice format, subcircuit, no renumbering) with
  `ext2spice cthresh 0` (every parasitic capacitance, coupling and to substrate). Devices keep
  `ad/as/pd/ps` (junction areas and perimeters, in microns like `w`/`l`: `sky130.lib.spice`'s
  `scale=1u` squares the areas). The `.ext` files go to a work folder in the cache; the kit is
  read where it lies and never written.
- The result lives in the cache folder (`<cache>/extracted/<lib>/<cell>-<key>.spice`), keyed by
  the hash of the layout file, the magicrc, `magic --version`, the script and (hdll) the CDL;
  written to a temporary and renamed, so a killed run leaves nothing that reads as valid.
- Checks on every extracted cell (`cellNetlist`): the pins are the plain netlist's, in its
  order; the total gate width per device model equals the plain netlist's within 1 %; an error
  names the cell and the file otherwise. A failed Magic run (exit code, or no subcircuit
  written) is an error naming the cell, Magic's log and the script; there is no fallback to the
  plain netlist.
- `tests/test_extraction.cpp`: all 20 mission cells (hd and hdll) keep pins, device widths and
  function and gain junction geometry on every device and 0.1-5 fF of wiring on the output.

## C only, no resistances
Resistances are left out (no `--netlist extracted-rc`). Magic's R+C extraction of hd inv_1 was
measured (when the extraction issue was written) at 2.66 fF total capacitance against 1.56 fF
for C-only, because ext2spice keeps the coupling capacitors and the net's ground capacitance
beside the capacitances of the resistor subnodes: a double count. Our C-only extraction of hd
inv_1 totals 1.563 fF (0.389 fF on Y), the C-only figure. Inside a standard cell the wires
are a few microns of li1/met1 (tens of ohms against kilo-ohms of channel), so the resistances
would move delays by well under 1 % while the double count would move them by tens of percent.

## Against the shipped tables
(See the report below; `obleff check --layers 1` writes it.)
