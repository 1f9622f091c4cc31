# Lane loads on the detector bench's ring and latches

## Bench

benches/pdcp.py loads the ring and the detector as lane.sp does. qclk, from the clock converter on the ring's Q outputs, clocks the first divider (xdiv1) and the L3 retimer (xrt3), and the L3 and L4 outputs drive the converters that end the reference pulses (xc3 and xc4, on the bias block's outputs 17 and 18). The instances and the route capacitance on qclk, c2, c2_l3, d3 and d4 are those of lane.sp. Before, L3 and L4 carried route capacitance only, and qclk drove a 2-fin lvt inverter with 0.6 fF. The band and KVCO that the bench runs at still come from the vco bench's ring (pdcp.ring_setup), whose qclk drives that inverter unless its full_divider option is set.

The dividers are held in reset from the supply, and the retimer starts from the state that its held input gives. The divider's and the retimer's clock inputs and clock buffers switch with qclk as in the lane, so qclk sees the same gates. With c2 held low, the second and third dividers and the L4 delay would stand still, so they are left out, and so are the demultiplexers. Those blocks load c2, c1 and the converters' outputs, and none of them loads qclk.

## What failed

### A toggling divider stalls the time step

With the divider chain as in lane.sp and its reset released at 200 ps, the pilot run (tt, band 16, 4 ps maximum step) stopped with "timestep too small" at 1.062 ns, on an edge of the first divider's output. The first divider alone stopped at 1.54 ns, and the whole chain at a 3 ps maximum step at 3.44 ns. The reported step was 5e-24 s at 4 ps and 3.75e-24 s at 3 ps. trtol at 20 and 40, itl4 at 60, trap integration and 10 fF on iref each stopped at the same time or earlier. A 2.5 ps or 2 ps maximum step ran the 10 ns pilot through, at 45.6 and 59.3 CPU seconds against 18.0 s for the bench before the change. The cause was not found. The lane and benches/demux_timing.py run the dividers at a 1 ps maximum step.

The dividers are therefore held in reset. A 10 ns pilot then takes 23.3 CPU seconds at 4 ps.

### Operating point with the retimer

At tt with doubled wire loads, the run of seed 0 at the window's high end ended in NaN after gmin stepping, true gmin stepping and source stepping had failed (signoff sim of 614bceb). The same deck found its operating point with the retimer's latch nodes set by .ic (through source stepping) or with rshunt = 1e12 (through dynamic gmin stepping), and the bench now uses both. The shunt's 0.7 pA a node is under a millionth of the charges balanced.

## Results

Figures from `signoff sim signoff/cahringcdr.toml pdcp --corner tt` and `--corner ss --at wire=2` (transistors, schematic, 8 seeds), in UI against 0.1 UI. The tt run also gives the point at tt with the small passives. Before is c9143b2 and after is 772f8f6. The CPU minutes are the bench's own figure, on one machine, with other work beside it.

| Point | Worst, before | 3 sigma, before | CPU minutes, before | Worst, after | 3 sigma, after | CPU minutes, after |
|---|---|---|---|---|---|---|
| tt | 0.04775 | 0.07409 | 14.68 | 0.04773 | 0.07416 | 17.08 |
| tt, wire 2 | 0.04859 | 0.06492 | 10.95 | 0.04854 | 0.06486 | 13.37 |
| tt, rscale and cscale 0.8 | 0.02979 | 0.04787 | 14.91 | 0.02974 | 0.04785 | 16.94 |
| ss, wire 2 | 0.06761 | 0.08204 | 10.07 | 0.06760 | 0.08203 | 12.09 |
| ss, rscale and cscale 0.8, wire 2 | 0.06992 | 0.08503 | 10.35 | 0.06991 | 0.08501 | 12.25 |

The loads move no figure by more than 0.0001 UI. The common mode, the icp code, the leakage and the limiting amplifier's delay are unchanged at every point. The bench costs 17% more CPU time at tt and 19% more at ss with doubled wire loads.

The 16-seed sweep in doc/pdcp_seeds.md was run before the change and has not been run again.
