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

## Attempts on the victim's level

The characterisation now takes the aggressors' pulses with the victim held at the worst-case pattern's rails. The
victim's pulse runs first, beside a dc sweep of the quiet victim driver's level from its low level (-1) to 1.5
through the channel and every code's front end. Each code's target is half its own peak-distortion height without
aggressors (eye.decision_level_v), which is where both rails sit at the decisions, since the aggressors' worst sums
lower the opening by the same amount at every phase. The sweep gives the termination's output that puts each
code's CTLE output at its target (characterise.held_inputs). The code that loads the termination is held there by
the driver's level and the copies by offsets on their ideal inputs. The aggressors then run twice, with the victim
at the high rail and at its negation, and their pulses are averaged (characterise.pulse_runs).

The average is taken because the worst-case pattern loses the aggressors' moves at both rails, each at its own
level. To first order in the aggressors the opening therefore loses the mean pulse's worst sums, and a part of the
pulses that changes sign with the victim's level cancels. That part is large at ss, where the next pulse's worst
sum was 9.4 mV at the high rail and 12.2 mV at the low one. The sweeps' outputs were odd in the driver's level
within 0.11 mV at tt, ss and ff and at four crossings, so the low rail takes the high rail's levels negated. At tt
the driver holds 0.78 of the high level for code 3, and the copies' offsets run from -28 mV (code 0) to +32 mV
(code 7).

Model bench by hand (`signoff sim signoff/cahringcdr.toml model --corner C`) with three workers, transistors
against the model on the same bench's block runs. The idle row is the characterisation as it was.

| Attempt | Commit | Corner | pd_error_pct | pd_crosstalk_error_pct | Model crosstalk, mV | Transistors, mV | xtalk_loss_pct | eye_height_model_mv | code/band/icp | CPU, min |
|---|---|---|---|---|---|---|---|---|---|---|
| victim idle | dfa564f | tt | 5.75 | 27.93 | 38.2 | 53.0 | 9.91 | 347.3 | 3/12/1 | 6.98 |
| a, high rail only | a90494b | tt | 2.53 | 7.80 | 50.0 | 54.2 | 12.96 | 335.6 | 3/12/1 | 7.65 |
| a, high rail only | a90494b | ss | 1.59 | 12.22 | 35.0 | 39.9 | 8.79 | 363.5 | 3/16/2 | 6.54 |
| a, high rail only | e66829d | ff | 1.44 | 1.05 | 50.7 | 50.2 | 16.85 | 250.2 | 3/13/0 | 7.36 |
| c, both rails averaged | 75bd193 | tt | 3.07 | 10.88 | 48.9 | 54.8 | 12.67 | 336.7 | 3/12/1 | 9.09 |
| c, both rails averaged | 75bd193 | ss | 1.80 | 13.69 | 35.5 | 41.2 | 8.92 | 363.0 | 3/16/2 | 8.57 |
| c, both rails averaged | 75bd193 | ff | 1.95 | 1.49 | 49.4 | 50.1 | 16.41 | 251.5 | 3/13/0 | 9.24 |

Every other row of the model bench (bandwidth, peaking, lock, jitter tolerance, icp_product, detector_gain) met at
every corner in both attempts. At tt they gave the idle run's figures but for the jitter tolerance, 0.007 UIpp
lower, and at ss and ff they round to the figures of the CI run of 716b3e5. The first run of attempt a at ff stopped
in the sweep, which then started at -1.5 and found no operating point there (1.0 CPU minute). Starting at the low
level, whose operating point every pulse run solves, fixed it.

Attempt c is kept, although attempt a came nearer at tt and ss, because attempt a's figure depends on which rail it
takes. Both leave the model's term 10 to 14 % short of the transistors' at tt and ss. With the aggressors active the
transistors' rails sit about 27 mV (tt) and 21 mV (ss) nearer the threshold than in the quiet run, where the CTLE's
dc gain is higher, which is consistent with the shortfall. A victim held at the differential zero level, where the
gain is largest, was not run.

The held runs cost about 1.9 CPU minutes a characterisation more than the one aggressor run with the victim idle
(pulse runs and band runs 361 s against 247 s of CPU at tt), and 64 s more wall time with three workers, because
the aggressors' runs wait for the victim's.

### Lane

The lane's agreement rows superpose the same pulses, with the aggressors sending their PRBS7 patterns aligned with
the victim rather than at their worst phase. The lane's model eye at code 3, rebuilt from each characterisation's
pulses for the lane's 127 checked bits, moves as follows. At ss and ff the idle-victim aggressor pulses came from
runs of that part alone on the same commit.

| Corner | Height, victim idle, mV | Height, both rails, mV | Width, victim idle, UI | Width, both rails, UI |
|---|---|---|---|---|
| tt | 380.5 | 381.5 | 0.965 | 0.963 |
| ss | 387.5 | 394.1 | 0.975 | 0.976 |
| ff | 297.5 | 295.9 | 0.943 | 0.941 |

The model's height moves by at most 1.7 % (ss) and its width by at most 0.3 %. The lane bench at tt on commit
5d12fdb (`signoff sim signoff/cahringcdr.toml lane --corner tt`, transistors against the model) gave the
transistor eye as before, 384.7 mV and 0.942 UI, against the model's 381.5 mV and 0.963 UI, so height_error_pct
0.85 and width_error_pct 2.21 (1.1 and 2.4 in the CI run of 716b3e5). The same command ran the rows' points with
doubled wire loads (0.82 and 2.22 %) and with R and C 0.8 (0.17 and 1.43 %), with no bit error at any point, for
23.5, 16.2 and 16.6 CPU minutes. The loop's rows gave 0.319 and 0.308 mV and 14.3 %, as before. The lane was not
run at ss or ff, where against the transistor eyes of the CI run of 716b3e5 (391 and 296 mV, 0.95 and 0.93 UI) the
table's heights give errors of about 0.8 and 0.0 % and widths of about 2.7 and 1.2 %.
