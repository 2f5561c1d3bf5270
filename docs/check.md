# `obleff check`: what it proves and how

`obleff check [--libs hd,hdll] [--sample tests/cases/check_sample.txt] [--map-sample FILE] [--vdd mep --temp 25]
[--shipped tt_025C_1v80,ss_n40C_1v44,ff_100C_1v95] [--shipped-netlists plain,extracted]
[--layers mep,1,2,3] [--unproven data/unproven.md]` writes the models afresh through the commands a
user runs, with a user's defaults (`mep` with its default `--levels-of`, the mission set, and its default supply range, 0.15..1.8 V, so the new corner is the
supply a user's `obleff mep` gives; `char` at the new corner with its default grid target, and at each shipped
corner with each netlist kind; `effort`), then checks them. `--layers 1` runs only what layer 1
needs (the shipped corners), `--layers mep` only the minimum-energy bench, and so on. `obleff check --list-bounds`
prints the bounds every check is judged by, and exits. Report:
`<out>/report.md` (default `results/check/report.md`; the check writes only under its `--out`: its mep, char and effort results too, never over those stored under `results/`), with a text histogram and a gnuplot PNG per table kind and library.

**Nothing excuses a check but the list of configurations not proven.** `data/unproven.md` names each
configuration (library, netlist kind, devices, corner) where a check misses its accuracy bound, with the check
(its table kind) and its measured value. `obleff char` refuses to write a Liberty for a listed configuration
(error 764, naming every row of it and its value), and writes the same devices (library, netlist kind, models,
stress) at every other corner with `NOT PROVEN: these devices ... miss their bounds where data/unproven.md measured
them: <every row and value>` in the Liberty header, and warning 765 (issue 41: the refusal was keyed to the corner's
name, and `--vdd 1.79` wrote the devices refused at 1.8 V with no word); the check measures each listed configuration on every run all
the same (through the same char run, in its own folder, the Liberty's header saying `NOT PROVEN` and naming the
rows) and reports each listed check as `listed miss (U<n>)` with its value, counted apart, without failing. Any
other check outside its bound fails the check (error 713): layer 1, layer 2, the timed paths and the consumers
alike; UNMET.md excuses none of them. A listed check that passes gets the note `listed U<n> passes: its row can
leave`; a listed row of a configuration the run covers that names no check of the run fails (the list must keep
the check's words). UNMET.md carries the same rows (`CheckUnproven.TheListAndUnmetHoldTheSameRows`). The closing
line: `check: N passed, M listed misses (not proven: rows ...), K failed`. A garbled list is an error naming the file and line (762), as is a garbled UNMET.md row (934 in the tests, 935 in `scripts/unmet.sh`): never a row dropped.

Layer 1 also writes every median it reports and each drive offset to `<out>/layer1.csv` (columns library, corner,
netlist, models, stress, kind, median, worst, bound, result; errors and bounds as fractions, offsets as ratios;
result pass, fail, `listed miss U<n>` or reported); `scripts/layer1_models.sh` runs layer 1 under each of the four device
choices (`--models combined|binned`, with and without `--no-stress`) and joins their CSVs into
`docs/layer1_models.md` (`obleff check --join-layer1 a.csv,b.csv,...` prints that page).
`scripts/test.sh` (and so `.ci/run`) runs it after the unit tests with an empty cache.

Layer 1 pairs each shipped timing group with ours of the same pin, `related_pin`, `timing_type` and `when`, the
`when`s compared as logic (the kit's hdll nor2_1 writes `when : "(!B)"`, ours none: one state sensitises A; until
issue 30 a text comparison skipped those groups without a word), and a group without `when` goes with any. An
output or input pin, a timing group, a table or a pin capacitance on one side only stops the check (757, 758, 759),
naming the cell and the two libraries: never a smaller sample.

Layer 1 judges leakage as it judges the tables: every `leakage_power` state of a shipped cell against ours of the
same inputs, and `cell_leakage_power` as its own kind, by the median of |ours - shipped| / shipped per library,
corner and netlist kind (rows `layer 1 hd tt_025C_1v80 plain leakage_power` and `... cell_leakage_power`, in the
report and in `layer1.csv`), under the same bounds: 25 % plain, 10 % extracted (hd and hdll). States
are matched by their logic, not their text: both `when`s are parsed as Liberty boolean expressions (`!A&B`, `B&!A`,
`A' B`, brackets, `*`, `|`; `src/liberty/boolean.hpp`) into the input assignments they hold for, and two states are
the same when those sets are. A shipped state ours lacks (750), one of ours the shipped cell lacks (751), a
`cell_leakage_power` missing on a side (752), two states of one cell with the same logic (753), a shipped value of
0 (754), a `when` that does not parse (459), a side with no `leakage_power` state at all (756) are errors that stop
the check, naming the two libraries, never a state left out; so is a cell of ours the shipped library lacks (755).
The kit's hdll `ss_n40C_1v44` states no leakage for 290 of its 324 cells (no `leakage_power` state,
`cell_leakage_power : 0`; the sample's inv_1, nor2_1 and buf_1 among them): nothing to judge ours by, which is a
failed check of its own (`layer 1 hdll ss_n40C_1v44 plain leakage_power: a reference`, listed in data/unproven.md);
hd states it for 416 of 428 cells there, and both libraries at tt and ff. Units: each library's values are read in its own header's
`leakage_power_unit` (the kit's hd and hdll state "1nW" at every shipped corner; ours writes "1nW"); a library
with leakage values and no `leakage_power_unit` is error 457, never read in a default unit. The report adds the
signed median (ours - shipped) / shipped per kind, which says which side is higher. With the plain netlists the
devices have no junction areas, so each junction leaks a fixed amount of its own whatever the layout; the plain
leakage medians measure that as well as the devices' channel leakage.

## Layers and bounds
Every bound below lives in one table, `src/verify/bounds.cpp` (limits, the kinds of figure each
judges, its basis); `check`, `effort` and `compare` judge through it, and the report prints, per
check, the bound it applied and the value it saw, then the whole table (`## Bounds`).
`tests/test_gates.cpp` tries each bound on each side and for each kind it judges, just past its
limit (must fail) and just inside (must pass), from the hand-written limits of
`tests/cases/gates/limits.txt`; no simulator is needed.

| layer | what | bound | basis |
|---|---|---|---|
| 1 | our tables at the shipped corners, simulated at the shipped tables' own index points (`char --index-from`: 7 x 7 per arc, nothing interpolated), against the shipped tables, on the map sample (the new corner's sample unless `--map-sample` names another); pin capacitances; `leakage_power` per state and `cell_leakage_power` (each its own kind); plain and extracted netlists side by side; per library, corner, netlist kind and edge the drive offset (the median over arcs of ours / shipped slope of delay against load) | raw median <= 25 % per kind (plain); extracted (hd and hdll): raw median <= 10 % per kind; the drive offset reported | the issues; plain netlists carry no wiring capacitance; `--netlist extracted` re-extracts each cell with Magic. Nothing is divided out of the medians. Every kind is judged, `three_state_enable` and `three_state_disable` too, in any sample that holds a three-state cell (the disable is timed to 10 % of VDD from a pulled level, which the shipped tables' definition is not: where that misses, the list names it); the landing sample holds none (UNMET U6: with einvp_1, char stops at hdll ss -40 C on a DC point). The drive offset is a model-generation offset: the shipped tables were made with device models the kit does not ship, and neither of its model sets drives like them (hd pull-up 1.18-1.31x weaker at tt, 1.36-1.67x at ff; pull-down 0.77-0.84x at ss, measured without the layout stress parameters; with them, hd extracted pull-up tt 1.129, ss 0.921, ff 1.374 and pull-down 1.032 / 0.862 / 1.051; the kit's binned models with stress bring every hd extracted timing median within 2.2-7.7 %; docs/extraction.md, docs/layer1_models.md), by slopes no parasitic can change; it is reported as one number per edge, beside the medians. Extracted `fall_capacitance` is the one bound wider than 10 %, by a measured reason written beside it in `src/verify/bounds.cpp`: 10 % + the shipped tables' own median (rise - fall)/fall (hd 8.73 % tt, 11.30 % ss -40 C, 6.62 % ff 100 C in the landing check of 2026-12-17), since our rise and fall are the charges of settled edges, equal by charge conservation within 0.1 %, which no model of ours can split |
| 2 on-grid | a direct run at 2 random index points per arc (timing and pin capacitance on the check's own reference bench and netlist, see "Which code each side shares") | <= 0.5 % | char's own convergence tolerance: an index point rerun must reproduce the table |
| 2 off-grid | 6 points per arc, none within 1 % of an index: on each axis an interval drawn with the odds of its log width, then a position in it, log-uniform and uniform in the index value by turns (a reader interpolates in the index value, so a wide interval misses most high in its upper part, issue 40) | worst <= 5 % per point | the issue; char's grid targets 4 % at its check points by default (log-middle, linear middle, powers of 4: docs/char.md), and the check runs char with that default |
| 2 capacitance | the Liberty `capacitance` against the input charge of those runs, beyond the spread across the pin's sensitising states | <= 2 % | measured <= 0.13 % at 1.8 V (docs/effort.md) |
| 2 path | a 6-stage chain of the sample's combinational cells (fan-outs 3,1,2,1,2,1; 50 ohm per wire branch, 0.5 fF per net, in a SPEF; input transition the geometric middle of inv_1's slew index, sqrt(first x last) of its cell_rise index_1; output load 2 x inv_1's input capacitance), OpenSTA against one ngspice run of the transistor netlists with the same R and C | <= 10 % per input edge | the issue |
| 2 path fo4 | a second chain: twelve inv_1, fan-outs 4,4,4,4,4,4,4,4,4,4,4,1; the same wires, drive and load; OpenSTA against one ngspice run | <= 10 % per input edge | the issue; issue 45: with tables characterised on a linear ramp this chain missed by 11.2 % at hdll's minimum-energy supply (an inverter at fan-out 4 driven by a ramp is 8 % faster than in a chain of them) while the mixed chain stayed at 2-6 %; every input now gets the driver's edge (docs/char.md, "The input edge") |
| 2 path when | for every input of the sample's combinational cells with several sensitising states, one chain per state: inv_1, the cell in that state, inv_1, the cell in that state, inv_1 (fan-outs 2,2,2,1,1; the state's side inputs tied to constants in the Verilog and to the rails in the deck); the same wires, drive and load; OpenSTA after `tcl/sta_when_constants.tcl` against one ngspice run; OpenSTA on its own is reported beside, not judged | <= 10 % per input edge, and at least 2 x (states - 1) timing edges disabled | the issue; issue 49: OpenSTA 3.1.0 on its own hands on the slowest state's output slew (README, "Reading the Liberty with OpenSTA"); the landing sample holds no such input (UNMET U40: o21ai_2 at the minimum-energy corner costs more than the landing run can take); ctest times the chains through hd o21ai_2's B1 at 1.8 V (`PathCheck.AChainThroughEachStateIsTimedWithinThePathBound`) |
| 2 SDF | OpenSTA again after writing its SDF and reading it back | <= 0.1 % | SDF written with 6 digits |
| 2 power tables | `rise_power`/`fall_power` and the input pins' `input_rise_power`/`input_fall_power` against the same direct runs (on-grid, off-grid) | 0.5 % / 5 % | as the timing tables; errors against a tenth of the C.VDD^2/2 switched beside the edge (energies pass through zero); each edge's energy is integrated until its switching is done, not over the hold (docs/power.md) |
| 2 leakage | `leakage_power` per state against the DC points of those direct runs | <= 2 % | the power issue |
| 1, 2 written limits | every Liberty the check writes (the new corner's, each shipped corner's of each netlist kind), read back: each output pin's `max_transition` and `max_capacitance` against the last index_1 and index_2 of its own tables (the largest over them), and the header's delay and slew thresholds and `slew_derate_from_library` against the library's shipped header | worst <= 0.01 % | docs/char.md, "Index grids" (the limits are the tables' last index); issue 44: a `max_capacitance` 1000 times too small passed every test |
| 2 chain power | OpenSTA `report_power` of the timed chain (activity 1 per half cycle, tied pins given their constant) against the supply energy of one ngspice run of the chain over a full input cycle | <= 5 % | measured 0.15 % / 0.14 % at 1.8 V; the off-grid bound of the tables STA reads |
| 3 | effort playback at held-out loads | worst <= 5 % per arc and edge, one figure for single-stage and multi-stage arcs | the specification's figure on points no fit saw; issue 50: before, 2 x the arc's own training residual + 0.5 %, which grew with a worse fit (docs/effort.md) |
| consumers | OpenSTA reads every Liberty, SPEF and SDF; Yosys maps tests/cases/adder4.v onto each Liberty with only its cells | no line starting with Warning or Error | the issue |

Run: the measured figures in the table above as written at fada8aa (2026-12-18), 93d5daf (2026-12-18), ba02f4e (2026-12-16), 3aa531f (2026-12-17), 64194e2 (2026-12-18), 80180ab (2026-12-16), d240eb9 (2026-12-18), 2729791 (2026-12-16), 09cf3d4 (2026-12-19); not re-measured since.

## The minimum-energy bench
`obleff mep` stores, per library, every switching supply's Edyn and switched capacitance (an AC probe at the
output, independent of the integral). The check judges Edyn / (C VDD^2) at the least and at the greatest ratio of
the sweep (`mep <lib> inv_1 Edyn/(C VDD^2), least` and `..., greatest`) by `charge_ratio` (0.85..1.40): over one
full output cycle the supply delivers about C VDD^2, so a window that misses an edge shows at the least ratio and
one that counts what is not switching at the greatest.

## Planted faults: patches on a copy, never switches in the product
The product has no fault option, field or module. Each fault is a patch in `tests/faults/` whose first line says
it is a deliberate test bug, then what it breaks (`Breaks:`), what must catch it (`Caught by:`), the check's
layers (`Check:`) and, per library it touches, the report row that must fail (`Expect:`, a regular expression on
the report's `Checks` table: the check's name, its value and the arc it was worst on). `scripts/faults.sh`
(run by `scripts/test.sh` after the landing check) copies the sources once into a scratch folder and builds them
there; then for each fault of its fixed list it applies the patch to the copy, rebuilds what the patch touched,
runs the landing check's own command (`--libs hd,hdll --sample tests/cases/check_sample.txt --vdd mep --temp 25`,
the patch's `--layers`) in a folder of its own with the landing check's cache, and takes the patch off again. A
fault is caught only when the check stops on error 713 (checks outside their bounds) and every `Expect:` row is
in its report; a patch that no longer applies, a copy that does not build, a check that stops on any other error,
or a report without the rows is a fault not caught, and fails CI. It writes `faults.md` (fault, expected rows, the
rows found) and ends on `faults: N of 8 caught`.

| fault | breaks | caught by (each library it touches) |
|---|---|---|
| rise and fall swapped (`rise_fall_swapped`) | the writer swaps cell_rise/cell_fall and the transitions of nor2_1 A_to_Y (at the new corner its rise is several times its fall) | layer 2 on-grid cell_rise or cell_fall > 0.5 %, worst on nor2_1 A_to_Y |
| a unit off by 1000 (`unit_off_by_1000`) | the header says `capacitive_load_unit (1, ff)`, the values stay in pF | layer 2 on-grid capacitance > 2 % |
| a wrong timing sense (`timing_sense_flipped`) | nor2_1 A_to_Y written positive_unate | layer 2 on-grid cell_rise or cell_fall > 0.5 % on nor2_1 A_to_Y: the check's own runs read through the written sense, as STA reads it |
| one transistor's length doubled in what char simulates (`length_doubled`) | buf_1's output nfet MMIN2 at l = 0.30 um in `libraryNetlist` | layer 2 on-grid cell_fall or fall_transition > 0.5 % on buf_1 A_to_X |
| Cin of an hdll cell taken from its hd twin (`cin_of_hdll_from_hd_twin`) | after char writes both libraries, hdll nor2_1's input capacitances replaced by hd nor2_1's | layer 2 on-grid capacitance > 2 % on hdll nor2_1 |
| the energy integral over half the cycle (`energy_integral_half_cycle`) | the MEP bench integrates the output's fall only | `mep <lib> inv_1 Edyn/(C VDD^2), least` < 0.85 |
| one device's layout stress parameters dropped in what char simulates (`stress_dropped`) | buf_1's output pfet MMIP2 with sa = sb = sd = 0 in `libraryNetlist` | layer 2 on-grid cell_rise or rise_transition > 0.5 % on buf_1 A_to_X |
| a limit in the wrong unit (`max_capacitance_time_unit`, issue 44) | every output pin's `max_capacitance` divided by the time unit, not the capacitance unit: 1000 times too small | layer 2 written max_capacitance > 0.01 % (the written limit read back against the last index_2 of the pin's own tables) |

Run: the measured figures in the table above as written at adb6f3f (2026-12-18), d240eb9 (2026-12-18); not re-measured since.

Faults 4 and 7 change what char simulates; they can be caught only because the check's timing runs do not read
it (below). `scripts/fault.sh` runs one more patch the same way through the unit tests (ctest
`Fault.JunctionsOfOneDeviceDropped`, docs/junctions.md), and another the same way: `when_groups_left_enabled`
(ctest `Fault.WhenGroupsLeftEnabled`, issue 49), where `tcl/sta_when_constants.tcl` counts the timing edges
whose `when` the constants make false but never disables them; the StaWhen tests' slews catch it.

### Which code each side shares
Layer 2 compares what `char` wrote with direct runs. For the timing kinds and pin capacitance
those runs are the check's own reference, so that a fault in what char simulates (a device's
length, its stress parameters, its junctions, a deck's step or ramp) changes one side only;
power, leakage and three-state arcs are still rerun on char's own benches.

| | reference side | char's side |
|---|---|---|
| kinds | `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` and pin `capacitance` of combinational arcs | `rise_power`, `fall_power`, input pins' `input_rise_power`/`input_fall_power`, `leakage_power` (the DC points of char's arc transients), every kind of three-state arcs |
| netlist | the kit's CDL read by `src/verify/reference_netlist.cpp` (`readReferenceCircuit`, `referenceSubckt`): its own parser of `.SUBCKT`, `+` lines, `M` devices, `.ENDS`; the kit's schematic junctions (ad = as = 0.29 w, pd = ps = 2 (w + 0.29) a copy) and the CDL's sa/sb/sd, dropped only under `--no-stress` | `libraryNetlist` (`src/kit/twins.cpp`) -> `readCellNetlist`, `withSchematicJunctions`, `toNgspiceSubckt` (`src/kit/netlist.cpp`) |
| bench | `src/verify/reference_arc.cpp` (`simulateReferenceArc`), `templates/reference_arc.sp`: one input edge a transient from its own DC point, a two-corner linear ramp of full length slew x derate / (upper - lower slew threshold), the output's direction read from its own levels, crossings found with `when`, the input crossing taken on the ramp itself; a scout run finds the switching time, the measured run holds 20x it with a step cap of 1/200 of it | `simulateArc` (`src/char/arc_sim.cpp`), `templates/arc_delay.sp`: a 100-segment PWL ramp, the step cap hold / 50, both edges from the arc's sense |
| shared | the arc (related pin, output, sensitising side-input state) from the function of char's netlist (`recogniseFunction`, `enumerateArcs`); the `Corner` (process, temperature, VDD, thresholds, derate, gmin); the simulator options' values (`reltol=1e-7`, abstol by supply, `vntol=1e-7`, `itl1=5000`, gear, `trtol=0.1`, written by `referenceSimOptions`); the ngspice runner, sessions and cache (`src/sim`); the Liberty model and reader; `util/` | |

A length doubled or a pfet's sa/sb dropped in char's netlist makes the two netlists differ
(`Reference.NetlistHasTheDevicesCharSimulatesForEveryMissionCell`, every mission cell of hd and
hdll, with and without stress, compared as values), and makes char's bench disagree with the
reference on hd nor2_1 A->Y at 1.8 V by 36.9 % and 6.8 % (`Reference.BenchSeesAFaultPlantedInCharsNetlist`).
The reference converges: 4x finer steps (800 across the switching) moved none of its 72 values of
`Reference.BenchAgreesWithCharsArcsWithinHalfAPercent` (hd inv_1, nor2_1 at 1.8 V and 0.19 V) by
more than 0.012 %, and there it agrees with `simulateArc` within 0.07 %. trtol 0.05 (char's
convergence rerun's) stopped hd nor2_1 B->Y at 1.8 V (20 ps, 2 fF) with "timestep too small" on
the drive's branch at the ramp's start; the reference is tighter by its step cap instead.
Errors 470-485 (an unreadable CDL, a missing or garbled cell, a measurement missing, an output
that does not reach its level, with its value) stop the check; nothing is defaulted. (Measured figures here as written at 93d5daf (2026-12-18); not re-measured since.)

Measured at the landing check's new corner (tt, 25 C, hd 0.190 V, hdll 0.160 V; inv_1, nor2_1,
buf_1): `obleff check --libs hd,hdll --sample tests/cases/check_sample.txt --vdd mep --temp 25
--layers 2 --target 0.04 --jobs 3`, commit 18b9ff3, 3 cores (`taskset -c 2-4`), 2026-12-18, the
layer-2 worst per kind against the reference (against char's own bench in the same run at
2f2d40e in brackets):

| library | kind | on-grid worst | off-grid worst |
|---|---|---|---|
| hd | cell_rise | 0.01 % (0.00 %) | 1.48 % (1.47 %) |
| hd | cell_fall | 0.05 % (0.01 %) | 0.54 % (0.59 %) |
| hd | rise_transition | 0.12 % (0.00 %) | 0.47 % (0.50 %) |
| hd | fall_transition | 0.06 % (0.00 %) | 0.27 % (0.26 %) |
| hd | capacitance | 0.04 % (0.03 %) | 0.03 % (0.00 %) |
| hdll | cell_rise | 0.03 % (0.00 %) | 1.83 % (1.82 %) |
| hdll | cell_fall | 0.11 % (0.02 %) | 0.69 % (0.71 %) |
| hdll | rise_transition | 0.20 % (0.02 %) | 1.22 % (1.14 %) |
| hdll | fall_transition | 0.14 % (0.01 %) | 1.54 % (1.42 %) |
| hdll | capacitance | 0.05 % (0.01 %) | 0.04 % (0.00 %) |

Against char's own bench an on-grid point reran char's deck and gave back its table value to
0.02 %; the reference, a different deck and step, lands within 0.20 %: the remainder is char's
own time discretisation, inside its 0.5 % convergence tolerance. (Measured figures here as written at 93d5daf (2026-12-18); not re-measured since.)

## Bounds: the code's table
Printed by `obleff check --list-bounds` and at the end of every report; `tests/test_gates.cpp`
requires this copy to equal it, so the page cannot drift from what the checks apply.

| bound | figure | kinds | limit | basis |
|---|---|---|---|---|
| shipped_median_plain | layer 1: our tables at the shipped index points against the shipped tables, kit's plain netlists | delay, transition, capacitance, leakage | median <= 25.00 % | the issues: plain netlists carry no wiring and no junction capacitance |
| shipped_median_extracted | layer 1: cells re-extracted with Magic against the shipped tables, raw | delay, transition, capacitance, leakage | median <= 10.00 % | the issues; nothing divided out: the drive offset (ours / shipped slope of delay against load, from device models the kit does not ship) is reported beside (docs/extraction.md); hd and hdll alike |
| shipped_median_extracted_fall_capacitance | layer 1: extracted fall_capacitance against the shipped | capacitance | median <= 10.00 % + 1 x the shipped tables' median (rise - fall)/fall split | our rise and fall capacitances are the charges of settled edges, equal by charge conservation; the shipped fall is below the shipped rise by that split |
| on_grid | layer 2: a direct run at an index point against the table's own value | delay, transition, energy | worst <= 0.50 % | = char's convergence tolerance (char/characterize.hpp): a rerun of an index point must reproduce it |
| off_grid | layer 2: a direct run off the index points against the table's interpolation | delay, transition, energy | worst <= 5.00 % | the issue; char's grid targets 4 % at its check points by default (kDefaultGridTarget), inside this bound, and a grid capped with a checked point past it is an error (422) |
| pin_capacitance | Liberty capacitance against the input charge of direct runs, beyond the spread across sensitising states | capacitance | worst <= 2.00 % | measured <= 0.13 % at 1.8 V (docs/effort.md) |
| leakage | leakage_power per state against the DC points of direct runs | leakage | worst <= 2.00 % | the power issue |
| path | a timed path, OpenSTA against one ngspice run of the same chain, per input edge | path | value <= 10.00 % | the issue |
| sdf | the timed path after OpenSTA writes its SDF and reads it back | path | value <= 0.10 % | the SDF is written with 6 digits |
| chain_power | OpenSTA report_power of the timed chain against the supply energy of one ngspice run | energy | value <= 5.00 % | the off-grid bound of the tables STA reads (measured 0.15 % hd, 0.14 % hdll at 1.8 V) |
| charge_ratio | MEP bench: Edyn / (C VDD^2) over one full output cycle | ratio | value 0.850..1.400 | docs/mep.md: measured 0.976..1.265; below 0.85 charge is missing (a window that misses an edge), above 1.40 the integral counts what is not switching |
| effort_playback | logical effort tau (g h + p) at held-out loads against direct runs, per arc and edge | delay | worst <= 5.00 % | the specification's 5 % on points no fit saw, one figure for every arc, single-stage and multi-stage alike: no class needs a wider one (issue 50: before, 2 x the arc's own training residual + 0.5 %, which grew with a worse fit; docs/effort.md) |
| effort_textbook | g of a single-stage arc, per edge against inv_1's, over the textbook's from the cell's own devices | ratio | value 0.95 x 1/n (n devices in the stack)..1.050 | an n-device stack is n x one device's resistance only while its devices are linear; velocity-saturated ones share VDS and the stack is no slower than one device: 1/n..1, 5 % either side for what the resistor picture leaves out (diffusion capacitance, slew); enforced from 1.2 V (the picture holds above threshold) |
| logic_level | a resting output's distance from its rail, as a fraction of VDD | level | value <= 10.00 % | char/levels.hpp: the one criterion mep's floor and char's resting levels share |
| verdict_band | compare: abs(EDP ratio - 1) within which the answer is either library | ratio | value <= 5.00 % | closer than 5 % the twins' energy-delay products do not decide |
| written_limits | a written Liberty read back: each output pin's max_transition and max_capacitance against the last index_1 and index_2 of its own tables; the header's thresholds and slew_derate_from_library against the library's shipped header | transition, capacitance, ratio | worst <= 0.01 % | docs/char.md, "Index grids": the limits are the tables' last index, the thresholds the shipped header's; both sides are written with 7 digits from the same number, so 0.01 % is 1000x their rounding (issue 44: a max_capacitance 1000 times too small passed) |

Run: the measured figures in the table above as written at ababe3e (2026-12-17), adb6f3f (2026-12-18), e7d2264 (2026-12-17), 3712289 (2026-12-18), 09cf3d4 (2026-12-19), d240eb9 (2026-12-18); not re-measured since.
