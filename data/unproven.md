# Configurations obleff does not prove

The one list of configurations (library, netlist kind, devices, corner) where a check of
`obleff check` misses its accuracy bound, each with the check that misses and its measured
value. `obleff char` refuses to write a Liberty for a listed configuration (error 764, naming
the rows); `obleff check` measures every listed configuration on every run and reports each
listed check as a listed miss, by name and value, without failing; it fails on any miss this
list does not hold, and says when a listed check passes, so that its row can leave. UNMET.md
carries the same rows (the test `CheckUnproven.TheListAndUnmetHoldTheSameRows` keeps them
equal); the row id is UNMET.md's. A row leaves only with the change that meets it.

Measured by `obleff check --libs hd,hdll --sample tests/cases/check_sample.txt --layers 1 --jobs 3` on the change of issue 45
(every input driven by the driver's edge), 3 jobs beside other runs, 2026-12-18; leakage rows (U33-U35) unchanged by it
(the same values as at c78a4cd, 8 cores, 2026-12-18).

| row | library | netlist | models | stress | corner | check | measured |
|---|---|---|---|---|---|---|---|
| U1 | hd | extracted | combined | on | ff_100C_1v95 | cell_rise | 31.23 % |
| U1 | hd | extracted | combined | on | tt_025C_1v80 | cell_rise | 11.71 % |
| U2 | hd | extracted | combined | on | tt_025C_1v80 | rise_transition | 13.35 % |
| U2 | hd | extracted | combined | on | ff_100C_1v95 | rise_transition | 28.20 % |
| U3 | hd | extracted | combined | on | ss_n40C_1v44 | cell_fall | 10.29 % |
| U3 | hd | extracted | combined | on | ss_n40C_1v44 | fall_transition | 14.29 % |
| U3 | hd | extracted | combined | on | ff_100C_1v95 | cell_fall | 17.19 % |
| U3 | hd | extracted | combined | on | tt_025C_1v80 | cell_fall | 11.42 % |
| U5 | hdll | extracted | combined | on | tt_025C_1v80 | capacitance | 12.67 % |
| U5 | hdll | extracted | combined | on | tt_025C_1v80 | rise_transition | 11.43 % |
| U5 | hdll | extracted | combined | on | tt_025C_1v80 | cell_fall | 11.82 % |
| U5 | hdll | extracted | combined | on | tt_025C_1v80 | cell_rise | 12.33 % |
| U5 | hdll | extracted | combined | on | ss_n40C_1v44 | capacitance | 14.71 % |
| U5 | hdll | extracted | combined | on | ss_n40C_1v44 | fall_transition | 13.80 % |
| U5 | hdll | extracted | combined | on | ff_100C_1v95 | capacitance | 14.49 % |
| U5 | hdll | extracted | combined | on | ff_100C_1v95 | cell_fall | 20.43 % |
| U5 | hdll | extracted | combined | on | ff_100C_1v95 | cell_rise | 23.74 % |
| U5 | hdll | extracted | combined | on | ff_100C_1v95 | fall_capacitance | 20.14 % |
| U5 | hdll | extracted | combined | on | ff_100C_1v95 | rise_transition | 22.24 % |
| U33 | hd | plain | combined | on | tt_025C_1v80 | cell_leakage_power | 72.96 % |
| U33 | hd | plain | combined | on | tt_025C_1v80 | leakage_power | 81.62 % |
| U33 | hd | plain | combined | on | ss_n40C_1v44 | cell_leakage_power | 38.52 % |
| U33 | hd | plain | combined | on | ss_n40C_1v44 | leakage_power | 98.66 % |
| U33 | hd | plain | combined | on | ff_100C_1v95 | cell_leakage_power | 78.13 % |
| U33 | hd | plain | combined | on | ff_100C_1v95 | leakage_power | 78.13 % |
| U33 | hdll | plain | combined | on | tt_025C_1v80 | cell_leakage_power | 67.45 % |
| U33 | hdll | plain | combined | on | tt_025C_1v80 | leakage_power | 78.02 % |
| U33 | hdll | plain | combined | on | ff_100C_1v95 | cell_leakage_power | 96.89 % |
| U33 | hdll | plain | combined | on | ff_100C_1v95 | leakage_power | 96.24 % |
| U34 | hd | extracted | combined | on | tt_025C_1v80 | cell_leakage_power | 72.92 % |
| U34 | hd | extracted | combined | on | tt_025C_1v80 | leakage_power | 82.97 % |
| U34 | hd | extracted | combined | on | ss_n40C_1v44 | cell_leakage_power | 38.52 % |
| U34 | hd | extracted | combined | on | ss_n40C_1v44 | leakage_power | 98.98 % |
| U34 | hd | extracted | combined | on | ff_100C_1v95 | cell_leakage_power | 86.39 % |
| U34 | hd | extracted | combined | on | ff_100C_1v95 | leakage_power | 87.29 % |
| U34 | hdll | extracted | combined | on | tt_025C_1v80 | cell_leakage_power | 67.27 % |
| U34 | hdll | extracted | combined | on | tt_025C_1v80 | leakage_power | 74.40 % |
| U34 | hdll | extracted | combined | on | ff_100C_1v95 | cell_leakage_power | 97.66 % |
| U34 | hdll | extracted | combined | on | ff_100C_1v95 | leakage_power | 97.75 % |
| U35 | hdll | extracted | combined | on | ss_n40C_1v44 | leakage_power: a reference | none for 3 of 3 |
| U35 | hdll | plain | combined | on | ss_n40C_1v44 | leakage_power: a reference | none for 3 of 3 |
