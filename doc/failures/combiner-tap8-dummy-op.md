# Combiner: tap 8 dummies stop the operating point

## What failed
The ff operating point of tb_combiner.sp did not converge ("timestep too small", "trouble with node tap0n"). The first tap 8 dummy had an nmos with drain, source and bulk on VSS. The second version left a small node that only an off device and a pass device touched, and it failed the same way at ff. At ss the deck also printed "singular matrix: check node n.xcomb.n34#t" before gmin stepping recovered, which the deck runner counts as a failure.

## Cause
A device with all terminals on one rail, or a node held only by leakage, gives the Newton solver no conductance to work with. Leakage at -40 C is too small to define such a node.

## Fix
TAP8N and TAP0P now drive plain inverters whose outputs are always driven, and the testbench sets a `.nodeset` on all 18 tap rails at their levels before the first edge. With the four-stage buffer added, gmin stepping still failed at ss and source stepping found the point, so the `.nodeset` also covers PAIR01, PAIR23, CKI, EN and the buffer nodes. Every corner then converges with only the usual gmin stepping note. If you place both blocks in a larger deck, preset CKI and Y low in the same way.

## Runs
benches/combiner_run.py at ff (build/combiner/ff_1000ps) and ss (build/combiner/ss_1000ps).
