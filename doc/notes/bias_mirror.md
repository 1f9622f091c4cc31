# Bias mirror output resistance

The first bias block mirrored the reference through single devices (an NMOS diode and mirror, a PMOS diode and one PMOS a output). Its outputs gave 22.5 µA at a pin voltage of 0.25 V and 20.1 µA at 0.45 V at tt, and 24.0 to 21.0 µA at ff.

Two effects caused it. The output resistance of a single fixed-length device is low (gds/ID near 0.6 /V in tables/gmid_tt.csv), and the NMOS mirror ran at the PMOS diode's drain voltage of about 0.4 V against the 0.3 V of its reference diode.

Every device of the mirror is now a stacked pair with a common gate, and the reference diode is stacked like its mirror. The output current moves from 20.5 to 19.3 µA over 0.25 to 0.45 V at tt, and stays within 20.5 µA to 19.9 µA at ff. At ss the top of the window (0.45 V) leaves only 0.215 V across the output stack, and the current falls to 18.6 µA there.

These figures hold for the outputs that stay on the fixed reference (the ring, the pump, the filter and the converters). The outputs of the resistor-loaded stages use the same stacked devices but mirror a master whose current follows vdd/R (doc/notes/constant_swing_bias.md). At tt and a pin of 0.30 V they give 20.1 µA, and 19.6 µA at 0.40 V.
