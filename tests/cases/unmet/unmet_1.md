# Unmet

What obleff does not meet yet, one row each.

| id | what | bound | measured | why | since |
|---|---|---|---|---|---|
| U1 | `Extraction.HdllCellsMatchTheirLayout`: hdll cells extracted from GDS | within 5 % of the CDL's delay | 7.2 % on mux2i_1 | the GDS labels of two pins differ from the CDL | 2025-01 |

Rows leave when the test that names them passes.
