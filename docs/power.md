# Power in the Liberty

`obleff char` writes, beside the timing of every combinational arc, its `internal_power` and
the cell's `leakage_power` per static input state. Header: `leakage_power_unit : "1nW"`;
internal energies are in the library's energy unit, `voltage_unit`^2 x
`capacitive_load_unit` = 1 V^2 x 1 pF = 1 pJ; `power_lut_template`s `obleff_power_<n1>x<n2>`
(`input_transition_time` x `total_output_net_capacitance`), one per table size, as the delay
templates.

## internal_power (output pin, per arc)
- Measured in the arc's own deck (`templates/arc_delay.sp`), on the same slew x load points as
  its delay tables: the supply's charge over each transient (`integ i(vvpwr)` from the input
  edge to the end of the hold), and the supply current resting before the edge (the DC point)
  and after it (settled).
- Convention, that of the shipped sky130 tables: for each output edge,
  `E = VDD x (Q_supply - I_before x (t_cross - t1) - I_after x (t_w - t_cross)) - C_load x VDD^2 / 2`
  where t_cross is the output's threshold crossing. Leakage over the window is removed (it is
  `leakage_power`'s), and half the load's C.VDD^2 on either edge (STA adds C.VDD^2/2 per output
  transition as switching power).
- The window [t1, t_w] ends when the switching is done: the later of the input ramp's end and
  the output's threshold crossing plus 6 of its transitions (computed in the deck from the
  point's own measured delay and transition), never the end of the hold. I_before and I_after
  are the two static states' DC currents (each transient starts from one of them). Why,
  measured: below 0.4 V the leakage over a hold is hundreds of times an edge's energy, and
  integrating to the end of the hold made the energy depend on the hold (hdll nor2_1 A->Y at
  0.233 V, 22.5 ms, 0.39 fF: fall_power 2.9e-18 J with one hold, 4.5e-20 J with 8x it;
  rise_power 1.8 % apart). With the window: 0.04 % and 0.5 %. In the landing check's layer 2
  the on-grid fall_power error fell from 1.21 % / 1.37 % (hd / hdll) to 0.08 % / 0.01 %.
- Error scale of every energy check (`energyErrorFloor`): |table - direct| / max(|direct|,
  a tenth of the C.VDD^2/2 switched beside the edge), since energies pass through zero.
- Precision, measured where it is worst (hdll nor2_1, B toggling while A is 1, 68.8 ms ramp at
  0.2332 V: ~3e-18 J of edge energy against 6.04e-16 J of leakage removed over its window). The
  same deck repeats exactly in any session history (seven orders of points; with the DC options
  of docs/char.md), but the charge integral moves with the time-step sequence: moving the slew by
  1e-7 to 1e-3 of itself spanned fall 2.97e-18..3.20e-18 J (rise the same absolute amount), 4e-4
  of the window's leakage. A table's index point read back with 7 digits is such a move, so the
  on-grid check of the first version failed there (3.39 %, 3.94 % against 0.5 %). The checks now
  judge an energy's error beyond 5e-4 of its window's leakage (`energyError`,
  `kEnergyPrecisionOfLeakage`), as the pin capacitance is judged beyond its states' spread. The
  bounds (0.5 % on-grid, 5 % off-grid) are unchanged; at 1.8 V the leakage term is negligible.
- The adaptive grid refines on `rise_power` and `fall_power` too (their midpoint misses against
  a tenth of the load's C.VDD^2/2): at the check sample's MEP corner it costs 18 % more points
  (10381 against 8776) and took the worst off-grid fall_power from 4.30 % to 1.99 % (hdll
  nor2_1 B->Y) before the precision term, 0.26 % with it. So `rise_power` + `fall_power` + C.VDD^2 is the supply's
  energy over a full output cycle; a `fall_power` is usually negative, as in the shipped
  tables (hd inv_1 at 1.8 V: shipped fall_power -0.0020 pJ at 10 ps, 0.5 fF; ours -0.0018 pJ
  at 6 ps, 0.1 fF).
- `related_pin` the arc's input; `when` the side-input state simulated, also on unate arcs
  (nor2_1's A: `!B`), since the energy holds for that state only.
- Three-state arcs (einvp's TE) carry no internal_power: enabling and disabling move the
  output against a precharge switch or a pull resistor (docs/char.md) whose energy is the
  bench's, not the cell's.

## internal_power (input pin, per side state that leaves the output put)
- An input that toggles while the side inputs block it (nand3_1's A while B or C is 0; nor2_1's
  A while B is 1; einvp_1's A while TE is 0, output floating) still moves charge between the
  supply and the cell's internal nodes. `templates/input_power.sp`: the pin rises in one
  transient and falls in a second, each from its own DC point, side inputs tied to the rails,
  the output on 0.1 fF. `rise_power` / `fall_power` = VDD x (the supply's charge from the edge
  to the end of the hold, less the resting current before the input's threshold crossing and
  the settled one after it). No C.VDD^2 share: nothing outside the cell switches.
- One `internal_power` group per such state, with its `when` (nand3_1: 3 pins x 3 states), no
  `related_pin`, on a one-axis `power_lut_template` (`obleff_ipower_<n>`, `input_transition_time`).
  The slew axis is bisected like the arcs' (target `--target`, misses taken against at least a
  tenth of the pin's own C.VDD^2/2, since the energies pass through zero).
- Settled: the energy up to mid-hold and to the end of the hold agree within 1 %; else the hold
  grows 8x (up to 8^6), then it is an error naming cell, toggle, point and deck. An output that
  moves by more than 10 % of VDD is an error too (the state would be sensitising).
- Measured on hd nor2_1 at 1.8 V (6 ps): A when B -3.03 / +3.25 fJ (rise / fall), B when A
  -1.28 / +2.05 fJ: the pfet's gate-source charge goes back to VPWR as the input rises and is
  drawn again as it falls; the shipped hd nand3_1 A holds -3.7 / +4.7 fJ, the same sign and size.
- Checked in layer 2 like the output tables (`input_rise_power`, `input_fall_power`: 0.5 %
  on-grid, 5 % off-grid against direct runs).

## leakage_power and cell_leakage_power
- Every static input state, a DC run each (`templates/leakage.sp`): VDD x the current drawn
  from VPWR; `when` the state (`!A&B`); `cell_leakage_power` the mean over the states (equal
  state probabilities).
- The deck's supply rail is its 0 V and the ground rail sits at -VDD, so the supply current does
  not round through the devices' body resistors (at 0.2 V that rounding, ~6e-19 A a resistor, is a
  cold cell's whole leakage); every device carries its junction geometry (docs/junctions.md).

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
  fan-outs 3,1,2,1,2,1). Bound 5 %, the off-grid bound of the tables STA reads between.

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
