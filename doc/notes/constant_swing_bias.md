# Constant-swing bias

The resistor-loaded CML stages (ctle, the two la stages, the four latches, the two XORs and the clock buffer) take their tail reference from a constant-swing branch of the bias block, so that each stage's swing I·R holds over rscale. An amplifier forces swing_reference, 3/7 of vdd from a ladder of the kit's resistors (80k and 60k, both scaled by rscale), across Rreplica (15 kΩ·rscale) through a stacked PMOS master, and the ten outputs out0 to out8 and out15 mirror that master with the same stack. The amplifier is the pump's unit-current amplifier (PMOS input, NMOS mirror load, 0.5 pF dominant pole on swing_gate), and its 10 µA tail comes from the fixed reference's pgate.

An output runs 0.3 V·vdd/0.7 V over 15 kΩ·rscale, so a stage's swing follows vdd and not rscale. The ring (out11 to out14), the pump (out9), the filter (out10) and both converters (out16 to out18) stay on the fixed 20 µA mirror. The ring's bands must not move with rscale, the pump already makes its own V/R current, and the converters have PMOS mirror loads.

| Point | vdd (V) | rscale | Constant-swing output (µA) | Fixed output (µA) |
|---|---|---|---|---|
| tt | 0.70 | 1.0 | 20.1 | 20.3 |
| ss | 0.665 | 1.2 | 15.9 | 19.9 |
| ff | 0.735 | 0.8 | 26.7 | 20.8 |
| ss, rscale and cscale 0.8 | 0.665 | 0.8 | 23.5 | 19.9 |
| ff, rscale and cscale 1.2 | 0.735 | 1.2 | 17.9 | 20.8 |

The currents are at an output pin of 0.30 V, from the frontend.py bias deck run by hand with the corner's header and the passives set.

## Loop and start-up

The amplifier's tail comes from iref, so no state without current exists: with swing_gate at vdd the sense node sits at 0 V, the sense input takes the whole tail and the mirror pulls swing_gate down. From a 2 ns supply ramp the sense node follows the ladder's own settling (17 ns through 0.5 pF) and reaches its level within 100 ns at every point. A 2 µA step drawn from the sense node pulls it down by 21 to 33 mV, and it recovers with no overshoot, to 10% of the dip in 2.5 ns at tt, 5.4 ns at ss and 1.5 ns at ff (4.4 and 1.9 ns at the two crossings of the passives).

## Tails at 0.665 V

At 1.2 times the current, 0.665 V and 100 C, the latch's tail had 0.096 V and the latch carried 0.69 mA against 1.03 mA drawn, so the swing hardly rose. The clock pair's rvt devices took 0.48 V of vgs and left the stack no room. The latch's clock pair is now lvt with 128 fins, its track and hold pairs 64 fins, and the tail 352 fins on an 8-fin diode (ratio 44 kept). The tail then has 0.13 V at the crossing. The off clock device still sits 0.3 V below the on device, so the lvt pair leaks no more than the rvt one did.

The XOR had the same stack, and its lower pair is now lvt with 64 fins, the upper quads 32 fins and the tails 176 fins on an 8-fin diode (ratio 22 kept). The clock buffer's output pair had 28 µA a fin and left its tail 0.095 V at the crossing. It now has 192 fins, and the tails 540 and 160 fins on a 4-fin diode (ratios 135 and 40 kept), which leave it 0.148 V. The limiting amplifier's stages are unchanged.

## Swings

Each figure is a transistor run. The latch and XOR swings come from `benches/hogge.py latch` and `xor`, the limiting amplifier's from `benches/frontend.py tran` (code 3, one output), and the clock buffer's from `benches/vco.py --clocks` at the band and vctrl of make blocks (16, 0.3407 at tt, 22, 0.3302 at ss and 15, 0.3640 at ff). The crossings of the passives use `--rscale` and `--cscale` on the hogge and frontend benches, and for the clock bench a header written by benches/crossed_corners.py with the same band as the process's locked corner. The XOR's steering is its swing over its supply current times the load.

| Point | Latch (V) | XOR (V) | XOR steering | Limiting amplifier, a side (V) | Clock buffer, a side (V) |
|---|---|---|---|---|---|
| tt | 0.423 | 0.401 | 0.99 | 0.379 | 0.445 |
| ss | 0.390 | 0.355 | 0.93 | 0.349 | 0.406 |
| ff | 0.446 | 0.428 | 0.99 | 0.404 | 0.473 |
| ss, rscale and cscale 0.8 | 0.370 | 0.297 | 0.85 | 0.308 | 0.372 |
| ff, rscale and cscale 1.2 | 0.450 | 0.451 | 1.00 | 0.423 | 0.489 |

With the fixed bias the clock buffer gave 0.252 V a side at the slow crossing against 0.371 V at ss, the limiting amplifier 0.27 V and the XOR 0.227 V. At that crossing the limiting amplifier still loses about a fifth of its tt swing, because its current reaches 1.12 times the tt level instead of 1.17, and the XOR is 85% steered.

## Phase error

`signoff sim signoff/cahringcdr.toml pdcp --corner ss --at rscale=0.8 --at cscale=0.8` gives 0.055 UI at the worst seed and 0.076 UI at 3 sigma (0.060 and 0.083 UI with doubled wire loads), against 0.44 UI with the fixed bias. At ss the same bench gives 0.050 and 0.065 UI (0.060 and 0.077 UI with doubled wire loads), against 0.047 and 0.061 UI before. At tt it gives 0.037 and 0.054 UI (0.041 and 0.056 UI with doubled wire loads).

## Converters

The converters were run both ways (`hogge.py converter`, the bias from out17 or from a constant-swing output). Their delay moved by at most 0.3 ps (19.0 against 18.7 ps at ss, 17.9 against 18.0 ps at the slow crossing, 12.4 against 12.1 ps at the fast one), and the fixed bias gives the better figure at ss, where the delay is longest. Their PMOS mirror loads follow the transistors, not the resistors, so they stay on the fixed reference.
