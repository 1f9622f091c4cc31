# CTLE code range

The first CTLE set its degeneration with a series chain of three segments (53, 106 and 212 Ω added when their switches opened), which spread the peaking from 2.1 to 10.0 dB at tt in steps of 1.6 dB at the low end and 0.8 dB at the top. Through the channel the largest peak-distortion eye came at code 0 at every corner, at the edge of the range, with no finer code below it.

The channel's 6 dB at 4 GHz is best met with about 3 to 5 dB of peaking, and a chain that is linear in resistance places most codes well above that.

The degeneration is now a fixed 481 Ω in parallel with switched branches of 1, 2 and 4 mS, so the codes step in conductance. The peaking runs 2.1, 2.5, 3.0, 3.7, 4.6, 5.8, 7.5 and 10.0 dB at tt, and the code that nulls the first post-cursor is 3 at tt, 2 at ss and 5 at ff.
