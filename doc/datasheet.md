# cahringcdr datasheet

cahringcdr receives 8 Gb/s NRZ from the pads and delivers eight retimed bits (din[7:0]) at 1 Gb/s with the
500 MHz word clock clk_word. Every figure below is from ngspice on the schematic with transistors (ASAP7
BSIM-CMG models, ideal resistors and capacitors scaled by rscale and cscale, wire loads scaled by wire), and
names the bench that made it. No figure here comes from the model, which is not built yet, and no layout
exists.

## Lane

From the lane bench of a `signoff run signoff/cahringcdr.toml`: 32 preamble and 127 checked PRBS7 bits at
8 Gb/s through the channel with both aggressors, loop closed, every block of the data path and the loop on
transistors. The 127 bits show that the lane works and prove no error rate. Energy is taken from the slice's
supply over the checked bits, clock buffers and the bias block included, the 20 µA bench reference excluded.

| Figure | tt | ss | ff | ss, wire = 2 | Limit |
|---|---|---|---|---|---|
| bit errors / bits checked | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 | 0 / at least 127 |
| eye height at the CTLE output, mVppd | 379 | 405 | 304 | 405 | at least 70 at ss |
| eye width at the CTLE output, UI | 0.92 | 0.94 | 0.91 | 0.94 | at least 0.5 at ss |
| energy, pJ/bit | 1.50 | 1.22 | 1.77 | 1.23 | at most 3 at tt |
| CTLE code, band, vctrl (V) | 0, 16, 0.359 | 2, 22, 0.339 | 0, 16, 0.342 | 2, 31, 0.351 | |

The CTLE code is the one whose transistor pulse response (channel, rx_term, ctle, aggressors quiet) has the
largest peak-distortion eye at the CTLE output, ties to the lower code (benches/ctle_search.py). The band is
found by a binary search at vctrl = 0.35 V as the sequencer does it, and vctrl by bisection on the loaded VCO
bench to 4 GHz within 200 ppm (benches/vco.py). The filter starts at the state that gives that vctrl
(benches/loop_filter.py), the ring from the levels of a running ring, and div_reset is released at 0.6 ns. A
pilot run with the transmitter idle gives the latch clock edges, and the transmitter starts so that the middle
of every bit at the latch inputs (the mean of the two crossings of an isolated pulse at the limiting
amplifier's output) falls on a clock edge.

## Ports of the lane

| Port | Direction | Level | Function |
|---|---|---|---|
| rxp, rxn | in | 0.45 Vppd into 100 Ω, common mode 0.45 to 0.55 V | data from the pads |
| iref | in | 20 µA into the pin | bias reference |
| code0 to code2 | in | CMOS | CTLE code, peaking rises with the code |
| band0 to band4 | in | CMOS | VCO band, frequency rises with the code |
| icp0 to icp2 | in | CMOS | pump current, n/4 of the 10 µA unit (code 4 nominal) |
| hold0, hold1 | in | CMOS | 0 releases the filter; 1, 2, 3 hold vctrl at 0.38, 0.50, 0.61 of vdd |
| fup, fdn | in | CMOS | frequency pump up and down while enable is low |
| enable | in | CMOS | hands the pump to the phase detector |
| div_reset | in | CMOS, active high | holds the divider chain; released on each divider's own clock |
| din0 to din7 | out | CMOS | one 1 ns word of eight bits, din0 the earliest |
| clk_word | out | CMOS | 500 MHz word clock |
| vdd, vss | supply | 0.7 V ±5% | |

## Control window

vctrl is single-ended and its window is 0.25 V to 0.45 V at every corner. Frequency rises with vctrl. The pump
stays balanced over the window (pdcp bench), every band tunes at least 3.25% over it (vco bench), and the
hold points at 0.38, 0.50 and 0.61 of vdd fall inside it at every corner (0.264 to 0.443 V).

## Blocks

| Block | Budget | Measured, tt | Bench |
|---|---|---|---|
| rx_term | 2 x 50 Ω, 150 fF a side | passive, 1 pF centre-tap decoupling | frontend.py ac |
| ctle | 8 codes, 2 to 10 dB at 4 GHz, 2.0 mA | 2.1 to 10.0 dB, 1.95 mA | frontend.py ac |
| la_stage | 6 dB, 8 GHz, 0.3 V swing, 1.5 mA | 6.9 dB, 28 GHz for two stages, 0.378 V, 1.51 mA | frontend.py ac, tran |
| hogge_latch | CK-to-Q and D-to-Q within 30 ps and 3 ps of each other, 0.8 mA | 5.6 and 5.2 ps, skew 0.47 ps, 0.78 mA | hogge.py latch |
| hogge_xor | rise and fall within 1.5 ps, 0.8 mA | 3.13 ps, skew under 0.01 ps, 0.77 mA | hogge.py xor |
| charge_pump | 10 µA unit at icp = 4, 0.3 mA with its buffer | 9.81 µA, I·R 25.5 mV, 0.17 mA | pdcp.py |
| loop_filter | R 2.6 kΩ, C1 90 pF, C2 3 pF a side | as budgeted, buffer gain 0.89 to 1.00 | loop_filter.py |
| vco (4 x vco_stage) | 3.6 to 4.4 GHz, steps ≤ 1.9%, tuning ≥ 2.5%, 4.0 mA | 3.34 to 4.82 GHz, 0.87 to 1.25%, ≥ 3.98%, 3.88 mA | vco.py |
| clock_buffer | 0.3 V swing, duty error < 2%, 3.5 mA | 0.342 V, 0.94%, 2.73 mA | vco.py clocks |
| clock_to_cmos | Q to CMOS at the top band at ss, 0.3 mA | rail to rail at 4.53 GHz (ss), 0.087 mA | vco.py clocks |
| cml_to_cmos | 4 Gb/s, duty error within 5% | 0.42%, 14.5 ps, 0.095 mA | hogge.py converter |
| divider (x3) | 4 GHz to 500 MHz, 1.5 mA for the chain | toggles at 5.2 GHz at ss and ff, 0.064 mA | divider_toggle.sp |
| demux_1to2 (x6) | 1.0 mA for all six | 0.062 mA | demux_timing.py |
| bias | 20 µA to each block, 0.4 mA | 19.3 to 20.5 µA over a pin at 0.25 to 0.45 V, 0.400 mA | frontend.py bias |

## VCO bands

From the vco bench of the same sign-off run (every band at both ends of the window, the ring loaded as in the
lane and biased from the bias block).

| Figure | tt | ss | ff | tt, wire = 2 | ss, wire = 2 | ff, wire = 2 | Limit |
|---|---|---|---|---|---|---|---|
| f_low_ghz | 3.340 | 3.240 | 3.282 | 3.178 | 3.023 | 3.176 | at most 3.6 |
| f_high_ghz | 4.818 | 4.450 | 4.997 | 4.489 | 4.051 | 4.755 | at least 4.4 |
| hole_mhz | 0 | 0 | 0 | 0 | 349 | 0 | 0 |
| band step, % | 0.87 to 1.25 | 0.78 to 1.06 | 0.98 to 1.47 | 0.83 to 1.17 | 0.73 to 0.97 | 0.95 to 1.40 | at most 1.9, rising |
| least tuning over the window, % | 3.98 | 3.27 | 4.69 | 3.78 | 3.05 | 4.53 | at least 2.5 |

The top band misses 4.4 GHz at ss with doubled wire loads, and leaves 4.05 to 4.4 GHz uncovered there.

## Static phase error

From the pdcp bench: hogge_pd into the charge pump, 16 fixed seeds of delvtrand at 10 mV sigma a device pair,
whole rotation cycles, at vctrl of 0.25, 0.35 and 0.45 V. The figure is the worst distance of the zero-charge
phase from the eye centre.

| Corner | Worst of 16 seeds (UI) | Worst at the middle (UI) | Limit |
|---|---|---|---|
| tt | 0.047 | 0.034 | 0.1 |
| ss | 0.059 | 0.035 | 0.1 |
| ff | 0.035 | 0.025 | 0.1 |
| tt, wire = 2 | 0.044 | 0.030 | 0.1 |
| ss, wire = 2 | 0.060 | 0.034 | 0.1 |
| ff, wire = 2 | 0.037 | 0.027 | 0.1 |

## Demultiplexer timing

From benches/demux_timing.py with doubled wire loads, the latch clock-to-Q taken as 25 ps and the two
converters as a two-inverter stand-in. Setup and hold are from each stage's data edges to its sampling edge.

| Stage (clock) | tt setup / hold (ps) | ss | ff |
|---|---|---|---|
| L4 branch, first stage (c2) | 67 / 180 | 78 / 166 | 60 / 188 |
| L3 branch, first stage (c2) | 192 / 54 | 201 / 40 | 185 / 63 |
| second stages (c1), both branches | 217 / 271 | 197 / 287 | 229 / 262 |
| din captured on clk_word | 396 / 582 | 317 / 633 | 439 / 549 |

Both branches' first stages sample at the same instant, the edge of c2 that follows Q, so the L3 branch has
40 ps of hold at ss against the 60 ps that each stage should have. The word clock's edges sit 93 ps (tt),
158 ps (ss) and 55 ps (ff) early of the middle of the din words.

## Logic clocking

The logic is not built yet. Its flow must be constrained at the highest clk_word that any selectable band gives,
the top band divided by eight (4.96 GHz at ff, so 620 MHz and 1.61 ns), with the half-cycle din paths, because
the band search runs the sequencer and the frequency detector on clk_word.
