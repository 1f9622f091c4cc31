# Lane run cost

## What failed

The lane at tt cost 31.3 CPU minutes on one core: 2.5 for the pulse run, 3.3 for a 3 ns pilot and 25.5 for
the run itself (30.4 ns of 1 ps steps with 957 BSIM-CMG devices and the channel ladder). Four lane points
and the feedback bench's three lanes took most of the 73 minutes of the previous CI run.

## Cause

Three parts of the run carried nothing that the figures use.

- The run ended 48 bits and 1.5 ns after the last checked bit was sent. Cutting the waveform of that run short
  and comparing again (benches/measure.py, the same alignment) gave all 127 checked bits, with no errors, as
  long as it ended 8 bits and 1.5 ns after the last checked bit, or 16 bits and 0.5 ns after it.
- The pilot started the transmitter after 3 ns, and fitted the latch clock edges from 1.8 ns on. At tt the
  ring's half period was settled to 0.01 ps from 0.3 ns on, and a fit to the edges from 0.5 to 1.7 ns
  predicted the edge at 2.88 ns within 0.014 ps.
- ngspice's default sparse solver. With `.options klu` a 3 ns pilot gave the same clock edges within
  5e-5 ps and the same control voltage within 1 µV, in 144 CPU seconds in place of about 200. A 2 ps maximum
  step in place of 1 ps moved the clock edges 0.7 ps within 1.5 ns and was not taken.

## Fix

The lane now sends 16 bits after the checked bits and runs 1.5 ns past the last one sent, so the last
checked bit has 8 bits and 1 ns of margin over the shortest run that still held it. The pilot lasts 1.5 ns,
the clock edges are fitted from 0.5 ns, and every lane deck and pulse deck runs with KLU.

At tt with code 0, band 16, icp 4 and vctrl 0.359 V, both run by hand on the committed circuits, the old
and new lanes gave 0 errors in 127 bits, eye heights of 378.96 and 378.95 mVppd, eye widths of 0.9182 UI
and energies of 1.4988 and 1.5005 pJ/bit, for 31.3 and 17.5 CPU minutes.
