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
would move delays by well under 1 % while the double count would move them by tens of percent.

## Against the shipped tables: what extraction fixes, and what it cannot
`obleff check --layers 1` writes the comparison (histograms, medians, plain and extracted side
by side). The landing check of session 5 (hd, inv_1 nor2_1 buf_1, adaptive grids of 8 points per axis)
found, hd medians plain -> extracted:

| corner | cell_fall | fall_transition | cell_rise | rise_transition | capacitance |
|---|---|---|---|---|---|
| tt 25 C 1.80 V | 10.2 -> 4.2 % | 7.1 -> 1.4 % | 13.2 -> **19.6 %** | 13.5 -> **20.2 %** | 13.4 -> 5.8 % |
| ss -40 C 1.44 V | 24.0 -> 17.9 % | 22.0 -> 13.8 % | 12.1 -> 15.3 % | 13.4 -> 16.3 % | 14.8 -> 7.2 % |
| ff 100 C 1.95 V | 5.3 -> 7.4 % | 5.8 -> 2.8 % | 23.3 -> **35.5 %** | 23.1 -> **32.1 %** | 10.0 -> 7.1 % |

Extraction moves every intercept the right way (the delay at the smallest shipped load and
slew, ours / shipped, at tt: fall 0.70-0.75 plain -> 0.95-1.16 extracted) but the rise kinds
away from the shipped tables. Why, measured:

- **The slope of a delay against load is the output's drive resistance**, and parasitics do
  not change it. Ours / shipped, per arc (`check` reports them as "Drive"), identical for
  plain and extracted: at tt pull-down 0.97-1.02, **pull-up 1.18-1.31**; at ss -40 C pull-down
  **0.77-0.84**, pull-up 1.01-1.30; at ff 100 C pull-down 0.99-1.04, **pull-up 1.36-1.67**.
  So the simulated devices drive differently from those behind the shipped tables, by up to
  a factor that no parasitic can make up, and it differs per corner (process, temperature).
- **Which models**: hd inv_1 at tt 1.8 V 25 C, slew 0.122 ns, loads 9.5 and 67.9 fF (a hand
  deck, the same netlist, each model set of the kit):

  | models | pull-up (ns/pF) | pull-down (ns/pF) |
  |---|---|---|
  | shipped table | 5.640 | 3.343 |
  | kit `combined/` (continuous, what obleff uses) | 7.390 (1.31x) | 3.257 (0.97x) |
  | kit `ngspice/` (the original binned s8 models) | 6.617 (1.17x) | 2.902 (0.87x) |

  Neither of the kit's model sets reproduces the shipped pull-up; the shipped Liberty does not
  say which models made it (public record: the open_pdks maintainer, asked how the sky130
  Liberty files were made, answered that without a header naming the tool the provenance is
  unknown). The input waveform does not explain it: the slope ratio is the same within 1 %
  at the five fastest shipped slews, 10 to 282 ps (hd inv_1 pull-up 1.304-1.311, nor2_1 A
  1.247-1.252, buf_1 1.174-1.180), and falls only at the two slowest, 0.65 and 1.5 ns, where
  the input ramp itself limits the edge (inv_1 1.256, 1.168). `check` takes it at the middle
  slew, 0.122 ns.
- **So the check reports it as one number and divides it out of nothing** (since issue 16):
  layer 1 bounds the raw medians (hd extracted within 10 %), and gives per library, corner,
  netlist kind and edge the median drive ratio ours / shipped as the model-generation offset
  (the report's drive table, and rows `drive_pull_up` / `drive_pull_down` of `layer1.csv`).
  Where the offset keeps a raw median outside its bound, UNMET.md lists it with its value (U1-U3);
  with each edge divided by its drive, as the check did before, those medians were within 10 %
  (1.6-7.5 %). `scripts/layer1_models.sh` runs layer 1 under both model sets, with and without
  the layout stress parameters, into `docs/layer1_models.md`.
- Pin capacitance has no drive in it (it is a charge): extracted within
  10 % (fall_capacitance: 10 % plus the shipped tables' own rise/fall split, see docs/check.md).
