# Demultiplexer first-stage retiming

## Bench

benches/demux_timing.py runs the word clock and both demultiplexer branches on the lane's own cells. The bias block is fed by 20 uA, as in the lane. A quadrature 4 GHz clock at the ring's levels (top 30 mV under vdd, 0.52 vdd of swing a side, 450 ohm) drives the clock buffer and clock_to_cmos, and a limiting amplifier stage (la_stage, driven at 0.375 V a side through 250 ohm with rscale) sends PRBS7 into hogge_pd. L3 and L4 reach the demultiplexers through both cml_to_cmos, with the divider chain and the route loads of lane.sp. The latch clock swings 0.394 V a side at tt and 0.252 V at ss with rscale and cscale 0.8, as the ring does in `benches/vco.py --clocks` (clock_buffer_two_stage.md), and the data centres on the latch clock within 2.3 ps in every run (data_offset_ps). Margins are taken at each stage's clock pin.

## What failed

Both first stages sampled on c2. With the real latch and converter the L3 branch's first stage had 41.3 ps of hold at ss (wire = 2) and 45.0 ps at ss and 0 C, against the 60 ps the flop needs.

## Cause

d4 changes at the rising edge of the latch clock and d3 at its falling edge, 125 ps apart, and every c2 edge follows a rising edge of qclk. The shared c2 edge falls 61 to 77 ps after the d4 edge, which leaves the rest, 41 to 61 ps, before the d3 edge.

## Fix

clock_retimer is a flop on the falling edge of qclk that samples c2 and drives the L3 branch's first stage with the inverse, c2_l3. That stage now samples 128 to 149 ps after c2 (l3_clock_shift_ps), at the same distance from its own data edge as the L4 stage from its own. The inverse is used so that the first stage's rising edge comes about 110 ps before that of c2, and its even output carries the same bit as before. The words match the sent PRBS under the same alignment (21) with no bit error in every run before and after the change, except at the small-passives crossing (below). The L3 second stage keeps at least 137 ps of hold (from 256 ps), because its inputs now change 125 ps earlier against c1. The retimer adds about 15 uA at tt (wire = 1) to the chain's supply.

## Results

Figures from `benches/demux_timing.py --corner C --wire W [--at ...]` (transistors, schematic, 1 ps steps), before with `--shared-clock`. Crossings: ss_small is ss with `--at rscale=0.8 --at cscale=0.8`, ff_large is ff with 1.2, ss_cold is ss with `--at temp=0`, ff_hot is ff with `--at vdd=0.665 --at temp=100`.

| Run | Wire | L4 first setup, hold (ps) | L3 first setup, hold before (ps) | L3 first setup, hold after (ps) | L3 second setup, hold after (ps) | CPU minutes |
|---|---|---|---|---|---|---|
| tt | 1 | 70.0, 177.5 | 194.6, 52.8 | 75.9, 170.5 | 347.0, 143.5 | 0.8 |
| tt | 2 | 71.0, 177.7 | 195.3, 51.7 | 85.2, 159.6 | 324.1, 164.7 | 0.8 |
| ss | 1 | 77.9, 168.5 | 202.0, 42.4 | 83.8, 158.1 | 333.3, 153.6 | 0.7 |
| ss | 2 | 77.7, 166.1 | 200.4, 41.3 | 96.0, 136.3 | 296.2, 187.3 | 0.7 |
| ff | 1 | 64.8, 180.8 | 189.4, 56.2 | 70.4, 175.5 | 355.5, 137.2 | 0.9 |
| ff | 2 | 64.9, 180.9 | 189.4, 56.2 | 75.9, 169.1 | 341.8, 149.8 | 0.8 |
| ff_large | 1 | 61.8, 184.5 | 186.4, 59.9 | 70.1, 175.9 | 348.6, 143.5 | 0.9 |
| ff_large | 2 | 61.2, 185.7 | 185.7, 60.8 | 77.5, 167.4 | 328.1, 162.4 | 0.7 |
| ss_cold | 1 | 74.7, 172.5 | 199.0, 46.8 | 81.9, 162.4 | 334.4, 153.7 | 0.8 |
| ss_cold | 2 | 75.2, 170.9 | 198.2, 45.0 | 94.5, 143.4 | 298.3, 186.9 | 0.7 |
| ff_hot | 1 | 70.2, 176.0 | 194.7, 51.4 | 74.2, 171.8 | 353.4, 137.8 | 0.7 |
| ff_hot | 2 | 70.9, 176.2 | 195.3, 51.0 | 80.5, 164.5 | 337.4, 152.5 | 0.7 |

The L4 columns are from the runs after the change, and the runs before agree within 1 ps. The L4 second stage keeps at least 197 ps and the word stage 317 ps on both sides. The tightest margin is now the L4 first stage's setup at ff with rscale and cscale 1.2 (61.2 ps), which the retimer does not move.

## Small-passives crossing

At ss with rscale and cscale 0.8 the L3 and L4 latch outputs cross zero at both edges of the latch clock (d3p - d3n rises 3 ps after the latch clock rises and falls 3 ps before it falls), so each converter output changes at two phases a period and the first stages show 25 to 41 ps of hold on either branch, before and after the change. The shared clock gave 7 errors in 40 bits there, the retimed clock none. The cause is the CML swing, which falls to about 0.8 of its locked-corner level while the bias currents stay fixed (0.252 V of latch clock, 0.30 V of data a side), and it is left to the constant-swing bias. This row must be rerun on that bias.
