# Detector balance with the limiting amplifier, the clock buffer's mismatch, the filter's leakage and density 1/8

## Bench

benches/pdcp.py now drives hogge_pd through the limiting amplifier (la, two stages biased from the bias block's constant-swing outputs 1 and 2, as in lane.sp) with the route capacitance of the lane on cp, cn (15 µm) and dp, dn (30 µm). The source stands in for the CTLE's output: vdd - 0.175 V common mode, 0.19 V single-ended swing, 50 Ω and 25 ps edges. The source leads by the amplifier's delay, which a short run of the amplifier into the drawn detector gives at the start of every bench run (7.75 ps at ss), and the data offset of every run is still measured from its own crossings of v(dp) - v(dn). dp and dn are the nets of the four latches' data pins (hogge_pd.sp), so the offset is taken at the latch D pins and the amplifier's delay drops out of the phase error.

Each seed draws mismatch in the clock buffer's two pairs, from the same generator and at the same sigma as the latches', after the pump's draws, so the latches, XORs and pump keep the draws they had before.

The filter's leakage with its hold released is measured by a DC run of loop_filter.sp (hold0 and hold1 low, outp and outn held at each run's levels, at the corner's temperature). Its differential part (into outp less into outn) is integrated over the run's window and added to the pump's net charge before the zero-charge phase is taken.

Transition density 1/8 uses a word of runs of seven and nine bits, so the window still holds three words and one whole rotation, and one transition falls on each half-rate sampler. Its closed-loop common mode comes from one held run at the common mode of density 1/2 with that density's common-mode slope. The drawn circuit runs at both sides of the feedback's 3 sigma offset (37.7 mV) at both ends of the window, and every seed then runs at the end and side where the drawn error is larger. The slope at 1/8 is that of 1/2 times 6/24, the ratio of transitions in the window. Drawn runs at ±4 ps at both densities gave a ratio of 0.258 at ss (run slope_ss), so the figures at 1/8 are up to 3% large.

## What failed

### Clock buffer tails

The first version drew mismatch in every device of the clock buffer, its bias mirror and tails included. Those runs (ss, all_ss) showed data offsets of -7.4 to +19.6 ps, drifting by up to 12 ps over the window, against 1.5 ps in the runs without the buffer's mismatch. A mismatched mirror changes the buffer's current by several percent, which changes the ring's load, and the ring then ran 0.4% off the pilot's period. The tails and the mirror now stay drawn and only the pairs take their draws, which gives offsets of 0.3 to 1.9 ps (pairs_ss). The pairs alone still move the latch clock's duty cycle, to 51.5% for seed 5 at ss (half periods of 129.7 and 122.1 ps). Because density 1/2 and 1/8 both put half their transitions on each sampler, the duty error largely cancels in the balance.

### Density 1/8 at ss

At ss the worst seed at density 1/8 is 0.104 UI and the 3 sigma bound 0.123 UI, against 0.1 UI (run final_ss). The drawn circuit's error at the high end splits as follows.

| Drawn circuit at the high end, ss | Density 1/2 (UI) | Density 1/8 (UI) |
|---|---|---|
| side of the common-mode spread taken | down, 0.349 V | up, 0.427 V |
| zero-charge phase | -0.028 | -0.077 |
| of which the filter's leakage (hold released, ladder floating) | -0.006 | -0.031 |
| the rest | -0.022 | -0.045 |

The rest grows at 1/8 because every current that does not follow the transitions counts four times as much against a quarter of the transitions. The sides of the spread differ more for the same reason: at 1/8 the up side gives -0.077 UI and the down side -0.057 UI, where at 1/2 they differ by 0.002 UI. The common mode of density 1/8 sits only 2.2 mV above that of 1/2.

The leakage runs through the hold ladder. With the hold released, both ladder switches are off and the ladder floats at 0.594 V (ss, 100 C), near vdd, where the 96-fin top switch's leakage balances that of the 48-fin bottom switch and the pass gates. The off pass gates then feed 0.57 µA from the ladder into the C1 nodes, and 32 to 39 nA of that is differential at the window's high end, where the two C1 nodes sit 0.12 V apart. At density 1/2 a nA is worth 0.0002 UI and at density 1/8 0.0008 UI (ss).

### Cause of the seed spread at 1/8

The seed that was worst at density 1/2 is not the worst at 1/8. At the high end at ss, seed 3 goes from -0.055 to -0.074 UI and seed 2 from -0.041 to -0.104 UI (pairs_ss, both ends at 1/8). The seeds' change from 1/2 to 1/8 ranges over 0.044 UI at the high end and 0.032 UI at the low end, so a term that does not follow the transitions differs from seed to seed. The XORs' and the pump's idle currents, which the rotation does not cancel, are the likely ones. The bench therefore runs every seed at density 1/8, not only the worst seed of density 1/2.

## Fix for the leakage

Parking the ladder at the common mode while the hold is released removes most of the leakage, but not all. A copy of loop_filter.sp with tap_middle held at 0.58 of vdd through 1 Ω (run park_ss_final, transistors, schematic) gives the following at the levels of the ss runs.

| Held levels, ss | Ladder floating, differential (nA) | Parked, differential (nA) | Floating, common (µA) | Parked, common (µA) |
|---|---|---|---|---|
| low end, density 1/2 | +27.8 | +5.5 | 0.566 | -0.006 |
| middle, density 1/2 | -5.4 | -0.3 | 0.570 | 0.000 |
| high end, density 1/2 | -32.3 | -1.1 | 0.573 | 0.000 |
| high end, density 1/8, up side | -39.4 | -10.1 | 0.565 | -0.010 |

The parked pass gates still see the difference between each C1 node and the common mode, so a part remains that grows with the common mode's distance from 0.58 of vdd. With the parked figures in place of the floating ones, the ss runs would give 0.081 UI at the worst seed and 0.0995 UI at 3 sigma at density 1/8, and 0.049 and 0.063 UI at density 1/2. At the small-passives crossing the same substitution (run park_ss_small) gives 0.089 UI at the worst seed and 0.134 UI at 3 sigma at density 1/8, so parking alone does not bring that crossing within the limit. There the seeds spread more at 1/8 (3 sigma 0.151 UI against a worst seed of 0.107 UI), which points again at the idle currents of the XORs and the pump, whose swings are lower at that crossing. At ff and 100 C, which no row of pdcp runs, the floating ladder gives 0.63 µA common and up to 43 nA differential at the levels of the ff runs (run park_ff_100c), and 3.1 nA or less when parked.

The filter now parks the ladder while released: a pass gate closes from tap_middle to a 200 kΩ divider at 0.545 of vdd, the pump's common-mode reference (circuits/loop_filter.sp). With it, the pump of stacked sources at 0.545 of vdd (doc/notes/pump_common_mode.md) and the new ring, pdcp at ss gave 4.75 nA of differential and 2.5 nA of common leakage, 0.0695 UI at the worst seed and 0.0928 UI at 3 sigma, both at density 1/8 (`benches/pdcp.py --corner ss` by hand, transistors, schematic).

## Window at the corner's supply

The window's ends were 0.25 and 0.45 V at every corner, but the buffer's reference is half of vdd, so at ss (0.665 V) the drawn window is 0.2325 to 0.4325 V, and the high point lay 17.5 mV beyond the pump's compliance range. At the crossing of ss with rscale and cscale 0.8 the 3 sigma bound at density 1/8 came to 0.1016 UI there, with a mean of -0.046 UI at the high end (`signoff sim signoff/cahringcdr.toml pdcp --corner ss --at rscale=0.8 --at cscale=0.8`, by hand). The bench now takes the three points from the drawn filter at the corner, as the vco bench does (pdcp.control_window), and so does pump_cm. The detector gain of the characterisation keeps 0.25 to 0.45 V, the convention of the model's other block runs.

With the window from the filter the same crossing gives 0.0634 UI at the worst seed and 0.0821 UI at 3 sigma, and 0.0699 and 0.0850 UI with doubled wire loads there (the same command, run again).

## Results

Figures from benches/pdcp.py (transistors, schematic, 8 seeds), in UI against 0.1 UI, from the run folders named. Density 1/2 runs the seeds at the window's middle and both ends, and density 1/8 at the end given. The runs marked before are of the bench without the changes of this note.

| Run | Point | Worst, 1/2 | 3 sigma, 1/2 | Worst, 1/8 | 3 sigma, 1/8 | End at 1/8 | Common mode, 1/2 and 1/8 (V) | Leakage, differential (nA) | LA delay (ps) |
|---|---|---|---|---|---|---|---|---|---|
| base_tt | tt, before | 0.037 | 0.054 | | | | 0.4066 | | |
| final_tt | tt | 0.031 | 0.049 | 0.027 | 0.049 | low | 0.4066, 0.4083 | 1.5 | 6.58 |
| base_ss | ss, before | 0.050 | 0.065 | | | | 0.3868 | | |
| final_ss | ss | 0.055 | 0.070 | 0.104 | 0.123 | high | 0.3868, 0.3890 | 39.4 | 7.75 |
| base_ff | ff, before | 0.035 | 0.058 | | | | 0.4267 | | |
| final_ff | ff | 0.032 | 0.058 | 0.036 | 0.060 | low | 0.4267, 0.4284 | 0.2 | 5.60 |
| base_ss_wire2 | ss, wire 2, before | 0.060 | 0.077 | | | | 0.3869 | | |
| final_ss_wire2 | ss, wire 2 | 0.066 | 0.082 | | | | 0.3868 | 39.0 | 10.35 |
| final_tt_wire2 | tt, wire 2 | 0.040 | 0.055 | | | | 0.4066 | 1.4 | 8.41 |
| final_ff_wire2 | ff, wire 2 | 0.030 | 0.050 | | | | 0.4267 | 0.2 | 6.83 |
| final_ss_small | ss, rscale and cscale 0.8 | 0.059 | 0.081 | 0.107 | 0.151 | high | 0.3871, 0.3894 | 39.4 | 5.17 |

At ss and density 1/2 the three terms split as follows, from a run with the clock buffer kept drawn (la_only_ss) between the runs before and after. The mean over the seeds is given at each window point, in UI.

| Run at ss, density 1/2 | Middle | Low end | High end | Worst | 3 sigma |
|---|---|---|---|---|---|
| base_ss, ideal source, no leakage, buffer drawn | -0.002 | +0.009 | -0.017 | 0.050 | 0.065 |
| la_only_ss, amplifier and leakage | -0.007 | +0.011 | -0.028 | 0.055 | 0.069 |
| final_ss, and the buffer's pairs mismatched | -0.006 | +0.011 | -0.028 | 0.055 | 0.070 |

The leakage accounts for -0.001, +0.006 and -0.006 UI of the move at the middle, low and high ends, and the amplifier for about -0.004 UI at each point. The buffer's pairs move no seed by more than 0.002 UI.

Density 1/2 holds at every point. Density 1/8 misses at ss and at the small-passives crossing, both at the high end and at 100 C, where the floating ladder's leakage accounts for 0.031 UI (ss) and 0.023 UI (crossing, whose slope is larger). At tt (25 C) and ff (0 C) the leakage is under 2 nA and density 1/8 stays within 0.01 UI of density 1/2. The worst figure printed as phase_error_ui and the 3 sigma bound printed as phase_error_3sigma_ui are the larger of the two densities.

## Cost

A point with density 1/8 adds 13 runs of about 15 CPU seconds to the 35 it had (one common-mode run, four drawn runs, eight seeds), plus the amplifier's run and three DC runs of the filter, which take seconds. At ss the bench took 13.5 CPU minutes against 9.3 before (base_ss and final_ss, run one after the other on the same machine), 44% more. The points at doubled wire loads run density 1/2 only, and their cost did not change measurably (14.7 against 14.8 CPU minutes at ss, final_ss_wire2 and base_ss_wire2). Scaled from the CI's figures (137 CPU minutes over seven points), the four points at the corners' own wire load add about 36 CPU minutes, 27% in all. Dropping density 1/8 at the small-passives crossing would save 7.5 of those minutes (21% in all), but that crossing gives the largest 3 sigma bound at 1/8.
