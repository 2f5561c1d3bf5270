# UNMET: what obleff does not meet yet

The one list of figures not yet met (each with its measured value) and of every part of the
specification not built yet. `.ci/run` prints it at its end, green or red; `scripts/release.sh`
refuses while it holds a row; a test that ctest skips or leaves disabled fails CI unless a
row's `what` names it. It excuses no check of `obleff check`: an accuracy check that misses
fails CI unless `data/unproven.md` lists its configuration, which `char` then refuses to write;
the rows here that name a check (`layer 1 ...`) are that list's rows, with the same values
(`CheckUnproven.TheListAndUnmetHoldTheSameRows` keeps the two equal). A row leaves only with the
change that meets it. Measured values: the landing check of 2026-12-17 (the sample report "obleff check";
layer 1 as in "Layer 1 by device choice", combined models with stress) unless the row says otherwise.

| id | what | bound | measured | why | since |
|---|---|---|---|---|---|
| U1 | hd extracted `cell_rise` against the shipped tables, raw median, listed in data/unproven.md: `layer 1 hd ff_100C_1v95 extracted cell_rise`, `layer 1 hd tt_025C_1v80 extracted cell_rise` | 10 % | `layer 1 hd ff_100C_1v95 extracted cell_rise` 31.23 %; `layer 1 hd tt_025C_1v80 extracted cell_rise` 11.71 % (`obleff check --libs hd,hdll --sample tests/cases/check_sample.txt --layers 1 --jobs 3` on the change of issue 45, 3 jobs, 2026-12-18) | the model-generation offset: at ff our pull-up drives 1.374x weaker than the shipped tables' devices (extracted; plain 1.329), which check reports per corner and edge and divides out of nothing; the kit's binned models with the layout stress reproduce the shipped tables (ff `cell_rise` 2.69 %, every hd extracted timing median 2.2-7.7 %, "Layer 1 by device choice") but move pin capacitance 12-18 % off, and the users chose the continuous models (the default); since issue 45 every input gets the driver's edge (the library's inv_1 at fan-out 4) instead of a linear ramp, which moved the extracted timing medians away from the shipped tables, most at tt (hd `cell_fall` 4.37 -> 11.42 %, `cell_rise` 8.97 -> 11.71 %; hdll `cell_fall` 6.68 -> 11.82 %, `cell_rise` 9.66 -> 12.33 %): the kit's tables lie nearer ramp-driven ones, while a chain of inverters is timed within 3 % with the driver's edge and 11 % short with the ramp ("obleff char: how the tables are measured", section "The input edge") | 2026-12-16, issue 5; more since 2026-12-18, issue 45 |
| U2 | hd extracted `rise_transition` against the shipped tables, raw median, listed in data/unproven.md: `layer 1 hd tt_025C_1v80 extracted rise_transition`, `layer 1 hd ff_100C_1v95 extracted rise_transition` | 10 % | `layer 1 hd tt_025C_1v80 extracted rise_transition` 13.35 %; `layer 1 hd ff_100C_1v95 extracted rise_transition` 28.20 % (`obleff check --libs hd,hdll --sample tests/cases/check_sample.txt --layers 1 --jobs 3` on the change of issue 45, 3 jobs, 2026-12-18) | as U1: the pull-up offset (extracted tt 1.129, ff 1.374); since issue 45 every input gets the driver's edge (the library's inv_1 at fan-out 4) instead of a linear ramp, which moved the extracted timing medians away from the shipped tables, most at tt (hd `cell_fall` 4.37 -> 11.42 %, `cell_rise` 8.97 -> 11.71 %; hdll `cell_fall` 6.68 -> 11.82 %, `cell_rise` 9.66 -> 12.33 %): the kit's tables lie nearer ramp-driven ones, while a chain of inverters is timed within 3 % with the driver's edge and 11 % short with the ramp ("obleff char: how the tables are measured", section "The input edge") | 2026-12-16, issue 5 |
| U3 | hd extracted `cell_fall` and `fall_transition` against the shipped tables, raw median, listed in data/unproven.md: `layer 1 hd ss_n40C_1v44 extracted cell_fall`, `layer 1 hd ss_n40C_1v44 extracted fall_transition`, `layer 1 hd ff_100C_1v95 extracted cell_fall`, `layer 1 hd tt_025C_1v80 extracted cell_fall` | 10 % | `layer 1 hd ss_n40C_1v44 extracted cell_fall` 10.29 %; `layer 1 hd ss_n40C_1v44 extracted fall_transition` 14.29 %; `layer 1 hd ff_100C_1v95 extracted cell_fall` 17.19 %; `layer 1 hd tt_025C_1v80 extracted cell_fall` 11.42 % (`obleff check --libs hd,hdll --sample tests/cases/check_sample.txt --layers 1 --jobs 3` on the change of issue 45, 3 jobs, 2026-12-18) | the pull-down offset: ss 0.862x (ours drives stronger), ff 1.051x; the nfet's stress parameters weaken its pull-down by ~5 % (plain tt 1.002 -> 1.056), which moved ff `cell_fall` past 10 %; since issue 45 every input gets the driver's edge (the library's inv_1 at fan-out 4) instead of a linear ramp, which moved the extracted timing medians away from the shipped tables, most at tt (hd `cell_fall` 4.37 -> 11.42 %, `cell_rise` 8.97 -> 11.71 %; hdll `cell_fall` 6.68 -> 11.82 %, `cell_rise` 9.66 -> 12.33 %): the kit's tables lie nearer ramp-driven ones, while a chain of inverters is timed within 3 % with the driver's edge and 11 % short with the ramp ("obleff char: how the tables are measured", section "The input edge") | 2026-12-16, issue 5; more since 2026-12-18, issue 45 |
| U5 | hdll cells re-extracted (`--netlist extracted`) against the shipped tables, raw median, judged by the same 10 % as hd since issue 30, listed in data/unproven.md: `layer 1 hdll tt_025C_1v80 extracted capacitance`, `layer 1 hdll tt_025C_1v80 extracted rise_transition`, `layer 1 hdll tt_025C_1v80 extracted cell_fall`, `layer 1 hdll tt_025C_1v80 extracted cell_rise`, `layer 1 hdll ss_n40C_1v44 extracted capacitance`, `layer 1 hdll ss_n40C_1v44 extracted fall_transition`, `layer 1 hdll ff_100C_1v95 extracted capacitance`, `layer 1 hdll ff_100C_1v95 extracted cell_fall`, `layer 1 hdll ff_100C_1v95 extracted cell_rise`, `layer 1 hdll ff_100C_1v95 extracted fall_capacitance`, `layer 1 hdll ff_100C_1v95 extracted rise_transition` | 10 % | `layer 1 hdll tt_025C_1v80 extracted capacitance` 12.67 %; `layer 1 hdll tt_025C_1v80 extracted rise_transition` 11.43 %; `layer 1 hdll tt_025C_1v80 extracted cell_fall` 11.82 %; `layer 1 hdll tt_025C_1v80 extracted cell_rise` 12.33 %; `layer 1 hdll ss_n40C_1v44 extracted capacitance` 14.71 %; `layer 1 hdll ss_n40C_1v44 extracted fall_transition` 13.80 %; `layer 1 hdll ff_100C_1v95 extracted capacitance` 14.49 %; `layer 1 hdll ff_100C_1v95 extracted cell_fall` 20.43 %; `layer 1 hdll ff_100C_1v95 extracted cell_rise` 23.74 %; `layer 1 hdll ff_100C_1v95 extracted fall_capacitance` 20.14 %; `layer 1 hdll ff_100C_1v95 extracted rise_transition` 22.24 % (`obleff check --libs hd,hdll --sample tests/cases/check_sample.txt --layers 1 --jobs 3` on the change of issue 45, 3 jobs, 2026-12-18) | not found yet: hdll's layouts against its shipped tables; as U1-U3 the shipped tables' devices drive unlike the kit's models ("--netlist extracted: cells re-extracted from their layouts with Magic"), and hdll's extracted pin capacitance lies 12-15 % above the shipped; ff `fall_capacitance` lies 0.05 % past its bound (10 % + the shipped tables' own rise/fall split, 20.09 %); ss `cell_fall` met the bound with the driver's edge (11.55 -> 7.61 %) and left the list. Since issue 30 layer 1 also compares hdll nor2_1's timing, whose shipped groups say `when : "(!B)"` and were skipped before (the `when`s now compared as logic); since issue 45 every input gets the driver's edge (the library's inv_1 at fan-out 4) instead of a linear ramp, which moved the extracted timing medians away from the shipped tables, most at tt (hd `cell_fall` 4.37 -> 11.42 %, `cell_rise` 8.97 -> 11.71 %; hdll `cell_fall` 6.68 -> 11.82 %, `cell_rise` 9.66 -> 12.33 %): the kit's tables lie nearer ramp-driven ones, while a chain of inverters is timed within 3 % with the driver's edge and 11 % short with the ramp ("obleff char: how the tables are measured", section "The input edge") | 2026-12-16, issue 5; judged since 2026-12-18, issue 30; more since 2026-12-18, issue 45 |
| U6 | the three-state tables (einvp_1's `three_state_enable` and `three_state_disable`) judged against the kit's in the landing check | judged by the layer-1 bounds (25 % plain, 10 % extracted), or listed in data/unproven.md | not judged: the landing sample holds no three-state cell (the check bounds every three-state kind since issue 30); with einvp_1 in the layer-1 sample, char stops at hdll ss_n40C_1v44 plain: error 287, A=0 TE=0 no DC solution (the supply gives 2.685e-08 A, the ground takes 1.398e-08 A, after the whole retry ladder) (`obleff check --layers 1` on inv_1, nor2_1, buf_1, einvp_1, 2026-12-18, 2 cores) | near either rail ngspice cannot solve a node held only by off devices (~3e-17 S) at gmin 1e-23 S: the disabled einvp's Z and stack middles; two off nfets in series solve with their lower rail at 0 V and fail with it at -1.44 V (the leakage deck puts ground at -VDD) or +1.44 V; the 2.685e-08 A is the end of ngspice's 10 us transient fallback, the gap flowing into the input sources; held at the solved voltages the state leaks ~1.9e-19 A; hdll nand3_1 with every input low fails the same way there; A=0 TE=1 gives 1.190e-13 A at reltol 1e-4 and 1.079e-13 A at 1e-5, both accepted by the balance test (ngspice-45 on the failing decks, 2026-12-18) | 2026-12-16, issue 5; 2026-12-18, issue 30 |
| U8 | three-state arcs (einvp_1 TE) carry no `internal_power` | every arc has power | none written | their energy depends on the bench's precharge switch and pull resistor ("Power in the Liberty") | 2026-12-16, issue 8 |
| U9 | mission cell inv_2 proven at the new corner by the landing check | on-grid 0.5 %, off-grid 5 %, at two new corners | not in the landing check (it proves inv_1, nor2_1, buf_1) | cost: at the MEP every arc hit the 32-point grid cap (midpoint misses 2.4-5.5 % against 2 %) | 2026-12-17, issue 17 |
| U10 | mission cell nand3_1 proven at the new corner by the landing check | as U9 | not in the landing check | as U9 | 2026-12-17, issue 17 |
| U11 | mission cell nor2_4 proven at the new corner by the landing check | as U9 | not in the landing check | as U9 | 2026-12-17, issue 17 |
| U12 | mission cell a21oi_1 proven at the new corner by the landing check | as U9 | not in the landing check | as U9 | 2026-12-17, issue 17 |
| U13 | mission cell o21ai_2 proven at the new corner by the landing check | as U9 | not in the landing check (U40: hd o21ai_2 at 0.19 V alone costs ~45 CPU-minutes) | as U9 | 2026-12-17, issue 17 |
| U14 | mission cell mux2i_1 proven at the new corner by the landing check | as U9 | not in the landing check | as U9 | 2026-12-17, issue 17 |
| U15 | mission cell xnor2_1 proven at the new corner by the landing check | as U9 | not in the landing check | as U9 | 2026-12-17, issue 17 |
| U16 | mission cell buf_8 proven at the new corner by the landing check | as U9 | not in the landing check | as U9 | 2026-12-17, issue 17 |
| U17 | mission cell einvp_1 proven at the new corner by the landing check | as U9 | not in the landing check | as U9 | 2026-12-17, issue 17 |
| U18 | grids that meet their target at the MEP without a cap | the miss at a check point <= the grid target (`--target`; 4 % by default since issue 30, 2 % before) | at 2 %: every arc at the 32-point cap, worst miss 2.4-5.5 %; hd inv_1 at 0.4 V off-grid worst 9.3 % (rise_transition) (2026-12-17, e9c1abd) | the cap binds; not yet fixed | 2026-12-17, issue 17 |
| U20 | D flip-flops (hd dfxtp_1, dfrtp_1 in hd and hdll): `ff` group, `rising_edge` CLK -> Q, `setup_rising`, `hold_rising`, `clear` | built and proven at the new corner | not built | phase 2 of the specification | 2026-12-17, issue 18 |
| U21 | flip-flops' asynchronous pins and pulse widths (dfstp_1, `recovery_rising`, `removal_rising`, `preset`, `min_pulse_width`) | built and proven | not built | phase 2 of the specification | 2026-12-17, issue 21 |
| U22 | latches (hd dlxtp_1, dlxtn_1 in hd and hdll) | built and proven | not built | phase 2 of the specification | 2026-12-17, issue 22 |
| U23 | integrated clock gates (hd dlclkp_1, sdlclkp_1 in hd and hdll) | built and proven | not built | phase 2 of the specification | 2026-12-17, issue 22 |
| U24 | scan flip-flops (sdfxtp_1 in hd and hdll) | built and proven | not built | phase 2 of the specification | 2026-12-17, issue 22 |
| U25 | an independent check of every Liberty entry type and reported figure, tight enough to catch a factor of 2, a swapped edge or sense, min for max | every entry and figure | not yet for pin capacitance by another method (einvp_1 TE +3.06 %), `rise_power`/`fall_power` by another bench (median 7.4 % hd, 5.0 % hdll), mep, effort FO4, compare | not built | 2026-12-17, issue 20 |
| U26 | the lvt/hvt comparison at the minimum-energy point, from sky130_fd_pr | built | not built | phase 2 of the specification | 2026-12-17, issue 24 |
| U27 | `obleff size`: an inverter re-sized toward target rise and fall times by Gauss-Newton with a trust region | built | not built | phase 2 of the specification | 2026-12-17, issue 25 |
| U28 | readable units at the MEP corner (`time_unit` 1ns gives delays of 3e5..3e7), full cell names in cell lists, readable histograms | what a new user reads | not built | not yet fixed | 2026-12-17, issue 23 |
| U29 | bad input: a full disk and Ctrl-C during `char` each leave nothing computed lost and a numbered error | a test each | the cache's half-written entry is tested; a full disk and Ctrl-C are not | not yet tested | 2026-12-17, issue 14 |
| U30 | `.ci/run` (build, ctest, the landing check, the planted faults) within 60 min on 2 cores | 60 min | clean clone of 8f210f6 (input pins' energy over their own settled window), 8 cores, 2026-12-18: 45.1 min (2704 s: ctest 409 s, the landing check 1365 s, the eight planted faults 847 s of which `stress_dropped` 489 s); clean clone of dd6e507 (issues 40-45 and their docs), 2 cores (`taskset -c 0-1`, other runs on the other cores), 2026-12-18: **84.5 min** (5072 s: ctest 1411 s, the landing check 2298 s, the eight planted faults 1147 s); the landing run of c86e96a (issues 40-45: eight planted faults, two timed paths, the driver's edge), on CI's machine (its core count not reported to us), 2026-12-18: 47.3 min (2837 s); clean clone of 38c5071 (issue 42), 8 cores, 2026-12-18: 54.8 min; clean clone of 7753ff1 (issue 40: denser grid checks), 8 cores, 2026-12-18: 61.3 min (3676 s: ctest 453 s, landing check 1555 s, the seven planted faults 1613 s of which `stress_dropped` 1118 s); clean clone of e367e81, 8 cores, 2026-12-18: 63.2 min (3791 s: ctest 449 s, landing check 1781 s, the seven planted faults ~1460 s of which `stress_dropped` 1014 s); the planted faults alone on 2 cores (`taskset -c 0-1 scripts/faults.sh` at e89749c on that run's landing cache, 2026-12-18): 1704 s; the whole run on 2 cores before issue 30: 85.5 min (2026-12-17) | cost: a model load takes 6.6-8.0 s here and a cell job loads the models several times; at the new corner each edge's energy is now taken over a settled window (issue 30: the new corner's cell jobs 1222 s against ~630 s before, hd 2391 and hdll 1953 points); each planted fault that changes what char simulates re-characterises its cell at the new corner, one ngspice session an arc, so it costs about the same on 2 cores as on 8 (`stress_dropped`: hdll buf_1 at 0.16 V with its pull-up 2-4x slower, 1014 s on 8 cores, 1096 s on 2); the plan is issue 17 (one model load per cell job, grids that meet their target without a cap) | 2026-12-17, issue 14; 2026-12-18, issues 30, 40 and 44 |
| U31 | leakage DC points at -40 C and 0.2 V for every mission cell | a DC solution per static state | hd and hdll mux2i_1 and xnor2_1 (plain netlists): no DC solution in some state (error 287) at tt -40 C, 0.2 V, after the looser tolerances and a 1e4 s transient operating point; on the extracted netlists hd nor2_4, o21ai_2, mux2i_1 and xnor2_1 too (`build/bench_leakage tests/cases/cells.txt 0.2 25,-40` and `build/bench_junctions`, 2026-12-17) | near 0.2 V at -40 C Newton and ngspice's steppings fail on an off stack whose middle node charges through ~1e-18 S; every other mission cell's leakage there is now its devices' own ("Junctions: every device's own source and drain"); 0.2 V lies below these cells' floors at -40 C (~0.35 V), so no corner the project writes is affected | 2026-12-17, issue 36 |
| U32 | plain netlists' devices with each device's own junctions and layout stress | the layout's, as `--netlist extracted` has them | plain devices take the kit's schematic convention for junctions (1.1-2.0x the layout's area; leakage at 25 C and 0.2 V +0.5..+13.6 %, delay at 1.8 V -0.1..+13.0 %, floors unchanged) and the CDL's one stress constant (floors move up to 0.11 V: hd nand3_1 0.19 V against the layout's 0.12 V, nor2_4 0.10 against 0.21 V; the mission set's floor 0.19 V against 0.21 V) | not built: it needs each CDL device matched to its layout device (the Netgen LVS of issue 31); "Junctions: every device's own source and drain" | 2026-12-17, issue 36 |
| U33 | `leakage_power` and `cell_leakage_power` against the shipped tables, plain netlists, raw median, listed in data/unproven.md: `layer 1 hd tt_025C_1v80 plain cell_leakage_power`, `layer 1 hd tt_025C_1v80 plain leakage_power`, `layer 1 hd ss_n40C_1v44 plain cell_leakage_power`, `layer 1 hd ss_n40C_1v44 plain leakage_power`, `layer 1 hd ff_100C_1v95 plain cell_leakage_power`, `layer 1 hd ff_100C_1v95 plain leakage_power`, `layer 1 hdll tt_025C_1v80 plain cell_leakage_power`, `layer 1 hdll tt_025C_1v80 plain leakage_power`, `layer 1 hdll ff_100C_1v95 plain cell_leakage_power`, `layer 1 hdll ff_100C_1v95 plain leakage_power` | 25 % | `layer 1 hd tt_025C_1v80 plain cell_leakage_power` 72.96 %; `layer 1 hd tt_025C_1v80 plain leakage_power` 81.62 %; `layer 1 hd ss_n40C_1v44 plain cell_leakage_power` 38.52 %; `layer 1 hd ss_n40C_1v44 plain leakage_power` 98.66 %; `layer 1 hd ff_100C_1v95 plain cell_leakage_power` 78.13 %; `layer 1 hd ff_100C_1v95 plain leakage_power` 78.13 %; `layer 1 hdll tt_025C_1v80 plain cell_leakage_power` 67.45 %; `layer 1 hdll tt_025C_1v80 plain leakage_power` 78.02 %; `layer 1 hdll ff_100C_1v95 plain cell_leakage_power` 96.89 %; `layer 1 hdll ff_100C_1v95 plain leakage_power` 96.24 % (`obleff check --libs hd,hdll --sample tests/cases/check_sample.txt --layers 1 --jobs 8` at c78a4cd, 8 cores, 2026-12-18) | not found yet: our leakage (the devices' channel, junction and GIDL currents, combined models) lies below the shipped tables' everywhere, by 4-30x at ff 100 C; the shipped tables' own devices and method are not known; measured by `obleff check --layers 1` on the landing sample (this session, 2026-12-17, 4 cores) | 2026-12-17, issue 36 |
| U34 | `leakage_power` and `cell_leakage_power` against the shipped tables, extracted netlists (hd and hdll), raw median, listed in data/unproven.md: `layer 1 hd tt_025C_1v80 extracted cell_leakage_power`, `layer 1 hd tt_025C_1v80 extracted leakage_power`, `layer 1 hd ss_n40C_1v44 extracted cell_leakage_power`, `layer 1 hd ss_n40C_1v44 extracted leakage_power`, `layer 1 hd ff_100C_1v95 extracted cell_leakage_power`, `layer 1 hd ff_100C_1v95 extracted leakage_power`, `layer 1 hdll tt_025C_1v80 extracted cell_leakage_power`, `layer 1 hdll tt_025C_1v80 extracted leakage_power`, `layer 1 hdll ff_100C_1v95 extracted cell_leakage_power`, `layer 1 hdll ff_100C_1v95 extracted leakage_power` | 10 % | `layer 1 hd tt_025C_1v80 extracted cell_leakage_power` 72.92 %; `layer 1 hd tt_025C_1v80 extracted leakage_power` 82.97 %; `layer 1 hd ss_n40C_1v44 extracted cell_leakage_power` 38.52 %; `layer 1 hd ss_n40C_1v44 extracted leakage_power` 98.98 %; `layer 1 hd ff_100C_1v95 extracted cell_leakage_power` 86.39 %; `layer 1 hd ff_100C_1v95 extracted leakage_power` 87.29 %; `layer 1 hdll tt_025C_1v80 extracted cell_leakage_power` 67.27 %; `layer 1 hdll tt_025C_1v80 extracted leakage_power` 74.40 %; `layer 1 hdll ff_100C_1v95 extracted cell_leakage_power` 97.66 %; `layer 1 hdll ff_100C_1v95 extracted leakage_power` 97.75 % (`obleff check --libs hd,hdll --sample tests/cases/check_sample.txt --layers 1 --jobs 8` at c78a4cd, 8 cores, 2026-12-18) | as U33 | 2026-12-17, issue 36 |
| U35 | leakage against the shipped tables at hdll ss -40 C, listed in data/unproven.md: `layer 1 hdll ss_n40C_1v44 extracted leakage_power: a reference`, `layer 1 hdll ss_n40C_1v44 plain leakage_power: a reference` | a reference state for every sample cell | `layer 1 hdll ss_n40C_1v44 extracted leakage_power: a reference` none for 3 of 3; `layer 1 hdll ss_n40C_1v44 plain leakage_power: a reference` none for 3 of 3 (`obleff check --libs hd,hdll --sample tests/cases/check_sample.txt --layers 1 --jobs 8` at c78a4cd, 8 cores, 2026-12-18) | the kit's `sky130_fd_sc_hdll__ss_n40C_1v44` Liberty states no `leakage_power` for 290 of its 324 cells (`cell_leakage_power : 0`): nothing to judge ours by at that corner | 2026-12-17, issue 36 |
| U36 | char converges at every supply where its cells hold their levels | the tight rerun within 0.5 % (`CharOptions::convergenceTolerance`) | hd buf_1 `A_to_X` at 0.111 V (the landing sample's own floor with junction geometry): 0.70 % at slew 14 ms, 7 fF (error 430); a direct run of that point moves `fall_transition` 0.41 % and again 0.40 % at each 4x finer time step (0.0181019, 0.0180269, 0.017955 s) | the time axis does not converge there at the tight setting's cost; the landing check's new corner is now the mission set's floor (hd 0.19 V, hdll 0.16 V), what a user's `obleff mep` gives | 2026-12-17, issue 36 |
| U38 | a ngspice session that stops answering while its process stays alive and keeps its output open ends as an error | never a hang | not detected: a session ends on what it can see (ngspice exiting or closing its output is error 204, a point sent to an ended session 933); ngspice's own counts bound each block (itl1 5000, gmin and source stepping, itl4, delmin = 1e-11 x the step cap), so a block that runs ends answered or failed, but a process stopped inside ngspice itself would be waited on | the project's limits are counts, never seconds, and no count of ours sees inside a live process that prints nothing; not yet built | 2026-12-18, issue 30 |
| U40 | the landing check times a chain through each state of an input with several `when` groups at the new corner (o21ai_2's or a21oi_1's B1) | the path bound, 10 % per input edge, in the landing run | not in the landing run: its sample (inv_1, nor2_1, buf_1) holds no such input; `obleff check` times these chains for any sample that holds one, and ctest times hd o21ai_2's three at 1.8 V on a fixed 8 x 8 grid (+3.82..+5.11 %); at the minimum-energy corner a run outside CI gave +0.73..+5.71 % over nine chains ("Reading the Liberty with OpenSTA" in the README: hdll 0.16 V, hd 0.19 V, e076ae3, 2026-12-19), and `obleff check --layers 2` on inv_1 and o21ai_2 at bca30eb passed its six o21ai_2 chains (1.66..5.71 %) | cost: hd o21ai_2 at 0.19 V took 33.6 min on 4 jobs (with inv_1, 52 CPU-minutes), hdll o21ai_2, a21oi_1 and inv_1 at 0.16 V 58.6 min on 7 jobs (149 CPU-minutes); the landing run already takes 84.5 min on 2 cores (U30) | 2026-12-19, issue 49 |
| U41 | a path through a cell whose side inputs are tied, timed by OpenSTA 3.1.0 on its own (without `tcl/sta_when_constants.tcl`) | 10 % per input edge | hdll o21ai_2 B1 when A1&A2 +18.27 %, a21oi_1 B1 when !A1&!A2 +12.80 %, hd o21ai_2 B1 when A1&A2 +22.47 % (the chain of issue 49, e076ae3, 2026-12-19); hd o21ai_2 at 1.8 V +10.58 % | OpenSTA's delay calculation hands on the greatest slew over every `when` group of a pin, whatever the constants; nothing in the Liberty can change it. Read with `tcl/sta_when_constants.tcl` every such chain is within 5.71 % (README, "Reading the Liberty with OpenSTA") | 2026-12-19, issue 49 |
