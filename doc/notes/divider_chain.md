# Divider chain and demultiplexer timing

## The chain ripples

The reset bench first sampled all three outputs 0.9 of a 4 GHz period after each edge. At ss the third output settles 229 ps after the clock edge that moves it (about 66 ps, 73 ps and 90 ps a stage before the output stage was moved to slvt), so two states were read one edge early. Each stage is now sampled a quarter period later than the one before.

## Clock-to-q of the first divider

With lvt devices the first divider's clock-to-q was 65 ps at tt, which put the first demultiplexer stage 91 ps after the L4 data edge and only 30 ps before the L3 edge (demux_timing, schematic, tt, wire = 2). The local clock, slave pass gate, output NAND and q driver are now slvt and wider, which gives 40 ps at tt and 60 ps at ss.

## Both branches share one sampling instant

The first stages of both branches sample on both edges of ck2, and every edge of ck2 follows a rising edge of the Q clock, so q and qb of the first divider give the same sampling instants. The L3 and L4 data edges are 125 ps apart, and a shared instant can be at most 62.5 ps from the nearer edge of either branch. A 60 ps margin therefore holds only while the clock_to_cmos and divider delay matches the latch and cml_to_cmos delay within 2.5 ps at both corners. In demux_timing (schematic, wire = 2, latch delay assumed 25 ps) the worst first-stage margin is 40 ps at ss (L3 hold) and 60 ps at ff (L4 setup).
