# Delay line: no operating point at ff and -40 C

## What failed
With the band plates parked, the tap 8 dummies joined into inverters, VBN and VBP held by plain capacitors and the spare pump loaded by VC, the tuning deck of benches/kielo_bench.py still had no operating point at ff. An `.op` of the deck converged at 3 of the 10 band ends (band 0 at code 0, band 1 at both codes, each after dynamic gmin stepping). At the other 7, dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, every node came out as NaN, and ngspice named no node.

The tuning runs then restarted from a supply ramp, and the block bench still did not complete. The ramp run stopped with "timestep too small" at the 5 ps ceiling, and the earlier bench then counted "8 tap 0 and 7 tap 8 falls for 7 reference edges" at 2 ps, because the taps crossed while the bias started (that run was not kept). With the reference started at 4 ns and the early crossings removed, band 2 at code 0 failed the quiet check instead, because tap 8 last rose 1.1 ns before its first reference edge.

## Cause
The operating point fails in the line itself, and no node without a DC path or latch with two states was found there. All the results below are for band 4, code 0 at ff.

| Tuning deck, changed | Operating point |
|---|---|
| as drawn | fails |
| combiner, PFD or spare pump removed, or all three | fails |
| bias replaced by sources at its VBN and VBP, refbuf by sources at the tap 0 levels | fails |
| as above, with the tap 8 dummies, the PFD-matching inverters or the tap 0 band loads removed | fails |
| as above, the band complement inverters replaced by 0 V sources | converges by source stepping |
| as above, the inverters replaced by 1 kohm to VSS | fails |
| line with ideal bias and tap 0, at -20 C and at 0 C | converges by source stepping |
| line with ideal bias and tap 0, node sets at the solution | converges without stepping |

Every tap is set by the level of tap 0 through inverters ten times wider than the keepers, every band plate reaches an output through an on switch or a rail through its parking device, and in the converged point of band 0 at code 0 no node of the line sits away from its rail. Only nodes of the bias and the pump do, and the stack nodes of the PFD, whose enable is low in this deck. Each tap 0 level therefore gives the line one state, and Newton reaches it from a guess near it. The failure lies in the continuation of ngspice (gmin and source stepping) on the -40 C models, which the same line passes at -20 C. The exact step that fails was not isolated. No node set or solver option was added, because none is needed to hold a node of the circuit.

The supply-ramp start was unreliable for a different reason. From 0 V, the bias takes 2 to 3 ns to start the line at ff and code 0, and every cell starts at once, so tap 8 settles about one line delay after tap 0. A fixed reference start of 3 or 4 ns left the slowest bands still moving when the first reference edge came.

## Fix
The tuning runs keep the supply-ramp start, which a real circuit also makes. The reference now starts at 3 ns plus two periods of the first segment. Crossings before the first reference edge are dropped, and the run fails if any tap crossed less than one period before that edge. Every delay still comes from the settle and measure edges of each segment, and the steady check still applies. A bench run carries the start that last completed (supply ramp, 2 ps ceiling) on to its later tuning runs, so the failing operating point and the 5 ps stop are paid once.

## Runs
- `.op` of the tuning deck at all 10 band ends, and the variants of the table: build/ff/op_b*, build/ff/nocomb, nopfd, nocp, core, core_ideal, ideal_noref, l_*, t-20, t0 and ns_*.
- `python3 benches/kielo_bench.py blocks --corner ff` with the 4 ns start: build/ff/blocks1 (band 2 at code 0 fails the quiet check). With the fix: build/ff/blocks2.
