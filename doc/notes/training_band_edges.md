# Training at the top band's window end

With the ring of 576 varactor fins, 4 GHz at ss with doubled wire loads lies in band 31, the top band, near the top
of the control window (0.40 V), above its hold-high level (0.61 of vdd, 0.406 V at 0.665 V). In the sign-off run of
456880a the lane there stopped in training twice over. The band search read band 31 at the middle hold 20 counts
below the target and gave up with reason 1, because it allowed only 6 counts past the top band. With that widened,
the kvco step read hold high 2 counts below the target and gave up with reason 1, because it took the hold levels
for the window's ends. With that widened too, the frequency pump started from the middle hold, 20 counts away, and
timed out (reason 12).

The fix, in training/training.c: the search gives up on the outermost band only 36 counts beyond its middle
reading, past any band's tuning; the kvco step lets through a target within a quarter of the hold span past hold
high or low, where the window still reaches; and the pump starts from the hold whose reading the target lies past.
rtl/sequencer.sv takes all three, the third since 4052745, and tests/test_sequencer.py locks it past the hold high and low
readings of the outermost bands on the design parameters. After the fix,
`signoff sim signoff/cahringcdr.toml lane --corner ss --at wire=2` at 5476178 trained to band 31, icp 6 and vctrl
0.404 V on the model and gave 0 errors in 127 bits on transistors.

The same run's crossed-pump fault crashed instead of failing detector_gain: with its outputs crossed, the new pump's
unit current reads about zero, which the characterisation refused. Unit currents are now taken as measured, and the
model bench judges a pump without positive unit current on the design's current (kpd_ratio -0.958 by hand on a
patched copy at tt).

Since the ring's fixed capacitor was cut to 280 fins, 4 GHz at ss with doubled wire loads lies on an interior band
(bands 20 to 31 reach it, and the lane bench's training kept band 25 in a hand run of signoff sim), so these edge cases no longer arise at a
locked corner. The fixes stay, because a die between corners can still put the target there.
