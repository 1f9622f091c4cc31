# Channel ladder: phase error, loss error and CPU time

## What failed

The first ladder had plain pi sections of 10 to 15 ps. Against the per-unit-length description its ac response lagged by 33 ps and lost 1.4 dB too much at 10 GHz, and the victim's pulse peak came out 17 ps off. Halving the section length to fix it would have doubled the unknowns, while the ladder with four skin branches and three relaxation branches on every conductor and every capacitance already cost 150 CPU seconds for 30 ns at a 1 ps step, against a budget well under 100.

## Cause

A lumped LC section of delay τ is slow by about (ωτ)²/24 of its delay, which adds up over the 1 ns of the channel. The missing series-resistance part of the same correction leaves the conductor loss high by (ωτ)²/12. Most of the unknowns were in the skin and relaxation branches, repeated in every section and on the aggressor lines.

## Fix

Each series inductor is coupled to the next section's inductors by one twelfth of a section's inductance matrix, which cancels the phase error to fourth order, and the ladder's skin branches are fitted to R(f) lowered by (ωτ)²/12. The loss branches of six sections are lumped into one, with their reactance at 4 GHz spread back over the group so that no stop band appears at the group's period. Only the victim keeps frequency-dependent branches, and the aggressors carry a constant resistance that matches their loss at 4 GHz. The ladder now has 1725 equations, runs 30 ns in 53.5 CPU seconds on a loaded host, and agrees with the description within 0.4 dB and 2 degrees to 10 GHz.
