# Unmet

| id | what | bound | measured | why | since |
|---|---|---|---|---|---|
| U1 | `Extraction.HdllCellsMatchTheirLayoutAtMep` | 5 % | 6.1 % | a longer name: lists only itself | 2025-03 |
| U2 | `Effort.DISABLED_HeldOutPlaybackMatches` | 10 % | 14 % | named as in the source (ctest drops DISABLED_) | 2025-03 |
