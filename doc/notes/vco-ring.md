# VCO ring

## Spread over corners from the MOS capacitance

The first ring set its swing to 0.52 of vdd with a replica loop and took a fixed tail current from the bias mirror. It ran 6% fast at ss and 15% slow at ff against tt, at band 16 and the window's middle. The ASAP7 models give the ss devices a thicker oxide (1.25 nm EOT) and the ff devices a thinner one (0.75 nm), so the MOS band and fixed capacitance, which load each output, rise by about 13% at ff, while the bias current does not change. Part of the tail current (Ntail_track, about a third) is now drawn by a device whose gate sits at the swing reference, so that the tail current rises with Cox, supply and cold. The replica tail copies the same split. The spread at band 16 fell to -3% (ss) and -2% (ff), from the vco_stage ring alone, schematic. The tracking device has since moved its gate to vdd as 8 slvt fins, which keeps the Cox and cold terms at a third of the supply push (vco_drift.md).

## Swing set at the half-current point

The replica first ran at half the tail current and set the mid-swing level. The low level of the symmetric load then moved with temperature, and the ring ran 5% faster at 100 C than at 0 C. The replica now carries the full tail current through a fully-on pair device, and a resistive halving of its swing brings the sensed level into the amplifier's input range.

## Starting the ring

ngspice keeps a symmetric operating point symmetric, so a simulated ring that starts from its balanced point does not oscillate, although a kick of 30 aC starts it within 0.5 ns at ss and a real ring starts from noise. A deck of eight loaded rings with initial conditions on the ring failed its operating point at tt for bands 20 to 23 ("timestep too small", trouble at the control node), and a 20 ps current pulse across the I output started the rings instead. With one ring a deck, initial conditions on all eight ring nodes start the ring at full swing from t = 0, with no kick source. They are the levels of a running ring at a rising crossing of I (tt, band 16, 0.35 V), and benches/vco.py gives them as ring_state(), or as ring_nodes() under the flattened names of an instance.

| Node of the vco | Initial condition |
|---|---|
| ph4p (internal) | vdd - 0.350 V |
| ph4n (internal) | vdd - 0.080 V |
| ph2p (internal) | vdd - 0.353 V |
| ph2n (internal) | vdd - 0.058 V |
| ip (port) | vdd - 0.205 V |
| in (port) | vdd - 0.205 V |
| qp (port) | vdd - 0.396 V |
| qn (port) | vdd - 0.031 V |

Fewer nodes also start the ring, but the operating point then fails for a few decks ("singular matrix" at the varactors' internal nodes, then "timestep too small"). Over 164 decks of one loaded ring (every band at both window ends and 44 single cases with and without the whole divider, at tt, ss, ff and tt with doubled wire loads), the eight-node state failed none and ph4p and ph4n alone failed 5. The four internal nodes failed 2 of the 32 band decks. A deck that fed the ring, the clock buffer and the converter from separate supply sources failed the same way with the four-node state, so block currents are measured through 0 V ammeters from the one vdd source.

The ports carry the parent's net names once flattened (xlane.ip, not xlane.xvco.ip). ngspice ignores an .ic on a node that does not exist with no more than a warning, and the start then falls back to the less robust four-node state, so the lane should take its lines from ring_nodes("xlane.xvco").

## The vco bench

One ring a deck, loaded as in the lane (clock buffer into four latches, Q into clock_to_cmos and the divider's input inverter), holds vctrl and steps through eight neighbouring bands. The band bits switch through 1 kOhm with 10 ps edges, each band gets 0.25 ns to settle and is measured over the following 1.2 ns, and the time step is 2 ps. The measured span must hold three rising crossings of the slowest band, which runs at 2.86 GHz at ss with doubled wire loads since the control varactor was widened (doc/notes/vco_drift.md). With the first ring's 1.0 ns, the frequencies agreed within 0.003% with separate 2.5 ns runs of each band started by a kick, and a 1 ps step raised them by 0.02%. The bench then measures the drift margins over the supply and temperature box (doc/notes/vco_drift.md), which costs about as much as the band sweep.

| Figure (vco bench, transistors, schematic, 280 fixed fins) | tt | ss | ff | tt, wire = 2 | ss, wire = 2 | ff, wire = 2 | Limit |
|---|---|---|---|---|---|---|---|
| f_low_ghz | 3.398 | 3.292 | 3.335 | 3.230 | 3.067 | 3.224 | at most 3.6 |
| f_high_ghz | 5.574 | 4.993 | 5.961 | 5.137 | 4.495 | 5.619 | at least 4.4 |
| hole_mhz | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| band step, % | 0.88 to 1.44 | 0.80 to 1.19 | 0.99 to 1.75 | 0.84 to 1.33 | 0.74 to 1.08 | 0.97 to 1.65 | |
| tuning over the window, % | 13.3 to 19.2 | 10.7 to 14.7 | 15.9 to 24.5 | 12.5 to 17.7 | 9.9 to 13.2 | 15.3 to 23.1 | |
| KVCO at band 16 over the window, GHz/V | 3.13 | 2.34 | 3.84 | 2.76 | 1.98 | 3.52 | |
| bands that reach 4 GHz | 4 to 17 | 11 to 22 | 3 to 16 | 10 to 22 | 20 to 31 | 7 to 20 | |

The first ring (192 varactor fins, 560 fixed fins) gave f_high_ghz of 4.848, 4.532 and 4.963 GHz at tt, ss and ff, tuning of 3.98 to 5.52% at tt, and KVCO at band 16 of 0.91, 0.70 and 1.08 GHz/V. The rows of this table come from the runs of 280 fixed fins that doc/notes/vco_drift.md lists.

The lane takes its band from middle_band(), a binary search at 0.35 V as the sequencer makes it, and its control voltage from tune(), which runs the loaded ring with the whole first divider at the lane's 0.5 ps step and stops within 200 ppm. The table below comes from the first ring and has not been rerun on the wider varactor.

| Corner | Band | vctrl, V | Frequency, GHz | Runs (band search, tune) | CPU, s |
|---|---|---|---|---|---|
| tt | 16 | 0.333864 | 4.000041 | 5, 3 | 17 + 54 |
| ss | 20 | 0.340872 | 3.999971 | 5, 3 | 10 + 51 |

## Clocks around the ring

Measured by clocks() in benches/vco.py on the first ring (192 varactor fins) loaded with the whole first divider, 1 ps step, transistors, schematic. At tt and ss the band is the one that middle_band() finds for 4 GHz and the vctrl is the one that tune() returns. The top band at the top of the window at ss is the fastest clock that clock_to_cmos must convert.

| Figure | tt, band 16, 0.3339 V | ss, band 20, 0.3409 V | ss, band 31, 0.45 V | ff, band 20, 0.35 V |
|---|---|---|---|---|
| frequency, GHz | 4.000 | 4.000 | 4.533 | 4.177 |
| CK swing at the latch pins, single-ended, V | 0.342 | 0.313 | 0.313 | 0.313 |
| CK low level, V | 0.355 | 0.338 | 0.338 | 0.422 |
| CK duty error, differential, % | 0.00 | 0.00 | 0.00 | 0.00 |
| CK duty error, ckp about its own middle, % | 0.94 | 0.82 | 1.01 | 1.97 |
| I-to-Q lag, ps (fraction of the period) | 61.1 (0.244) | 60.8 (0.243) | 53.5 (0.242) | 58.7 (0.245) |
| qclk high and low, V | 0.714, -0.011 | 0.676, -0.007 | 0.676, -0.008 | 0.752, -0.014 |
| qclk duty error, % | 0.25 | -1.05 | -0.86 | 1.30 |
| ring supply, mA | 3.88 | 3.16 | 3.16 | 4.67 |
| clock buffer supply, mA | 2.73 | 2.23 | 2.23 | 2.97 |
| clock_to_cmos supply, mA | 0.087 | 0.074 | 0.076 | 0.096 |

The Q phase lags I by 0.244 of a period rather than a quarter, 1.4 ps short of 62.5 ps at 4 GHz. The two stages from Q back to I are the more heavily loaded ones, since I drives the clock buffer's 128-fin pair (against the converter's 8-fin pair on Q) and the crossed return carries 30 um of route against 10 um. The ring draws 4.67 mA at ff, above its 4.0 mA budget, because the tail-tracking device raises the tail current with Cox, supply and cold. With the tail of vco_drift.md it draws 4.09 mA there.

## Drift of a locked band

The first ring was locked at tt (band 16, 0.3339 V for 4 GHz), and supply and temperature then moved with the band held. The figures come from drift() in benches/vco.py at tt models, 2 ps step, transistors, schematic.

| vdd, V | Temperature, C | f at the locked vctrl, GHz | Change, % | vctrl for 4 GHz, V |
|---|---|---|---|---|
| 0.700 | 25 | 3.999 | 0 | 0.335 |
| 0.665 | 25 | 3.940 | -1.47 | 0.440 |
| 0.735 | 25 | 4.048 | +1.22 | 0.293 |
| 0.700 | 0 | 3.999 | +0.01 | 0.335 |
| 0.700 | 100 | 4.061 | +1.56 | 0.280 |
| 0.665 | 100 | 4.001 | +0.05 | 0.333 |
| 0.735 | 0 | 4.046 | +1.18 | 0.295 |

The supply pushes the ring at about 1.5 GHz/V, more than the first ring's KVCO, and a band of the first ring tuned about 2.3% either side of the window's middle, so a lock near the top of its search error ran out of the window when the supply dropped 5%. Over the whole box of 0.665 to 0.735 V and 0 to 100 C, with the worst search error, the first ring lost the lock by up to 1.46% for temperature, 3.43% for supply and 5.28% for both at tt. The control varactor now has 576 fins, which holds the temperature and supply moves at tt and ff and brings the supply move at ss to the window's end. The vco bench prints the margins at every corner, and doc/notes/vco_drift.md gives the design, the figures and what the whole box would need.
