<!-- Written by `obleff compare --libs hd,hdll --cells tests/cases/cells.txt --vdd mep --temp 25 --temps=-40,0,25,85,125 --run-mep --jobs 6` (session 5, this machine, 261 s wall after the ten mep runs); its PNG and CSV are not committed. -->
# hd or hdll: twin by twin at the minimum-energy corner

Each library at its own supply (the minimum-energy supply `obleff mep` found for its inv_1, above the logic-level floor of the compared cells) (tt 25 C). Every cell is measured at its fan-out-of-4 point by direct ngspice runs: load = 4 x its own mean input capacitance, input slew = the slew the library's inv_1 produces at FO4 when driven by that slew itself. Delay: mean of `cell_rise` and `cell_fall` over the combinational arcs (50 % thresholds of the shipped header). Energy per output cycle: what the supply delivers over one low-high-low cycle into that load (`rise_power` + `fall_power` + C.VDD^2), mean over the arcs. Leakage: mean over every static input state (DC points). An operation: 1 output cycle(s) plus the leakage held over 20 stages of the cell's own delay (as `obleff mep` defines Estat). Verdict: the lower energy-delay product (EDP) per operation wins; within 5 % it is `either`.

| library | VDD | inv_1 FO4 delay | FO4 input slew | inv_1 Cin |
|---|---|---|---|---|
| hd | 0.2100 V | 2.100e-03 s | 1.872e-03 s | 1.393 fF |
| hdll | 0.2330 V | 2.476e-03 s | 2.961e-03 s | 1.501 fF |

| pair | area hd / hdll (um^2) | Cin hd / hdll (fF) | delay hd / hdll (FO4 of own inv_1) | delay hd / hdll (s) | E/cycle hd / hdll (J) | leakage hd / hdll (W) | E/op hd / hdll (J) | EDP hdll/hd | verdict |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 3.75 / 3.75 | 1.393 / 1.502 | 1.00 / 1.00 | 2.100e-03 / 2.476e-03 | 2.684e-16 / 3.535e-16 | 3.619e-15 / 4.066e-15 | 4.204e-16 / 5.549e-16 | 1.557 | hd |
| inv_2 | 3.75 / 5.00 | 2.787 / 3.003 | 1.00 / 1.00 | 2.100e-03 / 2.477e-03 | 5.367e-16 / 7.070e-16 | 7.239e-15 / 8.131e-15 | 8.407e-16 / 1.110e-15 | 1.557 | hd |
| nand3_1 | 5.00 / 6.26 | 1.344 / 1.456 | 1.15 / 1.12 | 2.414e-03 / 2.771e-03 | 2.855e-16 / 3.784e-16 | 6.586e-15 / 7.415e-15 | 6.035e-16 / 7.893e-16 | 1.501 | hd |
| nor2_4 | 11.26 / 12.51 | 5.435 / 5.862 | 1.72 / 1.75 | 3.603e-03 / 4.341e-03 | 1.060e-15 / 1.402e-15 | 2.041e-14 / 2.273e-14 | 2.531e-15 / 3.375e-15 | 1.607 | hd |
| a21oi_1 | 5.00 / 6.26 | 1.332 / 1.439 | 1.69 / 1.72 | 3.546e-03 / 4.258e-03 | 2.603e-16 / 3.454e-16 | 6.128e-15 / 6.855e-15 | 6.949e-16 / 9.292e-16 | 1.606 | hd |
| o21ai_2 | 8.76 / 10.01 | 2.653 / 2.872 | 1.61 / 1.64 | 3.380e-03 / 4.055e-03 | 5.494e-16 / 7.330e-16 | 1.229e-14 / 1.377e-14 | 1.380e-15 / 1.850e-15 | 1.608 | hd |
| mux2i_1 | 10.01 / 11.26 | 1.794 / 1.939 | 2.18 / 2.22 | 4.587e-03 / 5.488e-03 | 3.860e-16 / 5.112e-16 | 1.240e-14 / 1.388e-14 | 1.524e-15 / 2.035e-15 | 1.597 | hd |
| xnor2_1 | 8.76 / 10.01 | 2.438 / 2.656 | 2.37 / 2.41 | 4.982e-03 / 5.975e-03 | 4.992e-16 / 6.656e-16 | 1.314e-14 / 1.470e-14 | 1.809e-15 / 2.422e-15 | 1.605 | hd |
| buf_8 | 15.01 / 16.27 | 4.180 / 4.504 | 1.24 / 1.20 | 2.607e-03 / 2.964e-03 | 1.524e-15 / 1.983e-15 | 3.989e-14 / 4.477e-14 | 3.604e-15 / 4.637e-15 | 1.463 | hd |
| einvp_1 | 6.26 / 7.51 | 1.389 / 1.498 | 1.59 / 1.60 | 3.338e-03 / 3.950e-03 | 2.655e-16 / 3.511e-16 | 5.903e-15 / 6.563e-15 | 6.596e-16 / 8.695e-16 | 1.560 | hd |

One line per pair:

- inv_1: **hd** — hdll EDP 1.56x hd (energy 1.32x, delay 1.18x, leakage 1.12x, area 1.00x, Cin 1.08x)
- inv_2: **hd** — hdll EDP 1.56x hd (energy 1.32x, delay 1.18x, leakage 1.12x, area 1.33x, Cin 1.08x)
- nand3_1: **hd** — hdll EDP 1.50x hd (energy 1.31x, delay 1.15x, leakage 1.13x, area 1.25x, Cin 1.08x)
- nor2_4: **hd** — hdll EDP 1.61x hd (energy 1.33x, delay 1.20x, leakage 1.11x, area 1.11x, Cin 1.08x)
- a21oi_1: **hd** — hdll EDP 1.61x hd (energy 1.34x, delay 1.20x, leakage 1.12x, area 1.25x, Cin 1.08x)
- o21ai_2: **hd** — hdll EDP 1.61x hd (energy 1.34x, delay 1.20x, leakage 1.12x, area 1.14x, Cin 1.08x)
- mux2i_1: **hd** — hdll EDP 1.60x hd (energy 1.34x, delay 1.20x, leakage 1.12x, area 1.12x, Cin 1.08x)
- xnor2_1: **hd** — hdll EDP 1.61x hd (energy 1.34x, delay 1.20x, leakage 1.12x, area 1.14x, Cin 1.09x)
- buf_8: **hd** — hdll EDP 1.46x hd (energy 1.29x, delay 1.14x, leakage 1.12x, area 1.08x, Cin 1.08x)
- einvp_1: **hd** — hdll EDP 1.56x hd (energy 1.32x, delay 1.18x, leakage 1.11x, area 1.20x, Cin 1.08x)

**Overall at 25 C: hd** — geometric mean of the pairs' EDP ratio hdll/hd = 1.565.

## Against temperature (each library at its own minimum-energy supply per temperature)

| temperature | VDD hd | VDD hdll | overall EDP hdll/hd | verdict | inv_1 | inv_2 | nand3_1 | nor2_4 | a21oi_1 | o21ai_2 | mux2i_1 | xnor2_1 | buf_8 | einvp_1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -40 C | 0.4325 V | 0.4406 V | 1.021 | either | 1.106 | 1.105 | 1.088 | 0.973 | 0.977 | 0.981 | 0.954 | 0.996 | 1.064 | 0.983 |
| 0 C | 0.2904 V | 0.3125 V | 1.097 | hd | 1.160 | 1.160 | 1.117 | 1.084 | 1.075 | 1.082 | 1.057 | 1.071 | 1.083 | 1.084 |
| 25 C | 0.2100 V | 0.2330 V | 1.565 | hd | 1.557 | 1.557 | 1.501 | 1.607 | 1.606 | 1.608 | 1.597 | 1.605 | 1.463 | 1.560 |
| 85 C | 0.2147 V | 0.2078 V | 2.733 | hd | 2.734 | 2.734 | 2.040 | 3.182 | 2.870 | 2.694 | 3.037 | 2.710 | 2.757 | 2.726 |
| 125 C | 0.2908 V | 0.2653 V | 2.280 | hd | 2.340 | 2.340 | 1.821 | 2.665 | 2.306 | 2.175 | 2.326 | 2.168 | 2.420 | 2.334 |

The overall verdict does not flip between -40 C and 125 C.
- nor2_4 flips near -30 C.
- a21oi_1 flips near -30 C.
- o21ai_2 flips near -32 C.
- mux2i_1 flips near -22 C.
- xnor2_1 flips near -38 C.
- einvp_1 flips near -33 C.

Table: `results/compare/hd_hdll_tt_25C.csv`. Plot: `results/compare/hd_hdll_tt_25C.png`.


