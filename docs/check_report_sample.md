<!-- The report `obleff check` wrote in the landing check of `.ci/run` (fresh clone of commit dd88679, 8 cores, session 8: layout stress parameters on every device, layer 1 on raw medians, a failed check that UNMET.md lists reported unmet; 877 s; its PNG histograms are not committed). -->
# obleff check

Devices: combined models (libs.tech/combined), layout stress (sa/sb/sd) on every device. Not met yet: `UNMET.md` (29 rows; a failed check a row lists by its text is reported unmet, not failed).

New corner: process tt, temperature 25 C, netlists plain; VDD hd 0.1504 V, hdll 0.1474 V. Thresholds from each library's shipped header (slew 20-80 %, delay 50 %, derate 1). Sample: `tests/cases/check_sample.txt`; grid target 4.00 %.

## Layer 1: shipped corners against the shipped tables

Bounds on the raw medians: <= 25.00 % per table kind with the kit's plain netlists (they carry no wiring capacitance and no junction areas); <= 10.00 % for hd cells re-extracted from their layouts with Magic (hdll extracted: reported, no bound promised). Errors relative to the shipped value, delays with a floor of 0.1 x the input slew; nothing divided out. Our tables are simulated at the shipped tables' own index points (`char --index-from`), so nothing is interpolated. Every median and drive offset below is also a row of `layer1.csv`.

### Plain and extracted side by side (medians; worst in brackets)

| library | corner | kind | plain | extracted |
|---|---|---|---|---|
| hd | tt_025C_1v80 | all | 6.29 % (39.49 %) | 6.62 % (22.20 %) |
| hd | tt_025C_1v80 | capacitance | 12.21 % (20.96 %) | 6.69 % (7.03 %) |
| hd | tt_025C_1v80 | cell_fall | 6.05 % (29.04 %) | 4.37 % (17.90 %) |
| hd | tt_025C_1v80 | cell_rise | 6.70 % (30.73 %) | 8.97 % (20.70 %) |
| hd | tt_025C_1v80 | fall_capacitance | 7.51 % (17.51 %) | 11.14 % (14.16 %) |
| hd | tt_025C_1v80 | fall_transition | 5.17 % (39.49 %) | 2.45 % (10.78 %) |
| hd | tt_025C_1v80 | rise_capacitance | 16.60 % (24.14 %) | 1.63 % (2.60 %) |
| hd | tt_025C_1v80 | rise_transition | 6.69 % (38.07 %) | 11.38 % (22.20 %) |
| hdll | tt_025C_1v80 | all | 8.61 % (44.10 %) | 6.95 % (24.95 %) |
| hdll | tt_025C_1v80 | capacitance | 4.58 % (15.63 %) | 12.67 % (14.87 %) |
| hdll | tt_025C_1v80 | cell_fall | 9.77 % (28.94 %) | 5.91 % (14.58 %) |
| hdll | tt_025C_1v80 | cell_rise | 8.76 % (30.77 %) | 9.37 % (18.75 %) |
| hdll | tt_025C_1v80 | fall_capacitance | 2.97 % (11.06 %) | 18.89 % (24.95 %) |
| hdll | tt_025C_1v80 | fall_transition | 7.81 % (44.10 %) | 1.48 % (6.19 %) |
| hdll | tt_025C_1v80 | rise_capacitance | 10.78 % (19.72 %) | 6.56 % (7.33 %) |
| hdll | tt_025C_1v80 | rise_transition | 8.69 % (40.22 %) | 7.75 % (13.81 %) |
| hd | ss_n40C_1v44 | all | 18.67 % (55.95 %) | 8.32 % (27.05 %) |
| hd | ss_n40C_1v44 | capacitance | 13.25 % (17.93 %) | 8.48 % (14.95 %) |
| hd | ss_n40C_1v44 | cell_fall | 18.29 % (51.98 %) | 13.00 % (27.05 %) |
| hd | ss_n40C_1v44 | cell_rise | 19.61 % (48.76 %) | 6.42 % (19.38 %) |
| hd | ss_n40C_1v44 | fall_capacitance | 8.75 % (12.93 %) | 13.68 % (21.95 %) |
| hd | ss_n40C_1v44 | fall_transition | 15.79 % (53.17 %) | 11.94 % (18.49 %) |
| hd | ss_n40C_1v44 | rise_capacitance | 17.32 % (22.34 %) | 3.71 % (8.77 %) |
| hd | ss_n40C_1v44 | rise_transition | 21.96 % (55.95 %) | 6.75 % (16.76 %) |
| hdll | ss_n40C_1v44 | all | 20.73 % (56.06 %) | 9.86 % (27.43 %) |
| hdll | ss_n40C_1v44 | capacitance | 6.60 % (13.49 %) | 14.71 % (19.42 %) |
| hdll | ss_n40C_1v44 | cell_fall | 21.63 % (50.64 %) | 12.28 % (26.43 %) |
| hdll | ss_n40C_1v44 | cell_rise | 21.44 % (47.71 %) | 7.90 % (17.51 %) |
| hdll | ss_n40C_1v44 | fall_capacitance | 1.10 % (7.69 %) | 21.81 % (27.43 %) |
| hdll | ss_n40C_1v44 | fall_transition | 18.27 % (56.02 %) | 16.37 % (18.67 %) |
| hdll | ss_n40C_1v44 | rise_capacitance | 11.86 % (18.65 %) | 8.40 % (12.30 %) |
| hdll | ss_n40C_1v44 | rise_transition | 22.16 % (56.06 %) | 6.69 % (11.14 %) |
| hd | ff_100C_1v95 | all | 10.96 % (71.78 %) | 17.89 % (78.20 %) |
| hd | ff_100C_1v95 | capacitance | 8.89 % (20.20 %) | 8.00 % (9.88 %) |
| hd | ff_100C_1v95 | cell_fall | 9.25 % (71.78 %) | 11.01 % (66.57 %) |
| hd | ff_100C_1v95 | cell_rise | 19.69 % (62.24 %) | 28.74 % (78.20 %) |
| hd | ff_100C_1v95 | fall_capacitance | 5.08 % (17.63 %) | 11.42 % (16.64 %) |
| hd | ff_100C_1v95 | fall_transition | 6.81 % (33.68 %) | 4.74 % (21.46 %) |
| hd | ff_100C_1v95 | rise_capacitance | 12.84 % (22.58 %) | 3.63 % (6.08 %) |
| hd | ff_100C_1v95 | rise_transition | 16.77 % (43.59 %) | 26.43 % (53.49 %) |
| hdll | ff_100C_1v95 | all | 9.77 % (41.80 %) | 16.99 % (52.35 %) |
| hdll | ff_100C_1v95 | capacitance | 1.42 % (14.90 %) | 14.43 % (17.54 %) |
| hdll | ff_100C_1v95 | cell_fall | 5.88 % (33.59 %) | 15.78 % (37.91 %) |
| hdll | ff_100C_1v95 | cell_rise | 12.42 % (30.22 %) | 20.00 % (52.35 %) |
| hdll | ff_100C_1v95 | fall_capacitance | 5.97 % (11.34 %) | 20.14 % (27.71 %) |
| hdll | ff_100C_1v95 | fall_transition | 8.94 % (41.80 %) | 5.15 % (18.36 %) |
| hdll | ff_100C_1v95 | rise_capacitance | 7.39 % (18.18 %) | 8.45 % (10.34 %) |
| hdll | ff_100C_1v95 | rise_transition | 13.35 % (29.29 %) | 20.41 % (24.70 %) |

Not bounded: `three_state_disable` (measured to the output leaving the pulled level by 10 % of VDD, which the shipped tables do not; docs/char.md), and with extracted netlists `three_state_enable` (its own precharge method). Extracted `fall_capacitance`: our rise and fall capacitances are the charges of settled edges, equal by charge conservation, while the shipped fall is below the shipped rise by the split named in its row; its bound is 10 % plus that measured split.

### Drive offset: ours against the shipped tables (model generation)

The slope of each arc's delay against load (its output's drive resistance) at the shipped middle slew, ours / shipped, per edge: the median over the arcs, one number (a ratio above 1 is a weaker device). Parasitics move a delay's intercept, not this slope; extraction changes it only through each device's own stress parameters (sa/sb from the layout, against the CDL's one constant). The shipped tables were made with device models the kit does not ship (docs/extraction.md): this is that model-generation offset, reported, divided out of nothing.

| library | corner | netlist | edge | median | range | arcs |
|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | plain | pull_up | 1.074 | 1.027..1.133 | 4 |
| hd | tt_025C_1v80 | plain | pull_down | 1.056 | 1.028..1.073 | 4 |
| hd | tt_025C_1v80 | extracted | pull_up | 1.129 | 1.081..1.131 | 4 |
| hd | tt_025C_1v80 | extracted | pull_down | 1.032 | 1.024..1.046 | 4 |
| hdll | tt_025C_1v80 | plain | pull_up | 1.073 | 1.027..1.120 | 2 |
| hdll | tt_025C_1v80 | plain | pull_down | 1.040 | 1.038..1.042 | 2 |
| hdll | tt_025C_1v80 | extracted | pull_up | 1.107 | 1.091..1.123 | 2 |
| hdll | tt_025C_1v80 | extracted | pull_down | 1.028 | 1.026..1.029 | 2 |
| hd | ss_n40C_1v44 | plain | pull_up | 0.823 | 0.742..0.936 | 4 |
| hd | ss_n40C_1v44 | plain | pull_down | 0.886 | 0.845..0.915 | 4 |
| hd | ss_n40C_1v44 | extracted | pull_up | 0.921 | 0.828..0.931 | 4 |
| hd | ss_n40C_1v44 | extracted | pull_down | 0.862 | 0.835..0.881 | 4 |
| hdll | ss_n40C_1v44 | plain | pull_up | 0.927 | 0.798..1.056 | 2 |
| hdll | ss_n40C_1v44 | plain | pull_down | 0.854 | 0.853..0.854 | 2 |
| hdll | ss_n40C_1v44 | extracted | pull_up | 0.986 | 0.909..1.063 | 2 |
| hdll | ss_n40C_1v44 | extracted | pull_down | 0.840 | 0.835..0.845 | 2 |
| hd | ff_100C_1v95 | plain | pull_up | 1.329 | 1.233..1.509 | 4 |
| hd | ff_100C_1v95 | plain | pull_down | 1.074 | 1.044..1.082 | 4 |
| hd | ff_100C_1v95 | extracted | pull_up | 1.374 | 1.278..1.504 | 4 |
| hd | ff_100C_1v95 | extracted | pull_down | 1.051 | 1.042..1.065 | 4 |
| hdll | ff_100C_1v95 | plain | pull_up | 1.170 | 1.137..1.204 | 2 |
| hdll | ff_100C_1v95 | plain | pull_down | 1.067 | 1.051..1.082 | 2 |
| hdll | ff_100C_1v95 | extracted | pull_up | 1.197 | 1.190..1.205 | 2 |
| hdll | ff_100C_1v95 | extracted | pull_down | 1.055 | 1.043..1.066 | 2 |

### hd tt_025C_1v80 plain

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                83                73                 0                95                 0                68
          5-10                 1                45                42                 3                38                 0                59
         10-15                 2                23                34                 0                27                 1                34
         15-20                 0                21                28                 1                13                 2                17
         20-25                 1                19                15                 0                12                 1                 3
         25-50                 0                 5                 4                 0                11                 0                15
        50-100                 0                 0                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 796 | 6.29 % | 24.14 % | 39.49 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| capacitance | 4 | 12.21 % | 20.96 % | 20.96 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 6.05 % | 22.98 % | 29.04 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1e-11 load 5e-16 |
| cell_rise | 196 | 6.70 % | 22.76 % | 30.73 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1e-11 load 5e-16 |
| fall_capacitance | 4 | 7.51 % | 17.51 % | 17.51 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 5.17 % | 27.31 % | 39.49 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 16.60 % | 24.14 % | 24.14 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 6.69 % | 26.03 % | 38.07 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.31e-11 load 5e-16 |

![hd tt_025C_1v80 plain](shipped_hd_tt_025C_1v80_plain.png)

### hd tt_025C_1v80 extracted

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 1               127                 0                 0               172                 4                13
          5-10                 3                47               117                 1                23                 0                78
         10-15                 0                19                75                 3                 1                 0                74
         15-20                 0                 3                 2                 0                 0                 0                24
         20-25                 0                 0                 2                 0                 0                 0                 7
         25-50                 0                 0                 0                 0                 0                 0                 0
        50-100                 0                 0                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 796 | 6.62 % | 14.89 % | 22.20 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| capacitance | 4 | 6.69 % | 7.03 % | 7.03 % | sky130_fd_sc_hd__nor2_1 B slew 0 load 0 |
| cell_fall | 196 | 4.37 % | 12.87 % | 17.90 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 6.51e-10 load 5e-16 |
| cell_rise | 196 | 8.97 % | 13.28 % | 20.70 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.5e-09 load 1.26e-15 |
| fall_capacitance | 4 | 11.14 % | 14.16 % | 14.16 % | sky130_fd_sc_hd__nor2_1 B slew 0 load 0 |
| fall_transition | 196 | 2.45 % | 6.80 % | 10.78 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 1.63 % | 2.60 % | 2.60 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 11.38 % | 19.21 % | 22.20 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |

![hd tt_025C_1v80 extracted](shipped_hd_tt_025C_1v80_extracted.png)

### hdll tt_025C_1v80 plain

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 2                35                30                 3                43                 0                32
          5-10                 1                14                29                 0                10                 1                25
         10-15                 0                21                12                 1                13                 2                13
         15-20                 1                13                18                 0                 9                 1                 9
         20-25                 0                 9                 5                 0                 7                 0                 6
         25-50                 0                 6                 4                 0                16                 0                13
        50-100                 0                 0                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 404 | 8.61 % | 29.26 % | 44.10 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| capacitance | 4 | 4.58 % | 15.63 % | 15.63 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 98 | 9.77 % | 26.75 % | 28.94 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| cell_rise | 98 | 8.76 % | 24.78 % | 30.77 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| fall_capacitance | 4 | 2.97 % | 11.06 % | 11.06 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| fall_transition | 98 | 7.81 % | 39.38 % | 44.10 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 10.78 % | 19.72 % | 19.72 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| rise_transition | 98 | 8.69 % | 36.89 % | 40.22 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.31e-11 load 5e-16 |

![hdll tt_025C_1v80 plain](shipped_hdll_tt_025C_1v80_plain.png)

### hdll tt_025C_1v80 extracted

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                44                 0                 0                95                 0                18
          5-10                 0                36                65                 0                 3                 4                50
         10-15                 4                18                29                 0                 0                 0                30
         15-20                 0                 0                 4                 3                 0                 0                 0
         20-25                 0                 0                 0                 1                 0                 0                 0
         25-50                 0                 0                 0                 0                 0                 0                 0
        50-100                 0                 0                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 404 | 6.95 % | 12.39 % | 24.95 % | sky130_fd_sc_hdll__nor2_1 B slew 0 load 0 |
| capacitance | 4 | 12.67 % | 14.87 % | 14.87 % | sky130_fd_sc_hdll__nor2_1 B slew 0 load 0 |
| cell_fall | 98 | 5.91 % | 12.23 % | 14.58 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.5e-09 load 5e-16 |
| cell_rise | 98 | 9.37 % | 14.44 % | 18.75 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.5e-09 load 1.19e-15 |
| fall_capacitance | 4 | 18.89 % | 24.95 % | 24.95 % | sky130_fd_sc_hdll__nor2_1 B slew 0 load 0 |
| fall_transition | 98 | 1.48 % | 4.60 % | 6.19 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 6.56 % | 7.33 % | 7.33 % | sky130_fd_sc_hdll__inv_1 A slew 0 load 0 |
| rise_transition | 98 | 7.75 % | 12.39 % | 13.81 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 2.31e-11 load 5e-16 |

![hdll tt_025C_1v80 extracted](shipped_hdll_tt_025C_1v80_extracted.png)

### hd ss_n40C_1v44 plain

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                 0                15                 0                25                 0                 1
          5-10                 1                 6                30                 2                33                 0                26
         10-15                 2                50                24                 2                34                 1                20
         15-20                 1                61                34                 0                47                 2                37
         20-25                 0                31                19                 0                17                 1                25
         25-50                 0                46                74                 0                35                 0                82
        50-100                 0                 2                 0                 0                 5                 0                 5
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 796 | 18.67 % | 44.85 % | 55.95 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.82e-11 load 5e-16 |
| capacitance | 4 | 13.25 % | 17.93 % | 17.93 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 18.29 % | 41.66 % | 51.98 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1e-11 load 5e-16 |
| cell_rise | 196 | 19.61 % | 39.35 % | 48.76 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1e-11 load 5e-16 |
| fall_capacitance | 4 | 8.75 % | 12.93 % | 12.93 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 15.79 % | 45.73 % | 53.17 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.82e-11 load 5e-16 |
| rise_capacitance | 4 | 17.32 % | 22.34 % | 22.34 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 21.96 % | 47.83 % | 55.95 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.82e-11 load 5e-16 |

![hd ss_n40C_1v44 plain](shipped_hd_ss_n40C_1v44_plain.png)

### hd ss_n40C_1v44 extracted

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                12                74                 0                72                 3                52
          5-10                 3                25                73                 0                16                 1               100
         10-15                 1                95                16                 3                57                 0                18
         15-20                 0                48                33                 0                51                 0                26
         20-25                 0                11                 0                 1                 0                 0                 0
         25-50                 0                 5                 0                 0                 0                 0                 0
        50-100                 0                 0                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 796 | 8.32 % | 17.91 % | 27.05 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 5e-09 load 5e-16 |
| capacitance | 4 | 8.48 % | 14.95 % | 14.95 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 13.00 % | 21.75 % | 27.05 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 5e-09 load 5e-16 |
| cell_rise | 196 | 6.42 % | 17.13 % | 19.38 % | sky130_fd_sc_hd__buf_1 A_to_X slew 5e-09 load 5e-16 |
| fall_capacitance | 4 | 13.68 % | 21.95 % | 21.95 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 11.94 % | 17.90 % | 18.49 % | sky130_fd_sc_hd__buf_1 A_to_X slew 6.3e-10 load 5.14e-14 |
| rise_capacitance | 4 | 3.71 % | 8.77 % | 8.77 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 6.75 % | 16.14 % | 16.76 % | sky130_fd_sc_hd__buf_1 A_to_X slew 7.94e-11 load 2.03e-14 |

![hd ss_n40C_1v44 extracted](shipped_hd_ss_n40C_1v44_extracted.png)

### hdll ss_n40C_1v44 plain

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 1                 0                31                 3                 3                 0                28
          5-10                 2                 1                 7                 1                11                 1                 4
         10-15                 1                19                 5                 0                10                 2                 8
         15-20                 0                24                 1                 0                32                 1                 3
         20-25                 0                16                20                 0                13                 0                17
         25-50                 0                37                34                 0                23                 0                33
        50-100                 0                 1                 0                 0                 6                 0                 5
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 404 | 20.73 % | 47.37 % | 56.06 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.82e-11 load 5e-16 |
| capacitance | 4 | 6.60 % | 13.49 % | 13.49 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 98 | 21.63 % | 47.05 % | 50.64 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| cell_rise | 98 | 21.44 % | 41.13 % | 47.71 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| fall_capacitance | 4 | 1.10 % | 7.69 % | 7.69 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| fall_transition | 98 | 18.27 % | 54.53 % | 56.02 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 2.82e-11 load 5e-16 |
| rise_capacitance | 4 | 11.86 % | 18.65 % | 18.65 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| rise_transition | 98 | 22.16 % | 54.18 % | 56.06 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.82e-11 load 5e-16 |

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
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                49                29                 2                79                 0                36
          5-10                 3                54                24                 1                61                 1                26
         10-15                 0                31                23                 0                27                 2                26
         15-20                 0                19                24                 1                15                 0                35
         20-25                 1                 6                30                 0                 8                 1                14
         25-50                 0                27                64                 0                 6                 0                59
        50-100                 0                10                 2                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 796 | 10.96 % | 42.36 % | 71.78 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 1.5e-09 load 2.04e-14 |
| capacitance | 4 | 8.89 % | 20.20 % | 20.20 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 9.25 % | 51.56 % | 71.78 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 1.5e-09 load 2.04e-14 |
| cell_rise | 196 | 19.69 % | 45.45 % | 62.24 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.5e-09 load 2.58e-14 |
| fall_capacitance | 4 | 5.08 % | 17.63 % | 17.63 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 6.81 % | 22.50 % | 33.68 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 12.84 % | 22.58 % | 22.58 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 16.77 % | 42.19 % | 43.59 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 2.82e-10 load 2.49e-13 |

![hd ff_100C_1v95 plain](shipped_hd_ff_100C_1v95_plain.png)

### hd ff_100C_1v95 extracted

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                17                11                 0               104                 3                 2
          5-10                 4                71                13                 1                64                 1                11
         10-15                 0                24                11                 2                22                 0                 9
         15-20                 0                21                13                 1                 4                 0                11
         20-25                 0                 9                27                 0                 2                 0                54
         25-50                 0                35               113                 0                 0                 0               107
        50-100                 0                19                 8                 0                 0                 0                 2
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 796 | 17.89 % | 47.66 % | 78.20 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.5e-09 load 2.58e-14 |
| capacitance | 4 | 8.00 % | 9.88 % | 9.88 % | sky130_fd_sc_hd__nor2_1 B slew 0 load 0 |
| cell_fall | 196 | 11.01 % | 59.29 % | 66.57 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 6.51e-10 load 8.06e-15 |
| cell_rise | 196 | 28.74 % | 49.71 % | 78.20 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.5e-09 load 2.58e-14 |
| fall_capacitance | 4 | 11.42 % | 16.64 % | 16.64 % | sky130_fd_sc_hd__nor2_1 B slew 0 load 0 |
| fall_transition | 196 | 4.74 % | 13.58 % | 21.46 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 3.63 % | 6.08 % | 6.08 % | sky130_fd_sc_hd__inv_1 A slew 0 load 0 |
| rise_transition | 196 | 26.43 % | 43.64 % | 53.49 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |

![hd ff_100C_1v95 extracted](shipped_hd_ff_100C_1v95_extracted.png)

### hdll ff_100C_1v95 plain

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 3                40                16                 2                33                 0                15
          5-10                 0                35                16                 1                24                 3                18
         10-15                 1                 9                32                 1                17                 0                25
         15-20                 0                 9                30                 0                 5                 1                27
         20-25                 0                 2                 3                 0                10                 0                 6
         25-50                 0                 3                 1                 0                 9                 0                 7
        50-100                 0                 0                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 404 | 9.77 % | 24.79 % | 41.80 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| capacitance | 4 | 1.42 % | 14.90 % | 14.90 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 98 | 5.88 % | 20.55 % | 33.59 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1.5e-09 load 2.39e-14 |
| cell_rise | 98 | 12.42 % | 19.79 % | 30.22 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.5e-09 load 2.03e-14 |
| fall_capacitance | 4 | 5.97 % | 11.34 % | 11.34 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| fall_transition | 98 | 8.94 % | 30.53 % | 41.80 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 7.39 % | 18.18 % | 18.18 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| rise_transition | 98 | 13.35 % | 27.56 % | 29.29 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.31e-11 load 5e-16 |

![hdll ff_100C_1v95 plain](shipped_hdll_ff_100C_1v95_plain.png)

### hdll ff_100C_1v95 extracted

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                11                 1                 0                47                 0                 5
          5-10                 0                17                 2                 0                35                 3                12
         10-15                 2                17                 2                 0                10                 1                12
         15-20                 2                16                44                 2                 6                 0                12
         20-25                 0                21                28                 1                 0                 0                57
         25-50                 0                16                19                 1                 0                 0                 0
        50-100                 0                 0                 2                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 404 | 16.99 % | 33.25 % | 52.35 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 6.51e-10 load 3.18e-15 |
| capacitance | 4 | 14.43 % | 17.54 % | 17.54 % | sky130_fd_sc_hdll__nor2_1 B slew 0 load 0 |
| cell_fall | 98 | 15.78 % | 34.56 % | 37.91 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 2.82e-10 load 1.31e-15 |
| cell_rise | 98 | 20.00 % | 43.26 % | 52.35 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 6.51e-10 load 3.18e-15 |
| fall_capacitance | 4 | 20.14 % | 27.71 % | 27.71 % | sky130_fd_sc_hdll__nor2_1 B slew 0 load 0 |
| fall_transition | 98 | 5.15 % | 15.89 % | 18.36 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 8.45 % | 10.34 % | 10.34 % | sky130_fd_sc_hdll__inv_1 A slew 0 load 0 |
| rise_transition | 98 | 20.41 % | 22.63 % | 24.70 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1e-11 load 5e-16 |

![hdll ff_100C_1v95 extracted](shipped_hdll_ff_100C_1v95_extracted.png)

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
| all | 76 | 0.00 % | 0.01 % | 0.08 % | sky130_fd_sc_hd__buf_1 A_to_X slew 5.3e-07 load 4.55e-15 |
| capacitance | 4 | 0.00 % | 0.01 % | 0.01 % | sky130_fd_sc_hd__nor2_1 A slew 0 load 0 |
| cell_fall | 8 | 0.00 % | 0.08 % | 0.08 % | sky130_fd_sc_hd__buf_1 A_to_X slew 5.3e-07 load 4.55e-15 |
| cell_rise | 8 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 0.0328 load 1e-16 |
| fall_power | 8 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__buf_1 A_to_X slew 0.0113 load 1.06e-14 |
| fall_transition | 8 | 0.00 % | 0.04 % | 0.04 % | sky130_fd_sc_hd__buf_1 A_to_X slew 5.3e-07 load 4.55e-15 |
| input_fall_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__nor2_1 B when A slew 0.0468 load 0 |
| input_rise_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__nor2_1 B when A slew 0.0468 load 0 |
| leakage_power | 16 | 0.01 % | 0.02 % | 0.02 % | sky130_fd_sc_hd__inv_1 A slew 0 load 0 |
| rise_power | 8 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__buf_1 A_to_X slew 0.0113 load 1.06e-14 |
| rise_transition | 8 | 0.00 % | 0.01 % | 0.01 % | sky130_fd_sc_hd__buf_1 A_to_X slew 5.3e-07 load 4.55e-15 |

![hd on-grid](ongrid_hd.png)

### hd off-grid

```
       error %       capacitance         cell_fall         cell_rise        fall_power   fall_transition  input_fall_power  input_rise_power     leakage_power        rise_power   rise_transition
         0-0.5                 4                24                23                24                24                 4                 4                48                24                24
         0.5-1                 0                 0                 1                 0                 0                 0                 0                 0                 0                 0
           1-2                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           2-3                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           3-4                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           4-5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
          5-10                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           >10                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 204 | 0.00 % | 0.11 % | 0.55 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.45e-09 load 1.57e-15 |
| capacitance | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 24 | 0.03 % | 0.14 % | 0.20 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.02e-10 load 1.02e-15 |
| cell_rise | 24 | 0.01 % | 0.43 % | 0.55 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.45e-09 load 1.57e-15 |
| fall_power | 24 | 0.00 % | 0.00 % | 0.01 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 6.69e-06 load 3.38e-15 |
| fall_transition | 24 | 0.02 % | 0.10 % | 0.11 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.45e-09 load 1.57e-15 |
| input_fall_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__nor2_1 B when A slew 9.83e-10 load 0 |
| input_rise_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__nor2_1 B when A slew 9.83e-10 load 0 |
| leakage_power | 48 | 0.00 % | 0.03 % | 0.03 % | sky130_fd_sc_hd__inv_1 !A slew 0 load 0 |
| rise_power | 24 | 0.00 % | 0.08 % | 0.11 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.45e-09 load 1.57e-15 |
| rise_transition | 24 | 0.01 % | 0.25 % | 0.42 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.02e-10 load 1.02e-15 |

![hd off-grid](offgrid_hd.png)

### hd timed path

inv_1 (fo3) -> nor2_1 -> buf_1 (fo2) -> inv_1 -> nor2_1 (fo2) -> buf_1 (input slew 5.3e-07 s, output load 2.773e-15 F, wires 50 ohm per branch and 0.5 fF per net in `chain.spef`)

| input edge | OpenSTA | OpenSTA after its SDF | ngspice | error |
|---|---|---|---|---|
| rise | 0.011594 s | 0.011594 s | 0.012333 s | 6.00 % |
| fall | 0.011391 s | 0.011391 s | 0.011707 s | 2.70 % |

Power of the same chain, input toggling once per 0.2316 s (OpenSTA: activity 1, duty 0.5): OpenSTA internal 4.985e-16 W, switching 8.593e-16 W, leakage 3.373e-14 W; energy per input cycle OpenSTA 1.6256e-14 J, ngspice 1.6527e-14 J: 1.64 %.

### hdll on-grid

```
       error %       capacitance         cell_fall         cell_rise        fall_power   fall_transition  input_fall_power  input_rise_power     leakage_power        rise_power   rise_transition
         0-0.1                 4                 7                 8                 8                 8                 4                 4                16                 8                 8
       0.1-0.2                 0                 1                 0                 0                 0                 0                 0                 0                 0                 0
       0.2-0.5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
         0.5-1                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           1-2                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           2-5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
            >5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 76 | 0.00 % | 0.02 % | 0.12 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 0.0057 load 1.72e-14 |
| capacitance | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 8 | 0.00 % | 0.12 % | 0.12 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 0.0057 load 1.72e-14 |
| cell_rise | 8 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__nor2_1 A_to_Y slew 0.00134 load 1.12e-14 |
| fall_power | 8 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 0.0057 load 1.72e-14 |
| fall_transition | 8 | 0.00 % | 0.01 % | 0.01 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 0.0057 load 1.72e-14 |
| input_fall_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__nor2_1 B when A slew 0.0722 load 0 |
| input_rise_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__nor2_1 B when A slew 0.0722 load 0 |
| leakage_power | 16 | 0.01 % | 0.04 % | 0.04 % | sky130_fd_sc_hdll__nor2_1 !A&B slew 0 load 0 |
| rise_power | 8 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 0.0057 load 1.72e-14 |
| rise_transition | 8 | 0.00 % | 0.02 % | 0.02 % | sky130_fd_sc_hdll__nor2_1 A_to_Y slew 0.00134 load 1.12e-14 |

![hdll on-grid](ongrid_hdll.png)

### hdll off-grid

```
       error %       capacitance         cell_fall         cell_rise        fall_power   fall_transition  input_fall_power  input_rise_power     leakage_power        rise_power   rise_transition
         0-0.5                 4                23                22                24                22                 4                 4                48                24                22
         0.5-1                 0                 1                 0                 0                 0                 0                 0                 0                 0                 0
           1-2                 0                 0                 2                 0                 2                 0                 0                 0                 0                 2
           2-3                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           3-4                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           4-5                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
          5-10                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
           >10                 0                 0                 0                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 204 | 0.01 % | 0.23 % | 1.39 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.75e-09 load 1.62e-15 |
| capacitance | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 24 | 0.05 % | 0.50 % | 0.70 % | sky130_fd_sc_hdll__nor2_1 B_to_Y slew 0.0234 load 3.9e-16 |
| cell_rise | 24 | 0.01 % | 1.29 % | 1.39 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.75e-09 load 1.62e-15 |
| fall_power | 24 | 0.00 % | 0.05 % | 0.07 % | sky130_fd_sc_hdll__nor2_1 B_to_Y slew 0.0234 load 3.9e-16 |
| fall_transition | 24 | 0.01 % | 1.02 % | 1.15 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.08e-10 load 1.05e-15 |
| input_fall_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__nor2_1 B when A slew 1.08e-09 load 0 |
| input_rise_power | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__nor2_1 B when A slew 1.08e-09 load 0 |
| leakage_power | 48 | 0.01 % | 0.03 % | 0.06 % | sky130_fd_sc_hdll__nor2_1 !A&B slew 0 load 0 |
| rise_power | 24 | 0.00 % | 0.09 % | 0.12 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.08e-10 load 1.05e-15 |
| rise_transition | 24 | 0.02 % | 1.04 % | 1.34 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.75e-09 load 1.62e-15 |

![hdll off-grid](offgrid_hdll.png)

### hdll timed path

inv_1 (fo3) -> nor2_1 -> buf_1 (fo2) -> inv_1 -> nor2_1 (fo2) -> buf_1 (input slew 6.581e-07 s, output load 2.99e-15 F, wires 50 ohm per branch and 0.5 fF per net in `chain.spef`)

| input edge | OpenSTA | OpenSTA after its SDF | ngspice | error |
|---|---|---|---|---|
| rise | 0.019432 s | 0.019432 s | 0.020905 s | 7.05 % |
| fall | 0.016715 s | 0.016715 s | 0.017925 s | 6.75 % |

Power of the same chain, input toggling once per 0.3883 s (OpenSTA: activity 1, duty 0.5): OpenSTA internal 2.539e-16 W, switching 5.236e-16 W, leakage 2.831e-14 W; energy per input cycle OpenSTA 2.2585e-14 J, ngspice 2.294e-14 J: 1.55 %.

## Layer 3: logical effort played back at held-out loads

Bound per arc and edge: worst <= 0.50 % + 2 x the fit's worst training residual (see docs/effort.md), from the same runs.

| library | cell | arc | edge | g | p | fit residual | held-out worst | bound |
|---|---|---|---|---|---|---|---|---|
| hd | sky130_fd_sc_hd__inv_1 | A_to_Y | rise | 0.73837 | 0.39426 | 0.27 % | 0.34 % | 1.04 % |
| hd | sky130_fd_sc_hd__inv_1 | A_to_Y | fall | 1.2616 | 0.72118 | 0.13 % | 0.26 % | 0.75 % |
| hd | sky130_fd_sc_hd__inv_1 | A_to_Y | average | 1 | 0.55772 | 0.17 % | 0.29 % | 0.85 % |
| hd | sky130_fd_sc_hd__nor2_1 | A_to_Y | rise | 0.90057 | 0.88416 | 0.16 % | 0.17 % | 0.83 % |
| hd | sky130_fd_sc_hd__nor2_1 | A_to_Y | fall | 1.2002 | 1.1371 | 0.19 % | 0.16 % | 0.87 % |
| hd | sky130_fd_sc_hd__nor2_1 | A_to_Y | average | 1.0504 | 1.0106 | 0.18 % | 0.16 % | 0.85 % |
| hd | sky130_fd_sc_hd__nor2_1 | B_to_Y | rise | 0.95944 | 0.72492 | 0.15 % | 0.21 % | 0.79 % |
| hd | sky130_fd_sc_hd__nor2_1 | B_to_Y | fall | 1.1618 | 0.85814 | 0.14 % | 0.16 % | 0.78 % |
| hd | sky130_fd_sc_hd__nor2_1 | B_to_Y | average | 1.0606 | 0.79153 | 0.14 % | 0.19 % | 0.79 % |
| hd | sky130_fd_sc_hd__buf_1 | A_to_X | rise | 0.74223 | 2.5802 | 2.78 % | 1.73 % | 6.05 % |
| hd | sky130_fd_sc_hd__buf_1 | A_to_X | fall | 1.1048 | 1.7934 | 5.98 % | 4.32 % | 12.46 % |
| hd | sky130_fd_sc_hd__buf_1 | A_to_X | average | 0.92161 | 2.1948 | 4.45 % | 3.03 % | 9.40 % |
| hdll | sky130_fd_sc_hdll__inv_1 | A_to_Y | rise | 0.93773 | 0.49723 | 0.13 % | 0.08 % | 0.75 % |
| hdll | sky130_fd_sc_hdll__inv_1 | A_to_Y | fall | 1.0623 | 0.57333 | 0.08 % | 0.09 % | 0.67 % |
| hdll | sky130_fd_sc_hdll__inv_1 | A_to_Y | average | 1 | 0.53528 | 0.10 % | 0.08 % | 0.70 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | A_to_Y | rise | 1.2852 | 1.1924 | 0.10 % | 0.07 % | 0.69 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | A_to_Y | fall | 0.98857 | 0.81458 | 0.11 % | 0.14 % | 0.72 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | A_to_Y | average | 1.1369 | 1.0035 | 0.08 % | 0.10 % | 0.66 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | B_to_Y | rise | 1.4121 | 1.0454 | 0.07 % | 0.05 % | 0.64 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | B_to_Y | fall | 0.94967 | 0.65864 | 0.11 % | 0.09 % | 0.71 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | B_to_Y | average | 1.1809 | 0.85204 | 0.08 % | 0.07 % | 0.67 % |
| hdll | sky130_fd_sc_hdll__buf_1 | A_to_X | rise | 0.97335 | 2.6742 | 2.74 % | 1.62 % | 5.99 % |
| hdll | sky130_fd_sc_hdll__buf_1 | A_to_X | fall | 1.1153 | 2.2515 | 3.82 % | 2.42 % | 8.14 % |
| hdll | sky130_fd_sc_hdll__buf_1 | A_to_X | average | 1.0441 | 2.4639 | 3.29 % | 2.03 % | 7.08 % |

## Checks

| check | bound | value | result |
|---|---|---|---|
| layer 1 hd tt_025C_1v80 plain capacitance | median <= 25.00 % | 12.21 % | pass |
| layer 1 hd tt_025C_1v80 plain cell_fall | median <= 25.00 % | 6.05 % | pass |
| layer 1 hd tt_025C_1v80 plain cell_rise | median <= 25.00 % | 6.70 % | pass |
| layer 1 hd tt_025C_1v80 plain fall_capacitance | median <= 25.00 % | 7.51 % | pass |
| layer 1 hd tt_025C_1v80 plain fall_transition | median <= 25.00 % | 5.17 % | pass |
| layer 1 hd tt_025C_1v80 plain rise_capacitance | median <= 25.00 % | 16.60 % | pass |
| layer 1 hd tt_025C_1v80 plain rise_transition | median <= 25.00 % | 6.69 % | pass |
| OpenSTA reads obleff_hd_tt_25C_1.800v.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hd_tt_25C_1.800v.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hd tt_025C_1v80 extracted capacitance | median <= 10.00 % | 6.69 % | pass |
| layer 1 hd tt_025C_1v80 extracted cell_fall | median <= 10.00 % | 4.37 % | pass |
| layer 1 hd tt_025C_1v80 extracted cell_rise | median <= 10.00 % | 8.97 % | pass |
| layer 1 hd tt_025C_1v80 extracted fall_capacitance | median <= 10.00 % + 1 x the shipped tables' median (rise - fall)/fall split = 18.73 % | 11.14 % | pass |
| layer 1 hd tt_025C_1v80 extracted fall_transition | median <= 10.00 % | 2.45 % | pass |
| layer 1 hd tt_025C_1v80 extracted rise_capacitance | median <= 10.00 % | 1.63 % | pass |
| layer 1 hd tt_025C_1v80 extracted rise_transition | median <= 10.00 % | 11.38 % | unmet (U2) |
| layer 1 hdll tt_025C_1v80 plain capacitance | median <= 25.00 % | 4.58 % | pass |
| layer 1 hdll tt_025C_1v80 plain cell_fall | median <= 25.00 % | 9.77 % | pass |
| layer 1 hdll tt_025C_1v80 plain cell_rise | median <= 25.00 % | 8.76 % | pass |
| layer 1 hdll tt_025C_1v80 plain fall_capacitance | median <= 25.00 % | 2.97 % | pass |
| layer 1 hdll tt_025C_1v80 plain fall_transition | median <= 25.00 % | 7.81 % | pass |
| layer 1 hdll tt_025C_1v80 plain rise_capacitance | median <= 25.00 % | 10.78 % | pass |
| layer 1 hdll tt_025C_1v80 plain rise_transition | median <= 25.00 % | 8.69 % | pass |
| OpenSTA reads obleff_hdll_tt_25C_1.800v.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_tt_25C_1.800v.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hd ss_n40C_1v44 plain capacitance | median <= 25.00 % | 13.25 % | pass |
| layer 1 hd ss_n40C_1v44 plain cell_fall | median <= 25.00 % | 18.29 % | pass |
| layer 1 hd ss_n40C_1v44 plain cell_rise | median <= 25.00 % | 19.61 % | pass |
| layer 1 hd ss_n40C_1v44 plain fall_capacitance | median <= 25.00 % | 8.75 % | pass |
| layer 1 hd ss_n40C_1v44 plain fall_transition | median <= 25.00 % | 15.79 % | pass |
| layer 1 hd ss_n40C_1v44 plain rise_capacitance | median <= 25.00 % | 17.32 % | pass |
| layer 1 hd ss_n40C_1v44 plain rise_transition | median <= 25.00 % | 21.96 % | pass |
| OpenSTA reads obleff_hd_ss_-40C_1.440v.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hd_ss_-40C_1.440v.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hd ss_n40C_1v44 extracted capacitance | median <= 10.00 % | 8.48 % | pass |
| layer 1 hd ss_n40C_1v44 extracted cell_fall | median <= 10.00 % | 13.00 % | unmet (U3) |
| layer 1 hd ss_n40C_1v44 extracted cell_rise | median <= 10.00 % | 6.42 % | pass |
| layer 1 hd ss_n40C_1v44 extracted fall_capacitance | median <= 10.00 % + 1 x the shipped tables' median (rise - fall)/fall split = 21.30 % | 13.68 % | pass |
| layer 1 hd ss_n40C_1v44 extracted fall_transition | median <= 10.00 % | 11.94 % | unmet (U3) |
| layer 1 hd ss_n40C_1v44 extracted rise_capacitance | median <= 10.00 % | 3.71 % | pass |
| layer 1 hd ss_n40C_1v44 extracted rise_transition | median <= 10.00 % | 6.75 % | pass |
| layer 1 hdll ss_n40C_1v44 plain capacitance | median <= 25.00 % | 6.60 % | pass |
| layer 1 hdll ss_n40C_1v44 plain cell_fall | median <= 25.00 % | 21.63 % | pass |
| layer 1 hdll ss_n40C_1v44 plain cell_rise | median <= 25.00 % | 21.44 % | pass |
| layer 1 hdll ss_n40C_1v44 plain fall_capacitance | median <= 25.00 % | 1.10 % | pass |
| layer 1 hdll ss_n40C_1v44 plain fall_transition | median <= 25.00 % | 18.27 % | pass |
| layer 1 hdll ss_n40C_1v44 plain rise_capacitance | median <= 25.00 % | 11.86 % | pass |
| layer 1 hdll ss_n40C_1v44 plain rise_transition | median <= 25.00 % | 22.16 % | pass |
| OpenSTA reads obleff_hdll_ss_-40C_1.440v.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_ss_-40C_1.440v.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hd ff_100C_1v95 plain capacitance | median <= 25.00 % | 8.89 % | pass |
| layer 1 hd ff_100C_1v95 plain cell_fall | median <= 25.00 % | 9.25 % | pass |
| layer 1 hd ff_100C_1v95 plain cell_rise | median <= 25.00 % | 19.69 % | pass |
| layer 1 hd ff_100C_1v95 plain fall_capacitance | median <= 25.00 % | 5.08 % | pass |
| layer 1 hd ff_100C_1v95 plain fall_transition | median <= 25.00 % | 6.81 % | pass |
| layer 1 hd ff_100C_1v95 plain rise_capacitance | median <= 25.00 % | 12.84 % | pass |
| layer 1 hd ff_100C_1v95 plain rise_transition | median <= 25.00 % | 16.77 % | pass |
| OpenSTA reads obleff_hd_ff_100C_1.950v.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hd_ff_100C_1.950v.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 1 hd ff_100C_1v95 extracted capacitance | median <= 10.00 % | 8.00 % | pass |
| layer 1 hd ff_100C_1v95 extracted cell_fall | median <= 10.00 % | 11.01 % | unmet (U3) |
| layer 1 hd ff_100C_1v95 extracted cell_rise | median <= 10.00 % | 28.74 % | unmet (U1) |
| layer 1 hd ff_100C_1v95 extracted fall_capacitance | median <= 10.00 % + 1 x the shipped tables' median (rise - fall)/fall split = 16.62 % | 11.42 % | pass |
| layer 1 hd ff_100C_1v95 extracted fall_transition | median <= 10.00 % | 4.74 % | pass |
| layer 1 hd ff_100C_1v95 extracted rise_capacitance | median <= 10.00 % | 3.63 % | pass |
| layer 1 hd ff_100C_1v95 extracted rise_transition | median <= 10.00 % | 26.43 % | unmet (U2) |
| layer 1 hdll ff_100C_1v95 plain capacitance | median <= 25.00 % | 1.42 % | pass |
| layer 1 hdll ff_100C_1v95 plain cell_fall | median <= 25.00 % | 5.88 % | pass |
| layer 1 hdll ff_100C_1v95 plain cell_rise | median <= 25.00 % | 12.42 % | pass |
| layer 1 hdll ff_100C_1v95 plain fall_capacitance | median <= 25.00 % | 5.97 % | pass |
| layer 1 hdll ff_100C_1v95 plain fall_transition | median <= 25.00 % | 8.94 % | pass |
| layer 1 hdll ff_100C_1v95 plain rise_capacitance | median <= 25.00 % | 7.39 % | pass |
| layer 1 hdll ff_100C_1v95 plain rise_transition | median <= 25.00 % | 13.35 % | pass |
| OpenSTA reads obleff_hdll_ff_100C_1.950v.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_ff_100C_1.950v.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 2 hd on-grid capacitance | worst <= 2.00 % | 0.01 % (sky130_fd_sc_hd__nor2_1 A) | pass |
| layer 2 hd on-grid cell_fall | worst <= 0.50 % | 0.08 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd on-grid cell_rise | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hd__nor2_1 B_to_Y) | pass |
| layer 2 hd on-grid fall_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd on-grid fall_transition | worst <= 0.50 % | 0.04 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd on-grid input_fall_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hd__nor2_1 B when A) | pass |
| layer 2 hd on-grid input_rise_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hd__nor2_1 B when A) | pass |
| layer 2 hd on-grid leakage_power | worst <= 2.00 % | 0.02 % (sky130_fd_sc_hd__inv_1 A) | pass |
| layer 2 hd on-grid rise_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd on-grid rise_transition | worst <= 0.50 % | 0.01 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd off-grid capacitance | worst <= 2.00 % | 0.00 % (sky130_fd_sc_hd__buf_1 A) | pass |
| layer 2 hd off-grid cell_fall | worst <= 5.00 % | 0.20 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd off-grid cell_rise | worst <= 5.00 % | 0.55 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd off-grid fall_power | worst <= 5.00 % | 0.01 % (sky130_fd_sc_hd__nor2_1 B_to_Y) | pass |
| layer 2 hd off-grid fall_transition | worst <= 5.00 % | 0.11 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd off-grid input_fall_power | worst <= 5.00 % | 0.00 % (sky130_fd_sc_hd__nor2_1 B when A) | pass |
| layer 2 hd off-grid input_rise_power | worst <= 5.00 % | 0.00 % (sky130_fd_sc_hd__nor2_1 B when A) | pass |
| layer 2 hd off-grid leakage_power | worst <= 2.00 % | 0.03 % (sky130_fd_sc_hd__inv_1 !A) | pass |
| layer 2 hd off-grid rise_power | worst <= 5.00 % | 0.11 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| layer 2 hd off-grid rise_transition | worst <= 5.00 % | 0.42 % (sky130_fd_sc_hd__buf_1 A_to_X) | pass |
| OpenSTA reads obleff_hd_tt_25C_0.150v.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hd_tt_25C_0.150v.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 2 hd timed path, input rising | value <= 10.00 % | 6.00 % | pass |
| layer 2 hd timed path, input falling | value <= 10.00 % | 2.70 % | pass |
| layer 2 hd path after OpenSTA's own SDF | value <= 0.10 % | 0.00 % | pass |
| layer 2 hd chain power (OpenSTA report_power against ngspice) | value <= 5.00 % | 1.64 % | pass |
| OpenSTA reads obleff_hd_tt_25C_0.150v.lib, chain.spef and chain.sdf | exit 0, no line starting with Warning or Error | none | pass |
| layer 2 hdll on-grid capacitance | worst <= 2.00 % | 0.00 % (sky130_fd_sc_hdll__buf_1 A) | pass |
| layer 2 hdll on-grid cell_fall | worst <= 0.50 % | 0.12 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll on-grid cell_rise | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hdll__nor2_1 A_to_Y) | pass |
| layer 2 hdll on-grid fall_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll on-grid fall_transition | worst <= 0.50 % | 0.01 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll on-grid input_fall_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hdll__nor2_1 B when A) | pass |
| layer 2 hdll on-grid input_rise_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hdll__nor2_1 B when A) | pass |
| layer 2 hdll on-grid leakage_power | worst <= 2.00 % | 0.04 % (sky130_fd_sc_hdll__nor2_1 !A&B) | pass |
| layer 2 hdll on-grid rise_power | worst <= 0.50 % | 0.00 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll on-grid rise_transition | worst <= 0.50 % | 0.02 % (sky130_fd_sc_hdll__nor2_1 A_to_Y) | pass |
| layer 2 hdll off-grid capacitance | worst <= 2.00 % | 0.00 % (sky130_fd_sc_hdll__buf_1 A) | pass |
| layer 2 hdll off-grid cell_fall | worst <= 5.00 % | 0.70 % (sky130_fd_sc_hdll__nor2_1 B_to_Y) | pass |
| layer 2 hdll off-grid cell_rise | worst <= 5.00 % | 1.39 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll off-grid fall_power | worst <= 5.00 % | 0.07 % (sky130_fd_sc_hdll__nor2_1 B_to_Y) | pass |
| layer 2 hdll off-grid fall_transition | worst <= 5.00 % | 1.15 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll off-grid input_fall_power | worst <= 5.00 % | 0.00 % (sky130_fd_sc_hdll__nor2_1 B when A) | pass |
| layer 2 hdll off-grid input_rise_power | worst <= 5.00 % | 0.00 % (sky130_fd_sc_hdll__nor2_1 B when A) | pass |
| layer 2 hdll off-grid leakage_power | worst <= 2.00 % | 0.06 % (sky130_fd_sc_hdll__nor2_1 !A&B) | pass |
| layer 2 hdll off-grid rise_power | worst <= 5.00 % | 0.12 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| layer 2 hdll off-grid rise_transition | worst <= 5.00 % | 1.34 % (sky130_fd_sc_hdll__buf_1 A_to_X) | pass |
| OpenSTA reads obleff_hdll_tt_25C_0.147v.lib and times a chain of its cells | exit 0, no line starting with Warning or Error | no warning, no error | pass |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_tt_25C_0.147v.lib (only its cells) | exit 0, no line starting with Warning or Error | mapped | pass |
| layer 2 hdll timed path, input rising | value <= 10.00 % | 7.05 % | pass |
| layer 2 hdll timed path, input falling | value <= 10.00 % | 6.75 % | pass |
| layer 2 hdll path after OpenSTA's own SDF | value <= 0.10 % | 0.00 % | pass |
| layer 2 hdll chain power (OpenSTA report_power against ngspice) | value <= 5.00 % | 1.55 % | pass |
| OpenSTA reads obleff_hdll_tt_25C_0.147v.lib, chain.spef and chain.sdf | exit 0, no line starting with Warning or Error | none | pass |
| layer 3 hd sky130_fd_sc_hd__inv_1 A_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 1.04 % | 0.34 % | pass |
| layer 3 hd sky130_fd_sc_hd__inv_1 A_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.75 % | 0.26 % | pass |
| layer 3 hd sky130_fd_sc_hd__inv_1 A_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.85 % | 0.29 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 A_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.83 % | 0.17 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 A_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.87 % | 0.16 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 A_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.85 % | 0.16 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 B_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.79 % | 0.21 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 B_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.78 % | 0.16 % | pass |
| layer 3 hd sky130_fd_sc_hd__nor2_1 B_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.79 % | 0.19 % | pass |
| layer 3 hd sky130_fd_sc_hd__buf_1 A_to_X rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 6.05 % | 1.73 % | pass |
| layer 3 hd sky130_fd_sc_hd__buf_1 A_to_X fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 12.46 % | 4.32 % | pass |
| layer 3 hd sky130_fd_sc_hd__buf_1 A_to_X average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 9.40 % | 3.03 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__inv_1 A_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.75 % | 0.08 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__inv_1 A_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.67 % | 0.09 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__inv_1 A_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.70 % | 0.08 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 A_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.69 % | 0.07 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 A_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.72 % | 0.14 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 A_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.66 % | 0.10 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 B_to_Y rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.64 % | 0.05 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 B_to_Y fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.71 % | 0.09 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 B_to_Y average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 0.67 % | 0.07 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__buf_1 A_to_X rise held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 5.99 % | 1.62 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__buf_1 A_to_X fall held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 8.14 % | 2.42 % | pass |
| layer 3 hdll sky130_fd_sc_hdll__buf_1 A_to_X average held-out | worst <= 0.50 % + 2 x the fit's worst training residual = 7.08 % | 2.03 % | pass |

## Planted faults (each on a copy; caught = a value outside its bound)

| fault | caught when | value | caught |
|---|---|---|---|
| rise and fall swapped on sky130_fd_sc_hdll__inv_1 A_to_Y | outside <= 0.50 % | 29.87 % (on-grid delay error, tables read as STA reads them) | yes |
| timing_sense flipped on sky130_fd_sc_hdll__inv_1 A_to_Y | outside <= 0.50 % | 29.87 % (on-grid delay error, tables read as STA reads them) | yes |
| capacitive_load_unit pf -> ff (every capacitance 1000x off) on sky130_fd_sc_hdll__inv_1 | outside <= 2.00 % | 99.89 % (layer 2 pin capacitance) | yes |
| length doubled: sky130_fd_sc_hdll__nor2_1 MMN0 (sky130_fd_pr__nfet_01v8) l=0.300000 | outside <= 0.50 % | 509.71 % (layer 2 on-grid) | yes |
| Cin of sky130_fd_sc_hdll__nor2_1 pin A taken from sky130_fd_sc_hd__nor2_1 | outside <= 2.00 % | 6.65 % (effort's pin check) | yes |
| MEP energy integral over half the cycle (sky130_fd_sc_hdll__inv_1) | outside 0.850..1.400 | -0.061 (Edyn/(C.VDD^2)) | yes |
| stress dropped: sky130_fd_sc_hdll__nor2_1 MMP0 (sky130_fd_pr__pfet_01v8_hvt) sa=0.265 sb=0.265 -> 0 | outside <= 10.00 % | 19.35 % (resting output 0.1189 V against its rail 0.1474 V) | yes |

## Bounds

The one table every check above reads (src/verify/bounds.cpp).

| bound | figure | kinds | limit | basis |
|---|---|---|---|---|
| shipped_median_plain | layer 1: our tables at the shipped index points against the shipped tables, kit's plain netlists | delay, transition, capacitance | median <= 25.00 % | the issues: plain netlists carry no wiring and no junction capacitance |
| shipped_median_extracted | layer 1: hd cells re-extracted with Magic against the shipped tables, raw | delay, transition, capacitance | median <= 10.00 % | the issues; nothing divided out: the drive offset (ours / shipped slope of delay against load, from device models the kit does not ship) is reported beside (docs/extraction.md); hdll extracted reported |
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

Run: 877 s wall on 8 jobs.
