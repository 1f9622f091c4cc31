# Loop filter buffer linearity

## What failed

The first buffer used two undegenerated slvt pairs (filter pair and feedback pair) into one mirror load, followed by a pmos output stage. In the DC sweep of benches/loop_filter.py (schematic, tt) its small-signal gain from outp - outn to vctrl was 1.05 at the window's middle but rose to 2.0 near 0.25 V, and to 2.8 at ff.

## Cause

Each pair sees up to 0.1 V of differential input at the window's ends. At a gm/ID near 25 a pair is fully steered well before that, so the feedback pair lost its transconductance and the loop gain of the buffer collapsed.

## Fix

Each pair's tail was split into two 5 uA sources with a 40 kohm degeneration resistor between the sources, which keeps the pairs linear over +-0.1 V. With the filter common mode at 0.58 of vdd, the gain over the 0.25 V to 0.45 V window is as follows (benches/loop_filter.py, schematic).

| Corner | Gain at the middle | Gain over the window | vctrl held at codes 1, 2, 3 (V) |
|---|---|---|---|
| tt | 0.966 | 0.908 to 0.997 | 0.275, 0.350, 0.421 |
| ss | 0.941 | 0.894 to 0.996 | 0.264, 0.331, 0.397 |
| ff | 0.984 | 0.964 to 0.998 | 0.286, 0.368, 0.443 |

The common mode has since moved to 0.545 of vdd (pump_common_mode.md). There the gain over the window is 0.915 to 1.003 at tt, 0.908 to 1.010 at ss and 0.964 to 0.995 at ff (loop_filter.relation, runs /work/runs/pump/filter_check/*_0.545).

The hold ladder places the filter sides for vctrl at 0.38, 0.50 and 0.61 of vdd with a gain of 0.93, so every held point stays inside the window at every corner.
