# VCO ring

## Spread over corners from the MOS capacitance

The first ring set its swing to 0.52 of vdd with a replica loop and took a fixed tail current from the bias mirror. It ran 6% fast at ss and 15% slow at ff against tt, at band 16 and the window's middle. The ASAP7 models give the ss devices a thicker oxide (1.25 nm EOT) and the ff devices a thinner one (0.75 nm), so the MOS band and fixed capacitance, which load each output, rise by about 13% at ff, while the bias current does not change. Part of the tail current (Ntail_track, about a third) is now drawn by a device whose gate sits at the swing reference, so that the tail current rises with Cox, supply and cold. The replica tail copies the same split. The spread at band 16 fell to -3% (ss) and -2% (ff), from the vco_stage ring alone, schematic.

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

One ring a deck, loaded as in the lane (clock buffer into four latches, Q into clock_to_cmos and the divider's input inverter), holds vctrl and steps through eight neighbouring bands. The band bits switch through 1 kOhm with 10 ps edges, each band gets 0.25 ns to settle and is measured over the following 1.0 ns, and the time step is 2 ps. The measured span must hold three rising crossings of the slowest band (3.2 GHz with doubled wire loads), and 0.9 ns missed one at ss and ff. The frequencies agree within 0.003% with separate 2.5 ns runs of each band started by a kick, and a 1 ps step raises them by 0.02%. The bench costs 2.3 to 2.7 CPU minutes a corner, in eight runs, on a machine loaded to about 9 on 8 cores.

| Figure (vco bench, transistors, schematic) | tt | ss | ff | tt, wire = 2 | Limit |
|---|---|---|---|---|---|
| f_low_ghz | 3.361 | 3.302 | 3.259 | 3.198 | at most 3.6 |
| f_high_ghz | 4.848 | 4.532 | 4.963 | 4.517 | at least 4.4 |
| hole_mhz | 0 | 0 | 0 | 0 | 0 |
| band step, % | 0.87 to 1.25 | 0.78 to 1.06 | 0.98 to 1.47 | 0.83 to 1.17 | at most 1.9, rising |
| tuning over the window, % | 3.98 to 5.52 | 3.25 to 4.32 | 4.70 to 6.82 | 3.78 to 5.15 | at least 2.5 |
| KVCO at band 16, GHz/V | 0.91 | 0.70 | 1.08 | 0.81 | |
| bands that reach 4 GHz | 15 to 18 | 19 to 22 | 15 to 19 | 20 to 24 | |

The lane takes its band from middle_band(), a binary search at 0.35 V as the sequencer makes it, and its control voltage from tune(), which runs the loaded ring with the whole first divider at the lane's 0.5 ps step and stops within 200 ppm.

| Corner | Band | vctrl, V | Frequency, GHz | Runs (band search, tune) | CPU, s |
|---|---|---|---|---|---|
| tt | 16 | 0.333864 | 4.000041 | 5, 3 | 17 + 54 |
| ss | 20 | 0.340872 | 3.999971 | 5, 3 | 10 + 51 |

## Clocks around the ring

Measured by clocks() in benches/vco.py on one loaded ring with the whole first divider, 1 ps step, transistors, schematic. At tt and ss the band is the one that middle_band() finds for 4 GHz and the vctrl is the one that tune() returns. The top band at the top of the window at ss is the fastest clock that clock_to_cmos must convert.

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

The Q phase lags I by 0.244 of a period rather than a quarter, 1.4 ps short of 62.5 ps at 4 GHz. The two stages from Q back to I are the more heavily loaded ones, since I drives the clock buffer's 128-fin pair (against the converter's 8-fin pair on Q) and the crossed return carries 30 um of route against 10 um. The ring draws 4.67 mA at ff, above its 4.0 mA budget, because the tail-tracking device raises the tail current with Cox, supply and cold.

## Drift of a locked band

The band is locked at tt (band 16, 0.3339 V for 4 GHz), and supply and temperature then move with the band held. The figures come from drift() in benches/vco.py at tt models, 2 ps step, transistors, schematic.

| vdd, V | Temperature, C | f at the locked vctrl, GHz | Change, % | vctrl for 4 GHz, V |
|---|---|---|---|---|
| 0.700 | 25 | 3.999 | 0 | 0.335 |
| 0.665 | 25 | 3.940 | -1.47 | 0.440 |
| 0.735 | 25 | 4.048 | +1.22 | 0.293 |
| 0.700 | 0 | 3.999 | +0.01 | 0.335 |
| 0.700 | 100 | 4.061 | +1.56 | 0.280 |
| 0.665 | 100 | 4.001 | +0.05 | 0.333 |
| 0.735 | 0 | 4.046 | +1.18 | 0.295 |

The control voltage for 4 GHz is interpolated between the locked point and the window's ends. Every case stays inside the window, but a supply 5% low takes this locked point to 10 mV below the window's top, because the supply pushes the ring at about 1.5 GHz/V, more than its KVCO, and the tuning flattens towards the top of the window at low supply. The band search keeps the band nearest 4 GHz at 0.35 V, so a lock can sit up to half a band step (about 20 mV) above the middle. At tt every lock above about 0.341 V runs out of window for that 5% drop, which it misses by up to 0.7%. The drifts towards higher frequency (supply high, hot) leave at least 0.7% in hand at the bottom of the window for every lock.

The supply drop can be held at any locked point with a control varactor of 288 fins in place of 192 and the fixed capacitor cut from 560 to 500 fins to keep the bands where they are. Band 16 then tunes 7.1% over the window at tt (4.6% now), and 2.0% from the middle to the top at 0.665 V (1.4% now), which covers the half step and the 1.47% drop. KVCO rises to about 1.4 GHz/V at tt (0.91 now) and about 1.6 GHz/V at ff, and icp[2:0] would have to cover that 1.5 times wider KVCO with I·KVCO still within ±12%. A regulated ring supply would instead remove the largest term. Neither change is made here. These two figures come from a copy of vco_stage with the changed sizes on the vco bench at tt, transistors, schematic.
