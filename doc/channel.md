# Channel and bench transmitter

The channel is a board route followed by a package route, each carrying three edge-coupled differential pairs side by side. The victim is the middle pair. The pair on one side is the NEXT aggressor, which sends from the receiver's end, and the pair on the other side is the FEXT aggressor, which sends from the transmitter's end together with the victim. The board route is a surface microstrip without solder mask, so its two modes travel at different speeds and it gives the far-end coupling. The package route is a stripline in a homogeneous build-up dielectric, and it gives mostly near-end coupling. Vias, balls and connectors are not modelled.

channel/generate.py describes both routes per metre, writes the SPICE ladder channel/channel.sp and makes the plot below. The netlist is generated and must not be edited, and tests/test_channel.py fails when it differs from the generator's output.

## Geometry

| | Board | Package |
|---|---|---|
| Structure | microstrip over one plane | stripline between two planes |
| Trace width, thickness | 75 µm, 25 µm | 12 µm, 10 µm |
| Gap within a pair | 125 µm | 30 µm |
| Pair pitch (centre to centre) | 600 µm | 90 µm |
| Dielectric height (trace to plane) | 50 µm | 25 µm each side |
| Dk, Df (at 4 GHz) | 4.0, 0.020 | 3.3, 0.005 |
| Copper roughness (rms) | 1.2 µm | 0.3 µm |
| Length | 142 mm | 25 mm |
| Differential impedance | 97.8 Ω | 100.6 Ω |
| Delay | 5.77 ps/mm | 6.06 ps/mm |

The board length was trimmed so that the loss meets 6.0 dB at 4 GHz.

## Per-unit-length model

The capacitance matrices come from a finite-difference solution of Laplace's equation on the cross-section (1 µm grid in the package, 5 µm on the board), inside a grounded box eight dielectric heights beyond the outer traces. The inductance matrix is the inverse of the capacitance matrix in air, divided by c². Entries below 0.1% of the diagonal are dropped.

The conductor loss uses Wheeler's incremental inductance rule on the same solver, with every metal wall receded by one grid step, and the Hammerstad factor for roughness. Each conductor carries R11 − R12 of its pair, so the pair's odd mode has the solved loss. The resulting R(f) = sqrt(Rdc² + Rac(f)²) is fitted by four parallel R-L branches (corners 0.05, 0.5, 3 and 20 GHz) in series with Rdc. The fit is within 7% from 50 MHz to 15 GHz on the board and within 1.4% in the package.

The dielectric loss is a sum of three series R-C relaxation branches (corners 0.3, 2.5 and 20 GHz) on the capacitance that lies in the dielectric. Their weights give the stated Df within 3% from 0.3 to 15 GHz, and the loss tangent falls off below 300 MHz, where dielectric loss is small beside conductor loss. Dk is met exactly at 4 GHz. On the microstrip, the lossy part of each capacitance is found by solving again with Dk raised by 1%.

Only the victim pair carries the frequency-dependent branches. Each aggressor conductor has a constant resistance that gives its pair the victim's loss at 4 GHz (board 363 Ω/m, package 667 Ω/m), and its coupling capacitances to other pairs are lossless. This halves the ladder's unknowns, and it keeps the crosstalk right near 4 GHz while the aggressors' own edges are slightly too sharp at high frequency.

Odd-mode values of one victim conductor at 4 GHz:

| | R (Ω/m) | L (nH/m) | G (S/m) | C (pF/m) | Rdc (Ω/m) |
|---|---|---|---|---|---|
| Board | 257 | 272 | 0.0445 | 109.5 | 9.2 |
| Package | 632 | 330 | 0.0140 | 120.9 | 143 |

## Loss and coupling

Figures are from the per-unit-length description, as a scikit-rf network with 50 Ω single-ended ports and no pads, or with the bench transmitter, its pads and 50 Ω centre-tapped terminations on every pair end.

| Figure | Value |
|---|---|
| Differential insertion loss Sdd21 at 1, 4, 8, 10 GHz | 2.22, 6.00, 9.64, 11.36 dB |
| NEXT, \|Sdd\| victim receiver end from NEXT aggressor, 4 GHz | −32.4 dB |
| FEXT, \|Sdd\| victim receiver end from FEXT aggressor, 4 GHz | −38.1 dB |
| Victim pulse peak at rxp − rxn (one UI, 0.45 Vppd into 100 Ω) | 323 mV |
| NEXT pulse crosstalk peak, same drive | 8.5 mV |
| FEXT pulse crosstalk peak, same drive | 6.8 mV |
| NEXT step crosstalk peak, fraction of the aggressor's 0.45 V step | 1.9% |
| FEXT step crosstalk peak, fraction of the aggressor's 0.45 V step | 1.4% |

![Differential insertion loss, NEXT and FEXT](channel_loss.png)

The curves are the RLGC description in Python, and the dots are ngspice ac analyses of channel/channel.sp with the same 50 Ω ports. Both come from `build/venv/bin/python channel/generate.py --plot`. This is a passive model, with no transistors and no corner.

## Ladder

The ladder has symmetric pi sections of at most 10 ps: 82 on the board and 16 in the package. Each section's six series inductors are coupled by K elements, and coupling capacitors join the conductors at every node. Every series inductor is also coupled to the same and neighbouring conductors of the next section by one twelfth of a section's inductance matrix. That places a negative inductance in series with each node's shunt capacitance and removes the phase error of a lumped ladder to fourth order in the section's length. The part of the same correction that belongs to the resistance cannot be built passively, so the ladder's skin branches are fitted to R(f) lowered by (ωτ)²/12 instead.

The resistance, skin and relaxation branches of six neighbouring sections are lumped into one series branch and one node. The reactance that the lumped branches carry at 4 GHz is taken off that section and node and spread evenly over the group, so the ladder stays uniform at 4 GHz. The channel's resistors and capacitors are the board and package model and do not scale with rscale or cscale.

| Check against the description | Result |
|---|---|
| Sdd21, 0.1 to 4 GHz | within 0.01 dB and 1° |
| Sdd21, 4 to 10 GHz | within 0.4 dB and 2° |
| NEXT and FEXT at 4 GHz | within 0.4 dB |
| Victim pulse through transmitter and terminations, peak | 319.5 mV against 322.9 mV (−1.0%), 2 ps early |
| NEXT pulse crosstalk peak | 8.8 mV against 8.5 mV, 2 ps late |
| FEXT pulse crosstalk peak | 6.4 mV against 6.8 mV, 5 ps late |
| Circuit equations | 1725 |
| CPU time, 30 ns at a 1 ps step, 240 PRBS7 bits with both aggressors | 53.5 s |

The CPU time was measured on a shared host with about nine busy processes on eight cores. Above about 15 GHz the ladder rolls off faster than the line, and by 20 GHz it is 1 to 3 dB low.

## Delay and pulse length

channel/reach.py measures a channel netlist's delay and the length of its pulse response from three transient runs of the channel alone. Each run sends one bit on one transmitter into the bench's terminations at every pair end and lasts 10 ns from the launch, at 2 ps steps. The delay is the time from the bit's launch to the victim pulse's peak at rxp − rxn. The pulse response has settled once every pulse stays within 0.5% of the victim's peak, and the run must go on for 4 UI after that, or it fails as too short for its channel. The characterisation's pulse runs and the lane's isolated pulse, preamble and tail are sized from these two times (doc/channel_reach.md).

`channel/generate.py --loss-db 9 --output FILE` trims the board's length to another loss at 4 GHz and writes that ladder elsewhere, because channel/channel.sp holds the 6 dB channel only. The runs of the channel alone, from the make channel-reach run at commit 995dbac, gave these figures.

| Loss at 4 GHz | Board | Delay | Settled | Slowest pulse |
|---|---|---|---|---|
| 6 dB | 142.0 mm | 1.017 ns (8.13 UI) | 1.994 ns (15.96 UI) | victim |
| 9 dB | 234.2 mm | 1.517 ns (12.13 UI) | 2.890 ns (23.12 UI) | victim |
| 12 dB | 326.3 mm | 2.016 ns (16.13 UI) | 3.775 ns (30.20 UI) | victim |

The three runs of the 6 dB channel take about 10 CPU seconds.

## Ports

| Port | Pair | End |
|---|---|---|
| txp txn | victim | transmitter |
| rxp rxn | victim | receiver |
| next_txp next_txn | NEXT aggressor | transmitter (terminated) |
| next_rxp next_rxn | NEXT aggressor | receiver (driven) |
| fext_txp fext_txn | FEXT aggressor | transmitter (driven) |
| fext_rxp fext_rxn | FEXT aggressor | receiver (terminated) |

The planes are node 0.

## Bench transmitter

channel/transmitter.py writes the driver sources and the channel instance for a deck. `deck(victim_bits, next_bits, fext_bits, ui, start, edge)` returns SPICE text that includes channel/channel.sp and ends at the nets rxp and rxn. The receiver's rx_term must load those nets. A pattern of None leaves that driver quiet at its low level. A quiet victim can instead hold a level (`victim_level`), from -1 at the low level through 0, with both legs at the common mode, to 1 at the high level, or follow a node's voltage for a dc sweep. The characterisation holds it so while it takes the aggressors' pulses (doc/notes/peak_distortion_agreement.md).

| Parameter | Value |
|---|---|
| Open-circuit swing | 0.9 Vppd, 0.45 V on each leg, so 0.45 Vppd into a matched 100 Ω |
| Source resistance | 50 Ω each leg |
| Common mode | 0.5 V, open circuit |
| Edges | 25 ps, 0 to 100%, centred on the bit boundary |
| UI | 125 ps (8 Gb/s) |
| Start | 200 ps, the first bit boundary |
| Pad capacitance | 150 fF each leg, at every driver and termination |
| Termination of aggressor ends | 50 Ω each leg to a centre tap decoupled by 20 pF |

Before the first bit the line idles low, and after the last bit it holds that bit. A pulse therefore needs the bits [1, 0].

PRBS7 is x⁷ + x⁶ + 1 in a seven-bit Fibonacci register that holds the last seven bits sent, the oldest in bit 6. Each step sends bit 6 and shifts bit 6 xor bit 5 into bit 0. The victim's seed is 0x7F, so the pattern starts with seven ones and six zeros. The aggressors use seeds 0x33 (NEXT) and 0x5B (FEXT), which give the victim's sequence delayed by 42 and 85 bits.
