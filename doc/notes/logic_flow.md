# Logic flow

The logic (rtl/*.sv, top cdr_logic) is taken through OpenROAD-flow-scripts as installed ($FLOW_HOME, platform
asap7) by flow/run.sh. It runs `make -f $FLOW_HOME/Makefile finish` with flow/config.mk as the design
configuration, in a work folder that it is given: synthesis in yosys with read_slang, floorplan, placement, clock
tree, global and detailed routing, fill and the final report with OpenRCX extraction. benches/flow_bench.py runs
the script in $SIGNOFF_DIR (or --out, `make flow` into build/flow) and then times the routed layout (6_final.odb
with its 6_final.spef) in openroad, one Liberty corner at a time, with flow/timing.tcl. `make layout-png` draws
doc/logic_layout.png from the final GDS with flow/layout_png.py.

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
| din | 0 to 470 ps (0.35 of the period) after each edge of clk_word at the port |
| bus_valid, bus_write, bus_address, bus_wdata | 0 to 403 ps (0.3 of the period) after the mean clk_word arrival at the registers |
| outputs on clk_word | 0 to 403 ps before the mean clk_word arrival |
| div_reset | 0 to 1920 ps before the mean clk_ref arrival |

Inputs are driven by BUFx2 and every output carries 2 fF. The top band gives 624 MHz at ss, so the slow library
is held to a period 260 ps shorter than the ring can make there, because the flow takes one period for both
corners.

din is captured on both edges, so the falling-edge byte register and the upper byte of `word` each get half a
cycle. Its budget counts from the edge at the port, because the divider delivers clk_word to the demultiplexer
and to this block's port and not through this block's tree. Hold against that edge must then cover the tree's
latency to the deserialiser (74 ps at fast and 129 ps at slow at a byte register), which the flow fills with
about ten buffers on each din bit. At the slow library those buffers take 300 ps, which leaves the half-cycle setup 8 ps, the tightest
path in the block. The demultiplexer bench finds din changing about 540 ps after a clk_word edge at 500 MHz and tt
(demux_retiming.md), and the budget does not rely on that phase.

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
| NUM_CORES | twice a bench pool's workers (spice.pool_size()) and at most every core, four on the CI's machine |

## Results

From `signoff sim signoff/cahringcdr.toml flow` on this change (OpenSTA in openroad on the routed layout with
OpenRCX parasitics and the 5 % derate).

| Corner | Worst setup slack | Worst hold slack |
|---|---|---|
| slow | +8.3 ps (din[5] to the falling-edge byte register) | +38.4 ps (bus input to registers.state) |
| fast | +123.4 ps | +11.8 ps (din[1] to the falling-edge byte register) |

Between registers alone the worst setup at the slow library is +48.6 ps (the PRBS error count), and the worst
hold at the fast library is +26.5 ps (the frequency detector's accepted synchroniser). The detailed router ends
with 0 violations after five iterations (2078 after the first).

| Item | Value |
|---|---|
| Instances without fill | 9012: 994 flops, 6196 combinational, 638 inverters, 335 repair buffers, 118 clock buffers and inverters, 461 taps, 270 ties |
| Cell area | 1153.6 µm² in a 54 µm square die, 47 % of the core |
| clk_word tree latency | 117 to 153 ps at slow (36 ps skew), 70 to 91 ps at fast |
| Wall time | 37.5 minutes with NUM_CORES = 2 (load about 4 on 8 cores, another flow run beside it) |
| CPU time | 66.9 minutes (cpu_minutes, the bench and its tools) |

Detailed routing took 25.3 minutes of the wall time, global routing 4.2 (3.0 of them for pin access), the steps
before it 5.5, and the fill, final report and both timings the rest.

## First failure: ripple carries

The first run missed setup at the slow library by 388 ps after global routing, at 40 endpoints: the PRBS error
count (-388 ps), the frequency detector's window registers behind the lock detector's window compare (-209 ps)
and the sequencer's tuning compares (-193 ps). The platform maps adders to its full- and half-adder cells
(ADDER_MAP_FILE), and yosys's extract_fa turns every adder and compare into a ripple chain of them at about 40 ps a
stage. With ADDER_MAP_FILE empty the adders keep yosys's Kogge-Stone carries, the flow finds no setup
violation after the tree, and the routed layout meets every row. No RTL changed.

## Routing time

The detailed router's first iteration takes 6.4 to 7.4 minutes on two threads (12.5 to 14.5 CPU minutes), about
what the platform's own gcd design takes per cell (26 CPU seconds for 291 cells). Two placements were tried and not taken: 35 % utilisation at a
density of 0.45 left 1895 violations after the first iteration (7.1 minutes), and a padding of one site each side
at 35 % and 0.50 left 2063 (6.6 minutes).

## Planted fault

tests/faults/flow_din_hold_unrepaired.patch adds `set_false_path -hold` from din to implementation.sdc only, so
the flow puts no delay on din. On a copy of this change with the patch, `signoff sim signoff/cahringcdr.toml flow`
gave hold slacks of -147.7 ps (slow) and -87.0 ps (fast) on din to the byte registers, with setup met and 0
violations, so rows hold_slow and hold_fast fail. Its [[fault]] entry names hold_fast. The fault's rerun of the
bench after the main run costs another whole flow: in the CI run of af57e3a it caught the fault, and the four
faults took 23 minutes after the main run.
