# Power in the Liberty

`obleff char` writes, beside the timing of every combinational arc, its `internal_power` and
the cell's `leakage_power` per static input state. Header: `leakage_power_unit : "1nW"`;
internal energies are in the library's energy unit, `voltage_unit`^2 x
`capacitive_load_unit` = 1 V^2 x 1 pF = 1 pJ; `power_lut_template`s `obleff_power_<n1>x<n2>`
(`input_transition_time` x `total_output_net_capacitance`), one per table size, as the delay
templates.

## internal_power (output pin, per arc)
- Measured in the arc's own deck (`templates/arc_delay.sp`), on the same slew x load points as
  its delay tables: the supply's charge, integrated by ngspice itself (a copy of the supply
  current charges `Cqvdd`, which the transient integrates with the same formula as every charge
  of the cell), the supply current resting before the edge (the transient's DC point, read
  halfway through the input's first level) and after it (the same transient's supply charge
  over the second half of its hold, over that time).
- Convention, that of the shipped sky130 tables: for each output edge,
  `E = VDD x (Q_supply - I_before x (t_cross - t1) - I_after x (t_w - t_cross)) - C_load x VDD^2 / 2`
  where t_cross is the output's threshold crossing. Leakage over the window is removed (it is
  `leakage_power`'s), and half the load's C.VDD^2 on either edge (STA adds C.VDD^2/2 per output
  transition as switching power).
- The window [t1, t_w]: the deck measures the energy over candidate windows ending at the later
  of the input ramp's end and the output's crossing plus 6, 24, 96, 384 or 1536 of its
  transitions (each from the point's own delay and transition, never from its hold); char
  takes the first one after which the next (4x as many transitions) adds less than 0.1 % of
  the energy (or of its floor) beyond 5e-4 of the resting energy the longer window removes
  (`settledWindow`, `kEnergySettleFraction`). A window that the decision needs must end in the
  first half of the hold, else the point reruns with 8x the hold (a point of this arc then
  starts with 2.5x the window it needed, `learnHints`; still cut after 8^6 is error 288). The
  step cap stays the switching's (hold of 20 x its delay and transition, / 50): with it following
  a hold lengthened for the energy, hd inv_1 at -40 C, 0.2 V moved `rise_transition` by 2.7 % per
  decade of gmin and the shunts did not settle (`Junctions.MissionCellLeakageIsTheDevicesOwnAtMinus40`,
  520 s, at e92e19a in the clean-clone CI; with the switching's cap it passes in 84 s, 8 cores, 2026-12-18). Where
  the current still moves after 1536 transitions the energy is taken over that window: a stacked
  node recharging by subthreshold current (hd nor2_1 A->Y fall at 1.8 V, 6 ps, 0.1 fF: 3.9e-10 A
  drawn 77 ns after the edge against 1.6e-13 A at rest, in `Power.InputPinEnergyWhereTheOutputStaysPut`).
  No point of the landing check's new corner took it (the run below stopped on any such point).
- Why, measured (2026-12-18, 3 cores, `taskset -c 5-7`, on commits 2f2d40e and 67c6f6f, small
  decks of hd inv_1 at 0.19 V and hdll nor2_1 at 0.16 V and `build/bench_energy`):
  - `meas integ i(vvpwr)`, as before, sums the solved currents by trapezoids, and across each
    corner of the input ramp that sum depends on where the time steps fall: hd inv_1 A->Y, 0.1 fF,
    slews 1.38..1.41 ns, gave fall_power 1.125e-18 or 1.146e-18 J (the charge 1.1e-19 C apart),
    and the table's index point 1.392559585 ns (1.146e-18 J) read back with 7 digits gave
    1.125e-18 J: the landing check's on-grid 1.72 %. On `Cqvdd` the same slews span 1.5e-21 C
    (fall_power 1.1186..1.1196e-18 J). The hold did not matter: holds 1e-4x to 8x the first
    guess moved it by 2e-22 J.
  - The supply current can come back to rest long after the output: hdll nor2_1 A->Y fall
    (2.52 ns, 1.62 fF) was 24 % above its resting value 6 transitions after the crossing and
    within 0.1 % after 48. Ended at 6 transitions the fall_power was -3.54e-18 J against
    -2.45e-18 J settled, and since the transition grows with the load it bent against the load
    (2.9e-19 J off the straight line at 1.62 fF between the index loads 0.1 and 3.1 fF, 8e-21 J
    settled) where STA interpolates linearly: the landing check's off-grid 7.75 % (hdll) and
    5.47 % (hd nor2_1 A->Y, 1.89 ns, 1.57 fF).
  - The other transient's DC point (the end state's resting current, used before) differed from
    this transient's own resting current by up to 9e-4 (hdll inv_1 at 0.16 V, 6 ms, 0.1 fF:
    3.99959e-15 A against 3.99746e-15 A), which over windows of hundreds of transitions kept
    the energy from settling. With the transient's own, hdll nor2_1's fall there:
    -2.4561e-18 / -2.4562e-18 / -2.4561e-18 J with holds of 1x, 0.01x and 65x the first guess.
- Error scale of every energy check (`energyErrorFloor`): |table - direct| / max(|direct|,
  a tenth of the C.VDD^2/2 switched beside the edge), since energies pass through zero.
- Precision: the charge no longer moves with the time steps; the resting currents removed are
  ngspice's DC currents, resolved to its abstol (1e-16 A below 0.6 V): within one deck of hd
  inv_1 at 0.19 V one state's spanned 2.8e-18 of 5.5e-15 A and the other's 3.5e-18 of 9.0e-15 A,
  hdll nor2_1's at 0.16 V 3.0e-18 of 5.1e-15 A (+-3e-4 about their means). The checks judge an
  energy's error beyond 5e-4 of its window's leakage (`energyError`,
  `kEnergyPrecisionOfLeakage`), as the pin capacitance is judged beyond its states' spread; the
  bounds (0.5 % on-grid, 5 % off-grid) are unchanged; at 1.8 V the leakage term is negligible.
  (It was first set against the trapezoid sum's move with the time steps, which is gone: hdll
  nor2_1, B toggling while A is 1, 68.8 ms at 0.2332 V, spanned 2.97e-18..3.20e-18 J as the
  slew moved by 1e-7..1e-3 of itself.)
- The landing check's layer 2 at the new corner (hd 0.190 V, hdll 0.160 V), `taskset -c 5-7
  build/obleff check --libs hd,hdll --sample tests/cases/check_sample.txt --vdd mep --temp 25
  --layers 2 --target 0.04 --out <scratch> --cache <scratch cache> --jobs 3`, 3 cores,
  2026-12-18, worst per kind, before (2f2d40e) / after (67c6f6f):

  | kind | hd on-grid | hd off-grid | hdll on-grid | hdll off-grid |
  |---|---|---|---|---|
  | fall_power | 1.72 % / 0.00 % | 5.47 % / 0.27 % | 0.03 % / 0.02 % | 7.75 % / 0.25 % |
  | rise_power | 0.04 % / 0.00 % | 0.12 % / 0.12 % | 0.01 % / 0.00 % | 0.17 % / 0.15 % |
  | input_rise_power | 0.00 % / 0.00 % | 0.00 % / 0.02 % | 0.00 % / 0.18 % | 0.17 % / 0.54 % |
  | input_fall_power | 0.00 % / 0.00 % | 0.00 % / 0.10 % | 0.15 % / 0.00 % | 0.39 % / 0.16 % |

  Every other layer-2 check passed in both (after: `check: 54 passed, 0 unmet, 0 failed`). The
  cost: char's cell jobs 631 s of wall time summed before, 1143 s after (4544 and 4332 points:
  hd inv_1's grid is no longer capped at 32 slews by a jumping fall_power, 1251 points then,
  681 now; the longer holds and the reruns for them are the rest).
- The adaptive grid refines on `rise_power` and `fall_power` too (their misses at the check points against
  a tenth of the load's C.VDD^2/2, beyond the point's own precision as the check judges it, since issue 40): at the check sample's MEP corner it costs 18 % more points
  (10381 against 8776) and took the worst off-grid fall_power from 4.30 % to 1.99 % (hdll
  nor2_1 B->Y) before the precision term, 0.26 % with it. So `rise_power` + `fall_power` + C.VDD^2 is the supply's
  energy over a full output cycle; a `fall_power` is usually negative, as in the shipped
  tables (hd inv_1 at 1.8 V: shipped fall_power -0.0020 pJ at 10 ps, 0.5 fF; ours -0.0018 pJ
  at 6 ps, 0.1 fF).
- `related_pin` the arc's input; `when` the side-input state simulated, also on unate arcs
  (nor2_1's A: `!B`), since the energy holds for that state only.
- Three-state arcs (einvp's TE) carry no internal_power: enabling and disabling move the
  output against a precharge switch or a pull resistor ("obleff char: how the tables are measured") whose energy is the
  bench's, not the cell's. (Measured figures here as written at 86eaae4 (2026-12-16), 2b99c33 (2026-12-16); not re-measured since.)

## internal_power (input pin, per side state that leaves the output put)
- An input that toggles while the side inputs block it (nand3_1's A while B or C is 0; nor2_1's
  A while B is 1; einvp_1's A while TE is 0, output floating) still moves charge between the
  supply and the cell's internal nodes. `templates/input_power.sp`: the pin rises in one
  transient and falls in a second, each from its own DC point, side inputs tied to the rails,
  the output on 0.1 fF. `rise_power` / `fall_power` = VDD x (the supply's charge from the edge
  to the end of a window D after the ramp, less the resting current before the input's
  threshold crossing and the one after it). No C.VDD^2 share: nothing outside the cell switches.
- As the output arcs' (above): the supply's charge is integrated on `Cqvdd`; the resting current
  before the edge is read halfway through the input's first level; the one after it is the same
  transient's charge from 2D to 3D over D, not a current read at one instant (ngspice resolves
  that to its abstol only, and the window multiplies it). Before (to 2026-12-18, issue 45's
  code), the current after the edge was the other transient's, read at its t1, and a window
  counted as settled within 1 % plus abstol over the window (1.5e-18 J at 0.19 V and 0.08 s).
  On hd nand3_1 A while B=C=0 at 0.19 V that band let some slews settle at D = 0.04 s and
  others at 0.32 s. Their fall energies were 1.68e-17 and 1.49e-17 J, so the table was ragged
  by 12 %. Slews 1e-8 of each other apart gave 1.573e-17 and 1.537e-17 J. The check's rerun of
  the index point 340.3645 ns missed its table by 2.97 % (on-grid bound 0.5 %). That check ran
  layer 2 on inv_1, nand3_1 and xnor2_1, not the landing sample. Now 6 ps .. 244 us give
  1.483..1.488e-17 J at the same D (`Power.AnInputPinsEnergyDoesNotMoveWithItsSlewAtTheNewCorner`).
- One `internal_power` group per such state, with its `when` (nand3_1: 3 pins x 3 states), no
  `related_pin`, on a one-axis `power_lut_template` (`obleff_ipower_<n>`, `input_transition_time`).
  The slew axis is bisected like the arcs' (target `--target`, misses taken against at least a
  tenth of the pin's own C.VDD^2/2, since the energies pass through zero).
- Settled: the energy up to D and to 2D agree within 1 % or within the energy's own precision
  (5e-4 of the leakage removed over 2D, `kEnergyPrecisionOfLeakage`, as the checks judge it);
  else D grows 8x (up to 8^8), then it is an error naming cell, toggle, point and deck. An output that
  moves by more than 10 % of VDD is an error too (the state would be sensitising).
- Measured on hd nor2_1 at 1.8 V (6 ps): A when B -3.03 / +3.25 fJ (rise / fall), B when A
  -1.28 / +2.05 fJ: the pfet's gate-source charge goes back to VPWR as the input rises and is
  drawn again as it falls; the shipped hd nand3_1 A holds -3.7 / +4.7 fJ, the same sign and size.
- Checked in layer 2 like the output tables (`input_rise_power`, `input_fall_power`: 0.5 %
  on-grid, 5 % off-grid against direct runs). (Measured figures here as written at 1f21e9d (2026-12-16), 8f210f6 (2026-12-18); not re-measured since.)

## leakage_power and cell_leakage_power
- Every static input state, a DC run each (`templates/leakage.sp`): VDD x the current drawn
  from VPWR; `when` the state (`!A&B`); `cell_leakage_power` the mean over the states (equal
  state probabilities).
- The deck's supply rail is its 0 V and the ground rail sits at -VDD, so the supply current does
  not round through the devices' body resistors (at 0.2 V that rounding, ~6e-19 A a resistor, is a
  cold cell's whole leakage); every device carries its junction geometry ("Junctions: every device's own source and drain").

## Checks (`obleff check`, layer 2)
- On-grid and off-grid: internal energies against direct runs at the same points as the
  timing (error against at least a tenth of the load's C.VDD^2/2: energies pass through
  zero); bounds those of the timing tables (0.5 % on-grid, 5 % off-grid).
- Leakage per state against the DC points of those direct runs (each arc's transient starts
  from the DC point of one static state): <= 2 %.
- A chain: OpenSTA's `report_power` (`tcl/sta_power.tcl`, activity 1 per half cycle, duty
  0.5, the same SPEF wires) against the supply energy of one ngspice run of the same chain
  over a full input cycle. OpenSTA does not carry the netlist's 1'b0/1'b1 into its activity
  propagation: a side input tied low counted as duty 0.5 and halved nor2_1's output activity
  (17.9 % low on an inv_1/nor2_1 chain at 1.8 V); the tied pins are given activity 0 and their
  duty. Measured at 1.8 V tt: hd 0.15 %, hdll 0.14 % (inv_1 -> nor2_1 -> buf_1 -> ... with
  fan-outs 3,1,2,1,2,1). Bound 5 %, the off-grid bound of the tables STA reads between. (Measured figures here as written at 2b99c33 (2026-12-16); not re-measured since.)

## hd or hdll: `obleff compare`
`obleff compare --libs hd,hdll --cells tests/cases/cells.txt --vdd mep --temp 25 [--temps ...]
[--activity 1] [--depth 20] [--run-mep]` answers the users' question twin by twin, from direct
runs (it needs no Liberty, so it can run at every temperature of `--temps`):
- Each library at its own minimum-energy supply at each temperature (the stored `obleff mep`
  result of its inv_1 with `--levels-of` the compared cells; missing ones are named, or run with
  `--run-mep`).
- Every cell at its fan-out-of-4 point: load 4 x its own mean input capacitance (a first run at 4
  x inv_1's Cin measures it), input slew the one inv_1 produces at FO4 when driven by it itself
  (the effort chain's fixed point at h = 4). Delay: mean of `cell_rise` and `cell_fall` over the
  combinational arcs; energy per output cycle: `rise_power` + `fall_power` + C_load.VDD^2 (the
  supply's energy over a low-high-low cycle); leakage: mean over every static state (DC).
- Energy per operation = activity x energy per cycle + leakage x depth x the cell's delay (as
  `obleff mep` holds Estat over the cycle); EDP = that x the delay. Verdict: the lower EDP wins,
  `either` within 5 %; overall: the geometric mean of the pairs' EDP ratios.
- Temperature: the overall ratio at every `--temps` corner; where it crosses 1 between two
  corners, the flip temperature by linear interpolation (and each pair's own).
- Bad input: two libraries exactly, an activity outside 0..1, a tie cell (no output that
  switches) and a corner with no stored MEP are errors naming the thing.
