# Hogge latch and slow clock edges

## What failed

With a 0.3 V sinusoidal 4 GHz clock in place of the 25 ps trapezoid, CK-to-Q of hogge_latch fell below D-to-Q by 3.4 ps at tt and 9.1 ps at ss, against the 3 ps latch-skew budget. In the hogge_pd bench at ss with that clock the reference pulse collapsed to 14.5 ps a transition instead of one UI, so the detector did not work at all.

## Cause

While the latch holds, its conducting clock device sits in triode at about 0.1 V drain voltage and the idle one has its drain floated up to about 0.55 V. Near the clock crossing the idle side is in saturation and takes more than half of the tail current, so the latch changes state before the crossing. The slower the clock edge, the earlier this happens, and the 100 C leakage at ss adds to it. Resizing the clock pair (64 and 144 fins) did not change the trend.

| Clock edge (0.3 V, 0 to 100 %) | Skew at tt | Skew at ss |
|---|---|---|
| 15 ps | +0.4 ps | |
| 25 ps | +0.5 ps | -0.5 ps |
| 40 ps | 0.0 ps | -1.9 ps |
| 60 ps | -1.4 ps | -4.7 ps |
| sine | -3.4 ps | -9.1 ps |

Skew is CK-to-Q minus D-to-Q from `benches/hogge.py latch`, schematic.

## Fix

Not yet applied. The latch meets its budget when the clock buffer gives edges of 40 ps or less over the 0.3 V swing, a differential slope of at least 15 mV/ps at the crossing. A hold-side clock device of 128 fins against 96 on the track side moved the skew at ss to +0.2 ps (25 ps edge), -2.9 ps (60 ps) and -6.4 ps (sine), and at tt to +1.2 ps, +0.6 ps and -0.7 ps, which is the candidate if the clock buffer cannot give those edges.
