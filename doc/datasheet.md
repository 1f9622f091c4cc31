# cahringcdr datasheet

cahringcdr receives 8 Gb/s NRZ from the pads and delivers eight retimed bits (din[7:0]) at 1 Gb/s with the
500 MHz word clock clk_word. Figures marked transistors are from ngspice on the schematic (ASAP7 BSIM-CMG
models, ideal resistors and capacitors scaled by rscale and cscale, wire loads scaled by wire). Figures marked
model are from the Python model (model/) on the block simulations that the same bench made at that corner
(model/characterise.py). Each figure names the bench that made it. No analog block is drawn, and the logic's
layout is the OpenROAD flow's (flow bench). The CI run of 0b56f12 is the sign-off run of `bash .ci/run` on a
clean clone of commit 0b56f12, whose circuits and benches are those described here, and most sections give its
figures. Sections that cite the CI run of cba8139 give figures of circuits that have not changed since, apart from
the pump, whose unit current was re-centred after it. Figures from runs by hand say so and name their source.

## Lane

From the lane bench of the CI run of 0b56f12 (transistors): 32 preamble and 127 checked PRBS7 bits at 8 Gb/s
through the channel with both aggressors, loop closed, every block of the data path and the loop on transistors.
The 127 bits show that the lane works and prove no error rate. Energy is taken from the slice's supply over the
checked bits, clock buffers and the bias block included, the 20 µA bench reference excluded. The model's eye is
built by superposition of the characterised pulses for the same bits, victim and aggressors, and measured by the
same eye measurement (sim/measure.py).

| Figure | tt | ss | ff | ss, wire = 2 | ss, rscale and cscale 0.8 | Limit |
|---|---|---|---|---|---|---|
| bit errors / bits checked | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 | 0 / at least 127 |
| eye height at the CTLE output, mVppd, transistors | 385 | 391 | 296 | 391 | 229 | at least 70 at ss |
| eye width at the CTLE output, UI, transistors | 0.94 | 0.95 | 0.93 | 0.95 | 0.93 | at least 0.5 at ss |
| eye height, mVppd, model of the same bits | 381 | 394 | 296 | 394 | 228 | |
| eye width, UI, model of the same bits | 0.96 | 0.98 | 0.94 | 0.98 | 0.94 | |
| model against transistors, height / width, % | 0.8 / 2.2 | 0.7 / 2.3 | 0.1 / 1.3 | 0.7 / 2.3 | 0.3 / 1.6 | at most 20 / 20 |
| energy, pJ/bit | 1.53 | 1.16 | 2.07 | 1.16 | 1.51 | at most 3 at tt |
| CTLE code, band, icp | 3, 12, 4 | 3, 16, 5 | 3, 13, 2 | 3, 25, 5 | 3, 14, 5 | |
| vctrl tuned to 4 GHz, V | 0.346 | 0.334 | 0.363 | 0.336 | 0.328 | |

The CTLE code, the band and icp are the ones that the training code (training/training.c) chooses on the model
at the corner, from the block simulations of the same bench run. vctrl is found by bisection on the loaded VCO
bench to 4 GHz within 200 ppm at that band (benches/vco.py). The filter starts at the state that gives that
vctrl (benches/loop_filter.py), the ring from the levels of a running ring, and div_reset is released at
0.6 ns. A 1.5 ns pilot run with the transmitter idle gives the latch clock edges, and the transmitter starts
so that the middle of every bit at the latch inputs (the mean of the two crossings of an isolated pulse at the
limiting amplifier's output) falls on a clock edge. Every CTLE code keeps the model's eye open with the
aggressors at every corner, so the training's sweep keeps the middle of the run of clean codes, code 3.

![Eye at the CTLE output, ss, transistors](eye_ctle_ss.png) ![Eye of the same bits, ss, model](eye_model_ss.png)

Both eyes are from the ss run of the lane bench in the CI run of 0b56f12, the first from the transistor lane and
the second from the model's superposition of the same bits (benches/lane.py, measure.eye_plot).

![Eye at the CTLE output, tt, transistors](eye_ctle_tt.png)

The tt eye is from the tt run of the lane bench in the same CI run (transistors).

## Loop and acquisition

From the model bench of the CI run of 0b56f12 (model, on the block simulations that the bench made at the
corner): the closed-loop jitter transfer at the band, icp and vctrl that the training chose, with the detector and
pump gain measured on the ring's clock (pdcp.detector_gain), the local KVCO of that band and the filter fitted to
an AC run of loop_filter with its buffer. The lock time runs from reset to the checker's pass at the default CTLE
code 3, on the model's acquisition, whose detector wraps at half a UI and whose hand-off starts at the worst
residual that the frequency pump leaves. It is the worst over a sweep of 41 points with every band's frequency
scaled by the same factor, up to 1% either way, and the bench counts the points that do not lock
(lock_failures). The sweep time is the worst over the same points. Error rates and the jitter tolerance are
estimates that assume 1 ps rms of random jitter and 2 mV rms of noise at the CTLE output. The two agreement rows
compare the model's peak-distortion eye with a transistor run of the channel and front end on the eye's
worst-case pattern (benches/peak_run.py).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| jitter-transfer bandwidth, MHz | 6.56 | 6.57 | 7.00 | 3 to 8 |
| jitter peaking, dB | 1.22 | 1.06 | 1.53 | at most 2 |
| lock time, worst of the 41 points, µs | 17.0 | 17.0 | 16.2 | at most 20 |
| points of the sweep that do not lock | 0 | 0 | 0 | 0 |
| CTLE code sweep, worst of the 41 points, µs | 34.0 | 34.0 | 34.0 | reported |
| sinusoidal jitter tolerance at 10 MHz, UIpp, estimate | 0.63 | 0.64 | 0.59 | at least 0.3 (stretch) |
| eye-height loss to the aggressors, % | 12.7 | 8.9 | 16.4 | at most 25 (stretch) |
| Icp·R·KVCO from its nominal value, % | 1.1 | 4.4 | 3.3 | at most 15 |
| detector and pump gain over the ideal Icp/2π at the training's icp | 1.010 | 1.028 | 1.056 | 0.8 to 1.2 at tt |
| worst-case pattern's eye height, model against transistors, % | 3.1 | 1.8 | 2.0 | at most 20 |
| crosstalk term in that height, model against transistors, % | 10.9 | 13.7 | 1.5 | at most 20 |
| aggressors' share of that height on transistors, mV | 54.8 | 41.2 | 50.1 | |
| CTLE code, band, icp | 3, 12, 4 | 3, 16, 5 | 3, 13, 2 | |

The training's KVCO is the difference between one normal window at hold low and one at hold high, divided by the
hold span that the characterisation gives, which software writes to the hold_span register. In the lane bench's
training at tt the two windows read 540 and 605 counts on band 12 and the span was 147 mV, so one count moves
KVCO by about 1.5%. The icp codes step by an eighth of a 3.25 µA unit, so that the code nearest the nominal
product of 15 µA·GHz/V runs from code 7 at 2.55 GHz/V to code 0 at 4.34 GHz/V, and the chosen code can leave
Icp·R·KVCO up to 3.5 to 6% from nominal on top of the KVCO error and the corner's own I·R (about -3% at ss and +8%
at ff). The training's KVCO at every end of the box of supply and temperature lies between 2.96 and 3.67 GHz/V at
ss and ff with both wire loads, on codes 2 to 4, which leaves at least two codes on either side (vco rows
icp_spare_codes). Swept from 2.8 to 4.0 GHz/V on the corner files of tt, ss and ff, the product stays within
-6.4 and +13.9% and the bandwidth within 6.36 and 7.79 MHz (tests/test_icp_sweep.py, model). pdcp and the
sequencer's bench take their code from the training's own rule (training_icp_code), and pdcp feeds it the
training's own estimate on its ring (section Static phase error). The frequency pump
takes its rate from its own readings and ends within three double windows (doc/notes/frequency_pump_rate.md).
The detector gain ratio is the measured gain over Icp/(2π), the ideal Hogge detector's at transition density 1/2
with the pump's own unit current (model/loop.py detector_gain_ratio).

The characterisation takes the aggressors' pulses with the victim held at the worst-case pattern's decision level,
once at each rail, and averages the two, because the CTLE's pair is further steered at the victim's idle level and
passes less of them there. With the victim idle the crosstalk term was 27.9% below the transistors' at tt
(doc/notes/peak_distortion_agreement.md).

The lane bench at tt (transistors) also starts the lane with its data 0.3 UI early and late, beside its own run,
which serves as the run at the eye centre, at the training's icp. Over one pump rotation the filter's
differential voltage rose 0.316 mV for early data and fell 0.305 mV for late data, 1.035 mV per UI of offset.
The model predicts 1.210 mV per UI from the same bench's block runs, with the detector's charge placed at the
transitions of the bits sent, so the transistor loop gain is 14.4% below the model's, within the 20% that the
model's loop rows allow. The filter's capacitors are three times those of the first loop, so the offset is
0.3 UI rather than the first bench's 0.15.

![Bathtub at tt, model](bathtub_tt.png) ![Jitter transfer at tt, model](jitter_transfer_tt.png)

The bathtub and the jitter transfer are from the tt run of the model bench in the CI run of 0b56f12
(benches/model_bench.py, model on that run's block simulations). The training trace below was drawn by
training/plot_trace.py from the register trace and plant log of the training in the tt run of the lane bench in
the same CI run (model). That training locked at 15.7 µs, at the nominal band frequencies.

![Training on the model at tt](training_trace.png)

## Ports of the lane

| Port | Direction | Level | Function |
|---|---|---|---|
| rxp, rxn | in | 0.45 Vppd into 100 Ω, common mode 0.45 to 0.55 V | data from the pads |
| iref | in | 20 µA into the pin | bias reference |
| code0 to code2 | in | CMOS | CTLE code, peaking rises with the code |
| band0 to band4 | in | CMOS | VCO band, frequency rises with the code |
| icp0 to icp2 | in | CMOS | pump current, (8 + n)/8 of a 3.25 µA unit for code n, chosen by the training |
| hold0, hold1 | in | CMOS | 0 releases the filter; 1, 2, 3 hold vctrl at 0.38, 0.50, 0.61 of vdd |
| fup, fdn | in | CMOS | frequency pump up and down while enable is low |
| enable | in | CMOS | hands the pump to the phase detector |
| div_reset | in | CMOS, active high | holds the divider chain; released on each divider's own clock |
| din0 to din7 | out | CMOS | one 1 ns word of eight bits, din0 the earliest |
| clk_word | out | CMOS | 500 MHz word clock |
| vdd, vss | supply | 0.7 V ±5% | |

## Control window

vctrl is single-ended, and frequency rises with it. The filter's buffer puts vctrl at its reference plus the
filter's differential voltage, and the reference is half of vdd from a resistor divider, so the window is that
reference and 0.1 V either side, the span over which the pump keeps its compliance. The benches take the window
from an operating point of the drawn loop filter at the corner's supply, temperature and passives (vco.filter_window),
and the vco bench takes it again at each end of the drift box. The figures below are from the vco bench of the CI
run of cba8139 (transistors), and the crossing from its pump_cm bench.

| Point | vdd (V) | Window (V) |
|---|---|---|
| tt | 0.70 | 0.249 to 0.449 |
| ss | 0.665 | 0.231 to 0.431 |
| ff | 0.735 | 0.267 to 0.467 |
| ss, rscale and cscale 0.8 | 0.665 | 0.231 to 0.431 |

Doubled wire loads leave the window where it is. The pump keeps its headroom over the window with the feedback's
3 sigma offset (pump_cm bench), every band tunes at least 12.1% over it (vco bench, ss with doubled wire loads), and
the hold points at 0.38, 0.50 and 0.61 of vdd fall inside it at every corner (0.275, 0.349 and 0.422 V in the lane
bench's characterisation at tt).

## Blocks

| Block | Budget | Measured, tt | Bench |
|---|---|---|---|
| rx_term | 2 x 50 Ω, 150 fF a side | passive, 1 pF centre-tap decoupling | frontend.py ac |
| ctle | 8 codes, 2 to 10 dB at 4 GHz, 2.0 mA | 2.1 to 10.0 dB, 1.95 mA | frontend.py ac |
| la_stage | 6 dB, 8 GHz, 0.3 V swing, 1.5 mA | 6.9 dB, 28 GHz for two stages, 0.379 V, 1.52 mA | frontend.py ac, tran |
| hogge_latch | CK-to-Q and D-to-Q within 30 ps and 3 ps of each other, 0.8 mA | 5.2 and 6.1 ps, skew 0.97 ps, 0.423 V a side, 0.83 mA | hogge.py latch |
| hogge_xor | rise and fall within 1.5 ps, 0.8 mA | 3.19 ps, skew under 0.01 ps, 0.401 V a side, 0.81 mA | hogge.py xor |
| charge_pump | unit (8 + n)/8 of 3.25 µA at icp = n, I·R held over rscale, common mode held over transition density | 3.31 to 6.03 µA over codes 0 to 7, detector gain 1.010 of I/2π at the training's icp 4, common mode within 4.5 mV over densities 1/8 to 1 and the window | lane bench's characterisation (model/characterise.py), model bench detector_gain, pump_cm.py |
| loop_filter | R 867 Ω, C1 270 pF, C2 9 pF a side | fitted to its AC run: 867 Ω, 270.0 pF, 9.00 pF, buffer gain 0.989 with a pole at 25.4 MHz | lane bench's characterisation (model/characterise.py fit_filter) |
| vco (4 x vco_stage) | 3.6 to 4.4 GHz, steps ≤ 1.9%, tuning ≥ 2.5%, 4.0 mA | 3.24 to 5.55 GHz, steps 0.88 to 1.59%, tuning ≥ 14.7%, KVCO 3.08 GHz/V at band 12 over 0.25 to 0.45 V, 3.44 mA at band 16 and 0.35 V (by hand) | vco.py, the lane bench's characterisation, vco.py clocks |
| clock_buffer | 0.3 V swing, duty error < 2%, 3.5 mA | two stages, 0.445 V a side (0.406 at ss, 0.473 at ff), differential duty error under 0.01%, 0.005% on ckp about its own middle (0.064% at ss), 3.22 mA | vco.py clocks at the bands and control voltages of make blocks |
| clock_to_cmos | Q to CMOS at the top band at ss, 0.3 mA | 0.68 V at 4.97 GHz (ss, band 31, 0.45 V), duty error 0.53%, 0.086 mA at tt | vco.py clocks, by hand |
| cml_to_cmos | 4 Gb/s, duty error within 5% | 0.40%, 14.1 ps, 0.091 mA | hogge.py converter |
| divider (x3) | 4 GHz to 500 MHz, 1.5 mA for the chain | toggles at 6.0 GHz at ss and ff, above the top band at ff, 0.064 mA | divider_toggle.sp |
| demux_1to2 (x6), clock_retimer, clock_delay | 1.0 mA for all | 0.063 mA for the divider chain with the retimer and delay, 0.037 mA for the demultiplexers (tt, wire 1) | demux_timing.py |
| bias | 20 µA to each block at tt, the resistor-loaded CML stages' outputs as 0.43 vdd over 15 kΩ·rscale, 0.45 mA | 19.2 to 20.4 µA (constant swing) and 19.3 to 20.5 µA (fixed) over a pin at 0.25 to 0.45 V, 0.439 mA | frontend.py bias |

The pump's currents and common mode, the filter's fit, the ring's bands and KVCO and the divider's toggling are
from transistor runs of the CI run of cba8139, except the pump's currents, which are from the characterisation of
the lane bench at tt in the CI run of 0b56f12, and the detector gain ratio is the model bench's in that run. The ring's current is from `benches/vco.py --clocks 16,0.35` by hand on the present ring
(doc/notes/vco_drift.md). The other block figures are from runs by hand of the benches named (`make blocks`),
which the CI does not repeat. The clock buffer's and clock_to_cmos's figures were taken on the ring before its
tail was cut to 48 fins and its fixed capacitor to 200 fins, and have not been taken again.

## Margins with doubled wire loads

No analog block is drawn, so every block is also run with its wire loads doubled (wire = 2), which stands in for
the layout. `make margins` (benches/margins.py) runs the block benches at tt, ss and ff with wire = 1 and 2 and
the lane at tt and ff with wire = 2, and writes every figure with its bench and limit to doc/margins.md. The table
below gives the figures that bound the margins, from its run at 30dbfdc (transistors, 173.3 CPU minutes; every block figure as in its run at 26e8ddb). The
circuits are those of the present design. The lane at tt, ss, ff and ss with wire = 2, the VCO bands and the
static phase error with mismatch at all six points are the CI's (sections above).

| Figure | tt | ss | ff | tt, wire = 2 | ss, wire = 2 | ff, wire = 2 | Limit |
|---|---|---|---|---|---|---|---|
| latch CK-to-Q, ps | 5.15 | 5.96 | 3.36 | 5.89 | 7.01 | 3.87 | at most 30 |
| latch D-to-Q, ps | 6.12 | 7.17 | 5.28 | 6.72 | 8.05 | 5.67 | at most 30 |
| latch skew, CK-to-Q less D-to-Q, ps | -0.97 | -1.22 | -1.92 | -0.83 | -1.04 | -1.80 | within ±3 |
| XOR rise less fall, ps | -0.001 | -0.001 | -0.001 | -0.001 | -0.001 | -0.001 | within ±1.5 |
| XOR mean delay, ps | 3.19 | 3.90 | 2.55 | 3.92 | 4.97 | 3.02 | |
| error pulse at the eye centre, ps | 61.3 | 61.1 | 60.0 | 61.3 | 60.9 | 60.0 | |
| reference pulse at the eye centre, ps | 125.1 | 125.0 | 125.1 | 125.0 | 125.0 | 125.1 | |
| phase of zero net charge, no mismatch, UI | -0.010 | -0.011 | -0.020 | -0.010 | -0.013 | -0.020 | within ±0.1 |
| limiting amplifier swing, V a side | 0.379 | 0.349 | 0.404 | 0.378 | 0.349 | 0.403 | at least 0.3 |
| clock buffer swing, V a side | 0.444 | 0.405 | 0.473 | 0.444 | 0.404 | 0.473 | at least 0.3 |
| clock 20-80 % rise / fall at the latch pins, ps | 14.3 / 12.0 | 18.6 / 16.0 | 12.6 / 10.6 | 15.6 / 12.9 | 20.4 / 17.3 | 13.4 / 11.2 | |
| clock slope at its crossing, mV/ps | 46.1 | 32.4 | 56.0 | 43.4 | 30.0 | 53.6 | at least 15 |
| cml_to_cmos duty error, % | 0.40 | 0.23 | 0.53 | 0.47 | 0.32 | 0.59 | within ±5 |
| divider chain at 6.0 GHz, least swing, V | 0.711 | 0.672 | 0.751 | 0.706 | 0.668 | 0.744 | at least 0.6 |
| demultiplexer, least setup or hold, ps | 72.9 | 79.5 | 68.2 | 82.8 | 92.4 | 74.3 | at least 0 |
| din on clk_word, least setup or hold, ps | 443.9 | 404.0 | 466.3 | 396.4 | 317.1 | 439.4 | at least 0 |
| lane bit errors / bits checked | CI | CI | CI | 0 / 127 | CI | 0 / 127 | 0 / at least 127 |
| lane eye at the CTLE output, mVppd / UI | CI | CI | CI | 384.7 / 0.942 | CI | 296.3 / 0.928 | at least 70 / 0.5 |

The latch's skew, the XOR's balance and the detector's pulses move by at most 0.3 ps with the wire loads doubled,
and the phase of zero net charge by at most 0.003 UI. The doubled loads slow the latch by about 1 ps, the
converters by 2 to 3 ps and the demultiplexer's first stages by up to 21 ps of hold, and every stage keeps at
least 68 ps. The clock's slowest edge is 20.4 ps at ss with wire = 2, where its slope of 30 mV/ps is twice the
15 mV/ps at which the latch's skew leaves its budget (doc/notes/hogge-latch-clock-edge.md). The latch, XOR,
limiting amplifier and clock buffer draw more than their block budgets at tt and ff, and the top band's step at
ff is 1.96% against 1.9% (Not met, doc/notes/block_margins.md).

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
and clock buffer tails are sized to stay saturated at 1.25 times the tt current at 0.665 V. The clock buffer's
swings were taken on the ring before its tail was cut to 48 fins, and have not been taken again.

## VCO bands

From the vco bench of the CI run of ae66d4e (transistors): every band at both ends of the window that the drawn
filter gives at the corner, the ring loaded as in the lane with the two-stage clock buffer and biased from the
bias block. Each stage carries a control varactor of 576 fins and a fixed capacitor of 200 fins a side, and its
tail is 48 fins from the bias mirror with 8 slvt tracking fins whose gate is on vdd. KVCO is 3.08 GHz/V at
band 12 at tt over 0.25 to 0.45 V (the lane bench's characterisation in the same CI run), and the vco bench by
hand gave 2.95 and 3.60 GHz/V at the band nearest 4 GHz at ss and ff (doc/notes/vco_drift.md). The loop filter
and the training's nominal I·KVCO are scaled to match.

| Figure | tt | ss | ff | tt, wire = 2 | ss, wire = 2 | ff, wire = 2 | Limit |
|---|---|---|---|---|---|---|---|
| lowest band frequency, GHz | 3.243 | 3.179 | 3.119 | 3.076 | 2.956 | 3.010 | at most 3.6 |
| highest band frequency, GHz | 5.554 | 5.048 | 5.830 | 5.082 | 4.510 | 5.461 | at least 4.4 |
| widest span of 3.6 to 4.4 GHz that no band reaches, MHz | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| band step, % | 0.88 to 1.59 | 0.80 to 1.30 | 1.05 to 1.96 | 0.84 to 1.46 | 0.74 to 1.17 | 1.01 to 1.84 | at most 1.9, rising (budget) |
| least tuning over the window, % | 14.7 | 13.1 | 16.3 | 13.8 | 12.1 | 15.7 | at least 2.5 (budget) |
| middle of the window, V | 0.349 | 0.331 | 0.367 | 0.349 | 0.331 | 0.367 | |

The bands cover 3.6 to 4.4 GHz at every corner with both wire loads. The top band reaches 4.51 GHz at ss with
doubled wire loads, and at ff it stays at 5.83 GHz, below the 6.0 GHz at which the divider chain is benched. The
widest step, 1.96% at ff, is above the architecture's budget of 1.9%, which is not a locked row. The larger steps
came with the fixed capacitor's cut from 280 to 200 fins together with the tail's cut (doc/notes/band_step_ff.md).
A wider step widens the search's error, which the drift margins below include. The frequency detector rests on
the smallest step, 0.74% at ss with doubled wire loads, a quarter of which is above its 0.174% a count.

## Drift of a locked band

From the vco bench of the CI run of ae66d4e (transistors). At each end of the box of 0 and 100 °C and 0.665 and
0.735 V, at the corner's process, passives and wire load, the window is taken from the drawn filter at that end,
the band is the one that the search keeps for 4 GHz, and the target sits halfway to the next band's middle
frequency, the worst that the search leaves (past the top or bottom band, the search's edge tolerance of 35
counts). With the band held, the margin at another end is the frequency left between the lock and the end of that
end's window that the drift runs towards, negative when lock is lost.

| Margin, % | tt | ss | ff | tt, wire = 2 | ss, wire = 2 | ff, wire = 2 | Limit |
|---|---|---|---|---|---|---|---|
| 0 to 100 °C and back, at either supply end | 1.98 | 3.81 | 0.61 | 2.85 | 3.36 | 1.59 | at least 0 |
| 0.665 to 0.735 V and back, at either temperature end | 1.89 | 1.07 | 2.41 | 2.34 | 1.05 | 3.49 | at least 0 |
| any end of the box to any other | 0.91 | 1.07 | 0.19 | 1.43 | -0.41 | 0.97 | at least 0 |

A locked band holds the whole temperature range and the whole supply range at every corner and wire load, the
supply move by 1.05% or more and the temperature move by 0.61% or more (ff). The whole box holds everywhere except
at ss with doubled wire loads, where a lock at 0.735 V and 0 °C at the top of its search error loses the window at
0.665 V and 100 °C by 0.41%. The ring runs slower there on both counts, and the varactor flattens at the window's
top. The filter's divider moves the window by 0.5 V/V of supply, and the ring's tracking device is sized so that
its own supply push cancels most of that (doc/notes/vco_drift.md). A regulated ring supply would leave only the
temperature moves. It is estimated in that note and not built. In the CI run of a1a65ec, on the ring before its
present tail and with a fixed window of 0.25 to 0.45 V, the supply move missed at ss by 0.51% and no corner held
the box.

## Static phase error

From the pdcp bench of the CI run of 0b56f12 (transistors). hogge_pd is clocked by the ring and the clock buffer
as in the lane and driven through the limiting amplifier at the CTLE's output levels. The ring and the detector
carry the lane's loads: qclk clocks the first divider and the L3 retimer, and L3 and L4 drive the converters that
end the reference pulses (doc/notes/pdcp_lane_loads.md). The ring runs at the band that the training's search
keeps at the filter's middle hold, and the charge pump at the icp that the training's rule gives for the
training's own estimate of KVCO, the ring's frequency between the hold levels over their span in whole mV
(pdcp.ring_setup, pdcp.chosen_code). Eight fixed seeds of delvtrand at 10 mV sigma a device pair draw mismatch in the
latches, the XORs, the pump and the clock buffer's pairs, and each run covers one whole rotation (three clk_word
cycles). Transition density 1/2 runs at the low end, middle and high end of the window that the drawn filter
gives at the corner. Density 1/8 (runs of seven and nine) runs at the end where the drawn circuit's error is
larger, at its own common mode, and only at the corner's own wire load, because the route loads leave the pump's
and the filter's own terms alone.

The filter nodes are held at the closed-loop common mode, where the pump's common-mode charge vanishes, and at
each window end on the worse side of the feedback's 3 sigma offset (35.7 mV from its pairs, load mirror and
tails), with the feedback's pairs at the offset that balances them there. The released filter's leakage is in the
charge balance. The figure is the distance of the zero-charge phase from the eye centre, each run's phase taken
against its own clock edges: the worst seed, and the largest over the points of the mean's magnitude plus three
standard deviations of the seeds.

| Point | Worst seed | Mean plus 3 sigma | Worst at the middle | Worst at the ends | Worst at density 1/8 | icp | Common mode at densities 1/2 and 1/8 (V) | Limit |
|---|---|---|---|---|---|---|---|---|
| tt | 0.064 | 0.093 | 0.023 | 0.047 | 0.064 | 4 | 0.381, 0.384 | 0.1 |
| ss | 0.076 | 0.096 | 0.034 | 0.059 | 0.076 | 4 | 0.362, 0.365 | 0.1 |
| ff | 0.054 | 0.077 | 0.026 | 0.044 | 0.054 | 2 | 0.400, 0.403 | 0.1 |
| tt, wire = 2 | 0.058 | 0.077 | 0.035 | 0.058 | not run | 4 | 0.381 | 0.1 |
| ss, wire = 2 | 0.069 | 0.085 | 0.044 | 0.069 | not run | 5 | 0.362 | 0.1 |
| ff, wire = 2 | 0.065 | 0.083 | 0.028 | 0.065 | not run | 2 | 0.400 | 0.1 |
| ss, rscale and cscale 0.8 | 0.061 | 0.075 | 0.036 | 0.061 | 0.048 | 4 | 0.362, 0.365 | 0.1 |

Phase errors are in UI. The least margin is on the 3 sigma row at ss (0.0963 UI) and at tt (0.0926 UI). Before
pdcp took the training's KVCO estimate it judged KVCO between the window's ends, where the varactor flattens, and
ran a higher icp at some points; the CI run of ae66d4e gave 0.065 UI at tt and 0.092 UI at ss at 3 sigma, and at
ss with rscale and cscale 0.8 pdcp by hand gave 0.095 UI at icp 6 (on a copy of ae66d4e with the pump of 465b427).
At ss the training chose icp 5 in the lane, one code above pdcp's (signoff/pending, icp_rule_inputs). The pump's larger sources (design C, doc/notes/pump_common_mode.md) carry more current mismatch
at half their current density. With the first source sizes and an offset of 37.7 mV the same bench gave 0.048 and
0.074 UI at tt on a copy of commit c9143b2.

With the fixed 20 µA bias of the CML stages the crossing of ss with rscale and cscale 0.8 gave 0.44 UI, because
every swing fell to about two thirds of its locked-corner level (doc/notes/constant_swing_bias.md).

The longer sweep, 16 seeds at six points (`make pdcp-seeds`, doc/pdcp_seeds.md), was run at 5c42d9d on the first
ring and pump, and has not been run on the present ones.

## Filter common mode

From the pump_cm bench of the CI run of 0b56f12 (transistors). The pump runs at icp 5, the largest code that the
training chooses at the CI's lane points, driven by pulse trains at the XOR's own levels and output resistance
over the lane's 30 µm route, at transition densities 1/8, 1/4, 1/2 and 1, with the filter nodes held at each point
of the window that the drawn filter gives. The common mode is the level at which the common-mode sources match
the legs' sink. The feedback holds it at its reference, 0.545 of vdd from the pump's ladder, which the hold
ladder's middle tap shares. Each side's compliance is where its current has fallen by 2%, from a slow
differential ramp. Headroom is the least distance of either filter side from its compliance, with the feedback's
3 sigma offset (35.7 mV) added to the side that rises and taken from the side that falls.

Three closed runs then follow the acquisition. In the first (400 ns)
the filter is held at the middle code with enable low, the hold is released at 20 ns, the frequency pump gives
two fup and two fdn pulses of 4 ns, and enable rises at 60 ns, when the legs take the filter. The other two
(560 ns) start from the operating point with enable low and the filter at the low or the high hold, release it,
give one 200 ns pulse outward and hand off at 220 ns. Settling is timed from the hand-off until the common mode
stays within 2 mV of its final level (the mean of the last 60 ns), and the drift is its slope over those 60 ns.

| Figure | tt | ss | ff | ss, rscale and cscale 0.8 | Limit |
|---|---|---|---|---|---|
| spread, mV | 4.5 | 6.5 | 4.3 | 6.7 | at most 20 |
| largest distance from 0.545 of vdd, mV | 2.4 | 3.3 | 2.2 | 3.5 | at most 15 |
| compliance, V | 0.257 to 0.511 | 0.248 to 0.472 | 0.280 to 0.514 | 0.264 to 0.457 | |
| least headroom with the offset, mV | 33.2 | 16.1 | 24.6 | 5.1 | at least 0 |
| least headroom without the offset, mV | 68.9 | 51.8 | 60.3 | 40.8 | |
| settling after the hand-off from the window's middle, µs | 0.0043 | 0.0085 | 0.0031 | 0.0071 | at most 0.05 |
| settling after the hand-off from the low or high hold, µs | 0.059 | 0.028 | 0.023 | 0.081 | at most 0.05 at ss, rscale and cscale 0.8 (pending) |
| least headroom after the hand-off from either hold, mV | 44.5 | 31.3 | 28.2 | 17.5 | at least 0 at ss, rscale and cscale 0.8 |
| drift over the last 60 ns, mV/µs | 0.59 | 0.16 | 0.22 | 0.74 | at most 2 |
| closed loop against the held level, mV | 0.103 | 0.112 | 0.001 | 0.049 | at most 2 |

While enable is low the legs are off and nothing sinks from the filter, so its common mode waits where the hold
leaves it, about 7 mV above the reference at ss with rscale and cscale 0.8, and the legs take about 80 ns to bring
it within 2 mV after the hand-off, against the limit of 0.05 µs, which signoff/pending lists with three attempts
that were not adopted (doc/notes/pump_common_mode.md). The planted fault pump_cmfb_mirror_two_fins draws the feedback's
load mirror with 2 fins where its diode has 4, which raises the common mode, and the headroom at ss with rscale
and cscale 0.8 falls to -75.9 mV (pump_cm by hand at 8125791) (doc/notes/pump_common_mode.md).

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

The logic must meet timing at the highest clk_word that any band can give, the top band divided by eight, with
the half-cycle din paths, because the band search runs the sequencer and the frequency detector on clk_word. The
flow takes one period for both corners, 1.342 ns, set by the top band of 5.96 GHz at ff on the ring before its
present tail (745 MHz). The present top bands, 5.83 GHz at ff and 5.05 GHz at ss (vco bench of the CI run of
cba8139), give 1.372 and 1.585 ns, both longer than the period timed.

flow/run.sh takes the logic through the kit's OpenROAD flow on the asap7 platform, and benches/flow_bench.py
times the routed layout with its extracted parasitics at the slow and the fast library, one at a time, with a
derate of 0.95 early and 1.05 late on every cell and net delay (doc/notes/logic_flow.md). din is constrained to
change a quarter of the period plus 25 to 183 ps after each clk_word edge at the port, the window that the
demultiplexer bench measures at ff and ss (doc/notes/logic_flow.md), and its byte registers each get half a
cycle.

| Figure (flow bench of the CI run of ae66d4e, routed layout) | Slow library (SS, 0.63 V, 100 °C) | Fast library (FF, 0.77 V, 25 °C) | Limit |
|---|---|---|---|
| worst setup slack, ps | +94.4 | +198.3 | at least 0 |
| worst hold slack, ps | +45.2 | +17.5 | at least 0 |
| detailed-route violations | 0 | | 0 |
| derate read back from the timing run, % | 5 | | at least 5 |
| clk_word period read back from the timing run, ns | 1.342 | | at most 1.342 |
| instances without fill, cell area | 10134, 1310 µm² | | |

The flow bench prints no slack for din's own paths. A run of the same bench by hand (`signoff sim` on 07c581e with
the global routing of 6303890) gave din +215.9 ps of setup and +206.3 ps of hold at the slow library and +199.5 and
+268.1 ps at the fast one. The planted fault flow_ripple_adders, which leaves the platform's ripple-carry adders in
place, misses setup at the slow library by 363 ps in the same CI run.

![Routed logic, asap7](logic_layout.png)

The picture is drawn by flow/layout_png.py from the routed layout of the flow bench in the CI run of cba8139.

## Registers

The registers are 16 bits wide and are reached over a synchronous bus on clk_word, one word-clock cycle an
access. A read returns the register as it stood before the edge that sampled it, and a write takes effect at
that edge. The training code (training/training.c) reaches them only through the read, write and wait functions
of its host. The host runs it on the model's lane with model/logic.py, a cycle model of rtl/, and the logic
bench replays the register trace of that run on the RTL.

| Address | Register | Reset | Fields |
|---|---|---|---|
| 0x0 | control | 0x0000 | 0 soft_reset (self-clearing), 1 div_reset (self-clearing, stops clk_word for 4 reference cycles, ignored in a write of start, whose reset step pulses it), 2 start (acquisition by the sequencer, which also stops a running lock check), 3 manual, 5:4 hold (0 released, 1 low, 2 middle, 3 high), 6 enable, 7 fup, 8 fdn, 9 fd_start (self-clearing, refused while the sequencer runs), 11:10 fd_length (0 and 3: 180, 1: 45, 2: 360 reference cycles), 12 lock_check (self-clearing, refused while the sequencer runs, runs until lock, the rise of cal_fail, start or soft_reset) |
| 0x1 | ctle | 0x0003 | 2:0 CTLE code |
| 0x2 | band | 0x0010 | 4:0 VCO band |
| 0x3 | icp | 0x0004 | 2:0 pump current code |
| 0x4 | status | 0x0000 | 3:0 state, 4 locked, 5 cal_fail, 9:6 reason, 10 fd_busy, 11 fd_done (cleared by fd_start), 12 prbs_sync, 13 lock_busy, 14 refused (set when fd_start or lock_check is written while the sequencer runs or together with start, and the request is then ignored; cleared by soft_reset and by the next start; not writable) |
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
window is 0.174% of frequency, under a quarter of the smallest band step that the vco bench measures at any corner
(0.744%, ss with doubled wire loads, in the CI run of cba8139). A window reads the clk_word edges that it spans,
one more or one less by their phase, so a double window that reads exactly 1152 leaves at most 3.47 MHz at 4 GHz.
The lock detector runs normal windows until two in a row lie within two counts of target while the checker is in
sync with 512 error-free words. Acquisition runs these steps, each under its time-out, either from the training
code in manual mode or from the hardware sequencer (rtl/sequencer.sv), which a write of start with manual clear
sets off and which runs steps 1 to 6 with the same states and reason codes:

| State | Step | Time-out base (409.6 ns units) | What it does |
|---|---|---|---|
| 1 | reset | 2 | filter held at the middle for 32 words, during which div_reset stops clk_word for 4 reference cycles; the training code writes soft_reset first, which sets CTLE code 3 and the other defaults, while the sequencer leaves the registers as written |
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

## Not met

The items below stay open in signoff/pending, which `bash .ci/run` prints. drift_box_wire2 is a locked row,
which the sign-off reports as missed, and the others are the project's own. Figures are from the
CI run of 0b56f12 unless the item names another source.

| Item | Best figure | Target | Reason |
|---|---|---|---|
| drift_box_wire2, vco_drift_window | -0.41% at ss with doubled wire loads (also in the CI run of 6cf0f12, -0.42% by hand) | at least 0 | A lock at 0.735 V and 0 °C at the top of its search error loses the window at 0.665 V and 100 °C, where the ring runs slower on both counts and the varactor flattens at the window's top. The temperature and supply moves hold everywhere, and so does the box at every other point (Drift of a locked band). A regulated ring supply is estimated in doc/notes/vco_drift.md with every attempt, and is not built. |
| ci_wall_time | 66 minutes on 8 cores for the CI run of 0b56f12 (51 for the specification's benches, 13 for five planted faults, 2 for set-up and tests) | at most 60 | The benches print 381 CPU minutes, which alone need 48 minutes of 8 cores, and the faults rerun four benches at seven points. pump_cm's runs from the window's ends at a 10 ps step with trapezoidal integration took it from 17 to 21 CPU minutes a point to 10 to 11 with the same figures (doc/notes/ci_wall_time.md). |
| pump_cm_settle_ends_small_passives | 0.081 µs from the low hold and 0.078 µs from the high one at ss with rscale and cscale 0.8 (pump_cm by hand at 8125791 and 5197d8f) | at most 0.05 µs | With the legs off nothing sinks from the filter, so its common mode waits where the hold leaves it, about 7 mV above the reference, and the legs take about 300 ns to pull it down. Three attempts were not adopted: idle sinks of half a unit a side settled in 0.0032 µs but raised pdcp's 3 sigma phase error at the crossing to 0.159 UI, the same sinks gated gave 0.114 UI, and both frequency sinks on while idle settled at once but their mismatch, which no swap cancels, would drift vctrl during the training's frequency reads. A hold ladder whose held common mode meets the reference settled in 0.0053 µs by hand and moves the window's ends (doc/notes/pump_common_mode.md). |
| crossed_front_end_budgets | CTLE 1.08 dB at code 0 at ss with rscale 0.8 (1.09 dB at ff, 0.665 V and 100 °C), 12.2 dB at code 7 at ff with rscale 1.2, limiting amplifier 0.31 V a side at ss with rscale 0.8 | the block budgets (2 to 10 dB for the CTLE) | The CML loads follow rscale, so low R costs gain and swing and high R adds peaking. No limit row is missed at the four crossings (doc/crossed_corners.md, `make crossed-corners` at 84580ee). |
| vco_band_step_ff | 1.96% at ff, 1.84% at ff with doubled wire loads | at most 1.9% (plan) | The ring's fixed capacitor went from 280 to 200 fins and its tail to 48 fins, so the band varactors are a larger share of its capacitance. Every band still tunes at least 15.6% over the window at ff, the frequency detector rests on the smallest step, and the drift margins carry the half step that the search can leave (doc/notes/band_step_ff.md). |
| block_current_budgets | latch 0.83 and 1.11 mA, XOR 0.81 and 1.08 mA, limiting amplifier 3.05 and 4.05 mA, clock buffer 3.22 and 4.28 mA, at tt and ff | 0.8, 0.8, 3.0 and 3.5 mA (Blocks) | Each CML stage's tail follows the constant-swing bias, vdd over 15 kΩ·rscale, so that its swing holds, and at ff every stage draws 1.33 times its tt current. The energy per bit stays within its limit at every corner (doc/notes/block_margins.md). |
| icp_rule_inputs | icp 4 in pdcp against 5 in the training's lane at ss and at ss with rscale and cscale 0.8 (2.955 and 2.992 GHz/V in pdcp, by hand at 0e3227a) | the training's code | pdcp takes the training's band search level and KVCO estimate, the ring's frequency between the hold levels over their span in whole mV, and agrees at tt, ff and ss with doubled wire loads. At ss both estimates lie within two frequency-detector counts (3.6% of KVCO) of the 4/5 boundary at 2.954 GHz/V, and a window reads a count more or less by the word clock's phase. pdcp gave 0.075 UI of 3 sigma phase error at icp 4 at the crossing and 0.095 UI at icp 6, on either side of 5. |
