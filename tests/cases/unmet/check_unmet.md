# Unmet (made up for tests/test_check_unmet.cpp)

A failed check that a row's what names verbatim is unmet, not failed.

| id | what | bound | measured | why | since |
|---|---|---|---|---|---|
| U1 | `layer 1 hd tt_025C_1v80 extracted cell_rise`, `layer 1 hd ss_n40C_1v44 extracted cell_rise` | 10 % | 20.08 %, 14.98 % | made up | 2026-12-18 |
| U2 | `layer 1 hd tt_025C_1v80 plain capacitance` \| listed, and it passes | 25 % | 3 % | made up | 2026-12-18 |
| U3 | `layer 2 hdll off-grid cell_rise_x`: a longer name lists only itself | 5 % | 6 % | made up | 2026-12-18 |

Notes: `layer 2 hd off-grid cell_fall` is named here, outside the table, and lists nothing.
