# obleff

Re-characterises the SkyWater sky130 standard cells of the `hd` and `hdll` twin
libraries at corners the kit never shipped (down to the minimum-energy supply), from
this project's own ngspice runs, and writes Liberty that OpenSTA and Yosys read.

## Set-up (a fresh `chip` machine)

Install, build and run the main job on the default case:

    scripts/setup.sh && build/obleff corners --kit sky130A --libs hd,hdll

Run the tests (what `.ci/run` runs; it needs no HOME):

    scripts/test.sh

It builds, runs every unit test and real-run test through ctest (a test that ctest skips or
leaves disabled fails it unless `UNMET.md` names it), then the cases the issues named
(`scripts/cases.sh`: each `../shared/cases/<name>/run.sh` from its committed copy under
`tests/fixtures/cases/`, which must equal the shared one wherever that is reachable; it ends on
`cases: N of M passed`), then the landing check (`obleff check`
on `tests/cases/check_sample.txt`, with a user's defaults), which ends on
`check: N passed, M listed misses (not proven: rows ...), K failed` and fails on any check
outside its bound that `data/unproven.md` (the configurations not proven, which `char` refuses) does not list,
then the eight planted faults (`scripts/faults.sh`: each a patch in `tests/faults/` applied to a copy of the
sources and caught by the same check's value on its own arc), which end on `faults: N of 8 caught`. `.ci/run`
prints `UNMET.md` at its end, green or red.

`scripts/setup.sh` checks what only the `chip` machine provides (OpenSTA `sta`, Magic for
`--netlist extracted`, the sky130A kit under `$PDK_ROOT` with hdll beside it) and names what is
missing; then installs, by Debian name, every package obleff builds or runs with that is
missing: ngspice, yosys, iverilog (the cross-check of each cell's function against the kit's
Verilog model), gnuplot-nox, cmake, g++, Eigen, GoogleTest, CLI11, fmt, nlohmann-json, zlib,
xxhash (on the `chip` machine the tools are already in `/usr/local/bin`); and builds into `build/`.

`UNMET.md` is the one list of figures not yet met and of the parts of the specification not
built yet; `scripts/release.sh --version X` (tag and tarball under `dist/`) refuses while it
holds a row.

## Commands

| command | what it does |
|---|---|
| `obleff corners --kit sky130A --libs hd,hdll [--format text\|csv\|json]` | the shipped corners: PVT, delay/slew thresholds, `slew_derate_from_library`, units, read from each Liberty header (missing shows as `missing`) |
| `obleff cells --libs hd,hdll --cells tests/cases/cells.txt` | each listed cell in every library, or its same-function twin |
| `obleff cache stats\|prune [--cache DIR] [--max-age DAYS] [--max-size 500M]` | the cache of finished simulation points |
| `obleff mep --lib hd,hdll --cell inv_1 --temp 25 [--process tt] [--vdd-range 0.15:1.8] [--depth 20 \| --cycle 1us] [--activity 1] [--load fo4\|20f] [--levels-of cells.txt\|none] [--netlist plain\|extracted]` | minimum-energy supply, searched no lower than where every cell of `--levels-of` (default: the mission set) holds its logic levels: CSV, PNG plot (gnuplot), Markdown report and a stored result under `results/mep/` (see "obleff mep: how the minimum-energy point is measured") |
| `obleff char --libs hd,hdll --cells cells.txt --vdd mep\|VOLTS --temp 25 [--process tt] [--netlist plain\|extracted] [--liberate-style] [--target 0.04] [--index-from CORNER]` | NLDM Liberty per library at the new corner (refused, error 764, for a configuration `data/unproven.md` lists as not proven, and at any other corner written with `NOT PROVEN` and every row of the same devices in its header, warning 765: see "What misses the specification's figures"; a cell whose table reaches 32 index points on an axis with a checked point still more than 5 % off is error 422 and is not written) (timing, pin capacitance, `internal_power`, `leakage_power` per state): one fragment per cell, merged by a generated Makefile (`results/char/Makefile.*`, `LAUNCH=srun make -j` sends cell jobs elsewhere; on one machine the cell jobs share make's jobserver, so any cell uses the cores the finished ones left and at most `-j` ngspice run at once); how each number is measured: "obleff char: how the tables are measured", "Power in the Liberty"; `--netlist extracted` re-extracts each cell from its layout with Magic: "--netlist extracted: cells re-extracted from their layouts with Magic" |
| `obleff effort --libs hd,hdll --ref-load 20f [--vdd mep\|VOLTS --temp 25] [--cells FILE]` | g, p, tau per arc and edge, hd and hdll side by side (Markdown and CSV under `results/effort/`), FO4, textbook comparison, held-out playback; "obleff effort: how g, p and tau are measured" |
| `obleff compare --libs hd,hdll [--cells cells.txt] --vdd mep\|VOLTS --temp 25 [--temps -40,0,25,85,125] [--activity 1] [--depth 20] [--run-mep] [--netlist plain\|extracted]` | hd or hdll, twin by twin: each cell at its fan-out-of-4 point (direct runs) at each library's minimum-energy supply: area, Cin, delay (s and FO4), energy per output cycle, leakage, energy per operation and EDP, a verdict per pair and overall, and the temperature at which the overall verdict flips; Markdown, CSV and an energy-vs-delay PNG under `results/compare/` ("Power in the Liberty") |
| `obleff check [--libs hd,hdll] [--sample FILE] [--vdd mep --temp 25] [--shipped tt_025C_1v80,...] [--shipped-netlists plain,extracted] [--layers mep,1,2,3]` | runs mep, char and effort afresh with a user's defaults, then proves them in three layers and the minimum-energy bench, with histograms (text and PNG); writes only under its `--out` (default `results/check`: its mep, char and effort results too, never over those stored under `results/`), report `results/check/report.md` (a sample: the sample report "obleff check"; "obleff check: what it proves and how"); `--list-bounds` prints the one table of bounds every check is judged by (`src/verify/bounds.cpp`); a check outside its bound that `data/unproven.md` (`--unproven`) lists is reported as a listed miss with its value, any other fails; every Liberty it writes is read back, each output pin's `max_transition` and `max_capacitance` against the last index of its own tables and the header's thresholds and derate against the kit's (`written_limits`); layer 1 (timing, pin capacitance, `leakage_power` per state and `cell_leakage_power` against the shipped) writes every median and each drive offset to `<out>/layer1.csv` (`scripts/layer1_models.sh`: layer 1 under each device choice, joined into "Layer 1 by device choice") |

`obleff --help` and `obleff <command> --help` list every option with its default.

## Devices: which netlists and models every run simulates

Every simulating command (`mep`, `char`, `effort`, `compare`, `check`) simulates the kit's own
devices, as the kit describes them, and names its choice in the Liberty header, `corner.json`,
every report's `Devices:` line and its result folders (the choice reaches every deck's text, so
every cache key):

- `--netlist plain` (default): the kit's CDL netlists, hd's too. They carry the kit's
  length-of-diffusion stress parameters on every device (`sa=0.265 sb=0.265 sd=0.28`); hd's SPICE
  netlist has the same pins and devices (all 437 cells) but none of them, so hd is read from its CDL.
  Neither carries junction geometry, so every plain device takes the kit's schematic convention
  (its xschem device symbols: 0.29 um of diffusion each side, `ad = as = 0.29 w`,
  `pd = ps = 2 (w + 0.29)`); without any, BSIM4 gives each junction a fixed 1e-14 A ("Junctions: every device's own source and drain").
- `--netlist extracted`: each cell re-extracted from its layout with Magic (wiring capacitance,
  each device's junction areas and perimeters), each device with its own `sa`/`sb`/`sd` measured
  on the library's GDS ("--netlist extracted: cells re-extracted from their layouts with Magic"): a stacked device sees 0.26 um on its contact side and
  0.6-3 um on the other, which the CDL's one constant does not say.
- Every device has junction geometry; there is no option without it. Result names end in the
  devices tag `_jct` (`hd_tt_25C_0.200v_jct`), which results made before did not carry.
- `--no-stress` drops `sa`/`sb`/`sd` from every device (the devices obleff simulated before issue 16),
  for comparison. The stress term lowers the hvt pfet's |Vth| by ~0.11 V at a cell's 0.26 um: hd
  inv_1's `cell_rise` at tt 1.8 V is 0.90x, its `cell_fall` 1.06x; near 0.2 V the pull-up is several
  times faster.
- `--models combined` (default, `libs.tech/combined`, the continuous models the users asked for)
  or `binned` (`libs.tech/ngspice`, the kit's original binned models).

The hd-or-hdll verdict ("hd or hdll: twin by twin at the minimum-energy corner") and the minimum-energy supplies
("obleff mep: how the minimum-energy point is measured") are given with the defaults (combined models, the kit's CDL with its stress
parameters), because they are the kit's own description of its devices and what every user
runs by default; the old devices (no stress) are beside them. **The verdict does not change:
hd** at 25 C, each library at its own minimum-energy supply: hd 0.19 V, hdll 0.16 V, overall EDP
hdll/hd **2.375**, every pair hd (1.99 for nand3_1 to 2.63 for buf_8), the last run at 25 C
(`obleff compare --libs hd,hdll --cells tests/cases/cells.txt --vdd mep --temp 25 --temps 25
--run-mep --jobs 6` at c86e96a, after issues 43 and 45: every sensitising state's arcs averaged
and every input given the driver's edge; 8 cores, 2026-12-18, 437 s; the compare sample page).
Runs before it, not repeated: 2.261 with junction geometry on every device (issue 36, ae93731,
2026-12-17), 2.255 before that (hd 0.20 V, hdll 0.18 V; dd88679) and 1.616 without stress (the
same run). The flip to `either` near -39 C that session 8 found (dd88679) rested on BSIM4's fixed
junction current at -40 C and has not been re-measured; no temperature but 25 C was run after
issue 36. The extracted netlists' comparison (`compare --netlist extracted`) was not run to its
end for the sample.

## What misses the specification's figures

At the kit's shipped corners (tt_025C_1v80, ss_n40C_1v44, ff_100C_1v95) `obleff check` compares
the tables obleff writes with the kit's own, median per kind: within 25 % for plain netlists and
10 % for cells re-extracted with Magic (the specification gives 10 % for hd; hdll is held to the
same). `data/unproven.md` and `UNMET.md` list every miss with its value (the layer-1 run of issue
45's change, 2026-12-18, `obleff check --libs hd,hdll --sample tests/cases/check_sample.txt
--layers 1 --jobs 3`; leakage as at c78a4cd):

| devices | what misses | measured median | rows |
|---|---|---|---|
| hd, `--netlist extracted` | `cell_rise`, `rise_transition`, `cell_fall`, `fall_transition`: the extracted tables miss the specification's 10 % | ff `cell_rise` 31.23 %, `rise_transition` 28.20 %, `cell_fall` 17.19 %; tt `cell_rise` 11.71 %, `cell_fall` 11.42 %, `rise_transition` 13.35 %; ss `cell_fall` 10.29 %, `fall_transition` 14.29 % | U1, U2, U3 |
| hdll, `--netlist extracted` | pin `capacitance`, `fall_capacitance` and the timing kinds | `capacitance` 12.67-14.71 %, `cell_rise` 12.33-23.74 %, `cell_fall` 11.82-20.43 %, `rise_transition` 11.43-22.24 %, `fall_transition` 13.80 % (ss), `fall_capacitance` 20.14 % | U5 |
| every library and netlist kind, default devices | `leakage_power` and `cell_leakage_power`: ours lies below the shipped values (the shipped values' own devices and method are not known; at the new corner our leakage agrees with direct runs within 0.18 %, layer 2 of the landing check on a clean clone of 7753ff1, 8 cores, 2026-12-18) | plain 38.52-98.66 %, extracted 38.52-98.98 %; hdll ss -40 C has no shipped leakage to compare with | U33, U34, U35 |

Since issue 45 every input gets the driver's edge, not a linear ramp ("Conventions"), and our
timing medians at the shipped corners moved away from the kit's tables (plain hd tt `cell_fall`
5.41 -> 10.94 %, ff `cell_fall` 8.81 -> 15.04 %, the largest plain median now hd ff
`rise_transition` 23.92 %; extracted hd and hdll at tt past 10 %; the layer-1 run above, written
at 64194e2): the kit's tables lie nearer ramp-driven ones. The edge was kept because a timed path
is what a user's flow relies on. With it, on the tables `char` writes by default, the landing
check's twelve hdll inv_1 at fan-out 4 are timed +5.46 % / +5.18 % (input rising / falling)
against one ngspice run of the chain at hdll's minimum-energy supply, hd's +4.33 % / +3.73 %
(`obleff check --layers 2` on inv_1, nand3_1 and xnor2_1 at c86e96a, 6 jobs, 8 cores,
2026-12-18). On a fixed 10 x 10 grid, the measurement of issue 45 (at 64194e2, not re-measured
since), the driver's edge gave +3.03 % / +2.90 % and a linear ramp -11.25 % / -11.17 %.

Plain netlists' timing and pin capacitance meet 25 % at every shipped corner (the run above; "Layer 1 by device choice"
holds the runs before issue 45).
What `char` does with devices that miss: at a corner a row names it refuses them (error 764), and
at every other corner (`--vdd 1.79`, the minimum-energy supply) it writes them with `NOT PROVEN:`
in the Liberty header, naming each row and value, and warns (765). With the default devices every
Liberty obleff writes is so marked (leakage); every `--netlist extracted` Liberty names its
timing misses too.

A path through a cell whose side inputs are tied, timed by OpenSTA on its own, misses the
specification's 10 % by up to +22.47 % (hd o21ai_2 at 0.19 V, e076ae3; UNMET U41): OpenSTA's
delay calculation takes the slowest state's slew. Read as the next section says, every such
chain measured is within 5.71 %.

## Reading the Liberty with OpenSTA

An input with several sensitising states has one timing group per state, each with its `when`
("obleff char: how the tables are measured", section "Arcs and function"): o21ai's and a21oi's B1
in three states, mux2i's A0, A1 and S and xnor2's A and B in two. OpenSTA 3.1.0 (the `sta` on this
machine) skips, in its path search, a group whose `when` the netlist's constants (`1'b0`, `1'b1`,
`set_case_analysis`) make false, but its delay calculation does not: the slew it hands on from
such a cell is the greatest over every state's group (the least for min paths). A path through a
cell with tied side inputs is then timed with its state's own delay and the slowest state's
slew, and every later stage follows that slew. Nothing written in the Liberty can change this:
each group's slew is the cell's own in its state, and one table for every state is what issue
43 removed. So read obleff's Liberty so, after `link_design` and any `set_case_analysis`:

    source tcl/sta_when_constants.tcl
    obleff_disable_false_when   ;# set_disable_timing on each timing edge whose `when` is false

`obleff check` times every chain this way (`tcl/sta_path.tcl`, `tcl/sta_power.tcl`) and reports
OpenSTA on its own beside it. A side input driven by logic disables nothing: OpenSTA then times
every state and takes the worst, with the file or without it.

Measured, the chain of issue 49 (inv_1 -> the cell in one state -> inv_1 -> the cell -> inv_1,
fan-outs 2, 2, 2, 1, 1; `obleff check`'s wires, input slew and load), OpenSTA against one ngspice
run of the chain, input rising / falling:

| library, supply | the cell in | with `sta_when_constants.tcl` | OpenSTA on its own |
|---|---|---|---|
| hdll 0.16 V | o21ai_2 B1 when A1&!A2 (the slowest state) | +1.66 % / +4.47 % | +1.66 % / +4.47 % |
| hdll 0.16 V | o21ai_2 B1 when !A1&A2 | +5.58 % / +4.29 % | +7.75 % / +9.37 % |
| hdll 0.16 V | o21ai_2 B1 when A1&A2 | +5.19 % / +4.40 % | +7.48 % / **+18.27 %** |
| hdll 0.16 V | a21oi_1 B1 when !A1&!A2 | +3.82 % / +4.24 % | **+12.80 %** / +7.23 % |
| hdll 0.16 V | a21oi_1 B1 when A1&!A2 (the slowest state) | +3.05 % / +0.73 % | +3.05 % / +0.73 % |
| hdll 0.16 V | a21oi_1 B1 when !A1&A2 | +3.09 % / +4.41 % | +5.68 % / +7.49 % |
| hd 0.19 V | o21ai_2 B1 when A1&!A2 (the slowest state) | +1.88 % / +5.60 % | +1.88 % / +5.60 % |
| hd 0.19 V | o21ai_2 B1 when !A1&A2 | +5.71 % / +4.99 % | +7.55 % / **+11.35 %** |
| hd 0.19 V | o21ai_2 B1 when A1&A2 | +5.68 % / +4.25 % | +7.63 % / **+22.47 %** |
| hd 1.8 V, 8 x 8 fixed grid (the ctest) | o21ai_2 B1 when A1&A2 | +5.11 % / +3.82 % | **+10.58 %** / +7.48 % |

Runs: `obleff char --libs hdll --cells <o21ai_2, a21oi_1, inv_1> --vdd 0.16 --temp 25 --jobs 7` (58.6
min, 149 CPU-minutes) and `obleff char --libs hd --cells <o21ai_2, inv_1> --vdd 0.19 --temp 25 --jobs 4`
(33.6 min), both at 21a9d67 (char did not change after it), each chain then timed by the check's own
`stateChains` and `timePath` of e076ae3 (a probe program outside the repository), 8 cores, 2026-12-19;
the last row is the ctest's own print, same commit. OpenSTA's chain power agrees with ngspice within
2.14 % in every row. `obleff check --libs hd,hdll --sample <inv_1, o21ai_2> --vdd mep --temp 25
--layers 2 --jobs 4` at bca30eb (8 cores beside other runs, 2026-12-19, 32 min on the char runs'
cache) printed the same o21ai_2 rows in its report ("timed paths through one state of an input
with several `when` groups") and passed each of them.

The landing check's own sample holds no such input, so CI times these chains at 1.8 V only
(`PathCheck.AChainThroughEachStateIsTimedWithinThePathBound`); UNMET U40 says why.

## Layout

| folder | stage |
|---|---|
| `src/kit` | Liberty reader (generic tree), corner headers, netlist reader (hd SPICE, hdll CDL, Magic's extracted SPICE), Magic extraction, LEF size, switch-level function recognition, twins |
| `src/sim` | deck templates, ngspice runner, job pool, cache, hashes |
| `src/char` | timing arcs, arc and three-state simulation, adaptive grids, energy bench, cell characterisation |
| `src/fit` | minimum-energy search, logical-effort fits and the textbook's resistor-network effort |
| `src/liberty` | Liberty model, writer, reader of tables |
| `src/verify` | the one table of bounds (`bounds.cpp`), accuracy checks (on-grid, off-grid, against shipped tables), the check's own reference for layer 2 (the kit's CDL read by `reference_netlist.cpp`, timed by `reference_arc.cpp`: "obleff check: what it proves and how"), layer 1's CSV, its reader and the page joining several (`layer1.cpp`), the configurations not proven (`unproven.cpp`, `data/unproven.md`) and UNMET.md as the tests read it (`unmet.cpp`), the consumers' checks (`consumers.cpp`), layer 3's input (`playback.cpp`), timed paths, histograms, plots; the planted faults are patches (`tests/faults/`, run by `scripts/faults.sh`), not code of the product |
| `tcl/` | OpenSTA and Yosys scripts the tests run on every written Liberty; `sta_when_constants.tcl`, which every OpenSTA run on obleff's Liberty is to source ("Reading the Liberty with OpenSTA") |
| `src/cli` | one thin file per command |
| `templates/` | SPICE deck templates (files; `{{name}}` placeholders; a `*@points-begin/end` block repeated per point inside one `.control` loop, so models load once per deck) |
| `bench/` | benchmarks and reports that print figures: `build/bench_liberty`, `build/bench_sim`, `bench/bench_char.sh`, `build/bench_offgrid`, `build/bench_leakage` (each cell's leakage at one supply and several temperatures), `build/bench_junctions` (the plain netlists' junction convention and stress constant against the layout, "Junctions: every device's own source and drain"), `build/bench_energy` (an arc's internal energy at a char run's index points rerun as the landing check reruns them, with other holds, or the check's own on- and off-grid samples; "Power in the Liberty") |
| `tests/` | GoogleTest; `tests/cases/` inputs written here (and `tests/cases/liberty/`, Liberty samples written by `obleff char` at each library's MEP corner by `scripts/regen_samples.sh`: inv_1, nand3_1, xnor2_1, at a 4 % grid target), `tests/fixtures/` inputs from elsewhere |

## Conventions

- Device `w`/`l` are bare numbers in microns: `sky130.lib.spice` sets `.option scale=1u`
  (hd's `w=650000u` and hdll's CDL `w=0.65` both become `w=0.65`).
- Decks run `ngspice deck.sp` with a `.control … quit` block (no `-b`), beside a copy of the
  kit's `combined/spinit` as `.spiceinit`: each ngspice session in a run folder of its own
  (`<decks>/run_<pid>_<n>`: its `.spiceinit`, decks and logs; nothing but the cache is shared),
  removed when the session closes with no deck kept in it. Results come back as
  `OBLEFF <point> <measure> <value>` lines; a missing value is an error naming the deck and the
  point, never a default, and so is a garbled result line (931) or a value that is not a finite
  number (932). A session ends on what it sees, never on a clock: ngspice exiting or closing its
  output before its answer ends is error 204 naming the deck; ngspice's own work is bounded by
  its iteration and step counts (`src/sim/session.hpp`). A tool obleff runs (ngspice, sta, yosys,
  iverilog, magic, make) missing from PATH is error 930 naming where it comes from.
- The cache (default `$OBLEFF_CACHE`, else `$XDG_CACHE_HOME/obleff`, else `~/.cache/obleff`) keeps
  one JSON file per finished point, keyed by the hash of the point's deck text, every model file
  under `libs.tech/combined` and `ngspice -v`; entries are written to a temporary and renamed, so a
  killed run or a full disk leaves no entry that reads back as valid.
- Library slews: the time between the header's slew thresholds equals the table value times
  `slew_derate_from_library` (Liberty's definition). Input edges are built from it, and measured
  output transitions are divided by it.
- Input edges: every input of every deck (char's arcs, three-state and input-power decks, the
  check's reference bench, the timed path's input) gets the driver's edge, the output edge of the
  library's own inv_1 at fan-out 4 measured at the corner and stretched to each slew, not a linear
  ramp: a ramp-driven stage is 8 % faster than the same stage driven by its neighbour, and tables
  made on ramps (on a fixed 10 x 10 grid) timed a chain of twelve hdll inv_1 11.2 % short at its
  minimum-energy supply ("obleff char: how the tables are measured", section "The input edge";
  issue 45, measured at 64194e2, not re-measured since). Results made before issue 45 used ramps.
- Figures: every measured figure in the README and the pages names the commit of its run in its
  own paragraph or table, with the command where it was recorded: a figure re-measured names its
  new run; one not re-measured names the commit it was written at and says so. ctest's
  `Docs.EveryMeasuredFigureNamesTheCommitOfItsRun` fails on a paragraph whose figure names no
  commit, and the pages `obleff` writes name their run in their first lines (issue 51). It reads
  commits, not truth: a figure it passes can still be older than the code, which its commit
  shows.
- Packages: CLI11, fmt, nlohmann-json, xxhash (XXH3-128 for cache keys) from Debian, as named.
