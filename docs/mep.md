# `obleff mep`: how the minimum-energy point is measured

Measured on this machine (ngspice 45, sky130A tt, 25 C, FO4 load, depth 20):

| library | MEP VDD | Etot | Edyn | Estat | delay (50-50 %) | Etot rise one step (50 mV) below / above |
|---|---|---|---|---|---|---|
| hd inv_1 | 0.306 V | 7.68e-16 J | 5.44e-16 J | 2.24e-16 J | 113 us | 22.7 % / 31.6 % |
| hdll inv_1 | 0.350 V | 9.74e-16 J | 7.94e-16 J | 1.80e-16 J | 70 us | 9.4 % / 17.4 % |

(full sweep 0.15..1.8 V, 114 s on 8 cores, 143 decks, 364 points; 0.15 and 0.20 V hold no
logic level and are excluded.)

## Bench
- `templates/mep_cycle.sp`: the library's own inv_1 drives the cell under test; the DUT has its
  own supply source `Vdut`, the driver `Vdrv` and the four load copies `Vload`.
- The driver's ideal input ramp is set self-consistently to one measured gate delay; the hold after
  each edge to at least 20 delays (a point is rerun until both hold).
- Settled means within 1 % of VDD of the DC output level of the state the cell rests in (taken
  from the leakage operating points): at 0.25 V hd's high level is 0.23 V, not 0.25 V, so the
  rail itself would never be reached.
- A supply where either resting level is more than 10 % of VDD from its rail holds no logic level:
  it is reported as not switching and excluded.

## Energies
- Edyn = VDD x (charge drawn from `Vdut` from the first edge to the end of the second hold) minus
  the resting states' leakage charge over the same window.
- Estat = mean leakage power over every static input state (`templates/leakage.sp`, DC operating
  points), held over a cycle of depth x the DUT's mean delay, or `--cycle`.

## Cross-check and its tolerance
The switched capacitance is measured independently of the integral, by an AC probe at the DUT
output (`templates/output_cap.sp`, 1 MHz, both rails averaged). Over 0.25..1.8 V, for hd and hdll
inv_1, Q/(C.V) = Edyn/(C.VDD^2) ran from 0.976 to 1.265: the excess over 1 is short-circuit charge
(largest just above threshold, where edges are slow against the current) and the voltage
dependence of C. The test bound is 0.85..1.40 (0.1 margin either side of what was measured).
Planted fault: integrating only the second half of the cycle gives Q/(C.V) of about -0.04 to
-0.13 (the output falls: the supply delivers only short-circuit charge and takes back the
p-drain/n-well charge), far outside the bound.
