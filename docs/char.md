# `obleff char`: how the tables are measured

What a library engineer signs off on, and why each choice was made. Numbers are from this
machine (ngspice 45, sky130A tt, 25 C) unless said otherwise.

## Corner and header
- `library(obleff_<lib>_<process>_<temp>C_<vdd>v)`, `nom_*` and one `operating_conditions` at the
  new corner; units 1ns, 1pf, 1V (those of the shipped libraries).
- Thresholds and `slew_derate_from_library` come from the library's shipped Liberty header
  (`obleff corners` lists them), or with `--liberate-style` 20/80 % slews and 50 % delays.
  A library slew times the derate is the time between the slew thresholds; input ramps are
  built from that, and measured output transitions are divided by it.
- `--vdd mep` reads the stored result of `obleff mep` for the library's inv_1 at that process and
  temperature; without one, the error names the `obleff mep` command to run.

## Arcs and function
- The function comes from the transistor netlist (switch-level evaluation) and is checked against
  the kit's functional Verilog model over every input vector (Icarus, with the kit's
  `primitives.v`; Yosys cannot read the UDPs the models use). A mismatch stops the cell.
- An input with several sensitising side-input states has one timing group (and one
  `internal_power` group) per state, each unate, with `when` and `sdf_cond`: the non-unate ones
  (xnor2, mux2i's select) and, since issue 43, the unate ones too (o21ai_2's and a21oi_1's B1 in
  three states, mux2i_1's A0 and A1 in two). An input with one sensitising state has one group,
  without `when`. Before issue 43 a unate input was characterised in its first state alone and
  its one table stood for every state: at the minimum-energy corner other states lay up to 93 %
  off it (hd o21ai_2 B1 with A1 = A2 = 1) and a table was 31 % optimistic (hd mux2i_1 A0 with
  A1 = 1), as issue 43 reports. OpenSTA 3.1.0's path search skips a conditional group whose
  `when` is false under the netlist's constants, so a cell with tied side inputs is timed by its
  own state's delay; its delay calculation does not, and on its own it hands on the slowest
  state's output slew (issue 49). Read with `tcl/sta_when_constants.tcl` (README, "Reading the
  Liberty with OpenSTA"), the tied state's delay and slew are both taken
  (`Char.EachSensitisingStateHasItsOwnGroupAndOpenStaTakesTheTiedOne` checks both on one cell;
  `obleff check` times a chain through each state for a sample that holds such an input, and
  ctest's `PathCheck.AChainThroughEachStateIsTimedWithinThePathBound` through hd o21ai_2's B1 at
  1.8 V; the landing sample holds none, UNMET U40); with no constants OpenSTA times every state
  and takes the worst. Measured at 4d5b194 (issue 43, 2026-12-18), before every input got the
  driver's edge (issue 45), and not re-measured since (hdll o21ai_2 at 0.16 V, tt 25 C, each group
  on the 16 points of issue 40's set against the check's reference bench in its own state): B1 when A1&!A2 15x11, worst 2.61 %; when !A1&A2 13x9, 3.85 %; when A1&A2
  13x9, 3.82 %; the cell's arcs cost 2290 points against 1436 with B1 in one state. hd mux2i_1
  at 0.19 V: A0 when A1&!S 17x12, worst 3.27 %, and at the issue's point (slew 14.9 ms, 0.55 fF)
  `cell_rise` 1.5059 ms against a run of 1.5149 ms (0.59 %; the one table gave 1.037 ms, 31.4 %
  optimistic); A1 when A0&S 0.59 % there; the cell's arcs 2598 points against 1529. With the
  driver's edge that point's written `cell_rise` is 1.6444 ms against a direct run of 1.6895 ms,
  as issue 51 reports them (the issue's runs, not repeated here).

## The input edge
A table's `input_net_transition` is the time between the slew thresholds (times the derate);
the edge's shape is the characterisation's choice, and the cells of a path see the edges of
their drivers, not ramps. Driven by a linear ramp of the same slew, hdll inv_1 at fan-out 4 is
8 % faster than the same stage inside a chain of inv_1 (ngspice 45, tt 25 C, 2026-12-18: at
0.16 V 3.18 against 3.47 ms, at 1.8 V 73.3 against 79.7 ps; the chain's own edge replayed as a
PWL gives 3.47 ms and 79.7 ps), and tables made on ramps ran short stage after stage: OpenSTA on
twelve inv_1 at fan-out 4 at hdll's minimum-energy supply, -11.2 % / -11.2 % against one ngspice
run of the chain (issue 45; the landing check's mixed chain of six stages stayed at 2-6 %).
- Since issue 45 every input of char's decks (arcs, three-state, input power), of the check's
  reference bench and of the timed path's chain gets the **driver's edge**: the library's inv_1
  output in a chain of four inv_1 at fan-out 4, the third stage's edges, measured once per
  library and corner (`measureDriverWaveform`, `templates/driver_waveform.sp`) at 27 swing
  fractions (1 % to 99 %, dense in the tails), each as its time after the lower slew threshold
  in units of the slew-threshold time; 0 and 100 % by the slope of the first and last piece.
  Rise and fall keep their own shapes. A slew stretches the edge so that the time between the
  slew thresholds is the slew times the derate, exactly; the deck's PWL has a breakpoint at
  every fraction (`inputPwl`, per transient `inputShapeFor`). corner.json and the Liberty
  header carry it; a corner.json without it is from an older obleff (error 442).
- Measured with it (`Waveform.TablesOfTheDriversEdgeTimeAChainOfInvertersAtFanOutFour` and the
  same chain at 0.16 V, hdll inv_1 tables of 10 x 10 index points, 2026-12-18): at 1.8 V
  +3.95 % / +3.37 % (ramp: -5.72 % / -6.02 %), at 0.16 V +3.03 % / +2.90 % (ramp: -11.25 % /
  -11.17 %). What is left is mostly the load: a table's load is a capacitor of the pin's
  capacitance, a chain's load is gates. The two benches' own edges agree within 0.06 % on hd
  inv_1 and nor2_1 at 1.8 and 0.19 V (`Reference.BenchAgreesWithCharsArcsWithinHalfAPercent`). (Measured figures here as written at 64194e2 (2026-12-18); not re-measured since.)

## One point
- `templates/arc_delay.sp`: the related pin goes through the corner's input edge (below), side
  inputs held. (Before issue 45 it was a linear PWL cut into 100 segments, so that a slow ramp was
  resolved without a small step cap over the whole hold: with 20 segments the convergence rerun
  of hd inv_1 at 0.21 V moved a value by 0.38 %, with 100 by 0.07 %; the edge's 27 breakpoints
  serve the same end.)
  The rising and the falling input edge are two transients, **each from its own DC point**:
  below 0.4 V internal nodes settle by leakage long after the output, and an edge that followed
  the other in one transient depended on the hold before it (hd xnor2_1 at 0.307 V:
  fall_transition 3.00e-5 s after a 1 ms hold, 2.77e-5 s after 30 ms).
- The hold adapts: a first guess from the supply, then 20x the slowest delay + transition
  learned from finished points; a point whose output has not settled (within 10 % of its rail,
  moving less than 0.2 % of VDD over the second half of the hold) is rerun with 8x the hold, up
  to 8^6; after that it is an error naming cell, arc, point and deck, never a value.
- Options (`ArcSimSetup::defaultSimOptions`), step cap hold/50:
  - `reltol=1e-7` at every supply. 1e-6 was not enough: below threshold hdll einvp_1's enable
    fall at 0.233 V (6 ps, 0.1 fF) was 49.5 us against 42.6 us at 1e-7 and 1e-8; at 1.8 V hdll
    mux2i_1 (extracted) S->Y when A0&!A1 at 6 ps, 0.1 fF gave 95.58 ps against 94.60 ps at 1e-7
    (1.0 %; finer steps moved neither). Tighter does not run: at 1.8 V 1e-8 stops with
    "timestep too small" (hd buf_1, nor2_1 at 6 ps; hdll mux2i_1); below 0.6 V see the
    convergence check below.
  - `abstol` 1e-14 from 0.6 V up, 1e-16 below (leakage currents are ~1e-14 A there); at 1.8 V
    abstol 1e-16 stopped hd nor2_1 with "timestep too small".
  - always `vntol=1e-7 itl1=5000 method=gear`, and the corner's `gmin` (see "Simulator
    shunts" below). vntol 1e-9 and itl1 1000 let the
    DC point fail (Newton, gmin and source stepping) on hdll mux2i_1 at 0.233 V, where the
    transient then started from a wrong state (Y 0.081 V instead of 0.2177 V), and on hd a21oi_1
    at -40 C, 0.4325 V; vntol 1e-8 on hdll xnor2_1 at 0 C, 0.3125 V (a node at 0.2 mV, where the
    absolute vntol binds); with 1e-7 all converge, and delays, transitions and supply charge
    agree with the tighter settings within 1.3e-4 (identical at 1.8 V). A point whose
    DC point still fails is an error naming the deck (ngspice says "source stepping failed"),
    never a value, and is not cached. More Newton iterations than the default: below 0.6 V
    the DC point can need more than ngspice's 100 Newton iterations, and its gmin-stepping
    fallback then lands on a wrong point (hd nand3_1 at 0.21 V, A=B=1, C=0: 0.141 V instead of
    the 0.2037 V that reltol 1e-6, abstol 1e-17 and itl1=1000 agree on).
- Pin capacitance: the charge the input source delivers over each edge divided by VDD
  (`rise_capacitance`, `fall_capacitance`), median over the arc's table points; `capacitance`
  is their mean. (Measured figures here as written at 64194e2 (2026-12-18), 62421cb (2026-12-16), d1220cb (2026-12-16); not re-measured since.)

## Simulator shunts
Every deck sets `gmin` (ngspice's conductance across every junction) and the DC decks (leakage,
logic levels, the energy bench's DC points) an `abstol`. Both are chosen per corner and library
(`src/char/shunts.cpp`), once, before any other deck of the corner; `corner.json`, the Liberty
header's provenance comment and the MEP result record them, and they are in every deck's text,
so in every cache key.

- **From the currents.** One deck (`templates/off_current.sp`, ~5-7 s, mostly model loading)
  biases the smallest devices the cells use off with the drain at VDD: `nfet_01v8` and
  `pfet_01v8_hvt`, w 0.42 l 0.15, the CDLs' `sa=sb=0.265 sd=0.28` (none with `--no-stress`),
  junctions by the kit's 0.29 um convention (`ad=as=0.1218 pd=ps=1.42`). It reads each model's
  own currents into the drain (`@m...[id]` + `[ibd]` + `[igidl]`), not the source's terminal
  current: that one passes the 50 ohm body resistors and rounds in steps of 2^-52 x VDD / 50 ohm
  (the off nfet at ss -40 C read 0, 1.1e-19, 2.2e-19, 4.3e-19 and 1.7e-18 A at 0.1, 0.2, 0.35 and
  1.8 V, whatever gmin; its model's own current was 2.4e-20 A). With Imin the smaller of the two:
  gmin = the decade at or below 1e-3 x Imin / VDD, abstol = the decade at or below 1e-3 x Imin,
  never above the former fixed 1e-15 S and 1e-16 A. Why 1e-3: a shunt of 1e-18 S at 0.2 V
  (0.13 of the off nfet's 1.52e-18 A at tt -40 C) raised that current by 7 %, about half the
  ratio, so 1e-3 moves it by ~0.05 %, inside the count rule's 0.1 %.
- **By count.** The library's inv_1 at the corner: its leakage in both input states and one arc
  point (a gate delay's slew at VDD, 4 fF: cell_rise, cell_fall, both transitions) at the chosen
  shunts and one decade lower (gmin/10, abstol/10). If a value moves by more than 0.1 %, one
  decade down and again, at most 3 steps, then error 292 naming the corner and the values. The
  0.1 %: inv_1 at ss -40 C 0.35 V moved its transitions by 12-14 % between 1e-15 and 1e-18 S,
  by 1.2 % at 1e-16, 0.1 % at 1e-17 and under 0.01 % between 1e-18 and 1e-21 S.
- **The DC floor.** Supply and ground currents of a leakage point closer than the floor are no
  evidence (`isDcSolution`): the chosen abstol, or what the doubles resolve at that VDD if more,
  5e-17 A per volt (3x the largest rounding of one device's terminal current measured,
  5.85e-18 A at 0.35 V: a rail carries several devices). The count rule judges a leakage's move
  beside the same floor.
- `mep` sweeps VDD 0.1..1.8 V in one deck at one temperature: it chooses at the lowest supply of
  its `--vdd-range`, where the currents are smallest, and uses those shunts at every supply.
  `compare` chooses per temperature and library, `char` per corner and library (its cell jobs
  and `effort` read them from `corner.json`), `check` through the `mep` and `char` it runs.
- The transient abstol of the arc decks stays by supply (1e-14 A from 0.6 V, 1e-16 A below):
  the count rule lowers gmin in them, not that abstol, and it was not measured against a lower one. (Measured figures here as written at 96d6ec1 (2026-12-17); not re-measured since.)

Chosen (sky130A combined models, CDL stress; `chooseShunts` run from a scratch test at commit 2ec25dd
plus the warning for a level-less inverter; the currents and shunts are each corner's `shunts at` log line):

| corner | off nfet (A) | off pfet_hvt (A) | gmin (S) | DC abstol (A) | DC floor (A) | count rule | cost (s) |
|---|---|---|---|---|---|---|---|
| tt 25 C 1.8 V | 1.46e-14 | 2.27e-12 | 1e-18 | 1e-17 | 9e-17 | kept, 2 probes | 30 |
| tt 25 C 0.2 V | 1.99e-15 | 5.31e-15 | 1e-18 | 1e-18 | 1e-17 | kept, 2 probes | 21-25 |
| tt -40 C 0.2 V | 1.36e-18 | 8.34e-19 | 1e-21 | 1e-22 | 1e-17 | kept, leakage only (warning 294) | 10-17 |
| ss -40 C 0.35 V | 2.42e-20 | 3.16e-20 | 1e-23 | 1e-23 | 1.75e-17 | kept, 2 probes | 20-28 |
| ff 100 C 1.95 V | 1.55e-11 | 1.88e-10 | 1e-15 | 1e-16 | 1e-16 | kept (ceilings), 2 probes | 25 |

hd and hdll give the same shunts at each corner (the same devices); the cost is the off-current
deck (~5-6 s, 0 when a session of the same process and temperature is up) and two inverter
probes (a leakage and an arc deck each), 4 cores. At tt -40 C 0.2 V inv_1 of either library
held no logic level with the plain netlists then (hd's high output rested at 0.14 V, 30 % off its
rail), so no arc could be timed there and the count rule compared its leakage only.

With junction geometry on every device (issue 36; the `shunts at` lines of
`build/bench_leakage tests/cases/cells.txt 0.2 25,-40` and `build/bench_junctions`, 2026-12-17):
tt 25 C 0.2 V keeps 1e-18 S / 1e-18 A, tt 25 C 0.1 V takes 1e-17 S / 1e-18 A, and at tt -40 C
0.2 V the count rule keeps hd's 1e-21 S / 1e-22 A (2 probes) but steps hdll down to 1e-22 S /
1e-23 A (3 probes): hdll inv_1's probe moved by more than 0.1 % a decade below 1e-21 S. (Measured figures here as written at b77a6f3 (2026-12-17); not re-measured since.)

At ss -40 C 0.35 V hd inv_1's table (2 slews x 2 loads) and its leakage at the chosen shunts
agree with a decade and two decades lower within 0.019 % (`ShuntsReal.ColdCornerTableHoldsADecadeAndTwoDecadesLower`).
Then, with the plain netlists (no junction areas, so BSIM4 gave each junction 1e-14 A), that cell
leaked 1.0e-14 A there. With junction geometry (issue 36) it leaks 1.97e-18 A (A=0) and 7.8e-20 A
(A=1), the table and the leakage held at the chosen shunts against one and two decades lower:
the leakage within 0.005 %, the table within char's own 0.5 % (its transitions move by up to
0.2-0.3 % from run to run, not monotonically in gmin: the transient's resolution, below the
tables' convergence tolerance). (Measured figures here as written at 96d6ec1 (2026-12-17), b77a6f3 (2026-12-17); not re-measured since.)

## Three-state (einvp)
`templates/tristate.sp`, measured with the data input at each value in turn:
Two transients per point, each from its own DC operating point (as for combinational arcs):
- enable (`three_state_enable`, Z to 0/1): the output is held at the opposite rail by a
  behavioural switch that opens as the enable pin crosses its threshold; the load is the
  capacitor alone, as for a combinational arc. Delay from the enable-pin threshold to the output
  threshold, transition between the slew thresholds. Why not a pull resistor alone: at 0.307 V
  the disabled einvp_1 leaks only 14x less than it drives (Ron 6.1e10, Roff 8.5e11 ohm at VDD/2),
  so no resistor holds a floating level that the enabled output then crosses between 20 % and
  80 %; and a released floating output drifts by leakage before the enable arrives.
  The switch lets go inside one segment of the input ramp's PWL (a quarter to three quarters
  of a segment after the threshold crossing, i.e. within 0.75 % of the ramp): released exactly
  at the crossing, its breakpoint fell a rounding error from a ramp corner and ngspice stopped
  with "timestep too small" (timestep 3e-23 s; hd einvp_1 at 1.8 V).
- disable (`three_state_disable`, 0/1 to Z): starts enabled, with a pull resistor to the
  opposite rail (20x the enabled output's measured on-resistance) connected from the DC point
  on, so the pulled level is settled whatever the slew and load; delay from the enable-pin
  threshold to the output leaving that level by 10 % of VDD. (The first version switched the pull
  in halfway through the enabled hold of one transient: the pulled level was still moving when
  the disable edge came, by an amount that depended on the hold each point happened to need,
  and hdll einvp_1's disable_cell_fall missed off-grid by 5.5 %.)
  `rise_transition`/`fall_transition` of the disable group are scalar 0, as in the shipped
  libraries. This differs from how the shipped tables time disable, which is why disable is
  not compared with them. (Measured figures here as written at d1220cb (2026-12-16), ba02f4e (2026-12-16); not re-measured since.)

## Index grids
- Lower ends: input slew 6 ps, load 0.1 fF. `--liberate-style`: slews 6 ps to 0.3 ns. These are
  the seed's Liberate `set_var` min_transition, min_output_cap and max_transition
  (`baseGridSpec`, `src/char/grid.hpp`).
- An output pin's `max_transition` and `max_capacitance` are the last index_1 and index_2 of
  its timing tables (`setDesignLimits`, `src/liberty/model.hpp`): past them every reader
  extrapolates. The shipped libraries set `max_capacitance` so, but `max_transition` to the
  largest transition value of the tables (hd inv_1 at tt_025C_1v80: 1.49835 ns, its last
  index_1 1.5 ns). `obleff check` reads every Liberty it writes back and compares each output
  pin's two limits with its own tables, and the header's thresholds and derate with the kit's
  (`written_limits`, 0.01 %; issue 44: a `max_capacitance` written 1000 times too small had
  passed every test).
- `--index-from CORNER` (e.g. `tt_025C_1v80`): each cell is simulated at the index points of
  its own table in the library's shipped Liberty of that corner, with no refinement (the
  convergence rerun still runs); `max_capacitance` is that table's last load. What `check`
  uses at the shipped corners, so that ours and theirs meet at the same points.
- Upper ends by default: what the cells produce at the corner. Loads up to 64x the inv_1 input
  capacitance per unit of drive (`_1` 64 Cin, `_8` 512 Cin); slews up to the output transition of
  inv_1 into that load when driven by such a slew itself (found self-consistently). At hd's
  minimum-energy corner (0.21 V): 89 fF, 53 ms.
- Adaptive refinement on both axes (`src/char/grid.cpp`), start 3x3 (geometric). The miss at a
  check point is |a-b| / max(|b|, 0.1 x input slew) (delays change sign for slow inputs, where a
  tenth of the input transition is the scale); the target is 4 % by default (`--target`;
  `kDefaultGridTarget`), the target the landing check runs char with and proves under its 5 %
  off-grid bound. It was 2 % until issue 30: at the minimum-energy corner that default cost the
  new corner's char about twice what the landing check could prove within its time (UNMET U30),
  so the default became what the check proves rather than the check proving a default no user had.
  - Check points of an interval [a, b] (`intervalCheckPoints`): its log-middle; where b/a > 4,
    also its linear middle and every power of 4 (in SI units) inside it, so that no two
    neighbours, the ends included, lie more than 4x apart. Readers interpolate linearly in the
    index value, so on a wide interval the largest miss can lie high in its upper part, far
    above the log-middle. Until issue 40 only log-middles were checked: hdll o21ai_2 A2 -> Y at
    0.16 V kept the slews 6 ps, 557 ns, 51.8 ms (log-middle of the last interval 0.17 ms, miss
    1.1 %) and missed direct runs by 38.7 % at 10 ms (`cell_rise`, 0.1 fF: table 2.28 ms, run
    3.72 ms); hdll xnor2_1 and hd mux2i_1 groups with 3 slews missed by 22-32 %. A delay's knee
    (where the ramp's part overtakes the step response) misses linear interpolation over about
    two decades around it (a hyperbola's 41 % at the knee is still 34 % a factor 2 away), so
    checks at most 4x apart see at least ~0.8 of the worst miss.
  1. Each axis is refined along three lines of the other, its first, middle and last index as
     the grid starts (fixed, so each line is simulated once): where linear interpolation misses
     a check point of an interval by more than the target, the interval's worst check point goes
     in as an index, worst intervals first, until those lines are within it.
  2. Then the whole table is simulated, and every other cell (a checkerboard: a cell is checked
     when its lower slew and lower load carry the same mark; marks alternate along the starting
     axes and an index takes the opposite of the one below it, so an insertion changes the
     pattern only in the band it splits) at its check points, the two axes' points paired in
     order, against bilinear interpolation (what STA does). Where a cell misses, the same point
     on its four edges decides the axis that is short of an index (the one whose linear
     interpolation misses more; both if neither misses alone) and step 1 runs again.
  Until every checked point is within the target, or an axis has 32 points (the cap, reported as
  `capped`); a capped table with a checked point still past 5 % (the off-grid figure,
  `kOffGridFigure`) is error 422 and its cell is not written. The input pins' `internal_power`
  axes (`inputPowerTable`) are refined the same way along their one axis.
  Measured (`obleff char --temp 25 --vdd 0.19|0.16` on one cell each, plain netlists, 1-7 jobs
  on this machine, 2026-12-18; the grid as committed with issue 40 against the one before it, each
  from its own cache; off-grid against the check's own reference bench, verify/reference_arc):
  | cell, supply | log-middles only (before) | with the check points |
  |---|---|---|
  | hd inv_1, 0.19 V | 23x15 in 672 points | 28x14 in 1035 points |
  | hdll o21ai_2, 0.16 V, arcs | 937 points: A1 18x11, A2 3x6, B1 15x11 | 1436 points: A1 13x10, A2 12x9, B1 15x11 |
  | the same on the issue's 16 points per arc (the log-middles of the first, a middle and the last interval of each axis, and the linear middle of the last) | worst A1 2.57 %, A2 27.43 %, B1 2.02 % | A1 2.11 %, A2 1.43 %, B1 2.61 % |
  | the same at the issue's six points of A2 -> Y (slews 5, 10, 26 ms) | 18.8-38.7 % | 0.33-0.73 % |
  | hd mux2i_1 S when A0&!A1, 0.19 V | 3 slews, 23.3 % at 8.7 ms (as issue 40 reports it) | 7x5, worst 2.85 % on the 16 points, 0.57 % at 8.7 ms |
  | hd and hdll xnor2_1 (the four groups each) | 3 slews in six groups, 22.0-32.0 % (as issue 40 reports them) | 7-14 slews, worst 2.19-4.46 % on the 16 points |
  | hd and hdll nand3_1 | | worst 1.24-2.85 % on the 16 points |
  On known functions (`Grid.EveryPointInsideTheTableIsWithinTheOffGridBoundWhereverTheKneeLies`:
  a saturating, a hyperbolic and a load-axis knee, each at ten places on its axis) every point of
  every interval, at tenths of it in the log and in the linear index value, is within 4.7 %; with
  log-middles alone up to 33.4 %.
- Convergence: five index points of every arc (the table's four corners and its middle) rerun
  with trtol 0.05 (against 0.1) and 4x finer steps must agree within 0.5 %. reltol stays 1e-7:
  tighter does not run. At 1.8 V 1e-8 stops with "timestep too small". Below 0.6 V Newton
  cannot meet a reltol under 1e-7 on leakage currents of ~1e-14 A (itl1 1000 or 5000, abstol
  1e-16 or 1e-17 alike), and ngspice falls back to gmin and source stepping, then to its 10 us
  "optran" transient, far too short below 0.4 V, which hands back an unsettled state: hd
  nand3_1 at 0.2025 V (A=0, B=C=1) out 0.0873 V at reltol 3e-8 against 0.19962 V at 1e-7, 5e-8
  and 4e-8; hdll nand3_1 at 0.233 V 0.0998 V at 7e-8 and 5e-8 against 0.23055 V at 1e-7. char
  reports such a point as "holds no logic level" (an error, never a value). Where 1e-8 does
  run it agrees with 1e-7 within 0.01 %.
- Shared `lu_table_template`s fix only the variables and the size (`obleff_delay_<n1>x<n2>`);
  every table carries its own `index_1`/`index_2`. Each cell writes the templates it names, one
  line each, and the merge takes them once (`sort -u`). (Measured figures here as written at 609959b (2026-12-17), d240eb9 (2026-12-18), 3712289 (2026-12-18), d1220cb (2026-12-16); not re-measured since.)

## Consumers
- OpenSTA reads every written library with no warning (`tcl/sta_read_liberty.tcl`).
- Yosys maps `tests/cases/adder4.v` with `abc -liberty` (`tcl/yosys_map.tcl`). ABC's `&nf`
  mapper aborts (segfault, or the assertion `pDp->D < SCL_INFINITY` in giaNf.c) on a library
  that has no buffer or no two-input AND-type gate, whatever the tables hold: the shipped hd
  tables with only inv_1, nand3_1 and xnor2_1 crash it the same way. So every mapped sample
  holds nor2_1 and buf_1 (`tests/cases/check_sample.txt`, `char_sample_comb.txt`).

## Supplies where cells hold no logic level
At inv_1's own minimum-energy supply (hd 0.202 V) cells with one hvt pfet fighting a leaking
nfet stack (a21oi_1) hold their high output below 90 % of VDD: their tables cannot be timed
between 20 and 80 %. `obleff mep --levels-of cells.txt` (default: the mission set) starts the
search where every listed cell holds its levels (DC, every static state within 10 % of its
rail): hd 0.21 V, hdll 0.23 V (both set by a21oi_1). `char` at a supply below a cell's floor
stops with an error naming the cell, arc, level and deck.

## Running
- One ngspice per worker stays up between points and between rounds of the adaptive grid
  (`ngspice -p`, points fed on stdin): model loading is ~6 s against ~0.03-0.1 s a point, and the
  grid's rounds are small. Each worker also writes its points as a batch deck, which an error
  names and which reruns alone (`ngspice deck.sp`).
- One OpenMP thread per ngspice (`set num_threads=1` beside the deck): the pool already runs one
  ngspice per core; ngspice's own threads on top made 8 parallel runs 8-17x slower here.
- `obleff char` writes `results/char/Makefile.<corners>`: one `char-cell` job per cell, a merge
  per library; `LAUNCH=srun make -j` sends the cell jobs elsewhere. Finished cells are kept, and
  every finished point is in the cache. (Measured figures here as written at 62421cb (2026-12-16); not re-measured since.)
