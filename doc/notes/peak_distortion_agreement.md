# Peak-distortion eye against transistors

The model's eye height with aggressors (eye.peak_distortion) is twice the main cursor less the sum of the other
cursors' magnitudes and the worst-aligned sums of the NEXT and FEXT pulses. The lane's agreement rows compare only
the superposed eye of the lane's own bits, so benches/peak_run.py runs the pattern that this height assumes on
transistors, once with both aggressors active and once with them quiet. The model bench runs both at every corner
at the training's CTLE code. The row peak_distortion_agree holds the height's error within 20 %, and crosstalk_agree
holds the crosstalk term's error, the quiet run's height less the active run's against the model's aggressor terms
in the same pattern, within 20 %.

## Run

The victim sends the worst '1' and then the worst '0' at the model's best phase. Every bit within reach of a
decision takes the sign that pushes the decision towards the threshold, and the rails' reaches do not overlap.
Each aggressor is launched a fraction of a UI after the victim, so that its worst alignment (eye.worst_crosstalk_v)
falls on the victim's decision instant, and sends the signs of its own samples there. The deck is the pulse runs'
front end at the code, loading the termination, with the same header, wire loads, KLU, shunt and 1 ps steps.

The decision instant is the victim bit's launch plus the model's best phase. The pulses were taken from their
launch on the same front end, and the pattern is the worst one only at that phase, so a phase scan of the run
would overstate the opening. By superposition of the pulses the pattern gives exactly the model's height, and the
bench refuses to run if it does not.

The pulse records span 20 UI, so each rail needs 20 bits. At ss the run sends 40 bits and ends 41.8 UI (5.2 ns)
after the start of the transient.

## Figures

Transistors against the model, code 3 at every corner, from benches/peak_run.py by hand on the characterisations
of the CI run of ce77b03, whose circuits are unchanged. The ss figures of the height were also given by
`signoff sim signoff/cahringcdr.toml model --corner ss`.

| Corner | Model height, mV | Transistors, mV | pd_error_pct | Model crosstalk, mV | Transistors, mV | pd_crosstalk_error_pct | CPU, s |
|---|---|---|---|---|---|---|---|
| ss | 363.8 | 358.4 | 1.5 | 34.3 | 38.2 | 10.1 | 34 |
| tt | 347.0 | 326.1 | 6.4 | 38.2 | 53.2 | 28.1 | 48 |
| ff | 260.4 | 244.0 | 6.7 | 40.4 | 49.8 | 18.9 | 64 |

The quiet runs gave 396.5, 379.3 and 293.8 mV. The two runs cost 0.6 to 1.1 CPU minutes a corner on one core, and
they run side by side in the bench's pool. crosstalk_agree misses at tt and stays in signoff/pending.

## Crosstalk at the decision instants

The transistors lose more eye to the aggressors than the model, 53 mV against 38 mV at tt. With the victim idle,
runs of each aggressor's worst pattern alone moved the CTLE output by 23.1 mV (NEXT) and 14.9 mV (FEXT) peak to
peak, against 22.9 and 15.3 mV from the model, so the pulses themselves are right. With the aggressors' patterns
inverted, so that they open the eye, the rails moved 24.8 and 24.1 mV against the model's 19.1 mV. At the worst
pattern's decision instants (about ±190 mV at the CTLE output) the aggressors therefore move the output 1.3 to 1.4
times as far as at the idle level of -235 mV, where the characterisation takes their pulses. This is consistent
with the CTLE's compression, since its split-tail pair can swing at most ±350 mV at tt and is steered two thirds
of the way at the idle level. The model's xtalk_loss_pct is low by this amount. It stays within the
specification's 25 % either way.

## What the rows catch

At ss a model whose crosstalk term is four times too large, or added in place of subtracted, moves pd_error_pct to
27.2 % or 20.7 % and fails peak_distortion_agree, while a term halved or doubled moves it only to 6.3 % or 8.1 %,
because the crosstalk takes less than a tenth of the height there (recomputed from a copy of eye.opening_v outside
the repository). A term halved or doubled puts the crosstalk term 55 % or 79 % from the transistors', which
crosstalk_agree fails.

## The victim pulse from a run of its own

Since the characterisation runs the victim's pulse apart from the crosstalk pulses (doc/notes/ci_wall_time.md),
the victim's cursors two to eight UI ahead of the main one no longer carry the aggressors' residues: up to 0.07 mV
in the one run and under 1 µV now, at tt and code 3. Their signs set five victim bits on each rail of the pattern (bits 13, 14, 16,
17 and 18, and 33, 34, 36, 37 and 38 of 40), and all ten flipped. The model bench at tt, by hand with two workers
on transistors and the model, gave these figures before (commit 7686f81) and after (commit 03ee550).

| Figure at tt | One pulse run | Victim apart |
|---|---|---|
| model height, mV | 346.98 | 347.31 |
| transistor height, mV | 326.09 | 328.43 |
| quiet height, mV | 379.27 | 381.47 |
| pd_error_pct | 6.41 | 5.75 |
| pd_crosstalk_error_pct | 28.13 | 27.93 |

The flipped bits moved the transistor openings by about 0.2 mV a bit, against cursors under 0.07 mV in the
pulses, so the superposition of the pulses does not account for the front end's response to those bits.
