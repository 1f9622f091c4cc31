Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases
through it by reading and by small loop and budget calculations, and no circuit was simulated for the review.
A second reading of the plan and the specification added cases S1 to S4. Each row gives the failing case,
its severity, the fix in the design and the run that covers it, and says plainly where that run does not
exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pump of matched NMOS and PMOS mirrors, with the 2:1 ratio crossing the two, misses the static
       phase error. A pair's 10 mV at ss is 5 to 12% of a current, and the worst of 16 seeds moved the
       sampling edge by 9 to 18 ps against 12.5 ps.
     - serious
     - Identical NMOS unit legs steered into a differential filter, the ratio set by leg count, the legs
       and the common-mode sources rotated on clk_word. The common-mode sources are cascoded by their swap
       switches, because the source on the high side lost its headroom at the window ends.
     - pdcp bench (rows phase_error, phase_error_wire2), 16 seeds at the window's middle and both ends
   * - R2
     - A fixed pump current cannot hold the loop over the spread of KVCO and the passives. The bandwidth
       reaches 11 MHz at ss and the peaking 2.4 dB at ff.
     - serious
     - icp[2:0] chosen from the measured KVCO. The unit current is a fraction of vdd across a resistor of
       R's kind, so I·R holds over rscale (25.5, 25.6 and 27.1 mV at tt, ss and ff).
     - model bench rows bandwidth_low, bandwidth_high and peaking at tt, ss and ff, on the detector gain,
       KVCO and filter that the bench measures at the corner
   * - R3
     - Bands set by ideal R and C cannot cover 3.6 to 4.4 GHz, because their spread is 0.69 to 1.56 times
       typical.
     - serious
     - The ring's delay is set by devices (symmetric PMOS loads under a replica loop, MOS band varactors).
       A share of the tail current follows the oxide, which cancels the kit's MOS capacitance spread.
     - vco bench (rows vco_low, vco_high, vco_hole and their doubled-wire rows) at every corner
   * - R4
     - A hand-off that allows a count of 401 leaves 0.5% of offset, which a linear detector pulls in only by
       slipping cycles for 12 to 37 µs.
     - serious
     - The frequency pump bisects until a double window reads exactly 800.
     - model bench row lock_time at tt, ss and ff: the training code on the model, its detector wrapping at
       half a UI and its hand-off at a residual of one count of a double window
   * - R5
     - CMOS dividers fed straight from the CML clock never toggle at ss.
     - serious
     - clock_to_cmos between Q and the divider chain.
     - divider bench at 6.0 GHz (rows divider_toggle_first, divider_toggle_second, divider_toggle_word,
       divider_swing) at ss and ff; the lane
   * - R6
     - Two branch divider chains start in unrelated states, and three power-ups in four scramble the bit
       order.
     - serious
     - One chain for both branches, with div_reset released by a flop on each divider's own clock.
     - divider_reset bench (rows divider_reset_order, divider_reset_seen); the lane compares all eight din
       bits under one alignment
   * - R7
     - Q lies a quarter of the way into one branch's window, so a first demultiplexer flop can sample
       17.5 ps from its data edge at ss.
     - moderate
     - Each stage takes the divider edge with the larger margin, and the timing is tabled. Both branches'
       first stages sampled at one instant, which left 41 ps at ss against the 60 ps asked for, until each
       branch's first stage took its own clock (R18).
     - benches/demux_timing.py at tt, ss, ff and the four crossings with wire 1 and 2: at least 66 ps of
       setup and hold at every stage (datasheet, Demultiplexer timing)
   * - R8
     - The sequence pumped the control voltage while the filter was still held.
     - moderate
     - The hold is released before the frequency pump.
     - the training code on the model's register plant (training/training.c, tests/test_training.py) and the
       logic bench, whose hardware sequencer locks at the tt, ss and ff characterisations (rows
       logic_failures, logic_cases, logic_unknown)
   * - R9
     - The binary band search never measured band 0, and ties had no rule.
     - minor
     - A sixth window at either end, ties to the lower band, and a reason code outside the bands.
     - the training code on the model (tests/test_training.py: ties, targets above and below the bands) and
       the logic bench's case above the top band, which ends in cal_fail with reason 1
   * - R10
     - The offset budget counted one pair, against four in the data path.
     - minor
     - Every pair is counted, and 100 mVppd at ss is the design target.
     - the model bench gives the eye width at the 37.5 mVppd opening of the offset budget beside the width at
       zero opening (model/eye.py)
   * - R11
     - The phase budget had no clock duty term.
     - minor
     - A 2 ps duty term and a duty error under 2% at the latch clocks.
     - vco bench clocks(), by hand on the present clock buffer at the bands of make blocks (duty error on ckp
       about its own middle 0.005% at tt, 0.064% at ss and 0.036% at ff; qclk 0.32, 0.85 and 1.29%)
   * - S1
     - A band locked near the edge of its tuning has little left for supply and temperature drift. At tt and
       band 16 the first ring moved -1.47% at 0.665 V, +1.22% at 0.735 V and +1.56% at 100 C with vctrl held,
       while each band tuned about ±2.35%, so a lock with the worst search error was lost by up to 5.3%.
     - serious
     - The ring's control varactor is three times wider (576 fins, fixed capacitor cut to 280), so each band
       tunes 9.9 to 24.5% over the window and KVCO at band 16 is about 3.1 GHz/V at tt. The filter scales by 3
       (R 867 Ω, C1 270 pF, C2 9 pF) and the training's nominal I·KVCO with it, so the loop's gain and zero
       stay put. A lock held from 0 to 100 C keeps 0.61 to 2.56% in hand at every corner with both wire loads,
       and from 0.665 to 0.735 V 1.35 to 2.12% at tt and ff, while ss misses by 0.39% (0.11% with doubled wire
       loads), in the CI run of ce77b03. No corner holds a move across the whole box of both at once (-0.03 to
       -2.12%), which needs
       about 4 to 5.4% above the window's middle at low supply, where the varactor flattens. A regulated ring
       supply would remove the supply term; it is not built (doc/notes/vco_drift.md).
     - vco bench at every corner, rows drift_temperature, drift_supply and drift_box and their doubled-wire
       rows; the misses are listed in signoff/pending
   * - S2
     - A loop whose pump outputs reach the filter crossed passes every row, because a 25 ns lane run that
       starts at the eye centre stays inside the eye while the error grows.
     - serious
     - The lane bench at tt also starts the transistor lane with its data 0.3 UI early and late and requires
       the control voltage to move towards the centre in both. A planted fault that crossed the pump's
       outputs in the lane's netlist failed loop_sign_early in every CI run up to d196242. It now swaps the
       pins in the pump's own subcircuit and fails the model bench's detector_gain row, the measured gain
       over the ideal Hogge detector's (negative for a crossed pump), because the rerun of the lanes that
       measure the loop's sign took 14.7 minutes of CI (doc/notes/ci_wall_time.md).
     - lane bench at tt (rows loop_sign_early and loop_sign_late), model bench (row detector_gain) and
       fault pump_pins_crossed
   * - S3
     - The band search clocks the logic from the ring divided by eight, so a slow die can run clk_word at
       533 to 581 MHz during the search, above its 500 MHz sign-off.
     - moderate
     - The divider chain is specified and benched at 6.0 GHz, above the top band at every corner (5.96 GHz
       at ff since the ring's fixed capacitor was cut to cover 4.4 GHz at ss with doubled wire loads). The
       logic's flow must be constrained at the top band's clk_word (745 MHz at ff, 624 MHz at ss), with the
       half-cycle din paths.
     - divider bench at 6.0 GHz; the logic's flow is not built yet, listed in signoff/pending
   * - S4
     - Nothing controlled the common mode of the differential filter, and the first common-mode feedback had
       so little gain that the common mode sat at 0.34 V at transition density 1 and 0.48 V at 1/8, where one
       filter side left its headroom at the window ends.
     - serious
     - The feedback's sources are driven from an amplifier with a gain of about 20, so the common mode stays
       within 5 to 9 mV over densities 1/8 to 1 at the window's ends and middle at every corner and settles
       as soon as the hold is released. Its offset, 37.7 mV at 3 sigma from the pairs, the load mirror and the
       tails, is carried into pdcp, which runs the window's ends on the worse side of it
       (doc/notes/pump_common_mode.md).
     - pump_cm bench at every corner (rows pump_cm_headroom, pump_cm_spread, pump_cm_error, pump_cm_settle,
       pump_cm_drift and pump_cm_closed), pdcp bench at every corner

Review of the first lane
------------------------

The first lane, with every block on transistors and closed at tt, ss and ff, was read from its netlists,
benches and run folders, with one run of the loaded ring at ss and loop arithmetic from the netlist values
and the measured KVCO. One lane run at tt with the pump's enable held low gave the same bits and eye as the
closed loop, which showed that a 26 ns run does not see the loop.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The lane run lasts about one loop time constant and starts at the eye centre, so its PRBS rows pass with
       the pump disabled, and the loop-sign rows pass a pump at a quarter of its gain. The lane ran icp 4,
       which the loop would never choose.
     - serious
     - The lane runs the band, CTLE code and icp that the training code chooses on the model at the corner.
       At tt the lane bench also runs the lane with its data early and late, and prints the filter's move
       per UI of data offset beside the
       model's prediction from the same bench's block runs, with the detector's charge placed at the
       transitions of the bits that the lane sends.
     - lane bench at tt, row loop_gain_agree (within 20%), beside loop_sign_early and loop_sign_late: 1.10 mV
       per UI on transistors against 1.29 mV per UI from the model, 14.3% apart, in the CI run of af57e3a
       (doc/notes/feedback_prediction.md)
   * - R13
     - pdcp clocked the latches from a 25 ps trapezoid, while the ring and clock buffer give about 61 ps at
       ss. On the ring's clock the single-stage buffer gave 10.5 mV/ps at the crossing at ss, and one seed
       missed 0.1 UI (+0.144 UI at the middle, +0.168 UI at the low end).
     - serious
     - pdcp is clocked by the ring and the clock buffer, as in the lane. The buffer has two stages in about
       3 mA, and the latch clock reaches 19.5 mV/ps at ss. Its loads of 560 and 185 ohm and its tail from the
       constant-swing bias (R17) give the latches 0.41 to 0.47 V a side at the locked corners
       (doc/notes/clock_buffer_two_stage.md).
     - pdcp bench, rows phase_error and phase_error_wire2 at tt, ss and ff (worst seed 0.035 to 0.060 UI and
       3 sigma 0.054 to 0.077 UI in the CI runs of ce77b03 and af57e3a, worst at ss with doubled wire loads)
   * - R14
     - pdcp held the filter at the reference common mode with ideal sources, while closed-loop the common mode
       sits higher, with about 21 mV more at 3 sigma of the common-mode pairs' offset, where the high-side
       source has little headroom at the window top.
     - serious
     - pdcp finds the closed-loop common mode (where the pump's common-mode charge vanishes) and runs the
       seeds at each window end on the side of its 3 sigma spread that the drawn circuit finds worse. With the
       high-gain feedback of S4 the spread is the feedback's own 3 sigma offset (37.7 mV), and every held level
       runs with the feedback pairs at the offset that balances them there.
     - pdcp bench at every corner (doc/notes/pdcp_ring_clock.md)
   * - R15
     - KVCO spans 0.70 to 1.08 GHz/V, so only icp codes 2 and 3 served, 33 to 50% apart, and icp = 0 turned off
       the common-mode feedback and the cascode bias.
     - moderate
     - Code n gives (8 + n)/8 of a 4.3 µA unit, and a base branch keeps the common-mode feedback biased at
       icp = 0 (doc/notes/pump_unit_current.md). With the wider ring of S1 (KVCO 1.9 to 3.1 GHz/V) the filter
       and the nominal I·KVCO scale by 3, so the codes cover a KVCO of 1.86 to 3.49 GHz/V.
     - model bench, row icp_product (within 15%) at tt, ss and ff (9.0, 2.0 and 3.0% in the CI run of
       af57e3a, with the hold span of R24), beside bandwidth_low, bandwidth_high and peaking
   * - R16
     - pdcp and loop_filter wrote under build/ by corner alone, so the nominal and doubled-wire runs of one
       corner read each other's files, and pools of up to 24 ngspice runs started beside four lanes.
     - serious (verification)
     - Every bench writes only inside its own run folder ($SIGNOFF_DIR under signoff), each bench's pool takes
       a quarter of the cores under signoff and every core when it runs alone, and independent runs go side
       by side. The lane's tail, pilot and solver were
       cut from 31.3 to 17.5 CPU minutes at tt with the same figures (doc/notes/lane_run_length.md).
     - doc/bench_minutes.md, each bench's CPU minutes and the CI's wall time: 91 minutes for the CI run
       of af57e3a, over the 60 it must end within (signoff/pending, doc/notes/ci_wall_time.md)

Review of the trained lane
--------------------------

The lane trained by the C code on the model, with the logic, the crossed corners and the drift box, was read
from its netlists, benches, training code and logic, with small runs on copies: the ring's supply push at a
held vctrl, the filter's leakage with the hold released, the training on the corner files with every band's
frequency scaled over ±1%, and lanes at the crossings of the passives against the transistors. At ss with
rscale and cscale 0.8 the lane gave 31 errors in 127 bits, every one on the even din lines, with the
CTLE-output eye open at 221 mVppd and 0.93 UI. R17, R18, R20 to R24 and R26 are mended, and R19 and R25
in part. What stays open is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - Every CML tail mirrored a fixed 20 µA reference while its loads follow rscale, so at ss with rscale
       0.8 each swing fell to 0.64 to 0.68 of its locked-corner level (clock buffer 0.252 V a side, limiting
       amplifier 0.27 V, XOR 0.227 V and 78% steered), and the static phase error was 0.44 UI.
     - serious
     - A constant-swing branch in the bias block forces 3/7 of vdd, from a ladder of the loads' kind, across
       a 15 kΩ·rscale replica through a PMOS master, and the ctle, limiting amplifier, latches, XORs and
       clock buffer mirror it (20.1 µA at tt, 23.5 µA at ss with rscale 0.8, 17.9 µA at ff with 1.2). The
       ring, pump, filter and converters keep the fixed reference. The latch's clock pair and the XOR's lower
       pair are lvt, and the latch, XOR and clock buffer tails were widened for 1.25 times the current at
       0.665 V. The clock buffer gives 0.372 V a side and the latch 0.370 V at that crossing
       (doc/notes/constant_swing_bias.md).
     - pdcp at ss with rscale and cscale 0.8, rows phase_error_small_passives and
       phase_error_3sigma_small_passives (0.055 and 0.076 UI); the lane there, rows prbs_small_passives and
       prbs_small_passives_bits (0 errors in 127 bits, 229 mVppd and 0.93 UI), both in the CI run of
       ce77b03; make crossed-corners (doc/crossed_corners.md, no miss at the four crossings)
   * - R18
     - Both branches' first demultiplexer stages sampled on one c2 edge, although d3 and d4 change 125 ps
       apart, so the L3 branch's first stage had 41 ps of hold at ss with doubled wire loads. The timing table
       was built on a 25 ps latch and a two-inverter converter.
     - serious
     - benches/demux_timing.py drives the real latch, converters, clock buffer and clock_to_cmos. The L3
       branch's first stage takes the inverse of c2 sampled on the falling edge of qclk (clock_retimer), and
       the L4 branch's first stage takes c2 through two inverters (clock_delay), because the constant-swing
       bias left it 57.5 ps of setup at ff with rscale 1.2. Every stage keeps at least 66 ps at the locked
       corners and the four crossings with both wire loads, with the din words in the same order as before
       (doc/notes/demux_retiming.md).
     - benches/demux_timing.py at tt, ss, ff and the four crossings with wire 1 and 2 (datasheet); the lane
       at every corner and at ss with rscale and cscale 0.8
   * - R19
     - A locked band moves 0.16 to 0.31% per percent of supply at a held vctrl, mostly through the ring's
       tail-tracking device, and the filter's buffer is referenced to vdd/2, which the vco bench's fixed
       window of 0.25 to 0.45 V left out.
     - serious
     - The vco bench takes each box end's window from an operating point of the drawn filter there, which
       put the old ring's supply move at ss at -1.51%. A reference that does not follow vdd was tried and
       dropped: a copy of the fixed bias current into a resistor follows rscale, which the locked corners
       carry (1.2 at ss), and put the window 70 mV higher at ss, where the varactors flatten (-4.19%). The
       buffer keeps its divider, and the ring's tracking device is 8 slvt fins with the gate on vdd (16 lvt
       fins at the swing reference before), with the tail at 48 fins and the fixed capacitor at 200 fins,
       so that the ring's own push cancels most of the divider's (doc/notes/vco_drift.md).
     - vco bench, rows drift_supply and drift_supply_wire2, met at every corner by hand (+1.04 to +3.49%);
       drift_box misses at ss with doubled wire loads only (-0.42%) and stays in signoff/pending
   * - R20
     - pump_cm judged headroom on the drawn circuit while pdcp applies the feedback's 37.7 mV offset, and
       density 1/8 never ran with the offset.
     - serious
     - pump_cm judges headroom with the 3 sigma offset at densities 1/8 to 1, with the detector stand-in at
       the XOR's own levels and output resistance from a run of hogge_xor. With the offset the old pump had
       -22.1 to -37.4 mV. The pump's common-mode reference is now 0.545 of vdd (the hold ladder's middle
       tap follows), its sources are stacked two deep and the feedback's tails four deep, and 20 kΩ under
       the feedback's load halves that mirror's share of the offset (doc/notes/pump_common_mode.md). pdcp
       runs density 1/8 at its own common mode on both sides of the offset.
     - pump_cm rows at every corner (+7.8 to +31.5 mV with the offset, by hand); pdcp rows, which take the
       worse of densities 1/2 and 1/8
   * - R21
     - pdcp left out mismatch in the clock buffer, the limiting amplifier's drive and the filter's leakage.
     - moderate
     - The clock buffer's pairs draw their own mismatch, the detector is driven through the limiting
       amplifier at the CTLE's output levels, and the released filter's leakage, from an operating point of
       the drawn filter at each run's levels, is in the charge balance. The ladder floated near vdd when
       released and fed the C1 nodes 0.57 µA at ss (39 nA differential), 0.031 UI at density 1/8, so it is
       now parked at the common mode while released (4.8 nA). pdcp and pump_cm take the window from the
       drawn filter at the corner's supply, since at ss the old high point lay 17.5 mV beyond it
       (doc/notes/pdcp_density_and_leakage.md).
     - pdcp at every corner; at ss with rscale and cscale 0.8, 0.063 UI at the worst seed and 0.082 UI at 3
       sigma by hand
   * - R22
     - The lock time passes only at one point a corner; with the bands scaled over ±1% it reached 23.4 µs
       and 2 of 101 points at ff ended in cal_fail, and the state-4 watchdog is shorter than the pump's tries.
     - serious
     - The frequency pump takes its first pulse from a fixed 32 words a count and every later rate from its
       own readings, within a factor of 4, in the training code, the sequencer and the cycle model alike, and
       ends within three double windows (reason 5 after that). The band-search and pump watchdogs are 20 and
       56 ticks, so every reason code can occur. The model bench's lock time is the worst over 41 points
       with every band scaled by 0.99 to 1.01, and lock_failures counts the points that do not lock. The
       ff file with every band 0.78% low, which ended in reason 12, locks in 16.0 µs.
     - model bench lock_time and lock_failures; logic bench lock cases at 0.99, 1 and 1.01;
       tests/test_training.py and tests/test_sequencer.py (reasons 3, 4 and 5)
   * - R23
     - 184 reference cycles give 588.8 counts for a target of 589.
     - moderate
     - 180 cycles: 576, 144 and 1152 counts, 0.174% a count. The acquisition model starts the hand-off from
       the residual that one count of a double window leaves (3.47 MHz at 4 GHz).
     - model and logic benches at the new window
   * - R24
     - The training's hold span is a constant (0.161 V), so its KVCO is 2 to 17% low.
     - moderate
     - The span comes from the characterised holds, through the hold_span register (0x9) to the sequencer.
       icp_product fell to 2.0% at ss and 3.0% at ff, and rose to 9.0% at tt, where the slope over the hold
       span is 4.7% above the local slope at the lock (model bench of the sign-off run of af57e3a).
     - model bench icp_product
   * - R25
     - The agreement rows never compare the peak-distortion eye or its crosstalk terms with transistors.
     - moderate
     - benches/peak_run.py runs the worst-case pattern of the pulses' signs at the training's code, with both
       aggressors at their worst phase and again quiet, through the pulse runs' front end. The height agrees
       within 1.5, 6.4 and 6.7% at ss, tt and ff. The crosstalk term missed at tt by 28.1% while the
       aggressors' pulses were taken with the victim idle, where the CTLE is further steered than at the
       decision levels. The characterisation now takes them with the victim held at each code's decision
       level, at both rails, and averages them. The term then agrees within 10.9, 13.7 and 1.5% at tt, ss
       and ff, and the height within 3.1, 1.8 and 2.0% (model bench by hand at 75bd193,
       doc/notes/peak_distortion_agreement.md).
     - model bench peak_distortion_agree and crosstalk_agree
   * - R26
     - The band search keeps a band chosen from a quarter window without re-reading the band below.
     - minor
     - A further window reads the band beyond a candidate that a quarter window put on the wrong side of the
       target (doc/notes/band_search_quarter_window.md).
     - tests/test_training.py and the sequencer bench, ss with the bands 0.06% low and a target of 516

Review of the signed lane
-------------------------

The signed lane, with its constant-swing bias, retimed demultiplexer, acquisition over the bands' spread, ring
with a supply-tracking tail, pump at 0.545 of vdd and the logic through the OpenROAD flow, was read from its
netlists, benches, training code, logic and flow, with short runs on copies: the pump's window and held runs
at two crossings, two Icarus benches of the logic and an AddressSanitizer build of the training code. Lanes at
the crossings of passives against transistors gave 0 errors in 127 bits. Every row below is mended, except
what signoff/pending lists.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - pump_cm's settling row could not fail. Its closed run released the hold with the common mode already
       within 0.5 mV of its final level, so settle_us was 0 at every corner whatever the feedback did, and it
       released with enable high, while the real sequence releases the hold under the frequency pump and
       turns the legs on at hand-off.
     - serious (verification)
     - The closed run follows the acquisition: the hold is released with the legs off through one-sided fup
       and fdn pulses of 4 ns, and enable rises at 60 ns. Settling is timed from the hand-off to the final
       level, and the run is 400 ns, so that the drift is judged after the step's tail. A feedback with a
       tenth of its gain (tests/faults/pump_cmfb_gain_tenth.patch) settles in 0.17 µs and misses every
       pump_cm row at ss with rscale and cscale 0.8 (doc/notes/pump_common_mode.md).
     - pump_cm rows at every corner and the crossing; fault pump_cmfb_gain_tenth on
       pump_cm_settle_small_passives; tests/test_pump_cm.py (settling on known steps)
   * - R28
     - At ss with rscale and cscale 0.8 the training picks icp 2, and the pump's headroom with the feedback's
       3 sigma offset was -4.3 mV at density 1 and the window's low end (181 mV of compliance where 183 mV
       is needed).
     - serious
     - The unit diode, the legs and the frequency pump's sources take 8 fins in place of 4, with the
       feedback's tails and the cascode sink at 4, so every mirror ratio holds and the legs' vdsat falls.
       The headroom there is +3.5 mV with the offset of 35.7 mV. Larger feedback pairs and load, as
       proposed, cut the offset to 26.7 mV but raised pdcp's 3 sigma figure to 0.1055 UI at tt and 0.1095
       with the pairs alone, so they were not taken. pdcp's 3 sigma rows hold with 0.006 UI to spare at the
       crossing (doc/notes/pump_common_mode.md).
     - pump_cm at ss with rscale and cscale 0.8 (rows pump_cm_headroom_small_passives and
       pump_cm_settle_small_passives), pdcp at every corner
   * - R29
     - The README cited a crossed-corner record made before the ring's new tail, the pump at 0.545 of vdd and
       pdcp's new terms.
     - moderate
     - make crossed-corners was run again at 84580ee, on the circuits that the fixes of R27 to R34 leave:
       every limit row holds at the four crossings, with 3.5 mV of pump headroom at ss_small_passives
       (doc/crossed_corners.md). The front-end budgets that some crossings leave stay listed in
       signoff/pending.
     - make crossed-corners, doc/crossed_corners.md
   * - R30
     - pdcp left the L3 and L4 outputs with route capacitance only, where the lane loads them with the
       converters that end the reference pulses, and qclk drove a 2-fin inverter rather than the divider
       and retimer.
     - minor
     - L3 and L4 drive their converters on the bias block's outputs 17 and 18, and qclk drives the first
       divider and the L3 retimer, with the lane's wiring and route capacitance. The dividers are held in
       reset, because a toggling divider stalls ngspice at the bench's 4 ps maximum step. Their clock inputs
       and buffers still switch with qclk. On the pump of the signed lane no figure moved by more than
       0.0001 UI, at 17 to 19% more CPU time (doc/notes/pdcp_lane_loads.md).
     - pdcp at every corner
   * - R31
     - The hardware sequencer hung when clk_ref was missing or stopped, because the watchdog's tick is made
       on clk_ref and MEASURE and LOCK_WAIT had no limit of their own.
     - serious
     - MEASURE and LOCK_WAIT give up after 8192 word-clock cycles without a landing, 2.4 times the longest
       legitimate wait (3470 words at the top band), with cal_fail reason 6. The training code gives up on
       a window after 8192 words and on the lock check after twice its time-out, with the same reason
       (doc/notes/sequencer_without_reference.md).
     - logic bench cases no_reference and reference_stops; tests/test_sequencer.py with the reference
       stopped at reset, in kvco, in the pump and in the lock check; tests/test_training.py
   * - R32
     - A lock check left running starved a hardware restart, because the lock detector stopped only on a
       time-out.
     - moderate
     - The lock detector stops on START as on a time-out.
     - logic bench case lock_check_at_start: the lock check is cleared at START, band search ends 4.17 µs
       after START against 3.62 µs without it, and the lane locks
   * - R33
     - The C band search read full[-1] whenever it ended on band 0, because beyond == band - 1 held with
       beyond unset.
     - moderate
     - beyond is tested for a set value first (doc/notes/band_search_band_zero.md).
     - tests/test_training.py (every reading above the target ends on band 0);
       tests/test_training_sanitizers.py runs the training tests under AddressSanitizer and UBSan, and
       stops at index -1 on the old line
   * - R34
     - The flow's din constraint (0 to 470 ps after each clk_word edge) matched no operating point. Its 0 ps
       hold put about ten buffers on each din bit and set the worst path at +2.2 ps, and the planted fault
       failed a hold that the real din timing meets.
     - moderate (verification)
     - din changes at the falling edge of c1, a quarter of the word period after clk_word, plus 25.8 to
       182.9 ps (demux_timing on transistors at ff with wire 1 and ss with wire 2, the same at 1.342 and
       2 ns). flow/cdr_logic.sdc takes that window, and din keeps about 200 ps of setup and hold at both
       libraries with no delay buffer. The planted fault flow_ripple_adders leaves the platform's
       ripple-carry adders in place, which miss setup at the slow library by 326 ps and by 70 ps at ss's
       own top band. Repairing at 2 ns and signing off at 1.342 ns met every row and was not taken
       (doc/notes/logic_flow.md).
     - flow rows; fault flow_ripple_adders on setup_slow

Review of the repaired lane
---------------------------

The lane with the hand-written pump and filter, the pump's settling timed from a hand-off, the sequencer's
word-clock limits, the band-0 repair, din timed from the demultiplexer in the flow, and the block margins with
doubled wire loads was read by two reviewers who had no part in it, with short runs on copies: two DC decks of
the pump and filter, an Icarus bench of the logic with writes during the band search, and a sanitizer build of
the training code. No serious fault was found. Every row below is mended, except what signoff/pending lists.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R35
     - A lock_check or fd_start written on the bus while the hardware sequencer searches was taken as the
       sequencer's own window. With the write 1.5 µs after START the search ended on band 31 with reason 4,
       with reason 11 after a lock_check, and on band 29 after an fd_start of a double window.
     - moderate
     - While the sequencer is busy, fd_start and lock_check from the bus are ignored and set the sticky status
       bit refused (bit 14), which clears on soft reset and START.
     - logic bench cases lock_check, quarter_window and double_window, each written in the band search and in
       the frequency pump: each ends on the band of lock_tt and locks, with refused set. On the RTL before the
       fix the band-search cases ended with reason 11, on band 11 and on band 8
   * - R36
     - The icp codes covered KVCO 1.86 to 3.49 GHz/V where the ring gives 2.95 to 3.60, so ff sat clamped at
       code 0 with Icp·R·KVCO 10.7% from nominal and no code left for a faster part.
     - moderate
     - The pump's unit is 3.25 µA at code 0 (Runit 96.2 kΩ), and the codes put the nominal product at 2.55 to
       4.34 GHz/V (doc/notes/pump_unit_current.md).
     - vco rows icp_spare_codes and icp_spare_codes_wire2 (the training's KVCO at every end of the box, 2.96 to
       3.67 GHz/V, codes 2 to 4, at least two to spare at ss and ff by hand); tests/test_icp_sweep.py over 2.8
       to 4.0 GHz/V on the tt, ss and ff corner files (product -6.4 to +13.9%, bandwidth 6.36 to 7.79 MHz);
       model bench at ff (icp 2, product 3.3%) and at ff with wire 2 by hand (icp 3, 10.3%, every row met)
   * - R37
     - pdcp chose icp by ratio to the nominal product and the training by absolute difference, and ss sat
       between the two rules' boundaries.
     - moderate (verification)
     - One rule, training_icp_code in training.c, which pdcp and the sequencer's bench call through
       training/host.py. The RTL sequencer computes the same distances in counts. pdcp feeds it the training's
       own estimate, the ring's frequency between the hold levels over their span in whole mV, on the band that
       the search keeps at the middle hold. At ss the training's counts can still give the code next to pdcp's,
       listed as icp_rule_inputs in signoff/pending.
     - tests/test_pdcp.py on every code boundary; tests/test_sequencer.py against the C rule;
       tests/test_pdcp_terms.py on the estimate's levels and span
   * - R38
     - pump_cm timed settling from one hand-off in the window's middle after 16 ns of frequency pulses, where
       the sequencer's pulses last up to 2 µs and the hand-off can fall at either end of the window.
     - moderate (verification)
     - pump_cm also starts from the low and the high hold, from the operating point with enable low, with one
       200 ns pulse outward. Those runs settle in 0.081 and 0.078 µs at ss with R and C 0.8, because with
       the legs off nothing sinks from the filter and its common mode waits where the hold leaves it, about
       7 mV above the reference. Idle sinks while enable is low settled them in 0.0032 µs but raised pdcp's
       3 sigma phase error there to 0.159 UI, and both frequency sinks on while idle settled them at once but
       would drift vctrl by their mismatch during the frequency reads; neither was adopted
       (doc/notes/pump_common_mode.md).
     - rows pump_cm_settle_ends_small_passives (in signoff/pending, 0.081 µs) and
       pump_cm_headroom_ends_small_passives
   * - R39
     - The planted pump fault added a resistor, a device that no slip writes.
     - moderate (verification)
     - The fault pump_cmfb_mirror_two_fins draws the feedback's load mirror with 2 fins where its diode has 4.
     - the fault's rerun of pump_cm at ss with R and C 0.8, on pump_cm_headroom_small_passives
   * - R40
     - The flow note claimed that flow_ripple_adders would fail in silicon at ss.
     - moderate (document)
     - make flow-periods timed the faulty layout at 2000, 1603, 1585 and 1342 ps. Only the PRBS error count
       misses at the top band's periods, and it is read only in lock at 2 ns, where every endpoint meets. The
       note says the slip is caught by the sign-off's period alone.
     - doc/notes/logic_flow.md; fault flow_ripple_adders on setup_slow
   * - R41
     - After cal_fail with reason 6 in the lock check the lock detector kept running, so status could read
       locked beside cal_fail once the reference returned.
     - minor
     - The lock detector stops when cal_fail rises, in the RTL and model/logic.py. The training code's fail
       writes cal_fail and so stops it the same way.
     - logic bench case reference_stops_in_lock_check with the reference returning (lock_busy 0);
       tests/test_logic.py, tests/test_rtl_equivalence.py, tests/test_training.py
   * - R42
     - The sequencer's reset step did not pulse div_reset, as the datasheet said it did.
     - minor
     - The reset step pulses div_reset, as the training code does.
     - logic bench case div_reset_at_start (one pulse of 4 reference cycles before the band search)
   * - R43
     - pump_cm gave icp 2 as the code chosen at tt, and routed the XORs to the pump over 10 µm where the
       lane and pdcp carry 30 µm.
     - minor
     - pump_cm runs icp 5, the largest code that the training chooses at the CI's lane points, over 30 µm
       from one figure that pdcp takes too.
     - pump_cm at tt and at ss with R and C 0.8
   * - R44
     - loop_filter.sp gave the buffer's margin as near 60° with a few fF on vctrl, and no run showed it with
       the ring's varactor load.
     - minor
     - loop_filter's AC run opens the buffer's loop with 180 fF and 40 µm of route on vctrl. It gives 70.3° at
       25.2 MHz at tt (70.9° at ss and 68.4° at ff by hand), and the comment says so.
     - loop_filter.py (make blocks)
