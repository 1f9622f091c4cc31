# Feedback bench against the model's loop gain

## What failed

The first comparison of the feedback bench with the model at tt (transistors, training's icp 3, band 16)
gave a filter move of 3.55 mV per UI of data offset on the lane against 5.71 mV per UI from the model, 38% apart
where the row allows 20%.

## Cause

The model took the detector's current as kpd times the offset from the moment the data reached the latches,
which holds for a pattern of transition density 1/2. The lane sends PRBS7 from the seed 0x7F, whose first 20
bits (1111111 000000 1 00000 1) carry five transitions, the first from the idle line, so the pump sees little charge during the first
nanoseconds of the window, while the filter's R·C2 of 7.8 ns keeps its voltage close to the early charge.

## Fix

model/loop.py pattern_move_mv places the detector's charge at the transitions of the bits that the lane
sends, 2·kpd·π times the offset for the UI after each transition, so that a pattern of density 1/2 averages
kpd·π times the offset. On the same run it predicts 4.15 mV per UI, 14.5% above the transistors. The remaining
gap has not been traced to a block.
