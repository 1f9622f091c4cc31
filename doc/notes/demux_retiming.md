# Demultiplexer first-stage retiming

## Bench

benches/demux_timing.py runs the word clock and both demultiplexer branches on the lane's own cells. The bias block is fed by 20 uA, as in the lane. A quadrature 4 GHz clock at the ring's levels (top 30 mV under vdd, 0.52 vdd of swing a side, 450 ohm) drives the clock buffer and clock_to_cmos, and a limiting amplifier stage (la_stage, driven at 0.375 V a side through 250 ohm with rscale) sends PRBS7 into hogge_pd. L3 and L4 reach the demultiplexers through both cml_to_cmos, with the divider chain and the route loads of lane.sp. The latch clock swings 0.394 V a side at tt and 0.252 V at ss with rscale and cscale 0.8, as the ring does in `benches/vco.py --clocks` (clock_buffer_two_stage.md), and the data centres on the latch clock within 2.3 ps in every run (data_offset_ps). Margins are taken at each stage's clock pin.

## What failed

Both first stages sampled on c2. With the real latch and converter the L3 branch's first stage had 41.3 ps of hold at ss (wire = 2) and 45.0 ps at ss and 0 C, against the 60 ps the flop needs.

## Cause

d4 changes at the rising edge of the latch clock and d3 at its falling edge, 125 ps apart, and every c2 edge follows a rising edge of qclk. The shared c2 edge falls 61 to 77 ps after the d4 edge, which leaves the rest, 41 to 61 ps, before the d3 edge.

## Fix

clock_retimer is a flop on the falling edge of qclk that samples c2 and drives the L3 branch's first stage with the inverse, c2_l3. That stage now samples 128 to 149 ps after c2 (l3_clock_shift_ps), at the same distance from its own data edge as the L4 stage from its own. The inverse is used so that the first stage's rising edge comes about 110 ps before that of c2, and its even output carries the same bit as before. The words match the sent PRBS under the same alignment (21) with no bit error in every run before and after the change, except at the small-passives crossing (below). The L3 second stage keeps at least 137 ps of hold (from 256 ps), because its inputs now change 125 ps earlier against c1. The retimer adds about 15 uA at tt (wire = 1) to the chain's supply.

## First run of the fix, on the fixed bias

The retimer was first run on the fixed 20 µA bias, before the constant-swing bias was in (`benches/demux_timing.py --corner C --wire W [--at ...]`, before with `--shared-clock`). The L3 branch's first stage went from 41.3 to 52.8 ps of hold (ss and tt, wire 1 and 2), and 45.0 ps at ss and 0 C, to 136 ps or more at every locked corner and at three of the crossings, with the L4 first stage unchanged within 1 ps. At ss with rscale and cscale 0.8 the L3 and L4 latch outputs then crossed zero at both edges of the latch clock, because the latch clock and data swings fell to 0.252 V and 0.30 V a side while the bias currents stayed fixed, so both converters changed twice a period and both first stages showed 25 to 41 ps of hold. The constant-swing bias (constant_swing_bias.md) removed that.

## Second failure: L4 setup at ff with large passives

On the constant-swing bias, the crossed-corner run of f2e2590 gave the L4 branch's first stage 57.5 ps of setup at ff with rscale and cscale 1.2 (wire 2), and 57.9 ps with wire 1. Both first stages sample early in their bits (setup 58 to 81 ps against hold 165 to 189 ps), and the larger tail currents at ff with the constant-swing bias bring d4 in a few ps later. clock_delay, two lvt inverters of one and four fins between c2 and the L4 branch's first stage, moves that stage's sampling edge 12 to 25 ps later. A first try with four inverters (rvt, then lvt) gave 105 ps at ss with doubled wire loads and left 31 ps of hold there, and two inverters of one and two fins left 62 ps, because the 30 µm route to the demultiplexer slowed the weak output; four output fins keep the delay from 12 ps (ff) to 25 ps (ss, wire 2).

## Results

From `benches/demux_timing.py --corner C --wire W [--at ...]` on the committed circuits after both changes (transistors, schematic, 1 ps steps, 40 bits checked against the PRBS7 sent, alignment 21 in every run). Setup and hold in ps at each stage's clock pin.

| Point | Wire | L4 first (c2_l4) | L3 first (c2_l3) | L4 second (c1) | L3 second (c1) | din on clk_word | Bit errors |
|---|---|---|---|---|---|---|---|
| tt | 1 | 90 / 158 | 73 / 174 | 197 / 294 | 340 / 150 | 444 / 543 | 0 of 40 |
| tt | 2 | 105 / 143 | 83 / 162 | 164 / 325 | 312 / 177 | 396 / 582 | 0 of 40 |
| ss | 1 | 110 / 138 | 79 / 162 | 166 / 321 | 322 / 164 | 404 / 572 | 0 of 40 |
| ss | 2 | 130 / 106 | 92 / 140 | 112 / 372 | 276 / 208 | 317 / 633 | 0 of 40 |
| ff | 1 | 78 / 168 | 68 / 178 | 215 / 278 | 352 / 141 | 466 / 526 | 0 of 40 |
| ff | 2 | 87 / 160 | 74 / 171 | 196 / 296 | 335 / 157 | 439 / 549 | 0 of 40 |
| ss, rscale and cscale 0.8 | 1 | 107 / 141 | 81 / 164 | 185 / 303 | 338 / 150 | 432 / 550 | 0 of 40 |
| ss, rscale and cscale 0.8 | 2 | 124 / 121 | 91 / 148 | 148 / 338 | 307 / 179 | 375 / 592 | 0 of 40 |
| ff, rscale and cscale 1.2 | 1 | 78 / 169 | 66 / 180 | 205 / 287 | 343 / 149 | 453 / 537 | 0 of 40 |
| ff, rscale and cscale 1.2 | 2 | 90 / 158 | 74 / 171 | 177 / 314 | 318 / 173 | 412 / 572 | 0 of 40 |
| ss at 0 C | 1 | 104 / 145 | 78 / 166 | 173 / 316 | 324 / 164 | 414 / 567 | 0 of 40 |
| ss at 0 C | 2 | 124 / 118 | 91 / 147 | 120 / 365 | 280 / 205 | 337 / 626 | 0 of 40 |
| ff at 0.665 V and 100 C | 1 | 87 / 160 | 72 / 174 | 207 / 285 | 349 / 143 | 458 / 531 | 0 of 40 |
| ff at 0.665 V and 100 C | 2 | 98 / 150 | 79 / 167 | 184 / 307 | 329 / 161 | 425 / 559 | 0 of 40 |

The smallest margin is the L3 first stage's setup at ff with rscale and cscale 1.2 (66 ps, wire 1). Each run took 0.5 to 0.9 CPU minutes.
