<!-- Written by `scripts/layer1_models.sh --jobs 3` on 2026-12-17 (this machine, shared cache, ~2.5 h beside other runs), committed at 121c09e; the section "With junction geometry on every device" at d016324; not run again since, so none of it has the driver's edge of issue 45 (64194e2; the README's layer-1 figures are of that run). `unmet Un` marks the rows of UNMET.md as they read during the run, before U1-U3 took the stressed figures (they now list only what the default devices, combined with stress, miss). -->
# Layer 1 by device choice

Written by `scripts/layer1_models.sh` from `obleff check --layers 1` run once per device choice (the kit's model set, combined or binned; layout stress parameters sa/sb/sd kept or dropped). Each table kind: the median error of our tables against the shipped ones at the shipped index points, raw (the worst in brackets; a result other than pass after them), and the bound layer 1 judges the median by (`-`: reported). Drive offset: the median over arcs of our drive against the shipped tables' (the slope of delay against load, ours / shipped; the arc farthest from 1 in brackets): the shipped tables were made with device models the kit does not ship, so this is a model-generation offset, reported and divided out of nothing.

## hd, plain netlists

| corner | kind | bound | combined, stress | combined, no stress | binned, stress | binned, no stress |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | capacitance | 25.00 % | 12.21 % (20.96 %) | 13.43 % (21.99 %) | 6.93 % (16.14 %) | 8.24 % (17.19 %) |
| tt_025C_1v80 | cell_fall | 25.00 % | 6.05 % (29.04 %) | 9.20 % (70.09 %) | 13.41 % (46.73 %) | 16.38 % (84.80 %) |
| tt_025C_1v80 | cell_rise | 25.00 % | 6.70 % (30.73 %) | 13.74 % (44.13 %) | 10.72 % (35.98 %) | 10.22 % (62.59 %) |
| tt_025C_1v80 | fall_capacitance | 25.00 % | 7.51 % (17.51 %) | 8.79 % (18.58 %) | 1.95 % (12.47 %) | 3.31 % (13.58 %) |
| tt_025C_1v80 | fall_transition | 25.00 % | 5.17 % (39.49 %) | 6.75 % (42.53 %) | 12.93 % (47.22 %) | 16.36 % (48.69 %) |
| tt_025C_1v80 | rise_capacitance | 25.00 % | 16.60 % (24.14 %) | 17.77 % (25.12 %) | 11.59 % (19.50 %) | 12.85 % (20.52 %) |
| tt_025C_1v80 | rise_transition | 25.00 % | 6.69 % (38.07 %) | 13.45 % (32.18 %) | 9.89 % (44.96 %) | 8.86 % (39.64 %) |
| ss_n40C_1v44 | capacitance | 25.00 % | 13.25 % (17.93 %) | 14.81 % (19.30 %) | 4.00 % (10.30 %) | 5.84 % (11.81 %) |
| ss_n40C_1v44 | cell_fall | 25.00 % | 18.29 % (51.98 %) | 23.86 % (58.23 %) | 10.65 % (37.30 %) | 15.15 % (37.95 %) |
| ss_n40C_1v44 | cell_rise | 25.00 % | 19.61 % (48.76 %) | 12.10 % (41.97 %) | 9.14 % (38.43 %) | 15.63 % (47.26 %) |
| ss_n40C_1v44 | fall_capacitance | 25.00 % | 8.75 % (12.93 %) | 10.39 % (14.38 %) | 3.35 % (4.84 %) | 2.44 % (6.45 %) |
| ss_n40C_1v44 | fall_transition | 25.00 % | 15.79 % (53.17 %) | 21.92 % (56.33 %) | 12.71 % (50.34 %) | 18.50 % (54.40 %) |
| ss_n40C_1v44 | rise_capacitance | 25.00 % | 17.32 % (22.34 %) | 18.81 % (23.63 %) | 8.51 % (15.12 %) | 10.26 % (16.55 %) |
| ss_n40C_1v44 | rise_transition | 25.00 % | 21.96 % (55.95 %) | 13.32 % (41.50 %) | 10.37 % (47.32 %) | 19.59 % (47.32 %) |
| ff_100C_1v95 | capacitance | 25.00 % | 8.89 % (20.20 %) | 9.96 % (21.08 %) | 8.05 % (18.56 %) | 9.08 % (19.37 %) |
| ff_100C_1v95 | cell_fall | 25.00 % | 9.25 % (71.78 %) | 5.19 % (37.19 %) | 13.33 % (61.47 %) | 17.46 % (96.25 %) |
| ff_100C_1v95 | cell_rise | 25.00 % | 19.69 % (62.24 %) | 23.10 % (66.56 %) | 10.35 % (38.39 %) | 8.08 % (68.92 %) |
| ff_100C_1v95 | fall_capacitance | 25.00 % | 5.08 % (17.63 %) | 6.17 % (18.54 %) | 4.21 % (15.93 %) | 5.27 % (16.77 %) |
| ff_100C_1v95 | fall_transition | 25.00 % | 6.81 % (33.68 %) | 5.66 % (34.62 %) | 11.15 % (44.43 %) | 14.48 % (43.93 %) |
| ff_100C_1v95 | rise_capacitance | 25.00 % | 12.84 % (22.58 %) | 13.89 % (23.44 %) | 12.03 % (20.99 %) | 13.04 % (21.78 %) |
| ff_100C_1v95 | rise_transition | 25.00 % | 16.77 % (43.59 %) | 22.96 % (58.44 %) | 10.34 % (44.37 %) | 5.62 % (41.46 %) |

Drive offset, ours / shipped:

| corner | edge | combined, stress | combined, no stress | binned, stress | binned, no stress |
|---|---|---|---|---|---|
| tt_025C_1v80 | pull-up | 1.074 (1.133) | 1.250 (1.310) | 0.976 (0.926) | 1.136 (1.174) |
| tt_025C_1v80 | pull-down | 1.056 (1.073) | 1.002 (0.970) | 0.931 (0.904) | 0.888 (0.862) |
| ss_n40C_1v44 | pull-up | 0.823 (0.742) | 1.168 (1.298) | 0.946 (0.923) | 1.329 (1.478) |
| ss_n40C_1v44 | pull-down | 0.886 (0.845) | 0.816 (0.771) | 0.930 (0.880) | 0.852 (0.805) |
| ff_100C_1v95 | pull-up | 1.329 (1.509) | 1.471 (1.670) | 0.962 (0.897) | 1.074 (1.087) |
| ff_100C_1v95 | pull-down | 1.074 (1.082) | 1.026 (1.036) | 0.934 (0.916) | 0.899 (0.881) |

## hd, extracted netlists

| corner | kind | bound | combined, stress | combined, no stress | binned, stress | binned, no stress |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | capacitance | 10.00 % | 6.69 % (7.03 %) | 5.76 % (6.27 %) | 11.80 % (12.30 %) fail | 10.81 % (11.48 %) fail |
| tt_025C_1v80 | cell_fall | 10.00 % | 4.37 % (17.90 %) | 3.42 % (36.09 %) | 5.93 % (12.37 %) | 10.67 % (49.60 %) fail |
| tt_025C_1v80 | cell_rise | 10.00 % | 8.97 % (20.70 %) | 20.08 % (60.12 %) unmet U1 | 2.58 % (13.02 %) | 12.79 % (59.63 %) fail |
| tt_025C_1v80 | fall_capacitance | 18.73 % | 11.14 % (14.16 %) | 10.17 % (13.36 %) | 16.46 % (19.78 %) | 15.44 % (18.90 %) |
| tt_025C_1v80 | fall_transition | 10.00 % | 2.45 % (10.78 %) | 1.16 % (10.72 %) | 7.23 % (12.39 %) | 8.37 % (16.86 %) |
| tt_025C_1v80 | rise_capacitance | 10.00 % | 1.63 % (2.60 %) | 1.10 % (1.99 %) | 6.43 % (7.78 %) | 5.69 % (6.60 %) |
| tt_025C_1v80 | rise_transition | 10.00 % | 11.38 % (22.20 %) unmet U2 | 19.27 % (38.86 %) unmet U2 | 2.20 % (8.81 %) | 7.92 % (23.12 %) |
| ss_n40C_1v44 | capacitance | 10.00 % | 8.48 % (14.95 %) | 7.23 % (14.12 %) | 17.99 % (22.51 %) fail | 16.51 % (21.60 %) fail |
| ss_n40C_1v44 | cell_fall | 10.00 % | 13.00 % (27.05 %) unmet U3 | 17.57 % (43.96 %) unmet U3 | 3.62 % (12.87 %) | 9.65 % (24.23 %) |
| ss_n40C_1v44 | cell_rise | 10.00 % | 6.42 % (19.38 %) | 14.98 % (30.01 %) unmet U1 | 4.51 % (9.78 %) | 24.41 % (47.95 %) fail |
| ss_n40C_1v44 | fall_capacitance | 21.30 % | 13.68 % (21.95 %) | 12.38 % (21.06 %) | 23.65 % (29.97 %) fail | 22.10 % (29.00 %) fail |
| ss_n40C_1v44 | fall_transition | 10.00 % | 11.94 % (18.49 %) unmet U3 | 14.25 % (25.56 %) unmet U3 | 7.48 % (13.81 %) | 10.95 % (21.55 %) unmet U3 |
| ss_n40C_1v44 | rise_capacitance | 10.00 % | 3.71 % (8.77 %) | 2.52 % (7.98 %) | 12.81 % (15.93 %) fail | 11.39 % (15.06 %) fail |
| ss_n40C_1v44 | rise_transition | 10.00 % | 6.75 % (16.76 %) | 16.17 % (40.38 %) unmet U2 | 5.90 % (16.39 %) | 32.46 % (59.39 %) fail |
| ff_100C_1v95 | capacitance | 10.00 % | 8.00 % (9.88 %) | 7.10 % (9.20 %) | 8.86 % (10.72 %) | 8.06 % (10.06 %) |
| ff_100C_1v95 | cell_fall | 10.00 % | 11.01 % (66.57 %) fail | 8.39 % (41.84 %) | 7.66 % (22.20 %) | 11.73 % (62.47 %) unmet U3 |
| ff_100C_1v95 | cell_rise | 10.00 % | 28.74 % (78.20 %) unmet U1 | 35.72 % (67.16 %) unmet U1 | 2.69 % (18.71 %) | 8.22 % (64.12 %) |
| ff_100C_1v95 | fall_capacitance | 16.62 % | 11.42 % (16.64 %) | 10.50 % (15.92 %) | 12.30 % (17.53 %) | 11.41 % (16.83 %) |
| ff_100C_1v95 | fall_transition | 10.00 % | 4.74 % (21.46 %) | 2.44 % (22.54 %) | 6.32 % (12.45 %) | 7.86 % (15.25 %) |
| ff_100C_1v95 | rise_capacitance | 10.00 % | 3.63 % (6.08 %) | 2.95 % (5.02 %) | 4.53 % (6.89 %) | 3.97 % (5.87 %) |
| ff_100C_1v95 | rise_transition | 10.00 % | 26.43 % (53.49 %) unmet U2 | 31.81 % (67.82 %) unmet U2 | 2.32 % (7.28 %) | 3.48 % (13.38 %) |

Drive offset, ours / shipped:

| corner | edge | combined, stress | combined, no stress | binned, stress | binned, no stress |
|---|---|---|---|---|---|
| tt_025C_1v80 | pull-up | 1.129 (1.131) | 1.251 (1.309) | 1.021 (1.029) | 1.137 (1.173) |
| tt_025C_1v80 | pull-down | 1.032 (1.046) | 0.998 (0.966) | 0.910 (0.899) | 0.883 (0.857) |
| ss_n40C_1v44 | pull-up | 0.921 (0.828) | 1.168 (1.298) | 1.059 (1.074) | 1.330 (1.478) |
| ss_n40C_1v44 | pull-down | 0.862 (0.835) | 0.814 (0.768) | 0.897 (0.880) | 0.851 (0.803) |
| ff_100C_1v95 | pull-up | 1.374 (1.504) | 1.471 (1.669) | 0.985 (0.934) | 1.073 (1.085) |
| ff_100C_1v95 | pull-down | 1.051 (1.065) | 1.019 (1.037) | 0.922 (0.907) | 0.897 (0.878) |

## hdll, plain netlists

| corner | kind | bound | combined, stress | combined, no stress | binned, stress | binned, no stress |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | capacitance | 25.00 % | 4.58 % (15.63 %) | 6.05 % (16.78 %) | 4.30 % (14.39 %) | 5.74 % (15.49 %) |
| tt_025C_1v80 | cell_fall | 25.00 % | 9.77 % (28.94 %) | 7.95 % (56.52 %) | 19.38 % (42.34 %) | 17.43 % (68.71 %) |
| tt_025C_1v80 | cell_rise | 25.00 % | 8.76 % (30.77 %) | 14.93 % (36.16 %) | 13.28 % (38.99 %) | 13.21 % (53.71 %) |
| tt_025C_1v80 | fall_capacitance | 25.00 % | 2.97 % (11.06 %) | 1.77 % (12.28 %) | 3.27 % (9.76 %) | 1.78 % (10.91 %) |
| tt_025C_1v80 | fall_transition | 25.00 % | 7.81 % (44.10 %) | 10.01 % (47.13 %) | 15.71 % (51.72 %) | 19.03 % (54.05 %) |
| tt_025C_1v80 | rise_capacitance | 25.00 % | 10.78 % (19.72 %) | 12.15 % (20.81 %) | 10.51 % (18.54 %) | 11.86 % (19.58 %) |
| tt_025C_1v80 | rise_transition | 25.00 % | 8.69 % (40.22 %) | 13.65 % (34.22 %) | 12.45 % (47.64 %) | 10.81 % (42.29 %) |
| ss_n40C_1v44 | capacitance | 25.00 % | 6.60 % (13.49 %) | 8.52 % (15.04 %) | 1.69 % (9.03 %) | 3.65 % (10.57 %) |
| ss_n40C_1v44 | cell_fall | 25.00 % | 21.63 % (50.64 %) | 24.78 % (54.88 %) | 14.65 % (40.75 %) | 18.13 % (42.03 %) |
| ss_n40C_1v44 | cell_rise | 25.00 % | 21.44 % (47.71 %) | 17.80 % (47.05 %) | 10.31 % (41.40 %) | 14.99 % (42.03 %) |
| ss_n40C_1v44 | fall_capacitance | 25.00 % | 1.10 % (7.69 %) | 2.75 % (9.34 %) | 4.49 % (5.79 %) | 3.79 % (4.57 %) |
| ss_n40C_1v44 | fall_transition | 25.00 % | 18.27 % (56.02 %) | 24.86 % (59.73 %) | 15.14 % (54.20 %) | 21.20 % (58.12 %) |
| ss_n40C_1v44 | rise_capacitance | 25.00 % | 11.86 % (18.65 %) | 13.67 % (20.11 %) | 7.22 % (14.46 %) | 9.07 % (15.91 %) |
| ss_n40C_1v44 | rise_transition | 25.00 % | 22.16 % (56.06 %) | 13.58 % (47.04 %) | 13.15 % (50.42 %) | 20.44 % (41.60 %) |
| ff_100C_1v95 | capacitance | 25.00 % | 1.42 % (14.90 %) | 2.70 % (15.90 %) | 5.54 % (16.83 %) | 6.74 % (17.70 %) |
| ff_100C_1v95 | cell_fall | 25.00 % | 5.88 % (33.59 %) | 4.68 % (34.77 %) | 18.10 % (58.49 %) | 16.88 % (79.80 %) |
| ff_100C_1v95 | cell_rise | 25.00 % | 12.42 % (30.22 %) | 17.42 % (35.14 %) | 13.13 % (38.40 %) | 11.78 % (61.16 %) |
| ff_100C_1v95 | fall_capacitance | 25.00 % | 5.97 % (11.34 %) | 4.63 % (12.39 %) | 2.30 % (13.36 %) | 2.28 % (14.27 %) |
| ff_100C_1v95 | fall_transition | 25.00 % | 8.94 % (41.80 %) | 5.93 % (44.44 %) | 13.38 % (48.84 %) | 16.52 % (49.78 %) |
| ff_100C_1v95 | rise_capacitance | 25.00 % | 7.39 % (18.18 %) | 8.62 % (19.14 %) | 11.24 % (20.04 %) | 12.39 % (20.88 %) |
| ff_100C_1v95 | rise_transition | 25.00 % | 13.35 % (29.29 %) | 19.55 % (33.90 %) | 11.98 % (47.11 %) | 8.92 % (44.16 %) |

Drive offset, ours / shipped:

| corner | edge | combined, stress | combined, no stress | binned, stress | binned, no stress |
|---|---|---|---|---|---|
| tt_025C_1v80 | pull-up | 1.073 (1.120) | 1.249 (1.311) | 0.970 (0.916) | 1.124 (1.194) |
| tt_025C_1v80 | pull-down | 1.040 (1.042) | 0.985 (0.980) | 0.913 (0.912) | 0.869 (0.868) |
| ss_n40C_1v44 | pull-up | 0.927 (0.798) | 1.296 (1.488) | 0.988 (0.909) | 1.336 (1.437) |
| ss_n40C_1v44 | pull-down | 0.854 (0.853) | 0.785 (0.778) | 0.900 (0.889) | 0.824 (0.813) |
| ff_100C_1v95 | pull-up | 1.170 (1.204) | 1.312 (1.357) | 0.947 (0.898) | 1.060 (1.122) |
| ff_100C_1v95 | pull-down | 1.067 (1.082) | 1.018 (1.036) | 0.922 (0.920) | 0.885 (0.882) |

## hdll, extracted netlists

| corner | kind | bound | combined, stress | combined, no stress | binned, stress | binned, no stress |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | capacitance | - | 12.67 % (14.87 %) | 11.63 % (14.14 %) | 13.44 % (15.14 %) | 12.43 % (14.44 %) |
| tt_025C_1v80 | cell_fall | - | 5.91 % (14.58 %) | 6.88 % (24.66 %) | 6.60 % (11.10 %) | 10.64 % (34.15 %) |
| tt_025C_1v80 | cell_rise | - | 9.37 % (18.75 %) | 17.91 % (40.09 %) | 2.54 % (6.68 %) | 11.08 % (36.29 %) |
| tt_025C_1v80 | fall_capacitance | - | 18.89 % (24.95 %) | 17.80 % (24.16 %) | 19.71 % (25.25 %) | 18.64 % (24.49 %) |
| tt_025C_1v80 | fall_transition | - | 1.48 % (6.19 %) | 1.77 % (7.69 %) | 9.18 % (12.94 %) | 10.36 % (16.96 %) |
| tt_025C_1v80 | rise_capacitance | - | 6.56 % (7.33 %) | 5.79 % (6.24 %) | 7.05 % (8.09 %) | 6.07 % (7.47 %) |
| tt_025C_1v80 | rise_transition | - | 7.75 % (13.81 %) | 16.19 % (29.13 %) | 2.66 % (4.38 %) | 4.27 % (17.47 %) |
| ss_n40C_1v44 | capacitance | - | 14.71 % (19.42 %) | 13.32 % (18.52 %) | 19.78 % (23.89 %) | 18.37 % (22.98 %) |
| ss_n40C_1v44 | cell_fall | - | 12.28 % (26.43 %) | 14.32 % (40.71 %) | 3.59 % (12.22 %) | 10.30 % (20.48 %) |
| ss_n40C_1v44 | cell_rise | - | 7.90 % (17.51 %) | 15.12 % (48.61 %) | 2.79 % (8.09 %) | 18.71 % (43.70 %) |
| ss_n40C_1v44 | fall_capacitance | - | 21.81 % (27.43 %) | 20.34 % (26.47 %) | 27.19 % (32.20 %) | 25.70 % (31.23 %) |
| ss_n40C_1v44 | fall_transition | - | 16.37 % (18.67 %) | 16.28 % (24.81 %) | 10.03 % (13.72 %) | 12.27 % (20.76 %) |
| ss_n40C_1v44 | rise_capacitance | - | 8.40 % (12.30 %) | 7.09 % (11.45 %) | 13.19 % (16.50 %) | 11.86 % (15.65 %) |
| ss_n40C_1v44 | rise_transition | - | 6.69 % (11.14 %) | 9.83 % (48.96 %) | 3.46 % (8.29 %) | 24.09 % (43.90 %) |
| ff_100C_1v95 | capacitance | - | 14.43 % (17.54 %) | 13.62 % (16.89 %) | 10.33 % (13.40 %) | 9.58 % (12.80 %) |
| ff_100C_1v95 | cell_fall | - | 15.78 % (37.91 %) | 10.44 % (30.28 %) | 7.69 % (19.06 %) | 11.59 % (45.34 %) |
| ff_100C_1v95 | cell_rise | - | 20.00 % (52.35 %) | 30.63 % (44.14 %) | 4.76 % (11.23 %) | 10.28 % (41.97 %) |
| ff_100C_1v95 | fall_capacitance | - | 20.14 % (27.71 %) | 19.30 % (27.00 %) | 15.81 % (23.21 %) | 15.03 % (22.56 %) |
| ff_100C_1v95 | fall_transition | - | 5.15 % (18.36 %) | 5.65 % (19.19 %) | 9.63 % (11.84 %) | 10.23 % (15.37 %) |
| ff_100C_1v95 | rise_capacitance | - | 8.45 % (10.34 %) | 7.97 % (9.15 %) | 5.10 % (6.35 %) | 4.58 % (5.24 %) |
| ff_100C_1v95 | rise_transition | - | 20.41 % (24.70 %) | 27.19 % (36.32 %) | 3.32 % (7.76 %) | 2.28 % (10.52 %) |

Drive offset, ours / shipped:

| corner | edge | combined, stress | combined, no stress | binned, stress | binned, no stress |
|---|---|---|---|---|---|
| tt_025C_1v80 | pull-up | 1.107 (1.123) | 1.250 (1.312) | 0.999 (0.972) | 1.125 (1.194) |
| tt_025C_1v80 | pull-down | 1.028 (1.029) | 0.986 (0.975) | 0.901 (0.898) | 0.869 (0.865) |
| ss_n40C_1v44 | pull-up | 0.986 (0.909) | 1.296 (1.489) | 1.051 (1.073) | 1.336 (1.437) |
| ss_n40C_1v44 | pull-down | 0.840 (0.835) | 0.789 (0.775) | 0.885 (0.882) | 0.830 (0.811) |
| ff_100C_1v95 | pull-up | 1.197 (1.205) | 1.312 (1.356) | 0.968 (0.938) | 1.059 (1.121) |
| ff_100C_1v95 | pull-down | 1.055 (1.066) | 1.018 (1.040) | 0.911 (0.905) | 0.884 (0.884) |


## With junction geometry on every device (issue 36)

`obleff check --libs hd,hdll --sample tests/cases/check_sample.txt --layers 1 --jobs 4` (this session,
2026-12-17, 4 of 8 cores beside other runs; joined with `obleff check --join-layer1`): the default
devices only (combined models, stress), now with junction geometry on every device (plain: the
kit's schematic convention; extracted: the layout's, as before) and the shunts chosen per corner,
and with leakage judged (per `when` state and `cell_leakage_power`). The three other device
choices were not run again; the tables above are the run before, beside. Against it: hd plain tt
`cell_rise` 6.70 -> 4.67 %, `cell_fall` 6.05 -> 5.41 %, ss `cell_rise` 19.61 -> 14.25 %, `cell_fall`
18.29 -> 14.12 % (the junctions' capacitance); the extracted columns moved by a few tenths of a point at most (their
devices had their junctions already; ss `cell_rise` 6.42 -> 6.28 %). Every leakage median misses its bound (UNMET.md U33-U35): ours lies below
the shipped tables at every corner.

### hd, plain netlists

| corner | kind | bound | combined, stress |
|---|---|---|---|
| tt_025C_1v80 | capacitance | 25.00 % | 12.22 % (20.96 %) |
| tt_025C_1v80 | cell_fall | 25.00 % | 5.41 % (28.77 %) |
| tt_025C_1v80 | cell_leakage_power | 25.00 % | 72.96 % (135.54 %) fail |
| tt_025C_1v80 | cell_rise | 25.00 % | 4.67 % (15.79 %) |
| tt_025C_1v80 | fall_capacitance | 25.00 % | 7.51 % (17.51 %) |
| tt_025C_1v80 | fall_transition | 25.00 % | 2.77 % (17.18 %) |
| tt_025C_1v80 | leakage_power | 25.00 % | 81.62 % (793.90 %) fail |
| tt_025C_1v80 | rise_capacitance | 25.00 % | 16.62 % (24.14 %) |
| tt_025C_1v80 | rise_transition | 25.00 % | 6.91 % (13.93 %) |
| ss_n40C_1v44 | capacitance | 25.00 % | 13.21 % (17.93 %) |
| ss_n40C_1v44 | cell_fall | 25.00 % | 14.12 % (40.75 %) |
| ss_n40C_1v44 | cell_leakage_power | 25.00 % | 38.52 % (196.41 %) fail |
| ss_n40C_1v44 | cell_rise | 25.00 % | 14.25 % (35.55 %) |
| ss_n40C_1v44 | fall_capacitance | 25.00 % | 8.64 % (12.93 %) |
| ss_n40C_1v44 | fall_transition | 25.00 % | 10.95 % (36.26 %) |
| ss_n40C_1v44 | leakage_power | 25.00 % | 98.66 % (196.41 %) fail |
| ss_n40C_1v44 | rise_capacitance | 25.00 % | 17.35 % (22.34 %) |
| ss_n40C_1v44 | rise_transition | 25.00 % | 17.24 % (35.68 %) |
| ff_100C_1v95 | capacitance | 25.00 % | 8.90 % (20.20 %) |
| ff_100C_1v95 | cell_fall | 25.00 % | 8.81 % (77.48 %) |
| ff_100C_1v95 | cell_leakage_power | 25.00 % | 78.13 % (84.49 %) fail |
| ff_100C_1v95 | cell_rise | 25.00 % | 21.90 % (70.67 %) |
| ff_100C_1v95 | fall_capacitance | 25.00 % | 5.08 % (17.63 %) |
| ff_100C_1v95 | fall_transition | 25.00 % | 3.80 % (11.77 %) |
| ff_100C_1v95 | leakage_power | 25.00 % | 78.13 % (95.82 %) fail |
| ff_100C_1v95 | rise_capacitance | 25.00 % | 12.86 % (22.58 %) |
| ff_100C_1v95 | rise_transition | 25.00 % | 21.22 % (43.85 %) |

Drive offset, ours / shipped:

| corner | edge | combined, stress |
|---|---|---|
| tt_025C_1v80 | pull-up | 1.073 (1.132) |
| tt_025C_1v80 | pull-down | 1.051 (1.067) |
| ss_n40C_1v44 | pull-up | 0.823 (0.742) |
| ss_n40C_1v44 | pull-down | 0.883 (0.843) |
| ff_100C_1v95 | pull-up | 1.328 (1.508) |
| ff_100C_1v95 | pull-down | 1.069 (1.082) |

### hd, extracted netlists

| corner | kind | bound | combined, stress |
|---|---|---|---|
| tt_025C_1v80 | capacitance | 10.00 % | 6.69 % (7.03 %) |
| tt_025C_1v80 | cell_fall | 10.00 % | 4.37 % (17.90 %) |
| tt_025C_1v80 | cell_leakage_power | 10.00 % | 72.92 % (131.81 %) fail |
| tt_025C_1v80 | cell_rise | 10.00 % | 8.97 % (20.70 %) |
| tt_025C_1v80 | fall_capacitance | 18.73 % | 11.14 % (14.16 %) |
| tt_025C_1v80 | fall_transition | 10.00 % | 2.45 % (10.78 %) |
| tt_025C_1v80 | leakage_power | 10.00 % | 82.97 % (791.31 %) fail |
| tt_025C_1v80 | rise_capacitance | 10.00 % | 1.63 % (2.60 %) |
| tt_025C_1v80 | rise_transition | 10.00 % | 11.38 % (22.20 %) unmet U2 |
| ss_n40C_1v44 | capacitance | 10.00 % | 8.48 % (14.95 %) |
| ss_n40C_1v44 | cell_fall | 10.00 % | 13.00 % (27.05 %) unmet U3 |
| ss_n40C_1v44 | cell_leakage_power | 10.00 % | 38.52 % (196.41 %) fail |
| ss_n40C_1v44 | cell_rise | 10.00 % | 6.28 % (19.38 %) |
| ss_n40C_1v44 | fall_capacitance | 21.30 % | 13.68 % (21.95 %) |
| ss_n40C_1v44 | fall_transition | 10.00 % | 11.94 % (18.49 %) unmet U3 |
| ss_n40C_1v44 | leakage_power | 10.00 % | 98.98 % (196.41 %) fail |
| ss_n40C_1v44 | rise_capacitance | 10.00 % | 3.71 % (8.77 %) |
| ss_n40C_1v44 | rise_transition | 10.00 % | 6.75 % (16.76 %) |
| ff_100C_1v95 | capacitance | 10.00 % | 8.00 % (9.88 %) |
| ff_100C_1v95 | cell_fall | 10.00 % | 11.01 % (66.57 %) unmet U3 |
| ff_100C_1v95 | cell_leakage_power | 10.00 % | 86.39 % (88.54 %) fail |
| ff_100C_1v95 | cell_rise | 10.00 % | 28.74 % (78.20 %) unmet U1 |
| ff_100C_1v95 | fall_capacitance | 16.62 % | 11.42 % (16.64 %) |
| ff_100C_1v95 | fall_transition | 10.00 % | 4.74 % (21.46 %) |
| ff_100C_1v95 | leakage_power | 10.00 % | 87.29 % (94.98 %) fail |
| ff_100C_1v95 | rise_capacitance | 10.00 % | 3.63 % (6.08 %) |
| ff_100C_1v95 | rise_transition | 10.00 % | 26.43 % (53.49 %) unmet U2 |

Drive offset, ours / shipped:

| corner | edge | combined, stress |
|---|---|---|
| tt_025C_1v80 | pull-up | 1.129 (1.131) |
| tt_025C_1v80 | pull-down | 1.032 (1.046) |
| ss_n40C_1v44 | pull-up | 0.921 (0.828) |
| ss_n40C_1v44 | pull-down | 0.862 (0.835) |
| ff_100C_1v95 | pull-up | 1.374 (1.504) |
| ff_100C_1v95 | pull-down | 1.051 (1.065) |

### hdll, plain netlists

| corner | kind | bound | combined, stress |
|---|---|---|---|
| tt_025C_1v80 | capacitance | 25.00 % | 4.59 % (15.63 %) |
| tt_025C_1v80 | cell_fall | 25.00 % | 3.80 % (15.50 %) |
| tt_025C_1v80 | cell_leakage_power | 25.00 % | 67.45 % (80.52 %) fail |
| tt_025C_1v80 | cell_rise | 25.00 % | 3.87 % (15.77 %) |
| tt_025C_1v80 | fall_capacitance | 25.00 % | 2.97 % (11.06 %) |
| tt_025C_1v80 | fall_transition | 25.00 % | 3.86 % (20.92 %) |
| tt_025C_1v80 | leakage_power | 25.00 % | 78.02 % (532.47 %) fail |
| tt_025C_1v80 | rise_capacitance | 25.00 % | 10.80 % (19.72 %) |
| tt_025C_1v80 | rise_transition | 25.00 % | 4.71 % (17.05 %) |
| ss_n40C_1v44 | capacitance | 25.00 % | 6.54 % (13.49 %) |
| ss_n40C_1v44 | cell_fall | 25.00 % | 17.15 % (39.55 %) |
| ss_n40C_1v44 | cell_rise | 25.00 % | 16.48 % (34.13 %) |
| ss_n40C_1v44 | fall_capacitance | 25.00 % | 0.94 % (7.69 %) |
| ss_n40C_1v44 | fall_transition | 25.00 % | 17.05 % (39.16 %) |
| ss_n40C_1v44 | rise_capacitance | 25.00 % | 11.89 % (18.65 %) |
| ss_n40C_1v44 | rise_transition | 25.00 % | 13.66 % (35.73 %) |
| ff_100C_1v95 | capacitance | 25.00 % | 1.43 % (14.90 %) |
| ff_100C_1v95 | cell_fall | 25.00 % | 5.09 % (35.63 %) |
| ff_100C_1v95 | cell_leakage_power | 25.00 % | 96.89 % (97.63 %) fail |
| ff_100C_1v95 | cell_rise | 25.00 % | 13.17 % (39.30 %) |
| ff_100C_1v95 | fall_capacitance | 25.00 % | 5.97 % (11.34 %) |
| ff_100C_1v95 | fall_transition | 25.00 % | 5.47 % (16.47 %) |
| ff_100C_1v95 | leakage_power | 25.00 % | 96.24 % (98.13 %) fail |
| ff_100C_1v95 | rise_capacitance | 25.00 % | 7.42 % (18.18 %) |
| ff_100C_1v95 | rise_transition | 25.00 % | 12.04 % (20.97 %) |

Drive offset, ours / shipped:

| corner | edge | combined, stress |
|---|---|---|
| tt_025C_1v80 | pull-up | 1.073 (1.120) |
| tt_025C_1v80 | pull-down | 1.039 (1.043) |
| ss_n40C_1v44 | pull-up | 0.927 (0.798) |
| ss_n40C_1v44 | pull-down | 0.854 (0.851) |
| ff_100C_1v95 | pull-up | 1.170 (1.203) |
| ff_100C_1v95 | pull-down | 1.065 (1.083) |

### hdll, extracted netlists

| corner | kind | bound | combined, stress |
|---|---|---|---|
| tt_025C_1v80 | capacitance | - | 12.67 % (14.87 %) |
| tt_025C_1v80 | cell_fall | - | 5.91 % (14.58 %) |
| tt_025C_1v80 | cell_leakage_power | - | 67.27 % (82.41 %) |
| tt_025C_1v80 | cell_rise | - | 9.37 % (18.75 %) |
| tt_025C_1v80 | fall_capacitance | - | 18.89 % (24.95 %) |
| tt_025C_1v80 | fall_transition | - | 1.48 % (6.19 %) |
| tt_025C_1v80 | leakage_power | - | 74.40 % (527.82 %) |
| tt_025C_1v80 | rise_capacitance | - | 6.56 % (7.33 %) |
| tt_025C_1v80 | rise_transition | - | 7.75 % (13.81 %) |
| ss_n40C_1v44 | capacitance | - | 14.71 % (19.42 %) |
| ss_n40C_1v44 | cell_fall | - | 12.28 % (26.43 %) |
| ss_n40C_1v44 | cell_rise | - | 7.90 % (17.51 %) |
| ss_n40C_1v44 | fall_capacitance | - | 21.81 % (27.43 %) |
| ss_n40C_1v44 | fall_transition | - | 16.37 % (18.67 %) |
| ss_n40C_1v44 | rise_capacitance | - | 8.40 % (12.30 %) |
| ss_n40C_1v44 | rise_transition | - | 6.69 % (11.14 %) |
| ff_100C_1v95 | capacitance | - | 14.43 % (17.54 %) |
| ff_100C_1v95 | cell_fall | - | 15.78 % (37.91 %) |
| ff_100C_1v95 | cell_leakage_power | - | 97.66 % (97.75 %) |
| ff_100C_1v95 | cell_rise | - | 20.00 % (52.35 %) |
| ff_100C_1v95 | fall_capacitance | - | 20.14 % (27.71 %) |
| ff_100C_1v95 | fall_transition | - | 5.15 % (18.36 %) |
| ff_100C_1v95 | leakage_power | - | 97.75 % (98.21 %) |
| ff_100C_1v95 | rise_capacitance | - | 8.45 % (10.34 %) |
| ff_100C_1v95 | rise_transition | - | 20.41 % (24.70 %) |

Drive offset, ours / shipped:

| corner | edge | combined, stress |
|---|---|---|
| tt_025C_1v80 | pull-up | 1.107 (1.123) |
| tt_025C_1v80 | pull-down | 1.028 (1.029) |
| ss_n40C_1v44 | pull-up | 0.986 (0.909) |
| ss_n40C_1v44 | pull-down | 0.840 (0.835) |
| ff_100C_1v95 | pull-up | 1.197 (1.205) |
| ff_100C_1v95 | pull-down | 1.055 (1.066) |
