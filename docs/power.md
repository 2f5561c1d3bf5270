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
  `E = VDD x (Q_supply - I_before x (t_cross - t1) - I_after x (t_end - t_cross)) - C_load x VDD^2 / 2`
  where t_cross is the output's threshold crossing. Leakage over the window is removed (it is
  `leakage_power`'s), and half the load's C.VDD^2 on either edge (STA adds C.VDD^2/2 per output
  transition as switching power). So `rise_power` + `fall_power` + C.VDD^2 is the supply's
  energy over a full output cycle; a `fall_power` is usually negative, as in the shipped
  tables (hd inv_1 at 1.8 V: shipped fall_power -0.0020 pJ at 10 ps, 0.5 fF; ours -0.0018 pJ
  at 6 ps, 0.1 fF).
- `related_pin` the arc's input; `when` the side-input state simulated, also on unate arcs
  (nor2_1's A: `!B`), since the energy holds for that state only.
- Three-state arcs (einvp's TE) carry no internal_power yet; input pins carry none (an input
  that toggles without moving the output: not yet measured).

## leakage_power and cell_leakage_power
- Every static input state, a DC run each (`templates/leakage.sp`): VDD x the current drawn
  from VPWR; `when` the state (`!A&B`); `cell_leakage_power` the mean over the states (equal
  state probabilities).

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
