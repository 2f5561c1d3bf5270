# `--netlist extracted`: cells re-extracted from their layouts with Magic

The kit's plain netlists hold the transistors and nothing else: no wiring capacitance and no
source/drain junction areas (obleff gives their devices the kit's schematic convention for
junctions, docs/junctions.md), so plain characterisation lands within 25 % of the shipped tables
but not closer. `obleff char --netlist extracted` re-extracts every cell from its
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
  `scale=1u` squares the areas). A junction Magic leaves at zero area and perimeter (a shared
  diffusion given wholly to another device) is split with its node, in proportion to the widths,
  the node's totals unchanged (docs/junctions.md); none of the mission cells has one. The `.ext`
  files go to a work folder in the cache; the kit is read where it lies and never written.
- Each device's length-of-diffusion stress (BSIM4 `sa`, `sb`, `sd`), which ext2spice does not
  give, is measured on the library's GDS (`src/kit/layout_stress.cpp`, GDS reader
  `src/kit/gds.cpp`): the gates are diff (65/20) AND poly (66/20), one device per connected gate
  region; `sa`/`sb` run from the gate's edge to the diffusion's edge along the channel, across
  the diffusion's other gates (hd nand2_1's stacked devices: 0.26 um on the contact side, 0.68 um
  across the other gate); where the diffusion edge is not straight (einvp_1), BSIM4's
  irregular-LOD rule gives the effective values; `sd` is the spacing to the nearest other gate
  of the diffusion (BSIM4 reads it with nf > 1 only). ext2spice numbers its devices in an order
  of its own, so each is matched to its line in Magic's `.ext` (model, w, l, gate net, the two
  junctions' nets, areas and perimeters), and the gate holding that line's position must have
  the device's w and l: this also proves that hd's `.mag` and hd's GDS are one layout. Cells
  whose GDS structure places other structures (hd macro_sparecell, hdll tap and muxb) are
  refused, not flattened; no mission cell has any.
- The result lives in the cache folder (`<cache>/extracted/<lib>/<cell>-<key>.spice`), keyed by
  the hash of the layout file, the GDS, the magicrc, `magic --version`, the script, (hdll) the
  CDL and the stress code's version (`kLayoutStressVersion`); obleff writes it
  (`toNgspiceSubckt`, one comment line first) to a temporary and renames it, so a killed run
  leaves nothing that reads as valid.
- Checks on every extracted cell (`cellNetlist`): the pins are the plain netlist's, in its
  order; the total gate width per device model equals the plain netlist's within 1 %; an error
  names the cell and the file otherwise. A failed Magic run (exit code, or no subcircuit
  written) is an error naming the cell, Magic's log and the script; there is no fallback to the
  plain netlist.
- `tests/test_extraction.cpp`: all 20 mission cells (hd and hdll) keep pins, device widths and
  function and gain junction geometry on every device and 0.1-5 fF of wiring on the output.
  `tests/test_layout_stress.cpp`: sa/sb/sd of inv_1 and nand2_1 (both libraries) and of
  einvp_1's irregular diffusion as measured; every device of 13 mission cells in both
  libraries has sa, sb > 0 and its gate's w and l; malformed GDS and misplaced devices are
  errors.

## C only, no resistances
Resistances are left out (no `--netlist extracted-rc`). Magic's R+C extraction of hd inv_1 was
measured (when the extraction issue was written) at 2.66 fF total capacitance against 1.56 fF
for C-only, because ext2spice keeps the coupling capacitors and the net's ground capacitance
beside the capacitances of the resistor subnodes: a double count. Our C-only extraction of hd
inv_1 totals 1.563 fF (0.389 fF on Y), the C-only figure. Inside a standard cell the wires
are a few microns of li1/met1 (tens of ohms against kilo-ohms of channel), so the resistances
would move delays by well under 1 % while the double count would move them by tens of percent. (Measured figures here as written at d1220cb (2026-12-16); not re-measured since.)

## Against the shipped tables: what the devices explain, and what is left
`obleff check --layers 1` writes the comparison (histograms, medians, plain and extracted side
by side, the drive offset per edge); `scripts/layer1_models.sh` runs it under both model sets of
the kit, with and without the layout stress parameters, into `docs/layer1_models.md`. hd
medians (inv_1 nor2_1 buf_1, the shipped tables' own index points), plain -> extracted:

| corner | devices | cell_fall | fall_transition | cell_rise | rise_transition | capacitance |
|---|---|---|---|---|---|---|
| tt 25 C 1.80 V | combined, no stress (before issue 16) | 9.2 -> 3.4 % | 6.8 -> 1.2 % | 13.7 -> **20.1 %** | 13.5 -> **19.3 %** | 13.4 -> 5.8 % |
| tt 25 C 1.80 V | combined, stress (default) | 6.1 -> 4.4 % | 5.2 -> 2.5 % | 6.7 -> 9.0 % | 6.7 -> **11.4 %** | 12.2 -> 6.7 % |
| tt 25 C 1.80 V | binned, stress | 13.4 -> 5.9 % | 12.9 -> 7.2 % | 10.7 -> 2.6 % | 9.9 -> 2.2 % | 6.9 -> **11.8 %** |
| ss -40 C 1.44 V | combined, no stress | 23.9 -> **17.6 %** | 21.9 -> **14.3 %** | 12.1 -> **15.0 %** | 13.3 -> **16.2 %** | 14.8 -> 7.2 % |
| ss -40 C 1.44 V | combined, stress (default) | 18.3 -> **13.0 %** | 15.8 -> **11.9 %** | 19.6 -> 6.4 % | 22.0 -> 6.8 % | 13.3 -> 8.5 % |
| ss -40 C 1.44 V | binned, stress | 10.7 -> 3.6 % | 12.7 -> 7.5 % | 9.1 -> 4.5 % | 10.4 -> 5.9 % | 4.0 -> **18.0 %** |
| ff 100 C 1.95 V | combined, no stress | 5.2 -> 8.4 % | 5.7 -> 2.4 % | 23.1 -> **35.7 %** | 23.0 -> **31.8 %** | 10.0 -> 7.1 % |
| ff 100 C 1.95 V | combined, stress (default) | 9.3 -> **11.0 %** | 6.8 -> 4.7 % | 19.7 -> **28.7 %** | 16.8 -> **26.4 %** | 8.9 -> 8.0 % |
| ff 100 C 1.95 V | binned, stress | 13.3 -> 7.7 % | 11.2 -> 6.3 % | 10.4 -> 2.7 % | 10.3 -> 2.3 % | 8.1 -> 8.9 % |

Run: the measured figures in the table above as written at 35d307e (2026-12-17); not re-measured since.

What it shows, measured:

- **The slope of a delay against load is the output's drive resistance**; parasitics do not
  change it, so what is left of a timing error after extraction is the devices' drive. `check`
  gives it per library, corner, netlist kind and edge as one number (the drive offset, ours /
  shipped; rows `drive_pull_up` / `drive_pull_down` of `layer1.csv`) and divides it out of
  nothing. Default devices, hd extracted: pull-up tt 1.129, ss 0.921, ff 1.374; pull-down tt
  1.032, ss 0.862, ff 1.051. Without stress the pull-up was 1.18-1.31 at tt and 1.36-1.67 at ff.
- **The layout stress parameters explain most of the pull-up gap at tt and ss**: with them hd
  extracted `cell_rise` is within 10 % at tt (20.1 -> 9.0 %) and ss (15.0 -> 6.4 %). They also
  weaken the nfet by ~5 % (plain pull-down offset at tt 1.002 -> 1.056), which moved ff
  `cell_fall` past 10 % (8.4 -> 11.0 %).
- **The kit's binned models with the layout stress reproduce the shipped timing tables**: every
  hd extracted timing median at all three corners is within 2.2-7.7 %, where the continuous
  (`combined/`) models leave ff `cell_rise` at 28.7 %. So the shipped tables look made with the
  binned s8 models on layout-extracted netlists with their stress parameters; the shipped
  Liberty does not say (public record: the open_pdks maintainer, asked how the sky130 Liberty
  files were made, answered that without a header naming the tool the provenance is unknown).
  With binned models our pin capacitances move 12-18 % away from the shipped ones (hd extracted
  tt 11.8 %, ss 18.0 %), where the combined models are within 6.7-8.5 %.
- obleff keeps the continuous models as its default (the users' choice; `--models binned` runs
  the other set). Where the default misses its 10 % (hd extracted ff `cell_rise` and
  `rise_transition`, tt `rise_transition`, ss `cell_fall` and `fall_transition`, ff `cell_fall`),
  UNMET.md lists the check with its measured value (U1-U3).
- The input waveform does not explain the pull-up offset: the slope ratio is the same within
  1 % at the five fastest shipped slews, 10 to 282 ps (hd inv_1, no stress, 1.304-1.311), and
  falls only at the two slowest, 0.65 and 1.5 ns, where the input ramp itself limits the edge.
- Pin capacitance has no drive in it (it is a charge): extracted within 10 %
  (`fall_capacitance`: 10 % plus the shipped tables' own rise/fall split, see docs/check.md). (Measured figures here as written at 35d307e (2026-12-17); not re-measured since.)
