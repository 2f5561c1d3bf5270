<!-- Written by `obleff compare --libs hd,hdll --cells tests/cases/cells.txt --vdd mep --temp 25 --temps=-40,0,25,85,125 --run-mep --jobs 3` (session 8, 2026-12-17, this machine, beside other runs; its PNG and CSV are not committed), and the same with `--no-stress` for the section at the end. -->
## With the driver's edge on every input (issue 45): how far the figures moved, 25 C only

`obleff compare --libs hd,hdll --cells tests/cases/cells.txt --vdd mep --temp 25 --temps 25 --run-mep --jobs 6`
at commit c86e96a (this machine, 8 cores, 6 jobs, an empty cache, 2026-12-18; 437 s with its two `obleff mep`
runs). Since issue 45 every input of these direct runs is driven by the library's own inv_1 output edge at
fan-out 4 (stretched to the slew), not a linear ramp. The other temperatures were not run again.

| figure | with junction geometry (ae93731) | with the driver's edge (c86e96a) |
|---|---|---|
| supplies (mission floors) | hd 0.19 V, hdll 0.16 V | hd 0.19 V, hdll 0.16 V (nand3_1 both) |
| inv_1 FO4 delay | hd 1.114 ms, hdll 2.986 ms | hd 1.287 ms, hdll 3.610 ms |
| inv_1 FO4 input slew | not recorded here | hd 1.029 ms, hdll 3.842 ms |
| inv_1 E/op | hd 2.808e-16 J, hdll 2.304e-16 J | hd 2.861e-16 J, hdll 2.403e-16 J |
| pairs' EDP hdll/hd | 1.93 (nand3_1) .. 2.48 (buf_8) | 1.99 (nand3_1) .. 2.63 (buf_8) |
| overall at 25 C | **hd**, 2.261 | **hd**, 2.375 |

The FO4 delay grew by 15.5 % (hd) and 20.9 % (hdll). Issue 45 measured a chain of real fan-out-of-4
inv_1 stages (no wires) at 1.243 ms (hd) and 3.423 ms (hdll) per stage. The ramp-driven figures fell
10.4 % and 12.8 % short of those. The driver's edge figures lie 3.5 % and 5.5 % above them: compare's
load is a capacitor of 4x the mean pin capacitance, not four inverters. That comparison uses the issue's
own runs and was not repeated here. Every pair is still **hd**: hdll is 2.31-2.97x slower and spends
0.84-0.96x hd's energy per operation.

## With junction geometry on every device (issue 36): how far the figures moved, 25 C only

`obleff compare --libs hd,hdll --cells tests/cases/cells.txt --vdd mep --temp 25 --temps 25 --jobs 2`
on the MEP results of `scripts/regen_samples.sh` (commit ae93731 and its leakage fixes, 2 cores beside
other runs, 2026-12-17; 341 s). The other temperatures were not run again: the hd-or-hdll answer is
redone in the next issue. The page below is the run before (session 8).

| figure | before (session 8) | with junction geometry |
|---|---|---|
| supplies (mission floors) | hd 0.20 V, hdll 0.18 V | hd 0.19 V, hdll 0.16 V (nand3_1 both) |
| inv_1 FO4 delay | hd 0.795 ms, hdll 1.693 ms | hd 1.114 ms, hdll 2.986 ms |
| inv_1 leakage | hd 3.379e-15 W, hdll 2.551e-15 W | hd 1.378e-15 W, hdll 7.267e-16 W |
| inv_1 E/op | hd 3.028e-16 J, hdll 2.980e-16 J | hd 2.808e-16 J, hdll 2.304e-16 J |
| pairs' EDP hdll/hd | 1.96 (nand3_1) .. 2.47 (buf_8) | 1.93 (nand3_1) .. 2.48 (buf_8) |
| overall at 25 C | **hd**, 2.255 | **hd**, 2.261 |

Every pair is still **hd**. hdll now spends 0.82-0.94x hd's energy per operation (0.98-1.23x
before: its leakage fell further, 0.53-0.60x hd's against 0.75-0.82x) but is 2.25-2.92x slower
(1.78-2.29x before), its supply 30 mV below hd's (20 mV before). The flip to `either` near -39 C below
rested on the leakage at -40 C, which was BSIM4's fixed junction current (hd and hdll nand3_1 read
the same 7.80e-15 W there); with the devices' own leakage it has not been re-measured.

# hd or hdll: twin by twin at the minimum-energy corner

Devices: combined models (libs.tech/combined), layout stress (sa/sb/sd) on every device; plain netlists.

Each library at its own supply (the minimum-energy supply `obleff mep` found for its inv_1, above the logic-level floor of the compared cells) (tt 25 C). Every cell is measured at its fan-out-of-4 point by direct ngspice runs: load = 4 x its own mean input capacitance, input slew = the slew the library's inv_1 produces at FO4 when driven by that slew itself. Delay: mean of `cell_rise` and `cell_fall` over the combinational arcs (50 % thresholds of the shipped header). Energy per output cycle: what the supply delivers over one low-high-low cycle into that load (`rise_power` + `fall_power` + C.VDD^2), mean over the arcs. Leakage: mean over every static input state (DC points). An operation: 1 output cycle(s) plus the leakage held over 20 stages of the cell's own delay (as `obleff mep` defines Estat). Verdict: the lower energy-delay product (EDP) per operation wins; within 5 % it is `either`.

| library | VDD | inv_1 FO4 delay | FO4 input slew | inv_1 Cin |
|---|---|---|---|---|
| hd | 0.2000 V | 7.949e-04 s | 6.332e-04 s | 1.388 fF |
| hdll | 0.1800 V | 1.693e-03 s | 1.799e-03 s | 1.496 fF |

| pair | area hd / hdll (um^2) | Cin hd / hdll (fF) | delay hd / hdll (FO4 of own inv_1) | delay hd / hdll (s) | E/cycle hd / hdll (J) | leakage hd / hdll (W) | E/op hd / hdll (J) | EDP hdll/hd | verdict |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 3.75 / 3.75 | 1.387 / 1.496 | 1.00 / 1.00 | 7.947e-04 / 1.693e-03 | 2.491e-16 / 2.116e-16 | 3.379e-15 / 2.551e-15 | 3.028e-16 / 2.980e-16 | 2.096 | hd |
| inv_2 | 3.75 / 5.00 | 2.775 / 2.992 | 1.00 / 1.00 | 7.947e-04 / 1.692e-03 | 4.982e-16 / 4.233e-16 | 6.758e-15 / 5.101e-15 | 6.056e-16 / 5.959e-16 | 2.095 | hd |
| nand3_1 | 5.00 / 6.26 | 1.320 / 1.423 | 2.30 / 1.93 | 1.832e-03 / 3.270e-03 | 2.597e-16 / 2.083e-16 | 5.731e-15 / 4.705e-15 | 4.696e-16 / 5.160e-16 | 1.961 | hd |
| nor2_4 | 11.26 / 12.51 | 5.485 / 5.892 | 1.17 / 1.26 | 9.339e-04 / 2.138e-03 | 1.046e-15 / 8.556e-16 | 2.047e-14 / 1.585e-14 | 1.428e-15 / 1.533e-15 | 2.457 | hd |
| a21oi_1 | 5.00 / 6.26 | 1.336 / 1.435 | 1.59 / 1.51 | 1.261e-03 / 2.558e-03 | 2.610e-16 / 2.071e-16 | 5.853e-15 / 4.554e-15 | 4.086e-16 / 4.401e-16 | 2.185 | hd |
| o21ai_2 | 8.76 / 10.01 | 2.632 / 2.831 | 1.75 / 1.62 | 1.392e-03 / 2.739e-03 | 5.199e-16 / 4.136e-16 | 1.166e-14 / 9.060e-15 | 8.445e-16 / 9.099e-16 | 2.120 | hd |
| mux2i_1 | 10.01 / 11.26 | 1.787 / 1.926 | 2.32 / 2.18 | 1.845e-03 / 3.689e-03 | 3.827e-16 / 3.043e-16 | 1.178e-14 / 9.192e-15 | 8.172e-16 / 9.826e-16 | 2.405 | hd |
| xnor2_1 | 8.76 / 10.01 | 2.412 / 2.628 | 2.96 / 2.78 | 2.357e-03 / 4.698e-03 | 4.749e-16 / 3.916e-16 | 1.269e-14 / 9.891e-15 | 1.073e-15 / 1.321e-15 | 2.454 | hd |
| buf_8 | 15.01 / 16.27 | 4.162 / 4.487 | 1.37 / 1.40 | 1.091e-03 / 2.374e-03 | 1.426e-15 / 1.199e-15 | 3.729e-14 / 2.820e-14 | 2.239e-15 / 2.538e-15 | 2.467 | hd |
| einvp_1 | 6.26 / 7.51 | 1.386 / 1.493 | 1.63 / 1.60 | 1.299e-03 / 2.704e-03 | 2.479e-16 / 2.087e-16 | 5.859e-15 / 4.605e-15 | 4.001e-16 / 4.578e-16 | 2.383 | hd |

One line per pair:

- inv_1: **hd** — hdll EDP 2.10x hd (energy 0.98x, delay 2.13x, leakage 0.75x, area 1.00x, Cin 1.08x)
- inv_2: **hd** — hdll EDP 2.10x hd (energy 0.98x, delay 2.13x, leakage 0.75x, area 1.33x, Cin 1.08x)
- nand3_1: **hd** — hdll EDP 1.96x hd (energy 1.10x, delay 1.78x, leakage 0.82x, area 1.25x, Cin 1.08x)
- nor2_4: **hd** — hdll EDP 2.46x hd (energy 1.07x, delay 2.29x, leakage 0.77x, area 1.11x, Cin 1.07x)
- a21oi_1: **hd** — hdll EDP 2.18x hd (energy 1.08x, delay 2.03x, leakage 0.78x, area 1.25x, Cin 1.07x)
- o21ai_2: **hd** — hdll EDP 2.12x hd (energy 1.08x, delay 1.97x, leakage 0.78x, area 1.14x, Cin 1.08x)
- mux2i_1: **hd** — hdll EDP 2.40x hd (energy 1.20x, delay 2.00x, leakage 0.78x, area 1.12x, Cin 1.08x)
- xnor2_1: **hd** — hdll EDP 2.45x hd (energy 1.23x, delay 1.99x, leakage 0.78x, area 1.14x, Cin 1.09x)
- buf_8: **hd** — hdll EDP 2.47x hd (energy 1.13x, delay 2.18x, leakage 0.76x, area 1.08x, Cin 1.08x)
- einvp_1: **hd** — hdll EDP 2.38x hd (energy 1.14x, delay 2.08x, leakage 0.79x, area 1.20x, Cin 1.08x)

**Overall at 25 C: hd** — geometric mean of the pairs' EDP ratio hdll/hd = 2.255.

## Against temperature (each library at its own minimum-energy supply per temperature)

| temperature | VDD hd | VDD hdll | overall EDP hdll/hd | verdict | inv_1 | inv_2 | nand3_1 | nor2_4 | a21oi_1 | o21ai_2 | mux2i_1 | xnor2_1 | buf_8 | einvp_1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -40 C | 0.3525 V | 0.3600 V | 0.990 | either | 1.064 | 1.063 | 0.971 | 0.992 | 0.979 | 0.977 | 0.945 | 0.958 | 0.995 | 0.967 |
| 0 C | 0.2300 V | 0.2300 V | 1.629 | hd | 1.622 | 1.622 | 1.384 | 1.821 | 1.653 | 1.573 | 1.634 | 1.628 | 1.702 | 1.687 |
| 25 C | 0.2000 V | 0.1800 V | 2.255 | hd | 2.096 | 2.095 | 1.961 | 2.457 | 2.185 | 2.120 | 2.405 | 2.454 | 2.467 | 2.383 |
| 85 C | 0.3100 V | 0.2500 V | 2.716 | hd | 2.713 | 2.713 | 2.557 | 2.762 | 2.617 | 2.604 | 2.748 | 2.812 | 2.927 | 2.730 |
| 125 C | 0.3900 V | 0.3100 V | 3.101 | hd | 3.106 | 3.106 | 3.004 | 3.102 | 2.994 | 2.992 | 3.111 | 3.211 | 3.299 | 3.103 |

**The overall verdict flips near -39 C** (EDP ratio crosses 1 between the corners either side, by linear interpolation).
- nand3_1 flips near -37 C.
- nor2_4 flips near -39 C.
- a21oi_1 flips near -38 C.
- o21ai_2 flips near -38 C.
- mux2i_1 flips near -36 C.
- xnor2_1 flips near -37 C.
- buf_8 flips near -40 C.
- einvp_1 flips near -38 C.

Table: `results/compare/hd_hdll_tt_25C.csv`. Plot: `results/compare/hd_hdll_tt_25C.png` (neither committed).

## Beside: the devices without their stress parameters (`--no-stress`, as obleff ran them before issue 16)

The verdict does not change: **hd** at 25 C, by a wider margin with the layout stress parameters
(overall EDP hdll/hd 2.255 with them, 1.616 without). What changes is where each library's
minimum-energy supply lies (with stress both pull-ups are stronger, so levels hold lower: hd
0.24 -> 0.20 V, hdll 0.26 -> 0.18 V, each on the floor its nand3_1 sets) and with it the delays:
at its lower supply hdll's energy per operation is 0.98-1.23x hd's and its delay 1.8-2.3x. With stress the
overall verdict flips near -39 C (hdll and hd within the 5 % band at -40 C, EDP 0.990); without
it it does not flip between -40 and 125 C. The hand decks in issue 16 (stress kept, each library
held at the supplies found without stress, 0.210 / 0.233 V, rail-input level floors) found near
parity (EDP hdll/hd inv_1 1.03, nand3_1 0.69, nor2_4 1.05); at each library's own re-found
minimum-energy supply hd wins, because hdll's supply falls further than hd's.

| library | VDD | inv_1 FO4 delay | FO4 input slew | inv_1 Cin |
|---|---|---|---|---|
| hd | 0.2400 V | 9.716e-04 s | 7.963e-04 s | 1.393 fF |
| hdll | 0.2600 V | 1.230e-03 s | 1.366e-03 s | 1.500 fF |

| temperature | VDD hd | VDD hdll | overall EDP hdll/hd | verdict | inv_1 | inv_2 | nand3_1 | nor2_4 | a21oi_1 | o21ai_2 | mux2i_1 | xnor2_1 | buf_8 | einvp_1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -40 C | 0.4500 V | 0.4500 V | 1.436 | hd | 1.477 | 1.477 | 1.499 | 1.374 | 1.392 | 1.398 | 1.399 | 1.485 | 1.477 | 1.392 |
| 0 C | 0.3000 V | 0.3200 V | 1.182 | hd | 1.234 | 1.234 | 1.199 | 1.168 | 1.165 | 1.170 | 1.147 | 1.172 | 1.168 | 1.168 |
| 25 C | 0.2400 V | 0.2600 V | 1.616 | hd | 1.616 | 1.615 | 1.557 | 1.641 | 1.630 | 1.630 | 1.644 | 1.656 | 1.550 | 1.623 |
| 85 C | 0.2137 V | 0.2062 V | 2.771 | hd | 2.766 | 2.766 | 2.061 | 3.229 | 2.913 | 2.733 | 3.091 | 2.753 | 2.796 | 2.762 |
| 125 C | 0.2906 V | 0.2670 V | 2.230 | hd | 2.293 | 2.293 | 1.784 | 2.609 | 2.256 | 2.128 | 2.267 | 2.114 | 2.364 | 2.284 |

The overall verdict without stress: **hd** (geometric mean 1.616); it does not flip between -40 C and 125 C.
