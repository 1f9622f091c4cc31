# Drift of a locked band

## Design

The band search locks the ring at one supply and temperature, and the loop must then hold the band while the die warms or cools and the supply moves, with vctrl inside the pump's window, 0.1 V either side of the filter buffer's reference at half of vdd (0.25 to 0.45 V at 0.7 V). A band must therefore tune over the ring's drift with the filter's charge held plus the search error, which is up to half a band step either side of the band's frequency at the window's middle.

Each stage of the ring carries a control varactor of 576 fins a side, three times the first ring's 192, and the fixed capacitor was cut from 560 to 401 fins a side, and later to 280 (Cover with doubled wire loads, below). KVCO rises by about 2.8, so the loop filter is scaled by 3 (R down, C1 and C2 up), which keeps Icp·R·KVCO, the zero and the third pole where they were with the pump unchanged.

| Element | First ring | Now |
|---|---|---|
| Ntune_p, Ntune_n (vco_stage) | 192 fins | 576 fins |
| Nfix_p, Nfix_n (vco_stage) | 560 fins | 200 fins (401 before the cover was mended, 280 before the tail current was cut) |
| Rzero of each loop_filter_side (R) | 2.6 kOhm | 866.7 Ohm |
| Cintegral of each loop_filter_side (C1) | 90 pF | 270 pF |
| Cripple of each loop_filter_side (C2) | 3 pF | 9 pF |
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

These were single runs of band 31 at 0.45 V and band 0 at 0.25 V on a copy of vco_stage (benches/vco.py simulate(), transistors, schematic). 280 fins leave 2.2% above 4.4 GHz at ss with doubled wire loads and 7% below 3.6 GHz at ff. The top band's clk_word rises to 745 MHz at ff and 624 MHz at ss, which the logic's flow must meet. The fixed capacitor was later cut to 200 fins together with the tail current (Supply push and the buffer's reference).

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

The vco bench measures the margins at every corner, at the corner's process, rscale, cscale and wire, at the four ends of the box of 0 and 100 C and 0.665 and 0.735 V. At each end the band is the one nearest 4 GHz at the window's middle, and the target is put halfway to the next band's frequency above or below, the worst that the search leaves. With the band held, the margin at another end is the frequency left between the lock and the window's end that the drift runs towards, in percent of the locked frequency, and it is negative when the lock is lost.

| Figure | Moves |
|---|---|
| drift_margin_temperature_pct | 0 to 100 C and back, at 0.665 V and at 0.735 V |
| drift_margin_supply_pct | 0.665 to 0.735 V and back, at 0 C and at 100 C |
| drift_margin_pct | from any end of the box to any other |

The window at each end is the one that the drawn filter gives there. The loop holds the filter's differential voltage, and vctrl is the buffer's reference plus that voltage, so the window is the reference and 0.1 V either side, the pump's compliance. The bench reads the reference from an operating point of loop_filter at that end's supply and temperature and at the corner's rscale and cscale, released, with outp and outn both at the pump's common mode (0.545 of vdd, 0.58 in the runs of this note) and its bias from the bias block's fixed output (vco.filter_window). The band sweep takes the window at the corner's own supply and temperature in the same way. With the reference at half of vdd the window moves by 35 mV over the box, which the margins now include. The rows up to the CI run of a1a65ec below took a fixed window of 0.25 to 0.45 V at every end and so left that term out.

Each end costs an operating point and two runs, one through about eleven bands at the window's middle for the search and one through the bands kept at any end at the window's ends, each case measured for 0.75 ns after 0.15 ns. An end whose nearest band is the outermost one measured gets further bands beyond it. The box adds about as much CPU time as the band sweep.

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

A regulated ring supply removes the supply term (2.0% at tt, 2.8% at ss and 1.7% at ff at a held vctrl), which leaves the temperature drift of 1.1 to 2.8%, and the present varactor holds that with at least 0.9% to spare. The tail-tracking device that now draws its gate from vdd (Supply push and the buffer's reference, below) is the bias that holds the ring against its supply in part.

## Supply push and the buffer's reference

The ring's tail takes a fixed current from the bias mirror (Ntail) and a share from a device that tracks Cox and temperature (Ntail_track), which the replica copies at one eighth. The tracking share is what holds the bands at ff and at 0 C, and it also raises the frequency with supply. The filter's buffer puts vctrl at its reference plus the held differential voltage, and the reference is half of vdd, so vctrl rises by 0.5 V/V of supply, about 2% of frequency over the box at ss (KVCO of 2.3 GHz/V at 4 GHz). The two add, and with the bench's window taken from the drawn filter the kept ring of the CI run of a1a65ec misses the supply move at ss by 1.51% in place of 0.51%, and its supply margin at ff falls from 2.05 to 0.17%.

### Buffer reference

A copy of the fixed bias current into a resistor follows neither supply nor temperature, but it follows rscale, and the locked corners carry rscale 1.2 at ss and 0.8 at ff. At ss it puts the window 70 mV higher, where the varactors flatten, and the top of the window sets every margin there. A drawn copy (5 uA from the filter's bias through an nmos sink and a pmos mirror into 70 kohm) put the middle at 0.39 to 0.43 V over the box at ss, because the mirror's drain voltages follow the supply, and the supply move at ss fell to -4.19%. A fixed window of 0.32 to 0.52 V, the ideal copy at rscale 1.2, gave -3.54%. The only other levels that do not follow vdd come from a threshold, and an nmos diode near 0.35 V also rises at ss (by about 30 mV) and falls by about 20 mV from 0 to 100 C. The buffer therefore keeps its divider, whose ratio rscale does not move, and the ring's tail is sized so that its own push at a held vctrl cancels most of the divider's.

### Tracking device

The tracking device had its gate at the swing reference (ref, 0.739 of vdd), where an lvt device has little gate drive, so that its current follows the supply strongly and falls with temperature only a little. With more gate drive the mobility sets the temperature term and the supply term falls, as a DC sweep of one fin shows (tt, vds 0.2 V, fall of the current from 0 to 100 C and rise for 10% of supply, each in percent of the current at 0 C, and the fall over the rise).

| Tracking device | Current at 0 C, uA a fin | Fall, 0 to 100 C | Rise, 10% of supply | Ratio |
|---|---|---|---|---|
| nmos_lvt, gate at ref | 18.8 | 7.1% | 21.0% | 0.34 |
| nmos_rvt, gate on vdd | 25.7 | 10.7% | 14.3% | 0.75 |
| nmos_lvt, gate on vdd | 29.5 | 10.4% | 10.0% | 1.05 |
| nmos_slvt, gate on vdd | 32.2 | 10.1% | 7.4% | 1.35 |

The ratio is about the same at ss and ff. Ntail_track is now 8 nmos_slvt fins with the gate on vdd, with Nreplica_track at one fin. It draws about 0.26 mA at tt, close to the 16 lvt fins at ref, with a fall of 26 uA from 0 to 100 C against their 21 uA and a supply term of about a third of theirs. Because the replica copies the tail at one eighth, both tail devices step in multiples of 8 fins.

With Ntail at 56 fins the temperature and supply moves held at every corner, but only by 0.04% for the supply move at ss with doubled wire loads, with the top band there 0.26% above 4.4 GHz, and the whole box missed at ss and ff. The margins are set by the top of the window, and the top grows with the varactors' share of the capacitance at 4 GHz, which a smaller tail current raises. Ntail is now 48 fins (Nreplica_tail 6), and the fixed capacitor is cut from 280 to 200 fins a side to put the top bands back.

| Figure (vco bench, transistors, schematic) | tt | ss | ff | tt, wire = 2 | ss, wire = 2 | ff, wire = 2 | Limit |
|---|---|---|---|---|---|---|---|
| f_low_ghz | 3.243 | 3.180 | 3.120 | 3.076 | 2.957 | 3.011 | at most 3.6 |
| f_high_ghz | 5.554 | 5.048 | 5.830 | 5.082 | 4.510 | 5.461 | at least 4.4, at ff at most 6.0 |
| hole_mhz | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| drift_margin_temperature_pct | +1.97 | +3.81 | +0.61 | +2.84 | +3.36 | +1.58 | at least 0 |
| drift_margin_supply_pct | +1.88 | +1.06 | +2.40 | +2.33 | +1.04 | +3.49 | at least 0 |
| drift_margin_pct | +0.89 | +1.06 | +0.19 | +1.42 | -0.42 | +0.97 | at least 0 (pending) |
| KVCO at the band nearest 4 GHz, GHz/V | | 2.95 | 3.60 | | 2.94 | | |

These are the kept sizes (8 slvt tracking fins on vdd, Ntail 48, 200 fixed fins, runs vco_C_wW_S8t48f200). The same tail with Ntail 56 and 280 fixed fins gave the figures below (runs vco_C_wW_S8 and box_C_S8).

| Figure, 8 slvt fins on vdd, Ntail 56, 280 fixed fins | tt | ss | ff | tt, wire = 2 | ss, wire = 2 | ff, wire = 2 |
|---|---|---|---|---|---|---|
| f_low_ghz | 3.280 | 3.197 | 3.156 | 3.119 | 2.981 | 3.051 |
| f_high_ghz | 5.387 | 4.897 | 5.609 | 4.966 | 4.412 | 5.287 |
| drift_margin_temperature_pct | +2.84 | +2.76 | +0.43 | +3.09 | +2.32 | +1.53 |
| drift_margin_supply_pct | +1.91 | +0.20 | +2.24 | +1.61 | +0.04 | +3.05 |
| drift_margin_pct | +1.00 | -0.15 | -0.26 | +1.03 | -1.69 | +0.62 |

With the kept sizes the temperature and supply moves hold at every corner and wire load, the supply moves by 1.04% or more and the temperature moves by 0.61% or more (ff). The whole box now holds everywhere except at ss with doubled wire loads, where it misses by 0.42%, against -0.72%, -1.45% and -2.01% at ss, ss with doubled wire loads and ff in the CI run of a1a65ec with the fixed window (-1.73% and -3.13% at ss on the filter's window, box_ss_P16 and box_ss_w2_P16). The miss is at the top of the window, where a lock at 0.735 V and 0 C loses the window at 0.665 V and 100 C, as the ring runs slower there on both counts. The margins towards the bottom of the window are 2% or more in every move. At band 16 and 0.35 V the ring draws 3.44 mA at tt (3.85 mA before) and 4.09 mA at ff, with the I to Q lag at 0.244 of a period (`benches/vco.py --clocks 16,0.35`, runs clocks_tt_final, clocks_ff_final and clocks_tt_before). KVCO at the band nearest 4 GHz rises to 3.60 GHz/V at ff, above the 3.49 GHz/V that the icp codes cover with the training's product of 15e3, and the model bench must be rerun on these sizes.

At the crossing of ss with rscale 0.8 and cscale 0.8 (ss_small_passives, run cross_ss_small_final), the window's middle stays at 0.332 V at 0.665 V, because the divider is a ratio, and the bands cover 3.243 to 5.217 GHz. The drift moves there, which crossed_corners does not judge, hold by +4.06% (temperature) and +1.21% (supply and the whole box). With Ntail 56 and 280 fixed fins (run cross_ss_small) the bands covered 3.259 to 5.049 GHz and the supply move missed by 0.37%.

### Tail and reference attempts

Every row is a copy of the repository with the sizes given (280 fixed fins unless named), on the vco bench (transistors, schematic), with the window from the filter at each end except where a fixed window is named. Run folders are under /work/runs/ring.

| Tracking device, Ntail (fins) | Reference | Corner | Temperature, % | Supply, % | Box, % | Top band, GHz | Run |
|---|---|---|---|---|---|---|---|
| 16 lvt at ref, 56 (kept before) | fixed window 0.32 to 0.52 V | ss | +0.37 | -3.54 | -3.54 | | box_ss42_A16t56 |
| 8 lvt at ref, 64 | fixed window 0.32 to 0.52 V | ss | +0.50 | -1.54 | -2.15 | | box_ss42_B8t64 |
| 8 lvt at ref, 72 | fixed window 0.32 to 0.52 V | ss | +0.29 | -2.18 | -2.18 | | box_ss42_C8t72 |
| 16 lvt at ref, 56 | fixed current into 70 kohm | ss | +1.37 | -4.19 | -4.26 | | box_ss_D16 |
| 16 lvt at ref, 56 | half of vdd | ss | +3.33 | -1.51 | -1.73 | | box_ss_P16 |
| 16 lvt at ref, 56 | half of vdd | ss, wire = 2 | +2.91 | -1.70 | -3.13 | | box_ss_w2_P16 |
| 16 lvt at ref, 56 | half of vdd | ff | +1.10 | +0.17 | -3.78 | | box_ff_P16 |
| 8 lvt at ref, 72 | half of vdd | ss | +3.12 | -0.27 | -0.27 | | box_ss_P8 |
| 8 lvt at ref, 72 | half of vdd | ff | -1.09 | +3.01 | -2.05 | | box_ff_P8 |
| none, 80 | half of vdd | ss | +2.36 | +1.55 | +1.55 | 4.985 | vco_ss_w1_P0 |
| none, 80 | half of vdd | ss, wire = 2 | +3.35 | +1.02 | +1.02 | 4.491 | vco_ss_w2_P0 |
| none, 80 | half of vdd | ff | -2.10 | +2.78 | -4.44 | 4.869 | vco_ff_w1_P0 |
| 8 slvt on vdd, 56 | half of vdd | every corner | see the second table above | | | | vco_C_wW_S8, box_ss_S8, box_ff_S8, box_tt_S8 |
| 8 slvt on vdd, 64 | half of vdd | ss, wire = 2 | +1.55 | -0.71 | -1.83 | 4.610 | vco_ss_w2_S8t64 |
| 8 slvt on vdd, 64 | half of vdd | ff | +1.13 | +2.36 | -0.23 | 5.949 | vco_ff_w1_S8t64 |
| 8 slvt on vdd, 48, 230 fixed fins | half of vdd | ss, wire = 2 | +3.30 | +0.06 | -0.21 | 4.383 | vco_ss_w2_S8t48f230 |
| 8 slvt on vdd, 48, 230 fixed fins | half of vdd | ff | +0.67 | +2.27 | +0.23 | 5.597 | vco_ff_w1_S8t48f230 |
| 8 slvt on vdd, 48, 200 fixed fins (kept) | half of vdd | every corner | see the first table above | | | | vco_C_wW_S8t48f200 |
| 8 slvt on vdd, 64 | 0.45 of vdd | ss | +3.34 | +0.25 | -0.49 | | box_ss_L45 |
| 8 slvt on vdd, 64 | 0.45 of vdd | ss, wire = 2 | +2.91 | +0.95 | -1.56 | 4.559 | vco_ss_w2_L45 |
| 8 slvt on vdd, 64 | 0.45 of vdd | ff | +1.28 | +3.11 | +0.95 | 5.820 | vco_ff_w1_L45 |

The first three rows stand in for the copied current at rscale 1.2 and the fifth is the drawn copy, whose window also moved with the supply. At ss the supply null lies between 0 and 8 lvt fins at ref, nearer 8, but ff then loses its temperature move, because the lvt device at ref gives too little cold current for its supply push. Without a tracking device ff runs about five bands (7%) slower at 0 C than at 100 C. The slvt device on vdd holds both. Ntail of 64 lifts the top band at ss with doubled wire loads to 4.61 GHz, but it puts 4 GHz on lower bands, which tune less above their middle, and the supply move at ss with doubled wire loads fell to -0.71%. A divider at 0.45 of vdd lowers the window by 35 mV and gains about 1% on the supply move at ss with doubled wire loads, but it leaves the window's middle at 0.30 V at 0.665 V, where the buffer no longer reaches 0.45 V, which the pdcp and pump_cm benches and the loop_filter bench take as the window's top, so it is not taken. With Ntail 48 and 230 fixed fins the box held at ff and nearly at ss with doubled wire loads, but the top band there reached only 4.383 GHz, which 200 fixed fins mend.

### Regulated ring supply

The remaining miss is the box's diagonal move at ss with doubled wire loads (-0.42%), the supply and temperature terms together, which a regulated ring supply would reduce to the temperature moves (+0.61% at ff and +1.5% or more elsewhere). The filter's divider would then have to hang from the regulated rail, or its 0.5 V/V would return with nothing in the ring to cancel it, and the tracking device would be sized for temperature alone. A pmos_lvt pass device at ss and 100 C carries 4.0 uA a fin with its gate at 0 V and 45 mV across it, so about 900 fins for the ring's 3 to 4 mA at a 0.62 V rail from 0.665 V, or 600 fins at 0.60 V, with an error amplifier that drives that gate and a decoupling capacitor on the rail. On the ring of the CI run, band 31 at ss reached only 4.56 GHz at 0.60 V (wire = 1), so the fixed capacitor would have to be cut again and the cover with doubled wire loads rerun, while the top band at ff, no longer at 0.735 V, falls. This is an estimate only, and it is not built.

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

The table below is the ring with 16 lvt tracking fins at ref on the fixed window. The figures of the present tail, on the filter's window, are in Supply push and the buffer's reference.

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
| tail and reference attempts, every corner | /work/runs/ring/NAME, each from a copy of the repository under /work/runs/ring/copies (A16t56, B8t64, C8t72 with WINDOW and MIDDLE set to 0.32 to 0.52 V, D16, P16, P8, P0, S8, S8t64, L45, S8t48f230, S8t48f200) |
| kept sizes and the tail with Ntail 56, ss with wire = 2 | `signoff sim signoff/cahringcdr.toml vco --corner ss --at wire=2` from the repository, which gave the copies' figures |
| ss at rscale 0.8 and cscale 0.8 (ss_small_passives) | /work/runs/ring/cross_ss_small (Ntail 56, 280 fixed fins) and cross_ss_small_final (kept sizes), benches/vco.py with the crossing's SIGNOFF_HEADER and SIGNOFF_ variables as crossed_corners sets them |
| tracking device and pass device sweeps | /work/runs/ring/ztc, DC sweeps of one fin |

Each ran `build/venv/bin/python benches/vco.py --corner C --out FOLDER` (with `--box FIRST,LAST` for the box alone and `--wire 2` for doubled wire loads), the earlier copies through SIGNOFF_NETLIST and the tail attempts from the copies' own circuits.
