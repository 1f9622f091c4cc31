# Lane clock 0.6% slow against the tuned VCO bench

## What failed

The first transistor lane at tt gave 29 bit errors in 127. The latch clock ran at 251.5 ps a period
(3.976 GHz), although the vco bench had tuned vctrl to 0.3339 V for 4.000 GHz at band 16. The data slipped one
bit against the clock within the first 100 bits, and the words after the slip were correct under a shifted
alignment.

## Cause

The vco bench fed every bias pin from an ideal 20 µA source, while the lane feeds them from the bias block,
whose outputs give 19.3 to 20.5 µA over the pin voltages that the blocks present. The ring's tail current,
and so its frequency, follows those currents. The loop cannot pull in 0.6% within a 25 ns run, since its
bandwidth is about 4 MHz.

## Fix

The vco bench now takes its bias from the bias block with a 20 µA reference, wired as in the lane, and the
outputs that feed other blocks in the lane end in the same 6-fin diodes. tune() then returns 0.3594 V at band
16, and the lane at tt ran with 0 errors in 127 bits and a clock period of 249.99 ps.
