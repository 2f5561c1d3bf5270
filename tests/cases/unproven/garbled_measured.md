# A made-up list of configurations not proven, for tests/test_check_unmet.cpp

Text before the table is read past.

| row | library | netlist | models | stress | corner | check | measured |
|---|---|---|---|---|---|---|---|
| U1 | hd | extracted | combined | on | ff_100C_1v95 | cell_rise | 28.74 |
| U1 | hd | extracted | combined | on | tt_025C_1v80 | cell_rise | 20.08 % |
| U2 | hdll | plain | combined | on | ss_n40C_1v44 | leakage_power: a reference | none for 3 of 3 |
| U3 | hd | plain | binned | off | tt_025C_1v80 | capacitance | 12.50 % |
| U4 | hd | plain | combined | on | tt_025C_0v190 | on-grid fall_power | 1.72 % |

A line after the table ends it.
