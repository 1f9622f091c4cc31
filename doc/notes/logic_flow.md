# Logic flow

The logic (rtl/*.sv, top cdr_logic) is taken through OpenROAD-flow-scripts as installed ($FLOW_HOME, platform
asap7) by flow/run.sh. It runs `make -f $FLOW_HOME/Makefile finish` with flow/config.mk as the design
configuration, in a work folder that it is given: synthesis in yosys with read_slang, floorplan, placement, clock
tree, global and detailed routing, fill and the final report with OpenRCX extraction. benches/flow_bench.py runs
the script in $SIGNOFF_DIR (or --out, `make flow` into build/flow) and then times the routed layout (6_final.odb
with its 6_final.spef) in openroad, one Liberty corner at a time, with flow/timing.tcl. `make flow-periods` times
a routed layout (that of make flow, or FLOW_RESULTS) at the slow library at other word periods (FLOW_PERIODS, in
ps) with flow/timing_period.tcl, which reads cdr_logic.sdc with word_period replaced and lists the failing setup
endpoints. `make layout-png` draws doc/logic_layout.png from the final GDS with flow/layout_png.py.

## Corners

| Corner | Liberty (RVT, NLDM) | Used for |
|---|---|---|
| slow | SS, 0.63 V, 100 C | synthesis (CORNER = WC), repair, sign-off timing |
| fast | FF, 0.77 V, 25 C | repair, sign-off timing |

The flow repairs at both corners in one session (CORNERS = slow fast). The bench's timing reads one corner's
Liberty at a time and applies a derate of 0.95 early and 1.05 late to every cell and net delay. It writes the
constraints as applied (applied_slow.sdc, applied_fast.sdc) and reads the derate back from them.

## Clocks and constraints

flow/cdr_logic.sdc holds the sign-off constraints, in ps and fF. flow/implementation.sdc, which the flow reads,
sources it and adds the 5 % derate, so that the flow repairs against the same timing that the bench judges.

| Clock or port | Constraint |
|---|---|
| clk_word | 1342 ps (745 MHz, the top band's word clock at ff), at both corners |
| clk_ref | 6400 ps (156.25 MHz) |
| clk_word to clk_ref and back | set_max_delay 1342 ps -ignore_clock_latency, no hold check |
| rst_n | set_max_delay 1342 ps to the reset pins, no hold check |
| din | a quarter of the period plus 25 to 183 ps (360.5 to 518.5 ps) after each edge of clk_word at the port |
| bus_valid, bus_write, bus_address, bus_wdata | 0 to 403 ps (0.3 of the period) after the mean clk_word arrival at the registers |
| outputs on clk_word | 0 to 403 ps before the mean clk_word arrival |
| div_reset | 0 to 1920 ps before the mean clk_ref arrival |

Inputs are driven by BUFx2 and every output carries 2 fF. The top band gives 5.05 GHz at ss in the vco bench of
the CI run of cba8139, a word period of 1585 ps, so the slow library is held to a period 243 ps shorter than the
ring can make there, because the flow takes one period for both corners.

din is captured on both edges, so the falling-edge byte register and the upper byte of `word` each get half a
cycle. Its window counts from the edge at the port, because the divider delivers clk_word to the demultiplexer
and to this block's port and not through this block's tree. The divider toggles clk_word at a rising edge of c1,
and the demultiplexer's second stage presents din at the falling edge of c1, so din changes a quarter of the word
period after each clk_word edge, plus the difference between the two cells' delays. That difference was taken
from benches/demux_timing.py on transistors at the corners of the two libraries, with the wire factor that
moves it furthest (din's earliest and latest change after an edge, over all eight bits):

| Point | Word period 2 ns | Word period 1.342 ns | Offset past a quarter period |
|---|---|---|---|
| ff, wire 1 | 525.8 to 533.7 ps | 361.3 to 369.2 ps | 25.8 to 33.7 ps |
| ss, wire 2 | 633.1 to 682.9 ps | 463.2 to 518.4 ps | 127.7 to 182.9 ps |

The offsets agree within 0.1 ps at both periods, so din's delay after the edge follows the period and is not a
fixed time. The demultiplexer timing table of the datasheet (2 ns) has the other points inside these two. The
constraints take a quarter of the period plus 25 ps as the earliest change and plus 183 ps as the latest, at both
libraries. Hold against the edge at the port then leaves about 200 ps over the tree's latency to the deserialiser
(about 160 ps at slow), and the flow adds no delay to din. Before this window din was constrained to change 0 to
470 ps after the edge, which matched no operating point: its 0 ps hold made the flow put about ten buffers on
each din bit, and those set the worst setup path at the slow library at +2.2 ps in the CI run of af57e3a.

The bus and output budgets count from the mean clock arrival at the registers (at_mean_arrival of
/opt/signoff/sdc.tcl), which exists only once the tree is built. The flow therefore skips its own repair after
the tree (SKIP_CTS_REPAIR_TIMING = 1), and flow/post_cts.tcl sets clock_tree_built, reads the SDC again, repairs
timing and legalises.

| Flow setting | Value |
|---|---|
| CORE_UTILIZATION, PLACE_DENSITY | 45 %, 0.60 |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 20 ps, 15 ps |
| ADDER_MAP_FILE | empty (below) |
| OR_SEED | 17 |
| FASTROUTE_TCL | flow/fastroute.tcl: M2 and M3 cut to 40 % of their tracks in global routing, 75 % on the other layers as the platform sets them |
| DETAILED_ROUTE_ARGS | ORFS's own arguments with -no_pin_access added (below, A shorter flow) |
| SKIP_REPORT_METRICS | 1, no stage's timing report is written |
| NUM_CORES | twice a bench pool's workers (spice.pool_size()) and at most every core, four on the CI's machine |

## Results

From `signoff sim signoff/cahringcdr.toml flow` on a copy of 07c581e with the global routing settings of 6303890,
with two threads on this machine (OpenSTA in openroad on the routed layout with OpenRCX parasitics and the 5 %
derate).

| Corner | Worst setup slack | Worst hold slack |
|---|---|---|
| slow | +77.5 ps (the PRBS error count, deserialiser.word to error_checker.errors) | +53.0 ps |
| fast | +199.5 ps (din to the upper byte of word) | +21.5 ps (bus_wdata to registers.timeouts) |

din's own paths keep +215.9 ps of setup and +206.3 ps of hold at the slow library, and +199.5 ps and +268.1 ps
at the fast one. The detailed router ends with 0 violations after four iterations (1987 after the first).

| Item | Value |
|---|---|
| Instances without fill | 9873: 1112 flops, 6785 combinational, 693 inverters, 283 repair buffers, 130 clock buffers and inverters, 584 taps, 286 ties |
| Cell area | 1275.9 µm², 46 % of the core |
| Hold buffers after the tree | 17 (the worst hold before them was +5.2 ps, against a margin of 15 ps) |
| Wall time | 16.7 minutes with two threads |
| CPU time | 29.4 minutes (cpu_minutes, the bench and its tools) |

The detailed router took 10.8 minutes of the wall time and 20.9 of the CPU minutes, global routing 2.0 and 3.7,
the steps before it 2.7 and 3.4, and the fill, final report and both timings the rest. The run of 07c581e,
before the global router's layer settings (below), gave the same instances and slacks within 6 ps, and took 34.8
CPU minutes (doc/notes/ci_wall_time.md).

## First failure: ripple carries

The first run missed setup at the slow library by 388 ps after global routing, at 40 endpoints: the PRBS error
count (-388 ps), the frequency detector's window registers behind the lock detector's window compare (-209 ps)
and the sequencer's tuning compares (-193 ps). The platform maps adders to its full- and half-adder cells
(ADDER_MAP_FILE), and yosys's extract_fa turns every adder and compare into a ripple chain of them at about 40 ps a
stage. With ADDER_MAP_FILE empty the adders keep yosys's Kogge-Stone carries, the flow finds no setup
violation after the tree, and the routed layout meets every row. No RTL changed.

## Routing time

The detailed router is three quarters of the flow's CPU time. With the platform's global routing settings the
global router put 92 % of the wiring on M2 and M3, and the detailed router's first pass left 2229 violations
there, most of them end-of-line keep-outs on M2. flow/fastroute.tcl cuts M2 and M3 to 40 % of their tracks in
global routing, which moves a quarter of their wiring to M4 and M5 with no overflow. The first pass then left
1987 violations, and the router ended in four iterations in place of six (doc/notes/ci_wall_time.md). Two
placements were tried before and not taken: 35 % utilisation at a density of 0.45 left 1895 violations after
the first iteration, and a padding of one site each side at 35 % and 0.50 left 2063.

## Planted fault

tests/faults/flow_ripple_adders.patch takes out the line of flow/config.mk that empties ADDER_MAP_FILE, so
synthesis takes the platform's default adder map, as a configuration copied from one of the platform's own designs
would (the first failure above). The sign-off times the layout at 1342 ps, where the patch fails row setup_slow,
and the fault's [[fault]] entry names that row.

The faulty layout below was built by benches/flow_bench.py on a copy of 96e2801 with the patch applied, with
three threads, beside other jobs. It took 16.6 minutes of wall time and 37.6 CPU minutes, and gave -277.3 ps of
setup and +47.2 ps of hold at the slow library, +191.6 ps and +18.2 ps at the fast one, 0 route violations and
9989 instances on 1235.8 µm² of cells. The unpatched layout of the same commit, built the same way (12.7 minutes,
28.9 CPU minutes), gave +108.0 ps of setup at the slow library. `make flow-periods` at 678eab6 then timed each
routed layout at the slow library with the 5 % derate at four word periods. 2000 ps is the word clock in lock.
1603 ps is an earlier ring's top band at ss (624 MHz in doc/notes/vco_drift.md), and 1585 ps the present ring's in
the CI run of cba8139. 1342 ps is the sign-off's period, and there the timing gives the bench's own slacks.

| Faulty layout, slow library | 2000 ps | 1603 ps | 1585 ps | 1342 ps |
|---|---|---|---|---|
| Failing setup endpoints | 0 | 9 | 15 | 20 |
| PRBS error count (deserialiser.word[1] to error_checker.errors[8]) | +380.7 ps | -16.3 ps | -34.3 ps | -277.3 ps |
| Sequencer's tuning compare (sequencer.count[0] to sequencer.above_tuning) | +563.6 ps | +166.6 ps | +148.6 ps | -94.4 ps |
| Lock detector's window compare into the next window request (registers.target[0] to frequency_word.length[1]) | +656.0 ps | +259.0 ps | +241.0 ps | -2.0 ps |
| Lock detector's own state (registers.target[0] to lock_detector.running) | +725.2 ps | +328.2 ps | +310.2 ps | +67.2 ps |
| Worst setup slack of the layout | +372.0 ps (din[7] to deserialiser.word[15]) | -16.3 ps | -34.3 ps | -277.3 ps |

At 1342 ps the 20 failing endpoints are the 16 bits of the error count, the sequencer's two tuning compares
(above_tuning and below_tuning) and two bits of the window request's length. At 1603 and 1585 ps every failing
endpoint is a bit of the error count, 9 and 15 of its 16, and the worst path runs through 13 full adders and 8
half adders. At 2000 ps every endpoint meets. The worst setup slack of the unpatched layout was +378.0, +278.7,
+274.2 and +108.0 ps at the four periods, with no failing endpoint.

The error count misses only at the top band's period, which the ring reaches during the band search, where the
word carries no locked data. It is read as a figure only in the CTLE sweep of training.c, which follows the lock
check at the 2 ns word clock and clears the count before each code. The sequencer does not read it, and its flops
feed only the count itself and the register read (rtl/prbs_checker.sv, rtl/register_block.sv). Every path that
the band search uses meets at the top band's period, and every path meets at 2 ns. The slip is therefore caught by
the sign-off's period alone. These runs show no failure on a path whose result the logic uses at that period, and
they claim nothing about silicon. An earlier layout of the patch, on a copy of 07c581e, missed by 70.3 ps at
1603 ps on the same error count.

On a copy of 656ff5b, with -no_pin_access and SKIP_REPORT_METRICS, the patch applied unchanged and the bench by hand
(four threads, the machine otherwise nearly idle) gave -363.1 ps of setup at the slow library, the same as the CI
run of 37b2f10, with every other row met and 0 violations after five passes (1820, 161, 103, 2, 0). It took 8.6
minutes of wall time and 24.8 CPU minutes, the detailed route step 4.8 and 17.5, against 12.7, 34.3, 6.7 and 23.8 in
that CI run, where three other faults ran beside it.

The earlier patch, which took din out of hold repair, is no longer a fault: with the measured window din keeps
about 200 ps of hold without any delay, so there is nothing left to repair (not run again). A flow set up at the
500 MHz word clock (clk_word at 2 ns in implementation.sdc and ABC_CLOCK_PERIOD_IN_PS at 2000) gave the same synthesised netlist
(9396 cells) and, after repair at 2 ns, met every row: +36.1 ps of setup at the slow library and +18.4 ps of
hold at the fast one, 0 violations (on a copy of 07c581e, 32.4 CPU minutes). The netlist meets the top band's
period without help from the repair: in the main run, too, the repair after the tree found no setup violation.
That fault was not taken.

## A shorter flow

Two steps were found to repeat work or to write reports that nothing reads, and both are now left out.

The global routing step runs pin_access before it routes, and the detailed router then found every access point
again, which cost 3.3 CPU minutes and 1.6 minutes of wall time on two threads. With -no_pin_access the router takes
the access points held in the database. The global router updates them in its incremental passes for the cells that
its repair moves. This was checked in openroad on the baseline run's database after the clock tree. Twenty AO21x1
cells were moved three sites after pin_access and global routing, legalised inside global_route -start_incremental
and -end_incremental, and their preferred access points then matched those of a fresh pin_access on the saved
database, 17 of them changed by the move. Cells that repair adds were checked by the planted fault above, whose
global routing step inserted 17 buffers and resized 13 cells after pin_access. Its routed layout is the same DEF,
byte for byte, as that of the CI run of 37b2f10, whose router found the access points again. DETAILED_ROUTE_ARGS
replaces every argument that ORFS would give the router, so flow/config.mk repeats its defaults (the seed, 64
iterations at most, verbose 1, a DRC report every 5 passes).

report_metrics writes a timing report, clock skew and checks at the end of floorplan, each placement step, the
clock tree, global routing and the final report. No row reads them, and they took about two minutes of wall
time in all. SKIP_REPORT_METRICS = 1 leaves them out. The final report's cell usage, which the bench reads, and
its extraction are not part of them and are kept.

Each attempt ran benches/flow_bench.py by hand on a copy of a64c9d1 with the setting applied, with
CAHRINGCDR_JOBS = 1 (two threads), two attempts at a time on this machine. Other jobs shared the machine (load 2
to 7), and the same routing took between 18.9 and 21.3 CPU minutes in the detailed router, so CPU figures that
differ by less than about 10 % are not told apart. Slacks are OpenSTA's on the routed layout with the OpenRCX
parasitics and the 5 % derate, as the bench measures them.

| Attempt | Bench CPU (min) | Bench wall (min) | Detailed route step, CPU / wall (min) | Violations after each pass |
|---|---|---|---|---|
| baseline (a64c9d1) | 34.6 | 20.2 | 23.4 / 12.1 | 2135, 176, 83, 0 |
| M2 and M3 at 20 % of their tracks in global routing | 35.6 | 20.8 | 24.2 / 12.5 | 2225, 163, 77, 2, 2, 0 |
| -no_pin_access, detailed routing alone on the baseline's global routing | | | 21.8 / 11.4 | 2135, 176, 83, 0 |
| SKIP_REPORT_METRICS | 31.5 | 17.9 | 24.0 / 12.4 | 2135, 176, 83, 0 |
| -no_pin_access and SKIP_REPORT_METRICS, taken | 26.4 | 14.9 | 19.3 / 10.0 | 2135, 176, 83, 0 |
| the same at 40 % utilisation and a density of 0.50 | 24.6 | 13.7 | 18.4 / 9.4 | 2085, 171, 76, 0 |

| Attempt | Setup slow / fast (ps) | Hold slow / fast (ps) | Route violations | Instances | Cell area (µm²) |
|---|---|---|---|---|---|
| baseline | +71.7 / +197.2 | +47.7 / +17.4 | 0 | 10031 | 1297.3 |
| M2 and M3 at 20 % | +80.8 / +197.8 | +48.0 / +17.5 | 0 | 10033 | 1297.5 |
| SKIP_REPORT_METRICS | +71.7 / +197.2 | +47.7 / +17.4 | 0 | 10031 | 1297.3 |
| -no_pin_access and SKIP_REPORT_METRICS | +71.7 / +197.2 | +47.7 / +17.4 | 0 | 10031 | 1297.3 |
| 40 % and 0.50 | +89.7 / +208.6 | +47.7 / +15.4 | 0 | 10078 | 1300.0 |

The taken settings give the same final DEF as the baseline, byte for byte, so every flow row keeps its figure.
The router's own passes are unchanged by them. Its cost lies in the first pass (about 7 CPU minutes) and the
second (about 8), which reroutes the tiles around the violations. The first pass's violations are mostly
end-of-line keep-outs on M2 at the cells' pins, so they follow the access points and not the wiring. Moving more
of the wiring off M2 and M3 in global routing left more of them, not fewer, and a sparser placement removed 2 %
of them. The sparser placement was not taken: its 1.8 CPU minutes lie inside the machine's spread, and it gives
2.0 ps less hold slack at the fast library.

On four threads, as the CI runs it, the taken settings gave the same DEF in 8.6 minutes of wall time and 24.3 CPU
minutes, the detailed route step 5.2 and 18.2, by hand on a copy of 656ff5b with the machine otherwise nearly idle.
The CI run of 37b2f10 took 34.4 CPU minutes for the flow, 23.9 of them in the detailed route step.

Two things were not changed. The thread count stays as flow_threads sets it, because the router's CPU time was
the same on two threads as on the CI's four (19.5 and 20.3 minutes for the same passes) and its wall time falls
with more. The fill cells, density fill, GDS and images together take well under a CPU minute.
