# Charge pump balance at the window ends

## What failed

The first rotating pump held the filter common mode at 0.5 V and fed it from two plain pmos_lvt common-mode sources through pmos swap switches. In the pdcp bench (schematic, tt) the middle of the control window was within 0.01 UI, but the zero-charge phase moved by about +0.09 UI at vctrl = 0.25 V and -0.09 UI at 0.45 V on seed 0, and by about 0.06 UI on seed 1.

## Cause

At the window ends the filter sides sit about 55 mV above and below the common mode. The source feeding the high side had under 0.1 V across it and an output conductance of about 3 uS, so the two sides received currents that differed by about 0.6 uA (6 % of the unit current) at 0.1 V of differential. The swap between the two sources cancels their mismatch but not a current that depends on the side's voltage. A DC sweep of the pump with the filter nodes held gave the same figure (0.065 UI at 0.1 V).

## Fix

The swap switches now act as cascodes. Their gates are driven between vdd and a cascode bias (a 1-fin pmos_lvt diode at half a unit current, about 0.1 V above a cascode's gate drive), so each common-mode source keeps about 0.1 V and its output resistance rises by the cascode's intrinsic gain. The filter common mode moved down to 0.58 of vdd (0.406 V at tt), which leaves the cascodes saturated up to vdd - 0.21 V on the high side, and the steering devices became 2-fin rvt at 5 uA a fin with 4-fin lvt leg sources, which keeps the legs saturated down to about 0.33 V on the low side. The hold ladder was moved to the same common mode.

The first swap-gate drivers turned a cascode off through a 2-fin pmos at full gate drive but on through a 2-fin lvt nmos whose source sits at the 0.35 V cascode bias. Both cascodes of a source were off for about 15 ps at every clk edge, and the source's drain rose above vdd. The drivers are now a 1-fin pmos and a 4-fin slvt nmos, so the cascodes overlap and the drain moves by under 70 mV.

The static sweep now gives 0.011 UI at 0.1 V of differential at tt and 0.016 UI at ss, shared about equally between the legs and the common-mode sources. The pdcp bench (schematic, 16 seeds, control voltage held at 0.25, 0.35 and 0.45 V) gives the following, where the last column is the mean shift of the window's ends from its middle over the seeds.

| Corner | Worst of 16 seeds (UI) | Worst at the middle (UI) | Low end and high end from the middle (UI) |
|---|---|---|---|
| tt | 0.047 | 0.034 | +0.010, -0.010 |
| ss | 0.059 | 0.035 | +0.017, -0.019 |
| ff | 0.035 | 0.025 | +0.010, -0.010 |
| ss, doubled wire loads | 0.060 | 0.034 | +0.019, -0.021 |

The shift at ss is larger because the window is fixed in volts while the buffer is centred at vdd/2, so the high end needs 0.125 V of filter differential there.

## Remaining limit

The common-mode feedback is a single pair stage with a gain of about 100 uA/V. The common mode settles at 0.417 V at transition density 1/2 (tt), but at 0.485 V at density 1/8 and 0.317 V at density 1 (static sweep of benches/pump_cm.py's configuration). At those densities one side leaves the headroom above at the window ends, so the balance there holds for scrambled data only.
