# Charge pump common mode

## Design

The filter's common mode is held by a feedback amplifier whose output drives the gates of the two swapped
common-mode sources. Two nmos_slvt pairs compare outp and outn with cm_reference (0.545 of vdd from the pump's
ladder, 0.382 V at tt). The sense devices feed a pmos diode, and the reference devices pull against its mirror at
cm_gate, so a common mode above the reference raises cm_gate and lowers the sources' current. The amplifier has a
voltage gain of about 20 at cm_gate, and 0.3 pF there, with the source gates, compensates it. The filter's hold
ladder puts tap_middle at the same 0.545 of vdd, and benches/loop_filter.py holds the filter there
(COMMON_MODE).

The legs sink 0.25 units from the filter at transition density 1/8 and 2 units at density 1, because a leg that
carries no pulse dumps its current to vdd. The sources must follow, which moves cm_gate by about 80 mV. The
earlier feedback fed the reference devices into a diode that the sources mirrored, so its gain was bounded by
the sources' own gm/I (about 100 uA/V) and the common mode moved by 140 mV over the densities. Through the
amplifier's gain the same current range costs 4.5 to 7 mV.

The compliance of both sides is set by output resistance rather than by a saturation knee, so the devices that
set it are stacked.

| Devices | Size | Reason |
|---|---|---|
| unit diode, leg sources, acquisition sources, cascode sink | two nmos_lvt of 8 fins (4 for the sink) in series | a leg keeps its current while outn falls to about 0.26 V, at ss with small passives too |
| feedback tails (Ncmfb_tail_p/n and their _lower1 to _lower3) | four nmos_lvt of 4 fins in series, about a quarter of a unit | a differential on the filter hardly moves cm_gate |
| feedback pairs (Ncmfb_sense_p/n, Ncmfb_reference_p/n) | 4 fins nmos_slvt | twice the first pairs' area, for 1/1.4 of their offset |
| feedback load (Ncmfb_diode, Ncmfb_mirror) | 8 fins pmos_lvt | twice the first load's area |
| feedback load degeneration (Rcmfb_diode, Rcmfb_mirror) | 20 kohm under each pmos | the load mirror's share of the offset falls by about 1.8 |
| swap cascodes | 16 fins pmos_lvt | under 0.5 uA a fin |
| common-mode sources | 4 fins pmos_lvt | |

The pump's unit current moved by under 1 % with the stacks (4.31 against 4.28 uA a leg at ss, code 2, held
operating point). Its icp table, the steering devices, the swap drivers and the device names that benches/pdcp.py
shifts (Ncmfb_sense_p/n, Ncmfb_reference_p/n) are unchanged.

circuits/charge_pump.sp is written by hand. The unit leg (charge_pump_leg: stacked source, steering devices and
role pass gates) and the rotation's flip-flop (charge_pump_flop) are subcircuits in the same file, instanced three
times each. benches/pump_cm.py and benches/pdcp.py write the pump out flat (spice.flatten) before they shift or
draw its devices, so Xleg0's Nsource becomes Nleg0_source and its net tail becomes leg0_tail, the names and the
order of the pump as it was generated. Every device therefore draws the same mismatch for a seed as before, and
.ic still reaches the rotation's nets (ring0_s1 and the roles).

## Measurement

benches/pump_cm.py finds the level at each transition density (1/8, 1/4, 1/2, 1) and window point (vctrl 0.25,
0.35 and 0.45 V) from one run with the filter nodes held at the filter's common mode and the point's differential.
The run gives the legs' average sink over whole pattern and clk periods, and a DC sweep of the sources against the
common mode gives the level at which they match it. A slow differential ramp (0.3 V in 300 ns) with clk stopped
gives each side's compliance, the voltage at which the legs (low side) or the sources (high side) have lost 2 % of
their current, which is worth about 0.01 UI of static phase at the window ends. One run of the pump on the filter in
the acquisition's order gives the settling to 2 mV after hand-off and the drift over its last 60 ns (section
Settling from the hand-off below).

The detector is stood in for by pulse trains at the XOR's own levels and output resistance, read at the corner
from a DC run of two hogge_xor cells on the bias block, driven by a transparent hogge_latch, with a probe current
swept into yp. The route to the pump is 10 um, as in hogge_pd.

| Corner | XOR high (V) | XOR low (V) | Resistance (ohm) |
|---|---|---|---|
| tt | 0.697 | 0.297 | 440 |
| ss | 0.653 | 0.298 | 510 |
| ff | 0.732 | 0.306 | 350 |

The high output shows the load alone (500 ohm times rscale), and the low output about 380 ohm at tt, because the
on side's devices are not saturated at 0.3 V. The bench takes the mean of the two. The earlier stand-in swung
0.35 V below vdd through 500 ohm.

The headroom adds the feedback's 3 sigma offset (pump_cm.CMFB_OFFSET_3SIGMA, 26.7 mV, 37.7 mV before the pairs, load
and tails were doubled) to the side that rises and
takes it from the side that falls, at every density and window point, because a part may carry the offset with
either sign.

| Figure | Meaning | Limit |
|---|---|---|
| cm_spread_mv | spread of the level over the densities and window points | at most 20 |
| cm_error_mv | worst distance of the level from the filter's common mode | at most 15 |
| headroom_min_mv | least margin of either side to its compliance, with the offset | at least 0 |
| headroom_drawn_mv | the same without the offset, for reference | none |
| settle_us | settling to 2 mV after hand-off, when the legs are turned on | at most 0.05 |
| drift_mv_per_us | slope of the common mode over the last 60 ns of the 400 ns run | at most 2 |
| closed_error_mv | closed-loop level against the held estimate | at most 2 |

## Results

Schematic, transistors, pump at icp 2 with 5 mV on common-mode source a, runs /work/runs/pump/final2_tt, _ss and
_ff (benches/pump_cm.py --corner C). `signoff sim signoff/cahringcdr.toml pump_cm` gave the same figures at all
three corners and met every pump_cm row. The closed-loop error at ss (0.008 mV) and the drift at ff (0.03 mV/us)
are small enough that signoff took them for figures without their unit's prefix, so the bench lists both in
as_printed.

| Corner | Level range (V) | Spread (mV) | Compliance (V) | Headroom with offset (mV) | Without (mV) | Settling (us) | Drift (mV/us) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.3791 to 0.3836 | 4.5 | 0.257 to 0.510 | 31.5 | 69.2 | 0.000 | 1.73 | 3.4 |
| ss | 0.3590 to 0.3659 | 6.9 | 0.254 to 0.471 | 7.8 | 45.5 | 0.000 | 0.30 | 2.6 |
| ff | 0.3978 to 0.4028 | 5.0 | 0.277 to 0.514 | 13.0 | 50.7 | 0.000 | 0.03 | 2.6 |

The level lies within 3.5 mV of the filter's common mode at every corner, and the closed-loop level within
0.21 mV of the held estimate. At ss both sides keep 7.8 mV, and at ff the high side at the window's low end, the
end with the larger differential there, sets the least headroom.

Before these changes the pump held 0.58 of vdd and gave the following (runs build/a2/pump_cm_tt, _ss and _ff, on
the 0.35 V stand-in and without the offset).

| Corner | Level range (V) | Spread (mV) | Compliance (V) | Least headroom (mV) | Settling (us) | Drift (mV/us) | CPU (min) |
|---|---|---|---|---|---|---|---|
| tt | 0.4037 to 0.4091 | 5.4 | 0.300 to 0.478 | 15.6 | 0.003 | 0.37 | 6.0 |
| ss | 0.3829 to 0.3916 | 8.7 | 0.288 to 0.462 | 9.8 | 0.008 | 0.66 | 5.8 |
| ff | 0.4233 to 0.4294 | 6.0 | 0.326 to 0.490 | 0.4 | 0.000 | 0.78 | 5.4 |

Settling is short because the hold ladder and cm_reference give the same level, so the common mode is already
within 2 mV when the hold is released. The loop's own response was checked on the earlier pump with a step of
1 uA of common-mode sink at 1.3 and 9.6 uA, with clk stopped, on the filter and on a copy with 2.5 times its C and
R/2.5 (tt, runs build/a2/step_*). The common mode moved by under 1 mV and cm_gate settled without overshoot in
0.12 to 0.85 us. That check has not been repeated on the stacked pump.

## Cost

A run of the pump needs a maximum step of 5 ps, because larger steps (8, 10 and 20 ps, with either integration
method) stall on the first clk edge. The bench takes 2.6 to 3.4 CPU minutes a corner (two runs at a time), of
which the closed-loop run of 160 ns is the largest part. The closed-loop run is the only check of settling and
drift on the filter.

## Offset of the feedback

The level that the feedback settles at moves with the threshold difference of its input pairs, of its pmos load
(Ncmfb_diode against Ncmfb_mirror) and, at the window's ends, of its tails. On the pump before the stacks, held
runs at tt (density 1/2, the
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
load) stay drawn while the pairs carry the offset. The four-deep tails add Ncmfb_tail_p_lower1 to _lower3 and the
same of Ncmfb_tail_n, which cmfb_offset in benches/pdcp.py does not name, so a seed draws mismatch on those
lower devices.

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

### What failed

With the offset counted, the drawn pump at 0.58 of vdd missed the headroom at every corner: -22.1 mV at tt,
-28.0 mV at ss and -37.4 mV at ff, each on the high side (runs /work/runs/pump/base_tt, _ss and _ff, schematic,
transistors, XOR stand-in). Without the offset the same runs give 15.6, 9.7 and 0.4 mV. The 37.7 mV on either
side, the window's differential (up to 0.126 V at ss) and the 5 to 9 mV spread over the densities need about
210 mV between the compliance limits, and the pump gave 164 to 180 mV.

### Cause

Neither side has a saturation knee within the window. The legs lose current through the output conductance of
their single source device as outn falls (1.9 % at 0.326 V at ff), and the high side's current ratio falls
mostly because cm_gate rises with the differential, while the cascodes stay saturated. The feedback pairs each
see half the differential, and their tails' finite output resistance turns that into common-mode current, which
the open loop of the held ramp sends to cm_gate (11 mV at 0.19 V of differential at ss). A lower reference alone
does not help, because the high limit moves down with the held common mode: 0.545 of vdd on the drawn pump gave
-39.1 mV at ff (run /work/runs/pump/variants/k545base_ff).

### Attempts

Compliance alone (ramps only, ff and ss, drawn pump at 0.58 of vdd, runs /work/runs/pump/variants/NAME_CORNER).
The drawn pump has 102.8 mV below the common mode and 63.8 mV above at ff, 103.3 and 76.2 mV at ss.

| Change | ff below, above (mV) | ss below, above (mV) |
|---|---|---|
| cascodes 16 fins (casc16) | 102.8, 68.8 | 103.3, 80.7 |
| cascodes 24 fins (casc24) | 102.8, 71.2 | 103.3, 80.7 |
| sources 3 fins (src3) | 102.8, 70.2 | 103.3, 80.2 |
| sources 12 fins (src12) | 102.8, 51.3 | 103.3, 58.8 |
| cascode diode 2 fins (dio2) | 102.8, 45.8 | 103.3, 58.3 |
| cascode diode pmos_rvt (diorvt) | 102.8, 73.2 | 102.8, 68.2 |
| cascodes pmos_slvt (cascslvt) | 102.8, 73.2 | 103.3, 67.2 |
| steering devices 2 fins (steer2) | 92.2, 63.8 | 99.8, 75.7 |
| steering devices nmos_lvt (steerlvt) | 72.2, 63.8 | 77.2, 75.2 |
| unit and leg sources two deep (stack2) | 142.8, 74.2 | 116.3, 79.7 |

Whole bench at 0.545 of vdd, with the unit diode, legs and acquisition sources two deep (4 fins), 16-fin cascodes
and 4-fin sources, against the feedback's tails and load (runs /work/runs/pump/variants/NAME_CORNER/bench).

| Run | Feedback | ss headroom (mV) | ff headroom (mV) | Drift ss, ff (mV/us) |
|---|---|---|---|---|
| k545st, A | tails two deep, 2 fins, 0.2 pF | -6.2 | -17.3 | 0.79, 3.01 |
| B | tails three deep, 0.2 pF | 1.6 | 2.4 | 1.21, 3.36 |
| G | tails four deep, 0.2 pF | 3.5 | 19.3 | 0.25, 3.05 |
| G1 | tails four deep, 0.1 pF | | 9.5 | , 4.20 |
| G2 | tails four deep, 0.4 pF | 5.0 | 19.3 | 2.78, 0.40 |
| G3 | tails four deep, 0.3 pF | 5.0 | 19.3 | 1.45, 1.23 |
| deg40 | G3 with 40 kohm under the load | 1.4 | -7.8 | 0.53, 1.58 |
| deg20 | G3 with 20 kohm under the load | 7.8 | 13.0 | 0.30, 0.03 |

With 0.2 pF on cm_gate the common mode overshot by about 0.4 mV after the hold was released at ff and returned
through C1's slow tail, which broke the drift limit. 0.3 pF removed the overshoot, and the degeneration of deg20,
kept in the design, brought the drift to 0.03 to 1.73 mV/us.

### Offset of the stacked feedback

Held runs at tt and density 1/2 (the method above, a 21.2 mV threshold difference split over the two devices;
runs /work/runs/pump/offset_gain_old, offset_gain and offset_gain_deg20) give the level's shift as a gain on that
difference.

| Devices | Pump at 0.58 (drawn before) | Tails four deep (G3) | Final (deg20) |
|---|---|---|---|
| both input pairs, every point | 1.00 | 1.00 | 1.00 |
| load mirror, window middle | 0.82 | 0.85 | 0.49 |
| load mirror, window ends | 1.27 to 1.33 | 1.49 to 1.57 | 0.86 to 0.91 |

At the window middle the load's gain agrees with the 0.87 in CMFB_OFFSET_3SIGMA, but at the ends the pump before
these changes gave 1.3, so the constant understated the offset there. The final pump's 0.91 at the ends is close
to the constant's 0.87. The load runs estimate the legs' sink at 5.95 to 6.07 uA against 5.30 uA without the shift,
so these gains carry an error of that order.

The tails' share at the window ends cannot be read with this method. With the tails shifted, the held run and the
DC sweep of the sources disagree so far that the legs' sink comes out at -20 to -23 uA at the low end and 31 to
34 uA at the high end, against 5.3 uA, in all three pumps. The 0.57 in CMFB_OFFSET_3SIGMA is therefore unconfirmed.
A single device of a four-deep tail moved the level by under 1 mV at the high end of G3 and by 2.3 mV at that of
the final pump, so the stack's spread should be about half that of one device, though these figures rest on the
same method.

### Ramp rate

The held ramp leaves the feedback open, and cm_gate follows the differential through its 0.3 pF. The high limit
therefore depends on the ramp's rate, while the low limit does not. With the final pump, the bench's 300 ns ramp,
a 3 us ramp and a ramp with cm_gate frozen by 1 uF give the following high limits (runs /work/runs/pump/final2_*,
/work/runs/pump/slow/drawn_*_x10 and /work/runs/pump/frozen).

| Corner | 300 ns (V) | 3 us (V) | cm_gate frozen (V) | Headroom with offset at 3 us (mV) |
|---|---|---|---|---|
| tt | 0.510 | 0.471 | above 0.53 | -3.6 |
| ss | 0.471 | 0.457 | 0.477 | -6.4 |
| ff | 0.514 | 0.481 | above 0.55 | -20.1 |

In closed loop, cm_gate stays where the balance puts it and the level moves by the amplifier's input error, which
the levels at the window ends already hold. The frozen ramp is therefore nearer the compliance that the 2 % rule
means, and the 3 us ramp counts the feedback's nonlinearity a second time. The bench keeps its 300 ns ramp, so
its high limit depends on Ccm_gate (0.1, 0.2 and 0.4 pF gave 9.5, 19.3 and 19.3 mV of headroom at ff with the
four-deep tails, runs G1, G and G2).

## Compliance at slow transistors with small passives

At ss with rscale and cscale 0.8 the training picks icp 2, and the unit current (3/7 of vdd over 71 kohm times
rscale) is 1.5 times that at ss. The legs then need the most compliance where the slow devices give the least.
On the pump above, with the first feedback sizes, pump_cm there gave a compliance of 0.2747 to 0.4557 V and a
headroom of -4.3 mV with the offset of 37.7 mV, on the low side at density 1 and the window's low end (run
build/sim/pump_cm_ss_small at c9143b2). The offset falls as the square root of the devices' area, so the feedback's
pairs and load mirror, and then the tails and every sink of the unit gate, were given twice their fins.
pump_cm.CMFB_OFFSET_3SIGMA takes 10 mV of sigma a pair at the first sizes (pairs of 2 fins, load of 4, tails of 2)
and scales each group's sigma by the square root of its fins' ratio, and benches/pdcp.py takes the same constant.

All runs are signoff sim of pump_cm, transistors, at ss with rscale and cscale 0.8 (folders build/sim/NAME).
Design B is the pump of commit 3f1d716, and the runs used the bench of that commit.

| Run | Change | Compliance (V) | Without offset, low and high (mV) | Offset (mV) | Headroom (mV) | CPU (min) |
|---|---|---|---|---|---|---|
| pump_cm_ss_small | first sizes | 0.2747 to 0.4557 | 33.4, 39.4 | 37.7 | -4.3 | 2.1 |
| A_ss_small | pairs 4 fins, load 8 fins | 0.2747 to 0.4507 | 31.7, 36.0 | 29.3 | 2.4 | 2.4 |
| B_ss_small | as A, with the unit diode, leg, frequency-pump and tail sources at twice their fins (8, 8, 8 and 4) and the cascode sink at 4 | 0.2652 to 0.4502 | 41.2, 35.5 | 26.7 | 8.8 | 2.0 |

The larger pairs alone moved the level down by 1.5 mV and the high limit down by 5 mV, because the held ramp
leaves the feedback open and its larger pairs carry more of the differential to cm_gate, so they gained little more
than their offset. The larger sources in B keep the ratios of every mirror on the unit gate, so the unit current,
the tails' quarter unit and the cascode bias are unchanged, and their lower vdsat moved the low limit down by
9.5 mV. Design B is kept. The run of the final bench at this crossing (F_ss, which also ran ss, 4.2 CPU minutes)
gave the same compliance and headroom, with settling 0.007 us, drift 1.13 mV/us and closed-loop error 0.22 mV.
The held-release run of the first sizes had given 3.18 mV/us of drift at this crossing.

At the locked corners design B gives the following headroom with 26.7 mV of offset (runs B_tt, B_ss and B_ff),
against 31.5, 7.8 and 13.0 mV with the first sizes and 37.7 mV.

| Corner | Compliance (V) | Without offset, low and high (mV) | Headroom (mV) | Spread (mV) | Error (mV) |
|---|---|---|---|---|---|
| tt | 0.2562 to 0.5132 | 68.1, 77.3 | 41.4 | 4.8 | 3.7 |
| ss | 0.2487 to 0.4667 | 54.7, 48.5 | 21.8 | 6.6 | 4.9 |
| ff | 0.2798 to 0.5198 | 65.8, 66.8 | 39.2 | 4.6 | 3.5 |

The offset's gains (0.87 for the load, 0.57 for the tails) were measured on the first sizes and are not remeasured
on design B.

### Static phase error with design B

pdcp with design B, 8 seeds, transistors, the held levels at 26.7 mV of offset (signoff sim pdcp, folders
build/sim/NAME, on the generated pump of commit 328cfb3; the hand-written pump of ef057cd gave the same figures
at tt):

| Run | Point | Phase error (UI) | 3 sigma (UI) | icp | CPU (min) |
|---|---|---|---|---|---|
| pdcp_ss_small | ss, rscale and cscale 0.8 | 0.0736 | 0.1037 | 2 | 12.6 |
| pdcp_ss_small | the same with wire 2 | 0.0671 | 0.0878 | 2 | 9.3 |
| pdcp_tt_before | tt | 0.0610 | 0.1055 | 1 | 15.6 |
| pdcp_tt_before | tt, wire 2 | 0.0704 | 0.1083 | 1 | 11.2 |
| pdcp_tt_before | tt, rscale and cscale 0.8 | 0.0592 | 0.1000 | 1 | 15.4 |

The 3 sigma rows miss at tt and at the small-passives crossing. The same command on a copy of commit c9143b2,
with the first sizes and 37.7 mV of offset (build/copy_base, tt point alone, 13.0 CPU minutes), gave 0.0478 UI and
0.0741 UI at tt, so design B costs the static phase error about 0.03 UI of 3 sigma there. pdcp draws 7.1 mV of
sigma on every device whatever its fins, so the leg and unit sources of twice the fins, at half the current
density and a higher gm/I, turn the same threshold draw into more current mismatch, where the kit's area scaling
would have halved the draw's variance. A copy with design A (the feedback's pairs and load doubled, every source
and the tails at their first fins, 29.3 mV of offset, build/copy_A, tt point alone, 14.3 CPU minutes) gave
0.0644 UI and 0.1095 UI, so the larger feedback pairs and load cost the margin rather than the sources. The larger
pairs raise the feedback's gain (27 on design B in a DC sweep at tt, build/gain, against about 20 given in the
design section for the first sizes), and the held runs may then turn a seed's level error into more common-mode
current, which has not been checked. Whether pdcp's draws should follow the devices' area as
CMFB_OFFSET_3SIGMA now does is not settled here.

### Design C, larger sources with the first feedback

Design A (the feedback's pairs at 4 fins and load at 8) gave 0.0644 UI and 0.1095 UI of 3 sigma at tt in pdcp,
on a copy, so the larger feedback pairs and load cost more static phase error than the sources. Design C keeps the
feedback's pairs at 2 fins and its load at 4, as first drawn, and keeps design B's larger sources: the unit diode,
the legs and the frequency pump's sources at 8 fins, the feedback's tails at 4 and the cascode sink at 4, so every
mirror ratio on the unit gate is unchanged. CMFB_OFFSET_3SIGMA is then 35.7 mV, the tails' share taking their
area. Design C is the drawn pump. Runs of signoff sim on the hand-written pump, transistors, 8 seeds for pdcp:

| Bench | Point | Result | CPU (min) |
|---|---|---|---|
| pump_cm (C_ss_small) | ss, rscale and cscale 0.8 | compliance 0.2652 to 0.4557 V, headroom 3.5 mV with the offset (43.0 and 39.3 mV without), settle 0.007 us, drift 0.73 mV/us | 2.4 |
| pump_cm (C_pump_cm_tt, _ss, _ff) | tt, ss, ff | headroom 33.7, 15.6, 24.1 mV, spread 4.5, 6.5, 4.3 mV, settle 0.0043, 0.0084, 0.0031 us, every row met | about 4 a point |
| pdcp (C_pdcp_tt) | tt, tt wire 2, tt small passives | 0.0618 / 0.0912, 0.0584 / 0.0767, 0.0478 / 0.0707 UI | 36.0 |
| pdcp (C_pdcp_ss) | ss, ss wire 2, ss small passives | 0.0710 / 0.0892, 0.0707 / 0.0871, 0.0628 / 0.0936 UI | 39.8 |
| pdcp (C_pdcp_ff) | ff, ff wire 2 | 0.0521 / 0.0745, 0.0569 / 0.0720 UI | 27.4 |

pdcp figures are the worst seed and the mean plus three standard deviations. Every pdcp row holds, with 0.006 UI
left on the 3 sigma row at the small-passives crossing, against 0.026 UI with the first sizes at tt. The sources
at half their current density carry more current mismatch for the bench's 7.1 mV a device. The weak-feedback patch
(tests/faults/pump_cmfb_gain_tenth.patch) on design C misses every pump_cm row at ss with rscale and cscale 0.8,
with 0.17 us of settling and -35.0 mV of headroom (F_ss_small, a copy).

## Settling from the hand-off

### What failed

The closed-loop run used to release the hold with enable high and the common mode already within 0.5 mV of its
final level, so settle_us was 0 at every corner whatever the feedback did, and the row could not fail. In the
acquisition the hold is released under the frequency pump, with enable low and the legs off, and the legs are
turned on at hand-off. With the legs off the feedback has nothing to balance and cm_gate rises to its top (0.477 V
at tt, 0.50 V at ff). At hand-off the legs sink 2 units at density 1, so the common mode steps down by about
4.5 mV across the filter's zero resistors while cm_gate falls by about 80 mV to the sources' new current, and C1
is charged back through the loop's slow tail.

### Measurement

The closed run now holds the middle code with enable low for 20 ns, releases it, gives fup and fdn pulses of 4 ns
(fup at 24 and 36 ns, fdn at 30 and 42 ns) and raises enable at 60 ns. settle_us is timed from the hand-off to
the last moment the common mode lies more than 2 mV from its final level, the mean over the last 60 ns, and the
common mode may lie anywhere before it. The earlier measure, 2 mV from a line fitted over the last 60 ns, follows
a slow tail with the line and gave 0.01 us for the broken designs below. pump_cm.settling() has unit tests with a known exponential from the
hand-off after an acquisition that wanders by 10 mV, a start given at the release, and garbled, reversed,
unequal, short and missing waveforms, which must fail.

### Attempts

Runs of signoff sim pump_cm (build/sim/NAME), transistors, with the closed run of commit 328cfb3 apart from
its length and its settling measure. With a 200 ns run the drift over its last 60 ns
(80 to 140 ns after hand-off) still holds the step's slow tail, and it misses at tt with the first feedback sizes
and at tt and ff with design B.

Settling in this table is to the fitted line, as the runs printed it.

| Run | Pump | Run length (ns) | Corner | Settling (us) | Drift (mV/us) | Headroom (mV) | CPU (min) |
|---|---|---|---|---|---|---|---|
| O2_tt | first feedback sizes | 200 | tt | 0.0065 | 3.27 | | 2.5 |
| B2_tt | design B | 200 | tt | 0.0073 | 4.29 | 41.4 | 2.5 |
| B2_ss | design B | 200 | ss | 0.0091 | 1.57 | 21.8 | 2.3 |
| B_ff | design B | 200 | ff | 0.0044 | 5.64 | 39.2 | 2.4 |
| C_tt | B with Ccm_gate 0.15 pF | 200 | tt | 0.0044 | 4.79 | 38.1 | 2.5 |
| C_ff | B with Ccm_gate 0.15 pF | 200 | ff | 0.0020 | 1.15 | 24.6 | 2.5 |
| D_tt | B with tails of 8 fins (half a unit) | 200 | tt | 0.0043 | 4.80 | 17.8 | 2.7 |
| D_ff | B with tails of 8 fins | 200 | ff | 0.0015 | 0.30 | 3.9 | 2.4 |
| B4_tt | design B | 400 | tt | 0.0045 | 0.52 | 41.4 | 4.6 |
| F_ss | design B | 400 | ss | 0.0104 | 0.13 | 21.8 | 4.3 |
| F_ff | design B | 400 | ff | 0.0026 | 0.40 | 39.2 | 4.0 |
| F_ss (crossing) | design B | 400 | ss, rscale and cscale 0.8 | 0.0070 | 1.13 | 8.8 | 4.2 |

A faster feedback (C) or a stronger one (D) moved the tail but not out of the 200 ns run, and cost headroom at ff,
because the held ramp leaves the feedback open. The loop's crossover is set by the amplifier's integrator on
cm_gate, the sources' transconductance and the filter's zero resistors, and lies near the zero of R and C1, so a
step leaves a tail of a few hundred ns whatever the amplifier's speed. The run is therefore 400 ns long, so that the
drift is judged 280 to 340 ns after hand-off, where the tail has gone. The limits are unchanged. Settling to the
final level, from the same runs' waveforms, takes 0.0042 us at tt, 0.0102 us at ss, 0.0031 us at ff and
0.0083 us at ss with small passives, because the step is about 4.5 mV and the tail returns within 2 mV of the
final level in a few ns. The closed run is now the largest part of the bench, which takes about 4.3 CPU minutes a
corner.

### Broken designs

Runs of signoff sim pump_cm at tt on copies of the project with a planted patch (build/copy_tenth, build/copy_slow
and build/copy_fast), design B, transistors. Settling is given to the final level from each run's waveform, and in
brackets as the run printed it to the fitted line.

| Patch | Point | Settling (us) | Drift (mV/us) | Spread (mV) | Error (mV) | Closed (mV) | Result |
|---|---|---|---|---|---|---|---|
| pump_cmfb_gain_tenth, 130 kohm from cm_gate to the load diode (gain 2.7 against 27) | tt | 0.137 (0.006) | 10.7 | | | | bench stops, the held ramp does not reach the high side's compliance |
| pump_cmfb_gain_tenth | tt, rscale and cscale 0.8 | 0.197 (0.005) | 16.1 | 66.6 | 47.8 | 20.1 | fails settling, drift, spread, error and closed |
| Ccm_gate 3 pF on a copy | tt | 0.117 (0.010) | 8.05 | | | | bench stops at the held ramp |
| Ccm_gate 0.03 pF | tt | 0.0024 (0.0015) | 1.25 | 4.8 | 3.7 | 0.36 | every row met, headroom 13.1 mV |

The gain of 27 and 2.7 is the slope of cm_gate against the common mode in a DC sweep of the pump with the legs
dumping, at tt (build/gain). The tenth-gain copy ran tt and the crossing of tt with rscale and cscale 0.8, because
pump_cm_headroom_small_passives holds that crossing, 9.5 CPU minutes for both. With a tenth of the capacitance the
feedback still settles, because the loop's slow pole is the filter's, so that patch is not kept.

## Settling from the window's ends

The sequencer's frequency pulses last up to 1024 words (2 µs) before its double windows, and the hand-off to the
legs can follow a hold at either end of the window, where the feedback tails' gain changes sign. pump_cm therefore
also starts two closed runs from the operating point with enable low and the filter at the low or the high hold,
gives one 200 ns pulse outward (fdn from the low hold, fup from the high one) and hands off at 220 ns.

On the first run of these (transistors, schematic, ss with rscale and cscale 0.8, icp 5) the common mode settled
in 0.081 µs from the low hold and 0.078 µs from the high one, against 0.05. With the legs off the common-mode
sources had nothing to balance, so cm_gate sat at its top (0.549 V against 0.447 V at balance). The hold left the
common mode about 7 mV above the reference, and the sources, which only source current, could not pull it down.
After the hand-off cm_gate slewed down for about 80 ns. The middle run met its row only because it started from
.ic at balance: from the operating point it settled in 0.132 µs with 4.9 mV/µs of drift.

Attempt 1 sank half a unit from each side while enable was low (two nmos stacks of the cascode sink's size with
switches on enable_bar), the legs' common mode at density 1/2. The feedback then stayed in balance through the
frequency pump, and at the same point the runs from the ends settled in 0.0032 µs with 21.7 mV of headroom and the
middle run in 0.0023 µs (`signoff sim signoff/cahringcdr.toml pump_cm --corner ss --at rscale=0.8 --at cscale=0.8`
at ae66d4e). In the CI run of ae66d4e, however, pdcp's 3 sigma phase error at the same crossing rose to
0.159 UI against 0.1, from one seed at density 1/8 at the window's high end (+0.072 UI where the other seeds gave
-0.02 to -0.064). At density 1/8 the balance moves by about 0.06 UI for 0.1 nA between the filter's sides, and an
off switch leaks nA at 100 °C. Attempt 2 also turned the sinks' sources off while enable is high, and pdcp gave
0.114 UI there. The pump without the sinks gave 0.095 UI in the same session (pdcp by hand on copies of ae66d4e,
three workers each). With eight seeds the 3 sigma figure also moves with the mismatch drawn for every other device
of the pump, which added devices shift, so the two attempts do not show how much of the rise is the sinks' own.
The sinks were taken out, and the row pump_cm_settle_ends_small_passives stayed in signoff/pending with 0.081 µs.

### Attempt 3, both frequency sinks while idle (not adopted)

cm_gate does not slew after the hand-off. In the run of 5197d8f it falls by about 0.37 mV/ns, which is under 0.1 µA
into Ccm_gate, because the amplifier sees only a few mV. What is slow is the filter's common mode. With the legs
off and no frequency request nothing sinks from the filter, so the feedback can only turn its sources down, and
the common mode stays where the hold leaves it: 0.3692 V at the operating point and 0.3667 V at the hand-off,
against 0.3595 V at the end of the run. The legs at density 1 need about 300 ns to take 7 mV off both C1 nodes,
so no change at cm_gate alone can settle the run within 0.05 µs. Two checks on the ends decks at ss with rscale
and cscale 0.8, low hold, by hand, bear this out. Idle sinks of half a unit on cm_a and cm_b gave 0.055 µs. The
filter's hold ladder with a bottom switch of 56 fins in place of 48, which brings the held common mode from 0.3692
to 0.3644 V, gave 0.0053 µs with the pump unchanged.

The pump was then drawn with both frequency sinks on while enable is low and neither fup nor fdn is requested
(four logic devices that turn each sink's nor into an and-or-invert gate, last in the pump, so that pdcp's seeds
keep their draws for the rest of it). The two sinks take two units, as the legs do at density 1, so the feedback
balances them while the legs are off. By hand on that pump (`signoff sim signoff/cahringcdr.toml pump_cm`,
transistors) the runs from both holds settled at once (0 µs) at ss with rscale and cscale 0.8, at ss, at ff and
at tt, with 22.9 and 25.8 mV of headroom after the hand-off at the crossing, and every other pump_cm row was met.
pdcp at the crossing gave 0.0632 UI at the worst seed and 0.0953 UI at 3 sigma, as before, since its runs keep
enable high.

It was not adopted. The two sinks do not swap sides as the common-mode sources do, so their mismatch becomes a
differential current into C1 whenever the training reads the frequency with the hold released. At about 3.25 µA
in weak inversion a few mV of threshold mismatch give some tenths of a µA, which on 216 pF moves vctrl by about
2 mV/µs and the ring by several counts over a double window (an estimate, not simulated; no bench runs the
frequency pump's reads with mismatch). Before, only leakage of nA reached the filter there. The common mode after
the hand-off also stays within 1.92 mV of its final level, under 0.1 mV inside the 2 mV band, and hand-offs below
density 1 start below the final level, which no row runs.

The lead left is the hold ladder: with its held common mode at the pump's reference there is nothing to settle.
Its bottom switch moves every tap, so the hold levels, the window's ends and the drift margins, which at ff hold
the box by 0.19 %, would all have to be run again. The row stays in signoff/pending with 0.081 µs.

The planted fault that added a resistor to the feedback was replaced by a slip, pump_cmfb_mirror_two_fins: the
load mirror drawn with 2 fins where its diode has 4. It raises the common mode, and the headroom at the same
point falls to -75.9 mV against 5.1 mV without it (pump_cm by hand at 8125791).
