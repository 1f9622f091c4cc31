# Band search after a quarter window

The band search's first three steps read a quarter window (144 counts at 4 GHz) and compare four times its count
with the target. A quarter count lies within one of a quarter of the normal count, so a band whose normal count lies
up to 4 above the target can be kept, and, for a target that is not a multiple of 4, a band up to 3 below it set
aside. The sixth window then reads the kept band or its upper neighbour in full, but the band on the far side of
a candidate that the quarter window misplaced was never read, so the search could keep a band 3 counts off where
its neighbour lay 2 off. On the ss corner file with every band 0.06% low and a target of 516 counts, band 4 read
129 in its quarter window (516) and was kept, its normal window read 519, and band 3, which reads 514, was never
read.

The fix, in training/training.c and rtl/sequencer.sv alike: where the kept band's normal reading lies above the
target, a seventh window reads the band below it, and where the upper neighbour's reading lies at or below the
target, the band above that. The nearest of the bands read is kept, ties to the lower. The extra window costs
1.15 µs where it is taken, and the band search's time-out rose from 16 to 20 ticks (8.2 µs), which holds three
quarter and four normal windows. tests/test_training.py holds the case above, which now keeps band 3.
