<!-- The report `obleff check` wrote in the landing check of `.ci/run` (fresh clone of commit b312185, 8 cores, session 7: each check's bound and value from src/verify/bounds.cpp); its PNG histograms are not committed. -->
# obleff check

New corner: process tt, temperature 25 C, netlists plain; VDD hd 0.2025 V, hdll 0.233 V. Thresholds from each library's shipped header (slew 20-80 %, delay 50 %, derate 1). Sample: `tests/cases/check_sample.txt`; grid target 4.00 %.

## Layer 1: shipped corners against the shipped tables

Bounds: median <= 25.00 % per table kind with the kit's plain netlists (they carry no wiring capacitance and no junction areas); median <= 10.00 % for hd cells re-extracted from their layouts with Magic (hdll extracted: reported, no bound promised). Errors relative to the shipped value, delays with a floor of 0.1 x the input slew. Our tables are simulated at the shipped tables' own index points (`char --index-from`), so nothing is interpolated.

### Plain and extracted side by side (medians; worst in brackets)

| library | corner | kind | plain | extracted |
|---|---|---|---|---|
| hd | tt_025C_1v80 | all | 11.17 % (70.09 %) | 8.91 % (60.12 %) |
| hd | tt_025C_1v80 | capacitance | 13.43 % (21.99 %) | 5.76 % (6.27 %) |
| hd | tt_025C_1v80 | cell_fall | 9.20 % (70.09 %) | 3.42 % (36.09 %) |
| hd | tt_025C_1v80 | cell_fall/drive | 8.82 % (70.04 %) | 1.94 % (36.62 %) |
| hd | tt_025C_1v80 | cell_rise | 13.74 % (44.13 %) | 20.08 % (60.12 %) |
| hd | tt_025C_1v80 | cell_rise/drive | 11.72 % (50.49 %) | 3.90 % (22.31 %) |
| hd | tt_025C_1v80 | fall_capacitance | 8.79 % (18.58 %) | 10.17 % (13.36 %) |
| hd | tt_025C_1v80 | fall_transition | 6.75 % (42.53 %) | 1.16 % (10.72 %) |
| hd | tt_025C_1v80 | fall_transition/drive | 6.55 % (40.77 %) | 1.17 % (11.19 %) |
| hd | tt_025C_1v80 | rise_capacitance | 17.77 % (25.12 %) | 1.10 % (1.99 %) |
| hd | tt_025C_1v80 | rise_transition | 13.45 % (32.18 %) | 19.27 % (38.86 %) |
| hd | tt_025C_1v80 | rise_transition/drive | 10.92 % (42.44 %) | 1.77 % (19.93 %) |
| hdll | tt_025C_1v80 | all | 12.54 % (56.52 %) | 11.57 % (40.09 %) |
| hdll | tt_025C_1v80 | capacitance | 6.05 % (16.78 %) | 11.63 % (14.14 %) |
| hdll | tt_025C_1v80 | cell_fall | 7.95 % (56.52 %) | 6.88 % (24.66 %) |
| hdll | tt_025C_1v80 | cell_fall/drive | 6.75 % (56.22 %) | 6.18 % (25.00 %) |
| hdll | tt_025C_1v80 | cell_rise | 14.93 % (36.16 %) | 17.91 % (40.09 %) |
| hdll | tt_025C_1v80 | cell_rise/drive | 14.42 % (44.83 %) | 4.76 % (12.01 %) |
| hdll | tt_025C_1v80 | fall_capacitance | 1.77 % (12.27 %) | 17.80 % (24.16 %) |
| hdll | tt_025C_1v80 | fall_transition | 10.01 % (47.13 %) | 1.77 % (7.69 %) |
| hdll | tt_025C_1v80 | fall_transition/drive | 9.27 % (46.05 %) | 1.28 % (7.98 %) |
| hdll | tt_025C_1v80 | rise_capacitance | 12.15 % (20.81 %) | 5.79 % (6.24 %) |
| hdll | tt_025C_1v80 | rise_transition | 13.65 % (34.22 %) | 16.19 % (29.13 %) |
| hdll | tt_025C_1v80 | rise_transition/drive | 12.98 % (45.90 %) | 2.77 % (21.14 %) |
| hd | ss_n40C_1v44 | all | 17.50 % (58.23 %) | 15.94 % (43.96 %) |
| hd | ss_n40C_1v44 | capacitance | 14.81 % (19.30 %) | 7.23 % (14.12 %) |
| hd | ss_n40C_1v44 | cell_fall | 23.86 % (58.23 %) | 17.57 % (43.96 %) |
| hd | ss_n40C_1v44 | cell_fall/drive | 9.22 % (45.81 %) | 4.74 % (35.50 %) |
| hd | ss_n40C_1v44 | cell_rise | 12.10 % (41.97 %) | 14.98 % (30.01 %) |
| hd | ss_n40C_1v44 | cell_rise/drive | 11.30 % (42.31 %) | 2.94 % (24.56 %) |
| hd | ss_n40C_1v44 | fall_capacitance | 10.39 % (14.38 %) | 12.38 % (21.06 %) |
| hd | ss_n40C_1v44 | fall_transition | 21.92 % (56.33 %) | 14.25 % (25.56 %) |
| hd | ss_n40C_1v44 | fall_transition/drive | 9.65 % (43.33 %) | 4.74 % (34.70 %) |
| hd | ss_n40C_1v44 | rise_capacitance | 18.81 % (23.63 %) | 2.52 % (7.98 %) |
| hd | ss_n40C_1v44 | rise_transition | 13.32 % (41.50 %) | 16.17 % (40.38 %) |
| hd | ss_n40C_1v44 | rise_transition/drive | 10.66 % (42.57 %) | 1.61 % (28.34 %) |
| hdll | ss_n40C_1v44 | all | 23.09 % (59.73 %) | 13.77 % (48.96 %) |
| hdll | ss_n40C_1v44 | capacitance | 8.52 % (15.04 %) | 13.32 % (18.52 %) |
| hdll | ss_n40C_1v44 | cell_fall | 24.78 % (54.88 %) | 14.32 % (40.71 %) |
| hdll | ss_n40C_1v44 | cell_fall/drive | 9.00 % (41.98 %) | 11.15 % (35.98 %) |
| hdll | ss_n40C_1v44 | cell_rise | 17.80 % (47.05 %) | 15.12 % (48.61 %) |
| hdll | ss_n40C_1v44 | cell_rise/drive | 22.04 % (44.78 %) | 9.33 % (28.03 %) |
| hdll | ss_n40C_1v44 | fall_capacitance | 2.75 % (9.34 %) | 20.34 % (26.47 %) |
| hdll | ss_n40C_1v44 | fall_transition | 24.86 % (59.73 %) | 16.28 % (24.81 %) |
| hdll | ss_n40C_1v44 | fall_transition/drive | 8.93 % (48.21 %) | 2.98 % (27.29 %) |
| hdll | ss_n40C_1v44 | rise_capacitance | 13.67 % (20.11 %) | 7.09 % (11.45 %) |
| hdll | ss_n40C_1v44 | rise_transition | 13.58 % (47.04 %) | 9.83 % (48.96 %) |
| hdll | ss_n40C_1v44 | rise_transition/drive | 11.37 % (48.70 %) | 1.45 % (33.53 %) |
| hd | ff_100C_1v95 | all | 10.33 % (66.56 %) | 18.62 % (67.82 %) |
| hd | ff_100C_1v95 | capacitance | 9.96 % (21.08 %) | 7.10 % (9.20 %) |
| hd | ff_100C_1v95 | cell_fall | 5.19 % (37.19 %) | 8.39 % (41.84 %) |
| hd | ff_100C_1v95 | cell_fall/drive | 6.46 % (36.99 %) | 5.77 % (39.49 %) |
| hd | ff_100C_1v95 | cell_rise | 23.10 % (66.56 %) | 35.72 % (67.16 %) |
| hd | ff_100C_1v95 | cell_rise/drive | 16.79 % (40.52 %) | 7.45 % (29.52 %) |
| hd | ff_100C_1v95 | fall_capacitance | 6.17 % (18.54 %) | 10.50 % (15.92 %) |
| hd | ff_100C_1v95 | fall_transition | 5.66 % (34.62 %) | 2.44 % (22.54 %) |
| hd | ff_100C_1v95 | fall_transition/drive | 5.49 % (35.75 %) | 2.25 % (18.15 %) |
| hd | ff_100C_1v95 | rise_capacitance | 13.89 % (23.44 %) | 2.95 % (5.02 %) |
| hd | ff_100C_1v95 | rise_transition | 22.96 % (58.44 %) | 31.81 % (67.82 %) |
| hd | ff_100C_1v95 | rise_transition/drive | 15.15 % (45.65 %) | 4.83 % (40.66 %) |
| hdll | ff_100C_1v95 | all | 10.05 % (44.44 %) | 18.87 % (44.14 %) |
| hdll | ff_100C_1v95 | capacitance | 2.70 % (15.90 %) | 13.62 % (16.89 %) |
| hdll | ff_100C_1v95 | cell_fall | 4.68 % (34.77 %) | 10.44 % (30.28 %) |
| hdll | ff_100C_1v95 | cell_fall/drive | 3.74 % (34.80 %) | 8.67 % (25.24 %) |
| hdll | ff_100C_1v95 | cell_rise | 17.42 % (35.14 %) | 30.63 % (44.14 %) |
| hdll | ff_100C_1v95 | cell_rise/drive | 8.56 % (37.13 %) | 2.13 % (16.47 %) |
| hdll | ff_100C_1v95 | fall_capacitance | 4.63 % (12.39 %) | 19.30 % (27.00 %) |
| hdll | ff_100C_1v95 | fall_transition | 5.93 % (44.44 %) | 5.65 % (19.19 %) |
| hdll | ff_100C_1v95 | fall_transition/drive | 6.51 % (44.47 %) | 2.53 % (14.57 %) |
| hdll | ff_100C_1v95 | rise_capacitance | 8.62 % (19.14 %) | 7.97 % (9.15 %) |
| hdll | ff_100C_1v95 | rise_transition | 19.55 % (33.90 %) | 27.19 % (36.32 %) |
| hdll | ff_100C_1v95 | rise_transition/drive | 12.47 % (42.50 %) | 1.01 % (29.06 %) |

Rows `<kind>/drive`: each edge's delay and transition divided by its arc's drive ratio below. Not bounded: `three_state_disable` (measured to the output leaving the pulled level by 10 % of VDD, which the shipped tables do not; docs/char.md), and with extracted netlists `three_state_enable` (its own precharge method). Extracted `fall_capacitance`: our rise and fall capacitances are the charges of settled edges, equal by charge conservation, while the shipped fall is below the shipped rise by the split named in its row; its bound is 10 % plus that measured split.

### Drive: ours against the shipped tables

The slope of each arc's delay against load (its output's drive resistance) at the shipped middle slew, ours / shipped: a ratio above 1 is a weaker device. Parasitics move a delay's intercept, not this slope, so extraction cannot change it (plain and extracted agree below). Measured with hd inv_1 at tt 1.8 V 25 C (slew 0.122 ns, loads 9.5 and 67.9 fF, docs/extraction.md): shipped pull-up 5.640 kohm, pull-down 3.343 kohm; the kit's continuous models (`combined/`, which obleff uses) 7.390 (1.31x) and 3.257 (0.97x); its original binned s8 models (`ngspice/`) 6.617 (1.17x) and 2.902 (0.87x). Neither of the kit's model sets drives like the models the shipped tables were made with, whose provenance the kit does not state. So for extracted netlists the timing kinds are bounded (10 %) after each edge is divided by its own drive ratio: that tests what extraction adds (the intercept: wiring and junction capacitance), which the plain netlists miss (their `/drive` rows).

| library | corner | netlist | edge | median | range |
|---|---|---|---|---|---|
| hd | tt_025C_1v80 | plain | pull_up | 1.251 | 1.178..1.310 |
| hd | tt_025C_1v80 | plain | pull_down | 1.012 | 0.970..1.018 |
| hd | tt_025C_1v80 | extracted | pull_up | 1.252 | 1.179..1.309 |
| hd | tt_025C_1v80 | extracted | pull_down | 0.999 | 0.966..1.009 |
| hdll | tt_025C_1v80 | plain | pull_up | 1.311 | 1.187..1.311 |
| hdll | tt_025C_1v80 | plain | pull_down | 0.990 | 0.980..0.990 |
| hdll | tt_025C_1v80 | extracted | pull_up | 1.312 | 1.188..1.312 |
| hdll | tt_025C_1v80 | extracted | pull_down | 0.997 | 0.975..0.997 |
| hd | ss_n40C_1v44 | plain | pull_up | 1.169 | 1.006..1.298 |
| hd | ss_n40C_1v44 | plain | pull_down | 0.840 | 0.771..0.841 |
| hd | ss_n40C_1v44 | extracted | pull_up | 1.169 | 1.006..1.298 |
| hd | ss_n40C_1v44 | extracted | pull_down | 0.831 | 0.768..0.832 |
| hdll | ss_n40C_1v44 | plain | pull_up | 1.488 | 1.103..1.488 |
| hdll | ss_n40C_1v44 | plain | pull_down | 0.792 | 0.778..0.792 |
| hdll | ss_n40C_1v44 | extracted | pull_up | 1.489 | 1.104..1.489 |
| hdll | ss_n40C_1v44 | extracted | pull_down | 0.803 | 0.775..0.803 |
| hd | ff_100C_1v95 | plain | pull_up | 1.474 | 1.358..1.670 |
| hd | ff_100C_1v95 | plain | pull_down | 1.027 | 0.994..1.036 |
| hd | ff_100C_1v95 | extracted | pull_up | 1.474 | 1.358..1.669 |
| hd | ff_100C_1v95 | extracted | pull_down | 1.020 | 0.991..1.037 |
| hdll | ff_100C_1v95 | plain | pull_up | 1.357 | 1.268..1.357 |
| hdll | ff_100C_1v95 | plain | pull_down | 1.036 | 1.001..1.036 |
| hdll | ff_100C_1v95 | extracted | pull_up | 1.356 | 1.268..1.356 |
| hdll | ff_100C_1v95 | extracted | pull_down | 1.040 | 0.996..1.040 |

### hd tt_025C_1v80 plain

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                64                28                 0                77                 0                34
          5-10                 0                37                39                 2                43                 0                38
         10-15                 3                30                40                 1                30                 1                39
         15-20                 0                20                34                 1                21                 2                32
         20-25                 1                16                31                 0                10                 0                32
         25-50                 0                24                24                 0                15                 1                21
        50-100                 0                 5                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 796 | 11.17 % | 29.96 % | 70.09 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 6.51e-10 load 5e-16 |
| capacitance | 4 | 13.43 % | 21.99 % | 21.99 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 9.20 % | 41.04 % | 70.09 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 6.51e-10 load 5e-16 |
| cell_rise | 196 | 13.74 % | 29.21 % | 44.13 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.5e-09 load 5e-16 |
| fall_capacitance | 4 | 8.79 % | 18.58 % | 18.58 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 6.75 % | 29.43 % | 42.53 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 17.77 % | 25.12 % | 25.12 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 13.45 % | 29.15 % | 32.18 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.31e-11 load 5e-16 |


### hd tt_025C_1v80 extracted

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 1               130                 3                 0               187                 4                 7
          5-10                 3                27                17                 2                 7                 0                23
         10-15                 0                26                21                 2                 2                 0                25
         15-20                 0                 8                56                 0                 0                 0                46
         20-25                 0                 0                68                 0                 0                 0                29
         25-50                 0                 5                29                 0                 0                 0                66
        50-100                 0                 0                 2                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 796 | 8.91 % | 29.85 % | 60.12 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1.5e-09 load 5e-16 |
| capacitance | 4 | 5.76 % | 6.27 % | 6.27 % | sky130_fd_sc_hd__nor2_1 B slew 0 load 0 |
| cell_fall | 196 | 3.42 % | 16.23 % | 36.09 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1.5e-09 load 5e-16 |
| cell_rise | 196 | 20.08 % | 30.78 % | 60.12 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1.5e-09 load 5e-16 |
| fall_capacitance | 4 | 10.17 % | 13.36 % | 13.36 % | sky130_fd_sc_hd__nor2_1 B slew 0 load 0 |
| fall_transition | 196 | 1.16 % | 4.97 % | 10.72 % | sky130_fd_sc_hd__buf_1 A_to_X slew 5.31e-11 load 5e-16 |
| rise_capacitance | 4 | 1.10 % | 1.99 % | 1.99 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 19.27 % | 30.71 % | 38.86 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |


### hdll tt_025C_1v80 plain

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                32                12                 3                27                 0                15
          5-10                 3                23                17                 0                22                 1                14
         10-15                 0                12                22                 1                15                 2                28
         15-20                 1                10                14                 0                10                 0                10
         20-25                 0                 8                18                 0                 8                 1                13
         25-50                 0                12                15                 0                16                 0                18
        50-100                 0                 1                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 404 | 12.54 % | 32.51 % | 56.52 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 6.51e-10 load 5e-16 |
| capacitance | 4 | 6.05 % | 16.78 % | 16.78 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 98 | 7.95 % | 41.71 % | 56.52 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 6.51e-10 load 5e-16 |
| cell_rise | 98 | 14.93 % | 28.77 % | 36.16 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.5e-09 load 5e-16 |
| fall_capacitance | 4 | 1.77 % | 12.27 % | 12.27 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| fall_transition | 98 | 10.01 % | 39.48 % | 47.13 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 12.15 % | 20.81 % | 20.81 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| rise_transition | 98 | 13.65 % | 32.51 % | 34.22 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.31e-11 load 5e-16 |


### hdll tt_025C_1v80 extracted

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                37                 0                 0                91                 1                10
          5-10                 0                20                10                 0                 7                 3                 9
         10-15                 4                21                17                 0                 0                 0                10
         15-20                 0                14                32                 3                 0                 0                39
         20-25                 0                 6                16                 1                 0                 0                 0
         25-50                 0                 0                23                 0                 0                 0                30
        50-100                 0                 0                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 404 | 11.57 % | 28.25 % | 40.09 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1.5e-09 load 5e-16 |
| capacitance | 4 | 11.63 % | 14.14 % | 14.14 % | sky130_fd_sc_hdll__nor2_1 B slew 0 load 0 |
| cell_fall | 98 | 6.88 % | 21.36 % | 24.66 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.5e-09 load 5e-16 |
| cell_rise | 98 | 17.91 % | 30.06 % | 40.09 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1.5e-09 load 5e-16 |
| fall_capacitance | 4 | 17.80 % | 24.16 % | 24.16 % | sky130_fd_sc_hdll__nor2_1 B slew 0 load 0 |
| fall_transition | 98 | 1.77 % | 5.39 % | 7.69 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 5.79 % | 6.24 % | 6.24 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| rise_transition | 98 | 16.19 % | 28.45 % | 29.13 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 2.31e-11 load 5e-16 |


### hd ss_n40C_1v44 plain

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                 6                38                 0                20                 0                39
          5-10                 0                 7                49                 2                32                 0                36
         10-15                 2                12                41                 2                17                 1                45
         15-20                 2                33                22                 0                10                 2                27
         20-25                 0                50                15                 0                47                 1                11
         25-50                 0                86                31                 0                66                 0                38
        50-100                 0                 2                 0                 0                 4                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 796 | 17.50 % | 39.95 % | 58.23 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 5e-09 load 5e-16 |
| capacitance | 4 | 14.81 % | 19.30 % | 19.30 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 23.86 % | 41.87 % | 58.23 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 5e-09 load 5e-16 |
| cell_rise | 196 | 12.10 % | 33.06 % | 41.97 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1e-11 load 5e-16 |
| fall_capacitance | 4 | 10.39 % | 14.38 % | 14.38 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 21.92 % | 47.44 % | 56.33 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 18.81 % | 23.63 % | 23.63 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 13.32 % | 28.94 % | 41.50 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.82e-11 load 5e-16 |


### hd ss_n40C_1v44 extracted

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 1                24                22                 0                71                 3                61
          5-10                 2                14                24                 1                15                 1                18
         10-15                 1                27                52                 2                16                 0                 4
         15-20                 0                68                62                 0                49                 0                63
         20-25                 0                38                14                 1                37                 0                16
         25-50                 0                25                22                 0                 8                 0                34
        50-100                 0                 0                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 796 | 15.94 % | 29.73 % | 43.96 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 5e-09 load 5e-16 |
| capacitance | 4 | 7.23 % | 14.12 % | 14.12 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 17.57 % | 32.67 % | 43.96 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 5e-09 load 5e-16 |
| cell_rise | 196 | 14.98 % | 28.96 % | 30.01 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 7.94e-11 load 2.12e-13 |
| fall_capacitance | 4 | 12.38 % | 21.06 % | 21.06 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 14.25 % | 24.88 % | 25.56 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 7.94e-11 load 2.82e-14 |
| rise_capacitance | 4 | 2.52 % | 7.98 % | 7.98 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 16.17 % | 32.20 % | 40.38 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |


### hdll ss_n40C_1v44 plain

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                 7                15                 3                 3                 0                19
          5-10                 3                 6                15                 1                 9                 0                23
         10-15                 0                 5                14                 0                 9                 3                 9
         15-20                 1                11                 9                 0                 6                 0                 5
         20-25                 0                21                 7                 0                24                 1                 7
         25-50                 0                47                38                 0                45                 0                35
        50-100                 0                 1                 0                 0                 2                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 404 | 23.09 % | 46.04 % | 59.73 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| capacitance | 4 | 8.52 % | 15.04 % | 15.04 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 98 | 24.78 % | 40.86 % | 54.88 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 5e-09 load 5e-16 |
| cell_rise | 98 | 17.80 % | 46.22 % | 47.05 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 2.82e-11 load 1.58e-13 |
| fall_capacitance | 4 | 2.75 % | 9.34 % | 9.34 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| fall_transition | 98 | 24.86 % | 48.07 % | 59.73 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 13.67 % | 20.11 % | 20.11 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| rise_transition | 98 | 13.58 % | 46.10 % | 47.04 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 2.82e-11 load 1.58e-13 |


### hdll ss_n40C_1v44 extracted

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                32                19                 0                24                 1                11
          5-10                 0                13                20                 0                12                 2                40
         10-15                 3                 6                10                 0                10                 1                 9
         15-20                 1                17                11                 2                12                 0                 0
         20-25                 0                22                 7                 1                40                 0                 0
         25-50                 0                 8                31                 1                 0                 0                38
        50-100                 0                 0                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 404 | 13.77 % | 47.38 % | 48.96 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 2.82e-11 load 1.3e-15 |
| capacitance | 4 | 13.32 % | 18.52 % | 18.52 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 98 | 14.32 % | 29.98 % | 40.71 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 5e-09 load 5e-16 |
| cell_rise | 98 | 15.12 % | 47.33 % | 48.61 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 7.94e-11 load 6.05e-14 |
| fall_capacitance | 4 | 20.34 % | 26.47 % | 26.47 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| fall_transition | 98 | 16.28 % | 24.17 % | 24.81 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 2.24e-10 load 6.05e-14 |
| rise_capacitance | 4 | 7.09 % | 11.45 % | 11.45 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| rise_transition | 98 | 9.83 % | 48.31 % | 48.96 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 2.82e-11 load 1.3e-15 |


### hd ff_100C_1v95 plain

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                95                30                 2                91                 0                29
          5-10                 2                46                20                 1                40                 1                29
         10-15                 1                25                19                 0                31                 2                15
         15-20                 0                11                17                 1                17                 0                 8
         20-25                 1                11                17                 0                 8                 1                22
         25-50                 0                 8                78                 0                 9                 0                77
        50-100                 0                 0                15                 0                 0                 0                16
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 796 | 10.33 % | 45.75 % | 66.56 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 2.31e-11 load 2.49e-13 |
| capacitance | 4 | 9.96 % | 21.08 % | 21.08 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 5.19 % | 23.71 % | 37.19 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1.22e-10 load 5e-16 |
| cell_rise | 196 | 23.10 % | 59.47 % | 66.56 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 2.31e-11 load 2.49e-13 |
| fall_capacitance | 4 | 6.17 % | 18.54 % | 18.54 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 5.66 % | 24.34 % | 34.62 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 13.89 % | 23.44 % | 23.44 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 22.96 % | 56.87 % | 58.44 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 2.82e-10 load 2.49e-13 |


### hd ff_100C_1v95 extracted

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                69                 2                 0               143                 3                 3
          5-10                 4                44                 3                 2                39                 1                 8
         10-15                 0                25                 6                 1                 8                 0                 9
         15-20                 0                16                 7                 1                 4                 0                10
         20-25                 0                16                14                 0                 2                 0                 9
         25-50                 0                26               143                 0                 0                 0               133
        50-100                 0                 0                21                 0                 0                 0                24
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 796 | 18.62 % | 52.78 % | 67.82 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| capacitance | 4 | 7.10 % | 9.20 % | 9.20 % | sky130_fd_sc_hd__nor2_1 B slew 0 load 0 |
| cell_fall | 196 | 8.39 % | 35.94 % | 41.84 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 2.82e-10 load 3.19e-15 |
| cell_rise | 196 | 35.72 % | 63.36 % | 67.16 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 2.31e-11 load 2.49e-13 |
| fall_capacitance | 4 | 10.50 % | 15.92 % | 15.92 % | sky130_fd_sc_hd__nor2_1 B slew 0 load 0 |
| fall_transition | 196 | 2.44 % | 13.32 % | 22.54 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 2.95 % | 5.02 % | 5.02 % | sky130_fd_sc_hd__inv_1 A slew 0 load 0 |
| rise_transition | 196 | 31.81 % | 58.80 % | 67.82 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |


### hdll ff_100C_1v95 plain

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 3                53                12                 2                41                 0                 8
          5-10                 0                25                14                 1                21                 3                19
         10-15                 0                 6                13                 1                10                 0                11
         15-20                 1                 5                13                 0                 7                 1                11
         20-25                 0                 4                18                 0                 8                 0                16
         25-50                 0                 5                28                 0                11                 0                33
        50-100                 0                 0                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 404 | 10.05 % | 32.55 % | 44.44 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| capacitance | 4 | 2.70 % | 15.90 % | 15.90 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 98 | 4.68 % | 25.61 % | 34.77 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1.22e-10 load 5e-16 |
| cell_rise | 98 | 17.42 % | 33.59 % | 35.14 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 2.31e-11 load 1.65e-13 |
| fall_capacitance | 4 | 4.63 % | 12.39 % | 12.39 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| fall_transition | 98 | 5.93 % | 30.47 % | 44.44 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 8.62 % | 19.14 % | 19.14 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| rise_transition | 98 | 19.55 % | 33.55 % | 33.90 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 6.51e-10 load 1.65e-13 |


### hdll ff_100C_1v95 extracted

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                28                 0                 0                48                 0                 5
          5-10                 0                18                 0                 0                37                 4                 6
         10-15                 3                15                 0                 0                 7                 0                13
         15-20                 1                 7                 0                 3                 6                 0                 5
         20-25                 0                13                11                 0                 0                 0                 5
         25-50                 0                17                87                 1                 0                 0                64
        50-100                 0                 0                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 404 | 18.87 % | 34.78 % | 44.14 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.5e-09 load 2.03e-14 |
| capacitance | 4 | 13.62 % | 16.89 % | 16.89 % | sky130_fd_sc_hdll__nor2_1 B slew 0 load 0 |
| cell_fall | 98 | 10.44 % | 28.66 % | 30.28 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| cell_rise | 98 | 30.63 % | 38.40 % | 44.14 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.5e-09 load 2.03e-14 |
| fall_capacitance | 4 | 19.30 % | 27.00 % | 27.00 % | sky130_fd_sc_hdll__nor2_1 B slew 0 load 0 |
| fall_transition | 98 | 5.65 % | 16.11 % | 19.19 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 7.97 % | 9.15 % | 9.15 % | sky130_fd_sc_hdll__inv_1 A slew 0 load 0 |
| rise_transition | 98 | 27.19 % | 35.34 % | 36.32 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1e-11 load 5e-16 |


## Layer 2: the new corner against direct transistor runs

On-grid (2 random index points per arc): the direct run must give the table's own value, worst <= 0.50 % (char's convergence tolerance). Off-grid (6 log-uniform points per arc, never within 1 % of an index): worst <= 5.00 % per point. Pin capacitance: the Liberty value against these runs' input charge, beyond the spread across the pin's sensitising states, <= 2.00 %; leakage per state <= 2.00 %.

### hd on-grid

```
       error %       capacitance         cell_fall         cell_rise        fall_power   fall_transition  input_fall_power  input_rise_power     leakage_power        rise_power   rise_transition
         0-0.1                 4                 8                 8                 8                 8                 4                 4                16                 8                 8
       0.1-0.2                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
       0.2-0.5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
         0.5-1                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           1-2                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           2-5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
            >5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 76 | 0.00 % | 0.02 % | 0.03 % | sky130_fd_sc_hd__nor2_1 !A&B slew 0 load 0 |
| capacitance | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 8 | 0.00 % | 0.01 % | 0.01 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 0.00425 load 1.28e-15 |
| cell_rise | 8 | 0.00 % | 0.01 % | 0.01 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 0.00355 load 4.72e-14 |
| fall_power | 8 | 0.00 % | 0.02 % | 0.02 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 0.00122 load 1e-16 |
| fall_transition | 8 | 0.00 % | 0.01 % | 0.01 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 0.00425 load 1.28e-15 |
| input_fall_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__nor2_1 B when A slew 0.0519 load 0 |
| input_rise_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__nor2_1 B when A slew 0.0519 load 0 |
| leakage_power | 16 | 0.01 % | 0.03 % | 0.03 % | sky130_fd_sc_hd__nor2_1 !A&B slew 0 load 0 |
| rise_power | 8 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__buf_1 A_to_X slew 0.0124 load 1.07e-14 |
| rise_transition | 8 | 0.01 % | 0.03 % | 0.03 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 0.00355 load 4.72e-14 |


### hd off-grid

```
       error %       capacitance         cell_fall         cell_rise        fall_power   fall_transition  input_fall_power  input_rise_power     leakage_power        rise_power   rise_transition
         0-0.5                 4                24                24                24                23                 4                 3                48                24                24
         0.5-1                 0                 0                 0                 0                 1                 0                 0                 0                 0                 0
           1-2                 0                 0                 0                 0                 0                 0                 1                 0                 0                 0
           2-3                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           3-4                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           4-5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
          5-10                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           >10                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 204 | 0.01 % | 0.15 % | 1.37 % | sky130_fd_sc_hd__nor2_1 B when A slew 0.000338 load 0 |
| capacitance | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 24 | 0.01 % | 0.40 % | 0.45 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.52e-09 load 1.58e-15 |
| cell_rise | 24 | 0.02 % | 0.15 % | 0.18 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 3.86e-06 load 2.85e-16 |
| fall_power | 24 | 0.00 % | 0.11 % | 0.13 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 3.86e-06 load 2.85e-16 |
| fall_transition | 24 | 0.01 % | 0.48 % | 0.65 % | sky130_fd_sc_hd__nor2_1 A_to_Y slew 0.00187 load 1.97e-14 |
| input_fall_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__nor2_1 B when A slew 1.25e-08 load 0 |
| input_rise_power | 4 | 0.03 % | 1.37 % | 1.37 % | sky130_fd_sc_hd__nor2_1 B when A slew 0.000338 load 0 |
| leakage_power | 48 | 0.01 % | 0.04 % | 0.04 % | sky130_fd_sc_hd__inv_1 A slew 0 load 0 |
| rise_power | 24 | 0.00 % | 0.04 % | 0.08 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.03e-10 load 1.02e-15 |
| rise_transition | 24 | 0.01 % | 0.09 % | 0.09 % | sky130_fd_sc_hd__nor2_1 A_to_Y slew 2.52e-09 load 3.46e-14 |


### hd timed path

inv_1 (fo3) -> nor2_1 -> buf_1 (fo2) -> inv_1 -> nor2_1 (fo2) -> buf_1 (input slew 5.578e-07 s, output load 2.785e-15 F, wires 50 ohm per branch and 0.5 fF per net in `chain.spef`)

| input edge | OpenSTA | OpenSTA after its SDF | ngspice | error |
|---|---|---|---|---|
| rise | 0.013639 s | 0.013639 s | 0.013932 s | 2.10 % |
| fall | 0.0084331 s | 0.0084331 s | 0.0084008 s | 0.38 % |

Power of the same chain, input toggling once per 0.2725 s (OpenSTA: activity 1, duty 0.5): OpenSTA internal 8.004e-16 W, switching 1.326e-15 W, leakage 4.744e-14 W; energy per input cycle OpenSTA 2.7014e-14 J, ngspice 2.7127e-14 J: 0.42 %.

### hdll on-grid

```
       error %       capacitance         cell_fall         cell_rise        fall_power   fall_transition  input_fall_power  input_rise_power     leakage_power        rise_power   rise_transition
         0-0.1                 4                 8                 8                 8                 8                 4                 4                16                 8                 8
       0.1-0.2                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
       0.2-0.5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
         0.5-1                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           1-2                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           2-5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
            >5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 76 | 0.00 % | 0.03 % | 0.05 % | sky130_fd_sc_hdll__nor2_1 !A&B slew 0 load 0 |
| capacitance | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 8 | 0.00 % | 0.01 % | 0.01 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 6.44e-07 load 2.02e-15 |
| cell_rise | 8 | 0.00 % | 0.03 % | 0.03 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 6.44e-07 load 2.02e-15 |
| fall_power | 8 | 0.00 % | 0.02 % | 0.02 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 0.000435 load 1e-16 |
| fall_transition | 8 | 0.00 % | 0.02 % | 0.02 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 0.000435 load 1e-16 |
| input_fall_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__nor2_1 B when A slew 0.0692 load 0 |
| input_rise_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__nor2_1 B when A slew 0.0692 load 0 |
| leakage_power | 16 | 0.01 % | 0.05 % | 0.05 % | sky130_fd_sc_hdll__nor2_1 !A&B slew 0 load 0 |
| rise_power | 8 | 0.00 % | 0.05 % | 0.05 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 0.000435 load 1e-16 |
| rise_transition | 8 | 0.00 % | 0.01 % | 0.01 % | sky130_fd_sc_hdll__nor2_1 A_to_Y slew 6.44e-07 load 2.02e-15 |


### hdll off-grid

```
       error %       capacitance         cell_fall         cell_rise        fall_power   fall_transition  input_fall_power  input_rise_power     leakage_power        rise_power   rise_transition
         0-0.5                 4                22                22                24                21                 4                 3                48                22                24
         0.5-1                 0                 0                 2                 0                 1                 0                 0                 0                 2                 0
           1-2                 0                 0                 0                 0                 2                 0                 1                 0                 0                 0
           2-3                 0                 2                 0                 0                 0                 0                 0                 0                 0                 0
           3-4                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           4-5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
          5-10                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           >10                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 204 | 0.00 % | 0.35 % | 2.60 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.72e-09 load 1.62e-15 |
| capacitance | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 24 | 0.01 % | 2.14 % | 2.60 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.72e-09 load 1.62e-15 |
| cell_rise | 24 | 0.02 % | 0.67 % | 0.75 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.07e-10 load 1.05e-15 |
| fall_power | 24 | 0.00 % | 0.05 % | 0.22 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 0.000155 load 8.04e-15 |
| fall_transition | 24 | 0.00 % | 1.33 % | 1.44 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.72e-09 load 1.62e-15 |
| input_fall_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__nor2_1 B when A slew 1.37e-08 load 0 |
| input_rise_power | 4 | 0.04 % | 1.02 % | 1.02 % | sky130_fd_sc_hdll__nor2_1 B when A slew 0.000423 load 0 |
| leakage_power | 48 | 0.01 % | 0.03 % | 0.05 % | sky130_fd_sc_hdll__nor2_1 !A&B slew 0 load 0 |
| rise_power | 24 | 0.00 % | 0.58 % | 0.60 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.07e-10 load 1.05e-15 |
| rise_transition | 24 | 0.01 % | 0.04 % | 0.05 % | sky130_fd_sc_hdll__nor2_1 A_to_Y slew 1.07e-10 load 1.05e-15 |


### hdll timed path

inv_1 (fo3) -> nor2_1 -> buf_1 (fo2) -> inv_1 -> nor2_1 (fo2) -> buf_1 (input slew 6.442e-07 s, output load 3.002e-15 F, wires 50 ohm per branch and 0.5 fF per net in `chain.spef`)

| input edge | OpenSTA | OpenSTA after its SDF | ngspice | error |
|---|---|---|---|---|
| rise | 0.013635 s | 0.013635 s | 0.013895 s | 1.87 % |
| fall | 0.0084626 s | 0.0084626 s | 0.0083595 s | 1.23 % |

Power of the same chain, input toggling once per 0.2724 s (OpenSTA: activity 1, duty 0.5): OpenSTA internal 1.059e-15 W, switching 1.87e-15 W, leakage 5.56e-14 W; energy per input cycle OpenSTA 3.189e-14 J, ngspice 3.1924e-14 J: 0.11 %.

## Layer 3: logical effort played back at held-out loads

Bound per arc and edge: worst <= 0.50 % + 2 x the fit's worst training residual (see docs/effort.md), from the same runs.

| library | cell | arc | edge | g | p | fit residual | held-out worst | bound |
|---|---|---|---|---|---|---|---|---|
| hd | sky130_fd_sc_hd__inv_1 | A_to_Y | rise | 1.54 | 0.82231 | 0.03 % | 0.03 % | 0.56 % |
| hd | sky130_fd_sc_hd__inv_1 | A_to_Y | fall | 0.46001 | 0.25495 | 0.07 % | 0.06 % | 0.64 % |
| hd | sky130_fd_sc_hd__inv_1 | A_to_Y | average | 1 | 0.53863 | 0.03 % | 0.03 % | 0.57 % |
| hd | sky130_fd_sc_hd__nor2_1 | A_to_Y | rise | 2.7969 | 2.4654 | 0.09 % | 0.10 % | 0.67 % |
| hd | sky130_fd_sc_hd__nor2_1 | A_to_Y | fall | 0.41699 | 0.32077 | 0.62 % | 0.64 % | 1.74 % |
| hd | sky130_fd_sc_hd__nor2_1 | A_to_Y | average | 1.6069 | 1.3932 | 0.15 % | 0.14 % | 0.80 % |
| hd | sky130_fd_sc_hd__nor2_1 | B_to_Y | rise | 2.9196 | 2.1829 | 0.04 % | 0.03 % | 0.58 % |
| hd | sky130_fd_sc_hd__nor2_1 | B_to_Y | fall | 0.4099 | 0.29832 | 0.31 % | 0.30 % | 1.12 % |
| hd | sky130_fd_sc_hd__nor2_1 | B_to_Y | average | 1.6648 | 1.2406 | 0.06 % | 0.06 % | 0.63 % |
| hd | sky130_fd_sc_hd__buf_1 | A_to_X | rise | 0.75087 | 1.4147 | 8.68 % | 5.98 % | 17.86 % |
| hd | sky130_fd_sc_hd__buf_1 | A_to_X | fall | 0.66038 | 1.8204 | 4.22 % | 2.41 % | 8.95 % |
| hd | sky130_fd_sc_hd__buf_1 | A_to_X | average | 0.70469 | 1.6233 | 6.42 % | 4.00 % | 13.34 % |
| hdll | sky130_fd_sc_hdll__inv_1 | A_to_Y | rise | 1.63 | 0.80409 | 0.04 % | 0.03 % | 0.58 % |
| hdll | sky130_fd_sc_hdll__inv_1 | A_to_Y | fall | 0.37001 | 0.19145 | 0.07 % | 0.06 % | 0.64 % |
| hdll | sky130_fd_sc_hdll__inv_1 | A_to_Y | average | 1 | 0.49777 | 0.04 % | 0.03 % | 0.59 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | A_to_Y | rise | 2.9197 | 2.346 | 0.13 % | 0.09 % | 0.77 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | A_to_Y | fall | 0.34191 | 0.24486 | 0.56 % | 0.56 % | 1.62 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | A_to_Y | average | 1.6308 | 1.2955 | 0.18 % | 0.13 % | 0.85 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | B_to_Y | rise | 3.0444 | 2.0819 | 0.02 % | 0.02 % | 0.54 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | B_to_Y | fall | 0.33935 | 0.22752 | 0.27 % | 0.25 % | 1.04 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | B_to_Y | average | 1.6919 | 1.1547 | 0.04 % | 0.05 % | 0.59 % |
| hdll | sky130_fd_sc_hdll__buf_1 | A_to_X | rise | 1.0327 | 1.4257 | 6.77 % | 4.74 % | 14.04 % |
| hdll | sky130_fd_sc_hdll__buf_1 | A_to_X | fall | 0.67684 | 2.2377 | 2.20 % | 1.50 % | 4.90 % |
| hdll | sky130_fd_sc_hdll__buf_1 | A_to_X | average | 0.85228 | 1.8425 | 4.60 % | 3.12 % | 9.70 % |

## Checks

| check | bound | value | result |
|---|---|---|---|
| layer 1 hd tt_025C_1v80 plain capacitance | median <= 25.00 % | 13.43 % | pass |
| layer 1 hd tt_025C_1v80 plain cell_fall | median <= 25.00 % | 9.20 % | pass |
| layer 1 hd tt_025C_1v80 plain cell_rise | median <= 25.00 % | 13.74 % | pass |
| layer 1 hd tt_025C_1v80 plain fall_capacitance | median <= 25.00 % | 8.79 % | pass |
| layer 1 hd tt_025C_1v80 plain fall_transition | median <= 25.00 % | 6.75 % | pass |
| layer 1 hd tt_025C_1v80 plain rise_capacitance | median <= 25.00 % | 17.77 % | pass |
| layer 1 hd tt_025C_1v80 plain rise_transition | median <= 25.00 % | 13.45 % | pass |
| OpenSTA reads obleff_hd_tt_25C_1.800v.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hd_tt_25C_1.800v.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hd tt_025C_1v80 extracted capacitance | median <= 10.00 % | 5.76 % | pass |
| layer 1 hd tt_025C_1v80 extracted cell_fall/drive | median <= 10.00 % | 1.94 % | pass |
| layer 1 hd tt_025C_1v80 extracted cell_rise/drive | median <= 10.00 % | 3.90 % | pass |
| layer 1 hd tt_025C_1v80 extracted fall_capacitance | median <= 10.00 % + 1 x the shipped tables' median (rise - fall)/fall split = 18.73 % | 10.17 % | pass |
| layer 1 hd tt_025C_1v80 extracted fall_transition/drive | median <= 10.00 % | 1.17 % | pass |
| layer 1 hd tt_025C_1v80 extracted rise_capacitance | median <= 10.00 % | 1.10 % | pass |
| layer 1 hd tt_025C_1v80 extracted rise_transition/drive | median <= 10.00 % | 1.77 % | pass |
| layer 1 hdll tt_025C_1v80 plain capacitance | median <= 25.00 % | 6.05 % | pass |
| layer 1 hdll tt_025C_1v80 plain cell_fall | median <= 25.00 % | 7.95 % | pass |
| layer 1 hdll tt_025C_1v80 plain cell_rise | median <= 25.00 % | 14.93 % | pass |
| layer 1 hdll tt_025C_1v80 plain fall_capacitance | median <= 25.00 % | 1.77 % | pass |
| layer 1 hdll tt_025C_1v80 plain fall_transition | median <= 25.00 % | 10.01 % | pass |
| layer 1 hdll tt_025C_1v80 plain rise_capacitance | median <= 25.00 % | 12.15 % | pass |
| layer 1 hdll tt_025C_1v80 plain rise_transition | median <= 25.00 % | 13.65 % | pass |
| OpenSTA reads obleff_hdll_tt_25C_1.800v.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_tt_25C_1.800v.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hd ss_n40C_1v44 plain capacitance | median <= 25.00 % | 14.81 % | pass |
| layer 1 hd ss_n40C_1v44 plain cell_fall | median <= 25.00 % | 23.86 % | pass |
| layer 1 hd ss_n40C_1v44 plain cell_rise | median <= 25.00 % | 12.10 % | pass |
| layer 1 hd ss_n40C_1v44 plain fall_capacitance | median <= 25.00 % | 10.39 % | pass |
| layer 1 hd ss_n40C_1v44 plain fall_transition | median <= 25.00 % | 21.92 % | pass |
| layer 1 hd ss_n40C_1v44 plain rise_capacitance | median <= 25.00 % | 18.81 % | pass |
| layer 1 hd ss_n40C_1v44 plain rise_transition | median <= 25.00 % | 13.32 % | pass |
| OpenSTA reads obleff_hd_ss_-40C_1.440v.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hd_ss_-40C_1.440v.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hd ss_n40C_1v44 extracted capacitance | median <= 10.00 % | 7.23 % | pass |
| layer 1 hd ss_n40C_1v44 extracted cell_fall/drive | median <= 10.00 % | 4.74 % | pass |
| layer 1 hd ss_n40C_1v44 extracted cell_rise/drive | median <= 10.00 % | 2.94 % | pass |
| layer 1 hd ss_n40C_1v44 extracted fall_capacitance | median <= 10.00 % + 1 x the shipped tables' median (rise - fall)/fall split = 21.30 % | 12.38 % | pass |
| layer 1 hd ss_n40C_1v44 extracted fall_transition/drive | median <= 10.00 % | 4.74 % | pass |
| layer 1 hd ss_n40C_1v44 extracted rise_capacitance | median <= 10.00 % | 2.52 % | pass |
| layer 1 hd ss_n40C_1v44 extracted rise_transition/drive | median <= 10.00 % | 1.61 % | pass |
| layer 1 hdll ss_n40C_1v44 plain capacitance | median <= 25.00 % | 8.52 % | pass |
| layer 1 hdll ss_n40C_1v44 plain cell_fall | median <= 25.00 % | 24.78 % | pass |
| layer 1 hdll ss_n40C_1v44 plain cell_rise | median <= 25.00 % | 17.80 % | pass |
| layer 1 hdll ss_n40C_1v44 plain fall_capacitance | median <= 25.00 % | 2.75 % | pass |
| layer 1 hdll ss_n40C_1v44 plain fall_transition | median <= 25.00 % | 24.86 % | pass |
| layer 1 hdll ss_n40C_1v44 plain rise_capacitance | median <= 25.00 % | 13.67 % | pass |
| layer 1 hdll ss_n40C_1v44 plain rise_transition | median <= 25.00 % | 13.58 % | pass |
| OpenSTA reads obleff_hdll_ss_-40C_1.440v.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_ss_-40C_1.440v.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hd ff_100C_1v95 plain capacitance | median <= 25.00 % | 9.96 % | pass |
| layer 1 hd ff_100C_1v95 plain cell_fall | median <= 25.00 % | 5.19 % | pass |
| layer 1 hd ff_100C_1v95 plain cell_rise | median <= 25.00 % | 23.10 % | pass |
| layer 1 hd ff_100C_1v95 plain fall_capacitance | median <= 25.00 % | 6.17 % | pass |
| layer 1 hd ff_100C_1v95 plain fall_transition | median <= 25.00 % | 5.66 % | pass |
| layer 1 hd ff_100C_1v95 plain rise_capacitance | median <= 25.00 % | 13.89 % | pass |
| layer 1 hd ff_100C_1v95 plain rise_transition | median <= 25.00 % | 22.96 % | pass |
| OpenSTA reads obleff_hd_ff_100C_1.950v.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hd_ff_100C_1.950v.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hd ff_100C_1v95 extracted capacitance | median <= 10.00 % | 7.10 % | pass |
| layer 1 hd ff_100C_1v95 extracted cell_fall/drive | median <= 10.00 % | 5.77 % | pass |
| layer 1 hd ff_100C_1v95 extracted cell_rise/drive | median <= 10.00 % | 7.45 % | pass |
| layer 1 hd ff_100C_1v95 extracted fall_capacitance | median <= 10.00 % + 1 x the shipped tables' median (rise - fall)/fall split = 16.62 % | 10.50 % | pass |
| layer 1 hd ff_100C_1v95 extracted fall_transition/drive | median <= 10.00 % | 2.25 % | pass |
| layer 1 hd ff_100C_1v95 extracted rise_capacitance | median <= 10.00 % | 2.95 % | pass |
| layer 1 hd ff_100C_1v95 extracted rise_transition/drive | median <= 10.00 % | 4.83 % | pass |
| layer 1 hdll ff_100C_1v95 plain capacitance | median <= 25.00 % | 2.70 % | pass |
| layer 1 hdll ff_100C_1v95 plain cell_fall | median <= 25.00 % | 4.68 % | pass |
| layer 1 hdll ff_100C_1v95 plain cell_rise | median <= 25.00 % | 17.42 % | pass |
| layer 1 hdll ff_100C_1v95 plain fall_capacitance | median <= 25.00 % | 4.63 % | pass |
| layer 1 hdll ff_100C_1v95 plain fall_transition | median <= 25.00 % | 5.93 % | pass |
| layer 1 hdll ff_100C_1v95 plain rise_capacitance | median <= 25.00 % | 8.62 % | pass |
| layer 1 hdll ff_100C_1v95 plain rise_transition | median <= 25.00 % | 19.55 % | pass |
| OpenSTA reads obleff_hdll_ff_100C_1.950v.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_ff_100C_1.950v.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 2 hd on-grid capacitance | worst <= 2.00 % | 0.00 % (sky130_fd_sc_hd__buf_1 A) | pass |
| layer 2 hd on-grid cell_fall | worst <= 0.50 % | 0.01 % (sky130_fd_sc_hd__inv_1 A_to_Y) | pass |
| layer 2 hd on-grid cell_rise | worst <= 0.50 % | 0.01 % (sky130_fd_sc_hd__nor2_1 B_to_Y) | pass |
| layer 2 hd on-grid fall_power | worst <= 0.50 % | 0.02 % (sky130_fd_sc_hd__inv_1 A_to_Y) | pass |
| layer 2 hd on-grid fall_transition | worst <= 0.50 % | 0.01 % (sky130_fd_sc_hd__inv_1 A_to_Y) | pass |
| layer 2 hd on-grid input_fall_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hd__nor2_1 B when A) | pass |
| layer 2 hd on-grid input_rise_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hd__nor2_1 B when A) | pass |
| layer 2 hd on-grid leakage_power | worst <= 2.00 % | 0.03 % (sky130_fd_sc_hd__nor2_1 !A&B) | pass |
| layer 2 hd on-grid rise_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd on-grid rise_transition | worst <= 0.50 % | 0.03 % (sky130_fd_sc_hd__nor2_1 B_to_Y) | pass |
| layer 2 hd off-grid capacitance | worst <= 2.00 % | 0.00 % (sky130_fd_sc_hd__buf_1 A) | pass |
| layer 2 hd off-grid cell_fall | worst <= 5.00 % | 0.45 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd off-grid cell_rise | worst <= 5.00 % | 0.18 % (sky130_fd_sc_hd__nor2_1 B_to_Y) | pass |
| layer 2 hd off-grid fall_power | worst <= 5.00 % | 0.13 % (sky130_fd_sc_hd__nor2_1 B_to_Y) | pass |
| layer 2 hd off-grid fall_transition | worst <= 5.00 % | 0.65 % (sky130_fd_sc_hd__nor2_1 A_to_Y) | pass |
| layer 2 hd off-grid input_fall_power | worst <= 5.00 % | 0.00 % (sky130_fd_sc_hd__nor2_1 B when A) | pass |
| layer 2 hd off-grid input_rise_power | worst <= 5.00 % | 1.37 % (sky130_fd_sc_hd__nor2_1 B when A) | pass |
| layer 2 hd off-grid leakage_power | worst <= 2.00 % | 0.04 % (sky130_fd_sc_hd__inv_1 A) | pass |
| layer 2 hd off-grid rise_power | worst <= 5.00 % | 0.08 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd off-grid rise_transition | worst <= 5.00 % | 0.09 % (sky130_fd_sc_hd__nor2_1 A_to_Y) | pass |
| OpenSTA reads obleff_hd_tt_25C_0.203v.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hd_tt_25C_0.203v.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 2 hd timed path, input rising | value <= 10.00 % | 2.10 % | pass |
| layer 2 hd timed path, input falling | value <= 10.00 % | 0.38 % | pass |
| layer 2 hd path after OpenSTA's own SDF | value <= 0.10 % | 0.00 % | pass |
| layer 2 hd chain power (OpenSTA report_power against ngspice) | value <= 5.00 % | 0.42 % | pass |
| OpenSTA reads obleff_hd_tt_25C_0.203v.lib, chain.spef and chain.sdf | exit 0, no line starting with Warning or Error | none | pass |
| layer 2 hdll on-grid capacitance | worst <= 2.00 % | 0.00 % (sky130_fd_sc_hdll__buf_1 A) | pass |
| layer 2 hdll on-grid cell_fall | worst <= 0.50 % | 0.01 % (sky130_fd_sc_hdll__inv_1 A_to_Y) | pass |
| layer 2 hdll on-grid cell_rise | worst <= 0.50 % | 0.03 % (sky130_fd_sc_hdll__inv_1 A_to_Y) | pass |
| layer 2 hdll on-grid fall_power | worst <= 0.50 % | 0.02 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll on-grid fall_transition | worst <= 0.50 % | 0.02 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll on-grid input_fall_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hdll__nor2_1 B when A) | pass |
| layer 2 hdll on-grid input_rise_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hdll__nor2_1 B when A) | pass |
| layer 2 hdll on-grid leakage_power | worst <= 2.00 % | 0.05 % (sky130_fd_sc_hdll__nor2_1 !A&B) | pass |
| layer 2 hdll on-grid rise_power | worst <= 0.50 % | 0.05 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll on-grid rise_transition | worst <= 0.50 % | 0.01 % (sky130_fd_sc_hdll__nor2_1 A_to_Y) | pass |
| layer 2 hdll off-grid capacitance | worst <= 2.00 % | 0.00 % (sky130_fd_sc_hdll__buf_1 A) | pass |
| layer 2 hdll off-grid cell_fall | worst <= 5.00 % | 2.60 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll off-grid cell_rise | worst <= 5.00 % | 0.75 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll off-grid fall_power | worst <= 5.00 % | 0.22 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll off-grid fall_transition | worst <= 5.00 % | 1.44 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll off-grid input_fall_power | worst <= 5.00 % | 0.00 % (sky130_fd_sc_hdll__nor2_1 B when A) | pass |
| layer 2 hdll off-grid input_rise_power | worst <= 5.00 % | 1.02 % (sky130_fd_sc_hdll__nor2_1 B when A) | pass |
| layer 2 hdll off-grid leakage_power | worst <= 2.00 % | 0.05 % (sky130_fd_sc_hdll__nor2_1 !A&B) | pass |
| layer 2 hdll off-grid rise_power | worst <= 5.00 % | 0.60 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll off-grid rise_transition | worst <= 5.00 % | 0.05 % (sky130_fd_sc_hdll__nor2_1 A_to_Y) | pass |
| OpenSTA reads obleff_hdll_tt_25C_0.233v.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_tt_25C_0.233v.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 2 hdll timed path, input rising | value <= 10.00 % | 1.87 % | pass |
| layer 2 hdll timed path, input falling | value <= 10.00 % | 1.23 % | pass |
| layer 2 hdll path after OpenSTA's own SDF | value <= 0.10 % | 0.00 % | pass |
| layer 2 hdll chain power (OpenSTA report_power against ngspice) | value <= 5.00 % | 0.11 % | pass |
| OpenSTA reads obleff_hdll_tt_25C_0.233v.lib, chain.spef and chain.sdf | exit 0, no line starting with Warning or Error | none | pass |
| layer 3 hd sky130_fd_sc_hd__inv_1 A_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.56 % | 0.03 % | pass |
| layer 3 hd sky130_fd_sc_hd__inv_1 A_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.64 % | 0.06 % | pass |
| layer 3 hd sky130_fd_sc_hd__inv_1 A_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.57 % | 0.03 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 A_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.67 % | 0.10 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 A_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 1.74 % | 0.64 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 A_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.80 % | 0.14 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 B_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.58 % | 0.03 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 B_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 1.12 % | 0.30 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 B_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.63 % | 0.06 % | pass |
| layer 3 hd sky130_fd_sc_hd__buf_1 A_to_X rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 17.86 % | 5.98 % | pass |
| layer 3 hd sky130_fd_sc_hd__buf_1 A_to_X fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 8.95 % | 2.41 % | pass |
| layer 3 hd sky130_fd_sc_hd__buf_1 A_to_X average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 13.34 % | 4.00 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__inv_1 A_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.58 % | 0.03 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__inv_1 A_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.64 % | 0.06 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__inv_1 A_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.59 % | 0.03 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 A_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.77 % | 0.09 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 A_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 1.62 % | 0.56 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 A_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.85 % | 0.13 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 B_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.54 % | 0.02 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 B_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 1.04 % | 0.25 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 B_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.59 % | 0.05 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__buf_1 A_to_X rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 14.04 % | 4.74 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__buf_1 A_to_X fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 4.90 % | 1.50 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__buf_1 A_to_X average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 9.70 % | 3.12 % | pass |

## Planted faults (each on a copy; caught = a value outside its bound)

| fault | caught when | value | caught |
|---|---|---|---|
| rise and fall swapped on sky130_fd_sc_hdll__inv_1 A_to_Y | outside <= 0.50 % | 2225.13 % (on-grid delay error, tables read as STA reads them) | yes |
| timing_sense flipped on sky130_fd_sc_hdll__inv_1 A_to_Y | outside <= 0.50 % | 2225.13 % (on-grid delay error, tables read as STA reads them) | yes |
| capacitive_load_unit pf -> ff (every capacitance 1000x off) on sky130_fd_sc_hdll__inv_1 | outside <= 2.00 % | 99.89 % (layer 2 pin capacitance) | yes |
| length doubled: sky130_fd_sc_hdll__nor2_1 MMN0 (sky130_fd_pr__nfet_01v8) l=0.300000 | outside <= 0.50 % | 311.00 % (layer 2 on-grid) | yes |
| Cin of sky130_fd_sc_hdll__nor2_1 pin A taken from sky130_fd_sc_hd__nor2_1 | outside <= 2.00 % | 7.53 % (effort's pin check) | yes |
| MEP energy integral over half the cycle (sky130_fd_sc_hdll__inv_1) | outside 0.850..1.400 | -0.054 (Edyn/(C.VDD^2)) | yes |

## Bounds

The one table every check above reads (src/verify/bounds.cpp).

| bound | figure | kinds | limit | basis |
|---|---|---|---|---|
| shipped_median_plain | layer 1: our tables at the shipped index points against the shipped tables, kit's plain netlists | delay, transition, capacitance | median <= 25.00 % | the issues: plain netlists carry no wiring and no junction capacitance |
| shipped_median_extracted | layer 1: hd cells re-extracted with Magic, timing kinds with each edge's drive ratio divided out | delay, transition, capacitance | median <= 10.00 % | the issues; the drive (device models) is no parasitic's doing (docs/extraction.md); hdll extracted reported |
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

Run: 1390 s wall on 8 jobs.
