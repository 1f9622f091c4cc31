# cahringcdr

cahringcdr is an 8 Gb/s NRZ receive slice on the ASAP7 predictive FinFET kit at 0.7 V, for one port of a
network-switch ASIC facing a retimer. The signal from the pads is terminated, equalised by one coded CML CTLE
stage and limited by two CML stages. A half-rate Hogge linear phase detector samples it on both edges of a
4 GHz clock and drives a rotating unit-leg charge pump into a differential R-C1-C2 filter, which tunes a
four-stage differential ring VCO with 32 switched bands. Each half-rate branch is demultiplexed 1:4 on
transistors, and the logic builds the 16-bit word at 500 MHz.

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

RESULTS_TABLE

## Running

Two commands do all the set-up on a fresh machine (a Python environment in build/venv):

    make lane    # the lane at the typical corner, transistors, PRBS7 through the channel
    make test    # the unit tests

`make lane` runs the block benches that choose the CTLE code, the band and the control voltage, then the
transistor lane, and prints bit_errors, bits_checked, eye_height_mv, eye_width_ui and energy_pj. Its run
folder is build/lane/tt. It takes about CPU_MINUTES CPU minutes.

## Sign-off

The project needs the `signoff` tool, installed on the machine. `signoff run signoff/cahringcdr.toml` runs every
bench at the locked corners and judges each figure against the specification's limits in
signoff/cahringcdr.limits.toml. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stay in
signoff/pending the verdict is `SIGNOFF OPEN`, and each open row gives its reason there. `bash .ci/run` sets
up, runs the tests and the sign-off, and prints signoff/pending.

## Packages

| Package | Used for |
|---|---|
| ngspice 45 with the BSIM-CMG OSDI model | every circuit simulation |
| ASAP7 models (PDK_ROOT/asap7) | devices at tt, ss and ff |
| numpy, scipy | benches, measurements, channel |
| scikit-rf | the channel's S-parameters and its pulse check |
| control, cocotb | the model and the logic benches (installed, not used yet) |
| matplotlib | plots in doc/ |
| pytest | unit tests |
