# Block margins against the Blocks budgets

## What missed

`make margins` (doc/margins.md, transistors) runs every block bench at tt, ss and ff with wire 1 and 2. Every limit of the specification and of the sign-off configuration holds at every point, except the drift box at ss with wire 2, which signoff/pending already carries (row drift_box_wire2, doc/notes/vco_drift.md). The datasheet's Blocks table gives one budget for each block, and these points exceed it:

| Block | Figure | tt | ff | Budget |
|---|---|---|---|---|
| hogge_latch | supply (mA) | 0.828 | 1.106 | 0.8 |
| hogge_xor | supply (mA) | 0.814 | 1.082 | 0.8 |
| la, both stages | supply (mA) | 3.045 | 4.051 | 3.0 (1.5 a stage) |
| clock_buffer | supply (mA) | 3.22 | 4.28 | 3.5 |
| vco | largest band step (%) | 1.59 | 1.96 (wire 1) | 1.9 |

The currents are the same with wire 1 and wire 2. At ss every current is within its budget.

## Cause

The resistor-loaded CML stages take their tail current from the constant-swing output of the bias block, which runs 0.3 V·vdd/0.7 V over 15 kΩ·rscale (20.1 µA at tt, 15.9 at ss and 26.7 at ff, doc/notes/constant_swing_bias.md). Each stage's current follows vdd/rscale so that its swing holds, and at ff every stage draws 1.33 times its tt current. The latch, the XOR and the limiting amplifier already fill their budgets at tt, where they stand 1 to 3.5% over, as the Blocks table's own tt figures show (0.83 mA, 0.81 mA and 1.52 mA a stage). The clock buffer holds its budget at tt and ss and exceeds it at ff alone.

The band steps grow band by band, from 1.05% at band 0 to 1.96% between bands 30 and 31 at ff with wire 1, where the top of the window runs at 5.72 and 5.83 GHz. Among the pairs of bands that reach 3.6 to 4.4 GHz the largest step at ff is 1.85% with wire 1 and 1.84% with wire 2 (vco_bands.csv of the same runs, by hand), so the steps that the band search meets near 4 GHz hold the budget.

## Fix

No circuit was changed. The budgets give one current for every corner, while the bias sets each stage's current to hold its swing, and neither the budgets nor the tails are revised here.
