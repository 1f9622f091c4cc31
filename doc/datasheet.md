# cahringcdr datasheet

cahringcdr receives 8 Gb/s NRZ from the pads and delivers eight retimed bits (din[7:0]) at 1 Gb/s with the
500 MHz word clock clk_word. Figures marked transistors are from ngspice on the schematic (ASAP7 BSIM-CMG
models, ideal resistors and capacitors scaled by rscale and cscale, wire loads scaled by wire). Figures marked
model are from the Python model (model/) on the block simulations that the same bench made at that corner
(model/characterise.py). Each figure names the bench that made it. No analog block is drawn, and the logic's
layout is the OpenROAD flow's (flow bench).

## Lane

From the lane bench of the sign-off run of `bash .ci/run` on a clean clone of commit af57e3a (transistors): 32 preamble and 127 checked PRBS7
bits at 8 Gb/s through the channel with both aggressors, loop closed, every block of the data path and the
loop on transistors. The 127 bits show that the lane works and prove no error rate. Energy is taken from the
slice's supply over the checked bits, clock buffers and the bias block included, the 20 µA bench reference
excluded. The model's eye is built by superposition of the characterised pulses for the same bits, victim and
aggressors, and measured by the same eye measurement (sim/measure.py).

| Figure | tt | ss | ff | ss, wire = 2 | ss, rscale and cscale 0.8 | Limit |
|---|---|---|---|---|---|---|
| bit errors / bits checked | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 | 0 / at least 127 |
| eye height at the CTLE output, mVppd, transistors | 385 | 391 | 296 | 391 | 229 | at least 70 at ss |
| eye width at the CTLE output, UI, transistors | 0.94 | 0.95 | 0.93 | 0.95 | 0.93 | at least 0.5 at ss |
| eye height, mVppd, model of the same bits | 381 | 388 | 298 | 388 | 229 | |
| eye width, UI, model of the same bits | 0.97 | 0.97 | 0.94 | 0.97 | 0.94 | |
| model against transistors, height / width, % | 1.1 / 2.4 | 0.9 / 2.2 | 0.5 / 1.6 | 0.9 / 2.2 | 0.2 / 1.8 | at most 20 / 20 |
| energy, pJ/bit | 1.56 | 1.18 | 2.13 | 1.19 | 1.53 | at most 3 at tt |
| CTLE code, band, icp | 3, 9, 3 | 3, 16, 5 | 3, 8, 2 | 3, 25, 5 | 3, 13, 6 | |

The CTLE code, the band and icp are the ones that the training code (training/training.c) chooses on the model
at the corner, from the block simulations of the same bench run. vctrl is found by bisection on the loaded VCO
bench to 4 GHz within 200 ppm at that band (benches/vco.py). The filter starts at the state that gives that
vctrl (benches/loop_filter.py), the ring from the levels of a running ring, and div_reset is released at
0.6 ns. A 1.5 ns pilot run with the transmitter idle gives the latch clock edges, and the transmitter starts
so that the middle of every bit at the latch inputs (the mean of the two crossings of an isolated pulse at the
limiting amplifier's output) falls on a clock edge. Every CTLE code keeps the model's eye open with the
aggressors at every corner, so the training's sweep keeps the middle of the run of clean codes, code 3.

![Eye at the CTLE output, ss, transistors](eye_ctle_ss.png) ![Eye of the same bits, ss, model](eye_model_ss.png)

Both eyes are from the ss run of the lane bench in the sign-off run, the first from the transistor lane and the
second from the model's superposition of the same bits (benches/lane.py, measure.eye_plot).

## Loop and acquisition

From the model bench (model, on the block simulations of the same bench run at the corner): the closed-loop jitter
transfer at the band, icp and vctrl that the training chose, with the detector and pump gain measured on the ring's
clock (pdcp.detector_gain), the local KVCO of that band and the filter fitted to an AC run of loop_filter with its
buffer. The lock time runs from reset to the checker's pass at the default CTLE code 3, on the model's acquisition,
whose detector wraps at half a UI and whose hand-off starts at the worst residual that the frequency pump leaves.
It is the worst over a sweep of 41 points with every band's frequency scaled by the same factor, up to 1% either
way, and the bench counts the points that do not lock (lock_failures). The sweep time is the worst over the same
points. Error rates and the jitter tolerance are estimates that assume 1 ps rms of random jitter and 2 mV rms of
noise at the CTLE output.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| jitter-transfer bandwidth, MHz | 5.75 | 6.50 | 6.58 | 3 to 8 |
| jitter peaking, dB | 1.31 | 1.06 | 1.58 | at most 2 |
| lock time, worst of the 41 points, µs | 15.9 | 16.9 | 17.2 | at most 20 |
| points of the sweep that do not lock | 0 | 0 | 0 | 0 |
| CTLE code sweep, worst of the 41 points, µs | 34.0 | 34.0 | 34.0 | reported |
| sinusoidal jitter tolerance at 10 MHz, UIpp, estimate | 0.66 | 0.64 | 0.60 | at least 0.3 (stretch) |
| eye-height loss to the aggressors, % | 9.9 | 8.6 | 13.4 | at most 25 (stretch) |
| Icp·R·KVCO from its nominal value, % | 9.0 | 2.0 | 3.0 | at most 15 |
| detector and pump gain over the ideal Icp/2π at the training's icp | 0.987 | 1.008 | 1.001 | 0.8 to 1.2 at tt |
| worst-case pattern's eye height, model against transistors, % | 6.4 | 1.5 | 6.7 | at most 20 |
| crosstalk term in that height, model against transistors, % | 28.1 | 10.1 | 18.9 | at most 20 |
| CTLE code, band, icp | 3, 9, 2 | 3, 16, 3 | 3, 8, 1 | |

The training's KVCO is a count difference between the hold levels over a 180-cycle window, about 57 counts at tt,
so one count moves it by about 1.8%, divided by the hold span that the characterisation gives (146, 133 and 157 mV
at tt, ss and ff), which software writes to the hold_span register. The icp codes step by an eighth of the unit, so
the chosen code can leave Icp·R·KVCO up to about 6% from nominal on top of the KVCO error. The loop's gain follows
the local slope at the locked control voltage, and at tt the slope over the hold span is 4.7% above it (2.69
against 2.57 GHz/V on band 9), so the training keeps icp 2 and leaves Icp·R·KVCO 9.0% from nominal, where icp 3
would leave 0.7% (model bench, `signoff sim signoff/cahringcdr.toml model --corner tt`). At ss and ff the same runs
give 2.0% and 3.0%, where the constant span of 0.161 V gave 13.6% and 13.4%. The frequency pump takes its rate from
its own readings and ends within three double windows (doc/notes/frequency_pump_rate.md). The detector gain ratio
is the measured gain over Icp/(2π), the ideal Hogge detector's at transition density 1/2 with the pump's own unit
current (model/loop.py detector_gain_ratio).

The lane bench at tt (transistors) also starts the lane with its data 0.3 UI early and late, beside its own run,
which serves as the run at the eye centre, at the training's icp. Over one pump rotation the filter's
differential voltage rose 0.334 mV for early data and fell 0.328 mV for late data, 1.10 mV per UI of offset.
The model predicts 1.29 mV per UI from the same bench's block runs, with the detector's charge placed at the
transitions of the bits sent, so the transistor loop gain is 14.3% below the model's, within the 20% that the
model's loop rows allow. The filter's capacitors are three times those of the first loop, so the offset is
0.3 UI rather than the first bench's 0.15.

![Bathtub at tt, model](bathtub_tt.png) ![Jitter transfer at tt, model](jitter_transfer_tt.png)

The bathtub and the jitter transfer are from the tt run of the model bench in the sign-off run of af57e3a
(benches/model_bench.py), and the training trace from the tt run of the lane bench (training/plot_trace.py).

![Training trace](training_trace.png)

## Ports of the lane

| Port | Direction | Level | Function |
|---|---|---|---|
| rxp, rxn | in | 0.45 Vppd into 100 Ω, common mode 0.45 to 0.55 V | data from the pads |
| iref | in | 20 µA into the pin | bias reference |
| code0 to code2 | in | CMOS | CTLE code, peaking rises with the code |
| band0 to band4 | in | CMOS | VCO band, frequency rises with the code |
| icp0 to icp2 | in | CMOS | pump current, (8 + n)/8 of a 4.3 µA unit for code n, chosen by the training |
| hold0, hold1 | in | CMOS | 0 releases the filter; 1, 2, 3 hold vctrl at 0.38, 0.50, 0.61 of vdd |
| fup, fdn | in | CMOS | frequency pump up and down while enable is low |
| enable | in | CMOS | hands the pump to the phase detector |
| div_reset | in | CMOS, active high | holds the divider chain; released on each divider's own clock |
| din0 to din7 | out | CMOS | one 1 ns word of eight bits, din0 the earliest |
| clk_word | out | CMOS | 500 MHz word clock |
| vdd, vss | supply | 0.7 V ±5% | |

## Control window

vctrl is single-ended and its window is 0.25 V to 0.45 V at every corner. Frequency rises with vctrl. The pump
stays balanced over the window (pdcp bench), every band tunes at least 9.2% over it (vco bench, ss with doubled wire loads), and the
hold points at 0.38, 0.50 and 0.61 of vdd fall inside it at every corner (0.264 to 0.443 V).

## Blocks

| Block | Budget | Measured, tt | Bench |
|---|---|---|---|
| rx_term | 2 x 50 Ω, 150 fF a side | passive, 1 pF centre-tap decoupling | frontend.py ac |
| ctle | 8 codes, 2 to 10 dB at 4 GHz, 2.0 mA | 2.1 to 10.0 dB, 1.95 mA | frontend.py ac |
| la_stage | 6 dB, 8 GHz, 0.3 V swing, 1.5 mA | 6.9 dB, 28 GHz for two stages, 0.379 V, 1.52 mA | frontend.py ac, tran |
| hogge_latch | CK-to-Q and D-to-Q within 30 ps and 3 ps of each other, 0.8 mA | 5.2 and 6.1 ps, skew 0.97 ps, 0.423 V a side, 0.83 mA | hogge.py latch |
| hogge_xor | rise and fall within 1.5 ps, 0.8 mA | 3.19 ps, skew under 0.01 ps, 0.401 V a side, 0.81 mA | hogge.py xor |
| charge_pump | unit (8 + n)/8 of 4.3 µA at icp = n, I·R held over rscale, common mode held over transition density | 4.33 to 7.67 µA over codes 0 to 7, detector gain 0.977 of I/2π at the training's icp 3, common mode within 5.4 mV over densities 1/8 to 1 | pdcp.py unit_currents, detector_gain, model/loop.py detector_gain_ratio, pump_cm.py |
| loop_filter | R 867 Ω, C1 270 pF, C2 9 pF a side | fitted to its AC run: 867 Ω, 270.0 pF, 9.00 pF, buffer gain 0.981 with a pole at 25.3 MHz | model/characterise.py fit_filter |
| vco (4 x vco_stage) | 3.6 to 4.4 GHz, steps ≤ 1.9%, tuning ≥ 2.5%, 4.0 mA | 3.39 to 5.55 GHz, 0.88 to 1.44%, ≥ 13.2%, KVCO 3.1 GHz/V at band 16, 3.85 mA at band 9 (by hand) | vco.py |
| clock_buffer | 0.3 V swing, duty error < 2%, 3.5 mA | two stages, 0.445 V a side (0.406 at ss, 0.473 at ff), differential duty error under 0.01%, 0.005% on ckp about its own middle (0.064% at ss), 3.22 mA | vco.py clocks at the bands and control voltages of make blocks |
| clock_to_cmos | Q to CMOS at the top band at ss, 0.3 mA | 0.68 V at 4.97 GHz (ss, band 31, 0.45 V), duty error 0.53%, 0.086 mA at tt | vco.py clocks, by hand |
| cml_to_cmos | 4 Gb/s, duty error within 5% | 0.40%, 14.1 ps, 0.091 mA | hogge.py converter |
| divider (x3) | 4 GHz to 500 MHz, 1.5 mA for the chain | toggles at 6.0 GHz at ss and ff, above the top band at ff, 0.064 mA | divider_toggle.sp |
| demux_1to2 (x6), clock_retimer, clock_delay | 1.0 mA for all | 0.063 mA for the divider chain with the retimer and delay, 0.037 mA for the demultiplexers (tt, wire 1) | demux_timing.py |
| bias | 20 µA to each block at tt, the resistor-loaded CML stages' outputs as 0.43 vdd over 15 kΩ·rscale, 0.45 mA | 19.2 to 20.4 µA (constant swing) and 19.3 to 20.5 µA (fixed) over a pin at 0.25 to 0.45 V, 0.439 mA | frontend.py bias |

## Bias and CML swings

The bias block takes the chip's 20 µA reference and gives 19 outputs. The ring's four stages, the pump, the filter
and the three converters mirror the reference itself. The resistor-loaded CML stages (ctle, both la_stage, the
four latches, both XORs and the clock buffer) mirror a constant-swing master instead, in which an amplifier forces
3/7 of vdd, from a ladder of the loads' kind, across a 15 kΩ·rscale replica, so that each stage's current follows
vdd/R and its swing I·R holds over the passives' spread. The converters' loads are PMOS mirrors, and their delay
moved by at most 0.3 ps between the two references (hogge.py converter), so they keep the fixed one.

| Point | vdd (V) | rscale | Constant-swing output (µA) | Latch (V) | XOR (V), steering | Limiting amplifier (V) | Clock buffer (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.70 | 1.0 | 20.1 | 0.423 | 0.401, 0.99 | 0.379 | 0.445 |
| ss | 0.665 | 1.2 | 15.9 | 0.390 | 0.355, 0.93 | 0.349 | 0.406 |
| ff | 0.735 | 0.8 | 26.7 | 0.446 | 0.428, 0.99 | 0.404 | 0.473 |
| ss, rscale and cscale 0.8 | 0.665 | 0.8 | 23.5 | 0.370 | 0.297, 0.85 | 0.308 | 0.372 |
| ff, rscale and cscale 1.2 | 0.735 | 1.2 | 17.9 | 0.450 | 0.451, 1.00 | 0.423 | 0.489 |

Swings are a side, from transistor runs by hand on the committed cells: the output current at a 0.30 V pin from
the frontend.py bias deck, the latch and XOR from hogge.py latch and xor (steering is the XOR's swing over its
supply current times its load), the limiting amplifier from frontend.py tran (code 3), and the clock buffer from
vco.py --clocks at the bands and control voltages of make blocks (the crossings at their process's band). With the
fixed reference the slow crossing gave 0.252 V of clock, 0.27 V of limiting amplifier and 0.227 V of XOR
(doc/notes/constant_swing_bias.md). The latch's clock pair and the XOR's lower pair are lvt, and the latch, XOR
and clock buffer tails are sized to stay saturated at 1.25 times the tt current at 0.665 V.

## VCO bands

From the vco bench of the sign-off run of af57e3a (transistors, every band at both ends of the window, the ring
loaded as in the lane with the two-stage clock buffer and biased from the bias block). Each stage carries a
control varactor of 576 fins and a fixed capacitor of 280 fins, so KVCO over the window is about 3.1 GHz/V at
band 16 at tt (2.3 at ss, 3.8 at ff, by hand), and the loop filter and the training's nominal I·KVCO are scaled
to match (doc/notes/vco_drift.md).

| Figure | tt | ss | ff | tt, wire = 2 | ss, wire = 2 | ff, wire = 2 | Limit |
|---|---|---|---|---|---|---|---|
| f_low_ghz | 3.387 | 3.288 | 3.315 | 3.220 | 3.064 | 3.206 | at most 3.6 |
| f_high_ghz | 5.550 | 4.988 | 5.909 | 5.116 | 4.491 | 5.572 | at least 4.4 |
| hole_mhz | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| band step, % | 0.88 to 1.44 | 0.80 to 1.20 | 0.99 to 1.74 | 0.84 to 1.33 | 0.74 to 1.08 | 0.96 to 1.64 | at most 1.9, rising |
| least tuning over the window, % | 13.2 | 10.7 | 15.9 | 12.5 | 9.9 | 15.3 | at least 2.5 |

The bands cover 3.6 to 4.4 GHz at every corner with both wire loads. The top band at ss with doubled wire loads
reaches 4.49 GHz since the fixed capacitor was cut from 401 to 280 fins (doc/notes/vco_drift.md).

## Drift of a locked band

From the same vco bench runs. At each end of the box of 0 and 100 °C and 0.665 and 0.735 V, at the corner's
process, the band is the one that the search keeps for 4 GHz, and the target sits halfway to the next band's
middle frequency, the worst that the search leaves (past the top or bottom band, the search's edge tolerance of
36 counts). With the band held, the margin at another end is the frequency left between the lock and the end of
the window that the drift runs towards, negative when lock is lost.

| Margin, % | tt | ss | ff | tt, wire = 2 | ss, wire = 2 | ff, wire = 2 | Limit |
|---|---|---|---|---|---|---|---|
| 0 to 100 °C and back, at either supply end | 2.03 | 2.56 | 0.61 | 2.39 | 2.13 | 0.81 | at least 0 |
| 0.665 to 0.735 V and back, at either temperature end | 1.50 | -0.39 | 2.12 | 1.35 | -0.11 | 1.85 | at least 0 |
| any end of the box to any other | -0.28 | -0.67 | -1.99 | -0.03 | -0.86 | -2.12 | at least 0 |

A locked band holds the whole temperature range at every corner. The supply range is held at tt and ff, and at
ss a lock at one supply end at the top of its search error loses the window at the other (0.39%, and 0.11% with
doubled wire loads). No corner holds both moves at once, which needs 4 to 5.4% of tuning above the window's
middle at low supply, where the varactor flattens. A regulated ring supply would remove the supply term; it is
not built. The ss figures were -0.51 and -0.85% in the CI run of a1a65ec. The ring is unchanged since, and the clock
buffer, whose first pair loads the ring, now takes its tail current from the constant-swing bias (0.83 of its
former current at ss); the cause of the move was not traced.

## Static phase error

From the pdcp bench of the sign-off run of af57e3a (transistors): hogge_pd clocked by the ring and the clock buffer as in
the lane, into the charge pump at the icp that the bench's measured KVCO selects (pdcp.chosen_code), 8 fixed
seeds of delvtrand at 10 mV sigma a device pair, one whole rotation cycle (three clk_word cycles), at vctrl of
0.25, 0.35 and 0.45 V. The filter nodes are held at the closed-loop common mode (where the pump's common-mode
charge vanishes), and at each window end on the worse side of its spread, which is the 3 sigma offset of the
common-mode feedback (37.7 mV from its pairs, load mirror and tails), with the feedback's pairs at the offset
that balances them at that level. The figure is the distance of the zero-charge phase from the eye centre, each run's
phase taken against its own clock edges: the worst seed, and the largest over the window points of the mean's
magnitude plus three standard deviations of the seeds.

| Corner | Worst of 8 seeds (UI) | Mean plus 3 sigma (UI) | Worst at the middle (UI) | icp | Common mode (V) | Spread (mV) | Limit |
|---|---|---|---|---|---|---|---|
| tt | 0.037 | 0.054 | 0.026 | 3 | 0.407 | 37.7 | 0.1 |
| ss | 0.050 | 0.065 | 0.032 | 4 | 0.387 | 37.7 | 0.1 |
| ff | 0.035 | 0.058 | 0.024 | 1 | 0.427 | 37.7 | 0.1 |
| tt, wire = 2 | 0.041 | 0.056 | 0.029 | 3 | 0.407 | 37.7 | 0.1 |
| ss, wire = 2 | 0.060 | 0.077 | 0.041 | 4 | 0.387 | 37.7 | 0.1 |
| ff, wire = 2 | 0.037 | 0.063 | 0.027 | 1 | 0.427 | 37.7 | 0.1 |
| ss, rscale and cscale 0.8 | 0.055 | 0.076 | 0.034 | 4 | 0.387 | 37.7 | 0.1 |

With the fixed 20 µA bias of the CML stages the crossing of ss with rscale and cscale 0.8 gave 0.44 UI, because
every swing fell to about two thirds of its locked-corner level (doc/notes/constant_swing_bias.md).

The longer sweep, 16 seeds at the same six points (`make pdcp-seeds`, doc/pdcp_seeds.md), was run at 5c42d9d on
the first ring and pump, and has not been run on the present ones.

## Filter common mode

From the pump_cm bench of the same sign-off run (transistors): the pump at icp 2 with its legs and common-mode
sources switched at transition densities 1/8 to 1, the filter nodes held at each window point, and the
common-mode level where the pump's common-mode current vanishes; then one closed-loop run of 160 ns on the
filter, released from the middle hold at density 1/2. Headroom is the distance of either filter side from the
level where the pump loses 2% of its current.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| common mode over densities and window points, V | 0.404 to 0.409 | 0.383 to 0.392 | 0.423 to 0.429 | |
| spread, mV | 5.4 | 8.7 | 6.0 | at most 20 |
| largest distance from 0.58 of vdd, mV | 3.1 | 5.9 | 3.1 | at most 15 |
| least headroom, mV | 15.6 | 9.8 | 0.4 | at least 0 |
| settling after the hold's release, µs | 0 | 0 | 0 | at most 0.05 |
| drift over the last 60 ns, mV/µs | 0.79 | 0.94 | 1.70 | at most 2 |
| closed loop against the held level, mV | 0.29 | 0.41 | 0.36 | at most 2 |

The feedback's amplifier holds the level, so the hold ladder and the feedback agree and nothing settles when the
hold is released. The feedback's own 3 sigma offset (37.7 mV) is not in these figures; pdcp carries it.

## Demultiplexer timing

From benches/demux_timing.py, run by hand on the committed circuits at each locked corner and at the four crossings of
doc/crossed_corners.md, with wire loads 1 and 2 (transistors). The bench drives the lane's own cells: the bias
block from the 20 µA reference, a quadrature 4 GHz clock at the ring's levels into clock_buffer and clock_to_cmos,
PRBS7 through a limiting amplifier stage into hogge_pd, both cml_to_cmos, the divider chain, clock_retimer,
clock_delay and both demux_1to4, with the route loads of lane.sp. Setup and hold (ps) are taken from each stage's
data edges to the sampling edge at its clock pin, and the words are compared with the PRBS7 sent.

d4 changes at the rising edge of the latch clock and d3 at the falling edge, 125 ps later. The L3 branch's first
stage takes c2_l3, the inverse of c2 sampled on the falling edge of qclk (clock_retimer), which follows c2 by 128
to 149 ps, and the L4 branch's first stage takes c2 through two inverters (clock_delay, 12 to 25 ps), so each
branch samples near the middle of its own bit. Both second stages take c1, and din is captured on clk_word.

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

Every stage keeps at least 66 ps of setup and hold at every point (the L3 first stage's setup at ff with rscale and
cscale 1.2). With both first stages on c2, as before the retiming, the L3 branch's first stage had 41 ps of hold at
ss with doubled wire loads (doc/notes/demux_retiming.md).

## Logic

The logic (rtl/, top cdr_logic) runs on clk_word, apart from the frequency detector's window, the watchdog's
tick and div_reset, which run on the 156.25 MHz reference. Each clock domain has its own reset synchroniser, and
every signal that crosses between them passes a two-flop synchroniser as a toggle or a level. din is captured on
both edges of clk_word, the falling edge's byte first, so word[0] is the earliest of the 16 bits.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_word | in | 1 | word clock from the divider chain, 500 MHz at 8 Gb/s |
| clk_ref | in | 1 | 156.25 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low |
| din | in | 8 | demultiplexer outputs, din[0] the earliest bit |
| bus_valid, bus_write | in | 1 | register access, sampled at a rising edge of clk_word |
| bus_address | in | 4 | register address |
| bus_wdata | in | 16 | write data |
| bus_rdata | out | 16 | read data, registered, valid after the edge that sampled the read |
| code | out | 3 | CTLE code |
| band | out | 5 | VCO band |
| icp | out | 3 | pump current code |
| hold | out | 2 | filter hold (0 released, 1 low, 2 middle, 3 high) |
| enable | out | 1 | phase detector drives the pump |
| fup, fdn | out | 1 | frequency pump up and down |
| div_reset | out | 1 | divider chain reset, from the reference domain |
| word | out | 16 | recovered word |
| prbs_word | out | 16 | PRBS7 generator output, in the same bit order |
| locked, cal_fail | out | 1 | copies of the status bits |

The logic must meet timing at the highest clk_word that any band can give, the top band divided by eight
(5.96 GHz at ff, so 745 MHz and 1.34 ns at the fast library, and 4.99 GHz at ss, so 624 MHz and 1.60 ns at the
slow library), with the half-cycle din paths, because the band search runs the sequencer and the frequency
detector on clk_word. The flow takes one period for both corners, so clk_word is 1.342 ns at both.

flow/run.sh takes the logic through the kit's OpenROAD flow on the asap7 platform, and benches/flow_bench.py
times the routed layout with its extracted parasitics at the slow and the fast library, one at a time, with a
derate of 0.95 early and 1.05 late on every cell and net delay (doc/notes/logic_flow.md). din is constrained to
change a quarter of the period plus 25 to 183 ps after each clk_word edge at the port, the window that the
demultiplexer bench measures at ff and ss (doc/notes/logic_flow.md), and its byte registers each get half a
cycle.

| Figure (flow bench by `signoff sim` on 07c581e with the global routing of 6303890, routed layout) | Slow library (SS, 0.63 V, 100 °C) | Fast library (FF, 0.77 V, 25 °C) | Limit |
|---|---|---|---|
| worst setup slack, ps | +77.5 | +199.5 | at least 0 |
| worst hold slack, ps | +53.0 | +21.5 | at least 0 |
| din's worst setup and hold slack, ps | +215.9, +206.3 | +199.5, +268.1 | |
| detailed-route violations | 0 | | 0 |
| derate read back from the timing run, % | 5 | | at least 5 |
| clk_word period read back from the timing run, ns | 1.342 | | at most 1.342 |
| instances without fill, cell area | 9873, 1276 µm² | | |

![Routed logic, asap7](logic_layout.png)

## Registers

The registers are 16 bits wide and are reached over a synchronous bus on clk_word, one word-clock cycle an
access. A read returns the register as it stood before the edge that sampled it, and a write takes effect at
that edge. The training code (training/training.c) reaches them only through the read, write and wait functions
of its host. The host runs it on the model's lane with model/logic.py, a cycle model of rtl/, and the logic
bench replays the register trace of that run on the RTL.

| Address | Register | Reset | Fields |
|---|---|---|---|
| 0x0 | control | 0x0000 | 0 soft_reset (self-clearing), 1 div_reset (self-clearing, stops clk_word for 4 reference cycles), 2 start (acquisition by the sequencer, which also stops a running lock check), 3 manual, 5:4 hold (0 released, 1 low, 2 middle, 3 high), 6 enable, 7 fup, 8 fdn, 9 fd_start (self-clearing), 11:10 fd_length (0 and 3: 180, 1: 45, 2: 360 reference cycles), 12 lock_check (self-clearing, runs until lock, a time-out, start or soft_reset) |
| 0x1 | ctle | 0x0003 | 2:0 CTLE code |
| 0x2 | band | 0x0010 | 4:0 VCO band |
| 0x3 | icp | 0x0004 | 2:0 pump current code |
| 0x4 | status | 0x0000 | 3:0 state, 4 locked, 5 cal_fail, 9:6 reason, 10 fd_busy, 11 fd_done (cleared by fd_start), 12 prbs_sync, 13 lock_busy |
| 0x5 | fd_count | 0x0000 | clk_word rising edges counted over the last window, valid two reference cycles after it ends |
| 0x6 | prbs_errors | 0x0000 | saturating bit-error count of the PRBS7 checker, cleared by any write |
| 0x7 | timeouts | 0x0008 | time-out scale: a step's limit is its base times 64 reference cycles times this value over 8 |
| 0x8 | target | 0x0240 | count of a normal window at the target rate (576 at 4 GHz) |
| 0x9 | hold_span | 0x00A1 | 9:0 characterised span from hold low to hold high in mV, over which the sequencer's kvco step takes KVCO (161 is the ladder's design span at 0.7 V) |

While manual is 0 the sequencer drives hold, enable, fup and fdn, and when it is idle the lane sees hold middle,
enable 0 and no frequency pump. state, cal_fail and reason can be written, and a write of state restarts that
step's time-out. The PRBS7 checker is self-synchronising. It counts an error at every bit that differs from the
xor of the bits seven and six before it, and at every bit that ends a run of seven zeros, which PRBS7 never
holds, so a line stuck at zero cannot pass for a clean one. It synchronises on an error-free word and loses sync
on a word with four or more errors. locked falls with sync.

## Acquisition

The frequency detector counts clk_word against the 156.25 MHz bench reference. A window of 180 reference cycles
(1.152 µs) reads exactly 576 at 4 GHz, a quarter window 144 and a double window 1152, so one count of a normal
window is 0.174% of frequency, a quarter of the smallest band step that the vco bench measures at any corner
(0.694%, ss with doubled wire loads). A window reads the clk_word edges that it spans, one more or one less by
their phase, so a double window that reads exactly 1152 leaves at most 3.47 MHz at 4 GHz. The lock detector runs
normal windows until two in a row lie within two counts of target while the checker is in sync with 512 error-free
words. Acquisition runs these steps, each under its time-out, either from the training code in manual mode or from
the hardware sequencer (rtl/sequencer.sv), which a write of start with manual clear sets off and which runs steps 1
to 6 with the same states and reason codes:

| State | Step | Time-out base (409.6 ns units) | What it does |
|---|---|---|---|
| 1 | reset | 2 | soft reset and div_reset, CTLE code 3 |
| 2 | band search | 20 | filter held at the middle, binary search over the bands with quarter windows for the first three steps, a sixth window where a neighbour lacks a full reading, a seventh at the band beyond a candidate that a quarter window put on the wrong side of the target, nearest band to the target count, ties to the lower band; the top or bottom band is given up only 35 counts beyond its reading, past any band's tuning |
| 3 | kvco | 8 | one window each at hold low and hold high, KVCO from the two counts over the hold span, and the icp code whose current times KVCO is nearest the nominal product |
| 4 | frequency pump | 56 | hold released, then fup or fdn pulses of up to 1024 words sized from the pump's own readings, each aimed 1.5 counts past the target, until a double window reads exactly twice the target count or two double readings of opposite sign bound it, where the pump ends at the regula falsi point between them; at most three double windows |
| 5 | pull-in | 4 | enable hands the pump to the phase detector, and the loop pulls in the residual under one count of a double window |
| 6 | lock check | 12 | two windows within two counts of the target and the PRBS7 checker in sync with 512 error-free words |
| 7 | ctle sweep | 256 | every code with the aggressors active, its error count over 2048 words, the code with the fewest errors in the widest run of such codes kept, ties to the lower code, and lock checked again |
| 8 | done | none | locked, with the phase detector driving the pump |
| 9 | failed | none | cal_fail set, with the reason below |

The CTLE sweep runs from the training code only. The frequency pump of the sequencer and of the training code
starts from the middle hold, or from hold high or low when the target lies past that hold's reading, and
releases the hold before the first pulse. The first pulse takes 32 words a double count of the starting reading's
error, and every later one the secant of the latest reading against the last one whose difference from it exceeds
their quantisation together, kept within a factor of 4 of the first rate. An end between two readings of opposite
sign leaves the same residual as an exact reading, because the error moves linearly with the pulse words. Each
step's time-out holds its own windows: three quarter and four normal windows in the band search, and three double
windows with four pulses of 1024 words in the frequency pump, so that reason 5 ends a pump that does not converge
before its time-out does. The sequencer takes its multiplications and divisions in a shift-add multiplier and a
restoring divider, one bit a cycle.

| Reason | Meaning |
|---|---|
| 0 | none |
| 1 | target above the top band |
| 2 | target below the bottom band |
| 3 | target outside the chosen band's reach: more than a quarter of the hold span beyond hold low or hold high, where the window ends |
| 4 | KVCO not positive |
| 5 | frequency pump ended without an exact reading or a bound of opposite readings within its three double windows, or moved the frequency the wrong way |
| 6 | no reference: the sequencer waited 8192 word-clock cycles for a window or the lock check without a landing, or the training code polled a window for 8192 words or the lock check for twice its time-out at 5 words a reference cycle (the watchdog ticks on clk_ref and cannot end these waits) |
| 8 + state | time-out of that step (9 reset to 15 ctle sweep) |
