# Clock buffer gain at the crossing

## What failed

With the latches clocked by the ring and the single-stage clock buffer, the pdcp bench (transistors, schematic, ss, window's middle and ends) gave +0.144 UI at the middle and +0.168 UI at the low end for mismatch seed 2, against 0.1 UI. The same seed gave -0.002 UI at tt. The latch clock reached 10.5 mV/ps (differential) at the crossing at ss and 12.9 mV/ps at tt.

## Cause

The single stage took the ring's near-sine (about 9.4 mV/ps at tt) with a gain of only 1.3 at the crossing, because its 128-fin pair ran at 3.2 mA, where its gm/ID is low. With edges that slow, a latch changes state before the clock crossing by an amount that grows with the threshold mismatch of its clock and hold devices and with leakage at 100 C (see hogge-latch-clock-edge.md). Seed 2 draws a latch whose skew at ss is about 18 ps.

## Fix

The buffer now has two stages in the same 3.5 mA. The first keeps the 128-fin slvt pair that the ring drove before, at 0.8 mA into 400 ohm, so its gm/ID is high and the ring's load hardly changes (band 22 at ss, period 124.98 ps against 125.22 ps). The second is a 96-fin pair at 2.7 mA into 160 ohm, which drives the four latches. In a trial at ss with 148 ohm loads, seed 2 moved to -0.010 UI and seed 3 to -0.056 UI at the window's middle. With the 160 ohm loads the latch clock reaches 24.9 mV/ps at tt and 19.5 mV/ps at ss, and the pdcp bench gives 0.061 UI (tt) and 0.068 UI (ss) at its worst seed (pdcp_ring_clock.md).

## Remaining limit

The output stage does not steer its whole 2.7 mA at the crossing's extremes, so the latch clock swings 0.63 Vppd differential at tt, 0.62 at ss and 0.56 at ff (pilot runs of benches/pdcp.py, band nearest 4 GHz at 0.35 V). At ff that is 0.28 V a side, under the 0.3 V of the block budget, while the slope there is 24.7 mV/ps. Loads of 180 ohm would give about 0.31 V a side at ff, and the pdcp rows would have to be run again with them.
