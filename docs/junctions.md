# Junctions: every device's own source and drain

## What BSIM4 does without them
Neither of the kit's netlists that `--netlist plain` reads carries junction geometry: hd's SPICE
netlist and both CDLs give each device `w`, `l` (and in the CDLs `sa`, `sb`, `sd`), no `ad`, `as`,
`pd`, `ps`. The kit's model wrappers pass 0 for each, and BSIM4 then gives every source and drain
junction a fixed saturation current of 1e-14 A, whatever the device's size or the temperature.
`Junctions.GeometryReachesTheDeckInMicronsAndTheDefaultIsTellableApart` measures it on one
`nfet_01v8` (w 0.65, l 0.15, the CDL's stress, drain at 0.2 V): 9.976e-15 A at 25 C and
9.995e-15 A at -40 C without geometry, against 6.28e-16 A and 2.0e-20 A with ad = as = 0.17 um^2,
pd = ps = 1.82 um. Before this change every plain-netlist leakage figure carried that default:
hd and hdll nand3_1 read the same 2.51e-15 W at -40 C and 0.2 V, four default junctions.

## What every device carries now
- `--netlist plain`: the kit's schematic convention, from the device symbols of the kit's own
  schematic library (`libs.tech/xschem`, e.g. `sky130_fd_pr/nfet_01v8.sym`): each finger's
  diffusion reaches 0.29 um beyond its gate on each side, `ad = int((nf+1)/2) W/nf 0.29`,
  `pd = 2 int((nf+1)/2) (W/nf + 0.29)`, `as`/`ps` with `int((nf+2)/2)`. The kit's CDLs give no
  `nf`, so for every device `ad = as = 0.29 w`, `pd = ps = 2 (w + 0.29)` (hd inv_1's nfet:
  `ad=0.1885 pd=1.88`); an `m=` device has these per copy. The symbols' `nrd`/`nrs` (0.29/W) are
  not taken: the extracted netlists give none either, and the model's own default stays on both.
  `withSchematicJunctions` (src/kit/netlist.cpp), applied where the library's netlist is read.
- `--netlist extracted`: Magic's `ad/as/pd/ps` (junction areas and perimeters, the gate edge in
  the perimeter as BSIM4's `permod = 1` of the kit's cards wants). Where Magic gives a shared
  diffusion wholly to some devices of a node and leaves another's junction at zero area and
  perimeter, the node's total (per net, polarity and bulk) is split over all its junctions in
  proportion to their widths, the node's totals unchanged (`withSharedJunctionsSplit`;
  `kLayoutStressVersion` 2 keys the extraction cache). No mission cell of either library has such
  a junction with Magic 8.3 as installed; the split is tested on a hand-written netlist.
- `toNgspiceSubckt` refuses a device whose source or drain has neither area nor perimeter
  (error 158), so the default cannot come back through a netlist read some other way.
- Units: `sky130.lib.spice` sets `scale=1u`, so `ad=0.1885` is 0.1885 um^2. The test above runs
  a device written by `toNgspiceSubckt` at the card's own `tnom` (30 C): 0.17 um^2 more drain area
  adds 4.662e-16 A and 1 um more perimeter 5.984e-16 A, equal to 4 digits to `jss` x area and
  `jsws` x perimeter (2.75e-3 A/m^2, 6e-10 A/m, read from the kit's card) times (1 - e^(-V/(njs Vt))).
- The devices tag of every result name ends in `_jct` (`hd_tt_25C_0.200v_jct`), and `Devices:`
  lines and Liberty headers say which junctions: results made before carried no tag for it. No
  option brings the default back; earlier figures are quoted below from the run that made them.

## The convention against the layout
`build/bench_junctions tests/cases/cells.txt 0.2 --jobs 4` simulates four netlists of each
mission cell: `layout` (extracted: the layout's junctions and each device's own stress),
`plain`, `layout+cj` (the layout's devices with the convention's junctions) and `layout+cs`
(the layout's devices with the CDL's stress constant `sa=sb=0.265 sd=0.28`). `layout` against
`layout+cj` isolates the junction convention, against `layout+cs` the stress constant. The
junction columns are convention / layout, total area and perimeter of each polarity.

Run: `bench_junctions tests/cases/cells.txt 0.2 --jobs 4` (commit 46f9515 with the bench as committed in
8468f94, 4 of 8 cores beside other runs, 2026-12-17; stopped after hdll nand3_1 to free the cores, so
hdll's other cells are not in it). Its leakage then came from each model's own terminal currents,
which the supply-at-0-V deck of 8468f94 reproduces identically at 25 C and within 10 % at -40 C.
Leakage: the mean over the static states at 0.2 V; floor: mep's logic-level criterion at 25 C;
delay: the first arc at 1.8 V (slew 30 ps, 2 fF); in brackets each netlist against `layout`.

| lib | cell | junctions n: area, perim (conv / layout) | p: area, perim | netlist | leak 25 C (A) | leak -40 C (A) | floor 25 C (V) | delay 1.8 V |
|---|---|---|---|---|---|---|---|---|
| hd | inv_1 | 1.12 1.03 | 1.12 1.02 | layout | 7.55e-15 | 3.57e-18 | 0.10 | 3.388e-11 |
|  |  |  |  | plain | 7.4e-15 (-2.0 %) | 3.62e-18 (+1.5 %) | 0.10 | 3.185e-11 (-6.0 %) |
|  |  |  |  | layout+cj | 7.59e-15 (+0.5 %) | 3.57e-18 (+0.0 %) | 0.10 | 3.41e-11 (+0.7 %) |
|  |  |  |  | layout+cs | 7.36e-15 (-2.5 %) | 3.62e-18 (+1.4 %) | 0.10 | 3.391e-11 (+0.1 %) |
| hd | inv_2 | 1.47 1.37 | 1.47 1.36 | layout | 1.05e-14 | 1.01e-17 | 0.10 | 2.663e-11 |
|  |  |  |  | plain | 1.48e-14 (+41.6 %) | 7.24e-18 (-28.0 %) | 0.10 | 2.647e-11 (-0.6 %) |
|  |  |  |  | layout+cj | 1.15e-14 (+9.8 %) | 1.01e-17 (+0.3 %) | 0.10 | 2.85e-11 (+7.0 %) |
|  |  |  |  | layout+cs | 1.38e-14 (+31.8 %) | 7.21e-18 (-28.3 %) | 0.10 | 2.63e-11 (-1.3 %) |
| hd | nand3_1 | 1.55 1.52 | 1.55 1.51 | layout | 5.9e-15 | 6.14e-18 | 0.12 | 5.393e-11 |
|  |  |  |  | plain | 7.38e-15 (+25.2 %) | 3.56e-18 (-42.1 %) | 0.19 | 4.826e-11 (-10.5 %) |
|  |  |  |  | layout+cj | 6.64e-15 (+12.6 %) | 6.2e-18 (+0.9 %) | 0.12 | 5.682e-11 (+5.4 %) |
|  |  |  |  | layout+cs | 6.65e-15 (+12.8 %) | 3.49e-18 (-43.1 %) | 0.19 | 5.34e-11 (-1.0 %) |
| hd | nor2_4 | 1.91 1.82 | 1.90 1.80 | layout | 2.6e-14 | error 287 | 0.21 | 4.806e-11 |
|  |  |  |  | plain | 3.47e-14 (+33.7 %) | 1.47e-17 | 0.10 | 4.578e-11 (-4.8 %) |
|  |  |  |  | layout+cj | 2.95e-14 (+13.6 %) | error 205 | 0.21 | 5.413e-11 (+12.6 %) |
|  |  |  |  | layout+cs | 3.11e-14 (+19.7 %) | error 287 | 0.10 | 4.504e-11 (-6.3 %) |
| hd | a21oi_1 | 1.57 1.52 | 1.57 1.52 | layout | 7.5e-15 | 7.84e-18 | 0.17 | 7.485e-11 |
|  |  |  |  | plain | 1.03e-14 (+37.5 %) | 4.7e-18 (-40.0 %) | 0.15 | 6.982e-11 (-6.7 %) |
|  |  |  |  | layout+cj | 8.14e-15 (+8.6 %) | 7.87e-18 (+0.4 %) | 0.17 | 8.013e-11 (+7.1 %) |
|  |  |  |  | layout+cs | 9.68e-15 (+29.1 %) | 4.69e-18 (-40.1 %) | 0.14 | 7.214e-11 (-3.6 %) |
| hd | o21ai_2 | 1.71 1.71 | 1.71 1.71 | layout | 1.56e-14 | error 205 | 0.20 | 7.76e-11 |
|  |  |  |  | plain | 2.05e-14 (+31.6 %) | 9.26e-18 | 0.15 | 7.391e-11 (-4.8 %) |
|  |  |  |  | layout+cj | 1.75e-14 (+12.4 %) | error 205 | 0.20 | 8.766e-11 (+13.0 %) |
|  |  |  |  | layout+cs | 1.85e-14 (+18.9 %) | error 287 | 0.15 | 7.256e-11 (-6.5 %) |
| hd | mux2i_1 | 1.37 1.28 | 1.21 1.37 | layout | 1.46e-14 | error 205 | 0.18 | 6.199e-11 |
|  |  |  |  | plain | 2.06e-14 (+41.7 %) | error 205 | 0.15 | 6.386e-11 (+3.0 %) |
|  |  |  |  | layout+cj | 1.58e-14 (+8.2 %) | error 205 | 0.18 | 6.885e-11 (+11.1 %) |
|  |  |  |  | layout+cs | 1.94e-14 (+33.4 %) | error 205 | 0.15 | 6.021e-11 (-2.9 %) |
| hd | xnor2_1 | 1.58 1.47 | 1.32 1.57 | layout | 1.23e-14 | error 205 | 0.20 | 9.115e-11 |
|  |  |  |  | plain | 2.17e-14 (+76.5 %) | error 205 | 0.14 | 8.457e-11 (-7.2 %) |
|  |  |  |  | layout+cj | 1.39e-14 (+13.5 %) | error 205 | 0.20 | 1e-10 (+9.7 %) |
|  |  |  |  | layout+cs | 2e-14 (+63.0 %) | error 205 | 0.14 | 8.367e-11 (-8.2 %) |
| hd | buf_8 | 1.98 1.88 | 1.98 1.86 | layout | 7.38e-14 | error 287 | 0.14 | 8.04e-11 |
|  |  |  |  | plain | 8.17e-14 (+10.6 %) | 3.98e-17 | 0.10 | 7.173e-11 (-10.8 %) |
|  |  |  |  | layout+cj | 7.9e-14 (+7.0 %) | error 287 | 0.14 | 8.506e-11 (+5.8 %) |
|  |  |  |  | layout+cs | 7.65e-14 (+3.6 %) | error 287 | 0.10 | 7.704e-11 (-4.2 %) |
| hd | einvp_1 | 1.05 1.31 | 1.01 1.32 | layout | 6.08e-15 | 4.27e-18 | 0.14 | 5.807e-11 |
|  |  |  |  | plain | 9.17e-15 (+50.9 %) | 3.13e-18 (-26.7 %) | 0.12 | 4.775e-11 (-17.8 %) |
|  |  |  |  | layout+cj | 6.46e-15 (+6.2 %) | 4.28e-18 (+0.2 %) | 0.14 | 5.799e-11 (-0.1 %) |
|  |  |  |  | layout+cs | 9.04e-15 (+48.8 %) | 3.12e-18 (-26.9 %) | 0.12 | 5.566e-11 (-4.2 %) |
| hdll | inv_1 | 1.02 1.01 | 1.07 1.02 | layout | 4.93e-15 | 3.75e-18 | 0.10 | 3.613e-11 |
|  |  |  |  | plain | 4.89e-15 (-0.8 %) | 3.5e-18 (-6.7 %) | 0.10 | 3.371e-11 (-6.7 %) |
|  |  |  |  | layout+cj | 4.96e-15 (+0.7 %) | 3.75e-18 (+0.0 %) | 0.10 | 3.633e-11 (+0.5 %) |
|  |  |  |  | layout+cs | 4.86e-15 (-1.5 %) | 3.5e-18 (-6.8 %) | 0.10 | 3.613e-11 (+0.0 %) |
| hdll | inv_2 | 1.30 1.32 | 1.40 1.35 | layout | 8.89e-15 | 1.08e-17 | 0.12 | 2.852e-11 |
|  |  |  |  | plain | 9.78e-15 (+9.9 %) | 7e-18 (-35.3 %) | 0.10 | 2.807e-11 (-1.6 %) |
|  |  |  |  | layout+cj | 9.87e-15 (+11.0 %) | 1.08e-17 (+0.2 %) | 0.12 | 3.034e-11 (+6.4 %) |
|  |  |  |  | layout+cs | 8.8e-15 (-1.0 %) | 6.97e-18 (-35.5 %) | 0.10 | 2.81e-11 (-1.5 %) |
| hdll | nand3_1 | 1.37 1.46 | 1.47 1.49 | layout | 5.87e-15 | 6.75e-18 | 0.15 | 5.784e-11 |
|  |  |  |  | plain | 5.51e-15 (-6.1 %) | 3.43e-18 (-49.1 %) | 0.16 | 5.073e-11 (-12.3 %) |


What the table says:
- The convention over-counts the layout's junctions by 1.1-1.9x: every device gets a whole
  0.29 um diffusion on each side, where the layout shares one between neighbours and a stack's
  inner diffusion is shorter. The extra junction moves leakage at 25 C by +0.5..+13.6 % (hd o21ai_2 the most) and the
  1.8 V delay by -0.1..+13.0 %; at -40 C, where junction currents are negligible, by at most 0.9 %; and no cell's logic-level floor moves.
- That is the margin plain netlists carry for their junctions: stated, not hidden. Taking each
  plain device's junctions from the layout needs each CDL device matched to its layout device,
  which ext2spice's device numbering and internal net names do not give (the Netgen LVS of
  issue 31 does); until then `--netlist extracted` is the layout-true view, and UNMET.md lists the
  layout's junctions on plain devices. (Measured figures here as written at b77a6f3 (2026-12-17); not re-measured since.)

## The CDL's one stress constant against the layout
`layout+cs` against `layout` (same table): the CDL's `sa=sb=0.265 sd=0.28` on every device moves
the logic-level floors far more than any junction does, both ways: hd nand3_1 0.12 -> 0.19 V
(in the layout two of its three pfets see 1.16 um of diffusion on one side and the third 0.68 and
0.74 um, where the constant says 0.265 um), nor2_4 0.21 -> 0.10 V, o21ai_2 0.20 -> 0.15 V, xnor2_1
0.20 -> 0.14 V, buf_8 0.14 -> 0.10 V, hdll inv_2 0.12 -> 0.10 V; the leakage at 25 C by -2.5..+63 %
and at -40 C by -43..+1.4 %; the 1.8 V delay by -8.2..+0.1 %. The mission set's floor, the
highest of its cells' (which sets the minimum-energy supply, docs/mep.md), is hd 0.21 V (nor2_4)
with each device's own stress and 0.19 V (nand3_1) with the constant. (Measured figures here as written at b77a6f3 (2026-12-17); not re-measured since.)

Decision, from that measurement: each plain device should take its stress, like its junctions,
from the layout, because the constant moves the floors by up to 0.11 V, which the junction
convention never does. That needs each CDL device matched to its layout device (the extraction
matches ext2spice's devices to the layout, not the CDL's; the Netgen LVS of issue 31 gives that
correspondence), so it is not built here: plain devices keep the CDL's constant, the layout-true
floors are `--netlist extracted`'s, and UNMET.md lists the gap with these figures.

## Leakage as the devices' own
- The leakage deck (`templates/leakage.sp`) puts the supply rail at the deck's 0 V and the
  ground rail at -VDD. Every device's bulk current reaches a rail through BSIM4's 50 ohm body
  resistors, and a resistor's current is the difference of two node voltages, which a double
  resolves to 2^-52 of the rail's own voltage: near 0 V that is nothing, at 0.2 V ~6e-19 A a
  resistor, a cold cell's whole leakage. With the supply at 0 V its current carries no such
  rounding; the ground's, used only for the DC check (`isDcSolution` beside `Shunts::dcFloor`),
  carries it. Measured: hd inv_1 A=1 at 0.67 V, 25 C gives 1.88929e-14 A from a supply at 0.67 V
  and 1.88923e-14 A from one at 0 V; at tt -40 C, 0.2 V the states of hd nand3_1 read
  -9.8e-19..5.7e-18 A through a supply at 0.2 V and 1.6e-18..6.6e-18 A, all positive, through one
  at 0 V.
- gmin and the DC abstol come from the corner's own device currents (docs/char.md, "Simulator
  shunts"): tt -40 C 0.2 V runs at gmin 1e-21 S (hd) and 1e-22 S (hdll).
- Near 0.2 V at -40 C Newton and both of ngspice's steppings can fail on a cell whose off stack
  has a middle node charging through ~1e-18 S (hdll nor2_4, both inputs high: the ground took
  3.7e-14 A for the supply's 5e-19 A, at every tolerance tried). The leakage deck's last retry
  runs ngspice's transient operating point for 1e4 s in 1 s steps (`optran 1 1 1 1 1e4 0`), which
  settles it. A point that still gives no DC solution is error 287; on the extracted netlists
  two mission cells still end there at -40 C and 0.2 V (UNMET.md).
- `Junctions.MissionCellLeakageIsTheDevicesOwnAtMinus40`: hd nand3_1's `leakage_power`, as char
  writes it, at tt -40 C and 0.2 V, every state 2.3e-19..1.2e-18 W (each far below the 2e-15 W of
  one default junction at 0.2 V), its `cell_leakage_power` over 100x below its 25 C value; the
  test's own deck of the same devices without geometry shows the default (>= 0.9e-14 A in the
  state A=B=C=1); at 25 C every state agrees with the test's own deck of the devices with their
  geometry within 0.4 %. The planted fault `tests/faults/junctions_of_one_device_dropped.patch`
  (the first device of every cell written without its junctions), applied to a copy by
  `scripts/fault.sh` (ctest `Fault.JunctionsOfOneDeviceDropped`), is caught there: hd nand3_1's
  `leakage_power` when A&B&C at -40 C reads 2.85e-16 W. (Measured figures here as written at b77a6f3 (2026-12-17); not re-measured since.)

## What moved
`cell_leakage_power` at tt and 0.2 V, plain netlists, every mission cell of both libraries:
"before" from commit e6663fe (junctions at BSIM4's default; gmin 1e-15 S, abstol 1e-16 A),
"now" from this issue's code (`build/bench_leakage tests/cases/cells.txt 0.2 25,-40 --jobs 2`,
commit ae93731 with its leakage bench error per cell, 2 cores beside other runs, 2026-12-17; the
same bench source compiled against e6663fe for "before"):

| lib | cell | 25 C before (W) | 25 C now (W) | now/before | -40 C before (W) | -40 C now (W) |
|---|---|---|---|---|---|---|
| hd | inv_1 | 3.38e-15 | 1.48e-15 | 0.44 | 2.03e-15 | 7.24e-19 |
| hd | inv_2 | 6.76e-15 | 2.96e-15 | 0.44 | 4.05e-15 | 1.45e-18 |
| hd | nand3_1 | 5.73e-15 | 1.48e-15 | 0.26 | 2.51e-15 | 7.11e-19 |
| hd | nor2_4 | 2.05e-14 | 6.95e-15 | 0.34 | 8.6e-15 | 2.94e-18 |
| hd | a21oi_1 | 5.85e-15 | 2.06e-15 | 0.35 | 2.15e-15 | 9.41e-19 |
| hd | o21ai_2 | 1.17e-14 | 4.1e-15 | 0.35 | 5.06e-15 | 1.85e-18 |
| hd | mux2i_1 | 1.18e-14 | 4.13e-15 | 0.35 | 6.17e-15 | error 287 |
| hd | xnor2_1 | 1.27e-14 | 4.33e-15 | 0.34 | 5.02e-15 | error 287 |
| hd | buf_8 | 3.73e-14 | 1.63e-14 | 0.44 | 2.21e-14 | 7.97e-18 |
| hd | einvp_1 | 5.86e-15 | 1.83e-15 | 0.31 | 4.05e-15 | 6.26e-19 |
| hdll | inv_1 | 2.88e-15 | 9.78e-16 | 0.34 | 2.02e-15 | 7e-19 |
| hdll | inv_2 | 5.75e-15 | 1.96e-15 | 0.34 | 4.05e-15 | 1.4e-18 |
| hdll | nand3_1 | 5.36e-15 | 1.1e-15 | 0.21 | 2.51e-15 | 6.86e-19 |
| hdll | nor2_4 | 1.79e-14 | 4.63e-15 | 0.26 | 8.49e-15 | 2.83e-18 |
| hdll | a21oi_1 | 5.16e-15 | 1.4e-15 | 0.27 | 2.12e-15 | 9.12e-19 |
| hdll | o21ai_2 | 1.03e-14 | 2.77e-15 | 0.27 | 5.06e-15 | 1.79e-18 |
| hdll | mux2i_1 | 1.04e-14 | 2.8e-15 | 0.27 | 6.15e-15 | error 287 |
| hdll | xnor2_1 | 1.12e-14 | 2.85e-15 | 0.25 | 5.02e-15 | error 287 |
| hdll | buf_8 | 3.17e-14 | 1.08e-14 | 0.34 | 2.21e-14 | 7.7e-18 |
| hdll | einvp_1 | 5.18e-15 | 1.21e-15 | 0.23 | 4.04e-15 | 5.48e-19 |

At 25 C the leakage falls 2.3-4.8x (the default junctions were 56-79 % of it); at -40 C about
3000x, and hd and hdll nand3_1 no longer read the same number (the default's signature).
hd and hdll mux2i_1 and xnor2_1 give no DC point at -40 C and 0.2 V (error 287; below their
floors there, so no corner the project writes), UNMET.md.

The minimum-energy supplies (tt 25 C, the mission set's floors; `scripts/regen_samples.sh`'s
`obleff mep --lib hd,hdll --cell inv_1 --temp 25 --vdd-range 0.1:0.45`, 4 cores, 2026-12-17): hd
0.190 V (was 0.20 V), hdll 0.160 V (was 0.18 V), both on nand3_1's floor (docs/mep.md).

