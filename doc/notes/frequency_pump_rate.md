# Frequency pump rate and its end

## Design

The frequency pump of training/training.c and rtl/sequencer.sv finds the root of the frequency error over its
position, the signed words of pulse given since the start, in counts of a double window (1152 at 4 GHz). The first
reading is the starting hold's normal-window count, doubled. The pump runs as follows:

- The first pulse takes 32 words a count of that reading's error, which lies inside the corners' rates of about
  18 to 45 words a count. No design constant of the filter or the pump enters it.
- Every later pulse takes the secant of the latest reading against an anchor, the reading before the last pulse
  whose difference from the latest exceeds their quantisation together (1 count for a double window, 2 for a
  normal one). Until the readings resolve the travel the anchor stays and the rate is kept. The rate is kept
  within a factor of 4 of the first.
- Each pulse aims 1.5 counts past the root, so that the double window after it reads either exactly twice the
  target or the other side of it. Pulses are cut at 1024 words.
- The pump ends at a double reading of exactly 0, or at the first pair of double readings of opposite sign, where
  it moves to the regula falsi point between them without another window. Each reading lies within one count of
  its window's true count, and the error moves linearly with the pulse words, so the error at that point also lies
  within one count, as after an exact reading.
- After three double windows without either end, or where the negative reading lies at a higher position than the
  positive one (a pump that moves the frequency the wrong way), it fails with reason 5.

A double window of 360 reference cycles reads the clk_word edges that it spans, one more or one less by their
phase, so an end leaves at most 3.47 MHz at 4 GHz (plant.residual_bounds_hz, the bounds either side of twice the
target count), and the model's hand-off starts from the larger bound with the sign of the pumped error. The
pump's time-out (56 ticks of 409.6 ns, 22.9 µs) holds three double windows and four pulses of 1024 words
(about 15.6 µs at 2 ns a word), so reason 5 ends a pump that does not converge before the time-out does.

## What failed

With the pump's first pulse sized from the design constants (279 pF, buffer gain 0.93 and the icp table) and the
secant after it, aiming at the root and ending only at an exact double reading, the training on the corner files
with every band's frequency scaled by one factor (101 points over ±1%, 184-cycle windows) locked in up to 20.5 µs
at tt, 23.0 µs at ss and 23.3 µs at ff. The pump took up to five double windows (12.9 µs) against a time-out of
13.1 µs, so a pump that did not converge ended in reason 12 rather than 5, as two of 101 points did at ff in an
earlier run. The corners' true rate was 0.65 to 1.82 times the design estimate.

## Cause

A double window reads exactly twice the target only where the error lies within one count, and then only for a
fraction 1 - |error| of the windows' phases. A pump that aims at the root from readings quantised to a count lands
on either side of it, so each window ended the pump only about half of the time, and the tail of the sweep took
four or five windows.

## Fix and results

The pump now aims past the root and ends on a pair of opposite readings, and its rate comes from its own
readings only, as described above. Training on the model (`training/host.py`, seed 1, target 4 GHz, corner files
tests/cases/logic_*.json and the other inputs named), every band scaled by one factor:

| Input | Points over ±1% | Worst lock (µs) | Failures | Longest pump (µs) | Largest pumped error (MHz) |
|---|---|---|---|---|---|
| logic_tt.json | 201 | 15.94 | 0 | 5.83 | 2.80 |
| logic_ss.json | 201 | 17.46 | 0 | 6.09 | 3.12 |
| logic_ff.json | 201 | 17.22 | 0 | 5.93 | 2.91 |
| parameters_design.json | 101 | 17.15 | 0 | 5.93 | 3.18 |
| parameters_ss_small_passives.json | 101 | 16.00 | 0 | 5.78 | 3.28 |
| logic_tt.json, pump current halved | 101 | 18.95 | 0 | 8.74 | 2.79 |
| logic_tt.json, pump current doubled | 101 | 16.01 | 0 | 5.80 | 3.01 |

At the corners no point took a third double window. With the pump current halved (about 66 words a count, past
the corners' range) 16 of 101 points took three, and before the anchor was kept over unresolved readings one of
them ended in reason 5, because two readings in a row differed by no more than their quantisation and left the
first rate in place. The ff corner file with every band 0.78% low, which once ended in cal_fail with reason 12,
locks in 16.0 µs (tests/test_training.py).

The sequencer, run in tb/sequencer with the acquisition model at 21 points over ±1% on each corner file, locked at
all 63, in at most 15.9, 16.8 and 17.2 µs at tt, ss and ff, and kept the nearest band within a count at every
point.
