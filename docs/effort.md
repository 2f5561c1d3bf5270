# `obleff effort`: how g, p and tau are measured

`obleff effort --libs hd,hdll --ref-load 20f [--vdd mep|V --temp T --process P] [--cells FILE]`
reads the Liberty `char` wrote at that corner (it stops, naming the `obleff char` command, if
there is none) and reduces every combinational arc to d = tau (g h + p), h = Cout / Cin.

## One source of truth for Cin
Cin is the related pin's `capacitance` in the characterised Liberty. The effort runs measure
the input charge again; the report compares the two per pin. A pin with several sensitising
states has one Liberty value but one measured Cin per state (hd xnor2_1 B at 1.8 V: 3.26 and
3.45 fF), so the pin is out of tolerance only by what lies beyond the states' spread.
Tolerance 2 %: measured at 1.8 V on inv_1, nand3_1, nor2_1, xnor2_1, buf_1 of both libraries,
every pin lies within 0.13 % beyond its spread. hd and hdll twins differ by 8 % (hdll's pfets
are 0.18 um long, hd's 0.15 um), so an hdll cell given its hd twin's Cin is caught (a fault
planted as a patch on a copy of the sources, `tests/faults/cin_of_hdll_from_hd_twin.patch`, run by
`scripts/faults.sh`: measured with hdll nand3_1 A given hd's 2.056 fF for its own 2.223 fF). (Measured figures here as written at eff3849 (2026-12-16), c78a4cd (2026-12-18); not re-measured since.)

## Drive: a chain of like stages
Logical effort assumes each stage is driven by a like stage. A fixed, fast input slew would
make every stage look faster than in a chain and push the delay into p. So the input slew at
each fan-out h is the slew the library's own inv_1 produces when it drives h x its own Cin
while driven by that same slew: started from the Liberty tables' fixed point and iterated on
direct runs until it moves by less than 1 % (2-3 runs). The slew is the mean of inv_1's rise
and fall transitions (a chain alternates edges).

## Fit
- Loads: training h = 1, 2, 4, 6, 8 and the reference load (20 fF / Cin); held out h = 1.5, 3,
  5, 7 (never fitted).
- tau and p_inv: least squares (Eigen, rows weighted by 1/d so residuals are relative) of
  inv_1's average-edge delay against h: slope = tau, intercept = tau p_inv; g = 1 by definition.
- Every arc: the same line per edge (rise, fall, average); g = slope / tau, p = intercept / tau.
- FO4: inv_1's direct average delay at h = 4, beside the model's tau (4 + p_inv).

## Playback bound (enforced per arc and edge)
bound = 5 % on the worst held-out miss of every arc and edge: the specification's figure for
points no fit saw, one figure for single-stage and multi-stage arcs alike. No class of arcs is
given a wider bound, so none needs a measured reason. The fit's own worst training residual is
reported beside it and judged by nothing. Until issue 50 the bound was 2 x that residual + 0.5 %
per arc and edge: it grew with a worse fit (hd buf_1 fall at the minimum-energy corner: residual
5.84 %, bound 12.18 %) and shrank with a good one (hd inv_1 fall: 0.12 %, bound 0.74 %), so a
held-out miss of up to 12 % on buf_1 would have passed (issue 50's figures, from the landing
check at 21a9d67 as the issue reports them).

Measured, held-out worst against the fit residual:
- at the minimum-energy corner (hd 0.19 V, hdll 0.16 V), as issue 50 quotes the landing check on
  a clean clone of main at 21a9d67 (2026-12-18): hd buf_1 A_to_X fall 3.79 % (residual 5.84 %),
  average 3.53 % (5.18 %); hdll buf_1 fall 3.20 % (4.80 %); hd inv_1 fall 0.15 % (0.12 %);
- at 1.8 V tt (before issue 45's driver's edge, not re-measured since): single-stage arcs fit
  within 0.01-1.0 %, held-out 0.02-0.9 %; buf_1 (two stages) fits within 2.0-3.2 %, held-out
  1.3-2.9 %.
The landing check's report prints every arc's row ("Layer 3"), each judged by 5 %.

## Against the textbook (1.8 V tt)
For single-stage arcs the theory uses the cells' own devices: gate area of the pin against
inv_1's, times the resistance of the conducting network (W/L per device, series and parallel
solved as a resistor network) against inv_1's, per edge. That is (n+2)/3 and (2n+1)/3 with
the real widths (sky130 hd nand3_1 keeps inv_1's 0.65 um nfets: its fall theory is 3, not 1).

| cell | edge | stack | theory | hd | hdll |
|---|---|---|---|---|---|
| nand3_1 A | fall | 3 | 3.000 | 1.647 | 1.630 |
| nand3_1 C | fall | 3 | 3.000 | 1.517 | 1.496 |
| nand3_1 A | rise | 1 | 1.000 | 1.001 | 1.001 |
| nor2_1 A | rise | 2 | 2.000 | 1.659 | 1.709 |
| nor2_1 A | fall | 1 | 1.000 | 1.006 | 1.008 |
| nand3_1 A | average | | 1.720 (textbook 5/3) | 1.233 | 1.217 |
| nor2_1 A | average | | 1.640 (textbook 5/3) | 1.424 | 1.468 |

Band (enforced from 1.2 V up): for an n-device stack, 0.95/n <= g/g_theory <= 1.05. An
n-stack is n times one device's resistance only while its devices are in their linear region;
fully velocity-saturated devices share VDS and the stack is no slower than one device. sky130's
0.15 um nfets at 1.8 V sit between: a 3-stack is 1.5-1.65x one device (0.50-0.55 of the
theory), the hvt pfet 2-stack 1.66-1.73x (0.83-0.86; holes saturate less). Below threshold
the resistor picture does not hold (currents are exponential in VGS), so the comparison is
reported there but not enforced.

Measured 1.8 V tt FO4 (commit eff3849, 2026-12-16, inputs driven by a linear ramp): hd 79.5 ps
(tau 17.6 ps, p_inv 0.51), hdll 91.8 ps (tau 20.4 ps, p_inv 0.49). Not run again at 1.8 V since.

Since issue 45 every input of the effort runs is driven by the library's own inv_1 output edge at
fan-out 4 ("obleff char: how the tables are measured", section "The input edge"). At the minimum-energy corner, `obleff char` then
`obleff effort --libs hd,hdll --cells <inv_1> --vdd mep --temp 25 --jobs 2` at commit c86e96a
(this machine, 2 jobs beside another run, 2026-12-18) gives FO4 (direct run) hd 1.284 ms at 0.19 V
(tau 0.2581 ms, p_inv 0.983) and hdll 3.632 ms at 0.16 V (tau 0.7391 ms, p_inv 0.921). Issue 45's own
runs of real fan-out-of-4 chains gave 1.243 ms and 3.423 ms per stage. These figures lie 3.3 % and
6.1 % above them; the ramp-driven 1.114 ms and 2.986 ms of `obleff compare` lay 10.4 % and 12.8 %
below.
