# Drift of a locked band

## Design

The band search locks the ring at one supply and temperature, and the loop must then hold the band while the die warms or cools and the supply moves, with vctrl inside the pump's window (0.25 to 0.45 V). A band must therefore tune over the ring's drift at a held vctrl plus the search error, which is up to half a band step either side of the band's frequency at the window's middle.

Each stage of the ring carries a control varactor of 576 fins a side, three times the first ring's 192, and the fixed capacitor was cut from 560 to 401 fins a side, and later to 280 (Cover with doubled wire loads, below). KVCO rises by about 2.8, so the loop filter is scaled by 3 (R down, C1 and C2 up), which keeps Icp·R·KVCO, the zero and the third pole where they were with the pump unchanged.

| Element | First ring | Now |
|---|---|---|
| Ntune_p, Ntune_n (vco_stage) | 192 fins | 576 fins |
| Nfix_p, Nfix_n (vco_stage) | 560 fins | 280 fins (401 before the cover was mended) |
| Rzero_p, Rzero_n (loop_filter, R) | 2.6 kOhm | 866.7 Ohm |
| Cintegral_p, Cintegral_n (C1) | 90 pF | 270 pF |
| Cripple_p, Cripple_n (C2) | 3 pF | 9 pF |
| hold ladder | 3.5 kOhm | 1.17 kOhm |
| hold pass gates, pmos and nmos | 24 and 12 fins | 72 and 36 fins |
| ladder switches, pmos and nmos | 32 and 16 fins | 96 and 48 fins |
| ring varactors on vctrl (loop_filter bench) | 60 fF | 180 fF |

The hold ladder and its switches scale with C1, so that a held C1 settles in the same time as before, and the ladder draws about 0.6 mA while the filter is held. The training's nominal product I·KVCO (training_nominal_product, host.NOMINAL_PRODUCT) must become 15e3 and its FILTER_CAPACITANCE_F 279e-12, and the model bench's DESIGN_R_OHM 866.7, because each of them follows the filter's scale. With the product at 15e3 the icp codes (4.3 to 8.06 uA) cover a KVCO of 1.86 to 3.49 GHz/V.

Removing 0.45 fixed fin for every added varactor fin would keep each band's frequency at the window's middle. The fixed capacitor was cut a little less than that, because the wider tuning raised the top band at ff to 5.26 GHz, above the 5.2 GHz at which the divider chain is benched.

## Cover with doubled wire loads

With 401 fixed fins the top band at ss with doubled wire loads reached only 4.056 GHz, which left 4.056 to 4.4 GHz uncovered (344 MHz), and 4 GHz lay at the top band's window end there. The band search then kept band 31 for a target up to its edge tolerance of 36 counts above it, and the vco bench's drift margin for temperature at that point fell to -3.45% in the CI run of 01d47b2. The fixed capacitor is now 280 fins a side, which lifts every band by about 11% and puts 4 GHz on an interior band at every corner. The divider chain is benched at 6.0 GHz instead of 5.2 GHz, above the top band at ff, and toggles there at ss and ff (`signoff sim signoff/cahringcdr.toml divider`, by hand).

| Fixed fins | Top band, ss with wire = 2, GHz | Top band, ff, GHz | Bottom band, ff, GHz |
|---|---|---|---|
| 401 | 4.056 | 5.183 | 3.117 |
| 350 | 4.230 | 5.484 | 3.219 |
| 300 | 4.416 | 5.816 | 3.330 |
| 280 (kept) | 4.495 | 5.961 | 3.357 |
| 250 | 4.619 | 6.191 | 3.455 |

These were single runs of band 31 at 0.45 V and band 0 at 0.25 V on a copy of vco_stage (benches/vco.py simulate(), transistors, schematic). 280 fins leave 2.2% above 4.4 GHz at ss with doubled wire loads and 7% below 3.6 GHz at ff. The top band's clk_word rises to 745 MHz at ff and 624 MHz at ss, which the logic's flow must meet.

## Loop

The model bench at tt (model on transistor block runs, build/a1/model_tt) fitted the filter at R = 866.7 Ohm, C1 = 270.0 pF and C2 = 9.0 pF, with the buffer's pole at 25.3 MHz under the 180 fF of varactors. Its training runs the C code, whose constants had not yet followed the filter's scale. The same characterisation was then trained by a copy of that code with the product at 15e3 and the capacitance at 279 pF (build/a1/model_patched.py).

| Figure (model bench, tt) | Training constants 5e3 and 93 pF | Constants scaled by 3 | First ring (datasheet) |
|---|---|---|---|
| icp | 0 | 3 | |
| icp_product_error_pct | 25.4 | 0.15 | |
| bandwidth_mhz | 4.56 | 6.32 | 6.68 |
| peaking_db | 1.49 | 1.25 | 1.21 |
| lock_us | 11.3 | 13.8 | |

With the old constants the training asks for a third of the current that the widest KVCO needs, takes the lowest code, and runs the loop 25% below its design gain. With the scaled constants the loop keeps its bandwidth and peaking within the icp code's step.

## Drift margins

The vco bench measures the margins at every corner, at the corner's process, rscale, cscale and wire, at the four ends of the box of 0 and 100 C and 0.665 and 0.735 V. At each end the band is the one nearest 4 GHz at 0.35 V, and the target is put halfway to the next band's frequency above or below, the worst that the search leaves. With the band held, the margin at another end is the frequency left between the lock and the window's end that the drift runs towards, in percent of the locked frequency, and it is negative when the lock is lost.

| Figure | Moves |
|---|---|
| drift_margin_temperature_pct | 0 to 100 C and back, at 0.665 V and at 0.735 V |
| drift_margin_supply_pct | 0.665 to 0.735 V and back, at 0 C and at 100 C |
| drift_margin_pct | from any end of the box to any other |

Each end costs two runs, one through about eleven bands at 0.35 V for the search and one through the bands kept at any end at 0.25 and 0.45 V, each case measured for 0.75 ns after 0.15 ns. An end whose nearest band is the outermost one measured gets further bands beyond it. The box adds about as much CPU time as the band sweep.

| Figure (vco bench, transistors, schematic) | tt, first ring | tt | ss | ff | tt, wire = 2 | ss, wire = 2 | ff, wire = 2 |
|---|---|---|---|---|---|---|---|
| drift_margin_temperature_pct, 401 fixed fins | -1.46 | +2.27 | +2.36 | +0.89 | +2.63 | +1.42 | +1.16 |
| drift_margin_supply_pct, 401 fixed fins | -3.43 | +1.25 | -0.01 | +2.14 | +0.97 | -0.77 | +1.63 |
| drift_margin_pct, 401 fixed fins | -5.28 | -0.28 | -0.55 | -0.73 | -0.24 | -1.72 | -2.12 |
| drift_margin_temperature_pct, 280 fixed fins | | +2.00 | +2.56 | +0.61 | +2.46 | +2.13 | +0.91 |
| drift_margin_supply_pct, 280 fixed fins | | +1.50 | -0.48 | +2.04 | +1.24 | -0.22 | +1.78 |
| drift_margin_pct, 280 fixed fins | | -0.83 | -0.80 | -2.04 | -0.14 | -0.98 | -2.11 |
| drift_margin_temperature_pct, 280 fixed fins, CI run of a1a65ec | | +2.00 | +2.64 | +0.58 | +2.36 | +2.21 | +0.88 |
| drift_margin_supply_pct, 280 fixed fins, CI run of a1a65ec | | +1.41 | -0.51 | +2.05 | +1.23 | -0.85 | +1.77 |
| drift_margin_pct, 280 fixed fins, CI run of a1a65ec | | -0.38 | -0.72 | -2.01 | -0.14 | -1.45 | -2.14 |

The rows of 401 fixed fins at ss with doubled wire loads took the search's old edge tolerance of 6 counts past the top band. The first rows of 280 fixed fins come from `signoff sim signoff/cahringcdr.toml vco` by hand at each corner, with `--at wire=1` and `--at wire=2` at ss, on the clock buffer's earlier loads (400 and 160 ohm), and the last three from the sign-off run of a1a65ec with the loads of 560 and 185 ohm, which load the ring a little more. The temperature and supply moves hold at tt and ff, and the supply move at ss misses by 0.51% (0.85% with doubled wire loads) in the sign-off run, a lock at one supply end at the top of its search error losing the window at the other. No corner holds the whole box, and the smaller fixed capacitor, with its larger band steps, widened the box's miss at tt and ff. The worst move at tt and ff runs from 0.735 V and 100 C to 0.665 V and 0 C, and at ss, where the ring runs 1.2% slower hot, from 0.735 V and 0 C to 0.665 V and 100 C.

## What the box needs

The margins are set by the top of the window in every corner. The nmos varactor's gate sits on the ring's output and its channel on vctrl, so its capacitance flattens towards the top of the window as the channel is lost, and more so at low supply and at ss. At 0.665 V and 0 C a band tunes from about 8% below its middle frequency to only 3.5 to 4.8% above it, while every margin towards the bottom of the window is 3.7% or more.

| At a held vctrl of 0.35 V, from 0.665 V and 0 C to | tt | ss | ff |
|---|---|---|---|
| 0.665 V, 100 C | +1.1% | -1.2% | +2.8% |
| 0.735 V, 0 C | +2.0% | +2.8% | +1.7% |
| 0.735 V, 100 C | +3.4% | +2.1% | +4.7% |
| tuning above the middle at 0.665 V, 0 C | 3.8 to 4.0% | 3.5 to 3.6% | 4.5 to 4.8% |

Holding the box takes a top of the diagonal drift plus half a band step, about 4.0% at tt, 4.3% at ss (from 0.735 V and 0 C to 0.665 V and 100 C) and 5.4% at ff. The top grows more slowly than the varactor, and tripling the varactor roughly doubled it at tt. From 576 to 600 fins the box margin rose by 0.22% at ss and 0.39% at ff, so a varactor of about 640 fins might hold the box at the three corners, with KVCO about 3.3 times the first ring's (extrapolated, not run). The top bands already stand at the limits that bound this, 5.183 GHz at ff against the divider's 5.2 GHz and 4.056 GHz at ss with doubled wire loads, and every further varactor fin widens the ratio between them by about 0.008% however the fixed capacitor is set, so such a ring must give up one of the two.

A regulated ring supply removes the supply term (2.0% at tt, 2.8% at ss and 1.7% at ff), which leaves the temperature drift of 1.1 to 2.8%, and the present varactor holds that with at least 0.9% to spare. A bias that holds the ring's frequency against its supply would act the same way. Neither is built.

## Attempts

Each attempt is a copy of vco_stage with the sizes below, on the vco bench's box (transistors, schematic).

| Varactor, fixed capacitor (fins) | Corner | Temperature, % | Supply, % | Box, % | Top band, GHz |
|---|---|---|---|---|---|
| 192, 560 (first ring) | tt | -1.46 | -3.43 | -5.28 | 4.844 |
| 384, 440 | tt | +0.30 | -1.05 | -3.09 | |
| 576, 387 | tt | +2.25 | +1.42 | -0.04 | 4.982 |
| 576, 387 | ss | | | | 4.514 |
| 576, 387 | ff | +0.83 | +2.18 | -0.74 | 5.262 |
| 576, 401 (kept) | tt, ss, ff | see above | | | 4.914, 4.458, 5.183 |
| 600, 390 | ss | +2.47 | +0.26 | -0.33 | |
| 600, 392 | ff | +1.15 | +2.49 | -0.34 | 5.187 |
| 600, 392 | tt | +2.50 | +1.54 | +0.05 | 4.914 |
| 600, 392 | ss | +2.46 | -0.33 | -0.88 | 4.454 |
| 600, 392 | ss, wire = 2 | | | | 4.053 |

The 384-fin attempt cut the fixed capacitor too far, and the bands moved up by about three steps. The 576-fin ring with 387 fixed fins nearly held the box at tt, but its top band at ff ran above 5.2 GHz. Near the kept sizes, one more varactor fin lowers the top band by about 0.033% at ff and 0.041% at ss, and one more fixed fin by 0.107% at ff and 0.089% at ss. A 600-fin varactor gives the supply move at ss +0.26% in hand, and with 392 fixed fins it keeps the top band at ff at 5.187 GHz, while the sizes above put the top band at ss with doubled wire loads about 0.2% lower. Run at every corner on a copy of the repository with those sizes, 600 and 392 fins hold the box at tt by 0.05%, but at ss the search keeps another band and the supply move misses by 0.33%, and the top band at ss with doubled wire loads falls to 4.053 GHz, so the ring keeps 576 and 401 fins.

## Band coverage

| Figure (vco bench, transistors, schematic, 280 fixed fins) | tt | ss | ff | tt, wire = 2 | ss, wire = 2 | ff, wire = 2 | Limit |
|---|---|---|---|---|---|---|---|
| f_low_ghz | 3.398 | 3.292 | 3.335 | 3.230 | 3.067 | 3.224 | at most 3.6 |
| f_high_ghz | 5.574 | 4.993 | 5.961 | 5.137 | 4.495 | 5.619 | at least 4.4 |
| hole_mhz | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| band step, % | 0.88 to 1.44 | 0.80 to 1.19 | 0.99 to 1.75 | 0.84 to 1.33 | 0.74 to 1.08 | 0.97 to 1.65 | |
| tuning over the window, % | 13.3 to 19.2 | 10.7 to 14.7 | 15.9 to 24.5 | 12.5 to 17.7 | 9.9 to 13.2 | 15.3 to 23.1 | |
| KVCO at band 16 over the window, GHz/V | 3.13 | 2.34 | 3.84 | 2.76 | 1.98 | 3.52 | |
| bands that reach 4 GHz | 4 to 17 | 11 to 22 | 3 to 16 | 10 to 22 | 20 to 31 | 7 to 20 | |

With 401 fixed fins the figures were f_high_ghz 4.914, 4.458, 5.183 and 4.056 GHz (tt, ss, ff and ss with doubled wire loads) and KVCO at band 16 2.57, 1.95, 3.12 and 1.67 GHz/V. KVCO at band 16 was 0.91, 0.70 and 1.08 GHz/V at tt, ss and ff in the first ring. The slowest band at ss with doubled wire loads ran at 2.86 GHz at 0.25 V with 401 fixed fins (3.07 GHz with 280), so the sweep measures each band for 1.2 ns, which holds three rising crossings down to 2.5 GHz.

## Runs

| Run | Folder |
|---|---|
| first ring, tt | build/a1/vco_tt_old, build/a1/box_tt_old |
| 384 and 440 fins, tt | build/a1/box_tt_t384 |
| 576 and 387 fins, tt, ss, ff | build/a1/vco_tt_t576, build/a1/vco_ss_t576, build/a1/vco_ff_t576 |
| kept ring, tt and ss | build/a1/vco_tt_base, build/a1/vco_ss_base |
| kept ring, ff and ss with wire = 2 | build/a1/vco_ff_t576f401, build/a1/vco_ss_wire2_t576f401 |
| 600 and 390 fins, ss | build/a1/box_ss_t600f390 |
| 600 and 392 fins, ff | build/a1/vco_ff_t600f392 |
| 600 and 392 fins, tt, ss, ff and ss with wire = 2 | a copy of the repository with those sizes, benches/vco.py at each point |
| 576 and 280 fins, every corner with wire = 1 and 2 | `signoff sim signoff/cahringcdr.toml vco --corner C` (ss with `--at wire=1` and `--at wire=2`), outside the repository's build folder |
| 280 to 401 fixed fins, band 31 and band 0 | a copy of the repository, one simulate() run of four cases at each point |

Each ran `build/venv/bin/python benches/vco.py --corner C --out FOLDER` (with `--box FIRST,LAST` for the box alone), the copies through SIGNOFF_NETLIST.
