# Phase detector and pump on the ring's clock

## Bench

benches/pdcp.py clocks hogge_pd from the ring (vco with its four stages, fed by the bias block as in the lane) through the clock buffer, with the route capacitances of the lane. The ring runs at the band nearest 4 GHz with vctrl held at the window point. A pilot run with the data idle gives the latch clock edges, and the data source (50 ohm, 25 ps edges, through the limiting amplifier since pdcp_density_and_leakage.md) places each bit's centre on one of them, so the data stay synchronous with the ring. The pump's outputs are held by ideal sources at the window point and at the closed-loop common mode, the charge into them is integrated over one whole rotation (three clk_word cycles, 48 UIs), and the data's offset from the middle of the clock edges is measured in the same run.

The closed-loop common mode is the level at which the pump's common-mode charge vanishes, from two held levels 20 mV apart. Its spread is the move that a 3 sigma offset of the common-mode feedback pairs (21.2 mV, two pairs at 10 mV sigma each) gives. At each end of the window the seeds run on the side of that spread that the drawn circuit finds worse.

## What failed

The first version placed the data from the pilot's edges and took the phase from the pilot alone. Its slope came out near zero, and one run drifted by 120 ps against its clock.

## Cause

The ring's simulated period depends on the time steps: 127.2 ps at an 8 ps maximum step, 125.8 ps at 4 ps (relative tolerance 1e-3) and 125.4 ps at 2 ps (tt, band 16, vctrl 0.35 V). A run whose data switch the latches takes other steps than the idle pilot, and a run that stalled and was repeated at a finer step ran 1.1% faster than its pilot, so the data slid through a whole UI within the window.

## Fix

Every run writes its own latch clock and its data at the latch pins. The phase error is taken against the mean offset of its data crossings from the middle of its own clock edges, and a run whose offsets spread by more than a fifth of a UI fails. Pilots and runs use the same 4 ps maximum step. The integration window opens in the middle of the pattern's first three-bit run, where no error or reference pulse is on, so a few ps of drift cut no pulse.

## Results

Figures from `benches/pdcp.py` (transistors, schematic, 16 seeds, icp from the measured KVCO, the ends at the worse side of the common-mode spread). The first row used the single-stage clock buffer, and the ss row of that buffer was stopped after seed 3 (see clock_buffer_two_stage.md).

| Corner | Clock buffer | Band, KVCO (GHz/V), icp | Common mode (V) | Spread (mV) | Worst (UI) | Middle (UI) | Ends (UI) | Mean at middle, low, high (UI) | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|
| tt | single stage | 16, 0.902, 2 | 0.418 | 20.4 | 0.084 | 0.068 | 0.084 | -0.013, -0.004, -0.024 | 41 |
| tt | two stages | 16, 0.910, 2 | 0.417 | 20.5 | 0.061 | 0.045 | 0.061 | -0.002, +0.008, -0.014 | 33 |
| ss | two stages | 22, 0.780, 4 | 0.409 | 19.9 | 0.068 | 0.048 | 0.068 | -0.013, -0.003, -0.028 | 36 |

At ss the two sides of the common-mode spread give the same charge within 0.02 fC at both ends of the window (about 0.1 ps), so the pump's headroom at the closed-loop common mode and its 3 sigma spread costs nothing measurable, and the filter buffer's gain can stay near 1. The window's ends sit 0.010 UI (low) and 0.015 UI (high) from the middle on average.

The closed-loop common mode found here agrees with the transient of benches/pump_cm.py at tt (0.4194 V at transition density 1/2, fitted final value, against 0.4177 V).

The latch clock reaches 24.9 mV/ps (differential) at the crossing at tt and 19.5 mV/ps at ss, with 0.63 and 0.62 Vppd of differential swing.

A corner costs 33 to 41 CPU minutes (60 runs of about 35 CPU seconds at the 4 ps maximum step), so signoff's six pdcp points cost about 3.5 CPU hours, and a point takes about 20 minutes on two workers.
