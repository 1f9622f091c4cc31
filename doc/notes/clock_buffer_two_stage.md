# Clock buffer gain at the crossing

## What failed

With the latches clocked by the ring and the single-stage clock buffer, the pdcp bench (transistors, schematic, ss, window's middle and ends) gave +0.144 UI at the middle and +0.168 UI at the low end for mismatch seed 2, against 0.1 UI. The same seed gave -0.002 UI at tt. The latch clock reached 10.5 mV/ps (differential) at the crossing at ss and 12.9 mV/ps at tt.

## Cause

The single stage took the ring's near-sine (about 9.4 mV/ps at tt) with a gain of only 1.3 at the crossing, because its 128-fin pair ran at 3.2 mA, where its gm/ID is low. With edges that slow, a latch changes state before the clock crossing by an amount that grows with the threshold mismatch of its clock and hold devices and with leakage at 100 C (see hogge-latch-clock-edge.md). Seed 2 draws a latch whose skew at ss is about 18 ps.

## Fix

The buffer now has two stages in the same 3.5 mA. The first keeps the 128-fin slvt pair that the ring drove before, at 0.8 mA into 400 ohm, so its gm/ID is high and the ring's load hardly changes (band 22 at ss, period 124.98 ps against 125.22 ps). The second is a 96-fin pair at 2.7 mA into 160 ohm, which drives the four latches. In a trial at ss with 148 ohm loads, seed 2 moved to -0.010 UI and seed 3 to -0.056 UI at the window's middle. With the 160 ohm loads the latch clock reaches 24.9 mV/ps at tt and 19.5 mV/ps at ss, and the pdcp bench gives 0.061 UI (tt) and 0.068 UI (ss) at its worst seed (pdcp_ring_clock.md).

## Swing at ff and at small passives

The output stage did not steer its whole 2.7 mA at the crossing's extremes, so the latch clock swung 0.28 V a side at ff, under the 0.3 V of the block budget, and at ss with rscale and cscale 0.8 at 100 C and 0.665 V only 0.177 V, where the pdcp bench found no phase that balanced the pump's charge (10.9 UI, doc/crossed_corners.md). Both load pairs are now larger, 560 ohm for the first stage (from 400) and 185 ohm for the output (from 160). The first stage's larger swing steers the output pair further, and the output's larger load turns that into swing at the latch pins.

| Loads, first and output (ohm) | tt | ss | ff | ss, wire = 2 | ss, rscale 0.8, 100 C, 0.665 V | ckp duty error at ss |
|---|---|---|---|---|---|---|
| 400, 160 | 0.316 | 0.310 | 0.280 | 0.309 | 0.177 | -0.14% |
| 560, 160 | 0.359 | 0.339 | 0.326 | 0.339 | 0.225 | 1.32% |
| 560, 185 (kept) | 0.394 | 0.371 | 0.363 | 0.371 | 0.252 | 0.97% |
| 700, 185 | 0.400 | 0.369 | 0.375 | 0.368 | 0.274 | 2.84% |
| 700, 210 | 0.431 | 0.398 | 0.413 | 0.397 | 0.302 | 2.50% |

Each figure is the swing of ckp at the latch pins in volts, from benches/vco.py --clocks at the band that the training keeps at that corner (9, 15 and 7 at tt, ss and ff, 25 at ss with doubled wire loads, 11 at the crossing) and 0.35 V, on copies of clock_buffer.sp (transistors, schematic). The larger first-stage loads slow its rising edge at ss, and the duty error of ckp about its own middle passes the 2% budget with 700 ohm, so the buffer keeps 560 and 185 ohm. It draws 2.92 mA at tt (3.10 before).

With the kept loads the pdcp bench at ss with doubled wire loads gives 0.058 UI at its worst seed and 0.074 UI at 3 sigma, against 0.063 and 0.080 before (`signoff sim signoff/cahringcdr.toml pdcp --corner ss --at wire=2`, by hand). At the small-passives crossing the detector regains its gain, but the static phase error is 0.44 UI with two seeds (benches/crossed_corners.py --only pdcp --crossing ss_small_passives), because every CML stage there swings about 0.8 of its locked-corner level (the XOR 0.227 V, the limiting amplifier 0.27 V) while the bias currents stay fixed. A bias whose current follows 1/R of the kit's resistors would hold those swings over rscale, and it is not built.
