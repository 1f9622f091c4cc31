# Band search ending on band 0

The training code's band search keeps an index of a band beyond the kept one, which stays -1 when no such band is
read. It then took that band as the nearest candidate where `beyond == band - 1`, which also holds for an unset
beyond on band 0. Every search that ended on band 0 therefore read full[-1], one element below the array of
readings. That happens whenever every reading lies above the target, for a target below the bottom band or a fast
part with 4 GHz under band 1. If the stray value happened to lie nearer the target, band became -1 and 0xFFFF
was written to the band register. The test of a target below the bottom band passed only through the stack's
layout.

The fix tests beyond for a set value before comparing it with band - 1 or band + 2. tests/test_training.py runs a
target of 465 counts on the design parameters, under band 0's reading of 475 and every other, and expects band 0
and lock. tests/test_training_sanitizers.py runs the training tests once more with the library built with
-fsanitize=address,undefined and libasan in LD_PRELOAD, and fails on any sanitizer report. With the old line put
back on a copy, that run stopped at training.c:210 with "index -1 out of bounds for type 'int [32]'".
