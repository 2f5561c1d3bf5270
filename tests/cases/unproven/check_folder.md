# Made up for Check.WritesOnlyUnderItsOwnFolderAndLeavesStoredResultsAlone

A check that passes while listed (capacitance), a listed miss (leakage_power); cell_leakage_power,
which misses too, is left out so that it fails.

| row | library | netlist | models | stress | corner | check | measured |
|---|---|---|---|---|---|---|---|
| U8 | hd | plain | combined | on | tt_025C_1v80 | capacitance | 3.00 % |
| U9 | hd | plain | combined | on | tt_025C_1v80 | leakage_power | 81.62 % |
