# Frequency pump rate in the training code

## Design

The frequency pump of training/training.c finds the root of the frequency error over its position, the signed
words of pulse given since the start, in counts of a double window. The first reading is the starting hold's
normal-window count. The first pulse takes its length from the design constants (279 pF of filter, buffer gain
0.93 and the icp table). Every later pulse takes the rate from the pump's own readings, as rtl/sequencer.sv does:

- Until readings of both signs bracket the root, the next pulse is the present reading over the secant of the last
  two readings taken at different positions. The secant is taken only where the two readings differ by more than
  their quantisation together (1 count for a double window, 2 for a normal one), otherwise the rate is kept. It is
  kept within a factor of 4 of the design estimate.
- Once the root is bracketed, the next position is the regula falsi between the bracket's ends, at least one word
  inside them. A nonzero reading gives the error's sign exactly, so the bracket never loses the root.

Normal windows are used while the reading lies beyond 6 double counts and the root is not bracketed, double
windows after that. The pump ends at the first double reading of exactly 0.

## What failed

At ss with rscale = cscale = 0.8 the training ended in cal_fail with reason 12, a time-out of the state 4 watchdog
(about 13 us). After an overshoot the double reading stayed at +1 (1179 against 1178) while the pulses shrank to 6,
3, 2 and 1 words.

## Cause

The pump's unit current is a voltage across a resistor of the filter's kind and the filter's capacitors follow
cscale, and the kvco step reads KVCO over the nominal hold span of 0.161 V while the real span is 0.127 V at the
low supply. The true rate at that corner is about 1.7 times the design estimate. The old pump bisected an interval
of the error that assumed the rate within 25% and rescaled the rate only on moves of 4 counts or more, so its
interval no longer held the error and its pulses shrank toward nothing.

## Fix and results

The pump now takes its rate from its readings as described above. Lock times from the soft reset to the checker's
pass, training on the Python model (`training/host.py`, seed 1, target 4 GHz):

| Input | Rate against the estimate | Before (us) | After (us) |
|---|---|---|---|
| tests/cases/parameters_design.json | 1.67 | 20.36 | 17.88 |
| tests/cases/logic_tt.json | 1.09 | 18.10 | 18.13 |
| tests/cases/logic_ss.json | 0.77 | 18.27 | 18.29 |
| tests/cases/logic_ff.json | 1.80 | 18.20 | 18.16 |
| fresh tt characterisation | 1.09 | 16.92 | 16.81 |
| tests/cases/parameters_ss_small_passives.json | 1.73 | reason 12 | 19.25 |

With the plant's pump currents scaled by 0.5 and 2 and the VCO table shifted in 17 steps of 0.05% (so that the
starting error sweeps over several counts), the training locked in all 102 runs on logic_tt.json and on the
small-passive corner. At tt with half the current (0.55 of the estimate) 6 of the 17 runs took more than 20 us and
the slowest pump took 12.9 us, near the watchdog's limit, because a reading that stays on one side within its
quantisation leaves the rate at its earlier value.
