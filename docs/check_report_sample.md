<!-- The report `obleff check` wrote in the landing check of `.ci/run` (fresh clone of commit e89749c, 6 cores (taskset 2-7), empty HOME, 2026-12-18, session 10: issue 30, nothing excused but data/unproven.md; the check's layer-2 timing on its own netlists and decks; each edge's energy over a settled window; ctest 169/169, the check 1690 s; its PNG histograms are not committed). -->
# obleff check

Devices: combined models (libs.tech/combined), layout stress (sa/sb/sd) on every device, junctions (ad/as/pd/ps) on every device (extracted: the layout's; plain: the kit's schematic convention, 0.29 um of diffusion each side). Not proven: `data/unproven.md` (37 rows: a check a row names by its text is a listed miss, not a failure, and `char` refuses its configuration; any other check outside its bound fails).

New corner: process tt, temperature 25 C, netlists plain; VDD hd 0.19 V, hdll 0.16 V. Thresholds from each library's shipped header (slew 20-80 %, delay 50 %, derate 1). Sample: `tests/cases/check_sample.txt`; grid target 4.00 %.

## The minimum-energy bench

Edyn / (C VDD^2) of `obleff mep`'s inverter over every switching supply of its sweep (C by an AC probe at the output): 0.850..1.400.

| library | supplies | least | at | greatest | at |
|---|---|---|---|---|---|
| hd | 23 | 1.129 | 0.45 V | 1.241 | 0.29 V |
| hdll | 23 | 1.153 | 0.45 V | 1.215 | 0.1933 V |

## Layer 1: shipped corners against the shipped tables

Bounds on the raw medians: <= 25.00 % per table kind (delay, transition, pin capacitance, leakage_power per state, cell_leakage_power) with the kit's plain netlists (they carry no wiring capacitance); <= 10.00 % for cells re-extracted from their layouts with Magic, hd and hdll alike, three-state tables included. Errors relative to the shipped value, delays with a floor of 0.1 x the input slew; nothing divided out. Our tables are simulated at the shipped tables' own index points (`char --index-from`), so nothing is interpolated. Every median and drive offset below is also a row of `layer1.csv`.

### Plain and extracted side by side (medians; worst in brackets)

| library | corner | kind | plain | extracted |
|---|---|---|---|---|
| hd | tt_025C_1v80 | all | 4.66 % (793.90 %) | 6.68 % (791.31 %) |
| hd | tt_025C_1v80 | capacitance | 12.15 % (20.96 %) | 6.69 % (7.03 %) |
| hd | tt_025C_1v80 | cell_fall | 5.41 % (28.77 %) | 4.37 % (17.90 %) |
| hd | tt_025C_1v80 | cell_leakage_power | 72.96 % (135.54 %) | 72.92 % (131.81 %) |
| hd | tt_025C_1v80 | cell_rise | 4.67 % (15.79 %) | 8.97 % (20.70 %) |
| hd | tt_025C_1v80 | fall_capacitance | 7.51 % (17.51 %) | 11.14 % (14.16 %) |
| hd | tt_025C_1v80 | fall_transition | 2.77 % (17.18 %) | 2.45 % (10.78 %) |
| hd | tt_025C_1v80 | leakage_power | 81.62 % (793.90 %) | 82.97 % (791.31 %) |
| hd | tt_025C_1v80 | rise_capacitance | 16.50 % (24.14 %) | 1.63 % (2.60 %) |
| hd | tt_025C_1v80 | rise_transition | 6.91 % (13.93 %) | 11.38 % (22.20 %) |
| hdll | tt_025C_1v80 | all | 3.31 % (532.47 %) | 7.60 % (527.82 %) |
| hdll | tt_025C_1v80 | capacitance | 4.52 % (15.63 %) | 12.67 % (14.87 %) |
| hdll | tt_025C_1v80 | cell_fall | 6.78 % (38.55 %) | 6.68 % (19.06 %) |
| hdll | tt_025C_1v80 | cell_leakage_power | 67.45 % (80.52 %) | 67.27 % (82.41 %) |
| hdll | tt_025C_1v80 | cell_rise | 2.89 % (15.77 %) | 9.66 % (18.75 %) |
| hdll | tt_025C_1v80 | fall_capacitance | 2.97 % (11.06 %) | 18.89 % (24.95 %) |
| hdll | tt_025C_1v80 | fall_transition | 3.73 % (20.92 %) | 2.07 % (10.98 %) |
| hdll | tt_025C_1v80 | leakage_power | 78.02 % (532.47 %) | 74.40 % (527.82 %) |
| hdll | tt_025C_1v80 | rise_capacitance | 10.67 % (19.72 %) | 6.56 % (7.33 %) |
| hdll | tt_025C_1v80 | rise_transition | 2.50 % (17.05 %) | 10.42 % (15.95 %) |
| hd | ss_n40C_1v44 | all | 14.15 % (196.41 %) | 8.71 % (196.41 %) |
| hd | ss_n40C_1v44 | capacitance | 13.13 % (17.93 %) | 8.48 % (14.95 %) |
| hd | ss_n40C_1v44 | cell_fall | 14.12 % (40.75 %) | 13.00 % (27.05 %) |
| hd | ss_n40C_1v44 | cell_leakage_power | 38.52 % (196.41 %) | 38.52 % (196.41 %) |
| hd | ss_n40C_1v44 | cell_rise | 14.25 % (35.55 %) | 6.28 % (19.38 %) |
| hd | ss_n40C_1v44 | fall_capacitance | 8.64 % (12.93 %) | 13.68 % (21.95 %) |
| hd | ss_n40C_1v44 | fall_transition | 10.95 % (36.26 %) | 11.94 % (18.49 %) |
| hd | ss_n40C_1v44 | leakage_power | 98.66 % (196.41 %) | 98.98 % (196.41 %) |
| hd | ss_n40C_1v44 | rise_capacitance | 17.19 % (22.34 %) | 3.71 % (8.77 %) |
| hd | ss_n40C_1v44 | rise_transition | 17.24 % (35.68 %) | 6.75 % (16.76 %) |
| hdll | ss_n40C_1v44 | all | 12.53 % (39.55 %) | 7.14 % (27.44 %) |
| hdll | ss_n40C_1v44 | capacitance | 6.45 % (13.49 %) | 14.71 % (19.42 %) |
| hdll | ss_n40C_1v44 | cell_fall | 12.30 % (39.55 %) | 11.55 % (26.43 %) |
| hdll | ss_n40C_1v44 | cell_rise | 12.68 % (34.13 %) | 3.34 % (17.51 %) |
| hdll | ss_n40C_1v44 | fall_capacitance | 0.94 % (7.69 %) | 21.81 % (27.44 %) |
| hdll | ss_n40C_1v44 | fall_transition | 8.66 % (39.16 %) | 9.35 % (18.67 %) |
| hdll | ss_n40C_1v44 | rise_capacitance | 11.72 % (18.65 %) | 8.40 % (12.30 %) |
| hdll | ss_n40C_1v44 | rise_transition | 15.44 % (35.72 %) | 4.83 % (11.14 %) |
| hd | ff_100C_1v95 | all | 11.81 % (95.82 %) | 18.34 % (94.98 %) |
| hd | ff_100C_1v95 | capacitance | 8.87 % (20.20 %) | 8.03 % (9.88 %) |
| hd | ff_100C_1v95 | cell_fall | 8.81 % (77.48 %) | 11.01 % (66.57 %) |
| hd | ff_100C_1v95 | cell_leakage_power | 78.13 % (84.49 %) | 86.39 % (88.54 %) |
| hd | ff_100C_1v95 | cell_rise | 21.90 % (70.67 %) | 28.74 % (78.20 %) |
| hd | ff_100C_1v95 | fall_capacitance | 5.08 % (17.63 %) | 11.42 % (16.64 %) |
| hd | ff_100C_1v95 | fall_transition | 3.80 % (11.77 %) | 4.74 % (21.46 %) |
| hd | ff_100C_1v95 | leakage_power | 78.13 % (95.82 %) | 87.29 % (94.98 %) |
| hd | ff_100C_1v95 | rise_capacitance | 12.81 % (22.58 %) | 3.68 % (6.08 %) |
| hd | ff_100C_1v95 | rise_transition | 21.22 % (43.85 %) | 26.43 % (53.50 %) |
| hdll | ff_100C_1v95 | all | 10.84 % (98.13 %) | 17.74 % (98.21 %) |
| hdll | ff_100C_1v95 | capacitance | 1.37 % (14.90 %) | 14.49 % (17.54 %) |
| hdll | ff_100C_1v95 | cell_fall | 10.48 % (82.33 %) | 15.74 % (65.21 %) |
| hdll | ff_100C_1v95 | cell_leakage_power | 96.89 % (97.63 %) | 97.66 % (97.75 %) |
| hdll | ff_100C_1v95 | cell_rise | 13.72 % (39.30 %) | 20.80 % (52.35 %) |
| hdll | ff_100C_1v95 | fall_capacitance | 5.97 % (11.34 %) | 20.14 % (27.71 %) |
| hdll | ff_100C_1v95 | fall_transition | 5.19 % (16.78 %) | 4.71 % (18.36 %) |
| hdll | ff_100C_1v95 | leakage_power | 96.24 % (98.13 %) | 97.75 % (98.21 %) |
| hdll | ff_100C_1v95 | rise_capacitance | 7.30 % (18.18 %) | 8.57 % (10.34 %) |
| hdll | ff_100C_1v95 | rise_transition | 15.02 % (20.97 %) | 21.28 % (32.93 %) |

Every kind is judged, three-state tables too (`three_state_disable` is timed to the output leaving the pulled level by 10 % of VDD, docs/char.md; where that misses, data/unproven.md lists it). Extracted `fall_capacitance`: our rise and fall capacitances are the charges of settled edges, equal by charge conservation, while the shipped fall is below the shipped rise by the split named in its row; its bound is 10 % plus that measured split.

### Drive offset: ours against the shipped tables (model generation)

The slope of each arc's delay against load (its output's drive resistance) at the shipped middle slew, ours / shipped, per edge: the median over the arcs, one number (a ratio above 1 is a weaker device). Parasitics move a delay's intercept, not this slope; extraction changes it only through each device's own stress parameters (sa/sb from the layout, against the CDL's one constant). The shipped tables were made with device models the kit does not ship (docs/extraction.md): this is that model-generation offset, reported, divided out of nothing.

| library | corner | netlist | edge | median | range | arcs |
|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | plain | pull_up | 1.073 | 1.027..1.132 | 4 |
| hd | tt_025C_1v80 | plain | pull_down | 1.051 | 1.025..1.067 | 4 |
| hd | tt_025C_1v80 | extracted | pull_up | 1.129 | 1.081..1.131 | 4 |
| hd | tt_025C_1v80 | extracted | pull_down | 1.032 | 1.024..1.046 | 4 |
| hdll | tt_025C_1v80 | plain | pull_up | 1.026 | 1.023..1.120 | 4 |
| hdll | tt_025C_1v80 | plain | pull_down | 1.063 | 1.035..1.134 | 4 |
| hdll | tt_025C_1v80 | extracted | pull_up | 1.120 | 1.091..1.123 | 4 |
| hdll | tt_025C_1v80 | extracted | pull_down | 1.041 | 1.026..1.090 | 4 |
| hd | ss_n40C_1v44 | plain | pull_up | 0.823 | 0.742..0.936 | 4 |
| hd | ss_n40C_1v44 | plain | pull_down | 0.883 | 0.843..0.909 | 4 |
| hd | ss_n40C_1v44 | extracted | pull_up | 0.921 | 0.828..0.931 | 4 |
| hd | ss_n40C_1v44 | extracted | pull_down | 0.862 | 0.835..0.881 | 4 |
| hdll | ss_n40C_1v44 | plain | pull_up | 0.845 | 0.798..1.056 | 4 |
| hdll | ss_n40C_1v44 | plain | pull_down | 0.897 | 0.851..0.994 | 4 |
| hdll | ss_n40C_1v44 | extracted | pull_up | 1.031 | 0.909..1.063 | 4 |
| hdll | ss_n40C_1v44 | extracted | pull_down | 0.870 | 0.835..0.934 | 4 |
| hd | ff_100C_1v95 | plain | pull_up | 1.328 | 1.233..1.508 | 4 |
| hd | ff_100C_1v95 | plain | pull_down | 1.069 | 1.042..1.082 | 4 |
| hd | ff_100C_1v95 | extracted | pull_up | 1.374 | 1.278..1.504 | 4 |
| hd | ff_100C_1v95 | extracted | pull_down | 1.051 | 1.042..1.065 | 4 |
| hdll | ff_100C_1v95 | plain | pull_up | 1.191 | 1.137..1.203 | 4 |
| hdll | ff_100C_1v95 | plain | pull_down | 1.080 | 1.048..1.119 | 4 |
| hdll | ff_100C_1v95 | extracted | pull_up | 1.238 | 1.190..1.273 | 4 |
| hdll | ff_100C_1v95 | extracted | pull_down | 1.058 | 1.043..1.082 | 4 |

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
| capacitance | 4 | 12.15 % | 20.96 % | 20.96 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 5.41 % | 22.48 % | 28.77 % | sky130_fd_sc_hd__nor2_1 A_to_Y slew 1.5e-09 load 2.78e-15 |
| cell_leakage_power | 3 | 72.96 % | 135.54 % | 135.54 % | sky130_fd_sc_hd__buf_1 cell slew 0 load 0 |
| cell_rise | 196 | 4.67 % | 11.75 % | 15.79 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1e-11 load 5e-16 |
| fall_capacitance | 4 | 7.51 % | 17.51 % | 17.51 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 2.77 % | 9.76 % | 17.18 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.31e-11 load 5e-16 |
| leakage_power | 8 | 81.62 % | 793.90 % | 793.90 % | sky130_fd_sc_hd__nor2_1 A&B slew 0 load 0 |
| rise_capacitance | 4 | 16.50 % | 24.14 % | 24.14 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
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
           0-5                 3                68                 0               141                 3               113                 1                 0               148
          5-10                 0                65                 0                41                 0                38                 0                 2                28
         10-15                 0                39                 0                13                 1                30                 0                 1                15
         15-20                 1                 6                 1                 1                 0                11                 0                 1                 5
         20-25                 0                 9                 0                 0                 0                 4                 0                 0                 0
         25-50                 0                 9                 0                 0                 0                 0                 0                 0                 0
        50-100                 0                 0                 2                 0                 0                 0                 6                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 1                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 807 | 3.31 % | 16.99 % | 532.47 % | sky130_fd_sc_hdll__nor2_1 A&B slew 0 load 0 |
| capacitance | 4 | 4.52 % | 15.63 % | 15.63 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 6.78 % | 23.43 % | 38.55 % | sky130_fd_sc_hdll__nor2_1 A_to_Y slew 6.51e-10 load 5e-16 |
| cell_leakage_power | 3 | 67.45 % | 80.52 % | 80.52 % | sky130_fd_sc_hdll__buf_1 cell slew 0 load 0 |
| cell_rise | 196 | 2.89 % | 10.39 % | 15.77 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| fall_capacitance | 4 | 2.97 % | 11.06 % | 11.06 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 3.73 % | 16.49 % | 20.92 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.31e-11 load 5e-16 |
| leakage_power | 8 | 78.02 % | 532.47 % | 532.47 % | sky130_fd_sc_hdll__nor2_1 A&B slew 0 load 0 |
| rise_capacitance | 4 | 10.67 % | 19.72 % | 19.72 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 2.50 % | 11.26 % | 17.05 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.31e-11 load 5e-16 |

![hdll tt_025C_1v80 plain](shipped_hdll_tt_025C_1v80_plain.png)

### hdll tt_025C_1v80 extracted

```
       error %       capacitance         cell_fall cell_leakage_power         cell_rise  fall_capacitance   fall_transition     leakage_power  rise_capacitance   rise_transition
           0-5                 0                67                 0                 4                 0               159                 1                 0                25
          5-10                 0                87                 0               107                 0                33                 0                 4                71
         10-15                 4                33                 1                81                 0                 4                 0                 0                94
         15-20                 0                 9                 0                 4                 3                 0                 0                 0                 6
         20-25                 0                 0                 0                 0                 1                 0                 0                 0                 0
         25-50                 0                 0                 0                 0                 0                 0                 0                 0                 0
        50-100                 0                 0                 2                 0                 0                 0                 6                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 1                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 807 | 7.60 % | 14.54 % | 527.82 % | sky130_fd_sc_hdll__nor2_1 A&B slew 0 load 0 |
| capacitance | 4 | 12.67 % | 14.87 % | 14.87 % | sky130_fd_sc_hdll__nor2_1 B slew 0 load 0 |
| cell_fall | 196 | 6.68 % | 14.86 % | 19.06 % | sky130_fd_sc_hdll__nor2_1 A_to_Y slew 6.51e-10 load 5e-16 |
| cell_leakage_power | 3 | 67.27 % | 82.41 % | 82.41 % | sky130_fd_sc_hdll__buf_1 cell slew 0 load 0 |
| cell_rise | 196 | 9.66 % | 13.23 % | 18.75 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.5e-09 load 1.19e-15 |
| fall_capacitance | 4 | 18.89 % | 24.95 % | 24.95 % | sky130_fd_sc_hdll__nor2_1 B slew 0 load 0 |
| fall_transition | 196 | 2.07 % | 8.93 % | 10.98 % | sky130_fd_sc_hdll__nor2_1 A_to_Y slew 2.31e-11 load 5e-16 |
| leakage_power | 8 | 74.40 % | 527.82 % | 527.82 % | sky130_fd_sc_hdll__nor2_1 A&B slew 0 load 0 |
| rise_capacitance | 4 | 6.56 % | 7.33 % | 7.33 % | sky130_fd_sc_hdll__inv_1 A slew 0 load 0 |
| rise_transition | 196 | 10.42 % | 14.58 % | 15.95 % | sky130_fd_sc_hdll__nor2_1 B_to_Y slew 2.31e-11 load 5e-16 |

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
| all | 807 | 14.15 % | 32.05 % | 196.41 % | sky130_fd_sc_hd__buf_1 cell slew 0 load 0 |
| capacitance | 4 | 13.13 % | 17.93 % | 17.93 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 14.12 % | 33.06 % | 40.75 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1e-11 load 5e-16 |
| cell_leakage_power | 3 | 38.52 % | 196.41 % | 196.41 % | sky130_fd_sc_hd__buf_1 cell slew 0 load 0 |
| cell_rise | 196 | 14.25 % | 28.75 % | 35.55 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1e-11 load 5e-16 |
| fall_capacitance | 4 | 8.64 % | 12.93 % | 12.93 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 10.95 % | 27.98 % | 36.26 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.82e-11 load 5e-16 |
| leakage_power | 8 | 98.66 % | 196.41 % | 196.41 % | sky130_fd_sc_hd__buf_1 !A slew 0 load 0 |
| rise_capacitance | 4 | 17.19 % | 22.34 % | 22.34 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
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
           0-5                 1                23                41                 3                84                 0                44
          5-10                 2                46                39                 1                30                 1                15
         10-15                 1                53                40                 0                13                 2                18
         15-20                 0                35                22                 0                41                 1                73
         20-25                 0                14                43                 0                 4                 0                29
         25-50                 0                25                11                 0                24                 0                17
        50-100                 0                 0                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 796 | 12.53 % | 30.81 % | 39.55 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| capacitance | 4 | 6.45 % | 13.49 % | 13.49 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 12.30 % | 34.25 % | 39.55 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| cell_rise | 196 | 12.68 % | 25.89 % | 34.13 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| fall_capacitance | 4 | 0.94 % | 7.69 % | 7.69 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 8.66 % | 32.97 % | 39.16 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.82e-11 load 5e-16 |
| rise_capacitance | 4 | 11.72 % | 18.65 % | 18.65 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 15.44 % | 31.05 % | 35.72 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.82e-11 load 5e-16 |

![hdll ss_n40C_1v44 plain](shipped_hdll_ss_n40C_1v44_plain.png)

### hdll ss_n40C_1v44 extracted

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                16               126                 0                69                 0               103
          5-10                 0                50                50                 0                37                 3                66
         10-15                 2                87                15                 0                34                 1                27
         15-20                 2                31                 5                 1                56                 0                 0
         20-25                 0                10                 0                 2                 0                 0                 0
         25-50                 0                 2                 0                 1                 0                 0                 0
        50-100                 0                 0                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 796 | 7.14 % | 17.74 % | 27.44 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| capacitance | 4 | 14.71 % | 19.42 % | 19.42 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 11.55 % | 21.31 % | 26.43 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 5e-09 load 5e-16 |
| cell_rise | 196 | 3.34 % | 13.02 % | 17.51 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 5e-09 load 5e-16 |
| fall_capacitance | 4 | 21.81 % | 27.44 % | 27.44 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 9.35 % | 18.08 % | 18.67 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 8.3e-14 |
| rise_capacitance | 4 | 8.40 % | 12.30 % | 12.30 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 4.83 % | 10.55 % | 11.14 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.82e-11 load 1.51e-14 |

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
| capacitance | 4 | 8.87 % | 20.20 % | 20.20 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 8.81 % | 67.26 % | 77.48 % | sky130_fd_sc_hd__nor2_1 A_to_Y slew 2.82e-10 load 1.26e-15 |
| cell_leakage_power | 3 | 78.13 % | 84.49 % | 84.49 % | sky130_fd_sc_hd__inv_1 cell slew 0 load 0 |
| cell_rise | 196 | 21.90 % | 47.52 % | 70.67 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.5e-09 load 2.58e-14 |
| fall_capacitance | 4 | 5.08 % | 17.63 % | 17.63 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 3.80 % | 10.57 % | 11.77 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.5e-09 load 1.86e-13 |
| leakage_power | 8 | 78.13 % | 95.82 % | 95.82 % | sky130_fd_sc_hd__nor2_1 !A&!B slew 0 load 0 |
| rise_capacitance | 4 | 12.81 % | 22.58 % | 22.58 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 21.22 % | 42.90 % | 43.85 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 2.82e-10 load 2.49e-13 |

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
| capacitance | 4 | 8.03 % | 9.88 % | 9.88 % | sky130_fd_sc_hd__nor2_1 B slew 0 load 0 |
| cell_fall | 196 | 11.01 % | 59.29 % | 66.57 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 6.51e-10 load 8.06e-15 |
| cell_leakage_power | 3 | 86.39 % | 88.54 % | 88.54 % | sky130_fd_sc_hd__buf_1 cell slew 0 load 0 |
| cell_rise | 196 | 28.74 % | 49.71 % | 78.20 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.5e-09 load 2.58e-14 |
| fall_capacitance | 4 | 11.42 % | 16.64 % | 16.64 % | sky130_fd_sc_hd__nor2_1 B slew 0 load 0 |
| fall_transition | 196 | 4.74 % | 13.58 % | 21.46 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1e-11 load 5e-16 |
| leakage_power | 8 | 87.29 % | 94.98 % | 94.98 % | sky130_fd_sc_hd__nor2_1 !A&!B slew 0 load 0 |
| rise_capacitance | 4 | 3.68 % | 6.08 % | 6.08 % | sky130_fd_sc_hd__inv_1 A slew 0 load 0 |
| rise_transition | 196 | 26.43 % | 43.64 % | 53.50 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |

![hd ff_100C_1v95 extracted](shipped_hd_ff_100C_1v95_extracted.png)

### hdll ff_100C_1v95 plain

```
       error %       capacitance         cell_fall cell_leakage_power         cell_rise  fall_capacitance   fall_transition     leakage_power  rise_capacitance   rise_transition
           0-5                 3                54                 0                26                 2                95                 0                 0                25
          5-10                 0                42                 0                33                 1                54                 0                 3                32
         10-15                 1                30                 0                50                 1                40                 0                 0                41
         15-20                 0                17                 0                74                 0                 7                 0                 1                80
         20-25                 0                 7                 0                 4                 0                 0                 0                 0                18
         25-50                 0                21                 0                 9                 0                 0                 0                 0                 0
        50-100                 0                25                 3                 0                 0                 0                 8                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 807 | 10.84 % | 44.98 % | 98.13 % | sky130_fd_sc_hdll__inv_1 A slew 0 load 0 |
| capacitance | 4 | 1.37 % | 14.90 % | 14.90 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 10.48 % | 66.12 % | 82.33 % | sky130_fd_sc_hdll__nor2_1 A_to_Y slew 2.82e-10 load 1.16e-15 |
| cell_leakage_power | 3 | 96.89 % | 97.63 % | 97.63 % | sky130_fd_sc_hdll__inv_1 cell slew 0 load 0 |
| cell_rise | 196 | 13.72 % | 23.98 % | 39.30 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.5e-09 load 2.03e-14 |
| fall_capacitance | 4 | 5.97 % | 11.34 % | 11.34 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 5.19 % | 14.65 % | 16.78 % | sky130_fd_sc_hdll__nor2_1 A_to_Y slew 1e-11 load 5e-16 |
| leakage_power | 8 | 96.24 % | 98.13 % | 98.13 % | sky130_fd_sc_hdll__inv_1 A slew 0 load 0 |
| rise_capacitance | 4 | 7.30 % | 18.18 % | 18.18 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 15.02 % | 20.32 % | 20.97 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 6.51e-10 load 1.65e-13 |

![hdll ff_100C_1v95 plain](shipped_hdll_ff_100C_1v95_plain.png)

### hdll ff_100C_1v95 extracted

```
       error %       capacitance         cell_fall cell_leakage_power         cell_rise  fall_capacitance   fall_transition     leakage_power  rise_capacitance   rise_transition
           0-5                 0                11                 0                 8                 0               105                 0                 0                 5
          5-10                 0                47                 0                 8                 0                58                 0                 3                16
         10-15                 2                36                 0                 7                 0                27                 0                 1                15
         15-20                 2                22                 0                59                 2                 6                 0                 0                29
         20-25                 0                26                 0                45                 1                 0                 0                 0                69
         25-50                 0                40                 0                67                 1                 0                 0                 0                62
        50-100                 0                14                 3                 2                 0                 0                 8                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 807 | 17.74 % | 42.99 % | 98.21 % | sky130_fd_sc_hdll__nor2_1 !A&B slew 0 load 0 |
| capacitance | 4 | 14.49 % | 17.54 % | 17.54 % | sky130_fd_sc_hdll__nor2_1 B slew 0 load 0 |
| cell_fall | 196 | 15.74 % | 53.93 % | 65.21 % | sky130_fd_sc_hdll__nor2_1 A_to_Y slew 2.82e-10 load 1.16e-15 |
| cell_leakage_power | 3 | 97.66 % | 97.75 % | 97.75 % | sky130_fd_sc_hdll__buf_1 cell slew 0 load 0 |
| cell_rise | 196 | 20.80 % | 35.27 % | 52.35 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 6.51e-10 load 3.18e-15 |
| fall_capacitance | 4 | 20.14 % | 27.71 % | 27.71 % | sky130_fd_sc_hdll__nor2_1 B slew 0 load 0 |
| fall_transition | 196 | 4.71 % | 13.25 % | 18.36 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| leakage_power | 8 | 97.75 % | 98.21 % | 98.21 % | sky130_fd_sc_hdll__nor2_1 !A&B slew 0 load 0 |
| rise_capacitance | 4 | 8.57 % | 10.34 % | 10.34 % | sky130_fd_sc_hdll__inv_1 A slew 0 load 0 |
| rise_transition | 196 | 21.28 % | 30.70 % | 32.93 % | sky130_fd_sc_hdll__nor2_1 B_to_Y slew 2.31e-11 load 5e-16 |

![hdll ff_100C_1v95 extracted](shipped_hdll_ff_100C_1v95_extracted.png)

## Layer 2: the new corner against direct transistor runs

On-grid (2 random index points per arc): the direct run must give the table's own value, worst <= 0.50 % (char's convergence tolerance). Off-grid (6 log-uniform points per arc, never within 1 % of an index): worst <= 5.00 % per point. Pin capacitance: the Liberty value against these runs' input charge, beyond the spread across the pin's sensitising states, <= 2.00 %; leakage per state <= 2.00 %. The direct runs of `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` and pin capacitance (combinational arcs) are the check's own reference: the kit's CDL read by `src/verify/reference_netlist.cpp` and timed by `src/verify/reference_arc.cpp` (`templates/reference_arc.sp`), no netlist or deck code shared with char; power, leakage and three-state arcs are rerun on char's own bench (docs/check.md).

### hd on-grid

```
       error %       capacitance         cell_fall         cell_rise        fall_power   fall_transition  input_fall_power  input_rise_power     leakage_power        rise_power   rise_transition
         0-0.1                 4                 8                 8                 8                 8                 4                 4                16                 8                 7
       0.1-0.2                 0                 0                 0                 0                 0                 0                 0                 0                 0                 1
       0.2-0.5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
         0.5-1                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           1-2                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           2-5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
            >5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 76 | 0.01 % | 0.07 % | 0.12 % | sky130_fd_sc_hd__buf_1 A_to_X slew 0.00446 load 1e-16 |
| capacitance | 4 | 0.04 % | 0.04 % | 0.04 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 8 | 0.01 % | 0.03 % | 0.03 % | sky130_fd_sc_hd__nor2_1 A_to_Y slew 0.000293 load 6.97e-15 |
| cell_rise | 8 | 0.01 % | 0.02 % | 0.02 % | sky130_fd_sc_hd__buf_1 A_to_X slew 0.00446 load 1e-16 |
| fall_power | 8 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__buf_1 A_to_X slew 0.00226 load 4.56e-15 |
| fall_transition | 8 | 0.01 % | 0.08 % | 0.08 % | sky130_fd_sc_hd__buf_1 A_to_X slew 0.00446 load 1e-16 |
| input_fall_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__nor2_1 B when A slew 0.0174 load 0 |
| input_rise_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__nor2_1 B when A slew 0.0174 load 0 |
| leakage_power | 16 | 0.03 % | 0.08 % | 0.08 % | sky130_fd_sc_hd__buf_1 !A slew 0 load 0 |
| rise_power | 8 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__buf_1 A_to_X slew 0.00226 load 4.56e-15 |
| rise_transition | 8 | 0.01 % | 0.12 % | 0.12 % | sky130_fd_sc_hd__buf_1 A_to_X slew 0.00446 load 1e-16 |

![hd on-grid](ongrid_hd.png)

### hd off-grid

```
       error %       capacitance         cell_fall         cell_rise        fall_power   fall_transition  input_fall_power  input_rise_power     leakage_power        rise_power   rise_transition
         0-0.5                 4                23                22                24                24                 4                 4                48                24                24
         0.5-1                 0                 1                 0                 0                 0                 0                 0                 0                 0                 0
           1-2                 0                 0                 2                 0                 0                 0                 0                 0                 0                 0
           2-3                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           3-4                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           4-5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
          5-10                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           >10                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 204 | 0.01 % | 0.23 % | 1.48 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.89e-09 load 1.57e-15 |
| capacitance | 4 | 0.03 % | 0.03 % | 0.03 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 24 | 0.03 % | 0.23 % | 0.54 % | sky130_fd_sc_hd__buf_1 A_to_X slew 0.000734 load 1.97e-14 |
| cell_rise | 24 | 0.01 % | 1.17 % | 1.48 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.89e-09 load 1.57e-15 |
| fall_power | 24 | 0.00 % | 0.27 % | 0.31 % | sky130_fd_sc_hd__nor2_1 A_to_Y slew 1.89e-09 load 1.57e-15 |
| fall_transition | 24 | 0.01 % | 0.16 % | 0.22 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 0.00604 load 3.84e-16 |
| input_fall_power | 4 | 0.00 % | 0.13 % | 0.13 % | sky130_fd_sc_hd__nor2_1 B when A slew 7.88e-10 load 0 |
| input_rise_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__nor2_1 B when A slew 7.88e-10 load 0 |
| leakage_power | 48 | 0.02 % | 0.06 % | 0.07 % | sky130_fd_sc_hd__inv_1 !A slew 0 load 0 |
| rise_power | 24 | 0.00 % | 0.04 % | 0.11 % | sky130_fd_sc_hd__buf_1 A_to_X slew 0.000734 load 1.97e-14 |
| rise_transition | 24 | 0.00 % | 0.46 % | 0.48 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.89e-09 load 1.57e-15 |

![hd off-grid](offgrid_hd.png)

### hd timed path

inv_1 (fo3) -> nor2_1 -> buf_1 (fo2) -> inv_1 -> nor2_1 (fo2) -> buf_1 (input slew 3.232e-07 s, output load 2.777e-15 F, wires 50 ohm per branch and 0.5 fF per net in `chain.spef`)

| input edge | OpenSTA | OpenSTA after its SDF | ngspice | error |
|---|---|---|---|---|
| rise | 0.0059506 s | 0.0059506 s | 0.0063167 s | 5.80 % |
| fall | 0.0057995 s | 0.0057995 s | 0.0059762 s | 2.96 % |

Power of the same chain, input toggling once per 0.1189 s (OpenSTA: activity 1, duty 0.5): OpenSTA internal 3.204e-15 W, switching 2.681e-15 W, leakage 1.756e-14 W; energy per input cycle OpenSTA 5.575e-15 J, ngspice 5.5989e-15 J: 0.43 %.

### hdll on-grid

```
       error %       capacitance         cell_fall         cell_rise        fall_power   fall_transition  input_fall_power  input_rise_power     leakage_power        rise_power   rise_transition
         0-0.1                 4                 7                 8                 8                 5                 4                 4                12                 8                 7
       0.1-0.2                 0                 1                 0                 0                 3                 0                 0                 3                 0                 1
       0.2-0.5                 0                 0                 0                 0                 0                 0                 0                 1                 0                 0
         0.5-1                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           1-2                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           2-5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
            >5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 76 | 0.01 % | 0.13 % | 0.22 % | sky130_fd_sc_hdll__nor2_1 !A&B slew 0 load 0 |
| capacitance | 4 | 0.04 % | 0.04 % | 0.04 % | sky130_fd_sc_hdll__nor2_1 A slew 0 load 0 |
| cell_fall | 8 | 0.01 % | 0.12 % | 0.12 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 0.000347 load 3.1e-15 |
| cell_rise | 8 | 0.01 % | 0.02 % | 0.02 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 0.000347 load 3.1e-15 |
| fall_power | 8 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__nor2_1 B_to_Y slew 0.0177 load 1.72e-14 |
| fall_transition | 8 | 0.03 % | 0.16 % | 0.16 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 0.0124 load 1e-16 |
| input_fall_power | 4 | 0.00 % | 0.01 % | 0.01 % | sky130_fd_sc_hdll__nor2_1 A when B slew 5.57e-07 load 0 |
| input_rise_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__nor2_1 B when A slew 0.0518 load 0 |
| leakage_power | 16 | 0.06 % | 0.22 % | 0.22 % | sky130_fd_sc_hdll__nor2_1 !A&B slew 0 load 0 |
| rise_power | 8 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 0.0124 load 1e-16 |
| rise_transition | 8 | 0.04 % | 0.13 % | 0.13 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 0.0124 load 1e-16 |

![hdll on-grid](ongrid_hdll.png)

### hdll off-grid

```
       error %       capacitance         cell_fall         cell_rise        fall_power   fall_transition  input_fall_power  input_rise_power     leakage_power        rise_power   rise_transition
         0-0.5                 4                21                22                24                22                 4                 4                48                24                22
         0.5-1                 0                 3                 0                 0                 0                 0                 0                 0                 0                 0
           1-2                 0                 0                 2                 0                 2                 0                 0                 0                 0                 2
           2-3                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           3-4                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           4-5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
          5-10                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           >10                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 204 | 0.03 % | 0.44 % | 1.83 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.03e-10 load 1.05e-15 |
| capacitance | 4 | 0.04 % | 0.04 % | 0.04 % | sky130_fd_sc_hdll__nor2_1 A slew 0 load 0 |
| cell_fall | 24 | 0.06 % | 0.56 % | 0.70 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.03e-10 load 1.05e-15 |
| cell_rise | 24 | 0.01 % | 1.60 % | 1.83 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.03e-10 load 1.05e-15 |
| fall_power | 24 | 0.00 % | 0.25 % | 0.44 % | sky130_fd_sc_hdll__nor2_1 A_to_Y slew 1.03e-10 load 1.05e-15 |
| fall_transition | 24 | 0.02 % | 1.20 % | 1.54 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.03e-10 load 1.05e-15 |
| input_fall_power | 4 | 0.10 % | 0.17 % | 0.17 % | sky130_fd_sc_hdll__nor2_1 B when A slew 1.01e-09 load 0 |
| input_rise_power | 4 | 0.02 % | 0.08 % | 0.08 % | sky130_fd_sc_hdll__nor2_1 B when A slew 1.01e-09 load 0 |
| leakage_power | 48 | 0.06 % | 0.14 % | 0.18 % | sky130_fd_sc_hdll__nor2_1 !A&B slew 0 load 0 |
| rise_power | 24 | 0.00 % | 0.09 % | 0.16 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 0.00186 load 2.09e-14 |
| rise_transition | 24 | 0.02 % | 1.20 % | 1.22 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.03e-10 load 1.05e-15 |

![hdll off-grid](offgrid_hdll.png)

### hdll timed path

inv_1 (fo3) -> nor2_1 -> buf_1 (fo2) -> inv_1 -> nor2_1 (fo2) -> buf_1 (input slew 5.575e-07 s, output load 2.998e-15 F, wires 50 ohm per branch and 0.5 fF per net in `chain.spef`)

| input edge | OpenSTA | OpenSTA after its SDF | ngspice | error |
|---|---|---|---|---|
| rise | 0.018726 s | 0.018726 s | 0.019973 s | 6.24 % |
| fall | 0.015634 s | 0.015634 s | 0.016697 s | 6.37 % |

Power of the same chain, input toggling once per 0.3742 s (OpenSTA: activity 1, duty 0.5): OpenSTA internal 7.191e-16 W, switching 6.435e-16 W, leakage 8.892e-15 W; energy per input cycle OpenSTA 7.6733e-15 J, ngspice 7.7434e-15 J: 0.91 %.

## Layer 3: logical effort played back at held-out loads

Bound per arc and edge: worst <= 0.50 % + 2 x the fit's worst training residual (see docs/effort.md), from the same runs.

| library | cell | arc | edge | g | p | fit residual | held-out worst | bound |
|---|---|---|---|---|---|---|---|---|
| hd | sky130_fd_sc_hd__inv_1 | A_to_Y | rise | 0.73373 | 0.72741 | 0.17 % | 0.13 % | 0.85 % |
| hd | sky130_fd_sc_hd__inv_1 | A_to_Y | fall | 1.2663 | 1.3195 | 0.07 % | 0.04 % | 0.65 % |
| hd | sky130_fd_sc_hd__inv_1 | A_to_Y | average | 1 | 1.0234 | 0.11 % | 0.07 % | 0.72 % |
| hd | sky130_fd_sc_hd__nor2_1 | A_to_Y | rise | 0.99239 | 1.824 | 0.43 % | 0.54 % | 1.37 % |
| hd | sky130_fd_sc_hd__nor2_1 | A_to_Y | fall | 1.2557 | 2.2209 | 0.18 % | 0.22 % | 0.85 % |
| hd | sky130_fd_sc_hd__nor2_1 | A_to_Y | average | 1.1241 | 2.0224 | 0.28 % | 0.36 % | 1.07 % |
| hd | sky130_fd_sc_hd__nor2_1 | B_to_Y | rise | 0.96667 | 1.2881 | 0.10 % | 0.07 % | 0.70 % |
| hd | sky130_fd_sc_hd__nor2_1 | B_to_Y | fall | 1.2534 | 1.6691 | 0.10 % | 0.07 % | 0.71 % |
| hd | sky130_fd_sc_hd__nor2_1 | B_to_Y | average | 1.11 | 1.4786 | 0.10 % | 0.07 % | 0.71 % |
| hd | sky130_fd_sc_hd__buf_1 | A_to_X | rise | 0.69486 | 3.8834 | 1.92 % | 1.36 % | 4.34 % |
| hd | sky130_fd_sc_hd__buf_1 | A_to_X | fall | 1.2045 | 2.5033 | 5.27 % | 3.25 % | 11.04 % |
| hd | sky130_fd_sc_hd__buf_1 | A_to_X | average | 0.94687 | 3.205 | 3.69 % | 2.42 % | 7.88 % |
| hdll | sky130_fd_sc_hdll__inv_1 | A_to_Y | rise | 0.93175 | 0.90538 | 0.12 % | 0.08 % | 0.73 % |
| hdll | sky130_fd_sc_hdll__inv_1 | A_to_Y | fall | 1.0683 | 1.0479 | 0.13 % | 0.06 % | 0.76 % |
| hdll | sky130_fd_sc_hdll__inv_1 | A_to_Y | average | 1 | 0.97665 | 0.12 % | 0.07 % | 0.75 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | A_to_Y | rise | 1.4039 | 2.5418 | 0.52 % | 0.54 % | 1.54 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | A_to_Y | fall | 1.0436 | 1.6251 | 0.31 % | 0.25 % | 1.12 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | A_to_Y | average | 1.2238 | 2.0833 | 0.43 % | 0.42 % | 1.37 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | B_to_Y | rise | 1.3989 | 1.8435 | 0.05 % | 0.04 % | 0.61 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | B_to_Y | fall | 1.0395 | 1.2876 | 0.10 % | 0.08 % | 0.69 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | B_to_Y | average | 1.2192 | 1.5656 | 0.07 % | 0.06 % | 0.64 % |
| hdll | sky130_fd_sc_hdll__buf_1 | A_to_X | rise | 0.9637 | 3.8257 | 1.64 % | 0.87 % | 3.78 % |
| hdll | sky130_fd_sc_hdll__buf_1 | A_to_X | fall | 1.1374 | 3.2152 | 2.61 % | 1.44 % | 5.73 % |
| hdll | sky130_fd_sc_hdll__buf_1 | A_to_X | average | 1.0503 | 3.5215 | 2.14 % | 1.17 % | 4.77 % |

## Checks

| check | bound | value | result |
|---|---|---|---|
| mep hd inv_1 Edyn/(C VDD^2), least | value 0.850..1.400 | 1.129 (at 0.45 V) | pass |
| mep hd inv_1 Edyn/(C VDD^2), greatest | value 0.850..1.400 | 1.241 (at 0.29 V) | pass |
| mep hdll inv_1 Edyn/(C VDD^2), least | value 0.850..1.400 | 1.153 (at 0.45 V) | pass |
| mep hdll inv_1 Edyn/(C VDD^2), greatest | value 0.850..1.400 | 1.215 (at 0.1933 V) | pass |
| layer 1 hd tt_025C_1v80 plain capacitance | median <= 25.00 % | 12.15 % | pass |
| layer 1 hd tt_025C_1v80 plain cell_fall | median <= 25.00 % | 5.41 % | pass |
| layer 1 hd tt_025C_1v80 plain cell_leakage_power | median <= 25.00 % | 72.96 % | listed miss (U33) |
| layer 1 hd tt_025C_1v80 plain cell_rise | median <= 25.00 % | 4.67 % | pass |
| layer 1 hd tt_025C_1v80 plain fall_capacitance | median <= 25.00 % | 7.51 % | pass |
| layer 1 hd tt_025C_1v80 plain fall_transition | median <= 25.00 % | 2.77 % | pass |
| layer 1 hd tt_025C_1v80 plain leakage_power | median <= 25.00 % | 81.62 % | listed miss (U33) |
| layer 1 hd tt_025C_1v80 plain rise_capacitance | median <= 25.00 % | 16.50 % | pass |
| layer 1 hd tt_025C_1v80 plain rise_transition | median <= 25.00 % | 6.91 % | pass |
| OpenSTA reads obleff_hd_tt_25C_1.800v_jct.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hd_tt_25C_1.800v_jct.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hd tt_025C_1v80 extracted capacitance | median <= 10.00 % | 6.69 % | pass |
| layer 1 hd tt_025C_1v80 extracted cell_fall | median <= 10.00 % | 4.37 % | pass |
| layer 1 hd tt_025C_1v80 extracted cell_leakage_power | median <= 10.00 % | 72.92 % | listed miss (U34) |
| layer 1 hd tt_025C_1v80 extracted cell_rise | median <= 10.00 % | 8.97 % | pass |
| layer 1 hd tt_025C_1v80 extracted fall_capacitance | median <= 10.00 % + 1 x the shipped tables' median (rise - fall)/fall split = 18.73 % | 11.14 % | pass |
| layer 1 hd tt_025C_1v80 extracted fall_transition | median <= 10.00 % | 2.45 % | pass |
| layer 1 hd tt_025C_1v80 extracted leakage_power | median <= 10.00 % | 82.97 % | listed miss (U34) |
| layer 1 hd tt_025C_1v80 extracted rise_capacitance | median <= 10.00 % | 1.63 % | pass |
| layer 1 hd tt_025C_1v80 extracted rise_transition | median <= 10.00 % | 11.38 % | listed miss (U2) |
| layer 1 hdll tt_025C_1v80 plain capacitance | median <= 25.00 % | 4.52 % | pass |
| layer 1 hdll tt_025C_1v80 plain cell_fall | median <= 25.00 % | 6.78 % | pass |
| layer 1 hdll tt_025C_1v80 plain cell_leakage_power | median <= 25.00 % | 67.45 % | listed miss (U33) |
| layer 1 hdll tt_025C_1v80 plain cell_rise | median <= 25.00 % | 2.89 % | pass |
| layer 1 hdll tt_025C_1v80 plain fall_capacitance | median <= 25.00 % | 2.97 % | pass |
| layer 1 hdll tt_025C_1v80 plain fall_transition | median <= 25.00 % | 3.73 % | pass |
| layer 1 hdll tt_025C_1v80 plain leakage_power | median <= 25.00 % | 78.02 % | listed miss (U33) |
| layer 1 hdll tt_025C_1v80 plain rise_capacitance | median <= 25.00 % | 10.67 % | pass |
| layer 1 hdll tt_025C_1v80 plain rise_transition | median <= 25.00 % | 2.50 % | pass |
| OpenSTA reads obleff_hdll_tt_25C_1.800v_jct.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_tt_25C_1.800v_jct.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hdll tt_025C_1v80 extracted capacitance | median <= 10.00 % | 12.67 % | listed miss (U5) |
| layer 1 hdll tt_025C_1v80 extracted cell_fall | median <= 10.00 % | 6.68 % | pass |
| layer 1 hdll tt_025C_1v80 extracted cell_leakage_power | median <= 10.00 % | 67.27 % | listed miss (U34) |
| layer 1 hdll tt_025C_1v80 extracted cell_rise | median <= 10.00 % | 9.66 % | pass |
| layer 1 hdll tt_025C_1v80 extracted fall_capacitance | median <= 10.00 % + 1 x the shipped tables' median (rise - fall)/fall split = 21.60 % | 18.89 % | pass |
| layer 1 hdll tt_025C_1v80 extracted fall_transition | median <= 10.00 % | 2.07 % | pass |
| layer 1 hdll tt_025C_1v80 extracted leakage_power | median <= 10.00 % | 74.40 % | listed miss (U34) |
| layer 1 hdll tt_025C_1v80 extracted rise_capacitance | median <= 10.00 % | 6.56 % | pass |
| layer 1 hdll tt_025C_1v80 extracted rise_transition | median <= 10.00 % | 10.42 % | listed miss (U5) |
| layer 1 hd ss_n40C_1v44 plain capacitance | median <= 25.00 % | 13.13 % | pass |
| layer 1 hd ss_n40C_1v44 plain cell_fall | median <= 25.00 % | 14.12 % | pass |
| layer 1 hd ss_n40C_1v44 plain cell_leakage_power | median <= 25.00 % | 38.52 % | listed miss (U33) |
| layer 1 hd ss_n40C_1v44 plain cell_rise | median <= 25.00 % | 14.25 % | pass |
| layer 1 hd ss_n40C_1v44 plain fall_capacitance | median <= 25.00 % | 8.64 % | pass |
| layer 1 hd ss_n40C_1v44 plain fall_transition | median <= 25.00 % | 10.95 % | pass |
| layer 1 hd ss_n40C_1v44 plain leakage_power | median <= 25.00 % | 98.66 % | listed miss (U33) |
| layer 1 hd ss_n40C_1v44 plain rise_capacitance | median <= 25.00 % | 17.19 % | pass |
| layer 1 hd ss_n40C_1v44 plain rise_transition | median <= 25.00 % | 17.24 % | pass |
| OpenSTA reads obleff_hd_ss_-40C_1.440v_jct.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hd_ss_-40C_1.440v_jct.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hd ss_n40C_1v44 extracted capacitance | median <= 10.00 % | 8.48 % | pass |
| layer 1 hd ss_n40C_1v44 extracted cell_fall | median <= 10.00 % | 13.00 % | listed miss (U3) |
| layer 1 hd ss_n40C_1v44 extracted cell_leakage_power | median <= 10.00 % | 38.52 % | listed miss (U34) |
| layer 1 hd ss_n40C_1v44 extracted cell_rise | median <= 10.00 % | 6.28 % | pass |
| layer 1 hd ss_n40C_1v44 extracted fall_capacitance | median <= 10.00 % + 1 x the shipped tables' median (rise - fall)/fall split = 21.30 % | 13.68 % | pass |
| layer 1 hd ss_n40C_1v44 extracted fall_transition | median <= 10.00 % | 11.94 % | listed miss (U3) |
| layer 1 hd ss_n40C_1v44 extracted leakage_power | median <= 10.00 % | 98.98 % | listed miss (U34) |
| layer 1 hd ss_n40C_1v44 extracted rise_capacitance | median <= 10.00 % | 3.71 % | pass |
| layer 1 hd ss_n40C_1v44 extracted rise_transition | median <= 10.00 % | 6.75 % | pass |
| layer 1 hdll ss_n40C_1v44 plain leakage_power: a reference | every sample cell has leakage_power states in the kit's table | none for 3 of 3 (inv_1, nor2_1, buf_1; /opt/pdk/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) | listed miss (U35) |
| layer 1 hdll ss_n40C_1v44 plain capacitance | median <= 25.00 % | 6.45 % | pass |
| layer 1 hdll ss_n40C_1v44 plain cell_fall | median <= 25.00 % | 12.30 % | pass |
| layer 1 hdll ss_n40C_1v44 plain cell_rise | median <= 25.00 % | 12.68 % | pass |
| layer 1 hdll ss_n40C_1v44 plain fall_capacitance | median <= 25.00 % | 0.94 % | pass |
| layer 1 hdll ss_n40C_1v44 plain fall_transition | median <= 25.00 % | 8.66 % | pass |
| layer 1 hdll ss_n40C_1v44 plain rise_capacitance | median <= 25.00 % | 11.72 % | pass |
| layer 1 hdll ss_n40C_1v44 plain rise_transition | median <= 25.00 % | 15.44 % | pass |
| OpenSTA reads obleff_hdll_ss_-40C_1.440v_jct.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_ss_-40C_1.440v_jct.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hdll ss_n40C_1v44 extracted leakage_power: a reference | every sample cell has leakage_power states in the kit's table | none for 3 of 3 (inv_1, nor2_1, buf_1; /opt/pdk/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) | listed miss (U35) |
| layer 1 hdll ss_n40C_1v44 extracted capacitance | median <= 10.00 % | 14.71 % | listed miss (U5) |
| layer 1 hdll ss_n40C_1v44 extracted cell_fall | median <= 10.00 % | 11.55 % | listed miss (U5) |
| layer 1 hdll ss_n40C_1v44 extracted cell_rise | median <= 10.00 % | 3.34 % | pass |
| layer 1 hdll ss_n40C_1v44 extracted fall_capacitance | median <= 10.00 % + 1 x the shipped tables' median (rise - fall)/fall split = 23.48 % | 21.81 % | pass |
| layer 1 hdll ss_n40C_1v44 extracted fall_transition | median <= 10.00 % | 9.35 % | pass |
| layer 1 hdll ss_n40C_1v44 extracted rise_capacitance | median <= 10.00 % | 8.40 % | pass |
| layer 1 hdll ss_n40C_1v44 extracted rise_transition | median <= 10.00 % | 4.83 % | pass |
| layer 1 hd ff_100C_1v95 plain capacitance | median <= 25.00 % | 8.87 % | pass |
| layer 1 hd ff_100C_1v95 plain cell_fall | median <= 25.00 % | 8.81 % | pass |
| layer 1 hd ff_100C_1v95 plain cell_leakage_power | median <= 25.00 % | 78.13 % | listed miss (U33) |
| layer 1 hd ff_100C_1v95 plain cell_rise | median <= 25.00 % | 21.90 % | pass |
| layer 1 hd ff_100C_1v95 plain fall_capacitance | median <= 25.00 % | 5.08 % | pass |
| layer 1 hd ff_100C_1v95 plain fall_transition | median <= 25.00 % | 3.80 % | pass |
| layer 1 hd ff_100C_1v95 plain leakage_power | median <= 25.00 % | 78.13 % | listed miss (U33) |
| layer 1 hd ff_100C_1v95 plain rise_capacitance | median <= 25.00 % | 12.81 % | pass |
| layer 1 hd ff_100C_1v95 plain rise_transition | median <= 25.00 % | 21.22 % | pass |
| OpenSTA reads obleff_hd_ff_100C_1.950v_jct.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hd_ff_100C_1.950v_jct.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hd ff_100C_1v95 extracted capacitance | median <= 10.00 % | 8.03 % | pass |
| layer 1 hd ff_100C_1v95 extracted cell_fall | median <= 10.00 % | 11.01 % | listed miss (U3) |
| layer 1 hd ff_100C_1v95 extracted cell_leakage_power | median <= 10.00 % | 86.39 % | listed miss (U34) |
| layer 1 hd ff_100C_1v95 extracted cell_rise | median <= 10.00 % | 28.74 % | listed miss (U1) |
| layer 1 hd ff_100C_1v95 extracted fall_capacitance | median <= 10.00 % + 1 x the shipped tables' median (rise - fall)/fall split = 16.62 % | 11.42 % | pass |
| layer 1 hd ff_100C_1v95 extracted fall_transition | median <= 10.00 % | 4.74 % | pass |
| layer 1 hd ff_100C_1v95 extracted leakage_power | median <= 10.00 % | 87.29 % | listed miss (U34) |
| layer 1 hd ff_100C_1v95 extracted rise_capacitance | median <= 10.00 % | 3.68 % | pass |
| layer 1 hd ff_100C_1v95 extracted rise_transition | median <= 10.00 % | 26.43 % | listed miss (U2) |
| layer 1 hdll ff_100C_1v95 plain capacitance | median <= 25.00 % | 1.37 % | pass |
| layer 1 hdll ff_100C_1v95 plain cell_fall | median <= 25.00 % | 10.48 % | pass |
| layer 1 hdll ff_100C_1v95 plain cell_leakage_power | median <= 25.00 % | 96.89 % | listed miss (U33) |
| layer 1 hdll ff_100C_1v95 plain cell_rise | median <= 25.00 % | 13.72 % | pass |
| layer 1 hdll ff_100C_1v95 plain fall_capacitance | median <= 25.00 % | 5.97 % | pass |
| layer 1 hdll ff_100C_1v95 plain fall_transition | median <= 25.00 % | 5.19 % | pass |
| layer 1 hdll ff_100C_1v95 plain leakage_power | median <= 25.00 % | 96.24 % | listed miss (U33) |
| layer 1 hdll ff_100C_1v95 plain rise_capacitance | median <= 25.00 % | 7.30 % | pass |
| layer 1 hdll ff_100C_1v95 plain rise_transition | median <= 25.00 % | 15.02 % | pass |
| OpenSTA reads obleff_hdll_ff_100C_1.950v_jct.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_ff_100C_1.950v_jct.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hdll ff_100C_1v95 extracted capacitance | median <= 10.00 % | 14.49 % | listed miss (U5) |
| layer 1 hdll ff_100C_1v95 extracted cell_fall | median <= 10.00 % | 15.74 % | listed miss (U5) |
| layer 1 hdll ff_100C_1v95 extracted cell_leakage_power | median <= 10.00 % | 97.66 % | listed miss (U34) |
| layer 1 hdll ff_100C_1v95 extracted cell_rise | median <= 10.00 % | 20.80 % | listed miss (U5) |
| layer 1 hdll ff_100C_1v95 extracted fall_capacitance | median <= 10.00 % + 1 x the shipped tables' median (rise - fall)/fall split = 20.09 % | 20.14 % | listed miss (U5) |
| layer 1 hdll ff_100C_1v95 extracted fall_transition | median <= 10.00 % | 4.71 % | pass |
| layer 1 hdll ff_100C_1v95 extracted leakage_power | median <= 10.00 % | 97.75 % | listed miss (U34) |
| layer 1 hdll ff_100C_1v95 extracted rise_capacitance | median <= 10.00 % | 8.57 % | pass |
| layer 1 hdll ff_100C_1v95 extracted rise_transition | median <= 10.00 % | 21.28 % | listed miss (U5) |
| layer 2 hd on-grid capacitance | worst <= 2.00 % | 0.04 % (sky130_fd_sc_hd__buf_1 A) | pass |
| layer 2 hd on-grid cell_fall | worst <= 0.50 % | 0.03 % (sky130_fd_sc_hd__nor2_1 A_to_Y) | pass |
| layer 2 hd on-grid cell_rise | worst <= 0.50 % | 0.02 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd on-grid fall_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd on-grid fall_transition | worst <= 0.50 % | 0.08 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd on-grid input_fall_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hd__nor2_1 B when A) | pass |
| layer 2 hd on-grid input_rise_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hd__nor2_1 B when A) | pass |
| layer 2 hd on-grid leakage_power | worst <= 2.00 % | 0.08 % (sky130_fd_sc_hd__buf_1 !A) | pass |
| layer 2 hd on-grid rise_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd on-grid rise_transition | worst <= 0.50 % | 0.12 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd off-grid capacitance | worst <= 2.00 % | 0.03 % (sky130_fd_sc_hd__buf_1 A) | pass |
| layer 2 hd off-grid cell_fall | worst <= 5.00 % | 0.54 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd off-grid cell_rise | worst <= 5.00 % | 1.48 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd off-grid fall_power | worst <= 5.00 % | 0.31 % (sky130_fd_sc_hd__nor2_1 A_to_Y) | pass |
| layer 2 hd off-grid fall_transition | worst <= 5.00 % | 0.22 % (sky130_fd_sc_hd__nor2_1 B_to_Y) | pass |
| layer 2 hd off-grid input_fall_power | worst <= 5.00 % | 0.13 % (sky130_fd_sc_hd__nor2_1 B when A) | pass |
| layer 2 hd off-grid input_rise_power | worst <= 5.00 % | 0.00 % (sky130_fd_sc_hd__nor2_1 B when A) | pass |
| layer 2 hd off-grid leakage_power | worst <= 2.00 % | 0.07 % (sky130_fd_sc_hd__inv_1 !A) | pass |
| layer 2 hd off-grid rise_power | worst <= 5.00 % | 0.11 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd off-grid rise_transition | worst <= 5.00 % | 0.48 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| OpenSTA reads obleff_hd_tt_25C_0.190v_jct.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hd_tt_25C_0.190v_jct.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 2 hd timed path, input rising | value <= 10.00 % | 5.80 % | pass |
| layer 2 hd timed path, input falling | value <= 10.00 % | 2.96 % | pass |
| layer 2 hd path after OpenSTA's own SDF | value <= 0.10 % | 0.00 % | pass |
| layer 2 hd chain power (OpenSTA report_power against ngspice) | value <= 5.00 % | 0.43 % | pass |
| OpenSTA reads obleff_hd_tt_25C_0.190v_jct.lib, chain.spef and chain.sdf | exit 0, no line starting with Warning or Error | none | pass |
| layer 2 hdll on-grid capacitance | worst <= 2.00 % | 0.04 % (sky130_fd_sc_hdll__nor2_1 A) | pass |
| layer 2 hdll on-grid cell_fall | worst <= 0.50 % | 0.12 % (sky130_fd_sc_hdll__inv_1 A_to_Y) | pass |
| layer 2 hdll on-grid cell_rise | worst <= 0.50 % | 0.02 % (sky130_fd_sc_hdll__inv_1 A_to_Y) | pass |
| layer 2 hdll on-grid fall_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hdll__nor2_1 B_to_Y) | pass |
| layer 2 hdll on-grid fall_transition | worst <= 0.50 % | 0.16 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll on-grid input_fall_power | worst <= 0.50 % | 0.01 % (sky130_fd_sc_hdll__nor2_1 A when B) | pass |
| layer 2 hdll on-grid input_rise_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hdll__nor2_1 B when A) | pass |
| layer 2 hdll on-grid leakage_power | worst <= 2.00 % | 0.22 % (sky130_fd_sc_hdll__nor2_1 !A&B) | pass |
| layer 2 hdll on-grid rise_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll on-grid rise_transition | worst <= 0.50 % | 0.13 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll off-grid capacitance | worst <= 2.00 % | 0.04 % (sky130_fd_sc_hdll__nor2_1 A) | pass |
| layer 2 hdll off-grid cell_fall | worst <= 5.00 % | 0.70 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll off-grid cell_rise | worst <= 5.00 % | 1.83 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll off-grid fall_power | worst <= 5.00 % | 0.44 % (sky130_fd_sc_hdll__nor2_1 A_to_Y) | pass |
| layer 2 hdll off-grid fall_transition | worst <= 5.00 % | 1.54 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll off-grid input_fall_power | worst <= 5.00 % | 0.17 % (sky130_fd_sc_hdll__nor2_1 B when A) | pass |
| layer 2 hdll off-grid input_rise_power | worst <= 5.00 % | 0.08 % (sky130_fd_sc_hdll__nor2_1 B when A) | pass |
| layer 2 hdll off-grid leakage_power | worst <= 2.00 % | 0.18 % (sky130_fd_sc_hdll__nor2_1 !A&B) | pass |
| layer 2 hdll off-grid rise_power | worst <= 5.00 % | 0.16 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll off-grid rise_transition | worst <= 5.00 % | 1.22 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| OpenSTA reads obleff_hdll_tt_25C_0.160v_jct.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_tt_25C_0.160v_jct.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 2 hdll timed path, input rising | value <= 10.00 % | 6.24 % | pass |
| layer 2 hdll timed path, input falling | value <= 10.00 % | 6.37 % | pass |
| layer 2 hdll path after OpenSTA's own SDF | value <= 0.10 % | 0.00 % | pass |
| layer 2 hdll chain power (OpenSTA report_power against ngspice) | value <= 5.00 % | 0.91 % | pass |
| OpenSTA reads obleff_hdll_tt_25C_0.160v_jct.lib, chain.spef and chain.sdf | exit 0, no line starting with Warning or Error | none | pass |
| layer 3 hd sky130_fd_sc_hd__inv_1 A_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.85 % | 0.13 % | pass |
| layer 3 hd sky130_fd_sc_hd__inv_1 A_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.65 % | 0.04 % | pass |
| layer 3 hd sky130_fd_sc_hd__inv_1 A_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.72 % | 0.07 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 A_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 1.37 % | 0.54 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 A_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.85 % | 0.22 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 A_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 1.07 % | 0.36 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 B_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.70 % | 0.07 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 B_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.71 % | 0.07 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 B_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.71 % | 0.07 % | pass |
| layer 3 hd sky130_fd_sc_hd__buf_1 A_to_X rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 4.34 % | 1.36 % | pass |
| layer 3 hd sky130_fd_sc_hd__buf_1 A_to_X fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 11.04 % | 3.25 % | pass |
| layer 3 hd sky130_fd_sc_hd__buf_1 A_to_X average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 7.88 % | 2.42 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__inv_1 A_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.73 % | 0.08 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__inv_1 A_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.76 % | 0.06 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__inv_1 A_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.75 % | 0.07 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 A_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 1.54 % | 0.54 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 A_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 1.12 % | 0.25 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 A_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 1.37 % | 0.42 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 B_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.61 % | 0.04 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 B_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.69 % | 0.08 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 B_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.64 % | 0.06 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__buf_1 A_to_X rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 3.78 % | 0.87 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__buf_1 A_to_X fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 5.73 % | 1.44 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__buf_1 A_to_X average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 4.77 % | 1.17 % | pass |

## Bounds

The one table every check above reads (src/verify/bounds.cpp).

| bound | figure | kinds | limit | basis |
|---|---|---|---|---|
| shipped_median_plain | layer 1: our tables at the shipped index points against the shipped tables, kit's plain netlists | delay, transition, capacitance, leakage | median <= 25.00 % | the issues: plain netlists carry no wiring and no junction capacitance |
| shipped_median_extracted | layer 1: cells re-extracted with Magic against the shipped tables, raw | delay, transition, capacitance, leakage | median <= 10.00 % | the issues; nothing divided out: the drive offset (ours / shipped slope of delay against load, from device models the kit does not ship) is reported beside (docs/extraction.md); hd and hdll alike |
| shipped_median_extracted_fall_capacitance | layer 1: extracted fall_capacitance against the shipped | capacitance | median <= 10.00 % + 1 x the shipped tables' median (rise - fall)/fall split | our rise and fall capacitances are the charges of settled edges, equal by charge conservation; the shipped fall is below the shipped rise by that split |
| on_grid | layer 2: a direct run at an index point against the table's own value | delay, transition, energy | worst <= 0.50 % | = char's convergence tolerance (char/characterize.hpp): a rerun of an index point must reproduce it |
| off_grid | layer 2: a direct run off the index points against the table's interpolation | delay, transition, energy | worst <= 5.00 % | the issue; char's grid targets 4 % at its midpoints by default (kDefaultGridTarget), inside this bound |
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

Run: 1689 s wall on 6 jobs.
