# Combiner: buffered edges stop the tuning decks at 5 ps

## What failed

With the first cut of the tap buffers (commit 1f21c83: rvt 72-fin first stage, 12-fin second stage, pulse and dummy gates with only their wire load), every tuning transient of `python3 benches/kielo_bench.py blocks --corner tt` stopped on its time step at the 5 ps ceiling ("Timestep too small ... trouble with node ref"), first at the fall of BUF0N about 140 ps after the first REF edge. The deck's charge tolerance of 1e-16 did not prevent it at 5 ps, so every run fell back to 3 and 2 ps, and the bench took 148 s of CPU against 59 s before the buffers.

## Cause

Behind a buffered edge of 70 to 90 mV/ps, the pulse gates, the spare gates and the tap 0 and tap 8 dummies switched their small output and stack nodes (0.15 fF of wire and a few fins of gate) in a picosecond or two. A 5 ps step landed across such an edge, and under trap the node rang from step to step (BUF0N swung -25, +28, -13 mV around 0 V after its fall) until the step control shrank the step to nothing. The node named in the message is only the first node of the deck. The buffers alone were not the cause: with the pulse gates moved back to the raw taps and the buffers loaded only by the PFD inverter copies, the run went through with the same 906 time points in 4 ns as the unbuffered combiner.

## Attempts

All runs below are ngspice on copies of the ends_c0 deck (band ends at code 0, 35.6 ns) and the ends_c255 deck (23.1 ns) that the blocks bench wrote at tt on commit 1f21c83, with only the combiner netlist and the .options line changed.

| Combiner | ends_c0 at 5 ps | ends_c255 at 5 ps |
|---|---|---|
| first cut, no charge tolerance | stops at 0.34 ns | |
| first cut, method=gear | stops at 0.83 ns | |
| 4-fin second stage | stops at 0.91 ns | |
| 1 fF on the ten gate outputs | stops at 1.0 ns | |
| 1 fF on the gate outputs and the 14 stack nodes | 7791 points, passes | stops at 6.3 ns, BUF0N rings |
| 2-fin second stage, dummy outputs loaded | stops at 5.4 ns | stops at 0.32 ns |
| 4-fin second stage, 1 fF on gate outputs and stacks | passes | 5303 points, passes |
| unbuffered combiner (reference) | 7792 points | 5302 points |

The charge tolerance of 1e-16 more than doubles the time points where the decks run (11996 against 5303 on ends_c255) and so the CPU.

## Fix

The second stage has 5 fins (nmos) and 4 (pmos), every gate output and stack node of the combiner carries 1 fF (1.4 fF on the spare gate outputs, which lack the merge gate input), and the tap 8 dummy is a whole copy of pulse gate 0 with a copy of the merge gate input on its output. With the final netlist (commit 16c03ce) the tuning decks run at 5 ps with the same time points as the unbuffered combiner, and the blocks bench at tt takes 77 s of CPU without the charge tolerance (see doc/combiner.md).

When the merge and join gates were doubled (commit 08a2c5b), the copy of the merge gate input on the tap 8 dummy became a 12-fin inverter with only its wire load. It rang at the tap 8 edge, and the first gain run at tt fell back to 3 ps (116 s of CPU without the charge tolerance). With 1 fF on its output as on every other gate output (commit 2bba195) the blocks bench at tt takes 74 s without the charge tolerance and 115 s with it, every run at 5 ps.

## Still open

With the charge tolerance of 1e-16 still in the tuning deck of benches/kielo_bench.py, the tt blocks bench on commit 16c03ce stopped at the steady check of band 1's gain run (1176.96 and 1176.38 ps, 0.58 ps against the 0.5 ps tolerance), where the run without the option read 1176.3 and 1176.3 ps. Later netlists pass that check with the option, but it still costs about 55% more CPU in the blocks bench and about twice the CPU of a loop run. It is no longer needed by the combiner and should be removed from the tuning and loop decks.

## Runs

`python3 benches/kielo_bench.py blocks --corner tt` on commits 1f21c83 and 16c03ce, the same with the .options line of the tuning deck reduced to `method={method}` (a copy of the script outside the repository), and the deck copies above.
