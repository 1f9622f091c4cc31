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

## Codes centred on the ring

The four-stage ring that replaced the first VCO gives 2.95 to 3.60 GHz/V at the band nearest 4 GHz, and the
training's nominal product became 15 uA·GHz/V. With the unit at 4.3 uA the codes covered 1.86 to 3.49 GHz/V, so
ff sat at code 0 with Icp·R·KVCO 10.7% from nominal (CI run of cba8139), codes 3 to 7 were chosen nowhere, and a
fast part with more KVCO had no code left. The cause was the unit current, which had been scaled for the earlier
ring, and the comment beside the codes still gave the first ring's range.

Runit went from 71 to 96.2 kohm, which makes the unit 3.25 uA at code 0. The codes then put I·KVCO nearest
15 uA·GHz/V for KVCO from 2.55 GHz/V (code 7) to 4.34 GHz/V (code 0). The leg currents of the new pump, from
`pdcp.unit_currents()` on the schematic, are below. At tt they lie within 2% of the table in training.c, which
gives (8 + n)/8 of 3.25 uA.

| Code | Design (uA) | tt (uA) | ss x rscale (uA) | ff x rscale (uA) |
|---|---|---|---|---|
| 0 | 3.25 | 3.31 | 3.25 | 3.55 |
| 1 | 3.66 | 3.71 | 3.63 | 3.98 |
| 2 | 4.06 | 4.10 | 4.00 | 4.40 |
| 3 | 4.47 | 4.49 | 4.38 | 4.82 |
| 4 | 4.88 | 4.88 | 4.74 | 5.24 |
| 5 | 5.28 | 5.27 | 5.11 | 5.65 |
| 6 | 5.69 | 5.65 | 5.47 | 6.06 |
| 7 | 6.09 | 6.03 | 5.83 | 6.47 |

The vco bench takes the training's own KVCO estimate at each end of the box of 0 to 100 °C and 0.665 to 0.735 V
(the band kept there, between that end's hold levels, over the corner's hold span). On this pump it gave 2.96 to
3.67 GHz/V over ss, ff and both wire loads, on codes 2 to 4, with at least two codes to spare on either side
(`signoff sim signoff/cahringcdr.toml vco` at ff and ss, rows icp_spare_codes). A first version timed those
frequencies with the box's short runs (two periods after 0.15 ns), and one end at ff read 2.09 GHz/V. The hold
levels lie a tenth of a volt apart, so a 1% error in either frequency moves the estimate by about 10%. They now
take the band sweep's timing.

tests/test_icp_sweep.py sweeps KVCO from 2.8 to 4.0 GHz/V on the corner files of tt, ss and ff (make
logic-corners on this pump). Icp·R·KVCO stays within -6.4% (ss) and +13.9% (ff, at 3.88 GHz/V, where the nearest
code leaves +5.3% and the ff pump's I·R is 8% above tt's), and the bandwidth within 6.36 and 7.79 MHz. The model
bench chose icp 4, 5 and 2 at tt, ss and ff, with Icp·R·KVCO 1.05, 4.41 and 3.30% from nominal.
