# Charge pump unit current and icp steps

## Design

The measured KVCO (0.70 GHz/V at ss to 1.08 GHz/V at ff) asks for pump currents from about 4 to 8 uA, so that I·KVCO stays at the product the loop filter was set for (10 uA at 0.5 GHz/V, f_ugb about 4 MHz). Code n of icp now gives (8 + n)/8 of the code-0 current. A base branch of 8 fins is on at every code and three branches of 1, 2 and 4 fins add to it, so icp = 0 leaves the common-mode feedback and the cascode bias running at one unit. The master current is 0.3 V of the ladder across a resistor of the filter's kind, so I·R holds over rscale.

The leg currents below come from `pdcp.unit_currents()` (half of the current that the two error legs sink from outn when errp rises, transistors, schematic). The last column of each corner is the current times rscale, which is what sets the loop gain with the filter's R.

| Code | Design at tt (uA) | tt (uA) | ss (uA) | ss x rscale (uA) | ff (uA) | ff x rscale (uA) |
|---|---|---|---|---|---|---|
| 0 | 4.30 | 4.33 | 3.49 | 4.19 | 5.83 | 4.66 |
| 1 | 4.84 | 4.83 | 3.88 | 4.66 | 6.49 | 5.19 |
| 2 | 5.38 | 5.32 | 4.27 | 5.12 | 7.14 | 5.72 |
| 3 | 5.91 | 5.80 | 4.64 | 5.57 | 7.79 | 6.23 |
| 4 | 6.45 | 6.28 | 5.01 | 6.02 | 8.43 | 6.74 |
| 5 | 6.99 | 6.75 | 5.38 | 6.45 | 9.06 | 7.25 |
| 6 | 7.53 | 7.21 | 5.74 | 6.88 | 9.69 | 7.75 |
| 7 | 8.06 | 7.67 | 6.09 | 7.31 | 10.30 | 8.24 |

The detector and pump gain at tt, from `pdcp.detector_gain()` on the ring's clock at the window's middle, is 0.666, 0.745, 0.824, 0.903, 0.981, 1.058, 1.134 and 1.210 uA/rad for codes 0 to 7, which is 0.965 (code 0) to 0.991 (code 7) of the ideal I/(2 pi). The gain is half of the net current into outp less that into outn, because the filter's transimpedance is defined for a current pushed into outp and pulled from outn.

Against a nominal product of 5 uA·GHz/V, the best code holds I·R·KVCO (with R at its nominal value) within 7.9% at tt, 12.3% at ss and 11.9% at ff for every KVCO from 0.6 to 1.2 GHz/V. The worst cases are the ends of that range. Over the measured KVCO of each corner the error stays within 6%.

## What failed

The first resize only scaled the sense resistor (0.2 V across 46.5 kohm) and gave the master 8 fins so that one fin was the smallest step. The legs then ran 16% above the design value at tt and the corners spread by 13% in I·rscale.

## Cause

Two effects added up. At 0.5 uA a fin the master's pmos_lvt needed only 0.24 V of vsg, so the regulation amplifier's output had to sit within 50 mV of its tail, and its input pair left saturation. The sense node then stood 6% (tt) to 18% (ss) above the 0.2 V reference. The nmos unit diode also ran in weak inversion at 0.25 V of vds while the leg sources sat at 0.33 V under 2-fin steering devices, and the drain-induced barrier lowering of the leg sources added another 10 to 20%.

## Fix

The unit reference moved from 2/7 to 3/7 of vdd (0.3 V), which raises the amplifier's tail, and the master and the icp branches became pmos_rvt, whose larger vsg keeps the amplifier's output about 0.17 V below its tail. The sense node now follows the reference within 2% at tt and 4% at ss. The leg sources and the unit diode went from 4 to 2 fins, and the steering devices from 2 to 1 fin, which puts the leg tail near 0.3 V, close to the diode's vgs, and gives the low side of the filter back the headroom that it had at 10 uA.
