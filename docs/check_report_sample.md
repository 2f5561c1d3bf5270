<!-- The report `obleff check` wrote in the landing check of `.ci/run` (fresh clone of commit d537cae, 8 cores, empty HOME, 2026-12-17, session 9: junction geometry on every device, simulator shunts per corner, leakage judged in layer 1, the new corner the mission set's floor (hd 0.190 V, hdll 0.160 V); ctest 133/133 in 254 s, the check 917 s, .ci/run ~24.5 min; its PNG histograms are not committed). -->
# obleff check

Devices: combined models (libs.tech/combined), layout stress (sa/sb/sd) on every device, junctions (ad/as/pd/ps) on every device (extracted: the layout's; plain: the kit's schematic convention, 0.29 um of diffusion each side). Not met yet: `/tmp/ci.LwJy/x/UNMET.md` (35 rows; a failed check a row lists by its text is reported unmet, not failed).

New corner: process tt, temperature 25 C, netlists plain; VDD hd 0.19 V, hdll 0.16 V. Thresholds from each library's shipped header (slew 20-80 %, delay 50 %, derate 1). Sample: `tests/cases/check_sample.txt`; grid target 4.00 %.

## Layer 1: shipped corners against the shipped tables

Bounds on the raw medians: <= 25.00 % per table kind (delay, transition, pin capacitance, leakage_power per state, cell_leakage_power) with the kit's plain netlists (they carry no wiring capacitance and no junction areas); <= 10.00 % for hd cells re-extracted from their layouts with Magic (hdll extracted: reported, no bound promised). Errors relative to the shipped value, delays with a floor of 0.1 x the input slew; nothing divided out. Our tables are simulated at the shipped tables' own index points (`char --index-from`), so nothing is interpolated. Every median and drive offset below is also a row of `layer1.csv`.

### Plain and extracted side by side (medians; worst in brackets)

| library | corner | kind | plain | extracted |
|---|---|---|---|---|
| hd | tt_025C_1v80 | all | 4.66 % (793.90 %) | 6.68 % (791.31 %) |
| hd | tt_025C_1v80 | capacitance | 12.22 % (20.96 %) | 6.69 % (7.03 %) |
| hd | tt_025C_1v80 | cell_fall | 5.41 % (28.77 %) | 4.37 % (17.90 %) |
| hd | tt_025C_1v80 | cell_leakage_power | 72.96 % (135.54 %) | 72.92 % (131.81 %) |
| hd | tt_025C_1v80 | cell_rise | 4.67 % (15.79 %) | 8.97 % (20.70 %) |
| hd | tt_025C_1v80 | fall_capacitance | 7.51 % (17.51 %) | 11.14 % (14.16 %) |
| hd | tt_025C_1v80 | fall_transition | 2.77 % (17.18 %) | 2.45 % (10.78 %) |
| hd | tt_025C_1v80 | leakage_power | 81.62 % (793.90 %) | 82.97 % (791.31 %) |
| hd | tt_025C_1v80 | rise_capacitance | 16.62 % (24.14 %) | 1.63 % (2.60 %) |
| hd | tt_025C_1v80 | rise_transition | 6.91 % (13.93 %) | 11.38 % (22.20 %) |
| hdll | tt_025C_1v80 | all | 4.34 % (532.47 %) | 7.08 % (527.82 %) |
| hdll | tt_025C_1v80 | capacitance | 4.59 % (15.63 %) | 12.67 % (14.87 %) |
| hdll | tt_025C_1v80 | cell_fall | 3.80 % (15.50 %) | 5.91 % (14.58 %) |
| hdll | tt_025C_1v80 | cell_leakage_power | 67.45 % (80.52 %) | 67.27 % (82.41 %) |
| hdll | tt_025C_1v80 | cell_rise | 3.87 % (15.77 %) | 9.37 % (18.75 %) |
| hdll | tt_025C_1v80 | fall_capacitance | 2.97 % (11.06 %) | 18.89 % (24.95 %) |
| hdll | tt_025C_1v80 | fall_transition | 3.86 % (20.92 %) | 1.48 % (6.19 %) |
| hdll | tt_025C_1v80 | leakage_power | 78.02 % (532.47 %) | 74.40 % (527.82 %) |
| hdll | tt_025C_1v80 | rise_capacitance | 10.80 % (19.72 %) | 6.56 % (7.33 %) |
| hdll | tt_025C_1v80 | rise_transition | 4.71 % (17.05 %) | 7.75 % (13.81 %) |
| hd | ss_n40C_1v44 | all | 14.15 % (196.41 %) | 8.71 % (196.41 %) |
| hd | ss_n40C_1v44 | capacitance | 13.21 % (17.93 %) | 8.48 % (14.95 %) |
| hd | ss_n40C_1v44 | cell_fall | 14.12 % (40.75 %) | 13.00 % (27.05 %) |
| hd | ss_n40C_1v44 | cell_leakage_power | 38.52 % (196.41 %) | 38.52 % (196.41 %) |
| hd | ss_n40C_1v44 | cell_rise | 14.25 % (35.55 %) | 6.28 % (19.38 %) |
| hd | ss_n40C_1v44 | fall_capacitance | 8.64 % (12.93 %) | 13.68 % (21.95 %) |
| hd | ss_n40C_1v44 | fall_transition | 10.95 % (36.26 %) | 11.94 % (18.49 %) |
| hd | ss_n40C_1v44 | leakage_power | 98.66 % (196.41 %) | 98.98 % (196.41 %) |
| hd | ss_n40C_1v44 | rise_capacitance | 17.35 % (22.34 %) | 3.71 % (8.77 %) |
| hd | ss_n40C_1v44 | rise_transition | 17.24 % (35.68 %) | 6.75 % (16.76 %) |
| hdll | ss_n40C_1v44 | all | 16.84 % (39.55 %) | 9.86 % (27.43 %) |
| hdll | ss_n40C_1v44 | capacitance | 6.54 % (13.49 %) | 14.71 % (19.42 %) |
| hdll | ss_n40C_1v44 | cell_fall | 17.15 % (39.55 %) | 12.28 % (26.43 %) |
| hdll | ss_n40C_1v44 | cell_rise | 16.48 % (34.13 %) | 7.90 % (17.51 %) |
| hdll | ss_n40C_1v44 | fall_capacitance | 0.94 % (7.69 %) | 21.81 % (27.43 %) |
| hdll | ss_n40C_1v44 | fall_transition | 17.05 % (39.16 %) | 16.37 % (18.67 %) |
| hdll | ss_n40C_1v44 | rise_capacitance | 11.89 % (18.65 %) | 8.40 % (12.30 %) |
| hdll | ss_n40C_1v44 | rise_transition | 13.66 % (35.72 %) | 6.69 % (11.14 %) |
| hd | ff_100C_1v95 | all | 11.81 % (95.82 %) | 18.34 % (94.98 %) |
| hd | ff_100C_1v95 | capacitance | 8.90 % (20.20 %) | 8.00 % (9.88 %) |
| hd | ff_100C_1v95 | cell_fall | 8.81 % (77.48 %) | 11.01 % (66.57 %) |
| hd | ff_100C_1v95 | cell_leakage_power | 78.13 % (84.49 %) | 86.39 % (88.54 %) |
| hd | ff_100C_1v95 | cell_rise | 21.90 % (70.67 %) | 28.74 % (78.20 %) |
| hd | ff_100C_1v95 | fall_capacitance | 5.08 % (17.63 %) | 11.42 % (16.64 %) |
| hd | ff_100C_1v95 | fall_transition | 3.80 % (11.77 %) | 4.74 % (21.46 %) |
| hd | ff_100C_1v95 | leakage_power | 78.13 % (95.82 %) | 87.29 % (94.98 %) |
| hd | ff_100C_1v95 | rise_capacitance | 12.86 % (22.58 %) | 3.63 % (6.08 %) |
| hd | ff_100C_1v95 | rise_transition | 21.22 % (43.85 %) | 26.43 % (53.49 %) |
| hdll | ff_100C_1v95 | all | 7.83 % (98.13 %) | 17.43 % (98.21 %) |
| hdll | ff_100C_1v95 | capacitance | 1.43 % (14.90 %) | 14.43 % (17.54 %) |
| hdll | ff_100C_1v95 | cell_fall | 5.09 % (35.63 %) | 15.78 % (37.91 %) |
| hdll | ff_100C_1v95 | cell_leakage_power | 96.89 % (97.63 %) | 97.66 % (97.75 %) |
| hdll | ff_100C_1v95 | cell_rise | 13.17 % (39.30 %) | 20.00 % (52.35 %) |
| hdll | ff_100C_1v95 | fall_capacitance | 5.97 % (11.34 %) | 20.14 % (27.71 %) |
| hdll | ff_100C_1v95 | fall_transition | 5.47 % (16.47 %) | 5.15 % (18.36 %) |
| hdll | ff_100C_1v95 | leakage_power | 96.24 % (98.13 %) | 97.75 % (98.21 %) |
| hdll | ff_100C_1v95 | rise_capacitance | 7.42 % (18.18 %) | 8.45 % (10.34 %) |
| hdll | ff_100C_1v95 | rise_transition | 12.04 % (20.97 %) | 20.41 % (24.70 %) |

Not bounded: `three_state_disable` (measured to the output leaving the pulled level by 10 % of VDD, which the shipped tables do not; docs/char.md), and with extracted netlists `three_state_enable` (its own precharge method). Extracted `fall_capacitance`: our rise and fall capacitances are the charges of settled edges, equal by charge conservation, while the shipped fall is below the shipped rise by the split named in its row; its bound is 10 % plus that measured split.

### Drive offset: ours against the shipped tables (model generation)

The slope of each arc's delay against load (its output's drive resistance) at the shipped middle slew, ours / shipped, per edge: the median over the arcs, one number (a ratio above 1 is a weaker device). Parasitics move a delay's intercept, not this slope; extraction changes it only through each device's own stress parameters (sa/sb from the layout, against the CDL's one constant). The shipped tables were made with device models the kit does not ship (docs/extraction.md): this is that model-generation offset, reported, divided out of nothing.

| library | corner | netlist | edge | median | range | arcs |
|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | plain | pull_up | 1.073 | 1.027..1.132 | 4 |
| hd | tt_025C_1v80 | plain | pull_down | 1.051 | 1.025..1.067 | 4 |
| hd | tt_025C_1v80 | extracted | pull_up | 1.129 | 1.081..1.131 | 4 |
| hd | tt_025C_1v80 | extracted | pull_down | 1.032 | 1.024..1.046 | 4 |
| hdll | tt_025C_1v80 | plain | pull_up | 1.073 | 1.027..1.120 | 2 |
| hdll | tt_025C_1v80 | plain | pull_down | 1.039 | 1.035..1.043 | 2 |
| hdll | tt_025C_1v80 | extracted | pull_up | 1.107 | 1.091..1.123 | 2 |
| hdll | tt_025C_1v80 | extracted | pull_down | 1.028 | 1.026..1.029 | 2 |
| hd | ss_n40C_1v44 | plain | pull_up | 0.823 | 0.742..0.936 | 4 |
| hd | ss_n40C_1v44 | plain | pull_down | 0.883 | 0.843..0.909 | 4 |
| hd | ss_n40C_1v44 | extracted | pull_up | 0.921 | 0.828..0.931 | 4 |
| hd | ss_n40C_1v44 | extracted | pull_down | 0.862 | 0.835..0.881 | 4 |
| hdll | ss_n40C_1v44 | plain | pull_up | 0.927 | 0.798..1.056 | 2 |
| hdll | ss_n40C_1v44 | plain | pull_down | 0.854 | 0.851..0.856 | 2 |
| hdll | ss_n40C_1v44 | extracted | pull_up | 0.986 | 0.909..1.063 | 2 |
| hdll | ss_n40C_1v44 | extracted | pull_down | 0.840 | 0.835..0.845 | 2 |
| hd | ff_100C_1v95 | plain | pull_up | 1.328 | 1.233..1.508 | 4 |
| hd | ff_100C_1v95 | plain | pull_down | 1.069 | 1.042..1.082 | 4 |
| hd | ff_100C_1v95 | extracted | pull_up | 1.374 | 1.278..1.504 | 4 |
| hd | ff_100C_1v95 | extracted | pull_down | 1.051 | 1.042..1.065 | 4 |
| hdll | ff_100C_1v95 | plain | pull_up | 1.170 | 1.137..1.203 | 2 |
| hdll | ff_100C_1v95 | plain | pull_down | 1.065 | 1.048..1.083 | 2 |
| hdll | ff_100C_1v95 | extracted | pull_up | 1.197 | 1.190..1.205 | 2 |
| hdll | ff_100C_1v95 | extracted | pull_down | 1.055 | 1.043..1.066 | 2 |

### Leakage: ours against the shipped, signed

Each shipped `leakage_power` state with ours of the same inputs (both `when`s parsed into the input assignments they hold for, not compared as text), each side in its own header's `leakage_power_unit`; `cell_leakage_power` apart. The judged median is of |ours - shipped| / shipped; the signed median (ours - shipped) / shipped says which side is higher.

| library | corner | netlist | kind | median | signed median |
|---|---|---|---|---|---|
| hd | tt_025C_1v80 | plain | leakage_power | 81.62 % | -46.44 % |
| hd | tt_025C_1v80 | plain | cell_leakage_power | 72.96 % | -24.48 % |
| hd | tt_025C_1v80 | extracted | leakage_power | 82.97 % | -47.49 % |
| hd | tt_025C_1v80 | extracted | cell_leakage_power | 72.92 % | -25.57 % |
| hdll | tt_025C_1v80 | plain | leakage_power | 78.02 % | -32.41 % |
| hdll | tt_025C_1v80 | plain | cell_leakage_power | 67.45 % | -18.50 % |
| hdll | tt_025C_1v80 | extracted | leakage_power | 74.40 % | -32.38 % |
| hdll | tt_025C_1v80 | extracted | cell_leakage_power | 67.27 % | -14.37 % |
| hd | ss_n40C_1v44 | plain | leakage_power | 98.66 % | -32.68 % |
| hd | ss_n40C_1v44 | plain | cell_leakage_power | 38.52 % | -37.26 % |
| hd | ss_n40C_1v44 | extracted | leakage_power | 98.98 % | -32.68 % |
| hd | ss_n40C_1v44 | extracted | cell_leakage_power | 38.52 % | -37.29 % |
| hd | ff_100C_1v95 | plain | leakage_power | 78.13 % | -78.13 % |
| hd | ff_100C_1v95 | plain | cell_leakage_power | 78.13 % | -78.13 % |
| hd | ff_100C_1v95 | extracted | leakage_power | 87.29 % | -87.29 % |
| hd | ff_100C_1v95 | extracted | cell_leakage_power | 86.39 % | -86.39 % |
| hdll | ff_100C_1v95 | plain | leakage_power | 96.24 % | -96.24 % |
| hdll | ff_100C_1v95 | plain | cell_leakage_power | 96.89 % | -96.89 % |
| hdll | ff_100C_1v95 | extracted | leakage_power | 97.75 % | -97.75 % |
| hdll | ff_100C_1v95 | extracted | cell_leakage_power | 97.66 % | -97.66 % |

### hd tt_025C_1v80 plain

```
       error %       capacitance         cell_fall cell_leakage_power         cell_rise  fall_capacitance   fall_transition     leakage_power  rise_capacitance   rise_transition
           0-5                 0                90                 0               107                 0               138                 0                 0                88
          5-10                 1                57                 0                71                 3                50                 0                 0                82
         10-15                 2                30                 0                17                 0                 5                 0                 1                26
         15-20                 0                 7                 0                 1                 1                 3                 0                 2                 0
         20-25                 1                 7                 1                 0                 0                 0                 0                 1                 0
         25-50                 0                 5                 0                 0                 0                 0                 1                 0                 0
        50-100                 0                 0                 1                 0                 0                 0                 4                 0                 0
          >100                 0                 0                 1                 0                 0                 0                 3                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 807 | 4.66 % | 14.54 % | 793.90 % | sky130_fd_sc_hd__nor2_1 A&B slew 0 load 0 |
| capacitance | 4 | 12.22 % | 20.96 % | 20.96 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 5.41 % | 22.48 % | 28.77 % | sky130_fd_sc_hd__nor2_1 A_to_Y slew 1.5e-09 load 2.78e-15 |
| cell_leakage_power | 3 | 72.96 % | 135.54 % | 135.54 % | sky130_fd_sc_hd__buf_1 cell slew 0 load 0 |
| cell_rise | 196 | 4.67 % | 11.75 % | 15.79 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1e-11 load 5e-16 |
| fall_capacitance | 4 | 7.51 % | 17.51 % | 17.51 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 2.77 % | 9.76 % | 17.18 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.31e-11 load 5e-16 |
| leakage_power | 8 | 81.62 % | 793.90 % | 793.90 % | sky130_fd_sc_hd__nor2_1 A&B slew 0 load 0 |
| rise_capacitance | 4 | 16.62 % | 24.14 % | 24.14 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 6.91 % | 13.11 % | 13.93 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.31e-11 load 5e-16 |

![hd tt_025C_1v80 plain](shipped_hd_tt_025C_1v80_plain.png)

### hd tt_025C_1v80 extracted

```
       error %       capacitance         cell_fall cell_leakage_power         cell_rise  fall_capacitance   fall_transition     leakage_power  rise_capacitance   rise_transition
           0-5                 1               127                 0                 0                 0               172                 0                 4                13
          5-10                 3                47                 0               117                 1                23                 0                 0                78
         10-15                 0                19                 0                75                 3                 1                 0                 0                74
         15-20                 0                 3                 0                 2                 0                 0                 0                 0                24
         20-25                 0                 0                 0                 2                 0                 0                 0                 0                 7
         25-50                 0                 0                 1                 0                 0                 0                 1                 0                 0
        50-100                 0                 0                 1                 0                 0                 0                 4                 0                 0
          >100                 0                 0                 1                 0                 0                 0                 3                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 807 | 6.68 % | 15.92 % | 791.31 % | sky130_fd_sc_hd__nor2_1 A&B slew 0 load 0 |
| capacitance | 4 | 6.69 % | 7.03 % | 7.03 % | sky130_fd_sc_hd__nor2_1 B slew 0 load 0 |
| cell_fall | 196 | 4.37 % | 12.87 % | 17.90 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 6.51e-10 load 5e-16 |
| cell_leakage_power | 3 | 72.92 % | 131.81 % | 131.81 % | sky130_fd_sc_hd__buf_1 cell slew 0 load 0 |
| cell_rise | 196 | 8.97 % | 13.28 % | 20.70 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.5e-09 load 1.26e-15 |
| fall_capacitance | 4 | 11.14 % | 14.16 % | 14.16 % | sky130_fd_sc_hd__nor2_1 B slew 0 load 0 |
| fall_transition | 196 | 2.45 % | 6.80 % | 10.78 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 1e-11 load 5e-16 |
| leakage_power | 8 | 82.97 % | 791.31 % | 791.31 % | sky130_fd_sc_hd__nor2_1 A&B slew 0 load 0 |
| rise_capacitance | 4 | 1.63 % | 2.60 % | 2.60 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 11.38 % | 19.21 % | 22.20 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |

![hd tt_025C_1v80 extracted](shipped_hd_tt_025C_1v80_extracted.png)

### hdll tt_025C_1v80 plain

```
       error %       capacitance         cell_fall cell_leakage_power         cell_rise  fall_capacitance   fall_transition     leakage_power  rise_capacitance   rise_transition
           0-5                 2                56                 0                56                 3                57                 1                 0                50
          5-10                 1                31                 0                29                 0                17                 0                 1                28
         10-15                 0                10                 0                12                 1                12                 0                 2                15
         15-20                 1                 1                 1                 1                 0                 8                 0                 1                 5
         20-25                 0                 0                 0                 0                 0                 4                 0                 0                 0
         25-50                 0                 0                 0                 0                 0                 0                 0                 0                 0
        50-100                 0                 0                 2                 0                 0                 0                 6                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 1                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 415 | 4.34 % | 16.87 % | 532.47 % | sky130_fd_sc_hdll__nor2_1 A&B slew 0 load 0 |
| capacitance | 4 | 4.59 % | 15.63 % | 15.63 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 98 | 3.80 % | 12.56 % | 15.50 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| cell_leakage_power | 3 | 67.45 % | 80.52 % | 80.52 % | sky130_fd_sc_hdll__buf_1 cell slew 0 load 0 |
| cell_rise | 98 | 3.87 % | 12.25 % | 15.77 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| fall_capacitance | 4 | 2.97 % | 11.06 % | 11.06 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| fall_transition | 98 | 3.86 % | 17.78 % | 20.92 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.31e-11 load 5e-16 |
| leakage_power | 8 | 78.02 % | 532.47 % | 532.47 % | sky130_fd_sc_hdll__nor2_1 A&B slew 0 load 0 |
| rise_capacitance | 4 | 10.80 % | 19.72 % | 19.72 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| rise_transition | 98 | 4.71 % | 16.40 % | 17.05 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.31e-11 load 5e-16 |

![hdll tt_025C_1v80 plain](shipped_hdll_tt_025C_1v80_plain.png)

### hdll tt_025C_1v80 extracted

```
       error %       capacitance         cell_fall cell_leakage_power         cell_rise  fall_capacitance   fall_transition     leakage_power  rise_capacitance   rise_transition
           0-5                 0                44                 0                 0                 0                95                 1                 0                18
          5-10                 0                36                 0                65                 0                 3                 0                 4                50
         10-15                 4                18                 1                29                 0                 0                 0                 0                30
         15-20                 0                 0                 0                 4                 3                 0                 0                 0                 0
         20-25                 0                 0                 0                 0                 1                 0                 0                 0                 0
         25-50                 0                 0                 0                 0                 0                 0                 0                 0                 0
        50-100                 0                 0                 2                 0                 0                 0                 6                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 1                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 415 | 7.08 % | 14.37 % | 527.82 % | sky130_fd_sc_hdll__nor2_1 A&B slew 0 load 0 |
| capacitance | 4 | 12.67 % | 14.87 % | 14.87 % | sky130_fd_sc_hdll__nor2_1 B slew 0 load 0 |
| cell_fall | 98 | 5.91 % | 12.23 % | 14.58 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.5e-09 load 5e-16 |
| cell_leakage_power | 3 | 67.27 % | 82.41 % | 82.41 % | sky130_fd_sc_hdll__buf_1 cell slew 0 load 0 |
| cell_rise | 98 | 9.37 % | 14.44 % | 18.75 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.5e-09 load 1.19e-15 |
| fall_capacitance | 4 | 18.89 % | 24.95 % | 24.95 % | sky130_fd_sc_hdll__nor2_1 B slew 0 load 0 |
| fall_transition | 98 | 1.48 % | 4.60 % | 6.19 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| leakage_power | 8 | 74.40 % | 527.82 % | 527.82 % | sky130_fd_sc_hdll__nor2_1 A&B slew 0 load 0 |
| rise_capacitance | 4 | 6.56 % | 7.33 % | 7.33 % | sky130_fd_sc_hdll__inv_1 A slew 0 load 0 |
| rise_transition | 98 | 7.75 % | 12.39 % | 13.81 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 2.31e-11 load 5e-16 |

![hdll tt_025C_1v80 extracted](shipped_hdll_tt_025C_1v80_extracted.png)

### hd ss_n40C_1v44 plain

```
       error %       capacitance         cell_fall cell_leakage_power         cell_rise  fall_capacitance   fall_transition     leakage_power  rise_capacitance   rise_transition
           0-5                 0                 0                 0                28                 0                68                 0                 0                 4
          5-10                 1                34                 0                46                 3                22                 0                 0                53
         10-15                 2                78                 0                32                 1                41                 0                 1                16
         15-20                 1                47                 0                35                 0                41                 0                 2                80
         20-25                 0                19                 0                27                 0                10                 0                 1                 8
         25-50                 0                18                 2                28                 0                14                 3                 0                35
        50-100                 0                 0                 0                 0                 0                 0                 3                 0                 0
          >100                 0                 0                 1                 0                 0                 0                 2                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 807 | 14.15 % | 32.05 % | 196.41 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| capacitance | 4 | 13.21 % | 17.93 % | 17.93 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 14.12 % | 33.06 % | 40.75 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1e-11 load 5e-16 |
| cell_leakage_power | 3 | 38.52 % | 196.41 % | 196.41 % | sky130_fd_sc_hd__buf_1 cell slew 0 load 0 |
| cell_rise | 196 | 14.25 % | 28.75 % | 35.55 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1e-11 load 5e-16 |
| fall_capacitance | 4 | 8.64 % | 12.93 % | 12.93 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 10.95 % | 27.98 % | 36.26 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.82e-11 load 5e-16 |
| leakage_power | 8 | 98.66 % | 196.41 % | 196.41 % | sky130_fd_sc_hd__buf_1 !A slew 0 load 0 |
| rise_capacitance | 4 | 17.35 % | 22.34 % | 22.34 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 17.24 % | 31.60 % | 35.68 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.82e-11 load 5e-16 |

![hd ss_n40C_1v44 plain](shipped_hd_ss_n40C_1v44_plain.png)

### hd ss_n40C_1v44 extracted

```
       error %       capacitance         cell_fall cell_leakage_power         cell_rise  fall_capacitance   fall_transition     leakage_power  rise_capacitance   rise_transition
           0-5                 0                12                 0                74                 0                72                 0                 3                52
          5-10                 3                25                 0                73                 0                16                 0                 1               100
         10-15                 1                95                 0                16                 3                57                 0                 0                18
         15-20                 0                48                 0                33                 0                51                 0                 0                26
         20-25                 0                11                 0                 0                 1                 0                 0                 0                 0
         25-50                 0                 5                 2                 0                 0                 0                 3                 0                 0
        50-100                 0                 0                 0                 0                 0                 0                 3                 0                 0
          >100                 0                 0                 1                 0                 0                 0                 2                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 807 | 8.71 % | 18.33 % | 196.41 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| capacitance | 4 | 8.48 % | 14.95 % | 14.95 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 13.00 % | 21.75 % | 27.05 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 5e-09 load 5e-16 |
| cell_leakage_power | 3 | 38.52 % | 196.41 % | 196.41 % | sky130_fd_sc_hd__buf_1 cell slew 0 load 0 |
| cell_rise | 196 | 6.28 % | 17.13 % | 19.38 % | sky130_fd_sc_hd__buf_1 A_to_X slew 5e-09 load 5e-16 |
| fall_capacitance | 4 | 13.68 % | 21.95 % | 21.95 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 11.94 % | 17.90 % | 18.49 % | sky130_fd_sc_hd__buf_1 A_to_X slew 6.3e-10 load 5.14e-14 |
| leakage_power | 8 | 98.98 % | 196.41 % | 196.41 % | sky130_fd_sc_hd__buf_1 !A slew 0 load 0 |
| rise_capacitance | 4 | 3.71 % | 8.77 % | 8.77 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 6.75 % | 16.14 % | 16.76 % | sky130_fd_sc_hd__buf_1 A_to_X slew 7.94e-11 load 2.03e-14 |

![hd ss_n40C_1v44 extracted](shipped_hd_ss_n40C_1v44_extracted.png)

### hdll ss_n40C_1v44 plain

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 1                 0                41                 3                11                 0                37
          5-10                 2                 2                 6                 1                14                 1                10
         10-15                 1                27                 2                 0                 4                 2                 5
         15-20                 0                31                 0                 0                41                 1                 0
         20-25                 0                13                38                 0                 4                 0                29
         25-50                 0                25                11                 0                24                 0                17
        50-100                 0                 0                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 404 | 16.84 % | 34.65 % | 39.55 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| capacitance | 4 | 6.54 % | 13.49 % | 13.49 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 98 | 17.15 % | 37.47 % | 39.55 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| cell_rise | 98 | 16.48 % | 29.66 % | 34.13 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| fall_capacitance | 4 | 0.94 % | 7.69 % | 7.69 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| fall_transition | 98 | 17.05 % | 35.41 % | 39.16 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.82e-11 load 5e-16 |
| rise_capacitance | 4 | 11.89 % | 18.65 % | 18.65 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| rise_transition | 98 | 13.66 % | 34.49 % | 35.72 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.82e-11 load 5e-16 |

![hdll ss_n40C_1v44 plain](shipped_hdll_ss_n40C_1v44_plain.png)

### hdll ss_n40C_1v44 extracted

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                16                34                 0                22                 0                24
          5-10                 0                11                44                 0                 7                 3                47
         10-15                 2                48                15                 0                13                 1                27
         15-20                 2                19                 5                 1                56                 0                 0
         20-25                 0                 3                 0                 2                 0                 0                 0
         25-50                 0                 1                 0                 1                 0                 0                 0
        50-100                 0                 0                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 404 | 9.86 % | 18.02 % | 27.43 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| capacitance | 4 | 14.71 % | 19.42 % | 19.42 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 98 | 12.28 % | 19.74 % | 26.43 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 5e-09 load 5e-16 |
| cell_rise | 98 | 7.90 % | 15.42 % | 17.51 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 5e-09 load 5e-16 |
| fall_capacitance | 4 | 21.81 % | 27.43 % | 27.43 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| fall_transition | 98 | 16.37 % | 18.33 % | 18.67 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 8.3e-14 |
| rise_capacitance | 4 | 8.40 % | 12.30 % | 12.30 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| rise_transition | 98 | 6.69 % | 10.85 % | 11.14 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.82e-11 load 1.51e-14 |

![hdll ss_n40C_1v44 extracted](shipped_hdll_ss_n40C_1v44_extracted.png)

### hd ff_100C_1v95 plain

```
       error %       capacitance         cell_fall cell_leakage_power         cell_rise  fall_capacitance   fall_transition     leakage_power  rise_capacitance   rise_transition
           0-5                 0                49                 0                21                 2               120                 0                 0                20
          5-10                 3                58                 0                16                 1                62                 0                 1                 9
         10-15                 0                17                 0                23                 0                14                 0                 2                17
         15-20                 0                14                 0                23                 1                 0                 0                 0                44
         20-25                 1                12                 0                35                 0                 0                 0                 1                21
         25-50                 0                21                 0                74                 0                 0                 0                 0                85
        50-100                 0                25                 3                 4                 0                 0                 8                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 807 | 11.81 % | 49.68 % | 95.82 % | sky130_fd_sc_hd__nor2_1 !A&!B slew 0 load 0 |
| capacitance | 4 | 8.90 % | 20.20 % | 20.20 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 8.81 % | 67.26 % | 77.48 % | sky130_fd_sc_hd__nor2_1 A_to_Y slew 2.82e-10 load 1.26e-15 |
| cell_leakage_power | 3 | 78.13 % | 84.49 % | 84.49 % | sky130_fd_sc_hd__inv_1 cell slew 0 load 0 |
| cell_rise | 196 | 21.90 % | 47.52 % | 70.67 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.5e-09 load 2.58e-14 |
| fall_capacitance | 4 | 5.08 % | 17.63 % | 17.63 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 3.80 % | 10.57 % | 11.77 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.5e-09 load 1.86e-13 |
| leakage_power | 8 | 78.13 % | 95.82 % | 95.82 % | sky130_fd_sc_hd__nor2_1 !A&!B slew 0 load 0 |
| rise_capacitance | 4 | 12.86 % | 22.58 % | 22.58 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 21.22 % | 42.91 % | 43.85 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 2.82e-10 load 2.49e-13 |

![hd ff_100C_1v95 plain](shipped_hd_ff_100C_1v95_plain.png)

### hd ff_100C_1v95 extracted

```
       error %       capacitance         cell_fall cell_leakage_power         cell_rise  fall_capacitance   fall_transition     leakage_power  rise_capacitance   rise_transition
           0-5                 0                17                 0                11                 0               104                 0                 3                 2
          5-10                 4                71                 0                13                 1                64                 0                 1                11
         10-15                 0                24                 0                11                 2                22                 0                 0                 9
         15-20                 0                21                 0                13                 1                 4                 0                 0                11
         20-25                 0                 9                 0                27                 0                 2                 0                 0                54
         25-50                 0                35                 0               113                 0                 0                 0                 0               107
        50-100                 0                19                 3                 8                 0                 0                 8                 0                 2
          >100                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 807 | 18.34 % | 49.97 % | 94.98 % | sky130_fd_sc_hd__nor2_1 !A&!B slew 0 load 0 |
| capacitance | 4 | 8.00 % | 9.88 % | 9.88 % | sky130_fd_sc_hd__nor2_1 B slew 0 load 0 |
| cell_fall | 196 | 11.01 % | 59.29 % | 66.57 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 6.51e-10 load 8.06e-15 |
| cell_leakage_power | 3 | 86.39 % | 88.54 % | 88.54 % | sky130_fd_sc_hd__buf_1 cell slew 0 load 0 |
| cell_rise | 196 | 28.74 % | 49.71 % | 78.20 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.5e-09 load 2.58e-14 |
| fall_capacitance | 4 | 11.42 % | 16.64 % | 16.64 % | sky130_fd_sc_hd__nor2_1 B slew 0 load 0 |
| fall_transition | 196 | 4.74 % | 13.58 % | 21.46 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1e-11 load 5e-16 |
| leakage_power | 8 | 87.29 % | 94.98 % | 94.98 % | sky130_fd_sc_hd__nor2_1 !A&!B slew 0 load 0 |
| rise_capacitance | 4 | 3.63 % | 6.08 % | 6.08 % | sky130_fd_sc_hd__inv_1 A slew 0 load 0 |
| rise_transition | 196 | 26.43 % | 43.64 % | 53.49 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |

![hd ff_100C_1v95 extracted](shipped_hd_ff_100C_1v95_extracted.png)

### hdll ff_100C_1v95 plain

```
       error %       capacitance         cell_fall cell_leakage_power         cell_rise  fall_capacitance   fall_transition     leakage_power  rise_capacitance   rise_transition
           0-5                 3                48                 0                18                 2                43                 0                 0                23
          5-10                 0                29                 0                13                 1                29                 0                 3                23
         10-15                 1                 7                 0                29                 1                24                 0                 0                20
         15-20                 0                 5                 0                25                 0                 2                 0                 1                21
         20-25                 0                 4                 0                 4                 0                 0                 0                 0                11
         25-50                 0                 5                 0                 9                 0                 0                 0                 0                 0
        50-100                 0                 0                 3                 0                 0                 0                 8                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 415 | 7.83 % | 27.74 % | 98.13 % | sky130_fd_sc_hdll__inv_1 A slew 0 load 0 |
| capacitance | 4 | 1.43 % | 14.90 % | 14.90 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 98 | 5.09 % | 26.45 % | 35.63 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1.5e-09 load 2.39e-14 |
| cell_leakage_power | 3 | 96.89 % | 97.63 % | 97.63 % | sky130_fd_sc_hdll__inv_1 cell slew 0 load 0 |
| cell_rise | 98 | 13.17 % | 27.97 % | 39.30 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.5e-09 load 2.03e-14 |
| fall_capacitance | 4 | 5.97 % | 11.34 % | 11.34 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| fall_transition | 98 | 5.47 % | 12.99 % | 16.47 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 2.31e-11 load 5e-16 |
| leakage_power | 8 | 96.24 % | 98.13 % | 98.13 % | sky130_fd_sc_hdll__inv_1 A slew 0 load 0 |
| rise_capacitance | 4 | 7.42 % | 18.18 % | 18.18 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| rise_transition | 98 | 12.04 % | 20.67 % | 20.97 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 6.51e-10 load 1.65e-13 |

![hdll ff_100C_1v95 plain](shipped_hdll_ff_100C_1v95_plain.png)

### hdll ff_100C_1v95 extracted

```
       error %       capacitance         cell_fall cell_leakage_power         cell_rise  fall_capacitance   fall_transition     leakage_power  rise_capacitance   rise_transition
           0-5                 0                11                 0                 1                 0                47                 0                 0                 5
          5-10                 0                17                 0                 2                 0                35                 0                 3                12
         10-15                 2                17                 0                 2                 0                10                 0                 1                12
         15-20                 2                16                 0                44                 2                 6                 0                 0                12
         20-25                 0                21                 0                28                 1                 0                 0                 0                57
         25-50                 0                16                 0                19                 1                 0                 0                 0                 0
        50-100                 0                 0                 3                 2                 0                 0                 8                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 415 | 17.43 % | 36.16 % | 98.21 % | sky130_fd_sc_hdll__nor2_1 !A&B slew 0 load 0 |
| capacitance | 4 | 14.43 % | 17.54 % | 17.54 % | sky130_fd_sc_hdll__nor2_1 B slew 0 load 0 |
| cell_fall | 98 | 15.78 % | 34.56 % | 37.91 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 2.82e-10 load 1.31e-15 |
| cell_leakage_power | 3 | 97.66 % | 97.75 % | 97.75 % | sky130_fd_sc_hdll__buf_1 cell slew 0 load 0 |
| cell_rise | 98 | 20.00 % | 43.26 % | 52.35 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 6.51e-10 load 3.18e-15 |
| fall_capacitance | 4 | 20.14 % | 27.71 % | 27.71 % | sky130_fd_sc_hdll__nor2_1 B slew 0 load 0 |
| fall_transition | 98 | 5.15 % | 15.89 % | 18.36 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| leakage_power | 8 | 97.75 % | 98.21 % | 98.21 % | sky130_fd_sc_hdll__nor2_1 !A&B slew 0 load 0 |
| rise_capacitance | 4 | 8.45 % | 10.34 % | 10.34 % | sky130_fd_sc_hdll__inv_1 A slew 0 load 0 |
| rise_transition | 98 | 20.41 % | 22.63 % | 24.70 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1e-11 load 5e-16 |

![hdll ff_100C_1v95 extracted](shipped_hdll_ff_100C_1v95_extracted.png)

## Layer 2: the new corner against direct transistor runs

On-grid (2 random index points per arc): the direct run must give the table's own value, worst <= 0.50 % (char's convergence tolerance). Off-grid (6 log-uniform points per arc, never within 1 % of an index): worst <= 5.00 % per point. Pin capacitance: the Liberty value against these runs' input charge, beyond the spread across the pin's sensitising states, <= 2.00 %; leakage per state <= 2.00 %.

### hd on-grid

```
       error %       capacitance         cell_fall         cell_rise        fall_power   fall_transition  input_fall_power  input_rise_power     leakage_power        rise_power   rise_transition
         0-0.1                 4                 8                 8                 7                 8                 4                 4                16                 8                 8
       0.1-0.2                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
       0.2-0.5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
         0.5-1                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           1-2                 0                 0                 0                 1                 0                 0                 0                 0                 0                 0
           2-5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
            >5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 76 | 0.00 % | 0.05 % | 1.72 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1.39e-09 load 1e-16 |
| capacitance | 4 | 0.00 % | 0.03 % | 0.03 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 8 | 0.00 % | 0.01 % | 0.01 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1.39e-09 load 1e-16 |
| cell_rise | 8 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__nor2_1 A_to_Y slew 0.00226 load 1.63e-14 |
| fall_power | 8 | 0.00 % | 1.72 % | 1.72 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1.39e-09 load 1e-16 |
| fall_transition | 8 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__nor2_1 A_to_Y slew 0.000293 load 6.97e-15 |
| input_fall_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__nor2_1 B when A slew 0.0174 load 0 |
| input_rise_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__nor2_1 B when A slew 0.0174 load 0 |
| leakage_power | 16 | 0.03 % | 0.05 % | 0.05 % | sky130_fd_sc_hd__nor2_1 !A&!B slew 0 load 0 |
| rise_power | 8 | 0.00 % | 0.04 % | 0.04 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1.39e-09 load 1e-16 |
| rise_transition | 8 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 0.00376 load 1.07e-14 |

![hd on-grid](ongrid_hd.png)

### hd off-grid

```
       error %       capacitance         cell_fall         cell_rise        fall_power   fall_transition  input_fall_power  input_rise_power     leakage_power        rise_power   rise_transition
         0-0.5                 4                23                21                22                24                 4                 4                48                24                24
         0.5-1                 0                 1                 1                 1                 0                 0                 0                 0                 0                 0
           1-2                 0                 0                 2                 0                 0                 0                 0                 0                 0                 0
           2-3                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           3-4                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           4-5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
          5-10                 0                 0                 0                 1                 0                 0                 0                 0                 0                 0
           >10                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 204 | 0.01 % | 0.26 % | 5.47 % | sky130_fd_sc_hd__nor2_1 A_to_Y slew 1.89e-09 load 1.57e-15 |
| capacitance | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 24 | 0.02 % | 0.26 % | 0.59 % | sky130_fd_sc_hd__buf_1 A_to_X slew 0.000734 load 1.97e-14 |
| cell_rise | 24 | 0.01 % | 1.17 % | 1.47 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.89e-09 load 1.57e-15 |
| fall_power | 24 | 0.00 % | 0.97 % | 5.47 % | sky130_fd_sc_hd__nor2_1 A_to_Y slew 1.89e-09 load 1.57e-15 |
| fall_transition | 24 | 0.01 % | 0.17 % | 0.26 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 0.00604 load 3.84e-16 |
| input_fall_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__nor2_1 B when A slew 8.64e-08 load 0 |
| input_rise_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__nor2_1 B when A slew 7.88e-10 load 0 |
| leakage_power | 48 | 0.02 % | 0.06 % | 0.08 % | sky130_fd_sc_hd__nor2_1 !A&!B slew 0 load 0 |
| rise_power | 24 | 0.00 % | 0.04 % | 0.12 % | sky130_fd_sc_hd__buf_1 A_to_X slew 0.000734 load 1.97e-14 |
| rise_transition | 24 | 0.00 % | 0.49 % | 0.50 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.89e-09 load 1.57e-15 |

![hd off-grid](offgrid_hd.png)

### hd timed path

inv_1 (fo3) -> nor2_1 -> buf_1 (fo2) -> inv_1 -> nor2_1 (fo2) -> buf_1 (input slew 3.232e-07 s, output load 2.777e-15 F, wires 50 ohm per branch and 0.5 fF per net in `chain.spef`)

| input edge | OpenSTA | OpenSTA after its SDF | ngspice | error |
|---|---|---|---|---|
| rise | 0.0059505 s | 0.0059505 s | 0.0063167 s | 5.80 % |
| fall | 0.0058003 s | 0.0058003 s | 0.0059762 s | 2.94 % |

Power of the same chain, input toggling once per 0.1189 s (OpenSTA: activity 1, duty 0.5): OpenSTA internal 3.192e-15 W, switching 2.681e-15 W, leakage 1.756e-14 W; energy per input cycle OpenSTA 5.5722e-15 J, ngspice 5.5962e-15 J: 0.43 %.

### hdll on-grid

```
       error %       capacitance         cell_fall         cell_rise        fall_power   fall_transition  input_fall_power  input_rise_power     leakage_power        rise_power   rise_transition
         0-0.1                 4                 8                 8                 8                 8                 3                 4                15                 8                 8
       0.1-0.2                 0                 0                 0                 0                 0                 1                 0                 1                 0                 0
       0.2-0.5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
         0.5-1                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           1-2                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           2-5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
            >5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 76 | 0.00 % | 0.08 % | 0.15 % | sky130_fd_sc_hdll__nor2_1 B when A slew 5.57e-07 load 0 |
| capacitance | 4 | 0.00 % | 0.01 % | 0.01 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 8 | 0.00 % | 0.02 % | 0.02 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 0.00102 load 1.12e-14 |
| cell_rise | 8 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__nor2_1 A_to_Y slew 0.00424 load 2.65e-14 |
| fall_power | 8 | 0.00 % | 0.03 % | 0.03 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 0.000347 load 3.1e-15 |
| fall_transition | 8 | 0.00 % | 0.01 % | 0.01 % | sky130_fd_sc_hdll__nor2_1 A_to_Y slew 0.00424 load 2.65e-14 |
| input_fall_power | 4 | 0.00 % | 0.15 % | 0.15 % | sky130_fd_sc_hdll__nor2_1 B when A slew 5.57e-07 load 0 |
| input_rise_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__nor2_1 B when A slew 0.0518 load 0 |
| leakage_power | 16 | 0.05 % | 0.12 % | 0.12 % | sky130_fd_sc_hdll__inv_1 !A slew 0 load 0 |
| rise_power | 8 | 0.00 % | 0.01 % | 0.01 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 0.000347 load 3.1e-15 |
| rise_transition | 8 | 0.00 % | 0.02 % | 0.02 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 0.0253 load 1e-16 |

![hdll on-grid](ongrid_hdll.png)

### hdll off-grid

```
       error %       capacitance         cell_fall         cell_rise        fall_power   fall_transition  input_fall_power  input_rise_power     leakage_power        rise_power   rise_transition
         0-0.5                 4                21                22                22                22                 4                 4                48                24                22
         0.5-1                 0                 3                 0                 0                 0                 0                 0                 0                 0                 0
           1-2                 0                 0                 2                 0                 2                 0                 0                 0                 0                 2
           2-3                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           3-4                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           4-5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
          5-10                 0                 0                 0                 2                 0                 0                 0                 0                 0                 0
           >10                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 204 | 0.02 % | 0.56 % | 7.75 % | sky130_fd_sc_hdll__nor2_1 A_to_Y slew 2.52e-09 load 1.62e-15 |
| capacitance | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 24 | 0.03 % | 0.57 % | 0.71 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.03e-10 load 1.05e-15 |
| cell_rise | 24 | 0.02 % | 1.60 % | 1.82 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.03e-10 load 1.05e-15 |
| fall_power | 24 | 0.00 % | 7.10 % | 7.75 % | sky130_fd_sc_hdll__nor2_1 A_to_Y slew 2.52e-09 load 1.62e-15 |
| fall_transition | 24 | 0.01 % | 1.10 % | 1.42 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.03e-10 load 1.05e-15 |
| input_fall_power | 4 | 0.16 % | 0.39 % | 0.39 % | sky130_fd_sc_hdll__nor2_1 A when B slew 9.44e-06 load 0 |
| input_rise_power | 4 | 0.02 % | 0.17 % | 0.17 % | sky130_fd_sc_hdll__nor2_1 B when A slew 1.4e-07 load 0 |
| leakage_power | 48 | 0.05 % | 0.11 % | 0.12 % | sky130_fd_sc_hdll__nor2_1 !A&B slew 0 load 0 |
| rise_power | 24 | 0.00 % | 0.06 % | 0.17 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 0.00186 load 2.09e-14 |
| rise_transition | 24 | 0.02 % | 1.10 % | 1.14 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.52e-09 load 1.62e-15 |

![hdll off-grid](offgrid_hdll.png)

### hdll timed path

inv_1 (fo3) -> nor2_1 -> buf_1 (fo2) -> inv_1 -> nor2_1 (fo2) -> buf_1 (input slew 5.575e-07 s, output load 2.998e-15 F, wires 50 ohm per branch and 0.5 fF per net in `chain.spef`)

| input edge | OpenSTA | OpenSTA after its SDF | ngspice | error |
|---|---|---|---|---|
| rise | 0.018729 s | 0.018729 s | 0.019973 s | 6.23 % |
| fall | 0.015633 s | 0.015633 s | 0.016697 s | 6.37 % |

Power of the same chain, input toggling once per 0.3742 s (OpenSTA: activity 1, duty 0.5): OpenSTA internal 7.162e-16 W, switching 6.434e-16 W, leakage 8.892e-15 W; energy per input cycle OpenSTA 7.672e-15 J, ngspice 7.7446e-15 J: 0.94 %.

## Layer 3: logical effort played back at held-out loads

Bound per arc and edge: worst <= 0.50 % + 2 x the fit's worst training residual (see docs/effort.md), from the same runs.

| library | cell | arc | edge | g | p | fit residual | held-out worst | bound |
|---|---|---|---|---|---|---|---|---|
| hd | sky130_fd_sc_hd__inv_1 | A_to_Y | rise | 0.73365 | 0.72744 | 0.18 % | 0.15 % | 0.87 % |
| hd | sky130_fd_sc_hd__inv_1 | A_to_Y | fall | 1.2663 | 1.3194 | 0.08 % | 0.07 % | 0.66 % |
| hd | sky130_fd_sc_hd__inv_1 | A_to_Y | average | 1 | 1.0234 | 0.12 % | 0.10 % | 0.73 % |
| hd | sky130_fd_sc_hd__nor2_1 | A_to_Y | rise | 0.99231 | 1.8241 | 0.43 % | 0.49 % | 1.37 % |
| hd | sky130_fd_sc_hd__nor2_1 | A_to_Y | fall | 1.2559 | 2.2203 | 0.15 % | 0.18 % | 0.80 % |
| hd | sky130_fd_sc_hd__nor2_1 | A_to_Y | average | 1.1241 | 2.0222 | 0.28 % | 0.32 % | 1.05 % |
| hd | sky130_fd_sc_hd__nor2_1 | B_to_Y | rise | 0.96658 | 1.2881 | 0.10 % | 0.08 % | 0.71 % |
| hd | sky130_fd_sc_hd__nor2_1 | B_to_Y | fall | 1.2532 | 1.6693 | 0.10 % | 0.07 % | 0.70 % |
| hd | sky130_fd_sc_hd__nor2_1 | B_to_Y | average | 1.1099 | 1.4787 | 0.10 % | 0.08 % | 0.70 % |
| hd | sky130_fd_sc_hd__buf_1 | A_to_X | rise | 0.69436 | 3.8842 | 1.95 % | 1.37 % | 4.39 % |
| hd | sky130_fd_sc_hd__buf_1 | A_to_X | fall | 1.2042 | 2.5033 | 5.27 % | 3.28 % | 11.03 % |
| hd | sky130_fd_sc_hd__buf_1 | A_to_X | average | 0.94648 | 3.2053 | 3.70 % | 2.44 % | 7.90 % |
| hdll | sky130_fd_sc_hdll__inv_1 | A_to_Y | rise | 0.93183 | 0.90563 | 0.12 % | 0.09 % | 0.73 % |
| hdll | sky130_fd_sc_hdll__inv_1 | A_to_Y | fall | 1.0682 | 1.0485 | 0.10 % | 0.07 % | 0.69 % |
| hdll | sky130_fd_sc_hdll__inv_1 | A_to_Y | average | 1 | 0.97707 | 0.11 % | 0.08 % | 0.71 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | A_to_Y | rise | 1.4041 | 2.5423 | 0.53 % | 0.55 % | 1.56 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | A_to_Y | fall | 1.0438 | 1.6248 | 0.30 % | 0.27 % | 1.09 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | A_to_Y | average | 1.224 | 2.0834 | 0.43 % | 0.43 % | 1.36 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | B_to_Y | rise | 1.399 | 1.8443 | 0.06 % | 0.04 % | 0.61 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | B_to_Y | fall | 1.0395 | 1.2881 | 0.11 % | 0.08 % | 0.73 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | B_to_Y | average | 1.2193 | 1.5662 | 0.08 % | 0.05 % | 0.66 % |
| hdll | sky130_fd_sc_hdll__buf_1 | A_to_X | rise | 0.9638 | 3.8258 | 1.64 % | 0.87 % | 3.79 % |
| hdll | sky130_fd_sc_hdll__buf_1 | A_to_X | fall | 1.1365 | 3.2174 | 2.66 % | 1.44 % | 5.82 % |
| hdll | sky130_fd_sc_hdll__buf_1 | A_to_X | average | 1.0499 | 3.5227 | 2.16 % | 1.17 % | 4.82 % |

## Checks

| check | bound | value | result |
|---|---|---|---|
| layer 1 hd tt_025C_1v80 plain capacitance | median <= 25.00 % | 12.22 % | pass |
| layer 1 hd tt_025C_1v80 plain cell_fall | median <= 25.00 % | 5.41 % | pass |
| layer 1 hd tt_025C_1v80 plain cell_leakage_power | median <= 25.00 % | 72.96 % | unmet (U33) |
| layer 1 hd tt_025C_1v80 plain cell_rise | median <= 25.00 % | 4.67 % | pass |
| layer 1 hd tt_025C_1v80 plain fall_capacitance | median <= 25.00 % | 7.51 % | pass |
| layer 1 hd tt_025C_1v80 plain fall_transition | median <= 25.00 % | 2.77 % | pass |
| layer 1 hd tt_025C_1v80 plain leakage_power | median <= 25.00 % | 81.62 % | unmet (U33) |
| layer 1 hd tt_025C_1v80 plain rise_capacitance | median <= 25.00 % | 16.62 % | pass |
| layer 1 hd tt_025C_1v80 plain rise_transition | median <= 25.00 % | 6.91 % | pass |
| OpenSTA reads obleff_hd_tt_25C_1.800v_jct.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hd_tt_25C_1.800v_jct.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hd tt_025C_1v80 extracted capacitance | median <= 10.00 % | 6.69 % | pass |
| layer 1 hd tt_025C_1v80 extracted cell_fall | median <= 10.00 % | 4.37 % | pass |
| layer 1 hd tt_025C_1v80 extracted cell_leakage_power | median <= 10.00 % | 72.92 % | unmet (U34) |
| layer 1 hd tt_025C_1v80 extracted cell_rise | median <= 10.00 % | 8.97 % | pass |
| layer 1 hd tt_025C_1v80 extracted fall_capacitance | median <= 10.00 % + 1 x the shipped tables' median (rise - fall)/fall split = 18.73 % | 11.14 % | pass |
| layer 1 hd tt_025C_1v80 extracted fall_transition | median <= 10.00 % | 2.45 % | pass |
| layer 1 hd tt_025C_1v80 extracted leakage_power | median <= 10.00 % | 82.97 % | unmet (U34) |
| layer 1 hd tt_025C_1v80 extracted rise_capacitance | median <= 10.00 % | 1.63 % | pass |
| layer 1 hd tt_025C_1v80 extracted rise_transition | median <= 10.00 % | 11.38 % | unmet (U2) |
| layer 1 hdll tt_025C_1v80 plain capacitance | median <= 25.00 % | 4.59 % | pass |
| layer 1 hdll tt_025C_1v80 plain cell_fall | median <= 25.00 % | 3.80 % | pass |
| layer 1 hdll tt_025C_1v80 plain cell_leakage_power | median <= 25.00 % | 67.45 % | unmet (U33) |
| layer 1 hdll tt_025C_1v80 plain cell_rise | median <= 25.00 % | 3.87 % | pass |
| layer 1 hdll tt_025C_1v80 plain fall_capacitance | median <= 25.00 % | 2.97 % | pass |
| layer 1 hdll tt_025C_1v80 plain fall_transition | median <= 25.00 % | 3.86 % | pass |
| layer 1 hdll tt_025C_1v80 plain leakage_power | median <= 25.00 % | 78.02 % | unmet (U33) |
| layer 1 hdll tt_025C_1v80 plain rise_capacitance | median <= 25.00 % | 10.80 % | pass |
| layer 1 hdll tt_025C_1v80 plain rise_transition | median <= 25.00 % | 4.71 % | pass |
| OpenSTA reads obleff_hdll_tt_25C_1.800v_jct.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_tt_25C_1.800v_jct.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hd ss_n40C_1v44 plain capacitance | median <= 25.00 % | 13.21 % | pass |
| layer 1 hd ss_n40C_1v44 plain cell_fall | median <= 25.00 % | 14.12 % | pass |
| layer 1 hd ss_n40C_1v44 plain cell_leakage_power | median <= 25.00 % | 38.52 % | unmet (U33) |
| layer 1 hd ss_n40C_1v44 plain cell_rise | median <= 25.00 % | 14.25 % | pass |
| layer 1 hd ss_n40C_1v44 plain fall_capacitance | median <= 25.00 % | 8.64 % | pass |
| layer 1 hd ss_n40C_1v44 plain fall_transition | median <= 25.00 % | 10.95 % | pass |
| layer 1 hd ss_n40C_1v44 plain leakage_power | median <= 25.00 % | 98.66 % | unmet (U33) |
| layer 1 hd ss_n40C_1v44 plain rise_capacitance | median <= 25.00 % | 17.35 % | pass |
| layer 1 hd ss_n40C_1v44 plain rise_transition | median <= 25.00 % | 17.24 % | pass |
| OpenSTA reads obleff_hd_ss_-40C_1.440v_jct.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hd_ss_-40C_1.440v_jct.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hd ss_n40C_1v44 extracted capacitance | median <= 10.00 % | 8.48 % | pass |
| layer 1 hd ss_n40C_1v44 extracted cell_fall | median <= 10.00 % | 13.00 % | unmet (U3) |
| layer 1 hd ss_n40C_1v44 extracted cell_leakage_power | median <= 10.00 % | 38.52 % | unmet (U34) |
| layer 1 hd ss_n40C_1v44 extracted cell_rise | median <= 10.00 % | 6.28 % | pass |
| layer 1 hd ss_n40C_1v44 extracted fall_capacitance | median <= 10.00 % + 1 x the shipped tables' median (rise - fall)/fall split = 21.30 % | 13.68 % | pass |
| layer 1 hd ss_n40C_1v44 extracted fall_transition | median <= 10.00 % | 11.94 % | unmet (U3) |
| layer 1 hd ss_n40C_1v44 extracted leakage_power | median <= 10.00 % | 98.98 % | unmet (U34) |
| layer 1 hd ss_n40C_1v44 extracted rise_capacitance | median <= 10.00 % | 3.71 % | pass |
| layer 1 hd ss_n40C_1v44 extracted rise_transition | median <= 10.00 % | 6.75 % | pass |
| layer 1 hdll ss_n40C_1v44 plain leakage_power: a reference | every sample cell has leakage_power states in the kit's table | none for 3 of 3 (inv_1, nor2_1, buf_1; /opt/pdk/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) | unmet (U35) |
| layer 1 hdll ss_n40C_1v44 plain capacitance | median <= 25.00 % | 6.54 % | pass |
| layer 1 hdll ss_n40C_1v44 plain cell_fall | median <= 25.00 % | 17.15 % | pass |
| layer 1 hdll ss_n40C_1v44 plain cell_rise | median <= 25.00 % | 16.48 % | pass |
| layer 1 hdll ss_n40C_1v44 plain fall_capacitance | median <= 25.00 % | 0.94 % | pass |
| layer 1 hdll ss_n40C_1v44 plain fall_transition | median <= 25.00 % | 17.05 % | pass |
| layer 1 hdll ss_n40C_1v44 plain rise_capacitance | median <= 25.00 % | 11.89 % | pass |
| layer 1 hdll ss_n40C_1v44 plain rise_transition | median <= 25.00 % | 13.66 % | pass |
| OpenSTA reads obleff_hdll_ss_-40C_1.440v_jct.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_ss_-40C_1.440v_jct.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hdll ss_n40C_1v44 extracted leakage_power: a reference | every sample cell has leakage_power states in the kit's table | none for 3 of 3 (inv_1, nor2_1, buf_1; /opt/pdk/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) | unmet (U35) |
| layer 1 hd ff_100C_1v95 plain capacitance | median <= 25.00 % | 8.90 % | pass |
| layer 1 hd ff_100C_1v95 plain cell_fall | median <= 25.00 % | 8.81 % | pass |
| layer 1 hd ff_100C_1v95 plain cell_leakage_power | median <= 25.00 % | 78.13 % | unmet (U33) |
| layer 1 hd ff_100C_1v95 plain cell_rise | median <= 25.00 % | 21.90 % | pass |
| layer 1 hd ff_100C_1v95 plain fall_capacitance | median <= 25.00 % | 5.08 % | pass |
| layer 1 hd ff_100C_1v95 plain fall_transition | median <= 25.00 % | 3.80 % | pass |
| layer 1 hd ff_100C_1v95 plain leakage_power | median <= 25.00 % | 78.13 % | unmet (U33) |
| layer 1 hd ff_100C_1v95 plain rise_capacitance | median <= 25.00 % | 12.86 % | pass |
| layer 1 hd ff_100C_1v95 plain rise_transition | median <= 25.00 % | 21.22 % | pass |
| OpenSTA reads obleff_hd_ff_100C_1.950v_jct.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hd_ff_100C_1.950v_jct.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hd ff_100C_1v95 extracted capacitance | median <= 10.00 % | 8.00 % | pass |
| layer 1 hd ff_100C_1v95 extracted cell_fall | median <= 10.00 % | 11.01 % | unmet (U3) |
| layer 1 hd ff_100C_1v95 extracted cell_leakage_power | median <= 10.00 % | 86.39 % | unmet (U34) |
| layer 1 hd ff_100C_1v95 extracted cell_rise | median <= 10.00 % | 28.74 % | unmet (U1) |
| layer 1 hd ff_100C_1v95 extracted fall_capacitance | median <= 10.00 % + 1 x the shipped tables' median (rise - fall)/fall split = 16.62 % | 11.42 % | pass |
| layer 1 hd ff_100C_1v95 extracted fall_transition | median <= 10.00 % | 4.74 % | pass |
| layer 1 hd ff_100C_1v95 extracted leakage_power | median <= 10.00 % | 87.29 % | unmet (U34) |
| layer 1 hd ff_100C_1v95 extracted rise_capacitance | median <= 10.00 % | 3.63 % | pass |
| layer 1 hd ff_100C_1v95 extracted rise_transition | median <= 10.00 % | 26.43 % | unmet (U2) |
| layer 1 hdll ff_100C_1v95 plain capacitance | median <= 25.00 % | 1.43 % | pass |
| layer 1 hdll ff_100C_1v95 plain cell_fall | median <= 25.00 % | 5.09 % | pass |
| layer 1 hdll ff_100C_1v95 plain cell_leakage_power | median <= 25.00 % | 96.89 % | unmet (U33) |
| layer 1 hdll ff_100C_1v95 plain cell_rise | median <= 25.00 % | 13.17 % | pass |
| layer 1 hdll ff_100C_1v95 plain fall_capacitance | median <= 25.00 % | 5.97 % | pass |
| layer 1 hdll ff_100C_1v95 plain fall_transition | median <= 25.00 % | 5.47 % | pass |
| layer 1 hdll ff_100C_1v95 plain leakage_power | median <= 25.00 % | 96.24 % | unmet (U33) |
| layer 1 hdll ff_100C_1v95 plain rise_capacitance | median <= 25.00 % | 7.42 % | pass |
| layer 1 hdll ff_100C_1v95 plain rise_transition | median <= 25.00 % | 12.04 % | pass |
| OpenSTA reads obleff_hdll_ff_100C_1.950v_jct.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_ff_100C_1.950v_jct.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 2 hd on-grid capacitance | worst <= 2.00 % | 0.03 % (sky130_fd_sc_hd__buf_1 A) | pass |
| layer 2 hd on-grid cell_fall | worst <= 0.50 % | 0.01 % (sky130_fd_sc_hd__inv_1 A_to_Y) | pass |
| layer 2 hd on-grid cell_rise | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hd__nor2_1 A_to_Y) | pass |
| layer 2 hd on-grid fall_power | worst <= 0.50 % | 1.72 % (sky130_fd_sc_hd__inv_1 A_to_Y) | unmet (U37) |
| layer 2 hd on-grid fall_transition | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hd__nor2_1 A_to_Y) | pass |
| layer 2 hd on-grid input_fall_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hd__nor2_1 B when A) | pass |
| layer 2 hd on-grid input_rise_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hd__nor2_1 B when A) | pass |
| layer 2 hd on-grid leakage_power | worst <= 2.00 % | 0.05 % (sky130_fd_sc_hd__nor2_1 !A&!B) | pass |
| layer 2 hd on-grid rise_power | worst <= 0.50 % | 0.04 % (sky130_fd_sc_hd__inv_1 A_to_Y) | pass |
| layer 2 hd on-grid rise_transition | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hd__inv_1 A_to_Y) | pass |
| layer 2 hd off-grid capacitance | worst <= 2.00 % | 0.00 % (sky130_fd_sc_hd__buf_1 A) | pass |
| layer 2 hd off-grid cell_fall | worst <= 5.00 % | 0.59 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd off-grid cell_rise | worst <= 5.00 % | 1.47 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd off-grid fall_power | worst <= 5.00 % | 5.47 % (sky130_fd_sc_hd__nor2_1 A_to_Y) | unmet (U37) |
| layer 2 hd off-grid fall_transition | worst <= 5.00 % | 0.26 % (sky130_fd_sc_hd__nor2_1 B_to_Y) | pass |
| layer 2 hd off-grid input_fall_power | worst <= 5.00 % | 0.00 % (sky130_fd_sc_hd__nor2_1 B when A) | pass |
| layer 2 hd off-grid input_rise_power | worst <= 5.00 % | 0.00 % (sky130_fd_sc_hd__nor2_1 B when A) | pass |
| layer 2 hd off-grid leakage_power | worst <= 2.00 % | 0.08 % (sky130_fd_sc_hd__nor2_1 !A&!B) | pass |
| layer 2 hd off-grid rise_power | worst <= 5.00 % | 0.12 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd off-grid rise_transition | worst <= 5.00 % | 0.50 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| OpenSTA reads obleff_hd_tt_25C_0.190v_jct.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hd_tt_25C_0.190v_jct.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 2 hd timed path, input rising | value <= 10.00 % | 5.80 % | pass |
| layer 2 hd timed path, input falling | value <= 10.00 % | 2.94 % | pass |
| layer 2 hd path after OpenSTA's own SDF | value <= 0.10 % | 0.00 % | pass |
| layer 2 hd chain power (OpenSTA report_power against ngspice) | value <= 5.00 % | 0.43 % | pass |
| OpenSTA reads obleff_hd_tt_25C_0.190v_jct.lib, chain.spef and chain.sdf | exit 0, no line starting with Warning or Error | none | pass |
| layer 2 hdll on-grid capacitance | worst <= 2.00 % | 0.01 % (sky130_fd_sc_hdll__buf_1 A) | pass |
| layer 2 hdll on-grid cell_fall | worst <= 0.50 % | 0.02 % (sky130_fd_sc_hdll__inv_1 A_to_Y) | pass |
| layer 2 hdll on-grid cell_rise | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hdll__nor2_1 A_to_Y) | pass |
| layer 2 hdll on-grid fall_power | worst <= 0.50 % | 0.03 % (sky130_fd_sc_hdll__inv_1 A_to_Y) | pass |
| layer 2 hdll on-grid fall_transition | worst <= 0.50 % | 0.01 % (sky130_fd_sc_hdll__nor2_1 A_to_Y) | pass |
| layer 2 hdll on-grid input_fall_power | worst <= 0.50 % | 0.15 % (sky130_fd_sc_hdll__nor2_1 B when A) | pass |
| layer 2 hdll on-grid input_rise_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hdll__nor2_1 B when A) | pass |
| layer 2 hdll on-grid leakage_power | worst <= 2.00 % | 0.12 % (sky130_fd_sc_hdll__inv_1 !A) | pass |
| layer 2 hdll on-grid rise_power | worst <= 0.50 % | 0.01 % (sky130_fd_sc_hdll__inv_1 A_to_Y) | pass |
| layer 2 hdll on-grid rise_transition | worst <= 0.50 % | 0.02 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll off-grid capacitance | worst <= 2.00 % | 0.00 % (sky130_fd_sc_hdll__buf_1 A) | pass |
| layer 2 hdll off-grid cell_fall | worst <= 5.00 % | 0.71 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll off-grid cell_rise | worst <= 5.00 % | 1.82 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll off-grid fall_power | worst <= 5.00 % | 7.75 % (sky130_fd_sc_hdll__nor2_1 A_to_Y) | unmet (U37) |
| layer 2 hdll off-grid fall_transition | worst <= 5.00 % | 1.42 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll off-grid input_fall_power | worst <= 5.00 % | 0.39 % (sky130_fd_sc_hdll__nor2_1 A when B) | pass |
| layer 2 hdll off-grid input_rise_power | worst <= 5.00 % | 0.17 % (sky130_fd_sc_hdll__nor2_1 B when A) | pass |
| layer 2 hdll off-grid leakage_power | worst <= 2.00 % | 0.12 % (sky130_fd_sc_hdll__nor2_1 !A&B) | pass |
| layer 2 hdll off-grid rise_power | worst <= 5.00 % | 0.17 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll off-grid rise_transition | worst <= 5.00 % | 1.14 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| OpenSTA reads obleff_hdll_tt_25C_0.160v_jct.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_tt_25C_0.160v_jct.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 2 hdll timed path, input rising | value <= 10.00 % | 6.23 % | pass |
| layer 2 hdll timed path, input falling | value <= 10.00 % | 6.37 % | pass |
| layer 2 hdll path after OpenSTA's own SDF | value <= 0.10 % | 0.00 % | pass |
| layer 2 hdll chain power (OpenSTA report_power against ngspice) | value <= 5.00 % | 0.94 % | pass |
| OpenSTA reads obleff_hdll_tt_25C_0.160v_jct.lib, chain.spef and chain.sdf | exit 0, no line starting with Warning or Error | none | pass |
| layer 3 hd sky130_fd_sc_hd__inv_1 A_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.87 % | 0.15 % | pass |
| layer 3 hd sky130_fd_sc_hd__inv_1 A_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.66 % | 0.07 % | pass |
| layer 3 hd sky130_fd_sc_hd__inv_1 A_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.73 % | 0.10 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 A_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 1.37 % | 0.49 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 A_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.80 % | 0.18 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 A_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 1.05 % | 0.32 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 B_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.71 % | 0.08 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 B_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.70 % | 0.07 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 B_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.70 % | 0.08 % | pass |
| layer 3 hd sky130_fd_sc_hd__buf_1 A_to_X rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 4.39 % | 1.37 % | pass |
| layer 3 hd sky130_fd_sc_hd__buf_1 A_to_X fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 11.03 % | 3.28 % | pass |
| layer 3 hd sky130_fd_sc_hd__buf_1 A_to_X average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 7.90 % | 2.44 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__inv_1 A_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.73 % | 0.09 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__inv_1 A_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.69 % | 0.07 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__inv_1 A_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.71 % | 0.08 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 A_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 1.56 % | 0.55 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 A_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 1.09 % | 0.27 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 A_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 1.36 % | 0.43 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 B_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.61 % | 0.04 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 B_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.73 % | 0.08 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 B_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.66 % | 0.05 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__buf_1 A_to_X rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 3.79 % | 0.87 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__buf_1 A_to_X fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 5.82 % | 1.44 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__buf_1 A_to_X average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 4.82 % | 1.17 % | pass |

## Planted faults (each on a copy; caught = a value outside its bound)

| fault | caught when | value | caught |
|---|---|---|---|
| rise and fall swapped on sky130_fd_sc_hdll__nor2_1 A_to_Y | outside <= 0.50 % | 64.72 % (on-grid delay error, tables read as STA reads them) | yes |
| timing_sense flipped on sky130_fd_sc_hdll__nor2_1 A_to_Y | outside <= 0.50 % | 64.72 % (on-grid delay error, tables read as STA reads them) | yes |
| capacitive_load_unit pf -> ff (every capacitance 1000x off) on sky130_fd_sc_hdll__inv_1 | outside <= 2.00 % | 99.90 % (layer 2 pin capacitance) | yes |
| length doubled: sky130_fd_sc_hdll__nor2_1 MMN0 (sky130_fd_pr__nfet_01v8) l=0.300000 | outside <= 0.50 % | 461.36 % (layer 2 on-grid) | yes |
| Cin of sky130_fd_sc_hdll__nor2_1 pin A taken from sky130_fd_sc_hd__nor2_1 | outside <= 2.00 % | 7.14 % (effort's pin check) | yes |
| MEP energy integral over half the cycle (sky130_fd_sc_hdll__inv_1) | outside 0.850..1.400 | -0.004 (Edyn/(C.VDD^2)) | yes |
| stress dropped: sky130_fd_sc_hdll__nor2_1 MMP0 (sky130_fd_pr__pfet_01v8_hvt) sa=0.265 sb=0.265 -> 0 | outside <= 10.00 % | 19.18 % (resting output 0.03069 V against its rail 0 V) | yes |

## Bounds

The one table every check above reads (src/verify/bounds.cpp).

| bound | figure | kinds | limit | basis |
|---|---|---|---|---|
| shipped_median_plain | layer 1: our tables at the shipped index points against the shipped tables, kit's plain netlists | delay, transition, capacitance, leakage | median <= 25.00 % | the issues: plain netlists carry no wiring and no junction capacitance |
| shipped_median_extracted | layer 1: hd cells re-extracted with Magic against the shipped tables, raw | delay, transition, capacitance, leakage | median <= 10.00 % | the issues; nothing divided out: the drive offset (ours / shipped slope of delay against load, from device models the kit does not ship) is reported beside (docs/extraction.md); hdll extracted reported |
| shipped_median_extracted_fall_capacitance | layer 1: extracted fall_capacitance against the shipped | capacitance | median <= 10.00 % + 1 x the shipped tables' median (rise - fall)/fall split | our rise and fall capacitances are the charges of settled edges, equal by charge conservation; the shipped fall is below the shipped rise by that split |
| on_grid | layer 2: a direct run at an index point against the table's own value | delay, transition, energy | worst <= 0.50 % | = char's convergence tolerance (char/characterize.hpp): a rerun of an index point must reproduce it |
| off_grid | layer 2: a direct run off the index points against the table's interpolation | delay, transition, energy | worst <= 5.00 % | the issue; the grid targets 2 % at its midpoints |
| pin_capacitance | Liberty capacitance against the input charge of direct runs, beyond the spread across sensitising states | capacitance | worst <= 2.00 % | measured <= 0.13 % at 1.8 V (docs/effort.md) |
| leakage | leakage_power per state against the DC points of direct runs | leakage | worst <= 2.00 % | the power issue |
| path | a timed path, OpenSTA against one ngspice run of the same chain, per input edge | path | value <= 10.00 % | the issue |
| sdf | the timed path after OpenSTA writes its SDF and reads it back | path | value <= 0.10 % | the SDF is written with 6 digits |
| chain_power | OpenSTA report_power of the timed chain against the supply energy of one ngspice run | energy | value <= 5.00 % | the off-grid bound of the tables STA reads (measured 0.15 % hd, 0.14 % hdll at 1.8 V) |
| charge_ratio | MEP bench: Edyn / (C VDD^2) over one full output cycle | ratio | value 0.850..1.400 | docs/mep.md: measured 0.976..1.265; below 0.85 charge is missing (a window that misses an edge), above 1.40 the integral counts what is not switching |
| effort_playback | logical effort tau (g h + p) at held-out loads against direct runs, per arc and edge | delay | worst <= 0.50 % + 2 x the fit's worst training residual | a held-out h lies between training loads and d(h) is smooth and of one curvature over 1..8, so the line misses it by about the worst miss at the training loads beside it; twice that where the residual changes sign between them; plus the 0.5 % each simulated delay is converged to (docs/effort.md) |
| effort_textbook | g of a single-stage arc, per edge against inv_1's, over the textbook's from the cell's own devices | ratio | value 0.95 x 1/n (n devices in the stack)..1.050 | an n-device stack is n x one device's resistance only while its devices are linear; velocity-saturated ones share VDS and the stack is no slower than one device: 1/n..1, 5 % either side for what the resistor picture leaves out (diffusion capacitance, slew); enforced from 1.2 V (the picture holds above threshold) |
| logic_level | a resting output's distance from its rail, as a fraction of VDD | level | value <= 10.00 % | char/levels.hpp: the one criterion mep's floor and char's resting levels share |
| verdict_band | compare: abs(EDP ratio - 1) within which the answer is either library | ratio | value <= 5.00 % | closer than 5 % the twins' energy-delay products do not decide |

Run: 917 s wall on 8 jobs.
