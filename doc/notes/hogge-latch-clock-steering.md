# Hogge latch clock steering

## What failed

The first hogge_latch used nmos_lvt for the clock pair (48 fins) and for the track and regeneration pairs (40 fins). With a 0.3 V clock swing the latch leaked data while it was meant to hold. In the latch bench at tt a data edge during the hold phase moved the held output from 0.34 V to 0.22 V differential, and the CK-to-Q delay came out 5 ps shorter than the D-to-Q delay, because the output had already moved before the clock opened the latch.

## Cause

The upper pairs needed 0.49 V of gate drive for 0.8 mA, which put their common sources near 0.21 V and, after the clock switch's drop, the tail node at 0.12 V. The off clock device then saw 0.4 V − 0.12 V = 0.28 V of gate drive, enough for nmos_lvt at 48 fins to pass about a tenth of the tail current into the track pair.

## Fix

The upper pairs became nmos_slvt at 48 fins, which raises their common sources to about 0.24 V. The clock pair became nmos_rvt at 96 fins, whose off device leaks under 1 % at the remaining drive. The tail mirror was rebuilt at 3.3 uA a fin so that the tail stays in saturation at about 0.14 V. The hold-phase leak disappeared, and CK-to-Q minus D-to-Q is now within 1 ps at tt, ss and ff (bench `benches/hogge.py latch`, schematic).
