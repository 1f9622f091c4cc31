# Charge pump common mode

## Design

The filter's common mode is held by a feedback amplifier whose output drives the gates of the two swapped
common-mode sources. Two nmos_slvt pairs, each on half a unit of tail current, compare outp and outn with
cm_reference (0.58 of vdd from the pump's ladder). The sense devices feed a pmos diode, and the reference devices
pull against its mirror at cm_gate, so a common mode above the reference raises cm_gate and lowers the sources'
current. The amplifier has a voltage gain of about 20 at cm_gate, and 0.2 pF there, with the source gates,
compensates it.

The legs sink 0.25 units from the filter at transition density 1/8 and 2 units at density 1, because a leg that
carries no pulse dumps its current to vdd. The sources must follow, which moves cm_gate by about 80 mV. The
earlier feedback fed the reference devices into a diode that the sources mirrored, so its gain was bounded by
the sources' own gm/I (about 100 uA/V) and the common mode moved by 140 mV over the densities. Through the
amplifier's gain the same current range costs 5 to 9 mV.

The pump's unit current, its icp table, the legs, the swap cascodes and the device names that benches/pdcp.py
shifts (Ncmfb_sense_p/n, Ncmfb_reference_p/n) are unchanged.

## Measurement

benches/pump_cm.py finds the level at each transition density (1/8, 1/4, 1/2, 1) and window point (vctrl 0.25,
0.35 and 0.45 V) from one run with the filter nodes held at 0.58 of vdd and the point's differential. The run
gives the legs' average sink over whole pattern and clk periods, and a DC sweep of the sources against the common
mode gives the level at which they match it. A slow differential ramp with clk stopped gives each side's
compliance, the voltage at which the legs (low side) or the sources (high side) have lost 2 % of their current,
which is worth about 0.01 UI of static phase at the window ends. One run of the pump on the filter, held at the
middle code for 20 ns and released, gives the settling to 2 mV and the drift over its last 60 ns. The closed-loop
level at density 1 agrees with the held estimate within 0.12 mV at every corner.

| Figure | Meaning | Limit |
|---|---|---|
| cm_spread_mv | spread of the level over the densities and window points | at most 20 |
| cm_error_mv | worst distance of the level from 0.58 of vdd | at most 15 |
| headroom_min_mv | least margin of either side to its compliance at the window ends | at least 0 |
| settle_us | settling to 2 mV after the hold is released | at most 0.05 |
| drift_mv_per_us | slope of the common mode over the last 60 ns | at most 2 |
| closed_error_mv | closed-loop level against the held estimate | at most 2 |

## Results

Schematic, transistors, pump at icp 2 with 5 mV on common-mode source a, runs build/a2/pump_cm_tt, _ss and _ff.

| Corner | Level range (V) | Spread (mV) | Compliance (V) | Least headroom (mV) | Settling (us) | Drift (mV/us) | CPU (min) |
|---|---|---|---|---|---|---|---|
| tt | 0.4037 to 0.4091 | 5.4 | 0.300 to 0.478 | 15.6 | 0.003 | 0.37 | 6.0 |
| ss | 0.3829 to 0.3916 | 8.7 | 0.288 to 0.462 | 9.8 | 0.008 | 0.66 | 5.8 |
| ff | 0.4233 to 0.4294 | 6.0 | 0.326 to 0.490 | 0.4 | 0.000 | 0.78 | 5.4 |

Before the change the level at tt was 0.34 V at density 1, 0.42 V at 1/2 and 0.48 V at 1/8 (benches/pump_cm.py of
the earlier pump, three 1.2 us runs of 19 CPU minutes each), and it settled in 2.5 to 6 us at tt and 6 to 10 us at
ss. No earlier figures exist for ff.

In every corner the high side at density 1/8, at the window end with the larger differential, sets the least
headroom, and the low side keeps 34 to 50 mV. At ff the high side sits at its compliance. A common mode of about 0.565 of vdd would share the
margin between the sides, but it moves the filter's hold ladder as well as cm_reference.

Settling is short because the hold ladder and cm_reference give the same level, so the common mode is already
within 2 mV when the hold is released. The loop's own response was checked with a step of 1 uA of common-mode sink
at 1.3 and 9.6 uA, with clk stopped, on the filter and on a copy with 2.5 times its C and R/2.5 (tt, runs
build/a2/step_*). The common mode moved by under 1 mV and cm_gate settled without overshoot in 0.12 to 0.85 us, the
slowest with the larger filter at the smallest current. The bench on the larger filter at tt (run
build/a2/pump_cm_tt_x25) gives the same levels, a closed-loop level 0.19 mV from the held estimate, no
settling beyond 2 mV and 0.66 mV/us of drift.

## Cost

A run of the pump needs a maximum step of 5 ps, because larger steps (8, 10 and 20 ps, with either integration
method) stall on the first clk edge. That costs about 1 CPU second a simulated ns, so the twelve held runs (96 ns)
and the closed-loop run (160 ns) take about 6 CPU minutes a corner against the 3 that were asked for. The
closed-loop run is the part that could go, because its level agrees with the held estimate, but it is the only
check of settling and drift on the filter.

## Offset of the feedback

The level that the feedback settles at moves with the threshold difference of its input pairs, of its pmos load
(Ncmfb_diode against Ncmfb_mirror) and, at the window's ends, of its tails. Held runs at tt (density 1/2, the
pairs' sense devices against their reference devices) give the following shift of the level for 21.2 mV of
threshold difference.

| Devices | Shift of the level (mV) | Gain | Where |
|---|---|---|---|
| both input pairs | -21.2 | 1.0 | every point |
| load mirror (diode against mirror) | +18.5 | 0.87 | every point |
| tails (p against n) | -12 | 0.57 | window's high end |

A positive delvtrand lowers an nmos threshold in these models, so a positive delvtrand on the sense devices
lowers the level. The load's share comes from the mirror running at the same gm/I as the pairs, and the tails'
share from the pairs leaving their linear range at the ends' 50 mV a side. At 10 mV sigma a pair, the two pairs
give 7.1 mV of sigma, the load 8.7 mV and the tails 5.7 mV, so the 3-sigma offset is 37.7 mV at the ends
(pump_cm.CMFB_OFFSET_3SIGMA), not the 21.2 mV of the pairs alone.

## Effect on the pdcp bench

benches/pdcp.py holds the filter nodes with ideal sources, so a held level that differs from the one the
feedback settles at leaves the feedback saturated. With a gain of about 20, 2 mV away from the balance is worth
about 4 uA of common-mode current, and 10 mV turns the sources fully on (about 25 uA) or off. A saturated
feedback gives phase errors of 0.1 to 0.35 UI that the closed loop never shows. The bench therefore runs every
held level with the feedback offset that settles the loop there, and a seed's feedback devices (pairs, tails and
load) stay drawn while the pairs carry the offset.

Attempts, all schematic, transistors, icp 2, wire 1:

| Run | Method | Middle worst (UI) | Ends worst (UI) | Worst 3 sigma (UI) | CPU (min) |
|---|---|---|---|---|---|
| snap1/pdcp_tt, 3 seeds, another ring and filter | offset with the opposite sign, 21.2 mV, pairs only | 0.061 | 0.345 | not run | not logged |
| build/pdcp_tt_pairs, 8 seeds | sign corrected, 21.2 mV, pairs only, seeds keep load and tail mismatch | 0.211 | 0.231 | 0.306 | 28.5 |
| build/pdcp_tt, 8 seeds | sign corrected, 37.7 mV, whole feedback drawn in the seeds | 0.027 | 0.039 | 0.054 | 19.1 |

In the first run every held level was 42 mV from the balance, because cmfb_offset gave the pairs the opposite
sign. The drawn circuit then lost 3.6 fC at both ends on the side below the common mode (sources fully on) and
0.04 fC on the side above (sources off). In held runs of the pump at tt, cmfb_offset(+21.2 mV) moved the balance
from 0.4065 V to between 0.3765 and 0.3865 V, and cmfb_offset(-21.2 mV) moved it to between 0.4265 and 0.4365 V
(build/check/sign_tt). With the sign corrected, the drawn ends carry -0.63 to +0.02 fC (under 0.02 UI), but
the seeds in the second run drew -6 to +26 uA of common-mode current at their held levels, because their load
and tail mismatch moved their own balance by up to about 30 mV. Seeds 4, 5 and 7, with 13 to 20 uA, gave the
largest errors, including 0.21 UI at the window's middle.

In the last run the drawn circuit chose the side 37.7 mV below the common mode at both ends, and the seeds there
drew -3.1 to +1.2 uA of common-mode current. The worst seed gave 0.039 UI at the high end, and the bound of
|mean| + 3 sigma was 0.047 UI at the middle, 0.048 UI at the low end and 0.054 UI at the high end. The ss and ff
corners have not been run with this method.

## Compliance against the offset

The pump alone, held at density 1/2 with each end's differential and the level moved by up to 40 mV either
way with the matching offset, moves the zero-charge phase by under 0.008 UI at tt (build/check/ends_base_tt,
about 2 CPU minutes). The legs' and the sources' static compliance (2 % of current) is therefore far stricter
than the phase needs. Counted against that 2 % compliance, the 37.7 mV offset on either side needs 75 mV of
margin plus the 5 to 9 mV spread over the densities. The pump_cm runs give only 66 mV (tt), 44 mV (ss) and 38 mV
(ff) between the sides, so no choice of COMMON holds the 2 % compliance with the offset counted. The levels and
the compliance were not changed, because the design was not changed (build/a2/pump_cm_tt, _ss, _ff stand).

A feedback whose offset stays near that of the pairs needs its load and tails kept out of the level. Source
resistors of about 0.1 V drop under the load mirror should divide the load's share by 1 + gm R, about 3.8 in weak
inversion, and degenerated input pairs that stay linear over the ends' 50 mV a side should remove most of the
tails' share. Together they should bring the 3-sigma offset to about 23 mV. This is an estimate and has not been
simulated.
