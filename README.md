# cahringcdr

cahringcdr is an 8 Gb/s NRZ receive slice on the ASAP7 predictive FinFET kit at 0.7 V, for one port of a
network-switch ASIC facing a retimer. The signal from the pads is terminated, equalised by one coded CML CTLE
stage and limited by two CML stages. A half-rate Hogge linear phase detector samples it on both edges of a
4 GHz clock and drives a rotating unit-leg charge pump into a differential R-C1-C2 filter, which tunes a
four-stage differential ring VCO with 32 switched bands. Each half-rate branch is demultiplexed 1:4 on
transistors, and the logic (rtl/, SystemVerilog) builds the 16-bit word at 500 MHz, checks a PRBS7, measures
the ring's frequency against a 156.25 MHz reference and trains the lane, either from the C training code over
its register bus or from its own sequencer.

```
 rxp/rxn ─ rx_term ─ ctle ─ la_stage ─ la_stage ─┬─ hogge_latch L1 (CK) ─ L3 (CKB) ─ cml_to_cmos ─ demux_1to4 ─┐
                      (code[2:0])                └─ hogge_latch L2 (CKB) ─ L4 (CK) ─ cml_to_cmos ─ demux_1to4 ─┤ din[7:0]
                                                      L1⊕L2 error, L3⊕L4 reference (hogge_xor)                │ 1 Gb/s
                                                        │                                                     │
                           charge_pump (rotating unit legs, icp[2:0], fup, fdn, enable) ◄─── clk_word ────────┤
                                                        │                                                     │
                           loop_filter (differential R-C1-C2, hold[1:0]) ─ vctrl                              │
                                                        │                                                     │
                           vco (4 x vco_stage, band[4:0]) ─ I ─ clock_buffer ─ CK, CKB to the latches         │
                                                            Q ─ clock_to_cmos ─ divider x3 (div_reset) ───────┘ clk_word
                                                                                                                500 MHz
```

## Results

Every figure comes from the sign-off run of `bash .ci/run` (`signoff run signoff/cahringcdr.toml`) on a clean
clone of commit 0b56f12, by the bench named beside it, and says whether it comes from transistors (ngspice on the
schematic, ASAP7 BSIM-CMG models) or from the model (model/, on the block simulations that the same bench made at
that corner). The lane carries 32 preamble bits and 127 checked PRBS7 bits at 8 Gb/s through the channel with both
aggressors sending, with the loop closed, on the CTLE code, band and icp that the C training code chose on the
model. A run of 127 bits shows that the lane works, and says nothing about a low error rate. Error rates and the
jitter tolerance from the model are estimates that assume 1 ps rms of random jitter and 2 mV rms of noise. The
column "ss, R and C 0.8" is the crossing of slow transistors (0.665 V, 100 °C) with resistors and capacitors 20%
low, which the project's own rows hold. The settling from the window's ends misses its row at that crossing and
is in signoff/pending.

| Figure | From | tt | ss | ff | ss, wire = 2 | ss, R and C 0.8 | Limit | Bench |
|---|---|---|---|---|---|---|---|---|
| bit errors / bits checked | transistors | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 | 0 / at least 127 | lane |
| eye height at the CTLE output, mVppd | transistors | 385 | 391 | 296 | 391 | 229 | at least 70 (ss) | lane |
| eye width at the CTLE output, UI | transistors | 0.94 | 0.95 | 0.93 | 0.95 | 0.93 | at least 0.5 (ss) | lane |
| model against transistors, eye height / width, % | both | 0.8 / 2.2 | 0.7 / 2.3 | 0.1 / 1.3 | 0.7 / 2.3 | 0.3 / 1.6 | at most 20 | lane |
| energy, pJ/bit | transistors | 1.53 | 1.16 | 2.07 | 1.16 | 1.51 | at most 3 (tt) | lane |
| static phase error, worst of 8 seeds over densities 1/2 and 1/8, UI | transistors | 0.064 | 0.076 | 0.054 | 0.069 | 0.061 | at most 0.1 | pdcp |
| static phase error, mean's magnitude plus 3 sigma of the 8 seeds, UI | transistors | 0.093 | 0.096 | 0.077 | 0.085 | 0.075 | at most 0.1 | pdcp |
| filter common mode over transition densities 1/8 to 1, spread, mV | transistors | 4.5 | 6.5 | 4.3 | | 6.7 | at most 20 | pump_cm |
| pump headroom with the feedback's 3 sigma offset, densities 1/8 to 1, mV | transistors | 33.2 | 16.1 | 24.6 | | 5.1 | at least 0 | pump_cm |
| common-mode settling after the hand-off to the legs, from the window's middle, µs | transistors | 0.0043 | 0.0085 | 0.0031 | | 0.0071 | at most 0.05 | pump_cm |
| the same from the low and the high hold after a 200 ns pulse, µs | transistors | 0.059 | 0.028 | 0.023 | | 0.081 | at most 0.05 (ss, R and C 0.8), pending | pump_cm |
| jitter-transfer bandwidth, MHz | model | 6.56 | 6.57 | 7.00 | | | 3 to 8 | model |
| jitter peaking, dB | model | 1.22 | 1.06 | 1.53 | | | at most 2 | model |
| lock time, reset to checker pass, worst of 41 points with every band scaled by 0.99 to 1.01, µs | model | 17.0 | 17.0 | 16.2 | | | at most 20 | model |
| points of that sweep that do not lock | model | 0 | 0 | 0 | | | 0 | model |
| jitter tolerance at 10 MHz, UIpp, estimate | model | 0.63 | 0.64 | 0.59 | | | at least 0.3 (stretch) | model |
| eye-height loss to the aggressors, % | model | 12.7 | 8.9 | 16.4 | | | at most 25 (stretch) | model |
| detector and pump gain over the ideal Icp/2π | model | 1.01 | 1.03 | 1.06 | | | 0.8 to 1.2 (tt) | model |
| Icp·R·KVCO from its nominal value, % | model | 1.1 | 4.4 | 3.3 | | | at most 15 | model |
| worst-case pattern's eye height, model against transistors, % | both | 3.1 | 1.8 | 2.0 | | | at most 20 | model |
| crosstalk term in that height, model against transistors, % | both | 10.9 | 13.7 | 1.5 | | | at most 20 | model |
| lowest band, GHz | transistors | 3.24 | 3.18 | 3.12 | 2.96 | | at most 3.6 | vco |
| highest band, GHz | transistors | 5.55 | 5.05 | 5.83 | 4.51 | | at least 4.4 | vco |
| locked band against 0 to 100 °C, margin, % | transistors | 1.98 | 3.81 | 0.61 | 3.36 | | at least 0 | vco |
| locked band against 0.665 to 0.735 V, margin, % | transistors | 1.89 | 1.07 | 2.41 | 1.05 | | at least 0 | vco |
| locked band against the whole box of both, margin, % | transistors | 0.91 | 1.07 | 0.19 | -0.41 | | at least 0 | vco |
| icp codes left on either side of the training's code over that box | transistors | 3 | 3 | 2 | 3 | | at least 1 | vco |
| logic bench: failed checks, cases, unknown outputs, trace reads that differ | RTL | 0, 23, 0, 0 | | | | | 0, at least 2, 0, 0 | logic |

The flow bench (flow, OpenSTA in openroad on the routed logic with extracted parasitics and a 5% derate, clk_word
at 1.342 ns, din timed from the demultiplexer bench's window) gives worst slacks of +94.4 ps setup and +45.2 ps hold
at the slow library and +198.3 ps setup and +17.5 ps hold at the fast one, with no detailed-route violation, on
10134 instances and 1310 µm² of cells. `make flow-periods` times a routed layout at other word-clock periods: with
the planted ripple adders only the PRBS error count misses at the top band's 1603 ps, and every path meets at the
lock's 2 ns (doc/notes/logic_flow.md).

At tt the lane bench also starts the lane with its data 0.3 UI early and late, beside its own run, which serves
as the centre run, at the training's icp. The filter's differential voltage moved 1.04 mV per UI of offset
towards the centre from both sides (0.316 mV early and 0.305 mV late), against 1.21 mV per UI that the model
predicts from the same bench's block runs (14.4% apart).

The resistor-loaded CML stages (CTLE, limiting amplifier, latches, XORs and clock buffer) take a constant-swing
bias, a fraction of vdd forced across a replica resistor of the loads' kind, so their swings hold over the
passives' spread. The L3 branch's first demultiplexer stage takes c2 retimed on the falling edge of qclk and the
L4 branch's takes c2 through two inverters, so each samples near the middle of its own bit (at least 66 ps of
setup and hold at every corner and crossing, doc/datasheet.md). Each block's shortest bench meets every limit at
the four crossings of the specification's ranges on the circuits of commit 84580ee (doc/crossed_corners.md,
`make crossed-corners` at that commit, transistors).

The logic bench runs the RTL on Icarus under cocotb with the model's lane in the loop: the hardware sequencer
locks at the tt, ss and ff characterisations, each with every band's frequency scaled by 0.99, 1 and 1.01, a
target above the top band ends in cal_fail with reason 1, no output is unknown after reset, and the register trace
of the training code on the model's cycle copy of the logic (model/logic.py) replays on the RTL with every read
equal. With clk_ref held low from reset, or stopping during band search, the sequencer ends in cal_fail with
reason 6 within its limit of 8192 word-clock cycles, and a lock check left running is stopped by START, after
which the lane locks. A lock_check or fd_start written on the bus while the sequencer is busy, in the band search
or the frequency pump, with a normal, quarter or double window, is ignored and sets the sticky status bit
refused, and the lane still ends on its own band and locks. The lock detector stops when cal_fail rises, so with
the reference returning after a failure in the lock check lock_busy reads 0, and the sequencer's reset step
pulses div_reset once after START.

Every block's margins at tt, ss and ff with wire loads 1 and 2, the Hogge latches and XORs first, are in the
datasheet's section Margins with doubled wire loads and in doc/margins.md (`make margins` at 30dbfdc,
transistors): the latch's skew stays within 1.92 ps, the XOR's rise and fall within 0.001 ps, the detector's
phase of zero net charge within 0.021 UI without mismatch, and every demultiplexer stage keeps at least 68 ps.

Not met: a locked band does not hold the whole box of supply and temperature together at ss with doubled wire loads
(0.41% short); the pump's common mode takes 0.081 µs against 0.05 to settle after a hand-off from the window's ends
at ss with R and C 0.8; the CI run of 0b56f12 took 66 minutes on 8 cores against the 60 that it must end within; at
ss pdcp judges icp 4 where the training chose 5, from KVCO estimates that lie within two frequency-detector counts
of the boundary between them; and three of the plan's block budgets are left: the top band's step at ff (1.96%
against 1.9%), the CML stages' currents at tt and ff, and the CTLE's peaking range at the crossings. `make lane`
alone keeps 4.99 of 8 cores busy on average on an idle machine (doc/bench_minutes.md). Every open item, with its
best figure and reason, is in signoff/pending, which `bash .ci/run` prints, and in the datasheet's section Not met.

![Eye at the CTLE output, tt, transistors](doc/eye_ctle_tt.png)

![Training on the model at tt](doc/training_trace.png)

The eye plot is written by benches/lane.py (measure.eye_plot) in the tt run of the lane bench, and the training
trace by training/plot_trace.py from that run's register trace. doc/bench_minutes.md gives each bench's CPU
minutes and the CI's wall time.

## Running

A fresh machine needs the tools under Packages on PATH, the ASAP7 kit in $PDK_ROOT/asap7 and the signoff tool.
`bash .ci/run` installs Debian's packages for those of make, patch, gcc, ngspice, iverilog, verilator and yosys
that are missing. Debian's ngspice is older than 45 and its Yosys has no read_slang, so these two must already be
on PATH. Then two commands do the rest of the set-up (a Python environment in build/venv, with the packages from
PyPI):

    make lane    # the lane at the typical corner, transistors, PRBS7 through the channel in six runs
    make test    # the unit tests

`make logic` runs the logic bench by hand, `make flow` takes the logic through the OpenROAD flow and times the
routed layout into build/flow, `make layout-png` draws doc/logic_layout.png from it, `make logic-corners` rewrites its corner inputs from fresh
characterisations, and `make crossed-corners` runs the block benches at the crossed corners into
doc/crossed_corners.md.

`make lane` characterises the blocks at tt on transistors (the CTLE pulse responses of every code, the
crosstalk pulses with the victim held at either rail of the worst-case pattern, every band at three control voltages, the detector and pump gain on the ring's clock, and
an AC run of the loop filter), runs the C training code on the model built from them, tunes the loaded VCO
bench to 4 GHz at the band that the training chose, and then runs the transistor lane on the training's CTLE
code, band and icp, with the lanes started early and late beside it that measure the loop's gain, as the
sign-off's lane at tt does. Its lane run is split into six runs side by side (lane.py --segments 6). Each sends
its own preamble, a sixth of the 127 checked bits and its own tail from the same start and operating point,
and the figures are taken over all 127 bits. signoff runs the lane as one run, because it already runs benches
side by side and each further segment repeats the preamble, tail and operating point, which the CI's
60 minutes do not leave at its five lane points. It prints bit_errors, bits_checked, eye_height_mv,
eye_width_ui, energy_pj, the model's agreement with the transistor eye (height_error_pct, width_error_pct) and the loop's move (early_mv,
late_mv, move_error_pct). Each step's start goes to standard error, and at the end so do the band, CTLE code and
icp that it ran. Its run folder is build/lane/tt. A bench's own pool of ngspice runs takes every core when it
runs alone. Under signoff it keeps a quarter of them going and starts a run beyond that only while the machine
has fewer threads ready to run than cores, so that a bench left alone near the end of the run, or a planted
fault's rerun, takes the cores that the others have let go (CAHRINGCDR_JOBS fixes the count in either case).
doc/bench_minutes.md gives its CPU and wall time. `make pulse-split` checks the victim's pulse run, which goes apart from the crosstalk pulses' runs, against
one long run of all three pulses with the victim idle. The characterisation takes the crosstalk pulses with the
victim held at its decision levels, which no one run with the victim's own pulse can give. benches/behavioural holds behavioural stand-ins of the blocks, for bring-up by hand only (lane.py --behavioural); spice.netlist refuses them under signoff, and no row uses them. `make model` runs the model bench alone at tt, and
`make blocks` reruns the block benches behind the datasheet's block figures. `make margins` runs every block bench at tt, ss and ff with wire = 1 and 2, and the lane at tt and ff with
wire = 2, into doc/margins.md (about 160 CPU minutes, CAHRINGCDR_JOBS benches at once). `make channel-reach` runs the
characterisation's pulse runs at tt on the 6 dB channel and on 9 and 12 dB channels generated into build/, each
sized from the channel's own delay and pulse length, into doc/channel_reach.md (about 22 CPU minutes). The
benches' ngspice runs and measurements are in sim/ (spice.py, measure.py), which the benches, the model and the
channel import and which imports none of them.

## Sign-off

The project needs the `signoff` tool, installed on the machine. `signoff run signoff/cahringcdr.toml` runs every
bench at the locked corners and judges each figure against the specification's limits in
signoff/cahringcdr.limits.toml. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stay in
signoff/pending the verdict is `SIGNOFF OPEN`, and each open row gives its reason there. `bash .ci/run` sets
up, runs the tests and the sign-off, and prints signoff/pending.

## Packages

| Package | Used for | Comes from |
|---|---|---|
| ngspice 45 with OSDI support | every circuit simulation | PATH |
| BSIM-CMG model (bsimcmg.osdi) | the FinFETs, loaded by ngspice | $PDK_ROOT/asap7/models/osdi |
| ASAP7 models | devices at tt, ss and ff | $PDK_ROOT/asap7/models/ngspice (7nm_TT.pm, SS, FF), PDK_ROOT /opt/pdk by default |
| numpy, scipy | benches, measurements, channel | PyPI, into build/venv |
| scikit-rf | the channel's S-parameters and its pulse check | PyPI, into build/venv |
| control | the model's loop transfer | PyPI, into build/venv |
| cocotb | the logic bench and the logic's unit tests | PyPI, into build/venv |
| Icarus Verilog | the logic bench and the logic's unit tests | PATH, Debian's iverilog where it is missing |
| Verilator | the logic's lint in the unit tests | PATH, Debian's verilator where it is missing |
| Yosys with read_slang | the logic's synthesis checks in the unit tests | PATH, with read_slang built in (no -m slang) |
| matplotlib | plots in doc/ | PyPI, into build/venv |
| pytest | unit tests | PyPI, into build/venv |
| gcc | the C training code, built into build/training/libtraining.so | PATH, Debian's gcc where it is missing |
| OpenROAD and OpenROAD-flow-scripts with the asap7 platform | the logic's flow (flow/, benches/flow_bench.py) | PATH (openroad) and $FLOW_HOME, /opt/orfs/flow by default |
| KLayout | the routed layout's picture (make layout-png) | PATH, Debian's klayout where it is missing |
| signoff | the sign-off; flow/cdr_logic.sdc sources its /opt/signoff/sdc.tcl | installed on the machine |

`.ci/run` stops before the tests where the Yosys on PATH lacks read_slang. The system's iverilog and verilator in
/usr/bin can be older than those on PATH, and the ones on PATH are used.
