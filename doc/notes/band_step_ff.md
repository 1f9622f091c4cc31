# Band step at ff

## What failed

The architecture budgets each band step at 1.9% at most. In the vco bench of the CI run of 716b3e5 (transistors,
schematic) the widest step at ff is 1.959%, and 1.837% with doubled wire loads. Every other point stays within
the budget.

| Figure (vco bench, CI run of 716b3e5) | tt | ss | ff | tt, wire = 2 | ss, wire = 2 | ff, wire = 2 |
|---|---|---|---|---|---|---|
| band_step_min_pct | 0.878 | 0.796 | 1.050 | 0.839 | 0.744 | 1.013 |
| band_step_max_pct | 1.593 | 1.303 | 1.959 | 1.460 | 1.165 | 1.837 |

The ring before its present tail gave 0.99 to 1.75% at ff (280 fixed fins, 56 tail fins with 16 lvt tracking fins
at ref, doc/notes/vco_drift.md, Band coverage).

## Cause

The steps grew when the fixed capacitor was cut from 280 to 200 fins a side and the tail from 56 to 48 fins, both
in the same change. The band varactors (20 fins a step) are then a larger share of the ring's capacitance. The two
cuts were not run apart, so their shares of the growth are not known.

## Effect and fix

The budget is not a locked row. The search leaves up to half a step of error, and the vco bench's drift margins put
the target halfway to the next band, so they include the wider step. At ff they hold by 0.61% for temperature,
2.41% for supply and 0.19% for the whole box. The frequency detector rests on the smallest step, whose quarter
(0.186% at ss with doubled wire loads) stays above its 0.174% a count. No fix has been made. A band varactor of
fewer fins would narrow the steps at every point, the smallest at ss with doubled wire loads too, on which the
detector's resolution rests (the smallest step may fall to 0.696% before one count exceeds a quarter of it).
It has not been run.
