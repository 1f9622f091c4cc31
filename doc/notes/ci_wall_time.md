# CI wall time

## What failed

The sign-off run of `bash .ci/run` on a clean clone of d196242 took 70 minutes on 8 cores, 55 for the
specification's benches side by side and 15 for the two planted faults after them, and the landing run of
642cedd took 87 minutes (5231 s). CI must end within 60.

## Cause

The benches took 426 CPU minutes, and signoff ran eight bench points at a time, each with two ngspice runs, so
the wall time followed the CPU time (doc/bench_minutes.md of that run).

- pdcp ran 16 seeds at each of the window's three points at six corners and wire loads: 60 runs on the ring's
  clock at each point, 30 to 38 CPU minutes a point and 205 in all.
- Every characterisation (four lanes, three model points and the feedback bench) ran the channel once for each
  of the eight CTLE codes. One code at each corner left the operating point singular on a latch load's bias
  node, and its operating point went through source stepping with a fresh factorisation of the channel ladder at
  each step: code 0 at tt took 133 CPU seconds in place of 31.
- The crossed-pump fault sat on the feedback bench's loop_sign_early row, so the fault phase reran a whole
  characterisation, training and three transistor lanes: 14.7 minutes after the main run.

Tried and not taken: the eight seeds of one window point as copies of the detector and pump in one run on one
ring, each behind its own clock buffer on ideal copies of the ring's outputs. It gave the single runs' phase
errors within 0.0004 UI at tt, but took 200 CPU seconds against 232 for eight runs, because the copies, not
the ring, carry most of the run's devices and time steps.

## Fix

- pdcp runs the short fixed-seed mismatch run that the specification asks of CI, 8 seeds at each point, and is
  held to 0.1 UI both on its worst seed (the locked rows) and on the mean plus three standard deviations of the
  seeds at each point (rows phase_error_3sigma and phase_error_3sigma_wire2 of the project's own). In the CI run
  of d196242 the 3 sigma bound of its first 8 seeds lay above the worst of its 16 seeds at every one of the 18
  points and corners. `make pdcp-seeds` runs 16 seeds at the six corners and wire loads and keeps its results in
  doc/pdcp_seeds.md.
- One pulse run carries all eight codes: code 3's front end loads the termination as in the lane, and the other
  codes' CTLE, limiting amplifier and latch load hang on ideal copies of the termination's outputs. At tt the
  copies' pulses stayed within 0.12 % of the victim's peak and 0.5 % of the crosstalk pulses' peaks from the
  runs of each code on its own, and the run took 92 CPU seconds against about 300 for the eight.
- The pulse run shunts every node to ground with 1 Tohm (rshunt), which lets the operating point's first step
  factor: code 0 at tt took 43 s in place of 133 and moved by at most 22 µV of its 460 mV.
- The characterisation's band runs measure each case for 0.75 ns after 0.15 ns of settling, from two rising
  crossings or more, in place of the vco bench's 1 ns after 0.25 ns: 0.9 ns a case in place of 1.25. On the band
  runs of the CI run of d196242 at tt, ss, ff and ss with doubled wire loads, the shorter windows read every case
  within 0.008 % of the longer ones.
- The crossed-pump fault now swaps the pump's output pins in its own subcircuit, and fails the model bench's
  detector_gain row, the detector and pump gain over the ideal Hogge detector's at the pump's unit current. The
  feedback bench keeps its rows.
- The feedback bench's rows come first among the project's own, so that signoff starts it before the divider
  decks rather than after them.

## What moved

By hand at tt, ss and ff on the model bench (benches/model_bench.py, transistor block runs, model and training),
the one-run pulses gave every printed figure of the earlier runs to its last digit. The shorter band runs moved
the band frequencies by under 0.008 %, and that moved two of the training's choices:

- At tt the lock time went from 15.1 to 17.5 µs (limit 20). The two register traces part at the status polls
  during the frequency pump and hand-off; the cause within those steps was not traced.
- At ff the training chose icp 2 in place of 1. Icp·R·KVCO moved from 3.1 % to 13.5 % off its nominal value
  (limit 15) and the jitter-transfer bandwidth from 6.88 to 7.64 MHz (limit 8).

Both come from the training's counts: its KVCO is the count difference between the hold levels over a 176-cycle
window, one count in about 25, divided by the nominal hold span, so a change of one count moves the estimate by
about 4 % and can move icp across a code boundary at ff. The model and its rows take what the training chose, so
the rows report the training's accuracy as it is.

## The CI run of a0a942a

The sign-off run of `bash .ci/run` on a clean clone of a0a942a (8 cores, HOME empty) took 64 minutes: 54 for
the specification's benches and 9 for the faults. The benches printed 385 CPU minutes in all, against 426 in
the run of d196242, while the same work cost more CPU time on the machine that day: the vco bench, which did
not change, took 5.0 to 6.0 CPU minutes a point against 4.1 to 4.6. The feedback bench started 34 minutes into
the run, after the divider decks, and ended it, 3 minutes after the last lane.

The run failed one check: signoff counted the crossed-pump fault as not caught. The characterisation then
raised an error on a detector and pump gain of the wrong sign, so the model bench gave no figure, and signoff
requires the row to go from a pass to a fail, not to an error. The characterisation now records the signed
gain, the model bench prints the ratio (negative for a crossed pump) and leaves out the rows of a loop that
it cannot model, and the training, on a negative gain, ends in cal_fail with reason 14.

## The CI run of 61a178b

The same run on a clean clone of 61a178b passed every check that is not on the pending list and caught both
faults: pump_pins_crossed gave a detector gain ratio of -114556 at tt (the crossed pins leave the unit current
near zero and the gain negative), and loop_filter_c1_tenth 11.3 to 13.9 dB of peaking. It took 62 minutes: 54
for the benches, 7 for the faults and under 2 for the set-up and tests. The benches printed 393 CPU minutes, 163
of them pdcp's and 130 the lane's (doc/bench_minutes.md). The feedback bench started 30 minutes into the run, before the
divider decks now, and ended 3 minutes before the last lane. That lane, at ss with doubled wire loads, ended the
benches: it starts when the model's first points end, 16 minutes in, and its runs one after another took 38
minutes beside the others. The time is still over the 60
that CI must end within, and stays on the pending list as ci_wall_time.

The same run on a clean clone of b5daaf8, whose benches write the same decks, took 58 minutes, with both faults
caught. The two runs put the wall time at the 60-minute limit, and it stays on the pending list.

## The CI runs of 456880a to a1a65ec

Since 61a178b the vco bench runs the drift box at all six points, and the pump_cm and logic benches and the logic
fault joined. The run of 456880a took 80 minutes, that of 01d47b2 71 and that of a1a65ec 82 (64 for the
benches, 16 for the faults, 445 CPU minutes, doc/bench_minutes.md). In the run of a1a65ec the faults started
together, and signoff ran four of their bench runs at once: the logic fault, the C1 fault's model bench at tt
and ss and the crossed-pump fault's at tt. The C1 fault's model bench at ff started only when those ended, 8
minutes later, so two model bench runs of 8 minutes each, one after the other, set the faults' 16 minutes. Each
model bench run spends about 330 s of its wall time in the pulses and bands of its characterisation, on the two
ngspice runs at a time that a bench's pool takes (a quarter of the cores). The faults' time therefore rests on a
model bench run's wall time, and the benches' on the CPU minutes, which the machine runs at about 7 cores busy.

## The CI run of ce77b03

The constant-swing bias and the retimed demultiplexer brought two points of the project's own rows at ss with
rscale and cscale 0.8: a lane and a pdcp point. The sign-off run of `bash .ci/run` on a clean clone of ce77b03
(8 cores, HOME empty) took 72 minutes: 59 for the specification's benches, 12 for the three planted faults and 2
for the set-up and tests. The benches printed 355 CPU minutes (doc/bench_minutes.md), and the whole run 404 CPU
minutes with the faults and tests.

Work taken out, each measured in the same run:

- The feedback bench is gone. The lane bench at tt runs the two lanes started early and late beside its own run,
  which serves as the centre run, because its deck is the centre run's up to the end of the feedback window. The
  feedback bench's own characterisation and training (8.8 CPU minutes at tt in this run, from the lane's
  characterise/timing.json), tune, pulse and pilot (3.7) and its centre run (about 10.1, as long as the early and
  late runs) are no longer run: about 23 CPU minutes. The early and late runs cost 20.2.
- pdcp runs with KLU: at ss by hand, the same phase errors to 1e-5 UI in 5.41 CPU minutes against 5.95, about
  9%, or about 12 CPU minutes over the seven pdcp points of this run. KLU in the vco bench's decks gave no gain
  (2.06 against 2.02 CPU minutes at ss) and was not taken.

The crossing's two points cost 26.6 (lane) and 15.8 (pdcp) CPU minutes, so the run carries about 7 CPU minutes more
than the same benches would have without the crossing and without these two changes. The run of a1a65ec printed 445
CPU minutes for the benches, but the vco bench, whose decks changed only in the clock buffer's output stage, took
49.8 CPU minutes here against 70.1 there, so the two machines' days differ by about a quarter and the totals are
not compared.

The crossing's lane started 34 minutes into the benches and ended them, 24 minutes later, because signoff starts
bench points in the order of the rows and its rows stood after the locked ones and most of the project's own. The
small-passives rows now come first among the project's own rows, so that the crossing's lane starts with the
locked corners' later points; the effect on the wall time is not measured yet.

## Ordering and the flow

The bench points of the run of ce77b03 ended at the crossing's lane: from 45 minutes on it ran alone for 13
minutes, because its rows stood after every locked row. On this machine ngspice runs gain almost nothing past four
at once: eight copies of one pdcp seed deck took 40.8 s together against 11.0 s for one, with other work on the
machine, so the benches are bound by their total CPU and any point left to run alone at the end adds its own
length. The rows of the project's own on the longest points stand in signoff/rows/first.toml, which the
configuration includes: the flow's word_period row, the lane's rows at the small-passives crossing and new
agreement rows at that crossing and at ss with doubled wire loads. In the CI run of af57e3a signoff started the
points of the locked rows first, in their order, whatever the include list's order, then those of first.toml and
last the configuration's own, so the crossing's lane started 39.8 minutes in, after the flow (37.4), and ahead of
the other points of the project's own rows.

Splitting the characterisation's pulse run in two, each with code 3 loading the termination, was tried and
dropped: by hand at tt the one run took 63.3 s of wall and 63.0 s of CPU, and the two side by side 71.9 s of wall
and 125.4 s of CPU, because the channel and termination, which both runs carry, cost most of the run. The pulses
agreed within 0.2 µV.

The flow joined in this run, with four threads. It started 37.4 minutes in and took 65.3 CPU minutes, most of
them in the detailed router (doc/notes/logic_flow.md), and it ended the main run at 65 minutes. Its planted fault
ran it again after the main run, beside the three other faults' model and logic benches, and the faults took 23
minutes. The whole run took 91 minutes, and the benches printed 471 CPU minutes (doc/bench_minutes.md). The same
vco, pdcp and lane points took about a quarter longer than in the run of ce77b03 on circuits that had not changed,
so the machine was slower that day, and the rest of the growth is the flow, its fault and the model bench's lock
sweep and peak-distortion runs (model 41.2 CPU minutes against 25.8).

## The pool and the pulse runs side by side

Before this change, `make lane` in a fresh clone on an idle 8-core machine took 13 minutes of wall time for 15.5 CPU minutes, about
one core busy, because a bench's own pool took a quarter of the cores even when it ran alone, and the
characterisation's pulses were one long run. A bench's pool (spice.pool_size()) now takes every core when it runs
alone and a quarter of them under signoff, which sets $SIGNOFF_DIR. $CAHRINGCDR_JOBS still overrides both, so
every bench under signoff sizes its pool as before.

The characterisation's pulses now run as two parts side by side in the pool, every code in both and code 3's
front end loading the termination, as in the one run. The next and fext pulses share one run, which is the one
run up to the end of the fext record, and the victim's pulse has a run of its own. `make pulse-split`
(benches/pulse_split.py) runs the one run alone and then the parts, and holds every sample of every code's victim,
next and fext pulse within 1 % of that pulse's own peak from the one run's.

| Pulse runs at tt, transistors, 2 workers | Wall, s | CPU, s | Worst sample against the one run, % of peak |
|---|---|---|---|
| one run of the three pulses | 94.9 | 94.4 | |
| next and fext, and the victim, side by side | 64.4 (victim 45.1) | 109.1 | next 0, fext 0, victim 0.078 (code 7) |

These figures come from `make pulse-split` at commit 1d596f0 with CAHRINGCDR_JOBS=2, on a machine shared with
other work. Since the crosstalk pulses moved to runs of their own at the victim's levels, the target checks the
victim's run alone, and at c936bd1 (CAHRINGCDR_JOBS=2, beside other work) it gave the victim's worst sample at
0.078 % of its peak (code 7), the one run 92.6 s of wall and the parts 65.5 s. A trial of three parts, each pulse in a run of its own, moved the fext pulses by 1.69 to 2.16 % of
their peaks, because the one run's fext record carries the tail of the next pulse sent 20 UI before it. The fext
pulse therefore stays behind the next pulse. The victim's differences lie ahead of its main cursor, where the one
run carries the aggressors' tails: up to 0.15 mV of peaks of 188 to 226 mV there, and under 0.03 mV after the
peak.

The parts carry the victim run's own lead and record, 3.5 UI more than the one run. ngspice's rusage on copies of
the decks of that run, run by hand one after another, counted 8828 time points and 19084 Newton iterations for
the parts against 8182 and 17637 for the one run, 8 % more, and each run's operating point took 151 of them.
Their analysis took 101.0 and 98.7 s against 83.9 and 84.6 s, 17 to 20 % more. Whole characterisations at tt on one
worker, one after another in the order below while other work loaded the machine 3 to 10 deep, spread too widely
to show that difference.

| Characterisation at tt, one worker | Pulses and bands, CPU s | Pump, CPU s |
|---|---|---|
| one run (commit 7686f81), first | 302.3 | 59.1 |
| parts (commit 03ee550), first | 256.9 | 57.6 |
| one run, second | 231.1 | 62.4 |
| parts, second | 238.2 | 61.2 |

With two workers, as under signoff, the band runs keep both workers busy throughout, so the split saves no wall
time there. The model bench at tt with two workers took 6.64 CPU minutes with the one run (commit 7686f81) and
7.39 with the parts (commit 03ee550), run one after the other. With eight workers the longest pulse run bounds the
pulses and bands, 64 s in place of 95 s in the runs above, while the band runs (about 150 CPU seconds) share the
other six workers. The characterisation with eight workers was not run, because the machine was shared.

The lane bench at tt on commit 03ee550 with two workers (CAHRINGCDR_JOBS=2) took 17.1 CPU minutes and 14.4
minutes of wall time. On transistors it gave 0 errors in 127 bits, an eye of 384.74 mV and 0.9424 UI and 1.528
pJ/bit, and the model agreed within 1.10 % in height and 2.42 % in width, the figures of the CI run of 6cf0f12 to
their printed digits. The victim pulse from its own run moved the model bench's peak-distortion rows at tt
(doc/notes/peak_distortion_agreement.md).

## The logic's flow

The flow bench took 57.3 CPU minutes in the CI run of 6cf0f12 (doc/bench_minutes.md), and signoff runs it a
second time for its planted fault. Its steps were timed from the flow's own logs and /usr/bin/time, by
`signoff sim signoff/cahringcdr.toml flow` with two threads on this machine, one run at a time. The column of
6303890 is a copy of 07c581e with that commit's global routing settings, which are all that it changes in the
flow.

| Step | 07c581e, wall (min) | 07c581e, CPU (min) | 6303890, wall (min) | 6303890, CPU (min) |
|---|---|---|---|---|
| synthesis | 0.5 | 0.5 | 0.5 | 0.5 |
| floorplan, taps and power grid | 0.4 | 0.5 | 0.4 | 0.5 |
| placement and its repair | 1.3 | 1.7 | 1.3 | 1.8 |
| clock tree and the repair after it | 0.5 | 0.7 | 0.5 | 0.6 |
| global routing with pin access and its repair | 1.9 | 3.6 | 2.0 | 3.7 |
| detailed routing | 13.6 | 26.3 | 10.8 | 20.9 |
| filler cells, density fill and GDS | 0.2 | 0.2 | 0.2 | 0.2 |
| final report with extraction and images | 0.6 | 0.7 | 0.5 | 0.6 |
| the bench in all | 19.6 | 34.8 | 16.7 | 29.4 |

On 07c581e, with the platform's global routing settings, the detailed router spent 2.7 CPU minutes on pin
access (the global router had spent as much on its own), 7.5 on a first pass that left 2229 violations, 8.6 on
a second that left 203, 4.2 on a third that left 82 and 2.8 on three more to none. The global router had put
92 % of the wiring on M2 and M3 and almost none above M5, and the first pass's violations lay there, 885 of them
end-of-line keep-outs on M2.

Tried:

- Steps that no row reads: filler cells, density fill and the GDS take 0.2 CPU minutes together, and the final
  report with its extraction and images 0.7. None was dropped, and `make layout-png` draws the GDS.
- M2 and M3 at 40 % of their tracks in global routing (flow/fastroute.tcl, 6303890), the other layers at the
  platform's 75 %: a quarter of the M2 and M3 wiring moved to M4 and M5 with no overflow, the first pass left
  1987 violations in 6.3 CPU minutes, and the router ended after four passes in 17.6 CPU minutes against 23.2.
  The bench took 29.4 CPU minutes and 16.7 of wall time against 34.8 and 19.6, with every row met and the slacks
  within 6 ps of the run of 07c581e. Taken.
- The thread count was not changed. The detailed router used 1.93 cores on two threads, so the CI's four
  threads (twice a bench pool) keep its wall time near half of its CPU time. More threads would help the planted
  fault's rerun, which runs after the main run beside three shorter faults, but the bench cannot tell the two
  runs apart, and the main run starts the flow beside the lanes.

The measured din window also took most of the din delay buffers out: 17 hold buffers after the tree where the
flow had put about ten on each din bit. Its planted fault (doc/notes/logic_flow.md) runs the same flow: 34.9 CPU
minutes on 07c581e with the fault's patch and 27.9 on 57739dc. Figures from this machine and from the CI's are not compared: the
same decks have run several times faster on one machine than on another.

## The CI run of 716b3e5

The sign-off run of `bash .ci/run` on a clean clone of 716b3e5 (8 cores, HOME empty) took 62 minutes: 47 for the
specification's benches side by side, 13 for the five planted faults and 3 for the set-up and tests. The benches
printed 356 CPU minutes, against 368 in the run of 6cf0f12. The flow, with the global routing of
flow/fastroute.tcl, took 34.7 CPU minutes in place of 57.3. pdcp, with the lane's loads on the detector and the
pump's larger sources, took 135.7 in place of 123.2, and pump_cm, with its 400 ns closed run and its new point at
ss with rscale and cscale 0.8, 18.6 in place of 10.9. The faults' 13 minutes are mostly the flow's rerun for
flow_ripple_adders. The run stays 2 minutes over the 60 that it must end within, and far from the 30 that it aims
at, because the benches' CPU minutes over eight cores already take 45.

## The CI run of 37b2f10

The benches now borrow idle cores under signoff (sim/spice.py admit): a bench keeps its quarter of the cores
going and starts a run beyond it only while the machine has fewer threads ready to run than cores, and the flow
takes the cores idle at its start where they are more than twice a share. By hand, the model bench at tt under
signoff sim took 2.9 minutes of wall time beside two other jobs, against 4.1 minutes for the same point in the
faults of the CI run of 716b3e5. The characterisation now takes the crosstalk pulses after the victim's pulse,
at the victim's decision levels, which costs about 1.9 CPU minutes and a minute of wall time a characterisation
(doc/notes/peak_distortion_agreement.md).

The sign-off run of `bash .ci/run` on a clean clone of 37b2f10 took 69 minutes: 54 for the specification's
benches, 13 for the five planted faults and 2.5 for the set-up and tests, with 342 CPU minutes for the benches
against 356. A `make margins` run of four benches at once shared the machine for its first 21 minutes, so the
figure is not a measurement of the CI alone; the vco points, which ran only in those minutes, took 10.5 minutes
of wall time against 5.6 in the run of 716b3e5. The faults took as long as before: signoff ran the three points
of loop_filter_c1_tenth one after another (4, 4 and about 4 minutes), and the flow's rerun for flow_ripple_adders
took 8 minutes beside them. The landing run of 481a213, which carries the same benches as 716b3e5, took 55.5
minutes on the landing machine.

## Steps side by side and a shorter flow

Two changes since 37b2f10 aim at the wall time, and neither moves a figure.

Steps that need nothing of each other now run side by side. In the characterisation the band runs and the
filter's runs start with the victim's pulse run and the level sweep, and the pump's runs as soon as the bands are
in, beside the aggressors' pulse runs. The pump's filter relation, unit currents and amplifier lead run beside its
pilot. The model bench runs its peak-distortion runs beside the lock sweep, whose training processes take the
cores that are idle at its start under signoff, and the lane bench runs its isolated pulse beside the VCO tuning.
By hand under `signoff sim`, with a four-thread flow on the machine, the model bench at tt gave every figure of the
CI run of 37b2f10 to its last digit in 2.97 minutes of wall time, and its characterisation took 146 s against 214 s
for the same point in the planted-fault phase of that run. The lane bench at tt gave every figure of that run
unchanged in 17.5 minutes of wall time beside the same flow. The parts now overlap, so characterise/timing.json
gives each part's start and wall time and only the whole characterisation's CPU time.

The flow's detailed router now takes the pin access that global routing found, and no stage writes timing
metrics that no row reads (doc/notes/logic_flow.md, section A shorter flow). The routed layout is the same DEF as
before, and the bench took 26.4 CPU minutes against 34.6 on two threads by hand. The planted fault's rerun took
8.6 minutes of wall time on four threads, against 12.7 in the CI run of 37b2f10, where three other faults ran
beside it.

Tried and not taken: the lane deck's operating point takes about 45 CPU seconds of every lane run (the pilot, the
run and the runs started early and late), most of it in KLU's factorisations during dynamic gmin stepping. Each
attempt ran the lane deck of the CI run of 37b2f10 at tt by hand, to 10 ps for the operating point and to 2 ns for
the transient.

- A .nodeset of the lane's 498 nodes from an earlier operating point left the gmin stepping in place (709
  iterations against 854), and one of all 1533 nodes stopped ngspice with an out-of-memory error.
- The Sparse solver found the same point (within 92 µV) in 18 s, but its transient took 75.6 s for the 2 ns
  against 35.1 s with KLU.
- Source stepping (gminsteps 0, 4 and 10) took 3 to 5 s, but it settled the demultiplexer's outputs, its latches
  and the pump's rotation in other states, so every run would start from another power-up state.

## The CI run of cba8139

The sign-off run of `bash .ci/run` on a clean clone of cba8139 (8 cores, HOME empty, nothing else on the machine)
took 57.8 minutes: 44 for the specification's benches side by side, 11.7 for the five planted faults and 2 for
the set-up and tests. It passed every check that is not on the pending list, caught all five faults, and gave every
figure of the CI run of 37b2f10 unchanged (values.csv of the two runs are the same). The benches printed 321 CPU
minutes against 342, 30.0 of them the flow's against 34.4 (doc/bench_minutes.md).

In the faults, signoff ran the three points of loop_filter_c1_tenth one after another in 4.4 (tt, beside the
three shorter faults), 2.7 and 2.7 minutes, 9.9 in all against 13.2, and the flow's rerun for flow_ripple_adders took 11.6 minutes beside them
(30.4 CPU minutes) and ended the run. The benches' last 4 minutes were the lane at the small-passives crossing
alone, whose own run is one ngspice thread.

The run is 2.2 minutes inside the limit of 60 on this machine, and the landing machine has been both faster and
slower: 55.5 minutes for 481a213 against 62 here for the same benches, and 71.9 for a64c9d1 against 69 here with
another job on the machine. The margin is inside that spread, so ci_wall_time stays on the pending list until a
landing run holds it.

## The pump's window ends

The CI run of ae66d4e took 95 minutes on 8 cores: 2 for set-up and tests, 64 for the specification's benches
with the machine to itself, and 29 for the five planted faults, whose last 23 minutes three benches run by hand
shared (two pdcp points and one pump_cm point, three workers each). pump_cm now runs two more closed runs of 560 ns, from
the low and the high hold after a 200 ns frequency pulse, and took 17 to 21 CPU minutes a point against 4.7. Its
planted slip, pump_cmfb_mirror_two_fins, reruns one such point after the main run. Every other bench also took
more CPU minutes than in the CI run of cba8139 (lane at tt 35.6 against 25.1, pdcp at tt 26.8 against 17.9) while
more of them overlapped, and the last benches to start (pump_cm and the crossings of ss with small passives)
ended about 64 minutes in. No attempt to shorten the new runs was made: a shorter tail would time settling on a
drift window closer to the hand-off.

## A longer step for the runs from the hold ends

pump_cm's two runs from the hold ends now take a maximum step of 10 ps with trapezoidal integration, in place of
5 ps with gear. With gear they stall on the first clk edge at ff from 8 ps and at ss with rscale and cscale 0.8
from 15 ps. The runs below are the ends decks of the pump of 5197d8f, run one at a time by hand on this machine
with one ngspice thread each while other work shared it, with the figures that the bench takes from them.

| Point | Hold | Settling, gear 5 ps (µs) | Settling, trapezoidal 10 ps (µs) | Headroom, gear 5 ps (mV) | Headroom, trapezoidal 10 ps (mV) | CPU, gear 5 ps (min) | CPU, trapezoidal 10 ps (min) |
|---|---|---|---|---|---|---|---|
| ss, R and C 0.8 | low | 0.081043 | 0.081040 | 17.5212 | 17.5208 | 5.75 | 3.52 |
| ss, R and C 0.8 | high | 0.078043 | 0.078041 | 20.3965 | 20.3967 | 5.34 | 2.99 |
| ff | low | 0.023047 | 0.023047 | | | 5.80 | 3.08 |
| tt | low | 0.059032 | 0.059035 | | | 5.26 | 2.72 |

Settling moves by under 0.01 ns and headroom by 0.0011 mV or less. The ff and tt runs were judged against the
compliance of the crossing, so their headroom is left out of the table, and it moves by 0.0011 mV at ff and
0.0001 mV at tt. On the pump of attempt 3 in doc/notes/pump_common_mode.md (both frequency sinks on while idle, not
adopted), the runs at ss settle at 0 with either setting and give 34.9260 and 38.1243 mV of headroom with gear at
5 ps, 34.9264 and 38.1247 mV at 10 ps.

The whole bench at ss with rscale and cscale 0.8 on the pump of 5197d8f (`signoff sim signoff/cahringcdr.toml pump_cm
--corner ss --at rscale=0.8 --at cscale=0.8`, three workers, one after the other) printed every figure of the
run with gear at 5 ps to its last digit, apart from the least headroom of the ends runs (17.4958 mV against
17.4962), and took 9.62 CPU minutes and 3.5 minutes of wall time against 16.54 and 6.0.

## The CI run of 0b56f12

The sign-off run of `bash .ci/run` on a clean clone of 0b56f12 (8 cores, HOME empty, nothing else on the machine)
took 66 minutes: 51 for the specification's benches side by side (3054 s), 13 for the five planted faults after
them (764 s) and 2 for the set-up and tests. It passed every check that is not on the pending list and caught all
five faults. The benches printed 381 CPU minutes against 488 in the CI run of ae66d4e (doc/bench_minutes.md).
pump_cm took 10.3 to 11.3 CPU minutes a point against 17.2 to 20.6 with the longer step of its runs from the hold
ends. Every other bench also took fewer CPU minutes than in that run (pdcp 128.6 against 161.7, lane 109.0 against
131.2), on the same circuits apart from the pump's idle sinks, because nothing run by hand shared the machine.
The landing run of 5197d8f, whose pump_cm still took the shorter step, passed in 77 minutes.

The run is 6 minutes over the limit of 60. The benches' CPU minutes alone need 48 minutes of 8 cores, and the
faults rerun four benches at seven points (the model bench at four, the flow, pump_cm and the logic at one each). No further attempt was made in this run.
