# Loop-sign bench read the ripple

## What failed

The first feedback bench compared the mean of vctrl over one pump rotation with the value of vctrl at the
instant that the first bit reached the latches. At tt it read -0.60 mV for data started 0.15 UI early and
+0.02 mV for data started 0.15 UI late, which looked like a loop of the wrong sign.

## Cause

vctrl carries about ±0.8 mV of ripple from the pump's pulses and its rotation, more than the move that a
0.15 UI offset causes within a few nanoseconds (about 1 mV, since the filter's R·C2 is 7.8 ns). The single
reference sample fell at a different point of the ripple in each run. Probing the filter showed the right
sign: against a run started at the eye centre, the filter's differential voltage rose 1.1 mV when the data
came early and fell 1.0 mV when they came late, and the error pulses covered 0.227, 0.172 and 0.118 of the
time for early, centred and late data.

## Fix

The bench now runs the lane three times, started at the eye centre, 0.15 UI early and 0.15 UI late, and
compares the means of the filter's differential voltage over the same whole rotation cycle in each. vctrl is
not used there, because the buffer between the filter and vctrl has a pole near 25 MHz (an AC run of the
loop_filter at tt gives -2.8 dB and -58 degrees at 32 MHz), so vctrl lags the filter by about 6 ns and had moved
by only 0.01 mV in the probed runs. The buffer's sign is checked apart: filter_state() fails unless vctrl rises
with the differential voltage. The buffer's pole also costs the loop about 9 degrees of phase at 4 MHz, which
the model must carry.
