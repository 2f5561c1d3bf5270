# Unmet

A garbled copy of unmet_3.md, hand-written for CheckUnmet.AGarbledRowIsAnErrorNamingFileAndLine and
Scripts.UnmetRefusesAGarbledRowNamingItsLine: row U2 lost the pipe between its what and its bound,
so it has five cells. A row that does not parse must be an error (934, 935), never dropped.

| id | what | bound | measured | why | since |
| --- | --- | --- | --- | --- | --- |
| U1 | `Extraction.HdllCellsMatchTheirLayout` | 5 % | 7.2 % | GDS pin labels | 2025-01 |
| U2 | off-grid `fall_power` \| `rise_power` of einvp_1  5 % | 5.8 % | grid target 4 % (the playback of `Effort.HeldOutPlaybackMatches` too) | 2025-02 |
| U3 | `Compare.FlipTemperatureIsFound` | a flip in -40..125 C | none | needs 150 C models | 2025-02 |
