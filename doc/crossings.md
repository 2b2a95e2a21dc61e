# Corners and crossings of the blocks

The three sign-off corners pair the slow process with heat and the fast process with cold, which
are the worst pairs for full-swing ASAP7 gates. The crossings below test the other pairings once,
outside CI, on each block's shortest bench. Run them with:

```
make crossings
```

which calls `python3 benches/crossings.py`. It runs two ngspice processes at a time, writes every
run folder under `build/crossings/`, prints one table a block and ends with the list of failures.
The tables of the last run are kept in doc/crossings_tables.md, which the script generates.

| Condition | Process | Supply (V) | Temperature (C) | R and C spread |
|---|---|---|---|---|
| tt | TT | 0.70 | 25 | 1.0 |
| ss | SS | 0.665 | 125 | 1.2 |
| ff | FF | 0.735 | -40 | 0.8 |
| ss_cold | SS | 0.665 | -40 | 1.2 |
| ff_hot_lowv | FF | 0.665 | 125 | 0.8 |
| ff_rc_high | FF | 0.735 | -40 | 1.2 |
| ss_rc_low | SS | 0.665 | 125 | 0.8 |

The criteria are the blocks' own budgets from the architecture and from doc/pfd_cp.md. They are
not rows of the specification, which the loop bench judges at the three corners.

## Results

The whole set ran on the netlists of commit 3932f55 (`python3 benches/crossings.py`,
build/crossings). The line was run again at every condition after its bench was mended (commit
with the tied stand-in drains, build/cross_line_all). 63 of 70 block runs passed.

| Block | tt | ss | ff | ss_cold | ff_hot_lowv | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|
| refbuf | pass | pass | first edge -2.87 ps | pass | pass | pass | pass |
| line | pass | pass | pass | pass after the bench fix | pass | pass | pass |
| pfd | pass | pass | pass | pass | pass | pass | pass |
| cp | pass | pass | pass | pass | pass | pass | pass |
| pfd and cp | pass | pass | pass | pass | slope 0.70 at 1 GHz | slope 1.23 near zero, 600 MHz | slope 0.72 at 1 GHz |
| bias | pass | pass | pass | g 0.82 /V | pass | pass | pass |
| wcomp | pass | pass | pass | pass | pass | pass | pass |
| rtflop | pass | sign pair from 8 ps | pass | pass | pass | pass | pass |
| div4 | pass | pass | pass | no operating point | pass | pass | pass |
| combiner and obuf | pass | pass | pass | pass | pass | pass | pass |

## What failed and what was done

- **Line bench, ss_cold.** The bench found no operating point, because its tap load stand-ins
  drained into floating nodes and the deck hid that elsewhere with a 1 Tohm node shunt. The
  stand-in drains now reach their sources through 200 ohm and the shunt is gone
  (doc/failures/bench-line-floating-loads.md). The line passes at every condition.
- **Divider, ss_cold.** The operating point of `benches/tb_div4.sp` does not converge. The stack
  node NX of the clock gate (N1 on CK, N2 on RN) is held only by leakage while CK and RN are both
  low, as the bench starts. With a 1 Gohm diagnostic resistor on NX the same deck converges and
  divides by exactly 4 at 50.0 % duty, so the divider works and only its start is undefined. The
  loop deck starts from a supply ramp and never meets it. The clock gate is to be rebuilt without
  a floating stack node in clear; until then the case is listed under `crossings` in
  signoff/pending.
- **Bias, ss_cold.** g is 0.82 /V against the 0.45 to 0.75 budget, the temperature coefficient of
  the reference current (design review R25, listed as `bias_temperature`).
- **PFD and pump, high pump current.** The charge against phase keeps no dead zone, but its slope
  falls to 0.70 and 0.72 of I_cp at 1 GHz where I_cp reaches 233 uA (ff_hot_lowv) and 164 uA
  (ss_rc_low), and to 0.86 at ss (123 uA). The slope falls steadily with I_cp, so the pump's
  switching transient does not deliver its full current in the shortest pulses at large current.
  These currents are high because the reference current rises with temperature (R25). The case is
  listed under `crossings` until the compensated reference is in. At ff_rc_high and 600 MHz the
  pump current is only 23 uA, and the slope within 4 ps reads 1.23 from local slopes of 0.44 to
  1.89, which is the resolution of the sweep at that current rather than a circuit effect. It is
  listed with the rest.
- **Sign flops, ss.** The sign pair is correct from 8 ps (budget 6 ps), as recorded in
  `sign_flops_ss`. The searches that use the pair are not built yet.
- **Reference buffer, ff.** The first gated edge is 2.87 ps fast against the 2 ps budget; the
  line's first-edge work covers the buffer too (doc/failures/line-first-edge.md).
