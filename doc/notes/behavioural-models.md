# Behavioural models for lane bring-up

## VCO phase node at the operating point

The first behavioural VCO gated its phase current with `u(time)`. In ngspice `u(0)` is 0.5, so at the operating point half the current flowed into the 1 TΩ resistor beside the phase capacitor and the node started near 1.85e9 V. At that level the tolerances are far coarser than a cycle, and every band ran at about half its frequency unless the bench set the phase with `.ic`. The gate is now `(time>0)`, which is zero at the operating point, so the phase starts at 0 or at its `.ic` value.

## Loop filter release glitch

Releasing the hold moved vctrl by 4 mV, which then relaxed over tens of nanoseconds. The force strength and the target voltage were both decoded from the hold bits at mid-rail, so while the bits fell the target ran down towards 0.15 V with the force still on. The force now engages only above 0.8 vdd on a hold bit and lets go before the target moves. The force is also strong enough (0.1 S) to settle the C1 nodes within a few nanoseconds of a hold.

## ngspice crash on a floating current source

ngspice 45 ended with a segmentation fault and an empty log when a deck held a bench current source into an otherwise unconnected node together with an `.ic` line. Every `bias` node that a bench drives must reach a block.
