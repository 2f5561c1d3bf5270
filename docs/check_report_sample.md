<!-- A report written by `obleff check` in the landing check (fresh clone, 8 jobs); its PNG histograms are not committed. -->
# obleff check

New corner: process tt, temperature 25 C, netlists plain; VDD hd 0.2025 V, hdll 0.233 V. Thresholds from each library's shipped header (slew 20-80 %, delay 50 %, derate 1). Sample: `/work/main/tests/cases/check_sample.txt`.

## Layer 1: shipped corners against the shipped tables

Bound: median <= 25 % per table kind (plain netlists carry no wiring capacitance; the extraction issue tightens this). Errors relative to the shipped value, delays with a floor of 0.1 x the input slew.

### hd tt_025C_1v80

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                54                31                 0                75                 0                35
          5-10                 0                42                37                 2                45                 0                32
         10-15                 3                26                41                 1                27                 1                44
         15-20                 0                24                32                 1                21                 2                31
         20-25                 1                18                30                 0                12                 0                34
         25-50                 0                26                25                 0                16                 1                20
        50-100                 0                 6                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 796 | 11.48 % | 30.14 % | 71.54 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 6.51e-10 load 5e-16 |
| capacitance | 4 | 13.44 % | 22.00 % | 22.00 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 10.21 % | 41.80 % | 71.54 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 6.51e-10 load 5e-16 |
| cell_rise | 196 | 13.15 % | 30.04 % | 43.44 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1.5e-09 load 5e-16 |
| fall_capacitance | 4 | 8.81 % | 18.59 % | 18.59 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 6.76 % | 29.57 % | 40.37 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 17.77 % | 25.13 % | 25.13 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 13.52 % | 28.86 % | 32.10 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.31e-11 load 5e-16 |


### hdll tt_025C_1v80

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                29                12                 3                26                 0                12
          5-10                 3                21                17                 0                22                 1                16
         10-15                 0                14                24                 1                17                 2                28
         15-20                 1                12                14                 0                 7                 0                11
         20-25                 0                 6                14                 0                10                 1                12
         25-50                 0                13                17                 0                16                 0                19
        50-100                 0                 3                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 404 | 12.63 % | 33.94 % | 59.11 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 6.51e-10 load 5e-16 |
| capacitance | 4 | 6.05 % | 16.80 % | 16.80 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 98 | 9.41 % | 44.11 % | 59.11 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 6.51e-10 load 5e-16 |
| cell_rise | 98 | 14.07 % | 29.08 % | 39.01 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.5e-09 load 5e-16 |
| fall_capacitance | 4 | 1.77 % | 12.30 % | 12.30 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| fall_transition | 98 | 10.24 % | 39.15 % | 46.98 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 12.14 % | 20.83 % | 20.83 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| rise_transition | 98 | 13.81 % | 32.28 % | 34.14 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.31e-11 load 5e-16 |


### hd ss_n40C_1v44

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                 7                39                 0                16                 0                38
          5-10                 0                 6                46                 2                36                 0                35
         10-15                 2                12                40                 2                16                 1                48
         15-20                 2                34                26                 0                12                 2                25
         20-25                 0                48                14                 0                48                 1                13
         25-50                 0                88                31                 0                65                 0                37
        50-100                 0                 1                 0                 0                 3                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 796 | 17.68 % | 39.80 % | 56.32 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| capacitance | 4 | 14.82 % | 19.31 % | 19.31 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 23.99 % | 41.52 % | 55.12 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 5e-09 load 5e-16 |
| cell_rise | 196 | 12.13 % | 32.73 % | 42.16 % | sky130_fd_sc_hd__buf_1 A_to_X slew 1e-11 load 5e-16 |
| fall_capacitance | 4 | 10.42 % | 14.40 % | 14.40 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 21.95 % | 47.25 % | 56.32 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 18.79 % | 23.64 % | 23.64 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 13.37 % | 28.89 % | 41.43 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.82e-11 load 5e-16 |


### hdll ss_n40C_1v44

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                 6                17                 3                 0                 0                19
          5-10                 3                 7                13                 1                13                 0                21
         10-15                 0                 5                15                 0                10                 3                11
         15-20                 1                10                 7                 0                 4                 0                 5
         20-25                 0                22                 8                 0                23                 1                 7
         25-50                 0                47                38                 0                46                 0                35
        50-100                 0                 1                 0                 0                 2                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 404 | 23.16 % | 46.17 % | 59.39 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| capacitance | 4 | 8.52 % | 15.06 % | 15.06 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 98 | 24.84 % | 40.90 % | 56.08 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 5e-09 load 5e-16 |
| cell_rise | 98 | 17.86 % | 46.21 % | 47.06 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 2.82e-11 load 1.58e-13 |
| fall_capacitance | 4 | 2.79 % | 9.37 % | 9.37 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| fall_transition | 98 | 24.89 % | 48.12 % | 59.39 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 13.63 % | 20.13 % | 20.13 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| rise_transition | 98 | 14.14 % | 46.10 % | 47.05 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 2.82e-11 load 1.58e-13 |


### hd ff_100C_1v95

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 0                93                32                 2                89                 0                33
          5-10                 2                51                19                 1                41                 1                24
         10-15                 1                17                18                 0                30                 2                17
         15-20                 0                14                19                 1                18                 0                 7
         20-25                 1                11                17                 0                11                 1                22
         25-50                 0                10                76                 0                 7                 0                77
        50-100                 0                 0                15                 0                 0                 0                16
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 796 | 10.42 % | 45.15 % | 66.59 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 2.31e-11 load 2.49e-13 |
| capacitance | 4 | 9.97 % | 21.09 % | 21.09 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 196 | 5.61 % | 25.02 % | 39.74 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1.22e-10 load 5e-16 |
| cell_rise | 196 | 22.53 % | 59.49 % | 66.59 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 2.31e-11 load 2.49e-13 |
| fall_capacitance | 4 | 6.19 % | 18.55 % | 18.55 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| fall_transition | 196 | 5.87 % | 24.67 % | 31.90 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 13.89 % | 23.45 % | 23.45 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| rise_transition | 196 | 23.16 % | 56.86 % | 58.35 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 2.82e-10 load 2.49e-13 |


### hdll ff_100C_1v95

```
       error %       capacitance         cell_fall         cell_rise  fall_capacitance   fall_transition  rise_capacitance   rise_transition
           0-5                 3                57                13                 2                37                 0                 9
          5-10                 0                21                11                 1                23                 3                18
         10-15                 0                 5                14                 1                12                 0                10
         15-20                 1                 4                17                 0                 5                 1                12
         20-25                 0                 5                19                 0                10                 0                15
         25-50                 0                 6                24                 0                11                 0                34
        50-100                 0                 0                 0                 0                 0                 0                 0
          >100                 0                 0                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 404 | 10.67 % | 32.56 % | 43.25 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| capacitance | 4 | 2.71 % | 15.91 % | 15.91 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 98 | 4.00 % | 26.39 % | 36.89 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1.22e-10 load 5e-16 |
| cell_rise | 98 | 17.41 % | 33.60 % | 35.14 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 2.31e-11 load 1.65e-13 |
| fall_capacitance | 4 | 4.61 % | 12.40 % | 12.40 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| fall_transition | 98 | 6.45 % | 30.93 % | 43.25 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 1e-11 load 5e-16 |
| rise_capacitance | 4 | 8.61 % | 19.15 % | 19.15 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| rise_transition | 98 | 19.72 % | 33.56 % | 34.07 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 6.51e-10 load 1.65e-13 |


## Layer 2: the new corner against direct transistor runs

On-grid (2 random index points per arc): the direct run must give the table's own value within 0.50 % (char's convergence tolerance). Off-grid (6 log-uniform points per arc, never within 1 % of an index): worst <= 5.00 % per point. Pin capacitance: the Liberty value against these runs' input charge, beyond the spread across the pin's sensitising states, <= 2.00 %.

### hd on-grid

```
       error %       capacitance         cell_fall         cell_rise   fall_transition   rise_transition
         0-0.1                 4                 8                 8                 8                 8
       0.1-0.2                 0                 0                 0                 0                 0
       0.2-0.5                 0                 0                 0                 0                 0
         0.5-1                 0                 0                 0                 0                 0
           1-2                 0                 0                 0                 0                 0
           2-5                 0                 0                 0                 0                 0
            >5                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 36 | 0.00 % | 0.04 % | 0.04 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 5.58e-07 load 2.41e-15 |
| capacitance | 4 | 0.00 % | 0.02 % | 0.02 % | sky130_fd_sc_hd__nor2_1 A slew 0 load 0 |
| cell_fall | 8 | 0.00 % | 0.01 % | 0.01 % | sky130_fd_sc_hd__buf_1 A_to_X slew 0.000711 load 2.49e-14 |
| cell_rise | 8 | 0.00 % | 0.04 % | 0.04 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 5.58e-07 load 2.41e-15 |
| fall_transition | 8 | 0.00 % | 0.01 % | 0.01 % | sky130_fd_sc_hd__inv_1 A_to_Y slew 0.0177 load 2.34e-16 |
| rise_transition | 8 | 0.00 % | 0.04 % | 0.04 % | sky130_fd_sc_hd__nor2_1 A_to_Y slew 0.00425 load 1e-16 |


### hd off-grid

```
       error %       capacitance         cell_fall         cell_rise   fall_transition   rise_transition
         0-0.5                 4                24                24                24                24
         0.5-1                 0                 0                 0                 0                 0
           1-2                 0                 0                 0                 0                 0
           2-3                 0                 0                 0                 0                 0
           3-4                 0                 0                 0                 0                 0
           4-5                 0                 0                 0                 0                 0
          5-10                 0                 0                 0                 0                 0
           >10                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 100 | 0.01 % | 0.15 % | 0.48 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 3.86e-06 load 2.85e-16 |
| capacitance | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hd__buf_1 A slew 0 load 0 |
| cell_fall | 24 | 0.01 % | 0.40 % | 0.45 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.52e-09 load 1.58e-15 |
| cell_rise | 24 | 0.02 % | 0.14 % | 0.15 % | sky130_fd_sc_hd__buf_1 A_to_X slew 2.52e-09 load 1.58e-15 |
| fall_transition | 24 | 0.01 % | 0.27 % | 0.48 % | sky130_fd_sc_hd__nor2_1 B_to_Y slew 3.86e-06 load 2.85e-16 |
| rise_transition | 24 | 0.02 % | 0.10 % | 0.11 % | sky130_fd_sc_hd__nor2_1 A_to_Y slew 1.03e-10 load 1.02e-15 |


### hd timed path

inv_1 (fo3) -> nor2_1 -> buf_1 (fo2) -> inv_1 -> nor2_1 (fo2) -> buf_1 (input slew 5.578e-07 s, output load 2.785e-15 F, wires 50 ohm per branch and 0.5 fF per net in `chain.spef`)

| input edge | OpenSTA | OpenSTA after its SDF | ngspice | error |
|---|---|---|---|---|
| rise | 0.013636 s | 0.013636 s | 0.013932 s | 2.12 % |
| fall | 0.0084259 s | 0.0084259 s | 0.0084011 s | 0.30 % |

### hdll on-grid

```
       error %       capacitance         cell_fall         cell_rise   fall_transition   rise_transition
         0-0.1                 4                 8                 8                 8                 8
       0.1-0.2                 0                 0                 0                 0                 0
       0.2-0.5                 0                 0                 0                 0                 0
         0.5-1                 0                 0                 0                 0                 0
           1-2                 0                 0                 0                 0                 0
           2-5                 0                 0                 0                 0                 0
            >5                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 36 | 0.00 % | 0.02 % | 0.03 % | sky130_fd_sc_hdll__nor2_1 A_to_Y slew 6.44e-07 load 4.76e-15 |
| capacitance | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 8 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__inv_1 A_to_Y slew 6.44e-07 load 3.1e-15 |
| cell_rise | 8 | 0.00 % | 0.03 % | 0.03 % | sky130_fd_sc_hdll__nor2_1 A_to_Y slew 6.44e-07 load 4.76e-15 |
| fall_transition | 8 | 0.00 % | 0.01 % | 0.01 % | sky130_fd_sc_hdll__nor2_1 B_to_Y slew 0.0482 load 5.57e-16 |
| rise_transition | 8 | 0.00 % | 0.02 % | 0.02 % | sky130_fd_sc_hdll__nor2_1 A_to_Y slew 6.44e-07 load 4.76e-15 |


### hdll off-grid

```
       error %       capacitance         cell_fall         cell_rise   fall_transition   rise_transition
         0-0.5                 4                23                24                24                24
         0.5-1                 0                 1                 0                 0                 0
           1-2                 0                 0                 0                 0                 0
           2-3                 0                 0                 0                 0                 0
           3-4                 0                 0                 0                 0                 0
           4-5                 0                 0                 0                 0                 0
          5-10                 0                 0                 0                 0                 0
           >10                 0                 0                 0                 0                 0
```

| kind | samples | median | p95 | worst | worst at |
|---|---|---|---|---|---|
| all | 100 | 0.01 % | 0.28 % | 0.56 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.72e-09 load 1.62e-15 |
| capacitance | 4 | 0.00 % | 0.00 % | 0.00 % | sky130_fd_sc_hdll__buf_1 A slew 0 load 0 |
| cell_fall | 24 | 0.01 % | 0.45 % | 0.56 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 2.72e-09 load 1.62e-15 |
| cell_rise | 24 | 0.03 % | 0.12 % | 0.21 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.07e-10 load 1.05e-15 |
| fall_transition | 24 | 0.00 % | 0.35 % | 0.37 % | sky130_fd_sc_hdll__buf_1 A_to_X slew 1.07e-10 load 1.05e-15 |
| rise_transition | 24 | 0.01 % | 0.17 % | 0.20 % | sky130_fd_sc_hdll__nor2_1 B_to_Y slew 0.0225 load 3.9e-16 |


### hdll timed path

inv_1 (fo3) -> nor2_1 -> buf_1 (fo2) -> inv_1 -> nor2_1 (fo2) -> buf_1 (input slew 6.442e-07 s, output load 3.002e-15 F, wires 50 ohm per branch and 0.5 fF per net in `chain.spef`)

| input edge | OpenSTA | OpenSTA after its SDF | ngspice | error |
|---|---|---|---|---|
| rise | 0.013651 s | 0.013651 s | 0.013895 s | 1.75 % |
| fall | 0.0084582 s | 0.0084582 s | 0.0083595 s | 1.18 % |

## Layer 3: logical effort played back at held-out loads

Bound per arc and edge: 2 x the fit's worst training residual + 0.5 % (see docs/effort.md), from the same runs.

| library | cell | arc | edge | g | p | fit residual | held-out worst | bound |
|---|---|---|---|---|---|---|---|---|
| hd | sky130_fd_sc_hd__inv_1 | A_to_Y | rise | 1.5401 | 0.8218 | 0.02 % | 0.02 % | 0.54 % |
| hd | sky130_fd_sc_hd__inv_1 | A_to_Y | fall | 0.45994 | 0.25486 | 0.07 % | 0.07 % | 0.64 % |
| hd | sky130_fd_sc_hd__inv_1 | A_to_Y | average | 1 | 0.53833 | 0.03 % | 0.03 % | 0.56 % |
| hd | sky130_fd_sc_hd__nor2_1 | A_to_Y | rise | 2.7958 | 2.4667 | 0.09 % | 0.09 % | 0.69 % |
| hd | sky130_fd_sc_hd__nor2_1 | A_to_Y | fall | 0.41694 | 0.32066 | 0.63 % | 0.64 % | 1.75 % |
| hd | sky130_fd_sc_hd__nor2_1 | A_to_Y | average | 1.6064 | 1.3938 | 0.16 % | 0.16 % | 0.81 % |
| hd | sky130_fd_sc_hd__nor2_1 | B_to_Y | rise | 2.9197 | 2.1819 | 0.03 % | 0.02 % | 0.57 % |
| hd | sky130_fd_sc_hd__nor2_1 | B_to_Y | fall | 0.40984 | 0.29823 | 0.31 % | 0.30 % | 1.11 % |
| hd | sky130_fd_sc_hd__nor2_1 | B_to_Y | average | 1.6648 | 1.2401 | 0.06 % | 0.05 % | 0.62 % |
| hd | sky130_fd_sc_hd__buf_1 | A_to_X | rise | 0.75082 | 1.4141 | 8.68 % | 5.98 % | 17.86 % |
| hd | sky130_fd_sc_hd__buf_1 | A_to_X | fall | 0.66033 | 1.82 | 4.23 % | 2.41 % | 8.95 % |
| hd | sky130_fd_sc_hd__buf_1 | A_to_X | average | 0.70463 | 1.6228 | 6.42 % | 4.01 % | 13.34 % |
| hdll | sky130_fd_sc_hdll__inv_1 | A_to_Y | rise | 1.63 | 0.80364 | 0.03 % | 0.04 % | 0.57 % |
| hdll | sky130_fd_sc_hdll__inv_1 | A_to_Y | fall | 0.37001 | 0.19139 | 0.07 % | 0.06 % | 0.64 % |
| hdll | sky130_fd_sc_hdll__inv_1 | A_to_Y | average | 1 | 0.49751 | 0.04 % | 0.04 % | 0.58 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | A_to_Y | rise | 2.9193 | 2.3456 | 0.12 % | 0.11 % | 0.73 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | A_to_Y | fall | 0.34191 | 0.24478 | 0.56 % | 0.57 % | 1.62 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | A_to_Y | average | 1.6306 | 1.2953 | 0.16 % | 0.16 % | 0.82 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | B_to_Y | rise | 3.0435 | 2.083 | 0.03 % | 0.03 % | 0.56 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | B_to_Y | fall | 0.33934 | 0.22745 | 0.27 % | 0.26 % | 1.05 % |
| hdll | sky130_fd_sc_hdll__nor2_1 | B_to_Y | average | 1.6914 | 1.1552 | 0.05 % | 0.05 % | 0.59 % |
| hdll | sky130_fd_sc_hdll__buf_1 | A_to_X | rise | 1.0326 | 1.4257 | 6.78 % | 4.78 % | 14.07 % |
| hdll | sky130_fd_sc_hdll__buf_1 | A_to_X | fall | 0.67685 | 2.2375 | 2.20 % | 1.50 % | 4.91 % |
| hdll | sky130_fd_sc_hdll__buf_1 | A_to_X | average | 0.85228 | 1.8424 | 4.61 % | 3.14 % | 9.72 % |

## Checks

| check | result | value |
|---|---|---|
| layer 1 hd tt_025C_1v80 capacitance median <= 25 % | pass | 13.44 % |
| layer 1 hd tt_025C_1v80 cell_fall median <= 25 % | pass | 10.21 % |
| layer 1 hd tt_025C_1v80 cell_rise median <= 25 % | pass | 13.15 % |
| layer 1 hd tt_025C_1v80 fall_capacitance median <= 25 % | pass | 8.81 % |
| layer 1 hd tt_025C_1v80 fall_transition median <= 25 % | pass | 6.76 % |
| layer 1 hd tt_025C_1v80 rise_capacitance median <= 25 % | pass | 17.77 % |
| layer 1 hd tt_025C_1v80 rise_transition median <= 25 % | pass | 13.52 % |
| OpenSTA reads obleff_hd_tt_25C_1.800v.lib and times a chain of its cells | pass | no warning, no error |
| Yosys maps tests/cases/adder4.v onto obleff_hd_tt_25C_1.800v.lib (only its cells) | pass | mapped |
| layer 1 hdll tt_025C_1v80 capacitance median <= 25 % | pass | 6.05 % |
| layer 1 hdll tt_025C_1v80 cell_fall median <= 25 % | pass | 9.41 % |
| layer 1 hdll tt_025C_1v80 cell_rise median <= 25 % | pass | 14.07 % |
| layer 1 hdll tt_025C_1v80 fall_capacitance median <= 25 % | pass | 1.77 % |
| layer 1 hdll tt_025C_1v80 fall_transition median <= 25 % | pass | 10.24 % |
| layer 1 hdll tt_025C_1v80 rise_capacitance median <= 25 % | pass | 12.14 % |
| layer 1 hdll tt_025C_1v80 rise_transition median <= 25 % | pass | 13.81 % |
| OpenSTA reads obleff_hdll_tt_25C_1.800v.lib and times a chain of its cells | pass | no warning, no error |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_tt_25C_1.800v.lib (only its cells) | pass | mapped |
| layer 1 hd ss_n40C_1v44 capacitance median <= 25 % | pass | 14.82 % |
| layer 1 hd ss_n40C_1v44 cell_fall median <= 25 % | pass | 23.99 % |
| layer 1 hd ss_n40C_1v44 cell_rise median <= 25 % | pass | 12.13 % |
| layer 1 hd ss_n40C_1v44 fall_capacitance median <= 25 % | pass | 10.42 % |
| layer 1 hd ss_n40C_1v44 fall_transition median <= 25 % | pass | 21.95 % |
| layer 1 hd ss_n40C_1v44 rise_capacitance median <= 25 % | pass | 18.79 % |
| layer 1 hd ss_n40C_1v44 rise_transition median <= 25 % | pass | 13.37 % |
| OpenSTA reads obleff_hd_ss_-40C_1.440v.lib and times a chain of its cells | pass | no warning, no error |
| Yosys maps tests/cases/adder4.v onto obleff_hd_ss_-40C_1.440v.lib (only its cells) | pass | mapped |
| layer 1 hdll ss_n40C_1v44 capacitance median <= 25 % | pass | 8.52 % |
| layer 1 hdll ss_n40C_1v44 cell_fall median <= 25 % | pass | 24.84 % |
| layer 1 hdll ss_n40C_1v44 cell_rise median <= 25 % | pass | 17.86 % |
| layer 1 hdll ss_n40C_1v44 fall_capacitance median <= 25 % | pass | 2.79 % |
| layer 1 hdll ss_n40C_1v44 fall_transition median <= 25 % | pass | 24.89 % |
| layer 1 hdll ss_n40C_1v44 rise_capacitance median <= 25 % | pass | 13.63 % |
| layer 1 hdll ss_n40C_1v44 rise_transition median <= 25 % | pass | 14.14 % |
| OpenSTA reads obleff_hdll_ss_-40C_1.440v.lib and times a chain of its cells | pass | no warning, no error |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_ss_-40C_1.440v.lib (only its cells) | pass | mapped |
| layer 1 hd ff_100C_1v95 capacitance median <= 25 % | pass | 9.97 % |
| layer 1 hd ff_100C_1v95 cell_fall median <= 25 % | pass | 5.61 % |
| layer 1 hd ff_100C_1v95 cell_rise median <= 25 % | pass | 22.53 % |
| layer 1 hd ff_100C_1v95 fall_capacitance median <= 25 % | pass | 6.19 % |
| layer 1 hd ff_100C_1v95 fall_transition median <= 25 % | pass | 5.87 % |
| layer 1 hd ff_100C_1v95 rise_capacitance median <= 25 % | pass | 13.89 % |
| layer 1 hd ff_100C_1v95 rise_transition median <= 25 % | pass | 23.16 % |
| OpenSTA reads obleff_hd_ff_100C_1.950v.lib and times a chain of its cells | pass | no warning, no error |
| Yosys maps tests/cases/adder4.v onto obleff_hd_ff_100C_1.950v.lib (only its cells) | pass | mapped |
| layer 1 hdll ff_100C_1v95 capacitance median <= 25 % | pass | 2.71 % |
| layer 1 hdll ff_100C_1v95 cell_fall median <= 25 % | pass | 4.00 % |
| layer 1 hdll ff_100C_1v95 cell_rise median <= 25 % | pass | 17.41 % |
| layer 1 hdll ff_100C_1v95 fall_capacitance median <= 25 % | pass | 4.61 % |
| layer 1 hdll ff_100C_1v95 fall_transition median <= 25 % | pass | 6.45 % |
| layer 1 hdll ff_100C_1v95 rise_capacitance median <= 25 % | pass | 8.61 % |
| layer 1 hdll ff_100C_1v95 rise_transition median <= 25 % | pass | 19.72 % |
| OpenSTA reads obleff_hdll_ff_100C_1.950v.lib and times a chain of its cells | pass | no warning, no error |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_ff_100C_1.950v.lib (only its cells) | pass | mapped |
| layer 2 hd on-grid capacitance worst <= 2.00 % | pass | 0.02 % |
| layer 2 hd on-grid cell_fall worst <= 0.50 % | pass | 0.01 % |
| layer 2 hd on-grid cell_rise worst <= 0.50 % | pass | 0.04 % |
| layer 2 hd on-grid fall_transition worst <= 0.50 % | pass | 0.01 % |
| layer 2 hd on-grid rise_transition worst <= 0.50 % | pass | 0.04 % |
| layer 2 hd off-grid capacitance worst <= 2.00 % | pass | 0.00 % (sky130_fd_sc_hd__buf_1 A) |
| layer 2 hd off-grid cell_fall worst <= 5.00 % | pass | 0.45 % (sky130_fd_sc_hd__buf_1 A_to_X) |
| layer 2 hd off-grid cell_rise worst <= 5.00 % | pass | 0.15 % (sky130_fd_sc_hd__buf_1 A_to_X) |
| layer 2 hd off-grid fall_transition worst <= 5.00 % | pass | 0.48 % (sky130_fd_sc_hd__nor2_1 B_to_Y) |
| layer 2 hd off-grid rise_transition worst <= 5.00 % | pass | 0.11 % (sky130_fd_sc_hd__nor2_1 A_to_Y) |
| OpenSTA reads obleff_hd_tt_25C_0.203v.lib and times a chain of its cells | pass | no warning, no error |
| Yosys maps tests/cases/adder4.v onto obleff_hd_tt_25C_0.203v.lib (only its cells) | pass | mapped |
| layer 2 hd timed path (rise, fall) within 10.00 % | pass | 2.12 %, 0.30 % |
| layer 2 hd path after OpenSTA's own SDF within 0.10 % | pass | 0.00 % |
| OpenSTA reads obleff_hd_tt_25C_0.203v.lib, chain.spef and chain.sdf with no warning | pass | none |
| layer 2 hdll on-grid capacitance worst <= 2.00 % | pass | 0.00 % |
| layer 2 hdll on-grid cell_fall worst <= 0.50 % | pass | 0.00 % |
| layer 2 hdll on-grid cell_rise worst <= 0.50 % | pass | 0.03 % |
| layer 2 hdll on-grid fall_transition worst <= 0.50 % | pass | 0.01 % |
| layer 2 hdll on-grid rise_transition worst <= 0.50 % | pass | 0.02 % |
| layer 2 hdll off-grid capacitance worst <= 2.00 % | pass | 0.00 % (sky130_fd_sc_hdll__buf_1 A) |
| layer 2 hdll off-grid cell_fall worst <= 5.00 % | pass | 0.56 % (sky130_fd_sc_hdll__buf_1 A_to_X) |
| layer 2 hdll off-grid cell_rise worst <= 5.00 % | pass | 0.21 % (sky130_fd_sc_hdll__buf_1 A_to_X) |
| layer 2 hdll off-grid fall_transition worst <= 5.00 % | pass | 0.37 % (sky130_fd_sc_hdll__buf_1 A_to_X) |
| layer 2 hdll off-grid rise_transition worst <= 5.00 % | pass | 0.20 % (sky130_fd_sc_hdll__nor2_1 B_to_Y) |
| OpenSTA reads obleff_hdll_tt_25C_0.233v.lib and times a chain of its cells | pass | no warning, no error |
| Yosys maps tests/cases/adder4.v onto obleff_hdll_tt_25C_0.233v.lib (only its cells) | pass | mapped |
| layer 2 hdll timed path (rise, fall) within 10.00 % | pass | 1.75 %, 1.18 % |
| layer 2 hdll path after OpenSTA's own SDF within 0.10 % | pass | 0.00 % |
| OpenSTA reads obleff_hdll_tt_25C_0.233v.lib, chain.spef and chain.sdf with no warning | pass | none |
| layer 3 hd sky130_fd_sc_hd__inv_1 A_to_Y rise held-out <= bound | pass | 0.02 % vs 0.54 % |
| layer 3 hd sky130_fd_sc_hd__inv_1 A_to_Y fall held-out <= bound | pass | 0.07 % vs 0.64 % |
| layer 3 hd sky130_fd_sc_hd__inv_1 A_to_Y average held-out <= bound | pass | 0.03 % vs 0.56 % |
| layer 3 hd sky130_fd_sc_hd__nor2_1 A_to_Y rise held-out <= bound | pass | 0.09 % vs 0.69 % |
| layer 3 hd sky130_fd_sc_hd__nor2_1 A_to_Y fall held-out <= bound | pass | 0.64 % vs 1.75 % |
| layer 3 hd sky130_fd_sc_hd__nor2_1 A_to_Y average held-out <= bound | pass | 0.16 % vs 0.81 % |
| layer 3 hd sky130_fd_sc_hd__nor2_1 B_to_Y rise held-out <= bound | pass | 0.02 % vs 0.57 % |
| layer 3 hd sky130_fd_sc_hd__nor2_1 B_to_Y fall held-out <= bound | pass | 0.30 % vs 1.11 % |
| layer 3 hd sky130_fd_sc_hd__nor2_1 B_to_Y average held-out <= bound | pass | 0.05 % vs 0.62 % |
| layer 3 hd sky130_fd_sc_hd__buf_1 A_to_X rise held-out <= bound | pass | 5.98 % vs 17.86 % |
| layer 3 hd sky130_fd_sc_hd__buf_1 A_to_X fall held-out <= bound | pass | 2.41 % vs 8.95 % |
| layer 3 hd sky130_fd_sc_hd__buf_1 A_to_X average held-out <= bound | pass | 4.01 % vs 13.34 % |
| layer 3 hdll sky130_fd_sc_hdll__inv_1 A_to_Y rise held-out <= bound | pass | 0.04 % vs 0.57 % |
| layer 3 hdll sky130_fd_sc_hdll__inv_1 A_to_Y fall held-out <= bound | pass | 0.06 % vs 0.64 % |
| layer 3 hdll sky130_fd_sc_hdll__inv_1 A_to_Y average held-out <= bound | pass | 0.04 % vs 0.58 % |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 A_to_Y rise held-out <= bound | pass | 0.11 % vs 0.73 % |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 A_to_Y fall held-out <= bound | pass | 0.57 % vs 1.62 % |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 A_to_Y average held-out <= bound | pass | 0.16 % vs 0.82 % |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 B_to_Y rise held-out <= bound | pass | 0.03 % vs 0.56 % |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 B_to_Y fall held-out <= bound | pass | 0.26 % vs 1.05 % |
| layer 3 hdll sky130_fd_sc_hdll__nor2_1 B_to_Y average held-out <= bound | pass | 0.05 % vs 0.59 % |
| layer 3 hdll sky130_fd_sc_hdll__buf_1 A_to_X rise held-out <= bound | pass | 4.78 % vs 14.07 % |
| layer 3 hdll sky130_fd_sc_hdll__buf_1 A_to_X fall held-out <= bound | pass | 1.50 % vs 4.91 % |
| layer 3 hdll sky130_fd_sc_hdll__buf_1 A_to_X average held-out <= bound | pass | 3.14 % vs 9.72 % |

## Planted faults (each on a copy; caught = a value outside its tolerance)

| fault | caught | by |
|---|---|---|
| rise and fall swapped on sky130_fd_sc_hdll__inv_1 A_to_Y | yes | on-grid delay error (tables read as STA reads them) 2223.70 % > 0.50 % |
| timing_sense flipped on sky130_fd_sc_hdll__inv_1 A_to_Y | yes | on-grid delay error (tables read as STA reads them) 2223.70 % > 0.50 % |
| capacitive_load_unit pf -> ff (every capacitance 1000x off) on sky130_fd_sc_hdll__inv_1 | yes | pin capacitance error 99.89 % > 2.00 % (layer 2 capacitance) |
| length doubled: sky130_fd_sc_hdll__nor2_1 MMN0 (sky130_fd_pr__nfet_01v8) l=0.300000 | yes | on-grid error 311.02 % > 0.50 % (layer 2 on-grid) |
| Cin of sky130_fd_sc_hdll__nor2_1 pin A taken from sky130_fd_sc_hd__nor2_1 | yes | effort's pin check 7.53 % > 2.00 % |
| MEP energy integral over half the cycle (sky130_fd_sc_hdll__inv_1) | yes | Edyn/(C.VDD^2) = -0.054, outside 0.85..1.4 (docs/mep.md) |

Run: 141 s wall on 8 jobs.
