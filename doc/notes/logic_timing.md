# Logic timing estimate

The logic in rtl/, sequencer included, was synthesised with yosys to the ASAP7 RVT cells of the OpenROAD flow's platform at its slow library (SS, 0.63 V, 100 °C) and timed with OpenSTA. The clocks are those of the top band at ff on the ring of 401 fixed fins: clk_word at 620 MHz (1.61 ns) and clk_ref at 156.25 MHz (6.4 ns), declared as asynchronous groups. The bus inputs arrive at the rising edge of clk_word. din changes at both edges of clk_word, so the byte register on the falling edge and the upper byte of `word` on the rising edge each get half a cycle. rst_n is a false path and the outputs are not constrained.

The sequencer spreads its arithmetic over several cycles (a registered band choice, an icp search at two
cycles a code, an 8-cycle shift-add product and a one-bit-a-cycle divider for the pump's pulse length), and its
data registers carry no reset, so that only about 40 of its flops load the word domain's reset net.

The netlist has 6652 cells and 936 µm² of cell area. Two timings were taken: sta on the yosys netlist as it is,
and sta after OpenROAD's `repair_design` on an unplaced floorplan, which fixes only slew and load (here it upsizes
the reset synchroniser's inverter, which drives 242 loads).

| Path | Through | Slack as synthesised | Slack after repair_design |
|---|---|---|---|
| word reset synchroniser into the sequencer | one inverter driving 242 loads, then the sequencer's reset gating | −96 ps | +351 ps |
| word reset synchroniser to the reset pins (recovery) | the same inverter | −0.6 ps | +1106 ps |
| worst path starting or ending in the sequencer, reset aside | the pump's bracket and divider steps | +351 ps | +351 ps |
| worst setup outside the sequencer | `word` register to `prbs_errors`: 16 error bits, adder tree, saturating add | +228 ps | +228 ps |
| din, half cycle | none | +775 ps | +775 ps |
| clk_ref domain | window counter compare | +5758 ps | +5758 ps |

The only failure on the netlist as synthesised is the unbuffered reset net, which the flow buffers. After repair the whole logic meets 1.61 ns at the slow library. The PRBS7 checker's error bit ORs the recurrence's miss with a 7-input zero-run detect, which costs about 114 ps in this flow: the same synthesis with the zero-run term removed leaves +259 ps on that path (build/stub/timing_without). A further change to the checker should keep the OR ahead of the adder tree shallow or move the count into a second cycle, which would change its cycle-level behaviour. abc's mapping of this path depends on the rest of the netlist (the previous estimate, with an older sequencer and without the zero-run term, gave +149 ps), so its slack is a rough figure.

This is a synthesis estimate with ideal clocks and no placement or wire load, so only the sign and rough size of these slacks carry over. The routed layout's timing at the top band's word clock is in logic_flow.md.

The watchdog's limit, max(1, (base × timeouts) >> 3), is registered so that the adder for state 6 stays off the compare. A write of timeouts therefore takes effect one clk_word edge late, which the cycle model copies.

The kvco step's reach compare (a quarter of the hold span past either hold reading, one add and compare on the
sequencer's registered counts) and the pump's choice of its starting hold (two compares of the target with the
hold readings, registered before the first pulse) were added after this estimate. The routed flow times them with
the rest of the logic.

## Synchronisers

Five 2-flop synchronisers cross between the domains: the frequency detector's request toggle (to clk_ref), its gate and its accepted toggle (to clk_word), the watchdog tick (to clk_word) and the divider reset toggle (to clk_ref). The length register crosses without a synchroniser. The word side changes it only together with a flip of the toggle, after the reference side has accepted the previous flip, so it has been steady for at least one clk_ref cycle when the reference side samples it. The estimate covered these paths by asynchronous clock groups. The flow's constraints bound each crossing to one word period instead, with no hold check (logic_flow.md).

## What was run

The SS liberty files (AO, INVBUF, OA, SIMPLE and SEQ, RVT) and the LEF files are those in build/logic_timing/lib. The final run is in build/l2b (run.sh, final_*.log), on copies of rtl/*.sv at the sequencer's present state. In yosys: `read_slang` of the sources, `synth -top cdr_logic -flatten`, a check that no latch is left, `dfflibmap` and `abc -D 1610` on those libraries without the cells that the platform marks as don't use, and `hilomap` to the tie cells. The netlist was written with its source attributes as well, to group the flops by module. The netlist was read by `sta` with the clocks and delays above and reported with `report_checks -path_delay max` to each module's flops (timing.tcl, timing.log). The second column repeats this in `openroad` after `initialize_floorplan` (40 % utilisation) and `repair_design` (buffered.tcl, buffered.log).
