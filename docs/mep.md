# `obleff mep`: how the minimum-energy point is measured

## The default supply range and the transient's abstol (since issue 42)
The shunts (gmin, the DC abstol) are chosen once, at the lowest supply of the range, where the
devices conduct least; until issue 42 the cycle's transient took that abstol at every supply, and
`obleff mep --lib hd,hdll --cell inv_1 --temp 25` (the default range, 0.15..1.8 V) stopped with
error 285 (hdll inv_1 at 1.01 V, hd at 0.94 V: abstol 1e-18 A, ngspice's "timestep too small ...
initial timepoint"; `obleff mep --lib hdll --cell inv_1 --temp 25 --levels-of none --step 0.3` at
68d4a6c: 1.05 V). From 0.6 V up the transient now takes the abstol char's arcs take there (1e-14 A,
`currentTolerance`), below it the chosen one, so the decks below 0.6 V and their cache keys are
unchanged. Measured (this machine, 2 jobs beside a CI run, 2026-12-18): the default range for both
libraries in 240 s, hd 0.1900 V (Etot 2.7494e-16 J), hdll 0.1600 V (2.2252e-16 J), the same as with
`--vdd-range 0.1:0.45`; Edyn / (C VDD^2) 1.00..1.24 (hd) and 0.98..1.22 (hdll) over the 50 switching
supplies. The landing check and `scripts/regen_samples.sh` now run mep over the default range, and
`.ci/run` runs the issue's case (`tests/fixtures/cases/c-mep-range`, scripts/cases.sh).

## Junctions (since issue 36)
Every device now has junction geometry (docs/junctions.md): the layout's on extracted netlists,
the kit's schematic convention (0.29 um of diffusion each side) on plain ones; before, BSIM4 gave
every junction a fixed 1e-14 A. Leakage near 0.2 V fell 2.3-4.8x at 25 C, and the supplies moved
down. Measured with `scripts/regen_samples.sh 4` (its `obleff mep --lib hd,hdll --cell inv_1
--temp 25 --vdd-range 0.1:0.45`, commit ae93731, 4 cores beside other runs, 2026-12-17, 273 s;
tt, 25 C, FO4 load, depth 20, combined models, plain netlists with stress, shunts chosen at 0.1 V):

| library | floor of the mission set (set by) | MEP VDD | Etot | Edyn | Estat | inv_1 delay |
|---|---|---|---|---|---|---|
| hd | 0.19 V (nand3_1) | 0.1900 V, on the floor | 2.749e-16 J | 2.516e-16 J | 2.336e-17 J | 0.85 ms |
| hdll | 0.16 V (nand3_1) | 0.1600 V, on the floor | 2.225e-16 J | 1.901e-16 J | 3.242e-17 J | 2.23 ms |

Before (the table below, issue 16): hd 0.20 V, hdll 0.18 V, both on nand3_1's floor. inv_1 alone
(`tests/test_mep.cpp`, sweep from 0.07 V): hd 0.1200 V, the lowest supply of the search at which it
switches (it holds no logic level at 0.07 V), hdll 0.0914 V, interior but shallow (2.1 % rise one
point below); before, 0.1506 / 0.1466 V. The floors' temperature sweep and the verdict are
re-measured in the next issue; with `--netlist extracted` (each device's own stress) hd's mission
floor is 0.21 V (nor2_4), `build/bench_junctions`, docs/junctions.md. (Measured figures here as written at b77a6f3 (2026-12-17); not re-measured since.)

## Devices (since issue 16)
Every device now keeps its layout stress parameters (`sa`, `sb`, `sd`: the kit's CDL constant with
`--netlist plain`, each device's own from the layout with `--netlist extracted`; README, "Devices").
The stress term lowers the hvt pfet's |Vth|, so near threshold the pull-ups are several times
stronger and every cell holds its levels at a lower supply. Measured (tt, 25 C, FO4 load, depth 20,
combined models, plain netlists; the level floor with each input at the edge of a level, 10 %
inside its rail, see "Logic levels" below):

| devices | library | floor of the mission set (set by) | MEP VDD | Etot | Edyn | Estat | inv_1 delay |
|---|---|---|---|---|---|---|---|
| with stress (default) | hd | 0.20 V (nand3_1) | 0.2000 V, on the floor | 2.92e-16 J | 2.52e-16 J | 4.03e-17 J | 0.60 ms |
| with stress (default) | hdll | 0.18 V (nand3_1) | 0.1800 V, on the floor | 2.79e-16 J | 2.17e-16 J | 6.24e-17 J | 1.22 ms |
| `--no-stress` | hd | 0.24 V (a21oi_1) | 0.2400 V, on the floor | 4.23e-16 J | 3.62e-16 J | 6.03e-17 J | 0.70 ms |
| `--no-stress` | hdll | 0.26 V (nor2_4) | 0.2600 V, on the floor | 5.42e-16 J | 4.52e-16 J | 8.99e-17 J | 0.96 ms |

Run: the measured figures in the table above as written at dd88679 (2026-12-17); not re-measured since.

inv_1 alone (`--levels-of none`, sweep from 0.07 V; `tests/test_mep.cpp`): with stress hd
0.1506 V, hdll 0.1466 V, both interior minima; without, 0.202 / 0.233 V (below). So with stress
the mission set's floor, not inv_1's own energy, sets both libraries' supply. Before issue 16
(rail inputs in the floor, no stress) the mission floors were hd 0.21 V, hdll 0.23 V. Against
temperature (`docs/compare_report_sample.md`), with stress: hd 0.3525 / 0.23 / 0.20 / 0.31 /
0.39 V and hdll 0.36 / 0.23 / 0.18 / 0.25 / 0.31 V at -40 / 0 / 25 / 85 / 125 C. At -40 C some
static states leak less than gmin's shunt (UNMET U31).

The DC points (leakage, levels) run at reltol 1e-5 and vntol 10 uV, and a point whose supply
and ground currents differ by more than 5 % (above 1e-16 A) is no DC solution: it is run again at
looser tolerances, then an error (287). Tighter, Newton failed on extracted cells near 0.2 V and
at -40 C, and ngspice's transient-op fallback returned states that were not DC (hd nor2_4
extracted at 0.20 V: 0.0497 V where the output rests at 3.2e-5 V).

The sections below were measured before issue 16, without the stress parameters.

Measured on this machine (ngspice 45, sky130A tt, 25 C, FO4 load, depth 20, gmin=1e-15):

| library | MEP VDD | Etot | Edyn | Estat | delay (50-50 %) | Etot rise one step (50 mV) below / above |
|---|---|---|---|---|---|---|
| hd inv_1 | 0.202 V | 3.90e-16 J | 2.50e-16 J | 1.41e-16 J | 2.04 ms | 20.4 % / 50.5 % |
| hdll inv_1 | 0.233 V | 5.19e-16 J | 3.58e-16 J | 1.62e-16 J | 1.98 ms | 8.9 % (at 0.200 V) / 17.2 % |

Run: the measured figures in the table above as written at eff3849 (2026-12-16); not re-measured since.

(sweep 0.10..0.70 V, 140 s on 8 cores, 143 decks, 301 points; hd 0.10 V and hdll 0.10, 0.15 V
hold no logic level and are excluded.)

## Logic levels: the floor of the search
inv_1's own minimum is no use if the cells the design needs hold no logic level there. `mep
--levels-of FILE` (default: the mission set, `tests/cases/cells.txt`; `none` to switch off)
first finds, per library, the lowest supply on a 0.01 V grid from which every static state of
every listed cell drives its output within 10 % of its rail (DC operating points) with each input
at the edge of a level, 10 % inside its rail (since issue 16: a cell's inputs are other cells'
outputs, so a level at its limit must give one back, or levels fade along a chain: a static noise
margin at the 10 % levels; it raises hd inv_1's floor from 0.10 to 0.12 V and a21oi_1's from 0.16
to 0.18 V with stress), and starts the search there. Measured before issue 16 (tt,
25 C, rail inputs, devices without stress; the current figures are in the section "Devices"
below):

| cells | hd floor (set by) | hd MEP | hdll floor (set by) | hdll MEP |
|---|---|---|---|---|
| none (inv_1 alone) | - | 0.202 V | - | 0.233 V |
| inv_1 nand3_1 xnor2_1 einvp_1 buf_1 | 0.200 V (xnor2_1) | 0.2025 V | 0.220 V (xnor2_1) | 0.2330 V |
| the mission set (10 cells) | 0.210 V (a21oi_1) | 0.2100 V, on the floor | 0.230 V (a21oi_1) | 0.2331 V |
| the check sample (inv_1 nor2_1 buf_1) | | 0.2025 V | | 0.2330 V |

The weak side near threshold is one hvt pfet against a leaking nfet stack: at 0.202 V hd
a21oi_1 cannot hold its high output within 10 %. When the minimum lies within one coarse step
of the floor the report says so (it is then the floor, not an interior minimum).

## Simulator options: why the minimum moved from 0.31 V to 0.20 V
The first version ran with ngspice's default `gmin=1e-12` S. ngspice puts gmin across every
junction; at 0.3 V that is 3e-13 A per junction against hd inv_1's own off current of 2.5e-14 A,
so the "leakage" was mostly gmin and the minimum sat at hd 0.307 V / hdll 0.337 V. With the
options `char` uses (`gmin=1e-15`, reltol 1e-6; 1e-15 and 1e-18 agree within 0.003 %) the static
energy at 0.2-0.3 V falls 2-3x and the minimum moves to hd 0.202 V / hdll 0.233 V. Both
commands now use one set of options (`ArcSimSetup::defaultSimOptions`). (Measured figures here as written at eff3849 (2026-12-16); not re-measured since.)

When the lowest supply that still holds logic levels is less than one coarse step below the
minimum (hdll: 0.200 V), the rise "below" is measured at that lowest switching supply, if it is
at least 4 resolution steps away.

## Bench
- `templates/mep_cycle.sp`: the library's own inv_1 drives the cell under test; the DUT has its
  own supply source `Vdut`, the driver `Vdrv` and the four load copies `Vload`.
- The driver's ideal input ramp is set self-consistently to one measured gate delay; the hold after
  each edge to at least 20 delays (a point is rerun until both hold).
- Settled means within 1 % of VDD of the bench's own DC output level in the state it rests in (a
  `dc` sweep of the driver's input over its two levels, in the same deck): at 0.25 V hd's high
  level is 0.23 V, not 0.25 V, so the rail itself would never be reached; and the DUT's input is
  the driver's output, not a rail (hd inv_1 with stress at 0.10 V: 9.7 mV, which moves the DUT's
  high level 1.2 mV from its level with a rail input, more than the 1 mV tolerance).
- A supply where either resting level is more than 10 % of VDD from its rail holds no logic level:
  it is reported as not switching and excluded.

## Energies
- Edyn = VDD x (charge drawn from `Vdut` from the first edge to the end of the second hold) minus
  the resting states' leakage charge over the same window.
- Estat = mean leakage power over every static input state (`templates/leakage.sp`, DC operating
  points), held over a cycle of depth x the DUT's mean delay, or `--cycle`.

## Cross-check and its tolerance
The switched capacitance is measured independently of the integral, by an AC probe at the DUT
output (`templates/output_cap.sp`, 1 MHz, both rails averaged). Over 0.25..1.8 V, for hd and hdll
inv_1, Q/(C.V) = Edyn/(C.VDD^2) ran from 0.976 to 1.265: the excess over 1 is short-circuit charge
(largest just above threshold, where edges are slow against the current) and the voltage
dependence of C. The test bound is 0.85..1.40 (0.1 margin either side of what was measured).
Planted fault: integrating only the second half of the cycle gives Q/(C.V) of about -0.04 to
-0.13 (the output falls: the supply delivers only short-circuit charge and takes back the
p-drain/n-well charge), far outside the bound.
